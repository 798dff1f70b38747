cusp compress: 900 MHz gain at -40 dBm and at pin_dbm
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/lna.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/benches/fixture.spice
.param gain_lo=0
.param pin_dbm=-10
.param pin_level={pin_dbm}
.param small={2 * sqrt(2 * 50 * 10 ** ((-40 - 30) / 10))}
.param large={2 * sqrt(2 * 50 * 10 ** ((pin_level - 30) / 10))}

vdd VDD 0 {vdd}
xibias VDD IBIAS ibias_source

xon VDD ENA ENB FC FCB CLAMP enabled

* -40 dBm available from 50 ohm, then pin_dbm from 100 ns, 90 periods, in phase with it
vsmall SRC MID dc 0 sin(0 {small} 900e6)
vlarge MID 0 dc 0 sin(0 {large - small} 900e6 100n)
rsrc SRC BOARD 50
cblock BOARD RFIN 1n

xdut VDD 0 RFIN OUTP OUTN IBIAS ENA ENB FC FCB CLAMP GLO GLOB lna
xmode VDD GLO GLOB gain_mode
xloadp OUTP 0 mixer_load
xloadn OUTN 0 mixer_load

* klu, because it ran the transient with the extracted core 1.3 to 1.6 times faster
.options klu
* the input's rectified shift recharges the 1 nF in 130 to 180 ns, so the large tone settles
* for 1 us before its phasor; 40 points a period keep the compression within 0.01 dB of 10 ps
.tran 27.777778p 1.2u 0 27.777778p

.control
set num_threads=1
run

* phasors over whole periods, 50 to 100 ns small and 1.1 to 1.2 us large
let omega = 2 * pi * 900e6
let diff = v(OUTP) - v(OUTN)
let diff_cos = diff * cos(omega * time)
let diff_sin = diff * sin(omega * time)
let emf_cos = v(SRC) * cos(omega * time)
let emf_sin = v(SRC) * sin(omega * time)
meas tran small_dc integ diff_cos from=50n to=100n
meas tran small_ds integ diff_sin from=50n to=100n
meas tran small_ec integ emf_cos from=50n to=100n
meas tran small_es integ emf_sin from=50n to=100n
meas tran large_dc integ diff_cos from=1.1u to=1.2u
meas tran large_ds integ diff_sin from=1.1u to=1.2u
meas tran large_ec integ emf_cos from=1.1u to=1.2u
meas tran large_es integ emf_sin from=1.1u to=1.2u

* gains against the source's emf, so a change of the input match counts as compression
let small_db = 10 * log10((small_dc^2 + small_ds^2) / (small_ec^2 + small_es^2))
let large_db = 10 * log10((large_dc^2 + large_ds^2) / (large_ec^2 + large_es^2))
let large_v = 2 / 100n * sqrt(large_ec^2 + large_es^2)
let pin_dbm = 10 * log10(large_v^2 / (8 * 50) / 1e-3)
let compression_db = small_db - large_db
print pin_dbm small_db large_db compression_db
.endc
.end
