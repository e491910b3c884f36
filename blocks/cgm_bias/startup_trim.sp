cgm_bias_trim start-up from a supply ramp of 1 us at codes 0 and 63

VDD vdd 0 dc {vdd} pwl(0 0 1u {vdd})
VOUT out 0 dc {vdd} pwl(0 0 1u {vdd})

* IN coupled as the datasheet's Ports table allows, from a source at 0 V. signoff's --at cin= and rsig=
* replace these values, because signoff writes its parameters after the deck's own.
.param cin=47p rsig=1k
RSIG 0 sig {rsig}
CIN sig in {cin}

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
let ibias = -i(VOUT)
echo "$&ibias" > startup_op_code0.dat
tran 10n 40u 0 20n
let ibias = -i(VOUT)
wrdata startup_code0.dat ibias

* The high bits follow the supply as the output of a trim register on VDD would, because a gate held at the
* full supply from time 0 would start the block with its switches on before any logic could drive them.
foreach bit 0 1 2 3 4 5
  alter et$bit gain = 1
end

* code 63
op
let ibias = -i(VOUT)
echo "$&ibias" > startup_op_code63.dat
tran 10n 40u 0 20n
let ibias = -i(VOUT)
wrdata startup_code63.dat ibias
.endc
.end
