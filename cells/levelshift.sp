* vddd to vcc level shifter for the DAC switch gates
.subckt levelshift in out outb vddd vcc gnd wn=40u ngn=8 wp=4u ngp=1 wpo=40u ngpo=8 wno=20u ngno=4

* latch pull-downs
xn1 xb in gnd gnd sg13_hv_nmos w={wn} l=0.45u ng={ngn}
xn2 x vddd in gnd sg13_hv_nmos w={wn} l=0.45u ng={ngn}

* cross-coupled pull-ups
xp1 xb x vcc vcc sg13_hv_pmos w={wp} l=0.4u ng={ngp}
xp2 x xb vcc vcc sg13_hv_pmos w={wp} l=0.4u ng={ngp}

* output inverters
xpo out xb vcc vcc sg13_hv_pmos w={wpo} l=0.4u ng={ngpo}
xno out xb gnd gnd sg13_hv_nmos w={wno} l=0.45u ng={ngno}
xpob outb x vcc vcc sg13_hv_pmos w={wpo} l=0.4u ng={ngpo}
xnob outb x gnd gnd sg13_hv_nmos w={wno} l=0.45u ng={ngno}
.ends levelshift
