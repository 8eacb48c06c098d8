model block: quad transfers for each DAC code and sign, and the reference cells, 90 to 100 GHz
.include $ROOT/cells/cupel.sp
.include $ROOT/benches/supplies.inc

* icode and qcode 0 to 7 with their signs; iac and qac drive one axis at a time;
* den and ref set the detector (ref 0 off, 1 from I, 2 from Q)
.param icode=0 ineg=0 qcode=0 qneg=0 iac=0 qac=0 den=0 ref=0

* taps driven from 30 ohm on the base bias
vtap_ip tip vb dc 0 ac {iac}
vtap_in tin vb dc 0 ac {iac} 180
vtap_qp tqp vb dc 0 ac {qac}
vtap_qn tqn vb dc 0 ac {qac} 180
rtap_ip tip ip 30
rtap_in tin in 30
rtap_qp tqp qp 30
rtap_qn tqn qn 30

* DAC bits at vcc levels, as the level shifters give them
.param bi2={floor(icode/4)} bi1={floor(icode/2)-2*floor(icode/4)} bi0={icode-2*floor(icode/2)}
.param bq2={floor(qcode/4)} bq1={floor(qcode/2)-2*floor(qcode/4)} bq0={qcode-2*floor(qcode/2)}
vi2 i2 0 {bi2*vdd}
vi1 i1 0 {bi1*vdd}
vi0 i0 0 {bi0*vdd}
vin ineg 0 {ineg*vdd}
vi2b i2b 0 {(1-bi2)*vdd}
vi1b i1b 0 {(1-bi1)*vdd}
vi0b i0b 0 {(1-bi0)*vdd}
vinb inegb 0 {(1-ineg)*vdd}
vq2 q2 0 {bq2*vdd}
vq1 q1 0 {bq1*vdd}
vq0 q0 0 {bq0*vdd}
vqn qneg 0 {qneg*vdd}
vq2b q2b 0 {(1-bq2)*vdd}
vq1b q1b 0 {(1-bq1)*vdd}
vq0b q0b 0 {(1-bq0)*vdd}
vqnb qnegb 0 {(1-qneg)*vdd}
vib_lna ib_lna 0 1.2
* the core behind its bus inductance, as in the top level
xbus core_ip core_in core_qp core_qn core_outp core_outn ip in qp qn outp outn core_bus
xvm core_ip core_in core_qp core_qn core_outp core_outn vb iref ib_lna ib_det i2 i1 i0 ineg q2 q1 q0 qneg
+ i2b i1b i0b inegb q2b q1b q0b qnegb vcc 0 vmcore
xoutp outp vcc coil l=40p
xoutn outn vcc coil l=40p
rload outp outn 100

* detector and its reference cells
vdet_enb det_enb 0 {(1-den)*vddd}
vseli seli 0 {vdd*(ref == 1)}
vselib selib 0 {vdd*(ref != 1)}
vselq selq 0 {vdd*(ref == 2)}
vselqb selqb 0 {vdd*(ref != 2)}
xdet outp outn ip in qp qn detp detn det_enb seli selib selq selqb ib_det vcc 0 detector

* wire loads as in the top level
xw_ip ip 0 cparasitic c=3f
xw_in in 0 cparasitic c=3f
xw_qp qp 0 cparasitic c=3f
xw_qn qn 0 cparasitic c=3f
xw_outp outp 0 cparasitic c=6f
xw_outn outn 0 cparasitic c=6f

.control
set num_threads=1
optran 1 1 1 0 0 0

* self-heating by each HBT's dtemp
listing expand > thermal_listing.txt
shell PYTHONPATH=$ROOT python3 -m cupel.thermal thermal_listing.txt thermal.ng

* each axis alone, every magnitude and sign, the other axis at code 0
foreach axis 0 1
  foreach sign 0 1
    foreach code 0 1 2 3 4 5 6 7
      if $axis = 0
        alterparam iac = 0.5
        alterparam qac = 0
        alterparam icode = $code
        alterparam ineg = $sign
        alterparam qcode = 0
        alterparam qneg = 0
        set name = "model_quad_i_{$sign}_{$code}.dat"
      else
        alterparam iac = 0
        alterparam qac = 0.5
        alterparam icode = 0
        alterparam ineg = 0
        alterparam qcode = $code
        alterparam qneg = $sign
        set name = "model_quad_q_{$sign}_{$code}.dat"
      end
      reset
      optran 1 1 1 0 0 0
      source thermal.ng
      destroy all
      save ip in qp qn outp outn
      ac lin 11 90e9 100e9
      let vi = v(ip) - v(in)
      let vq = v(qp) - v(qn)
      let vout = v(outp) - v(outn)
      wrdata $name vi vq vout
    end
  end
end

* reference cells: det_en high, both codes at zero, each tap driven with its
* reference off and on
alterparam icode = 0
alterparam ineg = 0
alterparam qcode = 0
alterparam qneg = 0
alterparam den = 1
foreach axis 0 1
  foreach setting 0 1
    if $axis = 0
      alterparam iac = 0.5
      alterparam qac = 0
      alterparam ref = $setting
      set name = "model_reference_i_{$setting}.dat"
    else
      alterparam iac = 0
      alterparam qac = 0.5
      let ref_value = 2 * $setting
      alterparam ref = $&ref_value
      set name = "model_reference_q_{$setting}.dat"
    end
    reset
    optran 1 1 1 0 0 0
    source thermal.ng
    destroy all
    save ip in qp qn outp outn
    ac lin 11 90e9 100e9
    let vi = v(ip) - v(in)
    let vq = v(qp) - v(qn)
    let vout = v(outp) - v(outn)
    wrdata $name vi vq vout
  end
end
echo "thermal_passes_max = $&thermal_passes_max"
echo "thermal_rise_max_k = $&thermal_rise_max"
.endc
.end
