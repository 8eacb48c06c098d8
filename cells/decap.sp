* decap: local supply decoupling at the supply end of an RF load

.subckt decap top gnd lwire=0

* wire from the load's supply end to the plates, swept by the stability bench
lwire top plate {lwire}

* Two 30 um plates on full-width feeds carry about 6 pH together, where a single
* 45 um plate on a 2 um feed carries about 30 pH.
xc1 plate gnd gnd cap_rfcmim w=30u l=30u wfeed=28.8u
xc2 plate gnd gnd cap_rfcmim w=30u l=30u wfeed=28.8u

* damped bank, so that the plates and the supply route form no high-Q ring
xrdamp plate damp gnd rppd w=10u l=0.5u
xcdamp damp gnd cap_cmim w=60u l=60u
.ends decap
