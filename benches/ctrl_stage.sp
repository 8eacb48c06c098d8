Cupel control output stage: the clock pin of cupel_ctrl to a DAC bit's register output, as routed
.include $ROOT/benches/route.inc
.include $ROOT/benches/ctrl_stage.inc

vddd vddd_source 0 {vddd}
xroute_vddd vddd_source vddd supply_route

* 500 MHz clock with 30 ps edges, rising at 0.5 ns and 2.5 ns
vclk clk_source 0 pulse(0 {vddd} 0.5n 30p 30p 0.97n 2n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 0.1n 0 0.13n {vddd})
rrst rst_source rst_n 50
xtree clk ck vddd 0 ctrl_tree sinks=1

* the register takes a one at the first edge and a zero at the second
vd d 0 pwl(0 0 0.2n 0 0.23n {vddd} 2.2n {vddd} 2.23n 0)
xbit ck d rst_n pin vddd 0 ctrl_bit

* the pin's load: the route and a level shifter's 128 um of input gate
xroute pin 0 ctrl_route
xshifter pin 0 cparasitic c=128f

.control
set num_threads=1
optran 1 1 1 0 0 0
save clk xbit.q
tran 1p 4.5n 0 1p
wrdata ctrl_stage.dat v(clk) v(xbit.q)
.endc
.end
