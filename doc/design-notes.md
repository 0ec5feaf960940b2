# Design notes: failures met, their causes and fixes

Each entry: what failed, why, what fixed it. Block entries come from the first
cut's block work (scratch decks, not kept); bench entries from the benches.
Figures that stand in the README come from the sign-off benches, not from here.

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
