Design review findings
======================

The plan was reviewed before any code existed, and a second reading of the plan and specification added cases 13 and 14. Cases 15 to 21 were found in the first slice's code by running it as a new user would, by running copies of the code with one line changed, and by an all-device Monte Carlo of our own decks. Cases 22 to 27 were found while the Monte Carlo comparison and the planted faults were built and timed. Cases 31 to 34 are findings 14, 21, 15 and 16 of the reviews of the first landings, and cases 35 to 38 were found while they were repaired. Cases 39 to 41 were found while NAND2xp33 was added and the inputs were checked, cases 42 to 44 are findings 13, 17 and 18, and cases 45 and 46 are findings 19 and 20, built with the L flavour. Each row names the failing case, its severity, the fix (or the reason for none), and the test or run that covers it. A part that is not built yet names the row of ``signoff/pending`` that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every library carried ``ocv_sigma`` while sigma was only sampled at one corner, so ss would have held tt sigma (at least 1.3x low).
     - high
     - Sigma is built and gated at tt only. The ss and ff libraries carry NLDM tables and no ``ocv_sigma`` group.
     - ``tests/test_liberty.py`` (a record without sigma gives a cell with no ``ocv_sigma`` text), and ``irva library``, which refuses an ss or ff library that holds ``ocv_sigma``. Sigma at ss and ff is not built yet: ``unbuilt:ocv-sigma-ss`` and ``unbuilt:ocv-sigma-ff``.
   * - 2
     - The transition sigma took the pair ranked by delay (BUFx8: the output stage sets the output slew).
     - high
     - Delay and transition are ranked separately from the same runs, and a transition pair that differs gets its own grid.
     - ``tests/test_ranking.py::test_bufx8_transition_pair_is_the_output_stage``, which ranks BUFx8_R at its check point (160 ps, 11.52 fF) with ngspice: the rise-transition pair is (MM1, MM2) with the 24-fin output pmos first, while the rise-delay pair is (MM2, MM1) with the first-stage nmos first. The ranking tables in ``reports/ranking/`` cover every point. At NAND3xp33's check point the fall-transition pair (MM1, MM3) differs from the fall-delay pair (MM0, MM3), see ``reports/run.md``.
   * - 3
     - Fingers ranked as devices (two of BUFx8's eight output fingers), and one ranking reused at every load.
     - high
     - Fingers are grouped into transistors by polarity and the nets of gate, drain and source, checked against the ``.cdl`` (count and nfin sums), and share one shift. Ranking runs at every sigma table point. Loads are declared per cell.
     - ``tests/test_netlist.py`` (BUFx8_R: four transistors, nfin 4, 4, 24, 24; a CDL whose nfin sum differs is refused), and ``reports/ranking/*.csv`` at every point.
   * - 4
     - The library gate could not see a transposed table or swapped edges.
     - high
     - A read-back gate compares every written ``ocv_sigma`` entry, by edge, slew and load, with its record within 0.1 %, through liberty-parser and through OpenSTA with POCV on. The check point is off the diagonal (160 ps, smallest load).
     - ``tests/test_readback.py`` (transposed table, swapped edges, an entry 0.105 % off), the read-back of every tt library in ``make check`` (``irva readback``), and the ``[[fault]]`` ``edges-swapped`` of ``signoff/irva.toml``: ``tests/faults/edges_swapped.patch`` puts each rise sigma table under the fall name in a copy, and ``irva readback`` fails there.
   * - 5
     - Per-arc 95 % intervals drop correct groups by chance.
     - medium
     - 200 samples a mode, a stream per cell, state, mode and pair spawned from the seed with a key taken from their names, a studentized bootstrap interval with a fixed seed, each interval at 1 - 0.05/m over the m comparisons of its own flavour's library (case 46) with the plain 95 % interval and the count outside it printed beside the expected count, and a paired gate that holds the surface at every two-device draw to that draw's deck.
     - ``tests/test_intervals.py`` (coverage 0.9335 at 95 % on a lognormal of shape 0.3 at 200 samples, printed with the percentile interval's 0.9070), ``tests/test_sigmagates.py`` (a doubled sigma caught at m = 68 while the correct arcs pass, and the paired gate just past and inside 5 % and 2 ps), and run full-20261220-r6 (108 comparisons, none outside its joint interval, 2 outside the plain 95 % interval against 5.4 expected, ``reports/montecarlo.md``). At the joint level the interval covers less than it claims: ``miss:joint-interval-coverage``.
   * - 6
     - The failure probability was cut off at the grid's edge (1e-9 came out 4x low).
     - high
     - The integral spans plus and minus 8 sigma with a linear extension beyond the 6-sigma grid, and every failure probability is printed with the share that comes from the extension.
     - ``tests/test_reconstruction.py``: a linear surface with two unequal sigmas against the closed form at 1e-9 and 1e-10 (relative error under 1e-5), with a non-zero extension share.
   * - 7
     - An unsquared sigma in the exponent would be invisible in sigma units.
     - medium
     - The integral works in volts, and the closed-form test uses sigmas of 14.4 and 10.2 mV.
     - ``tests/test_reconstruction.py`` and ``tests/test_sigma_point.py`` (sigma against a hand estimate from the grid slopes, within 3 %), and the ``[[fault]]`` entries ``sigma-unsquared-closed-form`` (the closed-form tests fail in a copy with ``tests/faults/sigma_unsquared.patch``) and ``sigma-unsquared-agreement`` (two-device agreement fails on INVx1_R).
   * - 8
     - A miss found after the lock could not be listed.
     - medium
     - A cell with a failing own gate is left out of that corner's library, and ``irva library`` fails unless its presence row stands on ``signoff/pending``.
     - ``tests/test_library.py`` (a forced midpoint miss leaves the cell out and fails while its row is absent) and ``signoff lock`` in ``make check``.
   * - 9
     - The CI sample built a library that was not the product.
     - medium
     - CI writes its sample afresh and merges it with the committed fragments of the other cells, and the merged header says which are which. ``[[rebuilt]]`` holds the fresh fragments to the committed ones. OpenSTA reads every merged library and every committed fragment.
     - ``make check`` (``irva library``, ``irva stale`` and signoff's ``rebuilt``). The sample holds INVx1_R and BUFx8_R whole, and the single side states AOI22xp5_R A1 (A2=1, B1=1, B2=0) and NAND3xp33_R A (B=1, C=1) at the check point, all of them gated together.
   * - 10
     - NLDM refinement was not budgeted and would fill CI.
     - high
     - ``irva refine`` runs outside CI and commits its indices in ``config/refined.toml``. CI measures the final grids and checks every midpoint of its sample.
     - The NLDM midpoint gate of ``irva library``, and ``reports/midpoints.csv`` of the full run.
   * - 11
     - The deck cost came from a window too short for the slow corner.
     - medium
     - Each deck's hold is 1.5 times the settling time of our own nominal run at that point, doubled at most three times on a failed measure, and the step is halved at most twice where ngspice gives up on its timestep.
     - The slow-corner probe (ss, 160 ps, largest load, top transistor at +6 sigma) with its time in ``reports/run.md``, and the timing of a two-copy Monte Carlo deck against two one-copy decks for every cell beside it, which kept one copy a deck.
   * - 12
     - The budget left out corners and the fault copies.
     - high
     - Decks and wall time are counted per step, and ``.ci/run`` prints its own time and core count.
     - ``reports/run.md`` (decks and time of the full run) and the time printed by ``.ci/run``, which includes the six fault copies of ``signoff run``. Each fault's command remakes only the check point of its cell, or only the Liberty of INVx1, from the cache.
   * - 13
     - Committed sigma tables can be stale while CI passes: a changed ``sigma0_mV`` of a flavour outside the CI sample would ship old sigma.
     - high
     - Each committed fragment carries the SHA-256 of the configuration, the refined indices of its cell, every source and deck template of ``irva``, the kit files behind it, the ngspice version and the versions of the numeric packages. ``irva stale`` recomputes it for every committed fragment in ``make check`` and fails on a difference.
     - ``tests/test_inputs.py`` (a changed ``sigma0_mV.SL``, refined index or source changes the digest; a stale fragment fails ``irva stale``).
   * - 14
     - Sigma between the table's slews and loads was never checked, so a sigma that bends between points is interpolated 30 % high without any gate noticing.
     - medium
     - Sigma is reconstructed directly at every interval midpoint and cell centre of the sigma grid and compared with the bilinear value, within 5 % or 0.667 ps (the NLDM floor of 2 ps at 3 sigma). ``irva refine`` adds the midpoint of every failing interval, at most two rounds, and a cell that still misses is left out.
     - The sigma midpoint gate of ``irva library`` in ``make check`` and ``reports/midpoints.csv``.
   * - 15
     - Requirement 3's CDF, PDF and failure probability over a T_max sweep were computed and dropped, and a CDF replaced by a straight ramp passed every test.
     - high
     - Every state, point, edge and kind keeps its sweep, which reaches 1e-9 on both sides, in ``build/char/<corner>/<cell>.sweep.csv``. Every state is plotted at the check point, and ``reports/distribution.md`` lists T_max at 1e-3, 1e-6 and 1e-9 with the share from beyond the grid.
     - ``tests/test_reconstruction.py`` (the CDF and PDF against a million draws through a curved surface, between sweep points and in the first and last intervals, and quantiles against the closed form) and ``tests/test_distributions.py``. On a surface whose contours turn back, the fast tail misses: ``miss:cdf-fast-tail-turning-contours``.
   * - 16
     - A sigma entry could not be traced to the decks of its grid.
     - medium
     - ``<cell>.details.json`` holds every grid with its axes in volts, its values per kind and edge, and the SHA-256 of each of its decks.
     - ``tests/test_sigma_point.py`` (sigma rebuilt from the stored grid, and each digest finds its cache entry, whose title holds the grid's shifts and whose values are the grid's) and ``tests/test_details.py``.
   * - 17
     - The sampled pair can carry too little of the variance without a word. At NAND3xp33 A->Y fall transition, 160 ps and 1.44 fF, the library held 0.383 ps against 0.495 ps from an all-device Monte Carlo.
     - high
     - The pair's share of the linear variance and the all-device estimate stand beside every sigma in the reports, and every entry under 80 % is listed. The Liberty keeps the reconstruction.
     - ``tests/test_ranking.py`` (a hand calculation, scores in both orders) and ``tests/test_reports.py`` (79.9 % listed, 80 % not). The NAND3xp33 entry is listed in ``reports/run.md`` with a share of 59 % and an estimate of 0.468 ps.
   * - 18
     - Inputs were taken as found: a ``true`` or quoted slew in ``config/refined.toml``, an edited or truncated cache entry, an unknown model parameter that ngspice ignored, a netlist value that ngspice reads short, a failing stage of a pipe in make, a flavour that is not configured, files written in place.
     - high
     - Every input is checked before use and every error names the file and the line or key. A bad cache entry is named and run again. Records, details, the refined indices and cache entries are written through a temporary file and a rename.
     - ``tests/test_refined.py``, ``tests/test_runner.py``, ``tests/test_netlist.py``, ``tests/test_makefile.py``, ``tests/test_config.py`` and ``tests/test_files.py``.
   * - 19
     - Four tests passed with the change that they were meant to catch.
     - medium
     - Each was rewritten so that the named change, made to a copy, fails it.
     - ``tests/test_shift.py::test_kit_deck_differs``, ``tests/test_runner.py::test_cache_write_is_atomic``, ``tests/test_inputs.py::test_digest_follows_new_method_file`` and ``tests/test_reconstruction.py``.
   * - 20
     - The inputs digest hashed the whole configuration, so adding a cell or a flavour staled every committed fragment.
     - medium
     - The digest takes only what the fragment's cell, flavour and corner read, and the shared method settings.
     - ``tests/test_inputs.py`` (both directions, and a changed ``sigma0_mV.SL`` stales exactly the SL fragments).
   * - 21
     - The progress line filled CI's log with one line of many thousand characters.
     - low
     - Off a terminal, a step prints its deck count and then a line for every tenth of it.
     - ``tests/test_progress.py``.
   * - 22
     - At the joint level of 1 - 0.05/m the studentized bootstrap interval covers less than it claims on a skewed sample, so the run's joint 95 % holds at about 90 %.
     - medium
     - No fix in this release. BCa and the percentile interval cover less at 95 % already (0.923 and 0.907 against 0.9335).
     - ``tests/test_intervals.py::test_coverage_at_the_joint_level`` (0.60 % of 2000 trials miss at m = 16 against 0.31 % allowed), an expected failure listed as ``miss:joint-interval-coverage``.
   * - 23
     - The worst row of a gate was picked by its error in ps, so a passing 2.9 ps on 60 ps was printed ahead of a failing 2.1 ps on 30 ps, and a cell's miss named its first failure instead of its worst.
     - low
     - The worst row is the one furthest past its own limit, the larger of the ps and percent limits, in the midpoint gates, the sigma gates and ``reports/montecarlo.md``.
     - ``tests/test_gates.py``, ``tests/test_sigmagates.py`` and ``tests/test_reports.py``, each with unequal errors in both orders.
   * - 24
     - A planted fault could stop the gates with an error instead of a miss: the least sensitive pair of AOI22xp5 gives 200 equal two-device samples, which have no interval, and a heavily shifted inverter gives a negative delay, which the record check refused.
     - medium
     - A sample that does not vary fails its gate with that reason, and a negative delay is a measurement like any other. A record with a zero direct run or a negative sigma still fails with its file named.
     - ``tests/test_sigmagates.py`` (equal two-device samples, equal all-device samples, a negative direct delay) and the ``least-sensitive`` and ``fin-scaling-agreement`` faults.
   * - 25
     - The inverted fin scaling cannot reach the gates on BUFx8: its 24-fin transistors get a sigma of 122 mV, so the ranking's -6 sigma deck holds the output nmos on and its measures fail.
     - low
     - None needed: the check point run refuses the fault with the deck named, and the same patch is also planted on INVx1 (3 fins), where two-device agreement, the library gate and the paired gate all fail.
     - The ``[[fault]]`` entries ``fin-scaling`` (BUFx8_R, the command prints the failed measure) and ``fin-scaling-agreement`` (INVx1_R).
   * - 26
     - A Monte Carlo record could hold another sample count than the configuration's, and a garbled record deeper than its top level crashed without naming its file.
     - low
     - The sigma gates check every key, count and number of every record, and its sample count against ``montecarlo.montecarlo_samples``, before use.
     - ``tests/test_sigmagates.py`` (14 garbled records, each failing with its file named, and a record of 200 samples against a configuration of 199).
   * - 27
     - A step served from the cache still started a pool of workers, each importing the numeric packages, and the pool's default size was the host's core count rather than the cores the process may use. On 2 allowed cores of 8, a cached check point of INVx1 took 50 s, and the fault copies of a clean-clone CI run took 1909 s.
     - medium
     - Decks in the cache are read in the main process and only the others go to the pool, whose default size is the count of cores that the process may run on. The same cached check point takes 4 s.
     - ``tests/test_runner.py`` (a cached step with the pool forbidden, cached and new decks in one step keeping their order, and the default size under a one-core affinity) and the time printed by ``.ci/run``.
   * - 28
     - A group that allows several side states took its transition tables from the state with the largest delay. Where two states' delays cross, the transition table jumps between states: XOR2xp5_R's ``non_unate`` A->Y default group at ff (in the kit's ff Liberty only) gave a fall transition of 16.4 ps at 160 ps and 1.98 fF against 43.3 ps for the other state, so ``irva refine`` ran three rounds to a 17 x 10 grid and the midpoints still missed by up to 89 %. Between the jump's two sides, the bilinear value was neither state's transition.
     - high
     - Each table takes the slowest state in its own kind: delay tables the largest nominal delay, transition tables the largest nominal transition, and each ``ocv_sigma`` entry the sigma of its table's state. The refined grids of AOI22xp5, MAJIxp5 and XOR2xp5 were searched again with this rule.
     - ``tests/test_nominal.py::test_each_table_takes_the_slowest_state_of_its_kind`` (both orders) and ``::test_a_default_group_whose_delays_cross_keeps_a_smooth_transition_table``, and the midpoint report of the full run.
   * - 29
     - Yosys's ``abc -liberty`` cannot map any design onto a library of the six cell kinds. ABC needs a two-input AND or NAND among its gates or supergates, and none of INVx1, NAND3xp33, AOI22xp5, XOR2xp5, MAJIxp5 and BUFx8 gives one without a tied input. On a four-bit adder with an AOI22, a NAND3 and a wide fan-out net, the default ``&nf`` script stops on an assertion (``Nf_ManCutMatch``), ``map`` stops with "Could not match both phases of AIG node", and ``amap`` exits with status B.
     - high
     - NAND2xp33 joins the library in every flavour (design review finding 13, case 42), and ``irva map`` maps a small design onto every merged library in ``make check``. With NAND2xp33_R in run full-20261221-r8, ABC chose AOI22xp5, INVx1, MAJIxp5, NAND2xp33, NAND3xp33 and XOR2xp5 at tt, ss and ff, and BUFx8 stands by hand on the wide fan-out net.
     - ``tests/test_mapping.py::test_six_kinds_stop_abc`` (the six kinds alone still stop ABC) and ``::test_library_without_nand2_fails_naming_it``, ``::test_every_library_maps_and_is_proven`` on the committed fragments at three corners, and the ``map`` step of ``make check``. The ``map`` and ``amap`` scripts ran once outside the tests, on ``build/lib/tt/irva_asap7_R_tt.lib`` of the six kinds, with the failures quoted here.
   * - 30
     - OpenSTA merges into an output pin's slew the slew of every arc that ends there, including arcs from pins that ``set_case_analysis`` holds constant and arcs whose ``when`` the constants make false. On the chain at tt the NAND3xp33 output slew rose from 11.95 ps (its table at the switching input) to 12.92 ps, and the positive-unate XOR2xp5 output from 12.6 ps to 20.9 ps, so OpenSTA's path is later than a sum along the path's own arcs.
     - medium
     - No OpenSTA setting or Liberty form changes this in OpenSTA 3.1.0, whose delay calculator does not consult the constant propagation when it merges slews. ``sta/paths.tcl`` therefore disables, after the constants and loads are set, every timing edge that OpenSTA's own constant propagation marks as disabled by a constant, except a ``non_unate`` group whose from-pin is not constant. The earlier disabling of the arcs from tied pins is then no longer needed. At u4/Y of the chain the falling slew went from 20.93 ps to 12.64 ps, the live group's own table.
     - ``tests/test_paths.py`` (OpenSTA's slew at u4/Y of the chain equal to a bilinear lookup of the live group within 0.01 ps, a ``non_unate`` group kept, and the hand sum of one path's table lookups) and the timed paths of ``make check``.
   * - 31
     - Second edges started before the cell had settled (design review finding 14). A deck ramped the input up and then down and started the second edge once the output was within 2 % of its rail. BUFx8_R's falling output at 10 ps and 184.32 fF started 1.6 % short of its rail and read 106.79 ps against 108.79 ps from the DC operating point. A tighter rule on the output alone does not cure it: floating internal nodes keep the first edge's charge, so AOI22xp5_R's rising output after a falling input at 160 ps and 1.44 fF read 0.48 % fast after a hold of 400 ps and still 0.22 % fast after 4.8 ns, and XOR2xp5_R with B = 1 read 0.12 % fast after 2.4 ns with its output settled to 0.001 %.
     - medium
     - Each input edge has a deck of its own and starts from its DC operating point. A measurement takes two decks, each cached by its own text, and a record keeps the SHA-256 of both. The two decks cost 0.91 to 1.25 times the old one.
     - ``tests/test_settle.py``: every edge of every state at the slowest points of BUFx8_R and XOR2xp5_R (largest load, 10 and 160 ps, tt and ss) within 0.1 % of a reference deck of the edge alone with a 3 ns hold, which the test writes without the product's template, and a control in which a falling input 412.5 ps after a rising one reads BUFx8_R's delay more than 1 % short. A copy whose decks put an earlier opposite edge before each measured one fails it. The full run's library comes from these decks.
   * - 32
     - The inputs digest of a fragment hashed every source of the package and every section of the configuration but a few, so a new report, a path case or any edit to the timed-path code made every committed fragment stale (design review finding 21), and a cold full run is hours of decks.
     - medium
     - The digest covers the modules that ``irva/characterise.py`` and ``irva/liberty.py`` import, directly or through each other, found from their import statements, and the deck templates that those modules name. ``[paths]`` stays out of the configuration's part, like the report settings.
     - ``tests/test_inputs.py``: edits to ``paths.py``, ``reports.py``, ``cli.py`` and ``decks/path.sp.j2`` and a change of ``paths.path_count`` keep the digest, a new module changes it once ``nominal.py`` imports it, a template changes it once a module of the set names it, and an import of a missing module fails.
   * - 33
     - Timed paths through real fan-out ran 7 to 10.5 % slow (design review finding 15). A netlist of 16 cells with fan-out of 2 to 4 was later in OpenSTA than in ngspice at every end, and missed 10 % at ff. Each receiver's pin capacitance was its charge over the whole swing, but a receiver takes its Miller charge after its input passes 50 %, which is after the driver's delay is over. The dead ``when`` groups of case 30 added up to 30 % on the stage after an XOR2xp5.
     - high
     - The pin capacitance convention was chosen by a measurement of drivers with one to four real receivers of every kind in ngspice (``tools/capacitance_study.py``, ``reports/capacitance.md``): the charge up to the input's delay threshold matched the driver's effective load within 0.6 to 0.8 % rms, where the whole swing read 24 to 29 % high. ``rise_capacitance`` and ``fall_capacitance`` take its mean per edge, without a range, and never less than the whole swing over 1.33 (case 36). The dead groups are disabled (case 30). A fan-out case of our own (``tests/cases/fanout.v``: 19 cells, fan-out of 2 to 4 from real receivers, reconvergence at MAJIxp5 and NAND3xp33, XOR2xp5 held in both senses by ports and through cells, every kind) is timed beside the chain at every corner in ``make check``.
     - The timed paths of ``make check`` on both cases, every end, both launches and three corners, and ``reports/paths.md`` of run full-20261220-r7, in which every end lies within -8.68 % (ss) and +8.50 % (ff) and the chain within -1.75 % and +3.16 %. ``tests/test_nominal.py`` (the convention, the floor just past and inside it, unequal values in both orders, a pin without charge in each window) and ``tests/test_capacitance_study.py``.
   * - 34
     - OpenSTA's POCV path sigma leaves out the correlation between stages, because a stage's threshold shift also moves its output slew and so the next stage's delay (design review finding 16). On a held-out nine-stage path at tt it was 2.42 ps against 2.98 ps [2.58, 3.34] from 100 all-device samples.
     - medium
     - None in the library. ``irva path-sigma`` sets OpenSTA's path sigma along each end's switching path beside a 200-sample all-device Monte Carlo of each whole case, and an end outside its interval must stand on ``signoff/pending`` as a ``miss:path-sigma-`` row with both figures, or the command fails.
     - ``reports/path_sigma.md`` of run full-20261220-r7, the rows of ``signoff/pending``, and ``tests/test_paths.py`` (an outside end without a row fails, with a row passes, a row for an inside end is reported).
   * - 35
     - OpenSTA's worst path to an end need not be the path that switches it. At a reconvergent gate whose inputs both move to the controlling value, the gate switches on the earlier input while OpenSTA's max analysis takes the later one. On the fan-out case the worst path to y3 on the rising launch was 12.9 % (tt) to 17.0 % (ff) later than ngspice, an error of STA's and not of the library.
     - high
     - Every end is compared along the path that switches it in ngspice. OpenSTA lists every distinct path to each end, ngspice measures the last crossing of every net on them in a deck a launch, and at each gate the input whose crossing sets the output to its final level, by the kit's ``function`` strings, is followed back to the input. The listed path with those pins is judged, and OpenSTA's worst path is printed beside it. An end whose switching path is not among the listed ones, with the list at its cap, fails as undecided.
     - ``tests/test_paths.py`` (a NAND whose two inputs fall or rise, in both orders, a glitching MAJIxp5, an unlisted switching path at and under the cap, a net without a crossing, pre-launch levels through a constant-driven cell, an end whose edge disagrees with the cells' functions) and ``reports/paths.md``, which lists every gate with more than one switching input and the input that switched it.
   * - 36
     - Pin capacitance up to the delay threshold lies more than 1.35 times below the charge over the whole swing on some pins, which sign-off's check of the pin capacitance does not accept. In a first build of run full-20261220-r7 INVx1_R's ``fall_capacitance`` at ss was 0.4242 fF against sign-off's 0.5731 to 0.574 fF, and NAND3xp33's A, AOI22xp5's B2 and MAJIxp5's A reached 1.33 to 1.46.
     - medium
     - ``rise_capacitance`` and ``fall_capacitance`` never go below the largest charge over the whole swing of that edge divided by ``capacitance.whole_swing_ratio`` (1.33). The floor also made the worst optimistic timed path 1 % less so (ss, falling launch to y1, -9.68 % to -8.68 %).
     - signoff's arcs check of run full-20261220-r7 (874 of 874) and ``tests/test_nominal.py::test_threshold_charge_stays_inside_the_whole_swing_ratio`` (just inside, just past, far past, both orders of the states).
   * - 37
     - Two inputs of a reconvergent gate that switch within a few ps of each other (multi-input switching) drive the output faster than the tables of one switching input say. On the rising launch of the fan-out case the two falling inputs of NAND3xp33 u9 cross 0.9 ps apart, and the end y2 arrives in ngspice 7.7 % (tt), 6.4 % (ss) and 8.5 % (ff) before OpenSTA along its switching path. In scratch decks outside the project's runs, with the gate's other input held at its level before the launch, the same end on the fragments of run full-20261220-r6 read +8.3 % against +14.8 % with both inputs switching.
     - medium
     - None: NLDM tables have one switching input, like the kit's. The timed-path gate stays at 10 % and catches a larger error.
     - The timed paths of ``make check``, with 1.5 % of room at ff, and ``reports/paths.md``.
   * - 38
     - No lumped load matches both the delay and the output slew of a driver with real receivers. The receivers' late Miller charge stretches the top of the driver's swing, so the load that matches the slew is 15 % above the one that matches the delay on average, and the capacitance up to the delay threshold makes a driver with four receivers switch up to 38 % too fast, so the next stage reads optimistic. On the fan-out case the falling launch to y1, behind a net with four receivers, reads 7.0 % (tt), 8.7 % (ss) and 5.8 % (ff) early.
     - medium
     - None in the NLDM library. The charge over the input's own transition, between the two, moved the worst end the other way, past 10 % at ff on y2, in a one-off estimate outside the project's runs (the study's mean capacitances written into copies of the fragments of run full-20261220-r6). A receiver model with separate capacitances before and after the threshold is not built.
     - The timed paths of ``make check``, with 1.3 % of room at ss, and ``reports/capacitance.md`` (the two-stage error of each convention).
   * - 39
     - ngspice's direct Newton iteration can stop at an operating point far off the rails and take it as converged. NAND2xp33_R at tt with both inputs high and +150 mV on MM1 (the ranking's +6 sigma) put its internal nodes at -3e17 V. At 10 ps the transient then failed in its first picosecond at every step, and at 160 ps and 23.04 fF it was still running after five minutes. The same deck at +140 and +160 mV ran normally.
     - high
     - Before a deck runs, its operating point runs alone, and a node more than half of vdd beyond either rail refuses it. The deck then runs with ``.option noopiter``, so that gmin stepping finds the operating point. The option is written only into a deck that needed it, so no other deck or cache entry changes. Decks cached before the check (run full-20261220-r7 and earlier) were not checked, and stand on the gates that they passed. The second ngspice run costs 0.28 to 0.40 times the transient deck when both are timed bare on one core (BUFx8_R 124 against 441 ms, INVx1_R 26 against 65 ms, ten runs each), and 0.7 to 1.1 times it with the runner's own work around each run. The two were not merged into one process, because that changes the text and cache key of every deck and would have sent the R flavour's decks cold with the L run.
     - ``tests/test_operating_point.py`` runs the NAND2xp33_R decks at +140, +150 and +160 mV with ngspice: the plain deck at +150 mV is refused off the rails and stops on its timestep, and the deck by gmin stepping lies between its neighbours within 1e-6. ``tests/test_runner.py`` holds the band's edges in both directions, the farthest node in both orders, a garbled operating point line, and an operating point off the rails twice, which fails.
   * - 40
     - NAND2xp33_R at ss, 40 ps and 23.04 fF rises through its one-fin pmos in about 1 ns (the kit's table has 982 ps) and reaches 98 % of its rail after about 1.7 ns, so the nominal deck failed after two doublings of its 400 ps hold.
     - medium
     - ``window.window_doublings`` is 3. A doubling runs only where a deck failed, so every deck that passed before and its cache entry stay the same.
     - The refinement of NAND2xp33_R at ss in run full-20261221-r8, and the planted fault ``fin-scaling`` of ``signoff/irva.toml``, which now reads "after 3 window doublings".
   * - 41
     - A committed fragment with a whole timing arc deleted, or with a row divided by 10, passed ``irva stale`` and ``irva library`` and was merged, because only the inputs digest was checked.
     - high
     - Every fragment carries in its comment the SHA-256 of the rest of its text (``content:``). ``irva stale``, ``irva library`` and every merge refuse a fragment whose text does not match it, or that has no such line.
     - ``tests/test_liberty.py::test_edited_fragment_fails_its_content_digest`` (a deleted arc, a row divided by 10, one digit, the run line), ``::test_merge_refuses_a_tampered_fragment``, and ``tests/test_inputs.py::test_stale_fails_an_edited_fragment``.
   * - 42
     - ABC cannot map onto the six cell kinds (design review finding 13, case 29).
     - high
     - NAND2xp33 joins the cell list in every flavour, and NAND2xp33_R went through every step in run full-20261221-r8: NLDM at three corners on refined indices, ranking, grids, ``ocv_sigma`` at tt, the Monte Carlo and every sigma gate at the check point of both side states, the midpoints and the read-back. BUFx8 and NAND2xp33 are instantiated by hand in ``tests/cases/mapping.v``, because ABC does not buffer and did not choose NAND2xp33 for the trial adder.
     - ``irva map`` in ``make check`` on every merged library, ``tests/test_mapping.py``, and the sigma gates and signoff of run full-20261221-r8.
   * - 43
     - A mapping proof that reads its cells' logic from the library that ABC mapped with proves a wrong ``function`` string against itself (design review finding 17).
     - high
     - The proof reads the logic of every cell in the mapped netlist from the kit's Liberty of the same flavour and corner, and proves the netlist against the design synthesised to Yosys's own gates with ``equiv_make``, ``equiv_simple``, ``equiv_induct`` and ``equiv_status -assert``.
     - ``tests/test_mapping.py::test_wrong_function_fails_the_proof``, which flips XOR2xp5's ``function`` to XNOR only in the copy that ABC maps with, and must see the proof fail.
   * - 44
     - ABC leaves out kinds that it does not need, so "every kind used" failed on the trial mapping, and it may choose differently on each library (design review finding 18).
     - high
     - BUFx8 and NAND2xp33 are instantiated by hand. The check fails on a kind of the library that appears nowhere in the mapped netlist, naming it, and prints for each library the kinds that ABC chose apart from the hand instances.
     - ``tests/test_mapping.py::test_kind_nowhere_fails_naming_it``, ``::test_kind_nowhere_names_it`` and ``::test_hand_instances_are_counted_apart``.
   * - 45
     - A cell left out of a library for a gate miss would have failed CI through the timed paths and the mapping, which need every kind (design review finding 19).
     - high
     - ``irva paths`` times each case on one flavour's library at a time, and ``irva map`` maps onto each library. A case whose netlist needs a cell that the library does not hold is not run with it, and a line names the case, the library and the cell. The mapping needs BUFx8 and NAND2xp33, placed by hand, and INVx1, without which ABC fails. The left-out cell's row on ``signoff/pending`` must name each case that it blocks (``chain``, ``fanout``, ``mapping``), or the command fails naming the row. A configured cell absent from a library with no presence row fails, whether or not a case needs it. Only whole cells are left out.
     - ``tests/test_paths.py::test_a_case_that_needs_a_left_out_cell_is_blocked_and_named`` and ``tests/test_mapping.py::test_a_library_without_a_needed_cell_is_not_mapped_and_is_named``, each on a copy of a library with one cell cut out: the case is not run and is named, a row that names it passes, a row that does not (``chains`` for ``chain``) fails, and no row fails. ``::test_a_left_out_cell_without_its_row_fails_where_no_case_needs_it`` and ``::test_a_library_without_a_cell_the_mapping_can_do_without_is_mapped``.
   * - 46
     - The joint level counted every comparison of the run. Three flavours bring m to about 350, and 100,000 bootstrap resamples leave 10 in each tail only up to m = 249, so ``irva library`` would have stopped after every deck had run (design review finding 20).
     - medium
     - The library's claim is made per library, so m counts one flavour's comparisons and each flavour has its own joint level. Before any deck, ``irva characterise``, ``check-point``, ``gates`` and ``library`` count each configured flavour's comparisons from the kit Liberty's side states and refuse a resample count that leaves fewer than 10 in a tail, naming the file and line of ``bootstrap_resamples``.
     - ``tests/test_config.py::test_library_just_past_the_resamples_is_refused`` (m = 249 passes and 250 fails at 100,000, computed from ``intervals.resamples_needed``, with unequal flavours in both orders), ``::test_too_few_resamples_stop_the_command_first`` (each command exits before its first deck), ``::test_missing_or_garbled_resamples_are_refused``, and ``tests/test_sigmagates.py::test_joint_level_of_each_flavour`` (records of R and L, whose levels differ from the whole run's).
   * - 47
     - Tables that passed at every midpoint read up to 5.6 % fast between them (INVx1_R at ff, 152.5 ps, 12.24 fF).
     - high
     - Quarter points and geometric midpoints are checked too, inside cells as well; refinement adds the worst miss.
     - ``tests/test_between_points.py``, ``tests/test_nominal.py``, ``reports/midpoints.md``.
