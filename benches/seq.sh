#!/bin/sh
set -eu

OUT="${SIGNOFF_DIR:-build/seq_bench}"
NETLIST=build/seq/cusp_seq.v

die() {
  echo "seq.sh: $*" >&2
  exit 1
}

: "${PDK_ROOT:?PDK_ROOT is not set}"
KIT="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
for tool in make iverilog vvp; do
  command -v "$tool" >/dev/null || die "$tool not found"
done
for file in "$KIT/primitives.v" "$KIT/sky130_fd_sc_hd.v" model/wake_delay.svh; do
  [ -f "$file" ] || die "no $file"
done
mkdir -p "$OUT"

# netlist
make seq >"$OUT/make.log" 2>&1 || { tail -20 "$OUT/make.log" >&2; die "make seq failed, see $OUT/make.log"; }
[ -s "$NETLIST" ] || die "make seq left no $NETLIST"

# the kit's functional models with zero delay, so that a reset reaches the
# outputs in the time step where EN falls, as on the RTL
compile() {
  run=$1
  shift
  iverilog -g2012 -s seq_tb -I model -o "$OUT/$run.vvp" \
    benches/seq_tb.sv model/cusp_model.sv "$@" >"$OUT/$run.compile.log" 2>&1 ||
    { tail -20 "$OUT/$run.compile.log" >&2; die "$run bench did not compile, see $OUT/$run.compile.log"; }
}

compile rtl rtl/cusp_seq.sv
compile gate -DFUNCTIONAL -DUNIT_DELAY= "$NETLIST" "$KIT/primitives.v" "$KIT/sky130_fd_sc_hd.v"

failures=0
reset_x=0
for run in rtl gate; do
  log="$OUT/$run.log"
  vvp -n "$OUT/$run.vvp" "+netlist=$run" >"$log" 2>&1 || { tail -20 "$log" >&2; die "$run simulation failed"; }
  count=$(grep -c '^FAIL' "$log" || true)
  grep '^FAIL' "$log" | head -20
  [ "$count" -le 20 ] || echo "$run: $((count - 20)) more failed checks in $log"
  run_failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
  run_reset_x=$(sed -n 's/^reset_x = \([0-9][0-9]*\)$/\1/p' "$log")
  [ "$(echo "$run_failures" | wc -w)" -eq 1 ] || die "$run simulation printed no single failures line, see $log"
  [ "$(echo "$run_reset_x" | wc -w)" -eq 1 ] || die "$run simulation printed no single reset_x line, see $log"
  failures=$((failures + run_failures))
  reset_x=$((reset_x + run_reset_x))
done

echo "failures = $failures"
echo "reset_x = $reset_x"
