Darter-Bank replica bitline holder

* Supplies
vvdd VDD 0 {vdd}
vvdda VDDA 0 {vdda}
vvss VSS 0 0

* Tracking wordlines on, as in a same-row read
xtwl_a TWL_A VSS VDD VSS sg13g2_inv_1
xtwl_b TWL_B VSS VDD VSS sg13g2_inv_1

* One replica cell against its holder
xcell_one TWL_A TWL_B TBL_ONE TBL_ONE HOLD_ONE HOLD_ONE_B VDDA VSS darter_replica
xholder_one HOLD_ONE HOLD_ONE_B VDD VSS darter_holder
vtbl_one TBL_ONE 0 {vdda}

* Three replica cells, as in the column
xcell_three_0 TWL_A TWL_B TBL_THREE TBL_THREE HOLD_THREE HOLD_THREE_B VDDA VSS darter_replica
xcell_three_1 TWL_A TWL_B TBL_THREE TBL_THREE HOLD_THREE HOLD_THREE_B VDDA VSS darter_replica
xcell_three_2 TWL_A TWL_B TBL_THREE TBL_THREE HOLD_THREE HOLD_THREE_B VDDA VSS darter_replica
xholder_three HOLD_THREE HOLD_THREE_B VDD VSS darter_holder
vtbl_three TBL_THREE 0 {vdda}

.control
set num_threads=1
op

* Report the held lines' drop below VDD
let drop_one_mv = 1000 * (v(VDD) - v(HOLD_ONE))
let drop_three_mv = 1000 * (v(VDD) - v(HOLD_THREE))
let drop_partner_mv = 1000 * (v(VDD) - v(HOLD_THREE_B))
print drop_one_mv drop_three_mv drop_partner_mv
.endc
.end
