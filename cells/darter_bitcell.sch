v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Darter-Bank 8T dual-port bitcell} -600 -420 0 0 0.4 0.4 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=WLA}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=WLB}
C {iopin.sym} -600 -220 0 1 {name=p3 lab=BLA}
C {iopin.sym} -600 -180 0 1 {name=p4 lab=BLAB}
C {iopin.sym} -600 -140 0 1 {name=p5 lab=BLB}
C {iopin.sym} -600 -100 0 1 {name=p6 lab=BLBB}
C {iopin.sym} -600 -60 0 1 {name=p7 lab=VDDA}
C {iopin.sym} -600 -20 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPU1 l=0.16u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {PU 0.15/0.16: weak enough that PG flips the cell within 210 ps at every corner and crossing, 731 ps at L = 0.13} -60 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MPD1 l=0.25u w=0.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {PD 0.28/0.25: r = 3.7, read margin 115 mV at fs_hot with both ports on, same-row current 0.80 of different-row} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPU2 l=0.16u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 -200 0 0 {name=l10 sig_type=std_logic lab=Q}
C {lab_pin.sym} 320 -170 0 1 {name=l11 sig_type=std_logic lab=QB}
C {lab_pin.sym} 320 -200 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {PU 0.15/0.16: weak enough that PG flips the cell within 210 ps at every corner and crossing, 731 ps at L = 0.13} 240 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MPD2 l=0.25u w=0.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 sig_type=std_logic lab=QB}
C {lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=Q}
C {lab_pin.sym} 320 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {PD 0.28/0.25: r = 3.7, read margin 115 mV at fs_hot with both ports on, same-row current 0.80 of different-row} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -100 0 0 {name=MPGA1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 1 {name=l17 sig_type=std_logic lab=BLA}
C {lab_pin.sym} -320 -100 0 0 {name=l18 sig_type=std_logic lab=WLA}
C {lab_pin.sym} -280 -70 0 1 {name=l19 sig_type=std_logic lab=Q}
C {lab_pin.sym} -280 -100 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {PG 0.15/0.50: long L holds the read current near 27 uA so the light bitline swings partway} -360 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=MPGB1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l21 sig_type=std_logic lab=BLB}
C {lab_pin.sym} -320 100 0 0 {name=l22 sig_type=std_logic lab=WLB}
C {lab_pin.sym} -280 130 0 1 {name=l23 sig_type=std_logic lab=Q}
C {lab_pin.sym} -280 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {PG 0.15/0.50: same as port A, so both ports read alike} -360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MPGA2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l25 sig_type=std_logic lab=BLAB}
C {lab_pin.sym} 580 -100 0 0 {name=l26 sig_type=std_logic lab=WLA}
C {lab_pin.sym} 620 -70 0 1 {name=l27 sig_type=std_logic lab=QB}
C {lab_pin.sym} 620 -100 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {PG 0.15/0.50: matches MPGA1 for a symmetric read} 540 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MPGB2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l29 sig_type=std_logic lab=BLBB}
C {lab_pin.sym} 580 100 0 0 {name=l30 sig_type=std_logic lab=WLB}
C {lab_pin.sym} 620 130 0 1 {name=l31 sig_type=std_logic lab=QB}
C {lab_pin.sym} 620 100 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {PG 0.15/0.50: matches MPGB1 for a symmetric read} 540 150 0 0 0.2 0.2 {}
