model block: detector squarer alone, square-law gain, filter and offset
.param vdd_det={vdd}

* The squarer's output pins are driven from 50 ohm a side at 94 GHz: nothing until
* 1 ns, then the lower level until 2 ns, then twice that amplitude until 3 ns. The taps
* sit quiet on a base bias and det_en is low, so only the squarer and its filter act.
.param level=3m
.include $ROOT/benches/route.inc
vcc vcc_source 0 {vdd}
xroute_vcc vcc_source vcc supply_route
vtap tap 0 {vdd-0.4}
iib ib 0 100u
vsq_p1 src_p sq_p2 dc {vdd} sin({vdd} {level} 94e9 1n)
vsq_p2 sq_p2 0 dc 0 sin(0 {level} 94e9 2n)
vsq_n1 src_n sq_n2 dc {vdd} sin({vdd} {-level} 94e9 1n)
vsq_n2 sq_n2 0 dc 0 sin(0 {-level} 94e9 2n)
rsq_p src_p outp 50
rsq_n src_n outn 50
iz 0 detn dc 0 ac 1
xdet outp outn tap tap tap tap detp detn vddd 0 vcc 0 vcc ib vcc 0 detector
vddd vddd_source 0 {vddd}
xroute_vddd vddd_source vddd supply_route

.control
set num_threads=1
optran 1 1 1 0 0 0

* self-heating by each HBT's dtemp
listing expand > thermal_listing.txt
shell PYTHONPATH=$ROOT python3 -m cupel.thermal thermal_listing.txt thermal.ng
source thermal.ng

* filter: impedance at detn, whose corner gives tau
save detp detn outp outn
ac dec 40 1e8 1e12
let z = abs(v(detn))
let z_corner = z[0] / sqrt(2)
meas ac corner_hz when z = z_corner
let filter_tau = 1 / (2 * pi * corner_hz)
echo "filter_tau = $&filter_tau" > model_detector_tau.txt

* square law: 0.5 ps steps, whole 94 GHz periods in each window
* At the default tolerances the two levels read 5 percent off a square law; gear
* at a reltol of 1e-6 reads them within 0.01 percent at the same cost.
option reltol=1e-6 method=gear
tran 0.5p 3n 0 0.5p
let det = v(detp) - v(detn)
let pins = v(outp) - v(outn)
linearize det pins
wrdata model_detector_tran.dat det pins
echo "thermal_passes_max = $&thermal_passes_max"
echo "thermal_rise_max_k = $&thermal_rise_max"
.endc
.end
