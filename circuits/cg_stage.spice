* common-gate match stage and its current sink

.subckt cg_stage RFIN OUTP VCG VB5 VSS
* m1 sets the 50 ohm match: gm1 + gmb1 near 22 mS at 1.0 mA
* l=0.18 because at l=0.15 its ro of 400 ohm let the boosted output cancel a third of the match conductance
xm1 OUTP VCG RFIN VSS sky130_fd_pr__nfet_01v8 w=360 l=0.18 nf=36 ad=53.6 as=53.6 pd=381 ps=381

* m5 sink, l=0.25 and wide for a 0.1 V vdsat under the 0.29 V drop of its degeneration
xm5 RFIN VB5 SINK VSS sky130_fd_pr__nfet_01v8 w=300 l=0.25 nf=20 ad=45.7 as=45.7 pd=321 ps=321

* degeneration, two 582 ohm in parallel (291 ohm) to cut the uncancelled sink noise
xrdeg1 SINK VSS VSS sky130_fd_pr__res_high_po w=5.73 l=8.98
xrdeg2 SINK VSS VSS sky130_fd_pr__res_high_po w=5.73 l=8.98
.ends cg_stage
