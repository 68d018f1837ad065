KOTIS sensor core: both fold states swept in temperature, preamp input as a lumped load

* SUPPLIES
Vref vref_source 0 {vref}
XRref vref_source vref 0 rppd w=5e-6 l=2e-6 b=0 m=1
Vdd vdd 0 {vdd}

* CONTROLS
.param fold_on=1
Ven en_n 0 0
Vfold fold_n 0 {(1-fold_on)*vdd}
Xen en en_n vdd 0 sg13g2_inv_1
Xfold fold fold_n vdd 0 sg13g2_inv_1

* SENSOR
Xsensor vref 0 en fold vsense kotis_sensor

* LOAD
* The drawn core's own configuration knows no preamp, so its input stands here as the capacitance that it shows
* at vsense = 0.55 V with the other input at 0.65 V (78 fF at ss, -20 C to 92 fF at ff, 110 C). The preamp's
* input is a gate and draws no current in this sweep.
XCload vsense 0 cparasitic C=90f

.control
alterparam fold_on=1
reset
dc temp -20 120 1
wrdata sensor_fold_asserted.txt v(vsense) i(Vref)
alterparam fold_on=0
reset
dc temp -20 120 1
wrdata sensor_fold_released.txt v(vsense) i(Vref)
.endc
.end
