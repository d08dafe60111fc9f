# Kit error of run full-20261221-r9

Written by `irva histograms` (`irva/histograms.py`) from signoff's `models/reference.CORNER.csv` and `report.json` of the run named `full-20261221-r9`.

- Left panel of each plot: every delay and transition entry of the written library beside the kit's value at the same index, as signoff read both, as 100 (ours - kit) / kit. The median of |error| of each flavour is taken over that flavour's rows (`median_abs_pct`). Beside it stands signoff's own figure `kit_median_error_CORNER_plain_pct` (`signoff_corner_pct`), which spans every library of the corner, so every flavour at once. The median over the whole CSV of a corner must agree with signoff's figure within 0.01 %, or no plot is written. The kit's tables are the kit's own characterisation, so this is a distance from the kit; signoff's bar for the plain ASAP7 median is 25 %.
- Right panel: the table value of each delay and slew item of signoff's arcs check against signoff's own ngspice run at that point (`table_ps` and `ngspice_ps`), for items with one side state. Items whose group allows several side states give several ngspice values and are left out, counted in the column `spanning`.

| flavour | corner | cells | entries | median_abs_pct | signoff_corner_pct | mean_pct | p95_abs_pct | worst_pct | worst | simulated | spanning | simulated_median_abs_pct | plot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| R | tt | 7 | 2244 | 2.628 | 2.538 | +0.973 | 6.433 | +12.29 | INVx1_ASAP7_75t_R A-Y cell_fall [3 0] | 232 | 56 | 0.278 | ![kit_error_R_tt.png](kit_error_R_tt.png) |
| L | tt | 4 | 420 | 2.188 | 2.538 | +0.735 | 7.342 | +17.30 | INVx1_ASAP7_75t_L A-Y cell_fall [3 0] | 56 | 0 | 0.350 | ![kit_error_L_tt.png](kit_error_L_tt.png) |
| R | ss | 7 | 1516 | 3.679 | 3.666 | +3.226 | 8.376 | +10.19 | NAND3xp33_ASAP7_75t_R C-Y cell_fall [2 0] | 232 | 56 | 0.377 | ![kit_error_R_ss.png](kit_error_R_ss.png) |
| L | ss | 4 | 388 | 2.919 | 3.666 | +2.054 | 7.252 | +15.09 | INVx1_ASAP7_75t_L A-Y cell_fall [3 0] | 56 | 0 | 0.420 | ![kit_error_L_ss.png](kit_error_L_ss.png) |
| R | ff | 7 | 2404 | 1.971 | 1.920 | +0.291 | 6.968 | +14.63 | INVx1_ASAP7_75t_R A-Y cell_fall [3 0] | 232 | 72 | 0.371 | ![kit_error_R_ff.png](kit_error_R_ff.png) |
| L | ff | 4 | 436 | 1.727 | 1.920 | +0.128 | 7.376 | +18.72 | INVx1_ASAP7_75t_L A-Y cell_fall [3 0] | 56 | 0 | 0.420 | ![kit_error_L_ff.png](kit_error_L_ff.png) |
