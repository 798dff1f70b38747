* common-gate match stage and its current sink

.subckt cg_stage RFIN OUTP VCG VB5 SINK VSS
* m1 sets the 50 ohm match: gm1 + gmb1 near 22 mS at 1.0 mA
* long channel, because the boosted output returns (gain - 1) times gds1 from the match
* conductance, and in 2.5 um fingers gds1 at l=0.18 was 1.26 mS
* 2.5 um fingers keep the gate resistance times gm near 0.01
xm1 OUTP VCG RFIN VSS sky130_fd_pr__nfet_01v8 w=360 l=0.25 nf=144 ad=52.2 as=53.03 pd=401.8 ps=407.4

* m5 sink, l=0.25, 100 um: its drain is on rfin, and at 300 um its junction and gate overlap
* took 0.09 pF of the input's capacitance; its vdsat of 0.10 to 0.16 V still leaves 80 mV of
* saturation at ff_hot and ss_cold_lowres under the 0.29 V drop of its degeneration
xm5 RFIN VB5 SINK VSS sky130_fd_pr__nfet_01v8 w=100 l=0.25 nf=40 ad=16.5 as=17.23 pd=113.2 ps=118.8

* degeneration, two 582 ohm in parallel (291 ohm) to cut the uncancelled sink noise
xrdeg1 SINK VSS VSS sky130_fd_pr__res_high_po w=5.73 l=8.98
xrdeg2 SINK VSS VSS sky130_fd_pr__res_high_po w=5.73 l=8.98
.ends cg_stage
