* noise_shares case: one pair device on each input, a sink and Rf
.subckt preamp_core VDD VSS IN FB OUT_PA VREF_PA
X0 xb IN tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 m=300 mult=300
X1 tail VREF_PA xa tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 m=300 mult=300
X2 xa vgn sa VSS sky130_fd_pr__nfet_01v8 w=24 l=2 m=39 mult=39
X3 IN FB VSS sky130_fd_pr__res_xhigh_po_0p35 l=271.5
.ends preamp_core
.subckt shaper VDD VSS IN OUT
xm1 d1 IN tail VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=2
.ends shaper
