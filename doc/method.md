# Method notes

We follow "Variability-Aware Static Latch Modeling" (Sections 2.2 to 3.1) on standard cells instead of a latch. This note gives the choices that the report leaves open and the numbers that the checks depend on. Every number lives in `config/irva.toml`.

## Netlist and threshold shift

The kit's extracted `.sp` is read with its `PM_` subcircuits. Each device line is renamed to start with N and loses `W=`, because BSIM-CMG under OSDI takes `nfin`. Fingers with the same polarity and the same nets at gate and both ends are one transistor, named as in the kit's `.cdl`, and the grouping must match the `.cdl` in count and nfin sums.

Every finger gets a DC source in series with its gate, driven by the parameter `dvt_<transistor>` of the subcircuit. The nmos gate sits `dvt` below its net and the pmos gate `dvt` above, so a positive shift weakens both. The sigma of a transistor follows the area law of Section 2.2 with fins for width:

    sigma = sigma0 * sqrt(20 nm * 1 fin / (L * nfin))

`sigma0_mV` is an assumed figure per flavour (25 mV), and every sigma table scales with it.

The L flavour takes the same 25 mV, and nothing was measured or extracted for it. The figure rests on how the kit sets the flavours apart. Its `nmos_lvt` and `pmos_lvt` cards in `7nm_TT.pm` differ from the RVT ones in the gate work function (`phig` 4.307 against 4.372 eV for the nmos, 4.8681 against 4.8108 eV for the pmos), in `dvt1`, `eta0`, `u0` and `deltavsat`, and for the pmos in `toxg` (1.85 against 1.9 nm). Fin doping (`nbody`) and `toxp` are the same. The threshold of each flavour is thus set by the gate metal on the same fin, and we assume that its random part is the same. The kit publishes no mismatch figure for any flavour. Where the work function's own grain sets the spread, a different metal stack could change it either way, so an L sigma table carries the same assumption as an R one and no more.

## Decks and measurements

A measurement of one side state at one slew and load takes two decks, one for each input edge. Each deck holds one copy of the cell, starts from its DC operating point, and ramps the input once, up or down. Delay runs from the input's 50 % to the output's 50 %, and transition from 10 % to 90 %, as the kit's header gives them. The ramp is straight and its 10 to 90 % time is the table's slew.

| Deck | Hold after the edge | Time step |
|---|---|---|
| nominal | 400 ps, doubled at most three times where a measure fails or the output has not settled to 2 % of its rail | 1 ps |
| ranking, grid, probe | 1.5 times the settling time of the nominal run at that point, doubled the same way | the faster of the point's input ramp and output transitions over 100, at least 1 ps |

The decks of earlier runs ramped the input up and then down in one transient, and started the second edge once the output was within 2 % of its rail. That was not settled. BUFx8_R's output was still 1.6 % short of its rail at 10 ps and 184.32 fF, and the falling output's delay read 106.79 ps against 108.79 ps from the DC operating point (design review finding 14). A tighter rule on the output alone does not cure it, because floating internal nodes keep the charge of the first edge far longer than the output. At 160 ps and 1.44 fF, AOI22xp5_R's rising output after a falling input read 0.48 % fast with a hold of 400 ps, and still 0.22 % fast after 4.8 ns. XOR2xp5_R with B = 1 read 0.12 % fast after 2.4 ns, with its output settled to 0.001 %. A deck for each edge costs 0.91 to 1.25 times the two-edge deck on INVx1, AOI22xp5, XOR2xp5 and BUFx8 (one timing on a shared machine). `tests/test_settle.py` holds every edge at the slowest points of BUFx8_R and XOR2xp5_R (largest load, 10 and 160 ps, tt and ss) to a reference deck of the same edge alone with a 3 ns hold, which the test writes itself, within 0.1 %.

Before a deck runs, its DC operating point runs alone (the same deck with `.op` for `.tran` and no measures). ngspice's direct Newton iteration can stop at a point far off the rails and take it as converged. NAND2xp33_R at tt with both inputs high and +150 mV on the pmos of B (the ranking's +6 sigma) put its internal nodes at -3e17 V. The transient from there failed in its first picosecond at 10 ps, and at 160 ps it was still crawling after five minutes. A node more than half of vdd beyond either rail refuses the operating point, and the deck then runs with `.option noopiter`, so that the operating point comes from gmin stepping alone. That deck gave delays and slews between those at +140 and +160 mV, which ran directly, within 1e-6 (`tests/test_operating_point.py`). The option appears only in a deck that needed it, so every other deck and its cache entry stay as they were. Decks cached before this check was added (run full-20261220-r7 and earlier) had no operating point check, and their results stand on the gates that they passed. The check is not cheap, because ngspice starts again and solves the operating point a second time. On one core at tt and 160 ps it took 61 ms against 57 ms for the transient deck of INVx1_R, and 212 ms against 310 ms for BUFx8_R (20 and 5 repeats, timed outside the project's runs). Running both in one ngspice process would change every deck's text, so it waits for the next cold run of the decks. Where ngspice stops with "Timestep too small", the step is halved, at most twice. A deck that still fails stops the run with its path. Nothing failed is cached, and no failed run gets a value.

Every deck carries, in comment lines under its title, the ngspice version, its `.spiceinit` and the SHA-256 of the model file, the OSDI library and the ngspice binary. The cache key is the SHA-256 of the whole deck text, so a change to any of them runs the deck again.

Each step renders its decks and reads the cache in the main process first, and only the decks that are not there go to the pool of workers, so a step served from the cache starts no worker. The pool's size defaults to the cores that the process may run on, as `nproc` counts them.

A cache entry holds the deck's SHA-256, its measurements, the warnings that ngspice printed and the SHA-256 of all of these. Both digests, the set of measures and their finite values are checked on every read. An entry that fails a check is named on standard error and the deck is run again, so an edited or truncated entry is never used.

ngspice prints every unrecognized parameter of a model card and carries on. The kit's cards hold four parameters that the OSDI build of BSIM-CMG does not know (`version`, `coremod`, `capmod`, `nseg`), listed in `ngspice.ignored_model_parameters`. Any other unrecognized or unknown parameter, and any value that did not parse, fails the deck with the file and line that ngspice names. ngspice reads a number up to its first stray character without a word (`2.1x4265` is 2.1 ohm), so every resistor and capacitor value, length and fin count of the kit netlist, and every parameter of the model file, is read by our own strict parser first, and a value that does not read whole stops the run with its file and line. The remaining warnings are counted per step and listed in the run report.

Each deck integrates the current of its input source over three windows: the whole edge, the input's own transition (10 to 90 %), and from the start of the ramp to the input's delay threshold (50 %). Each charge over the swing it covers is a capacitance. `rise_capacitance` and `fall_capacitance` take the charge up to the delay threshold, the mean of that edge over every state and point that drives the pin, but never less than the largest charge over the whole swing of that edge divided by `capacitance.whole_swing_ratio` (1.33). The pin has no capacitance range. `capacitance` keeps the charge over the whole swing, the larger edge's mean. `max_capacitance` is the largest load measured and each input's `max_transition` the largest slew, so no lookup runs past our own tables.

The convention was chosen by measurement (`reports/capacitance.md`, written by `tools/capacitance_study.py`). A driver (INVx1_R, and NAND3xp33_R) drove one to four real receivers of every kind and input pin in ngspice, and the lumped load that gave the same driver delay was found. Against that load, the charge up to the delay threshold, taken on a ramp of the path's own slew, read within 0.6 to 0.8 % rms at tt, ss and ff. The charge over the whole swing read 24 to 29 % high and the charge over the input's transition 6 to 7 % high, because a receiver takes its Miller charge after its input has passed 50 %, which is after the driver's delay is over. OpenSTA loads a driver with the sum of its receivers' pin capacitances and takes the upper end of a range on a max path, so the whole swing made every driver 10 to 11 % slow on average and up to 28 % slow, about 1 to 2 ps a stage (design review finding 15). With the new mean the driver's delay is off by +0.6 to +0.8 % on average and by -7.5 to +8.3 % at worst (XOR2xp5's B pin, whose two side states differ by up to 23 %).

No lumped capacitor matches both the delay and the output transition of a driver with real receivers: the load that matches the transition is 15 % larger on average, because the late Miller charge stretches the top of the swing. So the new convention makes a driver's output slew up to 38 % fast in the worst fan-out cases, and the next stage up to 7.5 ps optimistic. Over a driver and its next stage the error is -1.1 to +0.1 % on average (rms 2.1 to 2.8 %) against +4.6 to +5.2 % (rms 5.7 to 6.3 %) with the whole swing. signoff's own check of the pin capacitance, charge over the whole swing within a factor of 1.35, still applies to the written library, and the charge up to the threshold alone missed it: INVx1_R's `fall_capacitance` at ss was 0.4242 fF against signoff's 0.5731 to 0.574 fF, a factor of 1.353. The floor of 1.33 lifts the pins whose charge up to the threshold lies further below the whole swing, by up to 9 % (NAND3xp33's A on a rising input, whose ratio is 1.44 to 1.46 at every corner, and AOI22xp5's B2 and MAJIxp5's A at 1.33 to 1.40). On the timed paths of run full-20261220-r7 the floor moved the worst optimistic end, the fan-out case's falling launch to y1 at ss, from -9.68 % to the figure in the table below, and left the worst pessimistic end, the rising launch to y2 at ff, at +8.50 %.

A corner's supply and temperature in `config/irva.toml` must equal the `nom_voltage` and `nom_temperature` of the kit Liberty whose header the library takes, or the run stops.

## Ranking, sampling and reconstruction

At every point of the sigma grid, each transistor alone is set to -6 and +6 of its own sigma. The score is the absolute change of delay, and separately of transition, for each output edge. Ties go by transistor name. The two top transistors of each edge and kind are swept on a 7x7 grid over plus and minus 6 sigma, and kinds that rank the same pair share one grid.

The grid is interpolated by a bicubic spline (scipy `RectBivariateSpline`) and extended linearly beyond the grid from the last interval. Equations 1 to 3 of Section 3.1 are integrated in volts over plus and minus 8 sigma. The failure probability is found by locating, along each line of a Gauss-Legendre rule, every crossing of T_max on the spline, so no cell of a mesh is counted whole. Each failure probability is printed with the share that lies beyond the 6-sigma grid.

A group whose `when` allows several side states (the kit's default groups of AOI22xp5 and MAJIxp5, and XOR2xp5's `non_unate` default groups, which the kit's Liberty has at ff only) takes each table from the slowest of them at that point, in the table's own kind: a delay table from the state with the largest nominal delay of that output edge, and a transition table from the state with the largest nominal transition. Each `ocv_sigma` entry is the reconstructed sigma of the same state as its table. A transition taken from the slowest-delay state jumps where two states' delays cross: XOR2xp5's A->Y default group at ff gave a fall transition of 16.4 ps at 160 ps and 1.98 fF (state A|B=0, whose delay was larger there) beside 43.3 ps for A|B=1, and three rounds of refinement could not bring the table within its midpoint limit (design review case 28). The kit's own ff default group of XOR2xp5 is a copy of its `when B` group, faster in delay than `when !B`, so it is no guide here.

Requirement 3's distribution is kept for every state, point, edge and kind. The T_max sweep joins a uniform sweep of `cdf_points` points with the T_max at every decade of probability down to `tail_probability` (1e-9) on both sides, so it reaches P[T > T_max] of 1e-9 on the slow side and a CDF of 1e-9 on the fast side. The PDF is the derivative of the CDF on that sweep. T_max at a given failure probability is found by bisection on the integral itself. The sweeps are written to `build/char/<corner>/<cell>.sweep.csv` and plotted for every state at the check point.

On a surface whose contours turn back along the search axis, the outer Gauss-Legendre rule runs across the square-root kink where a contour turns, and the CDF on the fast side is off by up to 3 % at 1e-4 against a fine midpoint rule (`tests/test_reconstruction.py`, listed on `signoff/pending`). Delay surfaces rise with every shift, so they have no such contour. The Liberty sigma comes from the moments over the whole surface and is not affected.

## The L flavour

Run full-20261221-r10 characterised INVx1, NAND2xp33, NAND3xp33 and BUFx8 in L at three corners, with sigma at tt, on refined indices of their own. All 28 comparisons of the L library passed the two-device agreement at its joint level of 99.8214 % (m = 28), and so did its 28 library gate entries, 0 of 896 off-grid points and 0 of 28 paired draws missed, and every NLDM table between its grid points and every sigma midpoint was inside its limit. The read-back of the L tt library found 252 entries by liberty-parser and 504 by OpenSTA, none off by more than 0.1 %.

`reports/run.md` sets both flavours side by side at the check point. Every delay sigma of the four L cells is 0.84 to 0.92 times its R figure, while the mean falls further, to 0.59 to 0.81 times. Sigma over mean is therefore 1.04 to 1.53 times larger in L for every one of the 14 delay entries. The transition entries go both ways (L/R from 0.26 to 2.49), so no trend is stated for them. Those figures rest on the same assumed `sigma0_mV` of 25 mV for both flavours.

## Share of the sampled pair

The ranking runs give each transistor's linear sigma, its score over 12 (the span from -6 to +6 sigma). The pair's share of the linear variance is the sum of its two squared scores over the sum over every transistor, and the all-device estimate adds the other transistors' linear variance to the reconstructed sigma. Both stand beside every sigma in the reports, and every entry whose pair carries under 80 % is listed. The Liberty keeps the reconstruction of requirement 3. In run full-20261220-r7, as in the run before it, 28 of 1224 entries are under 80 %. 16 of them are transition entries of AOI22xp5 and 9 are transition entries of MAJIxp5 at 160 ps and 1.44 fF, at 67 to 78 %. The lowest is NAND3xp33 A->Y fall transition at 160 ps and 1.44 fF, where the pair (MM1, MM3) carries 59 % and the all-device estimate is 0.468 ps against 0.383 ps in the library. Every entry under 80 % at the check point still lies inside the library gate's bounds against the all-device Monte Carlo (`reports/montecarlo.md`).

## Monte Carlo at the check point

Requirement 4 runs at the check point, the largest slew with the smallest load of the cell's configured grid (160 ps and 1.44 fF for INVx1, NAND3xp33, AOI22xp5, XOR2xp5, MAJIxp5 and NAND2xp33, 160 ps and 11.52 fF for BUFx8), for every side state. Each mode takes 200 samples, and each sample is one deck that measures both edges, delay and transition.

- Two-device samples draw the two transistors of one sampled pair, and the others stay at zero. A state with several pairs (delay and transition, rise and fall) gets 200 samples a pair.
- All-device samples draw every transistor of the cell.
- The draws are standard normal numbers from numpy's PCG64. Each cell, state, mode and pair has a stream of its own, spawned from `seed` with a key taken from those names, so adding a cell moves no other cell's draws.
- The deck turns the draws into volts with its own SPICE expression of the area law, from each transistor's `l` and its fin counts summed over the fingers as the kit netlist writes them (`nfin_mm3={3+3+3+3+3+3+3+3}`). The grid path uses the Python law. The two share no code, and each deck reads its applied shifts back through `.measure ... param`, so the reports can print the largest difference between the two laws.

A deck holds one copy of the cell. `irva probe` times a Monte Carlo deck of every cell alone and as one of two copies in one transient (`reports/run.md`). In run full-20261220-r6, whose decks held both edges, two copies cost 0.84, 1.04, 0.98, 0.84, 0.99 and 1.00 times two decks for INVx1, NAND3xp33, AOI22xp5, XOR2xp5, MAJIxp5 and BUFx8, so we kept one copy a deck, and each sample stands alone in the cache. With a deck an input edge, run full-20261220-r7 measured 0.76, 0.88, 0.80, 0.89, 0.90 and 1.02 (5 repeats each, with no other run on the machine). By the plan's rule the Monte Carlo should then hold two copies a deck for the first five cells. It still holds one: the change alters every Monte Carlo deck, so it waits for the next full run and a quiet timing. The probe of run full-20261221-r9 was timed while two CI runs and a refinement used the other cores, so its ratios (0.51 to 1.20 over both flavours) are not a basis for that change. The probe of run full-20261221-r10 gave 0.73 to 1.13, timed while a CI run held two of the cores and, at its start, signoff's planted faults ran on the others, so it is no quiet timing either.

The reconstruction's failure probability is compared with the Monte Carlo's at T_max = mean + 1 sigma of the reconstruction (`montecarlo.t_max_sigmas`), where 200 samples can resolve it. The Monte Carlo share above T_max carries a Clopper-Pearson interval.

## Intervals

The interval of each Monte Carlo sigma is a studentized bootstrap on the log of the variance, with the standard error of each resample taken from its fourth moment, and a fixed seed per cell, state, mode and measure. On a lognormal of shape 0.3 (skewness 0.95, like a delay) at 200 samples and 95 %, 2000 seeded trials gave a coverage of 0.9335, against 0.9070 for a plain percentile interval and 0.923 for BCa (`tests/test_intervals.py` prints the first two). BCa also moves its upper end so far into the tail at the joint level that 100,000 resamples cannot reach it, while the studentized ends stay at the nominal tails.

Each library (one flavour at one corner) claims agreement for every arc at once, so each interval is taken at 1 - 0.05/m, where m counts the comparisons of that flavour (every state of every check point record of the flavour in the run, times delay and transition, rise and fall). Before its first deck, every command that runs decks or judges them counts m for each configured flavour from the side states of the kit Liberty, and refuses a `bootstrap_resamples` that leaves fewer than 10 resamples in a tail at the level of the largest library. Each plain 95 % interval is printed beside it, with the count outside and the count expected. At the joint level the interval still under-covers on skewed samples: at m = 16 it misses a lognormal's sigma in 0.60 % of 2000 trials against 0.31 % allowed, mostly above its upper end. This stands on `signoff/pending` as `miss:joint-interval-coverage`. A single far outlier among the 200 samples also widens the upper end a great deal (one value 12 sigma out gives an upper end 4.3 times sigma), so a sigma that is too high is harder to catch than one that is too low.

## Sigma gates

| Gate | Passes when |
|---|---|
| Two-device agreement | the reconstructed sigma lies inside the joint interval of the two-device Monte Carlo sigma of the same pair |
| Library against all devices | each `ocv_sigma` entry at the check point lies between the lower end of the all-device joint interval over sqrt(2) and its upper end |
| Unseen points, off-grid | the surface of each sampled pair at 8 threshold pairs between the grid lines, (+-5, +-5), (-1, 3), (1, -3), (3, 1) and (-3, -1) sigma, is within 5 % or 2 ps of a direct run, at the four corners of the sigma grid (the check point is one of them) |
| Unseen points, paired | the surface at every two-device draw, in volts of the Python law, is within 5 % or 2 ps of that draw's deck, whose volts come from the SPICE law |

The paired gate is free of sampling noise, so it catches a difference between the two area laws that the agreement gate could lose in its interval. The worst of each unseen-point gate is the point with the largest error over its allowed error.

`irva library` evaluates the gates over every check point record of its run, writes `build/gates/sigma.json`, and leaves a cell with a failing gate out of that corner's library. Its presence row must then stand on `signoff/pending`. `irva gates` prints the same table and exits with 1 on a miss, and the planted faults use it. For a single side state (`irva check-point`), the ranking, grid, reconstruction, Monte Carlo and off-grid runs are made at the check point only, and the library gate compares the reconstruction of the state with the entries of the `when` groups that hold it alone.

## Tables between their points

| Tables | Check | Limit | Refinement |
|---|---|---|---|
| NLDM, every corner | bilinear value against a direct run at the quarter, half and three-quarter points and the geometric midpoint of every interval, on every grid line of the other axis and at their 16 combinations inside each cell | 5 % or 2 ps | `irva refine` adds to its axis the slew or load of the worst failing point of each failing interval, both where that point lies inside a cell, at most 3 rounds |
| `ocv_sigma`, tt | bilinear sigma against a direct reconstruction at the middle of every interval and the centre of every cell | 5 % or 0.667 ps | the midpoint of each failing interval, at most 2 rounds |

In the long intervals (5.76 to 23.04 fF, a factor of 4, and 40 or 100 to 160 ps) the delay is concave, and the bilinear error can peak well away from the middle of an interval. The tables of run full-20261221-r9, which were checked at the midpoints alone, read 5.1 to 5.6 % fast against direct runs at an eighth to three eighths of the way along a load interval and three eighths to seven eighths of the way along a slew interval (`tests/test_between_points.py`). The sigma tables keep the midpoints alone, because each sigma point costs a ranking and a 7x7 grid of its own (about 170 decks).

The sigma floor is the NLDM floor taken at 3 sigma. Transition sigma can pass through nearly zero where the input ramp sets the output slope, and there its relative error between points is large while its absolute error is small. In run full-20261220-r7, as in the run before it, the largest relative error of such a midpoint was 373 % (INVx1's A->Y fall transition sigma at 100 ps and 3.6 fF, 0.31 ps off), and the largest absolute one 0.62 ps (NAND3xp33's A->Y rise transition sigma at 160 ps and 3.6 fF, `reports/midpoints.md`).

## Timed paths

We time two netlists of our own, the path cases of `[paths]`. Each has one switching input with a 40 ps ramp, side inputs held at 1 and 0 by ports (`constants`), and a lumped load on every output (`loads_ff`).

| Case | Cells | What it exercises |
|---|---|---|
| `chain` (`tests/cases/chain.v`) | 7 in series | every arc type that we write: INVx1 and NAND3xp33 (negative unate), AOI22xp5 at A1 with A2 = 1, B1 = 1, B2 = 0, XOR2xp5 in both senses (B = 0, then B = 1), MAJIxp5 at A with B = 1, C = 0, and BUFx8 (positive unate) driving 5.76 fF |
| `fanout` (`tests/cases/fanout.v`) | 19, four outputs | nets with 2, 3 and 4 receivers, two reconvergences at MAJIxp5 (u6, u13) and two at NAND3xp33 (u9, u15), plus the NAND3xp33 u16 whose two inputs both switch, XOR2xp5 with B held at 0 and 1 by ports (u3, u8) and through an INVx1 of a port (u7, u11), every cell kind on a timed path, BUFx8 driving 23.04 fF |

### OpenSTA

`irva paths` runs OpenSTA on each merged library through `sta/paths.tcl`, which sets the constants, the input slew and the loads, and lists for a rising and for a falling input every distinct path to every end (`-unique_paths_to_endpoint`), with its points. `paths.path_count` is the most paths listed to one end. A case whose outputs are not all reached from both launches fails, and so does an end with more paths than the cap. Where a constant holds a cell's output so that the input's edge stops at that cell, the command fails and names the constants that hold it with their keys and the configuration file (those whose flip alone frees the output, or else all in its fan-in), or the netlist where no levels of the constants free it. Nets carry no wire capacitance, so each stage's load is the sum of its receivers' `rise_capacitance` or `fall_capacitance`. The pins carry no capacitance range, whose upper end OpenSTA would take on a max path.

The delay calculator of OpenSTA 3.1.0 merges into an output's slew the slews of every timing group of the pin, also those whose `when` the constants make false and those of a pin tied to a constant (design review case 30). At u4/Y of the chain on the rising launch at tt, the falling slew read 20.93 ps, and 12.64 ps once only the live `!B` group is left. After the constants and loads are set, the script therefore disables every timing edge that OpenSTA's own constant propagation marks as disabled by a constant. A `non_unate` group is kept unless its from-pin is constant, because the mark is also set when the constants rule out only one of its senses. Our libraries write only unate groups. With this, every stage's delay and slew on the chain at tt equal a bilinear lookup of its live group's table to 0.001 ps on both launches, and the earlier `set_disable_timing -from` of the tied pins is no longer needed, since the outputs are the same with or without it at all three corners on both cases. Constants that reach a pin only through a cell (the XOR2xp5 of u7 and u11) are covered in the same way.

### ngspice

The same netlist runs in ngspice on the kit's transistors (the same subcircuits as the cell decks, with every shift at zero), with the same ramp and loads. Each launch edge has a deck of its own that starts from the DC operating point, with the input at 0 for a rising launch and at vdd for a falling one, and ramps once at t1. This is the rule of the cell decks, for the same reason: floating internal nodes keep the charge of an earlier edge for nanoseconds. Each end's arrival is measured from the input's 50 % to the end's last 50 % crossing in the direction that OpenSTA reports. The deck also measures the last 50 % crossing after t1, and the final level, of every net on any path that OpenSTA lists for that launch. A net that does not cross, or does not settle within 2 % of the rail that the cells' functions give it, doubles the hold as for the cell decks and fails the command after the last doubling.

### Switching path

A gate whose inputs both switch takes its delay from one of them. When both move to the controlling value the gate switches on the earlier input, but OpenSTA's max analysis takes the later one, so OpenSTA's worst path to an end need not be the path that switches it. We compare each end along the path that switches it in ngspice, found backwards from the end:

- Every net gets its level before and after the launch from the kit's `function` strings of the cells, evaluated from the constants and the input's level. A net whose cone holds only constants keeps its level.
- At the instance that drives a net, the inputs start at their levels before the launch. The inputs with a crossing are set to their final levels one at a time in the order of their last crossings, and the input whose crossing sets the output to its final level for the last time switches it. An input whose level changes but which has no crossing fails the case.
- The search follows that input's net to its driver, and so on to the input port.

The pins of the switching path must match a path that OpenSTA lists to the end, or the command fails. Where several listed paths have the same pins (two live timing groups of one arc), the latest by OpenSTA's own arrival is taken. An end that has as many listed paths as `paths.path_count` and none along its switching path is undecided and fails with the end named.

### Mapped netlists

The netlist that Yosys maps onto each merged library (`build/map/<library>.v`, after `paths.mapped.netlist`) is timed as well, on that library alone, since it was mapped onto that library and no other. A library whose mapped netlist is missing fails the command, which names the file, unless the library lacks a cell that the mapping needs (README, Mapping), in which case the netlist is not timed and the blocked mapping is named. The reader takes Yosys's `write_verilog -noattr` output: vector ports and wires (one net a bit, named `a[0]` as OpenSTA names them), escaped names, constants on pins, which are tied to the supplies in ngspice, and `assign` statements, which join their two sides into one net. Anything else fails with the file and line. A net name that ngspice cannot take has every other character replaced by an underscore, and two names that ngspice would fold together fail.

A mapped netlist has several inputs and outputs and no configured constants, so its paths are chosen by the command:

- OpenSTA lists the longest paths from any input for each launch edge, without constants, with every input ramped at 40 ps and every output loaded with `paths.mapped.load_ff` (5.76 fF). OpenSTA 3.1.0 enumerates the paths to an end only with the end edge of that end's worst path, so each end edge is listed in turn, `paths.mapped.listed_paths` (40) paths each.
- The listed paths are taken longest first by OpenSTA's own arrival. A path is taken once where several have the same pins, or end at ports that an assign joins (then at the port that names the net).
- Each path is searched for a vector: every input in the fan-in of its side pins (the stage inputs off the path) takes every combination of levels, at most `paths.mapped.vector_limit` (4096) of them, or the command fails with the path named. The kit's `function` strings give every net its level before and after the launch edge. A vector sensitizes the path when every net on it switches and every side pin keeps its level. The first vector in counting order that gives the end OpenSTA's edge is taken, or the first of all where none does. A path that no vector sensitizes is false, skipped and listed in the report.
- The first `paths.mapped.paths_per_launch` (5) sensitized paths of each launch edge are kept. Where one of OpenSTA's lists is full and its last path is longer than the last path kept, a longer path may lie beyond the list, so the choice is undecided and the command fails.

Each kept path then runs as a case of its own. Its start switches, the inputs of its vector are held as found and every other input at 0, which the path does not see, and OpenSTA lists the paths from the start to the path's end under these constants. ngspice runs one deck, and the end is compared along the path that switches it, as for the configured cases. With every side pin steady, the cells' logic leaves no other route to the end, so an end that switches along another route in ngspice is reported as such and compared along that route. A deck holds only the instances joined to the measured nets through nets that no input or constant holds, because every other instance sees only ideal sources and cannot move a measured net. The decks of a mapped netlist run `--jobs` at a time. `--cases-only` leaves the mapped netlists out, and the report says so.

### Gate and report

The bound is the specification's: OpenSTA along the switching path within 10 % of ngspice at every end of every case, launch and corner, and at the end of every kept path of each mapped netlist. A miss fails `make check` with the case, corner, launch, end, both arrivals and the error, and is never put on `signoff/pending`. `build/paths/CORNER.json` and, in `make`, `reports/paths.md` also keep OpenSTA's worst path to each end with its own error, which is not judged and shows the size of STA's reconvergence pessimism, and every gate on a switching path with more than one switching input, with the input that switched it. One path of the chain is also summed by hand in `tests/test_paths.py`, stage by stage from the committed tables.

The figures below come from `irva paths` on the merged libraries of run full-20261221-r10 (`reports/paths.md`), in percent of ngspice:

| Case | Launch | End | tt | ss | ff | Worst path tt | Worst path ss | Worst path ff |
|---|---|---|---|---|---|---|---|---|
| chain | rise | out | -0.10 | -1.27 | +2.86 | -0.10 | -1.27 | +2.86 |
| chain | fall | out | +0.04 | -1.71 | +1.59 | +0.04 | -1.71 | +1.59 |
| fanout | rise | y1 | -5.84 | -7.18 | -4.63 | -5.84 | -7.18 | -4.63 |
| fanout | rise | y2 | +7.79 | +6.57 | +8.48 | +7.79 | +6.57 | +8.48 |
| fanout | rise | y3 | +1.61 | +1.22 | +4.07 | +12.96 | +12.41 | +17.02 |
| fanout | rise | y4 | -4.00 | -4.72 | -3.44 | -3.89 | -4.19 | -1.83 |
| fanout | fall | y1 | -6.80 | -8.67 | -5.53 | -6.80 | -8.67 | -5.53 |
| fanout | fall | y2 | -4.62 | -6.11 | -3.84 | -4.62 | -6.11 | -3.84 |
| fanout | fall | y3 | -4.86 | -6.27 | -3.57 | +2.81 | +1.27 | +3.47 |
| fanout | fall | y4 | +3.26 | +2.39 | +3.22 | +3.26 | +2.39 | +3.22 |

The mapped netlist kept five sensitized paths of each launch edge at each corner and found no false one among them. On the R library its worst ends were -4.30 % (tt), -5.50 % (ss) and -3.48 % (ff), all on the falling launch to `sum_3`, and every kept path lay between -0.62 and -5.50 %. Every kept path is a carry path through INVx1, MAJIxp5 and XOR2xp5, so the mapped netlist times no arc of BUFx8, NAND2xp33, NAND3xp33 or AOI22xp5 in R.

The L library holds INVx1, NAND2xp33, NAND3xp33 and BUFx8 only, so the chain and the fan-out case are blocked for L, and their L rows are not measured. ABC mapped the adder onto the L library with INVx1 x18, NAND2xp33 x77 and NAND3xp33 x7, besides the hand-placed BUFx8 and NAND2xp33. Its worst ends were +1.76 % (tt), -2.33 % (ss) and +2.65 % (ff), on the kit's LVT transistors in ngspice.

The reconvergent gates switch on the same input at every corner. On the rising launch, u6 switches on B (the later of two rising inputs), u9 on B and u15 on B (the earlier of two falling inputs), and u16 on B (the later of two rising inputs). On the falling launch, u9 switches on A and u15 on B (the later of two rising inputs), and u16 on A (the earlier of two falling inputs). Along the switching path every end lies within 10 %, while OpenSTA's worst path to y3 on the rising launch, through the later input of u15, reads 12.4 to 17.0 % late. Two ends come closest to the bound, for reasons that NLDM tables cannot carry:

- The rising launch to y2 reads 6.6 to 8.5 % late. The two falling inputs of NAND3xp33 u9 cross 0.9 ps apart, and two pull-ups that turn on together raise the output faster than the table of one switching input says (design review case 37).
- The falling launch to y1 reads 5.5 to 8.7 % early. Its inverter u5 drives four receivers, whose capacitance up to the delay threshold gives the right delay but too fast an output slew, so the BUFx8 after it reads early (design review case 38).

The chain, whose stages each drive one receiver, lies within -1.71 and +2.86 % in run full-20261221-r10, against +6.2 to +9.0 % with the capacitance over the whole swing and the dead groups merged in run full-20261220-r6.

`irva path-sigma`, which runs in `make` and not in CI, sets OpenSTA's path sigma at tt beside a Monte Carlo of each whole case. In POCV mode OpenSTA reports each arrival as its mean plus the quantile (3) times its sigma, combined from the stages' `ocv_sigma` tables, so the path sigma is the difference over 3. The sigma of each end is taken along its switching path, found from the nominal decks of the case. The Monte Carlo draws every transistor of the netlist by the area law from a stream keyed by the case's top module and corner, runs 200 samples with both launch decks of a sample on the same draws, and gives the studentized bootstrap interval of each end's sigma at 95 %. `reports/path_sigma.md` names the run. The comparison is a measurement, not a gate. An end whose OpenSTA sigma lies outside its interval must stand on `signoff/pending` as `miss:path-sigma-CASE-LAUNCH-END` with both figures, or the command fails, and a row whose end has come inside is printed for removal. In run full-20261221-r10 four of the ten ends were inside their intervals and six were outside, every one of them below: OpenSTA's sigma was 1.799 and 1.978 ps on the chain against 1.975 and 2.258 ps, and 1.756 to 2.845 ps against 2.262 to 3.138 ps on the fan-out case's y1 on both launches, y2 on the falling launch and y4 on the rising one. OpenSTA adds the stages' sigmas as independent, while a stage's threshold shift also moves its output slew and so the next stage's delay (design review case 34). The four ends inside are y2 and y3 on the rising launch and y3 and y4 on the falling one.

## Kit error histograms

`irva histograms` plots, for each flavour and corner, the relative error 100 (ours - kit) / kit of every delay and transition entry of the written library against the kit's table at the same index. Both values come from signoff's `models/reference.CORNER.csv`, so the kit's tables are read once, by signoff, and our code does no interpolation of its own. The median of |error| over the CSV must agree with signoff's `kit_median_error_CORNER_plain_pct` within 0.01 %, which is the rounding of the CSV's six digits, or no plot is written. That figure spans every library of the corner, so each plot prints its flavour's own median, taken over that flavour's rows, with signoff's figure beside it. The second panel of each plot sets every single-state delay and slew item of signoff's arcs check against signoff's own ngspice run at that point. The plots and `reports/kit_error.md` name the run.

## Benchmark

Each invocation of `irva characterise` appends the cost of its steps to `build/char/CORNER/CELL.steps.jsonl`, and `reports/run.md` sums them for the run: decks run, decks cached, ngspice seconds, wall seconds, and the parallel efficiency, which is ngspice seconds over the sum of wall seconds times workers. A run served from the cache thus keeps the figures of the invocation that ran its decks. The decks of `irva refine` are outside this table, and a later step finds them in the cache. In run full-20261220-r7 `irva refine` ran first and took 131 minutes on 6 workers, so the nominal, ranking and grid decks of the run came from the cache. The steps then ran 42,000 Monte Carlo decks (efficiency 0.92) and 4,016 off-grid decks (0.86), on 2 to 4 workers a cell while other cells were still being refined. A second invocation of every target, after the pin capacitance floor was added, was served from the cache, and its wall time counts against the efficiency of those steps.

## Limits of this release

- Sigma is built at tt only. The ss and ff libraries carry NLDM tables alone.
- The L flavour holds INVx1, NAND2xp33, NAND3xp33 and BUFx8 in run full-20261221-r10. AOI22xp5, XOR2xp5 and MAJIxp5 in L are not characterised yet and stand on `signoff/pending`, and they block the L chain and fan-out cases. `irva path-sigma` runs on the R library alone. SL is not built.
- Head room and the temperature and supply sweep are not built yet, and stand on `signoff/pending`.
- Leakage and internal power are not characterised, so the written cells carry no `leakage_power` or `internal_power` group.
