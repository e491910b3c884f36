# a copy of designs/carts_rzt.toml with tree changed by hand
name = "carts_rzt"
kit = "ihp-sg13g2"
type = "rppd"
target_r_ohm = 10397.2
target_tc_ppm = 0
w_um = 0.545
l_um = 1.435
tree = "s(0*u)"
