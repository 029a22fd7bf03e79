* Darter-Bank test harness: input drivers, output loads and the macro
* The deck supplies vdd, vdda and vdrive; the drivers have their own supply, so the macro's charge is measured alone.

.include spice/darter_bank.sp
.include spice/darter_port.sp
.include spice/darter_column.sp
.include build/netlist/darter_frontend.spice

* each pin through a kit buffer, for a real source impedance and edge
xdrv_clka clka s_clka vdrive 0 sg13g2_buf_2
xdrv_cena cena s_cena vdrive 0 sg13g2_buf_1
xdrv_wena wena s_wena vdrive 0 sg13g2_buf_1
xdrv_a0a a0a s_a0a vdrive 0 sg13g2_buf_1
xdrv_a1a a1a s_a1a vdrive 0 sg13g2_buf_1
xdrv_a2a a2a s_a2a vdrive 0 sg13g2_buf_1
xdrv_a3a a3a s_a3a vdrive 0 sg13g2_buf_1
xdrv_d0a d0a s_d0a vdrive 0 sg13g2_buf_1
xdrv_d1a d1a s_d1a vdrive 0 sg13g2_buf_1
xdrv_d2a d2a s_d2a vdrive 0 sg13g2_buf_1
xdrv_d3a d3a s_d3a vdrive 0 sg13g2_buf_1
xdrv_d4a d4a s_d4a vdrive 0 sg13g2_buf_1
xdrv_d5a d5a s_d5a vdrive 0 sg13g2_buf_1
xdrv_d6a d6a s_d6a vdrive 0 sg13g2_buf_1
xdrv_d7a d7a s_d7a vdrive 0 sg13g2_buf_1
xdrv_clkb clkb s_clkb vdrive 0 sg13g2_buf_2
xdrv_cenb cenb s_cenb vdrive 0 sg13g2_buf_1
xdrv_wenb wenb s_wenb vdrive 0 sg13g2_buf_1
xdrv_a0b a0b s_a0b vdrive 0 sg13g2_buf_1
xdrv_a1b a1b s_a1b vdrive 0 sg13g2_buf_1
xdrv_a2b a2b s_a2b vdrive 0 sg13g2_buf_1
xdrv_a3b a3b s_a3b vdrive 0 sg13g2_buf_1
xdrv_d0b d0b s_d0b vdrive 0 sg13g2_buf_1
xdrv_d1b d1b s_d1b vdrive 0 sg13g2_buf_1
xdrv_d2b d2b s_d2b vdrive 0 sg13g2_buf_1
xdrv_d3b d3b s_d3b vdrive 0 sg13g2_buf_1
xdrv_d4b d4b s_d4b vdrive 0 sg13g2_buf_1
xdrv_d5b d5b s_d5b vdrive 0 sg13g2_buf_1
xdrv_d6b d6b s_d6b vdrive 0 sg13g2_buf_1
xdrv_d7b d7b s_d7b vdrive 0 sg13g2_buf_1
xdrv_track_same track_same s_track_same vdrive 0 sg13g2_buf_1

* 10 fF on every output
Cqa0 qa0 0 10f
Cqa1 qa1 0 10f
Cqa2 qa2 0 10f
Cqa3 qa3 0 10f
Cqa4 qa4 0 10f
Cqa5 qa5 0 10f
Cqa6 qa6 0 10f
Cqa7 qa7 0 10f
Cqb0 qb0 0 10f
Cqb1 qb1 0 10f
Cqb2 qb2 0 10f
Cqb3 qb3 0 10f
Cqb4 qb4 0 10f
Cqb5 qb5 0 10f
Cqb6 qb6 0 10f
Cqb7 qb7 0 10f

xdut clka cena wena a0a a1a a2a a3a d0a d1a d2a d3a d4a d5a d6a d7a qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7
+ clkb cenb wenb a0b a1b a2b a3b d0b d1b d2b d3b d4b d5b d6b d7b qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7
+ track_same vdd vdda 0 darter_bank
