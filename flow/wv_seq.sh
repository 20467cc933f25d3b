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
# The router writes one entry per violation, each starting with a
# "violation type" line, and leaves the report empty when none is left.
drc_report=$WV_REPORTS/5_route_drc.rpt
[ -f "$drc_report" ] || die "no $drc_report"
drc=$(grep -c 'violation type' "$drc_report")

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

echo "routing violations: $drc, antenna violations: $antennas"
echo "violations = $(( drc + antennas ))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
