Cupel drive: output phase and gain against input power at 94 GHz
.include $ROOT/cells/cupel.sp
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/codetable.inc
* One-picosecond steps (ten a carrier period) shift the absolute output phase by
* about 15 degrees against 0.25 ps, but the phase between two states by only
* 0.1 degree and their gain by 0.05 dB. Every figure here is relative, so we
* take 1 ps to keep the run short.
* A reltol of 3e-3 halves the timepoints. Against the default it moved the
* phase between two states by 0.4 degree and their gain by 0.01 dB.
.option reltol=3e-3

* state 2, detector off
.param state=2 amplitude=3.56m
vi_mag2 i_mag2 0 {vddd*bit_i_mag2(state)}
vi_mag1 i_mag1 0 {vddd*bit_i_mag1(state)}
vi_mag0 i_mag0 0 {vddd*bit_i_mag0(state)}
vi_neg i_neg 0 {vddd*bit_i_neg(state)}
vq_mag2 q_mag2 0 {vddd*bit_q_mag2(state)}
vq_mag1 q_mag1 0 {vddd*bit_q_mag1(state)}
vq_mag0 q_mag0 0 {vddd*bit_q_mag0(state)}
vq_neg q_neg 0 {vddd*bit_q_neg(state)}
vrefsel1 refsel1 0 0
vrefsel0 refsel0 0 0
vdet_en det_en 0 0

vsource source 0 sin(0 {amplitude} 94e9)
rsource source rfin 50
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
save v(outp) v(outn)

* -45 to -20 dBm available; each level from its own operating point
compose levels values 3.56m 6.32m 10.02m 14.16m 20.0m 28.25m 39.91m 63.25m
let n = 0
while n < 8
  let amplitude_now = levels[n]
  alterparam amplitude = $&amplitude_now
  reset
  optran 1 1 1 0 0 0
  source thermal.ng
  tran 1p 3n 0 1p
  let out = v(outp) - v(outn)
  set name = "drive_{$&n}.dat"
  wrdata $name out
  let n = n + 1
end

* the -24 dBm level again, twice as long, for thermal equilibrium
alterparam amplitude = 39.91m
reset
optran 1 1 1 0 0 0
source thermal.ng
tran 1p 6n 0 1p
let out = v(outp) - v(outn)
wrdata drive_long.dat out
echo "thermal_passes_max = $&thermal_passes_max"
echo "thermal_rise_max_k = $&thermal_rise_max"
.endc
.end
