Design review table
===================

The plan was reviewed before the first cut (F1 to F15), its specification was
read a second time (C1, C2), the first cut was reviewed once it stood at tt
(R1 to R8), and the model, the test logic and the datasheet's curves were
read once built (S1 to S3). Each case below names the test or run that covers it. Unless a
line says otherwise, its figures come from ``make test`` (the sign-off runs of
``signoff/preamp_core.toml`` and ``signoff/parcel.toml``) with the preamplifier
core extracted from its layout and every other block from its schematic, over
the five corners, with res_xhigh_po's temperature coefficient restored.

Severity: high is a product that fails its specification or its users, medium
is a figure that could move past its limit unseen, low is a matter of method.

.. list-table::
   :header-rows: 1
   :widths: 5 27 6 24 20 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status and figure
   * - F1
     - the loop bench could not open the preamplifier's loop, and left out the
       shaper's load
     - high
     - port FB; the probe sits between OUT_PA and FB only, whole channel in
       place
     - loop (channel), core_loop (drawn core), mc
     - met; PM channel 71.1 to 81.5 deg; core alone 68.0 deg at worst
   * - F2
     - OUT's polarity was wrong, so the rows read the wrong edge
     - high
     - OUT falls; every response is the excursion from the baseline
     - gain, linearity, testpulse
     - met
   * - F3
     - a pFET follower could not give the OUT levels at 1.62 V
     - high
     - nFET follower with its body on its source
     - baseline, headroom
     - met; lowest OUT baseline 0.524 V (ss_cold)
   * - F4
     - pfet_01v8 left little headroom, and stage 2 squeezed the sinks
     - high
     - VREF_PA 0.25 V, lvt stage 2
     - headroom (the core's devices read through replicas, R5)
     - met; least margin 0.068 V (ss_hot)
   * - F5
     - VREF_PA's noise was not budgeted
     - medium
     - filtered VF; share printed by the noise bench
     - noise (vref_noise row, 300 e)
     - met; 231 to 259 e (row 300 e)
   * - F6
     - the ENC budget was optimistic
     - high
     - re-budgeted, then the pair, tail, sinks and mirror reworked
       (design notes)
     - noise
     - met; ENC 2210 to 3291 e, 2740 e at tt
   * - F7
     - an open input is the loop's worst feedback factor
     - high
     - PM with IN open as a project row
     - loop at 1 pF
     - met; 73.4 to 78.5 deg
   * - F8
     - crossover and rise time could not both hold over the corners
     - medium
     - crossover budget with IN open, rise row at 250 pF
     - loop
     - met; rise 246 to 351 ns
   * - F9
     - the injection gate did not conduct mid-range
     - high
     - Cinj's bottom plate on TEST_IN, a pull-down while parked
     - testpulse
     - met; 0.04 to 0.19 %
   * - F10
     - every mode change injected full scale
     - high
     - TEST_EN toggles with TEST_IN at 0 V
     - modechange
     - met
   * - F11
     - the tester's return edge injected the opposite charge
     - medium
     - slow ramps and 30 us spacing in the test protocol
     - testpulse
     - met
   * - F12
     - the shaper passes OUT_PA's DC at its gain
     - medium
     - VREF_PA and VREF_SH from one generator
     - baseline with +-10 nA at IN
     - met at the corners; not run over mismatch
   * - F13
     - the start-up's leak was large and unseen
     - medium
     - sensed turn-off, leak printed
     - startup
     - met; 4.4 pA at most
   * - F14
     - the pole-zero network degenerates at equal poles
     - medium
     - unequal poles, Rpz Cpz on Rf Cf in the same device types
     - gain (undershoot, peaking rows)
     - met; undershoot 0.0003 % at most
   * - F15
     - res_xhigh_po's body is noiseless in ngspice
     - high
     - the noise bench adds 4kT/R across each res_xhigh_po from a replica;
       the model adds Rf's and the shaper's 4kT/R from replicas with the
       kit's tempco
     - noise, model, ``make replica-check``
     - met; Rf's added share 365 to 517 e
   * - C1
     - no row read the peaking time, so a slower shaper passed the ENC row
     - high
     - peaking rows: tt within 1 us +- 5 %, every corner at most 5 % above
       1 us scaled by Rf Cf
     - gain (tpeak_ns, tpeak_scaled)
     - tt met; ff_hot missed after three attempts, 1.178 (pending)
   * - C2
     - the benches dropped res_xhigh_po's temperature coefficient, so the gain
       row could pass while silicon fails
     - high
     - tc1 and tc2 restored in every bench, by name on each device (Rf by its
       extracted name), dtemp 2 for the card's 25 C; Rs and R2 are
       res_xhigh_po like Rpz
     - rftemp (Rf against the kit at -40, 27, 85 C), every bench
     - met; Rf within 0.003 % of the kit
   * - R1
     - VF hung on 0.2 TOhm behind an n-well junction: a pA leak moved it by
       263 mV at ss_hot
     - high
     - one weak-inversion nFET in an isolated p-well on VREF_PA, 2.4 to
       6.5 GOhm; only zero-biased junctions on VF
     - filters (1 pA, row 10 mV)
     - met; 2.5 to 6.5 mV
   * - R2
     - VREF_SH's filter was below gmin's conductance, a simulator artefact
     - medium
     - the same element, conductance at least 165 times gmin
     - filters (1 pA, row 10 mV)
     - met; 2.5 to 6.5 mV
   * - R3
     - power-up took minutes: OUT still 2.9 mV off after 100 s
     - high
     - a power-on bypass of both filters, released 2.3 to 3.3 ms after the
       reference starts. The change was read before it was committed; the one
       finding is that the timer does not re-arm on a short supply dip
       (pending, por-rearm)
     - powerup (OUT within 1 mV 10 ms after a 10 us ramp, two time steps)
     - met; 0.03 to 0.07 mV
   * - R4
     - the second reading's case C2 holds
     - high
     - as C2
     - as C2
     - met
   * - R5
     - benches probed devices by name, which an extraction renumbers
     - medium
     - tail current from IMON, gm from the ports, noise shares by cell and by
       net, the core's headroom through replicas on its nets
     - mc, gmtemp, noise, headroom
     - met on the extracted core
   * - R6
     - no bench showed the shaper op-amp's stability
     - medium
     - loop broken between OUT_SH and FB_SH, whole channel in place
     - shaper_loop (row 50 deg)
     - met; 78.9 to 89.5 deg
   * - R7
     - the self-biased bias generators were not shown to start
     - medium
     - every bias output read 50 us after the ramp
     - startup (row 2 %)
     - met; 1.23 % at most (VREF_SH, ss_hot)
   * - R8
     - cells opened with summaries, comments were prose, docs/ and a
       configuration named people
     - low
     - cells and benches in the house style, doc/, the configuration
       rewritten; the mismatch bench takes its tolerances from the corner only
     - read
     - done
   * - S1
     - the specification says the fixed-bias channel oscillated when cooled,
       but with a fixed bias current in cgm_ref's place the phase margin at
       tt rises when cold; only gm and the crossover move
     - low
     - none in the circuit; the datasheet states what the reference buys
       (a steady gm and crossover) and not a margin it does not show
     - curve_temp, curve_temp_fixed (stretch rows at tt)
     - shown; gm spread 9.1 % against 27.1 %, worst PM 72.7 against 71.8 deg
   * - S2
     - TEST_EN has no defined level while the tester leaves it undriven, so
       PARK and MON_EN are unknown then
     - low
     - none in the IP; a pull-down belongs to the pad ring
     - logic (the reset test counts X only once the pin is driven)
     - listed in signoff/pending
   * - S3
     - the model's series noise could have been referred to the loop's
       capacitance, which sees only part of the pair's Cgs
     - medium
     - the model fits the series-noise capacitance Cs from the noise at 10 and
       250 pF, apart from the loop's Cin
     - model (cs_pf, cin_pf); tests/check_model.py recovers Cs from spectra
       of known parameters
     - met; Cs and Cin within 0.7 pF of each other at every corner
