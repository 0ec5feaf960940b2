# Peaking attempt 1: the shaper's time constants alone

We searched tau1 = (Rs || Rpz) Cpz and tau2 = R2 C2 at G = 2, with Rpz Cpz
kept on Rf Cf, using a model fed by the simulated OUT_PA waveforms and then the
transistors (gain, noise and shaper_loop benches at the five corners,
schematic, temperature coefficient restored).

| tau1 / tau2 (us) | tt (ns) | ff_hot scaled | worst undershoot | ENC ff_hot (e) |
|---|---|---|---|---|
| 0.30 / 1.10 (kept) | 970 | 1.162 | 0.05 % | 3314 |
| 0.275 / 1.15 | 960 | 1.148 | 0.001 % | 3319 |
| 0.30 / 1.05 | 960 | 1.148 | 0.40 % | 3334 |
| 0.325 / 0.95 | 960 | 1.147 | 1.25 % | 3355 |
| 0.45 / 0.65 | 960 | 1.133 | 3.87 % | 3418 |

The preamplifier's closed loop at 250 pF fits Rf/(1 + sT + s^2 P) with sqrt(P)
of 510 ns at tt and 400 ns at ff_hot, which shrinks by 0.78 where R C shrinks
by 0.654. A tau2 under about 1 us turns the preamplifier's fast tail into
undershoot. The shaper alone reaches 1.148 at best.
