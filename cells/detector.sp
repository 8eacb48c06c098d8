* Test-mode detector: reference cells into the output, squarer with a common-mode replica, RC filter
.subckt detector outp outn ip in qp qn detp detn det_enb seli selib selq selqb ib vcc gnd

* Every HBT keeps selft=0 because ngspice shares selft between instances. The
* benches heat each device by its dtemp from its own dissipation instead. Each
* reference HBT dissipates 1.3 to 1.5 mW with det_en high, about 16 K.

* reference tail bias from ib
xmp_ib ib ib vcc vcc sg13_hv_pmos w=20u l=2u ng=4
xmp_nb nb ib vcc vcc sg13_hv_pmos w=20u l=2u ng=4
xmn_nb nb nb gnd gnd sg13_hv_nmos w=12.6u l=0.5u ng=2 $ 100 uA at gm/ID 8
* With det_en low the 1.2 V complement pulls the tails' gates down, so both tails
* are off and no node is left floating. It sinks the mirror's 100 uA meanwhile.
xmn_off nb det_enb gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1

* I reference cell: pair A into the output, pair B crossed, dump into vcc
* One Nx=1 instance a side keeps each tap near 13 fF. With the tail in the dump,
* the Cbc of pairs A and B cancels at the output as it does in the modulator.
xqria_p outp ip eria gnd npn13G2 Nx=1 selft=0
xqria_n outn in eria gnd npn13G2 Nx=1 selft=0
xqrib_p outn ip erib gnd npn13G2 Nx=1 selft=0
xqrib_n outp in erib gnd npn13G2 Nx=1 selft=0
xqrid_p vcc ip erid gnd npn13G2 Nx=1 selft=0
xqrid_n vcc in erid gnd npn13G2 Nx=1 selft=0
xmn_ti ti nb gnd gnd sg13_hv_nmos w=252u l=0.5u ng=20 $ 2 mA
xmn_ti_a eria seli ti gnd sg13_hv_nmos w=100u l=0.45u ng=10 $ about 50 mV at 2 mA
xmn_ti_d erid selib ti gnd sg13_hv_nmos w=100u l=0.45u ng=10

* Q reference cell
xqrqa_p outp qp erqa gnd npn13G2 Nx=1 selft=0
xqrqa_n outn qn erqa gnd npn13G2 Nx=1 selft=0
xqrqb_p outn qp erqb gnd npn13G2 Nx=1 selft=0
xqrqb_n outp qn erqb gnd npn13G2 Nx=1 selft=0
xqrqd_p vcc qp erqd gnd npn13G2 Nx=1 selft=0
xqrqd_n vcc qn erqd gnd npn13G2 Nx=1 selft=0
xmn_tq tq nb gnd gnd sg13_hv_nmos w=252u l=0.5u ng=20
xmn_tq_a erqa selq tq gnd sg13_hv_nmos w=100u l=0.45u ng=10
xmn_tq_d erqd selqb tq gnd sg13_hv_nmos w=100u l=0.45u ng=10

* emitter bleeds, about 10 uA each
xrb_ia eria gnd gnd rhigh w=0.5u l=48u
xrb_ib erib gnd gnd rhigh w=0.5u l=48u
xrb_id erid gnd gnd rhigh w=0.5u l=48u
xrb_qa erqa gnd gnd rhigh w=0.5u l=48u
xrb_qb erqb gnd gnd rhigh w=0.5u l=48u
xrb_qd erqd gnd gnd rhigh w=0.5u l=48u

* squarer bias, always on
* The squarer's offset from pair mismatch is tens of mV and scales with its current.
* The DAC switching moves the bias line behind ib for nanoseconds, which would move
* that offset by more than a reference reading, so the squarer runs from vcc instead.
* Each code change also steps the output's common mode by up to 15 mV, which the
* coupling capacitors put onto vbd, so vbd has no capacitor of its own to recover on.
xr_sq vcc vbd gnd rhigh w=0.5u l=15u $ 49 kohm, 35 uA
xqd vbd vbd gnd gnd npn13G2 Nx=1 selft=0

* cascode bases at 0.72 vcc and 0.52 vcc
* The lower cascodes hold the squarer's Vce between 0.37 and 0.52 V, so its own
* heating stays small. The load drop follows rhigh against rppd and moves by about a
* quarter between corners, so the upper cascodes take the supply's range.
xr_cas_a vcc vcas2 gnd rhigh w=0.5u l=12.8u $ 35 kohm
xr_cas_b vcas2 vcas gnd rhigh w=0.5u l=9.2u $ 25 kohm
xr_cas_c vcas gnd gnd rhigh w=0.5u l=24u $ 65 kohm
xc_cas vcas gnd cap_cmim w=8u l=8u
xc_cas2 vcas2 gnd cap_cmim w=8u l=8u

* AC coupling
* The replica's joined bases sit between two equal capacitors, so they see only the
* output's common mode, divided as at the squarer bases, and its square cancels.
xcc_p outp sqp cap_cmim w=1.6u l=1.6u $ 4 fF
xcc_n outn sqn cap_cmim w=1.6u l=1.6u
xcc_rp outp sqr cap_cmim w=1.6u l=1.6u
xcc_rn outn sqr cap_cmim w=1.6u l=1.6u
xr_bp vbd sqp gnd rppd w=0.5u l=3.6u $ 2 kohm
xr_bn vbd sqn gnd rppd w=0.5u l=3.6u
xr_brp vbd sqr gnd rppd w=0.5u l=3.6u
xr_brn vbd sqr gnd rppd w=0.5u l=3.6u

* squaring pair and replica
xqs_p sqm sqp gnd gnd npn13G2 Nx=1 selft=0 $ 35 uA, mirrors xqd
xqs_n sqm sqn gnd gnd npn13G2 Nx=1 selft=0
xqs_rp sqrc sqr gnd gnd npn13G2 Nx=1 selft=0
xqs_rn sqrc sqr gnd gnd npn13G2 Nx=1 selft=0
xqc_m casm vcas sqm gnd npn13G2 Nx=1 selft=0
xqc_r casr vcas sqrc gnd npn13G2 Nx=1 selft=0
xqc2_m loadn vcas2 casm gnd npn13G2 Nx=1 selft=0
xqc2_r loadp vcas2 casr gnd npn13G2 Nx=1 selft=0

* loads and RC filter, tau about 60 ps from the load and its node
xr_load_p vcc loadp gnd rppd w=0.5u l=19.5u $ 10 kohm
xr_load_n vcc loadn gnd rppd w=0.5u l=19.5u
xr_filt_p loadp detp gnd rppd w=0.5u l=1.8u $ 1 kohm
xr_filt_n loadn detn gnd rppd w=0.5u l=1.8u

* estimated wire loads
xcw_sqp sqp gnd cparasitic c=1.5f
xcw_sqn sqn gnd cparasitic c=1.5f
xcw_sqr sqr gnd cparasitic c=3f
xcw_casm casm gnd cparasitic c=1f
xcw_casr casr gnd cparasitic c=1f
xcw_loadp loadp gnd cparasitic c=1f
xcw_loadn loadn gnd cparasitic c=1f
xcw_detp detp gnd cparasitic c=1f
xcw_detn detn gnd cparasitic c=1f
.ends detector
