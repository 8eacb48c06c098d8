* One axis of the modulator DAC: three steered bits and the sign commutator
.subckt vmdac ea eb ed bias mag2 mag1 mag0 neg mag2b mag1b mag0b negb gnd wgt2=4.3 wgt1=1.8 wgt0=0.9

* sign commutator, carries the whole signal share (up to 5 mA)
* W sets about 0.12 V at 5 mA with the gate at vcc and the source near 0.9 V
xsa ea negb sig gnd sg13_hv_nmos w=200u l=0.45u ng=20
xsb eb neg sig gnd sg13_hv_nmos w=200u l=0.45u ng=20

* bit switches, W in proportion to the bit current
xs2 sig mag2 n2 gnd sg13_hv_nmos w={25u*wgt2} l=0.45u ng={max(1, floor(wgt2*2.5+0.5))}
xd2 ed mag2b n2 gnd sg13_hv_nmos w={25u*wgt2} l=0.45u ng={max(1, floor(wgt2*2.5+0.5))}
xs1 sig mag1 n1 gnd sg13_hv_nmos w={25u*wgt1} l=0.45u ng={max(1, floor(wgt1*2.5+0.5))}
xd1 ed mag1b n1 gnd sg13_hv_nmos w={25u*wgt1} l=0.45u ng={max(1, floor(wgt1*2.5+0.5))}
xs0 sig mag0 n0 gnd sg13_hv_nmos w={25u*wgt0} l=0.45u ng={max(1, floor(wgt0*2.5+0.5))}
xd0 ed mag0b n0 gnd sg13_hv_nmos w={25u*wgt0} l=0.45u ng={max(1, floor(wgt0*2.5+0.5))}

* bit current sources, unit 0.714 mA at 90 um / 0.5 um
* gm/ID 8: ID/W 7.9 uA/um, Vdsat near 0.2 V, sigma(ID) 0.9 percent for one unit
xc2 n2 bias gnd gnd sg13_hv_nmos w={90u*wgt2} l=0.5u ng={max(1, floor(wgt2*9+0.5))}
xc1 n1 bias gnd gnd sg13_hv_nmos w={90u*wgt1} l=0.5u ng={max(1, floor(wgt1*9+0.5))}
xc0 n0 bias gnd gnd sg13_hv_nmos w={90u*wgt0} l=0.5u ng={max(1, floor(wgt0*9+0.5))}
.ends vmdac
