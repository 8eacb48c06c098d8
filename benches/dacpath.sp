Cupel DAC path: cupel_ctrl's output stage into two DAC pins, through to the DAC current
.include $ROOT/cells/cupel.sp
.include $ROOT/benches/route.inc
.include $ROOT/benches/ctrl_stage.inc

* cupel/dacpath.py sets vccval, to each end of the supply range, and the output stage's
* delays and edges at the corner (the stage_ parameters that cupel.ctrlstage writes).
vcc vcc_source 0 {vccval}
xroute_vcc vcc_source vcc supply_route
vddd vddd_source 0 {vddd}
xroute_vddd vddd_source vddd supply_route
biref vcc iref i = 100u*(temper + 273.15)/300.15

* cupel_ctrl's clock pin, 500 MHz with 30 ps edges rising at 0.5 ns + 2 ns n, loaded by
* the clock tree's root buffer and its wire
vclk clk_source 0 pulse(0 {vddd} 0.5n 30p 30p 0.97n 2n)
rclk clk_source clk 50
xwire_clk clk 0 cparasitic c=13f

* The registers of i_mag2 and i_neg, as their delay after the clock pin and their edge.
* i_mag2 rises at the first edge and falls at the fourth, i_neg rises at the second and
* falls at the third; i_mag1 and i_mag0 stay high, so the I code steps 3, 7, -7, 7, 3.
.param edge1=0.515n edge2=2.515n edge3=4.515n edge4=6.515n
vreg_mag2 reg_mag2 0 pwl(0 0 {edge1 + stage_latency + stage_rise} 0
+ {edge1 + stage_latency + stage_rise + stage_rise_ramp} {vddd}
+ {edge4 + stage_latency + stage_fall} {vddd} {edge4 + stage_latency + stage_fall + stage_fall_ramp} 0)
vreg_neg reg_neg 0 pwl(0 0 {edge2 + stage_latency + stage_rise} 0
+ {edge2 + stage_latency + stage_rise + stage_rise_ramp} {vddd}
+ {edge3 + stage_latency + stage_fall} {vddd} {edge3 + stage_latency + stage_fall + stage_fall_ramp} 0)
xport_mag2 reg_mag2 i_mag2 vddd 0 ctrl_port
xport_neg reg_neg i_neg vddd 0 ctrl_port
xroute_mag2 i_mag2 0 ctrl_route
xroute_neg i_neg 0 ctrl_route

* the other DAC pins held
vi_mag1 i_mag1 0 {vddd}
vi_mag0 i_mag0 0 {vddd}
vq_mag2 q_mag2 0 0
vq_mag1 q_mag1 0 0
vq_mag0 q_mag0 0 0
vq_neg q_neg 0 0

* the level shifters and the core, wired as cupel wires them
xls_i_mag2 i_mag2 i_mag2_h i_mag2_hb vddd vcc 0 levelshift
xls_i_mag1 i_mag1 i_mag1_h i_mag1_hb vddd vcc 0 levelshift
xls_i_mag0 i_mag0 i_mag0_h i_mag0_hb vddd vcc 0 levelshift
xls_i_neg i_neg i_neg_h i_neg_hb vddd vcc 0 levelshift
xls_q_mag2 q_mag2 q_mag2_h q_mag2_hb vddd vcc 0 levelshift
xls_q_mag1 q_mag1 q_mag1_h q_mag1_hb vddd vcc 0 levelshift
xls_q_mag0 q_mag0 q_mag0_h q_mag0_hb vddd vcc 0 levelshift
xls_q_neg q_neg q_neg_h q_neg_hb vddd vcc 0 levelshift
xvm core_ip core_in core_qp core_qn core_outp core_outn vb iref ib_lna ib_det
+ i_mag2_h i_mag1_h i_mag0_h i_neg_h q_mag2_h q_mag1_h q_mag0_h q_neg_h
+ i_mag2_hb i_mag1_hb i_mag0_hb i_neg_hb q_mag2_hb q_mag1_hb q_mag0_hb q_neg_hb vcc 0 vmcore
xbus core_ip core_in core_qp core_qn core_outp core_outn ip in qp qn outp outn core_bus

* The I bases sit 120 mV apart about the base bias, so each I pair's current goes to one
* output and the signed I current shows across the two 10 ohm output loads; the Q bases
* sit together. Each base node is fed through 30 ohm, about the I/Q network's source
* resistance.
vip ip_source vcc dc -0.35
vin in_source vcc dc -0.47
vqp qp_source vcc dc -0.41
vqn qn_source vcc dc -0.41
rip ip_source ip 30
rin in_source in 30
rqp qp_source qp 30
rqn qn_source qn 30
routp outp vcc 10
routn outn vcc 10
* the LNA's and the detector's mirror outputs, about 1 V below vcc
rib_lna ib_lna vcc 10k
rib_det ib_det vcc 10k

.control
set num_threads=1
* No transient operating point: where gmin and source stepping fail the run must fail.
optran 1 1 1 0 0 0
listing expand > thermal_listing.txt
shell PYTHONPATH=$ROOT python3 -m cupel.thermal thermal_listing.txt thermal.ng
source thermal.ng
save clk i_mag2 i_neg i_mag2_h i_neg_h outp outn
tran 2p 8.6n 0 2p
wrdata {output} v(clk) v(i_mag2) v(i_neg) v(i_mag2_h) v(i_neg_h) v(outp) v(outn)
echo "thermal_rise_max_k = $&thermal_rise_max"
.endc
.end
