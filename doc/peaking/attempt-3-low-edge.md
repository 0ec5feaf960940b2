# Peaking attempt 3: tt at the low edge and a faster output pole

On top of attempt 2 (Cc 2.5 pF), the shaper was moved to tau1 0.70 us, tau2
0.80 us to bring tt towards 950 ns, and the buffer's output resistor halved to
2.5 kOhm (a 25 ns pole with the 10 pF load). Gain, noise and loop benches,
schematic, temperature coefficient restored.

| corner | peaking (ns) | scaled |
|---|---|---|
| tt | 941 | 0.941 |
| ff_hot | 691 | 1.056 |
| ff_cold | 810 | 0.928 |
| ss_hot | 1070 | 0.963 |

ff_hot came within 0.6 % of the row, but tt fell under the 950 ns of the tt
row, the IN-open phase margin stayed at 54 deg, and ENC at ff_hot rose to
3395 e. With tt at 950 ns or more, the row needs the part that does not scale
under about 190 ns, which leaves the preamplifier about 100 ns at 250 pF: a
crossover near 45 MHz with IN open, where the phase margin is gone.
