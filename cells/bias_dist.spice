.subckt bias_dist VDD VSS IREF MON_EN IMON VBP VBPC VBN VBNC VREF_PA VREF_SH POR
+ TR0 TR1 TR2 TR3 TR4 TR5 TR6 TR7 TR8

* PFET REFERENCE
* wide-swing diode
xpr P0 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xprc IREF VBPC P0 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
* 98 kOhm and 1.8 pF keep the IREF and VBP nets apart
xrbp IREF VBP VSS sky130_fd_pr__res_high_po w=1 l=300
xcbp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VBPC GENERATOR
* The VBPC replica is sunk by a helper branch with its own nFET diode, which
* breaks the loop between VBPC and VBN that had a zero-current state.
xh1 NH IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xh2 NH NH VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
* 30 kOhm, unit at Vsd 0.3 V
xrc VDD PC VSS sky130_fd_pr__res_high_po w=1 l=91
xpcr VBPC VBPC PC VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xpcs VBPC NH VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
* 1.8 pF against switching kicks
xcbpc VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VBNC GENERATOR
xn1 N1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xn1c VBNC VBPC N1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xncr VBNC VBNC NZ VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
* 30 kOhm, unit at Vds 0.3 V
xrn NZ VSS VSS sky130_fd_pr__res_high_po w=1 l=91
xcbnc VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VBN GENERATOR
xn2 N2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xn2c NB VBPC N2 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xnbc NB VBNC NY VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
xnbu NY NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
xrbn NB VBN VSS sky130_fd_pr__res_high_po w=1 l=300
xcbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VT GENERATOR
xt1 T1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xt1c VT VBPC T1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
* 49.4 kOhm, the PTAT part
xra VT TD VSS sky130_fd_pr__res_high_po w=1 l=151
* weak inversion: ss and ff only about 20 mV apart
xtd TD GV VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 m=10 mult=10
* Vgs multiplier 1 + R1/R2 = 1.58; 0.69 um wide like the divider
xr1 TD GV VSS sky130_fd_pr__res_high_po w=0.69 l=493
xr2 GV VSS VSS sky130_fd_pr__res_high_po w=0.69 l=847

* DIVIDER
* A copy of the shaper's string at eight times its resistance: Rs + Rpz from
* VRD (VREF_PA's copy, below) to TAP, then R2 with its trim segments and
* switches from TAP to VT. The tap sits at 1/(1 + G) of VT - VRD at every
* code, which holds the OUT_SH baseline at (1 + G) TAP - G VREF_PA = VT. Each
* length gives eight times the shaper device's resistance, heads included.
* The string is all res_xhigh_po and the divider all res_high_po, so both
* ratios hold over temperature and the resistor corners; res_high_po keeps
* the divider clear of the false operating points that long res_xhigh_po
* bodies allow (one at 890 V when the divider was drawn in the string's type).
* Rs, 78.7 kOhm, and Rpz, 398 kOhm
xdl1 VRD DL VSS sky130_fd_pr__res_high_po w=0.69 l=165.91
xdl2 DL DM VSS sky130_fd_pr__res_high_po w=0.69 l=421.0
xdl3 DM TAP VSS sky130_fd_pr__res_high_po w=0.69 l=421.0
* trim segments, switched by TR0-TR8 as in the shaper
xda0 TAP D1 VSS sky130_fd_pr__res_high_po w=0.69 l=46.42
xda1 D1 D2 VSS sky130_fd_pr__res_high_po w=0.69 l=93.96
xda2 D2 D3 VSS sky130_fd_pr__res_high_po w=0.69 l=189.03
xda3 D3 D4 VSS sky130_fd_pr__res_high_po w=0.69 l=379.19
xdu D4 D5 VSS sky130_fd_pr__res_high_po w=0.69 l=23.63
xdb0 D5 D6 VSS sky130_fd_pr__res_high_po w=0.69 l=87.95
xdb1 D6 D7 VSS sky130_fd_pr__res_high_po w=0.69 l=177.01
xdb2 D7 D8 VSS sky130_fd_pr__res_high_po w=0.69 l=355.14
xdb3 D8 D9 VSS sky130_fd_pr__res_high_po w=0.69 l=711.39
* 0.7 kOhm against segments of 11.7 kOhm and more
xwa0 TAP TR0 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xwa1 D1 TR1 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xwa2 D2 TR2 D3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xwa3 D3 TR3 D4 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xwu D4 TR4 D5 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xwb0 D5 TR5 D6 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xwb1 D6 TR6 D7 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xwb2 D7 TR7 D8 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xwb3 D8 TR8 D9 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
* R2's fixed part, 605 kOhm
xdt1 D9 DT VSS sky130_fd_pr__res_high_po w=0.69 l=640.64
xdt2 DT VT VSS sky130_fd_pr__res_high_po w=0.69 l=640.64

* VREF_PA
xa1 A1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xa1c VREF_PA VBPC A1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
* 24.3 kOhm, 0.24 V at tt, with xa1c's current alone
xrpa VREF_PA VSS VSS sky130_fd_pr__res_high_po w=1 l=73.5
* VRD, the divider's own copy of VREF_PA: the same source into 22.7 kOhm,
* which carries the divider's 0.7 uA as well, so that VRD sits at VREF_PA at
* code 0. A code change moves the divider's current and VRD with it (about
* 2 mV for five codes) at once, and leaves VREF_PA, and VF behind its
* 0.4 s filter, where they are; when the divider hung on VREF_PA, VF took
* hundreds of ms to follow each change.
xa2 A2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xa2c VRD VBPC A2 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xrpd VRD VSS VSS sky130_fd_pr__res_high_po w=1 l=68.7

* VREF_SH FILTER
* xsr works in weak inversion at Vds = 0, gated by the replica xsg, so its
* conductance is the replica current over UT scaled by their W/L ratio. xsg,
* xsr and the bypasses sit in one isolated p-well (deep n-well at VDD) tied
* to TAP, so that only zero-biased junctions touch VREF_SH.
* replica current, six in series
xsi1 SI1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xsi2 SI2 IREF SI1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xsi3 SI3 IREF SI2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xsi4 SI4 IREF SI3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xsi5 SI5 IREF SI4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xsi6 SG IREF SI5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
* W/L 24, deep weak inversion
* Its 6 nA enters TAP and lifts the OUT baseline by about 5 mV.
xsg SG SG TAP TAP sky130_fd_pr__nfet_01v8 w=20 l=10 m=12 mult=12
* 2.4 to 6.5 GOhm: the filter's corner near 1 Hz keeps the bias generators'
* 1/f noise at TAP off OUT, which VREF_SH reaches with the gain 1 + G (a
* 0.1 GOhm element doubled the bias share of the ENC); one device, so that
* only its own noise current reaches VREF_SH at high frequency
xsr TAP SG VREF_SH TAP sky130_fd_pr__nfet_01v8 w=0.5 l=20
* power-on bypass
xsb TAP POR VREF_SH TAP sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* test-mode bypass: MON_EN (TEST_EN) holds VREF_SH on the tap, so that a code
* change in calibration moves VREF_SH with the tap within microseconds
xst TAP MON_EN VREF_SH TAP sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* 30.6 pF, charged through TAP's 270 kOhm within 50 us of the ramp
xcsh VREF_SH VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=17

* POWER-ON TIMER
* The timer current is a copy of IREF, so the count starts with the reference
* and not with the supply.
* about 4.5 nA, eight in series
xti1 TI1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xti2 TI2 IREF TI1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xti3 TI3 IREF TI2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xti4 TI4 IREF TI3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xti5 TI5 IREF TI4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xti6 TI6 IREF TI5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xti7 TI7 IREF TI6 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xti8 VC IREF TI7 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
* 9.8 pF
xct VC VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* Schmitt trigger
* long inputs limit the crowbar current while VC rises slowly
xsp1 SP VC VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2
xsp2 SO VC SP VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2
xsp3 VSS SO SP VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1
xsn1 SN VC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
xsn2 SO VC SN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
xsn3 VDD SO SN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1

* POR drivers
xbp1 SOB SO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xbn1 SOB SO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xbp2 POR SOB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xbn2 POR SOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* TAIL MONITOR
* The 1:100 copy (1.35 units) is steered by MON_EN rather than switched off, so
* that switching does not kick VBP or VBPC.
xmu M0 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=27 l=1
xmc M1 VBPC M0 VDD sky130_fd_pr__pfet_01v8 w=27 l=0.5
xinv MON_EN VSS VSS VDD VDD MON_ENB sky130_fd_sc_hd__inv_1
* lvt, still on with M1 near 1 V at ss -40 C
xson M1 MON_ENB IMON VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
xsoff M1 MON_EN VSS VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
.ends bias_dist
