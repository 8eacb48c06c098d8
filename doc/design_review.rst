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
