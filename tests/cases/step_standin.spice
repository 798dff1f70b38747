* gain and common mode that follow GLO with known time constants, for the switching-time test
.param standin_tau=20n standin_cm_tau=1n

.subckt lna VDD VSS RFIN OUTP OUTN IBIAS ENA ENB FC FCB CLAMP GLO GLOB
rin RFIN 0 50
eglo FOLLOW 0 GLO 0 1
rgain FOLLOW GAIN 1k
cgain GAIN 0 {standin_tau / 1k}
rcm FOLLOW CM 1k
ccm CM 0 {standin_cm_tau / 1k}
bp OUTP 0 v = 0.8 - 0.05 * v(CM) / v(VDD) + 0.5 * (10 - 7.5 * v(GAIN) / v(VDD)) * v(RFIN)
bn OUTN 0 v = 0.8 - 0.05 * v(CM) / v(VDD) - 0.5 * (10 - 7.5 * v(GAIN) / v(VDD)) * v(RFIN)
ribias IBIAS 0 10k
.ends lna
