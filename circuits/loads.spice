* pfet loads, each split into a plain and a boosted slice

.subckt loads VDD OUTP OUTN CMG INVO RFIN
* cg side, 1.0 mA in all at the cs side density, boosted slice one fifth to keep the inverter noise down
* both slices at the same 2.9 um finger so that they interleave in one array
xm3a OUTP CMG VDD VDD sky130_fd_pr__pfet_01v8 w=87 l=0.15 nf=30 ad=14.36 as=15.2 pd=96.9 ps=103.3
xm3b OUTP G3B VDD VDD sky130_fd_pr__pfet_01v8 w=17.4 l=0.15 nf=6 ad=2.87 as=3.71 pd=19.4 ps=25.8

* cs side, 4.4 mA, boosted slice twice the plain one for gm4b near 25 mS
xm4a OUTN CMG VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=60 ad=24.75 as=25.47 pd=169.8 ps=175.4
xm4b OUTN G4B VDD VDD sky130_fd_pr__pfet_01v8 w=310 l=0.15 nf=124 ad=51.15 as=51.88 pd=350.9 ps=356.5

* boost couplings 2 pF with 3 kohm gate feeds, high-pass near 25 MHz
* the feeds sit in an n-well on vdd, so their parasitic follows the supply like the gates
xcb3 INVO G3B sky130_fd_pr__cap_mim_m3_1 w=30 l=16.5 m=2
xrg3 CMG G3B VDD sky130_fd_pr__res_high_po w=1.41 l=11.8
xcb4 RFIN G4B sky130_fd_pr__cap_mim_m3_1 w=30 l=16.5 m=2
xrg4 CMG G4B VDD sky130_fd_pr__res_high_po w=1.41 l=11.8
.ends loads
