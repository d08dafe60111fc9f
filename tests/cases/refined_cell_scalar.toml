INVx1_ASAP7_75t_R = [10, 40]
