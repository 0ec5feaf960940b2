* The trim code's pins TRIM0..TRIM4, driven low or to vdd by the parameters
* trim_b0..trim_b4 (code 0 unless a bench sets them; inc/trim_code.ctl alters
* the sources themselves), and the trim search's own 30 fC detector pulse
* into IN at 0.2 us (3 uA for 10 ns while the search runs, else 0). Its period
* is 1 s, since a periodic source sets time-step breakpoints even at zero
* amplitude: with a 100 us period a 30 ms idle transient took 60 times the
* steps.
.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=0 trim_b4=0 trim_pulse=0
vtrim0 TRIM0 0 {trim_b0*vdd}
vtrim1 TRIM1 0 {trim_b1*vdd}
vtrim2 TRIM2 0 {trim_b2*vdd}
vtrim3 TRIM3 0 {trim_b3*vdd}
vtrim4 TRIM4 0 {trim_b4*vdd}
itrim IN VSS PULSE(0 {trim_pulse} 0.2u 1n 1n 9n 1)
