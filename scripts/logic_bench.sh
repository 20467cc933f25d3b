#!/usr/bin/env bash
# ============================================================================
# logic_bench.sh   Sequencer bench and reset test in Icarus
# ============================================================================

set -u

root=$(pwd)
work=${SIGNOFF_DIR:-build/logic}
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
rtl=$root/rtl/wv_seq.sv
gates=$root/build/seq/wv_seq_gates.v
tests=$root/tests/logic

mkdir -p "$work"
cd "$work" || exit 1

die() {
    echo "logic_bench: error: $*" >&2
    exit 1
}

# Gate netlist of the whole-circuit benches
# A netlist older than the RTL would test a design that is no longer there,
# so the bench stops rather than run on it.
[ -s "$gates" ] || die "no $gates (run make seq)"
[ "$gates" -nt "$rtl" ] || die "$gates is older than $rtl (run make seq)"

# Compile and run
# Arguments: name, then the iverilog sources and options.
run() {
    local name=$1
    shift
    iverilog -g2012 -o "$name.vvp" "$@" >"$name.compile.log" 2>&1 \
        || { cat "$name.compile.log" >&2; die "iverilog failed for $name"; }
    vvp -n "$name.vvp" >"$name.log" 2>&1 \
        || { tail -20 "$name.log" >&2; die "vvp failed for $name"; }
}

# Reads "NAME = N" from a log into a variable; a missing line stops the bench.
figure() {
    local value
    value=$(sed -n "s/^$3 = \([0-9][0-9]*\)$/\1/p" "$2.log" | tail -1)
    [ -n "$value" ] || { tail -20 "$2.log" >&2; die "no '$3' in $2.log"; }
    printf -v "$1" '%s' "$value"
}

run bench_rtl "$tests/wv_seq_tb.sv" "$rtl"
run reset_rtl "$tests/wv_seq_reset_tb.sv" "$rtl"
run reset_gates -DFUNCTIONAL -DUNIT_DELAY=#1 "$tests/wv_seq_reset_tb.sv" "$gates" \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"

grep -h '^FAIL\|^copy\|^no output\|^further' bench_rtl.log reset_rtl.log reset_gates.log | head -40

figure checks        bench_rtl   checks
figure bench_fail    bench_rtl   failures
figure rtl_fail      reset_rtl   failures
figure gates_fail    reset_gates failures
figure rtl_unknown   reset_rtl   unknown_bits
figure gates_unknown reset_gates unknown_bits

echo "bench on the RTL: $checks checks, $bench_fail failed"
echo "reset test on the RTL: $rtl_unknown unknown bits, $rtl_fail failed checks"
echo "reset test on the gate netlist: $gates_unknown unknown bits, $gates_fail failed checks"
echo "failures = $(( bench_fail + rtl_fail + gates_fail ))"
echo "unknown_bits = $(( rtl_unknown + gates_unknown ))"
