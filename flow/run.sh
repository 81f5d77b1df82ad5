#!/usr/bin/env bash
# seq (rtl/seq.sv) through the stock OpenROAD-flow-scripts to 6_final, then its figures:
#   bash flow/run.sh                      from the project's root; prints "name = number"
#   bash flow/run.sh --png docs/seq_flow.png   also renders the routed GDS (KLayout, kit colours)
# Work and outputs go under build/flow/ (emptied first); logs: build/flow/{make,sta_*}.log.
# Any failed step exits non-zero and prints no figure.
set -euo pipefail
png=""
case "$*" in
  "") ;;
  "--png "*) png=$2 ;;
  *) echo "usage: bash flow/run.sh [--png FILE.png]" >&2; exit 2 ;;
esac
root=$(pwd)
work=$root/build/flow
[ -f "$root/rtl/seq.sv" ] || { echo "run.sh: run from the project's root" >&2; exit 1; }
[ -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" ] || { echo "run.sh: no ORFS in $FLOW_HOME" >&2; exit 1; }
orfs=(-C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_DIR="$root/flow" WORK_HOME="$work")
rm -rf "$work"
mkdir -p "$work"
fail() { echo "run.sh: $1 failed; its log: $2" >&2; tail -n 20 "$2" >&2; exit 1; }

# The flow's settings, as its Makefile resolves them
setting() {
  local v
  v=$(make -s "${orfs[@]}" "print-$1" | sed -n "s/^$1: //p")
  [ -f "$v" ] || { echo "run.sh: $1 is not one file: '$v'" >&2; exit 1; }
  echo "$v"
}
slow_lib=$(setting SLOW_LIB_FILES)
fast_lib=$(setting FAST_LIB_FILES)
rcx=$(setting RCX_RULES)

make "${orfs[@]}" finish > "$work/make.log" 2>&1 || fail "the flow" "$work/make.log"
results=$work/results/ihp-sg13g2/seq/base

# Each corner's Liberty alone on the routed design (flow/sta.tcl)
sta() {
  SEQ_CORNER=$1 SEQ_LIB=$2 SEQ_RESULTS=$results SEQ_SDC=$root/flow/seq.sdc SEQ_RCX=$rcx \
    SEQ_FIGURES=$work/$1.fig openroad -no_init -threads 2 -exit "$root/flow/sta.tcl" \
    > "$work/sta_$1.log" 2>&1 || fail "timing at $1" "$work/sta_$1.log"
}
sta slow "$slow_lib"
sta fast "$fast_lib"

if [ -n "$png" ]; then
  KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
    klayout -zz -rd gds="$results/6_final.gds" -rd lyp="$FLOW_HOME/platforms/ihp-sg13g2/sg13g2.lyp" \
    -rd png="$png" -r "$root/flow/png.py" > "$work/png.log" 2>&1 || fail "the picture" "$work/png.log"
fi

python3 -m rutile_wake.flow_report "$work/reports/ihp-sg13g2/seq/base/5_route_drc.rpt" \
  "$work/logs/ihp-sg13g2/seq/base/5_2_route.log" "$work/slow.fig" "$work/fast.fig"
