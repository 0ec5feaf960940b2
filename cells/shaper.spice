.subckt shaper VDD VSS IN OUT_SH FB_SH VREF_SH VBP VBPC VBN VBNC
+ TR0 TR1 TR2 TR3 TR4 TR5 TR6 TR7 TR8 TC0 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8

* INPUT NETWORK
* Rs comes first, so that OUT_PA sees a resistor at the loop's crossover and the
* trim capacitors on X stay off the preamplifier's output.
* Rs 9.83 kOhm: Rs || Rpz times Cpz is 0.55 of tau1, the trim's shortest setting.
* res_xhigh_po like Rf, Rpz and R2, so Rf/(Rs + Rpz) and tau1/tau2 hold over
* temperature; 5.73 um wide, so that it is 28 um long, as the trim segments.
xrs IN X VSS sky130_fd_pr__res_xhigh_po w=5.73 l=27.806
* Rpz 49.7 kOhm: Rpz Cpz equals Rf Cf, same device types
xrpz X SUM VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.614
* Cpz 20.1 pF, bottom plates on X, where their parasitic joins the trim capacitors
xcpz SUM X sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4 mult=4

* TAU1 TRIM
* tau1 = (Rs || Rpz)(Cpz + Cx) = k 0.30 us. Units of 1.03 pF step k by 0.028
* (A0-A3, U) and units of 1.83 pF by 0.05 (B0-B3); TCn high connects its group.
* Bottom plates on X; the switch side sees only the top plate's parasitic.
xca0 NA0 X sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xca1 NA1 X sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 m=2 mult=2
xca2 NA2 X sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 m=4 mult=4
xca3 NA3 X sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 m=8 mult=8
xcu NU X sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xcb0 NB0 X sky130_fd_pr__cap_mim_m3_1 w=30.12 l=30.12
xcb1 NB1 X sky130_fd_pr__cap_mim_m3_1 w=30.12 l=30.12 m=2 mult=2
xcb2 NB2 X sky130_fd_pr__cap_mim_m3_1 w=30.12 l=30.12 m=4 mult=4
xcb3 NB3 X sky130_fd_pr__cap_mim_m3_1 w=30.12 l=30.12 m=8 mult=8
* 1.5 um of switch per pF: Ron C near 0.5 ns, far below tau1
xsa0 NA0 TC0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
xsa1 NA1 TC1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
xsa2 NA2 TC2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15
xsa3 NA3 TC3 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15
xsu NU TC4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
xsb0 NB0 TC5 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
xsb1 NB1 TC6 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15
xsb2 NB2 TC7 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15
xsb3 NB3 TC8 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15

* FEEDBACK
* tau2 = R2 C2 = k 1.10 us. The preamplifier's rise does not scale with the
* poles, so at a fixed C2 the peak per fC grows with k (about k^0.17 at tt).
* C2 therefore grows with k too, as 1 + 0.28 (k - 1) over the codes below 0
* and 1 + 0.08 (k - 1) from 0 up, which holds the peak per fC within 2 % over
* the codes at tt; R2 takes the rest of tau2. R2 over Rs + Rpz is the DC gain
* G, which bias_dist's replica divider follows for the VREF_SH tap.
* C2 fixed part 8.06 pF, 0.874 of the 9.22 pF at code 0
xc2 SUM FB_SH sky130_fd_pr__cap_mim_m3_1 w=63.33 l=63.33

* C2 TRIM
* Units of 72.6 fF (A0-A3, U) and 36.9 fF (B0-B3) on the same TC lines as the
* tau1 units. The switches sit at SUM, the virtual ground, where the swing is
* least; bottom plates on FB_SH, which the op-amp drives.
xc2a0 NC0 FB_SH sky130_fd_pr__cap_mim_m3_1 w=5.876 l=5.876
xc2a1 NC1 FB_SH sky130_fd_pr__cap_mim_m3_1 w=5.876 l=5.876 m=2 mult=2
xc2a2 NC2 FB_SH sky130_fd_pr__cap_mim_m3_1 w=5.876 l=5.876 m=4 mult=4
xc2a3 NC3 FB_SH sky130_fd_pr__cap_mim_m3_1 w=5.876 l=5.876 m=8 mult=8
xc2u NC4 FB_SH sky130_fd_pr__cap_mim_m3_1 w=5.876 l=5.876
xc2b0 NC5 FB_SH sky130_fd_pr__cap_mim_m3_1 w=4.145 l=4.145
xc2b1 NC6 FB_SH sky130_fd_pr__cap_mim_m3_1 w=4.145 l=4.145 m=2 mult=2
xc2b2 NC7 FB_SH sky130_fd_pr__cap_mim_m3_1 w=4.145 l=4.145 m=4 mult=4
xc2b3 NC8 FB_SH sky130_fd_pr__cap_mim_m3_1 w=4.145 l=4.145 m=8 mult=8
* minimum width, twice it for the eight-unit group: Ron C under 1 ns
xqa0 NC0 TC0 SUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xqa1 NC1 TC1 SUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xqa2 NC2 TC2 SUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xqa3 NC3 TC3 SUM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xqu NC4 TC4 SUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xqb0 NC5 TC5 SUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xqb1 NC6 TC6 SUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xqb2 NC7 TC7 SUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xqb3 NC8 TC8 SUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* TAU2 TRIM
* R2 = k 119 kOhm / (C2 at k over 9.22 pF), fitted as a straight line on
* each side of code 0: segments of 2.80 kOhm (A0-A3), 1.46 kOhm (U) and
* 5.24 kOhm (B0-B3); TRn high shorts its segment. 5.73 um wide, so that the
* shortest is 4 um long: at 1.41 um U was 0.95 um long, and the transient's
* operating point found false states with 4 V across it at ff_hot, ss_hot
* and ss_cold. They sit next to SUM, where
* the string is lowest in voltage, so an nFET switch conducts at every code a
* corner's trim can reach.
xra0 SUM S1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=7.849
xra1 S1 S2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=15.788
xra2 S2 S3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=31.668
xra3 S3 S4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=63.427
xru S4 S5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=4.042
xrb0 S5 S6 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.784
xrb1 S6 S7 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=29.66
xrb2 S7 S8 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=59.41
xrb3 S8 S9 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=118.91
* lvt, 150 to 250 ohm with the string near 0.75 V at ss -40 C, 1.62 V
xta0 SUM TR0 S1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
xta1 S1 TR1 S2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
xta2 S2 TR2 S3 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
xta3 S3 TR3 S4 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
xtu S4 TR4 S5 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
xtb0 S5 TR5 S6 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
xtb1 S6 TR6 S7 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
xtb2 S7 TR7 S8 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
xtb3 S8 TR8 S9 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
* R2's fixed part, 75.6 kOhm: R2 at code -16 with every segment shorted
xr2 S9 FB_SH VSS sky130_fd_pr__res_xhigh_po w=1.41 l=51.123

* OPERATING-POINT START
* The res_xhigh_po bodies also allow false operating points at tens of volts,
* which source stepping reached at some trim codes (R2's string at -1.6 to
* +3.2 V at ff_hot, code 0, with X and SUM alone set). Starting X, SUM and the
* string near their levels at code 0, from SUM near the divider's tap up to
* OUT_SH near 1.25 V, keeps ngspice on the real one; it sets no circuit value.
.nodeset v(X)=0.3 v(SUM)=0.55 v(S1)=0.62 v(S2)=0.65 v(S3)=0.71 v(S4)=0.83
+ v(S5)=0.84 v(S6)=0.84 v(S7)=0.84 v(S8)=0.84 v(S9)=0.84

* OVERLOAD CLAMPS
* The diodes hold SUM and X above about -0.6 V on overload. They also keep
* ngspice away from a false operating point near -900 V that the res_xhigh_po
* bodies allow. There are no clamps to VDD because the kit's pd2nw diode leaks
* a few nA in transient, which moved OUT_SH by 5 mV.
xdsn VSS SUM sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xdxn VSS X sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2

* TAIL
* 4 pFET units, 40 uA; no cascode, since ss -40 C at 1.62 V leaves it only 0.21 V above saturation
xmt TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 m=4 mult=4

* INPUT PAIR
* 300 um by 2 um a side near weak inversion: gate area against 1/f, which reaches OUT with a gain of 3 down to DC
* Bodies on VDD: the body effect lifts TAIL about 0.15 V and keeps the pair saturated at ff 85 C.
xm1 D1 SUM TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=2 m=6 mult=6 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm2 N1 VREF_SH TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=2 m=6 mult=6 ad=14.5 as=14.5 pd=100.6 ps=100.6

* MIRROR
* lvt at L 8: drains near 0.65 V, low gm and 192 um2 of gate keep the load's noise small
xm3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=8 ad=7 as=7 pd=48.6 ps=48.6
xm4 N1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=8 ad=7 as=7 pd=48.6 ps=48.6

* SECOND STAGE
* 40 um lvt at 100 uA: the mirror's Vgs, so stage 1 is balanced, and gm near 1 mS puts the output pole far above crossover
xm5 OUT_SH N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 m=2 mult=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
* 10 pFET units, 100 uA; they need OUT_SH at least 0.3 V below VDD
xm6 OUT_SH VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 m=10 mult=10 ad=5.8 as=5.8 pd=40.6 ps=40.6

* MILLER COMPENSATION
* Rz 2.5 kOhm, above 1/gm5, puts the zero in the left half plane
xrz N1 NZ VSS sky130_fd_pr__res_high_po w=1 l=6.5
* Cc 4 pF: loop crossover 7 to 13 MHz with 78 to 90 degrees of phase margin
xcc NZ OUT_SH sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
.ends shaper
