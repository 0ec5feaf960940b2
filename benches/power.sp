parcel-csa power: idle supply power, test mode off
* Average supply current times vdd over a settled, idle stretch of a transient
* (not from .op: a failed operating point would pass silently).
.include ../cells/parcel_channel.spice
.include inc/fixture.inc
.include inc/detector_mode.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 parcel_channel
cdet IN VSS 250p
.control
set chan = xch.xo
.include inc/tempco.ctl
tran 50n 40u
meas tran iavg avg i(vdd) from=20u to=40u
meas tran vavg avg v(vdd) from=20u to=40u
let supply_mw = -1000*iavg*vavg
print supply_mw
.endc
.end
