# Midpoints of run full-20261221-r9

Written by `irva report` (`irva/reports.py`) from the records of the run named `full-20261221-r9`. For every table of every cell and corner of every flavour's library, the bilinear value at the middle of every interval, in both axes and at the centre of each cell, against a direct run at that point, on the refined grid that `config/refined.toml` commits. The worst is the midpoint furthest past its limit (error over the larger of the two allowances). Limits: NLDM 5 % or 2 ps, sigma 5 % or 0.667 ps. An excess above 1 is a miss. A table of a record that no midpoint covers is listed with 0 midpoints.

- R: 584 tables of 7 cells, 14676 midpoints, 0 tables with a miss, 0 tables without a midpoint.
- L: 112 tables of 4 cells, 2976 midpoints, 0 tables with a miss, 0 tables without a midpoint. Without records of this run: AOI22xp5_ASAP7_75t_L, XOR2xp5_ASAP7_75t_L and MAJIxp5_ASAP7_75t_L.

## Refined indices

| cell | corner | slews_ps | loads_ff | sigma_slews_ps | sigma_loads_ff |
|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | tt | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 23.04] | [10, 40, 160] | [1.44, 5.76, 23.04] |
| INVx1_ASAP7_75t_R | ss | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 23.04] |  |  |
| INVx1_ASAP7_75t_R | ff | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 23.04] |  |  |
| NAND3xp33_ASAP7_75t_R | tt | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 23.04] | [10, 40, 160] | [1.44, 5.76, 23.04] |
| NAND3xp33_ASAP7_75t_R | ss | [10, 40, 160] | [1.44, 5.76, 23.04] |  |  |
| NAND3xp33_ASAP7_75t_R | ff | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 23.04] |  |  |
| AOI22xp5_ASAP7_75t_R | tt | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 23.04] | [10, 40, 160] | [1.44, 5.76, 23.04] |
| AOI22xp5_ASAP7_75t_R | ss | [10, 40, 100, 160] | [1.44, 5.76, 23.04] |  |  |
| AOI22xp5_ASAP7_75t_R | ff | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 23.04] |  |  |
| XOR2xp5_ASAP7_75t_R | tt | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 23.04] | [10, 40, 160] | [1.44, 5.76, 23.04] |
| XOR2xp5_ASAP7_75t_R | ss | [10, 40, 160] | [1.44, 5.76, 23.04] |  |  |
| XOR2xp5_ASAP7_75t_R | ff | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 23.04] |  |  |
| MAJIxp5_ASAP7_75t_R | tt | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 23.04] | [10, 40, 160] | [1.44, 5.76, 23.04] |
| MAJIxp5_ASAP7_75t_R | ss | [10, 40, 160] | [1.44, 5.76, 23.04] |  |  |
| MAJIxp5_ASAP7_75t_R | ff | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 23.04] |  |  |
| BUFx8_ASAP7_75t_R | tt | [10, 40, 160] | [11.52, 46.08, 184.32] | [10, 40, 160] | [11.52, 46.08, 184.32] |
| BUFx8_ASAP7_75t_R | ss | [10, 40, 160] | [11.52, 46.08, 184.32] |  |  |
| BUFx8_ASAP7_75t_R | ff | [10, 40, 160] | [11.52, 46.08, 184.32] |  |  |
| NAND2xp33_ASAP7_75t_R | tt | [10, 40, 100, 160] | [1.44, 5.76, 23.04] | [10, 40, 160] | [1.44, 5.76, 23.04] |
| NAND2xp33_ASAP7_75t_R | ss | [10, 40, 160] | [1.44, 5.76, 23.04] |  |  |
| NAND2xp33_ASAP7_75t_R | ff | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 23.04] |  |  |
| INVx1_ASAP7_75t_L | tt | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 23.04] | [10, 40, 160] | [1.44, 5.76, 23.04] |
| INVx1_ASAP7_75t_L | ss | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 23.04] |  |  |
| INVx1_ASAP7_75t_L | ff | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 14.4, 23.04] |  |  |
| NAND3xp33_ASAP7_75t_L | tt | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 23.04] | [10, 40, 160] | [1.44, 5.76, 23.04] |
| NAND3xp33_ASAP7_75t_L | ss | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 23.04] |  |  |
| NAND3xp33_ASAP7_75t_L | ff | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 23.04] |  |  |
| BUFx8_ASAP7_75t_L | tt | [10, 40, 160] | [11.52, 46.08, 184.32] | [10, 40, 160] | [11.52, 46.08, 184.32] |
| BUFx8_ASAP7_75t_L | ss | [10, 40, 160] | [11.52, 46.08, 184.32] |  |  |
| BUFx8_ASAP7_75t_L | ff | [10, 40, 160] | [11.52, 46.08, 184.32] |  |  |
| NAND2xp33_ASAP7_75t_L | tt | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 23.04] | [10, 40, 160] | [1.44, 5.76, 23.04] |
| NAND2xp33_ASAP7_75t_L | ss | [10, 40, 100, 160] | [1.44, 5.76, 23.04] |  |  |
| NAND2xp33_ASAP7_75t_L | ff | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 23.04] |  |  |

## Worst midpoint of each table

| cell | corner | kind | group | table | midpoints | missing | worst_slew_ps | worst_load_ff | worst_pct | worst_ps | excess |
|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | tt | NLDM | A->Y | cell_rise | 33 | 0 | 70 | 2.52 | -4.22 | -1.411 | 0.7055 |
| INVx1_ASAP7_75t_R | tt | NLDM | A->Y | cell_fall | 33 | 0 | 70 | 2.52 | -4.413 | -1.333 | 0.6665 |
| INVx1_ASAP7_75t_R | tt | NLDM | A->Y | rise_transition | 33 | 0 | 130 | 2.52 | -2.249 | -1.121 | 0.4498 |
| INVx1_ASAP7_75t_R | tt | NLDM | A->Y | fall_transition | 33 | 0 | 70 | 14.4 | 2.192 | 2.271 | 0.4383 |
| INVx1_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_cell_rise | 16 | 0 | 160 | 14.4 | 10 | 0.4575 | 0.6859 |
| INVx1_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 11.54 | 0.4841 | 0.7258 |
| INVx1_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_rise_transition | 16 | 0 | 100 | 3.6 | 148.6 | 0.4566 | 0.6846 |
| INVx1_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_fall_transition | 16 | 0 | 100 | 3.6 | 373.4 | 0.3109 | 0.4661 |
| INVx1_ASAP7_75t_R | ss | NLDM | A->Y | cell_rise | 33 | 0 | 130 | 2.52 | -3.015 | -1.724 | 0.6031 |
| INVx1_ASAP7_75t_R | ss | NLDM | A->Y | cell_fall | 33 | 0 | 70 | 2.52 | -3.344 | -1.309 | 0.6543 |
| INVx1_ASAP7_75t_R | ss | NLDM | A->Y | rise_transition | 33 | 0 | 25 | 2.52 | 2.272 | 0.9381 | 0.4544 |
| INVx1_ASAP7_75t_R | ss | NLDM | A->Y | fall_transition | 33 | 0 | 130 | 14.4 | 2.069 | 3.301 | 0.4139 |
| INVx1_ASAP7_75t_R | ff | NLDM | A->Y | cell_rise | 33 | 0 | 160 | 14.4 | -4.45 | -3.896 | 0.89 |
| INVx1_ASAP7_75t_R | ff | NLDM | A->Y | cell_fall | 33 | 0 | 160 | 14.4 | -4.999 | -3.977 | 0.9998 |
| INVx1_ASAP7_75t_R | ff | NLDM | A->Y | rise_transition | 33 | 0 | 130 | 2.52 | -2.293 | -0.92 | 0.4586 |
| INVx1_ASAP7_75t_R | ff | NLDM | A->Y | fall_transition | 33 | 0 | 70 | 14.4 | 2.28 | 1.775 | 0.4559 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | A->Y | cell_rise | 33 | 0 | 70 | 2.52 | -2.76 | -1.147 | 0.552 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | A->Y | cell_fall | 33 | 0 | 130 | 2.52 | -2.535 | -1.536 | 0.5069 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | A->Y | rise_transition | 33 | 0 | 25 | 2.52 | 2.121 | 0.8215 | 0.4108 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | A->Y | fall_transition | 33 | 0 | 25 | 1.44 | 2.03 | 0.7074 | 0.3537 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | B->Y | cell_rise | 33 | 0 | 70 | 2.52 | -2.373 | -1.009 | 0.4746 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | B->Y | cell_fall | 33 | 0 | 130 | 2.52 | -1.82 | -1.018 | 0.3641 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | B->Y | rise_transition | 33 | 0 | 25 | 2.52 | 1.907 | 0.7679 | 0.3813 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | B->Y | fall_transition | 33 | 0 | 70 | 2.52 | 1.457 | 0.8458 | 0.2914 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | C->Y | cell_rise | 33 | 0 | 130 | 2.52 | -2.157 | -1.288 | 0.4314 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | C->Y | cell_fall | 33 | 0 | 130 | 2.52 | -1.242 | -0.6253 | 0.2483 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | C->Y | rise_transition | 33 | 0 | 25 | 2.52 | 1.779 | 0.7416 | 0.3558 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | C->Y | fall_transition | 33 | 0 | 70 | 1.44 | 1.167 | 0.4445 | 0.2222 |
| NAND3xp33_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_cell_rise | 16 | 0 | 100 | 3.6 | 8.983 | 0.2789 | 0.4181 |
| NAND3xp33_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_cell_fall | 16 | 0 | 100 | 3.6 | 10.54 | 0.2735 | 0.41 |
| NAND3xp33_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 106.9 | 0.6156 | 0.923 |
| NAND3xp33_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_fall_transition | 16 | 0 | 100 | 3.6 | 34.71 | 0.2932 | 0.4396 |
| NAND3xp33_ASAP7_75t_R | tt | sigma | B->Y | ocv_sigma_cell_rise | 16 | 0 | 100 | 3.6 | 9.55 | 0.297 | 0.4452 |
| NAND3xp33_ASAP7_75t_R | tt | sigma | B->Y | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 4.661 | 0.277 | 0.4153 |
| NAND3xp33_ASAP7_75t_R | tt | sigma | B->Y | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 85.1 | 0.5612 | 0.8413 |
| NAND3xp33_ASAP7_75t_R | tt | sigma | B->Y | ocv_sigma_fall_transition | 16 | 0 | 160 | 3.6 | 12.57 | 0.1163 | 0.1744 |
| NAND3xp33_ASAP7_75t_R | tt | sigma | C->Y | ocv_sigma_cell_rise | 16 | 0 | 100 | 3.6 | 10.01 | 0.313 | 0.4693 |
| NAND3xp33_ASAP7_75t_R | tt | sigma | C->Y | ocv_sigma_cell_fall | 16 | 0 | 100 | 14.4 | 6.157 | 0.3114 | 0.4668 |
| NAND3xp33_ASAP7_75t_R | tt | sigma | C->Y | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 75.12 | 0.5252 | 0.7874 |
| NAND3xp33_ASAP7_75t_R | tt | sigma | C->Y | ocv_sigma_fall_transition | 16 | 0 | 160 | 3.6 | 4.776 | 0.05741 | 0.08608 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | A->Y | cell_rise | 16 | 0 | 100 | 1.44 | -4.747 | -2.39 | 0.9493 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | A->Y | cell_fall | 16 | 0 | 100 | 1.44 | -3.118 | -1.738 | 0.6236 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | A->Y | rise_transition | 16 | 0 | 100 | 3.6 | 4.013 | 3.805 | 0.8027 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | A->Y | fall_transition | 16 | 0 | 100 | 3.6 | 3.072 | 3.666 | 0.6145 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | B->Y | cell_rise | 16 | 0 | 100 | 1.44 | -4.437 | -2.306 | 0.8874 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | B->Y | cell_fall | 16 | 0 | 100 | 1.44 | -2.323 | -1.238 | 0.4646 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | B->Y | rise_transition | 16 | 0 | 100 | 3.6 | 3.732 | 3.623 | 0.7464 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | B->Y | fall_transition | 16 | 0 | 100 | 1.44 | 2.779 | 1.699 | 0.5558 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | C->Y | cell_rise | 16 | 0 | 100 | 1.44 | -4.102 | -2.2 | 0.8204 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | C->Y | cell_fall | 16 | 0 | 100 | 1.44 | -1.956 | -0.9866 | 0.3913 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | C->Y | rise_transition | 16 | 0 | 100 | 3.6 | 3.573 | 3.536 | 0.7146 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | C->Y | fall_transition | 16 | 0 | 100 | 1.44 | 2.563 | 1.495 | 0.5126 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | A->Y | cell_rise | 33 | 0 | 70 | 2.52 | -3.924 | -1.261 | 0.6304 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | A->Y | cell_fall | 33 | 0 | 70 | 2.52 | -3.519 | -1.26 | 0.6298 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | A->Y | rise_transition | 33 | 0 | 130 | 2.52 | -1.99 | -0.9792 | 0.3979 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | A->Y | fall_transition | 33 | 0 | 25 | 2.52 | 1.975 | 0.7827 | 0.3913 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | B->Y | cell_rise | 33 | 0 | 70 | 2.52 | -3.561 | -1.183 | 0.5915 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | B->Y | cell_fall | 33 | 0 | 130 | 2.52 | -2.301 | -0.9416 | 0.4603 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | B->Y | rise_transition | 33 | 0 | 130 | 2.52 | -1.795 | -0.9016 | 0.359 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | B->Y | fall_transition | 33 | 0 | 25 | 2.52 | 1.175 | 0.4634 | 0.2317 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | C->Y | cell_rise | 33 | 0 | 70 | 2.52 | -3.282 | -1.125 | 0.5625 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | C->Y | cell_fall | 33 | 0 | 130 | 2.52 | -1.658 | -0.5769 | 0.2885 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | C->Y | rise_transition | 33 | 0 | 25 | 2.52 | 2.279 | 0.6764 | 0.3382 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | C->Y | fall_transition | 33 | 0 | 70 | 2.52 | 0.8591 | 0.3689 | 0.1718 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * B1 * !B2) | cell_rise | 33 | 0 | 130 | 2.52 | -1.728 | -0.9588 | 0.3457 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * B1 * !B2) | cell_fall | 33 | 0 | 130 | 2.52 | -1.772 | -0.8266 | 0.3544 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * B1 * !B2) | rise_transition | 33 | 0 | 70 | 2.52 | 1.318 | 0.7432 | 0.2637 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * B1 * !B2) | fall_transition | 33 | 0 | 70 | 2.52 | 1.17 | 0.5105 | 0.234 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * !B1 * B2) | cell_rise | 33 | 0 | 130 | 2.52 | -1.574 | -0.8995 | 0.3148 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * !B1 * B2) | cell_fall | 33 | 0 | 130 | 2.52 | -1.738 | -0.8178 | 0.3477 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * !B1 * B2) | rise_transition | 33 | 0 | 70 | 2.52 | 1.284 | 0.7397 | 0.2567 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * !B1 * B2) | fall_transition | 33 | 0 | 70 | 2.52 | 1.226 | 0.5564 | 0.2451 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * !B1 * !B2) | cell_rise | 33 | 0 | 70 | 2.52 | -2.297 | -0.9246 | 0.4595 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * !B1 * !B2) | cell_fall | 33 | 0 | 70 | 2.52 | -1.802 | -0.6649 | 0.3325 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * !B1 * !B2) | rise_transition | 33 | 0 | 70 | 2.52 | 1.572 | 0.7342 | 0.3144 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * !B1 * !B2) | fall_transition | 33 | 0 | 70 | 2.52 | 1.184 | 0.5228 | 0.2369 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y | cell_rise | 33 | 0 | 130 | 2.52 | -1.574 | -0.8995 | 0.3148 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y | cell_fall | 33 | 0 | 70 | 2.52 | -1.802 | -0.6649 | 0.3325 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y | rise_transition | 33 | 0 | 70 | 2.52 | 1.284 | 0.7397 | 0.2567 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y | fall_transition | 33 | 0 | 70 | 2.52 | 1.226 | 0.5564 | 0.2451 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * B1 * !B2) | cell_rise | 33 | 0 | 130 | 2.52 | -1.892 | -1.025 | 0.3784 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * B1 * !B2) | cell_fall | 33 | 0 | 70 | 2.52 | -2.702 | -1.093 | 0.5404 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * B1 * !B2) | rise_transition | 33 | 0 | 70 | 2.52 | 1.469 | 0.808 | 0.2939 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * B1 * !B2) | fall_transition | 33 | 0 | 25 | 2.52 | 1.949 | 0.7556 | 0.3778 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * !B1 * B2) | cell_rise | 33 | 0 | 130 | 2.52 | -1.707 | -0.9543 | 0.3413 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * !B1 * B2) | cell_fall | 33 | 0 | 70 | 2.52 | -2.603 | -1.06 | 0.5206 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * !B1 * B2) | rise_transition | 33 | 0 | 70 | 2.52 | 1.43 | 0.8038 | 0.2859 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * !B1 * B2) | fall_transition | 33 | 0 | 25 | 2.52 | 1.875 | 0.7599 | 0.3749 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * !B1 * !B2) | cell_rise | 33 | 0 | 70 | 2.52 | -2.516 | -0.9947 | 0.4974 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * !B1 * !B2) | cell_fall | 33 | 0 | 70 | 2.52 | -2.482 | -1.023 | 0.4964 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * !B1 * !B2) | rise_transition | 33 | 0 | 70 | 2.52 | 1.692 | 0.7721 | 0.3384 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * !B1 * !B2) | fall_transition | 33 | 0 | 25 | 2.52 | 1.915 | 0.7541 | 0.377 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y | cell_rise | 33 | 0 | 130 | 2.52 | -1.707 | -0.9543 | 0.3413 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y | cell_fall | 33 | 0 | 70 | 2.52 | -2.482 | -1.023 | 0.4964 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y | rise_transition | 33 | 0 | 70 | 2.52 | 1.43 | 0.8038 | 0.2859 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y | fall_transition | 33 | 0 | 25 | 2.52 | 1.875 | 0.7599 | 0.3749 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (A1 * !A2 * B2) | cell_rise | 33 | 0 | 130 | 2.52 | -2.335 | -1.426 | 0.4671 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (A1 * !A2 * B2) | cell_fall | 33 | 0 | 130 | 2.52 | -2.025 | -0.9148 | 0.4049 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (A1 * !A2 * B2) | rise_transition | 33 | 0 | 25 | 1.44 | 2.054 | 0.6989 | 0.3495 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (A1 * !A2 * B2) | fall_transition | 33 | 0 | 70 | 2.52 | 1.225 | 0.5148 | 0.245 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (!A1 * A2 * B2) | cell_rise | 33 | 0 | 130 | 2.52 | -2.147 | -1.349 | 0.4295 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (!A1 * A2 * B2) | cell_fall | 33 | 0 | 130 | 2.52 | -1.985 | -0.9045 | 0.3969 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (!A1 * A2 * B2) | rise_transition | 33 | 0 | 25 | 1.44 | 1.97 | 0.6966 | 0.3483 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (!A1 * A2 * B2) | fall_transition | 33 | 0 | 70 | 2.52 | 1.292 | 0.566 | 0.2584 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (!A1 * !A2 * B2) | cell_rise | 33 | 0 | 70 | 2.52 | -2.865 | -1.162 | 0.573 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (!A1 * !A2 * B2) | cell_fall | 33 | 0 | 130 | 2.52 | -2.013 | -0.9083 | 0.4025 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (!A1 * !A2 * B2) | rise_transition | 33 | 0 | 25 | 2.52 | 2.08 | 0.8147 | 0.4074 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (!A1 * !A2 * B2) | fall_transition | 33 | 0 | 70 | 2.52 | 1.196 | 0.5036 | 0.2392 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y | cell_rise | 33 | 0 | 130 | 2.52 | -2.147 | -1.349 | 0.4295 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y | cell_fall | 33 | 0 | 130 | 2.52 | -1.985 | -0.9045 | 0.3969 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y | rise_transition | 33 | 0 | 25 | 1.44 | 1.97 | 0.6966 | 0.3483 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y | fall_transition | 33 | 0 | 70 | 2.52 | 1.292 | 0.566 | 0.2584 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (A1 * !A2 * B1) | cell_rise | 33 | 0 | 130 | 2.52 | -2.546 | -1.519 | 0.5092 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (A1 * !A2 * B1) | cell_fall | 33 | 0 | 70 | 2.52 | -3.102 | -1.221 | 0.6106 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (A1 * !A2 * B1) | rise_transition | 33 | 0 | 25 | 1.44 | 2.319 | 0.7545 | 0.3773 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (A1 * !A2 * B1) | fall_transition | 33 | 0 | 25 | 2.52 | 2.207 | 0.8162 | 0.4081 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (!A1 * A2 * B1) | cell_rise | 33 | 0 | 130 | 2.52 | -2.333 | -1.435 | 0.4666 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (!A1 * A2 * B1) | cell_fall | 33 | 0 | 70 | 2.52 | -2.999 | -1.189 | 0.5946 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (!A1 * A2 * B1) | rise_transition | 33 | 0 | 25 | 1.44 | 2.223 | 0.7521 | 0.376 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (!A1 * A2 * B1) | fall_transition | 33 | 0 | 25 | 2.52 | 2.099 | 0.8137 | 0.4068 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (!A1 * !A2 * B1) | cell_rise | 33 | 0 | 70 | 2.52 | -3.166 | -1.26 | 0.6298 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (!A1 * !A2 * B1) | cell_fall | 33 | 0 | 70 | 2.52 | -3.091 | -1.214 | 0.6069 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (!A1 * !A2 * B1) | rise_transition | 33 | 0 | 25 | 2.52 | 2.313 | 0.8785 | 0.4392 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (!A1 * !A2 * B1) | fall_transition | 33 | 0 | 25 | 2.52 | 2.216 | 0.8203 | 0.4101 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y | cell_rise | 33 | 0 | 130 | 2.52 | -2.333 | -1.435 | 0.4666 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y | cell_fall | 33 | 0 | 70 | 2.52 | -2.999 | -1.189 | 0.5946 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y | rise_transition | 33 | 0 | 25 | 1.44 | 2.223 | 0.7521 | 0.376 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y | fall_transition | 33 | 0 | 25 | 2.52 | 2.099 | 0.8137 | 0.4068 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A1->Y when (A2 * B1 * !B2) | ocv_sigma_cell_rise | 16 | 0 | 160 | 14.4 | 4.051 | 0.2537 | 0.3803 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A1->Y when (A2 * B1 * !B2) | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 6.449 | 0.3289 | 0.4931 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A1->Y when (A2 * B1 * !B2) | ocv_sigma_rise_transition | 16 | 0 | 100 | 23.04 | -1.231 | -0.1506 | 0.2258 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A1->Y when (A2 * B1 * !B2) | ocv_sigma_fall_transition | 16 | 0 | 100 | 3.6 | 9.138 | 0.08799 | 0.1319 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A1->Y when (A2 * !B1 * B2) | ocv_sigma_cell_rise | 16 | 0 | 160 | 14.4 | 3.774 | 0.2382 | 0.3571 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A1->Y when (A2 * !B1 * B2) | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 6.363 | 0.3253 | 0.4876 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A1->Y when (A2 * !B1 * B2) | ocv_sigma_rise_transition | 16 | 0 | 100 | 23.04 | -1.232 | -0.1514 | 0.227 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A1->Y when (A2 * !B1 * B2) | ocv_sigma_fall_transition | 16 | 0 | 100 | 3.6 | 8.399 | 0.08436 | 0.1265 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A1->Y when (A2 * !B1 * !B2) | ocv_sigma_cell_rise | 16 | 0 | 160 | 14.4 | 4.209 | 0.2157 | 0.3234 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A1->Y when (A2 * !B1 * !B2) | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 6.293 | 0.3221 | 0.4829 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A1->Y when (A2 * !B1 * !B2) | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 91.02 | 0.3032 | 0.4545 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A1->Y when (A2 * !B1 * !B2) | ocv_sigma_fall_transition | 16 | 0 | 100 | 3.6 | 8.432 | 0.08361 | 0.1254 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A1->Y | ocv_sigma_cell_rise | 16 | 0 | 160 | 14.4 | 3.774 | 0.2382 | 0.3571 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A1->Y | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 6.293 | 0.3221 | 0.4829 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A1->Y | ocv_sigma_rise_transition | 16 | 0 | 100 | 23.04 | -1.232 | -0.1514 | 0.227 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A1->Y | ocv_sigma_fall_transition | 16 | 0 | 100 | 3.6 | 8.399 | 0.08436 | 0.1265 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A2->Y when (A1 * B1 * !B2) | ocv_sigma_cell_rise | 16 | 0 | 160 | 14.4 | 4.297 | 0.2681 | 0.4019 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A2->Y when (A1 * B1 * !B2) | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 4.753 | 0.2625 | 0.3936 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A2->Y when (A1 * B1 * !B2) | ocv_sigma_rise_transition | 16 | 0 | 100 | 23.04 | -1.257 | -0.1531 | 0.2295 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A2->Y when (A1 * B1 * !B2) | ocv_sigma_fall_transition | 16 | 0 | 100 | 23.04 | -3.479 | -0.2754 | 0.4129 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A2->Y when (A1 * !B1 * B2) | ocv_sigma_cell_rise | 16 | 0 | 160 | 14.4 | 4.013 | 0.2523 | 0.3783 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A2->Y when (A1 * !B1 * B2) | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 4.607 | 0.2552 | 0.3826 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A2->Y when (A1 * !B1 * B2) | ocv_sigma_rise_transition | 16 | 0 | 100 | 23.04 | -1.256 | -0.1537 | 0.2304 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A2->Y when (A1 * !B1 * B2) | ocv_sigma_fall_transition | 16 | 0 | 100 | 23.04 | -3.467 | -0.276 | 0.4139 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_cell_rise | 16 | 0 | 160 | 14.4 | 4.439 | 0.2269 | 0.3402 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 4.498 | 0.2494 | 0.374 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 107.5 | 0.3165 | 0.4745 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_fall_transition | 16 | 0 | 100 | 23.04 | -3.51 | -0.2791 | 0.4184 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A2->Y | ocv_sigma_cell_rise | 16 | 0 | 160 | 14.4 | 4.013 | 0.2523 | 0.3783 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A2->Y | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 4.498 | 0.2494 | 0.374 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A2->Y | ocv_sigma_rise_transition | 16 | 0 | 100 | 23.04 | -1.256 | -0.1537 | 0.2304 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | A2->Y | ocv_sigma_fall_transition | 16 | 0 | 100 | 23.04 | -3.467 | -0.276 | 0.4139 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B1->Y when (A1 * !A2 * B2) | ocv_sigma_cell_rise | 16 | 0 | 100 | 3.6 | 10.62 | 0.2738 | 0.4105 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B1->Y when (A1 * !A2 * B2) | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 6.731 | 0.3415 | 0.5121 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B1->Y when (A1 * !A2 * B2) | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 33.37 | 0.3368 | 0.5049 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B1->Y when (A1 * !A2 * B2) | ocv_sigma_fall_transition | 16 | 0 | 100 | 3.6 | 10.25 | 0.09344 | 0.1401 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B1->Y when (!A1 * A2 * B2) | ocv_sigma_cell_rise | 16 | 0 | 100 | 3.6 | 10.81 | 0.2824 | 0.4234 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B1->Y when (!A1 * A2 * B2) | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 6.645 | 0.3379 | 0.5067 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B1->Y when (!A1 * A2 * B2) | ocv_sigma_rise_transition | 16 | 0 | 100 | 23.04 | -2.344 | -0.2887 | 0.4328 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B1->Y when (!A1 * A2 * B2) | ocv_sigma_fall_transition | 16 | 0 | 100 | 3.6 | 8.919 | 0.0849 | 0.1273 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B1->Y when (!A1 * !A2 * B2) | ocv_sigma_cell_rise | 16 | 0 | 160 | 14.4 | 4.703 | 0.2637 | 0.3954 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B1->Y when (!A1 * !A2 * B2) | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 6.731 | 0.3412 | 0.5115 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B1->Y when (!A1 * !A2 * B2) | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 89.68 | 0.41 | 0.6147 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B1->Y when (!A1 * !A2 * B2) | ocv_sigma_fall_transition | 16 | 0 | 100 | 3.6 | 10.77 | 0.09787 | 0.1467 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B1->Y | ocv_sigma_cell_rise | 16 | 0 | 100 | 3.6 | 10.81 | 0.2824 | 0.4234 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B1->Y | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 6.645 | 0.3379 | 0.5067 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B1->Y | ocv_sigma_rise_transition | 16 | 0 | 100 | 23.04 | -2.344 | -0.2887 | 0.4328 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B1->Y | ocv_sigma_fall_transition | 16 | 0 | 100 | 3.6 | 8.919 | 0.0849 | 0.1273 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B2->Y when (A1 * !A2 * B1) | ocv_sigma_cell_rise | 16 | 0 | 100 | 3.6 | 10.59 | 0.271 | 0.4062 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B2->Y when (A1 * !A2 * B1) | ocv_sigma_cell_fall | 16 | 0 | 100 | 5.76 | 10.4 | 0.2842 | 0.4261 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B2->Y when (A1 * !A2 * B1) | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 37.14 | 0.3557 | 0.5333 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B2->Y when (A1 * !A2 * B1) | ocv_sigma_fall_transition | 16 | 0 | 100 | 3.6 | 52.25 | 0.2838 | 0.4255 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B2->Y when (!A1 * A2 * B1) | ocv_sigma_cell_rise | 16 | 0 | 100 | 3.6 | 11.05 | 0.2858 | 0.4285 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B2->Y when (!A1 * A2 * B1) | ocv_sigma_cell_fall | 16 | 0 | 100 | 5.76 | 10.08 | 0.2772 | 0.4156 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B2->Y when (!A1 * A2 * B1) | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 30.3 | 0.3007 | 0.4509 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B2->Y when (!A1 * A2 * B1) | ocv_sigma_fall_transition | 16 | 0 | 100 | 23.04 | -3.553 | -0.2809 | 0.4212 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B2->Y when (!A1 * !A2 * B1) | ocv_sigma_cell_rise | 16 | 0 | 100 | 5.76 | 10.33 | 0.2833 | 0.4248 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B2->Y when (!A1 * !A2 * B1) | ocv_sigma_cell_fall | 16 | 0 | 100 | 5.76 | 10.42 | 0.284 | 0.4258 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B2->Y when (!A1 * !A2 * B1) | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 101.6 | 0.4233 | 0.6346 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B2->Y when (!A1 * !A2 * B1) | ocv_sigma_fall_transition | 16 | 0 | 100 | 3.6 | 52.45 | 0.2866 | 0.4296 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B2->Y | ocv_sigma_cell_rise | 16 | 0 | 100 | 3.6 | 11.05 | 0.2858 | 0.4285 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B2->Y | ocv_sigma_cell_fall | 16 | 0 | 100 | 5.76 | 10.08 | 0.2772 | 0.4156 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B2->Y | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 30.3 | 0.3007 | 0.4509 |
| AOI22xp5_ASAP7_75t_R | tt | sigma | B2->Y | ocv_sigma_fall_transition | 16 | 0 | 100 | 23.04 | -3.553 | -0.2809 | 0.4212 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * B1 * !B2) | cell_rise | 23 | 0 | 160 | 3.6 | -2.404 | -2.254 | 0.4808 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * B1 * !B2) | cell_fall | 23 | 0 | 160 | 3.6 | -2.411 | -1.954 | 0.4823 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * B1 * !B2) | rise_transition | 23 | 0 | 130 | 3.6 | 1.309 | 1.64 | 0.2619 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * B1 * !B2) | fall_transition | 23 | 0 | 70 | 3.6 | 1.534 | 1.263 | 0.3067 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * !B1 * B2) | cell_rise | 23 | 0 | 160 | 3.6 | -2.13 | -2.038 | 0.4261 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * !B1 * B2) | cell_fall | 23 | 0 | 160 | 3.6 | -2.408 | -1.965 | 0.4816 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * !B1 * B2) | rise_transition | 23 | 0 | 130 | 3.6 | 1.221 | 1.552 | 0.2442 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * !B1 * B2) | fall_transition | 23 | 0 | 70 | 3.6 | 1.496 | 1.266 | 0.2992 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * !B1 * !B2) | cell_rise | 23 | 0 | 160 | 3.6 | -3.31 | -2.857 | 0.6621 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * !B1 * !B2) | cell_fall | 23 | 0 | 160 | 3.6 | -2.263 | -1.856 | 0.4525 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * !B1 * !B2) | rise_transition | 23 | 0 | 70 | 3.6 | 1.822 | 1.68 | 0.3645 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * !B1 * !B2) | fall_transition | 23 | 0 | 70 | 3.6 | 1.472 | 1.225 | 0.2944 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y | cell_rise | 23 | 0 | 160 | 3.6 | -2.13 | -2.038 | 0.4261 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y | cell_fall | 23 | 0 | 160 | 3.6 | -2.263 | -1.856 | 0.4525 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y | rise_transition | 23 | 0 | 130 | 3.6 | 1.221 | 1.552 | 0.2442 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y | fall_transition | 23 | 0 | 70 | 3.6 | 1.496 | 1.266 | 0.2992 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * B1 * !B2) | cell_rise | 23 | 0 | 160 | 3.6 | -2.734 | -2.535 | 0.5469 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * B1 * !B2) | cell_fall | 23 | 0 | 160 | 3.6 | -3.426 | -3.084 | 0.6852 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * B1 * !B2) | rise_transition | 23 | 0 | 130 | 3.6 | 1.489 | 1.835 | 0.2978 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * B1 * !B2) | fall_transition | 23 | 0 | 70 | 3.6 | 2.203 | 1.833 | 0.4407 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * !B1 * B2) | cell_rise | 23 | 0 | 160 | 3.6 | -2.437 | -2.306 | 0.4874 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * !B1 * B2) | cell_fall | 23 | 0 | 160 | 3.6 | -3.352 | -3.037 | 0.6704 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * !B1 * B2) | rise_transition | 23 | 0 | 130 | 3.6 | 1.393 | 1.741 | 0.2785 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * !B1 * B2) | fall_transition | 23 | 0 | 70 | 3.6 | 2.164 | 1.849 | 0.4328 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * !B1 * !B2) | cell_rise | 23 | 0 | 160 | 3.6 | -3.631 | -3.101 | 0.7261 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * !B1 * !B2) | cell_fall | 23 | 0 | 160 | 3.6 | -3.197 | -2.909 | 0.6394 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * !B1 * !B2) | rise_transition | 23 | 0 | 70 | 3.6 | 1.98 | 1.791 | 0.3961 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * !B1 * !B2) | fall_transition | 23 | 0 | 70 | 3.6 | 2.142 | 1.799 | 0.4284 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y | cell_rise | 23 | 0 | 160 | 3.6 | -2.437 | -2.306 | 0.4874 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y | cell_fall | 23 | 0 | 160 | 3.6 | -3.197 | -2.909 | 0.6394 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y | rise_transition | 23 | 0 | 130 | 3.6 | 1.393 | 1.741 | 0.2785 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y | fall_transition | 23 | 0 | 70 | 3.6 | 2.164 | 1.849 | 0.4328 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (A1 * !A2 * B2) | cell_rise | 23 | 0 | 160 | 3.6 | -2.763 | -2.778 | 0.5526 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (A1 * !A2 * B2) | cell_fall | 23 | 0 | 160 | 3.6 | -2.751 | -2.192 | 0.5502 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (A1 * !A2 * B2) | rise_transition | 23 | 0 | 70 | 3.6 | 1.845 | 2.182 | 0.3689 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (A1 * !A2 * B2) | fall_transition | 23 | 0 | 70 | 3.6 | 1.709 | 1.362 | 0.3417 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (!A1 * A2 * B2) | cell_rise | 23 | 0 | 160 | 3.6 | -2.34 | -2.396 | 0.4681 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (!A1 * A2 * B2) | cell_fall | 23 | 0 | 160 | 3.6 | -2.746 | -2.203 | 0.5493 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (!A1 * A2 * B2) | rise_transition | 23 | 0 | 70 | 3.6 | 1.745 | 2.099 | 0.349 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (!A1 * A2 * B2) | fall_transition | 23 | 0 | 70 | 3.6 | 1.656 | 1.357 | 0.3311 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (!A1 * !A2 * B2) | cell_rise | 23 | 0 | 160 | 3.6 | -4.027 | -3.568 | 0.8054 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (!A1 * !A2 * B2) | cell_fall | 23 | 0 | 160 | 3.6 | -2.73 | -2.172 | 0.546 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (!A1 * !A2 * B2) | rise_transition | 23 | 0 | 70 | 3.6 | 2.241 | 2.033 | 0.4483 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (!A1 * !A2 * B2) | fall_transition | 23 | 0 | 70 | 3.6 | 1.714 | 1.367 | 0.3427 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y | cell_rise | 23 | 0 | 160 | 3.6 | -2.34 | -2.396 | 0.4681 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y | cell_fall | 23 | 0 | 160 | 3.6 | -2.746 | -2.203 | 0.5493 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y | rise_transition | 23 | 0 | 70 | 3.6 | 1.745 | 2.099 | 0.349 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y | fall_transition | 23 | 0 | 70 | 3.6 | 1.656 | 1.357 | 0.3311 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (A1 * !A2 * B1) | cell_rise | 23 | 0 | 160 | 3.6 | -3.204 | -3.185 | 0.6407 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (A1 * !A2 * B1) | cell_fall | 23 | 0 | 160 | 3.6 | -3.927 | -3.477 | 0.7855 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (A1 * !A2 * B1) | rise_transition | 23 | 0 | 70 | 3.6 | 2 | 2.32 | 0.4 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (A1 * !A2 * B1) | fall_transition | 23 | 0 | 70 | 3.6 | 2.44 | 1.962 | 0.4879 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (!A1 * A2 * B1) | cell_rise | 23 | 0 | 160 | 3.6 | -2.736 | -2.771 | 0.5472 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (!A1 * A2 * B1) | cell_fall | 23 | 0 | 160 | 3.6 | -3.851 | -3.433 | 0.7701 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (!A1 * A2 * B1) | rise_transition | 23 | 0 | 70 | 3.6 | 1.88 | 2.218 | 0.376 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (!A1 * A2 * B1) | fall_transition | 23 | 0 | 70 | 3.6 | 2.387 | 1.974 | 0.4774 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (!A1 * !A2 * B1) | cell_rise | 23 | 0 | 160 | 3.6 | -4.413 | -3.866 | 0.8826 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (!A1 * !A2 * B1) | cell_fall | 23 | 0 | 160 | 3.6 | -3.902 | -3.451 | 0.7804 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (!A1 * !A2 * B1) | rise_transition | 23 | 0 | 70 | 3.6 | 2.44 | 2.172 | 0.4881 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (!A1 * !A2 * B1) | fall_transition | 23 | 0 | 70 | 3.6 | 2.438 | 1.963 | 0.4877 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y | cell_rise | 23 | 0 | 160 | 3.6 | -2.736 | -2.771 | 0.5472 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y | cell_fall | 23 | 0 | 160 | 3.6 | -3.851 | -3.433 | 0.7701 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y | rise_transition | 23 | 0 | 70 | 3.6 | 1.88 | 2.218 | 0.376 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y | fall_transition | 23 | 0 | 70 | 3.6 | 2.387 | 1.974 | 0.4774 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * B1 * !B2) | cell_rise | 33 | 0 | 70 | 2.52 | -2.356 | -0.7634 | 0.3817 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * B1 * !B2) | cell_fall | 33 | 0 | 160 | 14.4 | -1.89 | -1.787 | 0.378 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * B1 * !B2) | rise_transition | 33 | 0 | 25 | 2.52 | 1.285 | 0.4587 | 0.2293 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * B1 * !B2) | fall_transition | 33 | 0 | 130 | 14.4 | 1.223 | 1.718 | 0.2447 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * !B1 * B2) | cell_rise | 33 | 0 | 70 | 2.52 | -2.137 | -0.7201 | 0.3601 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * !B1 * B2) | cell_fall | 33 | 0 | 160 | 14.4 | -1.848 | -1.754 | 0.3696 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * !B1 * B2) | rise_transition | 33 | 0 | 25 | 2.52 | 1.219 | 0.4493 | 0.2246 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * !B1 * B2) | fall_transition | 33 | 0 | 130 | 14.4 | 1.221 | 1.734 | 0.2442 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * !B1 * !B2) | cell_rise | 33 | 0 | 70 | 2.52 | -3.097 | -0.9453 | 0.4727 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * !B1 * !B2) | cell_fall | 33 | 0 | 160 | 14.4 | -1.801 | -1.715 | 0.3602 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * !B1 * !B2) | rise_transition | 33 | 0 | 130 | 14.4 | 1.436 | 1.998 | 0.2872 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * !B1 * !B2) | fall_transition | 33 | 0 | 130 | 14.4 | 1.193 | 1.682 | 0.2387 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y | cell_rise | 33 | 0 | 70 | 2.52 | -2.137 | -0.7201 | 0.3601 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y | cell_fall | 33 | 0 | 160 | 14.4 | -1.801 | -1.715 | 0.3602 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y | rise_transition | 33 | 0 | 25 | 2.52 | 1.219 | 0.4493 | 0.2246 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y | fall_transition | 33 | 0 | 130 | 14.4 | 1.221 | 1.734 | 0.2442 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * B1 * !B2) | cell_rise | 33 | 0 | 70 | 2.52 | -2.559 | -0.8041 | 0.4021 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * B1 * !B2) | cell_fall | 33 | 0 | 70 | 2.52 | -3.832 | -1.206 | 0.603 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * B1 * !B2) | rise_transition | 33 | 0 | 25 | 2.52 | 1.424 | 0.4903 | 0.2451 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * B1 * !B2) | fall_transition | 33 | 0 | 25 | 2.52 | 2.289 | 0.6694 | 0.3347 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * !B1 * B2) | cell_rise | 33 | 0 | 70 | 2.52 | -2.303 | -0.7544 | 0.3772 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * !B1 * B2) | cell_fall | 33 | 0 | 70 | 2.52 | -3.77 | -1.202 | 0.6012 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * !B1 * B2) | rise_transition | 33 | 0 | 25 | 2.52 | 1.34 | 0.4771 | 0.2386 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * !B1 * B2) | fall_transition | 33 | 0 | 25 | 2.52 | 2.175 | 0.6709 | 0.3354 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * !B1 * !B2) | cell_rise | 33 | 0 | 70 | 2.52 | -3.323 | -0.9858 | 0.4929 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * !B1 * !B2) | cell_fall | 33 | 0 | 70 | 2.52 | -3.597 | -1.164 | 0.5818 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * !B1 * !B2) | rise_transition | 33 | 0 | 130 | 14.4 | 1.513 | 2.089 | 0.3025 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * !B1 * !B2) | fall_transition | 33 | 0 | 25 | 2.52 | 2.266 | 0.6746 | 0.3373 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y | cell_rise | 33 | 0 | 70 | 2.52 | -2.303 | -0.7544 | 0.3772 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y | cell_fall | 33 | 0 | 70 | 2.52 | -3.597 | -1.164 | 0.5818 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y | rise_transition | 33 | 0 | 25 | 2.52 | 1.34 | 0.4771 | 0.2386 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y | fall_transition | 33 | 0 | 25 | 2.52 | 2.175 | 0.6709 | 0.3354 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (A1 * !A2 * B2) | cell_rise | 33 | 0 | 70 | 2.52 | -3.224 | -1.157 | 0.5787 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (A1 * !A2 * B2) | cell_fall | 33 | 0 | 160 | 14.4 | -2.087 | -1.958 | 0.4175 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (A1 * !A2 * B2) | rise_transition | 33 | 0 | 25 | 2.52 | 2.092 | 0.7535 | 0.3768 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (A1 * !A2 * B2) | fall_transition | 33 | 0 | 130 | 14.4 | 1.289 | 1.791 | 0.2578 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (!A1 * A2 * B2) | cell_rise | 33 | 0 | 70 | 2.52 | -2.904 | -1.081 | 0.5407 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (!A1 * A2 * B2) | cell_fall | 33 | 0 | 160 | 14.4 | -2.043 | -1.923 | 0.4086 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (!A1 * A2 * B2) | rise_transition | 33 | 0 | 25 | 2.52 | 1.977 | 0.7342 | 0.3671 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (!A1 * A2 * B2) | fall_transition | 33 | 0 | 130 | 14.4 | 1.288 | 1.81 | 0.2575 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (!A1 * !A2 * B2) | cell_rise | 33 | 0 | 70 | 2.52 | -3.85 | -1.213 | 0.6066 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (!A1 * !A2 * B2) | cell_fall | 33 | 0 | 160 | 14.4 | -2.07 | -1.94 | 0.4141 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (!A1 * !A2 * B2) | rise_transition | 33 | 0 | 130 | 2.52 | -1.923 | -0.947 | 0.3847 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (!A1 * !A2 * B2) | fall_transition | 33 | 0 | 130 | 14.4 | 1.282 | 1.782 | 0.2564 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y | cell_rise | 33 | 0 | 70 | 2.52 | -2.904 | -1.081 | 0.5407 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y | cell_fall | 33 | 0 | 160 | 14.4 | -2.043 | -1.923 | 0.4086 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y | rise_transition | 33 | 0 | 25 | 2.52 | 1.977 | 0.7342 | 0.3671 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y | fall_transition | 33 | 0 | 130 | 14.4 | 1.288 | 1.81 | 0.2575 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (A1 * !A2 * B1) | cell_rise | 33 | 0 | 70 | 2.52 | -3.56 | -1.24 | 0.62 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (A1 * !A2 * B1) | cell_fall | 33 | 0 | 70 | 2.52 | -4.217 | -1.274 | 0.6372 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (A1 * !A2 * B1) | rise_transition | 33 | 0 | 70 | 1.44 | -2.401 | -0.7988 | 0.3994 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (A1 * !A2 * B1) | fall_transition | 33 | 0 | 25 | 2.52 | 2.573 | 0.7154 | 0.3577 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (!A1 * A2 * B1) | cell_rise | 33 | 0 | 70 | 2.52 | -3.194 | -1.157 | 0.5785 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (!A1 * A2 * B1) | cell_fall | 33 | 0 | 70 | 2.52 | -4.156 | -1.274 | 0.6368 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (!A1 * A2 * B1) | rise_transition | 33 | 0 | 25 | 2.52 | 2.207 | 0.7911 | 0.3955 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (!A1 * A2 * B1) | fall_transition | 33 | 0 | 25 | 2.52 | 2.438 | 0.7164 | 0.3582 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (!A1 * !A2 * B1) | cell_rise | 33 | 0 | 70 | 2.52 | -4.15 | -1.269 | 0.6345 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (!A1 * !A2 * B1) | cell_fall | 33 | 0 | 70 | 2.52 | -4.176 | -1.26 | 0.6298 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (!A1 * !A2 * B1) | rise_transition | 33 | 0 | 130 | 2.52 | -2.027 | -0.9821 | 0.4053 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (!A1 * !A2 * B1) | fall_transition | 33 | 0 | 25 | 2.52 | 2.52 | 0.7025 | 0.3512 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y | cell_rise | 33 | 0 | 70 | 2.52 | -3.194 | -1.157 | 0.5785 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y | cell_fall | 33 | 0 | 70 | 2.52 | -4.156 | -1.274 | 0.6368 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y | rise_transition | 33 | 0 | 25 | 2.52 | 2.207 | 0.7911 | 0.3955 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y | fall_transition | 33 | 0 | 25 | 2.52 | 2.438 | 0.7164 | 0.3582 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | A->Y when !B | cell_rise | 33 | 0 | 70 | 1.44 | -1.329 | -0.5783 | 0.2659 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | A->Y when !B | cell_fall | 33 | 0 | 70 | 2.52 | -1.77 | -0.7084 | 0.3541 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | A->Y when !B | rise_transition | 33 | 0 | 160 | 2.52 | 0.3501 | 0.1834 | 0.07001 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | A->Y when !B | fall_transition | 33 | 0 | 160 | 14.4 | 0.4242 | 0.4445 | 0.08485 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | A->Y when B | cell_rise | 33 | 0 | 130 | 2.52 | -1.695 | -0.9471 | 0.3391 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | A->Y when B | cell_fall | 33 | 0 | 70 | 2.52 | -1.928 | -0.7003 | 0.3502 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | A->Y when B | rise_transition | 33 | 0 | 70 | 2.52 | 1.25 | 0.7242 | 0.25 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | A->Y when B | fall_transition | 33 | 0 | 70 | 2.52 | 1.189 | 0.5255 | 0.2379 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | B->Y when !A | cell_rise | 33 | 0 | 70 | 1.44 | -1.031 | -0.4304 | 0.2061 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | B->Y when !A | cell_fall | 33 | 0 | 70 | 2.52 | -1.986 | -0.8205 | 0.3972 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | B->Y when !A | rise_transition | 33 | 0 | 160 | 2.52 | 0.5398 | 0.2848 | 0.108 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | B->Y when !A | fall_transition | 33 | 0 | 25 | 1.44 | 1.101 | 0.1748 | 0.08739 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | B->Y when A | cell_rise | 33 | 0 | 130 | 2.52 | -1.847 | -1.011 | 0.3695 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | B->Y when A | cell_fall | 33 | 0 | 70 | 2.52 | -2.665 | -1.086 | 0.5329 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | B->Y when A | rise_transition | 33 | 0 | 70 | 2.52 | 1.417 | 0.8008 | 0.2834 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | B->Y when A | fall_transition | 33 | 0 | 25 | 2.52 | 1.988 | 0.781 | 0.3905 |
| XOR2xp5_ASAP7_75t_R | tt | sigma | A->Y when !B | ocv_sigma_cell_rise | 16 | 0 | 100 | 14.4 | 7.433 | 0.4102 | 0.615 |
| XOR2xp5_ASAP7_75t_R | tt | sigma | A->Y when !B | ocv_sigma_cell_fall | 16 | 0 | 100 | 14.4 | 3.997 | 0.14 | 0.2099 |
| XOR2xp5_ASAP7_75t_R | tt | sigma | A->Y when !B | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | -1.536 | -0.03195 | 0.0479 |
| XOR2xp5_ASAP7_75t_R | tt | sigma | A->Y when !B | ocv_sigma_fall_transition | 16 | 0 | 100 | 3.6 | -1.994 | -0.01791 | 0.02685 |
| XOR2xp5_ASAP7_75t_R | tt | sigma | A->Y when B | ocv_sigma_cell_rise | 16 | 0 | 160 | 14.4 | 3.896 | 0.2446 | 0.3668 |
| XOR2xp5_ASAP7_75t_R | tt | sigma | A->Y when B | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 6.413 | 0.3273 | 0.4907 |
| XOR2xp5_ASAP7_75t_R | tt | sigma | A->Y when B | ocv_sigma_rise_transition | 16 | 0 | 100 | 23.04 | -1.235 | -0.1518 | 0.2276 |
| XOR2xp5_ASAP7_75t_R | tt | sigma | A->Y when B | ocv_sigma_fall_transition | 16 | 0 | 100 | 3.6 | 8.729 | 0.08522 | 0.1278 |
| XOR2xp5_ASAP7_75t_R | tt | sigma | B->Y when !A | ocv_sigma_cell_rise | 16 | 0 | 100 | 14.4 | 7.171 | 0.3951 | 0.5923 |
| XOR2xp5_ASAP7_75t_R | tt | sigma | B->Y when !A | ocv_sigma_cell_fall | 16 | 0 | 100 | 14.4 | 4.276 | 0.1439 | 0.2158 |
| XOR2xp5_ASAP7_75t_R | tt | sigma | B->Y when !A | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | -2.127 | -0.04498 | 0.06744 |
| XOR2xp5_ASAP7_75t_R | tt | sigma | B->Y when !A | ocv_sigma_fall_transition | 16 | 0 | 100 | 3.6 | -3.74 | -0.0336 | 0.05037 |
| XOR2xp5_ASAP7_75t_R | tt | sigma | B->Y when A | ocv_sigma_cell_rise | 16 | 0 | 160 | 14.4 | 4.098 | 0.2565 | 0.3845 |
| XOR2xp5_ASAP7_75t_R | tt | sigma | B->Y when A | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 4.694 | 0.2595 | 0.3891 |
| XOR2xp5_ASAP7_75t_R | tt | sigma | B->Y when A | ocv_sigma_rise_transition | 16 | 0 | 100 | 23.04 | -1.269 | -0.1554 | 0.2331 |
| XOR2xp5_ASAP7_75t_R | tt | sigma | B->Y when A | ocv_sigma_fall_transition | 16 | 0 | 100 | 23.04 | -3.508 | -0.2781 | 0.4169 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | A->Y when !B | cell_rise | 16 | 0 | 100 | 1.44 | -2.575 | -1.759 | 0.515 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | A->Y when !B | cell_fall | 16 | 0 | 100 | 3.6 | -3.485 | -2.301 | 0.697 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | A->Y when !B | rise_transition | 16 | 0 | 160 | 3.6 | 0.2996 | 0.3491 | 0.05992 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | A->Y when !B | fall_transition | 16 | 0 | 100 | 3.6 | 0.4836 | 0.2304 | 0.09673 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | A->Y when B | cell_rise | 16 | 0 | 100 | 1.44 | -2.881 | -1.489 | 0.5761 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | A->Y when B | cell_fall | 16 | 0 | 100 | 1.44 | -3.061 | -1.382 | 0.6122 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | A->Y when B | rise_transition | 16 | 0 | 100 | 1.44 | 2.297 | 1.534 | 0.4594 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | A->Y when B | fall_transition | 16 | 0 | 100 | 3.6 | 2.655 | 2.296 | 0.531 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | B->Y when !A | cell_rise | 16 | 0 | 100 | 1.44 | -2.14 | -1.411 | 0.4279 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | B->Y when !A | cell_fall | 16 | 0 | 100 | 3.6 | -4.075 | -2.772 | 0.815 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | B->Y when !A | rise_transition | 16 | 0 | 100 | 1.44 | 0.2602 | 0.1478 | 0.05204 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | B->Y when !A | fall_transition | 16 | 0 | 100 | 1.44 | -1.061 | -0.2827 | 0.1414 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | B->Y when A | cell_rise | 16 | 0 | 100 | 1.44 | -2.969 | -1.499 | 0.5939 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | B->Y when A | cell_fall | 16 | 0 | 100 | 1.44 | -4.17 | -2.102 | 0.8341 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | B->Y when A | rise_transition | 16 | 0 | 100 | 1.44 | 2.559 | 1.662 | 0.5119 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | B->Y when A | fall_transition | 16 | 0 | 100 | 3.6 | 3.265 | 2.894 | 0.6531 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y when !B | cell_rise | 33 | 0 | 70 | 2.52 | -1.264 | -0.4702 | 0.2351 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y when !B | cell_fall | 33 | 0 | 70 | 2.52 | -1.612 | -0.4678 | 0.2339 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y when !B | rise_transition | 33 | 0 | 130 | 2.52 | 0.3863 | 0.1368 | 0.06842 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y when !B | fall_transition | 33 | 0 | 160 | 14.4 | 0.4959 | 0.3744 | 0.09918 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y | cell_rise | 33 | 0 | 160 | 2.52 | 2.082 | 0.9498 | 0.4164 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y | cell_fall | 33 | 0 | 160 | 2.52 | 4.907 | 1.794 | 0.8968 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y | rise_transition | 33 | 0 | 25 | 2.52 | 1.238 | 0.4548 | 0.2274 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y | fall_transition | 33 | 0 | 130 | 14.4 | 1.219 | 1.718 | 0.2438 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y when B | cell_rise | 33 | 0 | 70 | 2.52 | -2.293 | -0.7497 | 0.3749 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y when B | cell_fall | 33 | 0 | 160 | 14.4 | -1.882 | -1.783 | 0.3764 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y when B | rise_transition | 33 | 0 | 25 | 2.52 | 1.238 | 0.4548 | 0.2274 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y when B | fall_transition | 33 | 0 | 130 | 14.4 | 1.219 | 1.718 | 0.2438 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y when !A | cell_rise | 33 | 0 | 70 | 1.44 | -1.488 | -0.4428 | 0.2214 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y when !A | cell_fall | 33 | 0 | 70 | 2.52 | -1.758 | -0.5399 | 0.27 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y when !A | rise_transition | 33 | 0 | 70 | 1.44 | 0.9993 | 0.2346 | 0.1173 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y when !A | fall_transition | 33 | 0 | 160 | 14.4 | 0.4928 | 0.3722 | 0.09856 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y | cell_rise | 33 | 0 | 130 | 2.52 | 1.893 | 0.7681 | 0.3786 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y | cell_fall | 33 | 0 | 160 | 14.4 | -2.342 | -2.51 | 0.4684 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y | rise_transition | 33 | 0 | 25 | 1.44 | 3.693 | 0.8831 | 0.4416 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y | fall_transition | 33 | 0 | 25 | 2.52 | 2.277 | 0.6748 | 0.3374 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y when A | cell_rise | 33 | 0 | 70 | 2.52 | -2.479 | -0.7892 | 0.3946 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y when A | cell_fall | 33 | 0 | 70 | 2.52 | -3.799 | -1.206 | 0.6031 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y when A | rise_transition | 33 | 0 | 25 | 2.52 | 1.393 | 0.4946 | 0.2473 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y when A | fall_transition | 33 | 0 | 25 | 2.52 | 2.277 | 0.6748 | 0.3374 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y when (B * !C) | cell_rise | 33 | 0 | 130 | 2.52 | -2.318 | -1.437 | 0.4635 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y when (B * !C) | cell_fall | 33 | 0 | 70 | 2.52 | -2.976 | -1.185 | 0.5923 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y when (B * !C) | rise_transition | 33 | 0 | 25 | 1.44 | 2.287 | 0.7867 | 0.3933 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y when (B * !C) | fall_transition | 33 | 0 | 25 | 2.52 | 2.078 | 0.8268 | 0.4134 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y when (!B * C) | cell_rise | 33 | 0 | 130 | 2.52 | -2.516 | -1.524 | 0.5032 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y when (!B * C) | cell_fall | 33 | 0 | 70 | 2.52 | -2.686 | -1.1 | 0.5372 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y when (!B * C) | rise_transition | 33 | 0 | 25 | 1.44 | 2.162 | 0.7801 | 0.3901 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y when (!B * C) | fall_transition | 33 | 0 | 25 | 2.52 | 2.033 | 0.7912 | 0.3956 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y | cell_rise | 33 | 0 | 130 | 2.52 | -2.318 | -1.437 | 0.4635 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y | cell_fall | 33 | 0 | 70 | 2.52 | -2.686 | -1.1 | 0.5372 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y | rise_transition | 33 | 0 | 25 | 1.44 | 2.162 | 0.7801 | 0.3901 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y | fall_transition | 33 | 0 | 25 | 2.52 | 2.078 | 0.8268 | 0.4134 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y when (A * !C) | cell_rise | 33 | 0 | 130 | 2.52 | -2.089 | -1.348 | 0.4177 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y when (A * !C) | cell_fall | 33 | 0 | 130 | 2.52 | -1.776 | -0.8501 | 0.3553 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y when (A * !C) | rise_transition | 33 | 0 | 25 | 1.44 | 2.272 | 0.7963 | 0.3982 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y when (A * !C) | fall_transition | 33 | 0 | 70 | 2.52 | 1.464 | 0.631 | 0.2928 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y when (!A * C) | cell_rise | 33 | 0 | 70 | 2.52 | -1.656 | -0.7583 | 0.3311 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y when (!A * C) | cell_fall | 33 | 0 | 70 | 2.52 | -2.317 | -0.991 | 0.4634 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y when (!A * C) | rise_transition | 33 | 0 | 70 | 1.44 | 1.764 | 0.7042 | 0.3521 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y when (!A * C) | fall_transition | 33 | 0 | 25 | 2.52 | 1.925 | 0.7545 | 0.3773 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y | cell_rise | 33 | 0 | 130 | 2.52 | -2.089 | -1.348 | 0.4177 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y | cell_fall | 33 | 0 | 70 | 2.52 | -2.317 | -0.991 | 0.4634 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y | rise_transition | 33 | 0 | 25 | 1.44 | 2.272 | 0.7963 | 0.3982 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y | fall_transition | 33 | 0 | 160 | 14.4 | 2.346 | 4.583 | 0.4692 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y when (A * !B) | cell_rise | 33 | 0 | 130 | 2.52 | -1.578 | -0.9051 | 0.3156 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y when (A * !B) | cell_fall | 33 | 0 | 70 | 2.52 | -1.732 | -0.6623 | 0.3311 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y when (A * !B) | rise_transition | 33 | 0 | 70 | 2.52 | 1.266 | 0.7332 | 0.2532 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y when (A * !B) | fall_transition | 33 | 0 | 70 | 2.52 | 1.264 | 0.5409 | 0.2527 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y when (!A * B) | cell_rise | 33 | 0 | 130 | 2.52 | -1.584 | -0.9193 | 0.3168 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y when (!A * B) | cell_fall | 33 | 0 | 70 | 2.52 | -1.786 | -0.6695 | 0.3348 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y when (!A * B) | rise_transition | 33 | 0 | 70 | 1.44 | 1.419 | 0.5526 | 0.2763 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y when (!A * B) | fall_transition | 33 | 0 | 70 | 2.52 | 1.203 | 0.5307 | 0.2406 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y | cell_rise | 33 | 0 | 130 | 2.52 | -1.584 | -0.9193 | 0.3168 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y | cell_fall | 33 | 0 | 70 | 2.52 | -1.732 | -0.6623 | 0.3311 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y | rise_transition | 33 | 0 | 70 | 2.52 | 1.266 | 0.7332 | 0.2532 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y | fall_transition | 33 | 0 | 160 | 14.4 | 1.253 | 2.441 | 0.2506 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | A->Y when (B * !C) | ocv_sigma_cell_rise | 16 | 0 | 100 | 3.6 | 11.19 | 0.2905 | 0.4355 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | A->Y when (B * !C) | ocv_sigma_cell_fall | 16 | 0 | 100 | 5.76 | 9.604 | 0.2667 | 0.3998 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | A->Y when (B * !C) | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 30.01 | 0.3005 | 0.4506 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | A->Y when (B * !C) | ocv_sigma_fall_transition | 16 | 0 | 100 | 23.04 | -3.656 | -0.2935 | 0.44 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | A->Y when (!B * C) | ocv_sigma_cell_rise | 16 | 0 | 100 | 3.6 | 11.03 | 0.2839 | 0.4256 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | A->Y when (!B * C) | ocv_sigma_cell_fall | 16 | 0 | 100 | 5.76 | 9.078 | 0.2544 | 0.3814 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | A->Y when (!B * C) | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 29.17 | 0.3015 | 0.452 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | A->Y when (!B * C) | ocv_sigma_fall_transition | 16 | 0 | 100 | 23.04 | -3.716 | -0.2986 | 0.4476 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_cell_rise | 16 | 0 | 100 | 3.6 | 11.19 | 0.2905 | 0.4355 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_cell_fall | 16 | 0 | 100 | 5.76 | 9.078 | 0.2544 | 0.3814 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 29.17 | 0.3015 | 0.452 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_fall_transition | 16 | 0 | 100 | 23.04 | -3.656 | -0.2935 | 0.44 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | B->Y when (A * !C) | ocv_sigma_cell_rise | 16 | 0 | 100 | 3.6 | 11.24 | 0.2977 | 0.4463 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | B->Y when (A * !C) | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 6.572 | 0.3415 | 0.512 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | B->Y when (A * !C) | ocv_sigma_rise_transition | 16 | 0 | 100 | 3.6 | 21.49 | 0.2917 | 0.4374 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | B->Y when (A * !C) | ocv_sigma_fall_transition | 16 | 0 | 100 | 23.04 | -0.9301 | -0.07489 | 0.1123 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | B->Y when (!A * C) | ocv_sigma_cell_rise | 16 | 0 | 160 | 14.4 | 4.522 | 0.2891 | 0.4334 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | B->Y when (!A * C) | ocv_sigma_cell_fall | 16 | 0 | 100 | 5.76 | 8.388 | 0.2397 | 0.3593 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | B->Y when (!A * C) | ocv_sigma_rise_transition | 16 | 0 | 100 | 23.04 | -1.288 | -0.1591 | 0.2385 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | B->Y when (!A * C) | ocv_sigma_fall_transition | 16 | 0 | 100 | 23.04 | -3.792 | -0.3039 | 0.4556 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | B->Y | ocv_sigma_cell_rise | 16 | 0 | 100 | 3.6 | 11.24 | 0.2977 | 0.4463 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | B->Y | ocv_sigma_cell_fall | 16 | 0 | 100 | 5.76 | 8.388 | 0.2397 | 0.3593 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | B->Y | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 28.39 | 0.2878 | 0.4315 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | B->Y | ocv_sigma_fall_transition | 16 | 0 | 160 | 14.4 | 9.25 | 0.3679 | 0.5516 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | C->Y when (A * !B) | ocv_sigma_cell_rise | 16 | 0 | 160 | 14.4 | 3.79 | 0.24 | 0.3598 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | C->Y when (A * !B) | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 6.33 | 0.3291 | 0.4934 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | C->Y when (A * !B) | ocv_sigma_rise_transition | 16 | 0 | 100 | 23.04 | -1.225 | -0.1508 | 0.2261 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | C->Y when (A * !B) | ocv_sigma_fall_transition | 16 | 0 | 100 | 23.04 | -0.975 | -0.07861 | 0.1178 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | C->Y when (!A * B) | ocv_sigma_cell_rise | 16 | 0 | 160 | 14.4 | 3.853 | 0.2462 | 0.3692 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | C->Y when (!A * B) | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 6.312 | 0.325 | 0.4872 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | C->Y when (!A * B) | ocv_sigma_rise_transition | 16 | 0 | 100 | 23.04 | -1.23 | -0.1517 | 0.2274 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | C->Y when (!A * B) | ocv_sigma_fall_transition | 16 | 0 | 100 | 3.6 | 8.737 | 0.08724 | 0.1308 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | C->Y | ocv_sigma_cell_rise | 16 | 0 | 160 | 14.4 | 3.853 | 0.2462 | 0.3692 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | C->Y | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 6.33 | 0.3291 | 0.4934 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | C->Y | ocv_sigma_rise_transition | 16 | 0 | 100 | 23.04 | -1.23 | -0.1517 | 0.2274 |
| MAJIxp5_ASAP7_75t_R | tt | sigma | C->Y | ocv_sigma_fall_transition | 16 | 0 | 100 | 3.6 | 8.737 | 0.08724 | 0.1308 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y when (B * !C) | cell_rise | 16 | 0 | 100 | 1.44 | -3.416 | -1.906 | 0.6832 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y when (B * !C) | cell_fall | 16 | 0 | 100 | 1.44 | -4.313 | -2.094 | 0.8626 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y when (B * !C) | rise_transition | 16 | 0 | 100 | 3.6 | 3.061 | 3.782 | 0.6123 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y when (B * !C) | fall_transition | 16 | 0 | 100 | 3.6 | 3.529 | 3.132 | 0.7058 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y when (!B * C) | cell_rise | 16 | 0 | 100 | 1.44 | -3.583 | -1.945 | 0.7166 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y when (!B * C) | cell_fall | 16 | 0 | 100 | 1.44 | -4.151 | -2.091 | 0.8303 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y when (!B * C) | rise_transition | 16 | 0 | 100 | 3.6 | 3.084 | 3.884 | 0.6168 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y when (!B * C) | fall_transition | 16 | 0 | 100 | 3.6 | 3.463 | 3.035 | 0.6926 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y | cell_rise | 16 | 0 | 100 | 1.44 | -3.416 | -1.906 | 0.6832 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y | cell_fall | 16 | 0 | 100 | 1.44 | -4.151 | -2.091 | 0.8303 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y | rise_transition | 16 | 0 | 100 | 3.6 | 3.084 | 3.884 | 0.6168 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y | fall_transition | 16 | 0 | 100 | 3.6 | 3.529 | 3.132 | 0.7058 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y when (A * !C) | cell_rise | 16 | 0 | 100 | 1.44 | -2.713 | -1.622 | 0.5426 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y when (A * !C) | cell_fall | 16 | 0 | 100 | 1.44 | -2.848 | -1.346 | 0.5696 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y when (A * !C) | rise_transition | 16 | 0 | 100 | 3.6 | 3.076 | 3.823 | 0.6153 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y when (A * !C) | fall_transition | 16 | 0 | 100 | 1.44 | 2.851 | 1.306 | 0.5702 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y when (!A * C) | cell_rise | 16 | 0 | 100 | 1.44 | -3.137 | -1.703 | 0.6274 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y when (!A * C) | cell_fall | 16 | 0 | 100 | 1.44 | -3.572 | -1.914 | 0.7143 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y when (!A * C) | rise_transition | 16 | 0 | 100 | 1.44 | 3.399 | 2.196 | 0.6798 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y when (!A * C) | fall_transition | 16 | 0 | 100 | 3.6 | 3.66 | 3.21 | 0.732 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y | cell_rise | 16 | 0 | 100 | 1.44 | -2.713 | -1.622 | 0.5426 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y | cell_fall | 16 | 0 | 100 | 1.44 | -3.572 | -1.914 | 0.7143 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y | rise_transition | 16 | 0 | 100 | 3.6 | 3.076 | 3.823 | 0.6153 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y | fall_transition | 16 | 0 | 100 | 3.6 | 3.66 | 3.21 | 0.732 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y when (A * !B) | cell_rise | 16 | 0 | 100 | 1.44 | -2.694 | -1.455 | 0.5389 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y when (A * !B) | cell_fall | 16 | 0 | 100 | 1.44 | -2.984 | -1.436 | 0.5969 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y when (A * !B) | rise_transition | 16 | 0 | 100 | 1.44 | 2.41 | 1.61 | 0.4821 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y when (A * !B) | fall_transition | 16 | 0 | 100 | 1.44 | 2.837 | 1.291 | 0.5674 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y when (!A * B) | cell_rise | 16 | 0 | 100 | 1.44 | -3.04 | -1.673 | 0.6079 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y when (!A * B) | cell_fall | 16 | 0 | 100 | 1.44 | -2.824 | -1.327 | 0.5648 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y when (!A * B) | rise_transition | 16 | 0 | 100 | 1.44 | 2.982 | 1.882 | 0.5964 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y when (!A * B) | fall_transition | 16 | 0 | 100 | 3.6 | 2.584 | 2.243 | 0.5168 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y | cell_rise | 16 | 0 | 100 | 1.44 | -3.04 | -1.673 | 0.6079 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y | cell_fall | 16 | 0 | 100 | 1.44 | -2.984 | -1.436 | 0.5969 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y | rise_transition | 16 | 0 | 100 | 1.44 | 2.41 | 1.61 | 0.4821 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y | fall_transition | 16 | 0 | 100 | 3.6 | 2.584 | 2.243 | 0.5168 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y when (B * !C) | cell_rise | 33 | 0 | 70 | 2.52 | -3.13 | -1.148 | 0.574 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y when (B * !C) | cell_fall | 33 | 0 | 70 | 2.52 | -4.127 | -1.277 | 0.6384 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y when (B * !C) | rise_transition | 33 | 0 | 25 | 2.52 | 2.23 | 0.8158 | 0.4079 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y when (B * !C) | fall_transition | 33 | 0 | 25 | 2.52 | 2.425 | 0.7342 | 0.3671 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y when (!B * C) | cell_rise | 33 | 0 | 70 | 2.52 | -3.407 | -1.212 | 0.6059 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y when (!B * C) | cell_fall | 33 | 0 | 70 | 2.52 | -3.862 | -1.232 | 0.616 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y when (!B * C) | rise_transition | 33 | 0 | 25 | 2.52 | 2.166 | 0.8195 | 0.4098 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y when (!B * C) | fall_transition | 33 | 0 | 25 | 2.52 | 2.49 | 0.7321 | 0.366 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y | cell_rise | 33 | 0 | 70 | 2.52 | -3.13 | -1.148 | 0.574 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y | cell_fall | 33 | 0 | 70 | 2.52 | -3.862 | -1.232 | 0.616 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y | rise_transition | 33 | 0 | 25 | 2.52 | 2.166 | 0.8195 | 0.4098 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y | fall_transition | 33 | 0 | 25 | 2.52 | 2.425 | 0.7342 | 0.3671 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y when (A * !C) | cell_rise | 33 | 0 | 70 | 2.52 | -2.778 | -1.061 | 0.5304 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y when (A * !C) | cell_fall | 33 | 0 | 160 | 14.4 | -2.028 | -1.951 | 0.4055 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y when (A * !C) | rise_transition | 33 | 0 | 25 | 2.52 | 2.321 | 0.8512 | 0.4256 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y when (A * !C) | fall_transition | 33 | 0 | 70 | 3.6 | 1.355 | 0.5907 | 0.2709 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y when (!A * C) | cell_rise | 33 | 0 | 130 | 2.52 | -1.884 | -0.7796 | 0.3769 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y when (!A * C) | cell_fall | 33 | 0 | 70 | 2.52 | -3.523 | -1.173 | 0.5863 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y when (!A * C) | rise_transition | 33 | 0 | 70 | 1.44 | -1.904 | -0.6063 | 0.3032 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y when (!A * C) | fall_transition | 33 | 0 | 25 | 2.52 | 2.74 | 0.8019 | 0.4009 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y | cell_rise | 33 | 0 | 70 | 2.52 | -2.778 | -1.061 | 0.5304 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y | cell_fall | 33 | 0 | 70 | 2.52 | -3.523 | -1.173 | 0.5863 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y | rise_transition | 33 | 0 | 160 | 14.4 | 2.207 | 4.037 | 0.4414 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y | fall_transition | 33 | 0 | 130 | 14.4 | 2.397 | 3.44 | 0.4794 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y when (A * !B) | cell_rise | 33 | 0 | 70 | 2.52 | -2.168 | -0.7276 | 0.3638 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y when (A * !B) | cell_fall | 33 | 0 | 160 | 14.4 | -1.77 | -1.707 | 0.3541 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y when (A * !B) | rise_transition | 33 | 0 | 25 | 2.52 | 1.212 | 0.4464 | 0.2232 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y when (A * !B) | fall_transition | 33 | 0 | 130 | 14.4 | 1.143 | 1.627 | 0.2285 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y when (!A * B) | cell_rise | 33 | 0 | 70 | 2.52 | -2.218 | -0.754 | 0.377 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y when (!A * B) | cell_fall | 33 | 0 | 160 | 14.4 | -1.846 | -1.763 | 0.3693 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y when (!A * B) | rise_transition | 33 | 0 | 25 | 2.52 | 1.19 | 0.4319 | 0.216 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y when (!A * B) | fall_transition | 33 | 0 | 130 | 14.4 | 1.2 | 1.689 | 0.2401 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y | cell_rise | 33 | 0 | 70 | 2.52 | -2.218 | -0.754 | 0.377 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y | cell_fall | 33 | 0 | 160 | 14.4 | -1.77 | -1.707 | 0.3541 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y | rise_transition | 33 | 0 | 160 | 14.4 | 1.135 | 2.064 | 0.2271 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y | fall_transition | 33 | 0 | 130 | 14.4 | 1.277 | 1.818 | 0.2554 |
| BUFx8_ASAP7_75t_R | tt | NLDM | A->Y | cell_rise | 16 | 0 | 100 | 11.52 | -3.784 | -2.034 | 0.7567 |
| BUFx8_ASAP7_75t_R | tt | NLDM | A->Y | cell_fall | 16 | 0 | 100 | 28.8 | -3.871 | -2.594 | 0.7743 |
| BUFx8_ASAP7_75t_R | tt | NLDM | A->Y | rise_transition | 16 | 0 | 100 | 28.8 | 1.45 | 0.6014 | 0.29 |
| BUFx8_ASAP7_75t_R | tt | NLDM | A->Y | fall_transition | 16 | 0 | 100 | 28.8 | 1.829 | 0.6462 | 0.3231 |
| BUFx8_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_cell_rise | 16 | 0 | 100 | 115.2 | 5.233 | 0.126 | 0.1889 |
| BUFx8_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_cell_fall | 16 | 0 | 100 | 115.2 | 5.839 | 0.138 | 0.2069 |
| BUFx8_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_rise_transition | 16 | 0 | 100 | 11.52 | 20.73 | 0.02859 | 0.04287 |
| BUFx8_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_fall_transition | 16 | 0 | 100 | 11.52 | 79.89 | 0.07346 | 0.1101 |
| BUFx8_ASAP7_75t_R | ss | NLDM | A->Y | cell_rise | 16 | 0 | 100 | 28.8 | -2.446 | -2.109 | 0.4892 |
| BUFx8_ASAP7_75t_R | ss | NLDM | A->Y | cell_fall | 16 | 0 | 100 | 28.8 | -2.416 | -2.144 | 0.4832 |
| BUFx8_ASAP7_75t_R | ss | NLDM | A->Y | rise_transition | 16 | 0 | 100 | 11.52 | 2.24 | 0.7473 | 0.3737 |
| BUFx8_ASAP7_75t_R | ss | NLDM | A->Y | fall_transition | 16 | 0 | 100 | 11.52 | 3.734 | 1.124 | 0.5622 |
| BUFx8_ASAP7_75t_R | ff | NLDM | A->Y | cell_rise | 16 | 0 | 100 | 28.8 | -4.361 | -2.097 | 0.8723 |
| BUFx8_ASAP7_75t_R | ff | NLDM | A->Y | cell_fall | 16 | 0 | 100 | 28.8 | -4.574 | -2.359 | 0.9149 |
| BUFx8_ASAP7_75t_R | ff | NLDM | A->Y | rise_transition | 16 | 0 | 160 | 28.8 | 1.204 | 0.3787 | 0.1894 |
| BUFx8_ASAP7_75t_R | ff | NLDM | A->Y | fall_transition | 16 | 0 | 160 | 115.2 | 0.8621 | 0.7338 | 0.1724 |
| NAND2xp33_ASAP7_75t_R | tt | NLDM | A->Y | cell_rise | 23 | 0 | 160 | 3.6 | -2.653 | -2.68 | 0.5306 |
| NAND2xp33_ASAP7_75t_R | tt | NLDM | A->Y | cell_fall | 23 | 0 | 160 | 3.6 | -3.178 | -2.264 | 0.6356 |
| NAND2xp33_ASAP7_75t_R | tt | NLDM | A->Y | rise_transition | 23 | 0 | 70 | 3.6 | 2.002 | 2.103 | 0.4005 |
| NAND2xp33_ASAP7_75t_R | tt | NLDM | A->Y | fall_transition | 23 | 0 | 70 | 3.6 | 1.674 | 1.245 | 0.3347 |
| NAND2xp33_ASAP7_75t_R | tt | NLDM | B->Y | cell_rise | 23 | 0 | 160 | 3.6 | -3.111 | -3.108 | 0.6222 |
| NAND2xp33_ASAP7_75t_R | tt | NLDM | B->Y | cell_fall | 23 | 0 | 160 | 3.6 | -4.76 | -3.862 | 0.952 |
| NAND2xp33_ASAP7_75t_R | tt | NLDM | B->Y | rise_transition | 23 | 0 | 70 | 3.6 | 2.175 | 2.24 | 0.4351 |
| NAND2xp33_ASAP7_75t_R | tt | NLDM | B->Y | fall_transition | 23 | 0 | 70 | 3.6 | 2.392 | 1.813 | 0.4783 |
| NAND2xp33_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_cell_rise | 16 | 0 | 160 | 3.6 | 8.977 | 0.6511 | 0.9761 |
| NAND2xp33_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 4.481 | 0.3536 | 0.5302 |
| NAND2xp33_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 9.477 | 0.3846 | 0.5766 |
| NAND2xp33_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_fall_transition | 16 | 0 | 160 | 3.6 | 9.98 | 0.1504 | 0.2254 |
| NAND2xp33_ASAP7_75t_R | tt | sigma | B->Y | ocv_sigma_cell_rise | 16 | 0 | 160 | 3.6 | 9.128 | 0.6572 | 0.9853 |
| NAND2xp33_ASAP7_75t_R | tt | sigma | B->Y | ocv_sigma_cell_fall | 16 | 0 | 100 | 3.6 | 11.69 | 0.3836 | 0.5752 |
| NAND2xp33_ASAP7_75t_R | tt | sigma | B->Y | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 11.03 | 0.429 | 0.6431 |
| NAND2xp33_ASAP7_75t_R | tt | sigma | B->Y | ocv_sigma_fall_transition | 16 | 0 | 160 | 3.6 | 41.19 | 0.3539 | 0.5306 |
| NAND2xp33_ASAP7_75t_R | ss | NLDM | A->Y | cell_rise | 16 | 0 | 100 | 1.44 | -0.7591 | -0.5224 | 0.1518 |
| NAND2xp33_ASAP7_75t_R | ss | NLDM | A->Y | cell_fall | 16 | 0 | 100 | 1.44 | -2.642 | -1.341 | 0.5283 |
| NAND2xp33_ASAP7_75t_R | ss | NLDM | A->Y | rise_transition | 16 | 0 | 100 | 3.6 | 2.552 | 4.379 | 0.5105 |
| NAND2xp33_ASAP7_75t_R | ss | NLDM | A->Y | fall_transition | 16 | 0 | 100 | 1.44 | 2.726 | 1.539 | 0.5453 |
| NAND2xp33_ASAP7_75t_R | ss | NLDM | B->Y | cell_rise | 16 | 0 | 100 | 1.44 | -0.955 | -0.6438 | 0.191 |
| NAND2xp33_ASAP7_75t_R | ss | NLDM | B->Y | cell_fall | 16 | 0 | 100 | 1.44 | -3.485 | -1.94 | 0.697 |
| NAND2xp33_ASAP7_75t_R | ss | NLDM | B->Y | rise_transition | 16 | 0 | 100 | 3.6 | 2.722 | 4.584 | 0.5444 |
| NAND2xp33_ASAP7_75t_R | ss | NLDM | B->Y | fall_transition | 16 | 0 | 100 | 3.6 | 3.413 | 3.958 | 0.6826 |
| NAND2xp33_ASAP7_75t_R | ff | NLDM | A->Y | cell_rise | 33 | 0 | 130 | 2.52 | -2.327 | -1.419 | 0.4654 |
| NAND2xp33_ASAP7_75t_R | ff | NLDM | A->Y | cell_fall | 33 | 0 | 130 | 2.52 | -2.523 | -0.9826 | 0.4913 |
| NAND2xp33_ASAP7_75t_R | ff | NLDM | A->Y | rise_transition | 33 | 0 | 70 | 2.52 | 1.449 | 0.8257 | 0.2897 |
| NAND2xp33_ASAP7_75t_R | ff | NLDM | A->Y | fall_transition | 33 | 0 | 25 | 2.52 | 1.188 | 0.4452 | 0.2226 |
| NAND2xp33_ASAP7_75t_R | ff | NLDM | B->Y | cell_rise | 33 | 0 | 130 | 2.52 | -2.568 | -1.529 | 0.5137 |
| NAND2xp33_ASAP7_75t_R | ff | NLDM | B->Y | cell_fall | 33 | 0 | 70 | 2.52 | -3.885 | -1.41 | 0.7051 |
| NAND2xp33_ASAP7_75t_R | ff | NLDM | B->Y | rise_transition | 33 | 0 | 25 | 2.52 | 1.629 | 0.7952 | 0.3258 |
| NAND2xp33_ASAP7_75t_R | ff | NLDM | B->Y | fall_transition | 33 | 0 | 25 | 2.52 | 2.096 | 0.7916 | 0.3958 |
| INVx1_ASAP7_75t_L | tt | NLDM | A->Y | cell_rise | 33 | 0 | 160 | 14.4 | -3.818 | -3.586 | 0.7636 |
| INVx1_ASAP7_75t_L | tt | NLDM | A->Y | cell_fall | 33 | 0 | 160 | 14.4 | -4.98 | -4.1 | 0.9961 |
| INVx1_ASAP7_75t_L | tt | NLDM | A->Y | rise_transition | 33 | 0 | 130 | 2.52 | -1.975 | -0.9002 | 0.395 |
| INVx1_ASAP7_75t_L | tt | NLDM | A->Y | fall_transition | 33 | 0 | 70 | 14.4 | 2.185 | 2.006 | 0.437 |
| INVx1_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_cell_rise | 16 | 0 | 160 | 14.4 | 6.094 | 0.2354 | 0.353 |
| INVx1_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_cell_fall | 16 | 0 | 100 | 14.4 | 9.178 | 0.2425 | 0.3636 |
| INVx1_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_rise_transition | 16 | 0 | 160 | 14.4 | 14.27 | 0.2631 | 0.3945 |
| INVx1_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_fall_transition | 16 | 0 | 160 | 14.4 | 38.64 | 0.2912 | 0.4366 |
| INVx1_ASAP7_75t_L | ss | NLDM | A->Y | cell_rise | 33 | 0 | 70 | 2.52 | -4.011 | -1.358 | 0.6789 |
| INVx1_ASAP7_75t_L | ss | NLDM | A->Y | cell_fall | 33 | 0 | 70 | 2.52 | -4.506 | -1.339 | 0.6696 |
| INVx1_ASAP7_75t_L | ss | NLDM | A->Y | rise_transition | 33 | 0 | 25 | 2.52 | 2.447 | 0.8467 | 0.4234 |
| INVx1_ASAP7_75t_L | ss | NLDM | A->Y | fall_transition | 33 | 0 | 130 | 14.4 | 2.044 | 2.787 | 0.4088 |
| INVx1_ASAP7_75t_L | ff | NLDM | A->Y | cell_rise | 43 | 0 | 130 | 10.08 | -2.536 | -1.391 | 0.5073 |
| INVx1_ASAP7_75t_L | ff | NLDM | A->Y | cell_fall | 43 | 0 | 70 | 10.08 | -3.327 | -1.262 | 0.6308 |
| INVx1_ASAP7_75t_L | ff | NLDM | A->Y | rise_transition | 43 | 0 | 70 | 2.52 | -2.497 | -0.6894 | 0.3447 |
| INVx1_ASAP7_75t_L | ff | NLDM | A->Y | fall_transition | 43 | 0 | 25 | 10.08 | 1.676 | 0.7939 | 0.3352 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | A->Y | cell_rise | 33 | 0 | 70 | 2.52 | -3.603 | -1.223 | 0.6113 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | A->Y | cell_fall | 33 | 0 | 70 | 2.52 | -3.185 | -1.16 | 0.5798 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | A->Y | rise_transition | 33 | 0 | 25 | 2.52 | 2.324 | 0.7827 | 0.3914 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | A->Y | fall_transition | 33 | 0 | 25 | 2.52 | 1.758 | 0.8076 | 0.3516 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | B->Y | cell_rise | 33 | 0 | 70 | 2.52 | -3.241 | -1.133 | 0.5667 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | B->Y | cell_fall | 33 | 0 | 130 | 2.52 | -2.087 | -0.8268 | 0.4134 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | B->Y | rise_transition | 33 | 0 | 25 | 2.52 | 2.089 | 0.7372 | 0.3686 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | B->Y | fall_transition | 33 | 0 | 25 | 2.52 | 1.114 | 0.5101 | 0.2228 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | C->Y | cell_rise | 33 | 0 | 70 | 2.52 | -2.944 | -1.06 | 0.53 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | C->Y | cell_fall | 33 | 0 | 130 | 2.52 | -1.625 | -0.5386 | 0.2693 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | C->Y | rise_transition | 33 | 0 | 25 | 2.52 | 1.983 | 0.7287 | 0.3644 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | C->Y | fall_transition | 33 | 0 | 70 | 2.52 | 1.103 | 0.5503 | 0.2207 |
| NAND3xp33_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_cell_rise | 16 | 0 | 160 | 14.4 | 7.099 | 0.3951 | 0.5923 |
| NAND3xp33_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 5.644 | 0.2728 | 0.4091 |
| NAND3xp33_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_rise_transition | 16 | 0 | 100 | 3.6 | 50.82 | 0.2803 | 0.4202 |
| NAND3xp33_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_fall_transition | 16 | 0 | 100 | 23.04 | -3.304 | -0.1845 | 0.2766 |
| NAND3xp33_ASAP7_75t_L | tt | sigma | B->Y | ocv_sigma_cell_rise | 16 | 0 | 160 | 14.4 | 6.669 | 0.3729 | 0.5591 |
| NAND3xp33_ASAP7_75t_L | tt | sigma | B->Y | ocv_sigma_cell_fall | 16 | 0 | 100 | 14.4 | 7.267 | 0.265 | 0.3973 |
| NAND3xp33_ASAP7_75t_L | tt | sigma | B->Y | ocv_sigma_rise_transition | 16 | 0 | 100 | 3.6 | 48.36 | 0.2859 | 0.4287 |
| NAND3xp33_ASAP7_75t_L | tt | sigma | B->Y | ocv_sigma_fall_transition | 16 | 0 | 160 | 3.6 | 52.35 | 0.2248 | 0.3371 |
| NAND3xp33_ASAP7_75t_L | tt | sigma | C->Y | ocv_sigma_cell_rise | 16 | 0 | 160 | 14.4 | 6.264 | 0.3523 | 0.5282 |
| NAND3xp33_ASAP7_75t_L | tt | sigma | C->Y | ocv_sigma_cell_fall | 16 | 0 | 100 | 14.4 | 7.179 | 0.2572 | 0.3857 |
| NAND3xp33_ASAP7_75t_L | tt | sigma | C->Y | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 128.3 | 0.3417 | 0.5123 |
| NAND3xp33_ASAP7_75t_L | tt | sigma | C->Y | ocv_sigma_fall_transition | 16 | 0 | 160 | 3.6 | 64.7 | 0.3752 | 0.5625 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | A->Y | cell_rise | 33 | 0 | 130 | 2.52 | -2.538 | -1.435 | 0.5077 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | A->Y | cell_fall | 33 | 0 | 130 | 2.52 | -2.321 | -1.388 | 0.4642 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | A->Y | rise_transition | 33 | 0 | 25 | 1.44 | 2.368 | 0.7817 | 0.3908 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | A->Y | fall_transition | 33 | 0 | 25 | 1.44 | 1.779 | 0.7544 | 0.3557 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | B->Y | cell_rise | 33 | 0 | 130 | 2.52 | -2.285 | -1.327 | 0.4569 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | B->Y | cell_fall | 33 | 0 | 130 | 2.52 | -1.7 | -0.9191 | 0.3399 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | B->Y | rise_transition | 33 | 0 | 25 | 1.44 | 2.094 | 0.7362 | 0.3681 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | B->Y | fall_transition | 33 | 0 | 70 | 2.52 | 1.453 | 1.029 | 0.2905 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | C->Y | cell_rise | 33 | 0 | 130 | 2.52 | -2.089 | -1.247 | 0.4178 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | C->Y | cell_fall | 33 | 0 | 130 | 2.52 | -1.284 | -0.6155 | 0.2569 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | C->Y | rise_transition | 33 | 0 | 25 | 1.44 | 1.893 | 0.7035 | 0.3517 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | C->Y | fall_transition | 33 | 0 | 70 | 1.44 | 1.448 | 0.6792 | 0.2896 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | A->Y | cell_rise | 33 | 0 | 160 | 14.4 | -3.538 | -3.281 | 0.7076 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | A->Y | cell_fall | 33 | 0 | 70 | 2.52 | -3.632 | -1.028 | 0.5141 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | A->Y | rise_transition | 33 | 0 | 70 | 14.4 | 1.698 | 2.044 | 0.3396 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | A->Y | fall_transition | 33 | 0 | 70 | 1.44 | -1.944 | -0.6664 | 0.3332 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | B->Y | cell_rise | 33 | 0 | 160 | 14.4 | -3.235 | -3.026 | 0.647 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | B->Y | cell_fall | 33 | 0 | 160 | 14.4 | -1.775 | -1.73 | 0.355 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | B->Y | rise_transition | 33 | 0 | 70 | 14.4 | 1.642 | 2.007 | 0.3283 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | B->Y | fall_transition | 33 | 0 | 25 | 2.52 | 1.431 | 0.5101 | 0.2551 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | C->Y | cell_rise | 33 | 0 | 160 | 14.4 | -2.96 | -2.794 | 0.592 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | C->Y | cell_fall | 33 | 0 | 160 | 14.4 | -1.177 | -1.012 | 0.2354 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | C->Y | rise_transition | 33 | 0 | 70 | 14.4 | 1.623 | 2.005 | 0.3246 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | C->Y | fall_transition | 33 | 0 | 160 | 14.4 | 1.124 | 1.988 | 0.2249 |
| BUFx8_ASAP7_75t_L | tt | NLDM | A->Y | cell_rise | 16 | 0 | 100 | 11.52 | -4.097 | -1.665 | 0.8193 |
| BUFx8_ASAP7_75t_L | tt | NLDM | A->Y | cell_fall | 16 | 0 | 100 | 28.8 | -4.233 | -2.258 | 0.8466 |
| BUFx8_ASAP7_75t_L | tt | NLDM | A->Y | rise_transition | 16 | 0 | 160 | 28.8 | 1.237 | 0.47 | 0.235 |
| BUFx8_ASAP7_75t_L | tt | NLDM | A->Y | fall_transition | 16 | 0 | 160 | 115.2 | 0.9374 | 0.9332 | 0.1875 |
| BUFx8_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_cell_rise | 16 | 0 | 25 | 115.2 | 6.522 | 0.05923 | 0.08881 |
| BUFx8_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_cell_fall | 16 | 0 | 25 | 115.2 | 3.983 | 0.03682 | 0.0552 |
| BUFx8_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_rise_transition | 16 | 0 | 160 | 28.8 | 11.62 | 0.02436 | 0.03653 |
| BUFx8_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_fall_transition | 16 | 0 | 100 | 28.8 | 46.12 | 0.06641 | 0.09956 |
| BUFx8_ASAP7_75t_L | ss | NLDM | A->Y | cell_rise | 16 | 0 | 100 | 11.52 | -3.657 | -1.957 | 0.7314 |
| BUFx8_ASAP7_75t_L | ss | NLDM | A->Y | cell_fall | 16 | 0 | 100 | 28.8 | -3.692 | -2.56 | 0.7384 |
| BUFx8_ASAP7_75t_L | ss | NLDM | A->Y | rise_transition | 16 | 0 | 100 | 28.8 | 1.442 | 0.7748 | 0.2884 |
| BUFx8_ASAP7_75t_L | ss | NLDM | A->Y | fall_transition | 16 | 0 | 100 | 28.8 | 1.736 | 0.7654 | 0.3472 |
| BUFx8_ASAP7_75t_L | ff | NLDM | A->Y | cell_rise | 16 | 0 | 100 | 28.8 | -4.061 | -1.523 | 0.7615 |
| BUFx8_ASAP7_75t_L | ff | NLDM | A->Y | cell_fall | 16 | 0 | 100 | 28.8 | -3.889 | -1.637 | 0.7778 |
| BUFx8_ASAP7_75t_L | ff | NLDM | A->Y | rise_transition | 16 | 0 | 160 | 28.8 | 1.1 | 0.32 | 0.16 |
| BUFx8_ASAP7_75t_L | ff | NLDM | A->Y | fall_transition | 16 | 0 | 160 | 115.2 | 0.9693 | 0.7555 | 0.1939 |
| NAND2xp33_ASAP7_75t_L | tt | NLDM | A->Y | cell_rise | 33 | 0 | 130 | 2.52 | -2.111 | -1.366 | 0.4223 |
| NAND2xp33_ASAP7_75t_L | tt | NLDM | A->Y | cell_fall | 33 | 0 | 130 | 2.52 | -2.615 | -0.9775 | 0.4887 |
| NAND2xp33_ASAP7_75t_L | tt | NLDM | A->Y | rise_transition | 33 | 0 | 25 | 1.44 | 1.492 | 0.5938 | 0.2969 |
| NAND2xp33_ASAP7_75t_L | tt | NLDM | A->Y | fall_transition | 33 | 0 | 25 | 2.52 | 1.152 | 0.506 | 0.2305 |
| NAND2xp33_ASAP7_75t_L | tt | NLDM | B->Y | cell_rise | 33 | 0 | 130 | 2.52 | -2.357 | -1.492 | 0.4713 |
| NAND2xp33_ASAP7_75t_L | tt | NLDM | B->Y | cell_fall | 33 | 0 | 70 | 2.52 | -3.752 | -1.388 | 0.6938 |
| NAND2xp33_ASAP7_75t_L | tt | NLDM | B->Y | rise_transition | 33 | 0 | 25 | 1.44 | 1.746 | 0.6593 | 0.3296 |
| NAND2xp33_ASAP7_75t_L | tt | NLDM | B->Y | fall_transition | 33 | 0 | 25 | 2.52 | 1.914 | 0.8451 | 0.3827 |
| NAND2xp33_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_cell_rise | 16 | 0 | 100 | 3.6 | 6.929 | 0.3084 | 0.4623 |
| NAND2xp33_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_cell_fall | 16 | 0 | 100 | 14.4 | 7.484 | 0.3667 | 0.5497 |
| NAND2xp33_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 16.19 | 0.3881 | 0.5818 |
| NAND2xp33_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_fall_transition | 16 | 0 | 160 | 3.6 | 38.5 | 0.2752 | 0.4126 |
| NAND2xp33_ASAP7_75t_L | tt | sigma | B->Y | ocv_sigma_cell_rise | 16 | 0 | 100 | 3.6 | 7.481 | 0.3294 | 0.4939 |
| NAND2xp33_ASAP7_75t_L | tt | sigma | B->Y | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 5.099 | 0.3287 | 0.4928 |
| NAND2xp33_ASAP7_75t_L | tt | sigma | B->Y | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 20.18 | 0.4565 | 0.6844 |
| NAND2xp33_ASAP7_75t_L | tt | sigma | B->Y | ocv_sigma_fall_transition | 16 | 0 | 100 | 23.04 | -3.488 | -0.3018 | 0.4524 |
| NAND2xp33_ASAP7_75t_L | ss | NLDM | A->Y | cell_rise | 23 | 0 | 160 | 3.6 | -1.849 | -1.988 | 0.3697 |
| NAND2xp33_ASAP7_75t_L | ss | NLDM | A->Y | cell_fall | 23 | 0 | 160 | 3.6 | -3.467 | -2.402 | 0.6935 |
| NAND2xp33_ASAP7_75t_L | ss | NLDM | A->Y | rise_transition | 23 | 0 | 70 | 3.6 | 1.609 | 2.241 | 0.3218 |
| NAND2xp33_ASAP7_75t_L | ss | NLDM | A->Y | fall_transition | 23 | 0 | 70 | 3.6 | 1.763 | 1.606 | 0.3526 |
| NAND2xp33_ASAP7_75t_L | ss | NLDM | B->Y | cell_rise | 23 | 0 | 160 | 3.6 | -2.252 | -2.395 | 0.4505 |
| NAND2xp33_ASAP7_75t_L | ss | NLDM | B->Y | cell_fall | 23 | 0 | 160 | 3.6 | -4.899 | -3.938 | 0.9798 |
| NAND2xp33_ASAP7_75t_L | ss | NLDM | B->Y | rise_transition | 23 | 0 | 70 | 3.6 | 1.75 | 2.384 | 0.35 |
| NAND2xp33_ASAP7_75t_L | ss | NLDM | B->Y | fall_transition | 23 | 0 | 70 | 3.6 | 2.222 | 2.054 | 0.4444 |
| NAND2xp33_ASAP7_75t_L | ff | NLDM | A->Y | cell_rise | 33 | 0 | 70 | 2.52 | -2.275 | -0.8822 | 0.4411 |
| NAND2xp33_ASAP7_75t_L | ff | NLDM | A->Y | cell_fall | 33 | 0 | 130 | 2.52 | -3.202 | -0.8235 | 0.4117 |
| NAND2xp33_ASAP7_75t_L | ff | NLDM | A->Y | rise_transition | 33 | 0 | 25 | 2.52 | 1.49 | 0.681 | 0.298 |
| NAND2xp33_ASAP7_75t_L | ff | NLDM | A->Y | fall_transition | 33 | 0 | 25 | 2.52 | 1.47 | 0.4975 | 0.2488 |
| NAND2xp33_ASAP7_75t_L | ff | NLDM | B->Y | cell_rise | 33 | 0 | 70 | 2.52 | -2.628 | -0.9922 | 0.4961 |
| NAND2xp33_ASAP7_75t_L | ff | NLDM | B->Y | cell_fall | 33 | 0 | 70 | 2.52 | -4.644 | -1.32 | 0.6601 |
| NAND2xp33_ASAP7_75t_L | ff | NLDM | B->Y | rise_transition | 33 | 0 | 25 | 2.52 | 1.645 | 0.7228 | 0.3289 |
| NAND2xp33_ASAP7_75t_L | ff | NLDM | B->Y | fall_transition | 33 | 0 | 25 | 2.52 | 1.975 | 0.6817 | 0.3408 |
