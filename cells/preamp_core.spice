* preamp_core: charge-sensitive preamplifier core of parcel-csa (first cut, tt 1.8 V 27 C)
*
* Two-stage amplifier: folded cascode with a large pfet_01v8 input pair (IN = - input,
* VREF_PA through a pseudo-resistor/MIM filter = + input), degenerated nFET folding sinks,
* nFET cascodes, a degenerated pfet_01v8_lvt mirror for the single-ended output; second
* stage a cascoded pfet_01v8_lvt common source into an nFET sink; Miller Cc with nulling Rz.
* Open-loop gain ~92 dB (OUT_PA 0.25 V) to ~96 dB (0.49 V) at tt with the shaper's input
* branch as load; loop crossover ~22 MHz with IN open (pad only), ~9 MHz with 10 pF.
* Feedback Cf 0.5 pF || Rf 2 MOhm between IN and FB (the top level joins FB to OUT_PA).
* Test injection Cinj 100 fF from TEST_IN (bottom plate) to IN, nFET pull-down on TEST_IN
* while PARK = 1.
*
* Ports: VDD VSS supplies; IN detector input; FB feedback return (join to OUT_PA);
*        OUT_PA output (DC = VREF_PA, rises Q/Cf for electrons); TEST_IN, PARK test
*        injection; VREF_PA + input reference (~0.25 V, high impedance is fine);
*        VBP VBPC VBN VBNC unit bias gates of the bias interface (IREF = 10 uA units).
* Budget (tt): tail 1.22 mA, mirror 2 x ~0.1 mA, stage 2 0.2 mA, local bias 40 uA: 1.66 mA.
* Levels (tt): IN = OUT_PA = VREF_PA, tail ~1.22 V, fold nodes ~0.635 V, mirror gate Y ~1.0 V,
* stage-1 output OA ~1.18 V, stage-2 cascode node S2M = VDD - 0.3 V.
*
.subckt preamp_core VDD VSS IN FB OUT_PA TEST_IN PARK VREF_PA VBP VBPC VBN VBNC

*** + input filter (F5): pseudo-resistor of two back-to-back diode-connected pfet_01v8_lvt
*** (w 0.42 l 8: ~0.2 TOhm at tt, 0.6 GOhm at ff 85 C, >= 0.2 GOhm everywhere; lvt rather than
*** pfet_01v8, whose ~10 TOhm would take ~40 min to charge VF at power-up) into 100 pF MIM to
*** VSS; its noise corner is far below 1 Hz
xpr1 PRM PRM VREF_PA VREF_PA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
xpr2 PRM PRM VF VF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
* 100 pF: 40 x 35.2 um x 35.2 um MIM (may sit over the circuit). 100 pF rather than 50 pF:
* the tail node couples into VF through the pair's Cgs (5 pF); VF must hold still against it
* so that common-mode noise (tail, VBP, cascode gates) stays common-mode
xcvf VF VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 m=40 mult=40

*** VBP filter: the tail multiplies VBP's noise by 120 and the tail node couples it into the
*** pair gates; 2 MOhm res_high_po (w 0.35) into the tail gates (13 pF) + 20 pF pMOS cap
*** (lvt: fully inverted at Vsg 1.1 V): corner ~2.4 kHz. No DC current flows.
xrvbp VBP VBPF VSS sky130_fd_pr__res_high_po w=0.35 l=2000
xcvbp VDD VBPF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 m=6 mult=6

*** tail: 120 pFET units at VBP = 1.2 mA; not cascoded (headroom at ss -40 C 1.62 V, F4)
xtail TAIL VBPF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 m=120 mult=120

*** input pair: 3000 um a side at 0.6 mA (0.2 uA/um, the constant-gm reference density),
*** L 0.5; separate instances (common centroid when drawn); body to the common source
* M1: + input (VF), drain on fold node XA (output side)
xm1 XA VF TAIL TAIL sky130_fd_pr__pfet_01v8 w=20 l=0.5 m=150 mult=150
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
* M2: - input (IN), drain on fold node XB (mirror input side)
xm2 XB IN TAIL TAIL sky130_fd_pr__pfet_01v8 w=20 l=0.5 m=150 mult=150
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

*** folding sinks: 35 units of nfet w=24 l=2 each over 35 x 21 kOhm res_high_po (600 Ohm,
*** ~0.42 V): 0.7 mA each; degeneration cuts the sink noise toward 4kT/R (F6); L 2 and
*** 1680 um^2 of gate because nfet_01v8's 1/f dominated the sinks' share at L 0.5
xsa XA VGN SA VSS sky130_fd_pr__nfet_01v8 w=24 l=2 m=35 mult=35
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
xrsa SA VSS VSS sky130_fd_pr__res_high_po w=1 l=63.5 m=35 mult=35
xsb XB VGN SB VSS sky130_fd_pr__nfet_01v8 w=24 l=2 m=35 mult=35
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
xrsb SB VSS VSS sky130_fd_pr__res_high_po w=1 l=63.5 m=35 mult=35
* sink replica: two pFET units at VBP (20 uA) into one sink unit over one resistor unit
xgp VGN VBPF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 m=2 mult=2
xgn VGN VGN SG VSS sky130_fd_pr__nfet_01v8 w=24 l=2
xrg SG VSS VSS sky130_fd_pr__res_high_po w=1 l=63.5

*** nFET cascodes (~0.1 mA, 0.5 uA/um: near weak inversion for gm at the fold nodes)
xca OA VCN XA VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=10 mult=10
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xcb Y VCN XB VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=10 mult=10
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
* cascode gate replica: one pFET unit (10 uA) into a 1/10 cascode over 3 resistor units
* (63 kOhm): fold nodes at ~0.63 V, tracking the sinks' I*R (sink Vds ~0.21 V)
xcp VCN VBPF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xcn VCN VCN CR1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5
xcr1 CR1 CR2 VSS sky130_fd_pr__res_high_po w=1 l=63.5
xcr2 CR2 CR3 VSS sky130_fd_pr__res_high_po w=1 l=63.5
xcr3 CR3 VSS VSS sky130_fd_pr__res_high_po w=1 l=63.5
* VCN sits at ~68 kOhm: 20 pF nMOS cap keeps the replica's noise off the fold nodes
xcvcn VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 m=6 mult=6

*** pfet_01v8_lvt mirror (single-ended output), degenerated by 590 Ohm res_high_po (noise,
*** matching, output resistance x1.7). lvt because a pfet_01v8 diode sits at ~0.42 V at ss -40 C
*** 1.62 V, below the fold nodes. Not cascoded: a low-voltage cascode needs the mirror's Vsg
*** >= 2 Vdsat + margin, which the lvt device loses at ff 85 C (Vsg 0.33 V at W 160). L 1 for
*** output resistance (stage-1 gain ~57 dB); W 120 sets Y = VDD - 0.06 - Vsg high enough over
*** fold node XB at ss -40 C 1.62 V (cascode XB-Y margin) with the mirror pole near 50 MHz.
xrma VDD RA VSS sky130_fd_pr__res_high_po w=2 l=2.6
xma OA Y RA VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=6 mult=6
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xrmb VDD RB VSS sky130_fd_pr__res_high_po w=2 l=2.6
xmb Y Y RB VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=6 mult=6
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

*** second stage: pfet_01v8_lvt common source (0.2 mA; L 0.7 for Vsg ~0.59 V at tt, 0.41 V at
*** ff 85 C: the room above OA for the mirror; gm 1.9 mS), cascoded by 20 pFET cascode units at VBPC (their source sits at VDD-0.3 V by the
*** bias interface's definition) so the stage's output resistance is the sink's and the load's
xs2 S2M OA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.7 m=8 mult=8
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xs2c OUT_PA VBPC S2M VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 m=20 mult=20
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
* stage-2 sink: 0.2 mA from a local L 2 mirror at 1 uA/sq (Vdsat ~0.09 V: OUT_PA sits at
* 0.18-0.32 V and is not cascoded), fed by one pFET unit
xs2p VBN2 VBPF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xs2d VBN2 VBN2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2
xs2n OUT_PA VBN2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 m=20 mult=20
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

*** Miller compensation: Cc 4.9 pF sets the loop crossover (IN open ~22 MHz at tt, the 250 pF
*** 10-90 % rise ~300 ns); Rz ~1 kOhm (~2/gm2) puts a left-half-plane zero near the stage-2
*** pole (PM 73 deg IN open; larger Rz raises PM but lowers the gain margin). Bottom plate on
*** the driven OUT_PA.
xcc CZ OUT_PA sky130_fd_pr__cap_mim_m3_1 w=49.5 l=49.5
xrz CZ OA VSS sky130_fd_pr__res_high_po w=1 l=2

*** feedback: Cf 0.5 pF (15.66 um square: 0.500 pF in the kit; 15.8 gives 0.509 pF), top plate
*** on IN; Rf res_xhigh_po w 0.35 l 271.5 = 2.00 MOhm at tt (its body is noiseless in ngspice,
*** F15: noise benches add 4kT/Rf between IN and FB)
xcf IN FB sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xrf IN FB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.5

*** test injection: Cinj 100 fF (top plate IN), pull-down on TEST_IN while PARK = 1 (F9)
xcinj IN TEST_IN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xpark TEST_IN PARK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5

*** estimated wire loads, removed once drawn
* estimated wire load, removed once drawn
cwin IN VSS 1p
* estimated wire load, removed once drawn
cwxa XA VSS 0.2p
* estimated wire load, removed once drawn
cwxb XB VSS 0.2p
* estimated wire load, removed once drawn
cwout OUT_PA VSS 0.3p
.ends preamp_core
