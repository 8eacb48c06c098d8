LNA stability: mu from 1 to 300 GHz with the supply route and its sweeps, and a Nyquist test at the interstage
.include $ROOT/benches/route.inc

* The core's base bias network (as at the end of vmcore), which feeds the balun's
* centre tap in the whole circuit.
.subckt base_bias vcc vb gnd
biref vcc iref i = 100u*(temper + 273.15)/300.15
xmaster iref iref gnd gnd sg13_hv_nmos w=12.6u l=0.5u ng=2
xsink vbias iref gnd gnd sg13_hv_nmos w=75.6u l=0.5u ng=8
xrvb vcc vbias gnd rppd w=2u l=4.25u
xcvb vbias gnd cap_cmim w=25u l=25u
xrdamp vbias vb gnd rppd w=3.67u l=0.5u
.ends base_bias

* two-port: LNA and balun between 50 ohm ports, 50 ohm differential at the secondary
* Both copies take the chip's PTAT bias, 100 uA at 27 C, as in the whole circuit.
vsupply supply 0 dc {vdd}
xroute supply vcc supply_route
bbias ib 0 i = 100u*(temper + 273.15)/300.15
vs1 src1 0 dc 0 ac 1
rs1 src1 rfin 50
xlna rfin out ib vcc 0 lna
xrfeed vcc vcc_bal 0 rppd w=60u l=0.5u
xdec_bal vcc_bal 0 decap
xbalun out vcc_bal s1 s2 ct balun
xvb vcc ct 0 base_bias
rs2 s1 p2 50
vs2 p2 s2 dc 0 ac 0

* The same LNA from its parts, with the interstage node broken by a probe source.
* Both ports stay terminated. This copy has its own supply and route, so that the
* two copies share only ground.
vsupplyb supplyb 0 dc {vdd}
xrouteb supplyb vccb supply_route
bbiasb ibb 0 i = 100u*(temper + 273.15)/300.15
rsb rfinb 0 50
xbias ibb cas1 cas2 ref1 ref2 vccb 0 lna_bias
xstage1 rfinb c1a ref1 cas1 vccb 0 lna_stage1
vprobe c1a c1b dc 0 ac 0
xstage2 c1b outb ref2 cas2 0 lna_stage2
xrfeedb vccb vcc_balb 0 rppd w=60u l=0.5u
xdec_balb vcc_balb 0 decap
xbalunb outb vcc_balb s1b s2b ctb balun
xvbb vccb ctb 0 base_bias
rlb s1b s2b 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* self-heating by each HBT's dtemp
listing expand > thermal_listing.txt
shell PYTHONPATH=$ROOT python3 -m cupel.thermal thermal_listing.txt thermal.ng
source thermal.ng
save rfin s1 s2 c1a c1b vprobe#branch
set sweeps = 0

* interstage, from near DC
alter vs1 acmag = 0
alter vprobe acmag = 1
ac dec 100 1e8 300e9
let z1 = v(c1a)/(-i(vprobe))
let z2 = v(c1b)/i(vprobe)
let gamma1 = (z1 - 50)/(z1 + 50)
let gamma2 = (z2 - 50)/(z2 + 50)
let gamma1_re = real(gamma1)
let gamma1_im = imag(gamma1)
let gamma2_re = real(gamma2)
let gamma2_im = imag(gamma2)
wrdata stability_interstage.txt gamma1_re gamma1_im gamma2_re gamma2_im
set sweeps = 1
alter vprobe acmag = 0
destroy all

* Each point of the two sweeps is the route's inductance, then the wire between
* the stage-1 coil's supply end and its decoupling, then the same at the balun's
* primary, all in pH. The route steps from 0 to 1 nH, then with the route at 100 pH
* the wires step from 0 to 40 pH, together and each alone.
set points = ( 0 0 0 10 0 0 20 0 0 30 0 0 40 0 0 50 0 0 65 0 0 80 0 0 100 0 0 )
set points = ( $points 130 0 0 160 0 0 200 0 0 250 0 0 300 0 0 400 0 0 500 0 0 )
set points = ( $points 650 0 0 800 0 0 1000 0 0 )
set points = ( $points 100 10 10 100 20 20 100 30 30 100 40 40 )
set points = ( $points 100 10 0 100 20 0 100 30 0 100 40 0 )
set points = ( $points 100 0 10 100 0 20 100 0 30 100 0 40 )
echo $points > stability_supply_points.txt
let field = 1
while field lt $#points
  let next = field + 1
  let last = field + 2
  set route = $points[$&field]
  set stage1 = $points[$&next]
  set balun = $points[$&last]
  alter l.xroute.lroute = {$route}e-12
  alter l.xlna.xstage1.xdec.lwire = {$stage1}e-12
  alter l.xdec_bal.lwire = {$balun}e-12

  alter vs1 acmag = 1
  alter vs2 acmag = 0
  ac dec 100 1e9 300e9
  let s11 = 2*v(rfin) - 1
  let s21 = 2*v(s1,s2)
  set port1 = $curplot

  alter vs1 acmag = 0
  alter vs2 acmag = 1
  ac dec 100 1e9 300e9
  let s11_re = real({$port1}.s11)
  let s11_im = imag({$port1}.s11)
  let s21_re = real({$port1}.s21)
  let s21_im = imag({$port1}.s21)
  let s12 = 2*v(rfin)
  let s22 = 2*v(s1,s2) - 1
  let s12_re = real(s12)
  let s12_im = imag(s12)
  let s22_re = real(s22)
  let s22_im = imag(s22)
  set name = "stability_supply_{$route}_{$stage1}_{$balun}.txt"
  wrdata $name s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im
  if $route = 100 and $stage1 = 0 and $balun = 0
    wrdata stability_sparams.txt s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im
  end
  destroy all

  let count = $sweeps + 2
  set sweeps = "$&count"
  let field = field + 3
end
echo "ac_sweeps = $sweeps"
echo "thermal_passes_max = $&thermal_passes_max"
echo "thermal_rise_max_k = $&thermal_rise_max"
.endc
.end
