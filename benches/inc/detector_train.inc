* Detector pulse train: nine rectangular currents of 10 ns (1 ns edges, 9 ns
* flat: area = I * 10 ns) drawn out of IN, carrying 3, 6, 10, 20, 30, 45, 60,
* 90 and 120 fC, 15 us apart from 5 us on (the CR-RC tail is gone by then).
* I = Q / 10 ns: 3 fC -> 0.3 uA ... 120 fC -> 12 uA.
idet IN VSS PWL(0 0
+ 5u 0 5.001u 0.3u 5.010u 0.3u 5.011u 0
+ 20u 0 20.001u 0.6u 20.010u 0.6u 20.011u 0
+ 35u 0 35.001u 1.0u 35.010u 1.0u 35.011u 0
+ 50u 0 50.001u 2.0u 50.010u 2.0u 50.011u 0
+ 65u 0 65.001u 3.0u 65.010u 3.0u 65.011u 0
+ 80u 0 80.001u 4.5u 80.010u 4.5u 80.011u 0
+ 95u 0 95.001u 6.0u 95.010u 6.0u 95.011u 0
+ 110u 0 110.001u 9.0u 110.010u 9.0u 110.011u 0
+ 125u 0 125.001u 12u 125.010u 12u 125.011u 0)
