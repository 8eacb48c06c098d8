quad gain against DAC code behind the I/Q network, 94 GHz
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

* I code stepped from 0 to 7, Q code held at 0
.param icode=7
.param ci2={floor(icode/4)} ci1={floor(icode/2)-2*floor(icode/4)} ci0={icode-2*floor(icode/2)}
vi2 i2 0 {ci2*vdd}
vi1 i1 0 {ci1*vdd}
vi0 i0 0 {ci0*vdd}
vi2b i2b 0 {(1-ci2)*vdd}
vi1b i1b 0 {(1-ci1)*vdd}
vi0b i0b 0 {(1-ci0)*vdd}
vhi hi 0 {vdd}
* the core behind its bus inductance, as in the top level
xbus core_ip core_in core_qp core_qn core_outp core_outn ip in qp qn outp outn core_bus
xvm core_ip core_in core_qp core_qn core_outp core_outn vb iref lna det i2 i1 i0 0 0 0 0 0 i2b i1b i0b hi hi hi hi hi vcc 0 vmcore
xcp outp vcc coil l=40p
xcn outn vcc coil l=40p
rload outp outn 100

.control
set num_threads=1

* self-heating by each HBT's dtemp
listing expand > thermal_listing.txt
shell PYTHONPATH=$ROOT python3 -m cupel.thermal thermal_listing.txt thermal.ng
foreach code 7 0 1 2 3 4 5 6
  alterparam icode = $code
  reset
  source thermal.ng
  ac lin 1 94e9 94e9
  let g = v(outp) - v(outn)
  let mag = abs(g)
  let deg = 180/pi * ph(g)
  if $code = 7
    let mag7 = mag
    let deg7 = deg
    set mag7 = "$&mag7"
    set deg7 = "$&deg7"
  end
  let ratio = mag / $mag7
  let shift = deg - $deg7
  let shift = shift - 360 * floor((shift + 180) / 360)
  echo "g{$code}_mag = $&ratio"
  echo "g{$code}_deg = $&shift"
end
echo "thermal_passes_max = $&thermal_passes_max"
echo "thermal_rise_max_k = $&thermal_rise_max"
.endc
.end
