cusp rf devices: transconductance at the typical operating point, schematic names
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../circuits/cg_stage.spice
.include ../circuits/cs_stage.spice
.include ../circuits/loads.spice
.include ../circuits/ff_inv.spice
.include ../circuits/cmfb.spice
.include ../circuits/switches.spice
.include ../circuits/bias.spice
.include ../circuits/core.spice
.include ../circuits/lna.spice
.include ../benches/fixture.spice
.param gain_lo=0

vdd VDD 0 {vdd}
xibias VDD IBIAS ibias_source
xon VDD ENA ENB FC FCB CLAMP enabled
rsrc RFIN BOARD 50
cblock BOARD 0 1n
xdut VDD 0 RFIN OUTP OUTN IBIAS ENA ENB FC FCB CLAMP GLO GLOB lna
xmode VDD GLO GLOB gain_mode
xloadp OUTP 0 mixer_load
xloadn OUTN 0 mixer_load

.control
set num_threads=1
op
print @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xcore.xcg.xm5.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xcore.xcg.xm5.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xcore.xcs.xm2a.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xcore.xcs.xm2a.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xcore.xcs.xm2b.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xcore.xcs.xm2b.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xcore.xloads.xm3a.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xcore.xloads.xm3a.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xcore.xloads.xm3b.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xcore.xloads.xm3b.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xcore.xloads.xm3c.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xcore.xloads.xm3c.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xcore.xloads.xm4a.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xcore.xloads.xm4a.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xcore.xloads.xm4b1.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xcore.xloads.xm4b1.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xcore.xloads.xm4b2.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xcore.xloads.xm4b2.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xcore.xinv.xmn.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xcore.xinv.xmp.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xcore.xinv.xmd.msky130_fd_pr__nfet_01v8_lvt[gm]
print @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[gmbs] @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[gds]
.endc
.end
