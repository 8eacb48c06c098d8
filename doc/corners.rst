Crossed corners
===============

The locked corners pair slow devices with the low supply and hot or cold, and
fast devices with the high supply and cold. The specification's ranges allow
other crossings, and each block's shortest bench was run once at them with
``make crossed JOBS=2`` (configuration ``corners/crossed.toml``, outside CI),
nominal devices, no mismatch samples. The runs used the extracted core and
every other block's schematic, with self-heating off on every HBT and a 1 nS
node shunt (the configuration now has 10 nS, which moved the gain by 0.02 dB
where it was compared).

The figures in the second table are from the circuit before the supply
route, the decoupling, the self-heating, the compact core and the new code
table, and have not been run again on the present circuit. The crossing
``fast_hot_high_vcc_low_vddd`` was added for the level shifters, which at
fast process and 85 C with vcc at 2.625 V and vddd at 1.08 V used to feed
about 110 uA from vcc back into vddd. Its ``levelshift`` bench, run once on the
present shifter (schematic), gives 0.33 ns and the vddd source delivering
0.32 uA with the inputs low, so nothing flows back.

Two crossings need no run of their own: slow and cold at low supply is the
locked ``slow_cold`` corner, and fast and cold at high supply is the locked
``fast_cold`` corner, both run in CI with their samples.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Devices
     - Passives
     - HBT
     - vcc, vddd
     - Temperature
   * - ``fast_hot_low``
     - ff
     - bcs
     - bcs
     - 2.375 V, 1.08 V
     - 85 C
   * - ``fast_hot_high_vcc_low_vddd``
     - ff
     - bcs
     - bcs
     - 2.625 V, 1.08 V
     - 85 C
   * - ``passives_fast_hbt_slow``
     - tt
     - bcs
     - wcs
     - 2.5 V, 1.2 V
     - 27 C
   * - ``passives_slow_hbt_fast``
     - tt
     - wcs
     - bcs
     - 2.5 V, 1.2 V
     - 27 C

.. list-table:: Figures against the rows they feed
   :header-rows: 1

   * - Figure (row, limit)
     - fast_hot_low
     - passives_fast_hbt_slow
     - passives_slow_hbt_fast
   * - LNA input reflection in the circuit (``lna_input_match``, -6 dB)
     - -12.6 dB
     - -14.6 dB
     - -11.2 dB
   * - least mu (``lna_mu_margin``, 1.15)
     - 1.254
     - 1.216
     - 1.255
   * - interstage encirclements (``lna_interstage``, 0)
     - 0
     - 0
     - 0
   * - I/Q quadrature error (``iq_quadrature``, 3 deg)
     - 0.64 deg
     - 0.98 deg
     - 1.09 deg
   * - I/Q imbalance (``iq_balance``, 0.4 dB)
     - 0.085 dB
     - 0.066 dB
     - 0.095 dB
   * - g(3)/g(7) at 94 GHz (``code_table_g3``, printed)
     - 0.501
     - 0.549
     - 0.512
   * - level-shifter delay (``levelshift_delay``, 0.5 ns)
     - 0.31 ns
     - 0.31 ns
     - 0.32 ns
   * - squarer square-law error at 18 mV (``detector_square_law``, 1 %)
     - 0.013 %
     - 0.006 %
     - 0.047 %
   * - squarer common-mode error (``detector_common_mode``, 1 %)
     - 0.056 %
     - 0.080 %
     - 0.251 %
   * - detector settling (``detector_settle``, 1.6 ns)
     - 267 ps
     - 283 ps
     - 326 ps
   * - largest HBT Vce (``hbt_vce``, 1.5 V)
     - 1.285 V
     - 1.331 V
     - 1.333 V
   * - largest reverse Vbe (``hbt_reverse_vbe``, 1 V)
     - 0 V
     - 0 V
     - 0 V
   * - rms phase error, 90 to 100 GHz (``rms_phase_error``, 8 deg)
     - 3.26 deg
     - 3.32 deg
     - 3.34 deg
   * - rms gain error (``rms_gain_error``, 1.2 dB)
     - 0.19 dB
     - 0.21 dB
     - 0.19 dB
   * - mean gain at 94 GHz (``mean_gain``, 0 dB; ``mean_gain_spread``, 15.47 dB)
     - 11.06 dB
     - 3.27 dB
     - 15.15 dB
   * - input S11 (``input_s11``, -6 dB)
     - -12.5 dB
     - -14.4 dB
     - -11.0 dB

Nothing stopped working and no row was missed at these crossings. The
closest is the mean gain with slow passives and fast HBTs, 15.15 dB against
the 15.47 dB of ``mean_gain_spread``, 0.32 dB from it at the nominal point;
with the up to 0.9 dB that mismatch adds at fast_cold it would likely miss, as
fast_cold's worst sample does (on the pending list). The crossings are not
kept as rows: no block needed a repair there, and the mean gain case is the
same spread that the pending row already holds.
