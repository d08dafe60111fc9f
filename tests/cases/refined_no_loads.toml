[INVx1_ASAP7_75t_R.ff]
slews_ps = [10, 40, 160]
