cusp wake: enable to settled output common mode, with the sequencer
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/seq/cusp_seq.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/lna.spice
.include $ROOT/circuits/cusp.spice
.include $ROOT/benches/fixture.spice
.param gain_lo=0
.param fc_cyc=0

vdd VDD 0 {vdd}
vbench BENCH 0 {vdd}
xibias BENCH IBIAS ibias_source

* enable at 100 ns, clock through a kit buffer
ven EN 0 pwl(0 0 100n 0 101n {vdd})
vclk CLKSRC 0 pulse(0 {vdd} 15n 1n 1n 14.625n 31.25n)
xclkbuf CLKSRC 0 0 BENCH BENCH CLK sky130_fd_sc_hd__buf_2

* fast-charge count from the parameter, one pin a bit
vfc0 FC_CYC0 0 {vdd * (fc_cyc - 2 * floor(fc_cyc / 2))}
vfc1 FC_CYC1 0 {vdd * (floor(fc_cyc / 2) - 2 * floor(fc_cyc / 4))}
vfc2 FC_CYC2 0 {vdd * (floor(fc_cyc / 4) - 2 * floor(fc_cyc / 8))}
vfc3 FC_CYC3 0 {vdd * floor(fc_cyc / 8)}

vsrc SRC 0 dc 0
rsrc SRC BOARD 50
cblock BOARD RFIN 1n

vglo GAIN_LO 0 {vdd * gain_lo}
xdut VDD 0 RFIN OUTP OUTN IBIAS EN CLK FC_CYC0 FC_CYC1 FC_CYC2 FC_CYC3 READY GAIN_LO cusp
xloadp OUTP 0 mixer_load
xloadn OUTN 0 mixer_load
cready READY 0 5f

* ready-state copy held at its operating point, gives the final values at this corner
vddref VDDREF 0 {vdd}
xibiasref BENCH IBIASREF ibias_source
xrefon VDDREF REFENA REFENB REFFC REFFCB REFCLAMP enabled
crefin RFINREF 0 1n
xref VDDREF 0 RFINREF OUTPREF OUTNREF IBIASREF REFENA REFENB REFFC REFFCB REFCLAMP REFGLO REFGLOB lna
xrefmode VDDREF REFGLO REFGLOB gain_mode
xloadpref OUTPREF 0 mixer_load
xloadnref OUTNREF 0 mixer_load

* klu, because it ran the transient with the extracted core 1.3 to 1.6 times faster
.options klu
.tran 0.1n 3u

.control
set num_threads=1
run
let vcm = (v(OUTP) + v(OUTN)) / 2
let vcm_final = (v(OUTPREF) + v(OUTNREF)) / 2
let cm_err = abs(vcm - vcm_final) / vcm_final
let inv_err = abs(v(xdut.xlna.xcore.INVO) - v(xref.xcore.INVO)) / v(xref.xcore.INVO)
meas tran t_cm when cm_err=0.02 cross=last
meas tran t_inv when inv_err=0.02 cross=last
let ready_level = v(READY) / v(VDD)
let fc_level = v(xdut.FC) / v(VDD)
meas tran t_ready when ready_level=0.5 rise=1
meas tran t_fc when fc_level=0.5 rise=1
let cm_settle_us = (t_cm - 100n) * 1e6
let inv_settle_us = (t_inv - 100n) * 1e6
let ready_us = (t_ready - 100n) * 1e6

* a value still outside the band at the end never settled, whatever it crossed before
meas tran cm_end_err avg cm_err from=2.9u to=3u
meas tran inv_end_err avg inv_err from=2.9u to=3u
if cm_end_err > 0.02
  let cm_settle_us = 2.9
end
if inv_end_err > 0.02
  let inv_settle_us = 2.9
end
let ready_margin_us = ready_us - cm_settle_us
print cm_settle_us inv_settle_us ready_us ready_margin_us

* clamp differential from fast-charge until the clamp opens
let diff = abs(v(OUTP) - v(OUTN))
meas tran clamp_diff max diff from=$&t_fc to=$&t_ready
let clamp_diff_mv = 1000 * clamp_diff

* settled supply power and the drift left at the end of the run
let vdd_power = -v(VDD) * i(vdd)
meas tran power avg vdd_power from=2.5u to=3u
let power_mw = 1000 * power
meas tran vcm_end avg vcm from=2.9u to=3u
meas tran vcm_ref avg vcm_final from=2.9u to=3u
let cm_drift_mv = 1000 * (vcm_end - vcm_ref)
print clamp_diff_mv power_mw cm_drift_mv

* waveforms for the datasheet, on the even grid of the time step
linearize
let fc_v = v(xdut.FC)
let clamp_v = v(xdut.CLAMP)
let ready_v = v(READY)
set wr_singlescale
wrdata wake_wave.txt vcm fc_v clamp_v ready_v
.endc
.end
