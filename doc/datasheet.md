# parcel-csa datasheet

<!-- written by make datasheet (scripts/datasheet.py) from the run's values; do not edit -->

parcel-csa is a charge-sensitive readout channel for one wire of a wire-plane
detector, in SKY130 (sky130A) on one supply of 1.62 to 1.98 V. It takes 3 to
120 fC of electrons from a detector of up to 250 pF and gives a pulse of
about 1 us peaking into 10 pF, which falls for signal. A constant-gm reference
biases the input pair, so the input transconductance and the loop's crossover
follow temperature far less than with a fixed bias current. A production
tester drives a test mode through two pins.

Every figure below comes from the sign-off run of 2026-12-22 at commit 009be7c (signoff/parcel.toml, in
build/signoff/parcel), unless it says otherwise. "ext. core" marks the channel
simulated with the preamplifier core from its extracted layout and the other
blocks from their schematics (the sign-off tool labels such runs "schematic"),
"model" the Python noise model fitted at each corner, "RTL" the Icarus bench
of rtl/test_ctrl.sv and "routed" the OpenROAD flow's routed netlist. Minimum
and maximum are over the five corners (tt 1.8 V 27 C; ss 1.62 V at -40 and
85 C with high R and C; ff 1.98 V at -40 and 85 C with low R and C), and
typical is tt.

## Block diagram

```
 TEST_EN ─► test_ctrl ─PARK, MON_EN─┐
 TEST_IN ──────────┬─[nFET pull-down to VSS while PARK]
                 Cinj 100 fF
                   │
 IN ─(Cdet)────────┴─► preamp_core ─OUT_PA──► shaper ─OUT_SH─► buffer ─► OUT (10 pF)
            Cf 0.5p ∥ Rf 2M, IN to OUT_PA     PZ + CR-RC        nFET follower
                  VF, VBPF ▲
                 input_filter ◄─ POR
                           ▲
 cgm_ref ─IREF─► bias_dist ─VBP VBPC VBN VBNC VREF_PA VREF_SH POR─► all blocks; IMON ◄ 1:100
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| IN | input | detector wire; electrons are signal |
| OUT | output | shaped pulse into 10 pF, falls for signal |
| TEST_EN | input | 1 selects test mode: TEST_IN drives Cinj, the bias monitor is steered to IMON |
| TEST_IN | input | tester step into the 100 fF injection capacitor; held at VSS while TEST_EN is 0 |
| IMON | output | 1/100 of the preamplifier's tail current, into a tester held at 0.9 V |

## Operating conditions

| parameter | minimum | maximum | unit |
|---|---|---|---|
| supply | 1.62 | 1.98 | V |
| temperature | -40 | 85 | C |
| detector capacitance | 10 | 250 | pF |
| input charge | 3 | 120 | fC |
| load on OUT | | 10 | pF |

## Electrical characteristics

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| ENC | 250 pF, 1 us peaking | 2210 | 2740 | 3289 | e rms | ext. core |
| ENC, model | 250 pF, block benches at the same corner | 2206 | 2747 | 3307 | e rms | model |
| model against transistors, ENC | every corner |  | 0.255 | 0.533 | % | model |
| charge gain at OUT | 30 fC into 250 pF | 1.95 | 2.2 | 2.5 | mV/fC | ext. core |
| peaking time | 30 fC into 250 pF | 770 | 988 | 1306 | ns | ext. core |
| OUT_PA rise, 10 to 90 % | 250 pF | 246 | 295 | 351 | ns | ext. core |
| integral nonlinearity | 3 to 120 fC, of the 120 fC response |  | 0.0048 | 0.0192 | % | ext. core |
| response to 120 fC | 250 pF |  | 264 |  | mV | ext. core |
| OUT baseline | -10 to +10 nA at IN | 0.525 | 0.589 | 0.612 | V | ext. core |
| phase margin | 10 and 250 pF at IN | 71.1 | 75.6 | 79.5 | deg | ext. core |
| phase margin | IN open (1 pF) | 73.4 | 76.3 |  | deg | ext. core |
| test-pulse prediction error | 3 to 120 fC, one calibration at 30 fC |  | 0.0632 | 0.189 | % | ext. core |
| supply power | idle, tt |  | 3.86 |  | mW | ext. core |
| input gm over -40 to 85 C | tt, constant-gm reference |  | 9.05 |  | % | ext. core |
| input gm over -40 to 85 C | tt, fixed bias current (bench) |  | 27.1 |  | % | ext. core |
| crossover over -40 to 85 C | 250 pF, constant-gm reference |  | 7.28 |  | % | ext. core |
| crossover over -40 to 85 C | 250 pF, fixed bias current (bench) |  | 24.3 |  | % | ext. core |
| mismatch yield | 40 samples, ss, 1.62 V, -40 and 85 C | 1 |  | 1 | share | ext. core |
| reference start-up, IREF ratio | 10 us supply ramp | 1 | 1 | 1 |  | ext. core |
| OUT 10 ms after power-up | 10 us supply ramp |  | 0.0523 | 0.069 | mV | ext. core |
| test logic bench failures | every input sequence |  | 0 |  |  | RTL |
| routed test logic slack | slow and fast Liberty, 5 % derate | 2.3 |  |  | ns | routed |

![OUT for 3, 30 and 120 fC](pulses.png)

OUT for 3, 30 and 120 fC into 250 pF at tt (curve_pulses bench, ext. core;
scripts/plot_pulses.py).

## Noise

The ENC is taken from .noise of the whole channel at OUT, integrated from 1 Hz
to 100 MHz, over the response per electron of the same deck; res_xhigh_po's
body noise, which ngspice leaves out, is added as 4kT/R. The model takes its
parameters from block benches at each corner (the preamplifier's
transimpedance and input noise at 10 and 250 pF, the shaper's transfer and
noise, Rf and the shaper's resistors from replicas with the kit's tempco),
and integrates its densities through its own transfer function. At tt it
gives 2747 e against the transistors' 2740 e.

| corner | ENC model (e) | ENC transistors (e) | white (nV/rtHz) | 1/f at 1 kHz (nV/rtHz) | Cs (pF) | Cf (pF) | Rf (MOhm) | GBW (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 2747 | 2740 | 1.63 | 10.8 | 8.5 | 0.519 | 1.99 | 292 |
| ss_cold | 2206 | 2210 | 1.48 | 9.9 | 8.9 | 0.583 | 2.72 | 243 |
| ss_hot | 3067 | 3061 | 1.94 | 12.0 | 8.9 | 0.582 | 1.96 | 213 |
| ff_cold | 2392 | 2394 | 1.31 | 9.4 | 8.8 | 0.459 | 1.98 | 398 |
| ff_hot | 3307 | 3289 | 1.74 | 11.3 | 8.6 | 0.459 | 1.48 | 338 |

![ENC against peaking time and detector capacitance](enc_sweep.png)

ENC from the model at tt and at the worst corner, with the transistors' 250 pF
points (model/sweep.py, which writes the table doc/enc_sweep.csv too). The
peaking sweep scales the shaper's two poles together, so the preamplifier's
rise and the output poles stay as built.

## Loop and temperature

![loop gain at 10 and 250 pF](loop_gain.png)

Loop gain of the preamplifier, broken between OUT_PA and FB (Middlebrook), at
tt with 10 and 250 pF at IN (curve_loop bench, scripts/plot_loop.py).

![gm and crossover against temperature](gm_temperature.png)

Input gm and loop crossover at 250 pF against temperature at tt, for the
channel and for the same channel fed from a fixed bias current equal to the
reference's at 27 C, which the bench puts in place of cgm_ref (curve_temp and
curve_temp_fixed benches, scripts/plot_gm_temperature.py). The constant-gm reference holds gm within
9.1 % from -40 to 85 C, where the fixed current lets it move by
27.1 %.
The worst phase margin over temperature is 72.7 deg with the reference and
71.8 deg with the fixed current, so what the reference buys at tt is a steady
crossover and rise time rather than margin.

## Test mode and calibration

With TEST_EN low, PARK holds TEST_IN's end of Cinj at VSS and the monitor's
current is steered to VSS. With TEST_EN high, the tester holds TEST_IN at 0 V,
ramps it to its 1.2 V idle over at least 20 us, waits at least 30 us, steps it
down by Q/100 fF (30 mV to 1.2 V) with a 10 ns edge through 50 ohm, and ramps
it back. The fixture puts 10 pF on IN in place of the detector. One
calibration at 30 fC gives k, the detector response over the test response;
k times the test response then predicts the detector response from 3 to
120 fC within 0.19 % at every corner. IMON carries 1/100 of
the preamplifier's tail current while TEST_EN is high.

## Power-up

The reference starts on a 10 us supply ramp at every corner (start-up ratio
1.000 to 1.000). A power-on timer in bias_dist
bypasses the VF and VREF_SH filters for the first milliseconds, and OUT is
within 0.07 mV of its operating point 10 ms after the ramp.

## Drawn core

![the drawn core](preamp_core_layout.png)

The preamplifier core with its feedback and injection network, drawn by
layout/preamp_core.py: common-centroid input pair with dummies and guard
rings (picture by layout/plot_layout.py). The sign-off run of signoff/preamp_core.toml of 2026-12-22 ended SIGNOFF PASS (drc pass, lvs pass, pex pass, spec pass).

## Known limits

These items stand in signoff/pending.

- `parcel:spec:peaking_scaled`: 1.178 at ff_hot with the core extracted (limit 1.05; tt 0.988, ss_hot 1.025; gain bench): the preamplifier's closed loop at 250 pF, the shaper's op-amp and the output pole add about 360 ns that do not scale with Rf Cf; three recorded attempts (doc/peaking/, the row's out_of_reach) reached 1.056 at best, and only with tt peaking under its own row
- `crossing-headroom`: listed miss of the crossing runs: with ss devices and low R and C at 85 C, 1.62 V, the cascode xcb keeps 0.046 V from saturation against the headroom row's 0.05 V (headroom bench on a crossing deck, schematic); 0.85 kOhm of mirror degeneration gave 0.0485 V and 0.65 kOhm moved the limit to the sinks (0.049 V), so the supply leaves no more room at that crossing
- `por-rearm`: the power-on timer does not re-arm on a short supply dip: its capacitor discharges only to about one diode drop, so a supply that returns within milliseconds gets a short bypass and the filters then settle over seconds
- `test-en-float`: nothing in the channel holds TEST_EN when the tester leaves it undriven: PARK and MON_EN are then undefined (the logic bench shows X for the 20 ns before it drives the pin); a pull-down belongs to the pad ring, which is not part of this IP
