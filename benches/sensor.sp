KOTIS sensor: both fold states swept in temperature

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
* the preamp's input stage, biased as in the monitor with the other input on a mid-window tap
Vtap tap_source 0 0.65
XRtap tap_source tap 0 rppd w=0.5e-6 l=100e-6 b=0 m=1
Xpreamp vdd 0 vref en tap vsense outp outn kotis_preamp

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
