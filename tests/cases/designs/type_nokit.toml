# a copy of designs/carts_rzt.toml with type changed by hand
name = "carts_rzt"
kit = "ihp-sg13g2"
type = "nokit"
target_r_ohm = 10397.2
target_tc_ppm = 0
w_um = 0.545
l_um = 1.435
tree = "s(13*u)"
