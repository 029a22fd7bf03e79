* the array as extracted, two of its devices
.subckt darter_array WLA0 WLB0 BLA0 BLAB0 VDDA VSS
X0 xcell_r0_c0_qb xcell_r0_c0_q VDDA VDDA sg13_lv_pmos w=0.15u l=0.16u
X1 BLA0 WLA0 xcell_r0_c0_q VSS sg13_lv_nmos w=0.15u l=0.15u
.ends darter_array
