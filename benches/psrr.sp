cusp psrr: 900 MHz gain over supply-to-differential gain at 1 and 10 MHz, and supply gain in band
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/lna.spice
.include $ROOT/benches/fixture.spice
.param gain_lo=0

vdd VDD 0 dc {vdd} ac 0
xibias VDD IBIAS ibias_source

xon VDD ENA ENB FC FCB CLAMP enabled

vsrc SRC 0 dc 0 ac 1
rsrc SRC BOARD 50
cblock BOARD RFIN 1n

xdut VDD 0 RFIN OUTP OUTN IBIAS ENA ENB FC FCB CLAMP GLO GLOB lna
xmode VDD GLO GLOB gain_mode
xloadp OUTP 0 mixer_load
xloadn OUTN 0 mixer_load

.control
set num_threads=1
ac lin 1 900e6 900e6
let gain_900_db = db(v(OUTP) - v(OUTN)) - db(v(RFIN))
print gain_900_db

* ripple on vdd alone, the enable pins follow it as a kit driver would
alter @vsrc[acmag] = 0
alter @vdd[acmag] = 1
ac dec 1 1e6 10e6
let supply_db = db(v(OUTP) - v(OUTN))
let supply_1mhz_db = supply_db[0]
let supply_10mhz_db = supply_db[1]
let psrr_min_db = ac1.gain_900_db - vecmax(supply_db)
print supply_1mhz_db supply_10mhz_db psrr_min_db

* the band, where the clock harmonics of a neighbouring digital core fall
ac dec 40 1e6 1e9
let supply_sweep_db = db(v(OUTP) - v(OUTN))
wrdata psrr_curves.txt supply_sweep_db
ac lin 57 400e6 960e6
let supply_band = db(v(OUTP) - v(OUTN))
meas ac supply_band_db max supply_band
.endc
.end
