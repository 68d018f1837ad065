v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=set_n}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=reset_n}
C {ipin.sym} -200 -160 0 0 {name=p7 lab=en}
C {opin.sym} -200 -240 0 0 {name=p5 lab=q}
C {opin.sym} -200 -200 0 0 {name=p6 lab=q_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MSETBUFP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=set_n}
C {lab_pin.sym} 220 -370 0 1 {name=l3 lab=set}
C {lab_pin.sym} 220 -400 0 1 {name=l4 lab=vdd}
T {inverters load both} 140 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -400 0 0 {name=MSETBUFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -430 0 1 {name=l5 lab=set}
C {lab_pin.sym} 500 -400 0 0 {name=l6 lab=set_n}
C {lab_pin.sym} 540 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 -400 0 1 {name=l8 lab=vss}
T {alike in either state} 460 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -400 0 0 {name=MRESETBUFP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -430 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 820 -400 0 0 {name=l10 lab=reset_n}
C {lab_pin.sym} 860 -370 0 1 {name=l11 lab=reset}
C {lab_pin.sym} 860 -400 0 1 {name=l12 lab=vdd}
T {minimum} 780 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -400 0 0 {name=MRESETBUFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -430 0 1 {name=l13 lab=reset}
C {lab_pin.sym} 1140 -400 0 0 {name=l14 lab=reset_n}
C {lab_pin.sym} 1180 -370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1180 -400 0 1 {name=l16 lab=vss}
T {minimum} 1100 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=MQP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 180 -140 0 0 {name=l18 lab=reset}
C {lab_pin.sym} 220 -110 0 1 {name=l19 lab=q_stack}
C {lab_pin.sym} 220 -140 0 1 {name=l20 lab=vdd}
T {2x: series pair} 140 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -140 0 0 {name=MQP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -170 0 1 {name=l21 lab=q_stack}
C {lab_pin.sym} 500 -140 0 0 {name=l22 lab=q_n}
C {lab_pin.sym} 540 -110 0 1 {name=l23 lab=q}
C {lab_pin.sym} 540 -140 0 1 {name=l24 lab=vdd}
T {2x: series pair} 460 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -140 0 0 {name=MQN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -170 0 1 {name=l25 lab=q}
C {lab_pin.sym} 820 -140 0 0 {name=l26 lab=reset}
C {lab_pin.sym} 860 -110 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 860 -140 0 1 {name=l28 lab=vss}
T {minimum} 780 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -140 0 0 {name=MQN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -170 0 1 {name=l29 lab=q}
C {lab_pin.sym} 1140 -140 0 0 {name=l30 lab=q_n}
C {lab_pin.sym} 1180 -110 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1180 -140 0 1 {name=l32 lab=vss}
T {minimum} 1100 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MQBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 180 120 0 0 {name=l34 lab=set}
C {lab_pin.sym} 220 150 0 1 {name=l35 lab=q_n_stack}
C {lab_pin.sym} 220 120 0 1 {name=l36 lab=vdd}
T {2x: series pair} 140 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 120 0 0 {name=MQBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 90 0 1 {name=l37 lab=q_n_stack}
C {lab_pin.sym} 500 120 0 0 {name=l38 lab=q}
C {lab_pin.sym} 540 150 0 1 {name=l39 lab=q_n}
C {lab_pin.sym} 540 120 0 1 {name=l40 lab=vdd}
T {2x: series pair} 460 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 120 0 0 {name=MQBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 90 0 1 {name=l41 lab=q_n}
C {lab_pin.sym} 820 120 0 0 {name=l42 lab=set}
C {lab_pin.sym} 860 150 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 860 120 0 1 {name=l44 lab=vss}
T {minimum} 780 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 120 0 0 {name=MQBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 90 0 1 {name=l45 lab=q_n}
C {lab_pin.sym} 1140 120 0 0 {name=l46 lab=q}
C {lab_pin.sym} 1180 150 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1180 120 0 1 {name=l48 lab=vss}
T {minimum} 1100 170 0 0 0.2 0.2 {}
T {IDLE LEVEL} 140 260 0 0 0.3 0.3 {}
T {While disabled both inputs sit high and the latch would hold either state, or none at an operating point. This PMOS pulls q_n high, so q is low.} 140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 380 0 0 {name=MHOLD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 350 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 180 380 0 0 {name=l50 lab=en}
C {lab_pin.sym} 220 410 0 1 {name=l51 lab=q_n}
C {lab_pin.sym} 220 380 0 1 {name=l52 lab=vdd}
T {1.5u: q_n reaches 0.85 V against MQBN2 at every corner, where 0.8u leaves the latch bistable} 140 430 0 0 0.2 0.2 {}
