* supplies and bias current for whole-circuit benches
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* the chip's PTAT reference, 100 uA at 27 C
biref vcc iref i = 100u*(temper + 273.15)/300.15

* No nodeset here: one on iref (0.9 V) let gmin stepping fail in some mismatch samples
* at slow_hot, where without it, and with the configuration's node shunt, the stepping
* finds the point.
