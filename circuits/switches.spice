* power-down, fast-charge, output clamp and gain-step switches

.subckt switches VDD VSS CMO VREP OUTP OUTN ENA FC FCB CLAMP GLO GLOB GLOI SHP SHN CXB SB2 SB4 INVO INVL
* load gates to vdd in power-down
xmoff CMO ENA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cmo preset to the replica gate during fast-charge, 40 um because at 4 um and 1.62 V the
* 20 pF of cc was still 60 mV off when charge ended
xmfcn CMO FC VREP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
xmfcp CMO FCB VREP VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45

* output clamp, lvt because nfet_01v8 has no overdrive at 0.9 V outputs and ss_cold
xmclamp OUTP CLAMP OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9

* output shunt switch at the common mode
* native 3.3 V device: an lvt nfet there keeps about 0.1 V of overdrive at ss and 1.62 V, and
* was 225 ohm per 100 um against 31 ohm for this one
* 200 um, 15 ohm at tt and 30 ohm at ss_hot, a tenth to a fifth of the 112 ohm of resistors
xmsd SHP GLO SHN VSS sky130_fd_pr__nfet_03v3_nvt w=200 l=0.5 nf=20 ad=29 as=29 pd=225.8 ps=225.8

* outp's low-gain cap to ground, 40 um for about 15 ohm beside the cap's 200 ohm at 960 MHz:
* at 20 um its resistance at ss_hot turned the low-gain balance phase 4 degrees, to 10 degrees
xmsx CXB GLO VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=16 ad=6.6 as=7.33 pd=45.2 ps=50.8

* source switches of the cs side's switched cells, closed in high gain
* 0.8 and 3 ohm at tt, so that in high gain m2b and the load cells lose 3 to 5 % of their gm
xmsn SB2 GLOB VSS VSS sky130_fd_pr__nfet_01v8 w=800 l=0.15 nf=80 ad=116 as=117.45 pd=823.2 ps=834.8
xmsp SB4 GLO VDD VDD sky130_fd_pr__pfet_01v8 w=900 l=0.15 nf=90 ad=130.5 as=131.23 pd=926.1 ps=931.7
* the inverter's low-gain diode to invo, in series at the diode's drain, so that in high gain
* invo carries the switch's junction and not the diode's, which cost 2 to 4 % of the inverter's
* gain on the extraction when the switch sat at the diode's source; lvt to share the diode's
* row, 40 um so that it keeps the diode's effect within 2 % of a diode on invo at tt
xmsdl INVO GLOI INVL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=16 ad=6.6 as=7.33 pd=45.2 ps=50.8
.ends switches
