# Refined table indices, per cell and corner.

[INVx1_ASAP7_75t_R.tt
slews_ps = [10, 40, 160]
