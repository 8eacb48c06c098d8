* supplies and bias current for whole-circuit benches
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* the chip's PTAT reference, 100 uA at 27 C
biref vcc iref i = 100u*(temper + 273.15)/300.15

* The first Newton step puts this source's 100 uA across a gate that is still off,
* some kilovolts on iref, and every mirror follows it. From there the operating point
* often fails, so iref starts near its 0.9 V.
.nodeset v(iref)=0.9
