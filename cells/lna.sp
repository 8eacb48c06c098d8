* lna: two-stage cascode npn13G2 LNA for 94 GHz
* The stages are subcircuits of their own, so that the stability bench can break
* the interstage node between them.
* Every HBT has selft=0. The kit's default is selft=1 at any dissipation, with no
* threshold (rth 3.26 K/mW at Nx=4), but ngspice shares selft between all npn13G2
* instances of a netlist. The cells therefore keep it off, and every bench takes
* the static electrothermal point instead, with each device's dtemp from its own
* dissipation and rth.

.subckt lna rfin out ib vcc gnd
xbias ib cas1 cas2 ref1 ref2 vcc gnd lna_bias
xstage1 rfin c1 ref1 cas1 vcc gnd lna_stage1
xstage2 c1 out ref2 cas2 gnd lna_stage2
.ends lna

.subckt lna_bias ib cas1 cas2 ref1 ref2 vcc gnd

* mirror from ib (PTAT), 1:13.5 to each stage reference
xm0 ib ib vcc vcc sg13_hv_pmos w=8u l=1u ng=4 as=2.4p ad=2.4p ps=10.4u pd=10.4u
xm1 ref1 ib vcc vcc sg13_hv_pmos w=108u l=1u ng=54 as=32.4p ad=32.4p ps=140u pd=140u
xm2 ref2 ib vcc vcc sg13_hv_pmos w=108u l=1u ng=54 as=32.4p ad=32.4p ps=140u pd=140u

* stage references, a quarter of each Nx=4 amplifier at the same current density
* Each reference copies its amplifier's base and emitter drops at four times the
* resistance, so the 1:4 ratio holds over temperature, process and beta. The PTAT
* ib then keeps gm, and with it the tuning capacitance, nearly constant.
xqr1 ref1 bref1 er1 gnd npn13G2 Nx=1 selft=0
xrx1 ref1 bref1 gnd rppd w=0.5u l=20u $ 4 x rbias
xrer1 er1 gnd gnd rppd w=5u l=1.44u $ 4 x (emitter resistor + le1 coil loss)
xqr2 ref2 bref2 er2 gnd npn13G2 Nx=1 selft=0
xrx2 ref2 bref2 gnd rppd w=0.5u l=20u
xrer2 er2 gnd gnd rppd w=5u l=1.44u $ 4 x (emitter resistor + le2 coil loss)
xcr1 ref1 gnd cap_cmim w=10u l=10u
xcr2 ref2 gnd cap_cmim w=10u l=10u

* cascode bases at vcc/2 + Vbe, from two diodes between two resistors. The lower
* one is longer, to lift the bases by the 0.1 V across the emitter resistors.
xrdt vcc cas gnd rppd w=1u l=14u
xqd1 cas cas dm gnd npn13G2 Nx=1 selft=0
xqd2 dm dm db gnd npn13G2 Nx=1 selft=0
xrdb db gnd gnd rppd w=1u l=22u

* separate base decoupling for each stage
xrc1 cas cas1 gnd rppd w=1u l=4u
xrc2 cas cas2 gnd rppd w=1u l=4u
xcc1 cas1 gnd cap_cmim w=20u l=20u
xcc2 cas2 gnd cap_cmim w=20u l=20u
.ends lna_bias

.subckt lna_stage1 rfin c1 ref1 cas1 vcc gnd
+ lb1=55p le1=36p lc1=700p cin_w=21u rbias=2.6k rcas=15

* input match
xcin rfin in1 cap_cmim w={cin_w} l={cin_w}
xrb1 ref1 in1 gnd rppd w=1u l={rbias/260*1u}
xlb1 in1 b1 coil l={lb1}

* Nx=4 at 1.35 mA per Nx (PTAT), fT 328 GHz on the table, 93 percent of the peak
xq1 m1 b1 e1 gnd npn13G2 Nx=4 selft=0
xle1 e1 ed1 coil l={le1}

* The 20 ohm emitter resistor sets the bias against the reference's area draw.
* The 2 pF bypass shorts it at RF, so it adds no noise in band.
xred1 ed1 gnd gnd rppd w=20u l=1.3u
xced1 ed1 gnd cap_cmim w=36.5u l=36.5u

xrs1 cas1 cb1 gnd rppd w=4u l={rcas*4u/260}
xq2 c1 cb1 m1 gnd npn13G2 Nx=4 selft=0
xlc1 c1 vcc1 coil l={lc1}

* own feed and decoupling, so that stage 1 shares no RF impedance with stage 2
xrfeed vcc vcc1 gnd rppd w=60u l=0.5u
xdec vcc1 gnd decap

* estimated wire loads
xw1 b1 gnd cparasitic c=3f
xw2 m1 gnd cparasitic c=2f
xw3 c1 gnd cparasitic c=5f
.ends lna_stage1

.subckt lna_stage2 in out ref2 cas2 gnd
+ cc=1.4p lb2=180p le2=35p rbias=2.6k rcas=15

* interstage, DC block and series L into the second base
xcc in in2 cap_cmim w={sqrt(cc/1.5e-15)*1u} l={sqrt(cc/1.5e-15)*1u}
xrb2 ref2 in2 gnd rppd w=1u l={rbias/260*1u}
xlb2 in2 b2 coil l={lb2}

* Nx=4 at 1.35 mA per Nx like stage 1
xq3 m2 b2 e2 gnd npn13G2 Nx=4 selft=0
xle2 e2 ed2 coil l={le2}
xred2 ed2 gnd gnd rppd w=20u l=1.3u
xced2 ed2 gnd cap_cmim w=36.5u l=36.5u
xrs2 cas2 cb2 gnd rppd w=4u l={rcas*4u/260}
xq4 out cb2 m2 gnd npn13G2 Nx=4 selft=0

* estimated wire loads
xw4 b2 gnd cparasitic c=3f
xw5 m2 gnd cparasitic c=2f
xw6 out gnd cparasitic c=5f
.ends lna_stage2
