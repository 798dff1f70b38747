* noiseless gain behind a resistive termination, for the noise figure test
.param standin_termination=50

.subckt lna VDD VSS RFIN OUTP OUTN IBIAS ENA ENB FC FCB CLAMP GLO GLOB
rterm RFIN 0 {standin_termination}
ep OUTP 0 RFIN 0 5
en OUTN 0 RFIN 0 -5
ribias IBIAS 0 10k
.ends lna
