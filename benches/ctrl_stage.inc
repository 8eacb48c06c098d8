* cupel_ctrl's routed output stage on transistors: the clock tree's two sg13g2_buf_8 levels,
* a DAC bit's sg13g2_dfrbpq_1 and its sg13g2_buf_16 port buffer
* Net loads are those of the routed layout (flow/run.sh, 6_final.spef): each net's wire,
* and the pins of the cells that the replica leaves out.

* sinks: how many ctrl_bit registers the deck hangs on the leaf, of its six
.subckt ctrl_tree clk ck vddd vss sinks=1
xwire_clk clk vss cparasitic c=10.4f
xroot ck_root clk vddd vss sg13g2_buf_8
* three more leaf buffers' inputs (25.8 fF) and 9.6 fF of wire
xwire_root ck_root vss cparasitic c=35.4f
xleaf ck ck_root vddd vss sg13g2_buf_8
* the leaf's other registers' clock pins (2.6 fF each) and 12.4 fF of wire
xwire_leaf ck vss cparasitic c={(6 - sinks)*2.6f + 12.4f}
.ends ctrl_tree

.subckt ctrl_bit ck d rst_n pin vddd vss
xreg q ck d rst_n vddd vss sg13g2_dfrbpq_1
xport q pin vddd vss ctrl_port
.ends ctrl_bit

* from a register's output to the port
.subckt ctrl_port q pin vddd vss
xwire_q q vss cparasitic c=1.1f
xbuf pin q vddd vss sg13g2_buf_16
xwire_port pin vss cparasitic c=2f
.ends ctrl_port

* the top-level route from a port of cupel_ctrl to a pin of cupel, about 50 um at 0.17 fF/um
.subckt ctrl_route pin vss
xwire pin vss cparasitic c=9f
.ends ctrl_route
