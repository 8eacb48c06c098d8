LNA stability: mu from 1 to 300 GHz and a Nyquist test at the interstage

vcc vcc 0 dc {vdd}

* two-port: LNA and balun between 50 ohm ports, 50 ohm differential at the secondary
* Both copies take the chip's PTAT bias, 100 uA at 27 C, as in the whole circuit.
bbias ib 0 i = 100u*(temper + 273.15)/300.15
vs1 src1 0 dc 0 ac 1
rs1 src1 rfin 50
xlna rfin out ib vcc 0 lna
xbalun out vcc s1 s2 ct balun
vct ct 0 dc {vdd-0.4}
rs2 s1 p2 50
vs2 p2 s2 dc 0 ac 0

* The same LNA from its parts, with the interstage node broken by a probe source.
* Both ports stay terminated. This copy shares only vcc and ground with the one above.
bbiasb ibb 0 i = 100u*(temper + 273.15)/300.15
rsb rfinb 0 50
xbias ibb cas1 cas2 ref1 ref2 vcc 0 lna_bias
xstage1 rfinb c1a ref1 cas1 vcc 0 lna_stage1
vprobe c1a c1b dc 0 ac 1
xstage2 c1b outb ref2 cas2 0 lna_stage2
xbalunb outb vcc s1b s2b ctb balun
vctb ctb 0 dc {vdd-0.4}
rlb s1b s2b 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op

* port 1 driven
ac dec 100 1e9 300e9
let s11 = 2*v(rfin) - 1
let s21 = 2*v(s1,s2)
set port1 = $curplot

* port 2 driven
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
wrdata stability_sparams.txt s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im

* interstage, from near DC
alter vs2 acmag = 0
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
.endc
.end
