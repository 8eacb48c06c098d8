* coil: lumped on-chip inductor, Q of 12 at 94 GHz
.subckt coil a b l=100p
.param rs={2*3.14159265*94e9*l/12}
l1 a mid {l}
r1 mid b {rs}
.ends coil
