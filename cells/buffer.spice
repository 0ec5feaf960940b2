.subckt buffer VDD VSS IN OUT VBN

* FOLLOWER
* 200 um by 1 um in deep n-well, body on source: gain near 1, and gate area against 1/f, which reaches OUT unshaped
xmf VDD IN S S sky130_fd_pr__nfet_01v8 w=50 l=1 m=4 mult=4 ad=14.5 as=14.5 pd=100.6 ps=100.6

* SINK
* 10 nFET units, 100 uA; no cascode, since 120 fC leaves the sink only 0.16 V above saturation
* Note that VBN's own noise reaches OUT through this 1:10 mirror, unshaped and down to DC.
xms S VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 m=10 mult=10 ad=1.45 as=1.45 pd=10.6 ps=10.6

* OUTPUT FILTER
* Ro 5 kOhm into the 10 pF load: a 50 ns pole against the op-amp's and the follower's white noise above a few MHz
xro S OUT VSS sky130_fd_pr__res_high_po w=2 l=29.5
.ends buffer
