cgm_bias start-up from a supply ramp of 1 us

VDD vdd 0 dc {vdd} pwl(0 0 1u {vdd})
VOUT out 0 dc {vdd} pwl(0 0 1u {vdd})

* IN coupled as the datasheet's Ports table allows, from a source at 0 V. signoff's --at cin= and rsig=
* replace these values, because signoff writes its parameters after the deck's own.
.param cin=47p rsig=1k
RSIG 0 sig {rsig}
CIN sig in {cin}

XDUT vdd 0 in out cgm_bias

.control
set num_threads=1
op
let ibias = -i(VOUT)
echo "$&ibias" > startup_op.dat
tran 10n 40u 0 20n
let ibias = -i(VOUT)
wrdata startup.dat ibias
.endc
.end
