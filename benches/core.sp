I/Q network and vector-modulator core over 16 states, 94 GHz

vcc vcc 0 {vdd}
iref vcc iref 100u
.nodeset v(iref)=0.9
vlna lna 0 1.2
vdet det 0 1.2

* 100 ohm differential source whose centre tap feeds vb through a coil, like the balun
vsp sp ct dc 0 ac 0.5
vsn sn ct dc 0 ac 0.5 180
rsp sp inp 50
rsn sn inn 50
xct ct vb coil l=100p
xiq inp inn ip in qp qn 0 iqgen

* signed codes to bits
.param icode=7 qcode=1 wmsb=4.3 wmid=1.8 wlsb=0.9
.param imag={abs(icode)} qmag={abs(qcode)}
.param ci2={floor(imag/4)} ci1={floor(imag/2)-2*floor(imag/4)} ci0={imag-2*floor(imag/2)}
.param cq2={floor(qmag/4)} cq1={floor(qmag/2)-2*floor(qmag/4)} cq0={qmag-2*floor(qmag/2)}
.param cin={icode < 0 ? 1 : 0} cqn={qcode < 0 ? 1 : 0}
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
+ wgt2={wmsb} wgt1={wmid} wgt0={wlsb}

* output coils to vcc and the 100 ohm differential load
xcp outp vcc coil l=60p
xcn outn vcc coil l=60p
rload outp outn 100

.control
set num_threads=1
set itab = ( 7 5 3 1 -1 -4 -6 -7 -7 -5 -3 -1 1 4 6 7 )
set qtab = ( 1 4 6 7 7 5 3 1 -1 -4 -6 -7 -7 -5 -3 -1 )

* operating point at state 0
op
let icc = -i(vcc) * 1000
echo "icc_ma = $&icc"
let vb_drop = v(vcc) - v(vb)
echo "vb_drop_v = $&vb_drop"
let vce_iap = v(outp) - v(xvm.eia)
let vce_ian = v(outn) - v(xvm.eia)
let vce_ibp = v(outn) - v(xvm.eib)
let vce_ibn = v(outp) - v(xvm.eib)
let vce_idp = v(vcc) - v(xvm.eid)
let vce_qap = v(outp) - v(xvm.eqa)
let vce_qan = v(outn) - v(xvm.eqa)
let vce_qbp = v(outn) - v(xvm.eqb)
let vce_qbn = v(outp) - v(xvm.eqb)
let vce_qdp = v(vcc) - v(xvm.eqd)
echo "vce_i_pair_a_v = $&vce_iap"
echo "vce_i_pair_b_v = $&vce_ibp"
echo "vce_i_dump_v = $&vce_idp"
echo "vce_q_pair_a_v = $&vce_qap"
echo "vce_q_pair_b_v = $&vce_qbp"
echo "vce_q_dump_v = $&vce_qdp"
let vce_all = vector(10)
let vce_all[0] = vce_iap
let vce_all[1] = vce_ian
let vce_all[2] = vce_ibp
let vce_all[3] = vce_ibn
let vce_all[4] = vce_idp
let vce_all[5] = vce_qap
let vce_all[6] = vce_qan
let vce_all[7] = vce_qbp
let vce_all[8] = vce_qbn
let vce_all[9] = vce_qdp
let vce_max = vecmax(vce_all)
let vce_min = vecmin(vce_all)
echo "vce_max_v = $&vce_max"
echo "vce_min_v = $&vce_min"

* current-source drains at state 0 (I +7, Q +1)
let vds = vector(6)
let vds[0] = v(xvm.xdaci.n2)
let vds[1] = v(xvm.xdaci.n1)
let vds[2] = v(xvm.xdaci.n0)
let vds[3] = v(xvm.xdacq.n2)
let vds[4] = v(xvm.xdacq.n1)
let vds[5] = v(xvm.xdacq.n0)
let vds_min = vecmin(vds)
let headroom = vds_min - 0.2
let sign_drop = v(xvm.eia) - v(xvm.xdaci.sig)
let bit_drop = v(xvm.xdaci.sig) - v(xvm.xdaci.n2)
echo "sign_switch_drop_v = $&sign_drop"
echo "bit_switch_drop_v = $&bit_drop"
echo "dac_vds_min_v = $&vds_min"
echo "dac_headroom_v = $&headroom"

* 16 states
set sumg = 0
set sumg2 = 0
set sume2 = 0
set p0 = 0
foreach st 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let idx = $st + 1
  set ic = $itab[$&idx]
  set qc = $qtab[$&idx]
  alterparam icode = $ic
  alterparam qcode = $qc
  reset
  ac lin 1 94e9 94e9
  let gain = db(2 * (v(outp) - v(outn)))
  let phase = 180/pi * ph(v(outp) - v(outn))
  if $st = 0
    set p0 = "$&phase"
  end
  let err = phase - $p0 - 22.5 * $st
  let err = err - 360 * floor((err + 180) / 360)
  let gsum = $sumg + gain
  let g2sum = $sumg2 + gain * gain
  let e2sum = $sume2 + err * err
  set sumg = "$&gsum"
  set sumg2 = "$&g2sum"
  set sume2 = "$&e2sum"
  echo "state $st ($ic, $qc): gain $&gain dB, phase error $&err deg"
  echo "state{$st}_gain_db = $&gain"
  echo "state{$st}_phase_err_deg = $&err"
end
let mean_gain = $sumg / 16
let rms_gain = sqrt(abs($sumg2 / 16 - mean_gain * mean_gain))
let rms_phase = sqrt($sume2 / 16)
echo "mean_gain_db = $&mean_gain"
echo "rms_gain_db = $&rms_gain"
echo "rms_phase_deg = $&rms_phase"
.endc
.end
