LNA and balun at 94 GHz: gain, S11, noise figure, supply current and Vce
.include $ROOT/cells/cupel.sp
.include $ROOT/benches/route.inc

* Each copy has its own supply and route, so that the copies share only ground.
vsupply supply 0 dc {vdd}
xroute supply vcc supply_route
vsupply2 supply2 0 dc {vdd}
xroute2 supply2 vcc2 supply_route

* copy 1: LNA and balun into 50 ohm differential, PTAT bias as from the chip
* The source resistor is noiseless and its 290 K noise is added by hand below.
bbias ib 0 i = 100u*(temper + 273.15)/300.15
vs src 0 dc 0 ac 1
rs src rfin 50 noisy=0
xlna rfin out ib vcc 0 lna
xrfeed vcc vcc_bal 0 rppd w=60u l=0.5u
xdec_bal vcc_bal 0 decap
xbalun out vcc_bal s1 s2 ct balun
vct ct 0 dc {vdd-0.4}
rl s1 s2 50 noisy=0

* copy 2: the same into the I/Q network and the modulator at I = +5, Q = +5,
* biased through the modulator's own mirror and base bias, with the supply network
* of the whole circuit
biref vcc2 iref i = 100u*(temper + 273.15)/300.15
.nodeset v(iref)=0.9
vs2 src2 0 dc 0 ac 1
rs2 src2 rfin2 50
xlna2 rfin2 out2 ib_lna2 vcc2 0 lna
xrfeed2 vcc2 vcc_bal2 0 rppd w=60u l=0.5u
xdec_bal2 vcc_bal2 0 decap
xbalun2 out2 vcc_bal2 t1 t2 vb balun
vsense1 t1 inp dc 0
vsense2 t2 inn dc 0
xiq inp inn ip in qp qn 0 iqgen
vdet det 0 1.2
vhi hi 0 {vdd}
* the core behind its bus inductance, as in the top level
xbus core_ip core_in core_qp core_qn core_outp core_outn ip in qp qn outp outn core_bus
xvm core_ip core_in core_qp core_qn core_outp core_outn vb iref ib_lna2 det hi 0 hi 0 hi 0 hi 0 0 hi 0 hi 0 hi 0 hi vcc2 0 vmcore
xcp outp vcc2 coil l=40p
xcn outn vcc2 coil l=40p
xdec_out vcc2 0 decap
xdec_core vcc2 0 decap
rload outp outn 100

* poly resistor noise check against an ideal resistor
ichk 0 nchk dc 0 ac 1
xrchk nchk 0 0 rppd w=1u l=4u
iref 0 nref dc 0 ac 1
rref nref 0 1k

* circuit temperature, read back for the hot-amplifier bound
btemp tsense 0 v = temper
rtemp tsense 0 1k

.option sparse

.control
set num_threads=1

* self-heating by each HBT's dtemp
listing expand > thermal_listing.txt
shell PYTHONPATH=$ROOT python3 -m cupel.thermal thermal_listing.txt thermal.ng
source thermal.ng
op
let t_now = v(tsense)
set opplot = $curplot
let isupply_ma = -i(vsupply)*1e3
let vce_q1 = v(xlna.xstage1.m1) - v(xlna.xstage1.e1)
let vce_q2 = v(xlna.c1) - v(xlna.xstage1.m1)
let vce_q3 = v(xlna.xstage2.m2) - v(xlna.xstage2.e2)
let vce_q4 = v(out) - v(xlna.xstage2.m2)
let vce_qr1 = v(xlna.ref1) - v(xlna.xbias.er1)
let vce_qr2 = v(xlna.ref2) - v(xlna.xbias.er2)
let vce_qd1 = v(xlna.xbias.cas) - v(xlna.xbias.dm)
let vce_qd2 = v(xlna.xbias.dm) - v(xlna.xbias.db)
let vce_max = max(vce_q1, max(vce_q2, max(vce_q3, vce_q4)))
let ic_stage1_ma = -i(l.xlna.xstage1.xlc1.l1)*1e3
let ic_stage2_ma = -i(l.xbalun.lp)*1e3
echo "ic_stage1_ma = $&ic_stage1_ma"
echo "ic_stage2_ma = $&ic_stage2_ma"
echo "vce_q1 = $&vce_q1"
echo "vce_q2 = $&vce_q2"
echo "vce_q3 = $&vce_q3"
echo "vce_q4 = $&vce_q4"
echo "vce_qr1 = $&vce_qr1"
echo "vce_qr2 = $&vce_qr2"
echo "vce_qd1 = $&vce_qd1"
echo "vce_qd2 = $&vce_qd2"
echo "vce_max = $&vce_max"

* S11 over the band, in front of the 50 ohm load and in the circuit
ac lin 21 90e9 100e9
let s11_db = db(2*v(rfin) - 1)
let s11_max_db = vecmax(s11_db)
let s11_circuit_db = db(2*v(rfin2) - 1)
let s11_circuit_max_db = vecmax(s11_circuit_db)
echo "s11_max_db = $&s11_max_db"
echo "s11_circuit_max_db = $&s11_circuit_max_db"

* transducer gain, into 50 ohm and into the I/Q network, whose input power is
* read from both secondary leads
let pnet1 = real(v(inp))*real(i(vsense1)) + imag(v(inp))*imag(i(vsense1))
let pnet = pnet1 + real(v(inn))*real(i(vsense2)) + imag(v(inn))*imag(i(vsense2))
let gain_circuit = db(sqrt(200*pnet))
let gain_50 = db(2*v(s1,s2))
let node_gain = db(v(ip,in))
meas ac gain_db find gain_circuit at=94e9
meas ac gain_50_db find gain_50 at=94e9
meas ac gain_circuit_90_db find gain_circuit at=90e9
meas ac gain_circuit_100_db find gain_circuit at=100e9
meas ac iq_node_gain_db find node_gain at=94e9
set gainplot = $curplot

* noise figure at 94 GHz into the noiseless 50 ohm load, 290 K source
ac lin 1 94e9 94e9
let h = mag(v(s1,s2))
set hplot = $curplot
noise v(s1,s2) vs lin 1 94e9 94e9
let source_noise = 4*1.380649e-23*290*50*{$hplot}.h^2
let nf_db = 10*log10(1 + onoise_spectrum^2/source_noise)
echo "nf_db = $&nf_db"
set nfplot = $curplot

* The kit ties the transit time to the circuit temperature, not to dtemp, so a hot
* amplifier keeps the tf of ambient. For a bound, the bench is raised by the hottest
* rise and every dtemp gives that rise back, and the gain and noise figure repeated.
setplot const
let t_hot = {$opplot}.t_now + thermal_rise
let thermal_dt = thermal_dt - thermal_rise
option temp = $&t_hot
source thermal_apply.ng
ac lin 1 94e9 94e9
let h_hot = mag(v(s1,s2))
let gain_hot = db(2*v(s1,s2))
set hotplot = $curplot
noise v(s1,s2) vs lin 1 94e9 94e9
let source_noise = 4*1.380649e-23*290*50*{$hotplot}.h_hot^2
let nf_hot_db = 10*log10(1 + onoise_spectrum^2/source_noise)
let gain_hot_loss_db = {$gainplot}.gain_50_db - {$hotplot}.gain_hot
let nf_hot_rise_db = nf_hot_db - {$nfplot}.nf_db
echo "lna_hot_k = $&thermal_rise"
echo "gain_hot_loss_db = $&gain_hot_loss_db"
echo "nf_hot_rise_db = $&nf_hot_rise_db"

* rppd noise against the ideal resistor, both at the circuit temperature
ac lin 1 1e6 1e6
let r_rppd = mag(v(nchk))
let r_ideal = mag(v(nref))
set resplot = $curplot
noise v(nchk) ichk lin 1 1e6 1e6
let rppd_density = onoise_spectrum^2
set rppdplot = $curplot
noise v(nref) iref lin 1 1e6 1e6
let ratio = ({$resplot}.r_ideal/{$resplot}.r_rppd)*{$rppdplot}.rppd_density/onoise_spectrum^2
let rppd_noise_ratio = ratio
echo "rppd_noise_ratio = $&rppd_noise_ratio"
echo "thermal_passes_max = $&thermal_passes_max"
echo "thermal_rise_max_k = $&thermal_rise_max"
.endc
.end
