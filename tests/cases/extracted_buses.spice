* a quad half with its output and base nets, and their wiring capacitance
.subckt core outp ip e gnd
X1 outp ip e gnd npn13g2 nx=1
X2 outp ip e gnd npn13g2 nx=1
Cw0 outp gnd 20f
Cw1 ip outp 1f
Cw2 e gnd 3f
.ends core
