cupel_ctrl co-simulation, test-mode sequence with quadrants high
.include ctrl_cosim.inc
.include $ROOT/benches/codetable.inc

* The output stage's delays and edges as cupel.ctrlstage measured them at slow_cold. This
* bench checks only the sequence, so it takes the slowest corner's at every corner.
.param stage_rise=0.40n stage_fall=0.43n stage_latency=2p stage_rise_ramp=158p stage_fall_ramp=84p

.include $ROOT/benches/route.inc
vddd vddd_source 0 {vddd}
xroute_vddd vddd_source vddd supply_route

* stimulus: 500 MHz clock, reset released between edges, test_en high through reset
vclk clk 0 pulse(0 {vddd} 1n 40p 40p 960p 2n)
vrst rst_n 0 pwl(0 0 4n 0 4.04n {vddd})
vtest test_en 0 {vddd}
vquad quadrants 0 {vddd}
vstate3 state3 0 0
vstate2 state2 0 pwl(0 0 13n 0 13.04n {vddd})
vstate1 state1 0 pulse(0 {vddd} 2.5n 40p 40p 2.96n 6n)
vstate0 state0 0 {vddd}

xlogic clk rst_n state3 state2 state1 state0 test_en quadrants
+ i_neg i_mag2 i_mag1 i_mag0 q_neg q_mag2 q_mag1 q_mag0 det_en done
+ reading4 reading3 reading2 reading1 reading0 vddd 0 cupel_logic

* pin loads: a level shifter at each DAC input of cupel, its inverter at det_en, a
* tester's probe on done and reading
cload_i_neg i_neg 0 128f
cload_i_mag2 i_mag2 0 128f
cload_i_mag1 i_mag1 0 128f
cload_i_mag0 i_mag0 0 128f
cload_q_neg q_neg 0 128f
cload_q_mag2 q_mag2 0 128f
cload_q_mag1 q_mag1 0 128f
cload_q_mag0 q_mag0 0 128f
cload_det_en det_en 0 2.9f
cload_done done 0 5f
cload_reading4 reading4 0 5f
cload_reading3 reading3 0 5f
cload_reading2 reading2 0 5f
cload_reading1 reading1 0 5f
cload_reading0 reading0 0 5f

.control
set num_threads=1
save vddd i_neg i_mag2 i_mag1 i_mag0 q_neg q_mag2 q_mag1 q_mag0 det_en done reading4 reading3 reading2 reading1 reading0
tran 5p 25n
linearize

* middle of each period: in reset, then after each clock edge from the first one after reset
compose sample_times values 2.5n 6.02n 8.02n 10.02n 12.02n 14.02n 16.02n 18.02n 20.02n 22.02n 24.02n
* expected bits at those times: reset, two settling periods, reference alone, states 1 5 9 13
* from the code table (its lists count from 1), last zero-code reading, done
compose want_i_neg    values 0 0 0 0 $table_i_neg[2] $table_i_neg[6] $table_i_neg[10] $table_i_neg[14] 0 0 0
compose want_i_mag2   values 0 0 0 0 $table_i_mag2[2] $table_i_mag2[6] $table_i_mag2[10] $table_i_mag2[14] 0 0 0
compose want_i_mag1   values 0 0 0 0 $table_i_mag1[2] $table_i_mag1[6] $table_i_mag1[10] $table_i_mag1[14] 0 0 0
compose want_i_mag0   values 0 0 0 0 $table_i_mag0[2] $table_i_mag0[6] $table_i_mag0[10] $table_i_mag0[14] 0 0 0
compose want_q_neg    values 0 0 0 0 $table_q_neg[2] $table_q_neg[6] $table_q_neg[10] $table_q_neg[14] 0 0 0
compose want_q_mag2   values 0 0 0 0 $table_q_mag2[2] $table_q_mag2[6] $table_q_mag2[10] $table_q_mag2[14] 0 0 0
compose want_q_mag1   values 0 0 0 0 $table_q_mag1[2] $table_q_mag1[6] $table_q_mag1[10] $table_q_mag1[14] 0 0 0
compose want_q_mag0   values 0 0 0 0 $table_q_mag0[2] $table_q_mag0[6] $table_q_mag0[10] $table_q_mag0[14] 0 0 0
compose want_det_en   values 1 1 1 1 1 1 1 1 1 1 1
compose want_done     values 0 0 0 0 0 0 0 0 0 1 1
compose want_reading4 values 1 1 1 0 0 0 0 0 0 1 1
compose want_reading3 values 1 1 1 0 0 0 0 0 0 1 1
compose want_reading2 values 1 1 1 0 0 0 0 1 1 1 1
compose want_reading1 values 1 1 1 0 0 1 1 0 0 1 1
compose want_reading0 values 1 1 1 0 1 0 1 0 1 1 1

let step = time[1] - time[0]
let cosim_errors = 0
foreach node i_neg i_mag2 i_mag1 i_mag0 q_neg q_mag2 q_mag1 q_mag0 det_en done reading4 reading3 reading2 reading1 reading0
  let wanted = want_$node
  let k = 0
  while k < length(sample_times)
    let index = floor(sample_times[k] / step + 0.5)
    let level = v($node)[index]
    let bit = level gt 0.5 * v(vddd)[index]
    if bit ne wanted[k]
      let cosim_errors = cosim_errors + 1
      let sample_time = sample_times[k]
      echo "mismatch on $node at $&sample_time s: $&level V"
    end
    let k = k + 1
  end
end
echo "cosim_errors = $&cosim_errors"
.endc
.end
