* cupel_ctrl in Icarus through d_cosim, outputs on kit inverters
* Needs build/rtl/cupel_ctrl_cosim.vvp and the .param vddd.

* Equal thresholds so a clock edge never passes through an unknown level, which Icarus would
* count as a second posedge.
.model ctrl_adc adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p
.model ctrl_dac dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=20p t_fall=20p
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cupel_ctrl_cosim.vvp"] delay=1p
.model ctrl_not d_inverter rise_delay=1p fall_delay=1p input_load=1e-15

.subckt cupel_logic clk rst_n state3 state2 state1 state0 test_en quadrants
+ i_neg i_mag2 i_mag1 i_mag0 q_neg q_mag2 q_mag1 q_mag0 det_en done
+ reading4 reading3 reading2 reading1 reading0 vddd vss

aadc [clk rst_n state3 state2 state1 state0 test_en quadrants]
+ [d_clk d_rst_n d_state3 d_state2 d_state1 d_state0 d_test_en d_quadrants] ctrl_adc

artl [d_clk d_rst_n d_state3 d_state2 d_state1 d_state0 d_test_en d_quadrants]
+ [d_i_neg d_i_mag2 d_i_mag1 d_i_mag0 d_q_neg d_q_mag2 d_q_mag1 d_q_mag0 d_det_en d_done
+ d_reading4 d_reading3 d_reading2 d_reading1 d_reading0] ctrl_rtl

* The DAC and det_en lines leave the bridges inverted and the kit's inverters put them
* right. An inverter has two devices where a buffer has four, and each PSP device costs
* about 0.06 s per nanosecond of these transients.
anot_i_neg d_i_neg n_i_neg ctrl_not
anot_i_mag2 d_i_mag2 n_i_mag2 ctrl_not
anot_i_mag1 d_i_mag1 n_i_mag1 ctrl_not
anot_i_mag0 d_i_mag0 n_i_mag0 ctrl_not
anot_q_neg d_q_neg n_q_neg ctrl_not
anot_q_mag2 d_q_mag2 n_q_mag2 ctrl_not
anot_q_mag1 d_q_mag1 n_q_mag1 ctrl_not
anot_q_mag0 d_q_mag0 n_q_mag0 ctrl_not
anot_det_en d_det_en n_det_en ctrl_not

adac [n_i_neg n_i_mag2 n_i_mag1 n_i_mag0 n_q_neg n_q_mag2 n_q_mag1 n_q_mag0 n_det_en d_done
+ d_reading4 d_reading3 d_reading2 d_reading1 d_reading0]
+ [a_i_neg a_i_mag2 a_i_mag1 a_i_mag0 a_q_neg a_q_mag2 a_q_mag1 a_q_mag0 a_det_en done
+ reading4 reading3 reading2 reading1 reading0] ctrl_dac

* kit inverters, so that no bridge drives an analog block; done and reading only
* go to the bench's probes, so they come straight from the bridges
xinv_i_neg i_neg a_i_neg vddd vss sg13g2_inv_4
xinv_i_mag2 i_mag2 a_i_mag2 vddd vss sg13g2_inv_4
xinv_i_mag1 i_mag1 a_i_mag1 vddd vss sg13g2_inv_4
xinv_i_mag0 i_mag0 a_i_mag0 vddd vss sg13g2_inv_4
xinv_q_neg q_neg a_q_neg vddd vss sg13g2_inv_4
xinv_q_mag2 q_mag2 a_q_mag2 vddd vss sg13g2_inv_4
xinv_q_mag1 q_mag1 a_q_mag1 vddd vss sg13g2_inv_4
xinv_q_mag0 q_mag0 a_q_mag0 vddd vss sg13g2_inv_4
xinv_det_en det_en a_det_en vddd vss sg13g2_inv_4
.ends cupel_logic
