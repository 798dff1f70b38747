* cubic amplifier behind a 50 ohm termination, for the intercept test
.param standin_cubic=-1000

.subckt lna VDD VSS RFIN OUTP OUTN IBIAS ENA ENB FC FCB CLAMP GLO GLOB
rterm RFIN 0 50
bp OUTP 0 v = 0.8 + 0.5 * (10 * v(RFIN) + standin_cubic * v(RFIN) ^ 3)
bn OUTN 0 v = 0.8 - 0.5 * (10 * v(RFIN) + standin_cubic * v(RFIN) ^ 3)
ribias IBIAS 0 10k
.ends lna
