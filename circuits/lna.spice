* core with its bias, loops closed

.subckt lna VDD VSS RFIN OUTP OUTN IBIAS ENA ENB FC FCB CLAMP GLO GLOB
xcore VDD VSS RFIN OUTP OUTN CMG CMG INVG INVG VCG VB5 VB2 VPB VTAIL IREF VREP ENA FC FCB CLAMP GLO GLOB GLO core
xbias VDD VSS IBIAS VCG VB5 VB2 VPB VTAIL IREF VREP ENA ENB FC FCB bias

* estimated wires between the core and the bias, about 100 um of metal2 each
cwvcg VCG VSS 20f
cwvb5 VB5 VSS 20f
cwvb2 VB2 VSS 20f
cwvpb VPB VSS 20f
cwvtail VTAIL VSS 20f
cwiref IREF VSS 20f
cwvrep VREP VSS 20f
cwena ENA VSS 20f
cwfc FC VSS 20f
cwfcb FCB VSS 20f
.ends lna
