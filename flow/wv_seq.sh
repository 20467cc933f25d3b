#!/usr/bin/env bash
# ============================================================================
# wv_seq.sh   Sequencer through the stock OpenROAD flow
# ============================================================================

set -u

root=$(pwd)
work=$root/build/flow
cores=${NUM_CORES:-$(nproc)}
export TMPDIR=/tmp
export WV_ROOT=$root

die() {
    echo "wv_seq.sh: error: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] || die "FLOW_HOME is not set"

rm -rf "$work"
mkdir -p "$work"

# Stock flow
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" >"$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log" >&2; die "the flow failed, see $work/flow.log"; }
echo "flow: $(( $(date +%s) - start )) s on $cores cores"

export WV_RESULTS=$work/results/sky130hd/wv_seq/base
export WV_REPORTS=$work/reports/sky130hd/wv_seq/base
[ -s "$WV_RESULTS/6_final.odb" ] || die "no 6_final.odb"

# Routing violations
# The router's report holds one "violation type" entry per violation. Its
# metrics give the same count, and the larger of the two is taken.
drc_report=$WV_REPORTS/5_route_drc.rpt
drc_metrics=$work/logs/sky130hd/wv_seq/base/5_2_route.json
[ -f "$drc_report" ] || die "no $drc_report"
[ -f "$drc_metrics" ] || die "no $drc_metrics"
drc=$(grep -c 'violation type' "$drc_report")
drc_metric=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$drc_metrics") || die "no routing violation count in $drc_metrics"
[[ $drc_metric =~ ^[0-9]+$ ]] || die "routing violation count '$drc_metric' is not a number"
[ "$drc_metric" -gt "$drc" ] && drc=$drc_metric

# Timing and antennas on the final database
openroad -exit -no_init -threads "$cores" "$root/flow/wv_seq_timing.tcl" >"$work/timing.log" 2>&1 \
    || { tail -30 "$work/timing.log" >&2; die "timing failed, see $work/timing.log"; }
grep -E '^(ss|ff)_' "$work/timing.log"
[ ! -s "$WV_REPORTS/timing_setup_check.rpt" ] \
    || { cat "$WV_REPORTS/timing_setup_check.rpt" >&2; die "constraints leave paths unchecked"; }

value() {
    sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$work/timing.log" | tail -1
}
antennas=$(value antennas)
setup=$(value setup_slack_ns)
hold=$(value hold_slack_ns)
[ -n "$antennas" ] || die "no antenna count in $work/timing.log"
[ -n "$setup" ]    || die "no setup slack in $work/timing.log"
[ -n "$hold" ]     || die "no hold slack in $work/timing.log"

# Slew, capacitance and fanout limits broken at any corner count as well.
electrical=$(grep -c 'VIOLATED' "$WV_REPORTS/timing_electrical.rpt")

echo "routing violations: $drc, antenna violations: $antennas, electrical violations: $electrical"
echo "violations = $(( drc + antennas + electrical ))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
