level shifter delay into the sign-switch gates

.param vccval={vdd}
vcc vcc 0 {vccval}
vddd vddd 0 {vddd}

* 50 ps edges into the kit buffer that drives the shifter
vstim a 0 pwl(0 0 0.5n 0 0.55n {vddd} 2.5n {vddd} 2.55n 0)
xbuf in a vddd 0 sg13g2_buf_4
xls in out outb vddd vcc 0 levelshift

* load: the sign switches of one axis, source and drain near their operating point
vsig sig 0 1.0
xload1 sig out sig 0 sg13_hv_nmos w=200u l=0.45u ng=20
xload2 sig outb sig 0 sg13_hv_nmos w=200u l=0.45u ng=20

.control
set num_threads=1
set worst = 0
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
  echo "delay at vcc $&vccnow V: $&longest ns"
  print delays
  let worst_now = max($worst, longest)
  set worst = "$&worst_now"
end
echo "ls_delay_ns = $worst"
.endc
.end
