v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -120 0 0 {name=p8 lab=en}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=inp}
C {ipin.sym} -200 -240 0 0 {name=p5 lab=inn}
C {opin.sym} -200 -200 0 0 {name=p6 lab=outp}
C {opin.sym} -200 -160 0 0 {name=p7 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MINP l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 lab=dn}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 220 -370 0 1 {name=l3 lab=common}
C {lab_pin.sym} 220 -400 0 1 {name=l4 lab=vss}
T {0.5 um2, little channel charge to kick the preamp} 140 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -400 0 0 {name=MINN l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -430 0 1 {name=l5 lab=dp}
C {lab_pin.sym} 500 -400 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 540 -370 0 1 {name=l7 lab=common}
C {lab_pin.sym} 540 -400 0 1 {name=l8 lab=vss}
T {matches MINP} 460 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -400 0 0 {name=MCLK l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -430 0 1 {name=l9 lab=common}
C {lab_pin.sym} 820 -400 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 860 -370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 -400 0 1 {name=l12 lab=vss}
T {2u: decides within 1 ns} 780 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -400 0 0 {name=MLATN l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -430 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 1140 -400 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 1180 -370 0 1 {name=l15 lab=dn}
C {lab_pin.sym} 1180 -400 0 1 {name=l16 lab=vss}
T {L=0.26u: latch matching} 1100 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -140 0 0 {name=MLATP l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 180 -140 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 220 -110 0 1 {name=l19 lab=dp}
C {lab_pin.sym} 220 -140 0 1 {name=l20 lab=vss}
T {matches MLATN} 140 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -140 0 0 {name=MPULLN l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 500 -140 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 540 -110 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 540 -140 0 1 {name=l24 lab=vdd}
T {L=0.26u: latch matching} 460 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -140 0 0 {name=MPULLP l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 820 -140 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 860 -110 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 860 -140 0 1 {name=l28 lab=vdd}
T {matches MPULLN} 780 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -140 0 0 {name=MRESETN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1140 -140 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1180 -110 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 1180 -140 0 1 {name=l32 lab=vdd}
T {minimum: precharge in 2 ns} 1100 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MRESETP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 180 120 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 220 150 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 220 120 0 1 {name=l36 lab=vdd}
T {minimum} 140 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 120 0 0 {name=MRESETDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 90 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 500 120 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 540 150 0 1 {name=l39 lab=dn}
C {lab_pin.sym} 540 120 0 1 {name=l40 lab=vdd}
T {minimum} 460 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 120 0 0 {name=MRESETDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 90 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 820 120 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 860 150 0 1 {name=l43 lab=dp}
C {lab_pin.sym} 860 120 0 1 {name=l44 lab=vdd}
T {minimum} 780 170 0 0 0.2 0.2 {}
T {KICK CANCELLATION} 140 260 0 0 0.3 0.3 {}
T {Each input carries a copy of its pair device with source and drain on clk. At each clk edge the copy's channel charge moves against the pair device's, so a saturated preamp passes little kick back to the comparator's inputs.} 140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 380 0 0 {name=MDUMP l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 350 0 1 {name=l45 lab=clk}
C {lab_pin.sym} 180 380 0 0 {name=l46 lab=inp}
C {lab_pin.sym} 220 410 0 1 {name=l47 lab=clk}
C {lab_pin.sym} 220 380 0 1 {name=l48 lab=vss}
T {as MINP, for an equal and opposite charge} 140 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 380 0 0 {name=MDUMN l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 350 0 1 {name=l49 lab=clk}
C {lab_pin.sym} 500 380 0 0 {name=l50 lab=inn}
C {lab_pin.sym} 540 410 0 1 {name=l51 lab=clk}
C {lab_pin.sym} 540 380 0 1 {name=l52 lab=vss}
T {matches MINN} 460 430 0 0 0.2 0.2 {}
T {IDLE LEVEL} 140 520 0 0 0.3 0.3 {}
T {Kit minimum, holds common at vdd while disabled, where the clock is low and the pair conducts only leakage} 140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 640 0 0 {name=MHOLD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 610 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 180 640 0 0 {name=l54 lab=en}
C {lab_pin.sym} 220 670 0 1 {name=l55 lab=common}
C {lab_pin.sym} 220 640 0 1 {name=l56 lab=vdd}
