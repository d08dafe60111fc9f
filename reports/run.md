# Run full-20261221-r10

Every figure below comes from the run named `full-20261221-r10`, with 2 or 7 or 8 ngspice workers, over the flavours R and L. It was written by `irva report` from the records under `build/char`, the gate report of `irva library`, signoff's `report.json` and reference tables, and the probe of `irva probe`.

## Cells

The run wrote records of these cells at every corner. A configured cell without them is named here and has no figure below.

| flavour | configured | characterised |
|---|---|---|
| R | 7 | 7 |
| L | 7 | 4 |

- `AOI22xp5_ASAP7_75t_L`: not characterised in run full-20261221-r10 (no record at tt, ss and ff)
- `XOR2xp5_ASAP7_75t_L`: not characterised in run full-20261221-r10 (no record at tt, ss and ff)
- `MAJIxp5_ASAP7_75t_L`: not characterised in run full-20261221-r10 (no record at tt, ss and ff)

## Kit median error

Median relative error of every delay and slew against the kit's own tables, for each flavour over its own rows of signoff's `models/reference.CORNER.csv` (`median_abs_pct`). Beside it stands signoff's figure `kit_median_error_CORNER_plain_pct` of its `report.json` (`signoff_corner_pct`), which spans every library of the corner. The median over every row of a corner's table agrees with signoff's figure within 0.01 %, or no report is written.

| corner | flavour | entries | median_abs_pct | signoff_corner_pct |
|---|---|---|---|---|
| tt | R | 2276 | 2.734 | 2.584 |
| tt | L | 436 | 2.19 | 2.584 |
| ss | R | 2108 | 3.657 | 3.63 |
| ss | L | 420 | 2.934 | 3.63 |
| ff | R | 2448 | 1.941 | 1.902 |
| ff | L | 436 | 1.735 | 1.902 |

## Sigma at the check point (160 ps with each cell's smallest load)

Each `ocv_sigma` entry at the check point, the side state and transistor pair behind it, and the decks it took (ranking of every transistor plus the grids of that point). The failure probability is P[T > t_max] at t_max = mean + 3 sigma of the reconstruction (1.35e-3 for a Gaussian), and `extension_share` is the part of it that comes from beyond the 6-sigma grid.

### Flavour R

| cell | load_ff | group | table | state | pair | nominal_ps | mean_ps | sigma_ps | pair_share_pct | all_device_ps | p_fail | extension_share | decks |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_cell_rise | A\| | MM0/MM1 | 39.34 | 39.43 | 3.665 | 100 | 3.665 | 0.001672 | 6.039e-07 | 106 |
| INVx1_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_cell_fall | A\| | MM0/MM1 | 35.08 | 35.15 | 3.759 | 100 | 3.759 | 0.001612 | 6.199e-07 | 106 |
| INVx1_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_rise_transition | A\| | MM0/MM1 | 44.92 | 44.9 | 0.7839 | 100 | 0.7839 | 5.26e-05 | 2.887e-05 | 106 |
| INVx1_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_fall_transition | A\| | MM0/MM1 | 38.42 | 38.44 | 0.3385 | 100 | 0.3385 | 0.0007271 | 2.582e-06 | 106 |
| NAND3xp33_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_cell_rise | A\|B=1,C=1 | MM0/MM3 | 50.06 | 50.14 | 4.654 | 100 | 4.654 | 0.001655 | 6.004e-07 | 220 |
| NAND3xp33_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_cell_fall | A\|B=1,C=1 | MM0/MM3 | 51.3 | 51.38 | 3.821 | 99.73 | 3.826 | 0.001581 | 6.354e-07 | 220 |
| NAND3xp33_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_rise_transition | A\|B=1,C=1 | MM0/MM3 | 54.35 | 54.31 | 0.6478 | 100 | 0.6478 | 8.246e-14 | 1 | 220 |
| NAND3xp33_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_fall_transition | A\|B=1,C=1 | MM1/MM3 | 60.51 | 60.51 | 0.3831 | 59.15 | 0.4682 | 0.001154 | 1.084e-06 | 220 |
| NAND3xp33_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_cell_rise | B\|A=1,C=1 | MM1/MM4 | 52.43 | 52.51 | 4.674 | 99.99 | 4.674 | 0.001647 | 6.032e-07 | 220 |
| NAND3xp33_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_cell_fall | B\|A=1,C=1 | MM1/MM4 | 47.47 | 47.54 | 3.952 | 99.68 | 3.958 | 0.001553 | 6.413e-07 | 220 |
| NAND3xp33_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_rise_transition | B\|A=1,C=1 | MM1/MM4 | 55.52 | 55.48 | 0.6276 | 96.86 | 0.6337 | 2.574e-12 | 1 | 220 |
| NAND3xp33_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_fall_transition | B\|A=1,C=1 | MM0/MM2 | 54.82 | 54.85 | 0.2528 | 98.91 | 0.2547 | 0.004339 | 4.548e-07 | 220 |
| NAND3xp33_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_cell_rise | C\|A=1,B=1 | MM2/MM5 | 54.65 | 54.73 | 4.7 | 99.97 | 4.701 | 0.001642 | 6.045e-07 | 318 |
| NAND3xp33_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_cell_fall | C\|A=1,B=1 | MM0/MM2 | 42.15 | 42.19 | 4.035 | 99.54 | 4.044 | 0.00151 | 6.606e-07 | 318 |
| NAND3xp33_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_rise_transition | C\|A=1,B=1 | MM2/MM5 | 56.66 | 56.62 | 0.5757 | 92.64 | 0.5887 | 1.048e-10 | 1 | 318 |
| NAND3xp33_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_fall_transition | C\|A=1,B=1 | MM0/MM1 | 48.89 | 48.93 | 0.3278 | 89.56 | 0.3546 | 0.005414 | 3.645e-07 | 318 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * B1 * !B2) | ocv_sigma_cell_rise | A1\|A2=1,B1=1,B2=0 | MM2/MM5 | 47.89 | 47.95 | 3.847 | 99.04 | 3.865 | 0.001719 | 5.827e-07 | 424 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * B1 * !B2) | ocv_sigma_cell_fall | A1\|A2=1,B1=1,B2=0 | MM2/MM8 | 40.92 | 40.98 | 3.876 | 99.75 | 3.881 | 0.001575 | 6.312e-07 | 424 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * B1 * !B2) | ocv_sigma_rise_transition | A1\|A2=1,B1=1,B2=0 | MM5/MM8 | 54.75 | 54.77 | 0.4772 | 90.38 | 0.5045 | 0.004099 | 2.529e-07 | 424 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * B1 * !B2) | ocv_sigma_fall_transition | A1\|A2=1,B1=1,B2=0 | MM5/MM6 | 45.06 | 45.08 | 0.2104 | 99.22 | 0.2116 | 0.006269 | 2.089e-07 | 424 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * B2) | ocv_sigma_cell_rise | A1\|A2=1,B1=0,B2=1 | MM2/MM4 | 50.02 | 50.09 | 3.873 | 99.17 | 3.889 | 0.00169 | 5.944e-07 | 424 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * B2) | ocv_sigma_cell_fall | A1\|A2=1,B1=0,B2=1 | MM2/MM8 | 41.4 | 41.46 | 3.88 | 99.68 | 3.886 | 0.001573 | 6.319e-07 | 424 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * B2) | ocv_sigma_rise_transition | A1\|A2=1,B1=0,B2=1 | MM4/MM8 | 55.8 | 55.82 | 0.5104 | 90.22 | 0.5411 | 0.004336 | 2.365e-07 | 424 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * B2) | ocv_sigma_fall_transition | A1\|A2=1,B1=0,B2=1 | MM4/MM6 | 47.24 | 47.26 | 0.236 | 95.13 | 0.2443 | 0.006286 | 1.929e-07 | 424 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * !B2) | ocv_sigma_cell_rise | A1\|A2=1,B1=0,B2=0 | MM2/MM8 | 46.52 | 46.6 | 3.849 | 99.86 | 3.851 | 0.001653 | 6.029e-07 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * !B2) | ocv_sigma_cell_fall | A1\|A2=1,B1=0,B2=0 | MM2/MM8 | 42.14 | 42.2 | 3.875 | 99.71 | 3.881 | 0.001581 | 6.287e-07 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * !B2) | ocv_sigma_rise_transition | A1\|A2=1,B1=0,B2=0 | MM2/MM8 | 51.47 | 51.43 | 0.3455 | 89.76 | 0.3567 | 5.924e-15 | 1 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * !B2) | ocv_sigma_fall_transition | A1\|A2=1,B1=0,B2=0 | MM5/MM6 | 45.42 | 45.45 | 0.2214 | 89.1 | 0.2401 | 0.00675 | 1.782e-07 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y | ocv_sigma_cell_rise | A1\|A2=1,B1=0,B2=1 | MM2/MM4 | 50.02 | 50.09 | 3.873 | 99.17 | 3.889 | 0.00169 | 5.944e-07 | 424 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y | ocv_sigma_cell_fall | A1\|A2=1,B1=0,B2=0 | MM2/MM8 | 42.14 | 42.2 | 3.875 | 99.71 | 3.881 | 0.001581 | 6.287e-07 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y | ocv_sigma_rise_transition | A1\|A2=1,B1=0,B2=1 | MM4/MM8 | 55.8 | 55.82 | 0.5104 | 90.22 | 0.5411 | 0.004336 | 2.365e-07 | 424 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y | ocv_sigma_fall_transition | A1\|A2=1,B1=0,B2=1 | MM4/MM6 | 47.24 | 47.26 | 0.236 | 95.13 | 0.2443 | 0.006286 | 1.929e-07 | 424 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * B1 * !B2) | ocv_sigma_cell_rise | A2\|A1=1,B1=1,B2=0 | MM3/MM6 | 46.02 | 46.1 | 3.84 | 99.2 | 3.855 | 0.001671 | 5.968e-07 | 326 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * B1 * !B2) | ocv_sigma_cell_fall | A2\|A1=1,B1=1,B2=0 | MM3/MM6 | 47.24 | 47.3 | 3.792 | 99.8 | 3.796 | 0.001596 | 6.248e-07 | 326 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * B1 * !B2) | ocv_sigma_rise_transition | A2\|A1=1,B1=1,B2=0 | MM5/MM6 | 53.68 | 53.7 | 0.4481 | 92.09 | 0.4684 | 0.003914 | 2.633e-07 | 326 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * B1 * !B2) | ocv_sigma_fall_transition | A2\|A1=1,B1=1,B2=0 | MM6/MM8 | 51.51 | 51.52 | 0.3007 | 69.68 | 0.3467 | 0.002082 | 8.694e-07 | 326 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * B2) | ocv_sigma_cell_rise | A2\|A1=1,B1=0,B2=1 | MM3/MM4 | 48.25 | 48.31 | 3.87 | 99.22 | 3.885 | 0.001693 | 5.919e-07 | 424 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * B2) | ocv_sigma_cell_fall | A2\|A1=1,B1=0,B2=1 | MM3/MM6 | 47.91 | 47.98 | 3.799 | 99.72 | 3.804 | 0.001595 | 6.251e-07 | 424 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * B2) | ocv_sigma_rise_transition | A2\|A1=1,B1=0,B2=1 | MM4/MM6 | 54.71 | 54.74 | 0.4821 | 91.35 | 0.5069 | 0.004151 | 2.457e-07 | 424 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * B2) | ocv_sigma_fall_transition | A2\|A1=1,B1=0,B2=1 | MM3/MM8 | 53.91 | 53.93 | 0.3145 | 68.44 | 0.3675 | 0.002208 | 8.039e-07 | 424 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_cell_rise | A2\|A1=1,B1=0,B2=0 | MM3/MM6 | 44.77 | 44.85 | 3.846 | 99.89 | 3.848 | 0.001655 | 6.019e-07 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_cell_fall | A2\|A1=1,B1=0,B2=0 | MM3/MM6 | 48.7 | 48.76 | 3.794 | 99.79 | 3.798 | 0.001599 | 6.238e-07 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_rise_transition | A2\|A1=1,B1=0,B2=0 | MM3/MM6 | 50.61 | 50.58 | 0.3362 | 97.29 | 0.339 | 6.553e-15 | 1 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_fall_transition | A2\|A1=1,B1=0,B2=0 | MM3/MM8 | 51.9 | 51.91 | 0.3294 | 65.45 | 0.3923 | 0.001729 | 1.036e-06 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y | ocv_sigma_cell_rise | A2\|A1=1,B1=0,B2=1 | MM3/MM4 | 48.25 | 48.31 | 3.87 | 99.22 | 3.885 | 0.001693 | 5.919e-07 | 424 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y | ocv_sigma_cell_fall | A2\|A1=1,B1=0,B2=0 | MM3/MM6 | 48.7 | 48.76 | 3.794 | 99.79 | 3.798 | 0.001599 | 6.238e-07 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y | ocv_sigma_rise_transition | A2\|A1=1,B1=0,B2=1 | MM4/MM6 | 54.71 | 54.74 | 0.4821 | 91.35 | 0.5069 | 0.004151 | 2.457e-07 | 424 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y | ocv_sigma_fall_transition | A2\|A1=1,B1=0,B2=1 | MM3/MM8 | 53.91 | 53.93 | 0.3145 | 68.44 | 0.3675 | 0.002208 | 8.039e-07 | 424 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (A1 * !A2 * B2) | ocv_sigma_cell_rise | B1\|A1=1,A2=0,B2=1 | MM4/MM9 | 53.19 | 53.28 | 3.689 | 99.41 | 3.7 | 0.001659 | 6.067e-07 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (A1 * !A2 * B2) | ocv_sigma_cell_fall | B1\|A1=1,A2=0,B2=1 | MM4/MM9 | 38.76 | 38.82 | 3.868 | 99.82 | 3.871 | 0.001577 | 6.305e-07 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (A1 * !A2 * B2) | ocv_sigma_rise_transition | B1\|A1=1,A2=0,B2=1 | MM4/MM9 | 61.37 | 61.34 | 0.7214 | 67.48 | 0.8341 | 1.425e-05 | 5.531e-05 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (A1 * !A2 * B2) | ocv_sigma_fall_transition | B1\|A1=1,A2=0,B2=1 | MM4/MM7 | 43.51 | 43.54 | 0.1899 | 99.53 | 0.1904 | 0.005854 | 2.174e-07 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * A2 * B2) | ocv_sigma_cell_rise | B1\|A1=0,A2=1,B2=1 | MM4/MM9 | 55.61 | 55.69 | 3.721 | 99.33 | 3.733 | 0.001644 | 6.101e-07 | 326 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * A2 * B2) | ocv_sigma_cell_fall | B1\|A1=0,A2=1,B2=1 | MM4/MM9 | 39.24 | 39.3 | 3.871 | 99.75 | 3.876 | 0.001574 | 6.316e-07 | 326 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * A2 * B2) | ocv_sigma_rise_transition | B1\|A1=0,A2=1,B2=1 | MM2/MM9 | 62.48 | 62.48 | 0.6341 | 67.05 | 0.759 | 0.001269 | 1.241e-06 | 326 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * A2 * B2) | ocv_sigma_fall_transition | B1\|A1=0,A2=1,B2=1 | MM6/MM7 | 45.74 | 45.76 | 0.1948 | 95.96 | 0.2008 | 0.006834 | 1.593e-07 | 326 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * !A2 * B2) | ocv_sigma_cell_rise | B1\|A1=0,A2=0,B2=1 | MM4/MM9 | 47.83 | 47.91 | 3.709 | 99.91 | 3.711 | 0.001649 | 6.091e-07 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * !A2 * B2) | ocv_sigma_cell_fall | B1\|A1=0,A2=0,B2=1 | MM4/MM9 | 38.76 | 38.82 | 3.849 | 99.81 | 3.853 | 0.001601 | 6.216e-07 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * !A2 * B2) | ocv_sigma_rise_transition | B1\|A1=0,A2=0,B2=1 | MM4/MM9 | 54.16 | 54.13 | 0.6816 | 93.48 | 0.6975 | 4.065e-05 | 3.529e-05 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * !A2 * B2) | ocv_sigma_fall_transition | B1\|A1=0,A2=0,B2=1 | MM4/MM7 | 43.54 | 43.57 | 0.2008 | 97.47 | 0.2036 | 0.005041 | 2.556e-07 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y | ocv_sigma_cell_rise | B1\|A1=0,A2=1,B2=1 | MM4/MM9 | 55.61 | 55.69 | 3.721 | 99.33 | 3.733 | 0.001644 | 6.101e-07 | 326 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y | ocv_sigma_cell_fall | B1\|A1=0,A2=1,B2=1 | MM4/MM9 | 39.24 | 39.3 | 3.871 | 99.75 | 3.876 | 0.001574 | 6.316e-07 | 326 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y | ocv_sigma_rise_transition | B1\|A1=0,A2=1,B2=1 | MM2/MM9 | 62.48 | 62.48 | 0.6341 | 67.05 | 0.759 | 0.001269 | 1.241e-06 | 326 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y | ocv_sigma_fall_transition | B1\|A1=0,A2=1,B2=1 | MM6/MM7 | 45.74 | 45.76 | 0.1948 | 95.96 | 0.2008 | 0.006834 | 1.593e-07 | 326 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (A1 * !A2 * B1) | ocv_sigma_cell_rise | B2\|A1=1,A2=0,B1=1 | MM5/MM7 | 51.01 | 51.09 | 3.682 | 99.48 | 3.692 | 0.001655 | 6.085e-07 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (A1 * !A2 * B1) | ocv_sigma_cell_fall | B2\|A1=1,A2=0,B1=1 | MM5/MM7 | 44.62 | 44.68 | 3.777 | 99.84 | 3.78 | 0.001596 | 6.253e-07 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (A1 * !A2 * B1) | ocv_sigma_rise_transition | B2\|A1=1,A2=0,B1=1 | MM5/MM7 | 60.21 | 60.18 | 0.715 | 69.68 | 0.8172 | 2.441e-05 | 4.276e-05 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (A1 * !A2 * B1) | ocv_sigma_fall_transition | B2\|A1=1,A2=0,B1=1 | MM5/MM9 | 49.75 | 49.76 | 0.3034 | 72.52 | 0.344 | 0.00193 | 9.76e-07 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * A2 * B1) | ocv_sigma_cell_rise | B2\|A1=0,A2=1,B1=1 | MM5/MM7 | 53.54 | 53.61 | 3.716 | 99.41 | 3.727 | 0.00164 | 6.118e-07 | 326 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * A2 * B1) | ocv_sigma_cell_fall | B2\|A1=0,A2=1,B1=1 | MM5/MM7 | 45.3 | 45.36 | 3.784 | 99.76 | 3.789 | 0.001592 | 6.265e-07 | 326 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * A2 * B1) | ocv_sigma_rise_transition | B2\|A1=0,A2=1,B1=1 | MM2/MM7 | 61.31 | 61.31 | 0.623 | 67.88 | 0.7403 | 0.001262 | 1.277e-06 | 326 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * A2 * B1) | ocv_sigma_fall_transition | B2\|A1=0,A2=1,B1=1 | MM5/MM9 | 52.23 | 52.24 | 0.3182 | 69.5 | 0.368 | 0.001878 | 9.867e-07 | 326 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * !A2 * B1) | ocv_sigma_cell_rise | B2\|A1=0,A2=0,B1=1 | MM5/MM7 | 45.88 | 45.95 | 3.703 | 99.94 | 3.704 | 0.001642 | 6.117e-07 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * !A2 * B1) | ocv_sigma_cell_fall | B2\|A1=0,A2=0,B1=1 | MM5/MM7 | 44.64 | 44.7 | 3.754 | 99.84 | 3.757 | 0.001618 | 6.181e-07 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * !A2 * B1) | ocv_sigma_rise_transition | B2\|A1=0,A2=0,B1=1 | MM5/MM7 | 53.22 | 53.2 | 0.6751 | 95.2 | 0.6867 | 5.609e-05 | 2.748e-05 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * !A2 * B1) | ocv_sigma_fall_transition | B2\|A1=0,A2=0,B1=1 | MM5/MM9 | 49.74 | 49.75 | 0.3319 | 67.84 | 0.3856 | 0.001561 | 1.217e-06 | 228 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y | ocv_sigma_cell_rise | B2\|A1=0,A2=1,B1=1 | MM5/MM7 | 53.54 | 53.61 | 3.716 | 99.41 | 3.727 | 0.00164 | 6.118e-07 | 326 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y | ocv_sigma_cell_fall | B2\|A1=0,A2=1,B1=1 | MM5/MM7 | 45.3 | 45.36 | 3.784 | 99.76 | 3.789 | 0.001592 | 6.265e-07 | 326 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y | ocv_sigma_rise_transition | B2\|A1=0,A2=1,B1=1 | MM2/MM7 | 61.31 | 61.31 | 0.623 | 67.88 | 0.7403 | 0.001262 | 1.277e-06 | 326 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y | ocv_sigma_fall_transition | B2\|A1=0,A2=1,B1=1 | MM5/MM9 | 52.23 | 52.24 | 0.3182 | 69.5 | 0.368 | 0.001878 | 9.867e-07 | 326 |
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when !B | ocv_sigma_cell_rise | A\|B=0 | MM0/MM6 | 56.23 | 56.32 | 4.567 | 98.48 | 4.602 | 0.001791 | 5.892e-07 | 432 |
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when !B | ocv_sigma_cell_fall | A\|B=0 | MM3/MM9 | 45.59 | 45.67 | 3.769 | 96.86 | 3.828 | 0.001921 | 5.493e-07 | 432 |
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when !B | ocv_sigma_rise_transition | A\|B=0 | MM5/MM6 | 34.56 | 34.63 | 0.8639 | 99.88 | 0.8645 | 0.003812 | 5.105e-07 | 432 |
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when !B | ocv_sigma_fall_transition | A\|B=0 | MM0/MM9 | 18.64 | 18.66 | 0.3211 | 98.17 | 0.3247 | 0.005621 | 1.776e-07 | 432 |
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when B | ocv_sigma_cell_rise | A\|B=1 | MM4/MM6 | 48.34 | 48.4 | 3.82 | 98.93 | 3.84 | 0.001728 | 5.809e-07 | 432 |
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when B | ocv_sigma_cell_fall | A\|B=1 | MM4/MM11 | 41.2 | 41.26 | 3.876 | 99.74 | 3.881 | 0.001575 | 6.31e-07 | 432 |
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when B | ocv_sigma_rise_transition | A\|B=1 | MM6/MM11 | 56.2 | 56.22 | 0.5443 | 89.88 | 0.5769 | 0.003773 | 2.778e-07 | 432 |
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when B | ocv_sigma_fall_transition | A\|B=1 | MM6/MM10 | 45.65 | 45.67 | 0.2142 | 98.73 | 0.2162 | 0.0069 | 1.776e-07 | 432 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when !A | ocv_sigma_cell_rise | B\|A=0 | MM1/MM6 | 53.26 | 53.35 | 4.555 | 98.27 | 4.594 | 0.001806 | 5.869e-07 | 432 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when !A | ocv_sigma_cell_fall | B\|A=0 | MM1/MM2 | 48.42 | 48.55 | 3.535 | 94.76 | 3.631 | 0.001625 | 7.185e-07 | 432 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when !A | ocv_sigma_rise_transition | B\|A=0 | MM4/MM6 | 35 | 35.08 | 0.8742 | 98.92 | 0.8798 | 0.003801 | 5.097e-07 | 432 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when !A | ocv_sigma_fall_transition | B\|A=0 | MM1/MM9 | 18.92 | 18.94 | 0.271 | 90.58 | 0.2878 | 0.006055 | 1.712e-07 | 432 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when A | ocv_sigma_cell_rise | B\|A=1 | MM5/MM10 | 46.62 | 46.71 | 3.814 | 99.08 | 3.832 | 0.001673 | 5.965e-07 | 334 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when A | ocv_sigma_cell_fall | B\|A=1 | MM5/MM10 | 47.71 | 47.77 | 3.793 | 99.8 | 3.797 | 0.001596 | 6.25e-07 | 334 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when A | ocv_sigma_rise_transition | B\|A=1 | MM6/MM10 | 55.13 | 55.15 | 0.5133 | 90.7 | 0.5408 | 0.003701 | 2.825e-07 | 334 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when A | ocv_sigma_fall_transition | B\|A=1 | MM5/MM11 | 52.17 | 52.18 | 0.3069 | 70.89 | 0.3516 | 0.002 | 9.096e-07 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (B * !C) | ocv_sigma_cell_rise | A\|B=1,C=0 | MM0/MM5 | 54.07 | 54.15 | 3.722 | 99.42 | 3.732 | 0.001639 | 6.12e-07 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (B * !C) | ocv_sigma_cell_fall | A\|B=1,C=0 | MM0/MM5 | 45.41 | 45.47 | 3.783 | 99.7 | 3.789 | 0.001595 | 6.254e-07 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (B * !C) | ocv_sigma_rise_transition | A\|B=1,C=0 | MM0/MM7 | 61.78 | 61.78 | 0.6218 | 68.45 | 0.7369 | 0.001282 | 1.231e-06 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (B * !C) | ocv_sigma_fall_transition | A\|B=1,C=0 | MM1/MM5 | 53.12 | 53.13 | 0.3221 | 68.93 | 0.3742 | 0.001872 | 9.856e-07 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (!B * C) | ocv_sigma_cell_rise | A\|B=0,C=1 | MM0/MM5 | 52.06 | 52.14 | 3.696 | 99.26 | 3.709 | 0.001647 | 6.103e-07 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (!B * C) | ocv_sigma_cell_fall | A\|B=0,C=1 | MM0/MM5 | 47.39 | 47.45 | 3.808 | 99.82 | 3.812 | 0.001582 | 6.3e-07 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (!B * C) | ocv_sigma_rise_transition | A\|B=0,C=1 | MM0/MM6 | 64.5 | 64.5 | 0.6656 | 68.14 | 0.7892 | 0.001269 | 1.334e-06 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (!B * C) | ocv_sigma_fall_transition | A\|B=0,C=1 | MM2/MM5 | 51.17 | 51.18 | 0.3046 | 68.79 | 0.3552 | 0.002001 | 8.683e-07 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_cell_rise | A\|B=1,C=0 | MM0/MM5 | 54.07 | 54.15 | 3.722 | 99.42 | 3.732 | 0.001639 | 6.12e-07 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_cell_fall | A\|B=0,C=1 | MM0/MM5 | 47.39 | 47.45 | 3.808 | 99.82 | 3.812 | 0.001582 | 6.3e-07 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_rise_transition | A\|B=0,C=1 | MM0/MM6 | 64.5 | 64.5 | 0.6656 | 68.14 | 0.7892 | 0.001269 | 1.334e-06 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_fall_transition | A\|B=1,C=0 | MM1/MM5 | 53.12 | 53.13 | 0.3221 | 68.93 | 0.3742 | 0.001872 | 9.856e-07 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (A * !C) | ocv_sigma_cell_rise | B\|A=1,C=0 | MM1/MM8 | 57.29 | 57.37 | 3.745 | 99.2 | 3.76 | 0.001662 | 6.007e-07 | 432 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (A * !C) | ocv_sigma_cell_fall | B\|A=1,C=0 | MM0/MM1 | 41.66 | 41.69 | 4.018 | 99.8 | 4.022 | 0.001526 | 6.505e-07 | 432 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (A * !C) | ocv_sigma_rise_transition | B\|A=1,C=0 | MM8/MM9 | 61.92 | 61.92 | 0.5871 | 73.33 | 0.673 | 0.001485 | 7.059e-07 | 432 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (A * !C) | ocv_sigma_fall_transition | B\|A=1,C=0 | MM0/MM3 | 42.92 | 42.95 | 0.1528 | 77.98 | 0.18 | 0.009744 | 1.552e-07 | 432 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (!A * C) | ocv_sigma_cell_rise | B\|A=0,C=1 | MM5/MM6 | 48.87 | 48.91 | 4.036 | 99.69 | 4.042 | 0.001582 | 6.326e-07 | 432 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (!A * C) | ocv_sigma_cell_fall | B\|A=0,C=1 | MM3/MM6 | 50.19 | 50.25 | 3.828 | 99.71 | 3.833 | 0.001602 | 6.207e-07 | 432 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (!A * C) | ocv_sigma_rise_transition | B\|A=0,C=1 | MM5/MM8 | 54.69 | 54.74 | 0.4247 | 97.79 | 0.4306 | 0.006623 | 1.611e-07 | 432 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (!A * C) | ocv_sigma_fall_transition | B\|A=0,C=1 | MM4/MM5 | 50.93 | 50.94 | 0.2614 | 82.59 | 0.2906 | 0.002835 | 6.315e-07 | 432 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_cell_rise | B\|A=1,C=0 | MM1/MM8 | 57.29 | 57.37 | 3.745 | 99.2 | 3.76 | 0.001662 | 6.007e-07 | 432 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_cell_fall | B\|A=0,C=1 | MM3/MM6 | 50.19 | 50.25 | 3.828 | 99.71 | 3.833 | 0.001602 | 6.207e-07 | 432 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_rise_transition | B\|A=1,C=0 | MM8/MM9 | 61.92 | 61.92 | 0.5871 | 73.33 | 0.673 | 0.001485 | 7.059e-07 | 432 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_fall_transition | B\|A=0,C=1 | MM4/MM5 | 50.93 | 50.94 | 0.2614 | 82.59 | 0.2906 | 0.002835 | 6.315e-07 | 432 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (A * !B) | ocv_sigma_cell_rise | C\|A=1,B=0 | MM8/MM9 | 50.13 | 50.2 | 3.886 | 99.2 | 3.902 | 0.001711 | 5.878e-07 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (A * !B) | ocv_sigma_cell_fall | C\|A=1,B=0 | MM0/MM2 | 43.25 | 43.28 | 4.017 | 99.75 | 4.022 | 0.001516 | 6.551e-07 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (A * !B) | ocv_sigma_rise_transition | C\|A=1,B=0 | MM0/MM8 | 56.16 | 56.21 | 0.5096 | 91.4 | 0.5389 | 0.005161 | 2.335e-07 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (A * !B) | ocv_sigma_fall_transition | C\|A=1,B=0 | MM0/MM2 | 42.6 | 42.64 | 0.1517 | 80.66 | 0.1826 | 0.01127 | 1.752e-07 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (!A * B) | ocv_sigma_cell_rise | C\|A=0,B=1 | MM5/MM7 | 50.65 | 50.7 | 4.026 | 99.59 | 4.034 | 0.001566 | 6.405e-07 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (!A * B) | ocv_sigma_cell_fall | C\|A=0,B=1 | MM4/MM7 | 42.66 | 42.72 | 3.937 | 99.69 | 3.943 | 0.001557 | 6.377e-07 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (!A * B) | ocv_sigma_rise_transition | C\|A=0,B=1 | MM3/MM5 | 53.25 | 53.29 | 0.4034 | 96.87 | 0.4114 | 0.006605 | 1.636e-07 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (!A * B) | ocv_sigma_fall_transition | C\|A=0,B=1 | MM3/MM5 | 45.23 | 45.26 | 0.2429 | 95.18 | 0.2511 | 0.005775 | 2.978e-07 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_cell_rise | C\|A=0,B=1 | MM5/MM7 | 50.65 | 50.7 | 4.026 | 99.59 | 4.034 | 0.001566 | 6.405e-07 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_cell_fall | C\|A=1,B=0 | MM0/MM2 | 43.25 | 43.28 | 4.017 | 99.75 | 4.022 | 0.001516 | 6.551e-07 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_rise_transition | C\|A=1,B=0 | MM0/MM8 | 56.16 | 56.21 | 0.5096 | 91.4 | 0.5389 | 0.005161 | 2.335e-07 | 334 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_fall_transition | C\|A=0,B=1 | MM3/MM5 | 45.23 | 45.26 | 0.2429 | 95.18 | 0.2511 | 0.005775 | 2.978e-07 | 334 |
| BUFx8_ASAP7_75t_R | 11.52 | A->Y | ocv_sigma_cell_rise | A\| | MM1/MM2 | 65.17 | 65.19 | 3.407 | 99.63 | 3.413 | 0.001511 | 6.579e-07 | 212 |
| BUFx8_ASAP7_75t_R | 11.52 | A->Y | ocv_sigma_cell_fall | A\| | MM0/MM3 | 70.66 | 70.68 | 3.367 | 99.42 | 3.377 | 0.001548 | 6.434e-07 | 212 |
| BUFx8_ASAP7_75t_R | 11.52 | A->Y | ocv_sigma_rise_transition | A\| | MM1/MM2 | 24.64 | 24.64 | 0.1117 | 90.96 | 0.1169 | 0.002391 | 4.207e-07 | 212 |
| BUFx8_ASAP7_75t_R | 11.52 | A->Y | ocv_sigma_fall_transition | A\| | MM0/MM3 | 23.35 | 23.35 | 0.07854 | 72.17 | 0.0934 | 0.001451 | 7.637e-07 | 212 |
| NAND2xp33_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_cell_rise | A\|B=1 | MM0/MM3 | 69.35 | 69.46 | 6.737 | 99.99 | 6.737 | 0.001649 | 6.012e-07 | 310 |
| NAND2xp33_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_cell_fall | A\|B=1 | MM2/MM3 | 45.44 | 45.49 | 4.952 | 99.62 | 4.961 | 0.001491 | 6.679e-07 | 310 |
| NAND2xp33_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_rise_transition | A\|B=1 | MM0/MM3 | 72.47 | 72.43 | 0.9342 | 99.61 | 0.9406 | 0.002703 | 3.659e-07 | 310 |
| NAND2xp33_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_fall_transition | A\|B=1 | MM0/MM2 | 51.14 | 51.19 | 0.3702 | 99.17 | 0.3728 | 0.008568 | 1.443e-07 | 310 |
| NAND2xp33_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_cell_rise | B\|A=1 | MM1/MM2 | 67.26 | 67.38 | 6.732 | 100 | 6.732 | 0.001682 | 5.893e-07 | 212 |
| NAND2xp33_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_cell_fall | B\|A=1 | MM1/MM2 | 52 | 52.09 | 4.855 | 99.77 | 4.861 | 0.001524 | 6.542e-07 | 212 |
| NAND2xp33_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_rise_transition | B\|A=1 | MM1/MM2 | 71.28 | 71.17 | 0.8425 | 100 | 0.8425 | 0.001341 | 7.364e-07 | 212 |
| NAND2xp33_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_fall_transition | B\|A=1 | MM2/MM3 | 58.83 | 58.84 | 0.3506 | 97.1 | 0.3562 | 0.003489 | 2.847e-07 | 212 |

### Flavour L

| cell | load_ff | group | table | state | pair | nominal_ps | mean_ps | sigma_ps | pair_share_pct | all_device_ps | p_fail | extension_share | decks |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_cell_rise | A\| | MM0/MM1 | 29.54 | 29.61 | 3.108 | 100 | 3.108 | 0.001464 | 9.878e-07 | 106 |
| INVx1_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_cell_fall | A\| | MM0/MM1 | 21.41 | 21.46 | 3.283 | 100 | 3.283 | 0.001489 | 7.683e-07 | 106 |
| INVx1_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_rise_transition | A\| | MM0/MM1 | 40.21 | 40.31 | 0.2028 | 100 | 0.2028 | 0.02136 | 1.795e-07 | 106 |
| INVx1_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_fall_transition | A\| | MM0/MM1 | 37.45 | 37.53 | 0.3595 | 100 | 0.3595 | 0.01317 | 1.496e-07 | 106 |
| NAND3xp33_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_cell_rise | A\|B=1,C=1 | MM0/MM3 | 37.71 | 37.79 | 3.999 | 100 | 3.999 | 0.001621 | 6.519e-07 | 220 |
| NAND3xp33_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_cell_fall | A\|B=1,C=1 | MM0/MM3 | 35.83 | 35.93 | 3.348 | 99.85 | 3.35 | 0.001456 | 9.672e-07 | 220 |
| NAND3xp33_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_rise_transition | A\|B=1,C=1 | MM0/MM3 | 50.47 | 50.61 | 0.1929 | 97.45 | 0.1934 | 0.0218 | 1.79e-07 | 220 |
| NAND3xp33_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_fall_transition | A\|B=1,C=1 | MM1/MM3 | 56.39 | 56.47 | 0.2039 | 64.02 | 0.2708 | 0.01162 | 2.543e-07 | 220 |
| NAND3xp33_ASAP7_75t_L | 1.44 | B->Y | ocv_sigma_cell_rise | B\|A=1,C=1 | MM1/MM4 | 40.15 | 40.23 | 3.973 | 99.99 | 3.973 | 0.001671 | 6.399e-07 | 122 |
| NAND3xp33_ASAP7_75t_L | 1.44 | B->Y | ocv_sigma_cell_fall | B\|A=1,C=1 | MM1/MM4 | 30.97 | 31.06 | 3.426 | 99.88 | 3.428 | 0.001495 | 8.29e-07 | 122 |
| NAND3xp33_ASAP7_75t_L | 1.44 | B->Y | ocv_sigma_rise_transition | B\|A=1,C=1 | MM1/MM4 | 52.21 | 52.36 | 0.2357 | 85.36 | 0.2481 | 0.02201 | 1.745e-07 | 122 |
| NAND3xp33_ASAP7_75t_L | 1.44 | B->Y | ocv_sigma_fall_transition | B\|A=1,C=1 | MM1/MM4 | 52.86 | 52.97 | 0.4531 | 92.98 | 0.4735 | 0.01412 | 1.389e-07 | 122 |
| NAND3xp33_ASAP7_75t_L | 1.44 | C->Y | ocv_sigma_cell_rise | C\|A=1,B=1 | MM2/MM5 | 42.44 | 42.55 | 3.944 | 99.98 | 3.944 | 0.001724 | 6.303e-07 | 122 |
| NAND3xp33_ASAP7_75t_L | 1.44 | C->Y | ocv_sigma_cell_fall | C\|A=1,B=1 | MM2/MM5 | 24.65 | 24.73 | 3.535 | 99.87 | 3.537 | 0.001519 | 7.306e-07 | 122 |
| NAND3xp33_ASAP7_75t_L | 1.44 | C->Y | ocv_sigma_rise_transition | C\|A=1,B=1 | MM2/MM5 | 54.04 | 54.22 | 0.3371 | 90.31 | 0.3531 | 0.02206 | 1.558e-07 | 122 |
| NAND3xp33_ASAP7_75t_L | 1.44 | C->Y | ocv_sigma_fall_transition | C\|A=1,B=1 | MM2/MM5 | 48.28 | 48.42 | 0.8034 | 96.61 | 0.8194 | 0.009972 | 1.966e-07 | 122 |
| BUFx8_ASAP7_75t_L | 11.52 | A->Y | ocv_sigma_cell_rise | A\| | MM0/MM2 | 46.96 | 47.01 | 2.993 | 99.4 | 3.002 | 0.001537 | 6.815e-07 | 114 |
| BUFx8_ASAP7_75t_L | 11.52 | A->Y | ocv_sigma_cell_fall | A\| | MM0/MM2 | 54.32 | 54.38 | 2.878 | 99.08 | 2.891 | 0.00155 | 7.306e-07 | 114 |
| BUFx8_ASAP7_75t_L | 11.52 | A->Y | ocv_sigma_rise_transition | A\| | MM0/MM2 | 22.49 | 22.5 | 0.08805 | 79.42 | 0.09645 | 0.003281 | 5.942e-07 | 114 |
| BUFx8_ASAP7_75t_L | 11.52 | A->Y | ocv_sigma_fall_transition | A\| | MM0/MM2 | 21.69 | 21.7 | 0.1959 | 95.81 | 0.1993 | 0.001428 | 1.335e-06 | 114 |
| NAND2xp33_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_cell_rise | A\|B=1 | MM0/MM3 | 55.89 | 56.1 | 5.661 | 99.99 | 5.661 | 0.00205 | 5.049e-07 | 114 |
| NAND2xp33_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_cell_fall | A\|B=1 | MM0/MM3 | 27.22 | 27.32 | 4.534 | 99.88 | 4.537 | 0.001502 | 6.985e-07 | 114 |
| NAND2xp33_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_rise_transition | A\|B=1 | MM0/MM3 | 66.91 | 67.08 | 0.9056 | 97.62 | 0.9114 | 0.007585 | 2.762e-07 | 114 |
| NAND2xp33_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_fall_transition | A\|B=1 | MM0/MM3 | 49.9 | 50.04 | 0.5344 | 93.39 | 0.5611 | 0.01578 | 1.233e-07 | 114 |
| NAND2xp33_ASAP7_75t_L | 1.44 | B->Y | ocv_sigma_cell_rise | B\|A=1 | MM1/MM2 | 53.65 | 53.84 | 5.699 | 100 | 5.699 | 0.00199 | 5.17e-07 | 212 |
| NAND2xp33_ASAP7_75t_L | 1.44 | B->Y | ocv_sigma_cell_fall | B\|A=1 | MM1/MM2 | 34.45 | 34.58 | 4.417 | 99.88 | 4.419 | 0.001496 | 7.569e-07 | 212 |
| NAND2xp33_ASAP7_75t_L | 1.44 | B->Y | ocv_sigma_rise_transition | B\|A=1 | MM1/MM2 | 65.38 | 65.53 | 0.9102 | 99.95 | 0.9103 | 0.00633 | 3.027e-07 | 212 |
| NAND2xp33_ASAP7_75t_L | 1.44 | B->Y | ocv_sigma_fall_transition | B\|A=1 | MM1/MM3 | 56.17 | 56.27 | 0.2813 | 83.51 | 0.3294 | 0.01215 | 2.098e-07 | 212 |

## Flavours at the check point

Mean and sigma of each `ocv_sigma` entry at the check point, with the flavours side by side and matched by cell, group and table as in the section above, and sigma over mean for each. The ratios set each flavour over R. `flavours.csv` holds the same table and was generated by `irva report` with this file. A cell that has no figures in a flavour, because this run did not characterise it or a gate left it out of the tt library, is named in `missing` and its figures read `missing`.

| cell | group | kind | R_mean_ps | R_sigma_ps | R_sigma_over_mean | L_mean_ps | L_sigma_ps | L_sigma_over_mean | L/R_sigma | L/R_sigma_over_mean | missing |
|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1 | A->Y | cell_rise | 39.43 | 3.665 | 0.09296 | 29.61 | 3.108 | 0.105 | 0.8479 | 1.129 |  |
| INVx1 | A->Y | cell_fall | 35.15 | 3.759 | 0.107 | 21.46 | 3.283 | 0.153 | 0.8735 | 1.43 |  |
| INVx1 | A->Y | rise_transition | 44.9 | 0.7839 | 0.01746 | 40.31 | 0.2028 | 0.005031 | 0.2587 | 0.2882 |  |
| INVx1 | A->Y | fall_transition | 38.44 | 0.3385 | 0.008807 | 37.53 | 0.3595 | 0.009579 | 1.062 | 1.088 |  |
| NAND3xp33 | A->Y | cell_rise | 50.14 | 4.654 | 0.09281 | 37.79 | 3.999 | 0.1058 | 0.8593 | 1.14 |  |
| NAND3xp33 | A->Y | cell_fall | 51.38 | 3.821 | 0.07436 | 35.93 | 3.348 | 0.09318 | 0.8762 | 1.253 |  |
| NAND3xp33 | A->Y | rise_transition | 54.31 | 0.6478 | 0.01193 | 50.61 | 0.1929 | 0.003811 | 0.2977 | 0.3195 |  |
| NAND3xp33 | A->Y | fall_transition | 60.51 | 0.3831 | 0.006331 | 56.47 | 0.2039 | 0.003611 | 0.5322 | 0.5704 |  |
| NAND3xp33 | B->Y | cell_rise | 52.51 | 4.674 | 0.08901 | 40.23 | 3.973 | 0.09874 | 0.8501 | 1.109 |  |
| NAND3xp33 | B->Y | cell_fall | 47.54 | 3.952 | 0.08313 | 31.06 | 3.426 | 0.1103 | 0.8668 | 1.327 |  |
| NAND3xp33 | B->Y | rise_transition | 55.48 | 0.6276 | 0.01131 | 52.36 | 0.2357 | 0.004503 | 0.3756 | 0.398 |  |
| NAND3xp33 | B->Y | fall_transition | 54.85 | 0.2528 | 0.004608 | 52.97 | 0.4531 | 0.008554 | 1.793 | 1.856 |  |
| NAND3xp33 | C->Y | cell_rise | 54.73 | 4.7 | 0.08588 | 42.55 | 3.944 | 0.0927 | 0.8392 | 1.079 |  |
| NAND3xp33 | C->Y | cell_fall | 42.19 | 4.035 | 0.09564 | 24.73 | 3.535 | 0.1429 | 0.876 | 1.494 |  |
| NAND3xp33 | C->Y | rise_transition | 56.62 | 0.5757 | 0.01017 | 54.22 | 0.3371 | 0.006217 | 0.5855 | 0.6114 |  |
| NAND3xp33 | C->Y | fall_transition | 48.93 | 0.3278 | 0.006698 | 48.42 | 0.8034 | 0.01659 | 2.451 | 2.477 |  |
| AOI22xp5 | A1->Y when (A2 * B1 * !B2) | cell_rise | 47.95 | 3.847 | 0.08022 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A1->Y when (A2 * B1 * !B2) | cell_fall | 40.98 | 3.876 | 0.09459 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A1->Y when (A2 * B1 * !B2) | rise_transition | 54.77 | 0.4772 | 0.008713 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A1->Y when (A2 * B1 * !B2) | fall_transition | 45.08 | 0.2104 | 0.004667 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A1->Y when (A2 * !B1 * B2) | cell_rise | 50.09 | 3.873 | 0.07733 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A1->Y when (A2 * !B1 * B2) | cell_fall | 41.46 | 3.88 | 0.09359 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A1->Y when (A2 * !B1 * B2) | rise_transition | 55.82 | 0.5104 | 0.009144 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A1->Y when (A2 * !B1 * B2) | fall_transition | 47.26 | 0.236 | 0.004994 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A1->Y when (A2 * !B1 * !B2) | cell_rise | 46.6 | 3.849 | 0.08259 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A1->Y when (A2 * !B1 * !B2) | cell_fall | 42.2 | 3.875 | 0.09183 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A1->Y when (A2 * !B1 * !B2) | rise_transition | 51.43 | 0.3455 | 0.006718 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A1->Y when (A2 * !B1 * !B2) | fall_transition | 45.45 | 0.2214 | 0.004873 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A1->Y | cell_rise | 50.09 | 3.873 | 0.07733 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A1->Y | cell_fall | 42.2 | 3.875 | 0.09183 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A1->Y | rise_transition | 55.82 | 0.5104 | 0.009144 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A1->Y | fall_transition | 47.26 | 0.236 | 0.004994 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A2->Y when (A1 * B1 * !B2) | cell_rise | 46.1 | 3.84 | 0.08329 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A2->Y when (A1 * B1 * !B2) | cell_fall | 47.3 | 3.792 | 0.08017 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A2->Y when (A1 * B1 * !B2) | rise_transition | 53.7 | 0.4481 | 0.008344 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A2->Y when (A1 * B1 * !B2) | fall_transition | 51.52 | 0.3007 | 0.005835 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A2->Y when (A1 * !B1 * B2) | cell_rise | 48.31 | 3.87 | 0.08012 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A2->Y when (A1 * !B1 * B2) | cell_fall | 47.98 | 3.799 | 0.07919 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A2->Y when (A1 * !B1 * B2) | rise_transition | 54.74 | 0.4821 | 0.008808 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A2->Y when (A1 * !B1 * B2) | fall_transition | 53.93 | 0.3145 | 0.005831 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A2->Y when (A1 * !B1 * !B2) | cell_rise | 44.85 | 3.846 | 0.08575 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A2->Y when (A1 * !B1 * !B2) | cell_fall | 48.76 | 3.794 | 0.0778 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A2->Y when (A1 * !B1 * !B2) | rise_transition | 50.58 | 0.3362 | 0.006648 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A2->Y when (A1 * !B1 * !B2) | fall_transition | 51.91 | 0.3294 | 0.006345 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A2->Y | cell_rise | 48.31 | 3.87 | 0.08012 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A2->Y | cell_fall | 48.76 | 3.794 | 0.0778 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A2->Y | rise_transition | 54.74 | 0.4821 | 0.008808 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | A2->Y | fall_transition | 53.93 | 0.3145 | 0.005831 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B1->Y when (A1 * !A2 * B2) | cell_rise | 53.28 | 3.689 | 0.06924 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B1->Y when (A1 * !A2 * B2) | cell_fall | 38.82 | 3.868 | 0.09962 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B1->Y when (A1 * !A2 * B2) | rise_transition | 61.34 | 0.7214 | 0.01176 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B1->Y when (A1 * !A2 * B2) | fall_transition | 43.54 | 0.1899 | 0.004362 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B1->Y when (!A1 * A2 * B2) | cell_rise | 55.69 | 3.721 | 0.06682 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B1->Y when (!A1 * A2 * B2) | cell_fall | 39.3 | 3.871 | 0.09851 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B1->Y when (!A1 * A2 * B2) | rise_transition | 62.48 | 0.6341 | 0.01015 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B1->Y when (!A1 * A2 * B2) | fall_transition | 45.76 | 0.1948 | 0.004257 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B1->Y when (!A1 * !A2 * B2) | cell_rise | 47.91 | 3.709 | 0.07741 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B1->Y when (!A1 * !A2 * B2) | cell_fall | 38.82 | 3.849 | 0.09915 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B1->Y when (!A1 * !A2 * B2) | rise_transition | 54.13 | 0.6816 | 0.01259 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B1->Y when (!A1 * !A2 * B2) | fall_transition | 43.57 | 0.2008 | 0.004609 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B1->Y | cell_rise | 55.69 | 3.721 | 0.06682 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B1->Y | cell_fall | 39.3 | 3.871 | 0.09851 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B1->Y | rise_transition | 62.48 | 0.6341 | 0.01015 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B1->Y | fall_transition | 45.76 | 0.1948 | 0.004257 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B2->Y when (A1 * !A2 * B1) | cell_rise | 51.09 | 3.682 | 0.07208 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B2->Y when (A1 * !A2 * B1) | cell_fall | 44.68 | 3.777 | 0.08452 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B2->Y when (A1 * !A2 * B1) | rise_transition | 60.18 | 0.715 | 0.01188 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B2->Y when (A1 * !A2 * B1) | fall_transition | 49.76 | 0.3034 | 0.006097 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B2->Y when (!A1 * A2 * B1) | cell_rise | 53.61 | 3.716 | 0.06931 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B2->Y when (!A1 * A2 * B1) | cell_fall | 45.36 | 3.784 | 0.08343 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B2->Y when (!A1 * A2 * B1) | rise_transition | 61.31 | 0.623 | 0.01016 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B2->Y when (!A1 * A2 * B1) | fall_transition | 52.24 | 0.3182 | 0.00609 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B2->Y when (!A1 * !A2 * B1) | cell_rise | 45.95 | 3.703 | 0.08059 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B2->Y when (!A1 * !A2 * B1) | cell_fall | 44.7 | 3.754 | 0.08397 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B2->Y when (!A1 * !A2 * B1) | rise_transition | 53.2 | 0.6751 | 0.01269 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B2->Y when (!A1 * !A2 * B1) | fall_transition | 49.75 | 0.3319 | 0.006671 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B2->Y | cell_rise | 53.61 | 3.716 | 0.06931 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B2->Y | cell_fall | 45.36 | 3.784 | 0.08343 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B2->Y | rise_transition | 61.31 | 0.623 | 0.01016 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| AOI22xp5 | B2->Y | fall_transition | 52.24 | 0.3182 | 0.00609 | missing | missing | missing | missing | missing | AOI22xp5_ASAP7_75t_L |
| XOR2xp5 | A->Y when !B | cell_rise | 56.32 | 4.567 | 0.08109 | missing | missing | missing | missing | missing | XOR2xp5_ASAP7_75t_L |
| XOR2xp5 | A->Y when !B | cell_fall | 45.67 | 3.769 | 0.08252 | missing | missing | missing | missing | missing | XOR2xp5_ASAP7_75t_L |
| XOR2xp5 | A->Y when !B | rise_transition | 34.63 | 0.8639 | 0.02494 | missing | missing | missing | missing | missing | XOR2xp5_ASAP7_75t_L |
| XOR2xp5 | A->Y when !B | fall_transition | 18.66 | 0.3211 | 0.01721 | missing | missing | missing | missing | missing | XOR2xp5_ASAP7_75t_L |
| XOR2xp5 | A->Y when B | cell_rise | 48.4 | 3.82 | 0.07893 | missing | missing | missing | missing | missing | XOR2xp5_ASAP7_75t_L |
| XOR2xp5 | A->Y when B | cell_fall | 41.26 | 3.876 | 0.09395 | missing | missing | missing | missing | missing | XOR2xp5_ASAP7_75t_L |
| XOR2xp5 | A->Y when B | rise_transition | 56.22 | 0.5443 | 0.009681 | missing | missing | missing | missing | missing | XOR2xp5_ASAP7_75t_L |
| XOR2xp5 | A->Y when B | fall_transition | 45.67 | 0.2142 | 0.004691 | missing | missing | missing | missing | missing | XOR2xp5_ASAP7_75t_L |
| XOR2xp5 | B->Y when !A | cell_rise | 53.35 | 4.555 | 0.08537 | missing | missing | missing | missing | missing | XOR2xp5_ASAP7_75t_L |
| XOR2xp5 | B->Y when !A | cell_fall | 48.55 | 3.535 | 0.07281 | missing | missing | missing | missing | missing | XOR2xp5_ASAP7_75t_L |
| XOR2xp5 | B->Y when !A | rise_transition | 35.08 | 0.8742 | 0.02492 | missing | missing | missing | missing | missing | XOR2xp5_ASAP7_75t_L |
| XOR2xp5 | B->Y when !A | fall_transition | 18.94 | 0.271 | 0.01431 | missing | missing | missing | missing | missing | XOR2xp5_ASAP7_75t_L |
| XOR2xp5 | B->Y when A | cell_rise | 46.71 | 3.814 | 0.08166 | missing | missing | missing | missing | missing | XOR2xp5_ASAP7_75t_L |
| XOR2xp5 | B->Y when A | cell_fall | 47.77 | 3.793 | 0.0794 | missing | missing | missing | missing | missing | XOR2xp5_ASAP7_75t_L |
| XOR2xp5 | B->Y when A | rise_transition | 55.15 | 0.5133 | 0.009306 | missing | missing | missing | missing | missing | XOR2xp5_ASAP7_75t_L |
| XOR2xp5 | B->Y when A | fall_transition | 52.18 | 0.3069 | 0.00588 | missing | missing | missing | missing | missing | XOR2xp5_ASAP7_75t_L |
| MAJIxp5 | A->Y when (B * !C) | cell_rise | 54.15 | 3.722 | 0.06873 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | A->Y when (B * !C) | cell_fall | 45.47 | 3.783 | 0.0832 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | A->Y when (B * !C) | rise_transition | 61.78 | 0.6218 | 0.01007 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | A->Y when (B * !C) | fall_transition | 53.13 | 0.3221 | 0.006062 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | A->Y when (!B * C) | cell_rise | 52.14 | 3.696 | 0.07089 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | A->Y when (!B * C) | cell_fall | 47.45 | 3.808 | 0.08026 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | A->Y when (!B * C) | rise_transition | 64.5 | 0.6656 | 0.01032 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | A->Y when (!B * C) | fall_transition | 51.18 | 0.3046 | 0.005951 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | A->Y | cell_rise | 54.15 | 3.722 | 0.06873 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | A->Y | cell_fall | 47.45 | 3.808 | 0.08026 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | A->Y | rise_transition | 64.5 | 0.6656 | 0.01032 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | A->Y | fall_transition | 53.13 | 0.3221 | 0.006062 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | B->Y when (A * !C) | cell_rise | 57.37 | 3.745 | 0.06528 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | B->Y when (A * !C) | cell_fall | 41.69 | 4.018 | 0.09638 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | B->Y when (A * !C) | rise_transition | 61.92 | 0.5871 | 0.009482 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | B->Y when (A * !C) | fall_transition | 42.95 | 0.1528 | 0.003557 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | B->Y when (!A * C) | cell_rise | 48.91 | 4.036 | 0.08251 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | B->Y when (!A * C) | cell_fall | 50.25 | 3.828 | 0.07618 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | B->Y when (!A * C) | rise_transition | 54.74 | 0.4247 | 0.007758 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | B->Y when (!A * C) | fall_transition | 50.94 | 0.2614 | 0.005132 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | B->Y | cell_rise | 57.37 | 3.745 | 0.06528 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | B->Y | cell_fall | 50.25 | 3.828 | 0.07618 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | B->Y | rise_transition | 61.92 | 0.5871 | 0.009482 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | B->Y | fall_transition | 50.94 | 0.2614 | 0.005132 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | C->Y when (A * !B) | cell_rise | 50.2 | 3.886 | 0.07742 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | C->Y when (A * !B) | cell_fall | 43.28 | 4.017 | 0.09282 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | C->Y when (A * !B) | rise_transition | 56.21 | 0.5096 | 0.009067 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | C->Y when (A * !B) | fall_transition | 42.64 | 0.1517 | 0.003559 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | C->Y when (!A * B) | cell_rise | 50.7 | 4.026 | 0.07941 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | C->Y when (!A * B) | cell_fall | 42.72 | 3.937 | 0.09216 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | C->Y when (!A * B) | rise_transition | 53.29 | 0.4034 | 0.00757 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | C->Y when (!A * B) | fall_transition | 45.26 | 0.2429 | 0.005367 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | C->Y | cell_rise | 50.7 | 4.026 | 0.07941 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | C->Y | cell_fall | 43.28 | 4.017 | 0.09282 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | C->Y | rise_transition | 56.21 | 0.5096 | 0.009067 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| MAJIxp5 | C->Y | fall_transition | 45.26 | 0.2429 | 0.005367 | missing | missing | missing | missing | missing | MAJIxp5_ASAP7_75t_L |
| BUFx8 | A->Y | cell_rise | 65.19 | 3.407 | 0.05227 | 47.01 | 2.993 | 0.06368 | 0.8785 | 1.218 |  |
| BUFx8 | A->Y | cell_fall | 70.68 | 3.367 | 0.04764 | 54.38 | 2.878 | 0.05292 | 0.8547 | 1.111 |  |
| BUFx8 | A->Y | rise_transition | 24.64 | 0.1117 | 0.004532 | 22.5 | 0.08805 | 0.003914 | 0.7884 | 0.8636 |  |
| BUFx8 | A->Y | fall_transition | 23.35 | 0.07854 | 0.003364 | 21.7 | 0.1959 | 0.009026 | 2.494 | 2.683 |  |
| NAND2xp33 | A->Y | cell_rise | 69.46 | 6.737 | 0.09698 | 56.1 | 5.661 | 0.1009 | 0.8403 | 1.041 |  |
| NAND2xp33 | A->Y | cell_fall | 45.49 | 4.952 | 0.1089 | 27.32 | 4.534 | 0.166 | 0.9157 | 1.525 |  |
| NAND2xp33 | A->Y | rise_transition | 72.43 | 0.9342 | 0.0129 | 67.08 | 0.9056 | 0.0135 | 0.9694 | 1.047 |  |
| NAND2xp33 | A->Y | fall_transition | 51.19 | 0.3702 | 0.007232 | 50.04 | 0.5344 | 0.01068 | 1.444 | 1.477 |  |
| NAND2xp33 | B->Y | cell_rise | 67.38 | 6.732 | 0.09992 | 53.84 | 5.699 | 0.1058 | 0.8464 | 1.059 |  |
| NAND2xp33 | B->Y | cell_fall | 52.09 | 4.855 | 0.09321 | 34.58 | 4.417 | 0.1277 | 0.9097 | 1.37 |  |
| NAND2xp33 | B->Y | rise_transition | 71.17 | 0.8425 | 0.01184 | 65.53 | 0.9102 | 0.01389 | 1.08 | 1.173 |  |
| NAND2xp33 | B->Y | fall_transition | 58.84 | 0.3506 | 0.005959 | 56.27 | 0.2813 | 0.004999 | 0.8024 | 0.839 |  |

Of the 28 entries in both R and L, 7 have a smaller sigma over mean in L than in R, the median L/R ratio is 0.863 for sigma and 1.12 for sigma over mean, and the trend is clear for cell_rise (all 7 larger) and cell_fall (all 7 larger), but not clear for rise_transition (5 of 7 smaller) or fall_transition (2 of 7 smaller). 116 rows lack R or L and are not counted.

- `AOI22xp5_ASAP7_75t_L`: not characterised in run full-20261221-r10 (no record at tt, ss and ff)
- `XOR2xp5_ASAP7_75t_L`: not characterised in run full-20261221-r10 (no record at tt, ss and ff)
- `MAJIxp5_ASAP7_75t_L`: not characterised in run full-20261221-r10 (no record at tt, ss and ff)

## Share of the sampled pair

For every `ocv_sigma` entry, the share of the linear variance that its sampled pair carries (the sum of the pair's squared ranking scores over the sum over every transistor), and the all-device estimate sqrt(sigma^2 + sum over the other transistors of (score / 12)^2). The Liberty keeps the reconstructed sigma. All 1548 entries are in `sigma_entries.csv`, and those whose pair carries under 80 % are listed here (31 of them).

| cell | group | table | slew_ps | load_ff | state | pair | sigma_ps | pair_share_pct | all_device_ps |
|---|---|---|---|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | A->Y | ocv_sigma_fall_transition | 160 | 1.44 | A\|B=1,C=1 | MM1/MM3 | 0.3831 | 59.15 | 0.4682 |
| NAND3xp33_ASAP7_75t_L | A->Y | ocv_sigma_fall_transition | 160 | 1.44 | A\|B=1,C=1 | MM1/MM3 | 0.2039 | 64.02 | 0.2708 |
| AOI22xp5_ASAP7_75t_R | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_fall_transition | 160 | 1.44 | A2\|A1=1,B1=0,B2=0 | MM3/MM8 | 0.3294 | 65.45 | 0.3923 |
| AOI22xp5_ASAP7_75t_R | B1->Y | ocv_sigma_rise_transition | 160 | 1.44 | B1\|A1=0,A2=1,B2=1 | MM2/MM9 | 0.6341 | 67.05 | 0.759 |
| AOI22xp5_ASAP7_75t_R | B1->Y when (!A1 * A2 * B2) | ocv_sigma_rise_transition | 160 | 1.44 | B1\|A1=0,A2=1,B2=1 | MM2/MM9 | 0.6341 | 67.05 | 0.759 |
| AOI22xp5_ASAP7_75t_R | B1->Y when (A1 * !A2 * B2) | ocv_sigma_rise_transition | 160 | 1.44 | B1\|A1=1,A2=0,B2=1 | MM4/MM9 | 0.7214 | 67.48 | 0.8341 |
| AOI22xp5_ASAP7_75t_R | B2->Y when (!A1 * !A2 * B1) | ocv_sigma_fall_transition | 160 | 1.44 | B2\|A1=0,A2=0,B1=1 | MM5/MM9 | 0.3319 | 67.84 | 0.3856 |
| AOI22xp5_ASAP7_75t_R | B2->Y | ocv_sigma_rise_transition | 160 | 1.44 | B2\|A1=0,A2=1,B1=1 | MM2/MM7 | 0.623 | 67.88 | 0.7403 |
| AOI22xp5_ASAP7_75t_R | B2->Y when (!A1 * A2 * B1) | ocv_sigma_rise_transition | 160 | 1.44 | B2\|A1=0,A2=1,B1=1 | MM2/MM7 | 0.623 | 67.88 | 0.7403 |
| MAJIxp5_ASAP7_75t_R | A->Y | ocv_sigma_rise_transition | 160 | 1.44 | A\|B=0,C=1 | MM0/MM6 | 0.6656 | 68.14 | 0.7892 |
| MAJIxp5_ASAP7_75t_R | A->Y when (!B * C) | ocv_sigma_rise_transition | 160 | 1.44 | A\|B=0,C=1 | MM0/MM6 | 0.6656 | 68.14 | 0.7892 |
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
| NAND3xp33_ASAP7_75t_L | A->Y | ocv_sigma_fall_transition | 160 | 5.76 | A\|B=1,C=1 | MM1/MM2 | 0.6024 | 71.77 | 0.7258 |
| BUFx8_ASAP7_75t_R | A->Y | ocv_sigma_fall_transition | 160 | 11.52 | A\| | MM0/MM3 | 0.07854 | 72.17 | 0.0934 |
| AOI22xp5_ASAP7_75t_R | B2->Y when (A1 * !A2 * B1) | ocv_sigma_fall_transition | 160 | 1.44 | B2\|A1=1,A2=0,B1=1 | MM5/MM9 | 0.3034 | 72.52 | 0.344 |
| MAJIxp5_ASAP7_75t_R | B->Y | ocv_sigma_rise_transition | 160 | 1.44 | B\|A=1,C=0 | MM8/MM9 | 0.5871 | 73.33 | 0.673 |
| MAJIxp5_ASAP7_75t_R | B->Y when (A * !C) | ocv_sigma_rise_transition | 160 | 1.44 | B\|A=1,C=0 | MM8/MM9 | 0.5871 | 73.33 | 0.673 |
| AOI22xp5_ASAP7_75t_R | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_rise_transition | 160 | 5.76 | A2\|A1=1,B1=0,B2=0 | MM3/MM5 | 0.8857 | 76.87 | 1.047 |
| AOI22xp5_ASAP7_75t_R | A1->Y when (A2 * !B1 * !B2) | ocv_sigma_rise_transition | 160 | 5.76 | A1\|A2=1,B1=0,B2=0 | MM2/MM5 | 0.927 | 77.46 | 1.091 |
| MAJIxp5_ASAP7_75t_R | B->Y when (A * !C) | ocv_sigma_fall_transition | 160 | 1.44 | B\|A=1,C=0 | MM0/MM3 | 0.1528 | 77.98 | 0.18 |
| BUFx8_ASAP7_75t_L | A->Y | ocv_sigma_rise_transition | 160 | 11.52 | A\| | MM0/MM2 | 0.08805 | 79.42 | 0.09645 |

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
| NAND3xp33_ASAP7_75t_R | B\|A=1,C=1 | rise | delay | MM4 | 55.4 | MM1 | 4.093 |
| NAND3xp33_ASAP7_75t_R | B\|A=1,C=1 | rise | transition | MM4 | 4.291 | MM1 | 3.934 |
| NAND3xp33_ASAP7_75t_R | B\|A=1,C=1 | fall | delay | MM1 | 46.82 | MM4 | 3.933 |
| NAND3xp33_ASAP7_75t_R | B\|A=1,C=1 | fall | transition | MM2 | 2.689 | MM0 | 2.311 |
| NAND3xp33_ASAP7_75t_R | C\|A=1,B=1 | rise | delay | MM5 | 55.62 | MM2 | 3.874 |
| NAND3xp33_ASAP7_75t_R | C\|A=1,B=1 | rise | transition | MM5 | 3.888 | MM2 | 3.51 |
| NAND3xp33_ASAP7_75t_R | C\|A=1,B=1 | fall | delay | MM2 | 47.73 | MM0 | 3.454 |
| NAND3xp33_ASAP7_75t_R | C\|A=1,B=1 | fall | transition | MM1 | 3.366 | MM0 | 3.355 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=0 | rise | delay | MM2 | 45.41 | MM8 | 4.231 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=0 | rise | transition | MM8 | 2.376 | MM2 | 2.059 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=0 | fall | delay | MM8 | 46.04 | MM2 | 3.575 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=0 | fall | transition | MM6 | 3.082 | MM5 | 0.7855 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=1 | rise | delay | MM2 | 45.53 | MM4 | 4.9 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=1 | rise | transition | MM4 | 6.249 | MM8 | 1.945 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=1 | fall | delay | MM8 | 46.12 | MM2 | 3.5 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=1 | fall | transition | MM6 | 3.192 | MM4 | 1.016 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=1,B2=0 | rise | delay | MM2 | 45.23 | MM5 | 4.44 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=1,B2=0 | rise | transition | MM5 | 5.679 | MM8 | 1.993 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=1,B2=0 | fall | delay | MM8 | 46.08 | MM2 | 3.537 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=1,B2=0 | fall | transition | MM6 | 2.834 | MM5 | 1.025 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=0 | rise | delay | MM3 | 45.5 | MM6 | 4.146 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=0 | rise | transition | MM6 | 2.334 | MM3 | 2.02 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=0 | fall | delay | MM6 | 45.02 | MM3 | 4.469 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=0 | fall | transition | MM8 | 2.707 | MM3 | 2.252 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=1 | rise | delay | MM3 | 45.65 | MM4 | 4.539 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=1 | rise | transition | MM4 | 5.808 | MM6 | 1.889 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=1 | fall | delay | MM6 | 45.11 | MM3 | 4.381 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=1 | fall | transition | MM8 | 2.816 | MM3 | 1.832 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=1,B2=0 | rise | delay | MM3 | 45.34 | MM6 | 4.327 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=1,B2=0 | rise | transition | MM5 | 5.235 | MM6 | 1.941 |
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
| XOR2xp5_ASAP7_75t_R | A\|B=0 | fall | delay | MM3 | 43.57 | MM9 | 9.888 |
| XOR2xp5_ASAP7_75t_R | A\|B=0 | fall | transition | MM9 | 4.201 | MM0 | 0.5635 |
| XOR2xp5_ASAP7_75t_R | A\|B=1 | rise | delay | MM4 | 44.98 | MM6 | 4.749 |
| XOR2xp5_ASAP7_75t_R | A\|B=1 | rise | transition | MM6 | 6.445 | MM11 | 2.305 |
| XOR2xp5_ASAP7_75t_R | A\|B=1 | fall | delay | MM11 | 46.08 | MM4 | 3.548 |
| XOR2xp5_ASAP7_75t_R | A\|B=1 | fall | transition | MM10 | 2.952 | MM6 | 0.9143 |
| XOR2xp5_ASAP7_75t_R | B\|A=0 | rise | delay | MM1 | 53.49 | MM6 | 11.51 |
| XOR2xp5_ASAP7_75t_R | B\|A=0 | rise | transition | MM6 | 9.801 | MM4 | 5.821 |
| XOR2xp5_ASAP7_75t_R | B\|A=0 | fall | delay | MM2 | 40.87 | MM1 | 10.69 |
| XOR2xp5_ASAP7_75t_R | B\|A=0 | fall | transition | MM9 | 3.424 | MM1 | 1.138 |
| XOR2xp5_ASAP7_75t_R | B\|A=1 | rise | delay | MM5 | 45.09 | MM10 | 4.564 |
| XOR2xp5_ASAP7_75t_R | B\|A=1 | rise | transition | MM6 | 5.963 | MM10 | 2.279 |
| XOR2xp5_ASAP7_75t_R | B\|A=1 | fall | delay | MM10 | 45.03 | MM5 | 4.466 |
| XOR2xp5_ASAP7_75t_R | B\|A=1 | fall | transition | MM11 | 2.651 | MM5 | 1.815 |
| MAJIxp5_ASAP7_75t_R | A\|B=0,C=1 | rise | delay | MM5 | 43.69 | MM0 | 5.795 |
| MAJIxp5_ASAP7_75t_R | A\|B=0,C=1 | rise | transition | MM0 | 5.295 | MM6 | 5.23 |
| MAJIxp5_ASAP7_75t_R | A\|B=0,C=1 | fall | delay | MM0 | 45.31 | MM5 | 4.183 |
| MAJIxp5_ASAP7_75t_R | A\|B=0,C=1 | fall | transition | MM2 | 2.638 | MM5 | 1.906 |
| MAJIxp5_ASAP7_75t_R | A\|B=1,C=0 | rise | delay | MM5 | 44.05 | MM0 | 5.442 |
| MAJIxp5_ASAP7_75t_R | A\|B=1,C=0 | rise | transition | MM7 | 5.033 | MM0 | 4.847 |
| MAJIxp5_ASAP7_75t_R | A\|B=1,C=0 | fall | delay | MM0 | 44.99 | MM5 | 4.503 |
| MAJIxp5_ASAP7_75t_R | A\|B=1,C=0 | fall | transition | MM1 | 2.69 | MM5 | 2.088 |
| MAJIxp5_ASAP7_75t_R | B\|A=0,C=1 | rise | delay | MM6 | 47.33 | MM5 | 4.574 |
| MAJIxp5_ASAP7_75t_R | B\|A=0,C=1 | rise | transition | MM5 | 5.562 | MM8 | 1.121 |
| MAJIxp5_ASAP7_75t_R | B\|A=0,C=1 | fall | delay | MM3 | 45.58 | MM6 | 3.021 |
| MAJIxp5_ASAP7_75t_R | B\|A=0,C=1 | fall | transition | MM4 | 2.76 | MM5 | 1.837 |
| MAJIxp5_ASAP7_75t_R | B\|A=1,C=0 | rise | delay | MM8 | 44.4 | MM1 | 4.201 |
| MAJIxp5_ASAP7_75t_R | B\|A=1,C=0 | rise | transition | MM9 | 5.278 | MM8 | 3.869 |
| MAJIxp5_ASAP7_75t_R | B\|A=1,C=0 | fall | delay | MM1 | 47.78 | MM0 | 2.263 |
| MAJIxp5_ASAP7_75t_R | B\|A=1,C=0 | fall | transition | MM0 | 2.002 | MM3 | 0.7814 |
| MAJIxp5_ASAP7_75t_R | C\|A=0,B=1 | rise | delay | MM7 | 47.05 | MM5 | 4.936 |
| MAJIxp5_ASAP7_75t_R | C\|A=0,B=1 | rise | transition | MM5 | 5.274 | MM3 | 1.184 |
| MAJIxp5_ASAP7_75t_R | C\|A=0,B=1 | fall | delay | MM4 | 46.79 | MM7 | 2.914 |
| MAJIxp5_ASAP7_75t_R | C\|A=0,B=1 | fall | transition | MM3 | 2.997 | MM5 | 1.61 |
| MAJIxp5_ASAP7_75t_R | C\|A=1,B=0 | rise | delay | MM9 | 45.68 | MM8 | 5.048 |
| MAJIxp5_ASAP7_75t_R | C\|A=1,B=0 | rise | transition | MM8 | 6.515 | MM0 | 2.133 |
| MAJIxp5_ASAP7_75t_R | C\|A=1,B=0 | fall | delay | MM2 | 47.66 | MM0 | 2.484 |
| MAJIxp5_ASAP7_75t_R | C\|A=1,B=0 | fall | transition | MM0 | 2.051 | MM2 | 1.413 |
| BUFx8_ASAP7_75t_R | A\| | rise | delay | MM2 | 40.54 | MM1 | 3.377 |
| BUFx8_ASAP7_75t_R | A\| | rise | transition | MM1 | 1.254 | MM2 | 0.4116 |
| BUFx8_ASAP7_75t_R | A\| | fall | delay | MM0 | 39.96 | MM3 | 3.993 |
| BUFx8_ASAP7_75t_R | A\| | fall | transition | MM3 | 0.7467 | MM0 | 0.6297 |
| NAND2xp33_ASAP7_75t_R | A\|B=1 | rise | delay | MM0 | 80.1 | MM3 | 4.116 |
| NAND2xp33_ASAP7_75t_R | A\|B=1 | rise | transition | MM0 | 20.39 | MM3 | 5.103 |
| NAND2xp33_ASAP7_75t_R | A\|B=1 | fall | delay | MM3 | 58.77 | MM2 | 3.923 |
| NAND2xp33_ASAP7_75t_R | A\|B=1 | fall | transition | MM2 | 5.701 | MM0 | 0.7274 |
| NAND2xp33_ASAP7_75t_R | B\|A=1 | rise | delay | MM1 | 79.78 | MM2 | 4.082 |
| NAND2xp33_ASAP7_75t_R | B\|A=1 | rise | transition | MM1 | 18.37 | MM2 | 5.051 |
| NAND2xp33_ASAP7_75t_R | B\|A=1 | fall | delay | MM2 | 57.75 | MM1 | 4.684 |
| NAND2xp33_ASAP7_75t_R | B\|A=1 | fall | transition | MM3 | 4.257 | MM2 | 0.9815 |
| INVx1_ASAP7_75t_L | A\| | rise | delay | MM1 | 34.21 | MM0 | 15.28 |
| INVx1_ASAP7_75t_L | A\| | rise | transition | MM1 | 0.7787 | MM0 | 0.7705 |
| INVx1_ASAP7_75t_L | A\| | fall | delay | MM0 | 37.76 | MM1 | 11.72 |
| INVx1_ASAP7_75t_L | A\| | fall | transition | MM0 | 3.005 | MM1 | 3 |
| NAND3xp33_ASAP7_75t_L | A\|B=1,C=1 | rise | delay | MM3 | 47.16 | MM0 | 11.14 |
| NAND3xp33_ASAP7_75t_L | A\|B=1,C=1 | rise | transition | MM3 | 0.972 | MM0 | 0.5114 |
| NAND3xp33_ASAP7_75t_L | A\|B=1,C=1 | fall | delay | MM0 | 37.38 | MM3 | 14.72 |
| NAND3xp33_ASAP7_75t_L | A\|B=1,C=1 | fall | transition | MM3 | 2.294 | MM1 | 1.697 |
| NAND3xp33_ASAP7_75t_L | B\|A=1,C=1 | rise | delay | MM4 | 46.66 | MM1 | 11.53 |
| NAND3xp33_ASAP7_75t_L | B\|A=1,C=1 | rise | transition | MM4 | 1.879 | MM1 | 1.22 |
| NAND3xp33_ASAP7_75t_L | B\|A=1,C=1 | fall | delay | MM1 | 39.12 | MM4 | 12.75 |
| NAND3xp33_ASAP7_75t_L | B\|A=1,C=1 | fall | transition | MM4 | 4.644 | MM1 | 3.811 |
| NAND3xp33_ASAP7_75t_L | C\|A=1,B=1 | rise | delay | MM5 | 46.06 | MM2 | 11.99 |
| NAND3xp33_ASAP7_75t_L | C\|A=1,B=1 | rise | transition | MM5 | 3.132 | MM2 | 2.244 |
| NAND3xp33_ASAP7_75t_L | C\|A=1,B=1 | fall | delay | MM2 | 41.06 | MM5 | 10.57 |
| NAND3xp33_ASAP7_75t_L | C\|A=1,B=1 | fall | transition | MM5 | 7.853 | MM2 | 6.703 |
| BUFx8_ASAP7_75t_L | A\| | rise | delay | MM2 | 35.09 | MM0 | 7.769 |
| BUFx8_ASAP7_75t_L | A\| | rise | transition | MM2 | 0.6608 | MM0 | 0.6513 |
| BUFx8_ASAP7_75t_L | A\| | fall | delay | MM0 | 33.14 | MM2 | 9.711 |
| BUFx8_ASAP7_75t_L | A\| | fall | transition | MM2 | 1.497 | MM0 | 1.49 |
| NAND2xp33_ASAP7_75t_L | A\|B=1 | rise | delay | MM0 | 66.11 | MM3 | 13.73 |
| NAND2xp33_ASAP7_75t_L | A\|B=1 | rise | transition | MM0 | 6.522 | MM3 | 4.417 |
| NAND2xp33_ASAP7_75t_L | A\|B=1 | fall | delay | MM3 | 53.47 | MM0 | 10.18 |
| NAND2xp33_ASAP7_75t_L | A\|B=1 | fall | transition | MM0 | 6.436 | MM3 | 4.254 |
| NAND2xp33_ASAP7_75t_L | B\|A=1 | rise | delay | MM1 | 67.1 | MM2 | 13.2 |
| NAND2xp33_ASAP7_75t_L | B\|A=1 | rise | transition | MM1 | 6.468 | MM2 | 4.77 |
| NAND2xp33_ASAP7_75t_L | B\|A=1 | fall | delay | MM2 | 51.43 | MM1 | 12.82 |
| NAND2xp33_ASAP7_75t_L | B\|A=1 | fall | transition | MM1 | 3.928 | MM3 | 2.443 |

## Between the grid points

Worst error of the bilinear value against a direct run between the grid points, per cell and corner of every flavour. An NLDM table is checked at the quarter, half and three-quarter points and the geometric midpoint of every interval, on the grid lines and at their 16 combinations inside each cell, and an `ocv_sigma` table at the middle of every interval and the centre of every cell. NLDM limit 5 % or 2 ps, sigma limit 5 % or 0.667 ps. `midpoints.md` gives the worst of every table and the refined indices.

| cell | corner | tables | midpoints | missing | worst | worst_pct | worst_ps |
|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | tt | NLDM | 960 | 0 | A->Y cell_fall at 160 ps 10.08 fF | -4.106 | -3.526 |
| INVx1_ASAP7_75t_R | tt | sigma | 64 | 0 | A->Y ocv_sigma_cell_fall at 160 ps 14.4 fF | 11.54 | 0.4841 |
| INVx1_ASAP7_75t_R | ss | NLDM | 960 | 0 | A->Y cell_rise at 70 ps 1.905 fF | -2.972 | -1.119 |
| INVx1_ASAP7_75t_R | ff | NLDM | 1264 | 0 | A->Y cell_rise at 70 ps 2.52 fF | -4.37 | -1.114 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | 2880 | 0 | A->Y cell_rise at 70 ps 1.905 fF | -2.676 | -0.9944 |
| NAND3xp33_ASAP7_75t_R | tt | sigma | 192 | 0 | A->Y ocv_sigma_rise_transition at 160 ps 3.6 fF | 106.9 | 0.6156 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | 2880 | 0 | A->Y cell_rise at 72.11 ps 1.44 fF | -3.285 | -1.415 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | 2880 | 0 | A->Y cell_rise at 160 ps 10.08 fF | -3.27 | -2.972 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | 15360 | 0 | B2->Y when (!A1 * !A2 * B1) cell_rise at 70 ps 1.98 fF | -2.855 | -1.025 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | 1024 | 0 | B2->Y when (!A1 * !A2 * B1) ocv_sigma_rise_transition at 160 ps 3.6 fF | 101.6 | 0.4233 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | 15360 | 0 | B2->Y when (!A1 * !A2 * B1) cell_rise at 72.11 ps 1.44 fF | -3.789 | -1.549 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | 15360 | 0 | B2->Y when (!A1 * !A2 * B1) cell_rise at 160 ps 10.08 fF | -3.857 | -3.368 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | 3840 | 0 | B->Y when A cell_fall at 70 ps 1.905 fF | -2.599 | -0.9473 |
| XOR2xp5_ASAP7_75t_R | tt | sigma | 256 | 0 | A->Y when !B ocv_sigma_cell_rise at 100 ps 14.4 fF | 7.433 | 0.4102 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | 1792 | 0 | B->Y when !A cell_fall at 80 ps 2.52 fF | -4.54 | -2.658 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | 5760 | 0 | B->Y cell_fall at 160 ps 10.08 fF | -3.454 | -3.06 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | 8640 | 0 | B->Y fall_transition at 130 ps 11.52 fF | 2.639 | 4.162 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | 576 | 0 | B->Y ocv_sigma_fall_transition at 160 ps 14.4 fF | 9.25 | 0.3679 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | 8640 | 0 | B->Y when (A * !C) fall_transition at 85 ps 1.44 fF | 3.14 | 1.367 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | 8640 | 0 | A->Y when (B * !C) cell_fall at 160 ps 10.08 fF | -3.617 | -3.212 |
| BUFx8_ASAP7_75t_R | tt | NLDM | 448 | 0 | A->Y cell_rise at 80 ps 20.16 fF | -4.221 | -2.296 |
| BUFx8_ASAP7_75t_R | tt | sigma | 64 | 0 | A->Y ocv_sigma_cell_fall at 100 ps 115.2 fF | 5.839 | 0.138 |
| BUFx8_ASAP7_75t_R | ss | NLDM | 448 | 0 | A->Y fall_transition at 100 ps 11.52 fF | 3.734 | 1.124 |
| BUFx8_ASAP7_75t_R | ff | NLDM | 960 | 0 | A->Y cell_fall at 113.1 ps 30.48 fF | -1.466 | -0.7996 |
| NAND2xp33_ASAP7_75t_R | tt | NLDM | 1920 | 0 | B->Y cell_fall at 70 ps 1.71 fF | -2.454 | -0.9568 |
| NAND2xp33_ASAP7_75t_R | tt | sigma | 128 | 0 | B->Y ocv_sigma_cell_rise at 160 ps 3.6 fF | 9.128 | 0.6572 |
| NAND2xp33_ASAP7_75t_R | ss | NLDM | 896 | 0 | B->Y fall_transition at 100 ps 2.52 fF | 4.029 | 3.52 |
| NAND2xp33_ASAP7_75t_R | ff | NLDM | 1920 | 0 | B->Y cell_fall at 130 ps 3.81 fF | -2.768 | -1.614 |
| INVx1_ASAP7_75t_L | tt | NLDM | 1264 | 0 | A->Y cell_rise at 70 ps 2.52 fF | -4.001 | -1.058 |
| INVx1_ASAP7_75t_L | tt | sigma | 64 | 0 | A->Y ocv_sigma_fall_transition at 160 ps 14.4 fF | 38.64 | 0.2912 |
| INVx1_ASAP7_75t_L | ss | NLDM | 960 | 0 | A->Y cell_fall at 160 ps 10.08 fF | -4.035 | -3.517 |
| INVx1_ASAP7_75t_L | ff | NLDM | 1264 | 0 | A->Y cell_fall at 130 ps 15.24 fF | -2.554 | -1.557 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | 2880 | 0 | A->Y cell_rise at 70 ps 2.16 fF | -3.14 | -0.9918 |
| NAND3xp33_ASAP7_75t_L | tt | sigma | 192 | 0 | A->Y ocv_sigma_cell_rise at 160 ps 14.4 fF | 7.099 | 0.3951 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | 2880 | 0 | A->Y cell_rise at 70 ps 1.905 fF | -2.561 | -0.982 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | 2880 | 0 | A->Y cell_rise at 160 ps 11.52 fF | -4.23 | -3.46 |
| BUFx8_ASAP7_75t_L | tt | NLDM | 448 | 0 | A->Y cell_fall at 80 ps 20.16 fF | -4.757 | -2.188 |
| BUFx8_ASAP7_75t_L | tt | sigma | 64 | 0 | A->Y ocv_sigma_fall_transition at 100 ps 28.8 fF | 46.12 | 0.06641 |
| BUFx8_ASAP7_75t_L | ss | NLDM | 448 | 0 | A->Y cell_fall at 100 ps 20.16 fF | -4.054 | -2.599 |
| BUFx8_ASAP7_75t_L | ff | NLDM | 448 | 0 | A->Y cell_fall at 100 ps 23.04 fF | -4.069 | -1.638 |
| NAND2xp33_ASAP7_75t_L | tt | NLDM | 1920 | 0 | B->Y cell_fall at 130 ps 3.81 fF | -2.78 | -1.627 |
| NAND2xp33_ASAP7_75t_L | tt | sigma | 128 | 0 | B->Y ocv_sigma_rise_transition at 160 ps 3.6 fF | 20.18 | 0.4565 |
| NAND2xp33_ASAP7_75t_L | ss | NLDM | 1920 | 0 | B->Y cell_fall at 70 ps 1.71 fF | -2.488 | -0.9748 |
| NAND2xp33_ASAP7_75t_L | ff | NLDM | 1920 | 0 | B->Y cell_fall at 160 ps 10.08 fF | -3.664 | -3.263 |

## Gates of `irva library`

- no cell was left out

## Slow-corner probe

One deck at ss, the largest slew and load, with the top delay transistor of each side state at +6 sigma (design review finding 11).

| cell | state | transistor | shift_mV | edge | nominal_delay_ps | shifted_delay_ps | hold_ps | ngspice_seconds |
|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A\| | MM1 | 86.6 | rise | 208.4 | 290.1 | 1042 | 0.09299 |
| NAND3xp33_ASAP7_75t_R | A\|B=1,C=1 | MM0 | 86.6 | fall | 372.8 | 497.6 | 1826 | 0.1951 |
| NAND3xp33_ASAP7_75t_R | B\|A=1,C=1 | MM0 | 86.6 | fall | 367.9 | 472.5 | 1819 | 0.1949 |
| NAND3xp33_ASAP7_75t_R | C\|A=1,B=1 | MM0 | 86.6 | fall | 362 | 469 | 1810 | 0.1798 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=1,B2=0 | MM5 | 86.6 | rise | 351 | 451.2 | 1821 | 0.2586 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=1 | MM4 | 86.6 | rise | 352.9 | 453.7 | 1827 | 0.2364 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=0 | MM2 | 86.6 | rise | 284.9 | 364.4 | 1442 | 0.2286 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=1,B2=0 | MM5 | 86.6 | rise | 350.5 | 450.6 | 1818 | 0.2587 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=1 | MM4 | 86.6 | rise | 352.4 | 453.1 | 1824 | 0.2692 |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=0 | MM3 | 86.6 | rise | 284.6 | 364 | 1440 | 0.2288 |
| AOI22xp5_ASAP7_75t_R | B1\|A1=1,A2=0,B2=1 | MM4 | 86.6 | rise | 357.3 | 475.7 | 1831 | 0.2416 |
| AOI22xp5_ASAP7_75t_R | B1\|A1=0,A2=1,B2=1 | MM4 | 86.6 | rise | 359.1 | 478.1 | 1836 | 0.3622 |
| AOI22xp5_ASAP7_75t_R | B1\|A1=0,A2=0,B2=1 | MM4 | 86.6 | rise | 280.4 | 383.2 | 1432 | 0.2056 |
| AOI22xp5_ASAP7_75t_R | B2\|A1=1,A2=0,B1=1 | MM5 | 86.6 | rise | 356.6 | 474.8 | 1828 | 0.3397 |
| AOI22xp5_ASAP7_75t_R | B2\|A1=0,A2=1,B1=1 | MM5 | 86.6 | rise | 358.5 | 477.3 | 1833 | 0.2695 |
| AOI22xp5_ASAP7_75t_R | B2\|A1=0,A2=0,B1=1 | MM5 | 86.6 | rise | 279.9 | 382.5 | 1430 | 0.1972 |
| XOR2xp5_ASAP7_75t_R | A\|B=0 | MM6 | 86.6 | rise | 365.9 | 474.8 | 1845 | 0.4302 |
| XOR2xp5_ASAP7_75t_R | A\|B=1 | MM6 | 86.6 | rise | 351.8 | 452.4 | 1826 | 0.3785 |
| XOR2xp5_ASAP7_75t_R | B\|A=0 | MM6 | 86.6 | rise | 361.3 | 469.9 | 1840 | 0.3523 |
| XOR2xp5_ASAP7_75t_R | B\|A=1 | MM6 | 86.6 | rise | 351.6 | 452 | 1823 | 0.4575 |
| MAJIxp5_ASAP7_75t_R | A\|B=1,C=0 | MM5 | 86.6 | rise | 360.9 | 480.6 | 1848 | 0.5398 |
| MAJIxp5_ASAP7_75t_R | A\|B=0,C=1 | MM5 | 86.6 | rise | 360 | 479.4 | 1852 | 0.3788 |
| MAJIxp5_ASAP7_75t_R | B\|A=1,C=0 | MM8 | 86.6 | rise | 363.6 | 484.1 | 1845 | 0.3704 |
| MAJIxp5_ASAP7_75t_R | B\|A=0,C=1 | MM5 | 86.6 | rise | 357.7 | 459.9 | 1849 | 0.365 |
| MAJIxp5_ASAP7_75t_R | C\|A=1,B=0 | MM8 | 86.6 | rise | 354.2 | 455.6 | 1831 | 0.4229 |
| MAJIxp5_ASAP7_75t_R | C\|A=0,B=1 | MM5 | 86.6 | rise | 356.7 | 458.6 | 1841 | 0.3365 |
| BUFx8_ASAP7_75t_R | A\| | MM2 | 75 | rise | 234.3 | 258 | 1131 | 0.4347 |
| NAND2xp33_ASAP7_75t_R | A\|B=1 | MM0 | 150 | rise | 519.6 | 1060 | 5314 | 0.3879 |
| NAND2xp33_ASAP7_75t_R | B\|A=1 | MM1 | 150 | rise | 518.9 | 1058 | 5305 | 0.3565 |
| INVx1_ASAP7_75t_L | A\| | MM1 | 86.6 | rise | 167 | 220 | 883.4 | 0.06664 |
| NAND3xp33_ASAP7_75t_L | A\|B=1,C=1 | MM0 | 86.6 | fall | 276.3 | 351.1 | 1494 | 0.2436 |
| NAND3xp33_ASAP7_75t_L | B\|A=1,C=1 | MM1 | 86.6 | fall | 268.9 | 316.4 | 1483 | 0.168 |
| NAND3xp33_ASAP7_75t_L | C\|A=1,B=1 | MM0 | 86.6 | fall | 260.5 | 317.4 | 1471 | 0.2304 |
| AOI22xp5_ASAP7_75t_L | A1\|A2=1,B1=1,B2=0 | MM5 | 86.6 | rise | 266.3 | 324.4 | 1501 | 0.2426 |
| AOI22xp5_ASAP7_75t_L | A1\|A2=1,B1=0,B2=1 | MM4 | 86.6 | rise | 267.8 | 326.3 | 1505 | 0.4229 |
| AOI22xp5_ASAP7_75t_L | A1\|A2=1,B1=0,B2=0 | MM2 | 86.6 | rise | 218 | 270.9 | 1196 | 0.3433 |
| AOI22xp5_ASAP7_75t_L | A2\|A1=1,B1=1,B2=0 | MM5 | 86.6 | rise | 265.8 | 323.8 | 1498 | 0.3725 |
| AOI22xp5_ASAP7_75t_L | A2\|A1=1,B1=0,B2=1 | MM4 | 86.6 | rise | 267.3 | 325.7 | 1502 | 0.3693 |
| AOI22xp5_ASAP7_75t_L | A2\|A1=1,B1=0,B2=0 | MM3 | 86.6 | rise | 217.7 | 270.5 | 1194 | 0.367 |
| AOI22xp5_ASAP7_75t_L | B1\|A1=1,A2=0,B2=1 | MM4 | 86.6 | rise | 274.9 | 350.6 | 1514 | 0.3993 |
| AOI22xp5_ASAP7_75t_L | B1\|A1=0,A2=1,B2=1 | MM4 | 86.6 | rise | 276.4 | 352.5 | 1518 | 0.3302 |
| AOI22xp5_ASAP7_75t_L | B1\|A1=0,A2=0,B2=1 | MM4 | 86.6 | rise | 218.7 | 284.7 | 1194 | 0.3435 |
| AOI22xp5_ASAP7_75t_L | B2\|A1=1,A2=0,B1=1 | MM5 | 86.6 | rise | 274.4 | 349.9 | 1510 | 0.4433 |
| AOI22xp5_ASAP7_75t_L | B2\|A1=0,A2=1,B1=1 | MM5 | 86.6 | rise | 275.9 | 351.8 | 1515 | 0.3784 |
| AOI22xp5_ASAP7_75t_L | B2\|A1=0,A2=0,B1=1 | MM5 | 86.6 | rise | 218.3 | 284.2 | 1192 | 0.2708 |
| XOR2xp5_ASAP7_75t_L | A\|B=0 | MM6 | 86.6 | rise | 273.8 | 340 | 1512 | 0.3563 |
| XOR2xp5_ASAP7_75t_L | A\|B=1 | MM6 | 86.6 | rise | 267 | 325.3 | 1504 | 0.4424 |
| XOR2xp5_ASAP7_75t_L | B\|A=0 | MM6 | 86.6 | rise | 269.4 | 335.3 | 1508 | 0.3291 |
| XOR2xp5_ASAP7_75t_L | B\|A=1 | MM6 | 86.6 | rise | 266.6 | 324.9 | 1501 | 0.352 |
| MAJIxp5_ASAP7_75t_L | A\|B=1,C=0 | MM5 | 86.6 | rise | 277.9 | 354.5 | 1529 | 0.5166 |
| MAJIxp5_ASAP7_75t_L | A\|B=0,C=1 | MM5 | 86.6 | rise | 277.3 | 353.7 | 1532 | 0.3143 |
| MAJIxp5_ASAP7_75t_L | B\|A=1,C=0 | MM8 | 86.6 | rise | 279.7 | 356.7 | 1526 | 0.4127 |
| MAJIxp5_ASAP7_75t_L | B\|A=0,C=1 | MM5 | 86.6 | rise | 271.2 | 330.4 | 1523 | 0.3133 |
| MAJIxp5_ASAP7_75t_L | C\|A=1,B=0 | MM8 | 86.6 | rise | 268.7 | 327.5 | 1509 | 0.3889 |
| MAJIxp5_ASAP7_75t_L | C\|A=0,B=1 | MM5 | 86.6 | rise | 270.4 | 329.5 | 1518 | 0.353 |
| BUFx8_ASAP7_75t_L | A\| | MM2 | 75 | rise | 180.2 | 201.4 | 953.3 | 0.3683 |
| NAND2xp33_ASAP7_75t_L | A\|B=1 | MM0 | 150 | rise | 411.5 | 720 | 2205 | 0.2057 |
| NAND2xp33_ASAP7_75t_L | B\|A=1 | MM1 | 150 | rise | 410.9 | 718.8 | 2201 | 0.1587 |

## One copy a deck

A Monte Carlo deck of each cell at the check point, run alone and as one of two copies in one transient, 5 times each while no other deck of the run is in flight (median ngspice seconds, fresh runs, never from the cache). A ratio under 1 means that the two-copy deck is cheaper.

| cell | state | one_copy_s | two_one_copy_decks_s | two_copy_deck_s | ratio |
|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A\| | 0.04184 | 0.08368 | 0.06579 | 0.7862 |
| NAND3xp33_ASAP7_75t_R | A\|B=1,C=1 | 0.09196 | 0.1839 | 0.1467 | 0.7977 |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=1,B2=0 | 0.07276 | 0.1455 | 0.1279 | 0.8791 |
| XOR2xp5_ASAP7_75t_R | A\|B=0 | 0.1075 | 0.215 | 0.2053 | 0.9548 |
| MAJIxp5_ASAP7_75t_R | A\|B=1,C=0 | 0.1503 | 0.3007 | 0.294 | 0.978 |
| BUFx8_ASAP7_75t_R | A\| | 0.1928 | 0.3855 | 0.434 | 1.126 |
| NAND2xp33_ASAP7_75t_R | A\|B=1 | 0.0459 | 0.09181 | 0.07723 | 0.8412 |
| INVx1_ASAP7_75t_L | A\| | 0.04338 | 0.08675 | 0.06365 | 0.7337 |
| NAND3xp33_ASAP7_75t_L | A\|B=1,C=1 | 0.05585 | 0.1117 | 0.1025 | 0.9172 |
| AOI22xp5_ASAP7_75t_L | A1\|A2=1,B1=1,B2=0 | 0.07004 | 0.1401 | 0.1245 | 0.8885 |
| XOR2xp5_ASAP7_75t_L | A\|B=0 | 0.0967 | 0.1934 | 0.1879 | 0.9714 |
| MAJIxp5_ASAP7_75t_L | A\|B=1,C=0 | 0.09222 | 0.1844 | 0.1749 | 0.9485 |
| BUFx8_ASAP7_75t_L | A\| | 0.1637 | 0.3274 | 0.3141 | 0.9594 |
| NAND2xp33_ASAP7_75t_L | A\|B=1 | 0.06813 | 0.1363 | 0.1216 | 0.8921 |

## Monte Carlo

Sigma gates and both methods side by side are in `montecarlo.md`: 144 comparisons, 0 misses.

## ngspice warnings

Every warning that ngspice printed in the decks of this run, with the number of decks that printed it. An unrecognized model parameter stands here only where `ngspice.ignored_model_parameters` lists it. Any other unknown parameter, and any value that did not parse, fails its deck.

| warning | decks |
|---|---|
| Warning: Dynamic gmin stepping failed | 29 |
| Warning: True gmin stepping failed | 29 |
| Warning: singular matrix:  check node n.xdut.nm4#di | 1 |
| Warning: singular matrix:  check node n.xdut.nm5#di | 5 |
| Warning: singular matrix:  check node n.xdut.nm5#t | 94 |
| Warning: singular matrix:  check node n.xdut.nm6#t | 2 |
| Warning: singular matrix:  check node n.xdut.nm9#di | 1 |
| Warning: singular matrix:  check node xdut.n_m2_g__dvt_m2 | 1 |
| Warning: singular matrix:  check node xdut.n_m5_g__dvt_m5 | 5 |
| Warning: singular matrix:  check nodes n.xdut.nm19#t and vvdd#branch | 1 |
| Warning: singular matrix:  check nodes n.xdut.nm4#t and vvdd#branch | 1 |
| Warning: singular matrix:  check nodes xdut.n_m2_g__dvt_m2 and vvdd#branch | 1 |
| Warning: singular matrix:  check nodes xdut.n_m2_g__dvt_m2 and vvss#branch | 25 |
| Warning: singular matrix:  check nodes xdut.n_m3_g__dvt_m3 and vvss#branch | 4 |
| Warning: singular matrix:  check nodes xdut.n_m5_g__dvt_m5 and vvdd#branch | 6 |
| Warning: singular matrix:  check nodes xdut.n_m7_g__dvt_m7 and vvss#branch | 1 |
| Warning: singular matrix:  check nodes xdut.n_m8_g__dvt_m8 and vvdd#branch | 1 |
| model nmos_lvt: unrecognized parameter (capmod) - ignored | 61000 |
| model nmos_lvt: unrecognized parameter (coremod) - ignored | 61000 |
| model nmos_lvt: unrecognized parameter (nseg) - ignored | 61000 |
| model nmos_lvt: unrecognized parameter (version) - ignored | 61000 |
| model nmos_rvt: unrecognized parameter (capmod) - ignored | 273814 |
| model nmos_rvt: unrecognized parameter (coremod) - ignored | 273814 |
| model nmos_rvt: unrecognized parameter (nseg) - ignored | 273814 |
| model nmos_rvt: unrecognized parameter (version) - ignored | 273814 |
| model pmos_lvt: unrecognized parameter (capmod) - ignored | 61000 |
| model pmos_lvt: unrecognized parameter (coremod) - ignored | 61000 |
| model pmos_lvt: unrecognized parameter (nseg) - ignored | 61000 |
| model pmos_lvt: unrecognized parameter (version) - ignored | 61000 |
| model pmos_rvt: unrecognized parameter (capmod) - ignored | 273814 |
| model pmos_rvt: unrecognized parameter (coremod) - ignored | 273814 |
| model pmos_rvt: unrecognized parameter (nseg) - ignored | 273814 |
| model pmos_rvt: unrecognized parameter (version) - ignored | 273814 |

## Decks and time

A benchmark of this run, not a test. It sums every invocation of `irva characterise` under the run's name (the lines of `build/char/CORNER/CELL.steps.jsonl`) for each flavour, so the invocation that ran the decks counts as well as any later one that the cache served. Decks run and decks cached, ngspice seconds summed over the decks run (a cached deck counts zero), wall seconds of each step, and the parallel efficiency: ngspice seconds over the sum of wall seconds times workers. The decks of `irva refine`, which runs outside `make`, are not counted here; a later step finds them cached.

| flavour | step | decks_run | cached | ngspice_s | wall_s | efficiency |
|---|---|---|---|---|---|---|
| R | grid | 159054 | 159054 | 2.464e+04 | 6213 | 0.5657 |
| R | montecarlo | 44800 | 44800 | 6835 | 1763 | 0.553 |
| R | nominal | 2736 | 42826 | 424.8 | 800.4 | 0.1617 |
| R | offgrid | 4336 | 4336 | 663 | 191.1 | 0.4951 |
| R | ranking | 22784 | 22816 | 3458 | 892.3 | 0.5525 |
| L | grid | 40180 | 40180 | 3326 | 928.1 | 0.5108 |
| L | montecarlo | 6400 | 6400 | 443.2 | 136.8 | 0.4607 |
| L | nominal | 638 | 10292 | 47.75 | 154.9 | 0.09044 |
| L | offgrid | 928 | 928 | 70.37 | 30.63 | 0.3278 |
| L | ranking | 3200 | 3200 | 308.3 | 99.29 | 0.443 |
