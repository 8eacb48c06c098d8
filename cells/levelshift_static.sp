* vddd to vcc level shifter for the detector's reference selects, which need no speed
.subckt levelshift_static in out outb vddd vcc gnd

* input inverter
xpi inb in vddd vddd sg13_lv_pmos w=1.12u l=0.13u
xni inb in gnd gnd sg13_lv_nmos w=0.74u l=0.13u

* latch
* The pull-ups must hold a high output against the first gmin steps of the whole
* circuit's operating point. Weaker ones (1 um wide, 1.2 um long) let the outputs
* sag there and flip later in the stepping, and one operating point failed at
* slow_hot.
xn1 outb in gnd gnd sg13_hv_nmos w=40u l=0.45u ng=4
xn2 out inb gnd gnd sg13_hv_nmos w=40u l=0.45u ng=4
xp1 outb out vcc vcc sg13_hv_pmos w=2u l=0.4u
xp2 out outb vcc vcc sg13_hv_pmos w=2u l=0.4u
.ends levelshift_static
