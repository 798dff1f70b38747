* power-down, fast-charge and output clamp switches

.subckt switches VDD VSS CMO VREP OUTP OUTN ENA FC FCB CLAMP
* load gates to vdd in power-down
xmoff CMO ENA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cmo preset to the replica gate during fast-charge, 40 um because at 4 um and 1.62 V the
* 20 pF of cc was still 60 mV off when charge ended
xmfcn CMO FC VREP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
xmfcp CMO FCB VREP VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45

* output clamp, lvt because nfet_01v8 has no overdrive at 0.9 V outputs and ss_cold
xmclamp OUTP CLAMP OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9
.ends switches
