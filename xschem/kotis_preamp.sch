v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=vref}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=en}
C {ipin.sym} -200 -240 0 0 {name=p5 lab=inp}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=inn}
C {opin.sym} -200 -160 0 0 {name=p7 lab=outp}
C {opin.sym} -200 -120 0 0 {name=p8 lab=outn}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=RLOADP w=1e-6 l=500e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 200 -370 0 1 {name=l2 lab=outp}
T {130k: 0.39 V drop, gain 7.9} 140 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -400 0 0 {name=RLOADN w=1e-6 l=500e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 520 -370 0 1 {name=l4 lab=outn}
T {500 um2: 0.05 mV offset} 460 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -400 0 0 {name=MINP l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -430 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 820 -400 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 860 -370 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 860 -400 0 1 {name=l8 lab=vss}
T {32 um2: 1.0 mV sigma, 125 fF in} 780 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -400 0 0 {name=MINN l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -430 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 1140 -400 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 1180 -370 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1180 -400 0 1 {name=l12 lab=vss}
T {weak inversion for gm/I} 1100 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -140 0 0 {name=MTAIL l=6u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 180 -140 0 0 {name=l14 lab=bias}
C {lab_pin.sym} 220 -110 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 -140 0 1 {name=l16 lab=vss}
T {4x the diode; long: flat with CM} 140 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -140 0 0 {name=MDIODE l=6u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -170 0 1 {name=l17 lab=bias}
C {lab_pin.sym} 500 -140 0 0 {name=l18 lab=bias}
C {lab_pin.sym} 540 -110 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 540 -140 0 1 {name=l20 lab=vss}
T {wide and long: low Vgs} 460 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 -140 0 0 {name=RBIAS w=0.5e-6 l=940e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -170 0 1 {name=l21 lab=vref}
C {lab_pin.sym} 840 -110 0 1 {name=l22 lab=bias_top}
T {490k: 1.5 uA from vref} 780 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -140 0 0 {name=MENABLE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -170 0 1 {name=l23 lab=bias_top}
C {lab_pin.sym} 1140 -140 0 0 {name=l24 lab=en}
C {lab_pin.sym} 1180 -110 0 1 {name=l25 lab=bias}
C {lab_pin.sym} 1180 -140 0 1 {name=l26 lab=vss}
T {2 kohm against 490k} 1100 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=l27 lab=bias}
C {lab_pin.sym} 180 120 0 0 {name=l28 lab=en_n}
C {lab_pin.sym} 220 150 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 220 120 0 1 {name=l30 lab=vss}
T {minimum: holds the tail off} 140 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 120 0 0 {name=MENP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 90 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 500 120 0 0 {name=l32 lab=en}
C {lab_pin.sym} 540 150 0 1 {name=l33 lab=en_n}
C {lab_pin.sym} 540 120 0 1 {name=l34 lab=vdd}
T {minimum: en inverter} 460 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 120 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 90 0 1 {name=l35 lab=en_n}
C {lab_pin.sym} 820 120 0 0 {name=l36 lab=en}
C {lab_pin.sym} 860 150 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 860 120 0 1 {name=l38 lab=vss}
T {minimum} 780 170 0 0 0.2 0.2 {}
