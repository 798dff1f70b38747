* outputs that settle exponentially after enable, for the settling-time test
.param standin_tau=200n standin_end=0.8

.subckt standin_core VSS
vinvo INVO VSS 0.6
.ends standin_core

.subckt lna VDD VSS RFIN OUTP OUTN IBIAS ENA ENB FC FCB CLAMP GLO GLOB
xcore VSS standin_core
vp OUTP 0 0.8
vn OUTN 0 0.8
rin RFIN 0 50
ribias IBIAS 0 10k
.ends lna

.subckt standin_waking VSS OUTP OUTN
xcore VSS standin_waking_core
bp OUTP 0 v = time < 100n ? 1.2 : standin_end + 0.4 * exp(-(time - 100n) / standin_tau)
bn OUTN 0 v = time < 100n ? 1.2 : standin_end + 0.4 * exp(-(time - 100n) / standin_tau)
.ends standin_waking

.subckt standin_waking_core VSS
binvo INVO VSS v = time < 100n ? 0 : 0.6 * (1 - exp(-(time - 100n) / 100n))
.ends standin_waking_core

.subckt cusp VDD VSS RFIN OUTP OUTN IBIAS EN CLK FC_CYC0 FC_CYC1 FC_CYC2 FC_CYC3 READY GAIN_LO
xlna VSS OUTP OUTN standin_waking
vfc FC 0 pwl(0 0 170n 0 171n 1.8 420n 1.8 421n 0)
vready READY 0 pwl(0 0 0.9u 0 0.901u 1.8)
rin RFIN 0 50
ribias IBIAS 0 10k
.ends cusp
