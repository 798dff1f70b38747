cusp ac: gain, input match and inverter gain
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/lna.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/benches/fixture.spice
.param gain_lo=0

vdd VDD 0 {vdd}
xibias VDD IBIAS ibias_source

xon VDD ENA ENB FC FCB CLAMP enabled

* 50 ohm source through the off-chip 1 nF
vsrc SRC 0 dc 0 ac 1
rsrc SRC BOARD 50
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
op
let vx_v = v(RFIN)
let m1_vds_v = v(OUTP) - v(RFIN)
let m5_vds_v = v(RFIN) - v(xdut.xcore.SINK)
let outp_v = v(OUTP)
let outn_v = v(OUTN)
print vx_v m1_vds_v m5_vds_v outp_v outn_v

ac dec 40 1e6 20e9
let gain = db(v(OUTP) - v(OUTN)) - db(v(RFIN))
let zin = 50 * v(BOARD) / (v(SRC) - v(BOARD))
let s11 = db((zin - 50) / (zin + 50))
let alpha = v(xdut.xcore.INVO) / v(RFIN)
let alpha_mag = mag(alpha)
let alpha_deg = 180 / pi * cph(alpha)
meas ac alpha_mag_900 find alpha_mag at=900e6
meas ac alpha_deg_900 find alpha_deg at=900e6
meas ac gain_3ghz_db find gain at=3e9

* real input admittance at the pin, behind the 1 nF, over the whole sweep
let yin = (v(SRC) - v(BOARD)) / 50 / v(RFIN)
let gin_ms = 1000 * real(yin)
meas ac gin_min_ms min gin_ms
wrdata ac_curves.txt gain s11

* band figures on a 10 MHz grid that ends on both band edges
ac lin 57 400e6 960e6
let gain = db(v(OUTP) - v(OUTN)) - db(v(RFIN))
let zin = 50 * v(BOARD) / (v(SRC) - v(BOARD))
let s11 = db((zin - 50) / (zin + 50))
meas ac gain_min_db min gain
meas ac gain_900_db find gain at=900e6
meas ac s11_max_db max s11

* balance of outp against outn; the ideal is equal and opposite
let balance = -v(OUTP) / v(OUTN)
let balance_error_db = abs(db(balance))
let balance_error_deg = abs(180 / pi * ph(balance))
meas ac balance_db max balance_error_db
meas ac balance_deg max balance_error_deg

* gain step at 900 MHz, both modes from their own operating points
alterparam gain_lo = 0
reset
op
ac lin 1 900e6 900e6
let high_db = db(v(OUTP) - v(OUTN)) - db(v(RFIN))
alterparam gain_lo = 1
reset
op
ac lin 1 900e6 900e6
let low_db = db(v(OUTP) - v(OUTN)) - db(v(RFIN))
let gain_step_db = ac3.high_db - low_db
print gain_step_db
.endc
.end
