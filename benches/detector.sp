detector block bench: squarer, reference cells on the modulator, loading, Vce and power
.include $ROOT/cells/cupel.sp
.include $ROOT/benches/codetable.inc

* den_on, ref_sel and state set the reference path, and tap_ac, out_ac, cm_ac and z_ac
* each switch on one AC drive
.param den_on=1 ref_sel=0 state=-1 tap_ac=0 out_ac=0 cm_ac=0 z_ac=0 half=1m cm_amp=0

.include $ROOT/benches/route.inc
vcc vcc_source 0 {vdd}
xroute_vcc vcc_source vcc supply_route
vddd vddd_source 0 {vddd}
xroute_vddd vddd_source vddd supply_route
biref vcc iref i = 100u*(temper + 273.15)/300.15
vprobe_vcc vcc vcc_det 0

* reference path: the detector on the modulator, taps from 30 ohm sources on its base bias
vtap_ip tip vb dc 0 ac {tap_ac}
vtap_in tin vb dc 0 ac {tap_ac} 180
vtap_qp tqp vb dc 0 ac {tap_ac} 90
vtap_qn tqn vb dc 0 ac {tap_ac} -90
rtap_ip tip ip 30
rtap_in tin in 30
rtap_qp tqp qp 30
rtap_qn tqn qn 30
vprobe_ip ip ip_det 0

vi_mag2 i_mag2 0 {vdd*bit_i_mag2(state)}
vi_mag1 i_mag1 0 {vdd*bit_i_mag1(state)}
vi_mag0 i_mag0 0 {vdd*bit_i_mag0(state)}
vi_neg i_neg 0 {vdd*bit_i_neg(state)}
vq_mag2 q_mag2 0 {vdd*bit_q_mag2(state)}
vq_mag1 q_mag1 0 {vdd*bit_q_mag1(state)}
vq_mag0 q_mag0 0 {vdd*bit_q_mag0(state)}
vq_neg q_neg 0 {vdd*bit_q_neg(state)}
vi_mag2b i_mag2b 0 {vdd*(1 - bit_i_mag2(state))}
vi_mag1b i_mag1b 0 {vdd*(1 - bit_i_mag1(state))}
vi_mag0b i_mag0b 0 {vdd*(1 - bit_i_mag0(state))}
vi_negb i_negb 0 {vdd*(1 - bit_i_neg(state))}
vq_mag2b q_mag2b 0 {vdd*(1 - bit_q_mag2(state))}
vq_mag1b q_mag1b 0 {vdd*(1 - bit_q_mag1(state))}
vq_mag0b q_mag0b 0 {vdd*(1 - bit_q_mag0(state))}
vq_negb q_negb 0 {vdd*(1 - bit_q_neg(state))}
vib_lna ib_lna 0 1.2

* the core behind its bus inductance, as in the top level
xbus core_ip core_in core_qp core_qn core_outp core_outn ip in qp qn outp outn core_bus
xvm core_ip core_in core_qp core_qn core_outp core_outn vb iref ib_lna ib_det i_mag2 i_mag1 i_mag0 i_neg q_mag2 q_mag1 q_mag0 q_neg
+ i_mag2b i_mag1b i_mag0b i_negb q_mag2b q_mag1b q_mag0b q_negb vcc 0 vmcore
xcoil_p outp vcc coil l=40p
xcoil_n outn vcc coil l=40p
xwire_p outp 0 cparasitic c=6f
xwire_n outn 0 cparasitic c=6f
rload outp outn 100

vdenb denb 0 {(1 - den_on)*vddd}
vseli seli 0 {vdd*(ref_sel == 1)}
vselib selib 0 {vdd*(ref_sel != 1)}
vselq selq 0 {vdd*(ref_sel == 2)}
vselqb selqb 0 {vdd*(ref_sel != 2)}
xdet outp outn ip_det in qp qn detp detn denb seli selib selq selqb ib_det vcc_det 0 detector

* squarer alone: a second detector with det_en low and quiet taps, its output driven from
* 50 ohm per side. The differential tone steps from 0 to half and to twice half at 1 and
* 2 ns; a common-mode tone of the same amplitude on each pin is added at 3 ns, and moved
* by 90 degrees at 4 ns. Every time is a whole number of 94 GHz periods.
vtap_sq tap_sq 0 {vdd-0.4}
iib_sq ib_sq 0 100u
vsq_p1 src_p sq_p2 dc {vdd} ac {out_ac} sin({vdd} {half} 94e9 1n)
vsq_p2 sq_p2 sq_p3 dc 0 sin(0 {half} 94e9 2n)
vsq_p3 sq_p3 sq_p4 dc 0 ac {cm_ac} sin(0 {cm_amp} 94e9 3n)
vsq_p4 sq_p4 sq_p5 dc 0 sin(0 {-cm_amp} 94e9 4n)
vsq_p5 sq_p5 0 dc 0 sin(0 {cm_amp} 94e9 4n 0 90)
vsq_n1 src_n sq_n2 dc {vdd} ac {out_ac} 180 sin({vdd} {-half} 94e9 1n)
vsq_n2 sq_n2 sq_n3 dc 0 sin(0 {-half} 94e9 2n)
vsq_n3 sq_n3 sq_n4 dc 0 ac {cm_ac} sin(0 {cm_amp} 94e9 3n)
vsq_n4 sq_n4 sq_n5 dc 0 sin(0 {-cm_amp} 94e9 4n)
vsq_n5 sq_n5 0 dc 0 sin(0 {cm_amp} 94e9 4n 0 90)
rsq_p src_p sq_outp 50
rsq_n src_n sq_outn 50
iz_sq sq_detn 0 dc 0 ac {z_ac}
xsq sq_outp sq_outn tap_sq tap_sq tap_sq tap_sq sq_detp sq_detn vddd 0 vcc 0 vcc ib_sq vcc 0 detector

.control
set num_threads=1

* self-heating by each HBT's dtemp
listing expand > thermal_listing.txt
shell PYTHONPATH=$ROOT python3 -m cupel.thermal thermal_listing.txt thermal.ng

* operating points: largest Vce, reverse Vbe and HBT power, det_en low and high, each reference
set vce_max = 0
set vbe_reverse_max = 0
set hbt_power_max_uw = 0
set squarer_power_max_uw = 0
let den_value = 0
while den_value < 2
  let ref_value = 0
  while ref_value < 3
    alterparam den_on = $&den_value
    alterparam ref_sel = $&ref_value
    reset
    source thermal.ng
    op
    let vce = vector(21)
    let vbe = vector(21)
    let power = vector(21)
    let vce[0] = v(outp) - v(xdet.eria)
    let vbe[0] = v(ip) - v(xdet.eria)
    let power[0] = 1e6 * vce[0] * @q.xdet.xqria_p.qnpn13g2[ic]
    let vce[1] = v(outn) - v(xdet.eria)
    let vbe[1] = v(in) - v(xdet.eria)
    let power[1] = 1e6 * vce[1] * @q.xdet.xqria_n.qnpn13g2[ic]
    let vce[2] = v(outn) - v(xdet.erib)
    let vbe[2] = v(ip) - v(xdet.erib)
    let power[2] = 1e6 * vce[2] * @q.xdet.xqrib_p.qnpn13g2[ic]
    let vce[3] = v(outp) - v(xdet.erib)
    let vbe[3] = v(in) - v(xdet.erib)
    let power[3] = 1e6 * vce[3] * @q.xdet.xqrib_n.qnpn13g2[ic]
    let vce[4] = v(vcc) - v(xdet.erid)
    let vbe[4] = v(ip) - v(xdet.erid)
    let power[4] = 1e6 * vce[4] * @q.xdet.xqrid_p.qnpn13g2[ic]
    let vce[5] = v(vcc) - v(xdet.erid)
    let vbe[5] = v(in) - v(xdet.erid)
    let power[5] = 1e6 * vce[5] * @q.xdet.xqrid_n.qnpn13g2[ic]
    let vce[6] = v(outp) - v(xdet.erqa)
    let vbe[6] = v(qp) - v(xdet.erqa)
    let power[6] = 1e6 * vce[6] * @q.xdet.xqrqa_p.qnpn13g2[ic]
    let vce[7] = v(outn) - v(xdet.erqa)
    let vbe[7] = v(qn) - v(xdet.erqa)
    let power[7] = 1e6 * vce[7] * @q.xdet.xqrqa_n.qnpn13g2[ic]
    let vce[8] = v(outn) - v(xdet.erqb)
    let vbe[8] = v(qp) - v(xdet.erqb)
    let power[8] = 1e6 * vce[8] * @q.xdet.xqrqb_p.qnpn13g2[ic]
    let vce[9] = v(outp) - v(xdet.erqb)
    let vbe[9] = v(qn) - v(xdet.erqb)
    let power[9] = 1e6 * vce[9] * @q.xdet.xqrqb_n.qnpn13g2[ic]
    let vce[10] = v(vcc) - v(xdet.erqd)
    let vbe[10] = v(qp) - v(xdet.erqd)
    let power[10] = 1e6 * vce[10] * @q.xdet.xqrqd_p.qnpn13g2[ic]
    let vce[11] = v(vcc) - v(xdet.erqd)
    let vbe[11] = v(qn) - v(xdet.erqd)
    let power[11] = 1e6 * vce[11] * @q.xdet.xqrqd_n.qnpn13g2[ic]
    let vce[12] = v(xdet.vbd) - 0
    let vbe[12] = v(xdet.vbd) - 0
    let power[12] = 1e6 * vce[12] * @q.xdet.xqd.qnpn13g2[ic]
    let vce[13] = v(xdet.sqm) - 0
    let vbe[13] = v(xdet.sqp) - 0
    let power[13] = 1e6 * vce[13] * @q.xdet.xqs_p.qnpn13g2[ic]
    let vce[14] = v(xdet.sqm) - 0
    let vbe[14] = v(xdet.sqn) - 0
    let power[14] = 1e6 * vce[14] * @q.xdet.xqs_n.qnpn13g2[ic]
    let vce[15] = v(xdet.sqrc) - 0
    let vbe[15] = v(xdet.sqr) - 0
    let power[15] = 1e6 * vce[15] * @q.xdet.xqs_rp.qnpn13g2[ic]
    let vce[16] = v(xdet.sqrc) - 0
    let vbe[16] = v(xdet.sqr) - 0
    let power[16] = 1e6 * vce[16] * @q.xdet.xqs_rn.qnpn13g2[ic]
    let vce[17] = v(xdet.casm) - v(xdet.sqm)
    let vbe[17] = v(xdet.vcas) - v(xdet.sqm)
    let power[17] = 1e6 * vce[17] * @q.xdet.xqc_m.qnpn13g2[ic]
    let vce[18] = v(xdet.casr) - v(xdet.sqrc)
    let vbe[18] = v(xdet.vcas) - v(xdet.sqrc)
    let power[18] = 1e6 * vce[18] * @q.xdet.xqc_r.qnpn13g2[ic]
    let vce[19] = v(xdet.loadn) - v(xdet.casm)
    let vbe[19] = v(xdet.vcas2) - v(xdet.casm)
    let power[19] = 1e6 * vce[19] * @q.xdet.xqc2_m.qnpn13g2[ic]
    let vce[20] = v(xdet.loadp) - v(xdet.casr)
    let vbe[20] = v(xdet.vcas2) - v(xdet.casr)
    let power[20] = 1e6 * vce[20] * @q.xdet.xqc2_r.qnpn13g2[ic]
    let worst_vce = vecmax(vce)
    let worst_reverse = -vecmin(vbe)
    let worst_power = vecmax(power)
    let squarer_power = vecmax(power[12,20])
    echo "det_en $&den_value reference $&ref_value: largest Vce $&worst_vce V, reverse Vbe $&worst_reverse V, HBT power $&worst_power uW"
    if worst_vce > $vce_max
      set vce_max = "$&worst_vce"
    end
    if worst_reverse > $vbe_reverse_max
      set vbe_reverse_max = "$&worst_reverse"
    end
    if worst_power > $hbt_power_max_uw
      set hbt_power_max_uw = "$&worst_power"
    end
    if squarer_power > $squarer_power_max_uw
      set squarer_power_max_uw = "$&squarer_power"
    end
    let supply_ma = -1000 * i(vcc)
    if den_value = 0
      set idd_off_ma = "$&supply_ma"
      let idle_ma = 1000 * i(vprobe_vcc)
      set detector_idle_ma = "$&idle_ma"
    else
      if ref_value = 1
        set idd_on_ma = "$&supply_ma"
      end
    end
    let ref_value = ref_value + 1
  end
  let den_value = den_value + 1
end

* reference and zero-code feedthrough at the output against the mean of four states,
* and the detector's load on the I tap, both at 94 GHz
alterparam tap_ac = 0.5
alterparam den_on = 1
alterparam ref_sel = 0
set state_sum = 0
foreach k 1 5 9 13
  alterparam state = $k
  reset
  source thermal.ng
  ac lin 1 94e9 94e9
  let magnitude = abs(v(outp) - v(outn)) + $state_sum
  set state_sum = "$&magnitude"
end
alterparam state = -1
reset
source thermal.ng
ac lin 1 94e9 94e9
let out = v(outp) - v(outn)
let out_re = real(out)
let out_im = imag(out)
let tap_c_ff = 1e15 * imag(i(vprobe_ip) / v(ip)) / (2 * pi * 94e9)
set off_re = "$&out_re"
set off_im = "$&out_im"
set tap_c_off_ref = "$&tap_c_ff"
alterparam ref_sel = 1
reset
source thermal.ng
ac lin 1 94e9 94e9
let out = v(outp) - v(outn)
let out_re = real(out)
let out_im = imag(out)
let tap_c_ff = 1e15 * imag(i(vprobe_ip) / v(ip)) / (2 * pi * 94e9)
set i_re = "$&out_re"
set i_im = "$&out_im"
set tap_c_i_ref = "$&tap_c_ff"
alterparam ref_sel = 2
reset
source thermal.ng
ac lin 1 94e9 94e9
let out = v(outp) - v(outn)
let out_re = real(out)
let out_im = imag(out)
let tap_c_ff = 1e15 * imag(i(vprobe_ip) / v(ip)) / (2 * pi * 94e9)
set q_re = "$&out_re"
set q_im = "$&out_im"
set tap_c_q_ref = "$&tap_c_ff"
alterparam den_on = 0
alterparam ref_sel = 0
reset
source thermal.ng
ac lin 1 94e9 94e9
let tap_c_off_ff = 1e15 * imag(i(vprobe_ip) / v(ip)) / (2 * pi * 94e9)
let state_mean = $state_sum / 4
let feedthrough = $off_re + j($off_im)
let ref_i = $i_re + j($i_im) - feedthrough
let ref_q = $q_re + j($q_im) - feedthrough
let feedthrough_pct = 100 * abs(feedthrough) / state_mean
let reference_i_share = abs(ref_i) / state_mean
let reference_q_share = abs(ref_q) / state_mean
let reference_quadrature_deg = 180 / pi * cph(ref_q / ref_i)
let tap_c_on_ff = max($tap_c_off_ref, max($tap_c_i_ref, $tap_c_q_ref))
let tap_c_on_min_ff = min($tap_c_off_ref, min($tap_c_i_ref, $tap_c_q_ref))
echo "feedthrough_pct = $&feedthrough_pct"
echo "reference_i_share = $&reference_i_share"
echo "reference_q_share = $&reference_q_share"
echo "reference_quadrature_deg = $&reference_quadrature_deg"
echo "tap_c_off_ff = $&tap_c_off_ff"
echo "tap_c_on_ff = $&tap_c_on_ff"
echo "tap_c_on_min_ff = $&tap_c_on_min_ff"

* squarer alone: its load on each output, the gain from the output to its bases, and
* the drive for the transient
alterparam tap_ac = 0
alterparam out_ac = 0.5
reset
source thermal.ng
ac lin 1 94e9 94e9
let omega = 2 * pi * 94e9
let out_c_ff = 1e15 * imag(-i(vsq_p1) / v(sq_outp)) / omega
let squarer_i = j(omega) * @c.xsq.xcc_p.c1[capacitance] * (v(sq_outp) - v(xsq.sqp))
let squarer_i = squarer_i + j(omega) * @c.xsq.xcc_rp.c1[capacitance] * (v(sq_outp) - v(xsq.sqr))
let squarer_c_ff = 1e15 * imag(squarer_i / v(sq_outp)) / omega
let pin_gain = abs(v(sq_outp) - v(sq_outn)) / abs(v(src_p) - v(src_n))
let base_gain = abs(v(xsq.sqp) - v(xsq.sqn)) / abs(v(sq_outp) - v(sq_outn))
echo "out_c_ff = $&out_c_ff"
echo "squarer_c_ff = $&squarer_c_ff"
echo "base_gain = $&base_gain"
set pin_gain_value = "$&pin_gain"
alterparam out_ac = 0
alterparam cm_ac = 1
reset
source thermal.ng
ac lin 1 94e9 94e9
let cm_gain = abs(v(sq_outp) + v(sq_outn)) / 2
set cm_gain_value = "$&cm_gain"

* filter: impedance at detn, whose corner gives tau
alterparam cm_ac = 0
alterparam z_ac = 1
reset
source thermal.ng
ac dec 50 1e8 1e12
let z = abs(v(sq_detn))
let z_corner = z[0] / sqrt(2)
meas ac corner_hz when z = z_corner
let filter_tau_ps = 1e12 / (2 * pi * corner_hz)
echo "filter_tau_ps = $&filter_tau_ps"

* square law, settling and common-mode rejection
alterparam z_ac = 0
* 18 mV differential peak at the upper step, the top of what the testmode bench puts
* across the output (at fast_cold; 9.6 mV at typical)
let level = 18e-3
let half_drive = level / (4 * $pin_gain_value)
let cm_drive = level / (2 * $cm_gain_value)
alterparam half = $&half_drive
alterparam cm_amp = $&cm_drive
reset
source thermal.ng
* A common-mode tone moved the reading by 1 to 2 percent from run to run at reltol 1e-4.
option reltol=1e-6 method=gear
save sq_detp sq_detn sq_outp sq_outn
tran 0.25p 5n
let det = v(sq_detp) - v(sq_detn)
meas tran det_zero avg det from=0.6n to=1n
meas tran det_half avg det from=1.6n to=2n
meas tran det_full avg det from=2.6n to=3n
meas tran det_cm avg det from=3.6n to=4n
meas tran det_cm90 avg det from=4.6n to=5n
meas tran pin_peak pp v(sq_outp) from=2.6n to=3n
let step_size = det_full - det_half
let settle_error = abs(det - det_full) - 0.01 * abs(step_size)
meas tran settled when settle_error=0 fall=last from=2n to=3n
let settle_ps = (settled - 2e-9) * 1e12
let square_law_error_pct = 100 * abs((det_full - det_zero) / (4 * (det_half - det_zero)) - 1)
let cm_error_pct = 100 * max(abs(det_cm - det_full), abs(det_cm90 - det_full)) / (det_full - det_zero)
let det_full_mv = 1000 * (det_full - det_zero)
let offset_mv = 1000 * det_zero
let level_mv = 1000 * pin_peak

echo "level_mv = $&level_mv"
echo "det_full_mv = $&det_full_mv"
echo "square_law_error_pct = $&square_law_error_pct"
echo "cm_error_pct = $&cm_error_pct"
echo "settle_ps = $&settle_ps"
echo "offset_mv = $&offset_mv"
let testmode_extra_ma = $idd_on_ma - $idd_off_ma
echo "testmode_extra_ma = $&testmode_extra_ma"
echo "detector_idle_ma = $detector_idle_ma"
echo "vce_max_v = $vce_max"
echo "vbe_reverse_max_v = $vbe_reverse_max"
echo "hbt_power_max_uw = $hbt_power_max_uw"
echo "squarer_power_max_uw = $squarer_power_max_uw"
echo "thermal_passes_max = $&thermal_passes_max"
echo "thermal_rise_max_k = $&thermal_rise_max"
.endc
.end
