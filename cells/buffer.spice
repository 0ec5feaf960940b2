* buffer: output source follower of parcel-csa, drives OUT into 10 pF.
* Ports:
*   VDD VSS   supply (1.62 .. 1.98 V)
*   IN        from OUT_SH: ~1.2 V baseline, falls up to ~0.27 V for 120 fC
*   OUT       ~0.63 V baseline at tt (0.52 V at ss -40 C 1.62 V), falls ~0.27 V at 120 fC; 10 pF load
*   VBN       gate voltage of the nFET unit (nfet_01v8 w=5 l=1, 10 uA at Vds ~0.3 V)
* Gain 0.989 at the pulse peak (body tied to source: no body effect), 103 uA at tt (budget 100 uA).
* Output filter: Ro ~5 kOhm in series with OUT makes, with the 10 pF load, a 50 ns pole (3.2 MHz). It carries no
* DC current (OUT's load is capacitive) and leaves the 1 us pulse almost untouched, but it removes the op-amp's and
* the follower's white noise above a few MHz, which the shaper does not band-limit (the shaper's H(s) falls only
* as 1/f and its op-amp output stage is unfiltered up to ~30 MHz): without it that band held ~60% of the
* output noise power. The output noise floor becomes ~kT/10pF (20 uV rms).
.subckt buffer VDD VSS IN OUT VBN
* follower: nfet_01v8 in deep n-well, body (its p-well) tied to its source S; 200 um / 1 um: near threshold at
* 100 uA (Vgs ~0.6 V at tt) and 200 um^2 of gate, because its 1/f noise reaches OUT unshaped (gain 1, down to DC)
xmf VDD IN S S sky130_fd_pr__nfet_01v8 w=50 l=1 m=4 mult=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
* sink: 10 nFET units at VBN = 100 uA, not cascoded: S falls to ~0.28 V at 120 fC at tt and at ss -40 C 1.62 V
* (>= 0.15 V). NOTE: VBN's own noise reaches OUT through this 1:10 mirror unshaped, down to DC (a bare diode-
* connected unit at VBN added ~110 e, mostly 1/f): bias_dist should filter VBN (or the gate here be RC-filtered).
xms S VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 m=10 mult=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
* Ro 5.0 kOhm res_high_po (w=2: 160 ohm heads + 325 ohm/sq body)
xro S OUT VSS sky130_fd_pr__res_high_po w=2 l=29.5
.ends buffer
