* estimated wire capacitance of the core before it is drawn

.subckt wires VSS RFIN OUTP OUTN INVO INVG CMG
* rf nets, about 0.2 fF/um of wide metal2 over the core
cwrfin RFIN VSS 60f
cwoutp OUTP VSS 40f
cwoutn OUTN VSS 50f
cwinvo INVO VSS 15f
cwinvg INVG VSS 15f

* load gate bus across both loads
cwcmg CMG VSS 60f
.ends wires
