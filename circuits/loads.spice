* pfet loads, each split into a plain and a boosted slice

.subckt loads VDD OUTP OUTN CMG INVO RFIN
* cg side, 1.0 mA in all at the cs side density, boosted slice one sixth to keep the inverter noise down
xm3a OUTP CMG VDD VDD sky130_fd_pr__pfet_01v8 w=87 l=0.15 nf=9 ad=14 as=14 pd=99.6 ps=99.6
xm3b OUTP G3B VDD VDD sky130_fd_pr__pfet_01v8 w=17 l=0.15 nf=2 ad=3.7 as=3.7 pd=26.4 ps=26.4

* cs side, 4.4 mA, boosted slice twice the plain one for gm4b near 25 mS
xm4a OUTN CMG VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=15 ad=23.2 as=23.2 pd=165 ps=165
xm4b OUTN G4B VDD VDD sky130_fd_pr__pfet_01v8 w=310 l=0.15 nf=31 ad=46.4 as=46.4 pd=329 ps=329

* boost couplings 2 pF with 3 kohm gate feeds, high-pass near 25 MHz
xcb3 INVO G3B sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xrg3 CMG G3B VDD sky130_fd_pr__res_high_po w=1.41 l=11.8
xcb4 RFIN G4B sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xrg4 CMG G4B VDD sky130_fd_pr__res_high_po w=1.41 l=11.8
.ends loads
