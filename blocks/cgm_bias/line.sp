cgm_bias bias current at 1.08 and 1.32 V from two operating points

VDD vdd 0 dc {vdd}
VOUT out 0 dc {vdd}
XDUT vdd 0 in out cgm_bias

* The row spans the supply range, so both ends replace the corner's supply. A DC sweep of VDD hit a singular
* matrix, so the two ends are two operating points.
.control
set num_threads=1
alter VDD dc = 1.08
alter VOUT dc = 1.08
op
let ibias_low = -i(VOUT)
alter VDD dc = 1.32
alter VOUT dc = 1.32
op
let ibias_high = -i(VOUT)
let ibias_dev_pct = abs(ibias_high / op1.ibias_low - 1) * 100
print ibias_dev_pct
.endc
.end
