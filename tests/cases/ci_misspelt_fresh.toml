frsh = ["INVx1_ASAP7_75t_R"]

[[states]]
cell = "AOI22xp5_ASAP7_75t_R"
state = "A1|A2=1,B1=1,B2=0"
