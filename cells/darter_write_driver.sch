v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver} 0 -160 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=WREN}
C {ipin.sym} -400 40 0 0 {name=p2 lab=D}
C {iopin.sym} -400 80 0 0 {name=p3 lab=BL}
C {iopin.sym} -400 120 0 0 {name=p4 lab=BLB}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 40 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 2 0 {name=l1 sig_type=std_logic lab=D_N}
C {lab_pin.sym} 80 40 0 0 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 120 10 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 40 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {INV 0.3/0.13: D_N settles long before WREN} 40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 40 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 10 2 0 {name=l5 sig_type=std_logic lab=D_N}
C {lab_pin.sym} 500 40 0 0 {name=l6 sig_type=std_logic lab=D}
C {lab_pin.sym} 540 70 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 40 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {INV 0.15/0.13} 460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 40 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 10 2 0 {name=l9 sig_type=std_logic lab=BL}
C {lab_pin.sym} 920 40 0 0 {name=l10 sig_type=std_logic lab=WREN}
C {lab_pin.sym} 960 70 2 0 {name=l11 sig_type=std_logic lab=PULL}
C {lab_pin.sym} 960 40 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {EN 2.0/0.13: WREN next to BL, so D toggles never reach it} 880 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 40 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 10 2 0 {name=l13 sig_type=std_logic lab=PULL}
C {lab_pin.sym} 1340 40 0 0 {name=l14 sig_type=std_logic lab=D_N}
C {lab_pin.sym} 1380 70 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 40 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {DATA 2.0/0.13: stack pulls 30 fF below 0.1 V in 150 ps} 1300 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 240 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 210 2 0 {name=l17 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 80 240 0 0 {name=l18 sig_type=std_logic lab=WREN}
C {lab_pin.sym} 120 270 2 0 {name=l19 sig_type=std_logic lab=PULLB}
C {lab_pin.sym} 120 240 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {EN 2.0/0.13: mirror of the BL stack} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 210 2 0 {name=l21 sig_type=std_logic lab=PULLB}
C {lab_pin.sym} 500 240 0 0 {name=l22 sig_type=std_logic lab=D}
C {lab_pin.sym} 540 270 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 240 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {DATA 2.0/0.13: mirror of the BL stack} 460 290 0 0 0.2 0.2 {}
