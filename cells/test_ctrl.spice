* Generated from the routed test_ctrl by make flow (flow/run.sh); not edited by hand.
* Cells without devices are left out: sky130_fd_sc_hd__fill_1, sky130_fd_sc_hd__fill_2, sky130_fd_sc_hd__fill_4, sky130_fd_sc_hd__fill_8, sky130_fd_sc_hd__tapvpwrvgnd_1.
.subckt test_ctrl VDD VSS TEST_EN PARK MON_EN
X_0_ net1 VSS VSS VDD VDD net2 sky130_fd_sc_hd__inv_1
Xinput1 TEST_EN VSS VSS VDD VDD net1 sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput3 net2 VSS VSS VDD VDD PARK sky130_fd_sc_hd__clkdlybuf4s15_1
Xplace4 net1 VSS VSS VDD VDD MON_EN sky130_fd_sc_hd__buf_2
.ends test_ctrl
