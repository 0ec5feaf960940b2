* Holds for the state check's retakes (inc/state_held.ctl): a source at each
* of SUM, X and S1..S9 at its level at code 0 behind a resistor that the path
* sets to 1 kOhm for a first operating point and then back to 1000 TOhm, where
* it draws under 2 fA. Noiseless. A bench instantiates it as xhold (and xhold2
* for a second channel) on its channel's shaper nodes.
.subckt state_hold SUM X S1 S2 S3 S4 S5 S6 S7 S8 S9
rh_sum SUM HSUM 1e15 noisy=0
vh_sum HSUM 0 0.55
rh_x X HX 1e15 noisy=0
vh_x HX 0 0.3
rh_s1 S1 HS1 1e15 noisy=0
vh_s1 HS1 0 0.62
rh_s2 S2 HS2 1e15 noisy=0
vh_s2 HS2 0 0.65
rh_s3 S3 HS3 1e15 noisy=0
vh_s3 HS3 0 0.71
rh_s4 S4 HS4 1e15 noisy=0
vh_s4 HS4 0 0.83
rh_s5 S5 HS5 1e15 noisy=0
vh_s5 HS5 0 0.84
rh_s6 S6 HS6 1e15 noisy=0
vh_s6 HS6 0 0.84
rh_s7 S7 HS7 1e15 noisy=0
vh_s7 HS7 0 0.84
rh_s8 S8 HS8 1e15 noisy=0
vh_s8 HS8 0 0.84
rh_s9 S9 HS9 1e15 noisy=0
vh_s9 HS9 0 0.84
.ends state_hold
