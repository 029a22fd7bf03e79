v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Darter-Bank replica bitline holder} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 1 {name=p1 lab=H1}
C {iopin.sym} -400 -160 0 1 {name=p2 lab=H2}
C {iopin.sym} -400 -120 0 1 {name=p3 lab=VDD}
C {iopin.sym} -400 -80 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPH1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=H1}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {2/0.13: one replica cell's pass gate (about 40 uA) drops H1 by 40 mV at tt} -60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPH2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=H2}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {2/0.13: matches MPH1, this line only meets the replica's QB at VDDA} -60 160 0 0 0.2 0.2 {}
