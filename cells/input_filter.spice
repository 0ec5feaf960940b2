* input_filter: the preamplifier's + input reference and tail bias, filtered
.subckt input_filter VDD VSS VREF_PA VBP VF VBPF

* VREF_PA FILTER
* pseudo-resistor, first cut: replaced by the power-up work
xpr1 PRM PRM VREF_PA VREF_PA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
xpr2 PRM PRM VF VF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
* 100 pF: holds VF against the tail's coupling through the pair's Cgs
xcvf VF VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 m=40 mult=40

* VBP FILTER
* 2 MOhm into the tail gates and 20 pF: corner near 2.4 kHz
xrvbp VBP VBPF VSS sky130_fd_pr__res_high_po w=0.35 l=2000
* 20 pF pMOS capacitor, lvt so that it is fully inverted at Vsg 1.1 V
xcvbp VDD VBPF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 m=6 mult=6
.ends input_filter
