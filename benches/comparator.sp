KOTIS comparator: preamp gain and balance over the common mode, kickback, decision and input load
.include ../spice/kotis_comparator.spice

.param period=62.5n slot={5*period} first=250n
.param level_low=0.42 level_high=0.75 difference=1m step=40m

* SUPPLIES
* The copy that measures the gain has rails of its own, so that its current can be read alone.
Vvdd vdd 0 {vdd}
Vvref vref 0 {vref}
Vvss vss 0 0
Vvdd_meter vdd_meter 0 {vdd}
Vvref_meter vref_meter 0 {vref}

* ENABLE AND STROBE
* The strobe is high for the last half cycle of a five-cycle slot. The pulse reaches the buffers
* through a source impedance, because a pulse straight on a buffer's gate stopped runs with a time
* step too small.
Ven_source en_source 0 {vdd}
xen en_source en vss rppd w=0.5e-6 l=20e-6 m=1 b=0
Vstrobe_pulse strobe_pulse 0 pulse(0 {vdd} {first} 0.5n 0.5n {period/2 - 0.5n} {slot})
xstrobe_source strobe_pulse strobe_source vss rppd w=1e-6 l=4e-6 m=1 b=0
xwire_strobe_source strobe_source vss cparasitic c=100f
xstrobe_gain strobe_gain strobe_source vdd vss sg13g2_buf_1
xstrobe_low strobe_low strobe_source vdd vss sg13g2_buf_1
xstrobe_high strobe_high strobe_source vdd vss sg13g2_buf_1
xstrobe_step strobe_step strobe_source vdd vss sg13g2_buf_1
xstrobe_far_low strobe_far_low strobe_source vdd vss sg13g2_buf_1
xstrobe_far_high strobe_far_high strobe_source vdd vss sg13g2_buf_1
xwire_strobe_gain strobe_gain vss cparasitic c=5f
xwire_strobe_low strobe_low vss cparasitic c=5f
xwire_strobe_high strobe_high vss cparasitic c=5f
xwire_strobe_step strobe_step vss cparasitic c=5f
xwire_strobe_far_low strobe_far_low vss cparasitic c=5f
xwire_strobe_far_high strobe_far_high vss cparasitic c=5f

* GAIN COPY
* The DC sweep moves the common level and, at each level, the tap by 1 mV either way. The tap is
* behind 60 kohm and the sensor behind 250 kohm. A zero-volt source in front of each input reads
* its current for the input capacitance.
Vlevel level 0 0.6
Vtap_gain tap_gain level dc {difference} ac 0
Vsense_gain sense_gain level dc 0 ac 1
xtap_gain tap_gain tap_gain_probe vss rppd w=0.5e-6 l=115e-6 m=1 b=0
Vtap_gain_probe tap_gain_probe inp_gain 0
xsense_gain sense_gain sense_gain_probe vss rppd w=0.5e-6 l=480e-6 m=1 b=0
Vsense_gain_probe sense_gain_probe inn_gain 0
xgain vdd_meter vss vref_meter en strobe_gain inp_gain inn_gain hot_gain kotis_comparator
xload_gain hot_gain vss cparasitic c=8f

* INPUT SOURCES
* The tap reaches the preamp through the string at its middle (62.5 kohm, the largest that it shows), a
* column gate onto a row bus and a row gate onto vtap, with the fifteen idle gates of each. The sensor
* output is behind R_D (24 units of 20 um) with the vsense wire.
.subckt tap_source level vtap vdd vss vref
xstring level string vss rppd w=0.5e-6 l=120e-6 m=1 b=0
xcolumn string bus vdd vss vref vss kotis_tgate
xrow bus vtap vdd vss vref vss kotis_tgate
xidle_column1 level bus vss vdd vref vss kotis_tgate
xidle_column2 level bus vss vdd vref vss kotis_tgate
xidle_column3 level bus vss vdd vref vss kotis_tgate
xidle_column4 level bus vss vdd vref vss kotis_tgate
xidle_column5 level bus vss vdd vref vss kotis_tgate
xidle_column6 level bus vss vdd vref vss kotis_tgate
xidle_column7 level bus vss vdd vref vss kotis_tgate
xidle_column8 level bus vss vdd vref vss kotis_tgate
xidle_column9 level bus vss vdd vref vss kotis_tgate
xidle_column10 level bus vss vdd vref vss kotis_tgate
xidle_column11 level bus vss vdd vref vss kotis_tgate
xidle_column12 level bus vss vdd vref vss kotis_tgate
xidle_column13 level bus vss vdd vref vss kotis_tgate
xidle_column14 level bus vss vdd vref vss kotis_tgate
xidle_column15 level bus vss vdd vref vss kotis_tgate
xidle_row1 level vtap vss vdd vref vss kotis_tgate
xidle_row2 level vtap vss vdd vref vss kotis_tgate
xidle_row3 level vtap vss vdd vref vss kotis_tgate
xidle_row4 level vtap vss vdd vref vss kotis_tgate
xidle_row5 level vtap vss vdd vref vss kotis_tgate
xidle_row6 level vtap vss vdd vref vss kotis_tgate
xidle_row7 level vtap vss vdd vref vss kotis_tgate
xidle_row8 level vtap vss vdd vref vss kotis_tgate
xidle_row9 level vtap vss vdd vref vss kotis_tgate
xidle_row10 level vtap vss vdd vref vss kotis_tgate
xidle_row11 level vtap vss vdd vref vss kotis_tgate
xidle_row12 level vtap vss vdd vref vss kotis_tgate
xidle_row13 level vtap vss vdd vref vss kotis_tgate
xidle_row14 level vtap vss vdd vref vss kotis_tgate
xidle_row15 level vtap vss vdd vref vss kotis_tgate
xwire_bus bus vss cparasitic c=6f
xwire_vtap vtap vss cparasitic c=20f
.ends

.subckt sense_source level vsense vss
xdrain level vsense vss rppd w=0.5e-6 l=480e-6 m=1 b=0
xwire_vsense vsense vss cparasitic c=20f
.ends

* KICKBACK COPIES
* Each copy sees five strobes. Its sources move 100 ns after a strobe rises, so the residue 31 ns
* after the falling edge is read on still inputs, and settle for 210 ns before the next.
.param switch1={first + 100n} switch2={first + slot + 100n} switch3={first + 2*slot + 100n}
.param switch4={first + 3*slot + 100n}

* The near copies hold the sensor 1 mV above and below the tap at each end of the common-mode range,
* so the preamp stays linear and the decision is slowest.
Vtap_low tap_low 0 {level_low}
Vsense_low sense_low 0 pwl(0 {level_low + difference}
+ {switch1 - 0.5n} {level_low + difference} {switch1 + 0.5n} {level_low - difference}
+ {switch2 - 0.5n} {level_low - difference} {switch2 + 0.5n} {level_low + difference}
+ {switch3 - 0.5n} {level_low + difference} {switch3 + 0.5n} {level_low - difference}
+ {switch4 - 0.5n} {level_low - difference} {switch4 + 0.5n} {level_low + difference})
xtap_low tap_low inp_low vdd vss vref tap_source
xsense_low sense_low inn_low vss sense_source
xlow vdd vss vref en strobe_low inp_low inn_low hot_low kotis_comparator
xload_low hot_low vss cparasitic c=8f

Vtap_high tap_high 0 {level_high}
Vsense_high sense_high 0 pwl(0 {level_high + difference}
+ {switch1 - 0.5n} {level_high + difference} {switch1 + 0.5n} {level_high - difference}
+ {switch2 - 0.5n} {level_high - difference} {switch2 + 0.5n} {level_high + difference}
+ {switch3 - 0.5n} {level_high + difference} {switch3 + 0.5n} {level_high - difference}
+ {switch4 - 0.5n} {level_high - difference} {switch4 + 0.5n} {level_high + difference})
xtap_high tap_high inp_high vdd vss vref tap_source
xsense_high sense_high inn_high vss sense_source
xhigh vdd vss vref en strobe_high inp_high inn_high hot_high kotis_comparator
xload_high hot_high vss cparasitic c=8f

* The far copies saturate the preamp as a scan does. The sensor sits near one end of the range and the
* tap steps across the tap window, from a few LSB to half a volt either side of it. A tap step of half a
* volt is still settling at the next strobe, so each far copy has a still twin on the same sources
* with its strobe held low, and the kick is read against the twin.
.param sense_far_low=0.44 sense_far_high=0.74
.param far_low0=0.74 far_low1=0.42 far_low2=0.93 far_low3=0.448 far_low4=0.432
.param far_high0=0.44 far_high1=0.93 far_high2=0.732 far_high3=0.748 far_high4=0.42
Vtap_far_low tap_far_low 0 pwl(0 {far_low0}
+ {switch1 - 0.5n} {far_low0} {switch1 + 0.5n} {far_low1} {switch2 - 0.5n} {far_low1} {switch2 + 0.5n} {far_low2}
+ {switch3 - 0.5n} {far_low2} {switch3 + 0.5n} {far_low3} {switch4 - 0.5n} {far_low3} {switch4 + 0.5n} {far_low4})
Vsense_far_low sense_far_low 0 {sense_far_low}
xtap_far_low tap_far_low inp_far_low vdd vss vref tap_source
xsense_far_low sense_far_low inn_far_low vss sense_source
xfar_low vdd vss vref en strobe_far_low inp_far_low inn_far_low hot_far_low kotis_comparator
xload_far_low hot_far_low vss cparasitic c=8f
xtap_far_low_still tap_far_low inp_far_low_still vdd vss vref tap_source
xsense_far_low_still sense_far_low inn_far_low_still vss sense_source
xfar_low_still vdd vss vref en vss inp_far_low_still inn_far_low_still hot_far_low_still kotis_comparator
xload_far_low_still hot_far_low_still vss cparasitic c=8f

Vtap_far_high tap_far_high 0 pwl(0 {far_high0}
+ {switch1 - 0.5n} {far_high0} {switch1 + 0.5n} {far_high1} {switch2 - 0.5n} {far_high1} {switch2 + 0.5n} {far_high2}
+ {switch3 - 0.5n} {far_high2} {switch3 + 0.5n} {far_high3} {switch4 - 0.5n} {far_high3} {switch4 + 0.5n} {far_high4})
Vsense_far_high sense_far_high 0 {sense_far_high}
xtap_far_high tap_far_high inp_far_high vdd vss vref tap_source
xsense_far_high sense_far_high inn_far_high vss sense_source
xfar_high vdd vss vref en strobe_far_high inp_far_high inn_far_high hot_far_high kotis_comparator
xload_far_high hot_far_high vss cparasitic c=8f
xtap_far_high_still tap_far_high inp_far_high_still vdd vss vref tap_source
xsense_far_high_still sense_far_high inn_far_high_still vss sense_source
xfar_high_still vdd vss vref en vss inp_far_high_still inn_far_high_still hot_far_high_still kotis_comparator
xload_far_high_still hot_far_high_still vss cparasitic c=8f

* TAP STEP COPY
* The tap rises by 40 mV as the first strobe falls, behind 240 kohm (string and two gates at
* ss, -20 C), while the sensor holds mid-step.
.param step_at={first + period/2}
Vtap_step tap_step 0 pwl(0 {0.56 - step/2} {step_at} {0.56 - step/2} {step_at + 1n} {0.56 + step/2})
Vsense_step sense_step 0 0.56
xtap_step tap_step inp_step vss rppd w=0.5e-6 l=460e-6 m=1 b=0
xsense_step sense_step inn_step vss rppd w=0.5e-6 l=480e-6 m=1 b=0
xwire_inp_step inp_step vss cparasitic c=20f
xwire_inn_step inn_step vss cparasitic c=20f
xstep vdd vss vref en strobe_step inp_step inn_step hot_step kotis_comparator
xload_step hot_step vss cparasitic c=8f

.csparam first={first} period={period} slot={slot} step_at={step_at} difference={difference}
.csparam threshold={vdd/2} stop={first + 4*slot + 85n}
.csparam level_low={level_low} level_end={level_high + 1m} level_step={(level_high - level_low)/6}

.control

* GAIN AND BALANCE
* Seven levels span the tap window, and the difference runs fastest with three points a level.
dc Vtap_gain -$&difference $&difference $&difference Vlevel $&level_low $&level_end $&level_step
let output = v(xgain.pre_p) - v(xgain.pre_n)
let levels = length(output) / 3
let gain = vector(levels)
let offset_mv = vector(levels)
let index = 0
while index < levels
  let gain[index] = (output[3*index + 2] - output[3*index]) / (2*difference)
  let offset_mv[index] = -output[3*index + 1] / gain[index] * 1e3
  let index = index + 1
end
let gain_min = vecmin(gain)
let gain_low = gain[0]
let gain_high = gain[levels - 1]
let offset_low_mv = offset_mv[0]
let offset_high_mv = offset_mv[levels - 1]
echo "gain_min = $&gain_min"
echo "gain_low = $&gain_low"
echo "gain_high = $&gain_high"
echo "offset_low_mv = $&offset_low_mv"
echo "offset_high_mv = $&offset_high_mv"

* INPUT CAPACITANCE
* Each input is driven in turn with the other held, both at 0.6 V.
ac lin 1 1meg 1meg
let cap_sense_ff = imag(i(Vsense_gain_probe) / v(inn_gain)) / (2*pi*1e6) * 1e15
alter Vsense_gain acmag=0
alter Vtap_gain acmag=1
ac lin 1 1meg 1meg
let cap_tap_ff = imag(i(Vtap_gain_probe) / v(inp_gain)) / (2*pi*1e6) * 1e15
let input_cap_ff = max(ac1.cap_sense_ff, cap_tap_ff)
echo "input_cap_ff = $&input_cap_ff"

* TRANSIENT
* Strobes rise at first and every slot after. Each latch is read just before the next strobe and at
* the end of the run.
save v(strobe_low) v(hot_gain) v(hot_low) v(hot_high) v(hot_step) v(hot_far_low) v(hot_far_high)
+ v(inp_low) v(inn_low) v(inp_high) v(inn_high) v(inp_far_low) v(inn_far_low) v(inp_far_high) v(inn_far_high)
+ v(inp_far_low_still) v(inn_far_low_still) v(inp_far_high_still) v(inn_far_high_still)
+ v(xfar_low.pre_p) v(xfar_low.pre_n) v(xfar_high.pre_p) v(xfar_high.pre_n)
+ v(inp_step) v(inn_step) i(Vvdd_meter) i(Vvref_meter)
tran 0.1n $&stop 0 0.5n
let strobes = 5
let rises = vector(strobes)
let reads = vector(strobes)
let round = 0
while round < strobes
  let rises[round] = first + round*slot
  let reads[round] = rises[round] + slot - 2.5n
  let round = round + 1
end
let reads[strobes - 1] = stop - 2n
let second = rises[1]
let third = rises[2]

* KICKBACK
* Residue on each input 31 ns after each strobe falls, against its level just before the strobe
* rose, and on the far copies against the still twin.
let kick_inp_low = v(inp_low)
let kick_inn_low = v(inn_low)
let kick_inp_high = v(inp_high)
let kick_inn_high = v(inn_high)
let kick_inp_far_low = v(inp_far_low) - v(inp_far_low_still)
let kick_inn_far_low = v(inn_far_low) - v(inn_far_low_still)
let kick_inp_far_high = v(inp_far_high) - v(inp_far_high_still)
let kick_inn_far_high = v(inn_far_high) - v(inn_far_high_still)
let kick_residue_mv = 0
let kick_peak_mv = 0
let round = 0
while round < strobes
  let before = rises[round] - 1n
  let after = rises[round] + period
  foreach input inp_low inn_low inp_high inn_high inp_far_low inn_far_low inp_far_high inn_far_high
    meas tran level_before find kick_$input at=$&before
    meas tran level_after find kick_$input at=$&after
    meas tran level_max max kick_$input from=$&before to=$&after
    meas tran level_min min kick_$input from=$&before to=$&after
    let kick_residue_mv = max(kick_residue_mv, abs(level_after - level_before) * 1e3)
    let kick_peak_mv = max(kick_peak_mv, max(level_max - level_before, level_before - level_min) * 1e3)
  end
  let round = round + 1
end
echo "kick_residue_mv = $&kick_residue_mv"
echo "kick_peak_mv = $&kick_peak_mv"
let pre_far = max(max(v(xfar_low.pre_p), v(xfar_low.pre_n)), max(v(xfar_high.pre_p), v(xfar_high.pre_n)))
let pre_max_v = vecmax(pre_far)
echo "pre_max_v = $&pre_max_v"

* DECISION
* Delay from the strobe to hot at the second strobe (hot rises) and the third (hot falls), on the
* near copies.
meas tran strobe_second when v(strobe_low)=$&threshold rise=2
meas tran strobe_third when v(strobe_low)=$&threshold rise=3
meas tran low_rise when v(hot_low)=$&threshold rise=1 td=$&strobe_second
meas tran low_fall when v(hot_low)=$&threshold fall=1 td=$&strobe_third
meas tran high_rise when v(hot_high)=$&threshold rise=1 td=$&strobe_second
meas tran high_fall when v(hot_high)=$&threshold fall=1 td=$&strobe_third
let delays = vector(4)
let delays[0] = low_rise - strobe_second
let delays[1] = low_fall - strobe_third
let delays[2] = high_rise - strobe_second
let delays[3] = high_fall - strobe_third
let decision_ns = vecmax(delays) * 1e9
echo "decision_ns = $&decision_ns"

* Each latch must hold the expected decision until it is read, and hot is 1 where the tap lies
* above the sensor.
compose expected_gain values 1 1 1 1 1
compose expected_near values 0 1 0 1 0
compose expected_far_low values 1 0 1 1 0
compose expected_far_high values 0 1 0 1 0
compose expected_step values 0 1 1 1 1
let decision_errors = 0
let round = 0
while round < strobes
  let read = reads[round]
  meas tran gain_level find v(hot_gain) at=$&read
  meas tran low_level find v(hot_low) at=$&read
  meas tran high_level find v(hot_high) at=$&read
  meas tran far_low_level find v(hot_far_low) at=$&read
  meas tran far_high_level find v(hot_far_high) at=$&read
  meas tran step_level find v(hot_step) at=$&read
  let decision_errors = decision_errors + ((gain_level gt threshold) ne expected_gain[round])
  let decision_errors = decision_errors + ((low_level gt threshold) ne expected_near[round])
  let decision_errors = decision_errors + ((high_level gt threshold) ne expected_near[round])
  let decision_errors = decision_errors + ((far_low_level gt threshold) ne expected_far_low[round])
  let decision_errors = decision_errors + ((far_high_level gt threshold) ne expected_far_high[round])
  let decision_errors = decision_errors + ((step_level gt threshold) ne expected_step[round])
  let round = round + 1
end
echo "decision_errors = $&decision_errors"

* TAP STEP SETTLING
* Both inputs settled to 0.3 mV of their level just before the next strobe, from the tap edge.
let settle_end = second - 1n
meas tran final_tap find v(inp_step) at=$&settle_end
meas tran final_sense find v(inn_step) at=$&settle_end
let window = (time gt $&step_at) * (time lt $&settle_end)
let tap_outside = abs(v(inp_step) - $&final_tap) gt 0.3m
let sense_outside = abs(v(inn_step) - $&final_sense) gt 0.3m
let last_outside = max(vecmax(tap_outside * window * time), vecmax(sense_outside * window * time))
let step_settle_ns = (last_outside - step_at) * 1e9
echo "step_settle_ns = $&step_settle_ns"

* CURRENT
* The gain copy's rails, idle between strobes and over a whole slot with one strobe.
let supply = -i(Vvdd_meter) - i(Vvref_meter)
let idle_from = second + 2*period
let idle_to = third - 1n
let slot_from = second - 1n
meas tran idle_current avg supply from=$&idle_from to=$&idle_to
meas tran slot_current avg supply from=$&slot_from to=$&idle_to
let idle_current_ua = idle_current * 1e6
let slot_current_ua = slot_current * 1e6
echo "idle_current_ua = $&idle_current_ua"
echo "slot_current_ua = $&slot_current_ua"
.endc
.end
