v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=WLA_N}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=WLB_N}
C {opin.sym} -300 -160 0 0 {name=p3 lab=TWLA_A}
C {opin.sym} -300 -140 0 0 {name=p4 lab=TWLA_B}
C {opin.sym} -300 -120 0 0 {name=p5 lab=TWLB_A}
C {opin.sym} -300 -100 0 0 {name=p6 lab=TWLB_B}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=WLA_N}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=TWLA_A}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {own path 1.0/0.13: 16 drains load TWL} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPA2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=WLA_N}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=stack_a}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VDD}
T {stack 1.2/0.13: same-row rise near own} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MPA3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=stack_a}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=WLB_N}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=TWLA_B}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD}
T {stack 1.2/0.13: same-row rise near own} 800 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=WLB_N}
C {lab_pin.sym} 1180 30 0 1 {name=l15 lab=TWLB_B}
C {lab_pin.sym} 1180 0 0 1 {name=l16 lab=VDD}
T {own path 1.0/0.13: 16 drains load TWL} 1120 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=MPB2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=WLB_N}
C {lab_pin.sym} 1500 30 0 1 {name=l19 lab=stack_b}
C {lab_pin.sym} 1500 0 0 1 {name=l20 lab=VDD}
T {stack 1.2/0.13: same-row rise near own} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPB3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=stack_b}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=WLA_N}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=TWLB_A}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=VDD}
T {stack 1.2/0.13: same-row rise near own} 1760 50 0 0 0.2 0.2 {}
