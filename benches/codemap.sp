Cupel code map: S21 from 90 to 100 GHz at every pair of signed I and Q codes
.include $ROOT/cells/cupel.sp
.include $ROOT/benches/supplies.inc

* signed codes to DAC bits
.param icode=7 qcode=0
.param imag={abs(icode)} qmag={abs(qcode)}
vi_mag2 i_mag2 0 {vddd*floor(imag/4)}
vi_mag1 i_mag1 0 {vddd*(floor(imag/2) - 2*floor(imag/4))}
vi_mag0 i_mag0 0 {vddd*(imag - 2*floor(imag/2))}
vi_neg i_neg 0 {vddd*(icode < 0 ? 1 : 0)}
vq_mag2 q_mag2 0 {vddd*floor(qmag/4)}
vq_mag1 q_mag1 0 {vddd*(floor(qmag/2) - 2*floor(qmag/4))}
vq_mag0 q_mag0 0 {vddd*(qmag - 2*floor(qmag/2))}
vq_neg q_neg 0 {vddd*(qcode < 0 ? 1 : 0)}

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
* no transient operating point, as in the states bench
optran 1 1 1 0 0 0

* self-heating by each HBT's dtemp, predicted from the codes and the point before
listing expand > thermal_listing.txt
shell PYTHONPATH=$ROOT python3 -m cupel.thermal thermal_listing.txt thermal.ng --analysis
set thermal_analysis = ( ac lin 11 90e9 100e9 )

let icode = -7
while icode le 7
  let qcode = -7
  while qcode le 7
    alterparam icode = $&icode
    alterparam qcode = $&qcode
    reset
    optran 1 1 1 0 0 0
    destroy all
    shell PYTHONPATH=$ROOT python3 -m cupel.thermal thermal_listing.txt thermal_predict.ng --codes $&icode $&qcode
    source thermal_predict.ng
    source thermal.ng
    let s21 = 2*sqrt(0.5)*(v(outp) - v(outn))
    set name = "map_{$&icode}_{$&qcode}.dat"
    wrdata $name s21
    let qcode = qcode + 1
  end
  let icode = icode + 1
end
echo "thermal_passes_max = $&thermal_passes_max"
echo "thermal_rise_max_k = $&thermal_rise_max"
.endc
.end
