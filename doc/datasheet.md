# parcel-csa datasheet

<!-- written by make datasheet (scripts/datasheet.py) from the run's values; do not edit -->

parcel-csa is a charge-sensitive readout channel for one wire of a wire-plane
detector, in SKY130 (sky130A) on one supply of 1.62 to 1.98 V. It takes 3 to
120 fC of electrons from a detector of up to 250 pF and gives a pulse of
1 us peaking into 10 pF, which falls for signal. A five-bit trim of the
shaper's two poles sets the peaking, and the integrator finds its code with
the detector connected. A constant-gm reference biases the input pair, so the
input transconductance and the loop's crossover follow temperature far less
than with a fixed bias current. A production tester drives a test mode
through two pins.

Every figure below comes from the sign-off run of 2026-12-23 at commit 7649f24 (signoff/parcel.toml, in
build/signoff/parcel), unless it says otherwise. "ext. core" marks the channel
simulated with the preamplifier core from its extracted layout and the other
blocks from their schematics (the sign-off tool labels such runs "schematic"),
"model" the Python noise model fitted at each corner, "RTL" the Icarus bench
of rtl/test_ctrl.sv and "routed" the OpenROAD flow's routed netlist. Minimum
and maximum are over the five corners (tt 1.8 V 27 C; ss 1.62 V at -40 and
85 C with high R and C; ff 1.98 V at -40 and 85 C with low R and C), and
typical is tt. Every figure that depends on the shaping is taken at the trim
code that the bench's own calibration search chose at that corner (Test mode
and calibration).

## Block diagram

```
 TEST_EN ───[pull-down]─┬─► test_ctrl ─TR0..TR8, TC0..TC8─► shaper poles, bias_dist divider
 TRIM4..0 ─[pull-downs]─┘         │ PARK, MON_EN
 TEST_IN ──────────┬─[nFET pull-down to VSS while PARK]
                 Cinj 100 fF
                   │
 IN ─(Cdet)────────┴─► preamp_core ─OUT_PA──► shaper ─OUT_SH─► buffer ─► OUT (10 pF)
            Cf 0.5p ∥ Rf 2M, IN to OUT_PA     PZ + CR-RC        nFET follower
                                              trimmed poles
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
| TEST_EN | input | 1 selects test mode: TEST_IN drives Cinj, the bias monitor is steered to IMON; pulled down |
| TEST_IN | input | tester step into the 100 fF injection capacitor; held at VSS while TEST_EN is 0 |
| IMON | output | 1/100 of the preamplifier's tail current, into a tester held at 0.9 V |
| TRIM4..TRIM0 | input | shaper trim code, two's complement (TRIM4 the sign), 0 nominal; pulled down |

TEST_EN and each TRIM pin have an internal pull-down to VSS, which draws at
most 0.67 uA from a pin driven to VDD (0.34 uA at tt). A pin left open, held
at VDD/2 through 1 GOhm or released from VDD or VDD/2 reads low, so an
undriven channel is in detector mode at code 0. With the pins undriven, the
gain moves by at most 0.35 % and the OUT baseline by at most 0.023 mV against
the pins driven low (openpins bench, every corner).

## Operating conditions

| parameter | minimum | maximum | unit |
|---|---|---|---|
| supply | 1.62 | 1.98 | V |
| supply ramp, 0 V to VDD | | 1 | ms |
| temperature | -40 | 85 | C |
| detector capacitance | 10 | 250 | pF |
| input charge | 3 | 120 | fC |
| load on OUT | | 10 | pF |

## Electrical characteristics

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| ENC | 250 pF, 1 us peaking, trimmed code | 2240 | 2742 | 3293 | e rms | ext. core |
| ENC, model | 250 pF, block benches at the same corner and code | 2236 | 2752 | 3304 | e rms | model |
| model against transistors, ENC | every corner |  | 0.391 | 0.582 | % | model |
| charge gain at OUT | 30 fC into 250 pF, trimmed code | 2.01 | 2.24 | 2.56 | mV/fC | ext. core |
| peaking time | 30 fC into 250 pF, trimmed code | 992 | 1001 | 1010 | ns | ext. core |
| OUT_PA rise, 10 to 90 % | 250 pF | 252 | 301 | 358 | ns | ext. core |
| integral nonlinearity | 3 to 120 fC, of the 120 fC response |  | 0.0185 | 0.0524 | % | ext. core |
| response to 120 fC | 250 pF |  | 268 |  | mV | ext. core |
| OUT baseline | -10 to +10 nA at IN | 0.545 | 0.599 | 0.606 | V | ext. core |
| phase margin | 10 and 250 pF at IN | 70.8 | 74.9 | 78.9 | deg | ext. core |
| phase margin | IN open (1 pF) | 74.0 | 76.5 |  | deg | ext. core |
| test-pulse prediction error | 3 to 120 fC, one calibration at 30 fC |  | 0.0925 | 0.151 | % | ext. core |
| supply power | idle, tt |  | 3.88 |  | mW | ext. core |
| pull-down current, TEST_EN and each TRIM pin | pin at VDD | 0.187 | 0.342 | 0.672 | uA | ext. core |
| input gm over -40 to 85 C | tt, constant-gm reference |  | 9.61 |  | % | ext. core |
| input gm over -40 to 85 C | tt, fixed bias current (bench) |  | 27.6 |  | % | ext. core |
| crossover over -40 to 85 C | 250 pF, constant-gm reference |  | 7.63 |  | % | ext. core |
| crossover over -40 to 85 C | 250 pF, fixed bias current (bench) |  | 24.8 |  | % | ext. core |
| mismatch yield | 40 samples, ss, 1.62 V, -40 and 85 C | 1 |  | 1 | share | ext. core |
| reference start-up, IREF ratio | 10 us supply ramp | 1 | 1 | 1 |  | ext. core |
| OUT 10 ms after power-up | 10 us supply ramp |  | 0.0613 | 0.0687 | mV | ext. core |
| test logic bench failures | every input sequence |  | 0 |  |  | RTL |
| routed test logic slack | slow and fast Liberty, 5 % derate | 2.29 |  |  | ns | routed |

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
gives 2752 e against the transistors' 2742 e.

| corner | ENC model (e) | ENC transistors (e) | white (nV/rtHz) | 1/f at 1 kHz (nV/rtHz) | Cs (pF) | Cf (pF) | Rf (MOhm) | GBW (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 2752 | 2742 | 1.63 | 10.8 | 8.5 | 0.519 | 1.99 | 283 |
| ss_cold | 2470 | 2465 | 1.48 | 9.9 | 8.9 | 0.582 | 2.72 | 237 |
| ss_hot | 3304 | 3293 | 1.94 | 12.0 | 8.9 | 0.582 | 1.96 | 206 |
| ff_cold | 2236 | 2240 | 1.31 | 9.4 | 8.8 | 0.459 | 1.98 | 384 |
| ff_hot | 2957 | 2940 | 1.73 | 11.3 | 8.6 | 0.459 | 1.48 | 322 |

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
9.6 % from -40 to 85 C, where the fixed current lets it move by
27.6 %.
The worst phase margin over temperature is 71.8 deg with the reference and
70.8 deg with the fixed current, so what the reference buys at tt is a steady
crossover and rise time rather than margin.

## Test mode and calibration

### Shaper trim

TRIM4..TRIM0 set a two's-complement code c from -16 to 15, and code 0 (every
pin low) is the nominal setting. The code scales both shaping poles by k,
which is 1 + 0.028125 c below code 0 (down to 0.55) and 1 + 0.05 c from code 0
up (up to 1.75). tau1 = (Rs || Rpz)(Cpz + Cx) grows with switched MIM units
Cx, and tau2 = R2 C2 with switched MIM units of C2 and switched segments of
R2, whose switches test_ctrl decodes from the code. The pole-zero zero stays
on Rpz Cpz = Rf Cf. Part of the peaking (the preamplifier's rise at 250 pF,
the shaper's op-amp and the output pole) does not scale with k, so the
peaking changes by a smaller ratio than k, and at a fixed C2 the peak per fC
would grow with k. C2 therefore grows with k too, as 1 + 0.28 (k - 1) below
code 0 and 1 + 0.08 (k - 1) from code 0 up, and R2 takes the rest of tau2.
These steps flatten the gain over the codes at tt. They are not set to
cancel the MIM corner, because silicon's R and C do not vary together as the
corner models do. The shaper's DC gain R2/(Rs + Rpz) moves with the code,
and bias_dist's VREF_SH divider, a copy of the shaper's resistor string
switched by the same code, follows it to hold OUT's baseline.

The table gives tau1, tau2 and C2 as drawn (tau1 and tau2 are k times 0.30
and 1.10 us, and move with the corner's R and C), and the peaking and gain at
tt from the trimsweep bench, a 30 fC detector pulse into 250 pF at each code.

| code | TRIM4..TRIM0 | k | tau1 (us) | tau2 (us) | C2 (pF) | peaking at tt (ns) | gain at tt (mV/fC) |
|---|---|---|---|---|---|---|---|
| -16 | 10000 | 0.55 | 0.165 | 0.605 | 8.06 | 744 | 2.21 |
| -15 | 10001 | 0.5781 | 0.173 | 0.636 | 8.13 | 761 | 2.22 |
| -14 | 10010 | 0.6062 | 0.182 | 0.667 | 8.20 | 778 | 2.23 |
| -13 | 10011 | 0.6344 | 0.190 | 0.698 | 8.28 | 794 | 2.24 |
| -12 | 10100 | 0.6625 | 0.199 | 0.729 | 8.35 | 811 | 2.25 |
| -11 | 10101 | 0.6906 | 0.207 | 0.760 | 8.42 | 828 | 2.25 |
| -10 | 10110 | 0.7188 | 0.216 | 0.791 | 8.49 | 844 | 2.26 |
| -9 | 10111 | 0.7469 | 0.224 | 0.822 | 8.57 | 860 | 2.26 |
| -8 | 11000 | 0.775 | 0.232 | 0.853 | 8.64 | 877 | 2.27 |
| -7 | 11001 | 0.8031 | 0.241 | 0.883 | 8.71 | 893 | 2.26 |
| -6 | 11010 | 0.8313 | 0.249 | 0.914 | 8.78 | 910 | 2.26 |
| -5 | 11011 | 0.8594 | 0.258 | 0.945 | 8.86 | 925 | 2.26 |
| -4 | 11100 | 0.8875 | 0.266 | 0.976 | 8.93 | 942 | 2.26 |
| -3 | 11101 | 0.9156 | 0.275 | 1.007 | 9.00 | 957 | 2.26 |
| -2 | 11110 | 0.9437 | 0.283 | 1.038 | 9.07 | 973 | 2.26 |
| -1 | 11111 | 0.9719 | 0.292 | 1.069 | 9.15 | 988 | 2.25 |
| 0 | 00000 | 1 | 0.300 | 1.100 | 9.22 | 1001 | 2.24 |
| 1 | 00001 | 1.05 | 0.315 | 1.155 | 9.26 | 1026 | 2.24 |
| 2 | 00010 | 1.1 | 0.330 | 1.210 | 9.29 | 1051 | 2.25 |
| 3 | 00011 | 1.15 | 0.345 | 1.265 | 9.33 | 1076 | 2.25 |
| 4 | 00100 | 1.2 | 0.360 | 1.320 | 9.37 | 1101 | 2.26 |
| 5 | 00101 | 1.25 | 0.375 | 1.375 | 9.40 | 1126 | 2.26 |
| 6 | 00110 | 1.3 | 0.390 | 1.430 | 9.44 | 1150 | 2.26 |
| 7 | 00111 | 1.35 | 0.405 | 1.485 | 9.48 | 1174 | 2.26 |
| 8 | 01000 | 1.4 | 0.420 | 1.540 | 9.52 | 1198 | 2.26 |
| 9 | 01001 | 1.45 | 0.435 | 1.595 | 9.55 | 1221 | 2.26 |
| 10 | 01010 | 1.5 | 0.450 | 1.650 | 9.59 | 1245 | 2.26 |
| 11 | 01011 | 1.55 | 0.465 | 1.705 | 9.63 | 1268 | 2.25 |
| 12 | 01100 | 1.6 | 0.480 | 1.760 | 9.66 | 1291 | 2.25 |
| 13 | 01101 | 1.65 | 0.495 | 1.815 | 9.70 | 1314 | 2.25 |
| 14 | 01110 | 1.7 | 0.510 | 1.870 | 9.74 | 1337 | 2.24 |
| 15 | 01111 | 1.75 | 0.525 | 1.925 | 9.77 | 1360 | 2.24 |

At tt the peaking rises at every step of the code, by at most 2.52 % a step,
from 744 ns at code -16 to 1360 ns at code 15. Over all 32 codes the gain
stays within 2.21 to 2.27 mV/fC, within 1.23 % of code 0's, OUT's baseline at
or above 0.632 V and the highest OUT_SH baseline 0.547 V below VDD (trimsweep
bench).

### Calibration

The code is found in the system, with the detector connected, from the
channel's response at OUT. The production tester cannot set it, because the
preamplifier rises much faster with the tester's 10 pF fixture than with the
250 pF detector. The integrator drives TRIM4..TRIM0 from a register and
calibrates as follows:

1. Raise TEST_EN and keep it high until the code is kept. Set code 0 and
   inject 30 fC into IN with the detector connected, as a detector pulse or
   as a test pulse through Cinj by the protocol below.
2. Read the peaking time, from the start of the pulse to OUT's extreme.
3. Step to the code whose k should give 1 us, taking three quarters of the
   measured peaking per unit of k as the slope, and measure again.
4. Take at most two secant steps on k through the two codes nearest 1 us,
   measuring at each.
5. Keep the code whose peaking is nearest 1 us.

TEST_EN high closes VREF_SH's bypass, so VREF_SH follows the VREF_SH divider's
tap as soon as the code moves it, and the divider draws its current from its
own copy of VREF_PA, so a code change leaves VREF_PA and VF where they are.
After a step of five codes either way, OUT is within 1 mV of the new code's
operating point after 58 us at tt and 56 us at ss_cold, and a 30 fC pulse 1 ms
after the change reads within 0.7 % of the same pulse from the new code's
operating point, with OUT_SH at least 0.37 V under VDD (codechange bench).
Wait 1 ms after each code change before the next pulse. With TEST_EN low,
VREF_SH follows the tap only through its filter (2.4 to 6.5 GOhm on 30.6 pF,
which slews at about 0.2 V/s when the tap steps down): 100 ms after a change
OUT is still 88 mV (tt) and 63 mV (ss_cold) from its new level. Change the
code in test mode only.

Every bench whose figure depends on the shaping runs this search with a
detector pulse. The gain bench chose these codes:

| corner | code | k | peaking (ns) | gain (mV/fC) |
|---|---|---|---|---|
| tt | 0 | 1 | 1001 | 2.24 |
| ss_cold | -14 | 0.6062 | 1010 | 2.08 |
| ss_hot | -10 | 0.7188 | 992 | 2.01 |
| ff_cold | 7 | 1.35 | 1001 | 2.56 |
| ff_hot | 12 | 1.6 | 993 | 2.53 |

Every corner's peaking lies within the enc_peaking row's 950 to 1050 ns.

### Test mode

With TEST_EN low, PARK holds TEST_IN's end of Cinj at VSS and the monitor's
current is steered to VSS. With TEST_EN high, the tester holds TEST_IN at 0 V,
ramps it to its 1.2 V idle over at least 20 us, waits at least 30 us, steps it
down by Q/100 fF (30 mV to 1.2 V) with a 10 ns edge through 50 ohm, and ramps
it back. The fixture puts 10 pF on IN in place of the detector. One
calibration at 30 fC gives the ratio of the detector response to the test
response, and that ratio times the test response then predicts the detector
response from 3 to 120 fC within 0.15 % at
every corner. IMON carries 1/100 of the preamplifier's tail current while
TEST_EN is high, and VREF_SH's filter is bypassed, which holds VREF_SH on the
divider's tap.

## Power-up

The reference starts on a 10 us supply ramp at every corner (start-up ratio
1.000 to 1.000). A power-on timer in bias_dist
bypasses the VF and VREF_SH filters, and OUT is
within 0.07 mV of its operating point 10 ms after the ramp.
This figure is for a 10 us ramp. The bypass ends 2.3 to 3.3 ms after the
reference starts, so the supply must reach its level within 1 ms. On a
slower ramp VF and VREF_SH settle through their GOhm filters over seconds,
and OUT's baseline is off until they have settled.

## Drawn core

![the drawn core](preamp_core_layout.png)

The preamplifier core with its feedback and injection network, drawn by
layout/preamp_core.py: common-centroid input pair with dummies and guard
rings (picture by layout/plot_layout.py). The sign-off run of signoff/preamp_core.toml of 2026-12-23 ended SIGNOFF PASS (drc pass, lvs pass, pex pass, spec pass).

## Known limits

These items stand in signoff/pending.

- `crossing-headroom`: listed miss of the crossing runs: with ss devices and low R and C at 85 C, 1.62 V, the cascode xcb keeps 0.046 V from saturation against the headroom row's 0.05 V (headroom bench on a crossing deck, schematic); 0.85 kOhm of mirror degeneration gave 0.0485 V and 0.65 kOhm moved the limit to the sinks (0.049 V), so the supply leaves no more room at that crossing
- `por-rearm`: the power-on timer does not re-arm on a short supply dip: its capacitor discharges only to about one diode drop, so a supply that returns within milliseconds gets a short bypass and the filters then settle over seconds
- `parcel:spec:bias_start`: 2.24 % at ss_hot against the project's 2 % (startup bench, CI run at c63e492; 2.11 % in the CI run at 280d463): the replica divider's high resistance slows the VREF_SH tap's charge after the supply ramp; the locked bias_dist row (5 %) is met
- `ci-cpu-time`: the clean-clone CI run at 7649f24 took 39.6 min and 263 min of CPU (user plus sys) on an 8-core machine here, against the 30 and 150 min aimed at; the CI run at 1f2a7ff, of the same circuit and benches, took 18.3 min and 114.5 min. Of the 263 min the mismatch run took 110 (80 samples, each with two trim searches). testpulse at ss_hot took 239 s alone (`signoff sim -j 1`, 2026-12-23) and up to 373 s a corner inside that CI run, so this machine runs the benches slower and eight parallel runs slow each other further; the benches were not changed between the two runs
