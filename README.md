# parcel-csa

A charge-sensitive readout channel for a wire-plane detector, on SKY130
(sky130A, sky130_fd_pr devices), one supply of 1.62 to 1.98 V. It takes 3 to
120 fC of electrons from a 250 pF detector wire, amplifies them in a
folded-cascode preamplifier with Cf 0.5 pF || Rf 2 MOhm feedback, shapes them
in a pole-zero-cancelled CR-RC shaper of 1 us peaking, and drives 10 pF from a
source follower: OUT falls for signal. A constant-gm reference biases the input
pair so that its gm, and with it the loop's crossover and phase margin, holds
over temperature (its current falls when the die is cold). A production tester
drives the test mode through two pins, TEST_EN and TEST_IN (a 100 fF injection
capacitor).

This is the first cut: every block in transistors, simulated from its
schematic, met at tt; the corners and mismatch are run and their misses listed
in signoff/pending. The core is not drawn yet.

```
 TEST_EN ─► test_ctrl ─PARK, MON_EN─┐
 TEST_IN ──────────┬─[nFET pull-down to VSS while PARK]
                 Cinj 100 fF (bottom plate on TEST_IN)
                   │
 IN ─(250 pF)──────┴─► preamp_core ─OUT_PA──┬──► shaper ─OUT_SH─► buffer ─► OUT (10 pF)
            Cf 0.5p ∥ Rf 2M between IN and FB│   PZ + CR-RC        nFET follower
                          FB ◄───────────────┘   (inverting, G=2)  body to source
 cgm_ref ─IREF─► bias_dist ─VBP VBPC VBN VBNC VREF_PA VREF_SH─► all blocks; IMON ◄ 1:100
```

## Results

Run: `make test` (the whole sign-off run, `signoff run signoff/parcel.toml`)
on 2026-12-21, schematic netlists (no layout yet), five corners: tt 1.8 V
27 C; ss 1.62 V at -40 C (ss_cold) and 85 C (ss_hot) with high R and C; ff
1.98 V at -40 C (ff_cold) and 85 C (ff_hot) with low R and C. Rows marked F
are the project's own, from the design review (docs/review.md). Table written
by scripts/results_table.py from that run's values.csv; where a row has several
values at a corner (two detector capacitances, 40 mismatch samples) the worst
is shown. Verdict of that run, with the pending list below: SIGNOFF OPEN.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| ENC, 250 pF, 1 us (e) | <= 3500 | 3081 | 2607 | 3293 | 2801 | 3553 |
| INL, 3-120 fC (%) | <= 1 | 0.004853 | 0.003829 | 0.003935 | 0.01335 | 0.01871 |
| phase margin, 10 and 250 pF (deg) | >= 50 | 74.58 | 76.67 | 75.77 | 72.73 | 72.15 |
| start-up ratio, 10 us ramp | 0.95-1.05 | 1 | 1 | 1 | 1 | 1 |
| test-pulse prediction error (%) | <= 3 | 0.06275 | 0.05746 | 0.06536 | 0.06376 | 0.201 |
| supply power (mW) | <= 4, tt | 3.619 |  |  |  |  |
| mismatch: share of 40 samples that hold | >= 0.95, ss |  | 1 | 1 |  |  |
| gm over -40..85 C (%), stretch | <= 15, tt | 4.635 |  |  |  |  |
| F7 phase margin, IN open (deg) | >= 50 | 77.29 | 79.18 | 77.97 | 73.9 | 73.74 |
| F8 crossover, IN open (MHz), stretch | <= 25 | 21.24 | 18.93 | 18.19 | 23.73 | 22.49 |
| F8 OUT_PA rise, 250 pF (ns) | <= 450 | 308.4 | 353 | 377 | 249.2 | 269.1 |
| F14 peaking time (ns) | 900-1100 | 1000 | 1208 | 1250 | 790.8 | 829.6 |
| F14 PZ undershoot (%) | <= 1 | 0 | 0 | 0 | 0 | 0 |
| F10 mode change / 1 fC response | <= 1 | 0.0002297 | 0.0001035 | 0.0002585 | 0.0002432 | 0.0004461 |
| F12 lowest OUT baseline (V) | >= 0.45 | 0.5898 | 0.5232 | 0.6001 | 0.5395 | 0.6259 |
| F12 VDD - highest OUT_SH (V) | >= 0.15 | 0.5167 | 0.3474 | 0.3349 | 0.7343 | 0.7076 |
| F3/F4 least saturation margin (V) | >= 0.05 | 0.09041 | 0.07805 | 0.08124 | 0.08292 | 0.08991 |
| F13 start-up leak (nA) | <= 50 | 6.897e-05 | 5.198e-08 | 0.001172 | 4.191e-07 | 0.004385 |
| start-up ratio, 1 ms ramp | 0.95-1.05 | 1 | 1 | 1 | 1 | 1 |
| F15 Rf 4kT/R share (e) | >= 300 | 439.6 | 406 | 506.4 | 367 | 461.5 |
| F5 VREF_PA and bias share (e) | <= 300 | 173.4 | 177 | 197.7 | 156 | 217.7 |
| F6 input-pair share (e) |  | 2662 | 2233 | 2827 | 2434 | 3072 |
| gain at OUT (mV/fC) | spread <= 20% | 2.259 | 2.022 | 2.013 | 2.549 | 2.504 |

Misses, all in signoff/pending: ENC at ff_hot (3553 e against 3500), the
peaking time over the R/C corners (791 to 1250 ns against 1 us), and the
stretch ENC at tt (3081 e against 2800). Gain spread over the corners: 12.8 %
(limit 20 %). Not built yet: the noise model, the drawn core, enc-sweep, the
SystemVerilog logic and its flow, the datasheet.

![30 fC at tt](docs/typical.png)

OUT_PA, OUT_SH and OUT for 30 fC into 250 pF at tt (`make typical`).

## Where the first cut departs from the plan

- The shaper's DC gain G = R2/(Rs+Rpz) is 2, not 4, and its poles are 0.30 and
  1.10 us: with the preamplifier's real response at 250 pF that gives 1.0 us
  peaking at tt and 2.26 mV/fC at OUT (the plan's target was 2.5 mV/fC; no
  row bounds the gain itself, only its spread). bias_dist's divider is 2:1 to
  match, so 3 VREF_SH - 2 VREF_PA = Vt, the OUT_SH baseline (F12).
- Rs and R2 are res_xhigh_po like Rpz, so that G and the poles track; the noise
  bench adds the missing 4kT/R across all four res_xhigh_po (F15).
- The buffer has 5 kOhm in series with OUT: a 50 ns pole with the 10 pF load.
- The monitor is steered to IMON or to VSS, never switched off, so that MON_EN
  does not kick VBP: its 12 uA always flows.
- preamp_core leaves VBN and VBNC unused (it makes its sinks' and cascodes' bias
  locally); the shaper leaves VBPC, VBN and VBNC unused. The ports stay.

## Commands

    make typical        # whole channel, 30 fC hit, tt, 27 C, 1.8 V: figures and docs/typical.png
    make test           # the bench checks, then the whole sign-off run (what CI runs)

Also:

    make corners        # every bench at tt, ss and ff, 1.62 to 1.98 V, -40 to 85 C
    make mc VDD=1.62    # fixed-seed mismatch, 40 samples, at the slow corners

Not built yet (signoff/pending): `make layout`, `make model`, `make enc-sweep`,
`make datasheet`.

The project needs `signoff`, the sign-off tool on this machine's PATH: it
supplies the kit's models, corners and mismatch to the benches, runs them and
judges every row. Its last line is the verdict, and only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that all that failed stands in signoff/pending.
It also needs ngspice 45 and Python 3 with numpy, scipy and matplotlib (the make
targets install those by pip).

## What is where

- `cells/`: one block a file, hand-written SPICE with the reason for each size
  beside the device: `cgm_ref` (constant-gm beta multiplier on res_high_po with
  its start-up), `bias_dist` (cascoded bias, VREF_PA and VREF_SH from one
  generator, the 1:100 monitor), `preamp_core` (pfet_01v8 input pair, folded
  cascode, stage 2, Miller Cc and Rz, Cf || Rf, Cinj and the TEST_IN pull-down;
  the estimated wire loads are commented capacitors), `shaper` (PZ CR-RC on a
  two-stage op-amp), `buffer` (nFET follower, body to source, with a 5 kOhm
  series resistor that makes a 50 ns pole with the 10 pF load and cuts the
  follower's wideband noise), `test_ctrl` (sky130_fd_sc_hd cells).
  `parcel_channel.spice` only wires them, and `parcel_channel_open` is the same
  with the preamplifier's loop open between OUT_PA and FB, for the loop probe.
- `benches/`: plain ngspice decks, one per figure; `benches/inc/` the shared
  fixture, pulse trains and the loop probe; `noise_shares.py` sorts the noise
  by block.
- `signoff/parcel.toml`: cells, benches and the project's own rows; it
  includes `signoff/parcel.limits.toml`, an unchanged copy of the locked limits.
- `signoff/pending`: every figure not met and every part not built, with its
  reason.
- `tests/loop_probe.sp`, `scripts/check_*.py`: checks of the benches' own
  method (the loop probe against a closed form, the noise bench's replicas
  against the cells).
- `docs/design-notes.md` (failures met, causes, fixes), `docs/review.md` (the
  design review's findings and the runs that show them).
