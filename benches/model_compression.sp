model block: I quad's DC transfer against differential base voltage, each code
.include $ROOT/cells/cupel.sp
.include $ROOT/benches/supplies.inc

* differential base voltage around the base bias, from 30 ohm a side
.param icode=7
vdrive drive 0 dc 0
etap_ip tip vb drive 0 0.5
etap_in tin vb drive 0 -0.5
rtap_ip tip ip 30
rtap_in tin in 30
rtap_qp vb qp 30
rtap_qn vb qn 30

.param bi2={floor(icode/4)} bi1={floor(icode/2)-2*floor(icode/4)} bi0={icode-2*floor(icode/2)}
vi2 i2 0 {bi2*vdd}
vi1 i1 0 {bi1*vdd}
vi0 i0 0 {bi0*vdd}
vi2b i2b 0 {(1-bi2)*vdd}
vi1b i1b 0 {(1-bi1)*vdd}
vi0b i0b 0 {(1-bi0)*vdd}
vhi hi 0 {vdd}
vib_lna ib_lna 0 1.2
vib_det ib_det 0 1.2
* the core behind its bus inductance, as in the top level
xbus core_ip core_in core_qp core_qn core_outp core_outn ip in qp qn outp outn core_bus
xvm core_ip core_in core_qp core_qn core_outp core_outn vb iref ib_lna ib_det i2 i1 i0 0 0 0 0 0
+ i2b i1b i0b hi hi hi hi hi vcc 0 vmcore

* output coils to vcc through current probes
xoutp outp cp coil l=40p
xoutn outn cn coil l=40p
vprobe_p vcc cp 0
vprobe_n vcc cn 0
rload outp outn 100

.control
set num_threads=1
optran 1 1 1 0 0 0

* self-heating by each HBT's dtemp
listing expand > thermal_listing.txt
shell PYTHONPATH=$ROOT python3 -m cupel.thermal thermal_listing.txt thermal.ng
foreach code 1 2 3 4 5 6 7
  alterparam icode = $code
  reset
  optran 1 1 1 0 0 0
  source thermal.ng
  destroy all
  save vprobe_p#branch vprobe_n#branch
  dc vdrive -0.3 0.3 0.01
  let idiff = i(vprobe_p) - i(vprobe_n)
  set name = "model_compression_{$code}.dat"
  wrdata $name idiff
end
echo "thermal_passes_max = $&thermal_passes_max"
echo "thermal_rise_max_k = $&thermal_rise_max"
.endc
.end
