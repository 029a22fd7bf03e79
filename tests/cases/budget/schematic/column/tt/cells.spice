* the array as drawn in its schematic, one cell
.subckt darter_array WLA0 WLB0 BLA0 BLAB0 BLB0 BLBB0 VDDA VSS
Xcell_r0_c0 WLA0 WLB0 BLA0 BLAB0 BLB0 BLBB0 VDDA VSS darter_bitcell
.ends darter_array
