Design review findings
======================

The plan of bisdat went through one design review before any code was written. Each finding
keeps the identifier it was given there, and the table below gives the test or run that covers it
in this project. Findings R16 to R21 come from the review of the per-variant slew scale, in which
the reviewer worked the cases below through the 0.60 V Liberty of the CI sample and an OpenSTA run
of a baseline NOR2 driving four svt inverters. A finding whose part is not built yet points at its row in ``signoff/pending``,
and it is covered only when that part lands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The SNM as the largest square of the smaller butterfly lobe is the same for NAND2 driving
       NOR2 and for NOR2 driving NAND2, so a reversed pair cannot be caught.
     - serious
     - The rule's SNM is the open-chain pair of noise margins, V_IL(B) - V_OL(A) and
       V_OH(A) - V_IH(B).
     - Not built: ``unbuilt:rule:yield`` and ``unbuilt:fault:snm-pair``.
   * - R2
     - Sweeping one input at a time misses the worst VTC, by about 27 mV near threshold.
     - serious
     - Every non-empty subset of inputs is swept together and the smallest SNM is kept.
     - Not built: ``unbuilt:rule:yield``.
   * - R3
     - Typical has two meanings (OpenSTA's nominal centre against the SDF's sample mean), so one
       ngspice figure cannot match both within 10 %.
     - serious
     - Nominal against nominal, mean against mean, and the 3-sigma path reported against the
       Monte Carlo tail.
     - Not built: ``unbuilt:check:paths``.
   * - R4
     - In CI both rules pass at 0.60 V, so a bisection bracketed by the grid returns 0.60 V and
       names a rule that did not bind.
     - serious
     - The SNM search steps down to a 0.10 V floor, a rule that passes at its lowest probe is an
       error, and CI uses 10 MOp/s.
     - Not built: ``unbuilt:rule:yield`` and ``unbuilt:rule:throughput``.
   * - R5
     - Corners known only after a run are never judged, a listed corner that was not written fails
       as a missing file, and a rerun leaves stale Liberty files to be judged.
     - serious
     - The run writes ``build/corners/bisdat.corners.toml``, which ``signoff/bisdat.toml``
       includes, and every run empties its output folders but keeps the cache.
     - ``tests/test_flow.py::test_rerun_with_fewer_supplies_leaves_no_stale_liberty``, and the
       ``signoff run signoff/bisdat.toml`` of ``.ci/run``, which judges the generated
       tt_025C_0v60 corner.
   * - R6
     - The kit ships typical Liberty only at 25 C and 100 C, so -40 C or 125 C finds no header, and
       decks without ``.temp`` share a cache key across temperatures.
     - serious
     - Units and thresholds come from tt_025C_1v80 at every temperature, and every deck carries
       ``.temp``.
     - ``tests/test_decks.py::test_temperature_is_in_every_deck_and_its_key`` (-40 C and 125 C),
       ``tests/test_config.py::test_limits_themselves_pass`` and
       ``tests/test_config.py::test_outside_its_range_fails`` (-40.1 C and 125.1 C).
   * - R7
     - The held-out sigma interval counted only the second run's sampling error, so a correct
       build would fail CI most of the time.
     - serious
     - F test on the variance ratio with both sample counts, 99 % for the whole list.
     - Not built: ``unbuilt:check:heldout-sigma``.
   * - R8
     - One Monte Carlo deck per grid point cannot finish CI in 60 minutes.
     - serious
     - One nominal deck per table, a 6,000-transistor deck limit, and the CI time stated by each
       landing.
     - Nominal part: arc decks hold every point of an arc's tables, split in order of load and
       slew into decks of at most 150 copies, and the CI time on 2 workers is in the README. Monte Carlo part not
       built: ``unbuilt:montecarlo``.
   * - R9
     - A 50-copy Monte Carlo of the whole multiplier is beyond the machine's memory.
     - serious
     - The Monte Carlo path is the critical path's cells in batches of at most 10 copies.
     - Not built: ``unbuilt:multiplier``.
   * - R10
     - The CI sample had no FA, so the multiplier could not be mapped.
     - serious
     - The multiplier's cells join the CI sample with the multiplier.
     - Not built: ``unbuilt:cell:FA`` and ``unbuilt:multiplier``.
   * - R11
     - A new seed at each supply makes the SNM tail jitter by about 4 mV.
     - serious
     - Seeds depend on the cell and point, not the supply, and SNM decks use 200 samples.
     - Not built: ``unbuilt:montecarlo`` and ``unbuilt:rule:yield``.
   * - R12
     - One slew scale per supply does not fit both edges, which slow by very different factors
       near threshold.
     - minor
     - Each table has its own index, scaled per edge.
     - The arcs check of ``signoff run`` in ``.ci/run`` at tt_025C_0v60, where the fanout-of-four
       inverter scales rising slews by about 2,400 and falling slews by about 1,200.
   * - R13
     - 200 samples show no failure at a 0.135 % rate three times in four.
     - minor
     - Counts with Clopper-Pearson bands beside the normal-fit rate.
     - Not built: ``unbuilt:plots`` and ``unbuilt:rule:yield``.
   * - R14
     - A log-normal 0.135 % specify value can lie below the fastest nominal table entry.
     - minor
     - No change to the triple; a refusal by signoff becomes a 'tool:' row.
     - Not built: ``unbuilt:view:specify``.
   * - R15
     - At 0.20 V a VTC that never reaches a gain of -1 has no unity-gain points.
     - serious
     - Such a sample has no noise margin and fails the rule.
     - Not built: ``unbuilt:rule:yield``.
   * - R16
     - With the baseline inverter's slew scale for every variant, the svt tables at 0.60 V got
       input slews of microseconds while svt outputs switch in nanoseconds, and four svt rise
       tables still missed by 5 % to 66 % after four passes, at near-zero delays.
     - serious
     - Each variant's slews are scaled by its own INV (at 0.60 V, svt rise x205 and fall x402
       against baseline rise x2360 and fall x1200).
     - ``tests/test_characterise.py::test_each_variant_scales_by_its_own_inverter``, and the arcs
       check of ``signoff run`` in ``.ci/run``, which judges all six cells at tt_025C_0v60.
   * - R17
     - A pin's ``max_transition`` was the largest slew over its tables. A baseline NOR2 driving four
       svt inverters at 0.60 V gives a 519 ns rising slew, 1.7 times the top of the svt rise
       table, and OpenSTA extrapolated from the last interval without a slew violation.
     - serious
     - ``max_transition`` and ``max_capacitance`` are the smallest table tops over the pin's
       tables, and ``default_max_transition`` is the smallest pin limit of the library.
     - ``tests/test_liberty.py``, with table tops in both orders. The OpenSTA run of the driving
       netlist is not part of the project's tests.
   * - R18
     - Every variant keeps the kit index at the nominal supply, so a long variant whose
       fanout-of-four slew grows with the square of ``length_factor`` (about 6.7 ns at 8 against
       the kit's 1.5 ns top, an estimate not simulated) would time long-to-long paths off its
       tables at every supply.
     - serious
     - Scale by the variant's fanout-of-four slew at the supply over the baseline one at the
       nominal supply, when the long variant lands.
     - Not built: ``unbuilt:variant:long``.
   * - R19
     - The specify reference point's default input slew is ambiguous once the variants' slew
       ranges differ (the kit's middle slew scaled for baseline is 289 ns, near the top of the svt
       table at 0.60 V).
     - minor
     - The reference slew is the variant's own fanout-of-four slew at that supply and edge, and
       the datasheet prints it in ns.
     - Not built: ``unbuilt:view:specify``.
   * - R20
     - Held-out sigma points given as absolute slews can lie outside the svt tables.
     - minor
     - Held-out points are placed by their position in each table's own index.
     - Not built: ``unbuilt:check:heldout-sigma``.
   * - R21
     - The point between grid points that signoff's arcs check simulates lay at a rectangle centre
       that refinement had already measured, so no check judged a point that the characterisation
       never saw.
     - minor
     - Every refined table is measured at nine fixed unseen points (a third of the way in slew,
       two thirds in load, in the first, middle and last rectangle along each axis) against the
       arc bound, and a miss leaves the cell out.
     - ``tests/test_grid.py::test_unseen_error_by_hand``,
       ``tests/test_characterise.py::test_unseen_points_judged_against_the_arc_bound`` (just past
       5 %, and the worst in both orders), and the worst unseen error per table in
       ``build/report/summary.md`` of the CI run.
