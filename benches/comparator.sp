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
xwire_strobe_gain strobe_gain vss cparasitic c=5f
xwire_strobe_low strobe_low vss cparasitic c=5f
xwire_strobe_high strobe_high vss cparasitic c=5f
xwire_strobe_step strobe_step vss cparasitic c=5f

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

* KICKBACK COPIES
* One copy at each end of the common-mode range. The sensor sits 1 mV above the tap for the first
* and third strobes and 1 mV below it for the second, and moves 100 ns after a strobe rises, so
* the residue 31 ns after the falling edge is read on still inputs.
.param switch_up={first + 100n} switch_down={first + slot + 100n}
Vtap_low tap_low 0 {level_low}
Vsense_low sense_low 0 pwl(0 {level_low + difference} {switch_up - 0.5n} {level_low + difference}
+ {switch_up + 0.5n} {level_low - difference} {switch_down - 0.5n} {level_low - difference}
+ {switch_down + 0.5n} {level_low + difference})
xtap_low tap_low inp_low vss rppd w=0.5e-6 l=115e-6 m=1 b=0
xsense_low sense_low inn_low vss rppd w=0.5e-6 l=480e-6 m=1 b=0
xwire_inp_low inp_low vss cparasitic c=20f
xwire_inn_low inn_low vss cparasitic c=20f
xlow vdd vss vref en strobe_low inp_low inn_low hot_low kotis_comparator
xload_low hot_low vss cparasitic c=8f

Vtap_high tap_high 0 {level_high}
Vsense_high sense_high 0 pwl(0 {level_high + difference} {switch_up - 0.5n} {level_high + difference}
+ {switch_up + 0.5n} {level_high - difference} {switch_down - 0.5n} {level_high - difference}
+ {switch_down + 0.5n} {level_high + difference})
xtap_high tap_high inp_high vss rppd w=0.5e-6 l=115e-6 m=1 b=0
xsense_high sense_high inn_high vss rppd w=0.5e-6 l=480e-6 m=1 b=0
xwire_inp_high inp_high vss cparasitic c=20f
xwire_inn_high inn_high vss cparasitic c=20f
xhigh vdd vss vref en strobe_high inp_high inn_high hot_high kotis_comparator
xload_high hot_high vss cparasitic c=8f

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
.csparam threshold={vdd/2} stop={first + 2*slot + 85n}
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
* Strobes rise at first, second and third. Each latch is read just before the next strobe and at
* the end of the run.
save v(strobe_low) v(hot_gain) v(hot_low) v(hot_high) v(hot_step) v(xhigh.pre_p)
+ v(inp_low) v(inn_low) v(inp_high) v(inn_high) v(inp_step) v(inn_step) i(Vvdd_meter) i(Vvref_meter)
tran 0.1n $&stop 0 0.5n
let second = first + slot
let third = first + 2*slot
let reads = vector(3)
let reads[0] = second - 2.5n
let reads[1] = third - 2.5n
let reads[2] = stop - 2n

* KICKBACK
* Residue on each input 31 ns after the second and third strobes fall, against its level just
* before the strobe rose.
let kick_residue_mv = 0
let kick_peak_mv = 0
let rises = vector(2)
let rises[0] = second
let rises[1] = third
let round = 0
while round < 2
  let before = rises[round] - 1n
  let after = rises[round] + period
  foreach node inp_low inn_low inp_high inn_high
    meas tran level_before find v($node) at=$&before
    meas tran level_after find v($node) at=$&after
    meas tran level_max max v($node) from=$&before to=$&after
    meas tran level_min min v($node) from=$&before to=$&after
    let kick_residue_mv = max(kick_residue_mv, abs(level_after - level_before) * 1e3)
    let kick_peak_mv = max(kick_peak_mv, max(level_max - level_before, level_before - level_min) * 1e3)
  end
  let round = round + 1
end
echo "kick_residue_mv = $&kick_residue_mv"
echo "kick_peak_mv = $&kick_peak_mv"
meas tran pre_max_v max v(xhigh.pre_p) from=$&first to=$&stop

* DECISION
* Delay from the strobe to hot at the second strobe (hot rises) and the third (hot falls).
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
* above the sensor. The gain copy reads 1 throughout, the two kickback copies 0, 1, 0, and the tap
* step copy 0, then 1.
let expected_gain = vector(3)
let expected_gain[0] = 1
let expected_gain[1] = 1
let expected_gain[2] = 1
let expected_kick = vector(3)
let expected_kick[0] = 0
let expected_kick[1] = 1
let expected_kick[2] = 0
let expected_step = vector(3)
let expected_step[0] = 0
let expected_step[1] = 1
let expected_step[2] = 1
let decision_errors = 0
let round = 0
while round < 3
  let read = reads[round]
  meas tran gain_level find v(hot_gain) at=$&read
  meas tran low_level find v(hot_low) at=$&read
  meas tran high_level find v(hot_high) at=$&read
  meas tran step_level find v(hot_step) at=$&read
  let decision_errors = decision_errors + ((gain_level gt threshold) ne expected_gain[round])
  let decision_errors = decision_errors + ((low_level gt threshold) ne expected_kick[round])
  let decision_errors = decision_errors + ((high_level gt threshold) ne expected_kick[round])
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
