Cupel testmode: detector readings of four states for one reference, or one state's AC phase
* cupel/testmode.py sets the parameters and the analysis of each run
.include $ROOT/cells/cupel.sp
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/codetable.inc
.include $ROOT/benches/ctrl_cosim.inc
* One-picosecond steps (ten a carrier period) shift the absolute output phase by
* about 15 degrees against 0.25 ps, but the phase between two states by only
* 0.1 degree and their gain by 0.05 dB. Every figure here is relative, so we
* take 1 ps to keep the run short.
.option reltol=3e-3

* ref_setting: 0 off, 1 from I, 2 from Q. ac_run = 1 holds the logic in reset and
* sets the DAC pins to the codes of `state` for the AC runs. warm_up (ns) above 0
* starts the transients cold: test_en rises at 0.5 ns with reset held, and reset
* is released warm_up ns later, as a tester does.
.param ref_setting=0 ac_run=0 state=0 warm_up=0

vclk clk_src 0 pulse(0 {vddd} 0.5n 20p 20p 0.98n 2n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {0.3n + warm_up*1n} 0 {0.32n + warm_up*1n} {vddd*(1 - ac_run)})
rrst rst_src rst_n 50
vstate3 state3 0 0
vstate2 state2 0 0
vstate1 state1 0 0
vstate0 state0 0 0

* test_en is high through reset, so the detector is biased at the operating point,
* unless the run starts cold
vtest_en test_en 0 pwl(0 {vddd*max(warm_up == 0, ac_run)} 0.5n {vddd*max(warm_up == 0, ac_run)} 0.52n {vddd})
vquadrants quadrants 0 {vddd}

xlogic clk rst_n state3 state2 state1 state0 test_en quadrants
+ i_neg_logic i_mag2_logic i_mag1_logic i_mag0_logic q_neg_logic q_mag2_logic q_mag1_logic q_mag0_logic
+ det_en_logic done reading4 reading3 reading2 reading1 reading0 vddd 0 cupel_logic

* The co-simulated outputs move only at the first time step, so det_en from the logic
* is low at the operating point and the detector would start cold. The RTL's det_en
* is test_en, so it is taken from test_en through a kit buffer instead.
xbuf_det_en det_en test_en vddd 0 sg13g2_buf_4

* zero in the transients; in the AC runs the logic output is low and these set the codes
vi_mag2 i_mag2 i_mag2_logic {ac_run*vddd*bit_i_mag2(state)}
vi_mag1 i_mag1 i_mag1_logic {ac_run*vddd*bit_i_mag1(state)}
vi_mag0 i_mag0 i_mag0_logic {ac_run*vddd*bit_i_mag0(state)}
vi_neg i_neg i_neg_logic {ac_run*vddd*bit_i_neg(state)}
vq_mag2 q_mag2 q_mag2_logic {ac_run*vddd*bit_q_mag2(state)}
vq_mag1 q_mag1 q_mag1_logic {ac_run*vddd*bit_q_mag1(state)}
vq_mag0 q_mag0 q_mag0_logic {ac_run*vddd*bit_q_mag0(state)}
vq_neg q_neg q_neg_logic {ac_run*vddd*bit_q_neg(state)}

vrefsel0 refsel0 0 {vddd*(ref_setting == 1)}
vrefsel1 refsel1 0 {vddd*(ref_setting == 2)}

* 5 mV EMF from 50 ohm (-42 dBm available) gives about 9.6 mV peak at the squarer at
* typical with the extracted core, 4.4 mV at slow_hot and 18 mV at fast_cold (scaled by
* the states bench's mean gains). At -52 dBm the squarer saw 3 mV at typical; at -44 dBm
* the slow_hot readings, under 0.1 mV, were still settling from the code changes' 2 mV
* glitches in two of three samples. The detector bench checks the square law at 18 mV.
* The reference moves a state's output by about a quarter either way.
vsource source 0 dc 0 ac 1 sin(0 5m 94e9)
rsource source rfin 50
rload outp outn 100

xcupel rfin outp outn detp detn iref i_mag2 i_mag1 i_mag0 i_neg q_mag2 q_mag1 q_mag0 q_neg
+ refsel1 refsel0 det_en vcc vddd 0 cupel
.end
