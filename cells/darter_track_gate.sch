v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Darter-Bank tracking gate, one per row and port} -300 -300 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=WL_N}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=WL_OTHER}
C {opin.sym} -300 -160 0 0 {name=p3 lab=TWL_OWN}
C {opin.sym} -300 -140 0 0 {name=p4 lab=TWL_OTHER}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=WL_N}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=TWL_OWN}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {own path 1.0/0.13: 16 drains and the gating column's bus load TWL} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=WL_N}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=stack}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VDD}
T {stack 1.2/0.13: same-row rise near own} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=stack}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=other_n}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=TWL_OTHER}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD}
T {stack 1.2/0.13: same-row rise near own} 800 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=WL_OTHER}
C {lab_pin.sym} 1180 30 0 1 {name=l15 lab=other_n}
C {lab_pin.sym} 1180 0 0 1 {name=l16 lab=VDD}
T {far-end inverter 0.6/0.13: only restores other_n after the other wordline falls} 1120 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l17 lab=other_n}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=WL_OTHER}
C {lab_pin.sym} 1500 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1500 0 0 1 {name=l20 lab=VSS}
T {far-end inverter 0.3/0.13: drops other_n within about 20 ps of the other wordline, one small gate on that wordline} 1440 50 0 0 0.2 0.2 {}
