# parcel-csa

A charge-sensitive readout channel for a wire-plane detector, on SKY130
(sky130A, sky130_fd_pr devices), with one supply of 1.62 to 1.98 V. It takes 3
to 120 fC of electrons from a 250 pF detector wire. A folded-cascode
preamplifier with Cf 0.5 pF and Rf 2 MOhm in its feedback integrates them, a
pole-zero-cancelled CR-RC shaper gives a pulse of 1 us peaking, and a source
follower drives 10 pF. OUT falls for signal. A constant-gm reference biases the
input pair, so its gm, and with it the loop's crossover, holds over
temperature. A production tester drives the test mode through two pins,
TEST_EN and TEST_IN, into a 100 fF injection capacitor. Five pins,
TRIM4..TRIM0, set the shaper's trim. TEST_EN and every TRIM pin have a weak
pull-down inside the channel (ten long nFETs in series, gates on VDD), so an
undriven channel is in detector mode at code 0.

The shaping poles are products of poly resistors and MIM capacitors, so
untrimmed they move with the corner's R and C, and the peaking with them. The
trim scales both poles by k, from 0.55 to 1.75 of nominal, with the code c of
TRIM4..TRIM0 in two's complement (k = 1 + 0.028125 c below code 0, 1 + 0.05 c
from 0 up). test_ctrl decodes the code into switches of R2's segments, of
MIM units on the shaper's input node and of C2's own units. The pole-zero zero
stays on Rf Cf. C2 grows with k (as 1 + 0.28 (k - 1) below code 0 and
1 + 0.08 (k - 1) above), because the preamplifier's rise does not scale with
the poles, so the peak per fC holds within 2 % over the codes. The shaper's
resistors (Rs, Rpz, R2) are all res_xhigh_po, like Rf, so the gain holds over
temperature. bias_dist's VREF_SH divider is switched by the same code, so
OUT's baseline holds too. The code is found in the system with the detector
connected, from the peaking of a 30 fC pulse at OUT, and every bench whose
figure depends on the shaping runs the same search
(`benches/inc/trim_search.ctl`). The calibration changes the code with TEST_EN
high, which bypasses VREF_SH's GOhm filter, so OUT settles within a
millisecond (`benches/codechange.sp`); with TEST_EN low OUT is still tens of
mV off 100 ms after a change.

The res_xhigh_po model allows false operating points (SUM at -1 V with OUT_SH
at the supply, R2's string at several volts outside the rails). Every
operating point, transient, ac sweep and noise analysis that a row of the
channel reads is state-checked (`benches/inc/state_check.ctl`): the string's
nodes inside the rails, OUT and OUT_SH inside their windows, and a response
where a pulse was sent. A failing one is taken again by other paths, and a
figure that still fails is not printed, so its row fails. The open-pin bench
is the exception: its states are held against the driven pins' instead. The
benches that read the channel's rest state (baseline, idle, codechange) find
their operating points by gmin stepping before source stepping, because ngspice's source stepping leaves gmin (1 TOhm) from every
node to ground in the analyses that follow, which pulled the GOhm filter
nodes mV off the rest; a 300 ms idle transient at abstol 1 fA shows OUT
staying at its operating point (`benches/idle.sp`).

The preamplifier core is drawn (`layout/preamp_core.py`) and every bench of the
channel simulates it from its extraction. The other blocks are simulated from
their schematics. A Python noise model (`model/`), fitted to block benches at
each corner, reproduces the transistors' ENC. The test logic is SystemVerilog
(`rtl/test_ctrl.sv`), and its routed netlist from the stock OpenROAD flow is
the one the channel's benches simulate. The datasheet is doc/datasheet.md.

```
 TEST_EN ───[pull-down]─┬─► test_ctrl ─TR0..TR8, TC0..TC8─► shaper poles, bias_dist divider
 TRIM4..0 ─[pull-downs]─┘         │ PARK, MON_EN
 TEST_IN ──────────┬─[nFET pull-down to VSS while PARK]
                 Cinj 100 fF (bottom plate on TEST_IN)
                   │
 IN ─(250 pF)──────┴─► preamp_core ─OUT_PA──┬──► shaper ─OUT_SH─► buffer ─► OUT (10 pF)
            Cf 0.5p ∥ Rf 2M between IN and FB│   PZ + CR-RC        nFET follower
                          FB ◄───────────────┘   (inverting, G=2k) body to source
                  VF, VBPF ▲
                 input_filter ◄─ POR (power-on bypass of the filters)
                           ▲
 cgm_ref ─IREF─► bias_dist ─VBP VBPC VBN VBNC VREF_PA VREF_SH POR─► all blocks; IMON ◄ 1:100
```

## Results

Both configurations run whole in CI (`bash .ci/run`, which calls `make
test`): signoff/preamp_core.toml signs off the drawn core (DRC, LVS,
extraction and the core's own phase margin), and signoff/parcel.toml the
channel, the model, the test logic and its flow. In the channel's rows the
preamplifier core is simulated from its extraction (Magic's netlist with its
parallel fingers merged, `make extract`) and the other blocks from their
schematics; signoff labels such mixed runs "schematic". Every bench restores
res_xhigh_po's temperature coefficient. Where a row has several values at a
corner (two detector capacitances, 40 mismatch samples) the worst is shown.
Rows marked F, C, R and T are the project's own, from the review table
(doc/design_review.rst). The logic and flow rows run once, and the trim sweep
at tt only. Every row that depends on the shaping is taken at the code that
its bench's own search chose. The peaking rows of C1 (peaking_tt, and
peaking_scaled, which asked for 1 us scaled by the corner's Rf Cf) are
withdrawn (R10), and the locked row enc_peaking holds the trimmed peaking
within 950 to 1050 ns at every corner. The datasheet (doc/datasheet.md) has
the electrical characteristics, the trim's code table, the calibration and the
curves.

<!-- results: written by make datasheet (scripts/datasheet.py); do not edit -->
From the sign-off run of 2026-12-23 at commit 7649f24 (signoff/parcel.toml), with the preamplifier core
simulated from its extraction. Gain spread over the corners: 14.3 %
(limit 20 %).

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| ENC, 250 pF, 1 us (e) | <= 3500 | 2742 | 2465 | 3293 | 2240 | 2940 |
| peaking time, trimmed (ns) | 950-1050 | 1001 | 1010 | 992 | 1001 | 993 |
| model against transistors, ENC (%) | <= 10 | 0.391 | 0.224 | 0.316 | 0.175 | 0.582 |
| INL, 3-120 fC (%) | <= 1 | 0.0185 | 0.0085 | 0.0524 | 0.0143 | 0.0122 |
| phase margin, 10 and 250 pF (deg) | >= 50 | 74.9 | 78.9 | 73.4 | 75.7 | 70.8 |
| start-up ratio, 10 us ramp | 0.95-1.05 | 1 | 1 | 1 | 1 | 1 |
| test-pulse prediction error (%) | <= 3 | 0.0925 | 0.137 | 0.0882 | 0.0746 | 0.151 |
| supply power (mW) | <= 4, tt | 3.88 |  |  |  |  |
| mismatch: share of 40 samples that hold | >= 0.95, ss |  | 1 | 1 |  |  |
| gain at OUT (mV/fC) | spread <= 20% | 2.24 | 2.08 | 2.01 | 2.56 | 2.53 |
| gm over -40..85 C (%), stretch | <= 15, tt | 9.61 |  |  |  |  |
| ENC at tt (e), stretch | <= 2800, tt | 2742 |  |  |  |  |
| logic bench failures | 0 | 0 |  |  |  |  |
| X or Z outputs after reset | 0 | 0 |  |  |  |  |
| routed test_ctrl violations | 0 | 0 |  |  |  |  |
| slack, slow Liberty, 5% derate (ns) | >= 0 | 3.06 |  |  |  |  |
| slack, fast Liberty, 5% derate (ns) | >= 0 | 2.29 |  |  |  |  |
| model against transistors, gain (%) | -5 to 5 | 1.1 | 0.727 | 1 | 1.2 | 0.972 |
| C2 Rf against the kit's tempco (%) | <= 1 | 0.002 | 0.0019 | 0.0019 | 0.0019 | 0.0019 |
| F7 phase margin, IN open (deg) | >= 50 | 76.5 | 78.2 | 75.3 | 74.5 | 74.0 |
| F8 crossover, IN open (MHz), stretch | <= 25 | 14.4 | 13.0 | 11.6 | 16.4 | 14.4 |
| F8 OUT_PA rise, 250 pF (ns) | <= 450 | 301 | 351 | 358 | 252 | 263 |
| F14 PZ undershoot (%) | <= 1 | 0 | 0.267 | 0.642 | 0 | 0 |
| F10 mode change / 1 fC response | <= 1 | 0.0757 | 0.062 | 0.0826 | 0.088 | 0.0906 |
| F12 lowest OUT baseline (V) | >= 0.45 | 0.599 | 0.548 | 0.606 | 0.545 | 0.598 |
| F12 VDD - highest OUT_SH (V) | >= 0.15 | 0.508 | 0.338 | 0.358 | 0.693 | 0.715 |
| F3/F4 least saturation margin (V) | >= 0.05 | 0.114 | 0.0957 | 0.0682 | 0.0882 | 0.1 |
| F13 start-up leak (nA) | <= 50 | 6.9e-05 | 5.2e-08 | 0.0012 | 4.2e-07 | 0.0044 |
| start-up ratio, 1 ms ramp | 0.95-1.05 | 1 | 1 | 1 | 1 | 1 |
| F15 Rf 4kT/R share (e) | >= 300 | 442 | 338 | 470 | 406 | 551 |
| F5 bias and filter share (e) | <= 300 | 246 | 236 | 240 | 258 | 271 |
| F6 input-pair share (e) |  | 2367 | 2125 | 2842 | 1929 | 2517 |
| R1 VF shift for 1 pA (mV) | <= 10 | 3.95 | 2.89 | 6.45 | 2.47 | 3.8 |
| R2 VREF_SH shift for 1 pA (mV) | <= 10 | 3.93 | 2.88 | 6.42 | 2.46 | 3.79 |
| R3 OUT 10 ms after power-up (mV) | <= 1 | 0.0613 | 0.0396 | 0.0555 | 0.0612 | 0.0687 |
| R6 shaper op-amp phase margin (deg) | >= 50 | 75.9 | 87.6 | 80.3 | 74.1 | 70.4 |
| R7 bias outputs 50 us after the ramp (%) | <= 2 | 0.689 | 1.56 | 2.24 | 0.115 | 0.164 |
| R9 trim code chosen, stretch |  | 0 | -14 | -10 | 7 | 12 |
| T2 peaking rises with the code (1 = yes) | >= 1, tt | 1 |  |  |  |  |
| T2 largest peaking step between codes (%) | <= 3, tt | 2.52 |  |  |  |  |
| T2 peaking at code -16 (ns), stretch | tt | 744 |  |  |  |  |
| T2 peaking at code 15 (ns), stretch | tt | 1360 |  |  |  |  |
| R17 gain at any code against code 0 (%) | <= 3, tt | 1.23 |  |  |  |  |
| T1 lowest OUT baseline, every code (V) | >= 0.45, tt | 0.632 |  |  |  |  |
| T1 VDD - highest OUT_SH, every code (V) | >= 0.15, tt | 0.547 |  |  |  |  |
| R13/T5 pull-down current, pin at VDD (uA) | <= 1 | 0.342 | 0.292 | 0.187 | 0.672 | 0.397 |
| R13/T5 undriven pin states read high | 0 | 0 | 0 | 0 | 0 | 0 |
| R13 undriven pin states in test mode | 0 | 0 | 0 | 0 | 0 | 0 |
| R13/T5 gain, pins undriven against low (%) | <= 0.5 | 0.35 | 0 | 0 | 0.00079 | 0 |
| R13/T5 OUT baseline, pins undriven against low (mV) | <= 1 | 0.023 | 0 | 0 | 0 | 0 |
| R19 OUT_SH less VT, no leak (mV), stretch |  | 6.55 | 15.3 | 12.0 | 7.18 | -11.9 |
| R18 gain codes -12..-8 with a real state | >= 5, ss_hot |  |  | 5 |  |  |
| R18 planted false state caught, op (1 = yes) | >= 1, tt | 1 |  |  |  |  |
| R18 planted false state caught, transient (1 = yes) | >= 1, tt | 1 |  |  |  |  |
| R18 real state passed, op (1 = yes) | >= 1, tt | 1 |  |  |  |  |
| R18 real state passed, transient (1 = yes) | >= 1, tt | 1 |  |  |  |  |
| R20 OUT over 300 ms idle against its operating point (mV) | <= 1, tt ss_hot ff_hot | 0.00025 |  | 0.00018 |  | 0.00033 |
| R20 OUT within 1 mV after a code change, test mode (ms) | <= 100, tt ss_cold | 0.0576 | 0.0562 |  |  |  |
| R20 30 fC pulse 1 ms after a code change (%) | <= 2, tt ss_cold | 0.172 | 0.701 |  |  |  |
| R20 VDD - OUT_SH at those pulses (V) | >= 0.05, tt ss_cold | 0.547 | 0.372 |  |  |  |
| R20 OUT 100 ms after a change, detector mode (mV), stretch | tt ss_cold | 88.4 | 63.4 |  |  |  |
<!-- end of results -->

Misses and open items stand in signoff/pending, which CI prints.

## Departures from the plan

- At code 0 the shaper's DC gain R2/(Rs+Rpz) is 2 and its poles are 0.30 and
  1.10 us. bias_dist's divider is a copy of the shaper's string at eight
  times its resistance, switched by the same code, so its tap sits at
  1/(1 + G) for OUT_SH's baseline at every code.
- Rs, Rpz and R2 are res_xhigh_po like Rf, so tau1 and tau2 track Rf Cf and
  the gain holds over temperature. Rs comes first (OUT_PA to the trim node).
  The divider is res_high_po: its ratio holds over temperature and the
  resistor corners like the string's, and long res_xhigh_po bodies there gave
  false operating points of hundreds of volts.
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
    make trimsweep      # peaking, gain and levels at every trim code, tt
    make layout         # draw the core, then its DRC, LVS, extraction and phase margin
    make layout-png     # doc/preamp_core_layout.png from the drawn core
    make model          # fit the noise model at every corner, compare it with the transistors
    make enc-sweep      # ENC against peaking time and detector capacitance, from the model
    make logic          # the self-checking Icarus bench of the test logic
    make flow           # the test logic through the stock OpenROAD flow; its netlist into cells/
    make curves         # the datasheet's curves at tt, simulated afresh
    make datasheet      # doc/datasheet.md, its plots and the table above, from the last make test
    make test           # the bench and model checks, then the sign-off runs of both configurations (what CI runs)

The project needs `signoff`, the sign-off tool on this machine's PATH. It
supplies the kit's models, corners and mismatch to the benches, runs them, and
judges every row, DRC and LVS. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed stands
in signoff/pending. The project also needs ngspice 45, Magic, Netgen, KLayout,
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts ($FLOW_HOME), the
sky130A kit ($PDK_ROOT), and Python 3 with numpy, scipy, matplotlib and
klayout (the make targets install the Python packages by pip).

## What is where

| path | contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE: `cgm_ref`, `bias_dist` (with the power-on timer and the trimmed VREF_SH divider), `input_filter` (the VF and VBP filters and their bypass), `preamp_core`, `shaper` (with its trim), `buffer`, `pulldown` (one for each digital pin); `test_ctrl.spice` is the routed netlist that `make flow` writes; `parcel_channel.spice` only wires them |
| `layout/` | `preamp_core.py` draws the core with klayout.db; `plot_layout.py` draws its picture |
| `benches/` | plain ngspice decks, one per figure; `inc/` holds the fixture, pulse trains, the loop-gain probe, the trim search and the temperature-coefficient restore; `model/` the model's block benches; `curve_*.sp` the datasheet's curves; `noise_shares.py` sorts the ENC by block and by device |
| `model/` | the noise model (`channel.py`, its equations), its fits (`fit.py`), its bench (`bench.py`), `report.py` and `sweep.py` |
| `rtl/` | `test_ctrl.sv` (test mode and the trim decode), its self-checking bench and the bench's runner |
| `flow/` | the stock OpenROAD flow's configuration, constraints, report and SPICE writer for test_ctrl |
| `scripts/` | plots, the datasheet writer, the finger merger and the checks of the benches' replicas and wiring |
| `signoff/` | `parcel.toml` (the channel, kind models) and `preamp_core.toml` (the drawn core, kind analog), each including its locked limits; `pending` |
| `tests/` | the loop-gain probe against a closed form, the checks of the project's scripts and model, their cases, and the planted faults |
| `doc/` | `datasheet.md`, `design_review.rst` (the review table), `design-notes.md` (failures, causes, fixes), the plots and `enc_sweep.csv` |

![30 fC at tt](doc/typical.png)

OUT_PA, OUT_SH and OUT for 30 fC into 250 pF at tt (`make typical`).

![the drawn core](doc/preamp_core_layout.png)

The preamplifier core, 350 x 510 um (`make layout-png`).
