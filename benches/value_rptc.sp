carts_rptc resistance at the operating point

XDUT a 0 0 carts_rptc
ITEST 0 a dc 10u

.control
set num_threads=1
op
let r_ohm = v(a) / 10u
print r_ohm
echo "$&r_ohm" > value.dat
.endc
.end
