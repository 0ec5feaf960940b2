* shaper: pole-zero-cancelled CR-RC shaper of parcel-csa on one two-stage Miller op-amp (inverting).
* Ports:
*   VDD VSS   supply (1.62 .. 1.98 V)
*   IN        from OUT_PA: VREF_PA (~0.25 V) at DC, a step of Q/Cf (2 mV/fC, rising) decaying with Rf*Cf = 1 us
*   OUT_SH    to the buffer: baseline 5*VREF_SH - 4*VREF_PA (~1.2 V at tt), falls ~2.6 mV/fC (0.31 V at 120 fC)
*   VREF_SH   op-amp + input (~0.44 V at tt), high impedance is fine (gate only)
*   VBP VBPC VBN VBNC   bias gate voltages of the unit devices (see architecture); VBPC, VBN, VBNC are not
*             used by this first cut (no room for a cascode at ss -40 C 1.62 V, no nFET sink needed)
* Network (from IN): Cpz || Rpz -> node X -> Rs -> SUM (op-amp - input) ; feedback R2 || C2 from OUT_SH to SUM.
*   H(s) = -G (1 + s*Rpz*Cpz) / ((1 + s*tau1)(1 + s*tau2)),  G = R2/(Rs+Rpz) = 4
*   Rpz*Cpz = Rf*Cf = 1 us (same device types as Rf, Cf), tau1 = (Rs||Rpz)*Cpz = 0.49 us, tau2 = R2*C2 = 1.94 us:
*   the zero cancels the preamp's 1 us decay, leaving two unequal real poles (F14). With the op-amp's finite
*   bandwidth (~+60 ns) and the buffer's 50 ns output pole, the peak at OUT comes 1.0 us after the input step
*   with 2.5 mV/fC at OUT (2.53 mV/fC at OUT_SH).
* All four resistors of the network are res_xhigh_po of one width, so G = R2/(Rs+Rpz) holds over process and
* temperature (the baseline depends on it, F12) and the poles track Rf. NOTE for noise benches (F15): ngspice
* makes no thermal noise in a res_xhigh_po body; add 4kT/R across Rpz (IN-X), Rs (X-SUM) and R2 (SUM-OUT_SH).
* Budget: ~150 uA (tail 40 uA + stage 2 100 uA = ~145 uA at tt with the units' CLM); shaper+buffer noise < ~250 e.
.subckt shaper VDD VSS IN OUT_SH VREF_SH VBP VBPC VBN VBNC

*** pole-zero / CR-RC network (res_xhigh_po w=1.41: R = 1477*(l-0.059) + 136 ohm at tt)
* Rpz 49.7 kOhm: Rpz*Cpz = 1.00 us = Rf*Cf
xrpz IN X VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.614
* Cpz 20.1 pF, 4 unit MIMs of 50x50 um; bottom plate (c1) on X so its parasitic does not load OUT_PA
xcpz IN X sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4 mult=4
* Rs 47.8 kOhm: tau1 = (Rs||Rpz)*Cpz = Rs/(Rs+Rpz) * 1 us = 0.49 us
xrs X SUM VSS sky130_fd_pr__res_xhigh_po w=1.41 l=32.295
* R2 389.8 kOhm = 4*(Rs+Rpz): DC gain G = 4
xr2 SUM OUT_SH VSS sky130_fd_pr__res_xhigh_po w=1.41 l=263.86
* C2 4.98 pF: tau2 = R2*C2 = 1.94 us; bottom plate on OUT_SH
xc2 SUM OUT_SH sky130_fd_pr__cap_mim_m3_1 w=49.735 l=49.735

* clamp diodes (0.5 x 0.5 um, reverse biased in operation: ~fA, ~2 fF) keep the summing node SUM and the node X within
* a diode drop of the rails under overload; they also keep ngspice off a false operating point in which the
* res_xhigh_po bodies (behavioural, with a negative-resistance branch at hundreds of volts) sit at -900 V (seen at
* ss -40 C without them, even with nodesets)
xdsn VSS SUM sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xdsp SUM VDD sky130_fd_pr__diode_pd2nw_05v5 area=0.25 perim=2
xdxn VSS X sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xdxp X VDD sky130_fd_pr__diode_pd2nw_05v5 area=0.25 perim=2

*** op-amp stage 1: pfet_01v8_lvt pair, nfet_01v8_lvt mirror load
* tail: 4 pFET units at VBP = 40 uA; not cascoded: at ss -40 C 1.62 V the tail keeps only ~0.45 V of Vsd
xmt TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 m=4 mult=4
* input pair, 20 uA each, near weak inversion (gm ~0.33 mS): L=2 for output resistance, 600 um^2 each for 1/f
* (the shaper's op-amp noise reaches OUT with gain 5 down to DC); - input (SUM) on M1, + input (VREF_SH) on M2.
* Body at VDD: the body effect lifts the common source ~0.15 V, which keeps the pair saturated above the mirror
* (~0.65 V) at ff 85 C with VREF_SH as low as 0.38 V (with body = source the pair left saturation there), while the
* tail keeps Vsd >= 0.35 V at ss -40 C 1.62 V with VREF_SH 0.5 V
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
* Miller compensation: Cc 4 pF (bottom plate on OUT_SH): GBW ~13 MHz, loop crossover ~9 MHz; nulling Rz 2.5 kOhm
* (res_high_po) > 1/gm5 = 1 kOhm puts the zero in the left half plane near the output pole: PM ~80 deg
xrz N1 NZ VSS sky130_fd_pr__res_high_po w=1 l=6.5
xcc NZ OUT_SH sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
.ends shaper
