.subckt shaper VDD VSS IN OUT_SH FB_SH VREF_SH VBP VBPC VBN VBNC

* POLE-ZERO NETWORK
* Rpz 49.7 kOhm: Rpz Cpz equals Rf Cf, same device types
xrpz IN X VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.614
* Cpz 20.1 pF, bottom plates on X to keep their parasitic off OUT_PA
xcpz IN X sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4 mult=4
* Rs 21.3 kOhm: tau1 = (Rs || Rpz) Cpz = 0.30 us
xrs X SUM VSS sky130_fd_pr__res_xhigh_po w=1.41 l=14.388

* FEEDBACK
* R2 142 kOhm = 2 (Rs + Rpz): the DC gain of 2 that bias_dist's VREF_SH divider assumes
xr2 SUM FB_SH VSS sky130_fd_pr__res_xhigh_po w=1.41 l=96.108
* C2 7.75 pF: tau2 = R2 C2 = 1.10 us
xc2 SUM FB_SH sky130_fd_pr__cap_mim_m3_1 w=62.04 l=62.04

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
