Cupel datasheet
===============

Cupel is a 4-bit active phase shifter with a low-noise input stage for one
receive channel of a 90 to 100 GHz phased array, built on IHP SG13G2 npn13G2
HBTs. A two-stage cascode LNA drives a lumped transformer balun, and a
two-section RC polyphase network splits the signal into I and Q. A Gilbert-cell
vector modulator weights I and Q with signed 3-bit tail currents and sums them
into a 100 ohm differential load, which sets 16 phase states 22.5 degrees
apart. Each DAC steers its bit currents either to the signal quad or to a dump
pair on the same bases, so the I/Q network sees the same load in every state.

A squaring detector on the output lets a production tester check every state
at DC, without a W-band network analyser. Two reference cells, built like a
modulator axis on the network's I and Q taps, add a known vector to the output,
and the detector reads the output power. The control block ``cupel_ctrl``
decodes the 4-bit state into DAC codes and sequences the test mode.

Block diagram
-------------

::

   rfin --[LNA: CE-CB x2]--[balun]--[I/Q RC polyphase]--+--I--[I quad A, B + dump]--+
    50 ohm                                              +--Q--[Q quad A, B + dump]--+--> outp/outn (100 ohm)
                                                        +--taps--[reference cells]--+    |
                                                                                         |
                  detp/detn <--[RC filter]<--[AC-coupled squarer, common-mode replica]<--+

   iref (PTAT) --> bias mirrors

   i_mag, i_neg, q_mag, q_neg --> level shifters to vcc --> [DAC I] [DAC Q]
                                        sg13_hv unit cells, current steering, sign switches
   refsel[1:0] --> kit gates --> level shifters to vcc --> reference-cell steering
   det_en --> kit inverter --> detector and reference-tail bias

   clk, rst_n, state[3:0], test_en, quadrants --> [cupel_ctrl] --> DAC bits, det_en, reading[4:0], done

The vector-modulator core (both quads with their dump pairs and both DACs) is
drawn in common centroid. The LNA, balun, I/Q network, output coils, detector
and level shifters are schematics, and ``cupel_ctrl`` is RTL.

Normal operation
----------------

In normal mode ``test_en`` is low, so ``det_en`` is low and the detector and
both reference tails are off. ``cupel_ctrl`` samples ``state[3:0]`` at each
rising edge of ``clk`` and drives the registered DAC bits from its code table.
Each code is a signed magnitude (``i_mag`` with ``i_neg``, ``q_mag`` with
``q_neg``). The codes were chosen from a simulated map of the whole circuit
at every signed (I, Q) code pair at the typical corner (``make codemap``),
because a bipolar pair's transconductance is not proportional to its current
and the I and Q quads do not superpose exactly. State k has a nominal phase of
k times 22.5 degrees.

.. list-table:: Code table of ``cupel_ctrl``
   :header-rows: 1
   :stub-columns: 1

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
   * - I code
     - +7
     - +7
     - +4
     - +2
     - 0
     - -2
     - -4
     - -6
     - -7
     - -7
     - -4
     - -2
     - 0
     - +2
     - +4
     - +7
   * - Q code
     - 0
     - +2
     - +4
     - +6
     - +7
     - +7
     - +4
     - +2
     - 0
     - -2
     - -4
     - -6
     - -7
     - -7
     - -4
     - -2

The normal-mode rows (``states``, ``noise``, ``function`` and ``drive``
benches) are taken with ``det_en`` low and ``refsel`` at 00. The reference
cells' idle pairs stay on the taps and the outputs in either mode, so their
capacitance is part of every normal-mode figure.

Pins
----

.. list-table:: Pins of ``cupel``
   :header-rows: 1
   :widths: 25 10 12 53

   * - Pin
     - Direction
     - Level
     - Function
   * - ``rfin``
     - in
     - RF
     - 50 ohm single-ended input, DC blocked inside
   * - ``outp``, ``outn``
     - out
     - RF
     - differential output into 100 ohm, DC at vcc through the output coils
   * - ``detp``, ``detn``
     - out
     - DC
     - detector output, valid while ``det_en`` is high
   * - ``iref``
     - in
     - bias
     - 100 uA at 27 C, PTAT, from the chip's bias generator
   * - ``i_mag[2:0]``, ``i_neg``, ``q_mag[2:0]``, ``q_neg``
     - in
     - vddd logic
     - DAC magnitudes and signs. Each pin is a level shifter's input, 128 um
       of gate (128 fF at typical). It needs the drive of an ``sg13g2_buf_16``
       over at most about 50 um of route, which ``cupel_ctrl``'s port buffers
       give it.
   * - ``refsel[1:0]``
     - in
     - vddd logic
     - detector reference: 00 off, 01 from I, 10 from Q, 11 acts as 00
   * - ``det_en``
     - in
     - vddd logic
     - detector and reference-cell bias; the input of an ``sg13g2_inv_1``
       (2.9 fF)
   * - ``vcc``
     - supply
     -
     - 2.375 to 2.625 V
   * - ``vddd``
     - supply
     -
     - 1.08 to 1.32 V, logic and level-shifter inputs
   * - ``gnd``
     - supply
     -
     - ground

.. list-table:: Pins of ``cupel_ctrl`` (1.2 V standard cells)
   :header-rows: 1
   :widths: 25 10 65

   * - Pin
     - Direction
     - Function
   * - ``clk``
     - in
     - 500 MHz clock, one test-mode reading per period
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``state[3:0]``
     - in
     - phase state in normal mode
   * - ``test_en``
     - in
     - test mode; ``det_en`` follows it at once
   * - ``quadrants``
     - in
     - with ``test_en``, read states 1, 5, 9 and 13 instead of all 16; taken when the sequence starts
   * - ``i_mag[2:0]``, ``i_neg``, ``q_mag[2:0]``, ``q_neg``
     - out
     - registered DAC bits, to the ``cupel`` pins of the same names
   * - ``det_en``
     - out
     - to the ``cupel`` pin ``det_en``
   * - ``reading[4:0]``
     - out
     - index of the reading held in the current period, 31 when none
   * - ``done``
     - out
     - high once the last reading is over, with both codes at zero

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vcc
     - 2.375
     - 2.5
     - 2.625
     - V
   * - vddd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - iref (PTAT, scales with absolute temperature)
     -
     - 100 at 27 C
     -
     - uA
   * - Frequency
     - 90
     - 94
     - 100
     - GHz
   * - Source impedance at ``rfin``
     -
     - 50
     -
     - ohm
   * - Load between ``outp`` and ``outn``
     -
     - 100
     -
     - ohm
   * - ``clk``
     -
     - 500
     -
     - MHz

Every row is checked at four corners. The slow corners carry the minimum
supplies and the fast corner the maximum. The kit's corner of resistors,
capacitors and HBTs follows the process corner.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors, HBTs
     - vcc
     - vddd
     - Temperature
   * - typical
     - tt
     - typical
     - 2.5 V
     - 1.2 V
     - 27 C
   * - slow_hot
     - ss
     - wcs
     - 2.375 V
     - 1.08 V
     - 85 C
   * - slow_cold
     - ss
     - wcs
     - 2.375 V
     - 1.08 V
     - -40 C
   * - fast_cold
     - ff
     - bcs
     - 2.625 V
     - 1.32 V
     - -40 C

Rows where matching matters also run fixed-seed mismatch samples at every
corner, five for the ``states`` and ``noise`` rows and three for the test-mode
rows. Three other crossings of process, supply and temperature were run once
outside CI with each block's shortest bench and nominal devices, and no row
was missed there (see "Crossed corners").

Results
-------

Every result below comes from the |run|, which ran ``signoff run`` on the
whole circuit (verdict |verdict_cupel|) and on the drawn core alone (verdict
|verdict_vmcore|). Only PASS is signed off, and OPEN means that every check
that failed stands on the pending list. The tables are generated from that
run's reports by ``doc/datasheet.py`` and are not edited by hand. Each result
is the worst over the corners and mismatch samples that its row asks for, and
the corner and sample columns say where it occurred. The range gives the least
and the greatest figure over all of the row's runs, and "nominal" means a run
without mismatch.

The view column says what was simulated. It follows the bench that makes the
row's figure:

- ``model`` rows come from the model bench, on the Verilog-A model.
- ``logic`` rows come from the Icarus benches of ``cupel_ctrl``, on its RTL.
- ``flow`` rows come from the OpenROAD flow, on its routed layout.
- Every other bench simulates circuits. Its rows are "extracted core" when the
  bench contains ``vmcore``, the one cell that the configuration gives an
  extracted netlist, and the run read that netlist. The cell list that signoff
  leaves in each run folder marks such a cell "extracted by the project". All
  other blocks are then schematics with estimated wire loads. A bench that
  contains no drawn cell (the LNA's stability bench and the level-shifter
  bench) gives "schematic".

Note that signoff's own table for the whole circuit says "on the schematic"
for every circuit row. The cell lists of the runs show that those benches read
the extracted core.

A row that is not met is shown as such, with its best figure and the reason
on the pending list. Rows of the Verilog-A model and of the OpenROAD flow are
shown as not yet run until a run holds their benches. Every bench feeds vcc
and vddd through 100 pH and 0.3 ohm of supply route, and heats every HBT by its
own dissipation: each npn13G2 keeps ``selft=0`` and takes a ``dtemp`` of its
dissipation times its thermal resistance, iterated to 0.2 K (the static
electrothermal point, design failure "Self-heating in every bench"). A
transient takes the point of its operating point. Noise figures come from
``.noise`` at 94 GHz with a 290 K source.

.. include:: results.rst

Plots
-----

Every plot is made by ``doc/datasheet.py`` from the data files of the |run|.
All come from whole-circuit benches, on the extracted core with every other
block as its schematic.

.. figure:: plots/states_gain_phase.png

   Gain and phase from state 0 of the 16 states over the band (``states``
   bench, typical, mismatch sample 1).

.. figure:: plots/states_rms_errors.png

   rms phase error and rms gain error of the 16 states against frequency
   (``states`` bench, each corner's mismatch sample 1). The rows take the
   worst frequency.

.. figure:: plots/noise_states.png

   Noise figure of each state at 94 GHz (``noise`` bench, each corner's
   mismatch sample 1). The row bounds the mean over the states.

.. figure:: plots/drive.png

   Gain and phase shift at 94 GHz against available input power (``drive``
   bench, typical, one transient per level). The phase shift is taken from
   the lowest level.

.. figure:: plots/testmode_phases.png

   Test-mode phases recovered with the bias fit (``cupel.recover``) against
   AC phases for states 1, 5, 9 and 13, relative to state 1 (``testmode``
   bench, every corner and mismatch sample).
   The right panel shows each state's difference.

Model records
-------------

Sweeps too long for CI run on the Verilog-A model, fitted at the same corner
by the ``model`` bench. ``make model-drive`` steps the 16 states through ten
input levels at 94 GHz. At typical (run of commit b36c26c, model) it gave:

.. list-table:: Verilog-A model against input power, typical, 94 GHz
   :header-rows: 1

   * - Input (dBm)
     - Mean gain (dB)
     - rms phase error (deg)
     - rms gain error (dB)
     - State 2 phase shift (deg)
   * - -45
     - 9.58
     - 2.52
     - 0.21
     - 0.00
   * - -36
     - 9.45
     - 2.50
     - 0.19
     - 0.22
   * - -30
     - 9.03
     - 2.71
     - 0.16
     - 0.86
   * - -27
     - 8.52
     - 3.22
     - 0.12
     - 1.52
   * - -24
     - 7.65
     - 4.16
     - 0.09
     - 2.43
   * - -20
     - 5.67
     - 5.74
     - 0.16
     - 3.95

The model's input P1dB comes out at -27.3 dBm, against -23.7 dBm from the
transistors' ``drive`` bench. Its compression is a tanh with a knee fitted to
the quads' DC transfer and has no LNA term, and the DC knee overstates the
compression at 94 GHz, so this record is pessimistic and the ``drive`` row
stands. The model's 16-state test mode at every corner is part of the
``model`` bench in CI (the plot above).

Test mode
---------

In test mode the detector reads the output power while each reference in
turn adds its vector, and each state's phase is recovered at DC from three
runs of the reading sequence. ``cupel_ctrl`` sequences the codes and the
tester supplies the RF tone, ``refsel`` and the clock, and reads ``detp -
detn``.

.. list-table:: Test-mode conditions
   :header-rows: 1
   :widths: 45 55

   * - Item
     - Value
   * - RF input
     - 94 GHz tone at about -42 dBm available from 50 ohm, the level that
       the ``testmode`` bench drives
   * - Output
     - ``outp`` and ``outn`` loaded with 100 ohm differential
   * - ``clk``
     - 500 MHz, so each reading lasts 2 ns
   * - ``det_en`` high before the sequence starts
     - at least 20 ns
   * - Reading window
     - the mean of ``detp - detn`` over the last 0.4 ns of the reading's
       period
   * - Readings in each sequence
     - both codes at zero, then one per state (4 with ``quadrants`` high,
       16 with it low), then both codes at zero again

The 20 ns are needed because with ``det_en`` high each reference HBT
dissipates about 1.4 mW and warms by about 16 K with a 5 ns time constant (a
hand estimate from the power budget of the architecture). The CI benches hold
``test_en`` high through reset, so they start with the detector biased and at
its operating point's temperature. ``make testmode-warming`` runs this
procedure with the kit's own self-heating (``selft=1``) on every HBT and the
sequence begun 20 ns after ``test_en`` rises, as a record outside CI.

A tester runs this procedure:

1. Apply the supplies, ``iref`` and the RF tone, and hold ``rst_n`` low.
2. Set ``test_en`` high and ``quadrants`` as wanted. ``det_en`` follows
   ``test_en`` at once, and the reset holds the sequencer at its start.
3. Set ``refsel`` to 00 (reference off) and wait until ``det_en`` has been
   high for at least 20 ns.
4. Release ``rst_n``. The sequencer waits two periods, and the first reading
   starts at the third rising ``clk`` edge after the release.
   ``reading[4:0]`` gives the index of the reading being held: 0 for the
   first zero-code reading, k for the k-th state read, N + 1 for the last
   zero-code reading (N states), and 31 outside the sequence. Record
   ``D_off,k`` for each index k. ``done`` rises after the last zero-code
   reading.
5. Pull ``rst_n`` low again, keeping ``test_en`` high so that ``det_en`` stays
   high, and repeat steps 3 and 4 with ``refsel`` at 01 (``D_I,k``) and 10
   (``D_Q,k``).

The recovery follows the architecture's section "Test mode". For state k,

.. math::

   x_k = (D_{I,k} - D_{I,0}) - (D_{off,k} - D_{off,0})

   y_k = (D_{Q,k} - D_{Q,0}) - (D_{off,k} - D_{off,0})

Subtracting the zero-code readings and the reference-off run cancels the
modulator's zero-code feedthrough and the detector's offset, which leaves the
cross term of the state's vector with each reference. Each cross term is then
divided by the square root of its reference-alone power,

.. math::

   x'_k = \frac{x_k}{\sqrt{D_{I,0} - D_{off,0}}}, \qquad
   y'_k = \frac{y_k}{\sqrt{D_{Q,0} - D_{off,0}}}

and the state's phase is

.. math::

   \varphi_k = \operatorname{atan2}(y'_k, x'_k) - \operatorname{atan2}(y'_1, x'_1)

so every phase is taken relative to the first state read. With ``quadrants``
high the four states are 1, 5, 9 and 13, which ideally read 0, 90, 180 and 270
degrees.

The project's recovery (``cupel.recover``), which the ``testmode_phase`` row
uses, adds one step. Without it the formulas above miss the row's 6 degrees
rms: over the twelve test-mode runs of the |run| (schematic blocks with the
extracted core, every corner with three mismatch samples) they give 3.1 to 16.1
degrees, above 6 in seven runs and at every corner, worst at slow_hot, mismatch
sample 1, where the fitted recovery gives 3.3. The phases must therefore be
taken with this fitted recovery. Turning a reference tail on loads the output
slightly, so each cross term gains a small share of the state's own reading
:math:`m_k = D_{off,k} - D_{off,0}`. The recovery takes a share :math:`e_I` and
:math:`e_Q` for each reference, scales each state's corrected cross terms by
the root of its own reading,

.. math::

   x''_k = \frac{x_k - e_I m_k}{\sqrt{(D_{I,0} - D_{off,0})\, m_k}}, \qquad
   y''_k = \frac{y_k - e_Q m_k}{\sqrt{(D_{Q,0} - D_{off,0})\, m_k}}

and chooses :math:`e_I`, :math:`e_Q` and a radius :math:`r` that minimise
:math:`\sum_k \left(\sqrt{(x''_k)^2 + (y''_k)^2} - r\right)^2`, so that the
corrected points lie on one circle. The phases are then taken from
:math:`x''_k` and :math:`y''_k` by the atan2 above. With four states the fit
of three unknowns leaves one degree of freedom, so it can take up part of a
real error. The ``testmode`` bench therefore also prints the unfitted figure
(``phase_rms_unfitted_deg``; see the design failure "Test-mode levels and
drift").

The last zero-code reading should equal the first. The row
``testmode_zero_drift`` bounds their difference. Where the results show it not
met, the readings at that corner may still be settling when their window
opens, and the reason given with the row says what is known.

Area and power
--------------

The drawn vector-modulator core measures |core_area| (drawn layout, from the
LVS check of the core alone in the |run|). ``cupel_ctrl``, routed by the
``flow`` bench of the same run, has 2720 um2 of standard cells at 24 percent
utilisation on a die of 143.5 um by 143.5 um (20,597 um2), from the flow's own
report. The LNA, balun, I/Q network, output coils, detector and level shifters
are not drawn, so the area of the whole block is not known.

The supply power is |supply_power| at the typical corner with the detector
off, summed over both supplies (row ``supply_power``, a transient of the
``function`` bench on the extracted core with schematic blocks, in the
|run|). Test mode takes more,
because the detector and the two reference tails are on. The architecture
estimates 4 to 6 mA by hand, and no bench measures it.

Layout of the core
------------------

.. figure:: plots/vmcore.png

   The drawn vector-modulator core, both quads with their dump pairs and both
   DACs in common centroid, as drawn by ``layout/vmcore.py``.
