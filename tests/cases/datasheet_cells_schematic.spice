* The cells of bench stability
* lna
.subckt lna rfin out ib vcc gnd
.ends lna
