cusp func: the sequencer wakes the lna, then a 900 MHz tone at -40 dBm
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/seq/cusp_seq.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/lna.spice
.include $ROOT/circuits/cusp.spice
.include $ROOT/benches/fixture.spice
.param gain_lo=0

vdd VDD 0 {vdd}
vbench BENCH 0 {vdd}
xibias BENCH IBIAS ibias_source

* enable at 100 ns, clock through a kit buffer, shortest fast-charge
ven EN 0 pwl(0 0 100n 0 101n {vdd})
vclk CLKSRC 0 pulse(0 {vdd} 15n 1n 1n 14.625n 31.25n)
xclkbuf CLKSRC 0 0 BENCH BENCH CLK sky130_fd_sc_hd__buf_2
vfc0 FC_CYC0 0 0
vfc1 FC_CYC1 0 0
vfc2 FC_CYC2 0 0
vfc3 FC_CYC3 0 0

* -40 dBm available from 50 ohm, switched on after ready
vsrc SRC 0 dc 0 sin(0 6.325m 900e6 1.3u)
rsrc SRC BOARD 50
cblock BOARD RFIN 1n

vglo GAIN_LO 0 {vdd * gain_lo}
xdut VDD 0 RFIN OUTP OUTN IBIAS EN CLK FC_CYC0 FC_CYC1 FC_CYC2 FC_CYC3 READY GAIN_LO cusp
xloadp OUTP 0 mixer_load
xloadn OUTN 0 mixer_load
cready READY 0 5f

* coarse step until the tone, then this rc alone bounds it through its truncation error
vpace PACE 0 dc 0 sin(0 {vdd} 900e6 1.3u)
rpace PACE PACED 1k
cpace PACED 0 1p
* klu, because it ran the transient with the extracted core 1.3 to 1.6 times faster
.options klu
.tran 0.1n 1.65u

.control
set num_threads=1
run
let ready_level = v(READY) / v(VDD)
meas tran t_ready when ready_level=0.5 rise=1
let ready_us = (t_ready - 100n) * 1e6

* 900 MHz phasors over 250 ns, whole periods of the tone and of the 32 MHz clock, whose
* 28th harmonic at 896 MHz would otherwise leak into the figure
let omega = 2 * pi * 900e6
let diff = v(OUTP) - v(OUTN)
let diff_cos = diff * cos(omega * time)
let diff_sin = diff * sin(omega * time)
let pin_cos = v(RFIN) * cos(omega * time)
let pin_sin = v(RFIN) * sin(omega * time)
meas tran dc_ integ diff_cos from=1.4u to=1.65u
meas tran ds_ integ diff_sin from=1.4u to=1.65u
meas tran pc_ integ pin_cos from=1.4u to=1.65u
meas tran ps_ integ pin_sin from=1.4u to=1.65u
let gain_db = 10 * log10((dc_^2 + ds_^2) / (pc_^2 + ps_^2))
let out_mv = 1000 * 2 / 250n * sqrt(dc_^2 + ds_^2)
print ready_us gain_db out_mv
.endc
.end
