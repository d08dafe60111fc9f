# Kit error of run full-20261221-r10

Written by `irva histograms` (`irva/histograms.py`) from signoff's `models/reference.CORNER.csv` and `report.json` of the run named `full-20261221-r10`.

- Left panel of each plot: every delay and transition entry of the written library beside the kit's value at the same index, as signoff read both, as 100 (ours - kit) / kit. The median of |error| of each flavour is taken over that flavour's rows (`median_abs_pct`). Beside it stands signoff's own figure `kit_median_error_CORNER_plain_pct` (`signoff_corner_pct`), which spans every library of the corner, so every flavour at once. The median over the whole CSV of a corner must agree with signoff's figure within 0.01 %, or no plot is written. The kit's tables are the kit's own characterisation, so this is a distance from the kit; signoff's bar for the plain ASAP7 median is 25 %.
- Right panel: the table value of each delay and slew item of signoff's arcs check against signoff's own ngspice run at that point (`table_ps` and `ngspice_ps`), for items with one side state. Items whose group allows several side states give several ngspice values and are left out, counted in the column `spanning`.

| flavour | corner | cells | entries | median_abs_pct | signoff_corner_pct | mean_pct | p95_abs_pct | worst_pct | worst | simulated | spanning | simulated_median_abs_pct | plot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| R | tt | 7 | 2276 | 2.734 | 2.584 | +0.955 | 6.643 | +12.29 | INVx1_ASAP7_75t_R A-Y cell_fall [3 0] | 232 | 56 | 0.297 | ![kit_error_R_tt.png](kit_error_R_tt.png) |
| L | tt | 4 | 436 | 2.190 | 2.584 | +0.673 | 7.426 | +17.30 | INVx1_ASAP7_75t_L A-Y cell_fall [3 0] | 56 | 0 | 0.326 | ![kit_error_L_tt.png](kit_error_L_tt.png) |
| R | ss | 7 | 2108 | 3.657 | 3.630 | +2.711 | 8.225 | +10.19 | NAND3xp33_ASAP7_75t_R C-Y cell_fall [3 0] | 232 | 56 | 0.308 | ![kit_error_R_ss.png](kit_error_R_ss.png) |
| L | ss | 4 | 420 | 2.934 | 3.630 | +1.994 | 7.319 | +15.09 | INVx1_ASAP7_75t_L A-Y cell_fall [3 0] | 56 | 0 | 0.362 | ![kit_error_L_ss.png](kit_error_L_ss.png) |
| R | ff | 7 | 2448 | 1.941 | 1.902 | +0.253 | 7.003 | +14.63 | INVx1_ASAP7_75t_R A-Y cell_fall [3 0] | 232 | 72 | 0.369 | ![kit_error_R_ff.png](kit_error_R_ff.png) |
| L | ff | 4 | 436 | 1.735 | 1.902 | +0.134 | 7.376 | +18.72 | INVx1_ASAP7_75t_L A-Y cell_fall [3 0] | 56 | 0 | 0.420 | ![kit_error_L_ff.png](kit_error_L_ff.png) |
