# Run full-20261220

Every figure below comes from the run named `full-20261220`, with 7 ngspice workers. It was written by `irva report` from the records under `build/char`, the gate report of `irva library`, signoff's `report.json` and the probe of `irva probe`.

## Kit median error

Median relative error of every delay and slew against the kit's own tables, as signoff computed it (figure `kit_median_error_<corner>_plain_pct` of its `report.json`).

| corner | median_pct |
|---|---|
| tt | 3.027 |
| ss | 3.733 |
| ff | 2.54 |

## Sigma at the check point (160 ps, 1.44 fF)

Each `ocv_sigma` entry at the check point, the side state and transistor pair behind it, and the decks it took (ranking of every transistor plus the grids of that point). The failure probability is P[T > t_max] at t_max = mean + 3 sigma of the reconstruction (1.35e-3 for a Gaussian), and `extension_share` is the part of it that comes from beyond the 6-sigma grid.

| cell | group | table | state | pair | nominal_ps | mean_ps | sigma_ps | pair_share_pct | all_device_ps | p_fail | extension_share | decks |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A->Y | ocv_sigma_cell_rise | A\| | MM0/MM1 | 39.34 | 39.43 | 3.665 | 100 | 3.665 | 0.001672 | 6.039e-07 | 53 |
| INVx1_ASAP7_75t_R | A->Y | ocv_sigma_cell_fall | A\| | MM0/MM1 | 35.08 | 35.15 | 3.759 | 100 | 3.759 | 0.001612 | 6.199e-07 | 53 |
| INVx1_ASAP7_75t_R | A->Y | ocv_sigma_rise_transition | A\| | MM0/MM1 | 44.92 | 44.9 | 0.7839 | 100 | 0.7839 | 5.26e-05 | 2.887e-05 | 53 |
| INVx1_ASAP7_75t_R | A->Y | ocv_sigma_fall_transition | A\| | MM0/MM1 | 38.42 | 38.44 | 0.3385 | 100 | 0.3385 | 0.0007271 | 2.582e-06 | 53 |
| NAND3xp33_ASAP7_75t_R | A->Y | ocv_sigma_cell_rise | A\|B=1,C=1 | MM0/MM3 | 50.06 | 50.14 | 4.654 | 100 | 4.654 | 0.001655 | 6.004e-07 | 110 |
| NAND3xp33_ASAP7_75t_R | A->Y | ocv_sigma_cell_fall | A\|B=1,C=1 | MM0/MM3 | 51.3 | 51.38 | 3.821 | 99.73 | 3.826 | 0.001581 | 6.354e-07 | 110 |
| NAND3xp33_ASAP7_75t_R | A->Y | ocv_sigma_rise_transition | A\|B=1,C=1 | MM0/MM3 | 54.35 | 54.31 | 0.6478 | 100 | 0.6478 | 8.246e-14 | 1 | 110 |
| NAND3xp33_ASAP7_75t_R | A->Y | ocv_sigma_fall_transition | A\|B=1,C=1 | MM1/MM3 | 60.51 | 60.51 | 0.3831 | 59.15 | 0.4682 | 0.001154 | 1.084e-06 | 110 |
| NAND3xp33_ASAP7_75t_R | B->Y | ocv_sigma_cell_rise | B\|A=1,C=1 | MM1/MM4 | 52.43 | 52.51 | 4.674 | 99.99 | 4.674 | 0.001647 | 6.031e-07 | 110 |
| NAND3xp33_ASAP7_75t_R | B->Y | ocv_sigma_cell_fall | B\|A=1,C=1 | MM1/MM4 | 47.47 | 47.54 | 3.952 | 99.68 | 3.958 | 0.001553 | 6.413e-07 | 110 |
| NAND3xp33_ASAP7_75t_R | B->Y | ocv_sigma_rise_transition | B\|A=1,C=1 | MM1/MM4 | 55.52 | 55.48 | 0.6275 | 96.89 | 0.6335 | 2.499e-12 | 1 | 110 |
| NAND3xp33_ASAP7_75t_R | B->Y | ocv_sigma_fall_transition | B\|A=1,C=1 | MM0/MM2 | 54.82 | 54.85 | 0.2528 | 98.91 | 0.2547 | 0.004339 | 4.548e-07 | 110 |
| NAND3xp33_ASAP7_75t_R | C->Y | ocv_sigma_cell_rise | C\|A=1,B=1 | MM2/MM5 | 54.65 | 54.73 | 4.7 | 99.97 | 4.701 | 0.001642 | 6.045e-07 | 159 |
| NAND3xp33_ASAP7_75t_R | C->Y | ocv_sigma_cell_fall | C\|A=1,B=1 | MM0/MM2 | 42.15 | 42.19 | 4.035 | 99.54 | 4.044 | 0.00151 | 6.606e-07 | 159 |
| NAND3xp33_ASAP7_75t_R | C->Y | ocv_sigma_rise_transition | C\|A=1,B=1 | MM2/MM5 | 56.66 | 56.62 | 0.5757 | 92.64 | 0.5887 | 1.048e-10 | 1 | 159 |
| NAND3xp33_ASAP7_75t_R | C->Y | ocv_sigma_fall_transition | C\|A=1,B=1 | MM0/MM1 | 48.89 | 48.93 | 0.3278 | 89.56 | 0.3546 | 0.005414 | 3.645e-07 | 159 |

## Share of the sampled pair

For every `ocv_sigma` entry, the share of the linear variance that its sampled pair carries (the sum of the pair's squared ranking scores over the sum over every transistor), and the all-device estimate sqrt(sigma^2 + sum over the other transistors of (score / 12)^2). The Liberty keeps the reconstructed sigma. All 144 entries are in `sigma_entries.csv`, and those whose pair carries under 80 % are listed here (1 of them).

| cell | group | table | slew_ps | load_ff | state | pair | sigma_ps | pair_share_pct | all_device_ps |
|---|---|---|---|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | A->Y | ocv_sigma_fall_transition | 160 | 1.44 | A\|B=1,C=1 | MM1/MM3 | 0.3831 | 59.15 | 0.4682 |

## Top pairs at the check point

| cell | state | edge | kind | first | first_score_ps | second | second_score_ps |
|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A\| | rise | delay | MM1 | 43.24 | MM0 | 6.248 |
| INVx1_ASAP7_75t_R | A\| | rise | transition | MM1 | 5.623 | MM0 | 5.62 |
| INVx1_ASAP7_75t_R | A\| | fall | delay | MM0 | 44.66 | MM1 | 4.83 |
| INVx1_ASAP7_75t_R | A\| | fall | transition | MM0 | 2.13 | MM1 | 2.117 |
| NAND3xp33_ASAP7_75t_R | A\|B=1,C=1 | rise | delay | MM3 | 55.25 | MM0 | 4.252 |
| NAND3xp33_ASAP7_75t_R | A\|B=1,C=1 | rise | transition | MM3 | 4.394 | MM0 | 4.103 |
| NAND3xp33_ASAP7_75t_R | A\|B=1,C=1 | fall | delay | MM0 | 45.28 | MM3 | 5.37 |
| NAND3xp33_ASAP7_75t_R | A\|B=1,C=1 | fall | transition | MM1 | 3.03 | MM3 | 2.431 |
| NAND3xp33_ASAP7_75t_R | B\|A=1,C=1 | rise | delay | MM4 | 55.4 | MM1 | 4.094 |
| NAND3xp33_ASAP7_75t_R | B\|A=1,C=1 | rise | transition | MM4 | 4.303 | MM1 | 3.938 |
| NAND3xp33_ASAP7_75t_R | B\|A=1,C=1 | fall | delay | MM1 | 46.82 | MM4 | 3.933 |
| NAND3xp33_ASAP7_75t_R | B\|A=1,C=1 | fall | transition | MM2 | 2.689 | MM0 | 2.311 |
| NAND3xp33_ASAP7_75t_R | C\|A=1,B=1 | rise | delay | MM5 | 55.62 | MM2 | 3.874 |
| NAND3xp33_ASAP7_75t_R | C\|A=1,B=1 | rise | transition | MM5 | 3.888 | MM2 | 3.51 |
| NAND3xp33_ASAP7_75t_R | C\|A=1,B=1 | fall | delay | MM2 | 47.73 | MM0 | 3.454 |
| NAND3xp33_ASAP7_75t_R | C\|A=1,B=1 | fall | transition | MM1 | 3.366 | MM0 | 3.355 |

## Midpoints

Worst error of the bilinear value against a direct run at the middle of every interval and the centre of every cell; NLDM limit 5 % or 2 ps, sigma limit 5 % or 0.667 ps.

| cell | corner | tables | midpoints | missing | worst | worst_pct | worst_ps |
|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | tt | NLDM | 132 | 0 | A->Y cell_fall at 70 ps 2.52 fF | -4.413 | -1.333 |
| INVx1_ASAP7_75t_R | tt | sigma | 64 | 0 | A->Y ocv_sigma_fall_transition at 100 ps 3.6 fF | 373.4 | 0.3109 |
| INVx1_ASAP7_75t_R | ss | NLDM | 132 | 0 | A->Y cell_fall at 70 ps 2.52 fF | -3.344 | -1.309 |
| INVx1_ASAP7_75t_R | ff | NLDM | 132 | 0 | A->Y cell_fall at 160 ps 14.4 fF | -4.999 | -3.977 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | 396 | 0 | A->Y cell_rise at 70 ps 2.52 fF | -2.76 | -1.147 |
| NAND3xp33_ASAP7_75t_R | tt | sigma | 192 | 0 | C->Y ocv_sigma_rise_transition at 100 ps 1.44 fF | 197.1 | 0.428 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | 192 | 0 | A->Y cell_rise at 100 ps 1.44 fF | -4.747 | -2.39 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | 396 | 0 | A->Y cell_rise at 70 ps 2.52 fF | -3.924 | -1.261 |

## Gates of `irva library`

- read-back irva_asap7_R_tt.lib by liberty-parser: PASS, 144 entries, 0 off by more than 0.1%
  worst NAND3xp33_ASAP7_75t_R A->Y negative_unate ocv_sigma_cell_rise at 160 ps, 23.04 fF: record 10.0111, read 10.0111 (0.000%)
- read-back irva_asap7_R_tt.lib by OpenSTA: PASS, 288 entries, 0 off by more than 0.1%
  worst NAND3xp33_ASAP7_75t_R A->Y negative_unate ocv_sigma_cell_fall early at 10 ps, 23.04 fF: record 7.31195, read 7.31195 (0.000%)

## Slow-corner probe

One deck at ss, the largest slew and load, with the top delay transistor of each side state at +6 sigma (design review finding 11).

| cell | state | transistor | shift_mV | edge | nominal_delay_ps | shifted_delay_ps | hold_ps | ngspice_seconds |
|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A\| | MM1 | 86.6 | rise | 208.4 | 290.1 | 1042 | 0.05295 |
| NAND3xp33_ASAP7_75t_R | A\|B=1,C=1 | MM0 | 86.6 | fall | 372.8 | 497.6 | 1826 | 0.226 |
| NAND3xp33_ASAP7_75t_R | B\|A=1,C=1 | MM0 | 86.6 | fall | 367.9 | 472.5 | 1819 | 0.2147 |
| NAND3xp33_ASAP7_75t_R | C\|A=1,B=1 | MM0 | 86.6 | fall | 362 | 469 | 1810 | 0.2138 |

## ngspice warnings

Every warning that ngspice printed in the decks of this run, with the number of decks that printed it. An unrecognized model parameter stands here only where `ngspice.ignored_model_parameters` lists it. Any other unknown parameter, and any value that did not parse, fails its deck.

| warning | decks |
|---|---|
| model nmos_rvt: unrecognized parameter (capmod) - ignored | 12051 |
| model nmos_rvt: unrecognized parameter (coremod) - ignored | 12051 |
| model nmos_rvt: unrecognized parameter (nseg) - ignored | 12051 |
| model nmos_rvt: unrecognized parameter (version) - ignored | 12051 |
| model pmos_rvt: unrecognized parameter (capmod) - ignored | 12051 |
| model pmos_rvt: unrecognized parameter (coremod) - ignored | 12051 |
| model pmos_rvt: unrecognized parameter (nseg) - ignored | 12051 |
| model pmos_rvt: unrecognized parameter (version) - ignored | 12051 |

## Decks and time

A benchmark of this run, not a test: ngspice seconds summed over decks run (cached decks count zero), wall seconds of each step, and parallel efficiency (ngspice seconds over wall seconds times workers).

| step | decks | cached | ngspice_s | wall_s | efficiency |
|---|---|---|---|---|---|
| grid | 10535 | 0 | 1185 | 181.6 | 0.932 |
| nominal | 516 | 0 | 58.98 | 23.99 | 0.3511 |
| ranking | 1000 | 0 | 122.4 | 22.98 | 0.7611 |
