* Detector mode: TEST_EN low; the tester's TEST_IN pin sits at 0 V behind its
* 50 ohm (PARK's pull-down holds TEST_IN at VSS as well).
vten TEST_EN 0 0
vtst TSRC 0 0
rtst TEST_IN TSRC 50
