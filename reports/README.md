# Reports

Every file in this folder was written by `irva report` (`irva/reports.py`) from the run named `full-20261220`. `run.md` explains the figures, `distribution.md` gives the tails at the check point, and the CSV files hold the full tables behind them.
