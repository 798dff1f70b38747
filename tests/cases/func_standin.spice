* linear macro of known gain in place of cusp, for the tone-gain measurement test
.param standin_gain=5

.subckt cusp VDD VSS RFIN OUTP OUTN IBIAS EN CLK FC_CYC0 FC_CYC1 FC_CYC2 FC_CYC3 READY GAIN_LO
rin RFIN 0 50
vcm CM 0 0.8
ep OUTP CM RFIN 0 {standin_gain / 2}
en OUTN CM RFIN 0 {-standin_gain / 2}
vready READY 0 pwl(0 0 0.9u 0 0.901u 1.8)
ribias IBIAS 0 10k
.ends cusp
