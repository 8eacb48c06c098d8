* lna: two-stage cascode npn13G2 LNA, 94 GHz
.subckt lna rfin out ib vcc gnd
+ lb1=90p le1=12p lc1=110p cc=0.2p lb2=60p le2=12p
+ cin_w=12u rbias=2.6k rcas=30

* bias mirror from ib
xm0 ib ib vcc vcc sg13_hv_pmos w=8u l=1u ng=4 as=2.4p ad=2.4p ps=10.4u pd=10.4u
xm1 ref1 ib vcc vcc sg13_hv_pmos w=24u l=1u ng=12 as=7.2p ad=7.2p ps=31u pd=31u
xm2 ref2 ib vcc vcc sg13_hv_pmos w=24u l=1u ng=12 as=7.2p ad=7.2p ps=31u pd=31u

* stage references, 300 uA each
* The emitter resistor lifts the main device to 1.1 mA per Nx from 0.3 mA per Nx
* in the reference. Its matching only moves the gain by tenths of a dB, so one instance.
xqr1 ref1 ref1 er1 gnd npn13G2 Nx=1
xrer1 er1 gnd gnd rppd w=2u l=1.9u
xqr2 ref2 ref2 er2 gnd npn13G2 Nx=1
xrer2 er2 gnd gnd rppd w=2u l=1.9u
xcr1 ref1 gnd cap_cmim w=10u l=10u
xcr2 ref2 gnd cap_cmim w=10u l=10u

* cascode base divider, two diodes give vcc/2 + Vbe
xrdt vcc cas gnd rppd w=1u l=14u
xqd1 cas cas dm gnd npn13G2 Nx=1
xqd2 dm dm db gnd npn13G2 Nx=1
xrdb db gnd gnd rppd w=1u l=16u
xrc1 cas cas1 gnd rppd w=1u l=4u
xrc2 cas cas2 gnd rppd w=1u l=4u
xcc1 cas1 gnd cap_cmim w=20u l=20u
xcc2 cas2 gnd cap_cmim w=20u l=20u

* stage 1 input match
xcin rfin in1 cap_cmim w={cin_w} l={cin_w}
xrb1 ref1 in1 gnd rppd w=1u l={rbias/260*1u}
xlb1 in1 b1 coil l={lb1}

* stage 1, Nx=4 at 1.1 mA per Nx, fT 310 GHz on the table
xq1 m1 b1 e1 gnd npn13G2 Nx=4
xle1 e1 gnd coil l={le1}
xrs1 cas1 cb1 gnd rppd w=4u l={rcas*4u/260}
xq2 c1 cb1 m1 gnd npn13G2 Nx=4

* interstage
xlc1 c1 vcc coil l={lc1}
xcc c1 in2 cap_cmim w={sqrt(cc/1.5e-15)*1u} l={sqrt(cc/1.5e-15)*1u}
xrb2 ref2 in2 gnd rppd w=1u l={rbias/260*1u}
xlb2 in2 b2 coil l={lb2}

* stage 2, same density as stage 1
xq3 m2 b2 e2 gnd npn13G2 Nx=4
xle2 e2 gnd coil l={le2}
xrs2 cas2 cb2 gnd rppd w=4u l={rcas*4u/260}
xq4 out cb2 m2 gnd npn13G2 Nx=4

* estimated wire loads
xw1 b1 gnd cparasitic c=3f
xw2 m1 gnd cparasitic c=2f
xw3 c1 gnd cparasitic c=5f
xw4 b2 gnd cparasitic c=3f
xw5 m2 gnd cparasitic c=2f
xw6 out gnd cparasitic c=5f
.ends lna
