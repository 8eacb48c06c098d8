* vddd to vcc level shifter for the DAC switch gates
.subckt levelshift in out outb vddd vcc gnd

* input inverter
xpi inb in vddd vddd sg13_lv_pmos w=24u l=0.13u ng=3
xni inb in gnd gnd sg13_lv_nmos w=40u l=0.13u ng=5

* cascode gate, vcc less one PMOS Vgs (1.50 to 1.82 V over the corners and vcc)
* A resistive divider here made the whole-circuit operating point fail. Gmin
* stepping pulls a high-impedance vcas to ground, every latch then sits at its
* symmetric point, and all of them flip together later in the stepping. The
* diode holds vcas from the first step.
xvd vcas vcas vcc vcc sg13_hv_pmos w=5u l=0.4u
xrd vcas gnd gnd rhigh w=0.5u l=50u $ 148 kohm, 6 to 13 uA
* holds vcas while the cascodes' Cgs pulls on it at each edge
xcas vcas gnd cap_cmim w=30u l=30u $ 1.35 pF

* pull-downs
* Each cascode stands on its own pull-down. When xc1 stood on inb, which sits at
* vddd while in is low, it passed about 110 uA from vcc back into vddd at fast
* process, 85 C, vcc 2.625 V and vddd 1.08 V.
xn1 outk in gnd gnd sg13_lv_nmos w=64u l=0.13u ng=8
xn2 outl inb gnd gnd sg13_lv_nmos w=64u l=0.13u ng=8
xc1 pgb vcas outk gnd sg13_hv_nmos w=90u l=0.45u ng=9
xc2 pga vcas outl gnd sg13_hv_nmos w=90u l=0.45u ng=9
* hold outk and outl when a pull-down and its cascode are both off, at 1.23 V at most
xbk outk gnd gnd rhigh w=0.5u l=50u $ 148 kohm
xbl outl gnd gnd rhigh w=0.5u l=50u $ 148 kohm

* latch
* Each pull-down reaches its output through about 350 ohm, and the opposite
* pull-up's gate sits on the near end. The pull-down current drops that gate by
* about 1 V at once, so the rising output starts with the falling one instead
* of waiting for it.
xrs_b outb pgb gnd rppd w=4u l=5.3u
xrs_a out pga gnd rppd w=4u l=5.3u
xp1 outb pga vcc vcc sg13_hv_pmos w=36u l=0.4u ng=4
xp2 out pgb vcc vcc sg13_hv_pmos w=36u l=0.4u ng=4
.ends levelshift
