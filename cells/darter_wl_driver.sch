v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=RS}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=WLEN}
C {opin.sym} -300 -160 0 0 {name=p3 lab=WL_N}
C {opin.sym} -300 -140 0 0 {name=p4 lab=WL}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=WL_N}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=WLEN}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=nand_mid}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {NAND 0.8/0.13: stack pulls WL_N low fast} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=nand_mid}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=RS}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VSS}
T {NAND 0.8/0.13: stack pulls WL_N low fast} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=WLEN}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=WL_N}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD}
T {NAND 1.2/0.13: WL_N rise completes the WL fall and ends the tracking gating} 800 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=RS}
C {lab_pin.sym} 1180 30 0 1 {name=l15 lab=WL_N}
C {lab_pin.sym} 1180 0 0 1 {name=l16 lab=VDD}
T {NAND 0.6/0.13: RS falls only when idle} 1120 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=MP3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l17 lab=WLEN}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=WL_N}
C {lab_pin.sym} 1500 30 0 1 {name=l19 lab=WL}
C {lab_pin.sym} 1500 0 0 1 {name=l20 lab=VDD}
T {PU 2.0/0.13: 16 PG gates and the wire. Its source is WLEN, so the selected WL falls with WLEN, one gate after the trip, ahead of WL_N} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=WL}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=wl_on}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=WLEN}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=VSS}
T {pass 2/0.13: takes the WL down with WLEN, where MP3 alone stalls near its threshold and took 100 ps to half the supply} 1760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 0 0 0 {name=MN3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -30 0 1 {name=l25 lab=WL}
C {lab_pin.sym} 2100 0 0 0 {name=l26 lab=WL_N}
C {lab_pin.sym} 2140 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 2140 0 0 1 {name=l28 lab=VSS}
T {PD 2.0/0.13: holds an idle WL against the other port's wordline} 2080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 0 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 1 {name=l29 lab=wl_on}
C {lab_pin.sym} 2420 0 0 0 {name=l30 lab=WL_N}
C {lab_pin.sym} 2460 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2460 0 0 1 {name=l32 lab=VSS}
T {inverter 0.3/0.13: MN4 gate, on only while WL_N is low} 2400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l34 lab=WL_N}
C {lab_pin.sym} 220 230 0 1 {name=l35 lab=wl_on}
C {lab_pin.sym} 220 200 0 1 {name=l36 lab=VDD}
T {inverter 0.5/0.13: MN4 gate, on only while WL_N is low} 160 250 0 0 0.2 0.2 {}
