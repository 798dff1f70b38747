#!/bin/sh
set -eu

fail() {
  echo "flow/run.sh: $*" >&2
  exit 1
}

[ -f rtl/cusp_seq.sv ] && [ -f flow/config.mk ] || fail "run from the project root"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile under $FLOW_HOME"
command -v openroad > /dev/null || fail "openroad is not on PATH"

work=$PWD/build/flow
results=$work/results/sky130hd/cusp_seq/base
route_log=$work/logs/sky130hd/cusp_seq/base/5_2_route.log
rm -rf "$work"
mkdir -p "$work/home" "$work/timing"

# environment
# HOME may be empty, and KLayout keeps its settings there. abc hangs with a long TMPDIR. A
# calling make would pass its own command-line variables (CORNER, VDD) on to the ORFS make, so
# its flags are dropped.
export HOME="$work/home"
export TMPDIR=/tmp
unset MAKEFLAGS MFLAGS MAKELEVEL

# stock flow, synthesis to final layout
make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1 || fail "ORFS stopped, see build/flow/flow.log"
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "ORFS wrote no $file"
done

# timing at the four library corners
FLOW_RESULTS=$results FLOW_REPORTS=$work/timing \
  openroad -exit -no_init -no_splash -threads 2 flow/timing.tcl > "$work/timing.log" 2>&1 \
  || fail "timing stopped, see build/flow/timing.log"

# figures
drc=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\..*/\1/p' "$route_log" | tail -n 1)
[ -n "$drc" ] || fail "no violation count in the detailed routing log"
echo "drc $drc" >> "$work/timing/figures.txt"
awk '
  NF == 3 && $2 == "setup" { setup[$1] = $3 }
  NF == 3 && $2 == "hold" { hold[$1] = $3 }
  NF == 2 && $2 ~ /^[0-9]+$/ { count[$1] = $2 }
  END {
    corners = split("ss_cold ss_hot ff_cold ff_hot", corner, " ")
    for (i = 1; i <= corners; i++) {
      if (!(corner[i] in setup) || !(corner[i] in hold)) {
        print "flow/run.sh: no slack for corner " corner[i] > "/dev/stderr"
        exit 1
      }
      if (i == 1 || setup[corner[i]] < worst_setup) worst_setup = setup[corner[i]]
      if (i == 1 || hold[corner[i]] < worst_hold) worst_hold = hold[corner[i]]
    }
    kinds = split("drc antenna max_slew max_capacitance max_fanout", kind, " ")
    for (i = 1; i <= kinds; i++) {
      if (!(kind[i] in count)) {
        print "flow/run.sh: no " kind[i] " count" > "/dev/stderr"
        exit 1
      }
      violations += count[kind[i]]
    }
    printf "violations = %d\n", violations
    printf "setup_slack_ns = %.3f\n", worst_setup
    printf "hold_slack_ns = %.3f\n", worst_hold
  }
' "$work/timing/figures.txt"
