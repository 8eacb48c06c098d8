* balun: lumped transformer, coils of Q 12 at 94 GHz, centre-tapped secondary
.subckt balun p1 p2 s1 s2 ct
+ lp=80p ls=14p k=0.75 kss=0.5 cp=4f

* Each secondary half couples to the primary at k*sqrt((1+kss)/2), so that the
* whole secondary sees k. kss is the coupling between the two halves. The half
* resistance gives the whole secondary a Q of 12.
.param lsh={ls/(2*(1+kss))}
.param kh={k*sqrt((1+kss)/2)}
.param rsh={2*3.14159265*94e9*ls/24}

* primary
lp p1 pm {lp}
rp pm p2 {2*3.14159265*94e9*lp/12}

* secondary halves
lsa t1 sa {lsh}
rsa sa ct {rsh}
lsb ct sb {lsh}
rsb sb t2 {rsh}

kpa lp lsa {kh}
kpb lp lsb {kh}
kab lsa lsb {kss}

* Below about 100 GHz the secondary is close to a short, so the output port
* reflects almost fully and the LNA's mu falls to 1.04. A 2.3 ohm resistor in
* each half keeps mu above 1.15 down to DC (1.7 ohm at fast_cold).
* The balun has no ground pin, so each resistor's substrate terminal is tied to
* its coil end. Its 1 to 2 fF to substrate lies inside the wire load that the top
* level puts on each secondary lead. With the substrate terminal on ground or on
* the centre tap, the whole circuit's operating point did not converge.
xrsa t1 s1 t1 rsil w=10u l=2u
xrsb t2 s2 t2 rsil w=10u l=2u

* primary tuning capacitor
xcp p1 p2 cap_cmim w={sqrt(cp/1.5e-15)*1u} l={sqrt(cp/1.5e-15)*1u}
.ends balun
