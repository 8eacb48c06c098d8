* Cupel top level: LNA, balun, I/Q network, vector modulator, detector and control interface
.subckt cupel rfin outp outn detp detn iref i_mag2 i_mag1 i_mag0 i_neg q_mag2 q_mag1 q_mag0 q_neg
+ refsel1 refsel0 det_en vcc vddd gnd lout=40p

* signal path
xlna rfin lna_out ib_lna vcc gnd lna
xbalun lna_out vcc_bal bal_p bal_n vb balun
xiqgen bal_p bal_n ip in qp qn gnd iqgen
xvm core_ip core_in core_qp core_qn core_outp core_outn vb iref ib_lna ib_det
+ i_mag2_h i_mag1_h i_mag0_h i_neg_h q_mag2_h q_mag1_h q_mag0_h q_neg_h
+ i_mag2_hb i_mag1_hb i_mag0_hb i_neg_hb q_mag2_hb q_mag1_hb q_mag0_hb q_neg_hb vcc gnd vmcore

xbus core_ip core_in core_qp core_qn core_outp core_outn ip in qp qn outp outn core_bus

* Output coils feed vcc to the quad collectors and tune out their capacitance. 40 pH
* tunes the drawn core's outputs with the detector and wiring, about 72 fF a side.
xoutp outp vcc coil l={lout}
xoutn outn vcc coil l={lout}

* Local decoupling at the supply end of every RF load. The balun primary, which is
* the second LNA stage's load, takes its own feed like the first stage inside the
* LNA, so that the two stages share no RF impedance.
xrfeed_bal vcc vcc_bal gnd rppd w=60u l=0.5u
xdec_bal vcc_bal gnd decap
xdec_out vcc gnd decap
xdec_core vcc gnd decap

* test-mode detector
xdet outp outn ip in qp qn detp detn det_en_b sel_i_h sel_i_hb sel_q_h sel_q_hb ib_det vcc gnd detector

* reference select decode, 00 and 11 both off, and det_en's complement for the tail bias
xdec_i sel_i refsel1 refsel0 vddd gnd sg13g2_nor2b_1
xdec_q sel_q refsel0 refsel1 vddd gnd sg13g2_nor2b_1
xdec_en det_en_b det_en vddd gnd sg13g2_inv_1

* level shifters to vcc
xls_i_mag2 i_mag2 i_mag2_h i_mag2_hb vddd vcc gnd levelshift
xls_i_mag1 i_mag1 i_mag1_h i_mag1_hb vddd vcc gnd levelshift
xls_i_mag0 i_mag0 i_mag0_h i_mag0_hb vddd vcc gnd levelshift
xls_i_neg i_neg i_neg_h i_neg_hb vddd vcc gnd levelshift
xls_q_mag2 q_mag2 q_mag2_h q_mag2_hb vddd vcc gnd levelshift
xls_q_mag1 q_mag1 q_mag1_h q_mag1_hb vddd vcc gnd levelshift
xls_q_mag0 q_mag0 q_mag0_h q_mag0_hb vddd vcc gnd levelshift
xls_q_neg q_neg q_neg_h q_neg_hb vddd vcc gnd levelshift
xls_sel_i sel_i sel_i_h sel_i_hb vddd vcc gnd levelshift_static
xls_sel_q sel_q sel_q_h sel_q_hb vddd vcc gnd levelshift_static

* estimated wire loads
xw_lna lna_out gnd cparasitic c=4f
xw_balp bal_p gnd cparasitic c=3f
xw_baln bal_n gnd cparasitic c=3f
xw_ip ip gnd cparasitic c=3f
xw_in in gnd cparasitic c=3f
xw_qp qp gnd cparasitic c=3f
xw_qn qn gnd cparasitic c=3f
xw_outp outp gnd cparasitic c=6f
xw_outn outn gnd cparasitic c=6f
.ends cupel

* The core's bus inductance, weighted by where its loads sit, as `make core-netlist`
* estimates it from the drawing. A drawn cell's netlist may hold only kit devices,
* R and C, so it stands at the core's pins, here and in the model's block benches.
.subckt core_bus core_ip core_in core_qp core_qn core_outp core_outn ip in qp qn outp outn
lbus_outp core_outp outp 16.6p
lbus_outn core_outn outn 15.9p
lbus_ip core_ip ip 3.25p
lbus_in core_in in 3.25p
lbus_qp core_qp qp 3.25p
lbus_qn core_qn qn 3.25p
.ends core_bus
