bias block check with the main devices as loads
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* res and cap corner, high with ss and low with ff
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.temp 27
.param vdd=1.8
.param ton=100n
.param tfc=300n
.options num_threads=1
.include ../circuits/bias.spice

* supplies
vsupply vdd 0 {vdd}
vbench vddbench 0 {vdd}
vinvsupply vddinv 0 {vdd}
vrepsupply vddrep 0 {vdd}

* control, enabled at dc, enable edge at ton in the transient
vena ena 0 dc {vdd} pulse(0 {vdd} {ton} 1n 1n 1 2)
venb enb 0 dc 0 pulse({vdd} 0 {ton} 1n 1n 1 2)
vfc fc 0 dc 0 pulse(0 {vdd} {ton} 1n 1n {tfc} 2)
vfcb fcb 0 dc {vdd} pulse({vdd} 0 {ton} 1n 1n {tfc} 2)

* 10 uA reference fed through a pfet mirror
iref0 pbench 0 10u
xpbenchref pbench pbench vddbench vddbench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbenchout ibiasfeed pbench vddbench vddbench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vibias ibiasfeed ibias 0

xbias vdd 0 ibias vcg vb5 vb2 vpb vtail iref irep ena enb fc fcb bias

* common-gate input and its current sink
vdrain1 drain1 0 0.8
xm1 drain1 vcg vx 0 sky130_fd_pr__nfet_01v8 w=360 l=0.25 nf=144 ad=52.2 as=53.03 pd=401.8 ps=407.4
xm5 vx vb5 source5 0 sky130_fd_pr__nfet_01v8 w=100 l=0.25 nf=40 ad=16.5 as=17.23 pd=113.2 ps=118.8
xr5 source5 sink5 0 sky130_fd_pr__res_high_po w=5.73 l=8.98 m=2
vsink5 sink5 0 0

* common-source device behind its gate resistor and coupling cap
xr2 vb2 gate2 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xccs vx gate2 sky130_fd_pr__cap_mim_m3_1 w=30 l=27.78 m=3
vdrain2 drain2 0 0.8
xm2 drain2 gate2 0 0 sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=120 ad=49.5 as=50.23 pd=339.6 ps=345.2

* inverter current source
xpinv draininv vpb vddinv vddinv sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=13 as=13 pd=93 ps=93
* drain 0.3 V under vdd, where the feed node of the core sits
vdraininv draininv 0 {vdd-0.3}

* ota tail
xtail draintail vtail 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9
vdraintail draintail 0 0.3

* common-mode loop reference and replica
xrref iref 0 0 sky130_fd_pr__res_high_po w=0.69 l=83.8
xcref iref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=16.5 m=2
xprep irep irep vddrep vddrep sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45

.control
set num_threads=1

* operating point
op
let vx = v(vx)
let vx_replica = v(xbias.cgsource)
let vcg = v(vcg)
let vb5 = v(vb5)
let vb2 = v(vb2)
let vpb = v(vpb)
let vtail = v(vtail)
let i_m1 = -i(vdrain1)
let i_m5 = i(vsink5)
let i_m2 = -i(vdrain2)
let i_inv = i(vdraininv)
let i_tail = -i(vdraintail)
let vref = v(iref)
let i_rep_off = -i(vrepsupply)
let i_vdd = -i(vsupply)
let i_ibias = i(vibias)
let i_total = i_vdd + i_ibias
print vx vx_replica vcg vb5 vb2 vpb vtail
print i_m1 i_m5 i_m2 i_inv i_tail vref i_rep_off
print i_vdd i_ibias i_total

* enable with fast-charge
tran 0.5n 4u 0 1n
let last = length(time) - 1
let vcg_final = v(vcg)[last]
let vb5_final = v(vb5)[last]
let vb2_final = v(vb2)[last]
meas tran t_enable when v(ena)={vdd/2} rise=1
meas tran t_fc_end when v(fc)={vdd/2} fall=1
let t_vcg = vecmax(time * (abs(v(vcg) - vcg_final) gt 0.01 * vcg_final)) - t_enable
let t_vb5 = vecmax(time * (abs(v(vb5) - vb5_final) gt 0.01 * vb5_final)) - t_enable
let t_vb2 = vecmax(time * (abs(v(vb2) - vb2_final) gt 0.01 * vb2_final)) - t_enable
meas tran vcg_fc_end find v(vcg) at=t_fc_end
meas tran vb5_fc_end find v(vb5) at=t_fc_end
meas tran vb2_fc_end find v(vb2) at=t_fc_end
let err_vcg_fc_end = 100 * (vcg_fc_end / vcg_final - 1)
let err_vb5_fc_end = 100 * (vb5_fc_end / vb5_final - 1)
let err_vb2_fc_end = 100 * (vb2_fc_end / vb2_final - 1)
print vcg_final vb5_final vb2_final
print t_vcg t_vb5 t_vb2
print err_vcg_fc_end err_vb5_fc_end err_vb2_fc_end

* preset replica during fast-charge
meas tran t_fc_start when v(fc)={vdd/2} rise=1
let rep_from = t_fc_end - 100n
let i_rep = -i(vrepsupply)
meas tran i_rep_fc avg i_rep from=$&rep_from to=$&t_fc_end
let rep_level = 0.9 * i_rep_fc
meas tran t_rep_rise when i_rep=$&rep_level rise=1
let t_rep_on = t_rep_rise - t_fc_start
let i_rep_end = i_rep[last]
print i_rep_fc t_rep_on i_rep_end

* power-down leakage, enable held low
alterparam ton=1
reset
tran 1n 2u
meas tran leak_vdd avg i(vsupply) from=1u to=2u
meas tran leak_ibias avg i(vibias) from=1u to=2u
let leak_block = leak_ibias - leak_vdd
let pd_last = length(time) - 1
let pd_vcg = v(vcg)[pd_last]
let pd_vb5 = v(vb5)[pd_last]
let pd_vb2 = v(vb2)[pd_last]
let pd_vtail = v(vtail)[pd_last]
let pd_vpb = v(vpb)[pd_last]
let pd_vref = v(iref)[pd_last]
let pd_i_rep = -i(vrepsupply)[pd_last]
print leak_block
print pd_vcg pd_vb5 pd_vb2 pd_vtail pd_vpb pd_vref pd_i_rep
.endc
.end
