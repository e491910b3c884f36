name = "carts_r10k"
kit = "ihp-sg13g2"
type = "rppd"
target_r_ohm = 10000
target_tc_ppm = 0
w_um = 0.545
l_um = 1.435
tree = "s(13*u)"
