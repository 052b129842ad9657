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
     - ``bisdat run --check-sigma`` in ``.ci/run``: six fixed points, delay and slew, a second run
       of 200 samples, each of the 12 comparisons at 1 - 0.01/12. ``tests/test_heldout.py``: the
       recorded NAND2 case passes and fails with its sigma doubled, halved or taken from its first
       sample, and ratios just inside and just past each end of the interval. The planted fault
       ``sigma_first_sample`` of ``signoff/bisdat.toml``.
   * - R8
     - One Monte Carlo deck per grid point cannot finish CI in 60 minutes.
     - serious
     - One nominal deck per table, a 6,000-transistor deck limit, and the CI time stated by each
       landing.
     - Nominal part: arc decks hold every point of an arc's tables, split in order of load and
       slew into decks of at most 150 copies, and the CI time on 2 workers is in the README. Monte
       Carlo part: five points per table, each one deck of all its samples, the 6,000-instance
       limit (``tests/test_montecarlo.py``), and the CI time on 2 workers in the README.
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
     - ``tests/test_montecarlo.py::test_seed_follows_the_deck_identity_and_never_the_supply`` for
       the arc decks. The SNM part is not built: ``unbuilt:rule:yield``.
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
     - Not built: ``unbuilt:view:specify``. The statistics exist: in the CI sample run with
       Monte Carlo (50 samples) 54 of the 200 simulated delay points had a lower tail below the
       least simulated nominal delay of their table, 20 of them below zero, all at 1.80 V where
       the table's delay itself changes sign or lies near its least value.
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
     - ``tests/test_slews.py::test_each_variant_scales_by_its_own_inverter``, and the arcs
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
       ``tests/test_arcs.py::test_unseen_points_judged_against_5_percent`` (just past
       5 %, and the worst in both orders), and the worst unseen error per table in
       ``build/report/summary.md`` of the CI run.
   * - R24
     - This build of ngspice runs two threads whatever ``OMP_NUM_THREADS`` says (a 98-copy arc
       deck took 26.9 s of CPU in 16.4 s), so CI's two workers used up to four cores.
     - serious
     - Every run folder gets a ``.spiceinit`` with ``set num_threads=1``, and its text is part of
       the cache key.
     - ``tests/test_pool.py::test_a_run_folder_runs_ngspice_on_one_thread``, which counts the
       threads in ``/proc`` while a 40-copy NAND2 deck runs, two without the file and one in a run
       folder, and ``tests/test_pool.py::test_init_file_and_version_text_are_in_the_key``.

Second review of the run
------------------------

A second review ran the project as a new user would, characterised the CI sample at another
temperature, probed off-grid points and a seven-stage path against direct ngspice runs, and read
every file. Its 25 C figures held. The cases below held for the code as it stood. Their figures
are the review's own, and each case was checked here by reading that code. Each is covered by
the test given.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A run whose ngspice was killed (exit -9) ended with a traceback and no Liberty, because the
       pool raised on any failed run and nothing caught it.
     - serious
     - A failed run is run once more as it is, then goes through the longer and finer retries of
       an unsettled point. If it still fails, its tables fail, the cell is left out and listed
       with the log's last lines, and every other cell is written.
     - ``tests/test_run_errors.py``, which kills every NAND2 arc run of a real INV and NAND2 run,
       ``tests/test_pool.py::test_failed_run_is_run_twice_and_returned_uncached`` and
       ``tests/test_arcs.py::test_a_run_error_goes_through_the_longer_runs_and_fails_with_its_log_tail``.
   * - S2
     - With ngspice missing from PATH the run emptied build/lib and then died.
     - serious
     - The configuration, the kit, ngspice and the build folder are checked before any output
       folder is emptied.
     - ``tests/test_cli.py::test_ngspice_missing_is_found_before_anything_is_emptied``.
   * - S3
     - A "singular matrix" warning failed a run that gmin stepping had recovered from.
     - minor
     - Only lines that end an analysis fail a run (an error line, a time step too small, aborted
       simulations, an exit status other than 0).
     - ``tests/test_pool.py::test_singular_matrix_fails_a_run_only_when_not_recovered``, on two
       ngspice logs kept in ``tests/cases/pool`` and on their decks run afresh.
   * - S4
     - A configuration that is not UTF-8, a build folder that is read-only or lies under a file,
       a cache entry that is a folder and a fanout-of-four run that never settles ended in a
       traceback, and a folder that could not be emptied was skipped silently, so a stale Liberty
       survived the run.
     - serious
     - Each reaches the user as one line naming the cause. A fanout-of-four run that fails leaves
       its variant out at that supply, with the reason listed.
     - ``tests/test_cli.py`` (one test per cause; the read-only folder is planted, because root
       writes into a folder of mode 0555) and
       ``tests/test_slews.py::test_a_fanout_of_four_that_fails_leaves_its_variant_out``.
   * - S5
     - ``--workers 100000`` started about 900 worker processes, and ``-1`` meant every core.
     - minor
     - ``--workers`` is checked like the configuration key, 0 to 256.
     - ``tests/test_cli.py::test_workers_outside_0_to_256`` (-1, 257 and 100000).
   * - S6
     - 0.455, 0.46 and 0.465 V all got the corner name tt_025C_0v46, and 0.6000001 V was taken
       as 0.60 V.
     - serious
     - Corner names carry a third digit where the supply needs one (tt_025C_0v455), and supplies
       off the grid are refused (the 1 mV grid then, 5 mV since the whole supply grid was built).
     - ``tests/test_flow.py::test_supplies_5_mv_apart_get_their_own_corners`` and
       ``tests/test_config.py::test_outside_its_range_fails``.
   * - S7
     - The miss labels of a run at another temperature named tt_025C corners.
     - minor
     - Each table carries the run's temperature.
     - ``tests/test_flow.py::test_miss_labels_name_the_run_temperature`` (-40 C).
   * - S8
     - Decks, measurement and writers assumed ns, pF and nW whatever the kit header said.
     - serious
     - One units object from the header. Tables stay in the header's units, decks convert to
       seconds and farads, measurements convert back, and a unit that Liberty does not allow is
       refused with its name.
     - ``tests/test_decks.py::test_a_header_in_ps_and_ff_gives_the_same_deck``,
       ``tests/test_flow.py::test_liberty_in_ps_and_ff_carries_the_same_tables`` and
       ``tests/test_kit.py::test_header_in_other_units_is_refused``.
   * - S9
     - The fanout-of-four chain ramped its falling edge by the rise thresholds, and the Liberty
       driver waveform used the rise thresholds for both edges.
     - minor
     - Each edge ramps by its own thresholds. Where the edges' spans differ, the Liberty holds one
       driver waveform per edge, named in each cell's ``driver_waveform_rise`` and
       ``driver_waveform_fall``.
     - ``tests/test_decks.py::test_fanout_of_four_ramps_each_edge_by_its_own_thresholds``,
       ``tests/test_decks.py::test_each_edge_ramps_by_its_own_thresholds`` and
       ``tests/test_flow.py::test_driver_waveform_per_edge_when_thresholds_differ``, each with
       fall thresholds of 30 % and 70 %.
   * - S10
     - Decks named netlists by the build folder's absolute path, so a copied build shared no
       cache key with the original, and an attempt that did not settle was never cached, so a
       warm rerun ran six decks again (81 s).
     - serious
     - Decks name build files relative to the run folder, the key holds the whole ``ngspice -v``
       text, the ``.spiceinit`` and spinit files, and a result with a failed measure is cached
       with it. Run errors are never cached.
     - ``tests/test_pool.py::test_a_copied_build_keeps_its_keys_and_follows_the_netlist`` and
       ``tests/test_pool.py::test_failed_measure_is_remembered``.
   * - S11
     - Every ``/present`` row of the pending list failed CI, so a supply that missed could not be
       listed, while ``bisdat:liberty:*`` passed.
     - serious
     - A left-out cell or corner may stand by its full key. Rows under an accuracy check, and
       wildcard or check-level rows that could cover one, fail CI.
     - ``tests/test_pending.py``.
   * - S12
     - A run of the packaged configuration wrote the machine's absolute path into each Liberty
       header, and the README and CI named ``python3.11``, which Debian 13's archive does not
       serve.
     - minor
     - Headers and reports name the configuration by its path in the project or the package. The
       README's commands and ``.ci/run`` use ``python3`` (3.11 or newer), and the package data is
       declared so that a wheel carries it.
     - ``tests/test_flow.py::test_liberty_names_the_configuration_inside_the_project`` and
       ``tests/test_package.py``.

Cases from the second review of the plan
----------------------------------------

Four cases were raised by reading the plan. They match findings R26 to R29 of the plan's review,
and the rules they led to are in the architecture. None of these parts is built yet, so each
points at its row in ``signoff/pending``. Cases 2 and 4 were simulated here, with ngspice 45 at
25 C. Cases 1 and 3 need the multiplier and were not simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - With supplies 1.80 and 1.60 V and 10 MOp/s, the period is met at the lowest grid supply,
       the yield rule is called binding, and a supply near 0.35 V that misses the period by far is
       written.
     - serious
     - The multiplier is timed below the grid until the period is missed or the yield minimum is
       reached, and the throughput rule binds only above the yield minimum.
     - Not built: ``unbuilt:rule:throughput``.
   * - R27
     - The NOR2 falling delay at 0.30 V (kit devices, A rising, B low) changes sign inside its
       table. A direct ngspice sweep gave +2.84 us at 1.1 ms input slew and 0.5 fF, and -30.4 us at
       4.13 ms and 5 fF, the last slew of a 0.30 V index scaled by a fanout-of-four chain. At these
       two points 50-sample ``tt_mm`` runs gave a sigma of 132 us to 547 us, 16 to 53 times the
       nominal delay, and about half of the samples had the other sign. A sigma written as relative
       sigma times nominal would be near zero there.
     - serious
     - Sigma is interpolated as an absolute sigma, bilinear on linear slew and load axes, and a
       held-out sigma point lies where the delay changes sign.
     - ``bisdat run --check-sigma`` in ``.ci/run``: the baseline INV falling at 1.80 V, 1.16 ns
       and 1.0 fF, where the four delays around the point take both signs (the check fails
       otherwise), and two points in the first slew row. ``tests/test_montecarlo.py`` tests the
       surface off the grid in both axes and in the last interval.
   * - R28
     - One log-interpolation step between 1.80 and 0.60 V puts the throughput minimum near 1.26 V,
       far above the supply where 10 MOp/s is really missed.
     - serious
     - Secant steps on log path delay, safeguarded by bisection, to 5 mV, checked against a dense
       sweep.
     - Not built: ``unbuilt:rule:throughput``.
   * - R29
     - Full-adder Monte Carlo at 200 samples per arc and point does not fit the 8-hour goal. One
       ``tt_mm`` deck of 200 fa_1 copies (A rising, SUM falling, 1.80 V, ``ngbehavior=hsa``) took
       162 s of wall time and 3.6 GiB, 0.86 s and 18 MiB for each copy past a 20-copy deck, which
       took 8.4 s. With ``.option klu`` the 200-copy deck took 78 s.
     - serious
     - The full run's cost is measured from such decks and cut by solver, time step and deck size,
       never by samples. The 8-hour figure is a goal, not a limit.
     - The whole-grid run with 200 samples in the README (Time): 63,685 s of ngspice CPU time,
       about 2.2 hours on 8 cores, with 87 % of the elapsed time in Monte Carlo runs, for the cells
       built so far. The full
       adder is not built: ``unbuilt:cell:FA``.

Monte Carlo findings of the second review
-----------------------------------------

Four findings of the plan's second review concern the Monte Carlo decks and statistics. They were
not in this table before the Monte Carlo part was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - A full adder walked through all 36 arc-edges on one instance gave delays up to 3.6 % off
       the same draws started fresh from DC.
     - serious
     - Each Monte Carlo copy is driven exactly as the nominal deck drives its copy, from the same
       template.
     - ``tests/test_montecarlo.py::test_one_point_without_mismatch_and_again_with_another_seed``:
       the Monte Carlo deck of a NAND2 point at 1.80 V with the ``tt`` section gave 50 equal
       copies of 132.6875 ps against the nominal table entry of 132.6870 ps.
   * - R23
     - Copy k of a deck draws the same values whatever the copy count, so two decks with one seed
       repeat their samples.
     - serious
     - Every deck's seed comes from the configuration's seed and the deck's identity, batch
       included, and a second run of a point names itself in the identity.
     - ``tests/test_montecarlo.py::test_seed_follows_the_deck_identity_and_never_the_supply`` and
       the same second-simulation test, whose 100-sample run with another seed draws other values
       and agrees within the F interval (ratio 0.903, 99 % interval 0.509 to 1.849).
   * - R25
     - Setup grows far faster than the device count in the default mode, while all samples of a
       point share one deck.
     - serious
     - ``ngbehavior=hsa`` above 400 device instances, at most 6,000 per transient deck, a larger
       sample count refused with the limit named, and workers capped by memory. hsa was compared
       with the default mode on one ``tt_mm`` deck before the Monte Carlo relied on it.
     - ``tests/test_montecarlo.py``: limits at 400/401 and 6000/6001 instances, 214/215 samples
       of a 28-device cell, the memory cap, and
       ``test_hsa_draws_a_spread_of_the_same_sigma``, run here first: a 200-sample NAND2 deck at
       1.80 V with one seed gave no two equal samples in the two modes, sigma 0.8198 ps and
       0.8226 ps, a variance ratio of 0.993 inside the 99 % F interval of 0.693 to 1.443.
   * - R30
     - At 1.80 V 31 % of 200-sample sets have a skewness of zero or below, where a shifted
       log-normal has no fit.
     - serious
     - Moment matching in closed form, used only when the skewness exceeds 2 sqrt(6/N), else the
       mean plus and minus three sigma, and the form is named.
     - ``tests/test_stats.py`` with normal, shifted log-normal (zero and negative samples among
       them) and negative-skew samples. In the CI sample run 181 of 200 figures at 1.80 V and 95 of
       200 at 0.60 V took the normal form.

Tests that claimed more than they checked
-----------------------------------------

The second review of the run read every test and planted faults in a copy of the code. Each test
below passed with the fault it names. The fix was checked the same way here: every fault in the
last column was planted in a copy with a one-line replacement, and the named test failed on it and
passes on main.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The worst centre check "in either order" reversed ``measured``, which ``worst_error``
       never iterates, so taking the first, the last or the least check still passed.
     - minor
     - Three checks whose largest absolute error, largest percentage and largest excess lie at
       three different points, given in all six orders.
     - ``tests/test_grid.py::test_worst_error_picks_the_largest_excess_in_either_order`` (faults:
       first, last or least check kept, excess by one bound alone, ``min`` turned to ``max``).
   * - T2
     - The R16 test set the slew ratios by hand, so ``scale_slews`` never ran.
     - serious
     - Fanout-of-four answers that differ by variant, supply and edge go through the slew stage.
     - ``tests/test_slews.py::test_each_variant_scales_by_its_own_inverter`` (faults: the first
       variant's nominal for all, the rise ratio for both edges, in the stage and in the tables).
   * - T3
     - The arc tests replaced the deck batching and the pool together, so the 150-copy chunks, the
       order by load, the time step, the stop time and ``characterise_arcs`` were never run.
     - serious
     - Only the pool call is replaced. ``tests/fakespice.py`` answers each deck from formulas read
       against the deck's own text, and leaves a copy unmeasured when its output edge ends after
       the deck's stop time, as ngspice does.
     - ``tests/test_arcs.py`` (faults: chunks of 151, order by slew, step at the largest load or
       the slowest edge, settling at the smallest load, no doubling of the stop or halving of the
       step, the five-step rule at 4 or 6 steps, refinement against 5 %, no split, a failed point
       failing both edges).
   * - T4
     - The pin test wrote the ``failed`` list itself, so a missing capacitance or leakage measure
       was never shown to reach the miss list.
     - minor
     - The pin stage runs on answers with measures left out and with a failed run.
     - ``tests/test_pins.py::test_each_missing_measure_is_named``,
       ``tests/test_models.py::test_a_pin_that_fails_leaves_the_cell_out`` (faults: no entry for a
       missing leakage state, pin failures not passed to the cell).
   * - T5
     - The leakage test computed its expectation with the code's own formula, current times supply.
     - minor
     - Leakage is compared with the power that ngspice reports for the supply source at an
       operating point (``@vdd[p]``).
     - ``tests/test_pins.py::test_leakage_per_state_against_the_source_power_at_an_operating_point``
       (faults: current written as power, power halved).
   * - T6
     - No test covered a slew derate other than 1, the limits just past each bound (2.5 % or 1 ps,
       2 ps at an unseen point, 4.9 and 5.1 steps, now 9.9 and 10.1, workers 257, -1, 2.5 and
       true, an empty cell list), ``.temp`` in every deck kind, a garbled header number, a kit Liberty without the
       cell, an unreadable LEF size, or a failed table through ``flow.run``. ``--workers 2.5`` and
       ``workers = true`` were accepted or ended in an argparse usage block.
     - minor
     - Workers must be an integer from 0 to 256 in the configuration and on the command line, and
       a bad value is one line. The rest needed only tests.
     - ``tests/test_arcs.py::test_a_slew_derate_of_one_half_through_deck_measurement_and_writer``,
       ``tests/test_decks.py::test_slew_derate_scales_every_ramp``,
       ``tests/test_grid.py::test_centre_just_past_the_refinement_target``,
       ``tests/test_arcs.py::test_unseen_points_judged_against_2_ps``,
       ``tests/test_arcs.py::test_an_edge_of_fewer_than_ten_steps_is_not_kept``,
       ``tests/test_config.py``, ``tests/test_cli.py``,
       ``tests/test_decks.py::test_temperature_is_in_every_deck_and_its_key``, ``tests/test_kit.py``
       and ``tests/test_flow.py::test_a_failing_table_through_the_run_leaves_its_cell_and_empty_corner_out``.

Tables whose delay changes sign
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - The CI sample at 125 C leaves the svt INV, NAND2 and NOR2 out at 0.60 V. Five rise tables
       miss half the arc bound after four passes by 8.00 ps to 14.76 ps at 39x45 to 52x53 points
       (run of ``configs/ci125.toml``). The misses lie along the line where the delay changes sign,
       from 14 ns slew at 0.5 fF to 131 ns at 12 fF, where only the 1 ps target applies. The delay
       is smooth there (a spline through the 52x53 points of the INV gives the same 10.4 ps miss).
       Refinement on that spline needs six passes and 97x103 points to meet the target for the
       INV, and six passes leave both NAND2 tables and one NOR2 table 1.03 ps to 2.44 ps off.
     - serious
     - Not fixed. Index values placed at the sign change do not help a bilinear table whose zero
       line runs diagonally, and the density that the line needs costs too much across the grid
       (V4). The cells are left out with their measured error, and no wider bound is used.
     - ``tests/test_arcs.py::test_a_delay_that_changes_sign_inside_the_table_is_refined_until_it_meets_the_bound``
       (ratio 10, met in four passes), the listed miss
       ``test_a_delay_that_changes_sign_at_the_time_scale_of_125_c_meets_the_bound`` (ratio 87), the
       row ``open:R31`` in ``signoff/pending``, and the runs at -40 C (all written) and 125 C.

Review of the supply grid
-------------------------

The change that carried the characterisation down the whole supply grid was read by one reviewer,
who worked the cases below through the code and through runs on answers from formulas
(``tests/fakespice.py``), and planted faults in a copy. The reviewer ran neither ngspice nor
signoff; V1 comes from reading signoff's source. The change then had six refinement passes and an
early stop, which were taken out again after the whole-grid run (V4), so V2 and V3 describe a
design that did not land.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With every INV arc run killed at 0.6 V, the corners file had no corner tt_025C_0v60, and the
       pending rows named the INV at that corner and the corner itself. signoff reports a corner
       left out only when it is listed without a lib, and judges no cell there, so both rows
       covered nothing and would fail.
     - serious
     - Every supply of the run gets a corner, with a lib only where a Liberty was written. An
       empty corner gets its own row and no cell rows.
     - ``tests/test_flow.py::test_a_failing_table_through_the_run_leaves_its_cell_and_empty_corner_out``
       and ``test_a_chain_that_failed_stands_in_the_curve_with_its_reason``.
   * - V2
     - The early stop trusted one pass's excess. A delay with a kink of slope 12 at 0.39745 ns
       converged in four passes (excess 65.5, 114, 38.0, 276, then 0.0016) and was cut at pass 3,
       because 276 is over 4 to the power 4.
     - minor
     - The early stop was taken out with the six passes (V4).
     - ``tests/test_arcs.py::test_a_kink_that_no_pass_resolves_is_a_miss`` keeps the four-pass
       behaviour.
   * - V3
     - On the synthetic sign-change table, six passes met the target at ratio 87 by 0.9 %, and at
       ratios 300 and 500 they ended 1.05 ps and 1.73 ps off, so six passes might not bring in the
       tables of R31.
     - minor
     - Confirmed in part: in the 125 C run at six passes all five R31 tables were still open after
       pass 5. That run was stopped during pass 6. See R31.
     - R31.
   * - V4
     - Tables that miss anyway cost about four times as much per extra pass: at ratio 500 a table
       grew to 91x105 (22,632 points, 306 decks) against 46x56 (5,737 points, 80 decks) after four
       passes. The whole-grid run at six passes had 30 tables open at pass 4, one arc of which
       (svt nor2_1 A at 0.40 V) took 31 decks of 150 copies in that pass alone, and passes 5 and 6
       would have cost about 4 and 16 times as much.
     - serious
     - Back to four passes without the early stop. The tables that six passes would have brought
       in stay left out and listed.
     - The whole-grid run (README, Results).
   * - V5
     - The loading share divided by the CPU time of every run, also of runs that printed no loading
       time, and ngspice's loading time is by the wall clock.
     - minor
     - The share is the loading time over the elapsed time of the runs that printed it.
     - ``tests/test_pool.py::test_loading_time_counts_only_beside_the_cpu_time_of_its_own_run``,
       ``tests/test_flow.py::test_simulation_time_counts_the_loading_share_over_the_runs_that_printed_it``.
   * - V6
     - A chain failure reason with " | " broke the summary table, and fo4.csv dropped the reason.
     - minor
     - Reasons are escaped in Markdown cells, and the CSV has a reason column.
     - ``tests/test_flow.py::test_a_chain_that_failed_stands_in_the_curve_with_its_reason``.
   * - V7
     - The fanout-of-four report test passed with the rise delay and fall slew columns swapped,
       because the test's rise delay equalled its fall slew.
     - minor
     - The test's delays are 0.3 and 0.7 times the slews.
     - ``tests/test_flow.py::test_report_holds_the_fanout_of_four_curve_and_the_lowest_supply``.
   * - V8
     - An INV left out only at 1.80 V and written at 0.6 and 0.455 V had the lowest supply "none".
     - note
     - The lowest supply is the lowest one written, and the supplies above it at which the cell is
       left out are listed beside it.
     - ``tests/test_flow.py::test_lowest_supply_and_the_supplies_left_out_above_it``.
   * - V9
     - A run answered from the cache reported 0 s of CPU time.
     - note
     - The report says that cache hits hold no times.
     - ``tests/test_flow.py::test_simulation_time_counts_the_loading_share_over_the_runs_that_printed_it``.
   * - V10
     - ``supplies = [4e-10]`` rounded to 0 V and was accepted.
     - note
     - A supply must be at least one 5 mV step.
     - ``tests/test_config.py::test_outside_its_range_fails``.
   * - V11
     - The architecture's Table grids section says that refinement stops after a fixed number of
       passes, and does not name the early stop; its Inputs section allows any supply in
       (0, nominal] without the 5 mV grid. S6 still named the 1 mV grid.
     - minor
     - S6 and the README are updated here. The architecture document is not the project's to
       edit, and stands as it is.
     - This table.

Third round, after the supply grid
----------------------------------

The third round of the plan's review came from probes run against the landed project (the cost of
the CI sample's 207 runs, the line where the svt rise delay changes sign, supplies of 0.65 V and
0.75 V that no run had used), a reading of the landed code and a new user's run with bad inputs.
One reviewer then read the changed plan. The findings keep their identifiers from the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - The CI sample spent 923 s of its 2,429 s of ngspice time loading the combined model library,
       about 3.5 s a run, almost all of it for device definitions that the cells never use.
     - serious
     - Each run writes a reduced copy of the ``tt`` and ``tt_mm`` sections with every ``.param``
       and ``.option`` and only the three transistors of the variants, and every deck loads it.
       Its content is in every cache key, and a netlist that needs another device stops the run.
     - ``tests/test_modellib.py::test_full_and_reduced_library_measure_alike_tt``,
       ``test_full_and_reduced_library_measure_alike_tt_mm``, ``test_missing_device_names_it``,
       ``test_reduced_library_keeps_every_param_and_option_and_only_the_wanted_devices``, and
       the CI sample before and after (README, Time).
   * - R33
     - Two 150-copy decks at 0.60 V run at a four times finer step moved an INV output slew by
       3.3 %, and the same copies in other decks moved by up to 2.2 %, almost all at the smallest
       index slew.
     - serious
     - A copy's step is a tenth of its input ramp or a sixteenth of the fastest output edge it can
       have at its load and ramp, decks hold copies of alike step and length, and an edge of fewer
       than ten steps runs again at a step of its own. The corners of every CI table are run again
       at a quarter of their step and must agree within 0.5 % or 0.2 ps.
     - ``tests/test_stepcheck.py``, ``tests/test_arcs.py::test_step_and_stop_by_hand``,
       ``test_decks_hold_copies_of_alike_step_and_length``,
       ``test_an_edge_of_fewer_than_ten_steps_is_not_kept``, and ``bisdat run configs/ci.toml
       --check-step`` in ``.ci/run``.
   * - R34
     - The whole-grid run spent most of its time on tables that were left out after four passes.
     - serious
     - A table whose worst centre miss, falling by its last measured drop over the passes left,
       cannot reach the target stops and is left out with its miss.
     - ``tests/test_grid.py::test_early_stop_on_either_side_of_a_drop_that_just_reaches_the_target``,
       ``tests/test_arcs.py::test_a_step_that_halving_cannot_resolve_stops_after_pass_1``, and
       the whole-grid run (README, Results).
   * - R35
     - The line where the svt rise delay changes sign lies inside the slews that the library's
       own cells drive into their larger loads (14 ns at 0.60 V and 125 C to 3.6 us at 0.40 V and
       25 C), so a table that stopped short of it would be extrapolated in use.
     - serious
     - No cap on the slew index. The svt rise tables are left out where they miss and listed
       with their error, and no wider bound is used.
     - The rows ``open:R31`` and ``open:low-supply`` in ``signoff/pending``.
   * - R36
     - ``worst_error`` cut to the delay table passed the whole suite, and a table whose slew was
       10 % high at every unseen point would be written.
     - serious
     - Tests that offset the slew alone, and that miss delay and slew by different amounts at one
       point in either order.
     - ``tests/test_arcs.py::test_a_slew_10_percent_high_at_every_unseen_point_is_left_out``,
       ``test_unseen_delay_and_slew_at_one_point_in_either_order``,
       ``tests/test_grid.py::test_worst_of_delay_and_slew_at_one_point_in_either_order``,
       ``test_a_slew_that_misses_alone_is_found`` and ``test_error_against_a_zero_reference``.
       Each slew test fails with the cut applied to a copy.
   * - R37
     - Two runs started together on one build folder: one died after emptying the other's
       folders, and a cache entry that is a folder, or an immutable report folder, was found
       after ``build/lib`` was emptied.
     - serious
     - A lock on the build folder (``build/bisdat.lock``, held by ``flock`` for the whole run,
       naming its process) refuses a second run. The cache and every output tree are checked
       before any folder moves, and the output folders are moved aside together and removed only
       when all of them moved, or put back when one cannot move.
     - ``tests/test_stop.py::test_two_runs_started_together_on_one_build`` (real runs, the one
       refused names the other, and a third started later is refused while the first goes on),
       ``tests/test_cli.py::test_a_build_folder_held_by_another_run_is_refused``,
       ``test_a_folder_that_cannot_be_moved_empties_nothing``,
       ``test_an_immutable_output_stops_the_run_before_anything_is_emptied`` (``chattr +i`` on
       ``build/report`` and on a log deep in ``build/runs``),
       ``test_a_cache_entry_that_is_a_folder_is_found_before_anything_is_emptied`` and
       ``test_a_cache_shard_that_is_a_file_is_found_before_anything_is_emptied``.
   * - R38
     - A rule that left out every table whose delay changes sign would leave out the svt rise
       tables at 0.60 V and 25 C, which meet the target in CI (the INV's delay reaches -132 ns).
     - serious
     - A table is left out only when it misses.
     - The 0.60 V svt tables of the CI sample, and
       ``tests/test_arcs.py::test_a_delay_that_changes_sign_is_not_stopped_by_a_worse_centre_in_pass_1``.
   * - R39
     - An early stop that assumes at most a fourfold gain per pass drops a 12 % miss next to a
       knee that the next split resolves, and never stops a table stuck at 6 %.
     - serious
     - Stop only on the measured drop over the last pass, repeated over the passes left; a miss
       that did not fall stops at once.
     - ``tests/test_arcs.py::test_a_knee_that_the_next_pass_splits_is_refined_and_written``,
       ``test_a_step_that_halving_cannot_resolve_stops_after_pass_1``,
       ``test_a_miss_that_rose_in_pass_1_stops_there`` and
       ``tests/test_grid.py::test_early_stop_assumes_no_fixed_gain_per_pass``.
   * - R40
     - At 0.60 V the fastest of 200 samples can be about three times faster than nominal, so a
       Monte Carlo step sized for nominal under-resolves it, and the held-out sigma check shares
       the rule and cannot see it.
     - serious
     - ``copy_step`` takes the samples' spread and divides the step by it; the step check gains
       a ``tt_mm`` corner deck at 0.60 V with Monte Carlo.
     - ``tests/test_arcs.py::test_a_monte_carlo_spread_divides_the_step``, and the step check of
       ``.ci/run``, which runs the 0.60 V corner deck whose fastest sample spans the fewest steps
       again at a quarter step with its seed (in the CI sample run of commit db14bc5 the svt INV
       falling at 307.7 ns and 0.181 pF: 100 values, the worst 0.067 % off).
   * - R41
     - A reduced library built from the run's own variant list changes every cache key when a run
       drops a variant.
     - minor
     - The reduced library holds the devices of every variant of the project.
     - ``tests/test_modellib.py::test_variant_lists_share_cache_keys``.

Review of the time step, the decks and the early stop
-----------------------------------------------------

The change that brought the reduced model library, the step per copy with decks of alike copies,
the step check and the early stop was read by one reviewer at commit e6f029f. The reviewer worked
the cases below through the code with the fake ngspice of the tests, single real ngspice decks of
the CI sample at one thread, and the logs of the CI sample and whole-grid runs. The reviewer ran
no whole CI sample, no -40 C or 125 C deck and no ``tt_mm`` deck, and did not read signoff.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The early stop dropped tables that four passes would write. On the kit's INV index at
       1.80 V with a delay kink of slope 0.04 at 0.9055 ns, the worst centre went 11.9, 6.8, 2.6
       and 1.7 times the target and the table met it after pass 4, but the rule stopped it after
       pass 1 (a drop of 1.75, reach 1.27). 34 of 570 such kinks were dropped.
     - serious
     - The drop is repeated over the passes left but never taken as less than twofold, which is
       what halving an interval gives at a kink, and a drop under 1 % still stops at once. The
       reviewer's sweep dropped 2 of the 570 cases with this rule.
     - ``tests/test_arcs.py::test_a_kink_whose_miss_falls_slowly_at_first_is_refined_and_written``,
       ``tests/test_grid.py::test_a_slow_drop_counts_as_twofold_and_a_drop_under_one_percent_as_none``,
       and the whole-grid run of the README.
   * - W2
     - The step check ran only the corners, but copies whose step the input ramp set were least
       resolved inside the table: the baseline NOR2 B falling delay at 0.60 V, 39.0 ns and
       0.0489 pF, was 0.52 % off a run at a sixteenth of the step, while the check's worst at
       0.60 V was 0.12 %.
     - serious
     - A sixteenth of the input ramp in place of a tenth (the same point then 0.17 % off), and
       the check also runs each table's grid points with the fewest steps across the input ramp
       and across the output edge.
     - ``tests/test_stepcheck.py::test_an_interior_point_that_moves_alone_fails_the_check``,
       ``test_the_points_with_the_fewest_steps_are_found_in_either_order``, and the step check
       in ``.ci/run``.
   * - W3
     - Decks run far past the end of their last measure: 347 s of 655 s of analysis in the
       arc decks of a CI sample run came after twice the time the outputs needed.
       ``.option autostop`` gave identical measures on four decks at 0.4 to 0.95 times the CPU.
     - minor
     - Not done in this change, because it changes every deck again and was not run through the
       step check and signoff here.
     - Named in the closing note of this change.
   * - W4
     - The architecture's Decks and measurement and Budgets sections still describe one deck
       per arc and the costs before this change.
     - minor
     - The README gives the decks and the measured costs. The architecture document is not the
       project's to edit.
     - This table.
   * - W5
     - The Monte Carlo spread of three has no source, R3's sigma of ln delay near 0.8 at 0.60 V
       implies about nine, and a Monte Carlo deck cannot rerun one under-resolved copy alone.
     - note
     - The spread comes from a measured ``tt_mm`` corner deck, and a deck with an
       under-resolved sample runs again whole with its seed.
     - A Monte Carlo deck starts at half the nominal step of its point and runs again whole with
       its seed at a sixteenth of its fastest sample's slew when that slew spans fewer than ten
       steps, or for twice as long when a sample did not settle. In the CI sample run of commit
       db14bc5 15 of 200 decks ran again and 5 a third time, all at 0.60 V, and the step check
       covers the rule.
   * - W6
     - The library comparison never ran pfet_01v8, the svt PMOS.
     - note
     - The ``tt`` comparison runs the svt NAND2 too.
     - ``tests/test_modellib.py::test_full_and_reduced_library_measure_alike_tt[svt]``.

Review of stopping, the lock and emptying
-----------------------------------------

One reviewer worked concrete cases through the change that makes runs safe to stop and share
(commit e15a698), each as a real run of INV and NAND2 at 1.80 V and 0.60 V on 2 workers started in
a session of its own: signals at different moments and in pairs, two runs on one folder reached by
several paths, immutable and linked output folders, and bad inputs. The cases that held are Ctrl-C
during each stage, the rerun from the cache, SIGTERM and SIGHUP to the run alone, two runs started
together, 1 s and 20 s apart and through a link or a relative path (the refused run changed no
file), immutable or append-only outputs, leftover aside folders, and every bad configuration
input. The findings below were fixed in the same change. Running as root, the reviewer could not
try the permission branches of the emptying check.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - SIGTERM then SIGHUP 60 ms apart: in 2 of 6 tries the second signal broke into the cleanup,
       with status 1, a traceback and an ngspice left for up to a second. At 90 to 150 ms apart
       the run printed its line and was then killed by SIGHUP.
     - serious
     - The first stop signal makes the run ignore every later one, and a stopped run keeps
       ignoring them until it exits.
     - ``tests/test_stop.py::test_signals_while_ngspice_runs[sigterm-then-sighup]``
   * - U2
     - Ctrl-C twice 1 to 30 ms apart: loky's shutdown started ``pgrep``, which the second signal
       killed, and loky printed a warning and a traceback.
     - minor
     - ``psutil`` is a dependency, which the run uses to find and kill its processes and loky
       uses in place of ``pgrep``. The workers start with Ctrl-C blocked (U3).
     - ``tests/test_stop.py::test_signals_while_ngspice_runs[ctrl-c-twice]``
   * - U3
     - Ctrl-C in the first second: a traceback during the imports, each worker printing its own
       import-time traceback (9 of 16 tries), and once in 17 status 1 from joblib's abort.
     - serious
     - The stop handlers are set before the slow imports. The run blocks Ctrl-C and SIGHUP in its
       main thread while joblib starts its workers, which keep the mask through exec, and starts
       the resource trackers before that, because starting one unblocks SIGINT. A first try
       that ignored the signals instead lost a Ctrl-C in 1 of 9 tries at no delay, because
       another thread of the run can take a signal that the main thread blocks, and the signal
       was ignored at that moment. Any error raised after a stop signal ends as that
       stop.
     - ``tests/test_stop.py::test_ctrl_c_while_the_workers_start`` at 0, 0.1, 0.3 and 1.0 s
       after the first pool line
   * - U4
     - SIGHUP to the process group, as a closed terminal sends it: the resource tracker died, was
       started again and printed about twelve tracebacks.
     - minor
     - As U3, the trackers start with SIGHUP blocked.
     - ``tests/test_stop.py::test_signals_while_ngspice_runs[closed-terminal]``
   * - U5
     - SIGKILL to the run: 1 or 2 queued decks started after it, and the README said that
       running decks finish, while the code kills them within half a second.
     - minor
     - A worker checks its run before each deck, and the README says what happens.
     - ``tests/test_stop.py::test_sigkill_leaves_no_ngspice_running`` (no run folder made after
       the kill, the session empty)
   * - U6
     - ``--build ""`` is the current folder, so the run emptied the user's own ``lib`` folder.
     - serious
     - An empty or blank ``--build`` is refused, and so is a folder that holds files but neither
       ``bisdat.lock`` nor ``cache``.
     - ``tests/test_cli.py::test_an_empty_build_path_is_refused``,
       ``test_a_folder_not_made_by_bisdat_is_refused``, ``test_an_empty_existing_folder_is_taken``
   * - U7
     - A leftover ``.emptied-PID`` of the run's own process number, as in containers where
       numbers repeat, stopped the run.
     - minor
     - The aside folder is made by ``mkdtemp``.
     - ``tests/test_cli.py::test_a_leftover_aside_folder_of_the_same_process_number_is_emptied``
   * - U8
     - An immutable cache folder was found only at the first cache write, after the outputs were
       emptied.
     - minor
     - Every cache folder's flags and permissions are checked before anything is emptied.
     - ``tests/test_cli.py::test_an_immutable_cache_folder_is_found_before_anything_is_emptied``
   * - U9
     - A refused run printed the ngspice version line before its reason, and a refused command
       line printed argparse's usage line too.
     - minor
     - The version is logged after the lock is taken, and command line errors are one line.
     - ``tests/test_cli.py::test_a_refused_command_line_is_one_line``,
       ``test_a_held_build_is_refused_in_one_line``
   * - U10
     - A pending list that begins with a byte order mark kept it in its first key, which then
       matched no signoff key.
     - minor
     - The list is read as UTF-8 with an optional byte order mark.
     - ``tests/test_pending.py::test_a_byte_order_mark_is_not_part_of_the_first_key``
   * - U11
     - Read in the code, not reproduced: the cleanup could kill a worker after it forked an
       ngspice that the cleanup had not seen, and that ngspice would run on under init.
     - minor
     - Every process found is stopped first, the tree is read again until it holds nothing new,
       and then all are killed.
     - No test reproduces the race. Every test of ``tests/test_stop.py`` checks that the run's
       session is empty after the stop.

Review of the Monte Carlo, statistics and LVF
---------------------------------------------

One reviewer worked concrete cases through the Monte Carlo change (commit db14bc5 and the run of
its CI sample with 50 samples): nine ngspice decks of its own (six 200-sample ``tt_mm`` decks of the
svt INV falling at 0.60 V at index points that no deck simulated, two at 0.30 V, and one that
reproduced a CI deck's first samples), numpy simulations of the F test and of the log-normal fit,
a bootstrap from the CI run's own held-out samples, and OpenSTA runs of the two-stage chain of
``tests/test_lvf.py``. Findings Y2, Y3 and Y6 were only simulated in numpy or OpenSTA, not in a
run of the project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The svt INV rising at 0.30 V (input 1.45 us, load 0.181 pF, 200 samples): 4 samples hold
       their output at 0.10 V to 0.15 V at 20, 40 and 80 ms and never finish the edge. The deck ran
       again three times at doubling lengths and the cell was left out as "did not settle".
     - serious
     - A Monte Carlo deck also reads each output at three quarters and at the end of its
       transient. A sample that has not finished its edge and moved by less than 0.1 % of the
       supply over that last quarter holds between the rails, so its point fails at once with the
       count and the levels of such samples.
     - ``tests/test_montecarlo.py::test_a_sample_that_holds_between_the_rails_fails_its_point_at_once``
       (a held sample fails after one run, a moving one after four runs at doubling lengths).
   * - Y2
     - The F interval assumes normal samples. Bootstrapped from the CI run's second-run samples
       of the baseline NOR2 B falling at 0.60 V (skewness 3.1, excess kurtosis 15), a correct
       build fails that comparison about 22 % of the time against the 0.08 % of a normal sample,
       and an interval that holds there (0.14 to 5.8) would pass a doubled sigma. In numpy, for
       log-normal samples at 50 and 200, the false failure rate per comparison is 1.3 % at a
       skewness of 1, 8.3 % at 2 and 17 % at 3.
     - serious
     - Not changed: the specification sets the F interval. Seeds are fixed, so a build passes or
       fails the same way on every run, and the report names whether a doubled sigma would pass
       under the F assumption. A kurtosis-aware or bootstrap interval is the fix the reviewer
       proposed.
     - Named in the closing note of this change. The held-out check of ``.ci/run``.
   * - Y3
     - The moment-matched shifted log-normal gave a negative lower tail in 25 of the 124
       log-normal fits of the CI run (18 of them slews) although every sample was positive, for
       example the baseline INV falling at 0.60 V, first slew and last load: nominal 381 ns,
       least sample 89.6 ns, lower tail -139 ns. In numpy at 50 samples of a log-normal of
       sigma 0.83 in ln, the median sample skewness is 2.03 against 3.97, 95 % of the fits have a
       negative lower tail, and the median upper tail is 28 % low.
     - serious
     - Not changed: the specification sets the moment-matched fit. The empirical extremes are
       reported beside it. A fit on ln x when every sample is positive is the fix the reviewer
       proposed, and the specify view must decide which tail it writes.
     - Fixed by R43 below (the fit on the logarithms).
   * - Y4
     - At index points of the svt INV falling at 0.60 V that no deck simulated, the written sigma
       was 0.64 to 1.36 times a fresh 200-sample run, and at 307.7 ns and 0.0254 pF the written
       skewness was 0.46 against 4.40 measured and the mean shift 3.6 ns against 19.6 ns, because
       the edge midpoints lie on the line between their corners.
     - serious
     - Not changed: the sigma that the specification gates passes there. With two held-out points
       added near the last slew and the last load of svt tables at 0.60 V (Y10), the CI sample's
       variance ratios were 1.23 and 0.68 for the INV's delay and slew and 1.59 and 1.55 for the
       NAND2's, inside 0.424 to 2.042. Skewness and mean shift between the simulated points are
       not checked by any gate, and simulating the four edge midpoints too would cost about 80 %
       more Monte Carlo.
     - The held-out check of ``.ci/run`` for sigma. Row ``unbuilt:check:moment-surface`` of
       ``signoff/pending`` for skewness and mean shift between the simulated points.
   * - Y5
     - The first transient length and the half step are sized from nominal. At 0.60 V the fastest
       of 200 samples switched 6 times faster than the median, at 0.30 V 11 times, and the slowest
       needed up to 3.9 times the first length.
     - minor
     - Not changed. The ramp limit kept every CI step small (the fewest steps across a fastest
       edge was 21.7), and a deck runs again whole where a sample needs it. Draws are shared
       across supplies (sample ranks between 1.80 V and 0.60 V correlate at 0.999), so the supply
       above could size the next one.
     - The rerun counts in the run log and in ``build/report/montecarlo.csv``, and the whole-grid
       run in the README.
   * - Y6
     - OpenSTA 3.1.0 in skew_normal mode subtracts the whole skewness term on min paths, so a
       skewness of 3.3 moved the chain's early arrival from 0.2464 ns to 0.1955 ns. At quantile 0
       it reports the mean less sigma times skewness over 6. Transition moments are never
       propagated.
     - minor
     - The README says to use skew_normal for late paths and states the other two points.
       ``ocv_sigma_*`` then stayed the sample sigma for both sides; R44 below made it early and late.
     - ``tests/test_lvf.py`` (late paths, both quantiles).
   * - Y7
     - The step check said "the lowest supply up to 0.60 V" but took the highest, and a whole-grid
       run never checked a deck below 0.60 V.
     - minor
     - The check runs the corner deck of fewest steps at 0.60 V (or the highest supply below it)
       and at the run's lowest supply, and says so.
     - ``tests/test_montecarlo.py::test_the_step_check_takes_the_corner_of_fewest_steps_at_0v60_and_at_the_lowest_supply``
       and ``test_without_a_supply_at_or_below_0v60_the_lowest_one_is_checked_once``.
   * - Y8
     - Read in the code: a deck's seed comes from the configuration's seed and the deck's identity,
       which leaves out the supply, so the decks of one point at every supply share a seed by design
       and neighbouring supplies draw the same samples. The step check's rerun also reuses its
       deck's seed on purpose. Decks that differ in any other part of their identity have seeds of
       their own. hsa depends on the instance count only, so a cell keeps one draw
       order at every supply, while the 50-sample CI sample and a 200-sample run draw different
       NAND2 and NOR2 samples.
     - note
     - None.
     - ``tests/test_montecarlo.py::test_seed_follows_the_deck_identity_and_never_the_supply``.
   * - Y9
     - The CI evidence that the reviewer read predated the last edit of the held-out list.
     - note
     - The figures of this change name the run that made them.
     - The clean-clone ``.ci/run`` of the final commit.
   * - Y10
     - The held-out list had no point in an svt falling table at 0.60 V and none near the last slew
       or last load, where Y4 found the largest errors.
     - minor
     - Two points were added: the svt INV falling near its last slew, and the svt NAND2 A falling
       near its last load, both at 0.60 V.
     - The held-out check of ``.ci/run``.

The whole-grid run with 200 samples, made after the review, adds one more finding.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y11
     - With 200 samples at every simulated point (packaged configuration, code of commit
       db14bc5), the held-out check failed 2 of 12 comparisons against an interval of 0.621 to
       1.611: the baseline INV's falling slew at 1.80 V where its delay changes sign (1.16 ns,
       1.0 fF), variance ratio 0.448, and the svt NOR2 A rising delay at 0.60 V in the last
       interval (501 ns, 71.2 fF), 1.640. With 50 samples the CI sample passed both (0.570 and
       1.323), so the surface's error shows once the sampling error shrinks.
     - serious
     - Not fixed in this change. The candidates are the four edge midpoints as simulated points
       (Y4), about 80 % more Monte Carlo, and an interval that holds for skewed samples (Y2), which
       the second point needs too. The CI sample, which gates CI, passes.
     - The whole-grid run in the README (Results). Named in the closing note of this change.

The architecture (Throughput rule and the multiplier) reports a trial in which OpenSTA added each
stage's mean shift and the root-sum-square of the standard deviations times the quantile. The
two-stage chain of ``tests/test_lvf.py`` shows that OpenSTA 3.1.0 also reads the skewness tables:
it adds the third moments and reports the mean plus sigma times (q + skewness (q^2 - 1) / 6).
The test models that term, fails when it is left out, and checks with the skewness tables at zero
that the arrival is then exactly the nominal delays plus the mean shifts plus three times the
root-sum-square of the standard deviations. ``bisdat.stats`` refuses two samples as well as one,
because the bias-corrected skewness needs three.

Fourth round, the statistics at one point
-----------------------------------------

The fourth round of the plan's review ran the CI sample's statistics against an independent probe,
read the statistics and LVF code again and ran hidden supplies and a new temperature. The findings
below keep their identifiers from that round. They concern the figures at one simulated point: its
tails, its nominal and mean shift, and the LVF tables written from them. R42, R46, R48, R49 and R52
concern the surface between the points and the held-out check and are not built by this change.
The surface's part stands on row ``unbuilt:check:moment-surface`` of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R43
     - The shifted log-normal matched to the sample mean, variance and skewness: for a log-normal of
       log-sigma 0.83 at 50 samples the median sample skewness is 2.06 against 3.97, 95 % of fits
       give a negative lower tail, and the median upper tail is 27.5 % low.
     - serious
     - The log-normal is fitted by modified moments: the sample mean and sigma, and a shift below the
       smallest sample that puts that sample at the expected least of N normal samples on the log
       scale. A numpy study first chose a fit on the logarithms (zero sample skewness of
       log(x - c)) over a bounded profile likelihood, and the review below (Z1) found it about ten
       times too far out on the project's own slews at 0.60 V, so the study was extended to SPICE
       samples and modified moments replaced it (``doc/studies/tail_fit.rst``). Both fits leave
       13 % to 14 % of lower tails negative for an unshifted log-normal of log-sigma 0.83 at 50
       samples, where modified moments put the median upper tail 14.8 % short. In the CI sample
       (clean-clone run of 497df43) none of the 121 log-normal fits has a negative lower tail,
       against 25 of 124 with the moment-matched fit on the same samples (run of 5b08279).
     - ``tests/test_stats.py`` (the study's figures at two settings, the floor sets of Z1, the
       expected least, the fallback to the normal form, the threshold on both sides, bad inputs);
       the reference fixture of R51.
   * - R44
     - ``ocv_sigma_*`` was written as the standard deviation with ``sigma_type :
       early_and_late``: at the NAND2 centre at 0.60 V (nominal 404 ns, sigma 48 ns) a tool that
       reads only these tables puts the late 3-sigma point at 548 ns, below the largest of 50
       samples (633 ns).
     - serious
     - ``ocv_sigma_*`` is written twice, early with (nominal less the lower tail) / 3 and late with
       (upper tail less the nominal) / 3. The moment tables are the fitted distribution's.
     - ``tests/test_lvf.py::test_normal_mode_reads_late_sigma_on_max_and_early_on_min_paths_without_moment_tables``
       (fails on early and late swapped and on a doubled sigma), ``tests/test_liberty.py`` (the
       groups, their order and the refusals).
   * - R45
     - The mean shift was the Monte Carlo mean less the table entry, which comes from a deck at
       another step. At 0.60 V the NAND2 A falling table entry lay 36 ps from a ``tt`` copy at the
       Monte Carlo deck's step.
     - serious
     - The nominal beside a Monte Carlo point is one ``tt`` copy in a deck of the same step and
       length, run after the Monte Carlo deck has settled, and never run again at another step.
     - ``tests/test_montecarlo.py::test_a_tt_deck_through_the_monte_carlo_path_has_a_mean_shift_of_exactly_zero``
       at 1.80 V. At 0.60 V the 50 copies lie 2.5e-6 of the delay from the one copy, a listed miss
       of the same test, because the copies share the supply's branch.
   * - R47
     - Two accuracy items stood on the pending list, because the pending reader's accuracy keys had
       no word for statistics or LVF.
     - serious
     - The reader's accuracy keys cover statistics, tails, sigma, mean shift, skewness and LVF.
       ``open:stats:lognormal-fit`` left the list (R43). The moment surface is not built yet, so
       its row became ``unbuilt:check:moment-surface``.
     - ``tests/test_pending.py::test_failing_rows_fail_with_their_reason_on_stderr`` and
       ``test_project_list_reads_and_passes``.
   * - R50
     - The Welch comparison of the mean shift catches a doubled mean shift of two standard errors
       about 1 % of the time.
     - serious
     - The mean shift at a simulated point is checked exactly against its deck's samples and its
       same-step nominal.
     - ``tests/test_montecarlo.py::test_the_written_mean_shift_is_the_samples_less_their_same_step_nominal``
       (the CI sample's seed and count, a NAND2 table at 1.80 V, the nominal run again apart from
       the flow's code, to a relative 1e-9).
   * - R51
     - A 2,500-sample reference leaves no sample beyond the 0.135 % quantile 3.4 % of the time, and
       a lower tail at twice its distance passed every trial.
     - serious
     - 5,000 samples of the baseline INV in one deck at each of two points, run alone as a one-off
       by ``tests/cases/reference/run_reference.py``.
     - ``tests/test_reference.py`` with the fixtures in ``tests/cases/reference/``.
   * - R53
     - OpenSTA 3.1.0 ignores early and late sigma tables when moment tables are present, and
       skew_normal with sigma tables alone applies no spread.
     - minor
     - The README says what each mode reads and tells users to time near-threshold corners in
       skew_normal.
     - ``tests/test_lvf.py::test_normal_mode_reads_std_dev_on_both_paths_beside_moment_tables``,
       ``test_skew_normal_mode_applies_no_spread_from_sigma_tables_alone``,
       ``test_normal_mode_reads_late_sigma_on_max_and_early_on_min_paths_without_moment_tables`` and
       ``test_opensta_arrival_matches_the_written_lvf_tables``.

Review of the statistics at one point
-------------------------------------

One reviewer worked concrete cases through commit 4e6799b, which brought R43 to R53 with the fit on
the logarithms: every Monte Carlo point of the CI sample refitted from the cache of the clean-clone
run of 5b08279, two 1,000-sample decks of its own (the baseline INV A rising input at the centre of
its 0.60 V table, and the baseline NOR2 B falling output at the last slew and last load of its
0.60 V table, both with new seeds), the held-out comparisons rebuilt from the written moments, and
OpenSTA runs of the clean-clone CI Liberty of 4e6799b at 0.60 V. Z9 was found afterwards by
reading the Liberty of the fixed code against OpenSTA's skew_normal formula.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - Where a slew at 0.60 V sits in a tight group at a floor with a long upper tail, the fit on
       the logarithms put its shift just below the smallest sample (6.4e-9 to 2.6e-3 of the range),
       so one sample set the fit. At the INV point its upper tail was 5,878 ns against 497 ns from
       1,000 samples, at the NOR2 point 16,821 ns against 1,980 ns, and at eight CI points its
       standard deviation was 2.4 to 1,781 times the sample sigma. The study had drawn only pure
       log-normals.
     - serious
     - Modified moments (R43): the fit keeps the sample mean and sigma, and its skewness comes
       from where the smallest sample lies. Medians of the upper tails of 50-sample slices: 461 ns
       and 2,031 ns on the reviewer's two decks, and 435 ns and 2,221 ns against 337 ns and
       2,386 ns on the two 1,000-sample decks of other seeds kept in ``tests/cases/reference/``.
       One slice of 80 and one of the eight CI sets still lie past twice their reference (2.24
       and 2.12 times), listed misses in ``tests/test_stats.py``.
     - ``tests/test_stats.py`` on the two 1,000-sample sets and the eight CI sets, kept in
       ``tests/cases/reference/``; ``doc/studies/tail_fit.rst``.
   * - Z2
     - OpenSTA 3.1.0 in skew_normal at quantile 3 read the written slew moments of the INV at
       0.60 V (skewness up to 5.4e7, standard deviation up to 311,779 ns) as a stage slew of
       138,382,976 ns.
     - serious
     - Fixed with Z1: the written standard deviation is the sample sigma, and the largest skewness
       written in the CI sample is 40.5.
     - The clean-clone CI run of the final commit; Z9 for what remains.
   * - Z3
     - The CI held-out check of 4e6799b failed at the baseline NOR2 B falling slew at 0.60 V,
       variance ratio 4.139 against 0.424 to 2.042, because the written standard deviation was the
       fit's (396.9 against 195.1 of the second run).
     - serious
     - Fixed with Z1; the interval was not touched. The ratio is 1.091 again.
     - The held-out check of ``.ci/run``.
   * - Z4
     - At the NOR2 point the same-step nominal (668.833 ns) lies 0.06 ns above the floor, and 2.4 %
       of 1,000 samples lie below it. A 50-sample draw with no sample below the nominal can put the
       fitted lower tail above the nominal, so the early sigma is not positive and the cell is
       left out at that supply.
     - minor
     - Not changed: such a point fails and is listed, never clamped. Modified moments put the
       shift below the smallest sample by a distance that grows with the spread (lower tail
       668.4 ns as the median of 20 slices), and the CI sample writes every cell.
     - Named in the closing note of this change.
   * - Z5
     - On the 1,000-sample NOR2 slew the fit on the logarithms found no shift at all.
     - serious
     - Modified moments always have a root when the smallest sample lies nearer the mean than a
       normal sample's would, and otherwise use the normal form, which ``form`` reports.
     - ``tests/test_stats.py`` (the fallback on both sides of its limit).
   * - Z6
     - The late sigma of the NOR2 B falling slew at its five simulated points ran from 4.64 to
       5,384 ns, and its interpolation spread that to the held-out point (late point 2,174 ns
       against a largest second-run sample of 1,610 ns).
     - minor
     - Mostly gone with Z1. The rest is the surface between the points, row
       ``unbuilt:check:moment-surface``.
     - The refined sub-index, not built.
   * - Z7
     - No test drove a same-step nominal that does not settle. The 200 nominal decks took 45 s of
       ngspice time and lay at most 0.346 % from the table entries.
     - note
     - A test was added.
     - ``tests/test_montecarlo.py::test_a_same_step_nominal_that_does_not_settle_leaves_its_cell_out``.
   * - Z8
     - The log-normal delay tail may be short: at the INV point the 1,000 samples put the 99.865 %
       point at 537 ns, and the 5,000-sample reference at 516 ns, where the fit of the project's
       200 samples gives 358 ns.
     - minor
     - Not changed. The reference comparison passes only through the width of the fit's bootstrap
       (limits 329 ns to 722 ns).
     - ``tests/test_reference.py``; named in the closing note.
   * - Z9
     - OpenSTA's skew_normal point is mean + sigma (q + g (q^2 - 1) / 6), a first-order term. For
       112 of the CI sample's 121 log-normal figures its late 3-sigma point lies within a factor
       of 1.5 of the fitted tail (median 0.99 of the fitted distance), but for 9 slews at 0.60 V
       with a fitted skewness of 10 to 40.5 it lies 1.7 to 5.8 times as far from the nominal, and on
       min paths 46 slews come out negative. Delay figures are not among them, and OpenSTA times the
       next stage at the nominal slew.
     - minor
     - Not changed: the skewness written is the fitted distribution's, as the Liberty's moment
       tables must be. The README says so beside the POCV modes.
     - Named in the closing note of this change.
