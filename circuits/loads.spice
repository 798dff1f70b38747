* pfet loads, each split into plain and boosted slices, the cg side also into a supply slice

.subckt loads VDD VSS OUTP OUTN CMG INVO RFIN SHP SHN CXB SB4
* cg side, 1.0 mA in all, boosted slice one sixth to keep the inverter noise down
* all three slices at the same 2.9 um finger so that they interleave in one array
xm3a OUTP CMG VDD VDD sky130_fd_pr__pfet_01v8 w=17.4 l=0.15 nf=6 ad=2.87 as=3.71 pd=19.4 ps=25.8
xm3b OUTP G3B VDD VDD sky130_fd_pr__pfet_01v8 w=17.4 l=0.15 nf=6 ad=2.87 as=3.71 pd=19.4 ps=25.8

* supply slice: its gate is held to vss above 50 MHz, so supply ripple drives outp through it as
* it drives outn through m4b, and in-band ripple reaches the outputs as common mode
* 26 of the 32 unboosted fingers, because the ripple that the input pin picks up also lifts outp
xm3c OUTP G3A VDD VDD sky130_fd_pr__pfet_01v8 w=75.4 l=0.15 nf=26 ad=12.44 as=13.28 pd=84.0 ps=90.4

* cs side, 4.4 mA, boosted slice four fifths so that outn's gain meets outp's at 400 MHz
* the plain slice and half the boosted one return through the low-gain switch, 60 % of the
* current against the 65 % opened in m2, so that opening both keeps outn's current balance
* within 10 mV at tt
xm4a OUTN CMG SB4 VDD sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=36 ad=14.85 as=15.58 pd=101.9 ps=107.5
xm4b1 OUTN G4B VDD VDD sky130_fd_pr__pfet_01v8 w=185 l=0.15 nf=74 ad=30.53 as=31.26 pd=209.4 ps=215.0
xm4b2 OUTN G4B SB4 VDD sky130_fd_pr__pfet_01v8 w=185 l=0.15 nf=74 ad=30.53 as=31.26 pd=209.4 ps=215.0

* boost couplings 2 pF with 3 kohm gate feeds, high-pass near 25 MHz
* the feeds sit in an n-well on vdd, so their parasitic follows the supply like the gates
xcb3 INVO G3B sky130_fd_pr__cap_mim_m3_1 w=30 l=16.5 m=2
xrg3 CMG G3B VDD sky130_fd_pr__res_high_po w=1.41 l=11.8
xcb4 RFIN G4B sky130_fd_pr__cap_mim_m3_1 w=30 l=16.5 m=2
xrg4 CMG G4B VDD sky130_fd_pr__res_high_po w=1.41 l=11.8

* supply slice gate feed, 6.9 kohm and 0.47 pF, a corner near the boost high-pass so that
* the two halves' ripple also tracks below the band
xrg3a CMG G3A VSS sky130_fd_pr__res_high_po w=0.35 l=6
xcg3a G3A VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=11.5

* outn's time-constant cap 0.90 pF, so that both outputs roll off alike (15 um long, one more
* than before the low-gain cap's switch went to 40 um, whose junction adds to outp in high gain)
* it returns to vdd, because outn carries about 1.7 times the supply ripple and a cap to vss
* would slow its ripple against outp's
* outp's own 0.12 pF cap was taken out, since the shunt, its switch and the low-gain cap's
* switch put about 0.14 pF on outp in high gain (extracted, with that switch at 20 um)
xcbaln OUTN VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=15

* low-gain output shunt, seven sense units a side (56 ohm), the switch between them
xrdp1 OUTP SHP VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
xrdp2 OUTP SHP VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
xrdp3 OUTP SHP VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
xrdp4 OUTP SHP VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
xrdp5 OUTP SHP VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
xrdp6 OUTP SHP VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
xrdp7 OUTP SHP VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
xrdn1 SHN OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
xrdn2 SHN OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
xrdn3 SHN OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
xrdn4 SHN OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
xrdn5 SHN OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
xrdn6 SHN OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
xrdn7 SHN OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=5.77

* 0.8 pF on outp in low gain, switched at its ground end, so that outp keeps outn's phase
* with the shunt in
xcx OUTP CXB sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends loads
