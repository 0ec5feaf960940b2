* Test-pulse train by the test protocol, on the tester's side of its 50 ohm:
* TEST_EN rises at 1 us with TEST_IN at 0 V; TEST_IN ramps to its 1.2 V idle
* over 20 us (2 to 22 us); each pulse comes 30 us after the last edge, falls by
* Q/100 fF with a 10 ns edge, stays 10 us, and ramps back over 20 us.
* Charges 3, 6, 10, 20, 30, 45, 60, 90, 120 fC: steps of 30 mV to 1.2 V, at
* 52 us and then every 60 us.
vtp TSRC_T 0 PWL(0 0 2u 0 22u 1.2
+ 52u 1.2 52.01u 1.17 62u 1.17 82u 1.2
+ 112u 1.2 112.01u 1.14 122u 1.14 142u 1.2
+ 172u 1.2 172.01u 1.10 182u 1.10 202u 1.2
+ 232u 1.2 232.01u 1.00 242u 1.00 262u 1.2
+ 292u 1.2 292.01u 0.90 302u 0.90 322u 1.2
+ 352u 1.2 352.01u 0.75 362u 0.75 382u 1.2
+ 412u 1.2 412.01u 0.60 422u 0.60 442u 1.2
+ 472u 1.2 472.01u 0.30 482u 0.30 502u 1.2
+ 532u 1.2 532.01u 0 542u 0)
rtp TEST_IN_T TSRC_T 50
vtet TEST_EN_T 0 PWL(0 0 1u 0 1.01u {vdd})
