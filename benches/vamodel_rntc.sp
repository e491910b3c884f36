carts_rntc Verilog-A model against the cell over temperature and frequency

.model carts_rntc_va carts_rntc

XCELL r_cell 0 0 carts_rntc
ICELL 0 r_cell dc 1u
NMODEL r_model 0 0 carts_rntc_va
IMODEL 0 r_model dc 1u

VIN in 0 dc 0 ac 1
XCELL_AC in far_cell 0 carts_rntc
NMODEL_AC in far_model 0 carts_rntc_va

.control
set num_threads=1
set wr_singlescale
dc temp -40 125 5
let r_cell_ohm = v(r_cell) / 1u
let r_model_ohm = v(r_model) / 1u
wrdata vamodel_r.dat r_cell_ohm r_model_ohm

* far end open, at the run's temperature
ac dec 200 10meg 1t
meas ac f3db_cell when vm(far_cell)=0.70710678 fall=1
meas ac f3db_model when vm(far_model)=0.70710678 fall=1
echo "$&f3db_cell $&f3db_model" > vamodel_f3db.dat
.endc
.end
