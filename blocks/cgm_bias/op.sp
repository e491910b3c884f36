cgm_bias supply and bias current at the operating point

VDD vdd 0 dc {vdd}
VOUT out 0 dc {vdd}
XDUT vdd 0 in out cgm_bias

.control
set num_threads=1
op
let idd_ua = -(i(VDD) + i(VOUT)) * 1e6
let ibias_ua = -i(VOUT) * 1e6
print idd_ua ibias_ua
.endc
.end
