* Vector-modulator core: I and Q Gilbert quads with dump pairs, DACs and bias
.subckt vmcore ip in qp qn outp outn vb iref ib_lna ib_det
+ i_mag2 i_mag1 i_mag0 i_neg q_mag2 q_mag1 q_mag0 q_neg
+ i_mag2b i_mag1b i_mag0b i_negb q_mag2b q_mag1b q_mag0b q_negb vcc gnd
+ wgt2=4.3 wgt1=1.8 wgt0=0.9

* Every quad and dump device is four Nx=1 instances, each with its own area draw.
* Nx=1 keeps the base load near its floor, and 0.63 mA per instance at full code
* sits below the fT peak, so the pairs compress less.
* Every HBT keeps selft=0 because ngspice shares selft between instances, and the
* benches heat each device by its dtemp from its own dissipation. A full-code device
* dissipates about 0.8 mW and runs about 9 K hot, a device of an idle pair none.

* I pair A
xqiap1 outp ip eia gnd npn13G2 Nx=1 selft=0
xqiap2 outp ip eia gnd npn13G2 Nx=1 selft=0
xqiap3 outp ip eia gnd npn13G2 Nx=1 selft=0
xqiap4 outp ip eia gnd npn13G2 Nx=1 selft=0
xqian1 outn in eia gnd npn13G2 Nx=1 selft=0
xqian2 outn in eia gnd npn13G2 Nx=1 selft=0
xqian3 outn in eia gnd npn13G2 Nx=1 selft=0
xqian4 outn in eia gnd npn13G2 Nx=1 selft=0

* I pair B, collectors crossed
xqibp1 outn ip eib gnd npn13G2 Nx=1 selft=0
xqibp2 outn ip eib gnd npn13G2 Nx=1 selft=0
xqibp3 outn ip eib gnd npn13G2 Nx=1 selft=0
xqibp4 outn ip eib gnd npn13G2 Nx=1 selft=0
xqibn1 outp in eib gnd npn13G2 Nx=1 selft=0
xqibn2 outp in eib gnd npn13G2 Nx=1 selft=0
xqibn3 outp in eib gnd npn13G2 Nx=1 selft=0
xqibn4 outp in eib gnd npn13G2 Nx=1 selft=0

* I dump pair
xqidp1 vcc ip eid gnd npn13G2 Nx=1 selft=0
xqidp2 vcc ip eid gnd npn13G2 Nx=1 selft=0
xqidp3 vcc ip eid gnd npn13G2 Nx=1 selft=0
xqidp4 vcc ip eid gnd npn13G2 Nx=1 selft=0
xqidn1 vcc in eid gnd npn13G2 Nx=1 selft=0
xqidn2 vcc in eid gnd npn13G2 Nx=1 selft=0
xqidn3 vcc in eid gnd npn13G2 Nx=1 selft=0
xqidn4 vcc in eid gnd npn13G2 Nx=1 selft=0

* Q pair A
xqqap1 outp qp eqa gnd npn13G2 Nx=1 selft=0
xqqap2 outp qp eqa gnd npn13G2 Nx=1 selft=0
xqqap3 outp qp eqa gnd npn13G2 Nx=1 selft=0
xqqap4 outp qp eqa gnd npn13G2 Nx=1 selft=0
xqqan1 outn qn eqa gnd npn13G2 Nx=1 selft=0
xqqan2 outn qn eqa gnd npn13G2 Nx=1 selft=0
xqqan3 outn qn eqa gnd npn13G2 Nx=1 selft=0
xqqan4 outn qn eqa gnd npn13G2 Nx=1 selft=0

* Q pair B, collectors crossed
xqqbp1 outn qp eqb gnd npn13G2 Nx=1 selft=0
xqqbp2 outn qp eqb gnd npn13G2 Nx=1 selft=0
xqqbp3 outn qp eqb gnd npn13G2 Nx=1 selft=0
xqqbp4 outn qp eqb gnd npn13G2 Nx=1 selft=0
xqqbn1 outp qn eqb gnd npn13G2 Nx=1 selft=0
xqqbn2 outp qn eqb gnd npn13G2 Nx=1 selft=0
xqqbn3 outp qn eqb gnd npn13G2 Nx=1 selft=0
xqqbn4 outp qn eqb gnd npn13G2 Nx=1 selft=0

* Q dump pair
xqqdp1 vcc qp eqd gnd npn13G2 Nx=1 selft=0
xqqdp2 vcc qp eqd gnd npn13G2 Nx=1 selft=0
xqqdp3 vcc qp eqd gnd npn13G2 Nx=1 selft=0
xqqdp4 vcc qp eqd gnd npn13G2 Nx=1 selft=0
xqqdn1 vcc qn eqd gnd npn13G2 Nx=1 selft=0
xqqdn2 vcc qn eqd gnd npn13G2 Nx=1 selft=0
xqqdn3 vcc qn eqd gnd npn13G2 Nx=1 selft=0
xqqdn4 vcc qn eqd gnd npn13G2 Nx=1 selft=0

* DACs
xdaci eia eib eid iref i_mag2 i_mag1 i_mag0 i_neg i_mag2b i_mag1b i_mag0b i_negb gnd vmdac
+ wgt2={wgt2} wgt1={wgt1} wgt0={wgt0}
xdacq eqa eqb eqd iref q_mag2 q_mag1 q_mag0 q_neg q_mag2b q_mag1b q_mag0b q_negb gnd vmdac
+ wgt2={wgt2} wgt1={wgt1} wgt0={wgt0}

* bias master and mirrors, gm/ID 8 like the DAC unit (ID/W 7.9 uA/um)
xmaster iref iref gnd gnd sg13_hv_nmos w=12.6u l=0.5u ng=2
xmir_lna ib_lna iref gnd gnd sg13_hv_nmos w=12.6u l=0.5u ng=2
xmir_det ib_det iref gnd gnd sg13_hv_nmos w=12.6u l=0.5u ng=2

* base bias: about 0.7 mA PTAT (the sink sits at 2.1 V) through 0.58 kohm puts vb 0.41 V under vcc
* The PTAT drop shrinks at cold, where Vbe grows, which keeps the DAC headroom.
xsink vbias iref gnd gnd sg13_hv_nmos w=75.6u l=0.5u ng=8
xrvb vcc vbias gnd rppd w=2u l=4.25u
xcvb vbias gnd cap_cmim w=25u l=25u

* The quad bases show about -25 ohm in common mode below 10 GHz (capacitive emitter
* nodes). This resistor keeps the centre-tap loop lossy; base current drops under 1 mV on it.
* 3.67 um x 0.5 um is the kit's shortest drawable rppd with the 54.4 ohm of 2 um x 0.15 um.
xrdamp vbias vb gnd rppd w=3.67u l=0.5u
.ends vmcore
