Cupel dc: operating points with the detector off and on for each reference
.include $ROOT/cells/cupel.sp
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/codetable.inc

* point 0: detector off; 1: on, reference off; 2: on, from I; 3: on, from Q
.param point=0 state=2
vdet_en det_en 0 {vddd*(point > 0)}
vrefsel0 refsel0 0 {vddd*(point == 2)}
vrefsel1 refsel1 0 {vddd*(point == 3)}

vi_mag2 i_mag2 0 {vddd*bit_i_mag2(state)}
vi_mag1 i_mag1 0 {vddd*bit_i_mag1(state)}
vi_mag0 i_mag0 0 {vddd*bit_i_mag0(state)}
vi_neg i_neg 0 {vddd*bit_i_neg(state)}
vq_mag2 q_mag2 0 {vddd*bit_q_mag2(state)}
vq_mag1 q_mag1 0 {vddd*bit_q_mag1(state)}
vq_mag0 q_mag0 0 {vddd*bit_q_mag0(state)}
vq_neg q_neg 0 {vddd*bit_q_neg(state)}

rsource rfin 0 50
rload outp outn 100

xcupel rfin outp outn detp detn iref i_mag2 i_mag1 i_mag0 i_neg q_mag2 q_mag1 q_mag0 q_neg
+ refsel1 refsel0 det_en vcc vddd 0 cupel

.control
set num_threads=1

* self-heating by each HBT's dtemp
listing expand > thermal_listing.txt
shell PYTHONPATH=$ROOT python3 -m cupel.thermal thermal_listing.txt thermal.ng
* No transient operating point: where gmin and source stepping fail the run must fail,
* because ngspice's transient fallback ended with the supplies part-way up its ramp.
* A reset brings the fallback back, so it is switched off again after each one.
optran 1 1 1 0 0 0
listing expand > devices.txt
let k = 0
while k < 4
  alterparam point = $&k
  reset
  optran 1 1 1 0 0 0
  source thermal.ng
  op
  set name = "nodes_{$&k}.txt"
  print all > $name
  if k = 0
    let power = -(i(vcc)*v(vcc) + i(vddd)*v(vddd))*1000
    echo "op_power_mw = $&power"
  end
  let k = k + 1
end
echo "thermal_passes_max = $&thermal_passes_max"
echo "thermal_rise_max_k = $&thermal_rise_max"
.endc
.end
