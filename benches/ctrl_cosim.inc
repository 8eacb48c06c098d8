* cupel_ctrl in Icarus through d_cosim, its DAC outputs through the routed output stage
* Needs build/rtl/cupel_ctrl_cosim.vvp, the .param vddd, and the .param line of stage_rise,
* stage_fall, stage_rise_ramp and stage_fall_ramp that cupel.ctrlstage measures at the
* run's corner.
.include $ROOT/benches/ctrl_stage.inc

* Equal thresholds so a clock edge never passes through an unknown level, which Icarus would
* count as a second posedge.
.model ctrl_adc adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p
.model ctrl_dac dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=20p t_fall=20p
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cupel_ctrl_cosim.vvp"] delay=1p

* The registers on transistors would triple the devices of a whole-circuit transient, so
* the clock tree and each DAC bit's register are their delay and edge, measured on
* transistors at the same corner, and only the port buffers are kit cells.
.model ctrl_reg d_buffer rise_delay={stage_rise} fall_delay={stage_fall} input_load=1e-15
.model ctrl_edge dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ t_rise={stage_rise_ramp} t_fall={stage_fall_ramp}

.subckt cupel_logic clk rst_n state3 state2 state1 state0 test_en quadrants
+ i_neg i_mag2 i_mag1 i_mag0 q_neg q_mag2 q_mag1 q_mag0 det_en done
+ reading4 reading3 reading2 reading1 reading0 vddd vss

aadc [clk rst_n state3 state2 state1 state0 test_en quadrants]
+ [d_clk d_rst_n d_state3 d_state2 d_state1 d_state0 d_test_en d_quadrants] ctrl_adc

artl [d_clk d_rst_n d_state3 d_state2 d_state1 d_state0 d_test_en d_quadrants]
+ [d_i_neg d_i_mag2 d_i_mag1 d_i_mag0 d_q_neg d_q_mag2 d_q_mag1 d_q_mag0 d_det_en d_done
+ d_reading4 d_reading3 d_reading2 d_reading1 d_reading0] ctrl_rtl

* registers
areg_i_neg d_i_neg r_i_neg ctrl_reg
areg_i_mag2 d_i_mag2 r_i_mag2 ctrl_reg
areg_i_mag1 d_i_mag1 r_i_mag1 ctrl_reg
areg_i_mag0 d_i_mag0 r_i_mag0 ctrl_reg
areg_q_neg d_q_neg r_q_neg ctrl_reg
areg_q_mag2 d_q_mag2 r_q_mag2 ctrl_reg
areg_q_mag1 d_q_mag1 r_q_mag1 ctrl_reg
areg_q_mag0 d_q_mag0 r_q_mag0 ctrl_reg

* det_en is test_en through buffers, with no register
aedge [r_i_neg r_i_mag2 r_i_mag1 r_i_mag0 r_q_neg r_q_mag2 r_q_mag1 r_q_mag0 d_det_en]
+ [q_i_neg q_i_mag2 q_i_mag1 q_i_mag0 q_q_neg q_q_mag2 q_q_mag1 q_q_mag0 q_det_en] ctrl_edge

* done and reading only go to the bench's probes, so they come straight from a bridge
adac [d_done d_reading4 d_reading3 d_reading2 d_reading1 d_reading0]
+ [done reading4 reading3 reading2 reading1 reading0] ctrl_dac

* port buffers, and the route to cupel's pins
xport_i_neg q_i_neg i_neg vddd vss ctrl_port
xport_i_mag2 q_i_mag2 i_mag2 vddd vss ctrl_port
xport_i_mag1 q_i_mag1 i_mag1 vddd vss ctrl_port
xport_i_mag0 q_i_mag0 i_mag0 vddd vss ctrl_port
xport_q_neg q_q_neg q_neg vddd vss ctrl_port
xport_q_mag2 q_q_mag2 q_mag2 vddd vss ctrl_port
xport_q_mag1 q_q_mag1 q_mag1 vddd vss ctrl_port
xport_q_mag0 q_q_mag0 q_mag0 vddd vss ctrl_port
xport_det_en q_det_en det_en vddd vss ctrl_port
xroute_i_neg i_neg vss ctrl_route
xroute_i_mag2 i_mag2 vss ctrl_route
xroute_i_mag1 i_mag1 vss ctrl_route
xroute_i_mag0 i_mag0 vss ctrl_route
xroute_q_neg q_neg vss ctrl_route
xroute_q_mag2 q_mag2 vss ctrl_route
xroute_q_mag1 q_mag1 vss ctrl_route
xroute_q_mag0 q_mag0 vss ctrl_route
xroute_det_en det_en vss ctrl_route
.ends cupel_logic
