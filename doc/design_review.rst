Design review of the plan
=========================

The plan was reviewed against the specification alone before any circuit was drawn.
Each finding below was shown with a failing case worked by hand. The fix went into the
plan, and the last column names the bench, row or test that now covers the case. A second
reading of the plan, also by hand, added the last two rows.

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
       ``vout - vstar`` (crossover near 20 kHz), so every TIA node stays at its zero-ambient
       point.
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
       counted in the budget.
     - ``loop_tia`` at every corner; on the extracted core once the TIA is drawn (pending)
   * - 6
     - ``vfb`` runs out of headroom at ss_cold (1.49 to 1.66 V) and at ff, 1.62 V, 125 C.
     - moderate
     - Rf's overdrive floor of 0.2 V at ss_cold, Rf and its copy with the body on their
       lower terminal (an isolated p-well), the crossing run before the corners close.
     - ``loop_replica`` and ``reception`` at ss_cold; the crossing run is pending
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
   * - 9
     - In a 1 uA overload ``vtia3`` droops by about 0.25 V and stays low through the
       burst, because its pass device only supplies the quiescent current. When ``vout``
       returns to ``vstar`` in a dark chip, stage 3's diode is nearly off and its gain rises,
       which ``loop_tia`` at the quiescent point does not see.
     - serious
     - Partly fixed. The droop was reproduced (0.2 to 0.3 V at 1 uA). ``vtia3`` is now tied
       to ``vtia`` through 60 kohm (0.7 us with its reservoir), which halves the droop. The
       width distortion still reads 21% at ss_hot against 20%. A separate regulator was tried
       and made ``vout`` ring, so it was not kept. A loop run at the drooped bias is not built.
     - ``overload`` and ``overload_distortion`` at every corner; ``vtia3_overload_droop`` in
       ``signoff/pending``
   * - 10
     - The specification binds reception, noise and phase margin on the extracted core, but
       a configuration of kind models never simulates extracted layout, so wiring that
       halves the stage 2 and 3 poles would pass unseen.
     - serious
     - A configuration of kind analog for ``tia`` that reruns the reception, overload, noise
       and loop benches on the extracted core at the same limits. The TIA is not drawn yet.
     - ``tia_extracted`` in ``signoff/pending`` until the layout exists
