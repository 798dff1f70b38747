cusp noise: noise figure at 900 MHz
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

* pad and esd capacitance at the pin, none unless a run asks for it
.param cpad=0
cpad RFIN 0 {cpad}

xdut VDD 0 RFIN OUTP OUTN IBIAS ENA ENB FC FCB CLAMP GLO GLOB lna
xmode VDD GLO GLOB gain_mode
xloadp OUTP 0 mixer_load
xloadn OUTN 0 mixer_load

.control
set num_threads=1
noise v(OUTP, OUTN) vsrc lin 2 900e6 901e6 1
setplot noise1
let nf_db = 10 * log10(1 + inoise_spectrum[0]^2 / (4 * 1.380649e-23 * 290 * 50))
print nf_db

* curve over the band for the datasheet
noise v(OUTP, OUTN) vsrc dec 20 300e6 1.2e9
setplot noise3
let nf_curve = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
wrdata nf_curve.txt nf_curve
.endc
.end
