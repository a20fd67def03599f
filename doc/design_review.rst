Design review of the plan
=========================

The plan was reviewed against the specification alone before any circuit was drawn.
Each finding below was found by reading the plan and calculating, and is shown with its
failing case. The fix went into the plan, and the last column names the bench, row or test
that now covers the case. Findings 1 to 8 come from the first reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At 0.5 uA ambient the feedback NMOS compresses, fc rises 1.7 times, stage 3's diode
       takes 8 to 30 uA and stage 2's diode starves, so the TIA margin falls to between
       +36 and -26 degrees.
     - serious
     - Ambient canceller: a long NMOS sink at ``pd`` whose gate is integrated from
       ``vout - vstar`` (crossover between 6 and 11 kHz at 0.5 uA ambient), so every TIA
       node stays at its zero-ambient point.
     - ``loop_tia`` at both ambients, ``loop_canceller`` at 0.5 uA, rows ``reception`` and
       ``reception_tt`` at 0.5 uA
   * - 2
     - A 1 uA overload makes stage 3 draw 20 to 40 uA from a shared 10 pF rail, which droops
       and feeds back in the sense of the signal (a growing 2 MHz pole pair at 0.5 uA ambient).
     - serious
     - Stage 3 on its own rail ``vtia3`` from a matched pass device, shunt gates made
       against each rail, reservoirs of 20 and 12 pF.
     - ``loop_rail`` with the whole TIA, ``overload`` and ``overload_distortion`` at every
       corner
   * - 3
     - The latency search can lock onto an earlier preamble edge, so a good channel samples
       every chip one chip early and reports 16 errors.
     - serious
     - The preamble ends in a marker of four dark and four light chips. Latency is taken
       from its closing edge, found as the first fall after an illegally long high run, with
       ``test_data`` held still through the window.
     - Sequencer bench (channel delay swept over the window in 10 ns steps),
       ``selftest_pass`` at every corner
   * - 4
     - With rising-edge sampling, a 103 ns delay rounds to 2 clocks and samples each chip
       3 ns before its end, and a 13 ns rise/fall skew fails half the bits.
     - serious
     - ``rxd`` is synchronised on both clock edges, latency is counted in half clocks and
       each chip is sampled 100 ns after its measured start.
     - Sequencer bench (skew up to 40 ns at delays across one clock, the 103 ns case)
   * - 5
     - At ff_hot with low resistors, Rf 16 to 19% low, gm/I 18% low and the Rf channel's
       own lag leave 41 to 49 degrees of TIA margin.
     - serious
     - Stage 1 pole near 4 fc with a MOS capacitor, Rf channel near 50 fF, the line's lag
       counted in the budget. Since the core was drawn the capacitor is W 0.84 L 2 (finding 22).
     - ``loop_tia`` at every corner on the extracted core
   * - 6
     - ``vfb`` runs out of headroom at ss_cold (1.49 to 1.66 V) and at ff, 1.62 V, 125 C.
     - moderate
     - Rf's overdrive floor of 0.2 V at ss_cold, Rf and its copy with the body on their
       lower terminal (an isolated p-well), the crossing run before the corners close.
     - ``loop_replica`` and ``reception`` at ss_cold. The crossing run is pending.
   * - 7
     - A follower before the first post-amplifier pair leaves the pair about 0.1 V of
       drain headroom at ss_cold and a gain below 10.
     - moderate
     - No follower. The first stage is a pseudo-differential NMOS pair at ``vstar`` whose
       current is pinned like a TIA stage.
     - ``trip`` gain at every corner, ``reception`` at ss_cold
   * - 8
     - Stage 3's signal current at 0.5 uA ambient or 1 uA overload adds 13 to 35 uW.
     - moderate
     - Findings 1 and 2 keep the stage currents fixed. Power is stated at 40 nA with 0 and
       0.5 uA ambient.
     - ``power`` at tt, both ambients

Second reading
--------------

The sections of the plan that changed after the first circuit (the loop at the drooped
bias, the res_xhigh_po temperature coefficient, the decision margin, the moved filters,
layout and model) were read again against the specification in the same way. Finding 9 was
found by simulating a single resistor against the kit's model file, and findings 10 to 14
by reading and calculating.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - ngspice evaluates the res_xhigh_po body as a behavioural resistor and drops its
       temperature coefficient, so W 0.35 / L 80 reads 589.8 kohm at -40, 27 and 125 C.
       With the kit's tc1 and tc2 the body is 1.18 times that at ss_cold and 0.765 times
       at ss_hot, so Rf in silicon is about 18% higher cold and 22% lower hot than every
       earlier simulation showed.
     - serious
     - Restore the coefficient at every corner and check it against the kit's formula with
       a one-resistor deck. Rf is budgeted at +36% to -32%.
     - The simulation netlists built by ``python3 -m honpixelreceiver.netlists``, in which
       every block's res_xhigh_po gets the kit's body coefficient back (see Simulating the
       benches), and the one-resistor test in ``tests/test_netlists.py`` at -40, 27 and
       125 C for each res corner. Every row is then rerun.
   * - 10
     - After a 1 uA burst at ss_hot ``vtia3`` sits 0.1 V low. Stage 3's diode then carries
       0.11 uA, its gain rises from 3 to 11 and its pole falls from 12 fc to 2.7 fc, which
       leaves about 8 degrees of TIA margin (about -23 degrees at 0.2 V of sag). The loop
       bench at the quiescent point cannot see this.
     - serious
     - A loop run at the drooped bias against the 50 degree limit, a transient check of
       the first dark chip after a 400 ns light run at 1 uA, and a bound on stage 3's gain
       while its rail sags. Stage 3's shunt gate is made against ``vtia``, which does not
       sag, so the shunt gives its current to the diode when ``vtia3`` drops. The sag itself
       (120 to 200 mV at 1 uA) stays.
     - The project's rows ``pm_tia_droop`` (the loop at the bias that a 1 uA burst leaves,
       every corner) and ``first_dark_pwd`` (the first dark chip after a 400 ns light run
       at 1 uA), both from the bench ``droop``
   * - 11
     - The model took its noise density from .noise and integrated it over the same band,
       so its agreement with .noise reads about 0% whatever the circuit does. A fault that
       doubles the input device's noise moves both figures together.
     - serious
     - The model computes its own density from operating-point figures (gm, loads, Ct, Rf,
       the shunt and rail terms), and .noise is only the reference. Flicker is left out
       (under 1% of the input power by the device split).
     - Row ``model_noise`` at every corner, from the bench ``model``, and the planted fault
       ``shunt_filter_on_ground``, which breaks one of the model's assumptions and parts the
       two figures by more than 20% (32.6% at ss_cold when it was written). The device noise
       equation is tested against a single device's .noise in ``tests/test_model.py``.
   * - 12
     - The decision margin left out baseline wander and intersymbol interference. In the
       worst Manchester pattern the average drifts by 1.4 to 2.8 nA (its time constant
       shortened by the coefficient at ff_hot). At ss_cold (Rf 680 kohm, fc near 2.9 MHz) a
       lone chip after a two-chip run reaches only 84% of its level and loses 3.2 nA. The
       noise allowed for a bit error rate of 1e-6 on a 3-sigma pixel falls from 3.0 to
       between 2.1 and 2.4 nA rms.
     - serious
     - Wander and intersymbol interference rows for each corner in the margin table. The
       offset goes to 2 mV, the noise towards the allowance, and a longer average is used
       where it helps.
     - The model's bit error rate at every corner (bench ``model``, stretch row
       ``stretch_sensitivity``), whose chip margins come from the pixel's step response
       superposed over a long Manchester stream, so wander and intersymbol interference are
       in every chip. The trip bench's offset row ``offset``. The margin tests (a known
       high-pass answer, a half-height step) are in ``tests/test_model.py``.
   * - 13
     - The canceller sinks any DC input within its range (about 2 uA) and holds ``vout``
       within a few tens of millivolts of ``vstar``, so a DC sweep from 0 to 4 uA through
       the pixel reads flat with a kink, not the 0.2 V at 0.5 uA that the model needs.
     - moderate
     - Hold the canceller's gate at its zero-ambient value for the sweep, or take the curve
       from transient steps.
     - ``benches/model/compression.sp`` in the bench ``model``: an open copy of the pixel
       whose canceller gate follows the closed pixel's operating point at each ambient, swept
       from -2.5 to 2.5 uA. Its reading is tested on a linear and a tanh curve in
       ``tests/test_model.py``.
   * - 14
     - A 90 s transient buys about 240 chips, or 2.4 errors at a chip error rate of 1e-2,
       which cannot resolve a 20% noise error. The input noise density from .noise rises
       as f squared above 0.3 MHz, and a white source of the same band power puts 18% of
       its power below 1 MHz against 0.8%.
     - moderate
     - A seeded PWL shaped from the .noise density, a chip error rate near 1e-2 and at
       least 1,600 chips at one corner (about 9 CPU minutes, counted in the run-time
       table).
     - Row ``model_compare`` at tt, from the bench ``model_compare``: the model picks the
       signal for a chip error rate of 1e-2, and four transients of 400 judged chips each,
       with noise at ``pd`` shaped from the .noise density at the comparator's input, count
       the transistors' errors (about 6 CPU minutes). The shaping and the chip count are
       tested in ``tests/test_shaped_noise.py`` and ``tests/test_chip_errors.py``.

Found while building the first circuit
--------------------------------------

These two were found while the first circuit was built and simulated, and are not part of
either reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - In a 1 uA overload ``vtia3`` droops by about 0.25 V and stays low through the
       burst, because its pass device only supplies the quiescent current. When ``vout``
       returns to ``vstar`` in a dark chip, stage 3's diode is nearly off and its gain rises,
       which ``loop_tia`` at the quiescent point does not see.
     - serious
     - ``vtia3`` is tied to ``vtia`` through 60 kohm (0.7 us with its reservoir), which
       halves the droop. A separate regulator was tried and made ``vout`` ring, so it was
       not kept. Stage 3's diode is kept from starving as finding 10 says, and the post
       amplifier no longer starves in overload (Design failures, Post amplifier starving in
       overload), so the width distortion at 1 uA reads 19.0% or less at every corner.
     - ``overload``, ``overload_distortion`` and the rows of finding 10
   * - 16
     - The specification binds reception, noise and phase margin on the extracted core, but
       a configuration of kind models never simulates extracted layout, so wiring that
       halves the stage 2 and 3 poles would pass unseen.
     - serious
     - The TIA core is drawn. The sign-off configuration takes its layout, so the reception,
       overload, noise and loop benches all run on the extracted core at the same limits, and
       a configuration of kind analog for ``tia`` judges its DRC, LVS and noise row.
     - Every row of ``signoff/honpixelreceiver.toml`` and ``signoff/tia.toml``

Review of the TIA rework
------------------------

The TIA was reworked to hold its loop over mismatch and overload, and the plan changed in
six places:

- each stage's diode carries half the stage current at gm/ID about 11, and the input runs
  at gm/ID about 18 with three times the area;
- the bias replica is an instance of the TIA's stage, and the stage-current reference is
  three input units at the stage density;
- the shunt currents come from stage input units at ``vstar``;
- stage 3's shunt gate is made against ``vtia``, and the ``vtia3`` generator and the port
  ``ics3`` are gone;
- the post amplifier's first pair sees ``vout`` through the MIM capacitor that holds its
  average, with both gates at ``vstar``;
- the rail servo's tail is 0.4 uA.

These were given with the specification and the plan to one reviewer who had no part in
them, who worked by calculation and by single simulations at the corners and crossings.
Its five findings are below, with the fix made for each. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - At sf, 1.62 V and -40 C with 1 uA peak and 0.5 uA ambient, the width distortion
       reads 22% against 20%. The canceller takes the burst's mean, so in dark chips
       ``vout`` rises about 0.35 V above ``vstar`` with no compression, and its rise is slow
       while ``vtia3`` sags, because stage 3's shunt then gives up its current.
     - serious
     - The swing clamp beside Rf (finding 32). With the canceller settled on the chips'
       mean the four cold crossings read 12.96 to 16.49% in six of their eight runs; two
       start from a transient operating point and stay listed (``signoff sim`` of the
       crossings' reception bench, 2026-12-24, extracted core).
     - ``make crossings`` (``doc/crossings.md``), ``crossing_cold_overload`` in
       ``signoff/pending``
   * - 18
     - The pair's gate capacitance loads the 1 pF coupling capacitor, so ``vac`` carries
       0.79 to 0.82 of ``vout`` at the chip rate, and the trip bench, which read the trip
       points at ``vac``, understated the offset and hysteresis at the TIA output by a
       quarter. The average's time constant is about 2.6 us rather than 2 us.
     - moderate
     - The trip bench measures the coupling at 1 MHz and refers the trip points back to
       ``vout`` by it.
     - ``trip`` (the offset row), every corner
   * - 19
     - At ss, 1.62 V and 125 C with resistors low, Rf's reference is 368 kohm and its copy
       needs more overdrive than the OTA can give. ``vfb`` sits 187 mV below ``vdd`` with
       the OTA's output device in triode, the replica loop has no gain and Rf reads 22%
       high.
     - serious
     - Rf and its copy at L 9 instead of 13, so every corner needs 30% less overdrive, and
       ``vfb`` keeps 293 mV of room there. The copy's higher gain took the replica loop to
       40 deg at ss_cold, so the capacitance on ``vfb`` is raised from W 15 to W 26 (L 15). Rf's
       overdrive at ss_cold is now about 0.13 V by the model's threshold, under the plan's
       0.2 V floor, and Rf there reads 583 kohm (schematic; 581 kohm on the extracted
       core, see Simulating the benches).
     - ``loop_replica`` at every corner and crossing, ``startup``
   * - 20
     - At fs, 1.62 and 1.98 V and 125 C with 0.5 uA ambient, the integrator's output stops
       at 0.69 V and the W 0.42 / L 8 sink cannot take the ambient, so ``vout`` sits 91 mV
       below ``vstar`` and both the canceller and the TIA loop benches read -180 deg.
     - serious
     - The sink is W 0.84 / L 4, four times the W/L at the same area. Its higher gm doubled
       the canceller's crossover, so the integrator's tail is halved to 11 nA.
     - ``loop_canceller`` and ``loop_tia`` at every corner and crossing
   * - 21
     - With the ``vtia3`` generator gone, the pass devices (26 : 9) no longer match the
       rail loads (14 : 4 uA). Stage 3 drew 15 to 22% more than stage 2 and 0.2 uA ran
       through the rail tie.
     - minor
     - ``vtia3``'s pass device is W 7.5.
     - ``loop_rail``, ``power``

Checked by the reviewer and found to hold: stage 3's shunt made against ``vtia`` closes a
local loop that is negative, and inside the TIA loop it forms a pole and zero near 220 and
860 kHz that cost about 9 degrees at the crossover; the loop at the drooped bias and the
first dark chip at ss, 1.98 V, -40 C and sf, 1.62 V, -40 C; the headroom of the ``vstar``
copies, the shunts and the pass devices at ff_hot and ss_cold; the coupled pair after runs
of equal chips and after a 0.5 uA ambient step. Not checked by the reviewer: mismatch
together with the drooped bias or the crossings, start-up with charge left on the coupling
capacitor, and the noise of the doubled servo tail (measured since, see Input noise by
device).

Review of the drawn core
------------------------

The first sign-off run on the extracted core missed the TIA margin over mismatch (49.9 deg
at tt), and the stage 1 MOS capacitor was then taken out of the schematic and the layout.
That change was given with the specification and the plan to a reviewer who had no part in
it, who ran the loop, noise, droop and reception benches and a closed-loop response deck at
the four corners on the extracted core, with and without the capacitor.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The specification asks for a MOS capacitor on the first stage that gives a maximally
       flat response, and the design no longer had one. Without it the 40 nA step at ff_hot
       overshoots 2.4% at zero ambient and 3.6% at 0.5 uA, on the damped side of a
       maximally flat pole pair (4.3%).
     - minor
     - The capacitor is back at W 0.84 L 2, the largest that keeps the step overshoot at
       ff_hot within 4.3% (4.2% at 0.5 uA ambient). The TIA margin over the mismatch
       samples reads 51.8 deg at tt.
     - ``tia_overshoot`` (bench ``response``) at every corner and both ambient levels,
       ``pm_tia_mismatch``
   * - 23
     - Finding 5 pointed at a finding 22 that did not exist yet.
     - minor
     - This section.
     -
   * - 24
     - Not a failure: at ss_cold with 1 uA and zero ambient the width distortion reads
       18.98% without the capacitor and 17.98% with the W 2 one, one 2 ns step of the bench
       under the 20% limit.
     - minor
     - None. The row holds at every corner on the extracted core.
     - ``overload_distortion``

Checked by the reviewer and found to hold without the capacitor: the TIA margin at the four
corners and both ambient levels (63.1 to 73.3 deg), its gain margin (15.3 dB or more), the
margin over 100 mismatch samples at tt, ss_hot and ff_hot, the noise, the rail, replica and
canceller loops, the drooped-bias loop and first dark chip, and reception at 40 nA and 1 uA.
Not checked by the reviewer: self-test, start-up, the trip bench, the planted faults, the
loop at the sf and fs crossings, and reception over mismatch samples.

Review of the plan beyond the specification
-------------------------------------------

With the specification built and signed off, the plan gained five sections: Decision margin,
Decision bandwidth, Canceller slew and start-up in light, Range and signal detect, and Whole
pixel layout. These were given with the specification and the landed netlists to one
reviewer who had no part in them, who worked by reading and calculation. The eye closures
were summed numerically from ideal Bessel and high-pass step responses over a random
Manchester pattern. Its seven findings are below, numbered on from our own table. The plan
was fixed for each, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - A decision band held only to +/-25% suits neither the eye nor the noise. With the
       band at 2.25 MHz, 30 nA and 0.5 uA ambient, a lone chip after a two-chip run reaches
       0.871 of its level through the filter alone. The 2.6 us average and the 20 kHz
       canceller take another 7.7% and 2.5%, so the eye closes by 20.7%. Against 2.61 nA of
       circuit, shot and sink noise that leaves 4.14 sigma, a bit error rate of 3.5e-5.
     - serious
     - The band lies between 3.0 MHz at the slowest corner and 3.75 MHz at the fastest, set
       by a MIM capacitor against a conductance that the bias sets, or trimmed from the Rf
       replica's reference. The eye closure is budgeted at 10 to 12% and the noise at the
       decision at 2.3 nA with shot and sink noise included.
     - The project's rows ``decision_band`` (bench ``band``, 3.0 to 3.75 MHz at every
       corner) and ``decision_noise`` (``model.decision_sigma_na`` at most 2.3 nA), and the
       stretch row ``stretch_sensitivity`` at every corner. The bench ``model`` prints the
       pattern loss and the decision noise of each corner.
   * - 26
     - A pump that the signal detect holds keeps whatever offset a packet's tail leaves. At
       tt with no ambient, the coupled average steps 0.14 V when a 1 uA packet ends and
       recovers over 2.6 us, while ``sd`` stays high for 10.5 us. The free pump walks 3.5 mV
       at the pair's gate in that time and is then held about 2.5 mV off (6.2 nA at the
       input), so a 30 nA packet that follows has only 2.6 sigma of margin.
     - serious
     - The pump holds once ``rxd`` has not changed for about 500 ns (a retriggerable
       one-shot), runs free for a fixed time after power-up, and is never gated by ``sd``.
     - Later work. It brings a reception run with a 1 uA packet, a dark gap and a 30 nA
       packet, and a check of the trim's drift after a packet's tail. No row covers it yet.
   * - 27
     - The canceller cannot take up a large current within the budgets. At power-up in
       0.5 uA of ambient ``vdc`` slews at 3.1 mV/us (11 nA into 3.5 pF) and has about 0.6 V
       to go, about 200 us, while the ambient compresses Rf. The 4 uA bench's 2 uA mean is
       never cancelled within its 34 us, and a step from dark to 5 uA takes over 225 us. The
       start-up bench at 0.5 uA shows it. At the end of its 30 us ``vtia3`` is still 77.4 mV
       and ``vdc`` 514.6 mV from their final values at tt, and 92.4 and 588.2 mV at ss_cold
       (``signoff sim`` of the bench ``startup`` with ``--at iamb=0.5e-6`` at tt and
       ss_cold, 2026-12-23, extracted core).
     - serious
     - A slew path of about 0.5 uA in either direction while a low-passed ``vout`` stays
       more than about 50 mV from its target, the start-up row run at 0.5 uA as well, a step
       from 0 to 5 uA settled within 10 us, and the 4 uA clamp sized for the mean that is
       left after the preamble.
     - The locked row ``startup``, which now runs at both ambients. At 0.5 uA its post
       prints no figure and gives the reason, so the row reads not measured, and it stands
       in ``signoff/pending`` until later work adds the slew path. The ambient-step row and
       ``stretch_4u`` belong to the same work.
   * - 28
     - A noisy transient at 40 nA cannot show the noise fix. The model's chip error rates
       there are 5.5e-6 at tt and 8.5e-5 at ss_hot, so 3,200 chips read no error with a
       probability of 98% and 76% whether the noise at the decision is 2.5 or 4.5 nA.
     - serious
     - The model is compared with the transistors at every locked corner, at the signal
       where it puts the chip error rate near 1e-2, with 1,600 chips or more at each. The
       rates at 30 and 40 nA come from the model and are tagged so.
     - Row ``model_compare`` at tt and the project's row ``model_compare_corners`` at the
       other locked corners, both from the bench ``model_compare``. The datasheet draws the
       transistors' rate of each corner on the model's chip error rate curve.
   * - 29
     - A signal-detect threshold fixed at the post amplifier's output has no room. In the
       dark 2.3 nA of noise rectifies to 2.0 nA with a spread of 0.3 nA, so the threshold
       must sit above 3.5 nA. A 20 nA chip, less its eye closure, gives 9 nA with a spread
       of 0.5 nA, so it must sit under 7 nA. A fixed threshold at that output moves as 1/Rf,
       a factor of 2 over the corners.
     - moderate
     - The threshold is a bias current through a res_xhigh_po matched to the Rf replica's
       reference, so it follows Rf.
     - Later work, with signal-detect rows at every corner in the dark with shaped noise
       and at 20 nA. There is no signal detect in the circuit yet.
   * - 30
     - An RC filter on stage 1's rail alone still leaves its shunts on ``vtia``. The shared
       ``vcs`` makes them follow ``vtia`` at 0.88 of its swing, so about 1.6 of the 1.8 nA
       of rail noise stays. A 16 kohm, 20 pF filter would also drop 64 mV and take stage 1's
       current and ``pd`` down by 30%.
     - moderate
     - A filtered rail for stage 1 only together with its own shunt-gate generator and
       capacitor on that rail, and under 15 mV across the filter.
     - The project's row ``rail_noise`` (``model.rail_noise_na`` at most 0.8 nA, from the
       model's rail network) and ``make noise-devices``, which splits the input noise by
       device outside CI.
   * - 31
     - The model leaves out the noise of the canceller's sink. At 0.5 uA the sink (gm about
       5.5 uS) adds about 0.48 nA beside 0.73 nA of shot noise, and a sink sized for 7.5 uA
       would add about 1.7 nA at 5 uA. Every noise row runs at zero ambient, where the sink
       is off, so none of them sees it.
     - moderate
     - The sink's term in the model, and the model held to .noise at 0.5 uA as well.
     - The project's row ``model_noise_ambient``, the model against .noise at 0.5 uA of
       ambient.
   * - 32
     - After a 600 us stream at 1 uA the canceller holds the chips' mean, Rf saturates in
       dark chips, and a packet 20 us later reads 38.9% at ss_cold.
     - serious
     - A PMOS swing clamp beside Rf.
     - Rows ``stream_overload`` and ``stream_overload_distortion``.
   * - 33
     - After the stream the offset trim sits at the end of its range, and a packet 40 us
       later read 20.16% at ss_cold.
     - minor
     - Trim sinks at W 1.5, a wider range.
     - The stream rows at gaps of 20, 30 and 40 us.
   * - 34
     - Over a 1,200 us stream the offset trim walks on, to -276 mV at ss_cold, far past
       its range.
     - minor
     - None: the packet reads no worse than after 600 us.
     - ``make stream-length``, outside CI: a 1,200 us stream takes longer than CI's two hours.
   * - 35
     - A weak packet soon after a strong stream is lost. After the stream rows' 600 us stream
       of 1 uA chips a 40 nA packet 20 or 30 us later gives no ``rxd`` edge after the
       preamble's at tt and ss_cold. The offset trim is still 88 to 126 mV below its balance,
       with its sink off, and ``vout`` falls at up to 6 mV/us as the canceller lets go.
     - serious
     - None yet. An offset loop that does not walk on an overload's duty error and a faster
       release of the canceller are later work.
     - ``signoff/pending`` row ``weak_after_stream``, from runs outside CI of the stream bench
       with 40 nA packets. No row covers it yet.

Recomputed by the reviewer and found to hold: the decision-margin arithmetic, the offset
and half the hysteresis against the signal (0.86 nA at tt, 1.27 nA at ff_hot), a 3 MHz
Bessel pair alone closing the eye by 1.4%, the rms noise falling 4.35 times as the band of
an f-squared density goes from 8 to 3 MHz, the TIA's crossover near 4.05 MHz, the ambient's
shot noise (0.75 nA at 0.5 uA, 2.37 nA at 5 uA), power with room for a doubled stage 1 and
a small detector under 80 uW, headroom of about 0.2 V on the pass devices at ss, 1.62 V and
-40 C, stage B's compression at 40 nA (4%), and the CPU time of four long noisy runs (about
22 minutes on 8 cores).

As built, each finding stands as follows. Every figure is from the make test of 2026-12-25
on the extracted core (model rows: the model on the extracted core), unless it names
another run.

- Finding 25: the band is set after stage B, the tailed pair that limits both edges alike,
  by a diode in weak inversion against MOS capacitors rather than by a MIM capacitor, for
  the reason given in the design failures (Decision noise above the noise row's band). Row
  ``decision_band`` reads 3.05 to 3.70 MHz over the four corners and both ambients, met.
  Row ``decision_noise`` reads 2.36 nA at tt, 1.95 at ss_cold, 2.44 at ss_hot and 2.98 nA
  at ff_hot against 2.3 nA, not met after eight recorded attempts, and stands in
  ``signoff/pending``. The stretch row ``stretch_sensitivity`` reads 22.3 to 29.0 nA, met.
- Finding 26: later work, as above.
- Finding 27: later work. The row ``startup`` at 0.5 uA reads not measured at every
  corner (at tt ``vtia3`` ends 52.9 mV and ``vdc`` 514.5 mV from their final values) and
  stands in ``signoff/pending``.
- Finding 28: row ``model_compare`` reads 1.14 at tt and ``model_compare_corners`` 1.45,
  2.00 and 0.70 at ss_cold, ss_hot and ff_hot, met. The noise that the bench injects at
  ``pd`` stops at 30 MHz (see the design failures, Noise at pd beyond the
  transimpedance's band).
- Finding 29: later work, as above.
- Finding 30: the rail is made quiet by its servo and reservoirs rather than by an RC
  filter for stage 1 (design failures, Rail noise in band). Row ``rail_noise`` reads 0.63,
  0.73, 0.66 and 0.59 nA at tt, ss_cold, ss_hot and ff_hot, met.
- Finding 31: the model carries the sink's term, 0.89 nA in band at tt and 0.5 uA of
  ambient beside 0.86 nA of shot noise. Row ``model_noise_ambient`` reads 0.19 to 2.48%
  against 20%, met.
- Findings 32 and 33: rows ``stream_overload`` and ``stream_overload_distortion``, at gaps of
  20, 30 and 40 us, read 0 bit errors and at most 18.57% (ss_cold, 40 us, no ambient), met.
- Finding 34: the packets 30, 35 and 40 us after a 3,000-bit stream read 0 bit errors and at
  most 17.77% (ss_cold, 40 us, no ambient) in the runs made, every gap and
  ambient at ss_cold and 40 us with no ambient at the other corners (``signoff sim`` of
  2026-12-25 with the 3,000-bit stream's own deck, extracted core). After 6,000 bits the
  worst at ss_cold is unchanged at 17.77% (``signoff sim`` of 2026-12-26, one run for each gap).
- Finding 35: later work. The 40 nA packet is lost 20 to 40 us after the stream at tt and
  at 20 and 30 us at ss_cold, and reads 0 bit errors 100, 200 and 400 us after it at both
  (runs outside CI, 2026-12-26, extracted core), as recorded in the design failures (Weak
  packet after a strong stream).
