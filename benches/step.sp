cusp step: gain-step switching time, a 900 MHz tone at -40 dBm
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/lna.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/benches/fixture.spice
.param gain_lo=0

vdd VDD 0 {vdd}
xibias VDD IBIAS ibias_source

xon VDD ENA ENB FC FCB CLAMP enabled

* -40 dBm available from 50 ohm
vsrc SRC 0 dc 0 sin(0 6.325m 900e6)
rsrc SRC BOARD 50
cblock BOARD RFIN 1n

* low gain at 300 ns, high gain again at 1.5 us, through the macro's own drivers
vglo GAIN_LO 0 pwl(0 0 300n 0 301n {vdd} 1.5u {vdd} 1.501u 0)
xglobuf GAIN_LO 0 0 VDD VDD GLO sky130_fd_sc_hd__buf_2
xgloinv GLO 0 0 VDD VDD GLOB sky130_fd_sc_hd__inv_2

xdut VDD 0 RFIN OUTP OUTN IBIAS ENA ENB FC FCB CLAMP GLO GLOB lna
xloadp OUTP 0 mixer_load
xloadn OUTN 0 mixer_load

* step and even grid at 20 points a period, within 0.03 dB of 40 points at half the run time
* klu, because it ran the transient with the extracted core 1.3 to 1.6 times faster
.options klu
.tran 55.555556p 2.7u 0 55.555556p

.control
set num_threads=1
run
* settled gains over the last 100 ns of each mode, 90 periods of the tone
let omega = 2 * pi * 900e6
let diff = v(OUTP) - v(OUTN)
let diff_cos = diff * cos(omega * time)
let diff_sin = diff * sin(omega * time)
let pin_cos = v(RFIN) * cos(omega * time)
let pin_sin = v(RFIN) * sin(omega * time)
meas tran lo_dc integ diff_cos from=1.4u to=1.5u
meas tran lo_ds integ diff_sin from=1.4u to=1.5u
meas tran lo_pc integ pin_cos from=1.4u to=1.5u
meas tran lo_ps integ pin_sin from=1.4u to=1.5u
meas tran hi_dc integ diff_cos from=2.6u to=2.7u
meas tran hi_ds integ diff_sin from=2.6u to=2.7u
meas tran hi_pc integ pin_cos from=2.6u to=2.7u
meas tran hi_ps integ pin_sin from=2.6u to=2.7u
let step_hi_db = 10 * log10((hi_dc^2 + hi_ds^2) / (hi_pc^2 + hi_ps^2))
let step_lo_db = 10 * log10((lo_dc^2 + lo_ds^2) / (lo_pc^2 + lo_ps^2))
print step_hi_db step_lo_db

* moving phasor and common mode over five periods, on the even grid
linearize v(GAIN_LO) v(VDD) v(OUTP) v(OUTN)
let glo_level = v(GAIN_LO) / v(VDD)
meas tran edge_lo when glo_level=0.5 rise=1
meas tran edge_hi when glo_level=0.5 fall=1
let points = length(time)
let span = 100
let omega = 2 * pi * 900e6
let diff = v(OUTP) - v(OUTN)
let sum_cos = avg(diff * cos(omega * time)) * (vector(points) + 1)
let sum_sin = avg(diff * sin(omega * time)) * (vector(points) + 1)
let sum_cm = avg((v(OUTP) + v(OUTN)) / 2) * (vector(points) + 1)
let window_cos = sum_cos[span, points - 1] - sum_cos[0, points - 1 - span]
let window_sin = sum_sin[span, points - 1] - sum_sin[0, points - 1 - span]
let amplitude_db = db(2 / span * sqrt(window_cos^2 + window_sin^2))
let vcm = (sum_cm[span, points - 1] - sum_cm[0, points - 1 - span]) / span
let window_end = time[span, points - 1]

* final values over the last 100 ns of each mode
let lo_final = (window_end ge 1.4u) and (window_end le 1.5u)
let hi_final = window_end ge 2.6u
let lo_amplitude_db = mean(amplitude_db * lo_final) / mean(lo_final)
let hi_amplitude_db = mean(amplitude_db * hi_final) / mean(hi_final)
let lo_vcm = mean(vcm * lo_final) / mean(lo_final)
let hi_vcm = mean(vcm * hi_final) / mean(hi_final)

* last window end outside either band after each edge
let in_lo = (window_end ge edge_lo) and (window_end lt edge_hi)
let in_hi = window_end ge edge_hi
let lo_out = (abs(amplitude_db - lo_amplitude_db) gt 0.5) or (abs(vcm - lo_vcm) gt 0.02 * lo_vcm)
let hi_out = (abs(amplitude_db - hi_amplitude_db) gt 0.5) or (abs(vcm - hi_vcm) gt 0.02 * hi_vcm)
let lo_settle_us = 1e6 * vecmax(in_lo * lo_out * (window_end - edge_lo))
let hi_settle_us = 1e6 * vecmax(in_hi * hi_out * (window_end - edge_hi))

* a hold that still drifts by a fiftieth of a band in its last 200 ns gave no final value, so
* that toggle never settled
let lo_before = (window_end ge 1.3u) and (window_end lt 1.4u)
let hi_before = (window_end ge 2.5u) and (window_end lt 2.6u)
let lo_drift_db = abs(mean(amplitude_db * lo_before) / mean(lo_before) - lo_amplitude_db)
let hi_drift_db = abs(mean(amplitude_db * hi_before) / mean(hi_before) - hi_amplitude_db)
let lo_drift_cm = abs(mean(vcm * lo_before) / mean(lo_before) - lo_vcm) / lo_vcm
let hi_drift_cm = abs(mean(vcm * hi_before) / mean(hi_before) - hi_vcm) / hi_vcm
if lo_drift_db > 0.01 or lo_drift_cm > 0.0004
  let lo_settle_us = 1e6 * (edge_hi - edge_lo)
end
if hi_drift_db > 0.01 or hi_drift_cm > 0.0004
  let hi_settle_us = 1e6 * (2.7u - edge_hi)
end

let step_settle_us = hi_settle_us
if lo_settle_us > hi_settle_us
  let step_settle_us = lo_settle_us
end
print lo_settle_us hi_settle_us step_settle_us
.endc
.end
