# Delay and transition distribution at the check point, run full-20261220

Every figure comes from the run named `full-20261220` at tt, 160 ps and 1.44 fF, and this file was written by `irva report` from the records under `build/char`. For each arc and table, T_max is the time that the output exceeds with the given probability, P[T > T_max], found on the reconstructed distribution of requirement 3 (equations 1 to 3 of "Variability-Aware Static Latch Modeling", Section 3.1). Each `share` is the part of that probability that comes from the linear extension beyond the 6-sigma grid.

| cell | group | table | state | pair | sigma_ps | t_max_0.001_ps | share_0.001 | t_max_1e-06_ps | share_1e-06 | t_max_1e-09_ps | share_1e-09 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A->Y | ocv_sigma_cell_rise | A\| | MM0/MM1 | 3.665 | 51.022 | 1.0014e-06 | 57.526 | 0.00098666 | 62.486 | 0.92844 |
| INVx1_ASAP7_75t_R | A->Y | ocv_sigma_cell_fall | A\| | MM0/MM1 | 3.7589 | 46.989 | 9.9483e-07 | 53.577 | 0.0009866 | 58.582 | 0.9472 |
| INVx1_ASAP7_75t_R | A->Y | ocv_sigma_rise_transition | A\| | MM0/MM1 | 0.78388 | 46.949 | 1.902e-06 | 47.473 | 0.00066073 | 47.616 | 0.057718 |
| INVx1_ASAP7_75t_R | A->Y | ocv_sigma_fall_transition | A\| | MM0/MM1 | 0.3385 | 39.429 | 1.9005e-06 | 39.711 | 0.00057172 | 39.767 | 0.058558 |
| NAND3xp33_ASAP7_75t_R | A->Y | ocv_sigma_cell_rise | A\|B=1,C=1 | MM0/MM3 | 4.6538 | 64.848 | 9.9095e-07 | 73.043 | 0.00098661 | 79.263 | 0.98273 |
| NAND3xp33_ASAP7_75t_R | A->Y | ocv_sigma_cell_fall | A\|B=1,C=1 | MM0/MM3 | 3.821 | 63.397 | 9.9851e-07 | 70.056 | 0.00098664 | 75.107 | 0.96145 |
| NAND3xp33_ASAP7_75t_R | A->Y | ocv_sigma_rise_transition | A\|B=1,C=1 | MM0/MM3 | 0.64783 | 55.877 | 1.825e-06 | 56.128 | 0.00021278 | 56.14 | 0.11933 |
| NAND3xp33_ASAP7_75t_R | A->Y | ocv_sigma_fall_transition | A\|B=1,C=1 | MM1/MM3 | 0.38314 | 61.679 | 1.23e-06 | 62.34 | 0.00075699 | 62.905 | 0.13405 |
| NAND3xp33_ASAP7_75t_R | B->Y | ocv_sigma_cell_rise | B\|A=1,C=1 | MM1/MM4 | 4.6741 | 67.267 | 9.907e-07 | 75.477 | 0.0009866 | 81.698 | 0.98182 |
| NAND3xp33_ASAP7_75t_R | B->Y | ocv_sigma_cell_fall | B\|A=1,C=1 | MM1/MM4 | 3.9521 | 59.939 | 9.9269e-07 | 66.762 | 0.00098665 | 71.906 | 0.98636 |
| NAND3xp33_ASAP7_75t_R | B->Y | ocv_sigma_rise_transition | B\|A=1,C=1 | MM1/MM4 | 0.62753 | 56.984 | 1.8355e-06 | 57.234 | 0.00096108 | 57.269 | 0.52233 |
| NAND3xp33_ASAP7_75t_R | B->Y | ocv_sigma_fall_transition | B\|A=1,C=1 | MM0/MM2 | 0.25277 | 55.784 | 1.9732e-06 | 56.518 | 0.001747 | 57.247 | 0.22583 |
| NAND3xp33_ASAP7_75t_R | C->Y | ocv_sigma_cell_rise | C\|A=1,B=1 | MM2/MM5 | 4.6999 | 69.566 | 9.9045e-07 | 77.806 | 0.00098664 | 84.042 | 0.98538 |
| NAND3xp33_ASAP7_75t_R | C->Y | ocv_sigma_cell_fall | C\|A=1,B=1 | MM0/MM2 | 4.0354 | 54.811 | 9.9411e-07 | 61.699 | 0.00098664 | 66.872 | 0.83059 |
| NAND3xp33_ASAP7_75t_R | C->Y | ocv_sigma_rise_transition | C\|A=1,B=1 | MM2/MM5 | 0.57571 | 57.945 | 1.8387e-06 | 58.139 | 0.0011392 | 58.293 | 0.7624 |
| NAND3xp33_ASAP7_75t_R | C->Y | ocv_sigma_fall_transition | C\|A=1,B=1 | MM0/MM1 | 0.32776 | 50.189 | 1.9732e-06 | 51.201 | 0.0014973 | 52.186 | 0.22659 |

The CDF, the PDF and P[T > T_max] over the whole T_max sweep of every entry are written by `irva characterise` to `build/char/tt/<cell>.sweep.csv`, and plotted for every side state at the check point in `build/char/tt/plots/`.
