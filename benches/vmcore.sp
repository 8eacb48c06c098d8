Vector-modulator core alone: S21 of the 16 states from 90 to 100 GHz with ideal I/Q drive
.include $ROOT/benches/codetable.inc
.include $ROOT/cells/coil.sp

.include $ROOT/benches/route.inc
vcc vcc_source 0 {vdd}
xroute_vcc vcc_source vcc supply_route
biref vcc iref i = 100u*(temper + 273.15)/300.15
.nodeset v(iref)=0.9
vlna lna 0 1.2
vdet det 0 1.2

* Ideal quadrature, Q leading I by 90 degrees, 1 V differential on each axis, through
* 75 ohm into every base. The centre tap takes its DC from vb through a coil, like the balun.
vsip sip ct dc 0 ac 0.5
vsin sin ct dc 0 ac 0.5 180
vsqp sqp ct dc 0 ac 0.5 90
vsqn sqn ct dc 0 ac 0.5 270
rsip sip ip 75
rsin sin in 75
rsqp sqp qp 75
rsqn sqn qn 75
xct ct vb coil l=100p

* DAC controls at vcc level, stepped by state
.param state=0
vi_mag2 i_mag2 0 {vdd*bit_i_mag2(state)}
vi_mag1 i_mag1 0 {vdd*bit_i_mag1(state)}
vi_mag0 i_mag0 0 {vdd*bit_i_mag0(state)}
vi_neg i_neg 0 {vdd*bit_i_neg(state)}
vq_mag2 q_mag2 0 {vdd*bit_q_mag2(state)}
vq_mag1 q_mag1 0 {vdd*bit_q_mag1(state)}
vq_mag0 q_mag0 0 {vdd*bit_q_mag0(state)}
vq_neg q_neg 0 {vdd*bit_q_neg(state)}
vi_mag2b i_mag2b 0 {vdd*(1 - bit_i_mag2(state))}
vi_mag1b i_mag1b 0 {vdd*(1 - bit_i_mag1(state))}
vi_mag0b i_mag0b 0 {vdd*(1 - bit_i_mag0(state))}
vi_negb i_negb 0 {vdd*(1 - bit_i_neg(state))}
vq_mag2b q_mag2b 0 {vdd*(1 - bit_q_mag2(state))}
vq_mag1b q_mag1b 0 {vdd*(1 - bit_q_mag1(state))}
vq_mag0b q_mag0b 0 {vdd*(1 - bit_q_mag0(state))}
vq_negb q_negb 0 {vdd*(1 - bit_q_neg(state))}

xvm ip in qp qn outp outn vb iref lna det i_mag2 i_mag1 i_mag0 i_neg q_mag2 q_mag1 q_mag0 q_neg
+ i_mag2b i_mag1b i_mag0b i_negb q_mag2b q_mag1b q_mag0b q_negb vcc 0 vmcore

* output coils to vcc and the 100 ohm differential load
xcp outp vcc coil l=60p
xcn outn vcc coil l=60p
rload outp outn 100

.control
set num_threads=1

* self-heating by each HBT's dtemp, predicted from the codes and the point before
listing expand > thermal_listing.txt
shell PYTHONPATH=$ROOT python3 -m cupel.thermal thermal_listing.txt thermal.ng --analysis
set thermal_analysis = ( ac lin 11 90e9 100e9 )

let k = 0
while k < 16
  alterparam state = $&k
  reset
  shell PYTHONPATH=$ROOT python3 -m cupel.thermal thermal_listing.txt thermal_predict.ng --state $&k
  source thermal_predict.ng
  source thermal.ng

  * Transducer gain from one axis's 150 ohm differential source into 100 ohm,
  * and the reflection that the I axis source sees.
  let s21 = 2*sqrt(1.5)*(v(outp) - v(outn))
  let s11 = 2*(v(ip) - v(in)) - 1
  set name = "states_{$&k}.dat"
  wrdata $name s21 s11
  let k = k + 1
end
echo "thermal_passes_max = $&thermal_passes_max"
echo "thermal_rise_max_k = $&thermal_rise_max"
.endc
.end
