# Path sigma of run full-20261221-r10

Written by `irva path-sigma` (`irva/paths.py`) in the run named `full-20261221-r10`. The cases `tests/cases/chain.v`, `tests/cases/fanout.v` at corner tt: OpenSTA's path sigma in POCV mode along the path that switches each end in the nominal ngspice decks, combined from the `ocv_sigma` tables of `irva_asap7_R_tt.lib`, beside a Monte Carlo of each whole netlist in ngspice with every transistor drawn by the area law, 200 samples of one deck a launch edge each, and the studentized bootstrap interval of the Monte Carlo sigma at 95 %. An end outside its interval stands on `signoff/pending` as `miss:path-sigma-CASE-LAUNCH-END`. Path sigma runs on flavour R alone, because such a row names no flavour.

| case | transistors | decks | cached |
|---|---|---|---|
| chain | 50 | 400 | 0 |
| fanout | 124 | 400 | 0 |

| case | launch | end | edge | sta_mean_ps | sta_sigma_ps | montecarlo_mean_ps | montecarlo_sigma_ps | interval_ps | inside |
|---|---|---|---|---|---|---|---|---|---|
| chain | fall | out | rise | 132.76 | 1.978 | 132.94 | 2.258 | [2.060, 2.492] | no |
| chain | rise | out | fall | 118.29 | 1.799 | 118.49 | 1.975 | [1.807, 2.185] | no |
| fanout | fall | y1 | rise | 101.18 | 1.807 | 108.90 | 2.360 | [2.156, 2.623] | no |
| fanout | fall | y2 | rise | 112.74 | 2.180 | 118.63 | 2.511 | [2.300, 2.757] | no |
| fanout | fall | y3 | fall | 108.10 | 1.981 | 114.17 | 2.161 | [1.947, 2.518] | yes |
| fanout | fall | y4 | fall | 128.19 | 2.585 | 124.46 | 2.488 | [2.277, 2.754] | yes |
| fanout | rise | y1 | fall | 90.37 | 1.756 | 96.05 | 2.262 | [2.063, 2.523] | no |
| fanout | rise | y2 | fall | 91.83 | 1.816 | 85.41 | 1.772 | [1.604, 1.983] | yes |
| fanout | rise | y3 | rise | 89.12 | 1.851 | 87.96 | 1.749 | [1.580, 1.968] | yes |
| fanout | rise | y4 | rise | 133.41 | 2.845 | 139.51 | 3.138 | [2.850, 3.501] | no |
