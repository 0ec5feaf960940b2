* Generated from the routed test_ctrl by make flow (flow/run.sh); not edited by hand.
* Cells without devices are left out: sky130_fd_sc_hd__fill_1, sky130_fd_sc_hd__fill_2, sky130_fd_sc_hd__fill_4, sky130_fd_sc_hd__fill_8, sky130_fd_sc_hd__tapvpwrvgnd_1.
.subckt test_ctrl VDD VSS TEST_EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PARK MON_EN TR0 TR1 TR2 TR3 TR4 TR5 TR6 TR7 TR8 TC0 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8
X_01_ net1 VSS VSS VDD VDD net7 sky130_fd_sc_hd__inv_1
X_03_ net6 net3 VSS VSS VDD VDD net14 sky130_fd_sc_hd__nor2b_1
X_04_ net6 net3 VSS VSS VDD VDD net22 sky130_fd_sc_hd__nand2b_1
X_05_ net6 net2 VSS VSS VDD VDD net13 sky130_fd_sc_hd__nor2b_1
X_06_ net6 net2 VSS VSS VDD VDD net21 sky130_fd_sc_hd__nand2b_1
X_07_ net4 net6 VSS VSS VDD VDD net19 sky130_fd_sc_hd__and2b_1
X_08_ net4 net6 VSS VSS VDD VDD net10 sky130_fd_sc_hd__nand2b_1
X_09_ net3 net6 VSS VSS VDD VDD net18 sky130_fd_sc_hd__and2b_1
X_10_ net3 net6 VSS VSS VDD VDD net9 sky130_fd_sc_hd__or2b_1
X_11_ net2 net6 VSS VSS VDD VDD net17 sky130_fd_sc_hd__and2b_1
X_12_ net2 net6 VSS VSS VDD VDD net8 sky130_fd_sc_hd__or2b_1
X_13_ net6 net4 VSS VSS VDD VDD net15 sky130_fd_sc_hd__and2b_1
X_14_ net6 net4 VSS VSS VDD VDD net23 sky130_fd_sc_hd__nand2b_1
X_15_ net5 net6 VSS VSS VDD VDD net20 sky130_fd_sc_hd__and2b_1
X_16_ net5 net6 VSS VSS VDD VDD net11 sky130_fd_sc_hd__or2b_1
X_17_ net6 net5 VSS VSS VDD VDD net16 sky130_fd_sc_hd__nor2b_1
X_18_ net6 net5 VSS VSS VDD VDD net24 sky130_fd_sc_hd__nand2b_1
X_19_ net6 VSS VSS VDD VDD net12 sky130_fd_sc_hd__inv_1
Xinput1 TEST_EN VSS VSS VDD VDD net1 sky130_fd_sc_hd__clkdlybuf4s15_1
Xinput2 TRIM0 VSS VSS VDD VDD net2 sky130_fd_sc_hd__clkdlybuf4s15_1
Xinput3 TRIM1 VSS VSS VDD VDD net3 sky130_fd_sc_hd__clkdlybuf4s15_1
Xinput4 TRIM2 VSS VSS VDD VDD net4 sky130_fd_sc_hd__clkdlybuf4s15_1
Xinput5 TRIM3 VSS VSS VDD VDD net5 sky130_fd_sc_hd__clkdlybuf4s15_1
Xinput6 TRIM4 VSS VSS VDD VDD net6 sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput10 net9 VSS VSS VDD VDD TC1 sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput11 net10 VSS VSS VDD VDD TC2 sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput12 net11 VSS VSS VDD VDD TC3 sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput13 net12 VSS VSS VDD VDD TC4 sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput14 net13 VSS VSS VDD VDD TC5 sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput15 net14 VSS VSS VDD VDD TC6 sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput16 net15 VSS VSS VDD VDD TC7 sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput17 net16 VSS VSS VDD VDD TC8 sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput18 net17 VSS VSS VDD VDD TR0 sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput19 net18 VSS VSS VDD VDD TR1 sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput20 net19 VSS VSS VDD VDD TR2 sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput21 net20 VSS VSS VDD VDD TR3 sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput22 net6 VSS VSS VDD VDD TR4 sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput23 net21 VSS VSS VDD VDD TR5 sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput24 net22 VSS VSS VDD VDD TR6 sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput25 net23 VSS VSS VDD VDD TR7 sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput26 net24 VSS VSS VDD VDD TR8 sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput8 net7 VSS VSS VDD VDD PARK sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput9 net8 VSS VSS VDD VDD TC0 sky130_fd_sc_hd__clkdlybuf4s15_1
Xplace27 net1 VSS VSS VDD VDD MON_EN sky130_fd_sc_hd__buf_2
.ends test_ctrl
