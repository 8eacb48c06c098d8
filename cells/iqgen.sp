* Two-section RC polyphase quadrature network, driven differentially
.subckt iqgen inp inn ip in qp qn gnd

* The 0 and 90 degree inputs are tied to inp, the 180 and 270 degree inputs to inn.
* With that drive I and Q stay equal in amplitude at every frequency, and the
* quadrature error is 2 atan of the product of (1 - w R C)/(1 + w R C) over the two
* sections. It depends on the two RC products alone. Loads that are equal on the
* four taps (modulator bases, detector cells, shunt coils) drop out of it, and a
* common shift of R or C only slides the error curve along frequency. The poles sit
* at 111.5 and 78.4 GHz, which spreads the error evenly over 90 to 100 GHz with RC
* moving from 0.83 to 1.19 times nominal (fast_cold to slow corners).

* section 1, 50 ohm and 28.6 fF (111.5 GHz)
xr1a m0 inp gnd rppd w=8u l=1.27u
xc1a m0 inn cap_cmim w=4.31u l=4.31u
xr1b m1 inp gnd rppd w=8u l=1.27u
xc1b m1 inp cap_cmim w=4.31u l=4.31u
xr1c m2 inn gnd rppd w=8u l=1.27u
xc1c m2 inp cap_cmim w=4.31u l=4.31u
xr1d m3 inn gnd rppd w=8u l=1.27u
xc1d m3 inn cap_cmim w=4.31u l=4.31u

* section 2, 77 ohm and 26.4 fF (78.4 GHz)
xr2a ip m0 gnd rppd w=8u l=2.1u
xc2a ip m3 cap_cmim w=4.14u l=4.14u
xr2b qp m1 gnd rppd w=8u l=2.1u
xc2b qp m0 cap_cmim w=4.14u l=4.14u
xr2c in m2 gnd rppd w=8u l=2.1u
xc2c in m1 cap_cmim w=4.14u l=4.14u
xr2d qn m3 gnd rppd w=8u l=2.1u
xc2d qn m2 cap_cmim w=4.14u l=4.14u

* Shunt coils across opposite phases tune out the node capacitance. They load all
* four phases alike, so they set the gain and leave the quadrature alone.
xlm02 m0 m2 coil l=80p
xlm13 m1 m3 coil l=80p
xlshi ip in coil l=50p
xlshq qp qn coil l=50p

* wire loads
xcwinp inp gnd cparasitic c=4f
xcwinn inn gnd cparasitic c=4f
xcwm0 m0 gnd cparasitic c=2f
xcwm1 m1 gnd cparasitic c=2f
xcwm2 m2 gnd cparasitic c=2f
xcwm3 m3 gnd cparasitic c=2f
xcwip ip gnd cparasitic c=3f
xcwin in gnd cparasitic c=3f
xcwqp qp gnd cparasitic c=3f
xcwqn qn gnd cparasitic c=3f
.ends iqgen
