# Reports

Every file in this folder was written by `irva report` (`irva/reports.py`) from the run named `full-20261220-mc`. `run.md` explains the figures, `distribution.md` gives the tails at the check point, `montecarlo.md` sets the reconstruction beside the Monte Carlo with every sigma gate's figure, and the CSV files hold the full tables behind them.
