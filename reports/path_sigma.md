# Path sigma of run full-20261220-r6

Written by `irva path-sigma` (`irva/paths.py`) in the run named `full-20261220-r6`. The chain of `tests/cases/chain.v` at corner tt: OpenSTA's path sigma in POCV mode, combined from the `ocv_sigma` tables of `irva_asap7_R_tt.lib`, beside a Monte Carlo of the whole chain in ngspice with every one of its 50 transistors drawn by the area law, 200 samples of one deck each (200 served from the cache), and the studentized bootstrap interval of the Monte Carlo sigma at 95 %. This is a measurement, not a gate.

| launch | end | edge | sta_mean_ps | sta_sigma_ps | montecarlo_mean_ps | montecarlo_sigma_ps | interval_ps | inside |
|---|---|---|---|---|---|---|---|---|
| fall | out | rise | 142.37 | 2.128 | 132.43 | 2.244 | [2.046, 2.476] | yes |
| rise | out | fall | 127.93 | 1.939 | 118.49 | 1.975 | [1.807, 2.184] | yes |
