Cupel function: the whole circuit steps all 16 states at 94 GHz under its control logic
.include $ROOT/cells/cupel.sp
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/ctrl_cosim.inc
* One-picosecond steps (ten a carrier period) shift the absolute output phase by
* about 15 degrees against 0.25 ps, but the phase between two states by only
* 0.1 degree and their gain by 0.05 dB. Every figure here is relative, so we
* take 1 ps to keep the run short.
* A reltol of 3e-3 halves the timepoints. Against the default it moved the
* phase between two states by 0.4 degree and their gain by 0.01 dB.
.option reltol=3e-3

* 500 MHz clock with 20 ps edges; rising edges at 0.5 ns + 2 ns n
vclk clk_src 0 pulse(0 {vddd} 0.5n 20p 20p 0.98n 2n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 0.3n 0 0.32n {vddd})
rrst rst_src rst_n 50

* state k is set up 1 ns ahead of the edge at 2.5 ns + 2 ns k
vstate3 st3_src 0 pwl(0 0 17.5n 0 17.52n {vddd})
vstate2 st2_src 0 pwl(0 0 9.5n 0 9.52n {vddd} 17.5n {vddd} 17.52n 0 25.5n 0 25.52n {vddd})
vstate1 st1_src 0 pulse(0 {vddd} 5.5n 20p 20p 3.98n 8n)
vstate0 st0_src 0 pulse(0 {vddd} 3.5n 20p 20p 1.98n 4n)
rstate3 st3_src state3 50
rstate2 st2_src state2 50
rstate1 st1_src state1 50
rstate0 st0_src state0 50
vtest_en test_en 0 0
vquadrants quadrants 0 0

xlogic clk rst_n state3 state2 state1 state0 test_en quadrants
+ i_neg i_mag2 i_mag1 i_mag0 q_neg q_mag2 q_mag1 q_mag0 det_en done
+ reading4 reading3 reading2 reading1 reading0 vddd 0 cupel_logic

* detector off
vrefsel1 refsel1 0 0
vrefsel0 refsel0 0 0

* -40 dBm available from 50 ohm, into 100 ohm differential
vsource source 0 sin(0 6.32m 94e9)
rsource source rfin 50
rload outp outn 100

xcupel rfin outp outn detp detn iref i_mag2 i_mag1 i_mag0 i_neg q_mag2 q_mag1 q_mag0 q_neg
+ refsel1 refsel0 det_en vcc vddd 0 cupel

.control
set num_threads=1
* No transient operating point: where gmin and source stepping fail the run must fail,
* because ngspice's transient fallback ended with the supplies part-way up its ramp.
* A reset brings the fallback back, so it is switched off again after each one.
optran 1 1 1 0 0 0
save v(outp) v(outn) v(vcc) v(vddd) i(vcc) i(vddd)
tran 1p 34.5n 0 1p

* idle power over state 0's period, both supplies
let supply = -(i(vcc)*v(vcc) + i(vddd)*v(vddd))*1000
meas tran power_mw avg supply from=2.5n to=4.5n
echo "power_mw = $&power_mw"
let out = v(outp) - v(outn)
wrdata function.dat out
.endc
.end
