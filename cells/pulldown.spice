.subckt pulldown VDD VSS PIN

* PULL-DOWN
* Ten long nFETs in series with their gates on VDD: at most 0.7 uA at 1.98 V,
* and a few mV across them for the 1 nA of a pin held at mid-supply through
* 1 GOhm. A digital input of the channel left open then reads low.
xm1 PIN VDD N1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
xm2 N1 VDD N2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
xm3 N2 VDD N3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
xm4 N3 VDD N4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
xm5 N4 VDD N5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
xm6 N5 VDD N6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
xm7 N6 VDD N7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
xm8 N7 VDD N8 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
xm9 N8 VDD N9 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
xm10 N9 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
.ends pulldown
