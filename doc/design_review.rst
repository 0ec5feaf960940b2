Design review table
===================

The plan was reviewed before the first cut (F1 to F15), its specification was
read a second time (C1, C2), the first cut was reviewed once it stood at tt
(R1 to R8), and the model, the test logic and the datasheet's curves were
read once built (S1 to S3). The complete channel was reviewed once it met its
rows (R9 onwards), and the trim that it asked for was reviewed before it was
built (T1 to T5). Of the complete channel's findings, R9, R10 and R13 are
built and listed here; R11, R12, R14 and R15 are not built yet. The trimmed
channel was reviewed once it landed (R16 to R20), the gain revision before
it was built (V1 to V3) and the datasheet's power-up section once written
(R21); R16 to R21 and V1 to V3 are built and listed here.

Each case below names the test or run that covers it. Unless a line says
otherwise, its figures come from the CI run of ``make test`` on a clean
clone at commit a54c359: ``signoff/parcel.toml`` ended SIGNOFF OPEN (every
miss on signoff/pending), with the preamplifier core extracted from its
layout and every other block from its schematic, over the five corners, with
res_xhigh_po's temperature coefficient restored; ``signoff/preamp_core.toml``
ended SIGNOFF PASS in the same run. The figures of R9, T1, T2, T4 and R16
onwards come from the later CI run named in the line.

Severity: high is a product that fails its specification or its users, medium
is a figure that could move past its limit unseen, low is a matter of method.

.. list-table::
   :header-rows: 1
   :widths: 5 27 6 24 20 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status and figure
   * - F1
     - the loop bench could not open the preamplifier's loop, and left out the
       shaper's load
     - high
     - port FB; the probe sits between OUT_PA and FB only, whole channel in
       place
     - loop (channel), core_loop (drawn core), mc
     - met; PM channel 71.0 to 81.3 deg; core alone 68.0 deg at worst (the
       core's own run)
   * - F2
     - OUT's polarity was wrong, so the rows read the wrong edge
     - high
     - OUT falls; every response is the excursion from the baseline
     - gain, linearity, testpulse
     - met
   * - F3
     - a pFET follower could not give the OUT levels at 1.62 V
     - high
     - nFET follower with its body on its source
     - baseline, headroom
     - met; lowest OUT baseline 0.543 V (ss_cold)
   * - F4
     - pfet_01v8 left little headroom, and stage 2 squeezed the sinks
     - high
     - VREF_PA 0.25 V, lvt stage 2
     - headroom (the core's devices read through replicas, R5)
     - met; least margin 0.068 V (ss_hot)
   * - F5
     - VREF_PA's noise was not budgeted
     - medium
     - filtered VF; share printed by the noise bench
     - noise (vref_noise row, 300 e)
     - met; 238 to 268 e (row 300 e)
   * - F6
     - the ENC budget was optimistic
     - high
     - re-budgeted, then the pair, tail, sinks and mirror reworked
       (design notes)
     - noise
     - met; ENC 2231 to 3273 e, 2737 e at tt, each at its own trim code
   * - F7
     - an open input is the loop's worst feedback factor
     - high
     - PM with IN open as a project row
     - loop at 1 pF
     - met; 73.8 to 78.5 deg
   * - F8
     - crossover and rise time could not both hold over the corners
     - medium
     - crossover budget with IN open, rise row at 250 pF
     - loop
     - met; rise 254 to 356 ns
   * - F9
     - the injection gate did not conduct mid-range
     - high
     - Cinj's bottom plate on TEST_IN, a pull-down while parked
     - testpulse
     - met; 0.04 to 0.17 %
   * - F10
     - every mode change injected full scale
     - high
     - TEST_EN toggles with TEST_IN at 0 V
     - modechange
     - met
   * - F11
     - the tester's return edge injected the opposite charge
     - medium
     - slow ramps and 30 us spacing in the test protocol
     - testpulse
     - met
   * - F12
     - the shaper passes OUT_PA's DC at its gain
     - medium
     - VREF_PA and VREF_SH from one generator
     - baseline with +-10 nA at IN
     - met at the corners; not run over mismatch
   * - F13
     - the start-up's leak was large and unseen
     - medium
     - sensed turn-off, leak printed
     - startup
     - met; 4.4 pA at most
   * - F14
     - the pole-zero network degenerates at equal poles
     - medium
     - unequal poles, Rpz Cpz on Rf Cf in the same device types
     - gain (undershoot row)
     - met; undershoot 0.16 % at most (ss_cold, code -13)
   * - F15
     - res_xhigh_po's body is noiseless in ngspice
     - high
     - the noise bench adds 4kT/R across each res_xhigh_po from a replica;
       the model adds Rf's and the shaper's 4kT/R from replicas with the
       kit's tempco
     - noise, model, ``make replica-check``
     - met; Rf's added share 339 to 550 e
   * - C1
     - no row read the peaking time, so a slower shaper passed the ENC row
     - high
     - peaking rows: tt within 1 us +- 5 %, every corner at most 5 % above
       1 us scaled by Rf Cf
     - gain (tpeak_ns, tpeak_scaled)
     - withdrawn (R10); the peaking is now the locked row enc_peaking, held
       by the trim (R9)
   * - C2
     - the benches dropped res_xhigh_po's temperature coefficient, so the gain
       row could pass while silicon fails
     - high
     - tc1 and tc2 restored in every bench, by name on each device (Rf by its
       extracted name), dtemp 2 for the card's 25 C; R2 is res_xhigh_po like
       Rpz, and Rs a res_high_po since the trim
     - rftemp (Rf against the kit at -40, 27, 85 C), every bench
     - met; Rf within 0.002 % of the kit
   * - R1
     - VF hung on 0.2 TOhm behind an n-well junction: a pA leak moved it by
       263 mV at ss_hot
     - high
     - one weak-inversion nFET in an isolated p-well on VREF_PA, 2.4 to
       6.5 GOhm; only zero-biased junctions on VF
     - filters (1 pA, row 10 mV)
     - met; 2.5 to 6.5 mV
   * - R2
     - VREF_SH's filter was below gmin's conductance, a simulator artefact
     - medium
     - the same element, conductance at least 165 times gmin
     - filters (1 pA, row 10 mV)
     - met; 2.5 to 6.5 mV
   * - R3
     - power-up took minutes: OUT still 2.9 mV off after 100 s
     - high
     - a power-on bypass of both filters, released 2.3 to 3.3 ms after the
       reference starts. The change was read before it was committed; the one
       finding is that the timer does not re-arm on a short supply dip
       (pending, por-rearm)
     - powerup (OUT within 1 mV 10 ms after a 10 us ramp, two time steps)
     - met; 0.05 to 0.09 mV
   * - R4
     - the second reading's case C2 holds
     - high
     - as C2
     - as C2
     - met
   * - R5
     - benches probed devices by name, which an extraction renumbers
     - medium
     - tail current from IMON, gm from the ports, noise shares by cell and by
       net, the core's headroom through replicas on its nets
     - mc, gmtemp, noise, headroom
     - met on the extracted core
   * - R6
     - no bench showed the shaper op-amp's stability
     - medium
     - loop broken between OUT_SH and FB_SH, whole channel in place
     - shaper_loop (row 50 deg)
     - met; 70.8 to 86.6 deg
   * - R7
     - the self-biased bias generators were not shown to start
     - medium
     - every bias output read 50 us after the ramp
     - startup (row 2 %)
     - missed at ss_hot since the trim, in signoff/pending: VREF_SH 2.24 %
       off (row 2 %), the other corners 1.56 % at most (CI run at c63e492)
   * - R8
     - cells opened with summaries, comments were prose, docs/ and a
       configuration named people
     - low
     - cells and benches in the house style, doc/, the configuration
       rewritten; the mismatch bench takes its tolerances from the corner only
     - read
     - done
   * - S1
     - the specification says the fixed-bias channel oscillated when cooled,
       but with a fixed bias current in cgm_ref's place the phase margin at
       tt rises when cold; only gm and the crossover move
     - low
     - none in the circuit; the datasheet states what the reference buys
       (a steady gm and crossover) and not a margin it does not show
     - curve_temp, curve_temp_fixed (stretch rows at tt)
     - shown; gm spread 9.5 % against 27.4 %, worst PM 72.1 against 71.2 deg
   * - S2
     - TEST_EN has no defined level while the tester leaves it undriven, so
       PARK and MON_EN are unknown then
     - low
     - first none, as a pull-down was taken to belong to the pad ring; the
       channel now has its own (R13)
     - logic (the reset test starts with every pin undriven), openpins
     - closed by R13
   * - S3
     - the model's series noise could have been referred to the loop's
       capacitance, which sees only part of the pair's Cgs
     - medium
     - the model fits the series-noise capacitance Cs from the noise at 10 and
       250 pF, apart from the loop's Cin
     - model (cs_pf, cin_pf); tests/check_model.py recovers Cs from spectra
       of known parameters
     - met; Cs and Cin within 0.7 pF of each other at every corner
   * - R9
     - ENC was not taken at 1 us peaking: untrimmed, the peaking was 988 ns at
       tt, 1306 ns at ss_cold, 1139 ns at ss_hot, 841 ns at ff_cold and
       770 ns at ff_hot, as every shaping time constant was a poly resistor
       and MIM product; moved to 1 us through the model, ENC at ss_hot was
       3298 e
     - high
     - a five-bit trim of both shaper poles (TRIM4..TRIM0, k 0.55 to 1.75),
       the zero kept on Rf Cf; every bench that depends on the shaping finds
       its own code from OUT with 250 pF at IN; the locked row enc_peaking
     - enc_peaking (gain.tpeak_ns, 950 to 1050 ns, every corner), trim_code
     - met (CI run at c63e492): 992 to 1009 ns (codes tt 0, ss_cold -14,
       ss_hot -10, ff_cold 7, ff_hot 12); ENC 2239 to 3264 e at the trimmed
       codes. In the run at
       18b7a55 the search took false operating points at ss_hot (OUT at
       0.5 uV, R2's string at +16 and -15 V) for peaking times and kept code
       -4 (1162 ns); a step with OUT under 0.2 V is now taken again from a
       reset
   * - R10
     - the project row peaking_scaled pushed the wrong way: its limit,
       1.05 times 1 us times the corner's R C factor, asked ff_hot for 687 ns
       or less and passed 1306 ns at ss_cold, the slow shaper it was meant to
       stop
     - medium
     - peaking_tt and peaking_scaled withdrawn with their out_of_reach
       records; enc_peaking in their place. The three attempts stay in
       doc/peaking/ as a record, which no row reads
     - read; enc_peaking (R9)
     - withdrawn
   * - R13
     - TEST_EN had no defined state when undriven: at VDD/2 through 1 GOhm
       the logic read test mode (PARK low, 13 uA into IMON), and open, the
       mode was the node's starting value
     - high
     - a pull-down on TEST_EN inside the channel (pulldown: ten nFETs of
       0.5/20 um in series, gates on VDD), at most 1 uA at 1.98 V
     - openpins (pins open, at VDD/2 through 1 GOhm, released from VDD and
       VDD/2: pins_pulldown, pins_open_high, pins_open_mode, pins_open_gain,
       pins_open_baseline); logic_reset with the pins undriven
     - met (CI run at c63e492): pull-down 0.19 to 0.67 uA (0.34 uA at tt);
       no undriven state read high or in test mode; OUT baseline within
       0.1 mV of the driven case; gain within 0.32 % (0.54 % at ss_hot in
       the run at a54c359, the solver's tolerance at the GOhm nodes, since
       the operating points go straight to source stepping); logic_reset 0
   * - T1
     - the trim moved the gain or the baseline: with the zero on Rf Cf and G
       fixed, a pole scale k changes the peak by about 1/k (+29 % at ss_cold
       on a 0.7 stop, -22 % at ff_hot on 1.4); trimming Rs and R2 instead
       moves G to 1.58 at ss_cold and OUT's baseline to 0.38 V
     - high
     - R2 and C2 trimmed together (R17); bias_dist's VREF_SH divider an
       eight-times copy of the shaper's string, switched by the same code.
       A code change is made with TEST_EN high, which holds VREF_SH on the
       tap (R20)
     - gain rows and baseline rows at the trimmed code, every corner;
       trimsweep at tt (trim_out_baseline, trim_outsh_headroom)
     - met (CI run at c63e492): gain spread 14.3 % (goal 20 %), 2.56 mV/fC
       at ff_cold and 2.01 at ss_hot against 2.24 at tt (25.2 % in the run
       at a54c359, before R16 and R17). OUT baseline at least 0.528 V and
       OUT_SH at least 0.359 V below VDD at the trimmed codes; over every
       code at tt, OUT at least 0.626 V and OUT_SH 0.535 V below VDD
   * - T2
     - range and code width fell short: about 360 ns of the peaking does not
       scale with the poles, so ff_hot needs k of 1.56 and reached 935 ns on
       a 1.4 stop; 0.7 to 1.4 in 4 % steps needs 19 codes, TRIM[3:0] had 16
     - high
     - k from 0.55 to 1.75 in steps of 0.028125 below code 0 and 0.05 above,
       TRIM4..TRIM0, peaking steps of at most 3 %
     - enc_peaking at every corner; trimsweep at tt (trim_monotonic,
       trim_step, trim_span_low, trim_span_high); planted fault
       shaper_trim_swap must fail trim_monotonic
     - met (CI run at c63e492): monotonic over the 32 codes at tt, steps of
       at most 2.49 %, 744 to 1360 ns; the chosen codes (-14 to 12, and -15
       to -9 over the mismatch samples) lie inside the range;
       shaper_trim_swap caught. In the run at 18b7a55 the sweep ran without
       its detector pulse and measured nothing
   * - T3
     - the tester's 10 pF fixture calibrates another pulse: at 10 pF the
       preamplifier's rise is 110 to 270 ns shorter than at 250 pF, so a
       search for 1 us there leaves the detector pulse at 1.11 to 1.27 us
     - high
     - the code is found in the system with the detector connected, from
       OUT; the datasheet's calibration says so
     - every search sets 250 pF at IN for its transients and restores the
       bench's capacitance after (read in the trim search)
     - done (read); the loop bench with 1 pF and 10 pF at IN chose the same
       code as with 250 pF at every corner
   * - T4
     - a full protocol search in every bench overran CI: 35 to 105 s a
       search, and 160 searches for mismatch alone
     - medium
     - a two-pulse secant on short detector transients; a mismatch sample
       starts from its own run's nominal code and slope; coarse loop-gain
       sweeps in the mismatch bench
     - CI under 30 min
     - met: the CI run on a clean clone at c63e492 with an empty HOME took
       17.8 min and 109 min of CPU on 8 cores, and the project's CI run at
       e1db131 16.8 min and 99.6 min; ci-cpu-time left signoff/pending. A
       search takes 1 to 4 transients
   * - T5
     - TRIM had no state when undriven: before the register drives it the
       code floats, with up to 1/k of gain error, switch gates at mid-rail
       and crowbar current against the 0.14 mW left in the power row
     - high
     - a pull-down on each TRIM pin, as on TEST_EN (R13)
     - logic_reset with TRIM at z; openpins
     - as R13; logic_reset 0; supply power 3.86 mW at tt with the
       pull-downs in place (row 4 mW)
   * - R16
     - Rs was not of the string's resistor type, so the gain moved with
       temperature: Rs a res_high_po (body tc1 +0.51e-3 /K), Rf, Rpz and R2
       res_xhigh_po; at a fixed code the gain fell 15.0 % from ss_cold to
       ss_hot, and the spread was 25.2 %
     - high
     - Rs a res_xhigh_po like the rest of the string, 5.73 um wide, with its
       tempco restored (inc/tempco.ctl) and its 4kT/R in the noise bench and
       the model
     - gain_spread_pct at every corner; enc, model
     - met (CI run at c63e492): spread 14.34 % (goal 20 %), 2.082 mV/fC at
       ss_cold, 2.012 at ss_hot, 2.558 at ff_cold and 2.528 at ff_hot
       against 2.238 at tt, at the codes -14, -10, 7 and 12; ENC 2239 to
       3264 e; model within 0.14 to 0.60 %
   * - R17
     - the gain depended on the code: about k^0.17 at tt (1.93 mV/fC at code
       -16, 2.36 at code 15), so the code added to the MIM corner
     - high
     - part of tau2 trimmed by switched C2 units on the TC lines, 1 + 0.28
       (k - 1) below code 0 and 1 + 0.08 (k - 1) above, sized from a fresh
       tt sweep to flatten the code, not to cancel the MIM corner; R2's
       segments fitted again so that R2 C2 stays k tau2
     - trimsweep at tt (trim_gain_flat, trim_monotonic, trim_step);
       gain_spread_pct
     - met (CI run at c63e492): gain within 1.35 % of code 0's over the 32
       codes (row 3 %);
       peaking monotonic in steps of at most 2.49 %, 744 to 1360 ns; the
       chosen codes -14 to 12 inside the range (ss_cold at k 0.61 against
       the 0.55 floor)
   * - R18
     - a false operating point could be taken for a figure: the search's
       guard caught only OUT under 0.2 V and the final transients had none
     - high
     - inc/state_check.ctl after every operating point, transient, ac sweep
       and noise analysis whose figure counts (the string and the divider
       inside the rails, OUT_SH and OUT in their windows, a response where a
       pulse was sent); retakes from the string held near its levels, then
       released; a figure that still fails is not printed. Nodesets on the
       string, and trim segments and Rs drawn 5.73 um wide, so that no
       segment is shorter than 4 um
     - state_check_planted_op, state_check_planted_tran (SUM held at -1 V:
       caught on every path), state_check_real_op, state_check_real_tran;
       gain_codes_taken at ss_hot
     - met (CI run at c63e492): the planted state caught by both checks,
       the released channel passed on the first path; the gain deck at
       ss_hot took a figure at every code of -12 to -8 (1.997 to
       2.023 mV/fC, 952 to 1031 ns). Every state outside the mismatch run
       was taken on the first path; 7 of the 80 mismatch samples took one on
       the second, and one sample's loop gain was taken by source stepping
       after its sweeps' own operating point failed the check
   * - R19
     - the replica divider did not follow the shaper's G: an all-res_high_po
       divider against a mixed string put OUT_SH 21 to 26 mV off VT at the
       cold corners; the trim sweep carried each code's operating point to
       the next
     - medium
     - the string is now all res_xhigh_po and the divider all res_high_po,
       so each ratio holds over temperature and the resistor corners (a
       divider of the string's type gave false operating points of
       hundreds of volts); the sweep resets before every code
     - divider_follows (baseline bench, OUT_SH less VT); out_baseline_low,
       out_sh_headroom; trimsweep
     - met (CI run at c63e492): OUT_SH within 3.7 to 10.3 mV of VT; OUT
       baseline at least
       0.528 V and OUT_SH at least 0.359 V below VDD; over every code at tt
       OUT at least 0.626 V. With the divider on VRD (R20), whose current
       share VREF_PA's copy matches only at tt, OUT_SH lies -11.9 to
       +15.3 mV from VT (CI run at 050fbc6)
   * - R20
     - a code change moved OUT's baseline for hundreds of ms: at tt code 0
       to 5 OUT jumped +168.5 mV and was +154 mV after 20 ms; at ss_cold
       code -13 to -8 OUT_SH sat at the supply for 20 ms and a calibration
       pulse read nothing. Behind it, the operating point was not the rest
       state: a transient at abstol 1 fA left it at once (OUT -13.8 mV in
       300 ms at tt, VREF_SH 5.5 mV under its tap, 1.2 pA at t = 0)
     - high
     - the 1.2 pA is ngspice's gmin, 1e-12 S from every node to ground,
       which source stepping leaves in the analyses that follow; no device
       leaks more than fA at VREF_SH or VF. The benches that read the rest
       state take their operating points by gmin stepping first. With
       TEST_EN high a second bypass holds VREF_SH on the divider's tap, and
       the divider hangs on VRD, its own copy of VREF_PA, so a code change
       no longer moves VREF_PA and VF. The calibration changes the code in
       test mode; the datasheet gives the wait
     - idle_rest (idle bench, 300 ms at abstol 1 fA, tt, ss_hot, ff_hot);
       code_change_settle, code_change_pulse, code_change_pulse_headroom
       and code_change_detector_mode (codechange bench, five codes each way
       from the searched one, tt and ss_cold); out_baseline_low and
       out_sh_headroom at the rest state
     - met (CI run at 050fbc6): OUT within 0.18 to 0.33 uV of its operating
       point over the 300 ms; in test mode OUT within 1 mV of the new
       code's operating point 56 to 58 us after each change, a 30 fC pulse
       1 ms later within 0.17 to 0.70 % of the same pulse from the new
       code's operating point, OUT_SH at least 0.37 V under VDD. In
       detector mode OUT is still 63 mV (ss_cold) and 88 mV (tt) off
       100 ms after a change (stretch row)
   * - V1
     - one power law of C2 could not flatten the code sweep: the tt gain's
       local exponent falls from 0.26 at the short end to 0.085 at the long
       end
     - medium
     - one C2 step for each half of the code, as R17
     - trim_gain_flat at tt
     - met, as R17
   * - V2
     - re-engaging the bypass at a code change would not settle the
       baseline, because the rest state sat 5.5 mV under the tap and each
       release would start a new drift; a VREF_SH filter of about 0.2 GOhm
       was proposed instead
     - high
     - the rest state is the tap (the offset was gmin, R20), so the bypass
       settles the change. A 0.1 GOhm element on VREF_SH (and 0.3 GOhm on
       VF) was built and measured first: a step settled in 48 ms (tt), but
       the bias share of the ENC went from 241 to 481 e (row 300 e),
       because VREF_SH reaches OUT with the gain 1 + G at DC and the
       filter's corner moved from about 1 Hz to 55 Hz, inside the noise
       bench's band. Both elements stay at 2.4 to 6.5 GOhm
     - vref_noise and enc at every corner; code_change_settle
     - met (CI run at 050fbc6): bias share 236.5 to 271.1 e (row 300 e),
       ENC 2240 to 3293 e; settling as R20
   * - V3
     - a retake from a reset repeats a false state, because ngspice is
       deterministic
     - high
     - the retakes take other paths (the held operating point and Newton
       iterations from it, fixed source steps, gear); the log names the path
       of each figure ("state: ... taken on path N")
     - gain_codes_taken; the run's logs
     - met, as R18; where the paths could not help (the transient's own
       operating point at ss_cold code -12 with a 0.95 um segment), the fix
       was the segment's width
   * - R21
     - the datasheet named no supply ramp; one that outlasts the bypass
       leaves VF and VREF_SH settling through their GOhm filters
     - medium
     - datasheet: ramp within 1 ms
     - startup_1ms (startup bench)
     - datasheet changed; no row reads the filters after a slower ramp
