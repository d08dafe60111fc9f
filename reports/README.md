# Reports

Every file in this folder but `capacitance.md` comes from the run named `full-20261221-r10`. `irva report` (`irva/reports.py`) wrote all but the kit error files, `paths.md`, `path_sigma.md` and `capacitance.md`. `run.md` explains the figures of every flavour, `midpoints.md` gives the worst point between the grid points of every table, `distribution.md` gives the tails at the check point, `montecarlo.md` sets the reconstruction beside the Monte Carlo with every sigma gate's figure, `flavours.csv` sets the flavours side by side at the check point, and the other CSV files hold the full tables behind them. `irva histograms` (`irva/histograms.py`) wrote `kit_error.md` and its plots from signoff's reference tables. `irva paths --report` (`irva/paths.py`) wrote `paths.md`, every end of every timed-path case against ngspice, and `irva path-sigma` wrote `path_sigma.md`, OpenSTA's path sigma of each case beside its Monte Carlo. `capacitance.md` comes from its own run, named in it, of `tools/capacitance_study.py`, the measurement that chose the pin capacitance convention.
