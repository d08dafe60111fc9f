# Timed paths of run full-20261221-r10

Written by `irva paths --report` (`irva/paths.py`) in the run named `full-20261221-r10`. Each case's netlist is timed by OpenSTA on each library below alone, with its cells renamed to the library's flavour, and run in ngspice on the transistors of that flavour, one deck a launch edge. The error is OpenSTA over ngspice, less one.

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
| chain | irva_asap7_R_tt | tt | rise | out | fall | 118.29 | 118.41 | -0.10 | yes |
| chain | irva_asap7_R_ss | ss | fall | out | rise | 195.19 | 198.58 | -1.71 | yes |
| chain | irva_asap7_R_ff | ff | rise | out | fall | 87.14 | 84.71 | +2.86 | yes |
| fanout | irva_asap7_R_tt | tt | rise | y2 | fall | 91.83 | 85.19 | +7.79 | yes |
| fanout | irva_asap7_R_ss | ss | fall | y1 | rise | 145.97 | 159.83 | -8.67 | yes |
| fanout | irva_asap7_R_ff | ff | rise | y2 | fall | 67.96 | 62.64 | +8.48 | yes |
| mapped-irva_asap7_R_tt | irva_asap7_R_tt | tt | fall | sum_3 | rise | 184.93 | 193.23 | -4.30 | yes |
| mapped-irva_asap7_L_tt | irva_asap7_L_tt | tt | rise | sum_3 | rise | 204.23 | 200.70 | +1.76 | yes |
| mapped-irva_asap7_R_ss | irva_asap7_R_ss | ss | fall | sum_3 | rise | 278.89 | 295.13 | -5.50 | yes |
| mapped-irva_asap7_L_ss | irva_asap7_L_ss | ss | fall | sum_3 | rise | 291.98 | 298.93 | -2.33 | yes |
| mapped-irva_asap7_R_ff | irva_asap7_R_ff | ff | fall | sum_3 | rise | 130.76 | 135.48 | -3.48 | yes |
| mapped-irva_asap7_L_ff | irva_asap7_L_ff | ff | rise | sum_3 | rise | 149.93 | 146.06 | +2.65 | yes |

## Every end

| case | library | corner | launch | end | edge | stages | sta_ps | ngspice_ps | error_pct | within | worst_sta_ps | worst_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| chain | irva_asap7_R_tt | tt | fall | out | rise | 7 | 132.76 | 132.71 | +0.04 | yes | 132.76 | +0.04 |
| chain | irva_asap7_R_tt | tt | rise | out | fall | 7 | 118.29 | 118.41 | -0.10 | yes | 118.29 | -0.10 |
| chain | irva_asap7_R_ss | ss | fall | out | rise | 7 | 195.19 | 198.58 | -1.71 | yes | 195.19 | -1.71 |
| chain | irva_asap7_R_ss | ss | rise | out | fall | 7 | 175.94 | 178.20 | -1.27 | yes | 175.94 | -1.27 |
| chain | irva_asap7_R_ff | ff | fall | out | rise | 7 | 97.12 | 95.59 | +1.59 | yes | 97.12 | +1.59 |
| chain | irva_asap7_R_ff | ff | rise | out | fall | 7 | 87.14 | 84.71 | +2.86 | yes | 87.14 | +2.86 |
| fanout | irva_asap7_R_tt | tt | fall | y1 | rise | 4 | 101.18 | 108.56 | -6.80 | yes | 101.18 | -6.80 |
| fanout | irva_asap7_R_tt | tt | fall | y2 | rise | 5 | 112.74 | 118.19 | -4.62 | yes | 112.74 | -4.62 |
| fanout | irva_asap7_R_tt | tt | fall | y3 | fall | 5 | 108.10 | 113.62 | -4.86 | yes | 116.81 | +2.81 |
| fanout | irva_asap7_R_tt | tt | fall | y4 | fall | 5 | 128.19 | 124.15 | +3.26 | yes | 128.19 | +3.26 |
| fanout | irva_asap7_R_tt | tt | rise | y1 | fall | 4 | 90.37 | 95.97 | -5.84 | yes | 90.37 | -5.84 |
| fanout | irva_asap7_R_tt | tt | rise | y2 | fall | 5 | 91.83 | 85.19 | +7.79 | yes | 91.83 | +7.79 |
| fanout | irva_asap7_R_tt | tt | rise | y3 | rise | 5 | 89.12 | 87.71 | +1.61 | yes | 99.07 | +12.96 |
| fanout | irva_asap7_R_tt | tt | rise | y4 | rise | 6 | 133.41 | 138.96 | -4.00 | yes | 133.56 | -3.89 |
| fanout | irva_asap7_R_ss | ss | fall | y1 | rise | 4 | 145.97 | 159.83 | -8.67 | yes | 145.97 | -8.67 |
| fanout | irva_asap7_R_ss | ss | fall | y2 | rise | 5 | 165.36 | 176.12 | -6.11 | yes | 165.36 | -6.11 |
| fanout | irva_asap7_R_ss | ss | fall | y3 | fall | 5 | 158.51 | 169.11 | -6.27 | yes | 171.26 | +1.27 |
| fanout | irva_asap7_R_ss | ss | fall | y4 | fall | 5 | 190.16 | 185.72 | +2.39 | yes | 190.16 | +2.39 |
| fanout | irva_asap7_R_ss | ss | rise | y1 | fall | 4 | 130.84 | 140.96 | -7.18 | yes | 130.84 | -7.18 |
| fanout | irva_asap7_R_ss | ss | rise | y2 | fall | 5 | 132.75 | 124.58 | +6.57 | yes | 132.75 | +6.57 |
| fanout | irva_asap7_R_ss | ss | rise | y3 | rise | 5 | 129.94 | 128.38 | +1.22 | yes | 144.31 | +12.41 |
| fanout | irva_asap7_R_ss | ss | rise | y4 | rise | 6 | 200.77 | 210.71 | -4.72 | yes | 201.88 | -4.19 |
| fanout | irva_asap7_R_ff | ff | fall | y1 | rise | 4 | 75.36 | 79.77 | -5.53 | yes | 75.36 | -5.53 |
| fanout | irva_asap7_R_ff | ff | fall | y2 | rise | 5 | 82.25 | 85.53 | -3.84 | yes | 82.25 | -3.84 |
| fanout | irva_asap7_R_ff | ff | fall | y3 | fall | 5 | 79.76 | 82.72 | -3.57 | yes | 85.60 | +3.47 |
| fanout | irva_asap7_R_ff | ff | fall | y4 | fall | 5 | 93.01 | 90.11 | +3.22 | yes | 93.01 | +3.22 |
| fanout | irva_asap7_R_ff | ff | rise | y1 | fall | 4 | 67.30 | 70.56 | -4.63 | yes | 67.30 | -4.63 |
| fanout | irva_asap7_R_ff | ff | rise | y2 | fall | 5 | 67.96 | 62.64 | +8.48 | yes | 67.96 | +8.48 |
| fanout | irva_asap7_R_ff | ff | rise | y3 | rise | 5 | 66.73 | 64.12 | +4.07 | yes | 75.04 | +17.02 |
| fanout | irva_asap7_R_ff | ff | rise | y4 | rise | 6 | 95.42 | 98.82 | -3.44 | yes | 97.01 | -1.83 |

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
| mapped-irva_asap7_R_tt | tt | rise | 1 | b_0 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_1=1 b_2=1 b_3=0 cin=1 | 32 | 170.03 | 173.26 | -1.87 | yes |
| mapped-irva_asap7_R_tt | tt | rise | 2 | a_0 | sum_3 | rise | 5 | a_1=0 a_2=0 a_3=0 b_0=0 b_1=1 b_2=1 b_3=0 cin=1 | 32 | 168.21 | 171.35 | -1.83 | yes |
| mapped-irva_asap7_R_tt | tt | rise | 3 | cin | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_1=1 b_2=1 b_3=0 | 32 | 166.79 | 170.12 | -1.96 | yes |
| mapped-irva_asap7_R_tt | tt | rise | 4 | b_1 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_2=1 b_3=0 cin=1 | 64 | 157.78 | 160.77 | -1.86 | yes |
| mapped-irva_asap7_R_tt | tt | rise | 5 | b_0 | sum_2 | rise | 4 | a_0=0 a_1=0 a_2=0 b_1=1 b_2=0 cin=1 | 16 | 156.27 | 160.39 | -2.56 | yes |
| mapped-irva_asap7_R_tt | tt | fall | 1 | b_0 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_1=1 b_2=1 b_3=1 cin=1 | 32 | 184.93 | 193.23 | -4.30 | yes |
| mapped-irva_asap7_R_tt | tt | fall | 2 | cin | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_1=1 b_2=1 b_3=1 | 32 | 185.05 | 192.94 | -4.09 | yes |
| mapped-irva_asap7_R_tt | tt | fall | 3 | a_0 | sum_3 | rise | 5 | a_1=0 a_2=0 a_3=0 b_0=0 b_1=1 b_2=1 b_3=1 cin=1 | 32 | 183.70 | 191.94 | -4.29 | yes |
| mapped-irva_asap7_R_tt | tt | fall | 4 | b_1 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_2=1 b_3=1 cin=1 | 64 | 168.32 | 174.07 | -3.30 | yes |
| mapped-irva_asap7_R_tt | tt | fall | 5 | a_1 | sum_3 | rise | 5 | a_0=0 a_2=0 a_3=0 b_0=0 b_1=1 b_2=1 b_3=1 cin=0 | 64 | 159.24 | 161.97 | -1.68 | yes |
| mapped-irva_asap7_L_tt | tt | rise | 1 | cin | sum_3 | rise | 10 | a_0=0 a_1=1 a_2=1 a_3=1 b_0=1 b_1=0 b_2=0 b_3=1 | 1 | 204.33 | 203.51 | +0.40 | yes |
| mapped-irva_asap7_L_tt | tt | rise | 2 | b_0 | sum_3 | rise | 10 | a_0=1 a_1=1 a_2=1 a_3=1 b_1=0 b_2=0 b_3=1 cin=0 | 1 | 204.23 | 200.70 | +1.76 | yes |
| mapped-irva_asap7_L_tt | tt | rise | 3 | cin | sum_3 | rise | 10 | a_0=1 a_1=1 a_2=1 a_3=1 b_0=0 b_1=0 b_2=0 b_3=1 | 1 | 203.16 | 199.76 | +1.70 | yes |
| mapped-irva_asap7_L_tt | tt | rise | 4 | cin | sum_3 | rise | 10 | a_0=0 a_1=1 a_2=0 a_3=1 b_0=1 b_1=0 b_2=1 b_3=1 | 1 | 201.67 | 204.37 | -1.32 | yes |
| mapped-irva_asap7_L_tt | tt | rise | 5 | b_0 | sum_3 | rise | 10 | a_0=1 a_1=1 a_2=0 a_3=1 b_1=0 b_2=1 b_3=1 cin=0 | 1 | 201.57 | 201.56 | +0.01 | yes |
| mapped-irva_asap7_L_tt | tt | fall | 1 | b_0 | sum_3 | rise | 11 | a_0=0 a_1=1 a_2=1 a_3=1 b_1=0 b_2=0 b_3=0 cin=1 | 1 | 214.21 | 214.20 | +0.00 | yes |
| mapped-irva_asap7_L_tt | tt | fall | 2 | cin | sum_3 | rise | 11 | a_0=0 a_1=1 a_2=1 a_3=1 b_0=1 b_1=0 b_2=0 b_3=0 | 1 | 212.67 | 212.76 | -0.04 | yes |
| mapped-irva_asap7_L_tt | tt | fall | 3 | cin | sum_3 | rise | 11 | a_0=1 a_1=1 a_2=1 a_3=1 b_0=0 b_1=0 b_2=0 b_3=0 | 1 | 210.34 | 207.89 | +1.18 | yes |
| mapped-irva_asap7_L_tt | tt | fall | 4 | b_0 | sum_3 | rise | 11 | a_0=1 a_1=1 a_2=1 a_3=1 b_1=0 b_2=0 b_3=0 cin=0 | 1 | 209.64 | 207.70 | +0.93 | yes |
| mapped-irva_asap7_L_tt | tt | fall | 5 | b_0 | sum_3 | rise | 11 | a_0=0 a_1=1 a_2=0 a_3=1 b_1=0 b_2=1 b_3=0 cin=1 | 1 | 202.68 | 205.18 | -1.22 | yes |
| mapped-irva_asap7_R_ss | ss | rise | 1 | b_0 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_1=1 b_2=1 b_3=0 cin=1 | 32 | 256.44 | 264.47 | -3.04 | yes |
| mapped-irva_asap7_R_ss | ss | rise | 2 | cin | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_1=1 b_2=1 b_3=0 | 32 | 253.22 | 261.18 | -3.05 | yes |
| mapped-irva_asap7_R_ss | ss | rise | 3 | a_0 | sum_3 | rise | 5 | a_1=0 a_2=0 a_3=0 b_0=0 b_1=1 b_2=1 b_3=0 cin=1 | 32 | 253.22 | 261.20 | -3.05 | yes |
| mapped-irva_asap7_R_ss | ss | rise | 4 | b_1 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_2=1 b_3=0 cin=1 | 64 | 238.85 | 245.99 | -2.90 | yes |
| mapped-irva_asap7_R_ss | ss | rise | 5 | b_0 | sum_2 | rise | 4 | a_0=0 a_1=0 a_2=0 b_1=1 b_2=0 cin=1 | 16 | 236.70 | 245.76 | -3.69 | yes |
| mapped-irva_asap7_R_ss | ss | fall | 1 | b_0 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_1=1 b_2=1 b_3=1 cin=1 | 32 | 281.97 | 298.33 | -5.48 | yes |
| mapped-irva_asap7_R_ss | ss | fall | 2 | cin | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_1=1 b_2=1 b_3=1 | 32 | 281.55 | 297.29 | -5.29 | yes |
| mapped-irva_asap7_R_ss | ss | fall | 3 | a_0 | sum_3 | rise | 5 | a_1=0 a_2=0 a_3=0 b_0=0 b_1=1 b_2=1 b_3=1 cin=1 | 32 | 278.89 | 295.13 | -5.50 | yes |
| mapped-irva_asap7_R_ss | ss | fall | 4 | b_1 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_2=1 b_3=1 cin=1 | 64 | 254.68 | 266.16 | -4.31 | yes |
| mapped-irva_asap7_R_ss | ss | fall | 5 | a_1 | sum_3 | rise | 5 | a_0=0 a_2=0 a_3=0 b_0=0 b_1=1 b_2=1 b_3=1 cin=0 | 64 | 241.44 | 248.96 | -3.02 | yes |
| mapped-irva_asap7_L_ss | ss | rise | 1 | b_0 | sum_3 | rise | 10 | a_0=1 a_1=1 a_2=1 a_3=1 b_1=0 b_2=0 b_3=1 cin=0 | 1 | 299.30 | 298.64 | +0.22 | yes |
| mapped-irva_asap7_L_ss | ss | rise | 2 | b_0 | cout | rise | 10 | a_0=1 a_1=1 a_2=1 a_3=1 b_1=0 b_2=0 b_3=0 cin=0 | 1 | 298.85 | 293.78 | +1.73 | yes |
| mapped-irva_asap7_L_ss | ss | rise | 3 | cin | sum_3 | rise | 10 | a_0=1 a_1=1 a_2=1 a_3=1 b_0=0 b_1=0 b_2=0 b_3=1 | 1 | 298.03 | 297.50 | +0.18 | yes |
| mapped-irva_asap7_L_ss | ss | rise | 4 | b_0 | sum_3 | rise | 10 | a_0=1 a_1=1 a_2=1 a_3=0 b_1=0 b_2=0 b_3=0 cin=0 | 1 | 298.51 | 295.98 | +0.85 | yes |
| mapped-irva_asap7_L_ss | ss | rise | 5 | b_0 | cout | rise | 10 | a_0=1 a_1=1 a_2=0 a_3=1 b_1=0 b_2=1 b_3=0 cin=0 | 1 | 297.40 | 298.09 | -0.23 | yes |
| mapped-irva_asap7_L_ss | ss | fall | 1 | b_0 | sum_3 | rise | 11 | a_0=0 a_1=1 a_2=1 a_3=1 b_1=0 b_2=0 b_3=0 cin=1 | 1 | 307.02 | 311.37 | -1.40 | yes |
| mapped-irva_asap7_L_ss | ss | fall | 2 | cin | sum_3 | rise | 11 | a_0=0 a_1=1 a_2=1 a_3=1 b_0=1 b_1=0 b_2=0 b_3=0 | 1 | 305.06 | 309.65 | -1.48 | yes |
| mapped-irva_asap7_L_ss | ss | fall | 3 | cin | sum_3 | rise | 11 | a_0=1 a_1=1 a_2=1 a_3=1 b_0=0 b_1=0 b_2=0 b_3=0 | 1 | 302.36 | 303.20 | -0.28 | yes |
| mapped-irva_asap7_L_ss | ss | fall | 4 | b_0 | sum_3 | rise | 11 | a_0=1 a_1=1 a_2=1 a_3=1 b_1=0 b_2=0 b_3=0 cin=0 | 1 | 301.67 | 303.01 | -0.44 | yes |
| mapped-irva_asap7_L_ss | ss | fall | 5 | b_0 | sum_3 | rise | 11 | a_0=0 a_1=1 a_2=0 a_3=1 b_1=0 b_2=1 b_3=0 cin=1 | 1 | 291.98 | 298.93 | -2.33 | yes |
| mapped-irva_asap7_R_ff | ff | rise | 1 | b_0 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_1=1 b_2=1 b_3=0 cin=1 | 32 | 122.29 | 123.14 | -0.69 | yes |
| mapped-irva_asap7_R_ff | ff | rise | 2 | a_0 | sum_3 | rise | 5 | a_1=0 a_2=0 a_3=0 b_0=0 b_1=1 b_2=1 b_3=0 cin=1 | 32 | 121.03 | 121.86 | -0.68 | yes |
| mapped-irva_asap7_R_ff | ff | rise | 3 | cin | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_1=1 b_2=1 b_3=0 | 32 | 118.54 | 119.62 | -0.90 | yes |
| mapped-irva_asap7_R_ff | ff | rise | 4 | b_1 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_2=1 b_3=0 cin=1 | 64 | 112.26 | 113.50 | -1.09 | yes |
| mapped-irva_asap7_R_ff | ff | rise | 5 | b_0 | sum_2 | rise | 4 | a_0=0 a_1=0 a_2=0 b_1=1 b_2=0 cin=1 | 16 | 111.71 | 113.70 | -1.76 | yes |
| mapped-irva_asap7_R_ff | ff | fall | 1 | b_0 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_1=1 b_2=1 b_3=1 cin=1 | 32 | 130.76 | 135.48 | -3.48 | yes |
| mapped-irva_asap7_R_ff | ff | fall | 2 | a_0 | sum_3 | rise | 5 | a_1=0 a_2=0 a_3=0 b_0=0 b_1=1 b_2=1 b_3=1 cin=1 | 32 | 131.35 | 135.78 | -3.26 | yes |
| mapped-irva_asap7_R_ff | ff | fall | 3 | cin | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_1=1 b_2=1 b_3=1 | 32 | 131.14 | 135.56 | -3.26 | yes |
| mapped-irva_asap7_R_ff | ff | fall | 4 | b_1 | sum_3 | rise | 5 | a_0=0 a_1=0 a_2=0 a_3=0 b_0=1 b_2=1 b_3=1 cin=1 | 64 | 119.56 | 122.99 | -2.79 | yes |
| mapped-irva_asap7_R_ff | ff | fall | 5 | a_1 | sum_3 | rise | 5 | a_0=0 a_2=0 a_3=0 b_0=0 b_1=1 b_2=1 b_3=1 cin=0 | 64 | 112.87 | 113.58 | -0.62 | yes |
| mapped-irva_asap7_L_ff | ff | rise | 1 | cin | sum_3 | rise | 10 | a_0=0 a_1=1 a_2=0 a_3=1 b_0=1 b_1=0 b_2=1 b_3=1 | 1 | 150.38 | 150.62 | -0.16 | yes |
| mapped-irva_asap7_L_ff | ff | rise | 2 | cin | sum_3 | rise | 10 | a_0=0 a_1=1 a_2=1 a_3=1 b_0=1 b_1=0 b_2=0 b_3=1 | 1 | 151.75 | 149.62 | +1.43 | yes |
| mapped-irva_asap7_L_ff | ff | rise | 3 | cin | cout | rise | 10 | a_0=0 a_1=1 a_2=0 a_3=1 b_0=1 b_1=0 b_2=1 b_3=0 | 1 | 149.83 | 149.03 | +0.54 | yes |
| mapped-irva_asap7_L_ff | ff | rise | 4 | b_0 | sum_3 | rise | 10 | a_0=1 a_1=1 a_2=0 a_3=1 b_1=0 b_2=1 b_3=1 cin=0 | 1 | 148.57 | 147.07 | +1.02 | yes |
| mapped-irva_asap7_L_ff | ff | rise | 5 | b_0 | sum_3 | rise | 10 | a_0=1 a_1=1 a_2=1 a_3=1 b_1=0 b_2=0 b_3=1 cin=0 | 1 | 149.93 | 146.06 | +2.65 | yes |
| mapped-irva_asap7_L_ff | ff | fall | 1 | b_0 | sum_3 | rise | 11 | a_0=0 a_1=1 a_2=1 a_3=1 b_1=0 b_2=0 b_3=0 cin=1 | 1 | 161.83 | 160.01 | +1.13 | yes |
| mapped-irva_asap7_L_ff | ff | fall | 2 | cin | sum_3 | rise | 11 | a_0=0 a_1=1 a_2=1 a_3=1 b_0=1 b_1=0 b_2=0 b_3=0 | 1 | 160.44 | 158.59 | +1.17 | yes |
| mapped-irva_asap7_L_ff | ff | fall | 3 | cin | sum_3 | rise | 11 | a_0=1 a_1=1 a_2=1 a_3=1 b_0=0 b_1=0 b_2=0 b_3=0 | 1 | 158.04 | 154.59 | +2.23 | yes |
| mapped-irva_asap7_L_ff | ff | fall | 4 | b_0 | sum_3 | rise | 11 | a_0=1 a_1=1 a_2=1 a_3=1 b_1=0 b_2=0 b_3=0 cin=0 | 1 | 157.34 | 154.41 | +1.90 | yes |
| mapped-irva_asap7_L_ff | ff | fall | 5 | b_0 | sum_3 | rise | 11 | a_0=0 a_1=0 a_2=1 a_3=1 b_1=1 b_2=0 b_3=0 cin=1 | 1 | 153.20 | 152.59 | +0.40 | yes |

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
