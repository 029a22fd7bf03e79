v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=READY}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=BUSY}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=WE}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=TBL}
C {opin.sym} -300 -120 0 0 {name=p5 lab=WLEN}
C {opin.sym} -300 -100 0 0 {name=p6 lab=WLEN_N}
C {opin.sym} -300 -80 0 0 {name=p7 lab=PRE_N}
C {opin.sym} -300 -60 0 0 {name=p8 lab=SE}
C {opin.sym} -300 -40 0 0 {name=p9 lab=ISO_N}
C {opin.sym} -300 -30 0 0 {name=p14 lab=PCH_N}
C {opin.sym} -300 -20 0 0 {name=p10 lab=WREN}
C {opin.sym} -300 0 0 0 {name=p11 lab=DONE_N}
C {iopin.sym} -300 20 0 0 {name=p12 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=ready_n}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=READY}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {inverter 1.0/0.13} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=READY}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=ready_n}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VDD}
T {inverter 2.0/0.13: drives the WLEN pull-up} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MNW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=write_n}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=WE}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {inverter 0.5/0.13: static in an access} 800 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=MPW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=WE}
C {lab_pin.sym} 1180 30 0 1 {name=l15 lab=write_n}
C {lab_pin.sym} 1180 0 0 1 {name=l16 lab=VDD}
T {inverter 1.0/0.13: static in an access} 1120 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=MPT1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=TBL}
C {lab_pin.sym} 1500 30 0 1 {name=l19 lab=sensor}
C {lab_pin.sym} 1500 0 0 1 {name=l20 lab=VDD}
T {sensor 5/0.13: turns on near VDD - |Vtp|, so the trip point follows VDDA} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=sensor}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=ready_n}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=VSS}
T {sensor reset 0.3/0.13: only while READY is low. No NMOS sits on TBL, because its gate coupled the falling TBL into this node and delayed the trip by 150 ps} 1760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 0 0 0 {name=MNT3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -30 0 1 {name=l25 lab=trip_n}
C {lab_pin.sym} 2100 0 0 0 {name=l26 lab=sensor}
C {lab_pin.sym} 2140 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 2140 0 0 1 {name=l28 lab=VSS}
T {gain 3/0.13: the sensor node carries only this inverter} 2080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 0 0 0 {name=MPT4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 2420 0 0 0 {name=l30 lab=sensor}
C {lab_pin.sym} 2460 30 0 1 {name=l31 lab=trip_n}
C {lab_pin.sym} 2460 0 0 1 {name=l32 lab=VDD}
T {gain 0.5/0.13: high threshold, reset edge only} 2400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPT6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l34 lab=READY}
C {lab_pin.sym} 220 230 0 1 {name=l35 lab=trip_n}
C {lab_pin.sym} 220 200 0 1 {name=l36 lab=VDD}
T {reset 2.0/0.13: raises trip_n as soon as READY falls. Through the 0.5 um inverter PMOS alone the edge took some 300 ps, and the trip driver and WLEN_N conducted through all of it} 160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MPT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 500 200 0 0 {name=l38 lab=trip_n}
C {lab_pin.sym} 540 230 0 1 {name=l39 lab=trip_hold}
C {lab_pin.sym} 540 200 0 1 {name=l40 lab=VDD}
T {latch 1/0.13: regenerates the sensor once it starts to rise} 480 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MPT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l41 lab=trip_hold}
C {lab_pin.sym} 820 200 0 0 {name=l42 lab=ready_n}
C {lab_pin.sym} 860 230 0 1 {name=l43 lab=sensor}
C {lab_pin.sym} 860 200 0 1 {name=l44 lab=VDD}
T {latch 1/0.13: releases the sensor only once READY is low, so WLEN cannot rise again within an access} 800 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 200 0 0 {name=MNT5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 1 {name=l45 lab=trip}
C {lab_pin.sym} 1140 200 0 0 {name=l46 lab=trip_n}
C {lab_pin.sym} 1180 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1180 200 0 1 {name=l48 lab=VSS}
T {trip 2/0.13: idle low} 1120 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 200 0 0 {name=MPT5 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1460 200 0 0 {name=l50 lab=trip_n}
C {lab_pin.sym} 1500 230 0 1 {name=l51 lab=trip}
C {lab_pin.sym} 1500 200 0 1 {name=l52 lab=VDD}
T {trip 6/0.13: drives the WLEN stop and SE_N} 1440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MNL1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l53 lab=WLEN}
C {lab_pin.sym} 1780 200 0 0 {name=l54 lab=ready_n}
C {lab_pin.sym} 1820 230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l56 lab=VSS}
T {WLEN 1/0.13: idle hold} 1760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 200 0 0 {name=MNL2 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 170 0 1 {name=l57 lab=WLEN}
C {lab_pin.sym} 2100 200 0 0 {name=l58 lab=trip}
C {lab_pin.sym} 2140 230 0 1 {name=l59 lab=wlen_mid}
C {lab_pin.sym} 2140 200 0 1 {name=l60 lab=VSS}
T {WLEN 10/0.13: read stop, 16 row gates, 16 PU and pass sources and the selected WL} 2080 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 200 0 0 {name=MNL3 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 170 0 1 {name=l61 lab=wlen_mid}
C {lab_pin.sym} 2420 200 0 0 {name=l62 lab=write_n}
C {lab_pin.sym} 2460 230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2460 200 0 1 {name=l64 lab=VSS}
T {WLEN 10/0.13: read stop, as MNL2; its gate is static in an access} 2400 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNL4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l65 lab=wlen_mid}
C {lab_pin.sym} 180 400 0 0 {name=l66 lab=delay5}
C {lab_pin.sym} 220 430 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l68 lab=VSS}
T {write stop 8/0.13: takes WLEN and the written wordline below 20 mV within 100 ps. At 2 um the tail was still at 217 mV 100 ps after WLEN crossed half the supply} 160 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MPL1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 500 400 0 0 {name=l70 lab=ready_n}
C {lab_pin.sym} 540 430 0 1 {name=l71 lab=wlen_top}
C {lab_pin.sym} 540 400 0 1 {name=l72 lab=VDD}
T {WLEN 4/0.13: powers the selected WL} 480 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=MPL2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l73 lab=wlen_top}
C {lab_pin.sym} 820 400 0 0 {name=l74 lab=trip}
C {lab_pin.sym} 860 430 0 1 {name=l75 lab=WLEN}
C {lab_pin.sym} 860 400 0 1 {name=l76 lab=VDD}
T {WLEN 2/0.13: powers the selected WL. Kept narrow, because it shares its gate with the stop device and conducted against it through the trip edge} 800 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 400 0 0 {name=MPL3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 370 0 1 {name=l77 lab=wlen_top}
C {lab_pin.sym} 1140 400 0 0 {name=l78 lab=write_n}
C {lab_pin.sym} 1180 430 0 1 {name=l79 lab=wlen_hold}
C {lab_pin.sym} 1180 400 0 1 {name=l80 lab=VDD}
T {WLEN 1/0.13: holds during extension} 1120 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 400 0 0 {name=MPL4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 370 0 1 {name=l81 lab=wlen_hold}
C {lab_pin.sym} 1460 400 0 0 {name=l82 lab=delay5}
C {lab_pin.sym} 1500 430 0 1 {name=l83 lab=WLEN}
C {lab_pin.sym} 1500 400 0 1 {name=l84 lab=VDD}
T {WLEN 1/0.13: holds until the write stop} 1440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MNLB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l85 lab=WLEN_N}
C {lab_pin.sym} 1780 400 0 0 {name=l86 lab=READY}
C {lab_pin.sym} 1820 430 0 1 {name=l87 lab=wlenn_mid}
C {lab_pin.sym} 1820 400 0 1 {name=l88 lab=VSS}
T {WLEN_N NAND 2.0/0.13: two-stack pull-down} 1760 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 400 0 0 {name=MNLC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 370 0 1 {name=l89 lab=wlenn_mid}
C {lab_pin.sym} 2100 400 0 0 {name=l90 lab=trip_n}
C {lab_pin.sym} 2140 430 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2140 400 0 1 {name=l92 lab=VSS}
T {WLEN_N NAND 2.0/0.13: two-stack pull-down} 2080 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 400 0 0 {name=MPLB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 370 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2420 400 0 0 {name=l94 lab=READY}
C {lab_pin.sym} 2460 430 0 1 {name=l95 lab=WLEN_N}
C {lab_pin.sym} 2460 400 0 1 {name=l96 lab=VDD}
T {WLEN_N NAND 1.0/0.13: high whenever READY is low, so the tracking wordlines are held low through idle time} 2400 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MPLC l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=l98 lab=trip_n}
C {lab_pin.sym} 220 630 0 1 {name=l99 lab=WLEN_N}
C {lab_pin.sym} 220 600 0 1 {name=l100 lab=VDD}
T {WLEN_N NAND 4/0.13: tracking pull-downs two gates after the sensor, so the tracking bitline stops near the trip point} 160 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MPS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 500 600 0 0 {name=l102 lab=trip}
C {lab_pin.sym} 540 630 0 1 {name=l103 lab=se_n}
C {lab_pin.sym} 540 600 0 1 {name=l104 lab=VDD}
T {SE_N NAND 2/0.13: a sharp fall of SE, because a slow SE_N edge left the 9 um SE driver conducting} 480 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=MPS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 820 600 0 0 {name=l106 lab=write_n}
C {lab_pin.sym} 860 630 0 1 {name=l107 lab=se_n}
C {lab_pin.sym} 860 600 0 1 {name=l108 lab=VDD}
T {SE_N NAND 2/0.13: held high on writes} 800 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 600 0 0 {name=MNS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 570 0 1 {name=l109 lab=se_n}
C {lab_pin.sym} 1140 600 0 0 {name=l110 lab=trip}
C {lab_pin.sym} 1180 630 0 1 {name=l111 lab=se_mid}
C {lab_pin.sym} 1180 600 0 1 {name=l112 lab=VSS}
T {SE_N NAND 2/0.13: two-stack pull-down} 1120 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 600 0 0 {name=MNS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 570 0 1 {name=l113 lab=se_mid}
C {lab_pin.sym} 1460 600 0 0 {name=l114 lab=write_n}
C {lab_pin.sym} 1500 630 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1500 600 0 1 {name=l116 lab=VSS}
T {SE_N NAND 2/0.13: two-stack pull-down} 1440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MNSN l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l117 lab=SE}
C {lab_pin.sym} 1780 600 0 0 {name=l118 lab=se_n}
C {lab_pin.sym} 1820 630 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1820 600 0 1 {name=l120 lab=VSS}
T {SE 3.0/0.13: 8 tails and 8 latches. SE and ISO_N are both one stage after SE_N, because an isolation that closes well before SE lets the amplifier's own precharge wipe the split, and one that closes well after it loads the latch with the bitlines} 1760 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 600 0 0 {name=MPSN l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 570 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 2100 600 0 0 {name=l122 lab=se_n}
C {lab_pin.sym} 2140 630 0 1 {name=l123 lab=SE}
C {lab_pin.sym} 2140 600 0 1 {name=l124 lab=VDD}
T {SE 6.0/0.13: as MNSN, for equal edges} 2080 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 600 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 570 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 2420 600 0 0 {name=l126 lab=READY}
C {lab_pin.sym} 2460 630 0 1 {name=l127 lab=ISO_N}
C {lab_pin.sym} 2460 600 0 1 {name=l128 lab=VDD}
T {ISO_N 1.0/0.13: closes at busy end} 2400 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 180 800 0 0 {name=l130 lab=write_n}
C {lab_pin.sym} 220 830 0 1 {name=l131 lab=ISO_N}
C {lab_pin.sym} 220 800 0 1 {name=l132 lab=VDD}
T {ISO_N 1.0/0.13: closed on writes} 160 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=MPI3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 500 800 0 0 {name=l134 lab=se_n}
C {lab_pin.sym} 540 830 0 1 {name=l135 lab=ISO_N}
C {lab_pin.sym} 540 800 0 1 {name=l136 lab=VDD}
T {ISO_N 2.0/0.13: closes with SE, 16 gates} 480 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=MNI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l137 lab=ISO_N}
C {lab_pin.sym} 820 800 0 0 {name=l138 lab=se_n}
C {lab_pin.sym} 860 830 0 1 {name=l139 lab=iso_mid1}
C {lab_pin.sym} 860 800 0 1 {name=l140 lab=VSS}
T {ISO_N 2.0/0.13: three-stack opens} 800 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 800 0 0 {name=MNI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 770 0 1 {name=l141 lab=iso_mid1}
C {lab_pin.sym} 1140 800 0 0 {name=l142 lab=write_n}
C {lab_pin.sym} 1180 830 0 1 {name=l143 lab=iso_mid2}
C {lab_pin.sym} 1180 800 0 1 {name=l144 lab=VSS}
T {ISO_N 2.0/0.13: three-stack opens} 1120 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 800 0 0 {name=MNI3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 770 0 1 {name=l145 lab=iso_mid2}
C {lab_pin.sym} 1460 800 0 0 {name=l146 lab=READY}
C {lab_pin.sym} 1500 830 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1500 800 0 1 {name=l148 lab=VSS}
T {ISO_N 2.0/0.13: three-stack opens} 1440 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MNE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l149 lab=wren_n}
C {lab_pin.sym} 1780 800 0 0 {name=l150 lab=WE}
C {lab_pin.sym} 1820 830 0 1 {name=l151 lab=wren_mid1}
C {lab_pin.sym} 1820 800 0 1 {name=l152 lab=VSS}
T {NAND 1.0/0.13: three-stack} 1760 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 800 0 0 {name=MNE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 770 0 1 {name=l153 lab=wren_mid1}
C {lab_pin.sym} 2100 800 0 0 {name=l154 lab=READY}
C {lab_pin.sym} 2140 830 0 1 {name=l155 lab=wren_mid2}
C {lab_pin.sym} 2140 800 0 1 {name=l156 lab=VSS}
T {NAND 1.0/0.13: three-stack} 2080 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 800 0 0 {name=MNE3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 770 0 1 {name=l157 lab=wren_mid2}
C {lab_pin.sym} 2420 800 0 0 {name=l158 lab=delay6}
C {lab_pin.sym} 2460 830 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2460 800 0 1 {name=l160 lab=VSS}
T {NAND 1.0/0.13: three-stack} 2400 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MPE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 180 1000 0 0 {name=l162 lab=WE}
C {lab_pin.sym} 220 1030 0 1 {name=l163 lab=wren_n}
C {lab_pin.sym} 220 1000 0 1 {name=l164 lab=VDD}
T {NAND 0.5/0.13: WREN end} 160 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=MPE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 500 1000 0 0 {name=l166 lab=READY}
C {lab_pin.sym} 540 1030 0 1 {name=l167 lab=wren_n}
C {lab_pin.sym} 540 1000 0 1 {name=l168 lab=VDD}
T {NAND 0.5/0.13: WREN end} 480 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1000 0 0 {name=MPE3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 820 1000 0 0 {name=l170 lab=delay6}
C {lab_pin.sym} 860 1030 0 1 {name=l171 lab=wren_n}
C {lab_pin.sym} 860 1000 0 1 {name=l172 lab=VDD}
T {NAND 0.5/0.13: WREN end} 800 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1000 0 0 {name=MNEB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 970 0 1 {name=l173 lab=WREN}
C {lab_pin.sym} 1140 1000 0 0 {name=l174 lab=wren_n}
C {lab_pin.sym} 1180 1030 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1180 1000 0 1 {name=l176 lab=VSS}
T {WREN 2.0/0.13: 8 drivers off} 1120 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1000 0 0 {name=MPEB l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 970 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 1460 1000 0 0 {name=l178 lab=wren_n}
C {lab_pin.sym} 1500 1030 0 1 {name=l179 lab=WREN}
C {lab_pin.sym} 1500 1000 0 1 {name=l180 lab=VDD}
T {WREN 3.0/0.13: 8 drivers on} 1440 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MNP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l181 lab=busy_n}
C {lab_pin.sym} 1780 1000 0 0 {name=l182 lab=BUSY}
C {lab_pin.sym} 1820 1030 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1820 1000 0 1 {name=l184 lab=VSS}
T {inverter 1/0.13: sharp busy_n, so the PRE_N driver and PCH_N do not conduct through slow edges} 1760 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1000 0 0 {name=MPP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 970 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 2100 1000 0 0 {name=l186 lab=BUSY}
C {lab_pin.sym} 2140 1030 0 1 {name=l187 lab=busy_n}
C {lab_pin.sym} 2140 1000 0 1 {name=l188 lab=VDD}
T {inverter 2/0.13} 2080 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1000 0 0 {name=MNP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 970 0 1 {name=l189 lab=PRE_N}
C {lab_pin.sym} 2420 1000 0 0 {name=l190 lab=busy_n}
C {lab_pin.sym} 2460 1030 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 2460 1000 0 1 {name=l192 lab=VSS}
T {PRE_N 2.0/0.13: precharge on} 2400 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MPP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 180 1200 0 0 {name=l194 lab=busy_n}
C {lab_pin.sym} 220 1230 0 1 {name=l195 lab=PRE_N}
C {lab_pin.sym} 220 1200 0 1 {name=l196 lab=VDD}
T {PRE_N 4.0/0.13: 9 leaves off} 160 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MNN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l197 lab=DONE_N}
C {lab_pin.sym} 500 1200 0 0 {name=l198 lab=BUSY}
C {lab_pin.sym} 540 1230 0 1 {name=l199 lab=done_mid}
C {lab_pin.sym} 540 1200 0 1 {name=l200 lab=VSS}
T {NAND 0.6/0.13: busy reset} 480 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=MNN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l201 lab=done_mid}
C {lab_pin.sym} 820 1200 0 0 {name=l202 lab=delay9}
C {lab_pin.sym} 860 1230 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 860 1200 0 1 {name=l204 lab=VSS}
T {NAND 0.6/0.13: busy reset} 800 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1200 0 0 {name=MPN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1170 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 1140 1200 0 0 {name=l206 lab=BUSY}
C {lab_pin.sym} 1180 1230 0 1 {name=l207 lab=DONE_N}
C {lab_pin.sym} 1180 1200 0 1 {name=l208 lab=VDD}
T {NAND 0.5/0.13: pulse ends with BUSY} 1120 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1200 0 0 {name=MPN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 1460 1200 0 0 {name=l210 lab=delay9}
C {lab_pin.sym} 1500 1230 0 1 {name=l211 lab=DONE_N}
C {lab_pin.sym} 1500 1200 0 1 {name=l212 lab=VDD}
T {NAND 0.5/0.13: pulse ends with BUSY} 1440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MND1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l213 lab=delay1}
C {lab_pin.sym} 1780 1200 0 0 {name=l214 lab=trip_n}
C {lab_pin.sym} 1820 1230 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1820 1200 0 1 {name=l216 lab=VSS}
T {delay 0.3/0.13: one of nine small stages from the trip to DONE_N, which leave the bitlines their precharge time before BUSY clears} 1760 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1200 0 0 {name=MPD1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 1170 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 2100 1200 0 0 {name=l218 lab=trip_n}
C {lab_pin.sym} 2140 1230 0 1 {name=l219 lab=delay1}
C {lab_pin.sym} 2140 1200 0 1 {name=l220 lab=VDD}
T {delay 0.45/0.13: wider than the stage NMOS, for near-equal edges} 2080 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1200 0 0 {name=MND2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 1170 0 1 {name=l221 lab=delay2}
C {lab_pin.sym} 2420 1200 0 0 {name=l222 lab=delay1}
C {lab_pin.sym} 2460 1230 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 2460 1200 0 1 {name=l224 lab=VSS}
T {delay 0.3/0.13: one of nine small stages from the trip to DONE_N, which leave the bitlines their precharge time before BUSY clears} 2400 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MPD2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 180 1400 0 0 {name=l226 lab=delay1}
C {lab_pin.sym} 220 1430 0 1 {name=l227 lab=delay2}
C {lab_pin.sym} 220 1400 0 1 {name=l228 lab=VDD}
T {delay 0.45/0.13: wider than the stage NMOS, for near-equal edges} 160 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=MND3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l229 lab=delay3}
C {lab_pin.sym} 500 1400 0 0 {name=l230 lab=delay2}
C {lab_pin.sym} 540 1430 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 540 1400 0 1 {name=l232 lab=VSS}
T {delay 0.3/0.13: one of nine small stages from the trip to DONE_N, which leave the bitlines their precharge time before BUSY clears} 480 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1400 0 0 {name=MPD3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1370 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 820 1400 0 0 {name=l234 lab=delay2}
C {lab_pin.sym} 860 1430 0 1 {name=l235 lab=delay3}
C {lab_pin.sym} 860 1400 0 1 {name=l236 lab=VDD}
T {delay 0.45/0.13: wider than the stage NMOS, for near-equal edges} 800 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1400 0 0 {name=MND4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1370 0 1 {name=l237 lab=delay4}
C {lab_pin.sym} 1140 1400 0 0 {name=l238 lab=delay3}
C {lab_pin.sym} 1180 1430 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1180 1400 0 1 {name=l240 lab=VSS}
T {delay 0.3/0.13: one of nine small stages from the trip to DONE_N, which leave the bitlines their precharge time before BUSY clears} 1120 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1400 0 0 {name=MPD4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 1460 1400 0 0 {name=l242 lab=delay3}
C {lab_pin.sym} 1500 1430 0 1 {name=l243 lab=delay4}
C {lab_pin.sym} 1500 1400 0 1 {name=l244 lab=VDD}
T {delay 0.45/0.13: wider than the stage NMOS, for near-equal edges} 1440 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MND5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l245 lab=delay5}
C {lab_pin.sym} 1780 1400 0 0 {name=l246 lab=delay4}
C {lab_pin.sym} 1820 1430 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 1820 1400 0 1 {name=l248 lab=VSS}
T {delay 0.3/0.13: one of nine small stages from the trip to DONE_N, which leave the bitlines their precharge time before BUSY clears} 1760 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1400 0 0 {name=MPD5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 1370 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 2100 1400 0 0 {name=l250 lab=delay4}
C {lab_pin.sym} 2140 1430 0 1 {name=l251 lab=delay5}
C {lab_pin.sym} 2140 1400 0 1 {name=l252 lab=VDD}
T {delay 0.45/0.13: wider than the stage NMOS, for near-equal edges} 2080 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1400 0 0 {name=MND6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 1370 0 1 {name=l253 lab=delay6}
C {lab_pin.sym} 2420 1400 0 0 {name=l254 lab=delay5}
C {lab_pin.sym} 2460 1430 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 2460 1400 0 1 {name=l256 lab=VSS}
T {delay 0.3/0.13: one of nine small stages from the trip to DONE_N, which leave the bitlines their precharge time before BUSY clears} 2400 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=MPD6 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 180 1600 0 0 {name=l258 lab=delay5}
C {lab_pin.sym} 220 1630 0 1 {name=l259 lab=delay6}
C {lab_pin.sym} 220 1600 0 1 {name=l260 lab=VDD}
T {delay 0.45/0.13: wider than the stage NMOS, for near-equal edges} 160 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=MND7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l261 lab=delay7}
C {lab_pin.sym} 500 1600 0 0 {name=l262 lab=delay6}
C {lab_pin.sym} 540 1630 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 540 1600 0 1 {name=l264 lab=VSS}
T {delay 0.3/0.13: one of nine small stages from the trip to DONE_N, which leave the bitlines their precharge time before BUSY clears} 480 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1600 0 0 {name=MPD7 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 820 1600 0 0 {name=l266 lab=delay6}
C {lab_pin.sym} 860 1630 0 1 {name=l267 lab=delay7}
C {lab_pin.sym} 860 1600 0 1 {name=l268 lab=VDD}
T {delay 0.45/0.13: wider than the stage NMOS, for near-equal edges} 800 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1600 0 0 {name=MND8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1570 0 1 {name=l269 lab=delay8}
C {lab_pin.sym} 1140 1600 0 0 {name=l270 lab=delay7}
C {lab_pin.sym} 1180 1630 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 1180 1600 0 1 {name=l272 lab=VSS}
T {delay 0.3/0.13: one of nine small stages from the trip to DONE_N, which leave the bitlines their precharge time before BUSY clears} 1120 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1600 0 0 {name=MPD8 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} 1460 1600 0 0 {name=l274 lab=delay7}
C {lab_pin.sym} 1500 1630 0 1 {name=l275 lab=delay8}
C {lab_pin.sym} 1500 1600 0 1 {name=l276 lab=VDD}
T {delay 0.45/0.13: wider than the stage NMOS, for near-equal edges} 1440 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=MND9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 1 {name=l277 lab=delay9}
C {lab_pin.sym} 1780 1600 0 0 {name=l278 lab=delay8}
C {lab_pin.sym} 1820 1630 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 1820 1600 0 1 {name=l280 lab=VSS}
T {delay 0.3/0.13: one of nine small stages from the trip to DONE_N, which leave the bitlines their precharge time before BUSY clears} 1760 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1600 0 0 {name=MPD9 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 1570 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 2100 1600 0 0 {name=l282 lab=delay8}
C {lab_pin.sym} 2140 1630 0 1 {name=l283 lab=delay9}
C {lab_pin.sym} 2140 1600 0 1 {name=l284 lab=VDD}
T {delay 0.45/0.13: wider than the stage NMOS, for near-equal edges} 2080 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2000 0 0 {name=MPH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l900 lab=VDD}
C {lab_pin.sym} 180 2000 0 0 {name=l901 lab=busy_n}
C {lab_pin.sym} 220 2030 0 1 {name=l902 lab=PCH_N}
C {lab_pin.sym} 220 2000 0 1 {name=l903 lab=VDD}
T {amplifier precharge off, NAND3 of idle, not READY and not SE 1/0.13: BUSY rises well before the isolation opens} 160 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2000 0 0 {name=MPH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1970 0 1 {name=l904 lab=VDD}
C {lab_pin.sym} 500 2000 0 0 {name=l905 lab=ready_n}
C {lab_pin.sym} 540 2030 0 1 {name=l906 lab=PCH_N}
C {lab_pin.sym} 540 2000 0 1 {name=l907 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2000 0 0 {name=MPH3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1970 0 1 {name=l908 lab=VDD}
C {lab_pin.sym} 820 2000 0 0 {name=l909 lab=se_n}
C {lab_pin.sym} 860 2030 0 1 {name=l910 lab=PCH_N}
C {lab_pin.sym} 860 2000 0 1 {name=l911 lab=VDD}
T {holds the latch result while SE is high} 800 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2000 0 0 {name=MNH1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1970 0 1 {name=l912 lab=PCH_N}
C {lab_pin.sym} 1140 2000 0 0 {name=l913 lab=se_n}
C {lab_pin.sym} 1180 2030 0 1 {name=l914 lab=pch_mid1}
C {lab_pin.sym} 1180 2000 0 1 {name=l915 lab=VSS}
T {precharge on once SE, READY and BUSY are all low 2/0.13: eight amplifiers} 1120 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2000 0 0 {name=MNH2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 1 {name=l916 lab=pch_mid1}
C {lab_pin.sym} 1460 2000 0 0 {name=l917 lab=ready_n}
C {lab_pin.sym} 1500 2030 0 1 {name=l918 lab=pch_mid2}
C {lab_pin.sym} 1500 2000 0 1 {name=l919 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=MNH3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 1 {name=l920 lab=pch_mid2}
C {lab_pin.sym} 1780 2000 0 0 {name=l921 lab=busy_n}
C {lab_pin.sym} 1820 2030 0 1 {name=l922 lab=VSS}
C {lab_pin.sym} 1820 2000 0 1 {name=l923 lab=VSS}
