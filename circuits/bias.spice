.subckt bias VDD VSS IBIAS VCG VB5 VB2 VPB VTAIL IREF IREP ENA ENB FC FCB

* reference input
xinswitch IBIAS ENA nbias VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vt: its source sits at the 0.7 V reference gate
xnref nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87 $ two 5 uA units take the 10 uA input
xnfeed pbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.915 as=3.915 pd=29.61 ps=29.61 $ 40 uA into the pfet master

* pfet master and outputs
xpmaster pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61 $ eight 5 uA units
xpcg cgreplica pbias VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=0.5 nf=11 ad=6.96 as=6.96 pd=51.5 ps=51.5 $ 55 uA, i1/20 less the drain-voltage error, eleven 5 uA units
xpb5 b5replica pbias VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=0.5 nf=11 ad=6.96 as=6.96 pd=51.5 ps=51.5 $ 55 uA, i5/20, eleven units for the same reason
xpb2 VB2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=176 l=0.5 nf=44 ad=20.88 as=20.88 pd=154.4 ps=154.4 $ 220 uA, i2/20
xptail VTAIL pbias VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45 $ 20 uA, tail 1:1
xpref IREF pbias VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45 $ 20 uA for the 0.8 V reference
xpsink nsink pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61 $ 40 uA into the sink diode

* nfet sinks
* the vpb and replica sinks hang on their own diode so that the 10 uA input only has to charge
* the small reference gate at enable
xnsink nsink nsink VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.915 as=3.915 pd=29.61 ps=29.61 $ same 5 uA unit as the reference
xnvpb VPB nsink VSS VSS sky130_fd_pr__nfet_01v8 w=69 l=1 nf=23 ad=10.44 as=10.44 pd=78.96 ps=78.96 $ 23 units, about 105 uA
xnrep IREP nrep VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=1 nf=80 ad=35.23 as=35.23 pd=266.5 ps=266.5 $ 400 uA, presets 20 pF of cc in 50 ns

* the preset replica runs only while fc is high, since its 0.7 mW has no use once charge ends
xswrepn nsink FC nrep VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ charges the 2 pF gate in about 30 ns
xswrepp nsink FCB nrep VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same
xclamprep nrep FCB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the replica off outside charge

* common-gate replica
xncg cgreplica cgreplica cgsource VSS sky130_fd_pr__nfet_01v8 w=17.5 l=0.25 nf=7 ad=2.89 as=2.89 pd=23.5 ps=23.5 $ m1 / 20.6 in its own 2.5 um fingers
xrcg cgsource VSS VSS sky130_fd_pr__res_high_po w=1.41 l=45.2 $ 10.7 kohm, puts vx near 0.53 V at typical
xrcgfilter cgreplica VCG VSS sky130_fd_pr__res_high_po w=0.35 l=49.3 $ 50 kohm
xccg VCG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=28 m=6 $ 10 pF, also the rf ground of the m1 gate

* input sink replica
xnb5 b5replica b5replica b5source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=2 ad=0.83 as=0.83 pd=6.7 ps=6.7 $ m5 / 20 in its own 2.5 um fingers
xrb5 b5source VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.0 $ 5.8 kohm, 20 x 291 ohm
xrb5filter b5replica VB5 VSS sky130_fd_pr__res_high_po w=0.35 l=49.3 $ 50 kohm
xcb5 VB5 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=28 m=6 $ 10 pF

* common-source replica
xnb2 VB2 VB2 VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=6 ad=2.48 as=2.48 pd=20.2 ps=20.2 $ m2 / 20 in its own 2.5 um fingers
xcb2 VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=28 m=6 $ 10 pF; the stage has its own series resistor

* inverter source replica
xpvpb VPB VPB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ inverter source / 10 at the same length
xcvpb VPB VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF keeps vpb on the supply

* tail replica
xntail VTAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ tail layout, 1:1

* fast-charge replicas
* each boost branch is a 5x copy of its replica and joins it only while fc is high, so the
* filter cap charges at six times the current towards the same final voltage
xpboostcg cgreplica pboost VDD VDD sky130_fd_pr__pfet_01v8 w=220 l=0.5 nf=55 ad=32.5 as=32.5 pd=240 ps=240 $ 5 x 11 units
xnboostcg cgreplica cgboost cgboostsource VSS sky130_fd_pr__nfet_01v8 w=87.5 l=0.25 nf=35 ad=14.4 as=14.4 pd=117 ps=117 $ five m1 replicas
xrboostcg cgboostsource VSS VSS sky130_fd_pr__res_high_po w=1.41 l=45.2 m=5 $ five copies of the source resistor
xpboostb5 b5replica pboost VDD VDD sky130_fd_pr__pfet_01v8 w=220 l=0.5 nf=55 ad=32.5 as=32.5 pd=240 ps=240 $ 5 x 11 units
xnboostb5 b5replica b5boost b5boostsource VSS sky130_fd_pr__nfet_01v8 w=25 l=0.25 nf=10 ad=4.13 as=4.13 pd=33.6 ps=33.6 $ five m5 replicas
xrboostb5 b5boostsource VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.0 m=5 $ five copies of the degeneration

* fast-charge switches
* the boost branches are switched at their gates, so no switch sits in a current path. the pfet
* halves are lvt where the node sits near 1 V, because at ss, -40 C and 1.62 V neither standard
* half of a gate conducts there
xswboostn pbias FC pboost VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch, no dc current
xswboostp pbias FCB pboost VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch, no dc current
xswcgboostn cgreplica FC cgboost VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch, no dc current
xswcgboostp cgreplica FCB cgboost VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch, no dc current
xswb5boostn b5replica FC b5boost VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch, no dc current
xswb5boostp b5replica FCB b5boost VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch, no dc current
xswcgfiltern cgreplica FC VCG VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ helps only near the bottom of the ramp
xswcgfilterp cgreplica FCB VCG VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 300 ohm, small next to the replica
xswb5filtern b5replica FC VB5 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ helps only near the bottom of the ramp
xswb5filterp b5replica FCB VB5 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 300 ohm, small next to the replica

* fast-charge parking
xclamppboost pboost FC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stops the boost sources within a few ns of FC falling
xclampcgboost cgboost FCB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
xclampb5boost b5boost FCB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size

* power-down clamps
xclampnbias nbias ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
xclampnsink nsink ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
xclamppbias pbias ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
xclampvpb VPB ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ also charges the 1.3 pF cap
xclampvcg VCG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges 10 pF
xclampvb5 VB5 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges 10 pF
xclampvb2 VB2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges 10 pF
xclampvtail VTAIL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size

.ends bias
