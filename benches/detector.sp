detector block bench: square law, settling, offset, supply current and Vce

.param den_on=1 ref_sel=0 a_half=5m tap_amp=10m out_ac=0.5 tap_ac=0
.param td_first={141/94e9} td_second={329/94e9}

xdet outp outn ip in qp qn detp detn den denb seli selq ib vcc 0 detector

vcc vcc 0 {vdd}
iib ib 0 100u

* control levels at vcc, as from the level shifters
vden den 0 {den_on*vdd}
vdenb denb 0 {(1-den_on)*vdd}
vseli seli 0 {ref_sel == 1 ? vdd : 0}
vselq selq 0 {ref_sel == 2 ? vdd : 0}

* modulator output: 50 ohm per side, amplitude stepped from 0 to a_half to 2 a_half on whole periods
vout_p1 srcp midp dc {vdd} ac {out_ac} sin({vdd} {a_half} 94e9 {td_first})
vout_p2 midp 0 dc 0 sin(0 {a_half} 94e9 {td_second})
vout_n1 srcn midn dc {vdd} ac {out_ac} 180 sin({vdd} {-a_half} 94e9 {td_first})
vout_n2 midn 0 dc 0 sin(0 {-a_half} 94e9 {td_second})
rout_p srcp outp 50
rout_n srcn outn 50

* I/Q taps at vcc - 0.40 V through the network's 30 ohm, Q lagging I by 90 degrees
vtap_ip tip 0 dc {vdd-0.4} ac {tap_ac} sin({vdd-0.4} {tap_amp} 94e9 0 0 90)
vtap_in tin 0 dc {vdd-0.4} ac {tap_ac} 180 sin({vdd-0.4} {-tap_amp} 94e9 0 0 90)
vtap_qp tqp 0 dc {vdd-0.4} sin({vdd-0.4} {tap_amp} 94e9)
vtap_qn tqn 0 dc {vdd-0.4} sin({vdd-0.4} {-tap_amp} 94e9)
rtap_ip tip ip 30
rtap_in tin in 30
rtap_qp tqp qp 30
rtap_qn tqn qn 30

.control
set num_threads=1
option reltol=1e-4 method=gear

* largest HBT Vce, reverse Vbe and power for den off and on, each reference setting
set vce_max_off = 0
set vce_max_on = 0
set vbe_reverse_max = 0
set hbt_power_max_uw = 0
let den_value = 0
while den_value < 2
  let ref_value = 0
  while ref_value < 3
    alterparam den_on = $&den_value
    alterparam ref_sel = $&ref_value
    reset
    op
    let vce_list = vector(13)
    let power_list = vector(13)
    let vbe_list = vector(12)
    let vce_list[0] = v(xdet.vbd)
    let power_list[0] = 1e6 * vce_list[0] * @q.xdet.xqd.qnpn13g2[ic]
    let vce_list[1] = v(xdet.sumn) - v(xdet.emi)
    let power_list[1] = 1e6 * vce_list[1] * @q.xdet.xqi_p.qnpn13g2[ic]
    let vce_list[2] = v(xdet.sump) - v(xdet.emi)
    let power_list[2] = 1e6 * vce_list[2] * @q.xdet.xqi_n.qnpn13g2[ic]
    let vce_list[3] = v(xdet.sumn) - v(xdet.emq)
    let power_list[3] = 1e6 * vce_list[3] * @q.xdet.xqq_p.qnpn13g2[ic]
    let vce_list[4] = v(xdet.sump) - v(xdet.emq)
    let power_list[4] = 1e6 * vce_list[4] * @q.xdet.xqq_n.qnpn13g2[ic]
    let vce_list[5] = v(xdet.sq_cp)
    let power_list[5] = 1e6 * vce_list[5] * @q.xdet.xqs_p.qnpn13g2[ic]
    let vce_list[6] = v(xdet.sq_cn)
    let power_list[6] = 1e6 * vce_list[6] * @q.xdet.xqs_n.qnpn13g2[ic]
    let vce_list[7] = v(xdet.loadn) - v(xdet.sq_cp)
    let power_list[7] = 1e6 * vce_list[7] * @q.xdet.xqc_sp.qnpn13g2[ic]
    let vce_list[8] = v(xdet.loadn) - v(xdet.sq_cn)
    let power_list[8] = 1e6 * vce_list[8] * @q.xdet.xqc_sn.qnpn13g2[ic]
    let vce_list[9] = v(xdet.rf_cp)
    let power_list[9] = 1e6 * vce_list[9] * @q.xdet.xqr_p.qnpn13g2[ic]
    let vce_list[10] = v(xdet.rf_cn)
    let power_list[10] = 1e6 * vce_list[10] * @q.xdet.xqr_n.qnpn13g2[ic]
    let vce_list[11] = v(xdet.loadp) - v(xdet.rf_cp)
    let power_list[11] = 1e6 * vce_list[11] * @q.xdet.xqc_rp.qnpn13g2[ic]
    let vce_list[12] = v(xdet.loadp) - v(xdet.rf_cn)
    let power_list[12] = 1e6 * vce_list[12] * @q.xdet.xqc_rn.qnpn13g2[ic]
    let vbe_list[0] = v(xdet.emi) - v(ip)
    let vbe_list[1] = v(xdet.emi) - v(in)
    let vbe_list[2] = v(xdet.emq) - v(qp)
    let vbe_list[3] = v(xdet.emq) - v(qn)
    let vbe_list[4] = v(xdet.sq_cp) - v(xdet.vcas)
    let vbe_list[5] = v(xdet.sq_cn) - v(xdet.vcas)
    let vbe_list[6] = v(xdet.rf_cp) - v(xdet.vcas)
    let vbe_list[7] = v(xdet.rf_cn) - v(xdet.vcas)
    let vbe_list[8] = -v(xdet.basep)
    let vbe_list[9] = -v(xdet.basen)
    let vbe_list[10] = -v(xdet.baser)
    let vbe_list[11] = -v(xdet.vbd)
    let worst = vecmax(vce_list)
    let worst_vbe = vecmax(vbe_list)
    let worst_power = vecmax(power_list)
    if worst_power > $hbt_power_max_uw
      set hbt_power_max_uw = "$&worst_power"
    end
    echo "den $&den_value ref $&ref_value: largest vce $&worst V, largest reverse vbe $&worst_vbe V, largest HBT power $&worst_power uW"
    let supply_ma = -1000 * i(vcc)
    if den_value = 0
      if worst > $vce_max_off
        set vce_max_off = "$&worst"
      end
      if ref_value = 0
        set idd_off_ma = "$&supply_ma"
      end
    else
      if worst > $vce_max_on
        set vce_max_on = "$&worst"
      end
      if ref_value = 1
        set idd_on_ma = "$&supply_ma"
      end
    end
    if worst_vbe > $vbe_reverse_max
      set vbe_reverse_max = "$&worst_vbe"
    end
    let ref_value = ref_value + 1
  end
  let den_value = den_value + 1
end

* coupling gains at 94 GHz into the squarer bases, and the loads on the output and the taps
alterparam den_on = 1
alterparam ref_sel = 1
reset
ac lin 1 94e9 94e9
let out_gain = abs(v(xdet.basep) - v(xdet.basen)) / abs(v(srcp) - v(srcn))
let out_cin_ff = 1e15 * imag(-i(vout_p1) / v(outp)) / (2 * pi * 94e9)
echo "out_gain = $&out_gain"
echo "out_cin_ff = $&out_cin_ff"
set out_gain_value = "$&out_gain"
alterparam out_ac = 0
alterparam tap_ac = 0.5
reset
ac lin 1 94e9 94e9
let tap_gain = abs(v(xdet.basep) - v(xdet.basen)) / abs(v(tip) - v(tin))
let tap_cin_ff = 1e15 * imag(-i(vtap_ip) / v(ip)) / (2 * pi * 94e9)
echo "tap_gain = $&tap_gain"
echo "tap_cin_ff = $&tap_cin_ff"
alterparam ref_sel = 0
reset
ac lin 1 94e9 94e9
let tap_off_gain = abs(v(xdet.basep) - v(xdet.basen)) / abs(v(tip) - v(tin))
echo "tap_off_gain = $&tap_off_gain"

* square law and settling, output alone at 5 and 10 mV peak on each squarer base
let drive = 0.005 / $out_gain_value
alterparam a_half = $&drive
alterparam tap_amp = 0
alterparam tap_ac = 0
alterparam out_ac = 0.5
reset
save detp detn xdet.basep xdet.basen
tran 0.5p 5.5n
let det = v(detp) - v(detn)
meas tran det_zero avg det from=1.1n to=1.5n
meas tran det_half avg det from=3.1n to=3.5n
meas tran det_full avg det from=5.1n to=5.5n
meas tran base_pp pp v(xdet.basep) from=5.1n to=5.5n
let step_size = det_full - det_half
let settle_error = abs(det - det_full) - 0.01 * abs(step_size)
meas tran settled when settle_error=0 fall=last from=3.5n
let settle_ps = (settled - 329 / 94e9) * 1e12
let square_law_error_pct = 100 * ((det_full - det_zero) / (4 * (det_half - det_zero)) - 1)
let offset_mv = 1000 * det_zero
let det_full_mv = 1000 * (det_full - det_zero)
let base_peak_mv = 500 * base_pp

echo "base_peak_mv = $&base_peak_mv"
echo "det_full_mv = $&det_full_mv"
echo "square_law_error_pct = $&square_law_error_pct"
echo "settle_ps = $&settle_ps"
echo "offset_mv = $&offset_mv"
echo "idd_on_ma = $idd_on_ma"
echo "idd_off_ma = $idd_off_ma"
echo "vce_max_on = $vce_max_on"
echo "vce_max_off = $vce_max_off"
echo "vbe_reverse_max = $vbe_reverse_max"
echo "hbt_power_max_uw = $hbt_power_max_uw"
.endc
.end
