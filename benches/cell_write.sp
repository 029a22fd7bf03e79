Darter-Bank bitcell write

* Supplies
vvdd VDD 0 {vdd}
vvdda VDDA 0 {vdda}
vvss VSS 0 0

* Wordline edge through two kit inverters
vwl_in WL_IN 0 pwl(0 0 100p 0 140p {vdd})
xwl_mid WL_MID WL_IN VDD VSS sg13g2_inv_1
xwl_out WLA WL_MID VDD VSS sg13g2_inv_2
xwl_wire WLA VSS cparasitic C=6f
xwl_off WLB VDD VDD VSS sg13g2_inv_1

* Write driver stand-in pulls BLA low, BLAB stays at VDDA
xbla BLA VDD VDD VSS sg13g2_inv_1
xblab BLAB VSS VDDA VSS sg13g2_inv_1

* Cell holds a 1 and port B is idle
xcell WLA WLB BLA BLAB VDDA VDDA VDDA VSS darter_bitcell
.ic v(xcell.q)={vdda} v(xcell.qb)=0

.control
set num_threads=1
option method=gear reltol=1e-4
tran 1p 1n

* Time the flip from the wordline edge
meas tran q_start find v(xcell.q) at=90p
meas tran t_wordline when v(WLA)=0.5*v(VDD) rise=1
meas tran t_flip when v(xcell.q)=v(xcell.qb)
meas tran q_end find v(xcell.q) at=1n
let write_flip_ps = 1e12 * (t_flip - t_wordline)
let q_start_mv = 1000 * q_start
let q_end_mv = 1000 * q_end
print write_flip_ps q_start_mv q_end_mv
.endc
.end
