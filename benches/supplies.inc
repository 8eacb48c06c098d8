* supplies and bias current for whole-circuit benches
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* the chip's PTAT reference, 100 uA at 27 C
biref vcc iref i = 100u*(temper + 273.15)/300.15

* No nodeset here: one on iref (0.9 V) let gmin stepping fail with NaN in the HBTs'
* self-heating in some mismatch samples at slow_hot, where without it, and with the
* 1 nS node shunt of the configuration, the stepping finds the point.
