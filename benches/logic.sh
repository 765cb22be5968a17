#!/usr/bin/env bash
# logic: command bench of the row logic.failures. Builds the self-checking RTL bench of larmod_logic with Icarus
# into $SIGNOFF_DIR (never into the source tree), runs it and prints "failures = N" once, from the bench's own count.
# benches/logic_reset.sh runs this script with the reset test and its figure: logic.sh [TB [FIGURE]].
# It prints no figure and exits 1 when iverilog or vvp fails, when the bench prints no count or more than one, or
# when the bench stops on its cycle limit ($fatal, exit 1). Run from the project's root.
set -u
tb=${1:-tb/larmod_logic_tb.sv}
figure=${2:-failures}
name=$(basename "$tb" .sv)
out=${SIGNOFF_DIR:-}
[ -n "$out" ] || out=$(mktemp -d "${TMPDIR:-/tmp}/larmod_logic.XXXXXX")   # run by hand: a scratch folder
mkdir -p "$out" || exit 1
log=$out/$name.log

# diagnostics go to stderr with '=' turned to ':', so that nothing but the count reads as a figure
fail() {
    echo "logic bench $name: $* (log: $log)" >&2
    exit 1
}
show() {
    sed 's/=/:/g' "$1" | grep -E "$2" | head -n 40 >&2
}

# vvp from the folder of the iverilog found first, so that the compiler and the runtime are one version
iverilog=$(command -v iverilog) || fail "no iverilog on PATH"
vvp=$(dirname "$iverilog")/vvp
[ -x "$vvp" ] || vvp=vvp

"$iverilog" -g2012 -o "$out/$name.vvp" rtl/larmod_logic.sv "$tb" >"$out/$name.iverilog.log" 2>&1
rc=$?
if [ $rc -ne 0 ]; then
    show "$out/$name.iverilog.log" '.'
    log=$out/$name.iverilog.log
    fail "iverilog failed (exit $rc)"
fi

# The bench ends itself by clock-cycle count ($fatal past its MAX_CYCLES). This wall-clock limit only catches a
# zero-delay loop, which stops simulated time; the bench takes about one second.
timeout 600 "$vvp" -n "$out/$name.vvp" >"$log" 2>&1
rc=$?
show "$log" '^(FAIL|UNKNOWN|ERROR)|FATAL|: error|hung'
[ $rc -eq 0 ] || fail "vvp exited with $rc (124: the wall-clock guard)"

lines=$(grep -c "^$figure = " "$log")
[ "$lines" -eq 1 ] || fail "the bench printed $lines '$figure' lines, not one"
value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$log")
[ -n "$value" ] || fail "the '$figure' line holds no count"
echo "$figure = $value"
