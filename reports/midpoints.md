# Between the grid points, run full-20261221-r10

Written by `irva report` (`irva/reports.py`) from the records of the run named `full-20261221-r10`. For every table of every cell and corner of every flavour's library, the bilinear value between the grid points against a direct run at that point, on the refined grid that `config/refined.toml` commits. An NLDM table is checked at the quarter, half and three-quarter points and the geometric midpoint of every interval, on every grid line of the other axis and at their 16 combinations inside each cell. An `ocv_sigma` table is checked at the middle of every interval, in both axes and at the centre of each cell. The `midpoints` column counts the points checked. The worst is the point furthest past its limit (error over the larger of the two allowances). Limits: NLDM 5 % or 2 ps, sigma 5 % or 0.667 ps. An excess above 1 is a miss. A table of a record that no midpoint covers is listed with 0 midpoints.

- R: 584 tables of 7 cells, 104112 midpoints, 0 tables with a miss, 0 tables without a midpoint.
- L: 112 tables of 4 cells, 19680 midpoints, 0 tables with a miss, 0 tables without a midpoint. Without records of this run: AOI22xp5_ASAP7_75t_L, XOR2xp5_ASAP7_75t_L and MAJIxp5_ASAP7_75t_L.

## Refined indices

| cell | corner | slews_ps | loads_ff | sigma_slews_ps | sigma_loads_ff |
|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | tt | [10, 40, 100, 160] | [1.44, 2.52, 5.76, 23.04] | [10, 40, 160] | [1.44, 5.76, 23.04] |
| INVx1_ASAP7_75t_R | ss | [10, 40, 100, 160] | [1.44, 2.52, 5.76, 23.04] |  |  |
| INVx1_ASAP7_75t_R | ff | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 10.08, 23.04] |  |  |
| NAND3xp33_ASAP7_75t_R | tt | [10, 40, 100, 160] | [1.44, 2.52, 5.76, 23.04] | [10, 40, 160] | [1.44, 5.76, 23.04] |
| NAND3xp33_ASAP7_75t_R | ss | [10, 40, 130, 160] | [1.44, 2.52, 5.76, 23.04] |  |  |
| NAND3xp33_ASAP7_75t_R | ff | [10, 40, 100, 160] | [1.44, 2.88, 5.76, 23.04] |  |  |
| AOI22xp5_ASAP7_75t_R | tt | [10, 40, 100, 160] | [1.44, 2.52, 5.76, 23.04] | [10, 40, 160] | [1.44, 5.76, 23.04] |
| AOI22xp5_ASAP7_75t_R | ss | [10, 40, 130, 160] | [1.44, 2.52, 5.76, 23.04] |  |  |
| AOI22xp5_ASAP7_75t_R | ff | [10, 40, 100, 160] | [1.44, 2.88, 5.76, 23.04] |  |  |
| XOR2xp5_ASAP7_75t_R | tt | [10, 40, 100, 160] | [1.44, 2.52, 5.76, 23.04] | [10, 40, 160] | [1.44, 5.76, 23.04] |
| XOR2xp5_ASAP7_75t_R | ss | [10, 40, 160] | [1.44, 5.76, 23.04] |  |  |
| XOR2xp5_ASAP7_75t_R | ff | [10, 40, 100, 160] | [1.44, 2.88, 5.76, 23.04] |  |  |
| MAJIxp5_ASAP7_75t_R | tt | [10, 40, 100, 160] | [1.44, 2.52, 5.76, 23.04] | [10, 40, 160] | [1.44, 5.76, 23.04] |
| MAJIxp5_ASAP7_75t_R | ss | [10, 40, 130, 160] | [1.44, 2.52, 5.76, 23.04] |  |  |
| MAJIxp5_ASAP7_75t_R | ff | [10, 40, 100, 160] | [1.44, 2.88, 5.76, 23.04] |  |  |
| BUFx8_ASAP7_75t_R | tt | [10, 40, 160] | [11.52, 46.08, 184.32] | [10, 40, 160] | [11.52, 46.08, 184.32] |
| BUFx8_ASAP7_75t_R | ss | [10, 40, 160] | [11.52, 46.08, 184.32] |  |  |
| BUFx8_ASAP7_75t_R | ff | [10, 40, 80, 160] | [11.52, 20.16, 46.08, 184.32] |  |  |
| NAND2xp33_ASAP7_75t_R | tt | [10, 40, 100, 160] | [1.44, 2.52, 5.76, 23.04] | [10, 40, 160] | [1.44, 5.76, 23.04] |
| NAND2xp33_ASAP7_75t_R | ss | [10, 40, 160] | [1.44, 5.76, 23.04] |  |  |
| NAND2xp33_ASAP7_75t_R | ff | [10, 40, 100, 160] | [1.44, 2.52, 5.76, 23.04] |  |  |
| INVx1_ASAP7_75t_L | tt | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 10.08, 23.04] | [10, 40, 160] | [1.44, 5.76, 23.04] |
| INVx1_ASAP7_75t_L | ss | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 23.04] |  |  |
| INVx1_ASAP7_75t_L | ff | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 10.08, 23.04] |  |  |
| NAND3xp33_ASAP7_75t_L | tt | [10, 40, 100, 160] | [1.44, 2.88, 5.76, 23.04] | [10, 40, 160] | [1.44, 5.76, 23.04] |
| NAND3xp33_ASAP7_75t_L | ss | [10, 40, 100, 160] | [1.44, 2.52, 5.76, 23.04] |  |  |
| NAND3xp33_ASAP7_75t_L | ff | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 23.04] |  |  |
| BUFx8_ASAP7_75t_L | tt | [10, 40, 160] | [11.52, 46.08, 184.32] | [10, 40, 160] | [11.52, 46.08, 184.32] |
| BUFx8_ASAP7_75t_L | ss | [10, 40, 160] | [11.52, 46.08, 184.32] |  |  |
| BUFx8_ASAP7_75t_L | ff | [10, 40, 160] | [11.52, 46.08, 184.32] |  |  |
| NAND2xp33_ASAP7_75t_L | tt | [10, 40, 100, 160] | [1.44, 2.52, 5.76, 23.04] | [10, 40, 160] | [1.44, 5.76, 23.04] |
| NAND2xp33_ASAP7_75t_L | ss | [10, 40, 100, 160] | [1.44, 2.52, 5.76, 23.04] |  |  |
| NAND2xp33_ASAP7_75t_L | ff | [10, 40, 100, 160] | [1.44, 3.6, 5.76, 23.04] |  |  |

## Worst point of each table

| cell | corner | kind | group | table | midpoints | missing | worst_slew_ps | worst_load_ff | worst_pct | worst_ps | excess |
|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | tt | NLDM | A->Y | cell_rise | 240 | 0 | 160 | 10.08 | -3.056 | -2.894 | 0.6113 |
| INVx1_ASAP7_75t_R | tt | NLDM | A->Y | cell_fall | 240 | 0 | 160 | 10.08 | -4.106 | -3.526 | 0.8212 |
| INVx1_ASAP7_75t_R | tt | NLDM | A->Y | rise_transition | 240 | 0 | 130 | 11.52 | 2.468 | 2.873 | 0.4935 |
| INVx1_ASAP7_75t_R | tt | NLDM | A->Y | fall_transition | 240 | 0 | 70 | 10.08 | 2.717 | 2.054 | 0.5435 |
| INVx1_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_cell_rise | 16 | 0 | 160 | 14.4 | 10 | 0.4575 | 0.6859 |
| INVx1_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 11.54 | 0.4841 | 0.7258 |
| INVx1_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_rise_transition | 16 | 0 | 100 | 3.6 | 148.6 | 0.4566 | 0.6846 |
| INVx1_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_fall_transition | 16 | 0 | 100 | 3.6 | 373.4 | 0.3109 | 0.4661 |
| INVx1_ASAP7_75t_R | ss | NLDM | A->Y | cell_rise | 240 | 0 | 70 | 1.905 | -2.972 | -1.119 | 0.5597 |
| INVx1_ASAP7_75t_R | ss | NLDM | A->Y | cell_fall | 240 | 0 | 70 | 1.98 | -2.926 | -1.041 | 0.5203 |
| INVx1_ASAP7_75t_R | ss | NLDM | A->Y | rise_transition | 240 | 0 | 145 | 10.08 | 2.261 | 3.665 | 0.4523 |
| INVx1_ASAP7_75t_R | ss | NLDM | A->Y | fall_transition | 240 | 0 | 145 | 10.08 | 2.555 | 3.073 | 0.5109 |
| INVx1_ASAP7_75t_R | ff | NLDM | A->Y | cell_rise | 316 | 0 | 70 | 2.52 | -4.37 | -1.114 | 0.5571 |
| INVx1_ASAP7_75t_R | ff | NLDM | A->Y | cell_fall | 316 | 0 | 70 | 2.52 | -4.684 | -1.055 | 0.5273 |
| INVx1_ASAP7_75t_R | ff | NLDM | A->Y | rise_transition | 316 | 0 | 130 | 2.52 | -2.293 | -0.92 | 0.4586 |
| INVx1_ASAP7_75t_R | ff | NLDM | A->Y | fall_transition | 316 | 0 | 70 | 2.52 | -2.802 | -0.7304 | 0.3652 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | A->Y | cell_rise | 240 | 0 | 70 | 1.905 | -2.676 | -0.9944 | 0.4972 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | A->Y | cell_fall | 240 | 0 | 70 | 1.71 | -2.266 | -0.8808 | 0.4404 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | A->Y | rise_transition | 240 | 0 | 145 | 10.08 | 2.124 | 3.164 | 0.4247 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | A->Y | fall_transition | 240 | 0 | 25 | 1.71 | 1.895 | 0.7485 | 0.3743 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | B->Y | cell_rise | 240 | 0 | 70 | 1.71 | -2.556 | -0.942 | 0.471 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | B->Y | cell_fall | 240 | 0 | 70 | 1.905 | -1.442 | -0.5577 | 0.2789 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | B->Y | rise_transition | 240 | 0 | 145 | 10.08 | 2.034 | 3.068 | 0.4069 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | B->Y | fall_transition | 240 | 0 | 63.25 | 1.71 | 1.363 | 0.5952 | 0.2725 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | C->Y | cell_rise | 240 | 0 | 70 | 1.71 | -2.374 | -0.9031 | 0.4515 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | C->Y | cell_fall | 240 | 0 | 70 | 1.905 | -1.077 | -0.3888 | 0.1944 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | C->Y | rise_transition | 240 | 0 | 145 | 10.08 | 1.964 | 2.989 | 0.3928 |
| NAND3xp33_ASAP7_75t_R | tt | NLDM | C->Y | fall_transition | 240 | 0 | 70 | 1.71 | 1.202 | 0.5122 | 0.2404 |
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
| NAND3xp33_ASAP7_75t_R | ss | NLDM | A->Y | cell_rise | 240 | 0 | 72.11 | 1.44 | -3.285 | -1.415 | 0.657 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | A->Y | cell_fall | 240 | 0 | 85 | 1.44 | -1.831 | -0.9499 | 0.3662 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | A->Y | rise_transition | 240 | 0 | 72.11 | 1.905 | 2.671 | 1.511 | 0.5342 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | A->Y | fall_transition | 240 | 0 | 72.11 | 1.71 | 2.052 | 1.35 | 0.4104 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | B->Y | cell_rise | 240 | 0 | 85 | 1.44 | -2.947 | -1.416 | 0.5895 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | B->Y | cell_fall | 240 | 0 | 85 | 1.44 | -1.498 | -0.7509 | 0.2997 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | B->Y | rise_transition | 240 | 0 | 72.11 | 1.71 | 2.456 | 1.35 | 0.4913 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | B->Y | fall_transition | 240 | 0 | 72.11 | 1.44 | 1.963 | 1.119 | 0.3925 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | C->Y | cell_rise | 240 | 0 | 85 | 1.44 | -2.597 | -1.285 | 0.5194 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | C->Y | cell_fall | 240 | 0 | 72.11 | 1.44 | -1.332 | -0.6079 | 0.2665 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | C->Y | rise_transition | 240 | 0 | 72.11 | 1.71 | 2.36 | 1.339 | 0.4721 |
| NAND3xp33_ASAP7_75t_R | ss | NLDM | C->Y | fall_transition | 240 | 0 | 85 | 1.44 | 1.735 | 0.9835 | 0.347 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | A->Y | cell_rise | 240 | 0 | 160 | 10.08 | -3.27 | -2.972 | 0.6539 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | A->Y | cell_fall | 240 | 0 | 70 | 2.16 | -3.184 | -1.056 | 0.5281 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | A->Y | rise_transition | 240 | 0 | 70 | 10.08 | 2.15 | 2.078 | 0.4301 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | A->Y | fall_transition | 240 | 0 | 70 | 1.44 | -1.964 | -0.7085 | 0.3543 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | B->Y | cell_rise | 240 | 0 | 160 | 10.08 | -2.993 | -2.747 | 0.5986 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | B->Y | cell_fall | 240 | 0 | 70 | 2.036 | -2.243 | -0.6622 | 0.3311 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | B->Y | rise_transition | 240 | 0 | 70 | 10.08 | 2.062 | 2.025 | 0.4123 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | B->Y | fall_transition | 240 | 0 | 145 | 10.08 | 1.435 | 2.086 | 0.287 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | C->Y | cell_rise | 240 | 0 | 160 | 10.08 | -2.753 | -2.552 | 0.5505 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | C->Y | cell_fall | 240 | 0 | 160 | 10.08 | -1.243 | -1.078 | 0.2486 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | C->Y | rise_transition | 240 | 0 | 70 | 10.08 | 2.004 | 1.992 | 0.4008 |
| NAND3xp33_ASAP7_75t_R | ff | NLDM | C->Y | fall_transition | 240 | 0 | 160 | 10.08 | 1.115 | 1.601 | 0.223 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * B1 * !B2) | cell_rise | 240 | 0 | 70 | 1.71 | -1.733 | -0.6377 | 0.3188 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * B1 * !B2) | cell_fall | 240 | 0 | 130 | 3.81 | -1.476 | -0.8309 | 0.2952 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * B1 * !B2) | rise_transition | 240 | 0 | 63.25 | 1.71 | 1.254 | 0.5351 | 0.2508 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * B1 * !B2) | fall_transition | 240 | 0 | 145 | 10.08 | 1.438 | 2.018 | 0.2876 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * !B1 * B2) | cell_rise | 240 | 0 | 70 | 1.71 | -1.586 | -0.6074 | 0.3037 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * !B1 * B2) | cell_fall | 240 | 0 | 130 | 3.81 | -1.47 | -0.8337 | 0.294 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * !B1 * B2) | rise_transition | 240 | 0 | 63.25 | 1.71 | 1.23 | 0.5397 | 0.2459 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * !B1 * B2) | fall_transition | 240 | 0 | 145 | 10.08 | 1.423 | 2.021 | 0.2845 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * !B1 * !B2) | cell_rise | 240 | 0 | 70 | 1.905 | -2.243 | -0.8057 | 0.4029 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * !B1 * !B2) | cell_fall | 240 | 0 | 130 | 3.81 | -1.4 | -0.7995 | 0.2799 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * !B1 * !B2) | rise_transition | 240 | 0 | 145 | 10.08 | 1.667 | 2.467 | 0.3335 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y when (A2 * !B1 * !B2) | fall_transition | 240 | 0 | 145 | 10.08 | 1.405 | 1.979 | 0.2809 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y | cell_rise | 240 | 0 | 70 | 1.71 | -1.586 | -0.6074 | 0.3037 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y | cell_fall | 240 | 0 | 130 | 3.81 | -1.4 | -0.7995 | 0.2799 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y | rise_transition | 240 | 0 | 63.25 | 1.71 | 1.23 | 0.5397 | 0.2459 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A1->Y | fall_transition | 240 | 0 | 145 | 10.08 | 1.423 | 2.021 | 0.2845 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * B1 * !B2) | cell_rise | 240 | 0 | 70 | 1.905 | -1.745 | -0.6548 | 0.3274 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * B1 * !B2) | cell_fall | 240 | 0 | 70 | 1.905 | -2.616 | -0.945 | 0.4725 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * B1 * !B2) | rise_transition | 240 | 0 | 70 | 1.71 | 1.362 | 0.5782 | 0.2725 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * B1 * !B2) | fall_transition | 240 | 0 | 130 | 10.08 | 1.933 | 2.731 | 0.3867 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * !B1 * B2) | cell_rise | 240 | 0 | 70 | 1.71 | -1.677 | -0.6254 | 0.3127 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * !B1 * B2) | cell_fall | 240 | 0 | 70 | 1.905 | -2.558 | -0.9316 | 0.4658 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * !B1 * B2) | rise_transition | 240 | 0 | 63.25 | 1.71 | 1.378 | 0.5864 | 0.2756 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * !B1 * B2) | fall_transition | 240 | 0 | 130 | 10.08 | 1.915 | 2.739 | 0.3829 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * !B1 * !B2) | cell_rise | 240 | 0 | 70 | 1.905 | -2.332 | -0.8178 | 0.4089 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * !B1 * !B2) | cell_fall | 240 | 0 | 70 | 1.905 | -2.493 | -0.9217 | 0.4609 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * !B1 * !B2) | rise_transition | 240 | 0 | 145 | 10.08 | 1.737 | 2.548 | 0.3473 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y when (A1 * !B1 * !B2) | fall_transition | 240 | 0 | 130 | 10.08 | 1.9 | 2.695 | 0.38 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y | cell_rise | 240 | 0 | 70 | 1.71 | -1.677 | -0.6254 | 0.3127 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y | cell_fall | 240 | 0 | 70 | 1.905 | -2.493 | -0.9217 | 0.4609 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y | rise_transition | 240 | 0 | 63.25 | 1.71 | 1.378 | 0.5864 | 0.2756 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | A2->Y | fall_transition | 240 | 0 | 130 | 10.08 | 1.915 | 2.739 | 0.3829 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (A1 * !A2 * B2) | cell_rise | 240 | 0 | 70 | 1.71 | -2.221 | -0.8729 | 0.4364 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (A1 * !A2 * B2) | cell_fall | 240 | 0 | 130 | 3.81 | -1.617 | -0.891 | 0.3235 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (A1 * !A2 * B2) | rise_transition | 240 | 0 | 25 | 1.71 | 1.913 | 0.7352 | 0.3676 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (A1 * !A2 * B2) | fall_transition | 240 | 0 | 145 | 10.08 | 1.506 | 2.086 | 0.3011 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (!A1 * A2 * B2) | cell_rise | 240 | 0 | 70 | 1.71 | -1.956 | -0.7987 | 0.3913 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (!A1 * A2 * B2) | cell_fall | 240 | 0 | 130 | 3.81 | -1.608 | -0.8926 | 0.3217 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (!A1 * A2 * B2) | rise_transition | 240 | 0 | 25 | 1.71 | 1.847 | 0.7344 | 0.3672 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (!A1 * A2 * B2) | fall_transition | 240 | 0 | 145 | 10.08 | 1.487 | 2.087 | 0.2975 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (!A1 * !A2 * B2) | cell_rise | 240 | 0 | 70 | 1.905 | -2.752 | -0.9977 | 0.4989 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (!A1 * !A2 * B2) | cell_fall | 240 | 0 | 130 | 3.81 | -1.608 | -0.8849 | 0.3217 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (!A1 * !A2 * B2) | rise_transition | 240 | 0 | 130 | 10.08 | 2.014 | 2.917 | 0.4027 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y when (!A1 * !A2 * B2) | fall_transition | 240 | 0 | 145 | 10.08 | 1.511 | 2.094 | 0.3021 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y | cell_rise | 240 | 0 | 70 | 1.71 | -1.956 | -0.7987 | 0.3913 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y | cell_fall | 240 | 0 | 130 | 3.81 | -1.608 | -0.8926 | 0.3217 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y | rise_transition | 240 | 0 | 25 | 1.71 | 1.847 | 0.7344 | 0.3672 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B1->Y | fall_transition | 240 | 0 | 145 | 10.08 | 1.487 | 2.087 | 0.2975 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (A1 * !A2 * B1) | cell_rise | 240 | 0 | 70 | 1.71 | -2.422 | -0.9246 | 0.4623 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (A1 * !A2 * B1) | cell_fall | 240 | 0 | 70 | 1.98 | -2.773 | -0.9825 | 0.4912 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (A1 * !A2 * B1) | rise_transition | 240 | 0 | 25 | 1.71 | 2.182 | 0.8049 | 0.4024 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (A1 * !A2 * B1) | fall_transition | 240 | 0 | 130 | 10.08 | 2.018 | 2.814 | 0.4035 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (!A1 * A2 * B1) | cell_rise | 240 | 0 | 70 | 1.71 | -2.178 | -0.8659 | 0.433 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (!A1 * A2 * B1) | cell_fall | 240 | 0 | 70 | 1.905 | -2.753 | -0.9675 | 0.4838 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (!A1 * A2 * B1) | rise_transition | 240 | 0 | 25 | 1.71 | 2.038 | 0.7793 | 0.3897 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (!A1 * A2 * B1) | fall_transition | 240 | 0 | 130 | 10.08 | 1.996 | 2.819 | 0.3992 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (!A1 * !A2 * B1) | cell_rise | 240 | 0 | 70 | 1.98 | -2.855 | -1.025 | 0.5127 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (!A1 * !A2 * B1) | cell_fall | 240 | 0 | 70 | 1.98 | -2.759 | -0.9753 | 0.4877 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (!A1 * !A2 * B1) | rise_transition | 240 | 0 | 130 | 10.08 | 2.091 | 3.003 | 0.4181 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y when (!A1 * !A2 * B1) | fall_transition | 240 | 0 | 130 | 10.08 | 2.021 | 2.82 | 0.4041 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y | cell_rise | 240 | 0 | 70 | 1.71 | -2.178 | -0.8659 | 0.433 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y | cell_fall | 240 | 0 | 70 | 1.905 | -2.753 | -0.9675 | 0.4838 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y | rise_transition | 240 | 0 | 25 | 1.71 | 2.038 | 0.7793 | 0.3897 |
| AOI22xp5_ASAP7_75t_R | tt | NLDM | B2->Y | fall_transition | 240 | 0 | 130 | 10.08 | 1.996 | 2.819 | 0.3992 |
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
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * B1 * !B2) | cell_rise | 240 | 0 | 85 | 1.44 | -2.005 | -0.9682 | 0.4009 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * B1 * !B2) | cell_fall | 240 | 0 | 85 | 1.44 | -2.123 | -0.886 | 0.4245 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * B1 * !B2) | rise_transition | 240 | 0 | 72.11 | 1.44 | 1.849 | 1.102 | 0.3698 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * B1 * !B2) | fall_transition | 240 | 0 | 72.11 | 1.71 | 2.086 | 1.007 | 0.4172 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * !B1 * B2) | cell_rise | 240 | 0 | 85 | 1.44 | -1.759 | -0.8839 | 0.3518 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * !B1 * B2) | cell_fall | 240 | 0 | 72.11 | 1.44 | -2.11 | -0.8288 | 0.4144 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * !B1 * B2) | rise_transition | 240 | 0 | 72.11 | 1.44 | 1.821 | 1.118 | 0.3642 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * !B1 * B2) | fall_transition | 240 | 0 | 72.11 | 1.71 | 2.026 | 1.024 | 0.4052 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * !B1 * !B2) | cell_rise | 240 | 0 | 72.11 | 1.44 | -2.962 | -1.24 | 0.5925 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * !B1 * !B2) | cell_fall | 240 | 0 | 72.11 | 1.44 | -2.043 | -0.816 | 0.408 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * !B1 * !B2) | rise_transition | 240 | 0 | 72.11 | 1.71 | 2.345 | 1.286 | 0.4691 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y when (A2 * !B1 * !B2) | fall_transition | 240 | 0 | 72.11 | 1.71 | 2.059 | 1.009 | 0.4118 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y | cell_rise | 240 | 0 | 85 | 1.44 | -1.759 | -0.8839 | 0.3518 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y | cell_fall | 240 | 0 | 72.11 | 1.44 | -2.043 | -0.816 | 0.408 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y | rise_transition | 240 | 0 | 72.11 | 1.44 | 1.821 | 1.118 | 0.3642 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A1->Y | fall_transition | 240 | 0 | 72.11 | 1.71 | 2.026 | 1.024 | 0.4052 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * B1 * !B2) | cell_rise | 240 | 0 | 85 | 1.44 | -2.146 | -1.012 | 0.4292 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * B1 * !B2) | cell_fall | 240 | 0 | 85 | 1.44 | -2.894 | -1.336 | 0.5787 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * B1 * !B2) | rise_transition | 240 | 0 | 72.11 | 1.44 | 1.967 | 1.135 | 0.3935 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * B1 * !B2) | fall_transition | 240 | 0 | 85 | 3.33 | 2.233 | 1.8 | 0.4467 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * !B1 * B2) | cell_rise | 240 | 0 | 85 | 1.44 | -1.919 | -0.9435 | 0.3839 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * !B1 * B2) | cell_fall | 240 | 0 | 85 | 1.44 | -2.779 | -1.294 | 0.5558 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * !B1 * B2) | rise_transition | 240 | 0 | 72.11 | 1.44 | 1.917 | 1.139 | 0.3833 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * !B1 * B2) | fall_transition | 240 | 0 | 85 | 3.33 | 2.174 | 1.802 | 0.4348 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * !B1 * !B2) | cell_rise | 240 | 0 | 72.11 | 1.44 | -3.136 | -1.286 | 0.6273 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * !B1 * !B2) | cell_fall | 240 | 0 | 85 | 1.44 | -2.704 | -1.276 | 0.5408 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * !B1 * !B2) | rise_transition | 240 | 0 | 72.11 | 1.71 | 2.564 | 1.365 | 0.5127 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y when (A1 * !B1 * !B2) | fall_transition | 240 | 0 | 72.11 | 3.33 | 2.209 | 1.753 | 0.4418 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y | cell_rise | 240 | 0 | 85 | 1.44 | -1.919 | -0.9435 | 0.3839 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y | cell_fall | 240 | 0 | 85 | 1.44 | -2.704 | -1.276 | 0.5408 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y | rise_transition | 240 | 0 | 72.11 | 1.44 | 1.917 | 1.139 | 0.3833 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | A2->Y | fall_transition | 240 | 0 | 85 | 3.33 | 2.174 | 1.802 | 0.4348 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (A1 * !A2 * B2) | cell_rise | 240 | 0 | 85 | 1.44 | -2.212 | -1.129 | 0.4423 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (A1 * !A2 * B2) | cell_fall | 240 | 0 | 85 | 1.71 | -2.219 | -0.9618 | 0.4438 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (A1 * !A2 * B2) | rise_transition | 240 | 0 | 72.11 | 1.905 | 1.849 | 1.363 | 0.3697 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (A1 * !A2 * B2) | fall_transition | 240 | 0 | 72.11 | 1.71 | 2.268 | 1.038 | 0.4537 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (!A1 * A2 * B2) | cell_rise | 240 | 0 | 85 | 1.44 | -1.823 | -0.9655 | 0.3645 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (!A1 * A2 * B2) | cell_fall | 240 | 0 | 85 | 1.71 | -2.164 | -0.9455 | 0.4329 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (!A1 * A2 * B2) | rise_transition | 240 | 0 | 72.11 | 1.905 | 1.869 | 1.41 | 0.3738 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (!A1 * A2 * B2) | fall_transition | 240 | 0 | 72.11 | 1.71 | 2.232 | 1.072 | 0.4463 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (!A1 * !A2 * B2) | cell_rise | 240 | 0 | 72.11 | 1.44 | -3.531 | -1.477 | 0.7063 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (!A1 * !A2 * B2) | cell_fall | 240 | 0 | 85 | 1.71 | -2.205 | -0.9534 | 0.441 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (!A1 * !A2 * B2) | rise_transition | 240 | 0 | 72.11 | 3.33 | 2.198 | 1.885 | 0.4397 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y when (!A1 * !A2 * B2) | fall_transition | 240 | 0 | 72.11 | 1.71 | 2.207 | 1.011 | 0.4413 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y | cell_rise | 240 | 0 | 85 | 1.44 | -1.823 | -0.9655 | 0.3645 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y | cell_fall | 240 | 0 | 85 | 1.71 | -2.164 | -0.9455 | 0.4329 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y | rise_transition | 240 | 0 | 72.11 | 1.905 | 1.869 | 1.41 | 0.3738 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B1->Y | fall_transition | 240 | 0 | 72.11 | 1.71 | 2.232 | 1.072 | 0.4463 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (A1 * !A2 * B1) | cell_rise | 240 | 0 | 85 | 1.44 | -2.497 | -1.243 | 0.4994 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (A1 * !A2 * B1) | cell_fall | 240 | 0 | 72.11 | 1.44 | -3.26 | -1.348 | 0.6521 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (A1 * !A2 * B1) | rise_transition | 240 | 0 | 72.11 | 1.905 | 1.971 | 1.413 | 0.3943 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (A1 * !A2 * B1) | fall_transition | 240 | 0 | 72.11 | 3.33 | 2.415 | 1.832 | 0.483 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (!A1 * A2 * B1) | cell_rise | 240 | 0 | 85 | 1.44 | -2.118 | -1.097 | 0.4236 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (!A1 * A2 * B1) | cell_fall | 240 | 0 | 72.11 | 1.44 | -3.136 | -1.306 | 0.6272 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (!A1 * A2 * B1) | rise_transition | 240 | 0 | 72.11 | 1.905 | 1.991 | 1.46 | 0.3982 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (!A1 * A2 * B1) | fall_transition | 240 | 0 | 85 | 3.33 | 2.353 | 1.886 | 0.4706 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (!A1 * !A2 * B1) | cell_rise | 240 | 0 | 72.11 | 1.44 | -3.789 | -1.549 | 0.7578 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (!A1 * !A2 * B1) | cell_fall | 240 | 0 | 72.11 | 1.44 | -3.249 | -1.339 | 0.6497 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (!A1 * !A2 * B1) | rise_transition | 240 | 0 | 72.11 | 3.33 | 2.334 | 1.962 | 0.4669 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y when (!A1 * !A2 * B1) | fall_transition | 240 | 0 | 72.11 | 3.33 | 2.384 | 1.811 | 0.4768 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y | cell_rise | 240 | 0 | 85 | 1.44 | -2.118 | -1.097 | 0.4236 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y | cell_fall | 240 | 0 | 72.11 | 1.44 | -3.136 | -1.306 | 0.6272 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y | rise_transition | 240 | 0 | 72.11 | 1.905 | 1.991 | 1.46 | 0.3982 |
| AOI22xp5_ASAP7_75t_R | ss | NLDM | B2->Y | fall_transition | 240 | 0 | 85 | 3.33 | 2.353 | 1.886 | 0.4706 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * B1 * !B2) | cell_rise | 240 | 0 | 160 | 10.08 | -1.854 | -1.7 | 0.3708 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * B1 * !B2) | cell_fall | 240 | 0 | 160 | 10.08 | -2.412 | -1.828 | 0.4824 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * B1 * !B2) | rise_transition | 240 | 0 | 145 | 10.08 | 1.29 | 1.691 | 0.2579 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * B1 * !B2) | fall_transition | 240 | 0 | 130 | 11.52 | 1.443 | 1.678 | 0.2886 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * !B1 * B2) | cell_rise | 240 | 0 | 160 | 10.08 | -1.71 | -1.588 | 0.342 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * !B1 * B2) | cell_fall | 240 | 0 | 160 | 10.08 | -2.359 | -1.796 | 0.4717 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * !B1 * B2) | rise_transition | 240 | 0 | 145 | 10.08 | 1.242 | 1.641 | 0.2483 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * !B1 * B2) | fall_transition | 240 | 0 | 130 | 11.52 | 1.442 | 1.699 | 0.2883 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * !B1 * !B2) | cell_rise | 240 | 0 | 160 | 10.08 | -2.909 | -2.458 | 0.5818 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * !B1 * !B2) | cell_fall | 240 | 0 | 160 | 10.08 | -2.299 | -1.759 | 0.4598 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * !B1 * !B2) | rise_transition | 240 | 0 | 70 | 10.08 | 1.691 | 1.629 | 0.3383 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y when (A2 * !B1 * !B2) | fall_transition | 240 | 0 | 130 | 11.52 | 1.406 | 1.642 | 0.2812 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y | cell_rise | 240 | 0 | 160 | 10.08 | -1.71 | -1.588 | 0.342 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y | cell_fall | 240 | 0 | 160 | 10.08 | -2.299 | -1.759 | 0.4598 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y | rise_transition | 240 | 0 | 145 | 10.08 | 1.242 | 1.641 | 0.2483 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A1->Y | fall_transition | 240 | 0 | 130 | 11.52 | 1.442 | 1.699 | 0.2883 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * B1 * !B2) | cell_rise | 240 | 0 | 160 | 10.08 | -2.047 | -1.861 | 0.4094 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * B1 * !B2) | cell_fall | 240 | 0 | 160 | 10.08 | -3.489 | -3.082 | 0.6979 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * B1 * !B2) | rise_transition | 240 | 0 | 145 | 10.08 | 1.377 | 1.789 | 0.2755 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * B1 * !B2) | fall_transition | 240 | 0 | 70 | 10.08 | 2.029 | 2.007 | 0.4059 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * !B1 * B2) | cell_rise | 240 | 0 | 160 | 10.08 | -1.893 | -1.744 | 0.3786 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * !B1 * B2) | cell_fall | 240 | 0 | 160 | 10.08 | -3.399 | -3.016 | 0.6799 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * !B1 * B2) | rise_transition | 240 | 0 | 145 | 10.08 | 1.322 | 1.732 | 0.2644 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * !B1 * B2) | fall_transition | 240 | 0 | 70 | 10.08 | 2.006 | 2.015 | 0.4012 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * !B1 * !B2) | cell_rise | 240 | 0 | 160 | 10.08 | -3.119 | -2.615 | 0.6238 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * !B1 * !B2) | cell_fall | 240 | 0 | 160 | 10.08 | -3.307 | -2.946 | 0.6614 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * !B1 * !B2) | rise_transition | 240 | 0 | 130 | 11.52 | 1.775 | 2.041 | 0.355 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y when (A1 * !B1 * !B2) | fall_transition | 240 | 0 | 70 | 10.08 | 1.989 | 1.977 | 0.3978 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y | cell_rise | 240 | 0 | 160 | 10.08 | -1.893 | -1.744 | 0.3786 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y | cell_fall | 240 | 0 | 160 | 10.08 | -3.307 | -2.946 | 0.6614 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y | rise_transition | 240 | 0 | 145 | 10.08 | 1.322 | 1.732 | 0.2644 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | A2->Y | fall_transition | 240 | 0 | 70 | 10.08 | 2.006 | 2.015 | 0.4012 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (A1 * !A2 * B2) | cell_rise | 240 | 0 | 70 | 2.16 | -2.928 | -0.9838 | 0.4919 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (A1 * !A2 * B2) | cell_fall | 240 | 0 | 160 | 10.08 | -2.647 | -1.981 | 0.5294 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (A1 * !A2 * B2) | rise_transition | 240 | 0 | 70 | 10.08 | 1.767 | 2.18 | 0.3534 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (A1 * !A2 * B2) | fall_transition | 240 | 0 | 130 | 10.08 | 1.537 | 1.583 | 0.3075 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (!A1 * A2 * B2) | cell_rise | 240 | 0 | 70 | 2.16 | -2.714 | -0.9503 | 0.4751 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (!A1 * A2 * B2) | cell_fall | 240 | 0 | 160 | 10.08 | -2.589 | -1.948 | 0.5179 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (!A1 * A2 * B2) | rise_transition | 240 | 0 | 70 | 10.08 | 1.714 | 2.134 | 0.3427 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (!A1 * A2 * B2) | fall_transition | 240 | 0 | 130 | 10.08 | 1.538 | 1.608 | 0.3077 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (!A1 * !A2 * B2) | cell_rise | 240 | 0 | 160 | 10.08 | -3.603 | -3.171 | 0.7206 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (!A1 * !A2 * B2) | cell_fall | 240 | 0 | 160 | 10.08 | -2.623 | -1.963 | 0.5247 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (!A1 * !A2 * B2) | rise_transition | 240 | 0 | 70 | 10.08 | 2.145 | 2.034 | 0.4291 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y when (!A1 * !A2 * B2) | fall_transition | 240 | 0 | 130 | 10.08 | 1.523 | 1.569 | 0.3045 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y | cell_rise | 240 | 0 | 70 | 2.16 | -2.714 | -0.9503 | 0.4751 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y | cell_fall | 240 | 0 | 160 | 10.08 | -2.589 | -1.948 | 0.5179 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y | rise_transition | 240 | 0 | 70 | 10.08 | 1.714 | 2.134 | 0.3427 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B1->Y | fall_transition | 240 | 0 | 130 | 10.08 | 1.538 | 1.608 | 0.3077 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (A1 * !A2 * B1) | cell_rise | 240 | 0 | 70 | 2.16 | -3.139 | -1.018 | 0.5091 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (A1 * !A2 * B1) | cell_fall | 240 | 0 | 160 | 10.08 | -3.819 | -3.337 | 0.7639 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (A1 * !A2 * B1) | rise_transition | 240 | 0 | 70 | 1.44 | -2.401 | -0.7988 | 0.3994 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (A1 * !A2 * B1) | fall_transition | 240 | 0 | 70 | 10.08 | 2.111 | 2.055 | 0.4221 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (!A1 * A2 * B1) | cell_rise | 240 | 0 | 70 | 2.16 | -2.905 | -0.9852 | 0.4926 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (!A1 * A2 * B1) | cell_fall | 240 | 0 | 160 | 10.08 | -3.724 | -3.268 | 0.7448 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (!A1 * A2 * B1) | rise_transition | 240 | 0 | 25 | 2.16 | 2.28 | 0.7291 | 0.3645 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (!A1 * A2 * B1) | fall_transition | 240 | 0 | 70 | 10.08 | 2.085 | 2.063 | 0.4169 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (!A1 * !A2 * B1) | cell_rise | 240 | 0 | 160 | 10.08 | -3.857 | -3.368 | 0.7714 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (!A1 * !A2 * B1) | cell_fall | 240 | 0 | 160 | 10.08 | -3.796 | -3.314 | 0.7591 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (!A1 * !A2 * B1) | rise_transition | 240 | 0 | 70 | 10.08 | 2.227 | 2.089 | 0.4454 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y when (!A1 * !A2 * B1) | fall_transition | 240 | 0 | 70 | 10.08 | 2.112 | 2.058 | 0.4224 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y | cell_rise | 240 | 0 | 70 | 2.16 | -2.905 | -0.9852 | 0.4926 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y | cell_fall | 240 | 0 | 160 | 10.08 | -3.724 | -3.268 | 0.7448 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y | rise_transition | 240 | 0 | 25 | 2.16 | 2.28 | 0.7291 | 0.3645 |
| AOI22xp5_ASAP7_75t_R | ff | NLDM | B2->Y | fall_transition | 240 | 0 | 70 | 10.08 | 2.085 | 2.063 | 0.4169 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | A->Y when !B | cell_rise | 240 | 0 | 63.25 | 1.44 | -1.393 | -0.5891 | 0.2786 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | A->Y when !B | cell_fall | 240 | 0 | 63.25 | 3.33 | -1.632 | -0.6851 | 0.3263 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | A->Y when !B | rise_transition | 240 | 0 | 126.5 | 1.71 | 0.2083 | 0.08053 | 0.04027 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | A->Y when !B | fall_transition | 240 | 0 | 160 | 10.08 | 0.5371 | 0.4052 | 0.1074 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | A->Y when B | cell_rise | 240 | 0 | 70 | 1.71 | -1.665 | -0.6187 | 0.3093 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | A->Y when B | cell_fall | 240 | 0 | 130 | 3.81 | -1.461 | -0.8259 | 0.2923 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | A->Y when B | rise_transition | 240 | 0 | 63.25 | 1.71 | 1.2 | 0.5305 | 0.24 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | A->Y when B | fall_transition | 240 | 0 | 145 | 10.08 | 1.429 | 2.014 | 0.2858 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | B->Y when !A | cell_rise | 240 | 0 | 63.25 | 1.905 | -1.055 | -0.4689 | 0.211 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | B->Y when !A | cell_fall | 240 | 0 | 63.25 | 3.33 | -1.95 | -0.8415 | 0.3899 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | B->Y when !A | rise_transition | 240 | 0 | 126.5 | 1.905 | 0.5345 | 0.2261 | 0.1069 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | B->Y when !A | fall_transition | 240 | 0 | 100 | 10.08 | 0.4571 | 0.3431 | 0.09142 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | B->Y when A | cell_rise | 240 | 0 | 70 | 1.905 | -1.676 | -0.637 | 0.3185 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | B->Y when A | cell_fall | 240 | 0 | 70 | 1.905 | -2.599 | -0.9473 | 0.4736 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | B->Y when A | rise_transition | 240 | 0 | 63.25 | 1.71 | 1.365 | 0.5851 | 0.273 |
| XOR2xp5_ASAP7_75t_R | tt | NLDM | B->Y when A | fall_transition | 240 | 0 | 130 | 10.08 | 1.926 | 2.732 | 0.3851 |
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
| XOR2xp5_ASAP7_75t_R | ss | NLDM | A->Y when !B | cell_rise | 112 | 0 | 80 | 1.44 | -2.691 | -1.722 | 0.5382 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | A->Y when !B | cell_fall | 112 | 0 | 80 | 2.52 | -3.851 | -2.197 | 0.7702 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | A->Y when !B | rise_transition | 112 | 0 | 160 | 2.52 | 0.4129 | 0.3555 | 0.08257 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | A->Y when !B | fall_transition | 112 | 0 | 70 | 2.88 | 0.7366 | 0.2918 | 0.1459 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | A->Y when B | cell_rise | 112 | 0 | 130 | 2.52 | -3.091 | -2.261 | 0.6183 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | A->Y when B | cell_fall | 112 | 0 | 100 | 2.52 | -3.389 | -1.923 | 0.6779 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | A->Y when B | rise_transition | 112 | 0 | 100 | 2.52 | 2.737 | 2.594 | 0.5474 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | A->Y when B | fall_transition | 112 | 0 | 100 | 2.52 | 3.007 | 2.023 | 0.6014 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | B->Y when !A | cell_rise | 112 | 0 | 80 | 1.44 | -2.328 | -1.445 | 0.4655 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | B->Y when !A | cell_fall | 112 | 0 | 80 | 2.52 | -4.54 | -2.658 | 0.908 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | B->Y when !A | rise_transition | 112 | 0 | 130 | 2.52 | 0.3721 | 0.3245 | 0.07442 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | B->Y when !A | fall_transition | 112 | 0 | 160 | 2.88 | 0.7311 | 0.3072 | 0.1462 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | B->Y when A | cell_rise | 112 | 0 | 130 | 2.52 | -3.419 | -2.466 | 0.6838 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | B->Y when A | cell_fall | 112 | 0 | 130 | 2.52 | -4.47 | -3.155 | 0.8939 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | B->Y when A | rise_transition | 112 | 0 | 100 | 2.52 | 3.032 | 2.811 | 0.6064 |
| XOR2xp5_ASAP7_75t_R | ss | NLDM | B->Y when A | fall_transition | 112 | 0 | 80 | 2.88 | 3.568 | 2.592 | 0.7135 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y when !B | cell_rise | 240 | 0 | 63.25 | 3.6 | -1.14 | -0.4797 | 0.2281 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y when !B | cell_fall | 240 | 0 | 70 | 10.08 | -1.073 | -0.5117 | 0.2146 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y when !B | rise_transition | 240 | 0 | 130 | 2.036 | 0.2968 | 0.08935 | 0.04468 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y when !B | fall_transition | 240 | 0 | 160 | 10.08 | 0.6827 | 0.3717 | 0.1365 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y | cell_rise | 240 | 0 | 160 | 10.08 | -1.836 | -1.689 | 0.3672 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y | cell_fall | 240 | 0 | 40 | 4.32 | 3.662 | 1.1 | 0.5498 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y | rise_transition | 240 | 0 | 130 | 10.08 | 1.252 | 1.63 | 0.2504 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y | fall_transition | 240 | 0 | 130 | 11.52 | 1.439 | 1.68 | 0.2878 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y when B | cell_rise | 240 | 0 | 160 | 10.08 | -1.836 | -1.689 | 0.3672 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y when B | cell_fall | 240 | 0 | 160 | 10.08 | -2.401 | -1.823 | 0.4802 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y when B | rise_transition | 240 | 0 | 130 | 10.08 | 1.252 | 1.63 | 0.2504 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | A->Y when B | fall_transition | 240 | 0 | 130 | 11.52 | 1.439 | 1.68 | 0.2878 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y when !A | cell_rise | 240 | 0 | 63.25 | 1.44 | -1.548 | -0.4493 | 0.2246 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y when !A | cell_fall | 240 | 0 | 70 | 10.08 | -1.288 | -0.636 | 0.2576 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y when !A | rise_transition | 240 | 0 | 70 | 1.44 | 0.9993 | 0.2346 | 0.1173 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y when !A | fall_transition | 240 | 0 | 160 | 10.08 | 0.7599 | 0.4131 | 0.152 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y | cell_rise | 240 | 0 | 160 | 2.16 | 2.464 | 1.005 | 0.4928 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y | cell_fall | 240 | 0 | 160 | 10.08 | -3.454 | -3.06 | 0.6908 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y | rise_transition | 240 | 0 | 25 | 1.44 | 3.693 | 0.8831 | 0.4416 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y | fall_transition | 240 | 0 | 70 | 10.08 | 2.023 | 2.01 | 0.4046 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y when A | cell_rise | 240 | 0 | 160 | 10.08 | -2.01 | -1.836 | 0.402 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y when A | cell_fall | 240 | 0 | 160 | 10.08 | -3.454 | -3.06 | 0.6908 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y when A | rise_transition | 240 | 0 | 145 | 10.08 | 1.337 | 1.75 | 0.2674 |
| XOR2xp5_ASAP7_75t_R | ff | NLDM | B->Y when A | fall_transition | 240 | 0 | 70 | 10.08 | 2.023 | 2.01 | 0.4046 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y when (B * !C) | cell_rise | 240 | 0 | 70 | 1.71 | -2.115 | -0.8491 | 0.423 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y when (B * !C) | cell_fall | 240 | 0 | 70 | 1.905 | -2.761 | -0.9733 | 0.4866 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y when (B * !C) | rise_transition | 240 | 0 | 25 | 1.71 | 2.045 | 0.7955 | 0.3978 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y when (B * !C) | fall_transition | 240 | 0 | 130 | 10.08 | 1.988 | 2.853 | 0.3975 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y when (!B * C) | cell_rise | 240 | 0 | 70 | 1.71 | -2.312 | -0.8948 | 0.4474 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y when (!B * C) | cell_fall | 240 | 0 | 70 | 1.905 | -2.615 | -0.9554 | 0.4777 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y when (!B * C) | rise_transition | 240 | 0 | 25 | 1.71 | 2.044 | 0.8278 | 0.4089 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y when (!B * C) | fall_transition | 240 | 0 | 145 | 10.08 | 1.941 | 2.813 | 0.3882 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y | cell_rise | 240 | 0 | 70 | 1.71 | -2.115 | -0.8491 | 0.423 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y | cell_fall | 240 | 0 | 70 | 1.905 | -2.615 | -0.9554 | 0.4777 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y | rise_transition | 240 | 0 | 25 | 1.71 | 2.044 | 0.8278 | 0.4089 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | A->Y | fall_transition | 240 | 0 | 130 | 10.08 | 1.988 | 2.853 | 0.3975 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y when (A * !C) | cell_rise | 240 | 0 | 70 | 1.44 | -1.852 | -0.7411 | 0.3704 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y when (A * !C) | cell_fall | 240 | 0 | 70 | 3.33 | -1.431 | -0.6186 | 0.2862 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y when (A * !C) | rise_transition | 240 | 0 | 25 | 1.44 | 2.272 | 0.7963 | 0.3982 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y when (A * !C) | fall_transition | 240 | 0 | 70 | 3.33 | 1.466 | 0.7717 | 0.2932 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y when (!A * C) | cell_rise | 240 | 0 | 63.25 | 1.905 | -1.821 | -0.7112 | 0.3556 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y when (!A * C) | cell_fall | 240 | 0 | 70 | 1.905 | -2.348 | -0.9038 | 0.4519 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y when (!A * C) | rise_transition | 240 | 0 | 70 | 1.44 | 1.764 | 0.7042 | 0.3521 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y when (!A * C) | fall_transition | 240 | 0 | 25 | 1.71 | 2.629 | 0.7729 | 0.3864 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y | cell_rise | 240 | 0 | 70 | 1.44 | -1.852 | -0.7411 | 0.3704 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y | cell_fall | 240 | 0 | 70 | 1.905 | -2.348 | -0.9038 | 0.4519 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y | rise_transition | 240 | 0 | 160 | 11.52 | 2.282 | 4.908 | 0.4563 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | B->Y | fall_transition | 240 | 0 | 130 | 11.52 | 2.639 | 4.162 | 0.5277 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y when (A * !B) | cell_rise | 240 | 0 | 70 | 1.71 | -1.568 | -0.604 | 0.302 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y when (A * !B) | cell_fall | 240 | 0 | 70 | 1.905 | -1.622 | -0.5527 | 0.2763 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y when (A * !B) | rise_transition | 240 | 0 | 63.25 | 1.71 | 1.223 | 0.5402 | 0.2446 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y when (A * !B) | fall_transition | 240 | 0 | 70 | 3.33 | 1.294 | 0.6777 | 0.2588 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y when (!A * B) | cell_rise | 240 | 0 | 70 | 1.71 | -1.648 | -0.6466 | 0.3233 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y when (!A * B) | cell_fall | 240 | 0 | 130 | 3.81 | -1.392 | -0.8038 | 0.2785 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y when (!A * B) | rise_transition | 240 | 0 | 70 | 1.71 | 1.406 | 0.608 | 0.2813 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y when (!A * B) | fall_transition | 240 | 0 | 145 | 10.08 | 1.371 | 1.931 | 0.2741 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y | cell_rise | 240 | 0 | 70 | 1.71 | -1.648 | -0.6466 | 0.3233 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y | cell_fall | 240 | 0 | 70 | 1.905 | -1.622 | -0.5527 | 0.2763 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y | rise_transition | 240 | 0 | 160 | 10.08 | 1.541 | 2.938 | 0.3083 |
| MAJIxp5_ASAP7_75t_R | tt | NLDM | C->Y | fall_transition | 240 | 0 | 160 | 10.08 | 1.773 | 2.531 | 0.3546 |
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
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y when (B * !C) | cell_rise | 240 | 0 | 85 | 1.44 | -2.015 | -1.051 | 0.403 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y when (B * !C) | cell_fall | 240 | 0 | 72.11 | 1.44 | -3.122 | -1.299 | 0.6244 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y when (B * !C) | rise_transition | 240 | 0 | 72.11 | 1.905 | 2.038 | 1.509 | 0.4076 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y when (B * !C) | fall_transition | 240 | 0 | 85 | 3.33 | 2.354 | 1.918 | 0.4708 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y when (!B * C) | cell_rise | 240 | 0 | 85 | 1.44 | -2.201 | -1.117 | 0.4402 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y when (!B * C) | cell_fall | 240 | 0 | 85 | 1.44 | -2.849 | -1.329 | 0.5698 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y when (!B * C) | rise_transition | 240 | 0 | 85 | 3.33 | 1.905 | 2.215 | 0.381 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y when (!B * C) | fall_transition | 240 | 0 | 72.11 | 1.98 | 2.464 | 1.34 | 0.4928 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y | cell_rise | 240 | 0 | 85 | 1.44 | -2.015 | -1.051 | 0.403 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y | cell_fall | 240 | 0 | 85 | 1.44 | -2.849 | -1.329 | 0.5698 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y | rise_transition | 240 | 0 | 85 | 3.33 | 1.905 | 2.215 | 0.381 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | A->Y | fall_transition | 240 | 0 | 85 | 3.33 | 2.354 | 1.918 | 0.4708 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y when (A * !C) | cell_rise | 240 | 0 | 85 | 1.44 | -1.186 | -0.6629 | 0.2371 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y when (A * !C) | cell_fall | 240 | 0 | 72.11 | 1.44 | -2.158 | -0.9004 | 0.4316 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y when (A * !C) | rise_transition | 240 | 0 | 72.11 | 1.71 | 2.272 | 1.587 | 0.4544 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y when (A * !C) | fall_transition | 240 | 0 | 85 | 1.44 | 3.14 | 1.367 | 0.6279 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y when (!A * C) | cell_rise | 240 | 0 | 85 | 1.44 | -2.417 | -1.252 | 0.4834 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y when (!A * C) | cell_fall | 240 | 0 | 85 | 1.44 | -2.29 | -1.138 | 0.458 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y when (!A * C) | rise_transition | 240 | 0 | 85 | 1.44 | 2.185 | 1.358 | 0.4369 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y when (!A * C) | fall_transition | 240 | 0 | 72.11 | 1.71 | 2.831 | 1.416 | 0.5662 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y | cell_rise | 240 | 0 | 85 | 1.44 | -1.186 | -0.6629 | 0.2371 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y | cell_fall | 240 | 0 | 85 | 1.44 | -2.29 | -1.138 | 0.458 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y | rise_transition | 240 | 0 | 72.11 | 1.71 | 2.272 | 1.587 | 0.4544 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | B->Y | fall_transition | 240 | 0 | 72.11 | 1.71 | 2.831 | 1.416 | 0.5662 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y when (A * !B) | cell_rise | 240 | 0 | 85 | 1.44 | -1.68 | -0.859 | 0.336 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y when (A * !B) | cell_fall | 240 | 0 | 72.11 | 1.44 | -2.069 | -0.8729 | 0.4139 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y when (A * !B) | rise_transition | 240 | 0 | 72.11 | 1.44 | 1.785 | 1.11 | 0.357 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y when (A * !B) | fall_transition | 240 | 0 | 72.11 | 1.44 | 2.548 | 1.064 | 0.5095 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y when (!A * B) | cell_rise | 240 | 0 | 85 | 1.44 | -1.928 | -1.005 | 0.3855 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y when (!A * B) | cell_fall | 240 | 0 | 72.11 | 1.44 | -1.919 | -0.7879 | 0.3839 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y when (!A * B) | rise_transition | 240 | 0 | 72.11 | 1.44 | 2.081 | 1.229 | 0.4163 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y when (!A * B) | fall_transition | 240 | 0 | 72.11 | 1.44 | 2.237 | 0.9934 | 0.4473 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y | cell_rise | 240 | 0 | 85 | 1.44 | -1.928 | -1.005 | 0.3855 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y | cell_fall | 240 | 0 | 72.11 | 1.44 | -2.069 | -0.8729 | 0.4139 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y | rise_transition | 240 | 0 | 72.11 | 1.44 | 1.785 | 1.11 | 0.357 |
| MAJIxp5_ASAP7_75t_R | ss | NLDM | C->Y | fall_transition | 240 | 0 | 72.11 | 1.44 | 2.237 | 0.9934 | 0.4473 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y when (B * !C) | cell_rise | 240 | 0 | 70 | 2.16 | -2.864 | -0.9834 | 0.4917 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y when (B * !C) | cell_fall | 240 | 0 | 160 | 10.08 | -3.617 | -3.212 | 0.7234 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y when (B * !C) | rise_transition | 240 | 0 | 25 | 2.52 | 2.05 | 0.7502 | 0.3751 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y when (B * !C) | fall_transition | 240 | 0 | 70 | 10.08 | 2.065 | 2.089 | 0.4131 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y when (!B * C) | cell_rise | 240 | 0 | 70 | 2.16 | -3.039 | -1.007 | 0.5037 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y when (!B * C) | cell_fall | 240 | 0 | 160 | 10.08 | -3.454 | -3.091 | 0.6909 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y when (!B * C) | rise_transition | 240 | 0 | 25 | 2.52 | 1.96 | 0.7416 | 0.3708 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y when (!B * C) | fall_transition | 240 | 0 | 70 | 10.08 | 2.04 | 2.046 | 0.4079 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y | cell_rise | 240 | 0 | 70 | 2.16 | -2.864 | -0.9834 | 0.4917 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y | cell_fall | 240 | 0 | 160 | 10.08 | -3.454 | -3.091 | 0.6909 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y | rise_transition | 240 | 0 | 25 | 2.52 | 1.96 | 0.7416 | 0.3708 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | A->Y | fall_transition | 240 | 0 | 70 | 10.08 | 2.065 | 2.089 | 0.4131 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y when (A * !C) | cell_rise | 240 | 0 | 70 | 2.16 | -2.581 | -0.9273 | 0.4636 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y when (A * !C) | cell_fall | 240 | 0 | 160 | 10.08 | -2.44 | -1.874 | 0.4879 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y when (A * !C) | rise_transition | 240 | 0 | 25 | 2.16 | 2.47 | 0.8091 | 0.4045 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y when (A * !C) | fall_transition | 240 | 0 | 55 | 1.44 | -2.748 | -0.6696 | 0.3348 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y when (!A * C) | cell_rise | 240 | 0 | 160 | 10.08 | -2.079 | -1.937 | 0.4159 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y when (!A * C) | cell_fall | 240 | 0 | 160 | 10.08 | -3.31 | -2.984 | 0.6619 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y when (!A * C) | rise_transition | 240 | 0 | 85 | 1.8 | -1.665 | -0.6331 | 0.3165 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y when (!A * C) | fall_transition | 240 | 0 | 70 | 10.08 | 2.005 | 1.979 | 0.401 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y | cell_rise | 240 | 0 | 70 | 2.16 | -2.581 | -0.9273 | 0.4636 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y | cell_fall | 240 | 0 | 160 | 10.08 | -3.31 | -2.984 | 0.6619 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y | rise_transition | 240 | 0 | 126.5 | 11.52 | 2.627 | 3.869 | 0.5254 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | B->Y | fall_transition | 240 | 0 | 85 | 10.08 | 2.997 | 3.022 | 0.5994 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y when (A * !B) | cell_rise | 240 | 0 | 160 | 10.08 | -1.776 | -1.649 | 0.3551 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y when (A * !B) | cell_fall | 240 | 0 | 160 | 10.08 | -2.27 | -1.756 | 0.454 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y when (A * !B) | rise_transition | 240 | 0 | 145 | 10.08 | 1.266 | 1.674 | 0.2532 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y when (A * !B) | fall_transition | 240 | 0 | 130 | 10.08 | 1.37 | 1.442 | 0.2739 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y when (!A * B) | cell_rise | 240 | 0 | 160 | 10.08 | -1.732 | -1.62 | 0.3464 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y when (!A * B) | cell_fall | 240 | 0 | 160 | 10.08 | -2.345 | -1.799 | 0.469 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y when (!A * B) | rise_transition | 240 | 0 | 145 | 10.08 | 1.224 | 1.626 | 0.2449 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y when (!A * B) | fall_transition | 240 | 0 | 130 | 11.52 | 1.417 | 1.652 | 0.2835 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y | cell_rise | 240 | 0 | 160 | 10.08 | -1.732 | -1.62 | 0.3464 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y | cell_fall | 240 | 0 | 160 | 10.08 | -2.27 | -1.756 | 0.454 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y | rise_transition | 240 | 0 | 145 | 10.08 | 1.531 | 2.034 | 0.3063 |
| MAJIxp5_ASAP7_75t_R | ff | NLDM | C->Y | fall_transition | 240 | 0 | 145 | 10.08 | 1.672 | 1.793 | 0.3344 |
| BUFx8_ASAP7_75t_R | tt | NLDM | A->Y | cell_rise | 112 | 0 | 80 | 20.16 | -4.221 | -2.296 | 0.8442 |
| BUFx8_ASAP7_75t_R | tt | NLDM | A->Y | cell_fall | 112 | 0 | 100 | 20.16 | -4.183 | -2.622 | 0.8367 |
| BUFx8_ASAP7_75t_R | tt | NLDM | A->Y | rise_transition | 112 | 0 | 100 | 23.04 | 1.686 | 0.5903 | 0.2951 |
| BUFx8_ASAP7_75t_R | tt | NLDM | A->Y | fall_transition | 112 | 0 | 80 | 28.8 | 2.013 | 0.6986 | 0.3493 |
| BUFx8_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_cell_rise | 16 | 0 | 100 | 115.2 | 5.233 | 0.126 | 0.1889 |
| BUFx8_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_cell_fall | 16 | 0 | 100 | 115.2 | 5.839 | 0.138 | 0.2069 |
| BUFx8_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_rise_transition | 16 | 0 | 100 | 11.52 | 20.73 | 0.02859 | 0.04287 |
| BUFx8_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_fall_transition | 16 | 0 | 100 | 11.52 | 79.89 | 0.07346 | 0.1101 |
| BUFx8_ASAP7_75t_R | ss | NLDM | A->Y | cell_rise | 112 | 0 | 100 | 20.16 | -2.725 | -2.14 | 0.5451 |
| BUFx8_ASAP7_75t_R | ss | NLDM | A->Y | cell_fall | 112 | 0 | 100 | 20.16 | -2.616 | -2.149 | 0.5231 |
| BUFx8_ASAP7_75t_R | ss | NLDM | A->Y | rise_transition | 112 | 0 | 100 | 20.16 | 2.243 | 1.092 | 0.4486 |
| BUFx8_ASAP7_75t_R | ss | NLDM | A->Y | fall_transition | 112 | 0 | 100 | 11.52 | 3.734 | 1.124 | 0.5622 |
| BUFx8_ASAP7_75t_R | ff | NLDM | A->Y | cell_rise | 240 | 0 | 113.1 | 15.24 | -1.4 | -0.6245 | 0.2799 |
| BUFx8_ASAP7_75t_R | ff | NLDM | A->Y | cell_fall | 240 | 0 | 113.1 | 30.48 | -1.466 | -0.7996 | 0.2932 |
| BUFx8_ASAP7_75t_R | ff | NLDM | A->Y | rise_transition | 240 | 0 | 160 | 80.64 | 0.9017 | 0.6549 | 0.1803 |
| BUFx8_ASAP7_75t_R | ff | NLDM | A->Y | fall_transition | 240 | 0 | 160 | 80.64 | 1.08 | 0.67 | 0.2161 |
| NAND2xp33_ASAP7_75t_R | tt | NLDM | A->Y | cell_rise | 240 | 0 | 130 | 1.905 | -1.271 | -0.8841 | 0.2543 |
| NAND2xp33_ASAP7_75t_R | tt | NLDM | A->Y | cell_fall | 240 | 0 | 70 | 1.905 | -1.551 | -0.5727 | 0.2863 |
| NAND2xp33_ASAP7_75t_R | tt | NLDM | A->Y | rise_transition | 240 | 0 | 160 | 10.08 | 1.406 | 3.918 | 0.2812 |
| NAND2xp33_ASAP7_75t_R | tt | NLDM | A->Y | fall_transition | 240 | 0 | 63.25 | 1.71 | 1.28 | 0.5207 | 0.256 |
| NAND2xp33_ASAP7_75t_R | tt | NLDM | B->Y | cell_rise | 240 | 0 | 126.5 | 1.905 | -1.391 | -0.9332 | 0.2782 |
| NAND2xp33_ASAP7_75t_R | tt | NLDM | B->Y | cell_fall | 240 | 0 | 70 | 1.71 | -2.454 | -0.9568 | 0.4784 |
| NAND2xp33_ASAP7_75t_R | tt | NLDM | B->Y | rise_transition | 240 | 0 | 25 | 1.44 | 1.543 | 0.673 | 0.3086 |
| NAND2xp33_ASAP7_75t_R | tt | NLDM | B->Y | fall_transition | 240 | 0 | 145 | 10.08 | 1.794 | 3.568 | 0.3587 |
| NAND2xp33_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_cell_rise | 16 | 0 | 160 | 3.6 | 8.977 | 0.6511 | 0.9761 |
| NAND2xp33_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 4.481 | 0.3536 | 0.5302 |
| NAND2xp33_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 9.477 | 0.3846 | 0.5766 |
| NAND2xp33_ASAP7_75t_R | tt | sigma | A->Y | ocv_sigma_fall_transition | 16 | 0 | 160 | 3.6 | 9.98 | 0.1504 | 0.2254 |
| NAND2xp33_ASAP7_75t_R | tt | sigma | B->Y | ocv_sigma_cell_rise | 16 | 0 | 160 | 3.6 | 9.128 | 0.6572 | 0.9853 |
| NAND2xp33_ASAP7_75t_R | tt | sigma | B->Y | ocv_sigma_cell_fall | 16 | 0 | 100 | 3.6 | 11.69 | 0.3836 | 0.5752 |
| NAND2xp33_ASAP7_75t_R | tt | sigma | B->Y | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 11.03 | 0.429 | 0.6431 |
| NAND2xp33_ASAP7_75t_R | tt | sigma | B->Y | ocv_sigma_fall_transition | 16 | 0 | 160 | 3.6 | 41.19 | 0.3539 | 0.5306 |
| NAND2xp33_ASAP7_75t_R | ss | NLDM | A->Y | cell_rise | 112 | 0 | 130 | 1.44 | -0.9066 | -0.7099 | 0.1813 |
| NAND2xp33_ASAP7_75t_R | ss | NLDM | A->Y | cell_fall | 112 | 0 | 130 | 2.52 | -2.882 | -2.139 | 0.5764 |
| NAND2xp33_ASAP7_75t_R | ss | NLDM | A->Y | rise_transition | 112 | 0 | 100 | 2.52 | 3.231 | 4.103 | 0.6463 |
| NAND2xp33_ASAP7_75t_R | ss | NLDM | A->Y | fall_transition | 112 | 0 | 100 | 2.52 | 3.179 | 2.701 | 0.6358 |
| NAND2xp33_ASAP7_75t_R | ss | NLDM | B->Y | cell_rise | 112 | 0 | 160 | 2.52 | -1.167 | -1.265 | 0.2334 |
| NAND2xp33_ASAP7_75t_R | ss | NLDM | B->Y | cell_fall | 112 | 0 | 130 | 2.52 | -3.585 | -2.9 | 0.717 |
| NAND2xp33_ASAP7_75t_R | ss | NLDM | B->Y | rise_transition | 112 | 0 | 100 | 2.52 | 3.497 | 4.333 | 0.6994 |
| NAND2xp33_ASAP7_75t_R | ss | NLDM | B->Y | fall_transition | 112 | 0 | 100 | 2.52 | 4.029 | 3.52 | 0.8057 |
| NAND2xp33_ASAP7_75t_R | ff | NLDM | A->Y | cell_rise | 240 | 0 | 70 | 1.71 | -2.192 | -0.8391 | 0.4196 |
| NAND2xp33_ASAP7_75t_R | ff | NLDM | A->Y | cell_fall | 240 | 0 | 130 | 3.81 | -1.861 | -0.9151 | 0.3722 |
| NAND2xp33_ASAP7_75t_R | ff | NLDM | A->Y | rise_transition | 240 | 0 | 145 | 10.08 | 1.636 | 3.154 | 0.3273 |
| NAND2xp33_ASAP7_75t_R | ff | NLDM | A->Y | fall_transition | 240 | 0 | 145 | 10.08 | 1.418 | 2.064 | 0.2836 |
| NAND2xp33_ASAP7_75t_R | ff | NLDM | B->Y | cell_rise | 240 | 0 | 70 | 1.71 | -2.376 | -0.8812 | 0.4406 |
| NAND2xp33_ASAP7_75t_R | ff | NLDM | B->Y | cell_fall | 240 | 0 | 130 | 3.81 | -2.768 | -1.614 | 0.5536 |
| NAND2xp33_ASAP7_75t_R | ff | NLDM | B->Y | rise_transition | 240 | 0 | 25 | 1.98 | 1.804 | 0.7131 | 0.3565 |
| NAND2xp33_ASAP7_75t_R | ff | NLDM | B->Y | fall_transition | 240 | 0 | 130 | 10.08 | 1.877 | 2.766 | 0.3754 |
| INVx1_ASAP7_75t_L | tt | NLDM | A->Y | cell_rise | 316 | 0 | 70 | 2.52 | -4.001 | -1.058 | 0.5288 |
| INVx1_ASAP7_75t_L | tt | NLDM | A->Y | cell_fall | 316 | 0 | 70 | 2.52 | -4.628 | -1.031 | 0.5155 |
| INVx1_ASAP7_75t_L | tt | NLDM | A->Y | rise_transition | 316 | 0 | 126.5 | 2.277 | -2.056 | -0.8837 | 0.4112 |
| INVx1_ASAP7_75t_L | tt | NLDM | A->Y | fall_transition | 316 | 0 | 70 | 2.277 | -2.418 | -0.6857 | 0.3428 |
| INVx1_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_cell_rise | 16 | 0 | 160 | 14.4 | 6.094 | 0.2354 | 0.353 |
| INVx1_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_cell_fall | 16 | 0 | 100 | 14.4 | 9.178 | 0.2425 | 0.3636 |
| INVx1_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_rise_transition | 16 | 0 | 160 | 14.4 | 14.27 | 0.2631 | 0.3945 |
| INVx1_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_fall_transition | 16 | 0 | 160 | 14.4 | 38.64 | 0.2912 | 0.4366 |
| INVx1_ASAP7_75t_L | ss | NLDM | A->Y | cell_rise | 240 | 0 | 70 | 2.52 | -4.011 | -1.358 | 0.6789 |
| INVx1_ASAP7_75t_L | ss | NLDM | A->Y | cell_fall | 240 | 0 | 160 | 10.08 | -4.035 | -3.517 | 0.807 |
| INVx1_ASAP7_75t_L | ss | NLDM | A->Y | rise_transition | 240 | 0 | 25 | 2.52 | 2.447 | 0.8467 | 0.4234 |
| INVx1_ASAP7_75t_L | ss | NLDM | A->Y | fall_transition | 240 | 0 | 70 | 10.08 | 2.532 | 2.337 | 0.5064 |
| INVx1_ASAP7_75t_L | ff | NLDM | A->Y | cell_rise | 316 | 0 | 70 | 7.62 | -2.332 | -0.8468 | 0.4234 |
| INVx1_ASAP7_75t_L | ff | NLDM | A->Y | cell_fall | 316 | 0 | 130 | 15.24 | -2.554 | -1.557 | 0.5108 |
| INVx1_ASAP7_75t_L | ff | NLDM | A->Y | rise_transition | 316 | 0 | 70 | 2.52 | -2.497 | -0.6894 | 0.3447 |
| INVx1_ASAP7_75t_L | ff | NLDM | A->Y | fall_transition | 316 | 0 | 25 | 7.92 | 1.624 | 0.62 | 0.31 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | A->Y | cell_rise | 240 | 0 | 70 | 2.16 | -3.14 | -0.9918 | 0.4959 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | A->Y | cell_fall | 240 | 0 | 70 | 2.16 | -2.898 | -0.9713 | 0.4857 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | A->Y | rise_transition | 240 | 0 | 130 | 10.08 | 1.893 | 2.461 | 0.3786 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | A->Y | fall_transition | 240 | 0 | 20 | 2.16 | 1.76 | 0.706 | 0.352 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | B->Y | cell_rise | 240 | 0 | 70 | 2.16 | -2.908 | -0.9511 | 0.4755 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | B->Y | cell_fall | 240 | 0 | 70 | 2.16 | -1.95 | -0.5922 | 0.2961 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | B->Y | rise_transition | 240 | 0 | 130 | 10.08 | 1.803 | 2.378 | 0.3606 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | B->Y | fall_transition | 240 | 0 | 145 | 10.08 | 1.388 | 2.343 | 0.2775 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | C->Y | cell_rise | 240 | 0 | 70 | 2.16 | -2.704 | -0.9142 | 0.4571 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | C->Y | cell_fall | 240 | 0 | 160 | 10.08 | -1.08 | -0.9746 | 0.216 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | C->Y | rise_transition | 240 | 0 | 130 | 11.52 | 1.755 | 2.601 | 0.3511 |
| NAND3xp33_ASAP7_75t_L | tt | NLDM | C->Y | fall_transition | 240 | 0 | 160 | 10.08 | 1.152 | 1.929 | 0.2304 |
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
| NAND3xp33_ASAP7_75t_L | ss | NLDM | A->Y | cell_rise | 240 | 0 | 70 | 1.905 | -2.561 | -0.982 | 0.491 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | A->Y | cell_fall | 240 | 0 | 70 | 1.71 | -2.069 | -0.8112 | 0.4056 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | A->Y | rise_transition | 240 | 0 | 25 | 1.71 | 2.247 | 0.8429 | 0.4214 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | A->Y | fall_transition | 240 | 0 | 20 | 1.44 | 1.853 | 0.7748 | 0.3706 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | B->Y | cell_rise | 240 | 0 | 70 | 1.71 | -2.441 | -0.9211 | 0.4606 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | B->Y | cell_fall | 240 | 0 | 70 | 1.905 | -1.324 | -0.5121 | 0.256 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | B->Y | rise_transition | 240 | 0 | 25 | 1.71 | 1.978 | 0.7849 | 0.3924 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | B->Y | fall_transition | 240 | 0 | 63.25 | 1.71 | 1.34 | 0.7134 | 0.2679 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | C->Y | cell_rise | 240 | 0 | 70 | 1.71 | -2.203 | -0.8584 | 0.4292 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | C->Y | cell_fall | 240 | 0 | 130 | 3.81 | -0.9462 | -0.5874 | 0.1892 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | C->Y | rise_transition | 240 | 0 | 25 | 1.71 | 1.82 | 0.7589 | 0.364 |
| NAND3xp33_ASAP7_75t_L | ss | NLDM | C->Y | fall_transition | 240 | 0 | 70 | 1.44 | 1.448 | 0.6792 | 0.2896 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | A->Y | cell_rise | 240 | 0 | 160 | 11.52 | -4.23 | -3.46 | 0.8461 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | A->Y | cell_fall | 240 | 0 | 160 | 10.08 | -3.46 | -2.968 | 0.692 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | A->Y | rise_transition | 240 | 0 | 70 | 10.08 | 2.061 | 1.815 | 0.4122 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | A->Y | fall_transition | 240 | 0 | 70 | 1.98 | -2.113 | -0.8485 | 0.4226 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | B->Y | cell_rise | 240 | 0 | 160 | 11.52 | -3.876 | -3.206 | 0.7753 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | B->Y | cell_fall | 240 | 0 | 160 | 10.08 | -2.359 | -1.783 | 0.4718 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | B->Y | rise_transition | 240 | 0 | 70 | 10.08 | 1.981 | 1.778 | 0.3962 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | B->Y | fall_transition | 240 | 0 | 130 | 10.08 | 1.417 | 1.851 | 0.2834 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | C->Y | cell_rise | 240 | 0 | 160 | 11.52 | -3.554 | -2.972 | 0.7108 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | C->Y | cell_fall | 240 | 0 | 160 | 10.08 | -1.521 | -0.9792 | 0.3042 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | C->Y | rise_transition | 240 | 0 | 70 | 10.08 | 1.959 | 1.782 | 0.3917 |
| NAND3xp33_ASAP7_75t_L | ff | NLDM | C->Y | fall_transition | 240 | 0 | 145 | 10.08 | 1.421 | 1.832 | 0.2842 |
| BUFx8_ASAP7_75t_L | tt | NLDM | A->Y | cell_rise | 112 | 0 | 80 | 20.16 | -4.649 | -1.968 | 0.9298 |
| BUFx8_ASAP7_75t_L | tt | NLDM | A->Y | cell_fall | 112 | 0 | 80 | 20.16 | -4.757 | -2.188 | 0.9514 |
| BUFx8_ASAP7_75t_L | tt | NLDM | A->Y | rise_transition | 112 | 0 | 160 | 28.8 | 1.237 | 0.47 | 0.235 |
| BUFx8_ASAP7_75t_L | tt | NLDM | A->Y | fall_transition | 112 | 0 | 160 | 80.64 | 1.188 | 0.8619 | 0.2375 |
| BUFx8_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_cell_rise | 16 | 0 | 25 | 115.2 | 6.522 | 0.05923 | 0.08881 |
| BUFx8_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_cell_fall | 16 | 0 | 25 | 115.2 | 3.983 | 0.03682 | 0.0552 |
| BUFx8_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_rise_transition | 16 | 0 | 160 | 28.8 | 11.62 | 0.02436 | 0.03653 |
| BUFx8_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_fall_transition | 16 | 0 | 100 | 28.8 | 46.12 | 0.06641 | 0.09956 |
| BUFx8_ASAP7_75t_L | ss | NLDM | A->Y | cell_rise | 112 | 0 | 80 | 20.16 | -3.995 | -2.246 | 0.7989 |
| BUFx8_ASAP7_75t_L | ss | NLDM | A->Y | cell_fall | 112 | 0 | 100 | 20.16 | -4.054 | -2.599 | 0.8109 |
| BUFx8_ASAP7_75t_L | ss | NLDM | A->Y | rise_transition | 112 | 0 | 80 | 20.16 | 1.682 | 0.6799 | 0.3364 |
| BUFx8_ASAP7_75t_L | ss | NLDM | A->Y | fall_transition | 112 | 0 | 80 | 23.04 | 2.213 | 0.8234 | 0.4117 |
| BUFx8_ASAP7_75t_L | ff | NLDM | A->Y | cell_rise | 112 | 0 | 100 | 23.04 | -4.329 | -1.54 | 0.7702 |
| BUFx8_ASAP7_75t_L | ff | NLDM | A->Y | cell_fall | 112 | 0 | 100 | 23.04 | -4.069 | -1.638 | 0.8138 |
| BUFx8_ASAP7_75t_L | ff | NLDM | A->Y | rise_transition | 112 | 0 | 160 | 80.64 | 1.029 | 0.6793 | 0.2057 |
| BUFx8_ASAP7_75t_L | ff | NLDM | A->Y | fall_transition | 112 | 0 | 160 | 80.64 | 1.229 | 0.6997 | 0.2458 |
| NAND2xp33_ASAP7_75t_L | tt | NLDM | A->Y | cell_rise | 240 | 0 | 70 | 1.71 | -1.717 | -0.7033 | 0.3433 |
| NAND2xp33_ASAP7_75t_L | tt | NLDM | A->Y | cell_fall | 240 | 0 | 130 | 3.81 | -1.912 | -0.9349 | 0.3824 |
| NAND2xp33_ASAP7_75t_L | tt | NLDM | A->Y | rise_transition | 240 | 0 | 25 | 1.44 | 1.492 | 0.5938 | 0.2969 |
| NAND2xp33_ASAP7_75t_L | tt | NLDM | A->Y | fall_transition | 240 | 0 | 145 | 10.08 | 1.392 | 2.373 | 0.2784 |
| NAND2xp33_ASAP7_75t_L | tt | NLDM | B->Y | cell_rise | 240 | 0 | 70 | 1.71 | -1.963 | -0.7826 | 0.3913 |
| NAND2xp33_ASAP7_75t_L | tt | NLDM | B->Y | cell_fall | 240 | 0 | 130 | 3.81 | -2.78 | -1.627 | 0.5559 |
| NAND2xp33_ASAP7_75t_L | tt | NLDM | B->Y | rise_transition | 240 | 0 | 20 | 1.44 | 1.822 | 0.6772 | 0.3386 |
| NAND2xp33_ASAP7_75t_L | tt | NLDM | B->Y | fall_transition | 240 | 0 | 130 | 10.08 | 1.752 | 3.011 | 0.3503 |
| NAND2xp33_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_cell_rise | 16 | 0 | 100 | 3.6 | 6.929 | 0.3084 | 0.4623 |
| NAND2xp33_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_cell_fall | 16 | 0 | 100 | 14.4 | 7.484 | 0.3667 | 0.5497 |
| NAND2xp33_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 16.19 | 0.3881 | 0.5818 |
| NAND2xp33_ASAP7_75t_L | tt | sigma | A->Y | ocv_sigma_fall_transition | 16 | 0 | 160 | 3.6 | 38.5 | 0.2752 | 0.4126 |
| NAND2xp33_ASAP7_75t_L | tt | sigma | B->Y | ocv_sigma_cell_rise | 16 | 0 | 100 | 3.6 | 7.481 | 0.3294 | 0.4939 |
| NAND2xp33_ASAP7_75t_L | tt | sigma | B->Y | ocv_sigma_cell_fall | 16 | 0 | 160 | 14.4 | 5.099 | 0.3287 | 0.4928 |
| NAND2xp33_ASAP7_75t_L | tt | sigma | B->Y | ocv_sigma_rise_transition | 16 | 0 | 160 | 3.6 | 20.18 | 0.4565 | 0.6844 |
| NAND2xp33_ASAP7_75t_L | tt | sigma | B->Y | ocv_sigma_fall_transition | 16 | 0 | 100 | 23.04 | -3.488 | -0.3018 | 0.4524 |
| NAND2xp33_ASAP7_75t_L | ss | NLDM | A->Y | cell_rise | 240 | 0 | 130 | 1.905 | -1.122 | -0.8099 | 0.2244 |
| NAND2xp33_ASAP7_75t_L | ss | NLDM | A->Y | cell_fall | 240 | 0 | 70 | 1.905 | -1.635 | -0.6026 | 0.3013 |
| NAND2xp33_ASAP7_75t_L | ss | NLDM | A->Y | rise_transition | 240 | 0 | 160 | 10.08 | 1.173 | 4.336 | 0.2345 |
| NAND2xp33_ASAP7_75t_L | ss | NLDM | A->Y | fall_transition | 240 | 0 | 63.25 | 1.71 | 1.396 | 0.6949 | 0.2793 |
| NAND2xp33_ASAP7_75t_L | ss | NLDM | B->Y | cell_rise | 240 | 0 | 130 | 1.905 | -1.26 | -0.8902 | 0.2519 |
| NAND2xp33_ASAP7_75t_L | ss | NLDM | B->Y | cell_fall | 240 | 0 | 70 | 1.71 | -2.488 | -0.9748 | 0.4874 |
| NAND2xp33_ASAP7_75t_L | ss | NLDM | B->Y | rise_transition | 240 | 0 | 25 | 1.44 | 1.312 | 0.7588 | 0.2623 |
| NAND2xp33_ASAP7_75t_L | ss | NLDM | B->Y | fall_transition | 240 | 0 | 20 | 1.44 | 1.919 | 0.7376 | 0.3688 |
| NAND2xp33_ASAP7_75t_L | ff | NLDM | A->Y | cell_rise | 240 | 0 | 70 | 2.277 | -2.474 | -0.9137 | 0.4569 |
| NAND2xp33_ASAP7_75t_L | ff | NLDM | A->Y | cell_fall | 240 | 0 | 160 | 10.08 | -2.488 | -1.848 | 0.4975 |
| NAND2xp33_ASAP7_75t_L | ff | NLDM | A->Y | rise_transition | 240 | 0 | 25 | 2.277 | 1.562 | 0.6562 | 0.3123 |
| NAND2xp33_ASAP7_75t_L | ff | NLDM | A->Y | fall_transition | 240 | 0 | 145 | 10.08 | 1.511 | 2.013 | 0.3022 |
| NAND2xp33_ASAP7_75t_L | ff | NLDM | B->Y | cell_rise | 240 | 0 | 70 | 2.277 | -2.826 | -1.013 | 0.5066 |
| NAND2xp33_ASAP7_75t_L | ff | NLDM | B->Y | cell_fall | 240 | 0 | 160 | 10.08 | -3.664 | -3.263 | 0.7328 |
| NAND2xp33_ASAP7_75t_L | ff | NLDM | B->Y | rise_transition | 240 | 0 | 25 | 2.277 | 1.752 | 0.7057 | 0.3504 |
| NAND2xp33_ASAP7_75t_L | ff | NLDM | B->Y | fall_transition | 240 | 0 | 70 | 1.98 | -1.891 | -0.7359 | 0.368 |
