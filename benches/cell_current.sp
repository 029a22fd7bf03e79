Darter-Bank bitcell read current

* Supplies
vvdd VDD 0 {vdd}
vvdda VDDA 0 {vdda}
vvss VSS 0 0

* Wordline drivers
xwl_on WL_ON VSS VDD VSS sg13g2_inv_1
xwl_off WL_OFF VDD VDD VSS sg13g2_inv_1

* Different-row read of a stored 0, port B closed
xdiff WL_ON WL_OFF BLA_DIFF VDDA VDDA VDDA VDDA VSS darter_bitcell
vbla_diff BLA_DIFF 0 {vdda}

* Same-row read of a stored 0, port B pair at VDDA
xsame WL_ON WL_ON BLA_SAME VDDA VDDA VDDA VDDA VSS darter_bitcell
vbla_same BLA_SAME 0 {vdda}

* Start both cells from Q = 0 and let them settle with the wordlines on. A .nodeset alone let the operating
* point settle in the other state once the pull-ups were lengthened.
.ic v(xdiff.q)=0 v(xdiff.qb)={vdda} v(xsame.q)=0 v(xsame.qb)={vdda}

.control
set num_threads=1
tran 1p 300p

* Check the stored state before reading currents
let q_diff_mv = 1000 * v(xdiff.q)[length(time) - 1]
let q_same_mv = 1000 * v(xsame.q)[length(time) - 1]
if q_diff_mv > 400 or q_same_mv > 400
  echo "error: a cell lost its stored 0"
  quit 1
end

* Report currents and their ratio
let i_diff_ua = -1e6 * i(vbla_diff)[length(time) - 1]
let i_same_ua = -1e6 * i(vbla_same)[length(time) - 1]
let same_over_diff = i_same_ua / i_diff_ua
print q_diff_mv q_same_mv i_diff_ua i_same_ua same_over_diff
.endc
.end
