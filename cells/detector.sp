* detector: reference coupler, HBT squaring cells with cascodes, reference cells, RC filter
.subckt detector outp outn ip in qp qn detp detn den denb seli selq ib vcc gnd

* bias from ib
xmp_ib ib ib vcc vcc sg13_hv_pmos w=20u l=2u ng=4 $ 100 uA diode, 5 um fingers for the mirror ratios
xmp_sq sq_sw ib vcc vcc sg13_hv_pmos w=10u l=2u ng=2 $ 50 uA into the squarer bias diode
xmp_sq_en vbd denb sq_sw vcc sg13_hv_pmos w=10u l=0.5u ng=2 $ switch, wide for mirror headroom at 2.375 V
xmp_sq_bleed vbd ib vcc vcc sg13_hv_pmos w=2u l=2u ng=1 $ 10 uA always on
xmp_nb nbias ib vcc vcc sg13_hv_pmos w=4u l=2u ng=1 $ 20 uA into the NMOS bias diode
xmn_nb nbias nbias gnd gnd sg13_hv_nmos w=2u l=2u ng=1 $ 20 uA unit of the coupler tails

* squarer bias diode: 60 uA with den high, 10 uA with den low
xqd vbd vbd gnd gnd npn13G2 Nx=1 $ same size as each squarer HBT, 1:1 mirror
xcd vbd gnd cap_cmim w=8u l=8u $ 96 fF, holds vbd against the 2f base current

* cascode bases on an always-on divider at 0.78 vcc
* With den low the squarer takes 1.25 V and the cascode 1.33 V at 2.625 V and -40 C.
xr_cas_top vcc vcas gnd rhigh w=0.5u l=14u $ 38 kohm
xr_cas_bot vcas gnd gnd rhigh w=0.5u l=50u $ 136 kohm, 14 uA through the divider
xc_cas vcas gnd cap_cmim w=10u l=10u $ 150 fF, AC ground for the cascode bases

* reference coupler: I and Q pairs into one load
xr_sum_p vcc sump gnd rppd w=0.5u l=5.6u $ 3 kohm, 0.33 V drop keeps the coupler Vce near 0.9 V
xr_sum_n vcc sumn gnd rppd w=0.5u l=5.6u $ 3 kohm
xqi_p sumn ip emi gnd npn13G2 Nx=1 $ smallest device, about 5 fF on each tap
xqi_n sump in emi gnd npn13G2 Nx=1
xqq_p sumn qp emq gnd npn13G2 Nx=1
xqq_n sump qn emq gnd npn13G2 Nx=1

* coupler tails: 200 uA when den and the select line are high, 20 uA bleed otherwise
xmn_ti emi nbias ti_sel gnd sg13_hv_nmos w=28u l=2u ng=4 $ 14 x the bias diode
xmn_ti_sel ti_sel seli ti_en gnd sg13_hv_nmos w=6u l=0.5u ng=1 $ switch at vcc gate drive
xmn_ti_en ti_en den gnd gnd sg13_hv_nmos w=6u l=0.5u ng=1 $ switch
xmn_bi emi nbias gnd gnd sg13_hv_nmos w=2u l=2u ng=1 $ 20 uA bleed, 10 uA per HBT

xmn_tq emq nbias tq_sel gnd sg13_hv_nmos w=28u l=2u ng=4 $ as the I tail
xmn_tq_sel tq_sel selq tq_en gnd sg13_hv_nmos w=6u l=0.5u ng=1
xmn_tq_en tq_en den gnd gnd sg13_hv_nmos w=6u l=0.5u ng=1
xmn_bq emq nbias gnd gnd sg13_hv_nmos w=2u l=2u ng=1

* summing at the squarer bases
xc_out_p outp basep cap_cmim w=1.6u l=1.6u $ 4 fF, light load on the output
xc_out_n outn basen cap_cmim w=1.6u l=1.6u
xc_ref_p sump basep cap_cmim w=4u l=4u $ 25 fF, passes most of the coupler signal
xc_ref_n sumn basen cap_cmim w=4u l=4u
* Keep the base resistors low: the squarer base current rises with the signal, and its drop
* across them settles with their time constant.
xr_base_p vbd basep gnd rppd w=0.5u l=3.6u $ 2 kohm, 70 ps with the coupling capacitors
xr_base_n vbd basen gnd rppd w=0.5u l=3.6u $ 2 kohm

* squaring cell; emitters grounded so the rectified current is not degenerated
xqs_p sq_cp basep gnd gnd npn13G2 Nx=1 $ 60 uA, 60 uW at Vce 1 V
xqs_n sq_cn basen gnd gnd npn13G2 Nx=1 $ 60 uA
xqc_sp loadn vcas sq_cp gnd npn13G2 Nx=1 $ cascode, 70 uW at typical
xqc_sn loadn vcas sq_cn gnd npn13G2 Nx=1 $ cascode

* reference cell: same bias, no signal
xr_base_r vbd baser gnd rppd w=0.5u l=1.7u $ 1 kohm, the same drop for two base currents
xc_base_r baser gnd cap_cmim w=4u l=4u $ 25 fF, as the coupling capacitor
xqr_p rf_cp baser gnd gnd npn13G2 Nx=1
xqr_n rf_cn baser gnd gnd npn13G2 Nx=1
xqc_rp loadp vcas rf_cp gnd npn13G2 Nx=1
xqc_rn loadp vcas rf_cn gnd npn13G2 Nx=1

* loads and RC filter, tau about 80 ps in all
xr_load_p vcc loadp gnd rppd w=0.5u l=4.6u $ 2.46 kohm, 0.3 V drop at 120 uA
xr_load_n vcc loadn gnd rppd w=0.5u l=4.6u $ 2.46 kohm
xr_filt_p loadp detp gnd rppd w=0.5u l=1.8u $ 1 kohm
xr_filt_n loadn detn gnd rppd w=0.5u l=1.8u $ 1 kohm
xc_filt_p detp gnd cap_cmim w=2.8u l=2.8u $ 12 fF, takes the 188 GHz ripple off the output
xc_filt_n detn gnd cap_cmim w=2.8u l=2.8u $ 12 fF

* estimated wire loads
xcw_sump sump gnd cparasitic c=3f
xcw_sumn sumn gnd cparasitic c=3f
xcw_basep basep gnd cparasitic c=2f
xcw_basen basen gnd cparasitic c=2f
xcw_loadp loadp gnd cparasitic c=3f
xcw_loadn loadn gnd cparasitic c=3f
xcw_detp detp gnd cparasitic c=2f
xcw_detn detn gnd cparasitic c=2f
.ends detector
