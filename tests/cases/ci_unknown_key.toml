fresh = ["INVx1_ASAP7_75t_R"]

# a side state with a corner, which the CI sample does not take
[[states]]
cell = "AOI22xp5_ASAP7_75t_R"
state = "A1|A2=1,B1=1,B2=0"
corner = "tt"
