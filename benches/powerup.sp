KOTIS power-up: vref up while vdd is off
.include ../spice/kotis_ladder.spice
.include ../spice/kotis_comparator.spice
.include ../spice/kotis.spice

* SUPPLIES
* copy a holds vdd at 0 V, copy b leaves it floating on an off rail's leakage
Vvref_a vref_a 0 {vref}
Vvref_b vref_b 0 {vref}
Vvdd_a vdd_a 0 0
Rvdd_b vdd_b 0 1e6

* CONTROLS
* every logic input is low, as the controller leaves it with no supply
Vlow low 0 0

* ANALOG PATH
Xa vref_a vdd_a 0 low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low decision_a kotis_analog
Xb vref_b vdd_b 0 low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low decision_b kotis_analog

.control
op
let vref_current_na = -i(Vvref_a) * 1e9
let vdd_backfeed_na = i(Vvdd_a) * 1e9
let floating_vdd_mv = v(vdd_b) * 1e3
let floating_vref_current_na = -i(Vvref_b) * 1e9
echo "vref_current_na = $&vref_current_na"
echo "vdd_backfeed_na = $&vdd_backfeed_na"
echo "floating_vdd_mv = $&floating_vdd_mv"
echo "floating_vref_current_na = $&floating_vref_current_na"
.endc
.end
