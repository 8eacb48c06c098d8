* supplies and bias current for whole-circuit benches
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* the chip's PTAT reference, 100 uA at 27 C
biref vcc iref i = 100u*(temper + 273.15)/300.15
