cgm_bias start-up from a supply ramp of 100 us, a study deck outside sign-off

VDD vdd 0 dc {vdd} pwl(0 0 100u {vdd})
VOUT out 0 dc {vdd} pwl(0 0 100u {vdd})
XDUT vdd 0 in out cgm_bias

.control
set num_threads=1
set wr_singlescale
op
let ibias = -i(VOUT)
echo "$&ibias" > slow_ramp_op.dat
tran 10n 140u 0 20n
let ibias = -i(VOUT)
wrdata slow_ramp.dat v(vdd) ibias
.endc
.end
