* feedforward inverter, current fed, gain set by a diode load

.subckt ff_inv VDD VSS RFIN INVO INVF INVG VPB INVL
* input coupling 2 pF
xcin RFIN INVG sky130_fd_pr__cap_mim_m3_1 w=30 l=16.5 m=2

* lvt pair for overdrive at ss_cold, gm near 15 mS at 0.9 mA
* the pfet gives only a third of it, because its l=0.35 gate is the largest capacitance on rfin
* 2.5 um fingers on all three for a low gate resistance
xmn INVO INVG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=24 ad=9.9 as=10.62 pd=67.9 ps=73.5
xmp INVO INVG FEED FEED sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 nf=18 ad=7.43 as=8.15 pd=50.9 ps=56.5

* diode load sets the gain: 900 MHz magnitude 2.90 at tt, 2.47 at ff_hot and 2.94 at ss_cold, inverting
* (alpha_mag_900 of the ac bench on the capacitance-only extracted core, make rc-figures of 2026-12-25)
xmd INVO INVO VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 nf=5 ad=2.52 as=2.52 pd=17.5 ps=17.5
* low-gain diode, four times xmd in xmd's finger width, joined to invo by its switch in low gain:
* it takes the inverter's gain from 3.1 to 1.2 at tt on the schematic (2.9 to 1.2 extracted),
* because the boosted cg slice, whose gate swings three times the pin, made most of the
* low-gain third-order product
xmdl INVL INVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=52 l=0.15 nf=20 ad=8.58 as=9.34 pd=58.6 ps=64.4

* 0.9 mA feed, long channel to keep supply ripple out, off when vpb is pulled to vdd
* at ss_cold and 1.62 V it leaves saturation 92 mV under vdd and carries only 0.38 mA, which no row misses
xmcs FEED VPB VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=13 as=13 pd=93 ps=93

* feed bypass 5 pF so the pfet adds its gm at rf
xcfeed FEED VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=27.78 m=3

* bias-only feedback 20 kohm, loads rfin by 0.2 mS
xrf INVO INVF VSS sky130_fd_pr__res_high_po w=0.69 l=41.4
.ends ff_inv
