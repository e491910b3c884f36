carts_rntc end-point TC over temperature

XDUT a 0 0 carts_rntc
ITEST 0 a dc 10u

.control
set num_threads=1
dc temp -40 125 5
let r_ohm = v(a) / 10u
wrdata tc.dat r_ohm
.endc
.end
