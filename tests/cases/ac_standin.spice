* outputs of known gain and time constant in place of the lna, for the balance measurement test
.param standin_ratio=1.2 standin_taup=80e-12 standin_taun=40e-12

.subckt core VDD VSS RFIN OUTP OUTN CMO CMG INVF INVG VCG VB5 VB2 VPB VTAIL IREF VREP ENA FC FCB CLAMP GLO GLOB GLOI
rin RFIN 0 50
rsink SINK 0 1k
einvo INVO 0 RFIN 0 -3
ep NP0 0 RFIN 0 {5 * standin_ratio}
rp NP0 NP 1k
cp NP 0 {standin_taup / 1k}
ebp OUTP 0 NP 0 1
en NN0 0 RFIN 0 -5
rn NN0 NN 1k
cn NN 0 {standin_taun / 1k}
ebn OUTN 0 NN 0 1
.ends core

.subckt lna VDD VSS RFIN OUTP OUTN IBIAS ENA ENB FC FCB CLAMP GLO GLOB
xcore VDD VSS RFIN OUTP OUTN CMO CMG INVF INVG VCG VB5 VB2 VPB VTAIL IREF VREP ENA FC FCB CLAMP GLO GLOB GLO core
ribias IBIAS 0 10k
.ends lna
