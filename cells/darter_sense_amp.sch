v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch sense amplifier} 0 -160 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=SE}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ISO_N}
C {ipin.sym} -400 80 0 0 {name=p9 lab=PCH_N}
C {iopin.sym} -400 120 0 0 {name=p3 lab=BL}
C {iopin.sym} -400 160 0 0 {name=p4 lab=BLB}
C {opin.sym} -400 200 0 0 {name=p5 lab=SA}
C {opin.sym} -400 240 0 0 {name=p6 lab=SAB}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=M1 l=0.15u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 10 2 0 {name=l1 sig_type=std_logic lab=SA}
C {lab_pin.sym} 80 40 0 0 {name=l2 sig_type=std_logic lab=SAB}
C {lab_pin.sym} 120 70 2 0 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 40 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {LATCH N 2.4/0.15: sigma 5.5/sqrt(0.36) = 9.2 mV} 40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 40 0 0 {name=M2 l=0.15u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 10 2 0 {name=l5 sig_type=std_logic lab=SAB}
C {lab_pin.sym} 500 40 0 0 {name=l6 sig_type=std_logic lab=SA}
C {lab_pin.sym} 540 70 2 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 540 40 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {LATCH N 2.4/0.15: matched to M1} 460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 40 0 0 {name=M3 l=0.15u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 70 2 0 {name=l9 sig_type=std_logic lab=SA}
C {lab_pin.sym} 920 40 0 0 {name=l10 sig_type=std_logic lab=SAB}
C {lab_pin.sym} 960 10 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 40 2 0 {name=l12 sig_type=std_logic lab=VDD}
T {LATCH P 1.5/0.15: sigma 5.5/sqrt(0.225) = 11.6 mV} 880 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 40 0 0 {name=M4 l=0.15u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 70 2 0 {name=l13 sig_type=std_logic lab=SAB}
C {lab_pin.sym} 1340 40 0 0 {name=l14 sig_type=std_logic lab=SA}
C {lab_pin.sym} 1380 10 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 40 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {LATCH P 1.5/0.15: matched to M3} 1300 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 240 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 210 2 0 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 80 240 0 0 {name=l18 sig_type=std_logic lab=SE}
C {lab_pin.sym} 120 270 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 240 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {TAIL 3.0/0.13: 100 mV resolved in 150 ps at ss_cold} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 240 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 270 2 0 {name=l21 sig_type=std_logic lab=SA}
C {lab_pin.sym} 500 240 0 0 {name=l22 sig_type=std_logic lab=ISO_N}
C {lab_pin.sym} 540 210 2 0 {name=l23 sig_type=std_logic lab=BL}
C {lab_pin.sym} 540 240 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {ISO 0.6/0.13: SA follows BL within 40 ps} 460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 240 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 270 2 0 {name=l25 sig_type=std_logic lab=SAB}
C {lab_pin.sym} 920 240 0 0 {name=l26 sig_type=std_logic lab=ISO_N}
C {lab_pin.sym} 960 210 2 0 {name=l27 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 960 240 2 0 {name=l28 sig_type=std_logic lab=VDD}
T {ISO 0.6/0.13: matched to M6} 880 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 240 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 270 2 0 {name=l29 sig_type=std_logic lab=SA}
C {lab_pin.sym} 1340 240 0 0 {name=l30 sig_type=std_logic lab=PCH_N}
C {lab_pin.sym} 1380 210 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 240 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {PRE 0.4/0.13: whole idle time to restore} 1300 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 440 0 0 {name=M9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 470 2 0 {name=l33 sig_type=std_logic lab=SAB}
C {lab_pin.sym} 80 440 0 0 {name=l34 sig_type=std_logic lab=PCH_N}
C {lab_pin.sym} 120 410 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 440 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {PRE 0.4/0.13} 40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=M10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 470 2 0 {name=l37 sig_type=std_logic lab=SA}
C {lab_pin.sym} 500 440 0 0 {name=l38 sig_type=std_logic lab=PCH_N}
C {lab_pin.sym} 540 410 2 0 {name=l39 sig_type=std_logic lab=SAB}
C {lab_pin.sym} 540 440 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {EQ 0.4/0.13} 460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 640 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 610 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 640 0 0 {name=l66 sig_type=std_logic lab=PCH_N}
C {lab_pin.sym} 1800 670 2 0 {name=l67 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1800 640 2 0 {name=l68 sig_type=std_logic lab=VDD}
T {TAIL hold 0.5/0.13: charges the tail to VDD only while the port is idle. The tail then floats at VDD through the read, so no path runs from VDD into a bitline, and a tail left at ground would draw both bitlines down (80 mV)} 1720 690 0 0 0.2 0.2 {}