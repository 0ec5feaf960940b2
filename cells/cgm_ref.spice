* cgm_ref: constant-gm (beta-multiplier) current reference of parcel-csa.
*
* What it does: a pfet_01v8 beta multiplier whose gm-setting pair has the preamp
* input pair's L (0.5 um) and current density (0.2 uA/um), with the source
* resistor Rs in res_high_po. Its loop current is 10 uA at tt 27 C; the unit pFET
* then has gm = ~1.36/Rs (moderate inversion: between 2(1-1/sqrt K)/Rs = 1.0/Rs
* in strong and ln(K)/Rs = 1.39/Rs in weak inversion), which follows 1/Rs and
* not mobility, so the current falls when cold (8.2 uA at -40 C, 11.0 uA at 85 C).
* An nFET output device copies the loop current and SINKS IREF from the IREF
* port (bias_dist's diode-connected wide-swing pFET reference feeds it).
*
* Ports: VDD, VSS, IREF (current sunk, 10 uA at tt 27 C; node sits at ~VDD-1.1 V).
* Budget: ~33 uA from VDD at tt: 2 x 10 uA loop, 2 uA cascode bias, 0.3 uA
* start-up pull-up, plus the 10 uA of IREF itself (drawn through bias_dist).
*
* Supply dependence: the gm pair sits at Vsd ~0.3 V under pFET cascodes whose gate
* C tracks VDD, and the nFET mirror is a self-cascoded (composite) pair, so IREF
* moves ~+-0.9% from 1.62 to 1.98 V (was +-2.7% without them).
* Start-up: ST is pulled up by a weak long pFET pair; while the loop is off (B low)
* ST is high and xsu3/xsu4 pull the pFET gates A and the cascode gate C down. Once
* current flows, B rises, xsu2 pulls ST to ~0 and the start-up devices carry only
* leakage (pA; F13 asks <= 50 nA).
.subckt cgm_ref VDD VSS IREF

* --- gm-setting pair (pfet_01v8, l=0.5 like the input pair), K = 4 ---
* unit: W = 50 um at 10 uA = 0.2 uA/um (the input pair's density); 5 fingers of 10
xm1 X1 A VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=10 mult=10
* K*unit: W = 200 um at 10 uA, source on Rs; body tied to its own source (own
* n-well) so that no body effect enters the Vgs difference
xm2 X2 A S2 S2 sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=40 mult=40
* Rs = ~8.05 kOhm (res_high_po, w=2 for matching): sets 10 uA at tt 27 C
xrs VDD S2 VSS sky130_fd_pr__res_high_po w=2 l=48.2
* cascodes (same W/L as the pair) hold both pair devices at Vsd ~0.3 V at any VDD
xm1c A C X1 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=10 mult=10
xm2c B C X2 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=40 mult=40

* --- nFET 1:1 mirror, self-cascoded: long bottom (l=4, low CLM and mismatch) ---
* under a shorter top (l=1) sharing its gate; bottom Vds ~0.09 V, B ~0.76 V
xm3 B3 B VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4
xm3t B B B3 VSS sky130_fd_pr__nfet_01v8 w=10 l=1
xm4 A4 B VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4
xm4t A B A4 VSS sky130_fd_pr__nfet_01v8 w=10 l=1
* output copy: sinks IREF (1:1 with the loop current)
xm5 I5 B VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4
xm5t IREF B I5 VSS sky130_fd_pr__nfet_01v8 w=10 l=1

* --- cascode gate C = VDD - Vsg(xm6): a 1/5 copy (2 uA) into a weak pFET diode ---
* xm6 W/L = 1/2.8 gives Vsg ~1.34 V at 2 uA, so the pair sits ~0.3 V below VDD
xm7 C7 B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
xm7t C B C7 VSS sky130_fd_pr__nfet_01v8 w=2 l=1
xm6 C C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2.8

* --- start-up, turned off by the sensed node B ---
* pull-up: two pfet_01v8 w=0.5 l=20 in series, ~0.3 uA (w=0.42 l=20 has an
* invalid BSIM bin at ss)
xsu0 SU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xsu1 ST VSS SU VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
* sense: B high (loop running) pulls ST to ~0 V
xsu2 ST B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
* kick: ST high pulls the pair's gates A and the cascode gate C low
xsu3 A ST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
xsu4 C ST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends cgm_ref
