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
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=WL_N}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=own}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VDD}
T {own-row inverter 0.3/0.13: WL_N leads this port's wordline, so own does not hold back the NAND when both wordlines rise together} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l21 lab=own}
C {lab_pin.sym} 500 200 0 0 {name=l22 lab=WL_N}
C {lab_pin.sym} 540 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 540 200 0 1 {name=l24 lab=VSS}
T {own-row inverter 0.3/0.13: only clears own after the access} 480 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=same_n}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=TWL_OTHER}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD}
T {single pull-up 1.2/0.13: no series device, so the other-port tracking wordline reaches half supply about 160 ps after the other wordline (about 250 ps through a two-stacked pull-up); 16 drains on its bus} 800 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=WL_OTHER}
C {lab_pin.sym} 1180 30 0 1 {name=l15 lab=same_n}
C {lab_pin.sym} 1180 0 0 1 {name=l16 lab=VDD}
T {far-end NAND pull-up 0.3/0.13: only restores same_n after the other wordline falls} 1120 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 200 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1140 200 0 0 {name=l26 lab=own}
C {lab_pin.sym} 1180 230 0 1 {name=l27 lab=same_n}
C {lab_pin.sym} 1180 200 0 1 {name=l28 lab=VDD}
T {NAND pull-up 0.3/0.13: only restores same_n after the access} 1120 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l17 lab=same_n}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=WL_OTHER}
C {lab_pin.sym} 1500 30 0 1 {name=l19 lab=mid}
C {lab_pin.sym} 1500 0 0 1 {name=l20 lab=VSS}
T {NAND, other wordline 0.6/0.13: the late input next to same_n; with MP4 it puts 0.9 um of gate on the other wordline, as the inverter before it did} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 200 0 0 {name=MN5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l29 lab=mid}
C {lab_pin.sym} 1460 200 0 0 {name=l30 lab=own}
C {lab_pin.sym} 1500 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1500 200 0 1 {name=l32 lab=VSS}
T {NAND, own row 0.6/0.13: the early input next to ground, as wide as MN3 so that neither device of the stack sets its fall alone} 1440 250 0 0 0.2 0.2 {}
