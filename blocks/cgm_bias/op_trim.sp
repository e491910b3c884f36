cgm_bias_trim supply and bias current at the operating point at codes 0 and 63

VDD vdd 0 dc {vdd}
VOUT out 0 dc {vdd}
ET0 t0 0 vdd 0 0
ET1 t1 0 vdd 0 0
ET2 t2 0 vdd 0 0
ET3 t3 0 vdd 0 0
ET4 t4 0 vdd 0 0
ET5 t5 0 vdd 0 0
XDUT vdd 0 in out t0 t1 t2 t3 t4 t5 cgm_bias_trim

.control
set num_threads=1

* code 0
op
let idd_code0_ua = -(i(VDD) + i(VOUT)) * 1e6
let ibias_code0_ua = -i(VOUT) * 1e6
print idd_code0_ua ibias_code0_ua

* code 63
foreach bit 0 1 2 3 4 5
  alter et$bit gain = 1
end
op
let idd_code63_ua = -(i(VDD) + i(VOUT)) * 1e6
let ibias_code63_ua = -i(VOUT) * 1e6
print idd_code63_ua ibias_code63_ua
.endc
.end
