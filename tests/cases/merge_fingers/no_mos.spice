* merge_fingers case: no MOSFET to merge
.subckt core A B
X0 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends core
