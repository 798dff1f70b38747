cusp rails: operating point of every node, for the supply drop inside the core
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/lna.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/benches/fixture.spice
.param gain_lo=0

vdd VDD 0 {vdd}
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
op
let vdd_v = v(VDD)
print vdd_v

* every node for benches/rails.py, which takes node 0 as the core's VSS pin and node VDD as its VDD pin
set filetype=ascii
write rails_op.raw all
.endc
.end
