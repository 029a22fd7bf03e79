v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch sense amplifier} 0 -160 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=SE}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ISO_N}
C {iopin.sym} -400 80 0 0 {name=p3 lab=BL}
C {iopin.sym} -400 120 0 0 {name=p4 lab=BLB}
C {opin.sym} -400 160 0 0 {name=p5 lab=SA}
C {opin.sym} -400 200 0 0 {name=p6 lab=SAB}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 940 440 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 470 2 0 {name=l41 sig_type=std_logic lab=SE_N}
C {lab_pin.sym} 920 440 0 0 {name=l42 sig_type=std_logic lab=SE}
C {lab_pin.sym} 960 410 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 440 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {INV 0.3/0.13} 880 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 440 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 410 2 0 {name=l45 sig_type=std_logic lab=SE_N}
C {lab_pin.sym} 1340 440 0 0 {name=l46 sig_type=std_logic lab=SE}
C {lab_pin.sym} 1380 470 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 440 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {INV 0.15/0.13} 1300 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 640 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 670 2 0 {name=l49 sig_type=std_logic lab=PCH_N}
C {lab_pin.sym} 80 640 0 0 {name=l50 sig_type=std_logic lab=ISO_N}
C {lab_pin.sym} 120 610 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 640 2 0 {name=l52 sig_type=std_logic lab=VDD}
T {NAND 0.3/0.13: precharge only with ISO closed} 40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 640 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 670 2 0 {name=l53 sig_type=std_logic lab=PCH_N}
C {lab_pin.sym} 500 640 0 0 {name=l54 sig_type=std_logic lab=SE_N}
C {lab_pin.sym} 540 610 2 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 640 2 0 {name=l56 sig_type=std_logic lab=VDD}
T {NAND 0.3/0.13} 460 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 640 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 610 2 0 {name=l57 sig_type=std_logic lab=PCH_N}
C {lab_pin.sym} 920 640 0 0 {name=l58 sig_type=std_logic lab=ISO_N}
C {lab_pin.sym} 960 670 2 0 {name=l59 sig_type=std_logic lab=STACK}
C {lab_pin.sym} 960 640 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {NAND3 0.3/0.13: ISO_N cuts the precharge the moment the isolation opens} 880 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 640 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 610 2 0 {name=l61 sig_type=std_logic lab=STACK}
C {lab_pin.sym} 1340 640 0 0 {name=l62 sig_type=std_logic lab=SE_N}
C {lab_pin.sym} 1380 670 2 0 {name=l63 sig_type=std_logic lab=STACK2}
C {lab_pin.sym} 1380 640 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {NAND3 0.3/0.13: SE_N starts the precharge as SE falls} 1300 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 640 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 610 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 640 0 0 {name=l66 sig_type=std_logic lab=PCH_N}
C {lab_pin.sym} 1800 670 2 0 {name=l67 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1800 640 2 0 {name=l68 sig_type=std_logic lab=VDD}
T {TAIL hold 0.5/0.13: charges the tail to VDD only with the isolation closed. The tail then floats at VDD through the read, so no path runs from VDD into a bitline, and a tail left at ground would draw both bitlines down (80 mV)} 1720 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 840 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 810 2 0 {name=l69 sig_type=std_logic lab=STACK2}
C {lab_pin.sym} 80 840 0 0 {name=l70 sig_type=std_logic lab=ISO_D}
C {lab_pin.sym} 120 870 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 840 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {NAND3 0.3/0.13: ISO_D rises well after SE_N falls, so the precharge cannot pulse while the latch resolves} 40 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 840 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 870 2 0 {name=l73 sig_type=std_logic lab=ISO_MID}
C {lab_pin.sym} 500 840 0 0 {name=l74 sig_type=std_logic lab=ISO_N}
C {lab_pin.sym} 540 810 2 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 840 2 0 {name=l76 sig_type=std_logic lab=VDD}
T {DELAY 0.3/0.13} 460 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 840 0 0 {name=M20 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 810 2 0 {name=l77 sig_type=std_logic lab=ISO_MID}
C {lab_pin.sym} 920 840 0 0 {name=l78 sig_type=std_logic lab=ISO_N}
C {lab_pin.sym} 960 870 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 840 2 0 {name=l80 sig_type=std_logic lab=VSS}
T {DELAY 0.15/0.5: slow fall, slow ISO_D rise} 880 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 840 0 0 {name=M21 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 870 2 0 {name=l81 sig_type=std_logic lab=ISO_D}
C {lab_pin.sym} 1340 840 0 0 {name=l82 sig_type=std_logic lab=ISO_MID}
C {lab_pin.sym} 1380 810 2 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 840 2 0 {name=l84 sig_type=std_logic lab=VDD}
T {DELAY 0.15/0.5: slow ISO_D rise} 1300 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 840 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 810 2 0 {name=l85 sig_type=std_logic lab=ISO_D}
C {lab_pin.sym} 1760 840 0 0 {name=l86 sig_type=std_logic lab=ISO_MID}
C {lab_pin.sym} 1800 870 2 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 840 2 0 {name=l88 sig_type=std_logic lab=VSS}
T {DELAY 0.3/0.13} 1720 890 0 0 0.2 0.2 {}
