# Reports

Every file in this folder comes from the run named `full-20261220-r6`. `irva report` (`irva/reports.py`) wrote all but the kit error files. `run.md` explains the figures, `midpoints.md` gives the worst midpoint of every table, `distribution.md` gives the tails at the check point, `montecarlo.md` sets the reconstruction beside the Monte Carlo with every sigma gate's figure, and the CSV files hold the full tables behind them. `irva histograms` (`irva/histograms.py`) wrote `kit_error.md` and its plots from signoff's reference tables.
