.subckt input_filter VDD VSS VREF_PA VBP POR VF VBPF

* VREF_PA FILTER
* xfr works in weak inversion at Vds = 0, gated by the replica xfg, so its
* conductance is the replica current over UT scaled by their W/L ratio. xfg,
* xfr and the bypass xfb sit in one isolated p-well (deep n-well at VDD) tied
* to VREF_PA, so that only zero-biased junctions touch VF.
* replica current, six in series
xfi1 FI1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xfi2 FI2 VBP FI1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xfi3 FI3 VBP FI2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xfi4 FI4 VBP FI3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xfi5 FI5 VBP FI4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xfi6 FG VBP FI5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
* W/L 24, deep weak inversion
xfg FG FG VREF_PA VREF_PA sky130_fd_pr__nfet_01v8 w=20 l=10 m=12 mult=12
* one device, so that only its own noise current reaches VF at high frequency
xfr VREF_PA FG VF VREF_PA sky130_fd_pr__nfet_01v8 w=0.5 l=20
* power-on bypass
xfb VREF_PA POR VF VREF_PA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* 100 pF against the tail's coupling through Cgs
xcvf VF VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 m=40 mult=40

* VBP FILTER
* 4 MOhm and 40 pF, corner near 1 kHz, because the resistor's noise above the corner falls as 1/(R*C*C)
xrvbp1 VBP VBM VSS sky130_fd_pr__res_high_po w=0.35 l=2000
xrvbp2 VBM VBPF VSS sky130_fd_pr__res_high_po w=0.35 l=2000
* lvt, fully inverted at Vsg 1.1 V
xcvbp VDD VBPF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 m=12 mult=12
.ends input_filter
