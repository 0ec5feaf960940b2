* shaper: pole-zero-cancelled CR-RC shaper of parcel-csa on one two-stage Miller op-amp (inverting).
* Ports:
*   VDD VSS   supply (1.62 .. 1.98 V)
*   IN        from OUT_PA: VREF_PA (~0.25 V) at DC, a step of Q/Cf (2 mV/fC, rising) decaying with Rf*Cf = 1 us
*   OUT_SH    to the buffer: baseline 3*VREF_SH - 2*VREF_PA (~1.2 V at tt), falls ~2.3 mV/fC (0.27 V at 120 fC)
*   VREF_SH   op-amp + input (~0.58 V at tt), high impedance is fine (gate only)
*   VBP VBPC VBN VBNC   bias gate voltages of the unit devices (see architecture); VBPC, VBN, VBNC are not
*             used by this first cut (no room for a cascode at ss -40 C 1.62 V, no nFET sink needed)
* Network (from IN): Cpz || Rpz -> node X -> Rs -> SUM (op-amp - input) ; feedback R2 || C2 from OUT_SH to SUM.
*   H(s) = -G (1 + s*Rpz*Cpz) / ((1 + s*tau1)(1 + s*tau2)),  G = R2/(Rs+Rpz) = 2
*   Rpz*Cpz = Rf*Cf = 1 us (same device types as Rf, Cf), tau1 = (Rs||Rpz)*Cpz = 0.30 us, tau2 = R2*C2 = 1.10 us:
*   the zero sits on Rf*Cf, leaving two unequal real poles (F14). At 250 pF the preamplifier's closed loop
*   is no step with a 1 us decay (its rise time constant is about a quarter of Rf*Cf), so tau1 and tau2 were
*   chosen in the whole channel (a sweep at tt, docs/design-notes.md): the peak at OUT comes 1.0 us after the
*   detector pulse, with 2.26 mV/fC at OUT (benches/gain.sp).
* All three resistors of the network are res_xhigh_po of one width, so G = R2/(Rs+Rpz) holds over process and
* temperature (the baseline depends on it, F12) and tau1, tau2 track Rf*Cf (the peak per fC then depends on Cf
* only). NOTE for noise benches (F15): ngspice makes no thermal noise in a res_xhigh_po body; add 4kT/R across
* Rpz 49.6 kOhm (IN to x<inst>.x), Rs 21.3 kOhm (x<inst>.x to x<inst>.sum), R2 142 kOhm (x<inst>.sum to OUT_SH)
* (bodies at tt; hierarchical node names work in ngspice). Without them the shaper's noise is understated ~35%.
* Budget: ~150 uA (tail 40 uA + stage 2 100 uA: 143 uA at tt, the units above their 0.3 V reference Vsd).
* Noise (shaper + buffer, whole channel at tt, benches/noise.sp): ~190 e with the added 4kT/R of Rpz, Rs, R2.
.subckt shaper VDD VSS IN OUT_SH FB_SH VREF_SH VBP VBPC VBN VBNC

*** pole-zero / CR-RC network (res_xhigh_po w=1.41: R = 1477*(l-0.059) + 136 ohm at tt)
* Rpz 49.7 kOhm: Rpz*Cpz = 1.00 us = Rf*Cf
xrpz IN X VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.614
* Cpz 20.1 pF, 4 unit MIMs of 50x50 um; bottom plate (c1) on X so its parasitic does not load OUT_PA
xcpz IN X sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4 mult=4
* Rs 21.3 kOhm: tau1 = (Rs||Rpz)*Cpz = Rs/(Rs+Rpz) * 1 us = 0.30 us
xrs X SUM VSS sky130_fd_pr__res_xhigh_po w=1.41 l=14.388
* R2 142.0 kOhm = 2*(Rs+Rpz): DC gain G = 2 (bias_dist's 2:1 divider makes 3*VREF_SH - 2*VREF_PA = Vt)
xr2 SUM FB_SH VSS sky130_fd_pr__res_xhigh_po w=1.41 l=96.108
* C2 7.75 pF: tau2 = R2*C2 = 1.10 us; bottom plate on OUT_SH
xc2 SUM FB_SH sky130_fd_pr__cap_mim_m3_1 w=62.04 l=62.04

* clamp diodes to VSS (n+/p-well, 0.5 x 0.5 um, reverse biased in operation: < 1 pA, ~1 fF) keep the summing node SUM
* and the node X above ~-0.6 V under overload; they also keep ngspice off a false operating point in which the
* res_xhigh_po bodies (behavioural, with a negative-resistance branch at hundreds of volts) put SUM and X near
* -900 V (seen at tt with eleven copies and at ss -40 C even with nodesets). No clamps to VDD: ngspice's
* pd2nw diode leaks a few nA in transient (not in .op), which shifted OUT_SH by ~5 mV.
xdsn VSS SUM sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xdxn VSS X sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2

*** op-amp stage 1: pfet_01v8_lvt pair, nfet_01v8_lvt mirror load
* tail: 4 pFET units at VBP = 40 uA; not cascoded: at ss -40 C 1.62 V, with VREF_SH ~0.54 V, the tail keeps only
* 0.22 V of margin from saturation (benches/headroom.sp)
xmt TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 m=4 mult=4
* input pair, 20 uA each, near weak inversion (gm ~0.33 mS): L=2 for output resistance, 600 um^2 each for 1/f
* (the shaper's op-amp noise reaches OUT with gain 3 (1 + G) down to DC); - input (SUM) on M1, + input (VREF_SH) on M2.
* Body at VDD: the body effect lifts the common source ~0.15 V, which keeps the pair saturated above the mirror
* (~0.65 V) at ff 85 C (with body = source the pair left saturation there with VREF_SH at 0.38 V, before the
* shaper's DC gain became 2 and VREF_SH rose to ~0.58 V)
xm1 D1 SUM TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=2 m=6 mult=6 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm2 N1 VREF_SH TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=2 m=6 mult=6 ad=14.5 as=14.5 pd=100.6 ps=100.6
* mirror load: nfet_01v8_lvt keeps the pair drains ~0.65 V (pair Vsd ~0.45 V); long L=8 (192 um^2) for low 1/f
* and low gm (gm_n/gm_1 ~0.5) so the load adds little noise
xm3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=8 ad=7 as=7 pd=48.6 ps=48.6
xm4 N1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=8 ad=7 as=7 pd=48.6 ps=48.6

*** op-amp stage 2: nFET common source with a pFET-unit load
* nfet_01v8_lvt w=40 l=2 at 100 uA: same Vgs (~0.64 V) as the mirror, so stage 1 is balanced (no systematic
* offset); gm ~1 mS places the output pole far above the loop crossover
xm5 OUT_SH N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 m=2 mult=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
* load: 10 pFET units at VBP = 100 uA; needs Vsd >= ~0.3 V, i.e. OUT_SH <= VDD - 0.3 V (1.32 V at 1.62 V)
xm6 OUT_SH VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 m=10 mult=10 ad=5.8 as=5.8 pd=40.6 ps=40.6
* Miller compensation: Cc 4 pF (bottom plate on OUT_SH): GBW ~13 MHz, loop crossover 9.6 MHz in the R2||C2
* feedback; nulling Rz 2.5 kOhm (res_high_po) > 1/gm5 = 1 kOhm puts the zero in the left half plane: PM 84 deg
* at tt (79..88 deg over the corners). Cc 8 pF halved the GBW and cost 4% of peak and +70 ns of peaking time.
xrz N1 NZ VSS sky130_fd_pr__res_high_po w=1 l=6.5
xcc NZ OUT_SH sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
.ends shaper
