# Timed paths of run full-20261220-r7

Written by `irva paths --report` (`irva/paths.py`) in the run named `full-20261220-r7`. Each case's netlist is timed by OpenSTA on the Liberty files below and run in ngspice on the kit's transistors, one deck a launch edge. The error is OpenSTA over ngspice, less one.

`sta_ps` and `error_pct` are OpenSTA's arrival along the path that switches the end in ngspice, and every end of both launch edges must lie within 10 % of ngspice on it. `worst_sta_ps` and `worst_error_pct` are OpenSTA's worst path to the end, which takes the later input of a reconvergent gate where the gate switches on the earlier one. They are given for information and are not judged.

| corner | libraries |
|---|---|
| tt | `build/lib/tt/irva_asap7_R_tt.lib` |
| ss | `build/lib/ss/irva_asap7_R_ss.lib` |
| ff | `build/lib/ff/irva_asap7_R_ff.lib` |

## Worst end

| case | corner | launch | end | edge | sta_ps | ngspice_ps | error_pct | within |
|---|---|---|---|---|---|---|---|---|
| chain | tt | fall | out | rise | 133.07 | 132.71 | +0.27 | yes |
| chain | ss | fall | out | rise | 195.10 | 198.58 | -1.75 | yes |
| chain | ff | rise | out | fall | 87.39 | 84.71 | +3.16 | yes |
| fanout | tt | rise | y2 | fall | 91.77 | 85.19 | +7.72 | yes |
| fanout | ss | fall | y1 | rise | 145.96 | 159.83 | -8.68 | yes |
| fanout | ff | rise | y2 | fall | 67.97 | 62.64 | +8.50 | yes |

## Every end

| case | corner | launch | end | edge | stages | sta_ps | ngspice_ps | error_pct | within | worst_sta_ps | worst_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| chain | tt | fall | out | rise | 7 | 133.07 | 132.71 | +0.27 | yes | 133.07 | +0.27 |
| chain | tt | rise | out | fall | 7 | 118.72 | 118.41 | +0.26 | yes | 118.72 | +0.26 |
| chain | ss | fall | out | rise | 7 | 195.10 | 198.58 | -1.75 | yes | 195.10 | -1.75 |
| chain | ss | rise | out | fall | 7 | 175.91 | 178.20 | -1.28 | yes | 175.91 | -1.28 |
| chain | ff | fall | out | rise | 7 | 97.31 | 95.59 | +1.79 | yes | 97.31 | +1.79 |
| chain | ff | rise | out | fall | 7 | 87.39 | 84.71 | +3.16 | yes | 87.39 | +3.16 |
| fanout | tt | fall | y1 | rise | 4 | 100.98 | 108.56 | -6.99 | yes | 100.98 | -6.99 |
| fanout | tt | fall | y2 | rise | 5 | 112.51 | 118.19 | -4.80 | yes | 112.51 | -4.80 |
| fanout | tt | fall | y3 | fall | 5 | 107.93 | 113.62 | -5.01 | yes | 116.75 | +2.76 |
| fanout | tt | fall | y4 | fall | 5 | 128.12 | 124.15 | +3.19 | yes | 128.12 | +3.19 |
| fanout | tt | rise | y1 | fall | 4 | 90.20 | 95.97 | -6.01 | yes | 90.20 | -6.01 |
| fanout | tt | rise | y2 | fall | 5 | 91.77 | 85.19 | +7.72 | yes | 91.77 | +7.72 |
| fanout | tt | rise | y3 | rise | 5 | 89.05 | 87.71 | +1.53 | yes | 98.99 | +12.86 |
| fanout | tt | rise | y4 | rise | 6 | 133.29 | 138.96 | -4.08 | yes | 133.46 | -3.96 |
| fanout | ss | fall | y1 | rise | 4 | 145.96 | 159.83 | -8.68 | yes | 145.96 | -8.68 |
| fanout | ss | fall | y2 | rise | 5 | 165.23 | 176.12 | -6.18 | yes | 165.23 | -6.18 |
| fanout | ss | fall | y3 | fall | 5 | 158.49 | 169.11 | -6.28 | yes | 171.25 | +1.26 |
| fanout | ss | fall | y4 | fall | 5 | 190.14 | 185.72 | +2.38 | yes | 190.14 | +2.38 |
| fanout | ss | rise | y1 | fall | 4 | 130.79 | 140.96 | -7.21 | yes | 130.79 | -7.21 |
| fanout | ss | rise | y2 | fall | 5 | 132.59 | 124.58 | +6.43 | yes | 132.59 | +6.43 |
| fanout | ss | rise | y3 | rise | 5 | 129.87 | 128.38 | +1.16 | yes | 144.27 | +12.37 |
| fanout | ss | rise | y4 | rise | 6 | 200.65 | 210.71 | -4.77 | yes | 201.84 | -4.21 |
| fanout | ff | fall | y1 | rise | 4 | 75.10 | 79.77 | -5.84 | yes | 75.10 | -5.84 |
| fanout | ff | fall | y2 | rise | 5 | 82.23 | 85.53 | -3.86 | yes | 82.23 | -3.86 |
| fanout | ff | fall | y3 | fall | 5 | 79.76 | 82.72 | -3.58 | yes | 85.60 | +3.48 |
| fanout | ff | fall | y4 | fall | 5 | 93.04 | 90.11 | +3.25 | yes | 93.04 | +3.25 |
| fanout | ff | rise | y1 | fall | 4 | 66.98 | 70.56 | -5.08 | yes | 66.98 | -5.08 |
| fanout | ff | rise | y2 | fall | 5 | 67.97 | 62.64 | +8.50 | yes | 67.97 | +8.50 |
| fanout | ff | rise | y3 | rise | 5 | 66.75 | 64.12 | +4.11 | yes | 75.04 | +17.03 |
| fanout | ff | rise | y4 | rise | 6 | 95.40 | 98.82 | -3.46 | yes | 97.01 | -1.83 |

## Gates with more than one switching input

Each input is given with its last 50 % crossing in ngspice, in ps after the input port's.

| case | corner | launch | end | instance | switched by | inputs |
|---|---|---|---|---|---|---|
| fanout | tt | fall | y2 | u9 | A | B (n6) 48.32, A (n5) 63.47 |
| fanout | tt | fall | y3 | u15 | B | A (n13) 84.24, B (n11) 88.97 |
| fanout | tt | fall | y4 | u16 | A | A (n8) 71.71, B (n12) 75.51 |
| fanout | tt | rise | y2 | u6 | B | A (n2) 34.25, B (n4) 36.65 |
| fanout | tt | rise | y2 | u9 | B | B (n6) 50.32, A (n5) 51.22 |
| fanout | tt | rise | y3 | u15 | B | B (n11) 74.69, A (n13) 77.47 |
| fanout | tt | rise | y4 | u16 | B | A (n8) 60.29, B (n12) 63.14 |
| fanout | ss | fall | y2 | u9 | A | B (n6) 66.72, A (n5) 89.96 |
| fanout | ss | fall | y3 | u15 | B | A (n13) 122.50, B (n11) 129.82 |
| fanout | ss | fall | y4 | u16 | A | A (n8) 104.21, B (n12) 109.10 |
| fanout | ss | rise | y2 | u6 | B | A (n2) 45.74, B (n4) 49.09 |
| fanout | ss | rise | y2 | u9 | B | B (n6) 70.84, A (n5) 71.96 |
| fanout | ss | rise | y3 | u15 | B | B (n11) 107.97, A (n13) 112.31 |
| fanout | ss | rise | y4 | u16 | B | A (n8) 85.32, B (n12) 89.73 |
| fanout | ff | fall | y2 | u9 | A | B (n6) 37.04, A (n5) 48.09 |
| fanout | ff | fall | y3 | u15 | B | A (n13) 62.44, B (n11) 65.84 |
| fanout | ff | fall | y4 | u16 | A | A (n8) 53.18, B (n12) 56.38 |
| fanout | ff | rise | y2 | u6 | B | A (n2) 26.66, B (n4) 28.37 |
| fanout | ff | rise | y2 | u9 | B | B (n6) 37.84, A (n5) 39.03 |
| fanout | ff | rise | y3 | u15 | B | B (n11) 55.21, A (n13) 57.16 |
| fanout | ff | rise | y4 | u16 | B | A (n8) 44.97, B (n12) 47.42 |

Every end is within 10 %.
