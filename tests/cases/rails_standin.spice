* a core whose supply wires are resistors in place of the lna, for the supply drop test
.param standin_rvdd=1 standin_rvss=0.25

.subckt core VDD VSS RFIN OUTP OUTN
rin RFIN VSS 50
routp OUTP VSS 1k
routn OUTN VSS 1k
rvdd1 VDD VDD__label1xt1 {standin_rvdd}
rvdd2 VDD__label1xt1 VDD__label1xn2 {standin_rvdd}
rload VDD__label1xn2 MID 500
rload2 MID VSS__label2xn2 500
rvss2 VSS__label2xn2 VSS__label2xt1 {standin_rvss}
rvss1 VSS__label2xt1 VSS {standin_rvss}
.ends core

.subckt lna VDD VSS RFIN OUTP OUTN IBIAS ENA ENB FC FCB CLAMP GLO GLOB
xcore VDD VSS RFIN OUTP OUTN core
ribias IBIAS VSS 10k
.ends lna

* the fixture's kit devices as plain resistors, so that the deck runs without the kit
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
rds d s 1meg
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
rds d s 100k
.ends sky130_fd_pr__pfet_01v8
