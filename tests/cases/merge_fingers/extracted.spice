* merge_fingers case: three fingers of one device, one written reversed
.subckt core D G S B OUT
X0 D G S B sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=4 ps=20 w=20 l=0.5
X1 S G D B sky130_fd_pr__nfet_01v8 ad=6 pd=30 as=2 ps=10 w=20 l=0.5
X2 D G S B sky130_fd_pr__nfet_01v8 ad=1k pd=10 as=4 ps=20 w=20 l=0.5
X3 OUT G S B sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=4 ps=20 w=20 l=0.5
X4 D OUT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 D S 1.5f
.ends core
