cgm_bias start-up and stage gm from one transient, for mismatch samples

VDD vdd 0 dc {vdd} pwl(0 0 1u {vdd})
VOUT out 0 dc {vdd} pwl(0 0 1u {vdd})
VSTEP step 0 dc 0 pwl(0 0 25u 0 25.01u 0.5m)
CIN step in 100p
XDUT vdd 0 in out cgm_bias

.control
set num_threads=1
set wr_singlescale
tran 10n 25.2u 0 20n
let ibias = -i(VOUT)
wrdata mc.dat v(in) ibias
.endc
.end
