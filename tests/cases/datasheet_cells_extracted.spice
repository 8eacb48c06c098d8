* The cells of bench states
* vmcore, extracted by the project
* vmcore
.subckt vmcore ip in qp qn outp outn vcc gnd
.ends vmcore
* lna
.subckt lna rfin out ib vcc gnd
.ends lna
