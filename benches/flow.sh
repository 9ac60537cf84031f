#!/bin/bash
# The stock flow's make lvs is left out, because its deck can't read a resistor
# of the sky130hd cells' CDL.
set -euo pipefail

root=$PWD
out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
out=$(cd "$out" && pwd)
work=$out/flow
timing=$out/timing
config=$root/flow/config.mk

fail() {
  echo "flow.sh: $*" >&2
  exit 1
}

# FLOW
rm -rf "$work" "$timing"
mkdir -p "$work" "$timing"

# The flow runs inside its work folder, because its final step writes a
# capacitance file into the current folder. Yosys's abc can hang under a long
# TMPDIR when TERM is unset, as it may be in CI, so TMPDIR is set short.
export TMPDIR=/tmp
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=1)
if ! (cd "$work" && "${orfs[@]}" finish) > "$out/flow.log" 2>&1; then
  tail -n 40 "$out/flow.log" >&2
  fail "the flow failed, see $out/flow.log"
fi

# FINAL TIMING
# One session for each corner, each with its own Liberty, on the routed
# database and the flow's own final SPEF from OpenRCX.
results=$work/results/sky130hd/puf_seq/base
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$(cd "$work" && "${orfs[@]}" --no-print-directory "print-$variable" | sed -n "s/^$variable: //p")
  [[ -n $liberty && -f $liberty ]] || fail "no $variable in $config"

  if ! FLOW_RESULTS=$results FLOW_LIBERTY=$liberty FLOW_CORNER=$corner \
       FLOW_SDC=$root/flow/puf_seq.sdc FLOW_OUT=$timing \
       openroad -exit -no_init -no_splash -threads 1 "$root/flow/final_timing.tcl" \
       > "$timing/$corner.log" 2>&1; then
    tail -n 20 "$timing/$corner.log" >&2
    fail "the $corner timing session failed"
  fi
done

# FIGURES
python3 -m puf.flow_report --work "$work" --timing "$timing"
