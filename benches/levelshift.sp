level shifter delay into the sign-switch gates, and the static shifter into the detector selects

.include $ROOT/benches/route.inc
.param vccval={vdd}
vcc vcc_source 0 {vccval}
xroute_vcc vcc_source vcc supply_route
vccs vccs_source 0 {vccval}
xroute_vccs vccs_source vccs supply_route
vddd vddd_source 0 {vddd}
xroute_vddd vddd_source vddd supply_route

* 50 ps edges into the port buffer of cupel_ctrl that drives each shifter, over its
* route to the pin
vstim a 0 pwl(0 0 0.5n 0 0.55n {vddd} 2.5n {vddd} 2.55n 0)
xbuf in a vddd 0 sg13g2_buf_16
xroute in 0 cparasitic c=11f
xls in out outb vddd vcc 0 levelshift

* load: the sign switches of one axis, source and drain near their operating point
vsig sig 0 1.0
xload1 sig out sig 0 sg13_hv_nmos w=200u l=0.45u ng=20
xload2 sig outb sig 0 sg13_hv_nmos w=200u l=0.45u ng=20

* static shifter from the reference-select decode gate, on its own vcc source
vstims b 0 pwl(0 0 5n 0 5.05n {vddd} 40n {vddd} 40.05n 0)
xdec ins b vddd vddd 0 sg13g2_nor2b_1
xst ins outs outsb vddd vccs 0 levelshift_static

* load: the detector's reference switches, sources near the tail node
vtail tail 0 0.4
xloads1 tail outs tail 0 sg13_hv_nmos w=100u l=0.45u ng=10
xloads2 tail outsb tail 0 sg13_hv_nmos w=100u l=0.45u ng=10

.control
set num_threads=1
set worst = 0
set worst_static = 0
set worst_ua = 0
set worst_backfeed = -1e9
echo "# thermal: no HBT in this bench"
foreach supply 0 2.375 2.625
  if $supply > 0
    alterparam vccval = $supply
    reset
  end

  tran 2p 4.5n
  let vccnow = v(vcc)[0]
  let half = vccnow / 2
  let halfd = v(vddd)[0] / 2
  meas tran rise when v(in) = $&halfd rise=1
  meas tran fall when v(in) = $&halfd fall=1
  meas tran out_rise when v(out) = $&half rise=1
  meas tran out_fall when v(out) = $&half fall=1
  meas tran outb_fall when v(outb) = $&half fall=1
  meas tran outb_rise when v(outb) = $&half rise=1
  let delays = vector(4)
  let delays[0] = out_rise - rise
  let delays[1] = outb_fall - rise
  let delays[2] = out_fall - fall
  let delays[3] = outb_rise - fall
  let longest = vecmax(delays) * 1e9
  let out_rise_ps = delays[0] * 1e12
  let outb_fall_ps = delays[1] * 1e12
  let out_fall_ps = delays[2] * 1e12
  let outb_rise_ps = delays[3] * 1e12
  echo "delay at vcc $&vccnow V: $&longest ns"
  echo "edges: out rise $&out_rise_ps ps, outb fall $&outb_fall_ps ps, out fall $&out_fall_ps ps, outb rise $&outb_rise_ps ps"
  let worst_now = max($worst, longest)
  set worst = "$&worst_now"

  * current into the vddd source with in low, where a shifter could feed vcc back
  meas tran ivddd_low find i(vddd) at=4.4n
  let backfeed_ua = ivddd_low * 1e6
  echo "vddd current with in low at vcc $&vccnow V: $&backfeed_ua uA into the source"
  let worst_backfeed_now = max($worst_backfeed, backfeed_ua)
  set worst_backfeed = "$&worst_backfeed_now"

  * The decode gate inverts, so ins falls at 5 ns and rises at 40 ns.
  tran 20p 80n
  let svcc = v(vccs)[0]
  let shalf = svcc / 2
  let shalfd = v(vddd)[0] / 2
  meas tran srise when v(ins) = $&shalfd rise=1
  meas tran sfall when v(ins) = $&shalfd fall=1
  meas tran souts_rise when v(outs) = $&shalf rise=1
  meas tran souts_fall when v(outs) = $&shalf fall=1
  meas tran soutsb_fall when v(outsb) = $&shalf fall=1
  meas tran soutsb_rise when v(outsb) = $&shalf rise=1
  meas tran icc_low find i(vccs) at=38n
  meas tran icc_high find i(vccs) at=78n
  let sdelays = vector(4)
  let sdelays[0] = souts_rise - srise
  let sdelays[1] = soutsb_fall - srise
  let sdelays[2] = souts_fall - sfall
  let sdelays[3] = soutsb_rise - sfall
  let slongest = vecmax(sdelays) * 1e9
  let static_ua = max(abs(icc_low), abs(icc_high)) * 1e6
  echo "static shifter at vcc $&svcc V: $&slongest ns, $&static_ua uA"
  let worst_static_now = max($worst_static, slongest)
  set worst_static = "$&worst_static_now"
  let worst_ua_now = max($worst_ua, static_ua)
  set worst_ua = "$&worst_ua_now"
end
echo "ls_delay_ns = $worst"
echo "ls_static_delay_ns = $worst_static"
echo "ls_static_ua = $worst_ua"
echo "ls_vddd_backfeed_ua = $worst_backfeed"
.endc
.end
