#!/bin/sh
set -eu
: "${PDK_ROOT:?PDK_ROOT is not set}"
LIB="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
OUT=build/seq
[ -f "$LIB" ] || { echo "synth.sh: no Liberty file $LIB" >&2; exit 1; }
mkdir -p "$OUT"
# abc hangs with a long TMPDIR
export TMPDIR=/tmp
# no probes, extra-supply, delay or clock-gating cells
DONT="-dont_use *probe* -dont_use *lpflow* -dont_use *clkdly* -dont_use *dlygate* -dont_use *dlclkp* -dont_use *sdlclkp*"
# internal names are enumerated before both writes so the .v, the JSON and the
# SPICE netlist agree, and the JSON leaves out the Liberty blackboxes
yosys -q -l "$OUT/synth.log" -p "
read_liberty -lib $LIB
read_slang rtl/cusp_seq.sv --top cusp_seq
hierarchy -check -top cusp_seq
synth -nofsm -flatten -top cusp_seq
dfflibmap $DONT -liberty $LIB
abc $DONT -liberty $LIB
opt_clean
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert -mapped
tee -o $OUT/stat.txt stat -liberty $LIB
rename -enumerate
write_verilog -noattr -noexpr $OUT/cusp_seq.v
select cusp_seq
write_json -selected $OUT/cusp_seq.json
"
# stop on any internal cell left unmapped
if grep -q '^ *\\\$' "$OUT/cusp_seq.v"; then
  echo "synth.sh: unmapped cells in $OUT/cusp_seq.v" >&2; exit 1
fi
