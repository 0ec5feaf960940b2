# Design review table

The plan's review (design-review, findings F1 to F15) asks each finding for a
test or run. This table names the bench or run of this project that shows each
one, its status and its figure. Figures are from the whole sign-off run
(`make test`, i.e. `signoff run signoff/parcel.toml`) of the first-cut
schematic on 2026-12-21, over the five corners; "tt" alone where the row is at
tt only. Nothing here was run on a drawn or extracted layout: the core is not
drawn yet.

| id | finding | test or run in this project | status | figure (run: make test) |
|---|---|---|---|---|
| F1 | the loop bench must open the loop between OUT_PA and FB only, with the shaper's load in place | benches/loop.sp: parcel_channel_open puts the probe between OUT_PA and FB, whole channel in place, Miller loop closed; Middlebrook double injection (benches/inc/loopgain.ctl), itself checked against a closed-form loop by tests/loop_probe.sp (make own-checks); mc.sp reuses the probe | met | PM 72.2 to 82.9 deg at 10 and 250 pF over the corners; probe error 4.5e-13 |
| F2 | OUT falls for signal; rows read the excursion from the baseline | benches/gain.sp, linearity.sp, testpulse.sp measure OUT's largest fall from its value just before each pulse | met | gain 2.26 mV/fC at tt (OUT falls) |
| F3 | the follower must give the level table's OUT levels at 1.62 V | benches/baseline.sp (OUT and OUT_SH baselines with -10, 0, +10 nA at IN), headroom.sp (follower and sink at the 120 fC extreme) | met | lowest OUT baseline 0.523 V (ss_cold); VDD - OUT_SH >= 0.335 V; sink margin in the headroom row |
| F4 | pfet_01v8 headroom; stage 2 must not squeeze the folding sinks | benches/headroom.sp: margin |Vds| - |Vdsat| of every signal-path transistor at the baseline and the 120 fC extreme | met, thin | least margin 0.078 V (folding sinks, ss_cold), row >= 0.05 V |
| F5 | VREF_PA's noise was not budgeted | benches/noise.sp with noise_shares.py: the share of bias_dist, cgm_ref and the preamp's VREF_PA filter | met | 156 to 218 e (budget 300) |
| F6 | the ENC budget was optimistic | noise.sp: the input pair's share and the rest of the preamp's | open | pair 2233 to 3072 e, ENC 2607 to 3553 e: ENC misses 3500 at ff_hot (pending) |
| F7 | an open input is the loop's worst case | loop.sp at cdet = 1 pF (pad only), project row pm_open | met | 73.7 to 79.2 deg |
| F8 | crossover cap and rise time over corners | loop.sp prints the crossover (stretch row, IN open <= 25 MHz) and OUT_PA's 10-90% rise at 250 pF (row <= 450 ns) | met | crossover 18.2 to 23.7 MHz; rise 249 to 377 ns |
| F9 | the injection gate did not conduct mid-range | no series switch: Cinj's bottom plate on TEST_IN, nFET pull-down while PARK; testpulse.sp over 3 to 120 fC at every corner | met | test-pulse error 0.057 to 0.20 % |
| F10 | mode changes injected full scale | benches/modechange.sp: TEST_EN toggles with TEST_IN at 0 V; OUT's move over the 1 fC response | met | at most 0.00045 of the 1 fC response |
| F11 | the return edge injects the opposite charge | testpulse.sp follows the protocol: 20 us ramps, pulses 30 us after any edge | met | (the testpulse row) |
| F12 | the shaper passes OUT_PA's DC at its gain | VREF_PA and VREF_SH from one generator in bias_dist (Vt with a 2:1 divider: 3 VREF_SH - 2 VREF_PA = Vt); baseline.sp with +-10 nA at IN at every corner | met at the corners; not yet over mismatch | OUT baseline 0.523 to 0.626 V |
| F13 | the start-up's leak was a large share of IREF | startup.sp prints the kick devices' current after start | met | at most 0.0044 nA (row 50 nA) |
| F14 | the pole-zero network degenerates | gain.sp prints the peaking time and the PZ undershoot; shaper with tau1 0.30 us, tau2 1.10 us, Rpz Cpz = Rf Cf in the same device types | open | undershoot 0 at every corner; peaking 1000 ns at tt but 791 to 1250 ns over the R/C corners (pending) |
| F15 | res_xhigh_po's body is noiseless in ngspice | noise.sp adds 4kT/R across each res_xhigh_po (inc/xhigh_noise.inc: Rf, Rpz, Rs, R2) from a replica of the same size; scripts/check_replicas.py keeps the replicas equal to the cells; rows rf_noise_added and rf_noise_model | met | Rf as ngspice models it 3.9 to 5.1 e; added 4kT/R 367 to 506 e |

Not shown yet (later issues): F12 over 40 mismatch samples, the drawn core's
figures, and the model's.
