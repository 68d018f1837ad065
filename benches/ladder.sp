KOTIS ladder: tap levels, pitch, settling and string current
.include ../spice/kotis_ladder.spice

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvref vref 0 {vref}

* SELECT DRIVERS
* Tap sequence from 255: 254 at 100 ns, 90 at 300 ns, 255 at 800 ns, 0 at 1000 ns, 1 at 1500 ns,
* 15 at 1700 ns, 16 at 1950 ns, 127 at 2200 ns and 128 at 2500 ns. The jumps at 300 ns and 1000 ns
* are timed for settling; tap 90 lies where both devices of each switch are weakest.
Ven en_in 0 {vdd}
Xen en en_in vdd 0 sg13g2_buf_1
Vrow0 row_in0 0 pwl(0 0 1000n 0 1000.1n {vdd} 1950n {vdd} 1950.1n 0)
Xrow0 row[0] row_in0 vdd 0 sg13g2_buf_1
Vrow1 row_in1 0 pwl(0 0 1950n 0 1950.1n {vdd} 2200n {vdd} 2200.1n 0)
Xrow1 row[1] row_in1 vdd 0 sg13g2_buf_1
Vrow2 row_in2 0 0
Xrow2 row[2] row_in2 vdd 0 sg13g2_buf_1
Vrow3 row_in3 0 0
Xrow3 row[3] row_in3 vdd 0 sg13g2_buf_1
Vrow4 row_in4 0 0
Xrow4 row[4] row_in4 vdd 0 sg13g2_buf_1
Vrow5 row_in5 0 pwl(0 0 300n 0 300.1n {vdd} 800n {vdd} 800.1n 0)
Xrow5 row[5] row_in5 vdd 0 sg13g2_buf_1
Vrow6 row_in6 0 0
Xrow6 row[6] row_in6 vdd 0 sg13g2_buf_1
Vrow7 row_in7 0 pwl(0 0 2200n 0 2200.1n {vdd} 2500n {vdd} 2500.1n 0)
Xrow7 row[7] row_in7 vdd 0 sg13g2_buf_1
Vrow8 row_in8 0 pwl(0 0 2500n 0 2500.1n {vdd})
Xrow8 row[8] row_in8 vdd 0 sg13g2_buf_1
Vrow9 row_in9 0 0
Xrow9 row[9] row_in9 vdd 0 sg13g2_buf_1
Vrow10 row_in10 0 0
Xrow10 row[10] row_in10 vdd 0 sg13g2_buf_1
Vrow11 row_in11 0 0
Xrow11 row[11] row_in11 vdd 0 sg13g2_buf_1
Vrow12 row_in12 0 0
Xrow12 row[12] row_in12 vdd 0 sg13g2_buf_1
Vrow13 row_in13 0 0
Xrow13 row[13] row_in13 vdd 0 sg13g2_buf_1
Vrow14 row_in14 0 0
Xrow14 row[14] row_in14 vdd 0 sg13g2_buf_1
Vrow15 row_in15 0 pwl(0 {vdd} 300n {vdd} 300.1n 0 800n 0 800.1n {vdd} 1000n {vdd} 1000.1n 0)
Xrow15 row[15] row_in15 vdd 0 sg13g2_buf_1
Vcol0 col_in0 0 pwl(0 0 1000n 0 1000.1n {vdd} 1500n {vdd} 1500.1n 0 1950n 0 1950.1n {vdd} 2200n {vdd} 2200.1n 0 2500n 0 2500.1n {vdd})
Xcol0 col[0] col_in0 vdd 0 sg13g2_buf_1
Vcol1 col_in1 0 pwl(0 0 1500n 0 1500.1n {vdd} 1700n {vdd} 1700.1n 0)
Xcol1 col[1] col_in1 vdd 0 sg13g2_buf_1
Vcol2 col_in2 0 0
Xcol2 col[2] col_in2 vdd 0 sg13g2_buf_1
Vcol3 col_in3 0 0
Xcol3 col[3] col_in3 vdd 0 sg13g2_buf_1
Vcol4 col_in4 0 0
Xcol4 col[4] col_in4 vdd 0 sg13g2_buf_1
Vcol5 col_in5 0 0
Xcol5 col[5] col_in5 vdd 0 sg13g2_buf_1
Vcol6 col_in6 0 0
Xcol6 col[6] col_in6 vdd 0 sg13g2_buf_1
Vcol7 col_in7 0 0
Xcol7 col[7] col_in7 vdd 0 sg13g2_buf_1
Vcol8 col_in8 0 0
Xcol8 col[8] col_in8 vdd 0 sg13g2_buf_1
Vcol9 col_in9 0 0
Xcol9 col[9] col_in9 vdd 0 sg13g2_buf_1
Vcol10 col_in10 0 pwl(0 0 300n 0 300.1n {vdd} 800n {vdd} 800.1n 0)
Xcol10 col[10] col_in10 vdd 0 sg13g2_buf_1
Vcol11 col_in11 0 0
Xcol11 col[11] col_in11 vdd 0 sg13g2_buf_1
Vcol12 col_in12 0 0
Xcol12 col[12] col_in12 vdd 0 sg13g2_buf_1
Vcol13 col_in13 0 0
Xcol13 col[13] col_in13 vdd 0 sg13g2_buf_1
Vcol14 col_in14 0 pwl(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0)
Xcol14 col[14] col_in14 vdd 0 sg13g2_buf_1
Vcol15 col_in15 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 800n 0 800.1n {vdd} 1000n {vdd} 1000.1n 0 1700n 0 1700.1n {vdd} 1950n {vdd} 1950.1n 0 2200n 0 2200.1n {vdd} 2500n {vdd} 2500.1n 0)
Xcol15 col[15] col_in15 vdd 0 sg13g2_buf_1

* LADDER
Xladder vref vdd 0 en row[15] row[14] row[13] row[12] row[11] row[10] row[9] row[8] row[7] row[6]
+ row[5] row[4] row[3] row[2] row[1] row[0] col[15] col[14] col[13] col[12] col[11] col[10] col[9]
+ col[8] col[7] col[6] col[5] col[4] col[3] col[2] col[1] col[0] vtap kotis_ladder

* LOAD
* the preamp as in the monitor, its other input held mid-window behind the sensor's output resistance;
* its bias has a vref source of its own so that i(Vvref) reads the string alone
Vvref_load vref_load 0 {vref}
Vsense sense_source 0 0.6
XRsense sense_source sense 0 rppd w=0.5e-6 l=100e-6 b=0 m=1
Xpreamp vdd 0 vref_load en vtap sense outp outn kotis_preamp

.control
save v(vtap) i(Vvref)
tran 1n 2750n 0 2n

* LEVELS
meas tran tap255_v find v(vtap) at=95n
meas tran tap254_v find v(vtap) at=295n
meas tran tap0_v find v(vtap) at=1495n
meas tran tap1_v find v(vtap) at=1695n
meas tran tap15_v find v(vtap) at=1945n
meas tran tap16_v find v(vtap) at=2195n
meas tran tap127_v find v(vtap) at=2495n
meas tran tap128_v find v(vtap) at=2745n
let string_current = -i(Vvref) * 1e6
meas tran string_ua avg string_current from=1300n to=1495n

* PITCH
let pitch = (tap255_v - tap0_v) / 255
let steps = vector(4)
let steps[0] = tap1_v - tap0_v
let steps[1] = tap16_v - tap15_v
let steps[2] = tap128_v - tap127_v
let steps[3] = tap255_v - tap254_v
let pitch_mv = pitch * 1e3
let pitch_error_pct = vecmax(abs(steps - pitch)) / pitch * 100

* SETTLING
* Settled from the first sample after the last one outside 0.3 mV of the level reached before the
* next edge; the select edge is the reference.
meas tran final_mid find v(vtap) at=795n
meas tran final_low find v(vtap) at=1495n
let outside_mid = (abs(v(vtap) - final_mid) gt 0.3m) * (time gt 300n) * (time lt 795n)
let outside_low = (abs(v(vtap) - final_low) gt 0.3m) * (time gt 1000n) * (time lt 1495n)
let last_mid = vecmax(outside_mid * time)
let last_low = vecmax(outside_low * time)
let settle_mid = vecmin((time gt last_mid) * time + (time le last_mid) * 1) - 300n
let settle_low = vecmin((time gt last_low) * time + (time le last_low) * 1) - 1000n
let settle_mid_ns = settle_mid * 1e9
let settle_low_ns = settle_low * 1e9
let settle_ns = max(settle_mid_ns, settle_low_ns)

echo "pitch_mv = $&pitch_mv"
echo "pitch_error_pct = $&pitch_error_pct"
echo "settle_mid_ns = $&settle_mid_ns"
echo "settle_low_ns = $&settle_low_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
