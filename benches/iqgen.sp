iqgen with the modulator load, 90 to 100 GHz

vcc vcc 0 {vdd}
iref vcc iref 100u
.nodeset v(iref)=0.9
vlna lna 0 1.2
vdet det 0 1.2

* 100 ohm differential source, DC from vb through the source like the balun centre tap
vsp sp vb dc 0 ac 0.5
vsn sn vb dc 0 ac 0.5 180
rsp sp inp 50
rsn sn inn 50
xiq inp inn ip in qp qn 0 iqgen

* Detector reference cells, stood in by their tap capacitance. The bench runs
* without them and with 13 fF on each tap, which brackets both det_en levels.
.param cdet=0
xdetip ip 0 cparasitic c={cdet}
xdetin in 0 cparasitic c={cdet}
xdetqp qp 0 cparasitic c={cdet}
xdetqn qn 0 cparasitic c={cdet}

* modulator at I = +5, Q = +5, output coils and 100 ohm load
.param ci2=1 ci1=0 ci0=1 cin=0 cq2=1 cq1=0 cq0=1 cqn=0
vi2 i2 0 {ci2*vdd}
vi1 i1 0 {ci1*vdd}
vi0 i0 0 {ci0*vdd}
vin ineg 0 {cin*vdd}
vi2b i2b 0 {(1-ci2)*vdd}
vi1b i1b 0 {(1-ci1)*vdd}
vi0b i0b 0 {(1-ci0)*vdd}
vinb inegb 0 {(1-cin)*vdd}
vq2 q2 0 {cq2*vdd}
vq1 q1 0 {cq1*vdd}
vq0 q0 0 {cq0*vdd}
vqn qneg 0 {cqn*vdd}
vq2b q2b 0 {(1-cq2)*vdd}
vq1b q1b 0 {(1-cq1)*vdd}
vq0b q0b 0 {(1-cq0)*vdd}
vqnb qnegb 0 {(1-cqn)*vdd}
xvm ip in qp qn outp outn vb iref lna det i2 i1 i0 ineg q2 q1 q0 qneg i2b i1b i0b inegb q2b q1b q0b qnegb vcc 0 vmcore
xcp outp vcc coil l=60p
xcn outn vcc coil l=60p
rload outp outn 100

.control
set num_threads=1

* without the detector cells
ac lin 21 90e9 100e9
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let ratio = vq / vi
let err = 180/pi * ph(ratio) - 90
let imb = db(ratio)
let gain_i = db(vi)
let err_off = vecmax(abs(err))
let imb_off = vecmax(abs(imb))
meas ac err94_off find err at=94e9
meas ac gi94_off find gain_i at=94e9
print err imb gain_i
set bare = $curplot

* with 13 fF on each tap
alterparam cdet=13f
reset
ac lin 21 90e9 100e9
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let ratio = vq / vi
let err = 180/pi * ph(ratio) - 90
let imb = db(ratio)
let gain_i = db(vi)
let err_on = vecmax(abs(err))
let imb_on = vecmax(abs(imb))
meas ac err94_on find err at=94e9
meas ac gi94_on find gain_i at=94e9
print err imb gain_i

let worst_err = max({$bare}.err_off, err_on)
let worst_imb = max({$bare}.imb_off, imb_on)
let err_off_v = {$bare}.err_off
let imb_off_v = {$bare}.imb_off
echo "iq_phase_err_deg = $&worst_err"
echo "iq_imbalance_db = $&worst_imb"
echo "iq_phase_err_bare_deg = $&err_off_v"
echo "iq_imbalance_bare_db = $&imb_off_v"
echo "iq_phase_err_det_deg = $&err_on"
echo "iq_imbalance_det_db = $&imb_on"
.endc
.end
