# Peaking attempt 2: a faster preamplifier

Cc was cut from 4.9 pF to 2.5 pF, so the preamplifier's rise at 250 pF fell
from 290 ns to 172 ns at tt, and the shaper was moved to tau1 0.75 us, tau2
0.85 us (gain, noise and loop benches, schematic, temperature coefficient
restored).

| corner | peaking (ns) | scaled |
|---|---|---|
| tt | 1011 | 1.011 |
| ff_hot | 741 | 1.133 |
| ss_hot | 1150 | 1.034 |

ENC at ff_hot was 3304 e. The phase margin with IN open fell from 74 deg to
54 deg at ff_hot and 55 deg at ff_cold (crossover 32 MHz). Written as
t = k a + b with k the corner's R C factor, the part that does not scale fell
only from 363 ns to 231 ns: the shaper's op-amp and the 50 ns output pole hold
about 90 ns of it whatever the preamplifier does.
