# Method notes

We follow "Variability-Aware Static Latch Modeling" (Sections 2.2 to 3.1) on standard cells instead of a latch. This note gives the choices that the report leaves open and the numbers that the checks depend on. Every number lives in `config/irva.toml`.

## Netlist and threshold shift

The kit's extracted `.sp` is read with its `PM_` subcircuits. Each device line is renamed to start with N and loses `W=`, because BSIM-CMG under OSDI takes `nfin`. Fingers with the same polarity and the same nets at gate and both ends are one transistor, named as in the kit's `.cdl`, and the grouping must match the `.cdl` in count and nfin sums.

Every finger gets a DC source in series with its gate, driven by the parameter `dvt_<transistor>` of the subcircuit. The nmos gate sits `dvt` below its net and the pmos gate `dvt` above, so a positive shift weakens both. The sigma of a transistor follows the area law of Section 2.2 with fins for width:

    sigma = sigma0 * sqrt(20 nm * 1 fin / (L * nfin))

`sigma0_mV` is an assumed figure per flavour (25 mV), and every sigma table scales with it.

## Decks and measurements

One deck holds one copy of the cell at one side state, slew and load. The input ramps up and then down, so both output edges come from one transient. Delay runs from the input's 50 % to the output's 50 %, and transition from 10 % to 90 %, as the kit's header gives them. The ramp is straight and its 10 to 90 % time is the table's slew.

| Deck | Hold after each edge | Time step |
|---|---|---|
| nominal | 400 ps, doubled at most twice where a measure fails or the output has not settled to 2 % of its rail | 1 ps |
| ranking, grid, probe | 1.5 times the settling time of the nominal run at that point, doubled the same way | the faster of the point's input ramp and output transitions over 100, at least 1 ps |

Where ngspice stops with "Timestep too small", the step is halved, at most twice. A deck that still fails stops the run with its path. Nothing failed is cached, and no failed run gets a value.

Every deck carries, in comment lines under its title, the ngspice version, its `.spiceinit` and the SHA-256 of the model file, the OSDI library and the ngspice binary. The cache key is the SHA-256 of the whole deck text, so a change to any of them runs the deck again.

A cache entry holds the deck's SHA-256, its measurements, the warnings that ngspice printed and the SHA-256 of all of these. Both digests, the set of measures and their finite values are checked on every read. An entry that fails a check is named on standard error and the deck is run again, so an edited or truncated entry is never used.

ngspice prints every unrecognized parameter of a model card and carries on. The kit's cards hold four parameters that the OSDI build of BSIM-CMG does not know (`version`, `coremod`, `capmod`, `nseg`), listed in `ngspice.ignored_model_parameters`. Any other unrecognized or unknown parameter, and any value that did not parse, fails the deck with the file and line that ngspice names. ngspice reads a number up to its first stray character without a word (`2.1x4265` is 2.1 ohm), so every resistor and capacitor value, length and fin count of the kit netlist, and every parameter of the model file, is read by our own strict parser first, and a value that does not read whole stops the run with its file and line. The remaining warnings are counted per step and listed in the run report.

Pin capacitance is the charge that the input source delivers over each edge, divided by the swing, averaged over every state and point that drives the pin. `max_capacitance` is the largest load measured and each input's `max_transition` the largest slew, so no lookup runs past our own tables.

A corner's supply and temperature in `config/irva.toml` must equal the `nom_voltage` and `nom_temperature` of the kit Liberty whose header the library takes, or the run stops.

## Ranking, sampling and reconstruction

At every point of the sigma grid, each transistor alone is set to -6 and +6 of its own sigma. The score is the absolute change of delay, and separately of transition, for each output edge. Ties go by transistor name. The two top transistors of each edge and kind are swept on a 7x7 grid over plus and minus 6 sigma, and kinds that rank the same pair share one grid.

The grid is interpolated by a bicubic spline (scipy `RectBivariateSpline`) and extended linearly beyond the grid from the last interval. Equations 1 to 3 of Section 3.1 are integrated in volts over plus and minus 8 sigma. The failure probability is found by locating, along each line of a Gauss-Legendre rule, every crossing of T_max on the spline, so no cell of a mesh is counted whole. Each failure probability is printed with the share that lies beyond the 6-sigma grid.

The `ocv_sigma` entry of a group is the reconstructed sigma of the slowest side state that the group allows at that point, by the nominal delay of the same edge.

Requirement 3's distribution is kept for every state, point, edge and kind. The T_max sweep joins a uniform sweep of `cdf_points` points with the T_max at every decade of probability down to `tail_probability` (1e-9) on both sides, so it reaches P[T > T_max] of 1e-9 on the slow side and a CDF of 1e-9 on the fast side. The PDF is the derivative of the CDF on that sweep. T_max at a given failure probability is found by bisection on the integral itself. The sweeps are written to `build/char/<corner>/<cell>.sweep.csv` and plotted for every state at the check point.

On a surface whose contours turn back along the search axis, the outer Gauss-Legendre rule runs across the square-root kink where a contour turns, and the CDF on the fast side is off by up to 3 % at 1e-4 against a fine midpoint rule (`tests/test_reconstruction.py`, listed on `signoff/pending`). Delay surfaces rise with every shift, so they have no such contour. The Liberty sigma comes from the moments over the whole surface and is not affected.

## Share of the sampled pair

The ranking runs give each transistor's linear sigma, its score over 12 (the span from -6 to +6 sigma). The pair's share of the linear variance is the sum of its two squared scores over the sum over every transistor, and the all-device estimate adds the other transistors' linear variance to the reconstructed sigma. Both stand beside every sigma in the reports, and every entry whose pair carries under 80 % is listed. The Liberty keeps the reconstruction of requirement 3. In run full-20261220 one entry is under 80 %: NAND3xp33 A->Y fall transition at 160 ps and 1.44 fF, where the pair (MM1, MM3) carries 59 % and the all-device estimate is 0.468 ps against 0.383 ps in the library.

## Tables between their points

| Tables | Check | Limit | Refinement |
|---|---|---|---|
| NLDM, every corner | bilinear value against a direct run at every interval midpoint and cell centre | 5 % or 2 ps | `irva refine` adds the midpoint of each failing interval to its axis, at most 3 rounds |
| `ocv_sigma`, tt | bilinear sigma against a direct reconstruction at the same points | 5 % or 0.667 ps | the same, at most 2 rounds |

The sigma floor is the NLDM floor taken at 3 sigma. Transition sigma can pass through nearly zero where the input ramp sets the output slope, and there its relative error between points is large while its absolute error is small. In run full-20261220 the worst such midpoint was NAND3xp33's C->Y rise transition sigma at 100 ps and 1.44 fF, 0.217 ps direct against 0.645 ps between points (`reports/midpoints.csv`).

## Limits of this release

- Sigma is built at tt only. The ss and ff libraries carry NLDM tables alone.
- Monte Carlo, the sigma gates against it, the off-grid check of the surface, head room and the temperature and supply sweep are not built yet, and stand on `signoff/pending`.
- Leakage and internal power are not characterised, so the written cells carry no `leakage_power` or `internal_power` group.
