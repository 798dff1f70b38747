cusp loops: common-mode and inverter loop gain by tian probes
.include $ROOT/circuits/core.spice
.include $ROOT/benches/fixture.spice
.param gain_lo=0

vdd VDD 0 {vdd}
xibias VDD IBIAS ibias_source

xon VDD ENA ENB FC FCB CLAMP enabled

vsrc SRC 0 dc 0
rsrc SRC BOARD 50
cblock BOARD RFIN 1n

* probes: each voltage source points from the driver to the load it feeds
vcmprobe CMG CMO dc 0 ac 0
icmprobe 0 CMG dc 0 ac 0
vinvprobe INVG INVF dc 0 ac 0
iinvprobe 0 INVG dc 0 ac 0

xcore VDD 0 RFIN OUTP OUTN CMO CMG INVF INVG VCG VB5 VB2 VPB VTAIL IREF VREP ENA FC FCB CLAMP GLO GLOB GLO core
xmode VDD GLO GLOB gain_mode
xbias VDD 0 IBIAS VCG VB5 VB2 VPB VTAIL IREF VREP ENA ENB FC FCB bias
xloadp OUTP 0 mixer_load
xloadn OUTN 0 mixer_load

.control
set num_threads=1
op
let cmg_v = v(CMG)
let tail_v = v(xcore.TAIL)
let vref_v = v(IREF)
let cm_error_mv = 1000 * (v(xcore.MID) - v(IREF))
print cmg_v tail_v vref_v cm_error_mv

* common-mode loop, voltage then current injection
alter @vcmprobe[acmag] = 1
ac dec 40 1e3 1e10
let va = v(CMO)
let vb = v(CMG)
alter @vcmprobe[acmag] = 0
alter @icmprobe[acmag] = 1
ac dec 40 1e3 1e10
let tv = -ac1.va / ac1.vb
let ti = i(vcmprobe) / (1 - i(vcmprobe))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac cm_ugf_hz when loop_mag=1 fall=1
meas ac cm_phase_deg find loop_deg when loop_mag=1 fall=1
meas ac cm_dc_gain find loop_mag at=1e3
let cm_pm_deg = 180 + cm_phase_deg
let cm_dc_gain_db = db(cm_dc_gain)
print cm_pm_deg cm_dc_gain_db
alter @icmprobe[acmag] = 0

* inverter self-bias loop
alter @vinvprobe[acmag] = 1
ac dec 40 1e3 1e10
let va = v(INVF)
let vb = v(INVG)
alter @vinvprobe[acmag] = 0
alter @iinvprobe[acmag] = 1
ac dec 40 1e3 1e10
let tv = -ac3.va / ac3.vb
let ti = i(vinvprobe) / (1 - i(vinvprobe))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
let inv_peak = vecmax(loop_mag)
let inv_peak_db = db(inv_peak)
print inv_peak_db
* in low gain the inverter's second diode takes its gain near one, and at the fast corners the
* loop gain stays under one at every frequency: such a loop cannot oscillate and has no crossing
* to measure, so the margin is printed only where the loop reaches one
if inv_peak ge 1
  meas ac inv_ugf_hz when loop_mag=1 fall=1
  meas ac inv_phase_deg find loop_deg when loop_mag=1 fall=1
  let inv_pm_deg = 180 + inv_phase_deg
  print inv_pm_deg
else
  echo "inverter loop gain under one at every frequency: no crossing, no phase margin"
end
.endc
.end
