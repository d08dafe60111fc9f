# Kit error of run full-20261221-r8

Written by `irva histograms` (`irva/histograms.py`) from signoff's `models/reference.CORNER.csv` and `report.json` of the run named `full-20261221-r8`.

- Left panel of each plot: every delay and transition entry of the written library beside the kit's value at the same index, as signoff read both, as 100 (ours - kit) / kit. Where a corner's CSV holds one flavour, the median of |error| printed is signoff's figure `kit_median_error_CORNER_plain_pct`; with several, each flavour's median is taken over its own rows. The median over the whole CSV must agree with signoff's figure within 0.01 %, or no plot is written. The kit's tables are the kit's own characterisation, so this is a distance from the kit; signoff's bar for the plain ASAP7 median is 25 %.
- Right panel: the table value of each delay and slew item of signoff's arcs check against signoff's own ngspice run at that point (`table_ps` and `ngspice_ps`), for items with one side state. Items whose group allows several side states give several ngspice values and are left out, counted in the column `spanning`.

| flavour | corner | cells | entries | median_abs_pct | mean_pct | p95_abs_pct | worst_pct | worst | simulated | spanning | simulated_median_abs_pct | plot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| R | tt | 7 | 2244 | 2.628 | +0.973 | 6.433 | +12.29 | INVx1_ASAP7_75t_R A-Y cell_fall [3 0] | 232 | 56 | 0.278 | ![kit_error_R_tt.png](kit_error_R_tt.png) |
| R | ss | 7 | 1516 | 3.679 | +3.226 | 8.376 | +10.19 | NAND3xp33_ASAP7_75t_R C-Y cell_fall [2 0] | 232 | 56 | 0.377 | ![kit_error_R_ss.png](kit_error_R_ss.png) |
| R | ff | 7 | 2404 | 1.971 | +0.291 | 6.968 | +14.63 | INVx1_ASAP7_75t_R A-Y cell_fall [3 0] | 232 | 72 | 0.371 | ![kit_error_R_ff.png](kit_error_R_ff.png) |
