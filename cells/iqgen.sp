* Lumped quadrature all-pass I/Q network, 75 ohm, centred at 94 GHz
.subckt iqgen inp inn ip in qp qn gnd

* Each output node sees Ya from its own input side and Yb from the other side.
* I: Ya = Ga || L, Yb = Gb || C.  Q: Ya = Ga || C, Yb = Gb || L.
* Ga = 0.854 G, Gb = 0.146 G and |B| = 0.354 G with G = 1/75 ohm. Both I and Q nodes then
* have the same Ya + Yb at every frequency, so any load that is equal on the I and Q nodes
* (the constant-current modulator bases) cancels from the I/Q ratio, and so do its
* corner and band shifts. The coil loss (about G/240) is taken out of the resistor that
* sits beside it.

* I outputs, -45 degrees
xraip inp ip gnd rppd w=4u l=1.15u
xlaip inp ip coil l=356p
xrbip inn ip gnd rppd w=1u l=1.72u
xcbip inn ip cap_cmim w=2.26u l=2.26u
xrain inn in gnd rppd w=4u l=1.15u
xlain inn in coil l=356p
xrbin inp in gnd rppd w=1u l=1.72u
xcbin inp in cap_cmim w=2.26u l=2.26u

* Q outputs, +45 degrees
xraqp inp qp gnd rppd w=4u l=1.11u
xcaqp inp qp cap_cmim w=2.26u l=2.26u
xrbqp inn qp gnd rppd w=1u l=2.22u
xlbqp inn qp coil l=356p
xraqn inn qn gnd rppd w=4u l=1.11u
xcaqn inn qn cap_cmim w=2.26u l=2.26u
xrbqn inp qn gnd rppd w=1u l=2.22u
xlbqn inp qn coil l=356p

* shunt coils tune out the quad base capacitance (about 65 fF a node)
xlshi ip in coil l=88p
xlshq qp qn coil l=88p

* wire loads
xcwinp inp gnd cparasitic c=4f
xcwinn inn gnd cparasitic c=4f
xcwip ip gnd cparasitic c=3f
xcwin in gnd cparasitic c=3f
xcwqp qp gnd cparasitic c=3f
xcwqn qn gnd cparasitic c=3f
.ends iqgen
