* common-source stage with its ac-coupled gate

.subckt cs_stage RFIN OUTN VB2 SB2 VSS
* coupling 8.3 pF, about 10x the gate and miller load of m2; the higher coupling ratio lifts
* outn's gain to outp's at the cold corners
xccs RFIN G2 sky130_fd_pr__cap_mim_m3_1 w=30 l=27.78 m=5

* gate feed 6 kohm, 3 MHz corner with the coupling cap; at 10 kohm the gate took so long to
* settle after enable that the output common mode settled after ready at ss_cold
xrcs VB2 G2 VSS sky130_fd_pr__res_high_po w=1.41 l=25.0

* m2 at 4.4 mA for gm2 near 50 mS, twice the cg stage and its noise share below a quarter
* 2.5 um fingers, because at 10 um the gate resistance times gm was 0.45
* the two west cells (78 fingers) return through the low-gain switch, which opens them in
* low gain, so that outn's transconductance falls about as far as the shunt needs for balance
xm2a OUTN G2 VSS VSS sky130_fd_pr__nfet_01v8 w=105 l=0.15 nf=42 ad=17.33 as=18.06 pd=118.9 ps=124.5
xm2b OUTN G2 SB2 VSS sky130_fd_pr__nfet_01v8 w=195 l=0.15 nf=78 ad=32.18 as=32.91 pd=220.7 ps=226.3
.ends cs_stage
