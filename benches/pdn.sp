cusp pdn: power-down current with the clock stopped
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/seq/cusp_seq.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/lna.spice
.include $ROOT/circuits/cusp.spice
.include $ROOT/benches/fixture.spice
.param gain_lo=0

vdd VDD 0 {vdd}
vbench BENCH 0 {vdd}
xibias BENCH IBIASSRC ibias_source
vibias IBIASSRC IBIAS 0

* enable low and the clock stopped low behind its buffer
ven EN 0 0
vclk CLKSRC 0 0
xclkbuf CLKSRC 0 0 BENCH BENCH CLK sky130_fd_sc_hd__buf_2
vfc0 FC_CYC0 0 0
vfc1 FC_CYC1 0 0
vfc2 FC_CYC2 0 0
vfc3 FC_CYC3 0 0

vsrc SRC 0 dc 0
rsrc SRC BOARD 50
cblock BOARD RFIN 1n

vglo GAIN_LO 0 {vdd * gain_lo}
xdut VDD 0 RFIN OUTP OUTN IBIAS EN CLK FC_CYC0 FC_CYC1 FC_CYC2 FC_CYC3 READY GAIN_LO cusp
xloadp OUTP 0 mixer_load
xloadn OUTN 0 mixer_load

* klu, because it ran the transient with the extracted core 1.3 to 1.6 times faster
.options klu
.tran 10n 4u

.control
set num_threads=1
run
let supply = -i(vdd) + i(vibias)
meas tran idd avg supply from=3u to=4u
meas tran idd_vdd avg i(vdd) from=3u to=4u
meas tran idd_ibias avg i(vibias) from=3u to=4u
let idd_ua = 1e6 * idd
let vdd_ua = -1e6 * idd_vdd
let ibias_ua = 1e6 * idd_ibias
print idd_ua vdd_ua ibias_ua
.endc
.end
