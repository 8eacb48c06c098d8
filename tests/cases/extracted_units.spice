* three current-source units, one drawn mirrored, a tied dummy and an HBT
.subckt core a b gnd
X0 gnd gnd gnd gnd sg13_hv_nmos ad=1p pd=2u as=5p ps=9u w=4.5u l=0.5u pre_layout=0
X1 n1 bias gnd gnd sg13_hv_nmos ad=1.5p pd=9u as=2p ps=10u w=4.5u l=0.5u pre_layout=0
X2 gnd bias n1 gnd sg13_hv_nmos ad=2p pd=10u as=1.5p ps=9u w=4.5u l=0.5u pre_layout=0
X3 n1 bias gnd gnd sg13_hv_nmos ad=1.5p pd=9u as=2p ps=10u
+ w=4.5u l=0.5u pre_layout=0
X4 n1 bias gnd gnd sg13_hv_nmos ad=1.5p pd=9u as=2p ps=10u w=4.5u l=0.45u pre_layout=0
X5 a b n1 gnd npn13g2 nx=1
C0 a gnd 2.5f
.ends core
