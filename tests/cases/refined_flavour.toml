[INVx1_ASAP7_75t_SL.tt]
slews_ps = [10, 40, 160]
loads_ff = [1.44, 5.76, 23.04]
sigma_loads_ff = [1.44, 5.76, 23.04]
sigma_slews_ps = [10, 40, 160]
