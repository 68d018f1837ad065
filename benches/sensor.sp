KOTIS sensor: both fold states swept in temperature

* SUPPLIES
Vvref_source vref_source 0 {vref}
XRref vref_source vref 0 rppd w=5e-6 l=2e-6 b=0 m=1
Vvdd vdd 0 {vdd}

* CONTROLS
* en and fold are static in a sweep, so a resistor from each source stands in for its driver
.param fold_on=1
Ven_source en_source 0 {vdd}
Vfold_source fold_source 0 {fold_on*vdd}
XRen en_source en 0 rppd w=0.5e-6 l=20e-6 b=0 m=1
XRfold fold_source fold 0 rppd w=0.5e-6 l=20e-6 b=0 m=1

* SENSOR
Xsensor vref 0 en fold vsense kotis_sensor

* LOAD
* The preamp's input is a gate and draws no current in a sweep, so its capacitance stands for it. The bench then
* holds the drawn core alone, and both configurations read its extraction.
XCload vsense 0 cparasitic C=47f

.control
alterparam fold_on=1
reset
dc temp -20 120 1
wrdata sensor_fold_asserted.txt v(vsense) i(Vvref_source)
alterparam fold_on=0
reset
dc temp -20 120 1
wrdata sensor_fold_released.txt v(vsense) i(Vvref_source)
.endc
.end
