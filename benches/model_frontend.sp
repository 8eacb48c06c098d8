model block: LNA, balun and I/Q network on the modulator and detector taps, 90 to 100 GHz
.include $ROOT/cells/cupel.sp
.include $ROOT/benches/supplies.inc

* 50 ohm source with 1 V EMF
vsource source 0 dc 0 ac 1
rsource source rfin 50

xlna rfin lna_out ib_lna vcc 0 lna
xbalun lna_out vcc bal_p bal_n vb balun
xiqgen bal_p bal_n ip in qp qn 0 iqgen

* modulator with both axes at the same positive code, stepped below, because each
* quad's base load moves with its own code
.param code=5
.param b2={floor(code/4)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
vb2 b2 0 {b2*vdd}
vb1 b1 0 {b1*vdd}
vb0 b0 0 {b0*vdd}
vb2b b2b 0 {(1-b2)*vdd}
vb1b b1b 0 {(1-b1)*vdd}
vb0b b0b 0 {(1-b0)*vdd}
vhi hi 0 {vdd}
* the core behind its bus inductance, as in the top level
xbus core_ip core_in core_qp core_qn core_outp core_outn ip in qp qn outp outn core_bus
xvm core_ip core_in core_qp core_qn core_outp core_outn vb iref ib_lna ib_det b2 b1 b0 0 b2 b1 b0 0 b2b b1b b0b hi b2b b1b b0b hi vcc 0 vmcore
xoutp outp vcc coil l=40p
xoutn outn vcc coil l=40p
rload outp outn 100

* detector with det_en low, so only its tap and output capacitance
vdet_enb det_enb 0 {vddd}
xdet outp outn ip in qp qn detp detn det_enb 0 hi 0 hi ib_det vcc 0 detector

* wire loads as in the top level
xw_lna lna_out 0 cparasitic c=4f
xw_balp bal_p 0 cparasitic c=3f
xw_baln bal_n 0 cparasitic c=3f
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
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  optran 1 1 1 0 0 0
  source thermal.ng
  destroy all
  save rfin ip in qp qn
  ac lin 11 90e9 100e9
  let s11 = 2*v(rfin) - 1
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  set name = "model_frontend_{$code}.dat"
  wrdata $name s11 vi vq
end
echo "thermal_passes_max = $&thermal_passes_max"
echo "thermal_rise_max_k = $&thermal_rise_max"
.endc
.end
