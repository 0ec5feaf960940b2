# Design notes: failures met, their causes and fixes

Each entry says what failed, why, and what fixed it. The first cut's entries
come from its block work (scratch decks, not kept). The entries of the corners
work name the bench and corner that showed them; those figures are from the
schematic with res_xhigh_po's temperature coefficient restored, run one bench
at a time with `signoff sim`. The figures that stand in the README come from
the sign-off run, not from here.

## cgm_ref

- **IREF followed the supply (±2.7 % from 1.62 to 1.98 V).** The gm pair's
  Vsd and the nFET mirror's Vds both moved with VDD. Fix: pFET cascodes on the
  pair (gate from a 2 uA weak diode) and a self-cascoded nFET mirror: ±0.9 %.
- **A BSIM bin error at ss.** pfet_01v8 w=0.42 l=20 (the start-up pull-up)
  stops ngspice at ss (Pclm < 0). Fix: w=0.5 l=20.

## bias_dist

- **The OUT_SH baseline source (Vt) was too PTAT.** An nFET Vgs plus I·R gave
  1.06 to 1.27 V over corners and temperature, under the 1.13 V floor when
  cold (the constant-gm IREF rises 22 % from -40 to 27 C). An lvt pFET flattened
  temperature but its threshold spread left 126 mV between corners. Fix: a
  1.58x Vgs multiplier on a weak-inversion nFET plus I·Ra, with a 1 MOhm 4:1
  divider to VREF_PA whose tap is VREF_SH (5·VREF_SH − 4·VREF_PA = Vt): ±16 mV
  over the five corners.
- **VREF_SH's filter pole was too high (62 Hz).** It passed about 50 uV rms
  from 1 Hz up, about 600 e at OUT. Fix: the filter nFETs' replica source moved
  to VREF_PA, so they run at Vgs − 0.2 V (6 to 73 GOhm), in isolated p-wells.
- **The monitor's gating kicked VBPC by 8.6 mV.** Fix: 1.8 pF on VBPC and VBNC
  (0.6 mV). The monitor is steered (to IMON or to VSS), never switched off.
- **VBPC and VBN could both sit at zero current.** Each generator depended on
  the other. Fix: a small uncascoded helper branch feeds the VBPC generator.

## preamp_core

- **1/f of the folding sinks was 1276 e each** (nfet_01v8 at L 0.5). Fix: L 2
  and 8x the gate area (449 e).
- **VBP's noise reached the input (1571 e).** The tail multiplies VBP's noise
  by 120, and the tail node couples into the + input through the pair's Cgs.
  Fix: a local VBP filter (2 MOhm and 20 pF) and 100 pF in the VREF_PA filter.
- **A pFET cascode of the mirror went into triode, and a low-voltage cascoded
  lvt mirror failed at ff 85 C** (its Vsg falls to 0.33 V, below 2·Vdsat).
  Fix: a degenerated, non-cascoded L 1 mirror.
- **Open-loop gain was 78 dB.** The mirror's output resistance was 19 kOhm and
  the stage-2 sink's was low at Vds 0.25 V. Fix: L 1 mirror, a VBPC cascode on
  stage 2 and a local L 2 sink (92 and 96 dB at OUT_PA 0.25 and 0.49 V).
- **A large Rz gave 86° of phase margin but 9 dB of gain margin.** Rz about
  1 kOhm: 73° and 11.4 dB with IN open.
- **A pfet_01v8 pseudo-resistor was about 10 TOhm**, so the VREF_PA filter
  would take some 40 minutes to charge. Fix: pfet_01v8_lvt devices. It still
  takes about 50 s at tt: see the open items in the README.

## shaper and buffer

- **Shaper and buffer noise was about 290 e**, 60 % of its power above 2 MHz,
  where neither the shaping nor the op-amp's output stage limits it. Fix: a
  5 kOhm resistor in series with OUT (a 50 ns pole with the 10 pF load) and a
  larger follower.
- **The gain was 4.4 % low and the peak 74 ns late** with Cc 8 pF: the op-amp's
  loop gain is only about 10 at the signal's frequencies. Fix: Cc 4 pF with
  Rz 2.5 kOhm.
- **The op-amp's input pair left saturation at ff 85 C, 1.98 V** with its body
  on its source. Fix: body at VDD.
- **False operating points:** the summing node settled at about -900 V in some
  runs, on a negative-resistance branch of res_xhigh_po's behavioural body at
  hundreds of volts. Fix: two small n+/p-well clamp diodes to VSS on the
  summing node and on the node between Cpz || Rpz and Rs (reverse biased in
  operation).
- **Clamp diodes to VDD leaked 4 to 5 nA in transient but not in .op** and
  moved OUT_SH by about 5 mV. Fix: removed.
- **In the whole channel the peak came 1.32 us after the pulse, not 1.0 us.**
  The poles had been set with an ideal step into the shaper; at 250 pF the
  preamplifier's closed loop has a rise time constant of about a quarter of
  Rf Cf (crossover 0.59 MHz against 0.16 MHz), so its two closed-loop poles lie
  together near 0.5 us and OUT_PA is no step with a 1 us decay. Shorter poles
  alone raised the gain to 4.7 mV/fC, past the level table's swing. Fix: a sweep
  of the whole channel at tt (tau1 0.2 to 0.4 us, tau2 0.8 to 1.4 us, G 4 and
  2) chose G = R2/(Rs+Rpz) = 2, tau1 = 0.30 us and tau2 = 1.10 us: 1000 ns and
  2.26 mV/fC, no undershoot (tau2 under Rf Cf gave undershoot). bias_dist's
  divider became 2:1 (3 VREF_SH - 2 VREF_PA = Vt). The peaking still moves
  with the R/C corners (open in signoff/pending).

## Corners with the temperature coefficient restored

With tc1 and tc2 of res_xhigh_po restored, the first cut gave 3689 e at ff_hot
(noise) against the 3500 e limit, and 3081 e at tt. We recorded each attempt
on the preamplifier, ENC at tt and at ff_hot:

| attempt | tt (e) | ff_hot (e) | kept |
|---|---|---|---|
| first cut | 3081 | 3689 | |
| pair 6000 um a side, sinks degenerated by 0.5 V, mirror by 1.3 kOhm | 2851 | 3452 | yes |
| and tail 1.35 mA with 39 sink units (3.86 mW) | 2761 | 3346 | yes |
| pair 9000 um a side | 2744 | 3346 | no: nothing gained at ff_hot, crossover down |
| sink gate and cascode gate bias behind 500 kOhm | 2745 | 3298 | yes |
| sinks at L 4 (four times the gate area) | 2721 | 3273 | no: IN-open PM at ff_cold fell from 74 to 68 deg |
| pair at L 1 | 3050 | 3704 | no: gm/Id unchanged, Cgs doubled |
| pair at L 0.35, 9000 um a side | 2670 | 3254 | no: cascode margin 0.040 V at ss_cold |
| mirror degeneration back to 1 kOhm | 2755 | 3314 | yes, for headroom |

- **The pair sits in weak inversion.** gm/Id stayed near 17 /V when the pair
  doubled, so width bought only 1/f and the white noise came down through the
  1.35 mA tail. The power row (4 mW, 3.86 mW now) stops further current.
- **The sink and cascode bias did not cancel in the mirror.** The replica
  pFETs that set VGN and VCN gave 339 e and 286 e at ff_hot (noise). A 500 kOhm
  res_high_po into each bias node's gate capacitance removed both.
- **The cascode xcb had 0.029 V of margin at ss_hot** (headroom) with the
  mirror degenerated by 1.3 kOhm. Fix: 1 kOhm (0.068 V).
- **The folding sinks' resistors remain the largest share after the pair**
  (about 750 e each at ff_hot). Their noise current is 4kT·I/V_R, and the
  0.5 V they drop is all that ss at 1.62 V leaves.

## Peaking over the corners

The peaking row holds the peaking time to 1 us scaled by the corner's Rf Cf.
ff_hot misses it: 1.162 (gain). The preamplifier's closed loop at 250 pF, the
shaper's op-amp and the 50 ns output pole add a time that does not scale with
R C. Written as t = k·a + b, the first cut has a = 607 ns and b = 363 ns, and
the row at ff_hot (k = 0.654) with tt at 950 ns or more needs b under 190 ns.
Three attempts:

- **Shaper time constants alone** (tau1 0.275 to 0.45 us, tau2 0.65 to 1.15
  us, G = 2): 1.148 at best with tt at 960 ns and undershoot under 1 %. A tau2
  under about 1 us leaves the preamplifier's fast tail as undershoot (3.9 % at
  tau2 0.65 us).
- **A faster preamplifier** (Cc 2.5 pF) with the shaper at 0.75 / 0.85 us:
  1.133, b = 231 ns, and the IN-open phase margin fell to 54 deg at ff_hot.
- **That, with tt at the low edge and the output pole halved** (shaper 0.70 /
  0.80 us, 2.5 kOhm in the buffer): 1.056, but tt fell to 940 ns, under the
  950 ns of the tt row, and ENC at ff_hot rose to 3395 e.

We kept the first cut's shaper and Cc 4.9 pF, which give 74 deg with IN open.
Meeting the row needs b under about 190 ns, which leaves the preamplifier
about 100 ns at 250 pF, and that is a crossover with IN open near 45 MHz.
The row was later withdrawn (review table, R10): it asked the fast, hot corner
for a shorter peaking than 1 us, and the trim below holds every corner at 1 us.

## Shaper trim

The shaper's two poles are scaled by k from 0.55 to 1.75 by TRIM4..TRIM0, and
every bench that depends on the shaping finds its own code. The figures here
come from `signoff sim` of one bench at one corner (schematic blocks, core
extracted) and from scratch decks with ideal scaling of the poles.

- **Trimming the poles at a fixed DC gain moves the gain as 1/k.** The
  output pulse's area is G times that of OUT_PA's, so a wider pulse of the
  same height needs G proportional to k. We kept C2 fixed, which holds the
  peak, and trimmed R2, so G = 2k moves OUT_SH's baseline. Fix: bias_dist's
  divider became an eight-times copy of the shaper's string, switched by the
  same code, so the VREF_SH tap follows 1/(1 + G).
- **Scaling both poles by the same k at tt gave 767 to 1350 ns for k of 0.6 to
  1.7, while tau2 alone gave only 880 to 1130 ns** (gain, ideal scaling). The
  corners need 0.61 (ss_cold) to 1.6 (ff_hot), so both poles are trimmed.
- **The trim capacitors on X cut the preamplifier's phase margin.** With Rpz
  || Cpz first, Cx sat in series with Cpz on OUT_PA, a load of up to 13 pF at
  the loop's crossover: the IN-open margin fell from 76 to 56 deg at tt, and
  to 48 deg at ff_hot with k = 1.75 (loop, ideal scaling). Fix: Rs first, so
  OUT_PA sees a resistor there (76.5 deg at tt, 74.0 deg at ff_hot, k = 1.75).
  The transfer is the same, with the zero on Rpz Cpz and the pole at
  (Rs || Rpz)(Cpz + Cx).
- **An nFET switch across an R2 segment does not conduct above about 0.9 V at
  ss -40 C, 1.62 V.** The string runs from SUM (0.47 to 0.68 V) up to OUT_SH
  near 1.2 V. Fix: the segments sit next to SUM, and the corners that need the
  high codes (long R2, high nodes) are the fast ones at 1.98 V.
- **A false operating point with the body of Rs at +-25 V** (gain at ss_hot,
  noise at ff_hot). Dynamic gmin stepping failed and true gmin stepping, then
  source stepping too, landed on it. Cause: res_xhigh_po's voltage coefficient
  turns its body's resistance negative above about 7 V per um of length, and
  Rs (6.6 um) sat on OUT_PA with no clamp. Fix: Rs is a res_high_po, a plain
  resistor in the kit's model; every channel bench goes straight to source
  stepping.
- **The same with the body of Rpz at 207 V**, once in the 32-code sweep at tt
  (code -5, after code -6). Fix: a nodeset on X and SUM in the shaper, which
  kept the whole sweep on the real operating point.
- **The trim sweep's steps alternated between 1.0 and 3.0 %** (trimsweep, tt,
  3.0077 % against the 3 % row). Cause: the peaking was read where OUT
  crossed its minimum plus 1 uV, which falls on the 10 ns time grid. Fix: the
  peaking is where OUT's slope crosses zero, interpolated between points
  (largest step 2.56 %, 740 to 1363 ns over the codes).
- **The search took false operating points for peaking times** (gain and
  linearity at ss_hot, sign-off run at 18b7a55): from the last code's
  operating point ngspice reached one with OUT near 0 V and R2's string at
  +-16 V at codes -10 and -11, and the search settled on code -4 (1162 ns).
  Fix: a step whose OUT baseline is under 0.2 V is taken again from a reset,
  and the search ends with a reset at the chosen code (code -11, 1011 ns).
- **The gain spread is 25 %, against 20 %** (sign-off run at 18b7a55): 2.80
  mV/fC at ff_cold and 1.76 at ss_hot against 2.23 at tt. Holding C2 fixed
  holds the peak only where the preamplifier's rise and the PZ network's
  resistors scale like the poles; Rs as a res_high_po follows neither Rf nor
  Rpz over temperature. Open in signoff/pending.
- **The trim sweep read no response at all** once the search stopped resetting
  the circuit. The search switches its own pulse source on by alter, and the
  sweep, which calls the search's single step directly, did not. Fix: the
  sweep switches it on too.
- **The mismatch bench took about three minutes a sample** with a full search
  in each of its two states. Fix: the sample's search starts from the
  mismatch-free code with the slope that search found, and every search's
  second code comes from a slope estimate (three quarters of the peaking per
  unit of k), which lands within a code or two. A code is set by altering the
  pins' sources, so each step's operating point starts from the last one
  instead of a reset. Each state takes its gain from its search's transient at
  the chosen code, and its loop-gain sweeps run at 20 points a decade from
  100 kHz. A sample then took 108 s on one thread (ngspice alone), of which
  about 25 s is reading the kit's models. After the search's retries were
  mended, `signoff sim` of mc at ss_hot with 2 samples took 82 s of CPU, about
  41 s a sample.
- **The baseline bench read OUT_SH 0.12 V above VDD at ss_hot** (CI run at
  280d463, out_sh_headroom -0.122 V). Cause: the operating points at +-10 nA
  started from the last one, and one of them was a false solution of the
  resistor models, with SUM at 3.4 V, R2's string at -1.1 V and OUT at 0 V. No
  node of a circuit supplied from VSS and VDD can sit there. Fix: each leak
  state starts from a reset at zero leak and reaches its leak in four steps.
  A state with a node of R2's string more than 0.3 V outside the rails is
  taken again straight from a reset (`signoff sim` at ss_hot: the -10 nA state
  was retaken, margin 0.382 V).
- **The open pins' response differed from the driven pins' by 0.54 %** at
  ss_hot (CI run at a54c359; 0.43 % at ss_cold, 0 at ff). The pins, the codes
  and the operating point printed before each transient were the same in both
  states; the baselines at 0.18 us differed by 0.34 mV. Cause: the GOhm filter
  nodes settle only to the solver's tolerance. Attempt: reltol 1e-5 and 1e-6
  with abstol 1 fA brought the ss_hot gap to 0.0015 % and 0 (ngspice on the
  run's deck), but reltol 1e-6 put ff_cold on a false operating point (the
  baseline 605 mV off) and left ss_cold at 0.38 % (`signoff sim`). The deck
  keeps the default tolerances. Once the fixture sent every operating point
  straight to source stepping, the gap was 0.32 % at worst (ss_hot, CI run
  at c63e492), inside the row; why it moved was not looked into.
- **Why the gain spread stays** (analysis, not a run): with the pole-zero
  matched, the current into the shaper carries the charge Q·Rf/(Rs + Rpz)
  whatever tau1 is, and it peaks on C2 at about that charge over C2 times a
  factor of the ratio tau1/tau2. The peak per fC therefore goes as
  Rf/((Rs + Rpz)·C2). Trimming tau2 by R2 leaves C2, and with it the MIM
  corner, in the gain: 1.778 and 2.231 fF/um2 against 2.00 gives +12.5 % at
  ff and -10.4 % at ss. The corners also differ by about 14 % between -40 and
  85 C at either process (2.01 against 1.76 mV/fC at ss, 2.80 against 2.44 at
  ff, CI run at 280d463). Trimming tau2 by C2 instead would move the gain with
  the R corner, and splitting the scale between R2 and C2 would cancel the
  two corners to first order where they move together. Not built yet; the
  temperature share still needs a run of its own.

## Gain under the trim

The gain spread was 25.2 % against the 20 % limit once the trim landed. The
figures here come from `signoff sim` of one bench at the corners named
(schematic blocks, core extracted), run on 2026-12-22 while the work went on.

- **Rs as a res_high_po moved the gain with temperature.** Its body tc1 is
  +0.51e-3 /K while Rf, Rpz and R2 are res_xhigh_po at about -2.5e-3 /K, so
  Rf/(Rs + Rpz) and tau1/tau2 moved over temperature. Fix: Rs is a
  res_xhigh_po like the rest of the string, restored by inc/tempco.ctl, with
  its 4kT/R replica in the noise bench and the model's Rs term.
- **A divider of res_xhigh_po gave false operating points of hundreds of
  volts** (gain at ss_cold: the divider's node DL at 893 V; gain at ss_hot and
  ff_hot: ngspice's plain Newton start overflowed the body expression of the
  divider's 269 um device, "out of range for ^", an error that voids a run).
  Fix: the divider stays res_high_po. Each of the string and the divider is
  now of one type, so each ratio holds over temperature and the resistor
  corners, and the baseline bench prints OUT_SH less VT to show it. The
  fixture also sends every operating point straight to source stepping
  (noopiter).
- **The peak per fC rose with the code** (trimsweep at tt, C2 fixed, Rs of
  the string's type, a reset before every code): 1.930 mV/fC at code -16,
  2.236 at code 0 and 2.362 at code 15. C2 now grows with k as 1 + 0.28
  (k - 1) below code 0 and 1 + 0.08 (k - 1) from 0 up, the two steps that
  give the smallest largest departure from code 0 over that sweep (1.7 %
  estimated). The units sit on the TC lines that already switch the tau1
  units, with their switches at SUM, and R2's segments were fitted again so
  that R2 C2 stays k times tau2 (0.9 % at worst below code 0, 0.6 % above).
  Result (CI run at 63caa28): the gain over all 32 codes within 1.35 % of
  code 0's, the peaking monotonic in steps of at most 2.49 %, 744 to
  1360 ns.
- **The share of C2 flattens the code, not the corners.** The corner models
  pair high R with high C, so a larger share would cancel the MIM corner
  through that pairing in simulation. Silicon's R and C vary apart, so the
  share is set from the tt sweep alone, and the MIM corner (about +-11 %) and
  a little temperature stay in the spread: 14.3 % (ff_cold high) at the
  searched codes, from 2.082 mV/fC at ss_cold to 2.558 at ff_cold against
  2.238 at tt (CI run at 63caa28).
- **The trim sweep read a false state as a figure.** At code -6 with Rs of
  the string's type the operating point had OUT_SH at 1.77 V and OUT at
  1.15 V with no response, and the failed measure kept the previous code's
  peaking (894 ns). The sweep had also carried each code's operating point
  to the next: before the change, OUT at code 0 read 0.626 V there against
  0.638 V in the gain bench's search from a reset. Fix: the state check
  below, and a reset before every code.
- **False states of the resistor models at every corner.** Source stepping
  landed on states with R2's string outside the rails: SUM at -1 V with
  OUT_SH at the supply (the planted case reproduces it), or 3 to 4 V across
  the U segment with OUT_SH near 0 V (ff_hot code 0, ss_hot code -10, ss_cold
  code -12). Fixes, in the order they were found:
  - inc/state_check.ctl checks the string, the divider, OUT_SH and OUT after
    every operating point and transient whose figure counts, and a response
    where a pulse was sent. A failing one is retaken with the string held
    near its levels for a first operating point and then released, with
    Newton iterations from there, and then with the held point in 50 fixed
    source steps. A figure that still fails is not printed.
  - Nodesets on the string's nodes (in the shaper, beside those on X and
    SUM) cleared ff_hot's code 0.
  - The transient's own operating point still landed on the 4 V state at
    ss_cold code -12 where a plain operating point of the same circuit was
    real, and neither retake moved it. The U segment was 0.95 um long at
    1.41 um wide. Drawn 5.73 um wide (4.0 um long), with the other trim
    segments and Rs at the same width, the transient was real on its first
    path, and the channel benches (gain, noise, baseline, linearity, loop,
    shaper_loop, powerup, testpulse, headroom) then took every state on
    their first path at all five corners.
  - The ac and noise analyses solve their own operating point, and at
    ss_cold the shaper loop's was false (SUM at -0.54 V, loop gain 1e-16)
    while the operating point just before was real; at ss_hot the noise
    analysis's gave an ENC of 198 e. Fix: the option keepopinfo keeps those
    operating points, and the benches check them. Each is started by Newton
    iterations from the checked operating point before it, then retaken by
    source stepping and from the held point. Newton iterations alone were
    not enough: in the CI run at 63caa28 a mismatch sample at ss_hot (sample
    15) went from a real detector-mode state to one with R2's string at
    630 V, and voided the mismatch row; source stepping took it.
- **An option line with srcsteps=0 turned source stepping off**, and every
  operating point failed. The paths name srcsteps=1 for ngspice's adaptive
  source stepping.
- **The power-up ramp at ff_cold ended on a false state** (SUM at 2.16 V, OUT
  at 0 V, before the trim segments were widened). The ramp's last point is
  now state-checked, and a failing ramp is taken again by gear. The deck's
  reference operating point keeps ngspice's default start: solved by source
  stepping it put the GOhm nodes at another state, 7 to 20 mV away at OUT
  (the gmin that source stepping leaves, below).

## Code changes and the rest state

A code change had never been simulated, and a probe at abstol 1 fA found the
operating point off the channel's rest. The figures here come from `signoff
sim` of one bench at the corners named (schematic blocks, core extracted),
run on 2026-12-23 while the work went on, unless a line names a CI run.

- **The 1.2 pA "leak" on VREF_SH is ngspice's gmin, not a device.** At tt, an
  operating point by source stepping followed by a plain Newton operating
  point of the same circuit moved VREF_SH from 1 uV to 5.78 mV under its tap.
  Zero-volt sources in each branch at VREF_SH showed 0.57 pA flowing to
  ground from each node on its side (the capacitor's branch, xsb's inner
  drain node): 1e-12 S times 0.57 V, a conductance from every node to
  ground, 1.7 pA over VREF_SH's three nodes. The model's own currents there are fA (zero-biased
  junctions in the tap's well, no gate current in the kit's models). A 10
  GOhm resistor on 30 pF showed it alone: its node sat at 0.5 V after an
  operating point and went to 0.4950 V (1 TOhm to ground) in a transient
  that followed source stepping, 0.5 V after gmin stepping, and 0.49995 V
  with gmin at 1e-14. ngspice's source stepping leaves gmin on every node for
  the analyses that follow; an operating point solved first after a reset or
  by gmin stepping has none. The offset is N gmin V R: it grows with the
  filter element's resistance, so it is largest at the corners where the
  replica current is smallest, and it does not grow with temperature. It
  held VF 2.55 mV under VREF_PA and VREF_SH 5.8 mV under its tap, OUT 10 to
  14 mV off, in every transient, and in the baseline bench's leak states,
  which followed its first operating point. Fix: the benches that read the
  rest state (baseline, idle, codechange) set st_gmin, and their
  state-checked operating points and transients (inc/state_op.ctl,
  state_tran.ctl, state_held.ctl) try gmin stepping first and source
  stepping only when it fails. The idle bench's 300 ms transient at abstol
  1 fA then stays within 0.25 uV of the operating point at tt, and the
  baseline bench's leak states are symmetric again (OUT -40 and +40 mV at
  tt, against -57 and +23 mV with the offset and a third bypass device).
  gmin stepping in every bench was tried first (CI run at 9b38c86): the gain
  bench's search at ff_hot found no real state at code 7 on any path and
  stopped at code 0 (peaking 784 ns), and the loop bench at ss_cold met
  overflows of the res_xhigh_po body, which void a run. With it in the trim
  sweep, the planted trim swap's sweep ended on an ngspice error rather than
  a figure, so the sweep keeps source stepping; it resets before every code,
  and the first operating point after a reset carries no gmin left by an
  earlier one (the lowest OUT baseline over the codes read 0.632 V either
  way, CI runs at 050fbc6 and 6783ce6). The other benches keep source
  stepping too, and their transients that follow an earlier operating point
  start from the offset state; their figures are differences of OUT within
  microseconds.
- **A search pulse source held the time step.** The trim search's pulse
  source had a 100 us period, and a periodic source sets breakpoints even at
  zero amplitude: a 30 ms idle transient took 10 867 points and 32 s, against
  178 points and 4.6 s with a 1 s period. The idle bench went from 5.5 to
  0.4 minutes a corner, and every long transient gained.
- **A code change moved OUT for hundreds of ms (R20, V2).** First attempt:
  VREF_SH's element at 0.08 to 0.11 GOhm (nfet w 5, l 2) and VF's at 0.26 to
  0.42 GOhm. In test mode with a bypass on VREF_SH a step of five codes then
  settled to 1 mV in 48 ms at tt and 38 ms at ss_cold, and the pulse 1 ms
  later read within 0.8 %. But the noise bench's bias share went from 241 to
  481 e at tt (row 300 e) with VREF_SH's element alone: VREF_SH reaches OUT
  with the gain 1 + G at DC, and the filter's corner moved from about 1 Hz to
  55 Hz, inside the bench's 1 Hz to 100 MHz band, so the bias generators'
  1/f noise at the tap and the element's kT/C reached OUT (426 e with both
  elements lowered). Both elements went back to 2.4 to 6.5 GOhm.
- **What was left moved with VF.** The 48 ms came from VF: the divider drew
  its 0.7 uA from VREF_PA's 22.7 kOhm, the code moved that current and
  VREF_PA with it (1.9 mV from code 0 to 5 at tt), and VF followed through
  its filter. Fix: the divider hangs on VRD, its own copy of VREF_PA's source
  and resistor, and VREF_PA's resistor carries its source's current alone
  (24.3 kOhm). VRD moves with the code at once, VREF_PA and VF do not.
- **The calibration runs with TEST_EN high, which now closes a second
  VREF_SH bypass (xst, gated by MON_EN).** VREF_SH then follows the tap in
  microseconds. Result (codechange bench, tt): OUT within 1 mV of the new
  code's operating point 58 us after a step of five codes, 0.6 uV off at
  the end of the 100 ms window, and the pulse 1 ms later within 0.17 % of
  the same pulse from the operating point. With TEST_EN low the filter slews
  at about 0.2 V/s when the tap steps down, and OUT was still 88 mV off
  100 ms after a step at tt: the datasheet asks for code changes in test
  mode.
- **Result (CI run at 050fbc6).** OUT within 0.18 to 0.33 uV of its
  operating point over 300 ms idle at tt, ss_hot and ff_hot; after a step
  of five codes in test mode, OUT within 1 mV of the new code's operating
  point after 56 to 58 us, and the pulse 1 ms later within 0.17 to 0.70 %
  (tt and ss_cold). What it cost: VRD's source adds 10 uA (power 3.879 mW
  against 3.861), the bias share of the ENC rose from 265 to 271 e at ff_hot
  and the ENC at ss_hot from 3264 to 3293 e; the second bypass's switching
  raised the mode-change move from 0.011 to 0.091 of a 1 fC response; and
  VRD matches VREF_PA only at tt, so OUT_SH lies -11.9 to +15.3 mV from VT
  over the corners (3.7 to 10.3 mV before). Read at the rest state, OUT_SH's
  highest baseline at ss_cold lies 0.338 V under VDD (0.359 V before, row
  0.15 V). Every binding row stayed met.

## Bias filters and power-up

- **VF and VREF_SH hung on 0.2 to 0.6 TOhm**, below what leakage and gmin
  allow. Fix: one weak-inversion nfet_01v8 (w 0.5, l 20) at Vds = 0, gated by a
  replica that carries about 6 nA from IREF, in an isolated p-well on the
  low-impedance side: 2.4 to 6.5 GOhm over the corners (filters).
- **A pfet_01v8 of l 40 has no model bin** (L stops at 20 um). Long devices are
  series stacks of l 20.
- **An nfet_01v8 of w 0.42, l 20 gave a singular matrix at its body node at
  ss** (filters at ss_hot, noise at ss_cold). Fix: w 0.5.
- **Narrow pFETs carried 2.7 times their W/L share of IREF**, so the element
  came out at 0.56 to 1.74 GOhm. Fix: stacks of six.
- **A chain of six filter units put most of the noise in the unit next to VF**
  (43 of 48.5 e at tt), because the inner nodes are shunted to the gate. Fix: one
  device.
- **With the filter corners at 0.5 to 1.7 Hz, the reference's 1/f reached OUT**
  (vref_e 296 e at tt). Fix: the VBP filter doubled to 4 MOhm and 40 pF (222 e).
- **A 100 pF VREF_SH capacitor left VREF_SH 16.7 % off at 50 us** (startup).
  Fix: 30.6 pF.
- **Releasing POR at 1.3 ms left 0.215 mV at OUT** (powerup at tt), because the
  VBP filter was still settling and the pair's Cgs couples the tail onto VF.
  Fix: half the timer current, release at 2.3 to 3.3 ms, 0.046 mV.
- **Drawing the replica's current back out of the divider tap led the noise
  deck at ff_hot into a false state** (IN at -3.5 V, ENC 1e12 e). The variant
  was dropped, and OUT sits 4.6 mV higher for the 6 nA that enters TAP.
- **A mismatch sample at ss_hot found a false operating point** (IN at -3 V,
  the shaper's summing node at +9 V) through dynamic gmin stepping. Fix: the
  mc bench goes straight to source stepping. Set for every bench, the same
  option left other operating points slightly off equilibrium (OUT 0.11 mV
  high and drifting at ss_cold, so the test-pulse error rose from 0.01 % to
  1.09 %), and it left the power-up and filter figures over their rows. It
  stays in the mc bench alone.
- **The GOhm nodes' operating point is only defined to abstol times R**, a few
  mV at the default 1 pA, and a transient with uic takes the state that an
  earlier analysis left. The filters and powerup benches ask for 1 fA, and each
  power-up ramp starts from a reset circuit.

## Drawn core

The core is drawn by layout/preamp_core.py as rows of fingers strapped on
second metal, one third-metal trunk a net in a column beside the rows, and the
passives reached on fourth metal. The pair is in common centroid over four rows
with dummies at each row end.

- **urpm was 0.75 um wide on Rf** (KLayout urpm.1a). Fix: rpm and urpm at least
  1.27 um.
- **A head contact sat 0.005 um from its first-metal edge** on the w 1
  resistors (m1.4). Fix: first metal covers the whole head.
- **Rf's narrow ring had a second-metal stub whose vias overlapped its VSS
  stack** (via.1a, via.2). Fix: no stubs on the rings around passives.
- **Magic found 590 p-diffusion and 89 n-diffusion points more than 15 um from
  a tap** (LU.2, LU.3) in the 20 um fingers. Fix: tap strips along both sides
  of every row, joined to the ring.
- **A MIM's fourth-metal wire crossed the stack that ties Rf's ring to VSS**
  on a test cell with a smaller Cc, which shorted CZ to VSS in LVS. Fix: the
  passives are placed clear of Rf's three fourth-metal pads.
- **The estimated wire loads had to leave the schematic** once the core was
  drawn: LVS refuses ideal capacitors. Extraction gives IN 0.75 pF, XA and XB
  1.24 pF (0.7 pF of it coupling to TAIL inside the pair) and OUT_PA 0.44 pF,
  against the 1, 0.2, 0.2 and 0.3 pF that were estimated.
- **MIM edges add about 4.5 % to each MIM** in the extraction: Cf gains 22.7 fF,
  so the gain at OUT fell from 2.27 to 2.20 mV/fC at tt and Rf Cf sits 4.5 %
  above Rpz Cpz. No row is missed. Drawing Cf at 15.3 um would bring the
  extracted Cf back to 0.50 pF.
- **The extracted core made the channel's transients about twenty times
  slower** (testpulse over 12 minutes a corner), because Magic writes one
  instance a finger, 935 MOSFETs in all. Fix: scripts/merge_fingers.py merges
  each group of parallel fingers into one device with m and mult, so the kit's
  mismatch scales with the group's area; the parasitic capacitors stay as
  extracted. Gain and peaking at tt agreed to 0.02 %.
- **The benches reached Rf by its schematic name**, which the extraction
  renumbers. Rf's extracted name is kept in benches/inc/rf_name.ctl, and a
  missing name voids the run.

## Benches

- **The pulse carried 33 fC, not 30** (in a block deck): a PULSE with 1 ns
  edges and a 10 ns width has 11 ns of area. The benches use 9 ns flat between
  1 ns edges (area I·10 ns).
- **ngspice's `meas ... when ... fall=last` and `cross=last` failed on the
  loop gain** ("out of interval") in sign-off's compatibility mode (hsa), and an
  `if` with an indexed expression in its condition was always false there.
  Fix: benches/inc/loopgain.ctl finds the last unity crossing itself, from the
  top of the sweep, with plain comparisons, and interpolates in log f;
  tests/loop_probe.sp checks the whole probe on a loop known in closed form.
- **A vector does not outlive its plot**: values that cross an analysis are
  kept as control variables (`set x = $&v`).
- **ngspice names noise generators two ways** (onoise_total.DEVICE.id for
  MOSFETs, onoise_total_DEVICE_thermal for resistors): noise_shares.py reads
  both, and fails unless the generators add up to onoise_total.
- **An early preamp draft's operating point went through dynamic gmin
  stepping**, during which res_xhigh_po's body expression overflowed ("out of
  range for ^"): an ngspice error, which voids a sign-off run. The final
  preamp converges without it; .option gminsteps=0 (straight to source
  stepping) also worked, and is not used.
- **`$d[vds]` in a control loop is read as an index of the variable $d**: the
  headroom bench lists its devices one line each.

## Noise model

The model (model/channel.py) carries the preamplifier as Zf = Rf/(1 + s Rf Cf)
around an amplifier A0/((1 + s/w1)(1 + s/w2)) loaded by Cdet + Cin, the shaper
and buffer as -G0 (1 + s tz)/((1 + s t1)(1 + s t2)(1 + s t3)(1 + s t4)), and
the noise as series white, 1/f and 1/f^2 densities at the preamplifier's
input, a parallel density at IN besides Rf's 4kT/R, the 4kT/R of Rpz and R2,
and the shaper's and buffer's own noise (Rs's among it, since Rs is a
res_high_po, which ngspice gives noise). Its ENC is the integral of the
output density over the peak of its own pulse response. The bench
(model/bench.py) runs benches/noise.sp for the transistors' ENC first, reads
the trim code that the deck's own search chose from its log, and fits the
model at that code to the block benches in benches/model/.

- **The first transimpedance fit diverged** (rms error 1.5 in nepers). Cause:
  the bench's iin draws current out of IN, so the measured transimpedance is
  +Rf at DC where the model's is -Rf. Fix: the bench negates it before the fit.
- **One capacitance could not fit the noise at two detector capacitances**
  (rms 24 %). Cause: at low frequency the measured input noise at 10 pF was
  twice the fit's. The filtered reference on VF is a series source whose
  density falls as 1/f^2, so it looks like a white parallel current that grows
  with the capacitance at IN. Fix: a series 1/f^2 term. The fit is now within
  2 % at 250 pF from 1 kHz to 3 MHz (rms 5 to 8 % over both capacitances).
- **Cgs was expected in the series-noise capacitance and not in the loop's.**
  The loop sees about half the pair's Cgs, because the tail node moves by half
  the input. The pair's own noise sees all of it, because its tail holds
  still. So the model carries two capacitances, Cin for the loop and Cs for
  the series noise, and fits Cs from the noise at 10 and 250 pF. They came out
  equal within 0.7 pF at every corner (8.35 and 8.49 pF at tt), so the pair's
  Cgs is small near weak inversion.
- **The shaper's transfer fit missed by 16 % rms** over 100 Hz to 30 MHz.
  Cause: the shaper op-amp's own closed-loop pole was missing, and above
  10 MHz the measured transfer falls only 20 dB a decade (feedthrough). Fix: a
  fourth pole and a band to 5 MHz, which holds all but a negligible share of
  the output noise (rms 0.4 to 1.3 %). The zero tz and the pole t2 form a
  doublet and trade against each other in the fit (tz 1.28 us and t2 1.36 us
  at tt against 1.0 and 1.1 us drawn). Only the transfer matters, and it fits.
- **The pulse response lost 5 % of its charge.** Cause: scipy's lsim
  interpolates the input linearly between samples, which shaves the 10 ns
  rectangle. Fix: zero-order hold (interp=False). The closed forms of an ideal
  CR-RC (tests/check_model.py) then agree within 0.2 %.
- **make enc-sweep took 32 minutes of CPU time** on 8 cores for 40 s of work.
  Cause: BLAS threads on matrices of seven states. Fix: one thread a process.
- **The planted fault with VF's capacitor at 4 of its 40 units broke the fit**
  (rms 37 %). At 10 pF, VF is no longer an AC ground for the pair's tail, and
  the model's structure no longer holds. At 20 units (50 pF) the model still
  tracks the transistors (2910 against 2906 e at tt), and its 1/f^2 term moves
  from 20 to 59 nV/rtHz at 1 kHz, so the planted fault uses 20 units. The
  vref_noise row catches it (348 to 361 e against 300 at tt and ff_hot).
- **A param written ahead of the fixture's .param had no effect.** ngspice
  keeps the last .param of a name, and the fixture sets trim_b0..trim_b4 to 0.
  The model's runner now writes its params after the bench's own lines, and
  each fit bench prints the code that its TRIM pins carry, which the model
  bench compares with the chosen code.
- **The shaper's input network changed order** (Rs first, then Rpz || Cpz,
  with the trim capacitance Cx from X to ground). Rpz's noise now reaches
  OUT_PA through the divider of Rs and Cx, as Zpz (1 + s Rs Cx), and R2's
  through Rs + Zpz (1 + s Rs Cx). The shaper bench gives Cpz and the Cx of
  the units that the code connects from the netlist, because the fitted tz
  trades against t2. tests/check_model.py compares both terms with a nodal
  solve of the network.

## Test logic and flow

- **The logic bench's assignment of a whole array** compiled in Icarus 13 but
  not in Debian's Icarus 12 ("sorry, not yet supported"). Fix: a function
  gives the toggle intervals, and the bench runs under both.
- **The SPICE writer misread four cells' pin orders**, because their headers
  in the kit's sky130_fd_sc_hd.spice carry on onto a "+" line. Fix: it joins
  continuation lines before it reads a header.
- The flow buffers TEST_EN and PARK with clkdlybuf4s15_1 cells of its own
  choosing. They meet timing and were left.

## Datasheet curves

- **The temperature sweep wrote shifted data.** ngspice's `compose ... values`
  read "-40 -20" as one expression (-60), so the temperature column lost a
  row. Fix: the results go by index into vectors of the const plot, which
  outlive each analysis.
- **The fixed-bias comparison does not show the oscillation of the old
  channel at tt.** With a fixed current, gm rises 27 % when cold and the
  crossover with it, but the phase margin rises too (80.0 deg at 250 pF at
  -40 C). What the constant-gm reference buys at tt is a steady gm and
  crossover (9.1 % and 7.3 % against 27.1 % and 24.3 %), not margin.

## Sign-off run time

- **The channel's sign-off run grew from about 10 to 19 minutes** once the
  model, the flow and the curves joined it (its spec check took 1078 s in a
  `signoff run` on 2026-12-22). Cause: the testpulse bench took 6 minutes a
  corner, because ngspice holds the maximum step to tstep (10 ns) over 545 us
  of two channels. Fix: 50 ns steps in the testpulse and linearity benches,
  three times faster. The spec check then took 732 s, and the whole CI run on
  a clean clone 18.5 minutes.
  The figures moved by little against their rows: the test-pulse error at tt
  from 0.040 to 0.063 % (row 3 %), and the INL at ff_hot from 0.0215 to
  0.0192 % (row 1 %), each from `signoff sim` at both step sizes.
