cusp iip3: two tones at 900 and 920 MHz
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/lna.spice
.include $ROOT/benches/fixture.spice
.param gain_lo=0
.param pin_dbm=-30
.param pin_level={pin_dbm}
.param tone={2 * sqrt(2 * 50 * 10 ** ((pin_level - 30) / 10))}

vdd VDD 0 {vdd}
xibias VDD IBIAS ibias_source

xon VDD ENA ENB FC FCB CLAMP enabled

* each tone pin_dbm available from 50 ohm
vtone1 SRC MID dc 0 sin(0 {tone} 900e6)
vtone2 MID 0 dc 0 sin(0 {tone} 920e6)
rsrc SRC BOARD 50
cblock BOARD RFIN 1n

xdut VDD 0 RFIN OUTP OUTN IBIAS ENA ENB FC FCB CLAMP GLO GLOB lna
xmode VDD GLO GLOB gain_mode
xloadp OUTP 0 mixer_load
xloadn OUTN 0 mixer_load

* klu, because it ran the transient with the extracted core 1.3 to 1.6 times faster
.options klu
.tran 5p 300n 0 5p

.control
set num_threads=1
run

* phasors over 100 ns, whole periods of every tone and product
let diff = v(OUTP) - v(OUTN)
let amplitude = vector(4)
let index = 0
foreach frequency 880e6 900e6 920e6 940e6
  let diff_cos = diff * cos(2 * pi * $frequency * time)
  let diff_sin = diff * sin(2 * pi * $frequency * time)
  meas tran phasor_cos integ diff_cos from=200n to=300n
  meas tran phasor_sin integ diff_sin from=200n to=300n
  let amplitude[index] = 2 / 100n * sqrt(phasor_cos^2 + phasor_sin^2)
  let index = index + 1
end

* worst product against the weaker tone
let products = vector(2)
let products[0] = amplitude[0]
let products[1] = amplitude[3]
let fundamental_db = db(vecmin(amplitude[1,2]))
let product_db = db(vecmax(products))
* available power of one tone, from its own source
let emf = v(SRC) - v(MID)
let emf_cos = emf * cos(2 * pi * 900e6 * time)
let emf_sin = emf * sin(2 * pi * 900e6 * time)
meas tran tone_cos integ emf_cos from=200n to=300n
meas tran tone_sin integ emf_sin from=200n to=300n
let tone_v = 2 / 100n * sqrt(tone_cos^2 + tone_sin^2)
let pin_dbm = 10 * log10(tone_v^2 / (8 * 50) / 1e-3)
let iip3_dbm = pin_dbm + (fundamental_db - product_db) / 2
print pin_dbm fundamental_db product_db iip3_dbm
.endc
.end
