* Two-section RC polyphase quadrature network, driven differentially
.subckt iqgen inp inn ip in qp qn gnd

* The 0 and 90 degree inputs are tied to inp, the 180 and 270 degree inputs to inn.
* With that drive I and Q stay equal in amplitude at every frequency, and the
* quadrature error is 2 atan of the product of (1 - w R C)/(1 + w R C) over the two
* sections. It depends on the two RC products alone. Loads that are equal on the
* four taps (modulator bases, detector cells, shunt coils) drop out of it, and a
* common shift of R or C only slides the error curve along frequency.
*
* The I and Q taps are loaded alike only when the two codes are equal. At I = 3 and
* Q = 7 the two axes' base admittances differ by about 5 percent, and the 50 and 77
* ohm sections of the first network turned that into 5.9 degrees and 0.60 dB
* (iqgen bench, typical, schematic). The sections are therefore built at 25 and 30
* ohm, where the worst pair gives 2.74 degrees at typical and 0.35 dB at fast_cold.
* The poles sit at 106.6 and 74.4 GHz.

* section 1, 24.7 ohm and 60.5 fF
xr1a m0 inp gnd rppd w=10u l=0.68u
xc1a m0 inn cap_cmim w=6.3u l=6.3u
xr1b m1 inp gnd rppd w=10u l=0.68u
xc1b m1 inp cap_cmim w=6.3u l=6.3u
xr1c m2 inn gnd rppd w=10u l=0.68u
xc1c m2 inp cap_cmim w=6.3u l=6.3u
xr1d m3 inn gnd rppd w=10u l=0.68u
xc1d m3 inn cap_cmim w=6.3u l=6.3u

* section 2, 30.4 ohm and 70.4 fF
xr2a ip m0 gnd rppd w=10u l=0.9u
xc2a ip m3 cap_cmim w=6.79u l=6.79u
xr2b qp m1 gnd rppd w=10u l=0.9u
xc2b qp m0 cap_cmim w=6.79u l=6.79u
xr2c in m2 gnd rppd w=10u l=0.9u
xc2c in m1 cap_cmim w=6.79u l=6.79u
xr2d qn m3 gnd rppd w=10u l=0.9u
xc2d qn m2 cap_cmim w=6.79u l=6.79u

* Shunt coils across opposite phases tune out the node capacitance. They load all
* four phases alike, so they set the gain and leave the quadrature alone.
xlm02 m0 m2 coil l=47p
xlm13 m1 m3 coil l=47p
xlshi ip in coil l=49p
xlshq qp qn coil l=49p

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
