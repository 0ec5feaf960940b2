.subckt test_ctrl VDD VSS TEST_EN PARK MON_EN

* PARK
* inv_1: PARK drives one pull-down gate of a few fF
x1 TEST_EN VSS VSS VDD VDD PARK sky130_fd_sc_hd__inv_1

* MONITOR ENABLE
* buf_1: MON_EN drives the monitor's switch gates
x2 TEST_EN VSS VSS VDD VDD MON_EN sky130_fd_sc_hd__buf_1
.ends test_ctrl
