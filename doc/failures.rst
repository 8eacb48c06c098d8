Design failures
===============

Each entry is a failure met while building Cupel, with its cause and the fix
that was taken. Figures are from schematic simulations at the typical corner
unless a corner is named.

Code table from a linear DAC
----------------------------

The first code table assumed that a pair's transconductance follows its tail
current. It does not, because emitter resistance, high injection and rb Cpi
compress it, and at 94 GHz code 3 gave 0.52 of code 7 in ``gtable``. With
binary weights (4, 2, 1) and the first table the core gave 5.6 degrees rms
and 0.46 dB, and with weights of 4.3, 1.8 and 0.9 still 4.0 degrees.

A prediction from g(c) alone with an ideal I/Q split promised 1.4 degrees,
but superposition between the I and Q quads fails by about 2 degrees and 4
percent through the network's input. The table was therefore chosen from the
simulated map of all 225 (I, Q) code pairs, with the weights at 4.3, 1.8 and
0.9 units. State 0 now sits at (+7, +1), so every state lies 11.25 degrees
from an axis. The core then gave 1.49 degrees and 0.18 dB.

.. list-table::
   :header-rows: 1

   * - State
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - I code, first
     - +7
     - +7
     - +5
     - +3
     - 0
     - -3
     - -5
     - -7
     - -7
     - -7
     - -5
     - -3
     - 0
     - +3
     - +5
     - +7
   * - Q code, first
     - 0
     - +3
     - +5
     - +7
     - +7
     - +7
     - +5
     - +3
     - 0
     - -3
     - -5
     - -7
     - -7
     - -7
     - -5
     - -3
   * - I code, chosen
     - +7
     - +5
     - +3
     - +1
     - -1
     - -4
     - -6
     - -7
     - -7
     - -5
     - -3
     - -1
     - +1
     - +4
     - +6
     - +7
   * - Q code, chosen
     - +1
     - +4
     - +6
     - +7
     - +7
     - +5
     - +3
     - +1
     - -1
     - -4
     - -6
     - -7
     - -7
     - -5
     - -3
     - -1

Sign switch drop
----------------

The sign commutator at 120 um dropped 0.196 V at 5 mA against the 0.1 V of
the DC budget. It was widened to 200 um, which drops 0.145 V, and the current
source still has 0.78 V of Vds.

Common-mode negative resistance at the quad bases
-------------------------------------------------

With a lossless base feed the quad bases' common mode showed -25 ohm at
1.2 GHz and stayed negative up to 10.6 GHz, where it is capacitive. A feed
inductance of about 1 nH could resonate with it. A 55 ohm rppd was put in
series with the ``vb`` port, which keeps the real part above 50 ohm from 1 to
400 GHz and costs under 1 mV of base-current drop.

Level shifter polarity and speed
--------------------------------

The first level shifter netlist inverted its input, which was caught on
reading and fixed. It is still too slow: 1.13 to 1.15 ns against 0.5 ns, set
by the latch's pull-up through a weak hv PMOS, the hv input inverter at 1.08 V
and two driver stages into the 200 um sign-switch gate. Upsizing made it
worse. This stays open on the pending list.

I/Q network at the corners
--------------------------

The network balances I and Q admittances so that any load equal on both
nodes, such as the constant-current quad bases, drops out of the I/Q ratio.
Quadrature then depends on the rppd and MIM product, which moves by +21 and
-19 percent at the wcs and bcs corners while the coils stay fixed. The
network meets 1.8 degrees at typical but gives 5.6 degrees at fast_cold and
8.1 degrees at slow_hot. This stays open for the corner work.

Detector settling
-----------------

The first detector settled in 745 ps against the 1.6 ns that a reading
allows before its window, with most of it from the squarer base current
rising with signal across 10 kohm base resistors. The resistors went to
2 kohm, a capacitor on the load node was removed, and the filter capacitor
went from 19 to 12 fF after the wire loads were added. It now settles in
393 ps.

Detector enable switch
----------------------

The detector's hv PMOS enable switch dropped 0.7 V at 50 uA at 4 um, which
left the mirror no headroom at 2.375 V. It was widened to 10 um.

Icarus unknown check
--------------------

The logic bench first used ``$isunknown`` on a 15-bit concatenation, which
Icarus 13 returned as 1 for known values, so every check failed. It now
compares a reduction XOR with ``1'bx``.
