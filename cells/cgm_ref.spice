.subckt cgm_ref VDD VSS IREF

* GM-SETTING PAIR
* unit 100 um by 0.5 um at 10 uA: the input pair's L and about its current density
xm1 X1 A VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=10 mult=10
* K = 4; body on its own source, so no body effect enters the Vgs difference
xm2 X2 A S2 S2 sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=40 mult=40
* Rs 8.05 kOhm sets 10 uA at tt 27 C; w 2 for matching
xrs VDD S2 VSS sky130_fd_pr__res_high_po w=2 l=48.2

* PAIR CASCODES
* the pair's W and L; they hold both pair devices near 0.3 V of Vsd at any VDD
xm1c A C X1 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=10 mult=10
xm2c B C X2 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=40 mult=40

* SELF-CASCODED MIRROR
* L 4 bottom for low channel-length modulation and mismatch, under an L 1 top on the same gate
xm3 B3 B VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4
xm3t B B B3 VSS sky130_fd_pr__nfet_01v8 w=10 l=1
xm4 A4 B VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4
xm4t A B A4 VSS sky130_fd_pr__nfet_01v8 w=10 l=1

* OUTPUT
* 1:1 copy of the loop current, sunk from IREF
xm5 I5 B VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4
xm5t IREF B I5 VSS sky130_fd_pr__nfet_01v8 w=10 l=1

* CASCODE GATE
* 1/5 copy, 2 uA
xm7 C7 B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
xm7t C B C7 VSS sky130_fd_pr__nfet_01v8 w=2 l=1
* W/L of 1/2.8 gives Vsg near 1.34 V at 2 uA, so C sits that far below VDD
xm6 C C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2.8

* START-UP
* Two long pFETs pull ST up with about 0.3 uA. W 0.42 at L 20 falls in an invalid BSIM bin at ss.
xsu0 SU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xsu1 ST VSS SU VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
* sense: a running loop lifts B and pulls ST to 0 V
xsu2 ST B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
* kick: ST high pulls the gates A and C low
xsu3 A ST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
xsu4 C ST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends cgm_ref
