KOTIS transmission gate: on-resistance across the tap window

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvref vref 0 {vref}

* SELECT
Vsel_source sel_source 0 {vdd}
Xsel_b sel_b sel_source vdd 0 sg13g2_inv_1
Xsel sel sel_b vdd 0 sg13g2_inv_1

* GATE
* 1 mV across the gate at each level of the window; the current through Vb gives the resistance
Va a 0 0.6
Vb b a -1m
Xgate a b sel sel_b vref 0 kotis_tgate

.control
dc Va 0.40 0.95 0.005
let ron_kohm = 1m / abs(i(Vb)) / 1e3
meas dc ron_max_kohm max ron_kohm
meas dc ron_window_top_kohm find ron_kohm at=0.93
meas dc ron_window_floor_kohm find ron_kohm at=0.42
.endc
.end
