Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
read only the requirements and the plan. Each finding below is a failing case
that they worked by hand, with the fix taken into the plan and the test or run
that now covers it. A second reading of the plan added case S1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A bipolar pair's transconductance is not proportional to its tail
       current, so code 3 gives about 0.66 of code 7 instead of 0.43. The
       linear code table alone puts state 1 near 34 degrees and gives about
       8 degrees rms.
     - serious
     - Unit weights and the 16-state table are chosen from the quad's
       simulated g(c)/g(7) at 94 GHz. The table is held once, in the RTL, and
       the AC benches read a generated copy.
     - ``gtable`` bench (prints g(c)/g(7) at every corner), ``states`` and
       ``function`` rows. Exists.
   * - DR2
     - Disabled detector and coupler stacks carry no current, so a middle
       node floats and one HBT can take 1.8 to 2.6 V.
     - serious
     - About 10 uA of bleed in every detector and coupler branch when
       disabled, cascode bases on an always-on divider.
     - Project row ``hbt_vce`` (``dc.vce_max_v`` at most 1.5 V, detector off
       and on for each reference) and ``hbt_reverse_vbe``. Exists.
   * - DR3
     - At slow_hot the LNA loses about 3 dB and added noise scales by 358/290,
       which puts the noise figure at 11.1 to 11.5 dB.
     - serious
     - Noise is budgeted at slow_hot with 1.5 dB of margin. The noise bench
       prints each block's share from .noise.
     - ``noise`` row with 5 samples at every corner. Exists.
   * - DR4
     - HBT base capacitance is about half of each I/Q node and moves by 20
       percent between corners, which alone gives 7.8 degrees at fast_cold.
     - serious
     - The HBT share of each node is held to omega R Cb of 0.4 or less, the
       rest in MIM. The network's target is 3 degrees and 0.4 dB at every
       corner with the real modulator load.
     - ``iqgen`` bench with the real modulator load at every corner (stretch
       rows ``iq_quadrature`` and ``iq_balance``), ``states`` rows. Exists.
   * - DR5
     - det_en rose at the same edge as the reference-alone reading, so that
       reading was taken while the detector bias was starting.
     - serious
     - det_en follows test_en at once, two settling periods before the first
       reading, test_en held high through reset in the benches, detector HBTs
       below 0.1 mW, and a last zero-code reading that shows drift.
     - ``testmode`` row (prints ``zero_drift_pct``), ``logic`` bench checks
       the sequence cycle by cycle, planted logic fault. Exists.
   * - DR6
     - The kit draws one emitter-area mismatch per instance whatever its Nx,
       so a pair built with ``m`` or large Nx shares one draw.
     - serious
     - Every quad, dump and mirror HBT is four separate instances. HBT
       mismatch has its own budget line.
     - ``states`` rows with 5 samples at every corner. Exists.
   * - DR7
     - A detector filter of 150 ps cannot settle in a reading at wcs, and the
       level shifter's worst case (vcc 2.625 V, 1.08 V logic) was in no
       corner.
     - minor
     - Filter tau of 100 ps or less in rppd. Level shifter of 0.5 ns or less.
     - Project row ``levelshift_delay`` at both ends of vcc at every corner,
       ``detector`` bench (settling), ``testmode`` rows. Exists.
   * - DR8
     - The drive bench stepped input power every 1 ns against a 5 ns thermal
       time constant.
     - minor
     - Each power level is its own transient from its own operating point.
     - ``drive`` bench prints one level at two lengths, project row
       ``drive_equilibrium`` at 0.2 dB. Exists.
   * - DR9
     - The CPU table left out the planted faults, so the wall clock is about
       40 minutes against the 30-minute aim.
     - minor
     - Circuit faults aim at the states or noise rows. One function run at
       slow_cold is timed and the table rescaled from it.
     - CI wall clock and the timed function run, recorded in the README
       (50 minutes for the whole CI run, 10.8 minutes for one function run at
       slow_cold). Exists.
   * - S1
     - The LNA's outer mu can pass while its interstage oscillates, because
       the two cascodes isolate the interstage node from both ports.
     - serious
     - The stability bench also applies a Nyquist test to the product of the
       reflection coefficients at the interstage plane, with both ports
       terminated.
     - Project row ``lna_interstage`` (``stability.interstage_encirclements``
       equal to 0). Exists.

Review of the first circuit
---------------------------

The first whole circuit was read as netlists and run as benches (the clean-clone
CI run, the detector block bench, and the states, noise and function folders of
that run). Its findings were taken into the second round of design work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR10
     - Test mode gave no figure. The coupler's 3 kohm loads put its pole near
       2 GHz, so at 94 GHz it passed its tap at 0.23 on and 0.08 off, and in
       the whole circuit the off reading (58 mV) exceeded what a reference
       added. The grounded-emitter squarer also rectified common-mode RF.
     - serious
     - The reference path was rebuilt: reference cells built like a modulator
       axis that sum into the output, and a squarer on outp - outn against a
       common-mode replica.
     - ``testmode`` row at every corner with three samples; ``detector``
       bench prints the common-mode error, the square law at the level used,
       the settling and the reference against the zero-code feedthrough.
       Exist; the test-mode drive went to -42 dBm when the extracted
       core's lower gain left the squarer 3 mV at -52 dBm (design failure
       "Test-mode levels and drift").
   * - DR11
     - rms phase error 8.26 deg at fast_cold, because the network's 90 degrees
       rested on coil models against MIM and rppd, which move apart with the
       corners (8.6 deg of quadrature at slow_cold).
     - serious
     - A two-section RC polyphase network whose quadrature error is
       2 atan of the product of (1 - w R C)/(1 + w R C) over its sections, so
       only the two RC products enter, and any load equal on the four taps
       drops out. Amplitude balance is exact.
     - Project rows ``iq_quadrature`` (3 deg) and ``iq_balance`` (0.4 dB) at
       every corner, with and without the reference cells' tap load;
       ``states`` rows; ``make crossed``. Exists.
   * - DR12
     - Mean gain ran from 7.3 dB (slow_hot) to 30.7 dB (fast_cold), and mu
       was 1.05 near 26 GHz at every corner.
     - serious
     - The LNA references now run at the amplifiers' current density with
       scaled base and emitter resistance, each amplifier emitter has a
       bypassed resistor, the output and interstage were retuned for a small
       spread, and the balun secondary has a small series loss. mu was set by
       the balun secondary's 1 ohm against the 50 ohm port, not by the
       amplifier.
     - Project rows ``lna_mu_margin`` (mu at least 1.15) and
       ``mean_gain_spread`` (at most 6 dB above the typical value) at every
       corner. Exists.
   * - DR13
     - The level shifter took 0.85 ns at slow_hot against 0.5 ns, and its 16
       PSP devices, eleven times over, took most of each transient's CPU
       time.
     - minor
     - A third cut with 8 PSP devices: a thin-oxide input inverter whose NMOS
       is also a latch pull-down, a second thin-oxide pull-down, both behind
       hv cascodes biased by a diode-connected hv PMOS, and a cross-coupled hv
       PMOS latch whose gates sit on the near end of 350 ohm from each
       pull-down. 0.42 ns at slow_hot with vcc at both ends of its range. The
       reference selects use a static 6-device shifter.
     - Project row ``levelshift_delay`` at every corner, 0.421 ns at
       slow_hot in the closing CI run; CI CPU minutes in the README. Exists.
   * - DR14
     - CI took 343 CPU minutes, about 170 minutes on a 2-core machine, over
       CI's 120-minute limit.
     - serious
     - The test-mode AC points share one ngspice run with the logic held in
       reset; the kit's inverters replace the buffers after the bridges; the
       level shifters have half the devices; the transient benches save only
       the nodes they measure; the circuit faults aim at the LNA bench and the
       core bench instead of whole-circuit runs; and the operating point is
       found by gmin stepping in every state (see the design failure
       "Operating point of the whole circuit"), where a transient fallback
       had cost up to a minute a state.
     - CPU minutes and wall clock of the clean-clone CI run, in the README:
       198 CPU minutes and 27 minutes of wall clock on 8 cores. Exists.

Review of the revised reference path
------------------------------------

The revised reference path was checked by a reviewer who read the
specification, the plan and the first circuit's detector, modulator, network and
recovery code, with the kit's npn13G2 model card for numbers. Nothing was
simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR15
     - A single reference pair on the taps couples each tap into the output
       through its Cbc and back, 3.7 to 6.7 deg rms in normal mode.
     - serious
     - Each reference cell is a modulator axis in small: pair A, crossed pair
       B and a dump.
     - ``states`` rows (detector off); the reference cells stay on the taps in every state. Exists.
   * - DR16
     - A leak common to every reading cancels from x and y but not from the
       normaliser or the AC phase, up to 3.8 deg with the zero-code
       feedthrough at 2.5 percent of a state.
     - serious
     - Crossed reference pairs, zero-code feedthrough held under 2 percent of a
       state, and a test-mode error budget.
     - ``testmode`` row; ``testmode.feedthrough_pct``. Project row ``testmode_feedthrough`` (2 percent) at every corner with
       three samples. Exists.
   * - DR17
     - The test-mode bench drove -36 dBm, about 53 mV peak at the output,
       where a ln-cosh squarer costs 5.7 to 10.5 deg.
     - serious
     - The test-mode bench drives about -50 dBm.
     - ``testmode`` row; ``detector`` bench square-law error. The drive is -42 dBm, 9.6 mV peak at the squarer at typical; project
       row ``detector_square_law`` (1 percent) at 18 mV, the top level, at
       every corner. Exists.
   * - DR18
     - Moving a reference tail from its dump to pair A shifts the output's DC
       by about 3 mV, 50 times the reference's own reading.
     - minor
     - The squarer is AC-coupled.
     - ``detector`` bench. Project rows ``detector_common_mode`` (1 percent),
       ``detector_filter_tau`` (100 ps) and ``detector_settle`` (1.6 ns) at
       every corner. Exists.
   * - DR19
     - Test mode takes 4 to 6 mA more, and each reference HBT warms by about
       16 K with a 5 ns time constant.
     - minor
     - The budget was corrected. det_en rises at least 20 ns before a
       tester's sequence, as the benches' warm start already does.
     - ``testmode.zero_drift_pct``. Project row ``testmode_zero_drift`` (1 percent of a state
       reading). The warming itself was a record outside CI, ``make
       testmode-warming``: the reference cells' self-heating asked for (which,
       since ngspice shares it, also heated every HBT listed before them), a
       cold start and the sequence begun 20 ns after test_en. Nominal, schematic blocks
       with the extracted core: 1.76 deg at typical and 3.37 deg at slow_hot,
       against 2.23 and 4.09 deg for a warm start with the same self-heating
       (hand runs of the bench's decks) and 0.23 and 0.29 deg with it off
       (``testmode``, nominal). So 20 ns is enough for the warming, and the
       error is the cells' steady self-heating, which the design failure
       "Reference cells' self-heating in test mode" describes.
   * - DR20
     - The reference cells add about 13 fF to each tap and 12 to 17 fF to each
       output, and the tap load differs between det_en levels.
     - minor
     - The network's quadrature does not depend on a load equal on the four
       taps, and the iqgen bench runs with and without the reference cells'
       load.
     - ``iq_quadrature`` and ``iq_balance`` rows. Exists.

Review of the first sign-off
----------------------------

The first signed-off circuit was read as netlists, benches and waveforms: a
clean-clone CI run, its test-mode transients at slow_hot and typical, a
stability bench with a supply route added, a ``.noise`` run of the detector in
test mode, synthetic readings through the recovery, and the README's commands
on a clean clone. A second reading covered the revised plan (DR30 to DR34).
DR23, DR24, DR26, DR30 and DR32 concern the test mode and are taken up with
its rework; their runs do not exist yet, and each stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR21
     - No block had decoupling and every bench fed vcc from an ideal source.
       With 50 pH and 0.3 ohm between the source and vcc, mu was -0.13 at
       80 GHz at fast_cold.
     - serious
     - A ``decap`` cell (two 30 um ``cap_rfcmim`` plates on full-width feeds
       and a damped bank of 20 ohm and a 60 um MIM) at the stage-1 coil, the
       balun primary's feed, the output coils' common point and the core's
       vcc pin, and 3.3 ohm of rppd in each LNA stage's feed. Every bench
       feeds vcc and vddd through 100 pH and 0.3 ohm (``benches/route.inc``).
     - ``stability`` sweeps the route from 0 to 1 nH and, with the route at
       100 pH, 0 to 40 pH between each LNA load's supply end and its
       decoupling. Project row ``lna_mu_supply`` (least mu over both sweeps,
       at least 1.15, every corner). Exists.
   * - DR22
     - Self-heating was off on every HBT, and the cells said the kit leaves it
       off below 1 mW, which is wrong.
     - serious
     - Every bench takes the static electrothermal point (``selft=0``,
       dtemp from each device's dissipation, to 0.2 K). Comments and design
       failures corrected.
     - Every bench prints its method and ``thermal_rise_max_k``; every row is
       judged with it. ``make selft`` runs the transient benches with
       ``selft=1`` on every HBT as a record. Exists.
   * - DR23
     - The test mode works only without noise: a state reads 70 uV on a
       -98 mV offset with 155 nV/sqrt(Hz) of detector noise.
     - serious
     - Larger reference and squarer gain, a noise estimate from ``.noise``
       and the averaging time per reading.
     - Not built yet; on the pending list with the test mode's rework.
   * - DR24
     - The test-mode row is judged against AC phases with det_en high, and
       the recovery fits a load step that costs 1.1 to 1.3 degrees against
       atan2 alone.
     - serious
     - Constant tap loading, no fit, det_en-low AC phases.
     - Not built yet; on the pending list with the test mode's rework.
   * - DR25
     - The drawn core cost about 6 dB of gain, with 65 fF on each output.
     - serious
     - The core was redrawn compact (design failure "Compact core"), 22 fF on
       each output with its feeds mirrored, and the output coils retuned to
       40 pH. It still costs about 3.9 dB at typical against the schematic
       core, against the 2 dB asked.
     - ``make core-gain``; ``make core-netlist`` prints the extracted output
       and tap capacitance and the bus segments. The 2 dB is on the pending
       list (``vmcore_gain_cost``).
   * - DR26
     - The DAC units, the LNA mirror and the detector mirror share one gate
       line of about 3 ns, which a code change kicks.
     - minor
     - Separate, decoupled bias lines.
     - Not built yet; on the pending list with the test mode's rework.
   * - DR27
     - Each fast level shifter fed about 110 uA from vcc into vddd at fast
       process, 85 C, vcc 2.625 V and vddd 1.08 V.
     - minor
     - Each cascode stands on its own pull-down (9 PSP devices a shifter).
     - ``levelshift`` prints ``ls_vddd_backfeed_ua`` (current into the vddd
       source with the input low); crossing ``fast_hot_high_vcc_low_vddd``
       in ``corners/crossed.toml``. Exists.
   * - DR28
     - The specification names an all-pass I/Q generator and the product's
       network is a polyphase.
     - minor
     - Three RC lattice all-pass networks were tried (design failure
       "All-pass I/Q generator"). None meets the iq rows within the gain and
       noise budget, so the polyphase stays, rebuilt at 25 and 30 ohm to hold
       the iq rows at three code pairs.
     - ``iq_quadrature`` and ``iq_balance`` at three code pairs with and
       without the reference load; ``iqgen_allpass`` on the pending list.
   * - DR29
     - ``make states`` stopped with "SIGNOFF_TEMP is not set" on a clean
       clone.
     - minor
     - The noise printout takes the corner's temperature from the limits
       file.
     - Each README command run on a clean clone before submitting. Exists.
   * - DR30
     - Splitting an off reference tail between pairs A and B changes each
       tap's load by 1 to 3.5 fF between settings.
     - serious
     - Every setting puts the same device currents on each tap, and a row on
       the output load step.
     - Not built yet; on the pending list with the test mode's rework.
   * - DR31
     - ``selft=1`` on some devices in a transient brings back the operating
       point failures, and ngspice shares ``selft`` between instances.
     - serious
     - The static electrothermal point in every bench, transients included;
       the quads' thermal tail printed.
     - ``testmode`` and ``function`` print ``quad_thermal_tail_k``;
       ``make selft`` and ``make testmode-warming`` are the records with
       ``selft=1`` on every HBT. Exists.
   * - DR32
     - The noise arithmetic was low and flicker was missing.
     - serious
     - Seeded noise of the detector's spectrum through the recovery.
     - Not built yet; on the pending list with the test mode's rework.
   * - DR33
     - ``cap_cmim`` is a bare capacitor, so an outer sweep misses the plates'
       feed inductance, and the core's base buses carry resistance and
       inductance that no row saw.
     - serious
     - Decoupling as ``cap_rfcmim``; the second stability sweep at each
       decoupling; base buses fed at the centre; the buses' R in the core's
       netlist and their L at its pins in the top level.
     - ``stability`` sweeps; ``make core-netlist`` prints the segments.
       The core's own configuration sees no bus L (``vmcore_bus_inductance``
       on the pending list, a limit of signoff). Exists.
   * - DR34
     - A per-state electrothermal point would nearly double the states and
       noise runs and take CI over 200 CPU minutes.
     - serious
     - Each state's modulator dtemps are predicted from its codes and checked
       against its own point, and the LNA's are iterated once.
     - CPU minutes and wall clock of the clean-clone CI run, in the README.
       Exists.
   * - DR35
     - The DAC pins' 128 fF shifter inputs had no driver. The benches drove
       them from kit x4 cells behind ideal edges.
     - serious
     - The real pin load in the flow, ports buffered with ``sg13g2_buf_16``.
     - ``dacpath``, row ``dac_window_error``, missed, pending.
