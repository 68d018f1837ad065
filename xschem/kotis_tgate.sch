v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {L = 0.5u: far lower threshold than minimum length; at ss, -20 C, 1.08 V the gate peaks at 80 kohm over 0.42 to 0.93 V} 40 80 0 0 0.2 0.2 {}
T {W = 0.3u: the string's slowest mode sets the tap settling, and wider switches only add junction capacitance to it} 40 110 0 0 0.2 0.2 {}
T {PMOS well on the well pin, tied to vref, so no junction forward-biases whichever rail comes up first} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=sel_b}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=b}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=well}
C {iopin.sym} 0 -160 0 0 {name=p1 lab=a}
C {iopin.sym} 0 -140 0 0 {name=p2 lab=b}
C {ipin.sym} 0 -120 0 0 {name=p3 lab=sel}
C {ipin.sym} 0 -100 0 0 {name=p4 lab=sel_b}
C {iopin.sym} 0 -80 0 0 {name=p5 lab=well}
C {iopin.sym} 0 -60 0 0 {name=p6 lab=vss}
