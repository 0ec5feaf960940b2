probe: device units
xl VDD VSS TE PARK MONEN test_ctrl
vdd VDD 0 {vdd}
vss VSS 0 0
vte TE 0 0
vg g 0 0.25
vs s 0 1.3
xp d g s s sky130_fd_pr__pfet_01v8 w=20 l=0.5 m=150 mult=150
vd d 0 0.5
.control
op
let gm = @m.xp.msky130_fd_pr__pfet_01v8[gm]
let id = @m.xp.msky130_fd_pr__pfet_01v8[id]
print gm id
let gmt = gm*150
let idt = id*150
print gmt idt
print v(park) v(monen)
.endc
.end
