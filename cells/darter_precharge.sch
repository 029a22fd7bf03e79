v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bitline precharge and equaliser} 0 -160 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=PRE_N}
C {iopin.sym} -400 40 0 0 {name=p2 lab=BL}
C {iopin.sym} -400 80 0 0 {name=p3 lab=BLB}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 40 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 2 0 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} 80 40 0 0 {name=l2 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 120 10 2 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 120 40 2 0 {name=l4 sig_type=std_logic lab=VDDA}
T {PC 1.0/0.13: 30 fF back within 10 mV in 0.5 ns} 40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 40 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 70 2 0 {name=l5 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 500 40 0 0 {name=l6 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 540 10 2 0 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 40 2 0 {name=l8 sig_type=std_logic lab=VDDA}
T {PC 1.0/0.13: same as BL side} 460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 40 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 70 2 0 {name=l9 sig_type=std_logic lab=BL}
C {lab_pin.sym} 920 40 0 0 {name=l10 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 960 10 2 0 {name=l11 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 960 40 2 0 {name=l12 sig_type=std_logic lab=VDDA}
T {EQ 0.5/0.13: shares a write swing first} 880 90 0 0 0.2 0.2 {}
