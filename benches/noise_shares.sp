cusp noise shares: largest contributors at 900 MHz, schematic device names
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/lna.spice
.include $ROOT/benches/fixture.spice
.param gain_lo=0

vdd VDD 0 {vdd}
xibias VDD IBIAS ibias_source

xon VDD ENA ENB FC FCB CLAMP enabled

* noiseless 50 ohm source, so the figure is referred to 290 K at any temperature
vsrc SRC 0 dc 0 ac 1
rsrc SRC BOARD 50 noisy=0
cblock BOARD RFIN 1n

xdut VDD 0 RFIN OUTP OUTN IBIAS ENA ENB FC FCB CLAMP GLO GLOB lna
xmode VDD GLO GLOB gain_mode
xloadp OUTP 0 mixer_load
xloadn OUTN 0 mixer_load

.control
set num_threads=1
* the kit's default thermal noise model gives the conducting native switch negative noise
altermod @m.xdut.xcore.xsw.xmsd.msky130_fd_pr__nfet_03v3_nvt[tnoimod] = 0
noise v(OUTP, OUTN) vsrc lin 2 900e6 901e6 1
setplot noise1
let nf_db = 10 * log10(1 + inoise_spectrum[0]^2 / (4 * 1.380649e-23 * 290 * 50))
print nf_db
setplot noise2

* shares of the output noise power, in percent
let total = onoise_total^2 / 100
let share_m1 = onoise_total.m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8^2 / total
let share_m5 = (onoise_total.m.xdut.xcore.xcg.xm5.msky130_fd_pr__nfet_01v8^2 + onoise_total_r.xdut.xcore.xcg.xrdeg1.rbody^2 + onoise_total_r.xdut.xcore.xcg.xrdeg1.rhead^2 + onoise_total_r.xdut.xcore.xcg.xrdeg2.rbody^2 + onoise_total_r.xdut.xcore.xcg.xrdeg2.rhead^2) / total
let share_m2 = (onoise_total.m.xdut.xcore.xcs.xm2a.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xcore.xcs.xm2b.msky130_fd_pr__nfet_01v8^2) / total
let share_m3 = (onoise_total.m.xdut.xcore.xloads.xm3a.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xcore.xloads.xm3b.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xcore.xloads.xm3c.msky130_fd_pr__pfet_01v8^2) / total
let share_m4 = (onoise_total.m.xdut.xcore.xloads.xm4a.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xcore.xloads.xm4b1.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xcore.xloads.xm4b2.msky130_fd_pr__pfet_01v8^2) / total
let share_inverter = (onoise_total.m.xdut.xcore.xinv.xmn.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xdut.xcore.xinv.xmp.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xdut.xcore.xinv.xmd.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xdut.xcore.xinv.xmdl.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xdut.xcore.xinv.xmcs.msky130_fd_pr__pfet_01v8^2) / total
let share_sense = (onoise_total_r.xdut.xcore.xcmfb.xrs1.rbody^2 + onoise_total_r.xdut.xcore.xcmfb.xrs1.rhead^2 + onoise_total_r.xdut.xcore.xcmfb.xrs2a.rbody^2 + onoise_total_r.xdut.xcore.xcmfb.xrs2a.rhead^2 + onoise_total_r.xdut.xcore.xcmfb.xrs2b.rbody^2 + onoise_total_r.xdut.xcore.xcmfb.xrs2b.rhead^2) / total
let share_shunt = (onoise_total_r.xdut.xcore.xloads.xrdp1.rbody^2 + onoise_total_r.xdut.xcore.xloads.xrdp1.rhead^2 + onoise_total_r.xdut.xcore.xloads.xrdp2.rbody^2 + onoise_total_r.xdut.xcore.xloads.xrdp2.rhead^2 + onoise_total_r.xdut.xcore.xloads.xrdp3.rbody^2 + onoise_total_r.xdut.xcore.xloads.xrdp3.rhead^2 + onoise_total_r.xdut.xcore.xloads.xrdp4.rbody^2 + onoise_total_r.xdut.xcore.xloads.xrdp4.rhead^2 + onoise_total_r.xdut.xcore.xloads.xrdp5.rbody^2 + onoise_total_r.xdut.xcore.xloads.xrdp5.rhead^2 + onoise_total_r.xdut.xcore.xloads.xrdp6.rbody^2 + onoise_total_r.xdut.xcore.xloads.xrdp6.rhead^2 + onoise_total_r.xdut.xcore.xloads.xrdp7.rbody^2 + onoise_total_r.xdut.xcore.xloads.xrdp7.rhead^2 + onoise_total_r.xdut.xcore.xloads.xrdn1.rbody^2 + onoise_total_r.xdut.xcore.xloads.xrdn1.rhead^2 + onoise_total_r.xdut.xcore.xloads.xrdn2.rbody^2 + onoise_total_r.xdut.xcore.xloads.xrdn2.rhead^2 + onoise_total_r.xdut.xcore.xloads.xrdn3.rbody^2 + onoise_total_r.xdut.xcore.xloads.xrdn3.rhead^2 + onoise_total_r.xdut.xcore.xloads.xrdn4.rbody^2 + onoise_total_r.xdut.xcore.xloads.xrdn4.rhead^2 + onoise_total_r.xdut.xcore.xloads.xrdn5.rbody^2 + onoise_total_r.xdut.xcore.xloads.xrdn5.rhead^2 + onoise_total_r.xdut.xcore.xloads.xrdn6.rbody^2 + onoise_total_r.xdut.xcore.xloads.xrdn6.rhead^2 + onoise_total_r.xdut.xcore.xloads.xrdn7.rbody^2 + onoise_total_r.xdut.xcore.xloads.xrdn7.rhead^2 + onoise_total.m.xdut.xcore.xsw.xmsd.msky130_fd_pr__nfet_03v3_nvt^2) / total
let share_step_switches = (onoise_total.m.xdut.xcore.xsw.xmsx.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xcore.xsw.xmsdl.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xdut.xcore.xsw.xmsn.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xcore.xsw.xmsp.msky130_fd_pr__pfet_01v8^2) / total
print share_m1 share_m5 share_m2 share_m3 share_m4 share_inverter share_sense share_shunt share_step_switches
.endc
.end
