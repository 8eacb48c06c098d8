* supplies and bias current for whole-circuit benches
.include $ROOT/benches/route.inc

* each supply reaches its pin through the chip's route, never straight from a source
vcc vcc_source 0 {vdd}
xroute_vcc vcc_source vcc supply_route
vddd vddd_source 0 {vddd}
xroute_vddd vddd_source vddd supply_route

* the chip's PTAT reference, 100 uA at 27 C
biref vcc iref i = 100u*(temper + 273.15)/300.15

* No nodeset here: one on iref (0.9 V) let gmin stepping fail in some mismatch samples
* at slow_hot, where without it, and with the configuration's node shunt, the stepping
* finds the point.
