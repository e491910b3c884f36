# written by hand from the typed description, an rhigh string with a parallel residual
name = "rhigh_residual"
kit = "ihp-sg13g2"
type = "rhigh"
target_r_ohm = 18000.0
target_tc_ppm = -2200
w_um = 0.600
l_um = 1.500
tree = "s(2*u, p(u, s(2*u)))"
