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

Pin capacitance is the charge that the input source delivers over each edge, divided by the swing, averaged over every state and point that drives the pin. `max_capacitance` is the largest load measured and each input's `max_transition` the largest slew, so no lookup runs past our own tables.

A corner's supply and temperature in `config/irva.toml` must equal the `nom_voltage` and `nom_temperature` of the kit Liberty whose header the library takes, or the run stops.

## Ranking, sampling and reconstruction

At every point of the sigma grid, each transistor alone is set to -6 and +6 of its own sigma. The score is the absolute change of delay, and separately of transition, for each output edge. Ties go by transistor name. The two top transistors of each edge and kind are swept on a 7x7 grid over plus and minus 6 sigma, and kinds that rank the same pair share one grid.

The grid is interpolated by a bicubic spline (scipy `RectBivariateSpline`) and extended linearly beyond the grid from the last interval. Equations 1 to 3 of Section 3.1 are integrated in volts over plus and minus 8 sigma. The failure probability is found by locating, along each line of a Gauss-Legendre rule, every crossing of T_max on the spline, so no cell of a mesh is counted whole. Each failure probability is printed with the share that lies beyond the 6-sigma grid.

The `ocv_sigma` entry of a group is the reconstructed sigma of the slowest side state that the group allows at that point, by the nominal delay of the same edge.

## Tables between their points

| Tables | Check | Limit | Refinement |
|---|---|---|---|
| NLDM, every corner | bilinear value against a direct run at every interval midpoint and cell centre | 5 % or 2 ps | `irva refine` adds the midpoint of each failing interval to its axis, at most 3 rounds |
| `ocv_sigma`, tt | bilinear sigma against a direct reconstruction at the same points | 5 % or 0.667 ps | the same, at most 2 rounds |

The sigma floor is the NLDM floor taken at 3 sigma. Transition sigma can pass through nearly zero where the input ramp sets the output slope, and there its relative error between points is large while its absolute error is small. In run full-20261219 the worst such midpoint was NAND3xp33's C->Y rise transition sigma at 100 ps and 1.44 fF, 0.217 ps direct against 0.645 ps between points (`reports/midpoints.csv`).

## Limits of this release

- Sigma is built at tt only. The ss and ff libraries carry NLDM tables alone.
- Monte Carlo, the sigma gates against it, the off-grid check of the surface, head room and the temperature and supply sweep are not built yet, and stand on `signoff/pending`.
- Leakage and internal power are not characterised, so the written cells carry no `leakage_power` or `internal_power` group.
