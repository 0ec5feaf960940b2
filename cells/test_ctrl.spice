* test_ctrl: the test-mode logic of parcel-csa.
* PARK = not TEST_EN holds TEST_IN at VSS through the pull-down in preamp_core;
* MON_EN = TEST_EN turns on the 1:100 tail-current monitor.
* First cut from sky130_fd_sc_hd cells; later replaced by the netlist that
* OpenROAD makes from rtl/test_ctrl.sv.
.subckt test_ctrl VDD VSS TEST_EN PARK MON_EN
* inv_1: PARK drives one pull-down gate (a few fF), the smallest inverter serves
x1 TEST_EN VSS VSS VDD VDD PARK sky130_fd_sc_hd__inv_1
* buf_1: MON_EN drives the monitor's switch gates
x2 TEST_EN VSS VSS VDD VDD MON_EN sky130_fd_sc_hd__buf_1
.ends test_ctrl
