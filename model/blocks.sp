cusp model blocks: operating point, path drives, output admittances, noise terms, supply coupling and state currents
.include header.spice
.include cells.spice

* supply and controls from their own sources, so that each power state can be set
vdd VDD 0 dc {vdd} ac 0
vbench BENCH 0 {vdd}
xibias BENCH IBIAS ibias_source
vena ENA 0 dc {vdd}
venb ENB 0 dc 0
vfc FC 0 dc 0
vfcb FCB 0 dc {vdd}
vclamp CLAMP 0 dc 0
.param gain_lo=0
vglo GLO 0 dc {vdd * gain_lo}
vglob GLOB 0 dc {vdd - vdd * gain_lo}

* noiseless 50 ohm source, so the noise terms are referred to 290 K at any temperature
vsrc SRC 0 dc 0 ac 1
rsrc SRC BOARD 50 noisy=0
cblock BOARD RFIN 1n

xdut VDD 0 RFIN OUTP OUTN IBIAS ENA ENB FC FCB CLAMP GLO GLOB lna
xloadp OUTP 0 mixer_load
xloadn OUTN 0 mixer_load

* ac short at the pin for the admittance runs, open until then
cshortin RFIN 0 1e-18

* test currents into each output, off until the admittance runs
itestp 0 OUTP dc 0 ac 0
itestn 0 OUTN dc 0 ac 0

* test voltages on each output behind a cap, open until the admittance matrix runs
ctestp OUTP TESTP 1e-18
vtestp TESTP 0 dc 0 ac 0
ctestn OUTN TESTN 1e-18
vtestn TESTN 0 dc 0 ac 0

.control
set num_threads=1

* transconductances at the ready-state operating point
op
let gm1 = @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[gm]
let gmb1 = @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[gmbs]
let gds1 = @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[gds]
let gm2 = @m.xdut.xcore.xcs.xm2a.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xcs.xm2b.msky130_fd_pr__nfet_01v8[gm]
let gm3b = @m.xdut.xcore.xloads.xm3b.msky130_fd_pr__pfet_01v8[gm]
let gm4b = @m.xdut.xcore.xloads.xm4b1.msky130_fd_pr__pfet_01v8[gm] + @m.xdut.xcore.xloads.xm4b2.msky130_fd_pr__pfet_01v8[gm]
let idd_ready_ma = -1000 * i(vdd)
let supply = v(VDD)
set supply = "$&supply"
print gm1 gmb1 gds1 gm2 gm3b gm4b idd_ready_ma

* noise terms at 900 MHz: each group's output noise over the source's
* the kit's holistic thermal noise model gives the native shunt switch, on at zero drain
* voltage, a negative noise, so that its share reads nan and the low-gain total low; the
* charge-based model reads near a resistor of its on-resistance (0.03 more excess at tt)
altermod @m.xdut.xcore.xsw.xmsd.msky130_fd_pr__nfet_03v3_nvt[tnoimod] = 0
noise v(OUTP, OUTN) vsrc lin 2 900e6 901e6 1
setplot noise1
let excess = inoise_spectrum[0]^2 / (4 * 1.380649e-23 * 290 * 50)
setplot noise2
let total = onoise_total^2
let noise_m1 = noise1.excess * onoise_total.m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8^2 / total
let noise_m5 = noise1.excess * (onoise_total.m.xdut.xcore.xcg.xm5.msky130_fd_pr__nfet_01v8^2 + onoise_total_r.xdut.xcore.xcg.xrdeg1.rbody^2 + onoise_total_r.xdut.xcore.xcg.xrdeg1.rhead^2 + onoise_total_r.xdut.xcore.xcg.xrdeg2.rbody^2 + onoise_total_r.xdut.xcore.xcg.xrdeg2.rhead^2) / total
let noise_m2 = noise1.excess * (onoise_total.m.xdut.xcore.xcs.xm2a.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xcore.xcs.xm2b.msky130_fd_pr__nfet_01v8^2) / total
let noise_m3 = noise1.excess * (onoise_total.m.xdut.xcore.xloads.xm3a.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xcore.xloads.xm3b.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xcore.xloads.xm3c.msky130_fd_pr__pfet_01v8^2) / total
let noise_m4 = noise1.excess * (onoise_total.m.xdut.xcore.xloads.xm4a.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xcore.xloads.xm4b1.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xcore.xloads.xm4b2.msky130_fd_pr__pfet_01v8^2) / total
let noise_inverter = noise1.excess * (onoise_total.m.xdut.xcore.xinv.xmn.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xdut.xcore.xinv.xmp.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xdut.xcore.xinv.xmd.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xdut.xcore.xinv.xmdl.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xdut.xcore.xinv.xmcs.msky130_fd_pr__pfet_01v8^2) / total
let noise_sense = noise1.excess * (onoise_total_r.xdut.xcore.xcmfb.xrs1.rbody^2 + onoise_total_r.xdut.xcore.xcmfb.xrs1.rhead^2 + onoise_total_r.xdut.xcore.xcmfb.xrs2a.rbody^2 + onoise_total_r.xdut.xcore.xcmfb.xrs2a.rhead^2 + onoise_total_r.xdut.xcore.xcmfb.xrs2b.rbody^2 + onoise_total_r.xdut.xcore.xcmfb.xrs2b.rhead^2) / total
let step = onoise_total.m.xdut.xcore.xsw.xmsd.msky130_fd_pr__nfet_03v3_nvt^2 + onoise_total.m.xdut.xcore.xsw.xmsx.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xcore.xsw.xmsdl.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xdut.xcore.xsw.xmsn.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xcore.xsw.xmsp.msky130_fd_pr__pfet_01v8^2
foreach unit xrdp1 xrdp2 xrdp3 xrdp4 xrdp5 xrdp6 xrdp7 xrdn1 xrdn2 xrdn3 xrdn4 xrdn5 xrdn6 xrdn7
  let step = step + onoise_total_r.xdut.xcore.xloads.{$unit}.rbody^2 + onoise_total_r.xdut.xcore.xloads.{$unit}.rhead^2
end
let noise_step = noise1.excess * step / total
let noise_rest = noise1.excess - noise_m1 - noise_m5 - noise_m2 - noise_m3 - noise_m4 - noise_inverter - noise_sense - noise_step
print noise_m1 noise_m5 noise_m2 noise_m3 noise_m4 noise_inverter noise_sense noise_step noise_rest

* coupled gate drives over the pin voltage, each path with its neighbours in place: in band at
* 700 MHz, and below each high-pass corner (1 MHz for the cs gate, 10 MHz for the boosted gates)
ac dec 1 1e6 10e6
let low2 = mag(v(xdut.xcore.xcs.G2)[0] / v(RFIN)[0])
let low3 = mag(v(xdut.xcore.xloads.G3B)[1] / v(RFIN)[1])
let low4 = mag(v(xdut.xcore.xloads.G4B)[1] / v(RFIN)[1])
set low2 = "$&low2"
set low3 = "$&low3"
set low4 = "$&low4"
ac lin 1 700e6 700e6
let k2 = mag(v(xdut.xcore.xcs.G2) / v(RFIN))
let ak3 = mag(v(xdut.xcore.xloads.G3B) / v(RFIN))
let k4 = mag(v(xdut.xcore.xloads.G4B) / v(RFIN))
let k1 = mag(v(xdut.VCG) / v(RFIN))
let fhp2_mhz = 1 * sqrt(k2^2 / $low2^2 - 1)
let fhp3_mhz = 10 * sqrt(ak3^2 / $low3^2 - 1)
let fhp4_mhz = 10 * sqrt(k4^2 / $low4^2 - 1)
print k2 ak3 k4 k1 fhp2_mhz fhp3_mhz fhp4_mhz

* output admittance at 700 MHz with the pin held at ac ground, since the gain is taken from the
* pin voltage; with the 50 ohm source in place m1 degenerates and the load reads 1 dB high
alter @vsrc[acmag] = 0
alter cshortin capacitance = 1
alter @itestp[acmag] = 1
ac lin 1 700e6 700e6
let y1 = 1 / v(OUTP)
let g1_ms = 1000 * real(y1)
let c1_ff = 1e15 * imag(y1) / (2 * pi * 700e6)
print g1_ms c1_ff
alter @itestp[acmag] = 0
alter @itestn[acmag] = 1
ac lin 1 700e6 700e6
let y2 = 1 / v(OUTN)
let g2_ms = 1000 * real(y2)
let c2_ff = 1e15 * imag(y2) / (2 * pi * 700e6)
print g2_ms c2_ff
alter @itestn[acmag] = 0

* admittance matrix at 700 MHz, each output driven in turn with the other at ac ground, for
* the low-gain shunt that couples the two outputs
alter ctestp capacitance = 1
alter ctestn capacitance = 1
alter @vtestp[acmag] = 1
ac lin 1 700e6 700e6
let y11 = -i(vtestp)
let y21 = -i(vtestn)
let g11_ms = 1000 * real(y11)
let c11_ff = 1e15 * imag(y11) / (2 * pi * 700e6)
let g21_ms = 1000 * real(y21)
let c21_ff = 1e15 * imag(y21) / (2 * pi * 700e6)
print g11_ms c11_ff g21_ms c21_ff
alter @vtestp[acmag] = 0
alter @vtestn[acmag] = 1
ac lin 1 700e6 700e6
let y12 = -i(vtestp)
let y22 = -i(vtestn)
let g12_ms = 1000 * real(y12)
let c12_ff = 1e15 * imag(y12) / (2 * pi * 700e6)
let g22_ms = 1000 * real(y22)
let c22_ff = 1e15 * imag(y22) / (2 * pi * 700e6)
print g12_ms c12_ff g22_ms c22_ff
alter @vtestn[acmag] = 0
alter ctestp capacitance = 1e-18
alter ctestn capacitance = 1e-18
alter cshortin capacitance = 1e-18

* supply to differential output at 1 and 10 MHz
alter @vdd[acmag] = 1
ac dec 1 1e6 10e6
let supply_db = db(v(OUTP) - v(OUTN))
let supply_1mhz_db = supply_db[0]
let supply_10mhz_db = supply_db[1]
print supply_1mhz_db supply_10mhz_db
alter @vdd[acmag] = 0
alter @vsrc[acmag] = 1

* supply current in each power state
alter vclamp dc = $supply
op
let idd_settle_ma = -1000 * i(vdd)
print idd_settle_ma
alter vfc dc = $supply
alter vfcb dc = 0
op
let idd_charge_ma = -1000 * i(vdd)
print idd_charge_ma
alter vfc dc = 0
alter vfcb dc = $supply
alter vena dc = 0
alter venb dc = $supply
op
let idd_off_ua = -1e6 * i(vdd)
print idd_off_ua
.endc
.end
