fresh = ["INVx1_ASAP7_75t_R"

[[states]]
cell = "AOI22xp5_ASAP7_75t_R"
