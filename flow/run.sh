#!/bin/sh
# usage: sh flow/run.sh [FOLDER]   (default $SIGNOFF_DIR/orfs; NUM_CORES defaults to 1)
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:?give a run folder or set SIGNOFF_DIR}/orfs}
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

fail() {
  echo "flow: $*" >&2
  exit 1
}

# STOCK FLOW
# abc hangs where TMPDIR is long.
if ! (cd "$work" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES="${NUM_CORES:-1}" OR_SEED=7 finish > "$work/flow.log" 2>&1); then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow stopped; see $work/flow.log"
fi

logs=$work/logs/sky130hd/pa_sequencer/base
results=$work/results/sky130hd/pa_sequencer/base
for file in "$logs/5_2_route.log" "$results/6_final.odb" "$results/6_final.spef"; do
  [ -s "$file" ] || fail "missing $file"
done

# ROUTING VIOLATIONS
# The last count the detailed router logs is that of its final iteration.
grep -q 'DRT-0198\] Complete detail routing' "$logs/5_2_route.log" || fail "detailed routing did not complete"
violations=$(sed -n 's/^\[INFO DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in $logs/5_2_route.log"

# TIMING
# Each corner alone, on the final routed design and its extracted parasitics, with the
# SDC's 5% derate. Each figure is the worse of setup and hold at its corner: setup normally
# binds at slow and hold at fast, and neither check is left out at either corner.
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  cat > "$work/sta_$corner.tcl" <<EOF
read_liberty $lib
read_db $results/6_final.odb
read_sdc $root/flow/pa_sequencer.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
if {![check_setup -verbose]} { error "unclocked or unconstrained timing" }
report_checks -path_delay max -group_path_count 3 -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -fields {slew cap}
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
EOF
  openroad -no_init -exit "$work/sta_$corner.tcl" > "$work/sta_$corner.log" 2>&1 \
    || fail "timing at $corner failed; see $work/sta_$corner.log"
  setup=$(sed -n 's/^worst slack max \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$work/sta_$corner.log")
  hold=$(sed -n 's/^worst slack min \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$work/sta_$corner.log")
  [ -n "$setup" ] && [ -n "$hold" ] || fail "no worst slack at $corner; see $work/sta_$corner.log"
  echo "$corner corner: setup slack $setup ns, hold slack $hold ns"
  eval "slack_$corner=\$(awk -v s=$setup -v h=$hold 'BEGIN { print (s < h) ? s : h }')"
done

echo "violations = $violations"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
