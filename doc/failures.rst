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

Level shifter, third cut
------------------------

The third level shifter has 8 PSP devices where the second had 16: one
thin-oxide input inverter on vddd whose NMOS is also a latch pull-down, a
second thin-oxide pull-down, both behind hv NMOS cascodes, and a cross-coupled
hv PMOS latch whose gates sit on the near end of about 350 ohm from each
pull-down, so the rising output starts with the falling one. It takes 0.42 ns
at slow_hot with vcc at both ends of its range (``levelshift`` bench). Its
first cascode bias was a resistive divider from vcc, which made the whole
circuit's operating point fail: gmin stepping pulled the high-impedance
cascode gate to ground, every latch sat at its symmetric point and all of them
flipped together later in the stepping. A diode-connected hv PMOS over a
148 kohm rhigh holds the cascode gate from the first step. The reference
selects, which switch no 200 um gate, use a static 6-device shifter.

Level shifter, second cut
-------------------------

The second level shifter drives both latch pull-downs from kit inverters on
vddd, because an hv inverter on vddd has almost no pull-up at 1.08 V and
-40 C. It reaches 0.59 ns at typical and 0.74 to 0.85 ns at the slow corners,
about twice as fast as the first cut but still over 0.5 ns. The latch's rising
node is the limit, since its pull-up must stay weak for the pull-down to win at
vcc 2.625 V. Several variants were tried and dropped: an hv NMOS with its
source on the input (would not flip back at slow_cold, 355 uA static), one
output inverter per side without predrivers (0.94 to 1.4 ns), pulsed and
self-cutoff pull-ups (0.94 to 1.5 ns), vddd-gated PMOS in series with the
pull-ups (0.88 ns or worse) and MIM coupling into the latch (0.84 to 1.1 ns).
Halving the sign-switch load only took slow_cold from 0.74 to 0.70 ns.

Transient accuracy at 94 GHz
----------------------------

The trapezoidal rule warps frequency by the step size, so the absolute phase of
a 94 GHz output moved by about 15 degrees between 0.25 ps and 1 ps steps. The
phase between two states moved by only 0.1 degree, and every transient figure
here is relative, so the benches use a 1 ps maximum step.

Two ways to take fewer timepoints failed. Overriding XSPICE's trtol of 1 with
``xtrtol=7`` let the step size wander through the run, and the function bench
at typical fell from 16 to 14 states with up to 10 percent of the output left
unexplained by the 94 GHz fit. Larger values stopped with "timestep too small"
at the first state change. Both were dropped. A reltol of 3e-3 halves the
timepoints and moved the phase between two states by 0.4 degree, so the
transient benches use it.

Operators in ngspice control blocks
-----------------------------------

The test-mode bench first built the reading index with ``>`` in a ``let``, which
ngspice took as output redirection, so the first transient wrote a file named
``0.6)`` and no readings. The comparison is now written ``gt``. A parameter
named ``ac`` failed the same way, as an analysis keyword, and was renamed.

LNA tuning
----------

The first hand-picked LNA values peaked near 64 GHz and gave 16 dB at 94 GHz,
because the coils were too large. A bounded search over the matching values
then fixed it. Its first, unbounded run had pushed the interstage feed coil to
1.6 nH and S11 to -6.8 dB, so the search got bounds and a heavier weight on
S11. A 30 ohm cascode base resistor cost 1.4 dB of gain, and 15 ohm keeps mu
at 1.05.

The finished LNA still has a gain peak of about 21 dB near 28 GHz, where the
490 pH interstage feed coil resonates with the 580 fF coupling capacitor. The
interstage reflection product comes closest to 1 there (0.36 away). It is
stable at every corner but is left for the corner work.

fT table at low current
-----------------------

Extrapolated from h21, fT read about 16 GHz below roughly 50 uA per Nx,
where the collector-base feedthrough dominates h21. The table and its plot
start at 50 uA per Nx.

Co-simulation across analyses
-----------------------------

The first test-mode bench ran its three transients and four AC points in one
ngspice session, stepping the reference with ``alterparam`` and ``reset``. Only
the first transient worked. At every later analysis d_cosim reported
"mismatched XSPICE/co-simulator input counts: 8/0", because it cannot restart
Icarus, and the logic's outputs stayed still. The bench is now a command,
``cupel/testmode.py``, that runs each transient and each AC point as its own
ngspice run of the same netlist and seed, so every run sees the same mismatch
sample.

Start of the reading sequence
-----------------------------

The reading index reads 0 for a moment at the start of a transient, before the
logic's outputs settle, and the first recovery took that as the zero-code
reading. A 0 now counts only after the idle code 31 has been seen, and the
index in the middle of every period must match its period's number.

Detector in the whole circuit
-----------------------------

In its block bench the detector has 0.03 mV of offset and follows the square
law to 0.1 percent at 10 mV. In the whole circuit at typical it reads 9.8 mV
at the operating point and about 58 mV during the zero-code reading with the
reference off, once the -36 dBm input is running. With the reference on, the
zero-code reading falls by 7.8 mV (I) and 8.8 mV (Q) instead of rising by the
reference's own power, so the test-mode recovery cannot normalise and the
bench gives no figure. The readings also move by a few percent within the last
0.6 ns of a period. The cause is not found yet. This stays open on the pending
list.

Operating point of the whole circuit
------------------------------------

Once the new level shifter, LNA bias, reference cells and the extracted core
were in, ngspice's gmin and source stepping failed in some states and mismatch
samples, worst at slow_hot: in one sample 13 of 16 states of ``states`` found
no operating point. The stepping ended in NaN in the HBTs' self-heating (with
the kit's ``selft`` set to 0 on every HBT, as a diagnosis only, the same state
converged), after singular matrices at the floating tails of the idle pairs,
the LNA's cascode-bias diodes and PSP's internal nodes. Emitter ballast,
nodesets on the base and reference nodes, a larger gmin factor and more
stepping iterations did not help. KLU found more points than the default
solver but cannot run ``.noise``. A transient from ramped supplies
(``optran``) finds a point where the stepping fails, but it is the end of a
1 us transient, not the DC solution: two ways to the same state's point gave
output noise 5 percent apart, and after a failed stepping the transient starts
from its NaN and fails too, which lost two of five samples at slow_hot.

Three changes together found every point by gmin stepping, in every state
of the five mismatch samples at slow_hot, with no transient fallback (states
and noise, about 12 CPU minutes for the corner where the failing runs had taken
59). Self-heating was turned off (the kit's ``selft=0``) on the HBTs that
dissipate under about 1 mW: the modulator core (at most about 1 mW, in a dump
pair at slow_hot), the detector's squarer and the LNA's cascode-bias diodes.
This note first said that the kit leaves self-heating off below 1 mW. That is
wrong: the kit's npn13G2 has ``selft=1`` by default with no power threshold. A ``.nodeset`` on
iref (0.9 V), added for a resistor-biased cascode that is gone, was removed,
and the node shunt went from 10 fS to 1 nS (``rshunt=1e9``). The extraction cannot carry an
instance parameter, so ``layout/reduce.py --hbt selft=0`` adds it to the
extracted core's HBTs.

The HBTs above 1 mW kept their self-heating at first, and it failed again:
the detector's reference cells (1.3 to 1.5 mW each with det_en high) made one
of six test-mode runs at slow_hot and one of fifteen ``states`` runs fail, and
the LNA's amplifiers and references made two of three test-mode runs at
slow_cold fail. Self-heating is now off on every HBT. Leaving it out of a
full-code core device (a rise of about 10 K) moves its gm by about 3 percent
at the same current. In the LNA's own bench, which converges either way, it
moves the gain at 94 GHz by 0.14 to 0.43 dB and the noise figure by 0.06 to
0.2 dB over the four corners, both in the amplifier's favour with it off, the
stage current by 1 to 3 percent and mu not at all. The reference cells'
warming in test mode is not simulated and is on the pending list.

Even then, with 1 nS, gmin stepping failed in two states of one ``states``
sample and in two test-mode transients of one sample at slow_cold, and the
transient fallback took over. In the test-mode transients it handed over a
point with both supplies at 75 percent (vcc 1.78 V), part-way up its ramp, so
the readings drifted by 7 mV and the recovered phases were 71 degrees off;
nothing but the figure showed it. The fallback is now switched off in every
whole-circuit bench (and again after each ``reset``, which brings it back), so
an operating point that the stepping cannot find fails the run. A 10 nS shunt
(``rshunt=1e8``) let the stepping find the failing test-mode point directly,
as did KLU; against 1 nS it moved the gain by 0.02 dB and the noise figure by
0.002 dB, and the highest bias node (148 kohm) by 0.15 percent. With it, one
other ``states`` sample at slow_cold failed in two states; gmin steps of 2
instead of 10 (``gminfactor=2``) found them, and KLU did too, but ``.noise``
cannot run with KLU, so every deck takes the smaller steps. In the first
clean-clone CI run with these options one test-mode transient (slow_cold,
sample 3, reference from Q) still found no point. The test-mode bench, a
command, now runs a deck whose stepping fails once more with KLU, which solves
the same equations and found that point, and prints how many runs needed it
(``op_klu_runs``); the plain decks have no such second run.

I/Q network, second cut
-----------------------

The lumped all-pass network held its quadrature on coils against MIM and rppd,
which move apart with the corners. It was replaced by a two-section RC
polyphase network driven differentially: its quadrature error depends on the
two RC products alone, any load equal on the four taps drops out, and a common
shift of R or C only slides the error curve along frequency, so the poles
(111.5 and 78.4 GHz) spread it over the band for RC from 0.83 to 1.19 times
nominal. Shunt coils across opposite phases tune out the node capacitance and
set the gain, not the quadrature. The rows ``iq_quadrature`` (3 degrees) and
``iq_balance`` (0.4 dB) now gate at every corner, with and without the
reference cells' tap load.

LNA gain over the corners and mu
--------------------------------

The mean gain ran from 7.3 dB (slow_hot) to 30.7 dB (fast_cold), most of it in
the LNA, whose references ran at another current density than the amplifiers,
so their ratio moved with temperature and beta. The references now run at the
amplifiers' density with scaled base and emitter resistance, each amplifier
emitter has a bypassed resistor, and the output and interstage were retuned for
a small spread. The low mu (1.05 near 26 GHz at every corner) came from the
balun secondary's 1 ohm against the 50 ohm port, not from the amplifier; a
small series loss in the secondary lifts it over 1.15 at every corner.

Gain of the extracted core
--------------------------

The drawn core adds about 65 fF to each output node and its wiring to the
bases, so the chain's gain fell by about 6 dB against the schematic core: at
slow_hot the nominal mean gain went from 8.87 dB (schematic, ``states``
nominal) to 2.67 dB (extracted). Shortening the output coils from 60 to 50 pH
to retune for the extracted capacitance raised the nominal mean gain to
9.99 dB at typical, 3.35 dB at slow_hot and 15.34 dB at fast_cold, but widened
the spread above typical (fast_cold's worst sample went from 15.45 to
16.23 dB), and an earlier retune to 34 to 46 pH took the band's rms phase
error to 5.3 degrees. The coils stay at 60 pH; the mean gain row is met with
2.23 dB at slow_hot (sample 3, closing CI run). These figures had
self-heating on in the LNA, which made the gain 0.14 to 0.43 dB lower.

Mean gain spread
----------------

The project row ``mean_gain_spread`` bounds the mean gain at 6 dB above its
typical nominal value, 9.47 dB in the final circuit (extracted core,
self-heating off), so at 15.47 dB. fast_cold's nominal is 14.7 dB and mismatch
adds up to 0.9 dB, so its worst sample reads 15.58 dB (closing CI run). Three
attempts are recorded, each measured against the typical nominal of its own
circuit: the LNA rework above, which took the spread from 23 dB to 12 dB end
to end; a mirror of four times the area for the LNA's bias, which moved
fast_cold's worst sample from 15.45 to 15.44 dB against 15.27 (self-heating
on), so the LNA's PMOS mirror is not the mismatch that moves it; and 50 pH
output coils, which raised typical to 9.99 dB and fast_cold's worst sample to
16.23 dB, 6.2 dB over. The row stays on the pending list.

Test-mode levels and drift
--------------------------

The rebuilt reference path (reference cells built like a modulator axis and an
AC-coupled squarer against a common-mode replica) gives a figure at every
corner where the first one gave none. At the first drive, -52 dBm, the
extracted core's lower gain left the squarer 3 mV peak where 7 to 10 mV was
planned, the states read 0.07 mV on offsets of up to 100 mV from mismatch, and
the reference alone read under 0.01 mV. At -44 dBm the slow_hot readings, under
0.1 mV, were still settling from the 2 mV glitch that each code change puts on
the detector, and two of three samples came to 6.0 and 6.6 degrees. The drive
is now -42 dBm. On the circuit of that time (clean-clone CI run of commit
7ef9dbf: an ideal supply, no self-heating in the benches, an earlier core
drawing and ideal edges on the DAC pins) it gave a 9.6 mV peak at typical and
4.5 degrees in the worst sample (slow_hot, sample 3).

The recovery fits a bias per reference (the reference tail loads the output,
which adds a share of each state's own reading to the cross terms). On that
earlier circuit the fitted phases were within 1.1 to 4.5 degrees rms of AC and
the unfitted ones within 3.0 to 4.8 degrees. On the present circuit the
recovery without the fit gives 3.1 to 16.1 degrees, above the row's 6 in seven
of the twelve runs and at every corner (worst slow_hot, mismatch sample 1;
clean-clone CI run of commit ae176dd, schematic blocks with the extracted core,
static electrothermal point, bench supply route), so the phases are taken with
the fit (Cupel datasheet, section "Test mode"). With four states the fit of
three unknowns leaves one degree of freedom, so it can absorb a part of a real
error; the unfitted figure is printed beside it.

The last zero-code reading differs from the first. A drift common to the three
runs cancels from the cross terms and enters only through each state's own
reading, so the row ``testmode_zero_drift`` takes the mean state reading as its
scale, and the share of the I reference's own reading is printed beside it. At
-42 dBm on that earlier circuit it was 0.13 to 0.81 percent at typical,
slow_cold and fast_cold, and 8.3 and 10.4 percent in two of three samples at
slow_hot, the same two whose readings still moved by 14 to 18 percent inside
their windows. The glitches come with the code changes; the likely path, not
yet checked by a run, is the output's common-mode step at each change through
the squarer's mismatch (offsets of tens of mV), which would turn it into a
differential step. Three drive levels are recorded (-52, -44 and -42 dBm); the
row stays on the pending list.

Input P1dB
----------

The stretch row asks for an input P1dB of -25 dBm or more at typical. The
first LNA compressed at -26.4 dBm (``drive``, earlier CI run). The LNA rework
for the corner spread (references at the amplifiers' current density, bypassed
emitter resistors, retuned interstage and output) was the one attempt, and
without a change aimed at compression it gives -23.69 dBm (``drive``, closing
CI run, typical, schematic blocks with the extracted core).

Model fitted at one code
------------------------

The first Verilog-A model took the I/Q network's transfers with both quads at
code 5 and gave an rms phase error of 3.87 degrees at 94 GHz against 2.67 on
transistors (``model`` bench, typical). Each quad's base load follows its own
code, so its tap moves by up to 3.5 degrees and 6 percent between codes. The
front end is now run at every code, and the model carries a complex
tap-loading factor per code and axis. The difference fell to 0.15 degrees.

The same effect means that the network's quadrature does change a little with
the code: 87.3 degrees at (I 7, Q 3) and 94.0 degrees at (I 3, Q 7) against
90.6 at (I 5, Q 5), at typical. The ``iqgen`` rows load the network at code 5
only, so they do not show it; the ``states`` rows do, because they run every
state.

Model block runs
----------------

Three block runs of the model bench read wrong data at first. A string test
(``if $axis eq i``) in an ngspice control block selected no branch, so the Q
axis repeated the I axis and the references came out zero; the loops now
count with numbers. The detector's transient stopped at its first point,
because its sine source had a zero offset while its DC value was vdd, a 2.5 V
step at t = 0; the offset is now vdd. The square law then read 4.9 percent off
with the default truncation tolerance, and reads 0.008 percent with gear
integration at reltol 1e-6, at the same cost.

Model fits
----------

A second-order fit of the front end left 15 percent of error, because the
phase from the LNA to the taps turns by 93 degrees across the band. A
fourth-order denominator with third-order numerators, anchored at 94 GHz,
leaves 0.45 percent. The quad fit first showed 9.4 percent, which was code 0's
feedthrough measured against its own small size; errors are now taken as a
share of full scale (0.32 percent).

Model fault
-----------

The first planted slip for the model's phase row, one second-section resistor
of the I/Q network a decade long, moved the model row only to 4.8 degrees,
because the two-section network tolerates it. The planted slip is now the
shunt coil across the Q taps written as 500 pH for 50 pH, which moves the row
to 27 to 42 degrees at the four corners.

Model compression
-----------------

The model compresses each tap through a tanh whose knee is fitted from a DC
sweep of the I quad at each code, and has no LNA compression. At typical it
loses 2.07 dB at -24 dBm in state 2 where the transistors lose 0.89 dB, and its
input P1dB is -27.3 dBm (mean over states) against -23.7 dBm (``make
model-drive`` and ``drive``, typical). The DC knee overstates compression at
94 GHz. The model's power sweep is therefore a pessimistic record, and the
transistor ``drive`` bench stays the reference for P1dB.

Control logic at 500 MHz
------------------------

With the stock synthesis ``cupel_ctrl`` missed setup by 0.78 ns at the slow
Liberty corner (1.08 V, 125 C) with the 5 percent derate: -0.59 ns from
register to register and -0.78 ns from the inputs. The sequencer's next-state
chain (step, its next value, the reading index, the code-table index, the
table, then the zero-code multiplexer) reached ABC as carry chains and took
1.9 ns where about 1.3 ns is left after clock to output, setup and
uncertainty. Synthesis against the slow Liberty and a 1300 ps ABC target
both still gave -0.68 ns, and the repair settings alone gained about 0.08 ns.
The flow now collapses and rebalances the logic before mapping (the flow's
canonicalisation hook), maps with the area script, whose delay-driven mapper
and sizing gave 0.15 to 0.3 ns more on the collapsed logic, and repairs to
0.1 ns past zero. The slack went from -0.05 to +0.02, +0.05 and +0.14 ns
(``flow`` bench). The margin is thin; the lasting fix is in the RTL, which
could take the reading index and the table index from registers instead of
from the step's next value.

Reference cells' self-heating in test mode
------------------------------------------

At the time every bench ran with self-heating off (see "Operating point of the
whole circuit"). The reference cells dissipate 1.3 to 1.5 mW each in test mode,
so their warming was run on its own (``selft=1`` asked for in the twelve
reference HBTs, det_en raised with reset held, and the sequence begun 20 ns
later). ngspice shares ``selft`` between the npn13G2 instances of a netlist, so
every HBT listed before the reference cells heated too, and the figures below
are of a partly self-heated circuit, not of the reference cells alone. The nominal test-mode phase error came out at
1.76 degrees at typical and 3.37 degrees at slow_hot. A warm start with the
same self-heating (hand runs of the same decks) gave 2.23 and 4.09 degrees,
and with self-heating off the bench gives 0.23 and 0.29 degrees. The warm-up
is therefore long enough, and the error comes from the cells' steady
self-heating.

The readings show where. With the I reference selected, every state reading
falls by about 0.1 mV, 12 percent of the state's own reading, and the
reference-alone reading by 8 percent, while the Q reference moves them by 1 to
2 percent. The circuit is symmetric between the axes, but the operating point
is not: with the I reference selected the modulator's base bias (vb) and both
pairs of taps sit 1 mV lower than with the Q reference or none, repeatably, and
without self-heating they do not move. The bias fit takes out a part of it
(the fitted I bias goes from -2.7 to -12 percent). The cause of the asymmetry
has not been found yet. The test-mode row was then judged with self-heating off,
as every row was, and with it on the nominal figure at slow_hot was 4.09
degrees against 6; mismatch samples with it on were not run.

With every HBT at selft=0 and each device's dtemp taken from its own
dissipation (see "Self-heating in every bench"), the asymmetry is gone: at
typical, nominal, the fitted I and Q biases are -2.72 and -2.70 percent and the
test-mode error is 0.22 degrees (``testmode`` bench run by hand, schematic
blocks with the extracted core). The asymmetry was therefore an effect of the
shared ``selft``, which heated some devices and not others. ``make
testmode-warming`` now turns the kit's self-heating on in every HBT.

Self-heating in every bench
---------------------------

Every npn13G2 keeps ``selft=0``, and each bench heats every HBT by its own
``dtemp``: an operating point, each device's dissipation times its thermal
resistance (read back from the kit's card, 3.26 K/mW at Nx=4 and 11.35 K/mW at
Nx=1, over its area draw), and again until no dtemp moves by more than 0.2 K
(``cupel/thermal.py``). On one Nx=1 device this lands on the collector current
of ``selft=1`` within 0.01 percent. The kit's own ``selft=1`` is kept for
records only (``make selft``), because ngspice shares it between instances and
it failed the whole circuit's stepping before.

The first cut took two operating points in every state of the state loops,
which nearly doubled the states and noise benches. Each state's modulator
dtemps are now predicted from its codes (a pair's share of its axis's current
over its devices, at the Vce each had) and checked against the state's own
point, so after the first state every state of the typical run settled on the
first pass. In a transient the dtemps are those of its operating point, found
in a run of its own with the logic held in reset, because the co-simulated
logic allows one analysis a run.

Supply route and decoupling
---------------------------

With 50 pH and 0.3 ohm between an ideal source and vcc and no decoupling, the
LNA with its balun had mu of -0.13 at 80 GHz at fast_cold, because the
stage-1 load coil and the balun primary return their RF current through vcc.
Two 20 um MIM plates (1.2 pF) at each LNA supply end gave mu of -1.17 at
22 GHz with the same route, as the route rang against the small decoupling
where the LNA still has gain. One 30 um plate a site without a feed resistor
gave -1.17 at 27 GHz with 40 pH between the balun's supply end and its plates,
and one 10 um plate gave 1.12 at 25 pH of route. Each decoupling site now has
two 30 um ``cap_rfcmim`` plates on full-width feeds (about 6 pH together) and a
damped bank of 20 ohm in series with a 60 um MIM, and each LNA stage takes vcc
through 3.3 ohm of rppd. The stability bench first shared one vcc between its
two copies of the LNA and drove the interstage probe in the S-parameter runs,
which read a false mu of 0.33 at 119 GHz once a route was added; each copy now
has its own route and the probe is driven only in the loop sweep.

Level shifter back-feed into vddd
---------------------------------

The level shifter's cascode xc1 stood on the input inverter's output, which
sits at vddd while the input is low. With vcc at 2.625 V, vddd at 1.08 V and
fast devices at 85 C its gate was far enough above vddd to pass about 110 uA
from vcc back into vddd, about 0.9 mA for the eight shifters. Each cascode now
stands on its own pull-down with its own hold resistor, so no path joins vcc to
vddd. The delay at slow_hot went from 0.421 to 0.440 ns (``levelshift``,
schematic), and at that crossing the vddd source now delivers 0.32 uA instead
of taking current back.

I/Q network at more than one code
---------------------------------

The iqgen bench loaded the network with the modulator at one code, I = Q = +5,
where the polyphase at 50 and 77 ohm gave 0.74 degrees. Stepped to I = 3 and
Q = 7 it gave 5.9 degrees and 0.60 dB at typical (iqgen, schematic), because
its coil-tuned taps have a high impedance and the I and Q base admittances
differ by about 5 percent when the two codes differ. The same polyphase at
24.7 and 30.4 ohm, with its coils retuned, holds the worst of 5/5, 3/7 and 7/3,
with and without the reference cells' load, to 2.74 degrees and 0.35 dB at the
four corners. The bench now steps the three pairs. An early copy of a
tap-admittance deck tied vb to 0 V, which turned the modulator off and
understated the base load. A line of ``alterparam`` with several assignments
changed only the first, so every assignment has its own line.

All-pass I/Q generator
----------------------

Three RC lattice all-pass networks, each two branches of (1 - s tau)/(1 + s tau)
with tau of (1 + sqrt 2)/w0 and (sqrt 2 - 1)/w0, were sized in a model of the
network with the modulator's tap load per corner and code, which matched
ngspice within about 0.1 degree and 0.2 dB on the polyphase, and run on
transistors:

#. Equal 60 fF capacitors with 68 and 11.7 ohm missed by 14 to 19 degrees and
   4.7 to 5.7 dB over the corners, with -6.2 dB of tap gain at slow_hot,
   because about 90 fF of base load on each tap swamps the lattice
   capacitors.
#. Sized with the tap load in it (13.2 ohm and 229 fF for I, 7.3 ohm and 61 fF
   for Q, MIM added on the I taps, 33 ohm across the Q taps and 31.8 pH across
   the input) it met both rows, at worst 2.50 degrees (slow_cold) and 0.397 dB
   (slow_hot). The 7 ohm Q lattice, needed to swamp the load's variation with
   code, corner and reference load, loads the balun heavily: tap gain -7.9 dB
   at slow_hot, and in the whole circuit at slow_hot a mean gain of -7.5 dB
   and a noise figure of 13.35 dB, against 0 and 11.
#. Coils across the taps and 22 pH across the input gave 2.67 degrees but
   0.42 dB at fast_cold and -6.5 dB of tap gain at slow_hot, because the two
   branches present different impedances to the load they share.

None meets the rows within the chain's gain and noise budget, so the product
keeps the two-section RC polyphase, whose quadrature rests on its RC products
alone but whose magnitude is not flat. The second attempt is kept as
``cells/iqgen_allpass.sp``, which no bench uses.

Compact core
------------

The first drawing put its two axes at either end of a core 198 um wide with
one output bus across it, 65 fF on each output, and cost about 6 dB of mean
gain. The first redraw, with both quads side by side under TopMetal1 output
buses and 1 um base buses 1 um apart, still cost 4.02 dB at typical and 4.21 dB
at slow_hot against the schematic core (states, nominal): the TopMetal1 buses
gave more capacitance in the extraction (25 and 27 fF) than narrow Metal3
(21 and 22 fF), and the close base buses put 7.5 fF between ip and in.
Stripping the wiring capacitance from the netlist showed that the outputs
cost about 2.5 dB and the bases about 1 dB. The second redraw has each axis as
a 3 by 8 array fed at its centre by Metal5 trunks, base buses 0.3 um wide and
3.2 um apart, tapered Metal3 outputs with a TopMetal2 feed and collectors
brought up on Metal1 first, and one interleaved DAC array. It has 19 fF on
each output and 17 to 18 fF on each tap, and costs 3.35 dB at typical and
3.48 dB at slow_hot against the schematic core, both with 40 pH output coils
(17.97 against 14.62 dB and 9.78 against 6.30 dB). The devices and their
collector risers alone put about 9.7 fF on each output, mostly inside the
kit's npn PCell, so the 2 dB that the plan asked for was not reached by
layout. Retuning the output coils from 60 to 40 pH for the drawn core's
outputs raised the mean gain by 1.5 dB at typical and 1.3 dB at slow_hot.

Two tool limits shaped the extraction step. signoff takes only kit devices,
resistors and capacitors in a drawn cell's netlist, so the buses' resistance
is added inside the core and their estimated inductance stands at the core's
pins in the top level. Two fault builds of the drawing at once collided on a
fixed-name module that the kit's PCell library writes to the temporary
folder, so each build gets a folder of its own. Arrays of 4 by 4 vias broke
the kit's spacing rules for large via arrays (V3.b1, V4.b1), and 6 by 3
arrays pass.

Output feeds and the zero-code feedthrough
------------------------------------------

With the compact core in the whole circuit, the test mode's zero-code
feedthrough rose from 0.044 to 1.63 percent of a state at typical, and at
slow_hot with mismatch the test-mode row reached 6.40 degrees against 6 (the
same 6.34 degrees with every dtemp at zero, so self-heating was not the
cause). The core alone gave 0.055 percent, and the extracted couplings from the
taps to the outputs cancel to 0.065 fF. The cause was the drawing's output
feeds, estimated at 13.4 pH for outp and 22.3 pH for outn: the outputs carry
the off pairs' common-mode current, and unequal series inductance turns it
into a differential signal. With both feeds at 17.85 pH the feedthrough was
0.09 percent at typical, and at slow_hot the test-mode row came to 4.90
degrees and the feedthrough row to 1.40 percent (runs with the inductances
set equal by hand). The drawing's feeds were then made mirror images.

The compact core also made every state about 5 dB larger against the
reference cells, which sum into the output outside the core, so the
reference fell from 0.28 to 0.17 of a mean state. The test mode's levels are
reworked next.

I/Q balance with the core's bus inductance
------------------------------------------

Once the core's estimated bus inductance stood at its pins, the I/Q network's
amplitude imbalance at I = 3, Q = 7 rose from 0.36 to 0.44 dB at typical and to
0.47 dB at fast_cold (iqgen, schematic network with the extracted core),
against 0.4, while the quadrature stayed within 2.9 degrees. The outputs'
series inductance changes how the code-7 quad's Miller load reaches its taps.
The network at 0.85 of its impedance (the same RC products, coils retuned to
40 and 46 pH) gave 0.39, 0.36, 0.34 and 0.42 dB at typical, slow_hot,
slow_cold and fast_cold, and at 0.8 of its impedance 0.40 dB at fast_cold but
3.37 degrees of quadrature at slow_cold, because the shorter rppd's end
resistance moved the RC products. The product keeps the 25 and 30 ohm network
and the row stands on the pending list.

Core current density
--------------------

The first drawing's emitter buses and straps were 0.8 um wide and carried up
to about 6 mA of a pair's tail current (5.90 mA at slow_hot at full code),
against the kit's 2 mA/um for Metal2 to Metal5, 1 mA/um for Metal1 and 0.4 mA
a via cut (the kit's process specification, section 2.15, for 11 years at
105 C). Its gnd return took the Q side's 6.6 mA across Metal1 row bars rated
for 1.5 mA, because the gnd pin sat on the I side alone, its vcc pin stood on
a two-cut stack (0.8 mA) that took every dump collector's current, and the
base-bias feed's 0.84 mA ran on 0.3 um Metal1. The compact core's tail
wiring is drawn for 6.0 mA an axis: emitter buses tapered with the devices
they feed, 3 um straps and tracks, switch strips on Metal2, gnd straps of
3.35 um into a bus with the pin at the centre, a 3.45 um vcc bus with an 11
by 3 pin stack, and via arrays counted at 0.4 mA a cut. The core's outputs
and taps moved by under 0.2 fF and the mean gain by 0.01 dB.

DAC inputs without a driver
---------------------------

Each DAC pin of ``cupel`` goes straight to a level shifter's input, 128 um of
lv gate, and nothing drove it. The flow sized the logic's port buffers
(``sg13g2_buf_1`` after ``sg13g2_dfrbpq_1``) for the 10 fF that its constraint
set on every output, and the test-mode and function benches drove the pins
from ``sg13g2_inv_4`` behind an ideal 20 ps edge 1 ps after the clock, a cell
in neither netlist. Driven from the logic's output stage as routed, with the
clock tree's delay (``dacpath``, nominal), the codes reached the shifters'
outputs 2.27 ns after the clock edge at slow_hot and 1.39 ns at typical. At
slow_hot the DAC current crossed half its step at 2.33 ns, after its 2 ns
reading period had ended.

The row ``dac_window_error`` asks that a code change leave under 1 percent of
the DAC current's step in the reading window. These designs were run
(``dacpath``, nominal, slow_hot and slow_cold):

- An ``sg13g2_buf_8`` on vddd ahead of each shifter inside ``cupel`` gave 2.95
  and 3.10 percent, and 2.36 and 2.46 percent with a clock tree of
  ``sg13g2_buf_8`` and port buffers of ``sg13g2_buf_4``, which brought the
  codes to the pins 0.11 ns sooner.
- A make-before-break shifter as well gave 4.61 and 3.70 percent, and 1.56 and
  1.26 percent with the faster tree. Its series resistors were 3 kohm, each
  falling output was discharged through a device gated by the rising one, and
  its pull-ups and cascodes were larger. The sign bit's edges settled 0.5 ns
  sooner, the magnitude bit's left more in the window. In the test mode it
  gained nothing (slow_hot, nominal, 2.03 against 1.94 degrees rms, zero-code
  drift 0.70 against 0.60 percent), so it was not kept.
- The buffer inside ``cupel`` broke the whole circuit's operating point. In
  two clean-clone CI runs one state of the states and noise benches found no
  point, at slow_hot in mismatch sample 1 and, with a 148 kohm hold on each
  shifter's input, at slow_cold in sample 1. Gmin stepping starts with a large
  conductance on every node, which pulls a buffer's high output below the
  shifter's threshold, so the shifter's latch has to flip later in the
  stepping, and source stepping then stalled with a latch at mid-rail. A
  shifter driven straight from a pin's source does not flip.
- The kept design drives each pin from ``cupel_ctrl`` itself. The flow's
  constraint carries the pin's real load (137 fF with the route), every port
  is buffered with ``sg13g2_buf_16`` and the clock tree is built from
  ``sg13g2_buf_8``. The codes reach the shifters' outputs 1.07 ns after the
  clock edge at slow_hot, and the row reads 1.72 and 1.36 percent.

What the row still sees comes from the sign commutator, whose two gates cross
near mid-rail so that both switches are off for about 0.2 ns and the DAC
current overshoots afterwards, and from the magnitude bits' slower tail, which
the DAC units' shared gate line adds (design review DR26). The row stays on the
pending list.

In the test mode the kept design meets the phase row at every corner (4.37
degrees rms at worst, slow_hot, mismatch sample 2, clean-clone CI run of commit
71a73ca), where the earlier closing run missed it at slow_cold. The zero-code
drift grew, from 1.11 to 80.5 percent of a state reading at slow_hot in the
same run, and it is above 1 percent in every slow_hot and slow_cold run. At
slow_hot each code change swings the detector's output by up to 5 mV against
state readings of 0.14 to 0.19 mV, and the codes now reach the shifters about
1.1 ns after the clock edge instead of 0.6 ns behind the benches' ideal edge,
so the swing's tail is still in the window. The earlier, smaller figures
came from that ideal edge. The row stays on the pending list with the test
mode's levels and bias lines.
