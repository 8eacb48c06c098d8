iqgen with the modulator load, 90 to 100 GHz
.include $ROOT/cells/cupel.sp

.include $ROOT/benches/route.inc
vcc vcc_source 0 {vdd}
xroute_vcc vcc_source vcc supply_route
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

* modulator at three code pairs, output coils and 100 ohm load
.param icode=5 qcode=5
.param ci2={floor(icode/4)} ci1={floor(icode/2)-2*floor(icode/4)} ci0={icode-2*floor(icode/2)}
.param cq2={floor(qcode/4)} cq1={floor(qcode/2)-2*floor(qcode/4)} cq0={qcode-2*floor(qcode/2)}
.param cin=0 cqn=0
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
* the core behind its bus inductance, as in the top level
xbus core_ip core_in core_qp core_qn core_outp core_outn ip in qp qn outp outn core_bus
xvm core_ip core_in core_qp core_qn core_outp core_outn vb iref lna det i2 i1 i0 ineg q2 q1 q0 qneg i2b i1b i0b inegb q2b q1b q0b qnegb vcc 0 vmcore
xcp outp vcc coil l=40p
xcn outn vcc coil l=40p
rload outp outn 100

.control
set num_threads=1

* self-heating by each HBT's dtemp
listing expand > thermal_listing.txt
shell PYTHONPATH=$ROOT python3 -m cupel.thermal thermal_listing.txt thermal.ng

* The tap load moves a little with the code, so I and Q are stepped through
* 5/5, 3/7 and 7/3, each without the detector cells and with 13 fF a tap.
set err_off = 0
set imb_off = 0
set err_on = 0
set imb_on = 0
foreach ic 5 3 7
  let qcv = 10 - $ic
  set qc = "$&qcv"
  alterparam icode = $ic
  alterparam qcode = $qc
  foreach cd 0 13f
    alterparam cdet = $cd
    reset
    source thermal.ng
    ac lin 21 90e9 100e9
    let ratio = (v(qp) - v(qn)) / (v(ip) - v(in))
    let err = 180/pi * ph(ratio) - 90
    let imb = db(ratio)
    let gain_i = db(v(ip) - v(in))
    let err_max = vecmax(abs(err))
    let imb_max = vecmax(abs(imb))
    echo "I $ic, Q $qc, tap load $cd: quadrature error $&err_max deg, imbalance $&imb_max dB"
    if $cd = 0
      let e = max($err_off, err_max)
      let m = max($imb_off, imb_max)
      set err_off = "$&e"
      set imb_off = "$&m"
    else
      let e = max($err_on, err_max)
      let m = max($imb_on, imb_max)
      set err_on = "$&e"
      set imb_on = "$&m"
    end
    if $ic = 5
      meas ac err94 find err at=94e9
      meas ac gi94 find gain_i at=94e9
      if $cd = 0
        echo "err94_off = $&err94"
        echo "gi94_off = $&gi94"
      else
        echo "err94_on = $&err94"
        echo "gi94_on = $&gi94"
      end
    end
  end
end

let worst_err = max($err_off, $err_on)
let worst_imb = max($imb_off, $imb_on)
echo "iq_phase_err_deg = $&worst_err"
echo "iq_imbalance_db = $&worst_imb"
echo "iq_phase_err_bare_deg = $err_off"
echo "iq_imbalance_bare_db = $imb_off"
echo "iq_phase_err_det_deg = $err_on"
echo "iq_imbalance_det_db = $imb_on"
echo "thermal_passes_max = $&thermal_passes_max"
echo "thermal_rise_max_k = $&thermal_rise_max"
.endc
.end
