# Run full-20261220-mc

Every figure below comes from the run named `full-20261220-mc`, with 8 ngspice workers. It was written by `irva report` from the records under `build/char`, the gate report of `irva library`, signoff's `report.json` and the probe of `irva probe`.

## Kit median error

Median relative error of every delay and slew against the kit's own tables, as signoff computed it (figure `kit_median_error_<corner>_plain_pct` of its `report.json`).

| corner | median_pct |
|---|---|
| tt | 2.626 |
| ss | 3.646 |
| ff | 2.013 |

## Sigma at the check point (160 ps with each cell's smallest load)

Each `ocv_sigma` entry at the check point, the side state and transistor pair behind it, and the decks it took (ranking of every transistor plus the grids of that point). The failure probability is P[T > t_max] at t_max = mean + 3 sigma of the reconstruction (1.35e-3 for a Gaussian), and `extension_share` is the part of it that comes from beyond the 6-sigma grid.

| cell | load_ff | group | table | state | pair | nominal_ps | mean_ps | sigma_ps | pair_share_pct | all_device_ps | p_fail | extension_share | decks |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_cell_rise | A\| | MM0/MM1 | 39.34 | 39.43 | 3.665 | 100 | 3.665 | 0.001672 | 6.039e-07 | 53 |
| INVx1_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_cell_fall | A\| | MM0/MM1 | 35.08 | 35.15 | 3.759 | 100 | 3.759 | 0.001612 | 6.199e-07 | 53 |
| INVx1_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_rise_transition | A\| | MM0/MM1 | 44.92 | 44.9 | 0.7839 | 100 | 0.7839 | 5.26e-05 | 2.887e-05 | 53 |
| INVx1_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_fall_transition | A\| | MM0/MM1 | 38.42 | 38.44 | 0.3385 | 100 | 0.3385 | 0.0007271 | 2.582e-06 | 53 |
| NAND3xp33_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_cell_rise | A\|B=1,C=1 | MM0/MM3 | 50.06 | 50.14 | 4.654 | 100 | 4.654 | 0.001655 | 6.004e-07 | 110 |
| NAND3xp33_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_cell_fall | A\|B=1,C=1 | MM0/MM3 | 51.3 | 51.38 | 3.821 | 99.73 | 3.826 | 0.001581 | 6.354e-07 | 110 |
| NAND3xp33_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_rise_transition | A\|B=1,C=1 | MM0/MM3 | 54.35 | 54.31 | 0.6478 | 100 | 0.6478 | 8.246e-14 | 1 | 110 |
| NAND3xp33_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_fall_transition | A\|B=1,C=1 | MM1/MM3 | 60.51 | 60.51 | 0.3831 | 59.15 | 0.4682 | 0.001154 | 1.084e-06 | 110 |
| NAND3xp33_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_cell_rise | B\|A=1,C=1 | MM1/MM4 | 52.43 | 52.51 | 4.674 | 99.99 | 4.674 | 0.001647 | 6.031e-07 | 110 |
| NAND3xp33_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_cell_fall | B\|A=1,C=1 | MM1/MM4 | 47.47 | 47.54 | 3.952 | 99.68 | 3.958 | 0.001553 | 6.413e-07 | 110 |
| NAND3xp33_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_rise_transition | B\|A=1,C=1 | MM1/MM4 | 55.52 | 55.48 | 0.6275 | 96.89 | 0.6335 | 2.499e-12 | 1 | 110 |
| NAND3xp33_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_fall_transition | B\|A=1,C=1 | MM0/MM2 | 54.82 | 54.85 | 0.2528 | 98.91 | 0.2547 | 0.004339 | 4.548e-07 | 110 |
| NAND3xp33_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_cell_rise | C\|A=1,B=1 | MM2/MM5 | 54.65 | 54.73 | 4.7 | 99.97 | 4.701 | 0.001642 | 6.045e-07 | 159 |
| NAND3xp33_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_cell_fall | C\|A=1,B=1 | MM0/MM2 | 42.15 | 42.19 | 4.035 | 99.54 | 4.044 | 0.00151 | 6.606e-07 | 159 |
| NAND3xp33_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_rise_transition | C\|A=1,B=1 | MM2/MM5 | 56.66 | 56.62 | 0.5757 | 92.64 | 0.5887 | 1.048e-10 | 1 | 159 |
| NAND3xp33_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_fall_transition | C\|A=1,B=1 | MM0/MM1 | 48.89 | 48.93 | 0.3278 | 89.56 | 0.3546 | 0.005414 | 3.645e-07 | 159 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * B1 * !B2) | ocv_sigma_cell_rise | A1\|A2=1,B1=1,B2=0 | MM2/MM8 | 47.66 | 47.73 | 3.796 | 99.09 | 3.813 | 0.001678 | 5.951e-07 | 163 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * B1 * !B2) | ocv_sigma_cell_fall | A1\|A2=1,B1=1,B2=0 | MM2/MM8 | 40.92 | 40.98 | 3.876 | 99.75 | 3.881 | 0.001575 | 6.312e-07 | 163 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * B1 * !B2) | ocv_sigma_rise_transition | A1\|A2=1,B1=1,B2=0 | MM5/MM8 | 55.13 | 55.18 | 0.5161 | 86.13 | 0.5584 | 0.0033 | 3.292e-07 | 163 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * B1 * !B2) | ocv_sigma_fall_transition | A1\|A2=1,B1=1,B2=0 | MM5/MM6 | 45.06 | 45.08 | 0.2104 | 99.22 | 0.2116 | 0.006269 | 2.089e-07 | 163 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * B2) | ocv_sigma_cell_rise | A1\|A2=1,B1=0,B2=1 | MM2/MM4 | 49.79 | 49.84 | 3.827 | 99.02 | 3.845 | 0.001707 | 5.884e-07 | 212 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * B2) | ocv_sigma_cell_fall | A1\|A2=1,B1=0,B2=1 | MM2/MM8 | 41.4 | 41.46 | 3.88 | 99.68 | 3.886 | 0.001573 | 6.319e-07 | 212 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * B2) | ocv_sigma_rise_transition | A1\|A2=1,B1=0,B2=1 | MM4/MM8 | 56.18 | 56.22 | 0.5441 | 86.97 | 0.5872 | 0.003635 | 2.903e-07 | 212 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * B2) | ocv_sigma_fall_transition | A1\|A2=1,B1=0,B2=1 | MM4/MM6 | 47.24 | 47.26 | 0.236 | 95.13 | 0.2443 | 0.006286 | 1.929e-07 | 212 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * !B2) | ocv_sigma_cell_rise | A1\|A2=1,B1=0,B2=0 | MM2/MM8 | 46.32 | 46.38 | 3.808 | 99.88 | 3.811 | 0.001661 | 6.006e-07 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * !B2) | ocv_sigma_cell_fall | A1\|A2=1,B1=0,B2=0 | MM2/MM8 | 42.14 | 42.2 | 3.875 | 99.71 | 3.881 | 0.001581 | 6.287e-07 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * !B2) | ocv_sigma_rise_transition | A1\|A2=1,B1=0,B2=0 | MM2/MM8 | 51.86 | 51.85 | 0.4362 | 91.99 | 0.4473 | 1.628e-15 | 1 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * !B2) | ocv_sigma_fall_transition | A1\|A2=1,B1=0,B2=0 | MM5/MM6 | 45.42 | 45.45 | 0.2214 | 89.1 | 0.2401 | 0.00675 | 1.782e-07 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y | ocv_sigma_cell_rise | A1\|A2=1,B1=0,B2=1 | MM2/MM4 | 49.79 | 49.84 | 3.827 | 99.02 | 3.845 | 0.001707 | 5.884e-07 | 212 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y | ocv_sigma_cell_fall | A1\|A2=1,B1=0,B2=0 | MM2/MM8 | 42.14 | 42.2 | 3.875 | 99.71 | 3.881 | 0.001581 | 6.287e-07 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y | ocv_sigma_rise_transition | A1\|A2=1,B1=0,B2=1 | MM4/MM8 | 56.18 | 56.22 | 0.5441 | 86.97 | 0.5872 | 0.003635 | 2.903e-07 | 212 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y | ocv_sigma_fall_transition | A1\|A2=1,B1=0,B2=0 | MM5/MM6 | 45.42 | 45.45 | 0.2214 | 89.1 | 0.2401 | 0.00675 | 1.782e-07 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * B1 * !B2) | ocv_sigma_cell_rise | A2\|A1=1,B1=1,B2=0 | MM3/MM6 | 45.79 | 45.86 | 3.794 | 99.25 | 3.808 | 0.001678 | 5.953e-07 | 163 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * B1 * !B2) | ocv_sigma_cell_fall | A2\|A1=1,B1=1,B2=0 | MM3/MM6 | 47.24 | 47.3 | 3.792 | 99.8 | 3.796 | 0.001596 | 6.248e-07 | 163 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * B1 * !B2) | ocv_sigma_rise_transition | A2\|A1=1,B1=1,B2=0 | MM5/MM6 | 54.08 | 54.13 | 0.4854 | 86.79 | 0.5227 | 0.003149 | 3.442e-07 | 163 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * B1 * !B2) | ocv_sigma_fall_transition | A2\|A1=1,B1=1,B2=0 | MM6/MM8 | 51.51 | 51.52 | 0.3007 | 69.68 | 0.3467 | 0.002082 | 8.694e-07 | 163 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * B2) | ocv_sigma_cell_rise | A2\|A1=1,B1=0,B2=1 | MM3/MM4 | 48.02 | 48.06 | 3.823 | 99.08 | 3.84 | 0.001708 | 5.867e-07 | 212 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * B2) | ocv_sigma_cell_fall | A2\|A1=1,B1=0,B2=1 | MM3/MM6 | 47.91 | 47.98 | 3.799 | 99.72 | 3.804 | 0.001595 | 6.251e-07 | 212 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * B2) | ocv_sigma_rise_transition | A2\|A1=1,B1=0,B2=1 | MM4/MM6 | 55.1 | 55.14 | 0.5112 | 87.51 | 0.5499 | 0.003591 | 2.943e-07 | 212 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * B2) | ocv_sigma_fall_transition | A2\|A1=1,B1=0,B2=1 | MM3/MM8 | 53.91 | 53.93 | 0.3145 | 68.44 | 0.3675 | 0.002208 | 8.039e-07 | 212 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_cell_rise | A2\|A1=1,B1=0,B2=0 | MM3/MM6 | 44.57 | 44.63 | 3.805 | 99.91 | 3.807 | 0.00166 | 6.01e-07 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_cell_fall | A2\|A1=1,B1=0,B2=0 | MM3/MM6 | 48.7 | 48.76 | 3.794 | 99.79 | 3.798 | 0.001599 | 6.238e-07 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_rise_transition | A2\|A1=1,B1=0,B2=0 | MM3/MM6 | 51 | 50.99 | 0.4286 | 97.05 | 0.4325 | 1.402e-15 | 1 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_fall_transition | A2\|A1=1,B1=0,B2=0 | MM3/MM8 | 51.9 | 51.91 | 0.3294 | 65.45 | 0.3923 | 0.001729 | 1.036e-06 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y | ocv_sigma_cell_rise | A2\|A1=1,B1=0,B2=1 | MM3/MM4 | 48.02 | 48.06 | 3.823 | 99.08 | 3.84 | 0.001708 | 5.867e-07 | 212 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y | ocv_sigma_cell_fall | A2\|A1=1,B1=0,B2=0 | MM3/MM6 | 48.7 | 48.76 | 3.794 | 99.79 | 3.798 | 0.001599 | 6.238e-07 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y | ocv_sigma_rise_transition | A2\|A1=1,B1=0,B2=1 | MM4/MM6 | 55.1 | 55.14 | 0.5112 | 87.51 | 0.5499 | 0.003591 | 2.943e-07 | 212 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y | ocv_sigma_fall_transition | A2\|A1=1,B1=0,B2=0 | MM3/MM8 | 51.9 | 51.91 | 0.3294 | 65.45 | 0.3923 | 0.001729 | 1.036e-06 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (A1 * !A2 * B2) | ocv_sigma_cell_rise | B1\|A1=1,A2=0,B2=1 | MM4/MM9 | 53.19 | 53.28 | 3.689 | 99.41 | 3.7 | 0.001659 | 6.067e-07 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (A1 * !A2 * B2) | ocv_sigma_cell_fall | B1\|A1=1,A2=0,B2=1 | MM4/MM9 | 38.76 | 38.82 | 3.868 | 99.82 | 3.871 | 0.001577 | 6.305e-07 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (A1 * !A2 * B2) | ocv_sigma_rise_transition | B1\|A1=1,A2=0,B2=1 | MM4/MM9 | 61.37 | 61.34 | 0.7214 | 67.48 | 0.8341 | 1.425e-05 | 5.531e-05 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (A1 * !A2 * B2) | ocv_sigma_fall_transition | B1\|A1=1,A2=0,B2=1 | MM4/MM7 | 43.51 | 43.54 | 0.1899 | 99.53 | 0.1904 | 0.005854 | 2.174e-07 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * A2 * B2) | ocv_sigma_cell_rise | B1\|A1=0,A2=1,B2=1 | MM4/MM9 | 55.61 | 55.69 | 3.721 | 99.33 | 3.733 | 0.001644 | 6.101e-07 | 163 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * A2 * B2) | ocv_sigma_cell_fall | B1\|A1=0,A2=1,B2=1 | MM4/MM9 | 39.24 | 39.3 | 3.871 | 99.75 | 3.876 | 0.001574 | 6.316e-07 | 163 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * A2 * B2) | ocv_sigma_rise_transition | B1\|A1=0,A2=1,B2=1 | MM2/MM9 | 62.48 | 62.48 | 0.6341 | 67.05 | 0.759 | 0.001269 | 1.241e-06 | 163 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * A2 * B2) | ocv_sigma_fall_transition | B1\|A1=0,A2=1,B2=1 | MM6/MM7 | 45.74 | 45.76 | 0.1948 | 95.96 | 0.2008 | 0.006834 | 1.593e-07 | 163 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * !A2 * B2) | ocv_sigma_cell_rise | B1\|A1=0,A2=0,B2=1 | MM4/MM9 | 47.83 | 47.91 | 3.709 | 99.91 | 3.711 | 0.001649 | 6.091e-07 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * !A2 * B2) | ocv_sigma_cell_fall | B1\|A1=0,A2=0,B2=1 | MM4/MM9 | 38.76 | 38.82 | 3.849 | 99.81 | 3.853 | 0.001601 | 6.216e-07 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * !A2 * B2) | ocv_sigma_rise_transition | B1\|A1=0,A2=0,B2=1 | MM4/MM9 | 54.16 | 54.13 | 0.6816 | 93.48 | 0.6975 | 4.065e-05 | 3.529e-05 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * !A2 * B2) | ocv_sigma_fall_transition | B1\|A1=0,A2=0,B2=1 | MM4/MM7 | 43.54 | 43.57 | 0.2008 | 97.47 | 0.2036 | 0.005041 | 2.556e-07 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y | ocv_sigma_cell_rise | B1\|A1=0,A2=1,B2=1 | MM4/MM9 | 55.61 | 55.69 | 3.721 | 99.33 | 3.733 | 0.001644 | 6.101e-07 | 163 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y | ocv_sigma_cell_fall | B1\|A1=0,A2=1,B2=1 | MM4/MM9 | 39.24 | 39.3 | 3.871 | 99.75 | 3.876 | 0.001574 | 6.316e-07 | 163 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y | ocv_sigma_rise_transition | B1\|A1=0,A2=1,B2=1 | MM2/MM9 | 62.48 | 62.48 | 0.6341 | 67.05 | 0.759 | 0.001269 | 1.241e-06 | 163 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y | ocv_sigma_fall_transition | B1\|A1=0,A2=1,B2=1 | MM6/MM7 | 45.74 | 45.76 | 0.1948 | 95.96 | 0.2008 | 0.006834 | 1.593e-07 | 163 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (A1 * !A2 * B1) | ocv_sigma_cell_rise | B2\|A1=1,A2=0,B1=1 | MM5/MM7 | 51.01 | 51.09 | 3.682 | 99.48 | 3.692 | 0.001655 | 6.085e-07 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (A1 * !A2 * B1) | ocv_sigma_cell_fall | B2\|A1=1,A2=0,B1=1 | MM5/MM7 | 44.62 | 44.68 | 3.777 | 99.84 | 3.78 | 0.001596 | 6.253e-07 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (A1 * !A2 * B1) | ocv_sigma_rise_transition | B2\|A1=1,A2=0,B1=1 | MM5/MM7 | 60.21 | 60.18 | 0.715 | 69.68 | 0.8172 | 2.441e-05 | 4.276e-05 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (A1 * !A2 * B1) | ocv_sigma_fall_transition | B2\|A1=1,A2=0,B1=1 | MM5/MM9 | 49.75 | 49.76 | 0.3034 | 72.52 | 0.344 | 0.00193 | 9.76e-07 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * A2 * B1) | ocv_sigma_cell_rise | B2\|A1=0,A2=1,B1=1 | MM5/MM7 | 53.54 | 53.61 | 3.716 | 99.41 | 3.727 | 0.00164 | 6.118e-07 | 163 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * A2 * B1) | ocv_sigma_cell_fall | B2\|A1=0,A2=1,B1=1 | MM5/MM7 | 45.3 | 45.36 | 3.784 | 99.76 | 3.789 | 0.001592 | 6.265e-07 | 163 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * A2 * B1) | ocv_sigma_rise_transition | B2\|A1=0,A2=1,B1=1 | MM2/MM7 | 61.31 | 61.31 | 0.623 | 67.88 | 0.7403 | 0.001262 | 1.277e-06 | 163 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * A2 * B1) | ocv_sigma_fall_transition | B2\|A1=0,A2=1,B1=1 | MM5/MM9 | 52.23 | 52.24 | 0.3182 | 69.5 | 0.368 | 0.001878 | 9.867e-07 | 163 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * !A2 * B1) | ocv_sigma_cell_rise | B2\|A1=0,A2=0,B1=1 | MM5/MM7 | 45.88 | 45.95 | 3.703 | 99.94 | 3.704 | 0.001642 | 6.117e-07 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * !A2 * B1) | ocv_sigma_cell_fall | B2\|A1=0,A2=0,B1=1 | MM5/MM7 | 44.64 | 44.7 | 3.754 | 99.84 | 3.757 | 0.001618 | 6.181e-07 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * !A2 * B1) | ocv_sigma_rise_transition | B2\|A1=0,A2=0,B1=1 | MM5/MM7 | 53.22 | 53.2 | 0.6751 | 95.2 | 0.6867 | 5.61e-05 | 2.748e-05 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * !A2 * B1) | ocv_sigma_fall_transition | B2\|A1=0,A2=0,B1=1 | MM5/MM9 | 49.74 | 49.75 | 0.3319 | 67.84 | 0.3856 | 0.001561 | 1.217e-06 | 114 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y | ocv_sigma_cell_rise | B2\|A1=0,A2=1,B1=1 | MM5/MM7 | 53.54 | 53.61 | 3.716 | 99.41 | 3.727 | 0.00164 | 6.118e-07 | 163 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y | ocv_sigma_cell_fall | B2\|A1=0,A2=1,B1=1 | MM5/MM7 | 45.3 | 45.36 | 3.784 | 99.76 | 3.789 | 0.001592 | 6.265e-07 | 163 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y | ocv_sigma_rise_transition | B2\|A1=0,A2=1,B1=1 | MM2/MM7 | 61.31 | 61.31 | 0.623 | 67.88 | 0.7403 | 0.001262 | 1.277e-06 | 163 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y | ocv_sigma_fall_transition | B2\|A1=0,A2=1,B1=1 | MM5/MM9 | 52.23 | 52.24 | 0.3182 | 69.5 | 0.368 | 0.001878 | 9.867e-07 | 163 |
| BUFx8_ASAP7_75t_R | 11.52 | A->Y | ocv_sigma_cell_rise | A\| | MM1/MM2 | 65.17 | 65.19 | 3.407 | 99.63 | 3.413 | 0.001511 | 6.579e-07 | 106 |
| BUFx8_ASAP7_75t_R | 11.52 | A->Y | ocv_sigma_cell_fall | A\| | MM0/MM3 | 70.66 | 70.68 | 3.367 | 99.42 | 3.377 | 0.001548 | 6.434e-07 | 106 |
| BUFx8_ASAP7_75t_R | 11.52 | A->Y | ocv_sigma_rise_transition | A\| | MM1/MM2 | 24.64 | 24.64 | 0.1117 | 90.96 | 0.1169 | 0.002391 | 4.207e-07 | 106 |
| BUFx8_ASAP7_75t_R | 11.52 | A->Y | ocv_sigma_fall_transition | A\| | MM0/MM3 | 23.35 | 23.35 | 0.07854 | 72.17 | 0.0934 | 0.001451 | 7.637e-07 | 106 |

## Share of the sampled pair

For every `ocv_sigma` entry, the share of the linear variance that its sampled pair carries (the sum of the pair's squared ranking scores over the sum over every transistor), and the all-device estimate sqrt(sigma^2 + sum over the other transistors of (score / 12)^2). The Liberty keeps the reconstructed sigma. All 756 entries are in `sigma_entries.csv`, and those whose pair carries under 80 % are listed here (18 of them).

| cell | group | table | slew_ps | load_ff | state | pair | sigma_ps | pair_share_pct | all_device_ps |
|---|---|---|---|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | A->Y | ocv_sigma_fall_transition | 160 | 1.44 | A\|B=1,C=1 | MM1/MM3 | 0.3831 | 59.15 | 0.4682 |
| AOI22xp5_ASAP7_75t_R | A2->Y | ocv_sigma_fall_transition | 160 | 1.44 | A2\|A1=1,B1=0,B2=0 | MM3/MM8 | 0.3294 | 65.45 | 0.3923 |
| AOI22xp5_ASAP7_75t_R | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_fall_transition | 160 | 1.44 | A2\|A1=1,B1=0,B2=0 | MM3/MM8 | 0.3294 | 65.45 | 0.3923 |
| AOI22xp5_ASAP7_75t_R | B1->Y | ocv_sigma_rise_transition | 160 | 1.44 | B1\|A1=0,A2=1,B2=1 | MM2/MM9 | 0.6341 | 67.05 | 0.759 |
| AOI22xp5_ASAP7_75t_R | B1->Y when (!A1 * A2 * B2) | ocv_sigma_rise_transition | 160 | 1.44 | B1\|A1=0,A2=1,B2=1 | MM2/MM9 | 0.6341 | 67.05 | 0.759 |
| AOI22xp5_ASAP7_75t_R | B1->Y when (A1 * !A2 * B2) | ocv_sigma_rise_transition | 160 | 1.44 | B1\|A1=1,A2=0,B2=1 | MM4/MM9 | 0.7214 | 67.48 | 0.8341 |
| AOI22xp5_ASAP7_75t_R | B2->Y when (!A1 * !A2 * B1) | ocv_sigma_fall_transition | 160 | 1.44 | B2\|A1=0,A2=0,B1=1 | MM5/MM9 | 0.3319 | 67.84 | 0.3856 |
| AOI22xp5_ASAP7_75t_R | B2->Y | ocv_sigma_rise_transition | 160 | 1.44 | B2\|A1=0,A2=1,B1=1 | MM2/MM7 | 0.623 | 67.88 | 0.7403 |
| AOI22xp5_ASAP7_75t_R | B2->Y when (!A1 * A2 * B1) | ocv_sigma_rise_transition | 160 | 1.44 | B2\|A1=0,A2=1,B1=1 | MM2/MM7 | 0.623 | 67.88 | 0.7403 |
| AOI22xp5_ASAP7_75t_R | A2->Y when (A1 * !B1 * B2) | ocv_sigma_fall_transition | 160 | 1.44 | A2\|A1=1,B1=0,B2=1 | MM3/MM8 | 0.3145 | 68.44 | 0.3675 |
| AOI22xp5_ASAP7_75t_R | B2->Y | ocv_sigma_fall_transition | 160 | 1.44 | B2\|A1=0,A2=1,B1=1 | MM5/MM9 | 0.3182 | 69.5 | 0.368 |
| AOI22xp5_ASAP7_75t_R | B2->Y when (!A1 * A2 * B1) | ocv_sigma_fall_transition | 160 | 1.44 | B2\|A1=0,A2=1,B1=1 | MM5/MM9 | 0.3182 | 69.5 | 0.368 |
| AOI22xp5_ASAP7_75t_R | A2->Y when (A1 * B1 * !B2) | ocv_sigma_fall_transition | 160 | 1.44 | A2\|A1=1,B1=1,B2=0 | MM6/MM8 | 0.3007 | 69.68 | 0.3467 |
| AOI22xp5_ASAP7_75t_R | B2->Y when (A1 * !A2 * B1) | ocv_sigma_rise_transition | 160 | 1.44 | B2\|A1=1,A2=0,B1=1 | MM5/MM7 | 0.715 | 69.68 | 0.8172 |
| BUFx8_ASAP7_75t_R | A->Y | ocv_sigma_fall_transition | 160 | 11.52 | A\| | MM0/MM3 | 0.07854 | 72.17 | 0.0934 |
| AOI22xp5_ASAP7_75t_R | B2->Y when (A1 * !A2 * B1) | ocv_sigma_fall_transition | 160 | 1.44 | B2\|A1=1,A2=0,B1=1 | MM5/MM9 | 0.3034 | 72.52 | 0.344 |
| AOI22xp5_ASAP7_75t_R | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_rise_transition | 160 | 5.76 | A2\|A1=1,B1=0,B2=0 | MM3/MM5 | 0.905 | 76.91 | 1.069 |
| AOI22xp5_ASAP7_75t_R | A1->Y when (A2 * !B1 * !B2) | ocv_sigma_rise_transition | 160 | 5.76 | A1\|A2=1,B1=0,B2=0 | MM2/MM5 | 0.9465 | 77.49 | 1.113 |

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
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=0 | rise | delay | MM2 | 45.02 | MM8 | 4.552 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=0 | rise | transition | MM8 | 2.929 | MM2 | 2.756 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=0 | fall | delay | MM8 | 46.04 | MM2 | 3.575 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=0 | fall | transition | MM6 | 3.082 | MM5 | 0.7855 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=1 | rise | delay | MM2 | 45.12 | MM4 | 4.731 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=1 | rise | transition | MM4 | 6.404 | MM8 | 2.433 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=1 | fall | delay | MM8 | 46.12 | MM2 | 3.5 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=1 | fall | transition | MM6 | 3.192 | MM4 | 1.016 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=1,B2=0 | rise | delay | MM2 | 44.8 | MM8 | 4.782 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=1,B2=0 | rise | transition | MM5 | 5.853 | MM8 | 2.531 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=1,B2=0 | fall | delay | MM8 | 46.08 | MM2 | 3.537 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=1,B2=0 | fall | transition | MM6 | 2.834 | MM5 | 1.025 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=0 | rise | delay | MM3 | 45.1 | MM6 | 4.475 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=0 | rise | transition | MM6 | 2.903 | MM3 | 2.727 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=0 | fall | delay | MM6 | 45.02 | MM3 | 4.469 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=0 | fall | transition | MM8 | 2.707 | MM3 | 2.252 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=1 | rise | delay | MM3 | 45.23 | MM4 | 4.37 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=1 | rise | transition | MM4 | 5.977 | MM6 | 2.392 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=1 | fall | delay | MM6 | 45.11 | MM3 | 4.381 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=1 | fall | transition | MM8 | 2.816 | MM3 | 1.832 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=1,B2=0 | rise | delay | MM3 | 44.9 | MM6 | 4.684 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=1,B2=0 | rise | transition | MM5 | 5.419 | MM6 | 2.496 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=1,B2=0 | fall | delay | MM6 | 45.02 | MM3 | 4.465 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=1,B2=0 | fall | transition | MM8 | 2.615 | MM6 | 1.737 |
| AOI22xp5_ASAP7_75t_R | B1\|A1=0,A2=0,B2=1 | rise | delay | MM4 | 43.81 | MM9 | 5.673 |
| AOI22xp5_ASAP7_75t_R | B1\|A1=0,A2=0,B2=1 | rise | transition | MM9 | 4.764 | MM4 | 4.756 |
| AOI22xp5_ASAP7_75t_R | B1\|A1=0,A2=0,B2=1 | fall | delay | MM9 | 45.77 | MM4 | 3.847 |
| AOI22xp5_ASAP7_75t_R | B1\|A1=0,A2=0,B2=1 | fall | transition | MM7 | 2.426 | MM4 | 0.6609 |
| AOI22xp5_ASAP7_75t_R | B1\|A1=0,A2=1,B2=1 | rise | delay | MM4 | 43.96 | MM9 | 5.525 |
| AOI22xp5_ASAP7_75t_R | B1\|A1=0,A2=1,B2=1 | rise | transition | MM2 | 5.132 | MM9 | 4.963 |
| AOI22xp5_ASAP7_75t_R | B1\|A1=0,A2=1,B2=1 | fall | delay | MM9 | 46.11 | MM4 | 3.51 |
| AOI22xp5_ASAP7_75t_R | B1\|A1=0,A2=1,B2=1 | fall | transition | MM7 | 2.767 | MM6 | 0.7042 |
| AOI22xp5_ASAP7_75t_R | B1\|A1=1,A2=0,B2=1 | rise | delay | MM4 | 43.52 | MM9 | 5.966 |
| AOI22xp5_ASAP7_75t_R | B1\|A1=1,A2=0,B2=1 | rise | transition | MM9 | 5.194 | MM4 | 5.042 |
| AOI22xp5_ASAP7_75t_R | B1\|A1=1,A2=0,B2=1 | fall | delay | MM9 | 46.08 | MM4 | 3.548 |
| AOI22xp5_ASAP7_75t_R | B1\|A1=1,A2=0,B2=1 | fall | transition | MM7 | 2.418 | MM4 | 0.4475 |
| AOI22xp5_ASAP7_75t_R | B2\|A1=0,A2=0,B1=1 | rise | delay | MM5 | 43.82 | MM7 | 5.664 |
| AOI22xp5_ASAP7_75t_R | B2\|A1=0,A2=0,B1=1 | rise | transition | MM7 | 4.751 | MM5 | 4.751 |
| AOI22xp5_ASAP7_75t_R | B2\|A1=0,A2=0,B1=1 | fall | delay | MM7 | 44.55 | MM5 | 4.938 |
| AOI22xp5_ASAP7_75t_R | B2\|A1=0,A2=0,B1=1 | fall | transition | MM9 | 2.472 | MM5 | 2.369 |
| AOI22xp5_ASAP7_75t_R | B2\|A1=0,A2=1,B1=1 | rise | delay | MM5 | 43.97 | MM7 | 5.52 |
| AOI22xp5_ASAP7_75t_R | B2\|A1=0,A2=1,B1=1 | rise | transition | MM2 | 4.964 | MM7 | 4.903 |
| AOI22xp5_ASAP7_75t_R | B2\|A1=0,A2=1,B1=1 | fall | delay | MM7 | 44.99 | MM5 | 4.492 |
| AOI22xp5_ASAP7_75t_R | B2\|A1=0,A2=1,B1=1 | fall | transition | MM9 | 2.64 | MM5 | 2.062 |
| AOI22xp5_ASAP7_75t_R | B2\|A1=1,A2=0,B1=1 | rise | delay | MM5 | 43.5 | MM7 | 5.982 |
| AOI22xp5_ASAP7_75t_R | B2\|A1=1,A2=0,B1=1 | rise | transition | MM7 | 5.154 | MM5 | 5.027 |
| AOI22xp5_ASAP7_75t_R | B2\|A1=1,A2=0,B1=1 | fall | delay | MM7 | 44.9 | MM5 | 4.581 |
| AOI22xp5_ASAP7_75t_R | B2\|A1=1,A2=0,B1=1 | fall | transition | MM9 | 2.471 | MM5 | 1.972 |
| BUFx8_ASAP7_75t_R | A\| | rise | delay | MM2 | 40.54 | MM1 | 3.377 |
| BUFx8_ASAP7_75t_R | A\| | rise | transition | MM1 | 1.254 | MM2 | 0.4116 |
| BUFx8_ASAP7_75t_R | A\| | fall | delay | MM0 | 39.96 | MM3 | 3.993 |
| BUFx8_ASAP7_75t_R | A\| | fall | transition | MM3 | 0.7467 | MM0 | 0.6297 |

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
| AOI22xp5_ASAP7_75t_R | tt | NLDM | 2112 | 0 | B2->Y when (!A1 * !A2 * B1) cell_rise at 70 ps 2.52 fF | -3.166 | -1.26 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | 1024 | 0 | A1->Y when (A2 * !B1 * !B2) ocv_sigma_rise_transition at 100 ps 1.44 fF | 169 | 0.2471 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | 1472 | 0 | B2->Y when (!A1 * !A2 * B1) cell_rise at 160 ps 3.6 fF | -4.413 | -3.866 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | 2112 | 0 | B2->Y when (A1 * !A2 * B1) cell_fall at 70 ps 2.52 fF | -4.217 | -1.274 |
| BUFx8_ASAP7_75t_R | tt | NLDM | 64 | 0 | A->Y cell_fall at 100 ps 28.8 fF | -3.871 | -2.594 |
| BUFx8_ASAP7_75t_R | tt | sigma | 64 | 0 | A->Y ocv_sigma_fall_transition at 100 ps 11.52 fF | 79.89 | 0.07346 |
| BUFx8_ASAP7_75t_R | ss | NLDM | 64 | 0 | A->Y fall_transition at 100 ps 11.52 fF | 3.734 | 1.124 |
| BUFx8_ASAP7_75t_R | ff | NLDM | 64 | 0 | A->Y cell_fall at 100 ps 28.8 fF | -4.574 | -2.359 |

## Gates of `irva library`

- no cell was left out

## Slow-corner probe

One deck at ss, the largest slew and load, with the top delay transistor of each side state at +6 sigma (design review finding 11).

| cell | state | transistor | shift_mV | edge | nominal_delay_ps | shifted_delay_ps | hold_ps | ngspice_seconds |
|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A\| | MM1 | 86.6 | rise | 208.4 | 290.1 | 1042 | 0.05295 |
| NAND3xp33_ASAP7_75t_R | A\|B=1,C=1 | MM0 | 86.6 | fall | 372.8 | 497.6 | 1826 | 0.226 |
| NAND3xp33_ASAP7_75t_R | B\|A=1,C=1 | MM0 | 86.6 | fall | 367.9 | 472.5 | 1819 | 0.2147 |
| NAND3xp33_ASAP7_75t_R | C\|A=1,B=1 | MM0 | 86.6 | fall | 362 | 469 | 1810 | 0.2138 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=1,B2=0 | MM5 | 86.6 | rise | 350.9 | 451.1 | 1821 | 0.4186 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=1 | MM4 | 86.6 | rise | 352.8 | 453.6 | 1826 | 0.2345 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=0 | MM2 | 86.6 | rise | 282.7 | 364.3 | 1439 | 0.1981 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=1,B2=0 | MM5 | 86.6 | rise | 350.5 | 450.5 | 1818 | 0.2836 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=1 | MM4 | 86.6 | rise | 352.3 | 453 | 1823 | 0.2315 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=0 | MM3 | 86.6 | rise | 282.3 | 363.8 | 1436 | 0.2606 |
| AOI22xp5_ASAP7_75t_R | B1\|A1=1,A2=0,B2=1 | MM4 | 86.6 | rise | 357.3 | 475.7 | 1831 | 0.2753 |
| AOI22xp5_ASAP7_75t_R | B1\|A1=0,A2=1,B2=1 | MM4 | 86.6 | rise | 359.1 | 478.1 | 1836 | 0.4221 |
| AOI22xp5_ASAP7_75t_R | B1\|A1=0,A2=0,B2=1 | MM4 | 86.6 | rise | 278.5 | 383.1 | 1429 | 0.223 |
| AOI22xp5_ASAP7_75t_R | B2\|A1=1,A2=0,B1=1 | MM5 | 86.6 | rise | 356.6 | 474.8 | 1828 | 0.2397 |
| AOI22xp5_ASAP7_75t_R | B2\|A1=0,A2=1,B1=1 | MM5 | 86.6 | rise | 358.5 | 477.3 | 1833 | 0.2394 |
| AOI22xp5_ASAP7_75t_R | B2\|A1=0,A2=0,B1=1 | MM5 | 86.6 | rise | 277.9 | 382.5 | 1427 | 0.2486 |
| BUFx8_ASAP7_75t_R | A\| | MM2 | 75 | rise | 234.3 | 258 | 1131 | 0.3818 |

## One copy a deck

A Monte Carlo deck of each cell at the check point, run alone and as one of two copies in one transient, 5 times each while no other deck of the run is in flight (median ngspice seconds, fresh runs, never from the cache). A ratio under 1 means that the two-copy deck is cheaper.

| cell | state | one_copy_s | two_one_copy_decks_s | two_copy_deck_s | ratio |
|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A\| | 0.03933 | 0.07866 | 0.06255 | 0.7952 |
| NAND3xp33_ASAP7_75t_R | A\|B=1,C=1 | 0.09151 | 0.183 | 0.1715 | 0.9373 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=1,B2=0 | 0.1126 | 0.2253 | 0.2142 | 0.9506 |
| BUFx8_ASAP7_75t_R | A\| | 0.2993 | 0.5986 | 0.6137 | 1.025 |

## Monte Carlo

Sigma gates and both methods side by side are in `montecarlo.md`: 68 comparisons, 0 misses.

## ngspice warnings

Every warning that ngspice printed in the decks of this run, with the number of decks that printed it. An unrecognized model parameter stands here only where `ngspice.ignored_model_parameters` lists it. Any other unknown parameter, and any value that did not parse, fails its deck.

| warning | decks |
|---|---|
| Warning: singular matrix:  check nodes n.xdut.nm19#t and vvdd#branch | 1 |
| model nmos_rvt: unrecognized parameter (capmod) - ignored | 65402 |
| model nmos_rvt: unrecognized parameter (coremod) - ignored | 65402 |
| model nmos_rvt: unrecognized parameter (nseg) - ignored | 65402 |
| model nmos_rvt: unrecognized parameter (version) - ignored | 65402 |
| model pmos_rvt: unrecognized parameter (capmod) - ignored | 65402 |
| model pmos_rvt: unrecognized parameter (coremod) - ignored | 65402 |
| model pmos_rvt: unrecognized parameter (nseg) - ignored | 65402 |
| model pmos_rvt: unrecognized parameter (version) - ignored | 65402 |

## Decks and time

A benchmark of this run, not a test: ngspice seconds summed over decks run (cached decks count zero), wall seconds of each step, and parallel efficiency (ngspice seconds over wall seconds times workers).

| step | decks | cached | ngspice_s | wall_s | efficiency |
|---|---|---|---|---|---|
| grid | 44247 | 44247 | 0 | 31.69 | 0 |
| montecarlo | 11800 | 11800 | 0 | 10.03 | 0 |
| nominal | 2187 | 2187 | 0 | 45.1 | 0 |
| offgrid | 1168 | 1168 | 0 | 0.9112 | 0 |
| ranking | 6000 | 6000 | 0 | 4.255 | 0 |
