KOTIS comparator offset, slow differential ramp
.include ../spice/kotis_comparator.spice

.param vcm=0.65 center=0 half_span=12m step=2m period=250n first=250n
.param tstop={first + period*(2*half_span/step + 1)}

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvref vref 0 {vref}
Vvss vss 0 0

* ENABLE AND STROBE
* en stays high for the whole run, so a resistor from the source stands in for its driver.
Ven_source en_source 0 {vdd}
xen en_source en vss rppd w=0.5e-6 l=20e-6 m=1 b=0
* A pulse straight on the buffer's gate stopped runs with a time step too small, so it drives the
* buffer through a source impedance.
Vstrobe_pulse strobe_pulse 0 pulse(0 {vdd} {first} 0.5n 0.5n 30.75n {period})
xstrobe_source strobe_pulse strobe_source vss rppd w=1e-6 l=4e-6 m=1 b=0
xwire_strobe_source strobe_source vss cparasitic c=100f
xstrobe strobe strobe_source vdd vss sg13g2_buf_1
xwire_strobe strobe vss cparasitic c=5f

* INPUTS
* The difference rises by one step per strobe through center; inp stands for the ladder tap and inn for the sensor output.
Vramp_p ramp_p 0 pwl(0 {vcm + (center - half_span)/2} {tstop} {vcm + (center + half_span + step)/2})
Vramp_n ramp_n 0 pwl(0 {vcm - (center - half_span)/2} {tstop} {vcm - (center + half_span + step)/2})
xtap ramp_p inp vss rppd w=0.5e-6 l=115e-6 m=1 b=0 $ 60 kohm
xsensor ramp_n inn vss rppd w=0.5e-6 l=192e-6 m=1 b=0 $ 100 kohm
xwire_inp inp vss cparasitic c=50f
xwire_inn inn vss cparasitic c=50f

* COMPARATOR AND LOAD
xdut vdd vss vref en strobe inp inn hot kotis_comparator
* A 3 fF capacitor stands in for the flip-flop's D input; the cell would double the run time.
xload hot vss cparasitic c=3f
xwire_hot hot vss cparasitic c=5f

.csparam first={first} period={period} step={step} threshold={vdd/2} tstop={tstop}

.control
save v(hot) v(inp) v(inn)

* COARSE RAMP
tran 2n $&tstop 0 20n
let after_first = first + period/2
meas tran flip when v(hot)=$&threshold rise=1 td=$&after_first
let strobe_time = first + floor((flip - first)/period)*period
let input_difference = v(inp)-v(inn)
meas tran difference find input_difference at=$&strobe_time
let coarse = difference - step/2
set coarse = $&coarse

* FINE RAMP
* The fine ramp restarts on the same mismatch sample, a coarse step wide around the coarse crossing.
alterparam center=$coarse
alterparam half_span=1.2m
alterparam step=0.2m
reset
tran 2n $&tstop 0 20n
let after_first = first + period/2
meas tran flip when v(hot)=$&threshold rise=1 td=$&after_first
let strobe_time = first + floor((flip - first)/period)*period
let input_difference = v(inp)-v(inn)
meas tran difference find input_difference at=$&strobe_time
let offset_mv = (difference - step/2)*1e3
print offset_mv
.endc
.end
