v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -240 -460 0 0 0.3 0.3 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=vref}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=en}
C {ipin.sym} -200 -240 0 0 {name=p5 lab=inp}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=inn}
C {opin.sym} -200 -160 0 0 {name=p7 lab=outp}
C {opin.sym} -200 -120 0 0 {name=p8 lab=outn}
T {INPUT STAGE} 140 -520 0 0 0.3 0.3 {}
T {Loads 137k, about 0.3 V at 2.2 uA, gain 5 at tt} 140 -480 0 0 0.2 0.2 {}
T {The drop is kept small so that the pair stays saturated with inputs at 0.75 V and vdd at 1.08 V} 140 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=RLOAD1P w=0.5e-6 l=264e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 200 -370 0 1 {name=l2 lab=stage_p}
C {sg13g2_pr/rppd.sym} 360 -400 0 0 {name=RLOAD1N w=0.5e-6 l=264e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 360 -370 0 1 {name=l4 lab=stage_n}
T {Pair of 12 um2 for 1.6 mV sigma, wide for weak inversion, 47 fF per input} 500 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -400 0 0 {name=MIN1P l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -430 0 1 {name=l5 lab=stage_n}
C {lab_pin.sym} 500 -400 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 540 -370 0 1 {name=l7 lab=tail1}
C {lab_pin.sym} 540 -400 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -400 0 0 {name=MIN1N l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -430 0 1 {name=l9 lab=stage_p}
C {lab_pin.sym} 660 -400 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 700 -370 0 1 {name=l11 lab=tail1}
C {lab_pin.sym} 700 -400 0 1 {name=l12 lab=vss}
T {Tail of 3 diode units, 4.4 uA} 840 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -400 0 0 {name=MTAIL1 l=4u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -430 0 1 {name=l13 lab=tail1}
C {lab_pin.sym} 840 -400 0 0 {name=l14 lab=bias}
C {lab_pin.sym} 880 -370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 880 -400 0 1 {name=l16 lab=vss}
T {Wire to the second stage} 1000 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1020 -400 0 0 {name=CWIREP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l17 lab=stage_p}
C {lab_pin.sym} 1020 -370 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 -400 0 0 {name=CWIREN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l19 lab=stage_n}
C {lab_pin.sym} 1120 -370 0 1 {name=l20 lab=vss}
T {SECOND STAGE} 140 -300 0 0 0.3 0.3 {}
T {Loads 206k, about 0.3 V at 1.45 uA, gain 6 at tt} 140 -260 0 0 0.2 0.2 {}
T {The StrongARM's kick lands here, one stage away from the inputs} 140 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -180 0 0 {name=RLOAD2P w=0.5e-6 l=396e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -210 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 200 -150 0 1 {name=l22 lab=outp}
C {sg13g2_pr/rppd.sym} 360 -180 0 0 {name=RLOAD2N w=0.5e-6 l=396e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -210 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 360 -150 0 1 {name=l24 lab=outn}
T {Pair of 8 um2, 1.9 mV sigma over the first gain, narrow for little Cgd} 500 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -180 0 0 {name=MIN2P l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -210 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 500 -180 0 0 {name=l26 lab=stage_p}
C {lab_pin.sym} 540 -150 0 1 {name=l27 lab=tail2}
C {lab_pin.sym} 540 -180 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -180 0 0 {name=MIN2N l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -210 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 660 -180 0 0 {name=l30 lab=stage_n}
C {lab_pin.sym} 700 -150 0 1 {name=l31 lab=tail2}
C {lab_pin.sym} 700 -180 0 1 {name=l32 lab=vss}
T {Tail of 2 diode units, 2.9 uA} 840 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -180 0 0 {name=MTAIL2 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -210 0 1 {name=l33 lab=tail2}
C {lab_pin.sym} 840 -180 0 0 {name=l34 lab=bias}
C {lab_pin.sym} 880 -150 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 880 -180 0 1 {name=l36 lab=vss}
T {BIAS} 140 -80 0 0 0.3 0.3 {}
T {490k from vref for 1.45 uA, so each load drop is a ratio of rppd} 140 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 40 0 0 {name=RBIAS w=0.5e-6 l=940e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 10 0 1 {name=l37 lab=vref}
C {lab_pin.sym} 200 70 0 1 {name=l38 lab=bias_top}
T {Switch, 2 kohm against 490k} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 40 0 0 {name=MENABLE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 10 0 1 {name=l39 lab=bias_top}
C {lab_pin.sym} 340 40 0 0 {name=l40 lab=en}
C {lab_pin.sym} 380 70 0 1 {name=l41 lab=bias}
C {lab_pin.sym} 380 40 0 1 {name=l42 lab=vss}
T {Diode, the unit of both tails, long for a flat mirror} 500 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 40 0 0 {name=MDIODE l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 10 0 1 {name=l43 lab=bias}
C {lab_pin.sym} 500 40 0 0 {name=l44 lab=bias}
C {lab_pin.sym} 540 70 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 540 40 0 1 {name=l46 lab=vss}
T {ENABLE} 140 140 0 0 0.3 0.3 {}
T {Minimum, holds both tails off} 140 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l47 lab=bias}
C {lab_pin.sym} 180 260 0 0 {name=l48 lab=en_n}
C {lab_pin.sym} 220 290 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 220 260 0 1 {name=l50 lab=vss}
T {Minimum en inverter} 340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=MENP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 340 260 0 0 {name=l52 lab=en}
C {lab_pin.sym} 380 290 0 1 {name=l53 lab=en_n}
C {lab_pin.sym} 380 260 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l55 lab=en_n}
C {lab_pin.sym} 500 260 0 0 {name=l56 lab=en}
C {lab_pin.sym} 540 290 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 540 260 0 1 {name=l58 lab=vss}
T {Kit minimum, holds a tail at vdd while disabled, so the pair is off and no node waits on leakage} 680 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 260 0 0 {name=MHOLD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 680 260 0 0 {name=l60 lab=en}
C {lab_pin.sym} 720 290 0 1 {name=l61 lab=tail1}
C {lab_pin.sym} 720 260 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 260 0 0 {name=MHOLD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 230 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 840 260 0 0 {name=l64 lab=en}
C {lab_pin.sym} 880 290 0 1 {name=l65 lab=tail2}
C {lab_pin.sym} 880 260 0 1 {name=l66 lab=vdd}
