# Timed paths of run full-20261221-r9

Written by `irva paths --report` (`irva/paths.py`) in the run named `full-20261221-r9`. Each case's netlist is timed by OpenSTA on each library below alone, with its cells renamed to the library's flavour, and run in ngspice on the transistors of that flavour, one deck a launch edge. The error is OpenSTA over ngspice, less one.

`sta_ps` and `error_pct` are OpenSTA's arrival along the path that switches the end in ngspice, and every end of both launch edges must lie within 10 % of ngspice on it. `worst_sta_ps` and `worst_error_pct` are OpenSTA's worst path to the end, which takes the later input of a reconvergent gate where the gate switches on the earlier one. They are given for information and are not judged.

| corner | library | flavour | files |
|---|---|---|---|
| tt | irva_asap7_R_tt | R | `build/lib/tt/irva_asap7_R_tt.lib` |
| tt | irva_asap7_L_tt | L | `build/lib/tt/irva_asap7_L_tt.lib` |
| ss | irva_asap7_R_ss | R | `build/lib/ss/irva_asap7_R_ss.lib` |
| ss | irva_asap7_L_ss | L | `build/lib/ss/irva_asap7_L_ss.lib` |
| ff | irva_asap7_R_ff | R | `build/lib/ff/irva_asap7_R_ff.lib` |
| ff | irva_asap7_L_ff | L | `build/lib/ff/irva_asap7_L_ff.lib` |

## Worst end

| case | library | corner | launch | end | edge | sta_ps | ngspice_ps | error_pct | within |
|---|---|---|---|---|---|---|---|---|---|
| chain | irva_asap7_R_tt | tt | fall | out | rise | 133.07 | 132.71 | +0.27 | yes |
| chain | irva_asap7_R_ss | ss | fall | out | rise | 195.10 | 198.58 | -1.75 | yes |
| chain | irva_asap7_R_ff | ff | rise | out | fall | 87.39 | 84.71 | +3.16 | yes |
| fanout | irva_asap7_R_tt | tt | rise | y2 | fall | 91.77 | 85.19 | +7.72 | yes |
| fanout | irva_asap7_R_ss | ss | fall | y1 | rise | 145.96 | 159.83 | -8.68 | yes |
| fanout | irva_asap7_R_ff | ff | rise | y2 | fall | 67.97 | 62.64 | +8.50 | yes |
| mapped-irva_asap7_R_tt | irva_asap7_R_tt | tt | fall | sum_3 | rise | 184.88 | 193.23 | -4.32 | yes |
| mapped-irva_asap7_L_tt | irva_asap7_L_tt | tt | rise | sum_3 | rise | 204.13 | 200.70 | +1.71 | yes |
| mapped-irva_asap7_R_ss | irva_asap7_R_ss | ss | fall | sum_3 | rise | 278.02 | 295.13 | -5.80 | yes |
| mapped-irva_asap7_L_ss | irva_asap7_L_ss | ss | fall | sum_3 | rise | 291.23 | 298.93 | -2.58 | yes |
| mapped-irva_asap7_R_ff | irva_asap7_R_ff | ff | fall | sum_3 | rise | 130.59 | 135.48 | -3.61 | yes |
| mapped-irva_asap7_L_ff | irva_asap7_L_ff | ff | rise | sum_3 | rise | 149.75 | 146.06 | +2.52 | yes |

## Every end

| case | library | corner | launch | end | edge | stages | sta_ps | ngspice_ps | error_pct | within | worst_sta_ps | worst_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| chain | irva_asap7_R_tt | tt | fall | out | rise | 7 | 133.07 | 132.71 | +0.27 | yes | 133.07 | +0.27 |
| chain | irva_asap7_R_tt | tt | rise | out | fall | 7 | 118.72 | 118.41 | +0.26 | yes | 118.72 | +0.26 |
| chain | irva_asap7_R_ss | ss | fall | out | rise | 7 | 195.10 | 198.58 | -1.75 | yes | 195.10 | -1.75 |
| chain | irva_asap7_R_ss | ss | rise | out | fall | 7 | 175.91 | 178.20 | -1.28 | yes | 175.91 | -1.28 |
| chain | irva_asap7_R_ff | ff | fall | out | rise | 7 | 97.31 | 95.59 | +1.79 | yes | 97.31 | +1.79 |
| chain | irva_asap7_R_ff | ff | rise | out | fall | 7 | 87.39 | 84.71 | +3.16 | yes | 87.39 | +3.16 |
| fanout | irva_asap7_R_tt | tt | fall | y1 | rise | 4 | 100.98 | 108.56 | -6.99 | yes | 100.98 | -6.99 |
| fanout | irva_asap7_R_tt | tt | fall | y2 | rise | 5 | 112.51 | 118.19 | -4.80 | yes | 112.51 | -4.80 |
| fanout | irva_asap7_R_tt | tt | fall | y3 | fall | 5 | 107.93 | 113.62 | -5.01 | yes | 116.75 | +2.76 |
| fanout | irva_asap7_R_tt | tt | fall | y4 | fall | 5 | 128.12 | 124.15 | +3.19 | yes | 128.12 | +3.19 |
| fanout | irva_asap7_R_tt | tt | rise | y1 | fall | 4 | 90.20 | 95.97 | -6.01 | yes | 90.20 | -6.01 |
| fanout | irva_asap7_R_tt | tt | rise | y2 | fall | 5 | 91.77 | 85.19 | +7.72 | yes | 91.77 | +7.72 |
| fanout | irva_asap7_R_tt | tt | rise | y3 | rise | 5 | 89.05 | 87.71 | +1.53 | yes | 98.99 | +12.86 |
| fanout | irva_asap7_R_tt | tt | rise | y4 | rise | 6 | 133.29 | 138.96 | -4.08 | yes | 133.46 | -3.96 |
| fanout | irva_asap7_R_ss | ss | fall | y1 | rise | 4 | 145.96 | 159.83 | -8.68 | yes | 145.96 | -8.68 |
| fanout | irva_asap7_R_ss | ss | fall | y2 | rise | 5 | 165.23 | 176.12 | -6.18 | yes | 165.23 | -6.18 |
| fanout | irva_asap7_R_ss | ss | fall | y3 | fall | 5 | 158.49 | 169.11 | -6.28 | yes | 171.25 | +1.26 |
| fanout | irva_asap7_R_ss | ss | fall | y4 | fall | 5 | 190.14 | 185.72 | +2.38 | yes | 190.14 | +2.38 |
| fanout | irva_asap7_R_ss | ss | rise | y1 | fall | 4 | 130.79 | 140.96 | -7.21 | yes | 130.79 | -7.21 |
| fanout | irva_asap7_R_ss | ss | rise | y2 | fall | 5 | 132.59 | 124.58 | +6.43 | yes | 132.59 | +6.43 |
| fanout | irva_asap7_R_ss | ss | rise | y3 | rise | 5 | 129.87 | 128.38 | +1.16 | yes | 144.27 | +12.37 |
| fanout | irva_asap7_R_ss | ss | rise | y4 | rise | 6 | 200.65 | 210.71 | -4.77 | yes | 201.84 | -4.21 |
| fanout | irva_asap7_R_ff | ff | fall | y1 | rise | 4 | 75.10 | 79.77 | -5.84 | yes | 75.10 | -5.84 |
| fanout | irva_asap7_R_ff | ff | fall | y2 | rise | 5 | 82.23 | 85.53 | -3.86 | yes | 82.23 | -3.86 |
| fanout | irva_asap7_R_ff | ff | fall | y3 | fall | 5 | 79.76 | 82.72 | -3.58 | yes | 85.60 | +3.48 |
| fanout | irva_asap7_R_ff | ff | fall | y4 | fall | 5 | 93.04 | 90.11 | +3.25 | yes | 93.04 | +3.25 |
| fanout | irva_asap7_R_ff | ff | rise | y1 | fall | 4 | 66.98 | 70.56 | -5.08 | yes | 66.98 | -5.08 |
| fanout | irva_asap7_R_ff | ff | rise | y2 | fall | 5 | 67.97 | 62.64 | +8.50 | yes | 67.97 | +8.50 |
| fanout | irva_asap7_R_ff | ff | rise | y3 | rise | 5 | 66.75 | 64.12 | +4.11 | yes | 75.04 | +17.03 |
| fanout | irva_asap7_R_ff | ff | rise | y4 | rise | 6 | 95.40 | 98.82 | -3.46 | yes | 97.01 | -1.83 |

## Mapped netlists

Each library's mapped netlist is timed on that library alone. For each launch edge, OpenSTA lists the longest paths from any input without constants, and each distinct path in turn is searched for a vector of the inputs in the fan-in of its side pins that switches every net on the path while every side pin holds its level. A path with no such vector is false and skipped. The longest sensitized paths are kept and each runs with its start switching, the inputs of its vector held as given, and every other input held at 0. `vectors` counts the vectors that sensitize the path.

| case | corner | launch | listed | distinct examined | false | kept |
|---|---|---|---|---|---|---|
| mapped-irva_asap7_R_tt | tt | rise | 80 | 5 | 0 | 5 |
| mapped-irva_asap7_R_tt | tt | fall | 80 | 5 | 0 | 5 |
| mapped-irva_asap7_L_tt | tt | rise | 80 | 5 | 0 | 5 |
| mapped-irva_asap7_L_tt | tt | fall | 80 | 5 | 0 | 5 |
| mapped-irva_asap7_R_ss | ss | rise | 80 | 5 | 0 | 5 |
| mapped-irva_asap7_R_ss | ss | fall | 80 | 5 | 0 | 5 |
| mapped-irva_asap7_L_ss | ss | rise | 80 | 5 | 0 | 5 |
| mapped-irva_asap7_L_ss | ss | fall | 80 | 5 | 0 | 5 |
| mapped-irva_asap7_R_ff | ff | rise | 80 | 5 | 0 | 5 |
| mapped-irva_asap7_R_ff | ff | fall | 80 | 5 | 0 | 5 |
| mapped-irva_asap7_L_ff | ff | rise | 80 | 5 | 0 | 5 |
| mapped-irva_asap7_L_ff | ff | fall | 80 | 5 | 0 | 5 |

| case | corner | launch | rank | start | end | edge | stages | held | vectors | sta_ps | ngspice_ps | error_pct | within |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mapped-irva_asap7_R_tt | tt | rise | 1 | b_0 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_1=1 b_2=1 b_3=0 cin=1 | 32 | 169.98 | 173.26 | -1.89 | yes |
| mapped-irva_asap7_R_tt | tt | rise | 2 | a_0 | sum_3 | rise | 5 | a_1=0 a_2=0 a_3=0 b_0=0 b_1=1 b_2=1 b_3=0 cin=1 | 32 | 168.17 | 171.35 | -1.85 | yes |
| mapped-irva_asap7_R_tt | tt | rise | 3 | cin | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_1=1 b_2=1 b_3=0 | 32 | 166.73 | 170.12 | -1.99 | yes |
| mapped-irva_asap7_R_tt | tt | rise | 4 | b_1 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_2=1 b_3=0 cin=1 | 64 | 157.65 | 160.77 | -1.94 | yes |
| mapped-irva_asap7_R_tt | tt | rise | 5 | b_0 | sum_2 | rise | 4 | a_0=0 a_1=0 a_2=0 b_1=1 b_2=0 cin=1 | 16 | 156.24 | 160.39 | -2.58 | yes |
| mapped-irva_asap7_R_tt | tt | fall | 1 | b_0 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_1=1 b_2=1 b_3=1 cin=1 | 32 | 184.88 | 193.23 | -4.32 | yes |
| mapped-irva_asap7_R_tt | tt | fall | 2 | cin | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_1=1 b_2=1 b_3=1 | 32 | 185.01 | 192.94 | -4.11 | yes |
| mapped-irva_asap7_R_tt | tt | fall | 3 | a_0 | sum_3 | rise | 5 | a_1=0 a_2=0 a_3=0 b_0=0 b_1=1 b_2=1 b_3=1 cin=1 | 32 | 183.67 | 191.94 | -4.31 | yes |
| mapped-irva_asap7_R_tt | tt | fall | 4 | b_1 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_2=1 b_3=1 cin=1 | 64 | 168.21 | 174.07 | -3.36 | yes |
| mapped-irva_asap7_R_tt | tt | fall | 5 | a_1 | sum_3 | rise | 5 | a_0=0 a_2=0 a_3=0 b_0=0 b_1=1 b_2=1 b_3=1 cin=0 | 64 | 159.46 | 161.97 | -1.55 | yes |
| mapped-irva_asap7_L_tt | tt | rise | 1 | cin | sum_3 | rise | 10 | a_0=0 a_1=1 a_2=1 a_3=1 b_0=1 b_1=0 b_2=0 b_3=1 | 1 | 204.23 | 203.51 | +0.36 | yes |
| mapped-irva_asap7_L_tt | tt | rise | 2 | b_0 | sum_3 | rise | 10 | a_0=1 a_1=1 a_2=1 a_3=1 b_1=0 b_2=0 b_3=1 cin=0 | 1 | 204.13 | 200.70 | +1.71 | yes |
| mapped-irva_asap7_L_tt | tt | rise | 3 | cin | sum_3 | rise | 10 | a_0=1 a_1=1 a_2=1 a_3=1 b_0=0 b_1=0 b_2=0 b_3=1 | 1 | 203.06 | 199.76 | +1.65 | yes |
| mapped-irva_asap7_L_tt | tt | rise | 4 | cin | sum_3 | rise | 10 | a_0=0 a_1=1 a_2=0 a_3=1 b_0=1 b_1=0 b_2=1 b_3=1 | 1 | 201.58 | 204.37 | -1.37 | yes |
| mapped-irva_asap7_L_tt | tt | rise | 5 | cin | cout | rise | 10 | a_0=0 a_1=1 a_2=0 a_3=1 b_0=1 b_1=0 b_2=1 b_3=0 | 1 | 202.41 | 202.95 | -0.27 | yes |
| mapped-irva_asap7_L_tt | tt | fall | 1 | b_0 | sum_3 | rise | 11 | a_0=0 a_1=1 a_2=1 a_3=1 b_1=0 b_2=0 b_3=0 cin=1 | 1 | 214.02 | 214.20 | -0.09 | yes |
| mapped-irva_asap7_L_tt | tt | fall | 2 | cin | sum_3 | rise | 11 | a_0=0 a_1=1 a_2=1 a_3=1 b_0=1 b_1=0 b_2=0 b_3=0 | 1 | 212.49 | 212.76 | -0.13 | yes |
| mapped-irva_asap7_L_tt | tt | fall | 3 | cin | sum_3 | rise | 11 | a_0=1 a_1=1 a_2=1 a_3=1 b_0=0 b_1=0 b_2=0 b_3=0 | 1 | 210.18 | 207.89 | +1.10 | yes |
| mapped-irva_asap7_L_tt | tt | fall | 4 | b_0 | sum_3 | rise | 11 | a_0=1 a_1=1 a_2=1 a_3=1 b_1=0 b_2=0 b_3=0 cin=0 | 1 | 209.48 | 207.70 | +0.86 | yes |
| mapped-irva_asap7_L_tt | tt | fall | 5 | b_0 | sum_3 | rise | 11 | a_0=0 a_1=1 a_2=0 a_3=1 b_1=0 b_2=1 b_3=0 cin=1 | 1 | 202.60 | 205.18 | -1.26 | yes |
| mapped-irva_asap7_R_ss | ss | rise | 1 | b_0 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_1=1 b_2=1 b_3=0 cin=1 | 32 | 255.62 | 264.47 | -3.35 | yes |
| mapped-irva_asap7_R_ss | ss | rise | 2 | cin | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_1=1 b_2=1 b_3=0 | 32 | 252.41 | 261.18 | -3.36 | yes |
| mapped-irva_asap7_R_ss | ss | rise | 3 | a_0 | sum_3 | rise | 5 | a_1=0 a_2=0 a_3=0 b_0=0 b_1=1 b_2=1 b_3=0 cin=1 | 32 | 252.44 | 261.20 | -3.35 | yes |
| mapped-irva_asap7_R_ss | ss | rise | 4 | b_1 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_2=1 b_3=0 cin=1 | 64 | 238.24 | 245.99 | -3.15 | yes |
| mapped-irva_asap7_R_ss | ss | rise | 5 | b_0 | sum_2 | rise | 4 | a_0=0 a_1=0 a_2=0 b_1=1 b_2=0 cin=1 | 16 | 236.23 | 245.76 | -3.88 | yes |
| mapped-irva_asap7_R_ss | ss | fall | 1 | b_0 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_1=1 b_2=1 b_3=1 cin=1 | 32 | 281.11 | 298.33 | -5.77 | yes |
| mapped-irva_asap7_R_ss | ss | fall | 2 | cin | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_1=1 b_2=1 b_3=1 | 32 | 280.74 | 297.29 | -5.56 | yes |
| mapped-irva_asap7_R_ss | ss | fall | 3 | a_0 | sum_3 | rise | 5 | a_1=0 a_2=0 a_3=0 b_0=0 b_1=1 b_2=1 b_3=1 cin=1 | 32 | 278.02 | 295.13 | -5.80 | yes |
| mapped-irva_asap7_R_ss | ss | fall | 4 | b_1 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_2=1 b_3=1 cin=1 | 64 | 254.24 | 266.16 | -4.48 | yes |
| mapped-irva_asap7_R_ss | ss | fall | 5 | a_1 | sum_3 | rise | 5 | a_0=0 a_2=0 a_3=0 b_0=0 b_1=1 b_2=1 b_3=1 cin=0 | 64 | 240.96 | 248.96 | -3.22 | yes |
| mapped-irva_asap7_L_ss | ss | rise | 1 | b_0 | sum_3 | rise | 10 | a_0=1 a_1=1 a_2=1 a_3=1 b_1=0 b_2=0 b_3=1 cin=0 | 1 | 298.86 | 298.64 | +0.07 | yes |
| mapped-irva_asap7_L_ss | ss | rise | 2 | b_0 | cout | rise | 10 | a_0=1 a_1=1 a_2=1 a_3=1 b_1=0 b_2=0 b_3=0 cin=0 | 1 | 298.56 | 293.78 | +1.63 | yes |
| mapped-irva_asap7_L_ss | ss | rise | 3 | b_0 | sum_3 | rise | 10 | a_0=1 a_1=1 a_2=1 a_3=0 b_1=0 b_2=0 b_3=0 cin=0 | 1 | 298.44 | 295.98 | +0.83 | yes |
| mapped-irva_asap7_L_ss | ss | rise | 4 | cin | sum_3 | rise | 10 | a_0=1 a_1=1 a_2=1 a_3=1 b_0=0 b_1=0 b_2=0 b_3=1 | 1 | 297.57 | 297.50 | +0.02 | yes |
| mapped-irva_asap7_L_ss | ss | rise | 5 | cin | cout | rise | 10 | a_0=1 a_1=1 a_2=1 a_3=1 b_0=0 b_1=0 b_2=0 b_3=0 | 1 | 297.26 | 292.63 | +1.58 | yes |
| mapped-irva_asap7_L_ss | ss | fall | 1 | b_0 | sum_3 | rise | 11 | a_0=0 a_1=1 a_2=1 a_3=1 b_1=0 b_2=0 b_3=0 cin=1 | 1 | 306.00 | 311.37 | -1.73 | yes |
| mapped-irva_asap7_L_ss | ss | fall | 2 | cin | sum_3 | rise | 11 | a_0=0 a_1=1 a_2=1 a_3=1 b_0=1 b_1=0 b_2=0 b_3=0 | 1 | 304.08 | 309.65 | -1.80 | yes |
| mapped-irva_asap7_L_ss | ss | fall | 3 | cin | sum_3 | rise | 11 | a_0=1 a_1=1 a_2=1 a_3=1 b_0=0 b_1=0 b_2=0 b_3=0 | 1 | 301.51 | 303.20 | -0.56 | yes |
| mapped-irva_asap7_L_ss | ss | fall | 4 | b_0 | sum_3 | rise | 11 | a_0=1 a_1=1 a_2=1 a_3=1 b_1=0 b_2=0 b_3=0 cin=0 | 1 | 300.82 | 303.01 | -0.72 | yes |
| mapped-irva_asap7_L_ss | ss | fall | 5 | b_0 | sum_3 | rise | 11 | a_0=0 a_1=1 a_2=0 a_3=1 b_1=0 b_2=1 b_3=0 cin=1 | 1 | 291.23 | 298.93 | -2.58 | yes |
| mapped-irva_asap7_R_ff | ff | rise | 1 | b_0 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_1=1 b_2=1 b_3=0 cin=1 | 32 | 122.16 | 123.14 | -0.79 | yes |
| mapped-irva_asap7_R_ff | ff | rise | 2 | a_0 | sum_3 | rise | 5 | a_1=0 a_2=0 a_3=0 b_0=0 b_1=1 b_2=1 b_3=0 cin=1 | 32 | 120.88 | 121.86 | -0.80 | yes |
| mapped-irva_asap7_R_ff | ff | rise | 3 | cin | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_1=1 b_2=1 b_3=0 | 32 | 118.41 | 119.62 | -1.01 | yes |
| mapped-irva_asap7_R_ff | ff | rise | 4 | b_1 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_2=1 b_3=0 cin=1 | 64 | 112.20 | 113.50 | -1.14 | yes |
| mapped-irva_asap7_R_ff | ff | rise | 5 | b_0 | sum_2 | rise | 4 | a_0=0 a_1=0 a_2=0 b_1=1 b_2=0 cin=1 | 16 | 111.59 | 113.70 | -1.86 | yes |
| mapped-irva_asap7_R_ff | ff | fall | 1 | b_0 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_1=1 b_2=1 b_3=1 cin=1 | 32 | 130.59 | 135.48 | -3.61 | yes |
| mapped-irva_asap7_R_ff | ff | fall | 2 | a_0 | sum_3 | rise | 5 | a_1=0 a_2=0 a_3=0 b_0=0 b_1=1 b_2=1 b_3=1 cin=1 | 32 | 131.21 | 135.78 | -3.36 | yes |
| mapped-irva_asap7_R_ff | ff | fall | 3 | cin | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_1=1 b_2=1 b_3=1 | 32 | 131.01 | 135.56 | -3.36 | yes |
| mapped-irva_asap7_R_ff | ff | fall | 4 | b_1 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_2=1 b_3=1 cin=1 | 64 | 119.47 | 122.99 | -2.86 | yes |
| mapped-irva_asap7_R_ff | ff | fall | 5 | a_1 | sum_3 | rise | 5 | a_0=0 a_2=0 a_3=0 b_0=0 b_1=1 b_2=1 b_3=1 cin=0 | 64 | 112.81 | 113.58 | -0.68 | yes |
| mapped-irva_asap7_L_ff | ff | rise | 1 | cin | sum_3 | rise | 10 | a_0=0 a_1=1 a_2=0 a_3=1 b_0=1 b_1=0 b_2=1 b_3=1 | 1 | 150.28 | 150.62 | -0.23 | yes |
| mapped-irva_asap7_L_ff | ff | rise | 2 | cin | sum_3 | rise | 10 | a_0=0 a_1=1 a_2=1 a_3=1 b_0=1 b_1=0 b_2=0 b_3=1 | 1 | 151.60 | 149.62 | +1.33 | yes |
| mapped-irva_asap7_L_ff | ff | rise | 3 | cin | cout | rise | 10 | a_0=0 a_1=1 a_2=0 a_3=1 b_0=1 b_1=0 b_2=1 b_3=0 | 1 | 149.70 | 149.03 | +0.45 | yes |
| mapped-irva_asap7_L_ff | ff | rise | 4 | b_0 | sum_3 | rise | 10 | a_0=1 a_1=1 a_2=0 a_3=1 b_1=0 b_2=1 b_3=1 cin=0 | 1 | 148.43 | 147.07 | +0.92 | yes |
| mapped-irva_asap7_L_ff | ff | rise | 5 | b_0 | sum_3 | rise | 10 | a_0=1 a_1=1 a_2=1 a_3=1 b_1=0 b_2=0 b_3=1 cin=0 | 1 | 149.75 | 146.06 | +2.52 | yes |
| mapped-irva_asap7_L_ff | ff | fall | 1 | b_0 | sum_3 | rise | 11 | a_0=0 a_1=1 a_2=1 a_3=1 b_1=0 b_2=0 b_3=0 cin=1 | 1 | 161.79 | 160.01 | +1.11 | yes |
| mapped-irva_asap7_L_ff | ff | fall | 2 | cin | sum_3 | rise | 11 | a_0=0 a_1=1 a_2=1 a_3=1 b_0=1 b_1=0 b_2=0 b_3=0 | 1 | 160.40 | 158.59 | +1.14 | yes |
| mapped-irva_asap7_L_ff | ff | fall | 3 | cin | sum_3 | rise | 11 | a_0=1 a_1=1 a_2=1 a_3=1 b_0=0 b_1=0 b_2=0 b_3=0 | 1 | 158.01 | 154.59 | +2.21 | yes |
| mapped-irva_asap7_L_ff | ff | fall | 4 | b_0 | sum_3 | rise | 11 | a_0=1 a_1=1 a_2=1 a_3=1 b_1=0 b_2=0 b_3=0 cin=0 | 1 | 157.31 | 154.41 | +1.88 | yes |
| mapped-irva_asap7_L_ff | ff | fall | 5 | b_0 | sum_3 | rise | 11 | a_0=0 a_1=0 a_2=1 a_3=1 b_1=1 b_2=0 b_3=0 cin=1 | 1 | 153.16 | 152.59 | +0.37 | yes |

## Blocked cases

A case that needs a cell that a library leaves out does not run with that library, and the presence row of that cell on `signoff/pending` names the case. The mapping is blocked by a missing cell that the design places by hand or that ABC needs, and its netlist is then not timed.

| corner | case | library | left out |
|---|---|---|---|
| tt | chain | irva_asap7_L_tt | AOI22xp5_ASAP7_75t_L, XOR2xp5_ASAP7_75t_L, MAJIxp5_ASAP7_75t_L |
| tt | fanout | irva_asap7_L_tt | XOR2xp5_ASAP7_75t_L, AOI22xp5_ASAP7_75t_L, MAJIxp5_ASAP7_75t_L |
| ss | chain | irva_asap7_L_ss | AOI22xp5_ASAP7_75t_L, XOR2xp5_ASAP7_75t_L, MAJIxp5_ASAP7_75t_L |
| ss | fanout | irva_asap7_L_ss | XOR2xp5_ASAP7_75t_L, AOI22xp5_ASAP7_75t_L, MAJIxp5_ASAP7_75t_L |
| ff | chain | irva_asap7_L_ff | AOI22xp5_ASAP7_75t_L, XOR2xp5_ASAP7_75t_L, MAJIxp5_ASAP7_75t_L |
| ff | fanout | irva_asap7_L_ff | XOR2xp5_ASAP7_75t_L, AOI22xp5_ASAP7_75t_L, MAJIxp5_ASAP7_75t_L |

## Gates with more than one switching input

Each input is given with its last 50 % crossing in ngspice, in ps after the input port's.

| case | library | corner | launch | end | instance | switched by | inputs |
|---|---|---|---|---|---|---|---|
| fanout | irva_asap7_R_tt | tt | fall | y2 | u9 | A | B (n6) 48.32, A (n5) 63.47 |
| fanout | irva_asap7_R_tt | tt | fall | y3 | u15 | B | A (n13) 84.24, B (n11) 88.97 |
| fanout | irva_asap7_R_tt | tt | fall | y4 | u16 | A | A (n8) 71.71, B (n12) 75.51 |
| fanout | irva_asap7_R_tt | tt | rise | y2 | u6 | B | A (n2) 34.25, B (n4) 36.65 |
| fanout | irva_asap7_R_tt | tt | rise | y2 | u9 | B | B (n6) 50.32, A (n5) 51.22 |
| fanout | irva_asap7_R_tt | tt | rise | y3 | u15 | B | B (n11) 74.69, A (n13) 77.47 |
| fanout | irva_asap7_R_tt | tt | rise | y4 | u16 | B | A (n8) 60.29, B (n12) 63.14 |
| fanout | irva_asap7_R_ss | ss | fall | y2 | u9 | A | B (n6) 66.72, A (n5) 89.96 |
| fanout | irva_asap7_R_ss | ss | fall | y3 | u15 | B | A (n13) 122.50, B (n11) 129.82 |
| fanout | irva_asap7_R_ss | ss | fall | y4 | u16 | A | A (n8) 104.21, B (n12) 109.10 |
| fanout | irva_asap7_R_ss | ss | rise | y2 | u6 | B | A (n2) 45.74, B (n4) 49.09 |
| fanout | irva_asap7_R_ss | ss | rise | y2 | u9 | B | B (n6) 70.84, A (n5) 71.96 |
| fanout | irva_asap7_R_ss | ss | rise | y3 | u15 | B | B (n11) 107.97, A (n13) 112.31 |
| fanout | irva_asap7_R_ss | ss | rise | y4 | u16 | B | A (n8) 85.32, B (n12) 89.73 |
| fanout | irva_asap7_R_ff | ff | fall | y2 | u9 | A | B (n6) 37.04, A (n5) 48.09 |
| fanout | irva_asap7_R_ff | ff | fall | y3 | u15 | B | A (n13) 62.44, B (n11) 65.84 |
| fanout | irva_asap7_R_ff | ff | fall | y4 | u16 | A | A (n8) 53.18, B (n12) 56.38 |
| fanout | irva_asap7_R_ff | ff | rise | y2 | u6 | B | A (n2) 26.66, B (n4) 28.37 |
| fanout | irva_asap7_R_ff | ff | rise | y2 | u9 | B | B (n6) 37.84, A (n5) 39.03 |
| fanout | irva_asap7_R_ff | ff | rise | y3 | u15 | B | B (n11) 55.21, A (n13) 57.16 |
| fanout | irva_asap7_R_ff | ff | rise | y4 | u16 | B | A (n8) 44.97, B (n12) 47.42 |

Every end is within 10 %.
