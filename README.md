# Cupel

Cupel is a 4-bit active vector-modulator phase shifter with a low-noise input
stage, for one receive channel of a 90 to 100 GHz phased array, on IHP SG13G2
npn13G2 HBTs. A two-stage cascode LNA drives a lumped transformer balun, a
two-section RC polyphase network splits the signal into I and Q, and a Gilbert-cell
vector modulator weights I and Q with signed 3-bit tail currents and sums them
into a 100 ohm differential load. Each DAC steers its bit currents to the signal
quad or to a dump pair on the same bases, so every axis carries full scale in
every state and the I/Q network sees the same load whatever the code. A squaring
detector on the output lets a production tester recover every state's phase at
DC: two reference cells, built like a modulator axis on the network's taps,
add a known I or Q vector to the output, and an AC-coupled squarer on outp -
outn reads the power. One SystemVerilog block decodes the state and sequences
that test mode.

The specification names a lumped quadrature all-pass I/Q generator. The
product uses the two-section RC polyphase instead, because three RC lattice
all-pass networks were built and none held the I/Q rows within the chain's
gain and noise budget: the one that held them cost 7.5 dB of mean gain and
gave a 13.35 dB noise figure at slow_hot (design failure "All-pass I/Q
generator"). The all-pass generator stays on `signoff/pending` as a cell not
built.

Every RF load's supply end has its own decoupling, four `decap` cells of two
30 um `cap_rfcmim` plates and a damped 60 um MIM bank each: 21,600 um2 of MIM
in 12 capacitors. Every bench feeds vcc and vddd through 100 pH and 0.3 ohm
of supply route (`benches/route.inc`), and every HBT is heated by its own
dissipation (see "Self-heating" below).

```
 rfin --[LNA: CE-CB x2]--[balun]--[I/Q RC polyphase]--+--I--[I quad A, B + dump]--+--> outp/outn (100 ohm)
  50 ohm                                              +--Q--[Q quad A, B + dump]--+      |
                                                      +--taps--[reference cells I, Q]-+      |
                                                                                  [AC-coupled squarer
                                                                                   + common-mode replica
                                                                                   + RC filter] --> detp/detn
 iref (PTAT) --> bias mirrors     [DAC I][DAC Q] sg13_hv, current steering, sign commutation
 clk, rst_n, state[3:0], test_en, quadrants --> cupel_ctrl --> port buffers (sg13g2_buf_16) --> level shifters --> DAC bits
 refsel[1:0] --> kit gates --> level shifters --> reference cells
```

## Results

Every figure below is from the closing `signoff run signoff/cupel.toml` of
`.ci/run` on a clean clone of commit ae176dd. The vector-modulator core is its
drawn layout, extracted (`make core-netlist`), with its buses' resistance in
its netlist and their estimated inductance at its pins (cell `core_bus`);
every other block is its schematic, with wire loads estimated with
`cparasitic`. The model rows come from the Verilog-A model and the flow rows
from the routed layout of `cupel_ctrl`. Every bench feeds vcc and vddd through
100 pH and 0.3 ohm of supply route, and heats every HBT by its own
dissipation (static electrothermal point, see "Self-heating"); a transient
takes the point of its operating point. Each figure is the worst over the four
locked corners and the mismatch samples that its row asks for. Only a
`SIGNOFF PASS` is signed off, and while `signoff/pending` holds a row the
verdict is at best `SIGNOFF OPEN`.

| Row | Limit | Result | Where |
|---|---|---|---|
| rms phase error, 90 to 100 GHz | at most 8 deg | 2.02 deg | slow_cold, sample 2 (1.04 deg at typical, nominal) |
| rms gain error, 90 to 100 GHz | at most 1.2 dB | 0.29 dB | fast_cold, sample 3 |
| mean gain at 94 GHz | at least 0 dB | 5.17 dB | slow_hot, sample 1 (up to 21.14 dB at fast_cold) |
| input S11, 90 to 100 GHz | at most -6 dB | -9.0 dB | fast_cold, sample 1 |
| noise figure at 94 GHz, state mean | at most 11 dB | 8.77 dB | slow_hot, sample 1 |
| test-mode phases against AC, four states, with the fitted recovery (`cupel.recover`) | within 6 deg rms | 4.37 deg | slow_hot, sample 2 (1.51 deg at best) |
| supply power, detector off | at most 100 mW | 64.3 mW | typical, from the function transient |
| function, 16 states in transient | 16 | 16 | every corner |
| LNA stability, least mu, 1 to 300 GHz | at least 1 | 1.174 | fast_cold |
| model against transistors, rms phase error at 94 GHz | within 1.5 deg | 0.65 deg | fast_cold, model |
| logic bench failures, reset unknowns | 0, 0 | 0, 0 | Icarus |
| flow setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.07 ns, 0.13 ns | routed layout |
| flow routing and antenna violations | 0 | 0 | routed layout |
| input P1dB (stretch) | at least -25 dBm | -23.3 dBm | typical |
| rms phase error at typical (stretch) | at most 5 deg | 1.04 deg | typical, nominal |

The project's own rows, from the same run:

| Row | Limit | Result | Where |
|---|---|---|---|
| least mu with the supply route from 0 to 1 nH and 0 to 40 pH at each decoupling | at least 1.15 | 1.173 | fast_cold |
| LNA least mu, margin | at least 1.15 | 1.174 | fast_cold |
| largest HBT Vce, detector off and on | at most 1.5 V | 1.404 V | slow_hot |
| reverse Vbe of any HBT | at most 1 V | 0 V | every corner |
| level-shifter delay from `cupel_ctrl`'s port buffer, vcc at both ends | at most 0.5 ns | 0.367 ns | slow_hot (no back-feed into vddd at any corner) |
| DAC current's step left in the reading window, vcc at both ends | at most 1 % | 1.72 %, missed (pending) | slow_hot, nominal |
| LNA interstage encirclements | 0 | 0 | every corner |
| drive run-length check | at most 0.2 dB | 0.004 dB | typical |
| I/Q quadrature error, three code pairs, with and without the reference load | at most 3 deg | 2.87 deg | fast_cold |
| I/Q amplitude imbalance, the same | at most 0.4 dB | 0.47 dB, missed (pending) | fast_cold, at I = 3, Q = 7 |
| mean gain above its typical nominal (14.06 dB) | at most 6 dB | 7.08 dB, missed (pending) | fast_cold, sample 1 |
| LNA input match with the real load | at most -6 dB | -9.9 dB | fast_cold |
| test-mode zero-code feedthrough, share of a state | at most 2 % | 1.21 % | slow_hot, sample 2 |
| test-mode zero-code drift, share of a state reading | at most 1 % | 80.5 %, missed (pending) | slow_hot, sample 2 |
| squarer common-mode error | at most 1 % | 0.27 % | slow_cold |
| squarer square-law error at 18 mV | at most 1 % | 0.049 % | slow_cold |
| detector filter time constant | at most 100 ps | 75 ps | slow_hot |
| detector settling | at most 1.6 ns | 370 ps | slow_hot |
| model's own rms phase error, 90 to 100 GHz | at most 8 deg | 2.51 deg | slow_cold, model |

The hottest HBT runs 15 to 31 K above ambient (an LNA amplifier, states
bench). The kit ties the transit time to the circuit temperature, so the LNA
bench bounds what that leaves out: with the whole bench raised by the hottest
rise, the LNA loses at most 0.32 dB of gain and gains 0.30 dB of noise figure
(slow_hot), inside the margins of the mean-gain and noise rows. In the test
mode and the function transient, a code change's heating still to come at the
reading window is at most 9.2 K for a modulator device.

Four project rows stand on the pending list with their figures. The I/Q
imbalance grew with the core's bus inductance and the mean-gain spread with the
compact core and the retuned network. The DAC current still overshoots after
a sign change at the slow corners, because the commutator's two gates cross
near mid-rail. The zero-code drift is large at the slow corners. There each
code change swings the detector's output by up to 5 mV, a state reads under
0.2 mV, and the codes reach the shifters about 1.1 ns after the clock edge, so
the swing has not settled when the reading window opens. The test mode's
levels and bias lines are reworked next. The specification's all-pass I/Q
generator and the core's 2 dB are pending as parts not built, and the core's
bus inductance stands outside its drawn netlist because signoff takes only kit
devices, R and C there (a `tool:` row).

## Running it

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its
XSPICE code models and OSDI, OpenVAF, Icarus Verilog, KLayout's Python module,
OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, Python 3
with the packages in `requirements.txt`, and `signoff`, the project's sign-off
tool, which judges the benches, the drawn core and the pending list against the
specification. Only a `SIGNOFF PASS` is signed off; while `signoff/pending`
holds a row the best verdict is `SIGNOFF OPEN`.

```
python3 -m pip install -r requirements.txt   # set-up
make states              # 16 states, 90 to 100 GHz, gain, phase, rms errors and noise figure
make drive               # gain and phase shift against input power at 94 GHz
make testmode            # test mode: four states on transistors (three mismatch samples), 16 on the model
make core-gds            # draw the vector-modulator core, build/gds/vmcore.gds
make model               # fit the Verilog-A model and print it against the transistors
make flow                # cupel_ctrl through the OpenROAD flow, slack and violations
make check               # unit and logic tests, then signoff run on each configuration
```

`make states CORNER=slow_hot` picks another corner (typical, slow_hot,
slow_cold, fast_cold, or slow and fast for both of a kind). `make function`
runs the whole-circuit transient, `make crossed` the block benches at the
crossed corners of `doc/corners.rst`, `make core-netlist` extracts the drawn
core, merges its parallel units and adds its bus segments for simulation,
`make core-gain` compares the mean gain with the drawn and the schematic
core, and `make tables` makes the fT and gm/ID tables that the devices were
sized from. `make codemap` runs the whole circuit at every pair of signed
codes and prints the code table chosen from that map. `make model-drive` and
`make model-testmode` run the model's records that are too long for CI (the
16 states against input power, and the 16-state test mode at every corner).
`make selft` runs the function, test-mode and drive benches with the kit's
own self-heating (`selft=1`) on every HBT, and `make testmode-warming` the
test mode the same way from a cold start. `make datasheet` regenerates the
datasheet's tables and plots from the last `make check`. `.ci/run` installs
what the tests need and runs `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top level `cupel` |
| `benches/` | ngspice testbenches, the co-simulation block and the generated code table |
| `rtl/` | `cupel_ctrl`, the state decoder and test-mode sequencer |
| `cupel/` | measurements (rms errors, noise figure, phase recovery, P1dB) run as post scripts |
| `layout/` | the KLayout script that draws `vmcore`, and the merge of its extracted units with its bus segments |
| `model/` | the Verilog-A model of the receive channel |
| `flow/` | the OpenROAD flow script, configuration and constraints for `cupel_ctrl` |
| `corners/` | the crossed-corner configuration, run outside CI |
| `tables/` | fT and gm/ID table decks, and the code-map and `selft=1` configurations, run outside CI |
| `tests/` | pytest and Icarus tests, their cases and the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet and its generator, design review, design failures, crossed corners and plots |

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `states` | one instance stepped through the 16 states, AC from 90 to 100 GHz in 1 GHz steps | `rms_phase_deg`, `rms_gain_db`, `mean_gain_db`, `s11_db` |
| `noise` | .noise at 94 GHz for each state, 290 K source, noiseless load | `nf_db` and each block's share |
| `function` | the logic's output stage at the corner, a held-logic run for the operating point's self-heating, then a 34.5 ns transient of the whole circuit with the control logic in Icarus stepping all 16 states (a command, `cupel/function_bench.py`) | `states_ok`, `power_mw`, `quad_thermal_tail_k` |
| `testmode` | the logic's output stage at the corner, then for each reference setting (off, I, Q) a held-logic run for the operating point's self-heating and a 16.6 ns transient at -42 dBm with the sequencer in quadrants mode, then one run of AC points of the same four states and of the zero code with each reference | `phase_rms_deg`, `zero_drift_pct`, `feedthrough_pct`, `quad_thermal_tail_k` |
| `dacpath` | the logic's output stage at the corner, then two DAC pins driven through it into their level shifters and the extracted core, vcc at both ends (a command, `cupel/dacpath.py`) | `window_error_pct`, `dac_settle_ns`, `shifter_arrival_ns` |
| `drive` | eight input levels, each its own 3 ns transient, and one level again at 6 ns | `p1db_dbm`, `length_check_db` |
| `stability` | LNA two-port from 1 to 300 GHz with its decoupling and the balun's centre tap on the core's bias network; the supply route swept from 0 to 1 nH, then 0 to 40 pH between each LNA load's supply end and its decoupling; the interstage reflection product | `mu_min`, `mu_supply_min`, `interstage_encirclements` |
| `dc` | operating points with the detector off and on for each reference | `vce_max_v`, `vbe_reverse_max_v`, `vm_vcb_min_v` |
| `detector` | the detector block: reference against feedthrough, tap loads, filter, square law at 18 mV, common-mode error, settling | `cm_error_pct`, `square_law_error_pct`, `filter_tau_ps`, `settle_ps` |
| `gtable`, `iqgen`, `levelshift`, `lna` | block benches that project rows use | code-table ratios, quadrature at three code pairs, shifter delay and vddd back-feed, LNA match and its hot-transit-time bound |
| `core` | the drawn core alone, extracted, 16 states (`signoff/vmcore.toml`) | `rms_phase_deg` |
| `ctrl` | the logic's test-mode sequence at its pins, for design work | printed by `signoff sim` |
| `logic` | Icarus self-checking bench and reset test of `cupel_ctrl` | `failures`, `reset_unknowns` |
| `model` | block runs (front end at every code, each quad at every code and sign, reference cells, detector), the fit, OpenVAF, the model's 16 states from 90 to 100 GHz and its 16-state test mode, and the transistors' 16 states at 94 GHz | `agreement_deg`, `rms_phase_deg`, `testmode_rms_deg` |
| `flow` | `cupel_ctrl` through the stock OpenROAD flow at the slow and fast Liberty corners with a 5 % derate, to a routed layout | `setup_slack_ns`, `hold_slack_ns`, `route_violations` |

The transient benches take 1 ps steps and a reltol of 3e-3. Both shift the
absolute phase of the 94 GHz output but move the phase between two states by
less than half a degree, and every transient figure is relative. The test-mode
bench is a command (`cupel/testmode.py`) rather than a plain deck, because
d_cosim cannot restart Icarus for a second analysis in one ngspice session. It
runs each transient as its own ngspice run of the same netlist and seed, and
the AC points in one more run with the logic's instance held in reset.

The transient benches drive `cupel`'s DAC pins as the routed `cupel_ctrl`
does. Its clock tree and each DAC bit's register are simulated on transistors
at the run's corner and sample (`benches/ctrl_stage.sp`), and the whole-circuit
transients take the register's delay after the clock pin and its edge from
that run, behind the co-simulated logic, and drive each pin through the kit
port buffer (`sg13g2_buf_16`) and 9 fF of route. The registers themselves
would triple the devices of a whole-circuit transient. The `dacpath` bench
drives two pins this way into their level shifters and the extracted core, and
prints when each code change reaches the shifter's output and the DAC current,
against the reading window, which opens 1.6 ns after the clock edge.

Every deck runs with a 10 nS shunt on each node and dynamic gmin steps of 2,
and with ngspice's transient operating-point fallback switched off, so an
operating point that the stepping cannot find fails the run instead of
handing over a wrong one.

## Self-heating

Every npn13G2 keeps `selft=0`, because ngspice shares `selft` between the
instances of a netlist, and every bench heats each HBT by its own `dtemp`
instead. `cupel/thermal.py` reads the expanded netlist and writes a script that
alternates an operating point with each device's dissipation times its thermal
resistance (the kit's 3.26 K/mW at Nx=4 and 11.35 K/mW at Nx=1, over its area
draw) until no dtemp moves by more than 0.2 K. In the state loops each state's
modulator dtemps are predicted from its codes and checked against its own
point, and the LNA's carry over from the state before, so a state usually
takes one operating point. A transient takes the point of its operating
point, found in a run of its own with the logic held in reset, and prints how
much of a code change's heating is still to come at the reading window
(`quad_thermal_tail_k`). Each bench prints `thermal_rise_max_k`, the hottest
device's rise. The kit ties the transit time to the circuit temperature, not
to dtemp, so the LNA bench repeats its gain and noise figure with the whole
bench raised by that rise, as a bound (`gain_hot_loss_db`, `nf_hot_rise_db`).

`make selft` and `make testmode-warming` were run at typical with nominal
devices on a clean clone of commit bcba8ee. With `selft=1` on every HBT the
operating point was found in all three transient benches. The function bench
read 16 of 16 states and 64.3 mW, the drive bench gave an input P1dB of
-23.3 dBm, and the test mode 1.14 degrees rms with a zero-code drift of 0.42
percent and the reference at 0.174 of a state. With the static point the CI
run's three typical mismatch samples gave 1.51 to 2.75 degrees and a reference
share of 0.167 to 0.171. Begun 20 ns after `test_en` rises from a cold start,
the test mode read 1.15 degrees rms and 0.40 percent.

## The drawn core

`layout/vmcore.py` draws `vmcore` (both quads with their dump pairs and both
DACs) from the kit's PCells, 34,982 um2. Each axis is a 3 by 8 array of HBTs
fed at its centre, the two quads sit side by side under the output feeds,
which are mirror images of each other, and the two DACs' units form one
interleaved common-centroid array. The tail, gnd and vcc wiring is drawn to
the kit's DC current-density limits. `signoff run signoff/vmcore.toml` checks
DRC, LVS and the extracted core's 16-state row at every corner with five
samples. `make core-netlist` prints the extracted capacitance on each output
(21.8 and 22.0 fF) and tap (17.6 to 17.7 fF) and the bus segments it adds. The
whole-circuit benches read the extracted core and every other block's
schematic. The drawn core still costs about 3.9 dB of mean gain against the
schematic core at typical (`make core-gain`), against the 2 dB aimed at
(design failure "Compact core").

![vmcore layout](doc/plots/vmcore.png)

## The model

`model/cupel.va` describes the channel by the equations of its blocks: the
input as a series R, L and C fitted to the front end's S11, the LNA, balun and
I/Q network as two rational transfers in s/w0 from the source EMF to the I and
Q taps (fourth order over third), a complex tap-loading factor for each code of
each axis, each quad as its complex transconductance for each code and sign, a
tanh limiter on each tap, a second-order output resonance into the 100 ohm
load, the two reference cells gated by refsel and det_en, and the detector as
a square law with a one-pole filter and an offset. It is continuous time, so
the bench steps the codes. Every parameter is a model parameter, set on a
`.model` card that the `model` bench writes into its run folder. The bench simulates the blocks at the corner that it runs at
(the core from its extraction), fits them, compiles the model with OpenVAF, and
runs the model's 16 states from 90 to 100 GHz and its 16-state test mode beside
the transistors' 16 states at 94 GHz.

In the CI run of commit ae176dd the model's rms phase error at 94 GHz is within
0.02 to 0.65 degrees of the transistors' at the four corners (row
`model_agreement`, 1.5 degrees), its own rms phase error over the band is 0.62
to 2.51 degrees (row `model_rms_phase`, 8 degrees), and its 16-state test mode
recovers the phases within 0.51 to 2.17 degrees rms of its own AC phases. The
planted fault `iqgen_q_shunt_decade` writes the I/Q network's Q shunt coil a
decade off and is caught by the model's phase row. The model's compression
comes from a DC knee of the quads and has no LNA term, so `make model-drive` is
a pessimistic record (design failure "Model compression").

## The control logic

`flow/run.sh` takes `cupel_ctrl` through OpenROAD-flow-scripts (platform
ihp-sg13g2) to a routed layout with a 2 ns clock, the kit's slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty corners and a 5 % derate, on one
thread, and reads the setup and hold slack and the routing and antenna
violations from the flow's reports. Each DAC output is constrained with the
pin that it drives, a level shifter's input of `cupel` and about 50 um of
route (137 fF), every port is buffered with `sg13g2_buf_16`, and the clock
tree is built from `sg13g2_buf_8`, so that a code settles early in its 2 ns
test-mode reading.

## Run time

CI's CPU time has differed by more than a factor of two between the machines of
different sessions, and on the slower it is over the budget of 200 CPU minutes.
A clean-clone `.ci/run` of commit ae176dd, alone on an 8-core AMD EPYC virtual
machine with an empty HOME, took 17 minutes 40 seconds of wall clock and 122.4
CPU minutes (118.6 user, 3.8 system), and ended SIGNOFF OPEN for `cupel` (every
failing row on the pending list) and SIGNOFF PASS for `vmcore`; on 2 cores of
that speed it would take about 61 minutes. The same benches, with the same
figures, took 283.9 CPU minutes (39 minutes 58 seconds of wall clock) in the
clean-clone run of commit 71a73ca and 308.4 (44 minutes 43 seconds) in that of
commit dde2017, each alone on an 8-core machine of an earlier session, about
142 and 154 minutes on 2 cores, over both CI's 120 minutes and the budget. In
the run of ae176dd the twelve test-mode runs take 60.3 CPU minutes of ngspice
time (151 in that of 71a73ca): the logic's output stage, three 16.6 ns
transients, three held-logic runs for the self-heating point and one AC run
each. The four function runs take 12.6 (36) and the four `dacpath` runs 1.5
(3.5). The self-heating costs each state of the states and noise benches one
operating point more in the first state and a prediction from the codes after
it. The test mode is reworked next, and its transients are where the time has
to come from.
