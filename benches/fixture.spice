* bench fixtures around the macro

* passive mixer input: two switches off at 0 V and the wiring
.subckt mixer_load OUT VSS
xsw1 OUT VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.17 as=2.17 pd=15.9 ps=15.9
xsw2 OUT VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.17 as=2.17 pd=15.9 ps=15.9
cwire OUT VSS 50f
.ends mixer_load

* 10 uA reference delivered by a pfet mirror from vdd
.subckt ibias_source VDD OUT
iref REF 0 10u
xdiode REF REF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout OUT REF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ibias_source

* control pins of an enabled, settled lna, tied to the rails it would see from kit gates
.subckt enabled VDD ENA ENB FC FCB CLAMP
vena ENA VDD 0
venb ENB 0 0
vfc FC 0 0
vfcb FCB VDD 0
vclamp CLAMP 0 0
.ends enabled

* gain-step pins as kit gates drive them from the supply, low gain where gain_lo is 1
.subckt gain_mode VDD GLO GLOB
eglo GLO 0 VDD 0 {gain_lo}
eglob GLOB 0 VDD 0 {1 - gain_lo}
.ends gain_mode
