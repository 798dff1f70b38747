* supply coupling of known shape in place of the lna, for the in-band supply measurement test
* outp carries the supply through a low-pass or, with standin_kind at 1, a high-pass
.param standin_gain=0.5 standin_corner=500e6 standin_kind=0

.subckt lna VDD VSS RFIN OUTP OUTN IBIAS ENA ENB FC FCB CLAMP GLO GLOB
rin RFIN 0 50
eripple NV 0 VDD 0 1
rf NV NF 1k
cf NF 0 {1 / (6.2832 * 1k * standin_corner)}
eshape NS 0 value={standin_kind * (v(NV) - v(NF)) + (1 - standin_kind) * v(NF)}
ep OUTP XP RFIN 0 5
esp XP 0 NS 0 {standin_gain}
en OUTN 0 RFIN 0 -5
ribias IBIAS 0 10k
.ends lna
