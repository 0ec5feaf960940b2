* bias_dist: cascoded bias distribution, reference voltages and tail monitor of parcel-csa.
*
* What it does
* - A wide-swing diode-connected pFET reference at IREF (pFET unit w=20 l=1 under a
*   cascode w=20 l=0.5), whose current is sunk by cgm_ref, defines VBP: a pFET unit
*   (w=20 l=1, source and body at VDD) at VBP carries IREF (10 uA at tt) at Vsd 0.3 V.
* - VBPC holds a pFET unit at Vsd = I*Rc = 0.3 V under a cascode unit (w=20 l=0.5,
*   body at VDD): VBPC = VDD - I*Rc - Vsg(cascode replica at the same Vsb).
* - VBN: gate of an nFET unit (w=5 l=1, source and body at VSS) carrying 10 uA at
*   Vds 0.3 V (wide-swing nFET diode fed by a cascoded pFET unit).
* - VBNC = I*Rn + Vgs(nFET cascode replica, w=5 l=0.5, body at VSS): holds the nFET
*   unit at Vds 0.3 V.
* - VT = I*Ra + m*Vgs(nFET in weak inversion, Vgs multiplier m = 1 + R1/R2 = 1.58):
*   IREF is PTAT-like (+22 % from -40 to 27 C) and the Vgs is CTAT; the mix holds
*   VT at 1.204..1.236 V over -40..85 C and the five corners (1.235 V at tt 27 C);
*   I*Ra is a ratio of res_high_po's (Ra/Rs), so it hardly moves with the process.
*   A 2:1 divider of six equal res_high_po segments runs from VT down to VREF_PA;
*   its tap is VREF_SH, so 3*VREF_SH - 2*VREF_PA = VT = the shaper's OUT_SH
*   baseline (F12: one generator; VREF_SH ~0.58 V at tt).
* - VREF_PA = (unit current + divider current) * Rpa = 0.25 V at tt, 0.20 V cold,
*   0.28 V hot (lower when cold: preamp headroom at ss -40 C).
* - VREF_SH is filtered by a weak-inversion nFET resistor (6..73 GOhm, gate from a
*   replica, R ~ UT/I) and 30.6 pF: pole ~0.3 Hz at tt, so its noise from 1 Hz up is
*   5 uV rms (it reaches OUT_SH with gain 3 down to DC) and < 0.2 nV/rtHz above 10 kHz.
*   It settles slowly after power-up (5 mV at 1 s).
* - VBP and VBN leave through 98 kOhm + 1.8 pF (plus the users' gate capacitance)
*   low-pass filters; this also keeps the IREF and VBP pins on separate nets.
* - VBPC and VBNC carry 1.8 pF each (to VDD and VSS) against switching kicks.
* - Monitor: 1.2 pFET units (w=24 l=1) at VBP under a w=24 l=0.5 cascode at VBPC,
*   steered by MON_EN: MON_EN=1 into IMON (tester holds 0.9 V), MON_EN=0 into VSS.
*   Steering keeps the monitor mirror conducting in both states, so switching does
*   not kick VBP/VBPC; it costs its 12 uA always.
*
* Ports: VDD VSS IREF (sunk by cgm_ref) MON_EN (1.8 V logic) IMON VBP VBPC VBN VBNC
*        VREF_PA VREF_SH. Outputs drive gates only (no DC load).
* Budget: 60.7 uA at tt (six 10 uA branches, 12 nA replica) + 12 uA monitor (always);
* the IREF branch's 10 uA is counted in cgm_ref. Deep n-well: xq1 and xqr (isolated
* p-wells, see the VREF_SH filter).
.subckt bias_dist VDD VSS IREF MON_EN IMON VBP VBPC VBN VBNC VREF_PA VREF_SH

* === pFET reference: wide-swing diode at IREF (gate on the cascode's drain) ===
xpr P0 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xprc IREF VBPC P0 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
* VBP = IREF through 98 kOhm (res_high_po w=1 l=300) and 1.8 pF to VDD
xrbp IREF VBP VSS sky130_fd_pr__res_high_po w=1 l=300
xcbp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* === helper VBN' (uncascoded unit into an nFET diode): sinks the VBPC generator ===
* (breaks the VBPC <-> VBN loop that would otherwise have a zero-current state;
* its few % of CLM error moves VBPC by only a few mV)
xh1 NH IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xh2 NH NH VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1

* === VBPC = VDD - I*Rc - Vsg(cascode replica); Rc = 30.0 kOhm gives 0.3 V ===
xrc VDD PC VSS sky130_fd_pr__res_high_po w=1 l=91
xpcr VBPC VBPC PC VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xpcs VBPC NH VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
* 1.8 pF to VDD: holds VBPC against the monitor's and users' switching kicks
xcbpc VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* === VBNC = I*Rn + Vgs(nFET cascode replica); Rn = 30.0 kOhm gives 0.3 V ===
xn1 N1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xn1c VBNC VBPC N1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xncr VBNC VBNC NZ VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
xrn NZ VSS VSS sky130_fd_pr__res_high_po w=1 l=91
* 1.8 pF to VSS: holds VBNC against kicks
xcbnc VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* === VBN: wide-swing nFET diode (unit gate on the cascode's drain) ===
xn2 N2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xn2c NB VBPC N2 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xnbc NB VBNC NY VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
xnbu NY NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
* VBN = NB through 98 kOhm and 1.8 pF to VSS
xrbn NB VBN VSS sky130_fd_pr__res_high_po w=1 l=300
xcbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* === VT = I*Ra + m*Vgs: temperature- and corner-flat ~1.23 V ===
xt1 T1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xt1c VT VBPC T1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
* Ra = 49.4 kOhm: the PTAT part (~0.45 V at tt)
xra VT TD VSS sky130_fd_pr__res_high_po w=1 l=151
* Vgs multiplier: nFET W/L = 200 at ~8 uA (weak inversion, -0.8 mV/K, and only
* ~20 mV apart between ss and ff at this IREF); R1 = 233 kOhm, R2 = 400 kOhm
* (w=0.69 for ratio matching) give m = 1.58 and ~1.2 uA of string current
xtd TD GV VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 m=10 mult=10
xr1 TD GV VSS sky130_fd_pr__res_high_po w=0.69 l=493
xr2 GV VSS VSS sky130_fd_pr__res_high_po w=0.69 l=847

* === 2:1 divider VT -> VREF_PA, six equal 200 kOhm segments (w=0.69 l=423), tap
* after four: VREF_SH = VREF_PA + (VT - VREF_PA)/3, so 3*VREF_SH - 2*VREF_PA = VT
* with the shaper's DC gain G = R2/(Rs+Rpz) = 2 (F12) ===
xd1 VT D1 VSS sky130_fd_pr__res_high_po w=0.69 l=423
xd2 D1 D2 VSS sky130_fd_pr__res_high_po w=0.69 l=423
xd3 D2 D3 VSS sky130_fd_pr__res_high_po w=0.69 l=423
xd4 D3 TAP VSS sky130_fd_pr__res_high_po w=0.69 l=423
xd5 TAP D5 VSS sky130_fd_pr__res_high_po w=0.69 l=423
xd6 D5 VREF_PA VSS sky130_fd_pr__res_high_po w=0.69 l=423

* === VREF_PA = (10 uA unit + ~0.8 uA divider) * Rpa; Rpa = 22.7 kOhm ===
xa1 A1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xa1c VREF_PA VBPC A1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xrpa VREF_PA VSS VSS sky130_fd_pr__res_high_po w=1 l=68.7

* === VREF_SH filter: TAP -> weak-inversion nFET resistor xqr -> VREF_SH, 30.6 pF ===
* The shaper's DC gain brings VREF_SH's noise to OUT_SH x3 down to 1 Hz (the ENC bench
* integrates from 1 Hz), and the preamp filters VREF_PA to ~DC, so no cancellation
* helps above ~mHz: the pole must sit well below 1 Hz. xqr (W/L 0.042) is gated by a
* replica xq1 (W/L 8) that carries ~12 nA (xq0: a 1/800 pFET copy) from G into
* VREF_PA, i.e. with its source ~0.2 V below TAP: xqr sees Vgs = Vgs(xq1) - 0.2 V,
* so R ~ UT/I: 18 GOhm at tt 27 C (Vt cancels to first order; 60 GOhm at -40 C,
* 8.6 GOhm at 85 C; 73 GOhm ss -40 C, 6 GOhm ff 85 C). Pole 0.3 Hz at tt, tau 0.5 s.
* Power-up: xqr is on hard only while VREF_SH is far below TAP, then the approach is
* logarithmic: -0.21 V at 1 ms, -54 mV at 0.1 s, -5 mV at 1 s after a 10 us ramp.
* Both nFETs sit in isolated p-wells (deep n-well) with body = source side (xq1 on
* VREF_PA, xqr on TAP): no junction from VREF_SH to VSS, so neither leakage nor the
* simulator's gmin pulls VREF_SH off TAP.
xq0 G IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xq1 G G VREF_PA VREF_PA sky130_fd_pr__nfet_01v8 w=20 l=10 m=4 mult=4
xqr TAP G VREF_SH TAP sky130_fd_pr__nfet_01v8 w=0.42 l=10
xcsh VREF_SH VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=17

* === 1:100 tail monitor (1.2 pFET units), steered by MON_EN ===
xmu M0 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1
xmc M1 VBPC M0 VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5
* MON_ENB = not MON_EN
xinv MON_EN VSS VSS VDD VDD MON_ENB sky130_fd_sc_hd__inv_1
* pfet_01v8_lvt switches (|Vt| ~0.5 V: still on with M1 near 1 V at ss -40 C)
xson M1 MON_ENB IMON VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
xsoff M1 MON_EN VSS VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
.ends bias_dist
