# Run full-20261220-r6

Every figure below comes from the run named `full-20261220-r6`, with 5 or 6 or 8 ngspice workers. It was written by `irva report` from the records under `build/char`, the gate report of `irva library`, signoff's `report.json` and the probe of `irva probe`.

## Kit median error

Median relative error of every delay and slew against the kit's own tables, as signoff computed it (figure `kit_median_error_<corner>_plain_pct` of its `report.json`).

| corner | median_pct |
|---|---|
| tt | 2.618 |
| ss | 3.671 |
| ff | 1.94 |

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
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y | ocv_sigma_fall_transition | A1\|A2=1,B1=0,B2=1 | MM4/MM6 | 47.24 | 47.26 | 0.236 | 95.13 | 0.2443 | 0.006286 | 1.929e-07 | 212 |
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
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y | ocv_sigma_fall_transition | A2\|A1=1,B1=0,B2=1 | MM3/MM8 | 53.91 | 53.93 | 0.3145 | 68.44 | 0.3675 | 0.002208 | 8.039e-07 | 212 |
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
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when !B | ocv_sigma_cell_rise | A\|B=0 | MM0/MM6 | 56.23 | 56.32 | 4.567 | 98.48 | 4.602 | 0.001791 | 5.892e-07 | 216 |
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when !B | ocv_sigma_cell_fall | A\|B=0 | MM3/MM9 | 45.42 | 45.49 | 3.709 | 96.48 | 3.776 | 0.001916 | 5.524e-07 | 216 |
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when !B | ocv_sigma_rise_transition | A\|B=0 | MM5/MM6 | 34.56 | 34.63 | 0.8639 | 99.88 | 0.8645 | 0.003812 | 5.105e-07 | 216 |
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when !B | ocv_sigma_fall_transition | A\|B=0 | MM0/MM9 | 18.67 | 18.69 | 0.3204 | 97.68 | 0.325 | 0.005281 | 1.895e-07 | 216 |
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when B | ocv_sigma_cell_rise | A\|B=1 | MM4/MM11 | 48.19 | 48.27 | 3.785 | 98.93 | 3.805 | 0.001676 | 5.964e-07 | 167 |
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when B | ocv_sigma_cell_fall | A\|B=1 | MM4/MM11 | 41.2 | 41.26 | 3.876 | 99.74 | 3.881 | 0.001575 | 6.31e-07 | 167 |
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when B | ocv_sigma_rise_transition | A\|B=1 | MM6/MM11 | 56.44 | 56.48 | 0.5696 | 87.04 | 0.6135 | 0.00346 | 3.146e-07 | 167 |
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when B | ocv_sigma_fall_transition | A\|B=1 | MM6/MM10 | 45.65 | 45.67 | 0.2142 | 98.73 | 0.2162 | 0.0069 | 1.776e-07 | 167 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when !A | ocv_sigma_cell_rise | B\|A=0 | MM1/MM6 | 53.26 | 53.35 | 4.555 | 98.27 | 4.594 | 0.001806 | 5.869e-07 | 216 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when !A | ocv_sigma_cell_fall | B\|A=0 | MM1/MM2 | 48.42 | 48.55 | 3.535 | 94.76 | 3.631 | 0.001625 | 7.185e-07 | 216 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when !A | ocv_sigma_rise_transition | B\|A=0 | MM4/MM6 | 35 | 35.08 | 0.8742 | 98.92 | 0.8798 | 0.003801 | 5.097e-07 | 216 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when !A | ocv_sigma_fall_transition | B\|A=0 | MM1/MM9 | 18.92 | 18.94 | 0.271 | 90.58 | 0.2878 | 0.006055 | 1.712e-07 | 216 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when A | ocv_sigma_cell_rise | B\|A=1 | MM5/MM10 | 46.48 | 46.55 | 3.783 | 99.12 | 3.799 | 0.001673 | 5.973e-07 | 167 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when A | ocv_sigma_cell_fall | B\|A=1 | MM5/MM10 | 47.71 | 47.77 | 3.793 | 99.8 | 3.797 | 0.001596 | 6.25e-07 | 167 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when A | ocv_sigma_rise_transition | B\|A=1 | MM6/MM10 | 55.37 | 55.41 | 0.5384 | 87.4 | 0.5778 | 0.003195 | 3.415e-07 | 167 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when A | ocv_sigma_fall_transition | B\|A=1 | MM5/MM11 | 52.17 | 52.18 | 0.3069 | 70.89 | 0.3516 | 0.002 | 9.096e-07 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (B * !C) | ocv_sigma_cell_rise | A\|B=1,C=0 | MM0/MM5 | 54.07 | 54.15 | 3.722 | 99.42 | 3.732 | 0.001639 | 6.12e-07 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (B * !C) | ocv_sigma_cell_fall | A\|B=1,C=0 | MM0/MM5 | 45.41 | 45.47 | 3.783 | 99.7 | 3.789 | 0.001595 | 6.254e-07 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (B * !C) | ocv_sigma_rise_transition | A\|B=1,C=0 | MM0/MM7 | 61.78 | 61.78 | 0.6218 | 68.45 | 0.7369 | 0.001282 | 1.231e-06 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (B * !C) | ocv_sigma_fall_transition | A\|B=1,C=0 | MM1/MM5 | 53.12 | 53.13 | 0.3221 | 68.93 | 0.3742 | 0.001872 | 9.856e-07 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (!B * C) | ocv_sigma_cell_rise | A\|B=0,C=1 | MM0/MM5 | 51.92 | 51.99 | 3.693 | 99.31 | 3.706 | 0.001649 | 6.101e-07 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (!B * C) | ocv_sigma_cell_fall | A\|B=0,C=1 | MM0/MM5 | 47.39 | 47.45 | 3.808 | 99.82 | 3.812 | 0.001582 | 6.3e-07 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (!B * C) | ocv_sigma_rise_transition | A\|B=0,C=1 | MM0/MM6 | 64.14 | 64.13 | 0.6606 | 67.49 | 0.7875 | 0.001285 | 1.333e-06 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (!B * C) | ocv_sigma_fall_transition | A\|B=0,C=1 | MM2/MM5 | 51.17 | 51.18 | 0.3046 | 68.79 | 0.3552 | 0.002001 | 8.683e-07 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_cell_rise | A\|B=1,C=0 | MM0/MM5 | 54.07 | 54.15 | 3.722 | 99.42 | 3.732 | 0.001639 | 6.12e-07 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_cell_fall | A\|B=0,C=1 | MM0/MM5 | 47.39 | 47.45 | 3.808 | 99.82 | 3.812 | 0.001582 | 6.3e-07 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_rise_transition | A\|B=0,C=1 | MM0/MM6 | 64.14 | 64.13 | 0.6606 | 67.49 | 0.7875 | 0.001285 | 1.333e-06 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_fall_transition | A\|B=1,C=0 | MM1/MM5 | 53.12 | 53.13 | 0.3221 | 68.93 | 0.3742 | 0.001872 | 9.856e-07 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (A * !C) | ocv_sigma_cell_rise | B\|A=1,C=0 | MM1/MM8 | 57.29 | 57.37 | 3.745 | 99.2 | 3.76 | 0.001662 | 6.007e-07 | 216 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (A * !C) | ocv_sigma_cell_fall | B\|A=1,C=0 | MM0/MM1 | 41.66 | 41.69 | 4.018 | 99.8 | 4.022 | 0.001526 | 6.505e-07 | 216 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (A * !C) | ocv_sigma_rise_transition | B\|A=1,C=0 | MM8/MM9 | 61.92 | 61.92 | 0.5871 | 73.33 | 0.673 | 0.001485 | 7.059e-07 | 216 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (A * !C) | ocv_sigma_fall_transition | B\|A=1,C=0 | MM0/MM3 | 42.92 | 42.95 | 0.1528 | 77.98 | 0.18 | 0.009744 | 1.552e-07 | 216 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (!A * C) | ocv_sigma_cell_rise | B\|A=0,C=1 | MM5/MM6 | 47.78 | 47.8 | 3.922 | 99.44 | 3.933 | 0.001684 | 5.936e-07 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (!A * C) | ocv_sigma_cell_fall | B\|A=0,C=1 | MM3/MM6 | 50.19 | 50.25 | 3.828 | 99.71 | 3.833 | 0.001602 | 6.207e-07 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (!A * C) | ocv_sigma_rise_transition | B\|A=0,C=1 | MM5/MM6 | 55.97 | 56.06 | 0.4808 | 91.69 | 0.5053 | 0.004345 | 2.29e-07 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (!A * C) | ocv_sigma_fall_transition | B\|A=0,C=1 | MM4/MM5 | 50.93 | 50.94 | 0.2614 | 82.59 | 0.2906 | 0.002835 | 6.315e-07 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_cell_rise | B\|A=1,C=0 | MM1/MM8 | 57.29 | 57.37 | 3.745 | 99.2 | 3.76 | 0.001662 | 6.007e-07 | 216 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_cell_fall | B\|A=0,C=1 | MM3/MM6 | 50.19 | 50.25 | 3.828 | 99.71 | 3.833 | 0.001602 | 6.207e-07 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_rise_transition | B\|A=1,C=0 | MM8/MM9 | 61.92 | 61.92 | 0.5871 | 73.33 | 0.673 | 0.001485 | 7.059e-07 | 216 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_fall_transition | B\|A=0,C=1 | MM4/MM5 | 50.93 | 50.94 | 0.2614 | 82.59 | 0.2906 | 0.002835 | 6.315e-07 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (A * !B) | ocv_sigma_cell_rise | C\|A=1,B=0 | MM8/MM9 | 49.96 | 50.02 | 3.845 | 99.09 | 3.863 | 0.001717 | 5.856e-07 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (A * !B) | ocv_sigma_cell_fall | C\|A=1,B=0 | MM0/MM2 | 43.25 | 43.28 | 4.017 | 99.75 | 4.022 | 0.001516 | 6.551e-07 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (A * !B) | ocv_sigma_rise_transition | C\|A=1,B=0 | MM0/MM8 | 56.45 | 56.5 | 0.5212 | 86.91 | 0.5682 | 0.004806 | 2.482e-07 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (A * !B) | ocv_sigma_fall_transition | C\|A=1,B=0 | MM0/MM2 | 42.6 | 42.64 | 0.1517 | 80.66 | 0.1826 | 0.01127 | 1.752e-07 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (!A * B) | ocv_sigma_cell_rise | C\|A=0,B=1 | MM5/MM7 | 49.79 | 49.81 | 3.919 | 99.36 | 3.931 | 0.001668 | 6.01e-07 | 216 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (!A * B) | ocv_sigma_cell_fall | C\|A=0,B=1 | MM4/MM7 | 42.66 | 42.72 | 3.937 | 99.69 | 3.943 | 0.001557 | 6.377e-07 | 216 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (!A * B) | ocv_sigma_rise_transition | C\|A=0,B=1 | MM4/MM5 | 54.48 | 54.56 | 0.4388 | 93.1 | 0.4581 | 0.004863 | 2.082e-07 | 216 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (!A * B) | ocv_sigma_fall_transition | C\|A=0,B=1 | MM3/MM5 | 45.23 | 45.26 | 0.2429 | 95.18 | 0.2511 | 0.005775 | 2.978e-07 | 216 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_cell_rise | C\|A=1,B=0 | MM8/MM9 | 49.96 | 50.02 | 3.845 | 99.09 | 3.863 | 0.001717 | 5.856e-07 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_cell_fall | C\|A=1,B=0 | MM0/MM2 | 43.25 | 43.28 | 4.017 | 99.75 | 4.022 | 0.001516 | 6.551e-07 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_rise_transition | C\|A=1,B=0 | MM0/MM8 | 56.45 | 56.5 | 0.5212 | 86.91 | 0.5682 | 0.004806 | 2.482e-07 | 167 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_fall_transition | C\|A=0,B=1 | MM3/MM5 | 45.23 | 45.26 | 0.2429 | 95.18 | 0.2511 | 0.005775 | 2.978e-07 | 216 |
| BUFx8_ASAP7_75t_R | 11.52 | A->Y | ocv_sigma_cell_rise | A\| | MM1/MM2 | 65.17 | 65.19 | 3.407 | 99.63 | 3.413 | 0.001511 | 6.579e-07 | 106 |
| BUFx8_ASAP7_75t_R | 11.52 | A->Y | ocv_sigma_cell_fall | A\| | MM0/MM3 | 70.66 | 70.68 | 3.367 | 99.42 | 3.377 | 0.001548 | 6.434e-07 | 106 |
| BUFx8_ASAP7_75t_R | 11.52 | A->Y | ocv_sigma_rise_transition | A\| | MM1/MM2 | 24.64 | 24.64 | 0.1117 | 90.96 | 0.1169 | 0.002391 | 4.207e-07 | 106 |
| BUFx8_ASAP7_75t_R | 11.52 | A->Y | ocv_sigma_fall_transition | A\| | MM0/MM3 | 23.35 | 23.35 | 0.07854 | 72.17 | 0.0934 | 0.001451 | 7.637e-07 | 106 |

## Share of the sampled pair

For every `ocv_sigma` entry, the share of the linear variance that its sampled pair carries (the sum of the pair's squared ranking scores over the sum over every transistor), and the all-device estimate sqrt(sigma^2 + sum over the other transistors of (score / 12)^2). The Liberty keeps the reconstructed sigma. All 1224 entries are in `sigma_entries.csv`, and those whose pair carries under 80 % are listed here (28 of them).

| cell | group | table | slew_ps | load_ff | state | pair | sigma_ps | pair_share_pct | all_device_ps |
|---|---|---|---|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | A->Y | ocv_sigma_fall_transition | 160 | 1.44 | A\|B=1,C=1 | MM1/MM3 | 0.3831 | 59.15 | 0.4682 |
| AOI22xp5_ASAP7_75t_R | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_fall_transition | 160 | 1.44 | A2\|A1=1,B1=0,B2=0 | MM3/MM8 | 0.3294 | 65.45 | 0.3923 |
| AOI22xp5_ASAP7_75t_R | B1->Y | ocv_sigma_rise_transition | 160 | 1.44 | B1\|A1=0,A2=1,B2=1 | MM2/MM9 | 0.6341 | 67.05 | 0.759 |
| AOI22xp5_ASAP7_75t_R | B1->Y when (!A1 * A2 * B2) | ocv_sigma_rise_transition | 160 | 1.44 | B1\|A1=0,A2=1,B2=1 | MM2/MM9 | 0.6341 | 67.05 | 0.759 |
| AOI22xp5_ASAP7_75t_R | B1->Y when (A1 * !A2 * B2) | ocv_sigma_rise_transition | 160 | 1.44 | B1\|A1=1,A2=0,B2=1 | MM4/MM9 | 0.7214 | 67.48 | 0.8341 |
| MAJIxp5_ASAP7_75t_R | A->Y | ocv_sigma_rise_transition | 160 | 1.44 | A\|B=0,C=1 | MM0/MM6 | 0.6606 | 67.49 | 0.7875 |
| MAJIxp5_ASAP7_75t_R | A->Y when (!B * C) | ocv_sigma_rise_transition | 160 | 1.44 | A\|B=0,C=1 | MM0/MM6 | 0.6606 | 67.49 | 0.7875 |
| AOI22xp5_ASAP7_75t_R | B2->Y when (!A1 * !A2 * B1) | ocv_sigma_fall_transition | 160 | 1.44 | B2\|A1=0,A2=0,B1=1 | MM5/MM9 | 0.3319 | 67.84 | 0.3856 |
| AOI22xp5_ASAP7_75t_R | B2->Y | ocv_sigma_rise_transition | 160 | 1.44 | B2\|A1=0,A2=1,B1=1 | MM2/MM7 | 0.623 | 67.88 | 0.7403 |
| AOI22xp5_ASAP7_75t_R | B2->Y when (!A1 * A2 * B1) | ocv_sigma_rise_transition | 160 | 1.44 | B2\|A1=0,A2=1,B1=1 | MM2/MM7 | 0.623 | 67.88 | 0.7403 |
| AOI22xp5_ASAP7_75t_R | A2->Y | ocv_sigma_fall_transition | 160 | 1.44 | A2\|A1=1,B1=0,B2=1 | MM3/MM8 | 0.3145 | 68.44 | 0.3675 |
| AOI22xp5_ASAP7_75t_R | A2->Y when (A1 * !B1 * B2) | ocv_sigma_fall_transition | 160 | 1.44 | A2\|A1=1,B1=0,B2=1 | MM3/MM8 | 0.3145 | 68.44 | 0.3675 |
| MAJIxp5_ASAP7_75t_R | A->Y when (B * !C) | ocv_sigma_rise_transition | 160 | 1.44 | A\|B=1,C=0 | MM0/MM7 | 0.6218 | 68.45 | 0.7369 |
| MAJIxp5_ASAP7_75t_R | A->Y when (!B * C) | ocv_sigma_fall_transition | 160 | 1.44 | A\|B=0,C=1 | MM2/MM5 | 0.3046 | 68.79 | 0.3552 |
| MAJIxp5_ASAP7_75t_R | A->Y | ocv_sigma_fall_transition | 160 | 1.44 | A\|B=1,C=0 | MM1/MM5 | 0.3221 | 68.93 | 0.3742 |
| MAJIxp5_ASAP7_75t_R | A->Y when (B * !C) | ocv_sigma_fall_transition | 160 | 1.44 | A\|B=1,C=0 | MM1/MM5 | 0.3221 | 68.93 | 0.3742 |
| AOI22xp5_ASAP7_75t_R | B2->Y | ocv_sigma_fall_transition | 160 | 1.44 | B2\|A1=0,A2=1,B1=1 | MM5/MM9 | 0.3182 | 69.5 | 0.368 |
| AOI22xp5_ASAP7_75t_R | B2->Y when (!A1 * A2 * B1) | ocv_sigma_fall_transition | 160 | 1.44 | B2\|A1=0,A2=1,B1=1 | MM5/MM9 | 0.3182 | 69.5 | 0.368 |
| AOI22xp5_ASAP7_75t_R | A2->Y when (A1 * B1 * !B2) | ocv_sigma_fall_transition | 160 | 1.44 | A2\|A1=1,B1=1,B2=0 | MM6/MM8 | 0.3007 | 69.68 | 0.3467 |
| AOI22xp5_ASAP7_75t_R | B2->Y when (A1 * !A2 * B1) | ocv_sigma_rise_transition | 160 | 1.44 | B2\|A1=1,A2=0,B1=1 | MM5/MM7 | 0.715 | 69.68 | 0.8172 |
| XOR2xp5_ASAP7_75t_R | B->Y when A | ocv_sigma_fall_transition | 160 | 1.44 | B\|A=1 | MM5/MM11 | 0.3069 | 70.89 | 0.3516 |
| BUFx8_ASAP7_75t_R | A->Y | ocv_sigma_fall_transition | 160 | 11.52 | A\| | MM0/MM3 | 0.07854 | 72.17 | 0.0934 |
| AOI22xp5_ASAP7_75t_R | B2->Y when (A1 * !A2 * B1) | ocv_sigma_fall_transition | 160 | 1.44 | B2\|A1=1,A2=0,B1=1 | MM5/MM9 | 0.3034 | 72.52 | 0.344 |
| MAJIxp5_ASAP7_75t_R | B->Y | ocv_sigma_rise_transition | 160 | 1.44 | B\|A=1,C=0 | MM8/MM9 | 0.5871 | 73.33 | 0.673 |
| MAJIxp5_ASAP7_75t_R | B->Y when (A * !C) | ocv_sigma_rise_transition | 160 | 1.44 | B\|A=1,C=0 | MM8/MM9 | 0.5871 | 73.33 | 0.673 |
| AOI22xp5_ASAP7_75t_R | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_rise_transition | 160 | 5.76 | A2\|A1=1,B1=0,B2=0 | MM3/MM5 | 0.905 | 76.91 | 1.069 |
| AOI22xp5_ASAP7_75t_R | A1->Y when (A2 * !B1 * !B2) | ocv_sigma_rise_transition | 160 | 5.76 | A1\|A2=1,B1=0,B2=0 | MM2/MM5 | 0.9465 | 77.49 | 1.113 |
| MAJIxp5_ASAP7_75t_R | B->Y when (A * !C) | ocv_sigma_fall_transition | 160 | 1.44 | B\|A=1,C=0 | MM0/MM3 | 0.1528 | 77.98 | 0.18 |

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
| XOR2xp5_ASAP7_75t_R | A\|B=0 | rise | delay | MM0 | 53.4 | MM6 | 11.31 |
| XOR2xp5_ASAP7_75t_R | A\|B=0 | rise | transition | MM6 | 9.547 | MM5 | 5.818 |
| XOR2xp5_ASAP7_75t_R | A\|B=0 | fall | delay | MM3 | 43.08 | MM9 | 9.912 |
| XOR2xp5_ASAP7_75t_R | A\|B=0 | fall | transition | MM9 | 4.17 | MM0 | 0.6099 |
| XOR2xp5_ASAP7_75t_R | A\|B=1 | rise | delay | MM4 | 44.68 | MM11 | 4.905 |
| XOR2xp5_ASAP7_75t_R | A\|B=1 | rise | transition | MM6 | 6.556 | MM11 | 2.69 |
| XOR2xp5_ASAP7_75t_R | A\|B=1 | fall | delay | MM11 | 46.08 | MM4 | 3.548 |
| XOR2xp5_ASAP7_75t_R | A\|B=1 | fall | transition | MM10 | 2.952 | MM6 | 0.9143 |
| XOR2xp5_ASAP7_75t_R | B\|A=0 | rise | delay | MM1 | 53.49 | MM6 | 11.51 |
| XOR2xp5_ASAP7_75t_R | B\|A=0 | rise | transition | MM6 | 9.801 | MM4 | 5.821 |
| XOR2xp5_ASAP7_75t_R | B\|A=0 | fall | delay | MM2 | 40.87 | MM1 | 10.69 |
| XOR2xp5_ASAP7_75t_R | B\|A=0 | fall | transition | MM9 | 3.424 | MM1 | 1.138 |
| XOR2xp5_ASAP7_75t_R | B\|A=1 | rise | delay | MM5 | 44.78 | MM10 | 4.808 |
| XOR2xp5_ASAP7_75t_R | B\|A=1 | rise | transition | MM6 | 6.064 | MM10 | 2.674 |
| XOR2xp5_ASAP7_75t_R | B\|A=1 | fall | delay | MM10 | 45.03 | MM5 | 4.466 |
| XOR2xp5_ASAP7_75t_R | B\|A=1 | fall | transition | MM11 | 2.651 | MM5 | 1.815 |
| MAJIxp5_ASAP7_75t_R | A\|B=0,C=1 | rise | delay | MM5 | 43.65 | MM0 | 5.848 |
| MAJIxp5_ASAP7_75t_R | A\|B=0,C=1 | rise | transition | MM0 | 5.293 | MM6 | 5.188 |
| MAJIxp5_ASAP7_75t_R | A\|B=0,C=1 | fall | delay | MM0 | 45.31 | MM5 | 4.183 |
| MAJIxp5_ASAP7_75t_R | A\|B=0,C=1 | fall | transition | MM2 | 2.638 | MM5 | 1.906 |
| MAJIxp5_ASAP7_75t_R | A\|B=1,C=0 | rise | delay | MM5 | 44.05 | MM0 | 5.442 |
| MAJIxp5_ASAP7_75t_R | A\|B=1,C=0 | rise | transition | MM7 | 5.033 | MM0 | 4.847 |
| MAJIxp5_ASAP7_75t_R | A\|B=1,C=0 | fall | delay | MM0 | 44.99 | MM5 | 4.503 |
| MAJIxp5_ASAP7_75t_R | A\|B=1,C=0 | fall | transition | MM1 | 2.69 | MM5 | 2.088 |
| MAJIxp5_ASAP7_75t_R | B\|A=0,C=1 | rise | delay | MM6 | 46.25 | MM5 | 3.986 |
| MAJIxp5_ASAP7_75t_R | B\|A=0,C=1 | rise | transition | MM5 | 5.884 | MM6 | 1.913 |
| MAJIxp5_ASAP7_75t_R | B\|A=0,C=1 | fall | delay | MM3 | 45.58 | MM6 | 3.021 |
| MAJIxp5_ASAP7_75t_R | B\|A=0,C=1 | fall | transition | MM4 | 2.76 | MM5 | 1.837 |
| MAJIxp5_ASAP7_75t_R | B\|A=1,C=0 | rise | delay | MM8 | 44.4 | MM1 | 4.201 |
| MAJIxp5_ASAP7_75t_R | B\|A=1,C=0 | rise | transition | MM9 | 5.278 | MM8 | 3.869 |
| MAJIxp5_ASAP7_75t_R | B\|A=1,C=0 | fall | delay | MM1 | 47.78 | MM0 | 2.263 |
| MAJIxp5_ASAP7_75t_R | B\|A=1,C=0 | fall | transition | MM0 | 2.002 | MM3 | 0.7814 |
| MAJIxp5_ASAP7_75t_R | C\|A=0,B=1 | rise | delay | MM7 | 46.05 | MM5 | 4.401 |
| MAJIxp5_ASAP7_75t_R | C\|A=0,B=1 | rise | transition | MM5 | 5.625 | MM4 | 1.42 |
| MAJIxp5_ASAP7_75t_R | C\|A=0,B=1 | fall | delay | MM4 | 46.79 | MM7 | 2.914 |
| MAJIxp5_ASAP7_75t_R | C\|A=0,B=1 | fall | transition | MM3 | 2.997 | MM5 | 1.61 |
| MAJIxp5_ASAP7_75t_R | C\|A=1,B=0 | rise | delay | MM9 | 45.33 | MM8 | 4.907 |
| MAJIxp5_ASAP7_75t_R | C\|A=1,B=0 | rise | transition | MM8 | 6.666 | MM0 | 2.13 |
| MAJIxp5_ASAP7_75t_R | C\|A=1,B=0 | fall | delay | MM2 | 47.66 | MM0 | 2.484 |
| MAJIxp5_ASAP7_75t_R | C\|A=1,B=0 | fall | transition | MM0 | 2.051 | MM2 | 1.413 |
| BUFx8_ASAP7_75t_R | A\| | rise | delay | MM2 | 40.54 | MM1 | 3.377 |
| BUFx8_ASAP7_75t_R | A\| | rise | transition | MM1 | 1.254 | MM2 | 0.4116 |
| BUFx8_ASAP7_75t_R | A\| | fall | delay | MM0 | 39.96 | MM3 | 3.993 |
| BUFx8_ASAP7_75t_R | A\| | fall | transition | MM3 | 0.7467 | MM0 | 0.6297 |

## Midpoints

Worst error of the bilinear value against a direct run at the middle of every interval and the centre of every cell, per cell and corner. NLDM limit 5 % or 2 ps, sigma limit 5 % or 0.667 ps. `midpoints.md` gives the worst of every table and the refined indices.

| cell | corner | tables | midpoints | missing | worst | worst_pct | worst_ps |
|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | tt | NLDM | 132 | 0 | A->Y cell_rise at 70 ps 2.52 fF | -4.22 | -1.411 |
| INVx1_ASAP7_75t_R | tt | sigma | 64 | 0 | A->Y ocv_sigma_cell_fall at 160 ps 14.4 fF | 11.54 | 0.4841 |
| INVx1_ASAP7_75t_R | ss | NLDM | 132 | 0 | A->Y cell_fall at 70 ps 2.52 fF | -3.344 | -1.309 |
| INVx1_ASAP7_75t_R | ff | NLDM | 132 | 0 | A->Y cell_fall at 160 ps 14.4 fF | -4.999 | -3.977 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | 396 | 0 | A->Y cell_rise at 70 ps 2.52 fF | -2.76 | -1.147 |
| NAND3xp33_ASAP7_75t_R | tt | sigma | 192 | 0 | A->Y ocv_sigma_rise_transition at 160 ps 3.6 fF | 106.9 | 0.6156 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | 192 | 0 | A->Y cell_rise at 100 ps 1.44 fF | -4.747 | -2.39 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | 396 | 0 | A->Y cell_rise at 70 ps 2.52 fF | -3.924 | -1.261 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | 2112 | 0 | B2->Y when (!A1 * !A2 * B1) cell_rise at 70 ps 2.52 fF | -3.166 | -1.26 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | 1024 | 0 | B2->Y when (!A1 * !A2 * B1) ocv_sigma_rise_transition at 160 ps 3.6 fF | 101.6 | 0.4233 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | 1472 | 0 | B2->Y when (!A1 * !A2 * B1) cell_rise at 160 ps 3.6 fF | -4.413 | -3.866 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | 2112 | 0 | B2->Y when (A1 * !A2 * B1) cell_fall at 70 ps 2.52 fF | -4.217 | -1.274 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | 528 | 0 | B->Y when A cell_fall at 70 ps 2.52 fF | -2.665 | -1.086 |
| XOR2xp5_ASAP7_75t_R | tt | sigma | 256 | 0 | A->Y when !B ocv_sigma_cell_rise at 100 ps 14.4 fF | 7.432 | 0.4102 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | 256 | 0 | B->Y when A cell_fall at 100 ps 1.44 fF | -4.17 | -2.102 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | 792 | 0 | A->Y cell_fall at 160 ps 2.52 fF | 4.908 | 1.793 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | 1188 | 0 | A->Y when (B * !C) cell_fall at 70 ps 2.52 fF | -2.976 | -1.185 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | 576 | 0 | B->Y ocv_sigma_fall_transition at 160 ps 14.4 fF | 9.25 | 0.3679 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | 576 | 0 | A->Y when (B * !C) cell_fall at 100 ps 1.44 fF | -4.313 | -2.094 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | 1188 | 0 | A->Y when (B * !C) cell_fall at 70 ps 2.52 fF | -4.127 | -1.277 |
| BUFx8_ASAP7_75t_R | tt | NLDM | 64 | 0 | A->Y cell_fall at 100 ps 28.8 fF | -3.871 | -2.594 |
| BUFx8_ASAP7_75t_R | tt | sigma | 64 | 0 | A->Y ocv_sigma_cell_fall at 100 ps 115.2 fF | 5.837 | 0.138 |
| BUFx8_ASAP7_75t_R | ss | NLDM | 64 | 0 | A->Y fall_transition at 100 ps 11.52 fF | 3.734 | 1.124 |
| BUFx8_ASAP7_75t_R | ff | NLDM | 64 | 0 | A->Y cell_fall at 100 ps 28.8 fF | -4.574 | -2.359 |

## Gates of `irva library`

- no cell was left out

## Slow-corner probe

One deck at ss, the largest slew and load, with the top delay transistor of each side state at +6 sigma (design review finding 11).

| cell | state | transistor | shift_mV | edge | nominal_delay_ps | shifted_delay_ps | hold_ps | ngspice_seconds |
|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A\| | MM1 | 86.6 | rise | 208.4 | 290.1 | 1042 | 0.07026 |
| NAND3xp33_ASAP7_75t_R | A\|B=1,C=1 | MM0 | 86.6 | fall | 372.8 | 497.6 | 1826 | 0.3127 |
| NAND3xp33_ASAP7_75t_R | B\|A=1,C=1 | MM0 | 86.6 | fall | 367.9 | 472.5 | 1819 | 0.3115 |
| NAND3xp33_ASAP7_75t_R | C\|A=1,B=1 | MM0 | 86.6 | fall | 362 | 469 | 1810 | 0.385 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=1,B2=0 | MM5 | 86.6 | rise | 350.9 | 451.1 | 1821 | 0.4087 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=1 | MM4 | 86.6 | rise | 352.8 | 453.6 | 1826 | 0.2483 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=0 | MM2 | 86.6 | rise | 282.7 | 364.3 | 1439 | 0.3978 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=1,B2=0 | MM5 | 86.6 | rise | 350.5 | 450.5 | 1818 | 0.463 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=1 | MM4 | 86.6 | rise | 352.3 | 453 | 1823 | 0.4671 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=0 | MM3 | 86.6 | rise | 282.3 | 363.8 | 1436 | 0.3766 |
| AOI22xp5_ASAP7_75t_R | B1\|A1=1,A2=0,B2=1 | MM4 | 86.6 | rise | 357.3 | 475.7 | 1831 | 0.4481 |
| AOI22xp5_ASAP7_75t_R | B1\|A1=0,A2=1,B2=1 | MM4 | 86.6 | rise | 359.1 | 478.1 | 1836 | 0.2535 |
| AOI22xp5_ASAP7_75t_R | B1\|A1=0,A2=0,B2=1 | MM4 | 86.6 | rise | 278.5 | 383.1 | 1429 | 0.3651 |
| AOI22xp5_ASAP7_75t_R | B2\|A1=1,A2=0,B1=1 | MM5 | 86.6 | rise | 356.6 | 474.8 | 1828 | 0.5241 |
| AOI22xp5_ASAP7_75t_R | B2\|A1=0,A2=1,B1=1 | MM5 | 86.6 | rise | 358.5 | 477.3 | 1833 | 0.465 |
| AOI22xp5_ASAP7_75t_R | B2\|A1=0,A2=0,B1=1 | MM5 | 86.6 | rise | 277.9 | 382.5 | 1427 | 0.412 |
| XOR2xp5_ASAP7_75t_R | A\|B=0 | MM6 | 86.6 | rise | 365.9 | 474.8 | 1845 | 0.6042 |
| XOR2xp5_ASAP7_75t_R | A\|B=1 | MM6 | 86.6 | rise | 351.8 | 452.4 | 1826 | 0.5768 |
| XOR2xp5_ASAP7_75t_R | B\|A=0 | MM6 | 86.6 | rise | 361.3 | 469.9 | 1840 | 0.3749 |
| XOR2xp5_ASAP7_75t_R | B\|A=1 | MM6 | 86.6 | rise | 351.3 | 451.7 | 1823 | 0.6274 |
| MAJIxp5_ASAP7_75t_R | A\|B=1,C=0 | MM5 | 86.6 | rise | 360.9 | 480.6 | 1848 | 0.3519 |
| MAJIxp5_ASAP7_75t_R | A\|B=0,C=1 | MM5 | 86.6 | rise | 359.9 | 479.3 | 1852 | 0.5043 |
| MAJIxp5_ASAP7_75t_R | B\|A=1,C=0 | MM8 | 86.6 | rise | 363.6 | 484.1 | 1845 | 0.5005 |
| MAJIxp5_ASAP7_75t_R | B\|A=0,C=1 | MM5 | 86.6 | rise | 357.2 | 459.2 | 1848 | 0.6463 |
| MAJIxp5_ASAP7_75t_R | C\|A=1,B=0 | MM8 | 86.6 | rise | 354.1 | 455.5 | 1830 | 0.3591 |
| MAJIxp5_ASAP7_75t_R | C\|A=0,B=1 | MM5 | 86.6 | rise | 356.4 | 458.1 | 1841 | 0.6452 |
| BUFx8_ASAP7_75t_R | A\| | MM2 | 75 | rise | 234.3 | 258 | 1131 | 0.6709 |

## One copy a deck

A Monte Carlo deck of each cell at the check point, run alone and as one of two copies in one transient, 5 times each while no other deck of the run is in flight (median ngspice seconds, fresh runs, never from the cache). A ratio under 1 means that the two-copy deck is cheaper.

| cell | state | one_copy_s | two_one_copy_decks_s | two_copy_deck_s | ratio |
|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A\| | 0.07611 | 0.1522 | 0.1281 | 0.8417 |
| NAND3xp33_ASAP7_75t_R | A\|B=1,C=1 | 0.1075 | 0.215 | 0.2235 | 1.039 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=1,B2=0 | 0.2069 | 0.4137 | 0.4075 | 0.9848 |
| XOR2xp5_ASAP7_75t_R | A\|B=0 | 0.2728 | 0.5457 | 0.4605 | 0.844 |
| MAJIxp5_ASAP7_75t_R | A\|B=1,C=0 | 0.2899 | 0.5798 | 0.5768 | 0.9949 |
| BUFx8_ASAP7_75t_R | A\| | 0.4947 | 0.9894 | 0.9849 | 0.9954 |

## Monte Carlo

Sigma gates and both methods side by side are in `montecarlo.md`: 108 comparisons, 0 misses.

## ngspice warnings

Every warning that ngspice printed in the decks of this run, with the number of decks that printed it. An unrecognized model parameter stands here only where `ngspice.ignored_model_parameters` lists it. Any other unknown parameter, and any value that did not parse, fails its deck.

| warning | decks |
|---|---|
| Warning: Dynamic gmin stepping failed | 5 |
| Warning: True gmin stepping failed | 5 |
| Warning: singular matrix:  check node n.xdut.nm9#di | 1 |
| Warning: singular matrix:  check nodes n.xdut.nm19#t and vvdd#branch | 1 |
| Warning: singular matrix:  check nodes xdut.n_m3_g__dvt_m3 and vvss#branch | 4 |
| model nmos_rvt: unrecognized parameter (capmod) - ignored | 110305 |
| model nmos_rvt: unrecognized parameter (coremod) - ignored | 110305 |
| model nmos_rvt: unrecognized parameter (nseg) - ignored | 110305 |
| model nmos_rvt: unrecognized parameter (version) - ignored | 110305 |
| model pmos_rvt: unrecognized parameter (capmod) - ignored | 110305 |
| model pmos_rvt: unrecognized parameter (coremod) - ignored | 110305 |
| model pmos_rvt: unrecognized parameter (nseg) - ignored | 110305 |
| model pmos_rvt: unrecognized parameter (version) - ignored | 110305 |

## Decks and time

A benchmark of this run, not a test. It sums every invocation of `irva characterise` under the run's name (the lines of `build/char/CORNER/CELL.steps.jsonl`), so the invocation that ran the decks counts as well as any later one that the cache served. Decks run and decks cached, ngspice seconds summed over the decks run (a cached deck counts zero), wall seconds of each step, and the parallel efficiency: ngspice seconds over the sum of wall seconds times workers. The decks of `irva refine`, which runs outside `make`, are not counted here; a later step finds them cached.

| step | decks_run | cached | ngspice_s | wall_s | efficiency |
|---|---|---|---|---|---|
| grid | 43022 | 294441 | 1.059e+04 | 2348 | 0.8828 |
| montecarlo | 20200 | 74000 | 4934 | 911.7 | 0.8932 |
| nominal | 1892 | 13963 | 539 | 513.1 | 0.1666 |
| offgrid | 1952 | 7152 | 507.5 | 111.5 | 0.7541 |
| ranking | 5848 | 44152 | 1621 | 369.8 | 0.8575 |
