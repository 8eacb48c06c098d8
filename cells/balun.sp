* balun: lumped transformer, coils of Q 12 at 94 GHz, centre-tapped secondary
.subckt balun p1 p2 s1 s2 ct
+ lp=120p ls=27p k=0.75 kss=0.5 cp=4f cs=10f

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
lsa s1 sa {lsh}
rsa sa ct {rsh}
lsb ct sb {lsh}
rsb sb s2 {rsh}

kpa lp lsa {kh}
kpb lp lsb {kh}
kab lsa lsb {kss}

* tuning capacitors
xcp p1 p2 cap_cmim w={sqrt(cp/1.5e-15)*1u} l={sqrt(cp/1.5e-15)*1u}
xcs s1 s2 cap_cmim w={sqrt(cs/1.5e-15)*1u} l={sqrt(cs/1.5e-15)*1u}
.ends balun
