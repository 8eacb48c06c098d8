* Quadrature all-pass I/Q network, two first-order RC lattices (not used by the product)
.subckt iqgen_allpass inp inn ip in qp qn gnd

* Each lattice gives H = (1 - s tau)/(1 + s tau), with tau near (1 + sqrt 2)/w0 for I
* and (sqrt 2 - 1)/w0 for Q, so Q leads I by 90 degrees over the band. The taps carry
* about 90 fF each of base load, more than the lattice capacitors, so each branch was
* sized with that load in it. The I taps take extra MIM and the Q taps a shunt
* resistor. All values were fitted against the modulator's tap admittance at the
* four corners.
*
* Against the product's polyphase, schematic, with three code pairs and 0 or 13 fF
* of reference load: iq_quadrature 2.50 deg (slow_cold), iq_balance 0.397 dB
* (slow_hot), both met at every corner (iqgen bench). The price is the gain. The lna
* bench gives iq_node_gain_db of -7.90 dB at slow_hot and -3.45 dB at typical
* (1.47 and 6.40 dB for the polyphase), and the states and noise benches at
* slow_hot give a mean gain of -7.50 dB and a noise figure of 13.35 dB (2.05 and
* 8.16 dB for the polyphase). The Q lattice is 7.3 ohm, so the two branches load
* the balun secondary far harder than the polyphase does.

* input tuning
xlin inp inn coil l=31.8p

* I lattice, 13.2 ohm and 229 fF
xrip ip inp gnd rppd w=20u l=0.745u
xcip ip inn cap_cmim w=12.28u l=12.28u
xrin in inn gnd rppd w=20u l=0.745u
xcin in inp cap_cmim w=12.28u l=12.28u

* Q lattice, 7.3 ohm and 61 fF
xrqp qp inp gnd rppd w=40u l=0.86u
xcqp qp inn cap_cmim w=6.32u l=6.32u
xrqn qn inn gnd rppd w=40u l=0.86u
xcqn qn inp cap_cmim w=6.32u l=6.32u

* tap loading
xrsq qp qn gnd rppd w=10u l=1.01u
xcpip ip gnd cap_cmim w=6.6u l=6.6u
xcpin in gnd cap_cmim w=6.6u l=6.6u

* wire loads
xcwinp inp gnd cparasitic c=4f
xcwinn inn gnd cparasitic c=4f
xcwip ip gnd cparasitic c=3f
xcwin in gnd cparasitic c=3f
xcwqp qp gnd cparasitic c=3f
xcwqn qn gnd cparasitic c=3f
.ends iqgen_allpass
