* vddd to vcc level shifter for the DAC switch gates
.subckt levelshift in out outb vddd vcc gnd

* thin-oxide drive for the latch pull-downs
* Kit inverters give both phases with 1.2 V edges, because an hv inverter on vddd
* has almost no pull-up at 1.08 V and -40 C.
xinb inb in vddd gnd sg13g2_inv_16
xind ind inb vddd gnd sg13g2_inv_16

* latch
* The pull-downs see only 0.35 V of overdrive at slow_cold (about 30 uA/um),
* so the pull-ups are kept near 1/12 of their width to let them win at vcc 2.625 V.
xn1 xb ind gnd gnd sg13_hv_nmos w=60u l=0.45u ng=12
xn2 x inb gnd gnd sg13_hv_nmos w=60u l=0.45u ng=12
xp1 xb x vcc vcc sg13_hv_pmos w=5u l=0.4u ng=1
xp2 x xb vcc vcc sg13_hv_pmos w=5u l=0.4u ng=1

* predrivers, small to keep the latch nodes light
xpa ya x vcc vcc sg13_hv_pmos w=4u l=0.4u ng=1
xna ya x gnd gnd sg13_hv_nmos w=5.5u l=0.45u ng=1
xpb yb xb vcc vcc sg13_hv_pmos w=4u l=0.4u ng=1
xnb yb xb gnd gnd sg13_hv_nmos w=5.5u l=0.45u ng=1

* output drivers for the 200 um sign-switch gates
xpo out ya vcc vcc sg13_hv_pmos w=24u l=0.4u ng=5
xno out ya gnd gnd sg13_hv_nmos w=12u l=0.45u ng=2
xpob outb yb vcc vcc sg13_hv_pmos w=24u l=0.4u ng=5
xnob outb yb gnd gnd sg13_hv_nmos w=12u l=0.45u ng=2
.ends levelshift
