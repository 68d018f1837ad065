Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that made them.

Sensor
------

M2 starved in the first sizing
   The first hand sizing (R_A 200k, R_FOLD 80k, R_D 120k, R_S 56k, M1 0.5/12 um, M2 4/4 um) gave
   1.5 mV/C in the low segment and 1.7 mV/C in the high one at tt (scratch ngspice sweep, tt, res typ).
   The divider node sat at 0.21 to 0.36 V, barely above M2's threshold, so M2 ran in weak inversion
   with little voltage across R_S and the stage was not degenerated. We fitted R_A, R_FOLD, R_D, R_S
   and M1's width to the plan's targets (3.2 mV/C in each segment, 0.53 V in the low segment at
   95 C, a 100 mV fold step) with a Nelder-Mead search over ngspice sweeps. That placed the node
   near 0.39 V at 95 C.

Fold resistor on the wrong side of the bypass
   In the first fitting deck the bypass switch shorted the resistor that we had named R_A, so the
   fitted "R_FOLD" of 309k was the resistor that stays in circuit. We found it when we redrew the
   divider in unit resistors. The fix was to swap the unit counts (R_A 30 units, R_FOLD 6 units) and
   fit the transistors again.

Headroom at the cold end against the window floor
   With M1 at 0.5/16 um, the smallest local slope of the low segment fell to 2.20 mV/C at ss with
   wcs resistors, because R_D runs out of voltage at -20 C. With M1 at 0.5/17 um it rose to
   2.50 mV/C, but the ff, bcs level at 95 C fell to 0.447 V, which leaves 11 mV above the 0.42 V
   window floor once fold_trim is set to its lowest code. M1 is 0.5/16.5 um. This gives 2.35 mV/C at
   ss, wcs and 0.464 V at ff, bcs (scratch sweeps of xschem/kotis_sensor.sch at each crossing of
   process and resistor corner).
