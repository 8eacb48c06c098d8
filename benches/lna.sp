LNA and balun at 94 GHz: gain, S11, noise figure, supply current and Vce

vcc vcc 0 dc {vdd}
ibias ib 0 dc 100u

* The source resistor is noiseless and its 290 K noise is added by hand below.
vs src 0 dc 0 ac 1
rs src rfin 50 noisy=0
xlna rfin out ib vcc 0 lna
xbalun out vcc s1 s2 ct balun
vct ct 0 dc {vdd-0.4}
rl s1 s2 50

* poly resistor noise check against an ideal resistor
ichk 0 nchk dc 0 ac 1
xrchk nchk 0 0 rppd w=1u l=4u
iref 0 nref dc 0 ac 1
rref nref 0 1k

.option sparse

.control
set num_threads=1
op
let isupply_ma = -i(vcc)*1e3
let vce_q1 = v(xlna.xstage1.m1) - v(xlna.xstage1.e1)
let vce_q2 = v(xlna.c1) - v(xlna.xstage1.m1)
let vce_q3 = v(xlna.xstage2.m2) - v(xlna.xstage2.e2)
let vce_q4 = v(out) - v(xlna.xstage2.m2)
let vce_qr1 = v(xlna.ref1) - v(xlna.xbias.er1)
let vce_qr2 = v(xlna.ref2) - v(xlna.xbias.er2)
let vce_qd1 = v(xlna.xbias.cas) - v(xlna.xbias.dm)
let vce_qd2 = v(xlna.xbias.dm) - v(xlna.xbias.db)
let vce_max = max(vce_q1, max(vce_q2, max(vce_q3, vce_q4)))
echo "isupply_ma = $&isupply_ma"
echo "vce_q1 = $&vce_q1"
echo "vce_q2 = $&vce_q2"
echo "vce_q3 = $&vce_q3"
echo "vce_q4 = $&vce_q4"
echo "vce_qr1 = $&vce_qr1"
echo "vce_qr2 = $&vce_qr2"
echo "vce_qd1 = $&vce_qd1"
echo "vce_qd2 = $&vce_qd2"
echo "vce_max = $&vce_max"

* S11 over the band
ac lin 21 90e9 100e9
let s11_db = db(2*v(rfin) - 1)
let s11_max_db = vecmax(s11_db)
echo "s11_max_db = $&s11_max_db"

* gain into the 50 ohm differential load, transducer
ac lin 1 94e9 94e9
let gain = 2*v(s1,s2)
let gain_db = db(gain)
let h = mag(v(s1,s2))
let s11_94_db = db(2*v(rfin) - 1)
echo "gain_db = $&gain_db"
echo "s11_94_db = $&s11_94_db"
set gainplot = $curplot

* noise figure at 94 GHz, 290 K source
noise v(s1,s2) vs lin 1 94e9 94e9
let source_noise = 4*1.380649e-23*290*50*{$gainplot}.h^2
let nf_db = 10*log10(1 + onoise_spectrum^2/source_noise)
echo "nf_db = $&nf_db"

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
.endc
.end
