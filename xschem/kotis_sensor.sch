v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -40 -420 0 0 0.3 0.3 {}
C {iopin.sym} 0 -380 0 0 {name=p1 lab=vref}
C {iopin.sym} 0 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -340 0 0 {name=p3 lab=en}
C {ipin.sym} 0 -320 0 0 {name=p4 lab=fold}
C {opin.sym} 0 -300 0 0 {name=p5 lab=vsense}
T {DIVIDER} 200 -420 0 0 0.3 0.3 {}
T {R_FOLD, 6 units of 5 kohm: sets the fold step (about 100 mV at 95 C)} 240 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 -300 0 0 {name=RF[5:0] w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -330 0 0 {name=l1 lab=vref,rf[4:0]}
C {lab_pin.sym} 240 -270 0 0 {name=l2 lab=rf[4:0],nfold}
T {Bypass: under 0.5% of R_A on at ss, -20 C; L = 0.5u keeps its leakage off at 110 C far below the divider current} 340 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -300 0 0 {name=MFOLD l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -330 0 0 {name=l3 lab=vref}
C {lab_pin.sym} 340 -300 0 0 {name=l4 lab=fold_b}
C {lab_pin.sym} 380 -270 0 0 {name=l5 lab=nfold}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=vref}
T {R_A, 30 units of 5 kohm: with M1 sets the PTAT divider; 1u wide so the node pole stays fast} 240 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 -160 0 0 {name=RA[29:0] w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -190 0 0 {name=l7 lab=nfold,ra[28:0]}
C {lab_pin.sym} 240 -130 0 0 {name=l8 lab=ra[28:0],node}
T {M1: triode, about 100 kohm; L = 8.6u sets the low segment's 95 C level (0.53 V), and is half the first cut's 16.5u, which narrowed that level's spread over the corners} 240 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -20 0 0 {name=M1 l=8.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -50 0 0 {name=l9 lab=node}
C {lab_pin.sym} 220 -20 0 0 {name=l10 lab=gate1}
C {lab_pin.sym} 260 10 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 260 -20 0 0 {name=l12 lab=vss}
T {AMPLIFIER} 600 -420 0 0 0.3 0.3 {}
T {Header: under 0.5% of R_D at ss, -20 C} 620 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -320 0 0 {name=MEN l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -350 0 0 {name=l15 lab=vref}
C {lab_pin.sym} 620 -320 0 0 {name=l16 lab=en_b}
C {lab_pin.sym} 660 -290 0 0 {name=l17 lab=dtop}
C {lab_pin.sym} 660 -320 0 0 {name=l18 lab=vref}
T {R_D, 24 units: gain R_D/R_S of 3.4 for 3.2 mV/C} 740 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 -300 0 0 {name=RD[23:0] w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -330 0 0 {name=l19 lab=dtop,rd[22:0]}
C {lab_pin.sym} 760 -270 0 0 {name=l20 lab=rd[22:0],vsense}
T {M2: long channel for a low threshold; W*L of 17 um2 keeps its gate pole fast} 640 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -160 0 0 {name=M2 l=4u w=4.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -190 0 0 {name=l21 lab=vsense}
C {lab_pin.sym} 620 -160 0 0 {name=l22 lab=node}
C {lab_pin.sym} 660 -130 0 0 {name=l23 lab=src}
C {lab_pin.sym} 660 -160 0 0 {name=l24 lab=vss}
T {R_S, 7 units: degeneration} 740 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 -160 0 0 {name=RS[6:0] w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -190 0 0 {name=l25 lab=src,rs[5:0]}
C {lab_pin.sym} 760 -130 0 0 {name=l26 lab=rs[5:0],vss}
T {CONTROL ON VREF} 1000 -420 0 0 0.3 0.3 {}
T {Inverters on vref, so no switch follows vdd; inputs come from vdd logic} 1000 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -320 0 0 {name=MENP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -350 0 0 {name=l29 lab=vref}
C {lab_pin.sym} 1020 -320 0 0 {name=l30 lab=en}
C {lab_pin.sym} 1060 -290 0 0 {name=l31 lab=en_b}
C {lab_pin.sym} 1060 -320 0 0 {name=l32 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -240 0 0 {name=MENN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -270 0 0 {name=l33 lab=en_b}
C {lab_pin.sym} 1020 -240 0 0 {name=l34 lab=en}
C {lab_pin.sym} 1060 -210 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1060 -240 0 0 {name=l36 lab=vss}
T {Pass switch: M1's gate on vref, at vss when disabled} 1140 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -320 0 0 {name=MGP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -350 0 0 {name=l37 lab=vref}
C {lab_pin.sym} 1140 -320 0 0 {name=l38 lab=en_b}
C {lab_pin.sym} 1180 -290 0 0 {name=l39 lab=gate1}
C {lab_pin.sym} 1180 -320 0 0 {name=l40 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -240 0 0 {name=MGN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -270 0 0 {name=l41 lab=gate1}
C {lab_pin.sym} 1140 -240 0 0 {name=l42 lab=en_b}
C {lab_pin.sym} 1180 -210 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1180 -240 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -320 0 0 {name=MFP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -350 0 0 {name=l45 lab=vref}
C {lab_pin.sym} 1260 -320 0 0 {name=l46 lab=fold}
C {lab_pin.sym} 1300 -290 0 0 {name=l47 lab=fold_b}
C {lab_pin.sym} 1300 -320 0 0 {name=l48 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -240 0 0 {name=MFN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -270 0 0 {name=l49 lab=fold_b}
C {lab_pin.sym} 1260 -240 0 0 {name=l50 lab=fold}
C {lab_pin.sym} 1300 -210 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1300 -240 0 0 {name=l52 lab=vss}
