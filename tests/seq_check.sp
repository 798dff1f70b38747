cusp_seq wake-up sequencer: transistor-level check on sky130_fd_sc_hd cells
* run from tests/ after make seq; the clock edges at 53 and 85 ns come while en is still low

.param vdd=1.8
.param fc_cyc=0
.param tper=31.25n
* first clock edge after en crosses vdd/2 at 100.5 ns
.param tphase={tper/2}
.param tclk={100.5n + tphase - 2*tper - 0.5n}
.param ten_off=1.6u
* the clock is gated off while low, just after en falls, because a pulse
* count made ngspice stop with timestep too small at the end of some runs
.param tclk_stop={tclk + floor((ten_off + 40n - tclk)/tper)*tper - 5n}

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/seq/cusp_seq.spice

* own supply, so i(vdut) is the block alone
VDUT vdd_dut 0 {vdd}
VBENCH vdd 0 {vdd}

VEN en 0 PWL(0 0 100n 0 101n {vdd} {ten_off} {vdd} {ten_off+1n} 0)
VCLK clk_raw 0 PULSE(0 {vdd} {tclk} 1n 1n {tper/2-1n} {tper})
VCLKON clk_on 0 PWL(0 1 {tclk_stop} 1 {tclk_stop+1n} 0)
BCLK clk_src 0 V=v(clk_raw)*v(clk_on)
XCLKBUF clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* fast-charge count, one pin a bit
VFC0 fc0 0 {vdd*(fc_cyc - 2*floor(fc_cyc/2))}
VFC1 fc1 0 {vdd*(floor(fc_cyc/2) - 2*floor(fc_cyc/4))}
VFC2 fc2 0 {vdd*(floor(fc_cyc/4) - 2*floor(fc_cyc/8))}
VFC3 fc3 0 {vdd*(floor(fc_cyc/8) - 2*floor(fc_cyc/16))}

XDUT clk en fc0 fc1 fc2 fc3 fc clamp ready vdd_dut 0 cusp_seq
* switch gate loads
CFC fc 0 10f
CCLAMP clamp 0 10f
CREADY ready 0 10f

* keep the 0.1 ns step: at 0.5 ns with method=gear a counter flop caught a
* glitch on its d input just after the clock edge and miscounted
.tran 0.1n 2u

.meas tran t_en when v(en)={vdd/2} rise=1
.meas tran t_en_off when v(en)={vdd/2} fall=1
.meas tran t_fc_rise when v(fc)={vdd/2} rise=1
.meas tran t_fc_fall when v(fc)={vdd/2} fall=1
.meas tran t_ready when v(ready)={vdd/2} rise=1
.meas tran t_clamp when v(clamp)={vdd/2} fall=1
.meas tran t_ready_off when v(ready)={vdd/2} fall=1
.meas tran t_clamp_off when v(clamp)={vdd/2} rise=1
* outputs held through clock edges while en is low
.meas tran fc_max_pre max v(fc) from=1n to=100n
.meas tran ready_max_pre max v(ready) from=1n to=100n
.meas tran clamp_min_pre min v(clamp) from=1n to=100n
.meas tran i_pre avg i(vdut) from=10n to=50n
.meas tran clk_max_post max v(clk) from=1.75u to=2u
.meas tran i_post avg i(vdut) from=1.8u to=2u

* times from en rising
.meas tran fc_cyc_set param='fc_cyc'
.meas tran vdd_set param='vdd'
.meas tran fc_rise_us param='(t_fc_rise - t_en)*1e6'
.meas tran fc_fall_us param='(t_fc_fall - t_en)*1e6'
.meas tran ready_us param='(t_ready - t_en)*1e6'
.meas tran clamp_fall_us param='(t_clamp - t_en)*1e6'
.meas tran charge_cyc param='(t_fc_fall - t_fc_rise)/tper'
.meas tran settle_cyc param='(t_ready - t_fc_fall)/tper'
.meas tran off_ready_ns param='(t_ready_off - t_en_off)*1e9'
.meas tran off_clamp_ns param='(t_clamp_off - t_en_off)*1e9'
.meas tran ileak_pre_na param='-i_pre*1e9'
.meas tran ileak_post_na param='-i_post*1e9'


.control
set num_threads=1
.endc

.end
