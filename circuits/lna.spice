* core with its bias, loops closed

.subckt lna VDD VSS RFIN OUTP OUTN IBIAS ENA ENB FC FCB CLAMP
xcore VDD VSS RFIN OUTP OUTN CMG CMG INVG INVG VCG VB5 VB2 VPB VTAIL IREF VREP ENA FC FCB CLAMP core
xbias VDD VSS IBIAS VCG VB5 VB2 VPB VTAIL IREF VREP ENA ENB FC FCB bias
.ends lna
