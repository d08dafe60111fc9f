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
| chain | tt | rise | out | fall | 118.56 | 118.41 | +0.12 | yes |
| chain | ss | fall | out | rise | 194.21 | 198.58 | -2.20 | yes |
| chain | ff | rise | out | fall | 87.36 | 84.71 | +3.12 | yes |
| fanout | tt | rise | y2 | fall | 91.77 | 85.19 | +7.72 | yes |
| fanout | ss | fall | y1 | rise | 144.36 | 159.83 | -9.68 | yes |
| fanout | ff | rise | y2 | fall | 67.97 | 62.64 | +8.50 | yes |

## Every end

| case | corner | launch | end | edge | stages | sta_ps | ngspice_ps | error_pct | within | worst_sta_ps | worst_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| chain | tt | fall | out | rise | 7 | 132.72 | 132.71 | +0.01 | yes | 132.72 | +0.01 |
| chain | tt | rise | out | fall | 7 | 118.56 | 118.41 | +0.12 | yes | 118.56 | +0.12 |
| chain | ss | fall | out | rise | 7 | 194.21 | 198.58 | -2.20 | yes | 194.21 | -2.20 |
| chain | ss | rise | out | fall | 7 | 175.28 | 178.20 | -1.64 | yes | 175.28 | -1.64 |
| chain | ff | fall | out | rise | 7 | 97.13 | 95.59 | +1.61 | yes | 97.13 | +1.61 |
| chain | ff | rise | out | fall | 7 | 87.36 | 84.71 | +3.12 | yes | 87.36 | +3.12 |
| fanout | tt | fall | y1 | rise | 4 | 100.32 | 108.56 | -7.59 | yes | 100.32 | -7.59 |
| fanout | tt | fall | y2 | rise | 5 | 111.86 | 118.19 | -5.36 | yes | 111.86 | -5.36 |
| fanout | tt | fall | y3 | fall | 5 | 107.25 | 113.62 | -5.60 | yes | 116.13 | +2.21 |
| fanout | tt | fall | y4 | fall | 5 | 127.78 | 124.15 | +2.92 | yes | 127.78 | +2.92 |
| fanout | tt | rise | y1 | fall | 4 | 90.06 | 95.97 | -6.17 | yes | 90.06 | -6.17 |
| fanout | tt | rise | y2 | fall | 5 | 91.77 | 85.19 | +7.72 | yes | 91.77 | +7.72 |
| fanout | tt | rise | y3 | rise | 5 | 88.90 | 87.71 | +1.36 | yes | 98.99 | +12.86 |
| fanout | tt | rise | y4 | rise | 6 | 132.86 | 138.96 | -4.39 | yes | 132.86 | -4.39 |
| fanout | ss | fall | y1 | rise | 4 | 144.36 | 159.83 | -9.68 | yes | 144.36 | -9.68 |
| fanout | ss | fall | y2 | rise | 5 | 163.67 | 176.12 | -7.07 | yes | 163.67 | -7.07 |
| fanout | ss | fall | y3 | fall | 5 | 156.68 | 169.11 | -7.35 | yes | 170.22 | +0.65 |
| fanout | ss | fall | y4 | fall | 5 | 189.35 | 185.72 | +1.96 | yes | 189.35 | +1.96 |
| fanout | ss | rise | y1 | fall | 4 | 130.04 | 140.96 | -7.75 | yes | 130.04 | -7.75 |
| fanout | ss | rise | y2 | fall | 5 | 132.53 | 124.58 | +6.38 | yes | 132.53 | +6.38 |
| fanout | ss | rise | y3 | rise | 5 | 129.15 | 128.38 | +0.60 | yes | 144.08 | +12.23 |
| fanout | ss | rise | y4 | rise | 6 | 199.12 | 210.71 | -5.50 | yes | 200.63 | -4.78 |
| fanout | ff | fall | y1 | rise | 4 | 74.77 | 79.77 | -6.27 | yes | 74.77 | -6.27 |
| fanout | ff | fall | y2 | rise | 5 | 81.89 | 85.53 | -4.26 | yes | 81.89 | -4.26 |
| fanout | ff | fall | y3 | fall | 5 | 79.43 | 82.72 | -3.98 | yes | 85.18 | +2.97 |
| fanout | ff | fall | y4 | fall | 5 | 92.86 | 90.11 | +3.05 | yes | 92.86 | +3.05 |
| fanout | ff | rise | y1 | fall | 4 | 66.96 | 70.56 | -5.11 | yes | 66.96 | -5.11 |
| fanout | ff | rise | y2 | fall | 5 | 67.97 | 62.64 | +8.50 | yes | 67.97 | +8.50 |
| fanout | ff | rise | y3 | rise | 5 | 66.72 | 64.12 | +4.06 | yes | 75.04 | +17.02 |
| fanout | ff | rise | y4 | rise | 6 | 95.33 | 98.82 | -3.54 | yes | 96.70 | -2.14 |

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
