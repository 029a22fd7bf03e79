v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=WLEN}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=WLEN_N}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=TRACK_SAME}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=TWL_OWN}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=TWL_OTHER}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=TWL_OWN}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=WLEN_N}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {pull-down 4.0/0.13: overrides the gating PMOS until WL_N rises, so the tracking bitline stops near the trip point} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=TWL_OTHER}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=WLEN_N}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VSS}
T {pull-down 4.0/0.13: overrides the gating PMOS until WL_N rises, so the tracking bitline stops near the trip point} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=force_n}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=TRACK_SAME}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=force_mid}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {NAND 0.3/0.13: test path only} 800 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l13 lab=force_mid}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=WLEN}
C {lab_pin.sym} 1180 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1180 0 0 1 {name=l16 lab=VSS}
T {NAND 0.3/0.13: test path only} 1120 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=TRACK_SAME}
C {lab_pin.sym} 1500 30 0 1 {name=l19 lab=force_n}
C {lab_pin.sym} 1500 0 0 1 {name=l20 lab=VDD}
T {NAND 0.3/0.13: test path only} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=WLEN}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=force_n}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=VDD}
T {NAND 0.3/0.13: test path only} 1760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=force_n}
C {lab_pin.sym} 220 230 0 1 {name=l27 lab=TWL_OTHER}
C {lab_pin.sym} 220 200 0 1 {name=l28 lab=VDD}
T {force 1.2/0.13: as the gating stack} 160 250 0 0 0.2 0.2 {}
