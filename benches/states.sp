Cupel states: S21 and S11 of the 16 states from 90 to 100 GHz
.include $ROOT/cells/cupel.sp
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/codetable.inc

* DAC controls, stepped by state
.param state=0
vi_mag2 i_mag2 0 {vddd*bit_i_mag2(state)}
vi_mag1 i_mag1 0 {vddd*bit_i_mag1(state)}
vi_mag0 i_mag0 0 {vddd*bit_i_mag0(state)}
vi_neg i_neg 0 {vddd*bit_i_neg(state)}
vq_mag2 q_mag2 0 {vddd*bit_q_mag2(state)}
vq_mag1 q_mag1 0 {vddd*bit_q_mag1(state)}
vq_mag0 q_mag0 0 {vddd*bit_q_mag0(state)}
vq_neg q_neg 0 {vddd*bit_q_neg(state)}

* detector off
vrefsel1 refsel1 0 0
vrefsel0 refsel0 0 0
vdet_en det_en 0 0

* 50 ohm source, 100 ohm differential load
vsource source 0 dc 0 ac 1
rsource source rfin 50
rload outp outn 100

xcupel rfin outp outn detp detn iref i_mag2 i_mag1 i_mag0 i_neg q_mag2 q_mag1 q_mag0 q_neg
+ refsel1 refsel0 det_en vcc vddd 0 cupel

.control
set num_threads=1
* No transient operating point: where gmin and source stepping fail the run must fail,
* because ngspice's transient fallback ended with the supplies part-way up its ramp.
* A reset brings the fallback back, so it is switched off again after each one.
optran 1 1 1 0 0 0

* self-heating by each HBT's dtemp, predicted from the codes and the point before
listing expand > thermal_listing.txt
shell PYTHONPATH=$ROOT python3 -m cupel.thermal thermal_listing.txt thermal.ng --analysis
set thermal_analysis = ( ac lin 11 90e9 100e9 )

let k = 0
while k < 16
  alterparam state = $&k
  reset
  optran 1 1 1 0 0 0
  * no plot of an earlier state is left for a failed analysis to write out
  destroy all
  shell PYTHONPATH=$ROOT python3 -m cupel.thermal thermal_listing.txt thermal_predict.ng --state $&k
  source thermal_predict.ng
  source thermal.ng

  * transducer gain from 50 ohm into 100 ohm, and the input reflection
  let s21 = 2*sqrt(0.5)*(v(outp) - v(outn))
  let s11 = 2*v(rfin) - 1
  set name = "states_{$&k}.dat"
  wrdata $name s21 s11
  let k = k + 1
end
echo "thermal_passes_max = $&thermal_passes_max"
echo "thermal_rise_max_k = $&thermal_rise_max"
.endc
.end
