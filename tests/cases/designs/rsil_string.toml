# written by hand from the typed description, an rsil string that the sizer would offer as a composite
name = "rsil_string"
kit = "ihp-sg13g2"
type = "rsil"
target_r_ohm = 250.0
target_tc_ppm = 3100
w_um = 0.600
l_um = 3.000
tree = "s(5*u)"
