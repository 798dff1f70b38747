* output common-mode loop: sense, reference, five-transistor ota, preset replica

.subckt cmfb VDD VSS OUTP OUTN CMO VTAIL IREF VREP MID TAIL
* sense resistors, ratio follows the two output loads
* rs2 is two of the rs1 unit in parallel, so the kit's head resistance keeps the 2:1 ratio
xrs1 OUTP MID VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
xrs2a MID OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
xrs2b MID OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=5.77

* midpoint bypass 10 pF, 120 MHz pole with the sense resistors
xcmid MID VSS sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75 m=8

* reference 20 uA into 40 kohm, tracks the res_high_po corner of the bias
xrref IREF VSS VSS sky130_fd_pr__res_high_po w=0.69 l=83.8
xcref IREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=16.5 m=2

* lvt input pair deep in weak inversion: 80 mV of tail room remain with ss, -40 C and low res_high_po (vref 0.61 V)
xmin1 DIODE MID TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03
xmin2 CMO IREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03

* mirror at l=0.15, because a longer pfet_01v8 needs over 1.2 V of vsg at 10 uA and left the
* diode side of the pair in triode at ss
xmp1 DIODE DIODE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 CMO DIODE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail 20 uA mirrored from the bias
xmtail TAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9

* dominant pole, returned to vdd so the load gates follow supply ripple
xcc CMO VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16

* preset replica, 1/13 of the loads at their current density, fed 400 uA by the bias
xmrep VREP VREP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
.ends cmfb
