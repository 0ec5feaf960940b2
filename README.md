# parcel-csa

A charge-sensitive readout channel for a wire-plane detector, on SKY130
(sky130A, sky130_fd_pr devices), with one supply of 1.62 to 1.98 V. It takes 3
to 120 fC of electrons from a 250 pF detector wire. A folded-cascode
preamplifier with Cf 0.5 pF and Rf 2 MOhm in its feedback integrates them, a
pole-zero-cancelled CR-RC shaper gives a pulse of 1 us peaking, and a source
follower drives 10 pF. OUT falls for signal. A constant-gm reference biases the
input pair, so its gm, and with it the loop's crossover and phase margin, holds
over temperature. A production tester drives the test mode through two pins,
TEST_EN and TEST_IN, into a 100 fF injection capacitor.

The preamplifier core is drawn (`layout/preamp_core.py`) and every bench of the
channel simulates it from its extraction. The other blocks are simulated from
their schematics. The noise model, the SystemVerilog test logic with its
OpenROAD flow, and the datasheet are not built yet (signoff/pending).

```
 TEST_EN ─► test_ctrl ─PARK, MON_EN─┐
 TEST_IN ──────────┬─[nFET pull-down to VSS while PARK]
                 Cinj 100 fF (bottom plate on TEST_IN)
                   │
 IN ─(250 pF)──────┴─► preamp_core ─OUT_PA──┬──► shaper ─OUT_SH─► buffer ─► OUT (10 pF)
            Cf 0.5p ∥ Rf 2M between IN and FB│   PZ + CR-RC        nFET follower
                          FB ◄───────────────┘   (inverting, G=2)  body to source
                  VF, VBPF ▲
                 input_filter ◄─ POR (power-on bypass of the filters)
                           ▲
 cgm_ref ─IREF─► bias_dist ─VBP VBPC VBN VBNC VREF_PA VREF_SH POR─► all blocks; IMON ◄ 1:100
```

## Results

Run: `bash .ci/run` (`make test`) on a clean clone on 2026-12-22, 14 min 17 s
on 8 cores. Both configurations ran whole.

- **preamp_core** (signoff/preamp_core.toml, the drawn core): SIGNOFF PASS.
  DRC finds no error in the kit's KLayout deck or in Magic's full rules, LVS
  matches, and the planted layout fault is caught. The phase margin of the
  extracted core alone is 68.0 to 81.4 deg at 10 and 250 pF over tt, ss_cold
  and ff_hot (limit 50 deg).
- **parcel** (signoff/parcel.toml, the channel): SIGNOFF OPEN, with the
  misses below in signoff/pending. The planted circuit fault is caught.

In every row of the table the preamplifier core is simulated from its
extraction (Magic's netlist with its parallel fingers merged, `make extract`)
and the other blocks from their schematics; signoff labels such mixed runs
"schematic". Every bench restores res_xhigh_po's temperature coefficient.
Corners: tt 1.8 V 27 C; ss 1.62 V at -40 C (ss_cold) and 85 C (ss_hot) with
high R and C; ff 1.98 V at -40 C (ff_cold) and 85 C (ff_hot) with low R and C.
Where a row has several values at a corner (two detector capacitances, 40
mismatch samples) the worst is shown. Rows marked F, C and R are the project's
own, from the review table (doc/design_review.rst). Table written by
scripts/results_table.py from that run's values.csv.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| ENC, 250 pF, 1 us (e) | <= 3500 | 2740 | 2210 | 3061 | 2394 | 3291 |
| INL, 3-120 fC (%) | <= 1 | 0.004978 | 0.003978 | 0.003781 | 0.01349 | 0.02146 |
| phase margin, 10 and 250 pF (deg) | >= 50 | 75.64 | 79.52 | 74.29 | 76.16 | 71.07 |
| start-up ratio, 10 us ramp | 0.95-1.05 | 1 | 1 | 1 | 1 | 1 |
| test-pulse prediction error (%) | <= 3 | 0.04147 | 0.02899 | 0.03189 | 0.03956 | 0.207 |
| supply power (mW) | <= 4, tt | 3.863 |  |  |  |  |
| mismatch: share of 40 samples that hold | >= 0.95, ss |  | 1 | 1 |  |  |
| gm over -40..85 C (%), stretch | <= 15, tt | 9.055 |  |  |  |  |
| ENC at tt (e), stretch | <= 2800, tt | 2740 |  |  |  |  |
| C1 peaking time (ns) | 950-1050, tt | 988 |  |  |  |  |
| C1 peaking over 1 us scaled by Rf Cf | <= 1.05 | 0.988 | 0.8474 | 1.025 | 0.963 | 1.178 |
| C2 Rf against the kit's tempco (%) | <= 1 | 0.002012 | 0.001895 | 0.001895 | 0.001865 | 0.001865 |
| F7 phase margin, IN open (deg) | >= 50 | 76.34 | 78.53 | 75.26 | 74.33 | 73.39 |
| F8 crossover, IN open (MHz), stretch | <= 25 | 14.94 | 13.47 | 12.11 | 17.07 | 15.11 |
| F8 OUT_PA rise, 250 pF (ns) | <= 450 | 294.6 | 346.5 | 350.8 | 246.3 | 254.7 |
| F14 PZ undershoot (%) | <= 1 | 0.0001515 | 0 | 0.0001713 | 0.0002668 | 0.0002786 |
| F10 mode change / 1 fC response | <= 1 | 0.0003311 | 0.0001058 | 0.0003729 | 0.0003339 | 0.0007152 |
| F12 lowest OUT baseline (V) | >= 0.45 | 0.5888 | 0.5245 | 0.5892 | 0.5394 | 0.6119 |
| F12 VDD - highest OUT_SH (V) | >= 0.15 | 0.5187 | 0.3289 | 0.3618 | 0.7234 | 0.7328 |
| F3/F4 least saturation margin (V) | >= 0.05 | 0.1166 | 0.09519 | 0.06815 | 0.09142 | 0.1053 |
| F13 start-up leak (nA) | <= 50 | 6.948e-05 | 5.213e-08 | 0.001185 | 4.205e-07 | 0.004444 |
| start-up ratio, 1 ms ramp | 0.95-1.05 | 1 | 1 | 1 | 1 | 1 |
| F15 Rf 4kT/R share (e) | >= 300 | 442.7 | 405.1 | 516.9 | 365 | 473.6 |
| F5 bias and filter share (e) | <= 300 | 232 | 247.1 | 232.4 | 230.8 | 259.1 |
| F6 input-pair share (e) |  | 2367 | 1888 | 2631 | 2078 | 2846 |
| R1 VF shift for 1 pA (mV) | <= 10 | 3.948 | 2.886 | 6.453 | 2.467 | 3.802 |
| R2 VREF_SH shift for 1 pA (mV) | <= 10 | 3.954 | 2.891 | 6.473 | 2.469 | 3.81 |
| R3 OUT 10 ms after power-up (mV) | <= 1 | 0.04628 | 0.03356 | 0.03452 | 0.06204 | 0.06802 |
| R6 shaper op-amp phase margin (deg) | >= 50 | 84.46 | 89.49 | 86.15 | 82.72 | 78.89 |
| R7 bias outputs 50 us after the ramp (%) | <= 2 | 0.2856 | 0.9418 | 1.231 | 0.03375 | 0.05233 |
| gain at OUT (mV/fC) | spread <= 20% | 2.2 | 1.984 | 1.945 | 2.498 | 2.393 |

Gain spread over the corners: 13.6 % (limit 20 %). Misses, all in
signoff/pending: the peaking time at ff_hot is 1.178 of 1 us scaled by Rf Cf
(limit 1.05), after three recorded attempts (doc/peaking/). Not built yet: the
noise model, enc-sweep, the SystemVerilog logic and its flow, the datasheet.

## Departures from the plan

- The shaper's DC gain R2/(Rs+Rpz) is 2 and its poles are 0.30 and 1.10 us,
  which give 1 us peaking at tt with the preamplifier's real response at
  250 pF. bias_dist's divider is 2:1 to match (3 VREF_SH - 2 VREF_PA = Vt).
- Rs and R2 are res_xhigh_po like Rpz, so the gain and the poles track Rf Cf.
- The VF and VBP filters are their own leaf, input_filter, beside the drawn
  core. bias_dist makes POR, which bypasses the VF and VREF_SH filters for the
  first 2.3 to 3.3 ms after the reference starts.
- The buffer has 5 kOhm in series with OUT, a 50 ns pole with the 10 pF load.
- The monitor is steered to IMON or to VSS, never switched off, so MON_EN does
  not kick VBP. Its 13.5 uA always flows.
- preamp_core leaves VBN and VBNC unused (it makes its sinks' and cascodes'
  bias locally), and the shaper leaves VBPC, VBN and VBNC unused. The ports
  stay.

## Commands

    make typical        # whole channel, 30 fC hit, tt, 27 C, 1.8 V: figures and doc/typical.png
    make corners        # every bench at tt, ss and ff, 1.62 to 1.98 V, -40 to 85 C
    make mc VDD=1.62    # fixed-seed mismatch, 40 samples, at the slow corners
    make layout         # draw the core, then its DRC, LVS, extraction and phase margin
    make layout-png     # doc/preamp_core_layout.png from the drawn core
    make test           # the bench checks, then the sign-off runs of both configurations (what CI runs)

Not built yet (signoff/pending): `make model`, `make enc-sweep`,
`make datasheet`.

The project needs `signoff`, the sign-off tool on this machine's PATH. It
supplies the kit's models, corners and mismatch to the benches, runs them, and
judges every row, DRC and LVS. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed stands
in signoff/pending. The project also needs ngspice 45, Magic, Netgen, KLayout,
and Python 3 with numpy, scipy, matplotlib and klayout (the make targets
install the Python packages by pip).

## What is where

| path | contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE: `cgm_ref`, `bias_dist` (with the power-on timer), `input_filter` (the VF and VBP filters and their bypass), `preamp_core`, `shaper`, `buffer`, `test_ctrl`; `parcel_channel.spice` only wires them |
| `layout/` | `preamp_core.py` draws the core with klayout.db; `plot_layout.py` draws its picture |
| `benches/` | plain ngspice decks, one per figure; `inc/` holds the fixture, pulse trains, the loop-gain probe and the temperature-coefficient restore; `noise_shares.py` sorts the ENC by block and by device |
| `signoff/` | `parcel.toml` (the channel, kind models) and `preamp_core.toml` (the drawn core, kind analog), each including its locked limits; `pending` |
| `tests/` | the loop-gain probe against a closed form, and the planted faults |
| `doc/` | `design_review.rst` (the review table), `design-notes.md` (failures, causes, fixes), the plots |

![30 fC at tt](doc/typical.png)

OUT_PA, OUT_SH and OUT for 30 fC into 250 pF at tt (`make typical`).

![the drawn core](doc/preamp_core_layout.png)

The preamplifier core, 350 x 510 um (`make layout-png`).
