KOTIS sensor and ladder: static trip points after the 95 C trim
.include ../spice/kotis_ladder.spice

* SUPPLIES
Vvref_source vref_source 0 {vref}
XRref vref_source vref 0 rppd w=5e-6 l=2e-6 b=0 m=1
Vvdd vdd 0 {vdd}

* CONTROLS
* The selects stay open. No current flows through a switch in a static run, so each string node is its tap.
.param fold_on=1
Ven_n en_n 0 0
Vfold_n fold_n 0 {(1-fold_on)*vdd}
Vopen open 0 0
Xen en en_n vdd 0 sg13g2_inv_1
Xfold fold fold_n vdd 0 sg13g2_inv_1

* SENSOR AND LADDER
Xsensor vref 0 en fold vsense kotis_sensor
Xladder vref vdd 0 en open open open open open open open open open open open open open open open open
+ open open open open open open open open open open open open open open open open vtap kotis_ladder

.option klu

.control
set taps = ""
let tap = 0
while tap < 256
  set taps = "$taps v(xladder.tap$&tap)"
  let tap = tap + 1
end

alterparam fold_on=1
reset
dc temp 50 120 1
wrdata static_fold_asserted.txt v(vsense) $taps

alterparam fold_on=0
reset
dc temp 50 120 1
wrdata static_fold_released.txt v(vsense) $taps
.endc
.end
