# Delay and transition distribution at the check point, run full-20261221-r10

Every figure comes from the run named `full-20261221-r10` at tt, 160 ps and each cell's smallest load (`load_ff`), and this file was written by `irva report` from the records under `build/char`. For each arc and table, T_max is the time that the output exceeds with the given probability, P[T > T_max], found on the reconstructed distribution of requirement 3 (equations 1 to 3 of "Variability-Aware Static Latch Modeling", Section 3.1). Each `share` is the part of that probability that comes from the linear extension beyond the 6-sigma grid.

| cell | load_ff | group | table | state | pair | sigma_ps | t_max_0.001_ps | share_0.001 | t_max_1e-06_ps | share_1e-06 | t_max_1e-09_ps | share_1e-09 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_cell_rise | A\| | MM0/MM1 | 3.665 | 51.022 | 1.0014e-06 | 57.526 | 0.00098666 | 62.486 | 0.92844 |
| INVx1_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_cell_fall | A\| | MM0/MM1 | 3.7589 | 46.989 | 9.9483e-07 | 53.577 | 0.0009866 | 58.582 | 0.9472 |
| INVx1_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_rise_transition | A\| | MM0/MM1 | 0.78388 | 46.949 | 1.902e-06 | 47.473 | 0.00066073 | 47.616 | 0.057718 |
| INVx1_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_fall_transition | A\| | MM0/MM1 | 0.3385 | 39.429 | 1.9005e-06 | 39.711 | 0.00057172 | 39.767 | 0.058558 |
| NAND3xp33_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_cell_rise | A\|B=1,C=1 | MM0/MM3 | 4.6538 | 64.848 | 9.9095e-07 | 73.043 | 0.00098661 | 79.263 | 0.98273 |
| NAND3xp33_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_cell_fall | A\|B=1,C=1 | MM0/MM3 | 3.821 | 63.397 | 9.9851e-07 | 70.056 | 0.00098664 | 75.107 | 0.96145 |
| NAND3xp33_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_rise_transition | A\|B=1,C=1 | MM0/MM3 | 0.64783 | 55.877 | 1.825e-06 | 56.128 | 0.00021278 | 56.14 | 0.11933 |
| NAND3xp33_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_fall_transition | A\|B=1,C=1 | MM1/MM3 | 0.38314 | 61.679 | 1.23e-06 | 62.34 | 0.00075699 | 62.905 | 0.13405 |
| NAND3xp33_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_cell_rise | B\|A=1,C=1 | MM1/MM4 | 4.6737 | 67.267 | 9.907e-07 | 75.476 | 0.00098662 | 81.697 | 0.98203 |
| NAND3xp33_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_cell_fall | B\|A=1,C=1 | MM1/MM4 | 3.9521 | 59.939 | 9.9269e-07 | 66.762 | 0.00098665 | 71.906 | 0.98636 |
| NAND3xp33_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_rise_transition | B\|A=1,C=1 | MM1/MM4 | 0.62761 | 56.973 | 1.8421e-06 | 57.225 | 0.0010125 | 57.265 | 0.54115 |
| NAND3xp33_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_fall_transition | B\|A=1,C=1 | MM0/MM2 | 0.25277 | 55.784 | 1.9732e-06 | 56.518 | 0.001747 | 57.247 | 0.22583 |
| NAND3xp33_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_cell_rise | C\|A=1,B=1 | MM2/MM5 | 4.6999 | 69.566 | 9.9045e-07 | 77.806 | 0.00098664 | 84.042 | 0.98538 |
| NAND3xp33_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_cell_fall | C\|A=1,B=1 | MM0/MM2 | 4.0354 | 54.811 | 9.9411e-07 | 61.699 | 0.00098664 | 66.872 | 0.83059 |
| NAND3xp33_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_rise_transition | C\|A=1,B=1 | MM2/MM5 | 0.57571 | 57.945 | 1.8387e-06 | 58.139 | 0.0011392 | 58.293 | 0.7624 |
| NAND3xp33_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_fall_transition | C\|A=1,B=1 | MM0/MM1 | 0.32776 | 50.189 | 1.9732e-06 | 51.201 | 0.0014973 | 52.186 | 0.22659 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * B1 * !B2) | ocv_sigma_cell_rise | A1\|A2=1,B1=1,B2=0 | MM2/MM5 | 3.8465 | 60.158 | 9.9649e-07 | 66.955 | 0.00098662 | 72.089 | 0.78579 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * B1 * !B2) | ocv_sigma_cell_fall | A1\|A2=1,B1=1,B2=0 | MM2/MM8 | 3.8762 | 53.157 | 9.9143e-07 | 59.884 | 0.00098662 | 64.968 | 0.973 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * B1 * !B2) | ocv_sigma_rise_transition | A1\|A2=1,B1=1,B2=0 | MM5/MM8 | 0.47721 | 56.504 | 1.0007e-06 | 57.841 | 0.00098662 | 59.095 | 0.59904 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * B1 * !B2) | ocv_sigma_fall_transition | A1\|A2=1,B1=1,B2=0 | MM5/MM6 | 0.21039 | 45.923 | 1.0803e-06 | 46.674 | 0.00098684 | 47.424 | 0.61641 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * B2) | ocv_sigma_cell_rise | A1\|A2=1,B1=0,B2=1 | MM2/MM4 | 3.8734 | 62.355 | 9.9856e-07 | 69.168 | 0.00098665 | 74.31 | 0.76491 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * B2) | ocv_sigma_cell_fall | A1\|A2=1,B1=0,B2=1 | MM2/MM8 | 3.8797 | 53.645 | 9.9137e-07 | 60.374 | 0.00098664 | 65.458 | 0.9735 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * B2) | ocv_sigma_rise_transition | A1\|A2=1,B1=0,B2=1 | MM4/MM8 | 0.51042 | 57.698 | 9.9682e-07 | 59.153 | 0.00098662 | 60.508 | 0.63714 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * B2) | ocv_sigma_fall_transition | A1\|A2=1,B1=0,B2=1 | MM4/MM6 | 0.23601 | 48.204 | 1.0445e-06 | 49.03 | 0.0009867 | 49.847 | 0.66382 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * !B2) | ocv_sigma_cell_rise | A1\|A2=1,B1=0,B2=0 | MM2/MM8 | 3.8487 | 58.761 | 9.9251e-07 | 65.517 | 0.00098664 | 70.624 | 0.98229 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * !B2) | ocv_sigma_cell_fall | A1\|A2=1,B1=0,B2=0 | MM2/MM8 | 3.8755 | 54.386 | 9.9146e-07 | 61.115 | 0.00098663 | 66.201 | 0.97365 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * !B2) | ocv_sigma_rise_transition | A1\|A2=1,B1=0,B2=0 | MM2/MM8 | 0.34553 | 52.125 | 9.8586e-07 | 52.211 | 0.0009085 | 52.273 | 0.42587 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y when (A2 * !B1 * !B2) | ocv_sigma_fall_transition | A1\|A2=1,B1=0,B2=0 | MM5/MM6 | 0.22145 | 46.347 | 1.0398e-06 | 47.149 | 0.00098672 | 47.948 | 0.71572 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y | ocv_sigma_cell_rise | A1\|A2=1,B1=0,B2=1 | MM2/MM4 | 3.8734 | 62.355 | 9.9856e-07 | 69.168 | 0.00098665 | 74.31 | 0.76491 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y | ocv_sigma_cell_fall | A1\|A2=1,B1=0,B2=0 | MM2/MM8 | 3.8755 | 54.386 | 9.9146e-07 | 61.115 | 0.00098663 | 66.201 | 0.97365 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y | ocv_sigma_rise_transition | A1\|A2=1,B1=0,B2=1 | MM4/MM8 | 0.51042 | 57.698 | 9.9682e-07 | 59.153 | 0.00098662 | 60.508 | 0.63714 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A1->Y | ocv_sigma_fall_transition | A1\|A2=1,B1=0,B2=1 | MM4/MM6 | 0.23601 | 48.204 | 1.0445e-06 | 49.03 | 0.0009867 | 49.847 | 0.66382 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * B1 * !B2) | ocv_sigma_cell_rise | A2\|A1=1,B1=1,B2=0 | MM3/MM6 | 3.84 | 58.25 | 9.9292e-07 | 65.018 | 0.00098659 | 70.143 | 0.98645 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * B1 * !B2) | ocv_sigma_cell_fall | A2\|A1=1,B1=1,B2=0 | MM3/MM6 | 3.7925 | 59.241 | 9.9355e-07 | 65.861 | 0.00098663 | 70.881 | 0.95262 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * B1 * !B2) | ocv_sigma_rise_transition | A2\|A1=1,B1=1,B2=0 | MM5/MM6 | 0.44812 | 55.32 | 9.9934e-07 | 56.571 | 0.00098664 | 57.749 | 0.5785 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * B1 * !B2) | ocv_sigma_fall_transition | A2\|A1=1,B1=1,B2=0 | MM6/MM8 | 0.30066 | 52.5 | 1.6966e-06 | 53.079 | 0.0007893 | 53.566 | 0.099016 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * B2) | ocv_sigma_cell_rise | A2\|A1=1,B1=0,B2=1 | MM3/MM4 | 3.8701 | 60.567 | 9.9686e-07 | 67.388 | 0.00098664 | 72.544 | 0.78165 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * B2) | ocv_sigma_cell_fall | A2\|A1=1,B1=0,B2=1 | MM3/MM6 | 3.799 | 59.931 | 9.9327e-07 | 66.558 | 0.00098664 | 71.581 | 0.95414 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * B2) | ocv_sigma_rise_transition | A2\|A1=1,B1=0,B2=1 | MM4/MM6 | 0.48214 | 56.496 | 9.9557e-07 | 57.86 | 0.00098664 | 59.146 | 0.62778 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * B2) | ocv_sigma_fall_transition | A2\|A1=1,B1=0,B2=1 | MM3/MM8 | 0.31446 | 54.957 | 1.6439e-06 | 55.567 | 0.00082524 | 56.081 | 0.11561 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_cell_rise | A2\|A1=1,B1=0,B2=0 | MM3/MM6 | 3.8462 | 57.007 | 9.9259e-07 | 63.772 | 0.00098659 | 68.892 | 0.9864 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_cell_fall | A2\|A1=1,B1=0,B2=0 | MM3/MM6 | 3.7938 | 60.703 | 9.9352e-07 | 67.327 | 0.00098665 | 72.351 | 0.9533 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_rise_transition | A2\|A1=1,B1=0,B2=0 | MM3/MM6 | 0.33624 | 51.23 | 9.2769e-07 | 51.329 | 0.00062776 | 51.395 | 0.23331 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_fall_transition | A2\|A1=1,B1=0,B2=0 | MM3/MM8 | 0.32936 | 52.952 | 1.7043e-06 | 53.547 | 0.00072504 | 54.048 | 0.093584 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y | ocv_sigma_cell_rise | A2\|A1=1,B1=0,B2=1 | MM3/MM4 | 3.8701 | 60.567 | 9.9686e-07 | 67.388 | 0.00098664 | 72.544 | 0.78165 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y | ocv_sigma_cell_fall | A2\|A1=1,B1=0,B2=0 | MM3/MM6 | 3.7938 | 60.703 | 9.9352e-07 | 67.327 | 0.00098665 | 72.351 | 0.9533 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y | ocv_sigma_rise_transition | A2\|A1=1,B1=0,B2=1 | MM4/MM6 | 0.48214 | 56.496 | 9.9557e-07 | 57.86 | 0.00098664 | 59.146 | 0.62778 |
| AOI22xp5_ASAP7_75t_R | 1.44 | A2->Y | ocv_sigma_fall_transition | A2\|A1=1,B1=0,B2=1 | MM3/MM8 | 0.31446 | 54.957 | 1.6439e-06 | 55.567 | 0.00082524 | 56.081 | 0.11561 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (A1 * !A2 * B2) | ocv_sigma_cell_rise | B1\|A1=1,A2=0,B2=1 | MM4/MM9 | 3.6892 | 64.941 | 9.9932e-07 | 71.465 | 0.00098663 | 76.436 | 0.932 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (A1 * !A2 * B2) | ocv_sigma_cell_fall | B1\|A1=1,A2=0,B2=1 | MM4/MM9 | 3.8676 | 50.977 | 9.9165e-07 | 57.702 | 0.00098662 | 62.791 | 0.97732 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (A1 * !A2 * B2) | ocv_sigma_rise_transition | B1\|A1=1,A2=0,B2=1 | MM4/MM9 | 0.72136 | 63.164 | 1.8245e-06 | 63.613 | 0.00031654 | 63.73 | 0.032765 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (A1 * !A2 * B2) | ocv_sigma_fall_transition | B1\|A1=1,A2=0,B2=1 | MM4/MM7 | 0.1899 | 44.281 | 1.0513e-06 | 44.925 | 0.00098667 | 45.579 | 0.61014 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * A2 * B2) | ocv_sigma_cell_rise | B1\|A1=0,A2=1,B2=1 | MM4/MM9 | 3.721 | 67.438 | 9.9712e-07 | 73.997 | 0.00098664 | 78.987 | 0.94006 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * A2 * B2) | ocv_sigma_cell_fall | B1\|A1=0,A2=1,B2=1 | MM4/MM9 | 3.8713 | 51.463 | 9.9156e-07 | 58.19 | 0.00098662 | 63.281 | 0.97767 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * A2 * B2) | ocv_sigma_rise_transition | B1\|A1=0,A2=1,B2=1 | MM2/MM9 | 0.63413 | 64.427 | 1.5291e-06 | 65.529 | 0.00073138 | 66.442 | 0.11302 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * A2 * B2) | ocv_sigma_fall_transition | B1\|A1=0,A2=1,B2=1 | MM6/MM7 | 0.19481 | 46.558 | 1.0067e-06 | 47.291 | 0.00098664 | 48.031 | 0.72217 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * !A2 * B2) | ocv_sigma_cell_rise | B1\|A1=0,A2=0,B2=1 | MM4/MM9 | 3.709 | 59.627 | 9.9786e-07 | 66.17 | 0.00098665 | 71.15 | 0.93495 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * !A2 * B2) | ocv_sigma_cell_fall | B1\|A1=0,A2=0,B2=1 | MM4/MM9 | 3.8493 | 50.942 | 9.9213e-07 | 57.661 | 0.00098664 | 62.75 | 0.97721 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * !A2 * B2) | ocv_sigma_rise_transition | B1\|A1=0,A2=0,B2=1 | MM4/MM9 | 0.6816 | 55.9 | 1.9032e-06 | 56.35 | 0.000594 | 56.472 | 0.047896 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y when (!A1 * !A2 * B2) | ocv_sigma_fall_transition | B1\|A1=0,A2=0,B2=1 | MM4/MM7 | 0.20078 | 44.328 | 1.0662e-06 | 44.971 | 0.0009867 | 45.624 | 0.55572 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y | ocv_sigma_cell_rise | B1\|A1=0,A2=1,B2=1 | MM4/MM9 | 3.721 | 67.438 | 9.9712e-07 | 73.997 | 0.00098664 | 78.987 | 0.94006 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y | ocv_sigma_cell_fall | B1\|A1=0,A2=1,B2=1 | MM4/MM9 | 3.8713 | 51.463 | 9.9156e-07 | 58.19 | 0.00098662 | 63.281 | 0.97767 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y | ocv_sigma_rise_transition | B1\|A1=0,A2=1,B2=1 | MM2/MM9 | 0.63413 | 64.427 | 1.5291e-06 | 65.529 | 0.00073138 | 66.442 | 0.11302 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B1->Y | ocv_sigma_fall_transition | B1\|A1=0,A2=1,B2=1 | MM6/MM7 | 0.19481 | 46.558 | 1.0067e-06 | 47.291 | 0.00098664 | 48.031 | 0.72217 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (A1 * !A2 * B1) | ocv_sigma_cell_rise | B2\|A1=1,A2=0,B1=1 | MM5/MM7 | 3.6824 | 62.724 | 9.9972e-07 | 69.237 | 0.00098664 | 74.205 | 0.93113 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (A1 * !A2 * B1) | ocv_sigma_cell_fall | B2\|A1=1,A2=0,B1=1 | MM5/MM7 | 3.7766 | 56.57 | 9.9405e-07 | 63.171 | 0.00098665 | 68.185 | 0.95009 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (A1 * !A2 * B1) | ocv_sigma_rise_transition | B2\|A1=1,A2=0,B1=1 | MM5/MM7 | 0.71502 | 62.018 | 1.8495e-06 | 62.466 | 0.00033602 | 62.566 | 0.048863 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (A1 * !A2 * B1) | ocv_sigma_fall_transition | B2\|A1=1,A2=0,B1=1 | MM5/MM9 | 0.30341 | 50.735 | 1.808e-06 | 51.291 | 0.00068351 | 51.758 | 0.072052 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * A2 * B1) | ocv_sigma_cell_rise | B2\|A1=0,A2=1,B1=1 | MM5/MM7 | 3.7162 | 65.346 | 9.9731e-07 | 71.898 | 0.00098663 | 76.887 | 0.94086 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * A2 * B1) | ocv_sigma_cell_fall | B2\|A1=0,A2=1,B1=1 | MM5/MM7 | 3.7843 | 57.268 | 9.9375e-07 | 63.877 | 0.00098662 | 68.894 | 0.95153 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * A2 * B1) | ocv_sigma_rise_transition | B2\|A1=0,A2=1,B1=1 | MM2/MM7 | 0.62297 | 63.227 | 1.5662e-06 | 64.298 | 0.00070546 | 65.184 | 0.10397 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * A2 * B1) | ocv_sigma_fall_transition | B2\|A1=0,A2=1,B1=1 | MM5/MM9 | 0.31816 | 53.261 | 1.765e-06 | 53.863 | 0.00070572 | 54.355 | 0.081387 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * !A2 * B1) | ocv_sigma_cell_rise | B2\|A1=0,A2=0,B1=1 | MM5/MM7 | 3.7031 | 57.646 | 9.9809e-07 | 64.177 | 0.00098661 | 69.152 | 0.93397 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * !A2 * B1) | ocv_sigma_cell_fall | B2\|A1=0,A2=0,B1=1 | MM5/MM7 | 3.7539 | 56.538 | 9.9512e-07 | 63.125 | 0.00098661 | 68.132 | 0.94791 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * !A2 * B1) | ocv_sigma_rise_transition | B2\|A1=0,A2=0,B1=1 | MM5/MM7 | 0.67508 | 54.965 | 1.908e-06 | 55.416 | 0.00066938 | 55.522 | 0.099896 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y when (!A1 * !A2 * B1) | ocv_sigma_fall_transition | B2\|A1=0,A2=0,B1=1 | MM5/MM9 | 0.33186 | 50.787 | 1.8551e-06 | 51.357 | 0.00057765 | 51.83 | 0.055637 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y | ocv_sigma_cell_rise | B2\|A1=0,A2=1,B1=1 | MM5/MM7 | 3.7162 | 65.346 | 9.9731e-07 | 71.898 | 0.00098663 | 76.887 | 0.94086 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y | ocv_sigma_cell_fall | B2\|A1=0,A2=1,B1=1 | MM5/MM7 | 3.7843 | 57.268 | 9.9375e-07 | 63.877 | 0.00098662 | 68.894 | 0.95153 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y | ocv_sigma_rise_transition | B2\|A1=0,A2=1,B1=1 | MM2/MM7 | 0.62297 | 63.227 | 1.5662e-06 | 64.298 | 0.00070546 | 65.184 | 0.10397 |
| AOI22xp5_ASAP7_75t_R | 1.44 | B2->Y | ocv_sigma_fall_transition | B2\|A1=0,A2=1,B1=1 | MM5/MM9 | 0.31816 | 53.261 | 1.765e-06 | 53.863 | 0.00070572 | 54.355 | 0.081387 |
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when !B | ocv_sigma_cell_rise | A\|B=0 | MM0/MM6 | 4.5669 | 70.882 | 1.034e-06 | 79.106 | 0.00098693 | 85.375 | 0.55091 |
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when !B | ocv_sigma_cell_fall | A\|B=0 | MM3/MM9 | 3.7686 | 57.787 | 1.0316e-06 | 64.662 | 0.0009869 | 69.888 | 0.53397 |
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when !B | ocv_sigma_rise_transition | A\|B=0 | MM5/MM6 | 0.86385 | 37.713 | 1.8385e-06 | 39.88 | 0.0010317 | 41.792 | 0.28201 |
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when !B | ocv_sigma_fall_transition | A\|B=0 | MM0/MM9 | 0.32107 | 19.892 | 9.8875e-07 | 20.865 | 0.00098662 | 21.778 | 0.86392 |
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when B | ocv_sigma_cell_rise | A\|B=1 | MM4/MM6 | 3.8203 | 60.534 | 9.9788e-07 | 67.305 | 0.00098668 | 72.428 | 0.77238 |
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when B | ocv_sigma_cell_fall | A\|B=1 | MM4/MM11 | 3.8763 | 53.44 | 9.9144e-07 | 60.166 | 0.00098664 | 65.251 | 0.97251 |
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when B | ocv_sigma_rise_transition | A\|B=1 | MM6/MM11 | 0.54428 | 58.17 | 1.0063e-06 | 59.647 | 0.00098663 | 61.019 | 0.57245 |
| XOR2xp5_ASAP7_75t_R | 1.44 | A->Y when B | ocv_sigma_fall_transition | A\|B=1 | MM6/MM10 | 0.21425 | 46.544 | 1.0429e-06 | 47.314 | 0.00098672 | 48.083 | 0.65983 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when !A | ocv_sigma_cell_rise | B\|A=0 | MM1/MM6 | 4.5546 | 67.892 | 1.0372e-06 | 76.135 | 0.00098699 | 82.434 | 0.54184 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when !A | ocv_sigma_cell_fall | B\|A=0 | MM1/MM2 | 3.535 | 59.699 | 1.12e-06 | 65.971 | 0.00098706 | 70.792 | 0.83744 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when !A | ocv_sigma_rise_transition | B\|A=0 | MM4/MM6 | 0.87423 | 38.195 | 1.8183e-06 | 40.403 | 0.0010277 | 42.352 | 0.28842 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when !A | ocv_sigma_fall_transition | B\|A=0 | MM1/MM9 | 0.27098 | 20.017 | 9.9505e-07 | 20.941 | 0.00098664 | 21.827 | 0.77537 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when A | ocv_sigma_cell_rise | B\|A=1 | MM5/MM10 | 3.8143 | 58.777 | 9.936e-07 | 65.513 | 0.00098661 | 70.622 | 0.98407 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when A | ocv_sigma_cell_fall | B\|A=1 | MM5/MM10 | 3.793 | 59.709 | 9.9355e-07 | 66.329 | 0.00098662 | 71.351 | 0.95177 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when A | ocv_sigma_rise_transition | B\|A=1 | MM6/MM10 | 0.51326 | 56.986 | 1.0053e-06 | 58.364 | 0.00098667 | 59.647 | 0.55632 |
| XOR2xp5_ASAP7_75t_R | 1.44 | B->Y when A | ocv_sigma_fall_transition | B\|A=1 | MM5/MM11 | 0.30685 | 53.174 | 1.71e-06 | 53.773 | 0.00076644 | 54.267 | 0.095297 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (B * !C) | ocv_sigma_cell_rise | A\|B=1,C=0 | MM0/MM5 | 3.7218 | 65.898 | 9.9697e-07 | 72.455 | 0.00098662 | 77.448 | 0.9422 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (B * !C) | ocv_sigma_cell_fall | A\|B=1,C=0 | MM0/MM5 | 3.7834 | 57.379 | 9.9379e-07 | 63.987 | 0.0009866 | 69.004 | 0.95147 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (B * !C) | ocv_sigma_rise_transition | A\|B=1,C=0 | MM0/MM7 | 0.62184 | 63.693 | 1.5304e-06 | 64.778 | 0.00073168 | 65.677 | 0.11151 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (B * !C) | ocv_sigma_fall_transition | A\|B=1,C=0 | MM1/MM5 | 0.3221 | 54.164 | 1.7551e-06 | 54.777 | 0.00072091 | 55.278 | 0.085562 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (!B * C) | ocv_sigma_cell_rise | A\|B=0,C=1 | MM0/MM5 | 3.6958 | 63.812 | 9.9864e-07 | 70.339 | 0.00098661 | 75.313 | 0.9343 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (!B * C) | ocv_sigma_cell_fall | A\|B=0,C=1 | MM0/MM5 | 3.8085 | 59.423 | 9.9295e-07 | 66.058 | 0.00098661 | 71.09 | 0.95809 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (!B * C) | ocv_sigma_rise_transition | A\|B=0,C=1 | MM0/MM6 | 0.66564 | 66.546 | 1.6501e-06 | 67.69 | 0.00067959 | 68.629 | 0.092291 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y when (!B * C) | ocv_sigma_fall_transition | A\|B=0,C=1 | MM2/MM5 | 0.30456 | 52.164 | 1.6165e-06 | 52.737 | 0.00079143 | 53.22 | 0.11281 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_cell_rise | A\|B=1,C=0 | MM0/MM5 | 3.7218 | 65.898 | 9.9697e-07 | 72.455 | 0.00098662 | 77.448 | 0.9422 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_cell_fall | A\|B=0,C=1 | MM0/MM5 | 3.8085 | 59.423 | 9.9295e-07 | 66.058 | 0.00098661 | 71.09 | 0.95809 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_rise_transition | A\|B=0,C=1 | MM0/MM6 | 0.66564 | 66.546 | 1.6501e-06 | 67.69 | 0.00067959 | 68.629 | 0.092291 |
| MAJIxp5_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_fall_transition | A\|B=1,C=0 | MM1/MM5 | 0.3221 | 54.164 | 1.7551e-06 | 54.777 | 0.00072091 | 55.278 | 0.085562 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (A * !C) | ocv_sigma_cell_rise | B\|A=1,C=0 | MM1/MM8 | 3.7453 | 69.211 | 9.9373e-07 | 75.831 | 0.0009866 | 80.87 | 0.9746 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (A * !C) | ocv_sigma_cell_fall | B\|A=1,C=0 | MM0/MM1 | 4.0181 | 54.269 | 9.9059e-07 | 61.161 | 0.00098662 | 66.346 | 0.89292 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (A * !C) | ocv_sigma_rise_transition | B\|A=1,C=0 | MM8/MM9 | 0.58712 | 63.753 | 1.031e-06 | 64.829 | 0.00087954 | 65.737 | 0.22339 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (A * !C) | ocv_sigma_fall_transition | B\|A=1,C=0 | MM0/MM3 | 0.15276 | 43.638 | 1.0815e-06 | 44.327 | 0.00098675 | 45.042 | 0.6598 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (!A * C) | ocv_sigma_cell_rise | B\|A=0,C=1 | MM5/MM6 | 4.0362 | 61.602 | 9.964e-07 | 68.566 | 0.00098662 | 73.808 | 0.77876 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (!A * C) | ocv_sigma_cell_fall | B\|A=0,C=1 | MM3/MM6 | 3.828 | 62.303 | 9.9134e-07 | 68.989 | 0.00098664 | 74.061 | 0.96597 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (!A * C) | ocv_sigma_rise_transition | B\|A=0,C=1 | MM5/MM8 | 0.42466 | 56.435 | 1.0035e-06 | 57.85 | 0.00098662 | 59.212 | 0.73729 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y when (!A * C) | ocv_sigma_fall_transition | B\|A=0,C=1 | MM4/MM5 | 0.26143 | 51.832 | 1.6278e-06 | 52.419 | 0.00099383 | 52.927 | 0.21042 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_cell_rise | B\|A=1,C=0 | MM1/MM8 | 3.7453 | 69.211 | 9.9373e-07 | 75.831 | 0.0009866 | 80.87 | 0.9746 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_cell_fall | B\|A=0,C=1 | MM3/MM6 | 3.828 | 62.303 | 9.9134e-07 | 68.989 | 0.00098664 | 74.061 | 0.96597 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_rise_transition | B\|A=1,C=0 | MM8/MM9 | 0.58712 | 63.753 | 1.031e-06 | 64.829 | 0.00087954 | 65.737 | 0.22339 |
| MAJIxp5_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_fall_transition | B\|A=0,C=1 | MM4/MM5 | 0.26143 | 51.832 | 1.6278e-06 | 52.419 | 0.00099383 | 52.927 | 0.21042 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (A * !B) | ocv_sigma_cell_rise | C\|A=1,B=0 | MM8/MM9 | 3.8864 | 62.526 | 9.9938e-07 | 69.384 | 0.00098669 | 74.562 | 0.74742 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (A * !B) | ocv_sigma_cell_fall | C\|A=1,B=0 | MM0/MM2 | 4.0174 | 55.851 | 9.91e-07 | 62.722 | 0.00098662 | 67.885 | 0.88429 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (A * !B) | ocv_sigma_rise_transition | C\|A=1,B=0 | MM0/MM8 | 0.50963 | 58.14 | 1.0599e-06 | 59.658 | 0.00098685 | 61.069 | 0.57631 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (A * !B) | ocv_sigma_fall_transition | C\|A=1,B=0 | MM0/MM2 | 0.15175 | 43.344 | 1.9733e-06 | 44.049 | 0.0011331 | 44.778 | 0.5891 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (!A * B) | ocv_sigma_cell_rise | C\|A=0,B=1 | MM5/MM7 | 4.0261 | 63.343 | 9.9804e-07 | 70.261 | 0.00098664 | 75.457 | 0.76247 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (!A * B) | ocv_sigma_cell_fall | C\|A=0,B=1 | MM4/MM7 | 3.9366 | 55.07 | 9.9052e-07 | 61.871 | 0.00098662 | 67.001 | 0.98666 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (!A * B) | ocv_sigma_rise_transition | C\|A=0,B=1 | MM3/MM5 | 0.40339 | 54.906 | 1.0069e-06 | 56.26 | 0.00098662 | 57.55 | 0.73086 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y when (!A * B) | ocv_sigma_fall_transition | C\|A=0,B=1 | MM3/MM5 | 0.2429 | 46.206 | 1.3126e-06 | 47.024 | 0.00098787 | 47.837 | 0.47877 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_cell_rise | C\|A=0,B=1 | MM5/MM7 | 4.0261 | 63.343 | 9.9804e-07 | 70.261 | 0.00098664 | 75.457 | 0.76247 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_cell_fall | C\|A=1,B=0 | MM0/MM2 | 4.0174 | 55.851 | 9.91e-07 | 62.722 | 0.00098662 | 67.885 | 0.88429 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_rise_transition | C\|A=1,B=0 | MM0/MM8 | 0.50963 | 58.14 | 1.0599e-06 | 59.658 | 0.00098685 | 61.069 | 0.57631 |
| MAJIxp5_ASAP7_75t_R | 1.44 | C->Y | ocv_sigma_fall_transition | C\|A=0,B=1 | MM3/MM5 | 0.2429 | 46.206 | 1.3126e-06 | 47.024 | 0.00098787 | 47.837 | 0.47877 |
| BUFx8_ASAP7_75t_R | 11.52 | A->Y | ocv_sigma_cell_rise | A\| | MM1/MM2 | 3.4071 | 75.844 | 9.917e-07 | 81.684 | 0.00098665 | 86.087 | 0.79999 |
| BUFx8_ASAP7_75t_R | 11.52 | A->Y | ocv_sigma_cell_fall | A\| | MM0/MM3 | 3.3673 | 81.238 | 9.9308e-07 | 87.05 | 0.00098664 | 91.439 | 0.76411 |
| BUFx8_ASAP7_75t_R | 11.52 | A->Y | ocv_sigma_rise_transition | A\| | MM1/MM2 | 0.11168 | 25.011 | 9.9603e-07 | 25.232 | 0.00098666 | 25.439 | 0.60741 |
| BUFx8_ASAP7_75t_R | 11.52 | A->Y | ocv_sigma_fall_transition | A\| | MM0/MM3 | 0.078539 | 23.591 | 1.0785e-06 | 23.751 | 0.00097964 | 23.891 | 0.26932 |
| NAND2xp33_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_cell_rise | A\|B=1 | MM0/MM3 | 6.7367 | 90.741 | 9.8947e-07 | 102.86 | 0.00098663 | 112.74 | 0.98041 |
| NAND2xp33_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_cell_fall | A\|B=1 | MM2/MM3 | 4.9519 | 60.954 | 9.9331e-07 | 69.385 | 0.00098665 | 75.711 | 0.85987 |
| NAND2xp33_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_rise_transition | A\|B=1 | MM0/MM3 | 0.93419 | 75.79 | 9.874e-07 | 80.848 | 0.00098659 | 87.728 | 0.96959 |
| NAND2xp33_ASAP7_75t_R | 1.44 | A->Y | ocv_sigma_fall_transition | A\|B=1 | MM0/MM2 | 0.37018 | 52.791 | 1.0408e-06 | 54.348 | 0.00098678 | 55.982 | 0.91076 |
| NAND2xp33_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_cell_rise | B\|A=1 | MM1/MM2 | 6.7324 | 88.688 | 9.8954e-07 | 100.73 | 0.00098662 | 110.25 | 0.97254 |
| NAND2xp33_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_cell_fall | B\|A=1 | MM1/MM2 | 4.8552 | 67.287 | 9.936e-07 | 75.634 | 0.00098663 | 81.929 | 0.9765 |
| NAND2xp33_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_rise_transition | B\|A=1 | MM1/MM2 | 0.84247 | 73.839 | 9.871e-07 | 78.317 | 0.00098661 | 84.523 | 0.95106 |
| NAND2xp33_ASAP7_75t_R | 1.44 | B->Y | ocv_sigma_fall_transition | B\|A=1 | MM2/MM3 | 0.35063 | 60.077 | 9.8856e-07 | 60.98 | 0.00098665 | 61.823 | 0.52414 |
| INVx1_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_cell_rise | A\| | MM0/MM1 | 3.1076 | 39.298 | 1.3901e-06 | 44.629 | 0.00099664 | 48.688 | 0.38083 |
| INVx1_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_cell_fall | A\| | MM0/MM1 | 3.2833 | 31.718 | 1.113e-06 | 37.374 | 0.00098772 | 41.681 | 0.54329 |
| INVx1_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_rise_transition | A\| | MM0/MM1 | 0.20282 | 41.579 | 3.0996e-06 | 42.871 | 0.00067001 | 43.933 | 0.0247 |
| INVx1_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_fall_transition | A\| | MM0/MM1 | 0.35953 | 39.281 | 1.8925e-06 | 40.88 | 0.00056067 | 42.364 | 0.020202 |
| NAND3xp33_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_cell_rise | A\|B=1,C=1 | MM0/MM3 | 3.9992 | 50.399 | 1.037e-06 | 57.501 | 0.00098683 | 62.983 | 0.73114 |
| NAND3xp33_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_cell_fall | A\|B=1,C=1 | MM0/MM3 | 3.3478 | 46.358 | 1.3524e-06 | 52.085 | 0.00099376 | 56.44 | 0.47804 |
| NAND3xp33_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_rise_transition | A\|B=1,C=1 | MM0/MM3 | 0.19287 | 51.938 | 3.4011e-06 | 53.843 | 0.00063347 | 55.818 | 0.02984 |
| NAND3xp33_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_fall_transition | A\|B=1,C=1 | MM1/MM3 | 0.2039 | 57.476 | 1.9761e-06 | 58.593 | 0.00098724 | 59.704 | 0.64066 |
| NAND3xp33_ASAP7_75t_L | 1.44 | B->Y | ocv_sigma_cell_rise | B\|A=1,C=1 | MM1/MM4 | 3.9729 | 52.807 | 1.0446e-06 | 59.929 | 0.00098684 | 65.437 | 0.74412 |
| NAND3xp33_ASAP7_75t_L | 1.44 | B->Y | ocv_sigma_cell_fall | B\|A=1,C=1 | MM1/MM4 | 3.4255 | 41.765 | 1.194e-06 | 47.679 | 0.00098876 | 52.196 | 0.60573 |
| NAND3xp33_ASAP7_75t_L | 1.44 | B->Y | ocv_sigma_rise_transition | B\|A=1,C=1 | MM1/MM4 | 0.23574 | 54.04 | 2.8634e-06 | 56.338 | 0.00062121 | 58.612 | 0.029414 |
| NAND3xp33_ASAP7_75t_L | 1.44 | B->Y | ocv_sigma_fall_transition | B\|A=1,C=1 | MM1/MM4 | 0.4531 | 55.274 | 1.8279e-06 | 57.614 | 0.00061485 | 59.891 | 0.028652 |
| NAND3xp33_ASAP7_75t_L | 1.44 | C->Y | ocv_sigma_cell_rise | C\|A=1,B=1 | MM2/MM5 | 3.9441 | 55.076 | 1.0553e-06 | 62.22 | 0.00098681 | 67.76 | 0.75872 |
| NAND3xp33_ASAP7_75t_L | 1.44 | C->Y | ocv_sigma_cell_fall | C\|A=1,B=1 | MM2/MM5 | 3.5349 | 35.798 | 1.0814e-06 | 41.923 | 0.00098712 | 46.597 | 0.7152 |
| NAND3xp33_ASAP7_75t_L | 1.44 | C->Y | ocv_sigma_rise_transition | C\|A=1,B=1 | MM2/MM5 | 0.33708 | 56.464 | 1.9243e-06 | 59.16 | 0.00062018 | 61.774 | 0.029581 |
| NAND3xp33_ASAP7_75t_L | 1.44 | C->Y | ocv_sigma_fall_transition | C\|A=1,B=1 | MM2/MM5 | 0.80342 | 52.012 | 1.8486e-06 | 55.271 | 0.00060404 | 58.343 | 0.027807 |
| BUFx8_ASAP7_75t_L | 11.52 | A->Y | ocv_sigma_cell_rise | A\| | MM0/MM2 | 2.9931 | 56.387 | 1.0316e-06 | 61.582 | 0.0009868 | 65.539 | 0.70918 |
| BUFx8_ASAP7_75t_L | 11.52 | A->Y | ocv_sigma_cell_fall | A\| | MM0/MM2 | 2.8779 | 63.411 | 1.0988e-06 | 68.426 | 0.00098731 | 72.257 | 0.62321 |
| BUFx8_ASAP7_75t_L | 11.52 | A->Y | ocv_sigma_rise_transition | A\| | MM0/MM2 | 0.088047 | 22.799 | 1.8919e-06 | 22.955 | 0.00053878 | 23.037 | 0.029438 |
| BUFx8_ASAP7_75t_L | 11.52 | A->Y | ocv_sigma_fall_transition | A\| | MM0/MM2 | 0.19589 | 22.309 | 1.8818e-06 | 22.566 | 0.00055951 | 22.725 | 0.026286 |
| NAND2xp33_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_cell_rise | A\|B=1 | MM0/MM3 | 5.661 | 74.464 | 1.0123e-06 | 85.234 | 0.00098667 | 93.619 | 0.91577 |
| NAND2xp33_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_cell_fall | A\|B=1 | MM0/MM3 | 4.5343 | 41.497 | 1.0338e-06 | 49.324 | 0.00098679 | 55.283 | 0.82166 |
| NAND2xp33_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_rise_transition | A\|B=1 | MM0/MM3 | 0.90564 | 70.59 | 1.7683e-06 | 72.623 | 0.00099515 | 75.162 | 0.69923 |
| NAND2xp33_ASAP7_75t_L | 1.44 | A->Y | ocv_sigma_fall_transition | A\|B=1 | MM0/MM3 | 0.53441 | 52.921 | 1.7242e-06 | 56.021 | 0.00070814 | 59.091 | 0.044958 |
| NAND2xp33_ASAP7_75t_L | 1.44 | B->Y | ocv_sigma_cell_rise | B\|A=1 | MM1/MM2 | 5.6985 | 72.257 | 1.0098e-06 | 83.015 | 0.00098666 | 91.393 | 0.91489 |
| NAND2xp33_ASAP7_75t_L | 1.44 | B->Y | ocv_sigma_cell_fall | B\|A=1 | MM1/MM2 | 4.4168 | 48.379 | 1.1018e-06 | 56.005 | 0.00098731 | 61.822 | 0.74491 |
| NAND2xp33_ASAP7_75t_L | 1.44 | B->Y | ocv_sigma_rise_transition | B\|A=1 | MM1/MM2 | 0.91017 | 68.922 | 1.7199e-06 | 70.581 | 0.0010482 | 72.693 | 0.66733 |
| NAND2xp33_ASAP7_75t_L | 1.44 | B->Y | ocv_sigma_fall_transition | B\|A=1 | MM1/MM3 | 0.28134 | 57.72 | 1.9789e-06 | 59.416 | 0.00098729 | 61.127 | 0.64946 |

The CDF, the PDF and P[T > T_max] over the whole T_max sweep of every entry are written by `irva characterise` to `build/char/tt/<cell>.sweep.csv`, and plotted for every side state at the check point in `build/char/tt/plots/`.
