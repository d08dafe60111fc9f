# Reports

Every file in this folder comes from the run named `full-20261220-r6`. `irva report` (`irva/reports.py`) wrote all but the kit error files and `path_sigma.md`. `run.md` explains the figures, `midpoints.md` gives the worst midpoint of every table, `distribution.md` gives the tails at the check point, `montecarlo.md` sets the reconstruction beside the Monte Carlo with every sigma gate's figure, and the CSV files hold the full tables behind them. `irva histograms` (`irva/histograms.py`) wrote `kit_error.md` and its plots from signoff's reference tables, and `irva path-sigma` (`irva/paths.py`) wrote `path_sigma.md`, OpenSTA's path sigma of the timed-path chain beside its Monte Carlo.
