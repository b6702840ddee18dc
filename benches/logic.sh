#!/usr/bin/env bash
# Encoder logic benches in Icarus

set -u

out=${SIGNOFF_DIR:-${1:-}}
if [ -z "$out" ]; then
    echo "logic.sh: no run folder, set SIGNOFF_DIR or give it as the first argument" >&2
    exit 2
fi
mkdir -p "$out" || exit 2

sources=(model/flash_model.sv rtl/encoder.sv)
params=tests/cases/ideal_model_params.txt

fail() {
    echo "logic.sh: $*" >&2
    exit 1
}

# Check the inputs
for file in "${sources[@]}" benches/logic_tb.sv benches/reset_tb.sv "$params"; do
    [ -f "$file" ] || fail "missing $file"
done
command -v iverilog >/dev/null || fail "iverilog not found"
command -v vvp >/dev/null || fail "vvp not found"

# Compile and run one bench, leaving its output in OUT/NAME.log
run_bench() {
    local name=$1
    shift
    echo "compiling $name"
    if ! iverilog -g2012 -Wall -Wno-timescale -s "$name" -o "$out/$name.vvp" \
            "${sources[@]}" "benches/$name.sv" >"$out/$name.compile.log" 2>&1; then
        cat "$out/$name.compile.log" >&2
        fail "$name does not compile"
    fi
    echo "running $name"
    if ! vvp -n "$out/$name.vvp" "$@" >"$out/$name.log" 2>&1; then
        cat "$out/$name.log" >&2
        fail "$name stopped with an error"
    fi

    # Reject a run that reported an error but still exited cleanly
    if grep -Eq '^(ERROR|FATAL|VVP error)|^.*: error:' "$out/$name.log"; then
        cat "$out/$name.log" >&2
        fail "$name printed an error"
    fi
}

# Read one figure, which must be printed exactly once
figure() {
    local log=$1 name=$2 lines
    lines=$(grep -Ec "^$name = [0-9]+\$" "$log")
    [ "$lines" = 1 ] || fail "$log has $lines lines of $name"
    sed -n -E "s/^$name = ([0-9]+)\$/\1/p" "$log"
}

# Require every intended check to have run
count_checks() {
    local log=$1 label=$2 made intended
    made=$(sed -n -E "s/^$label: ([0-9]+) of ([0-9]+)\$/\1/p" "$log")
    intended=$(sed -n -E "s/^$label: ([0-9]+) of ([0-9]+)\$/\2/p" "$log")
    [ -n "$made" ] && [ -n "$intended" ] || fail "$log has no line of $label"
    [ "$intended" -gt 0 ] && [ "$made" = "$intended" ] || fail "$log: $made of $intended checks ran"
}

run_bench logic_tb "+model_params=$params"
run_bench reset_tb

failures=$(figure "$out/logic_tb.log" failures) || exit 1
unknown=$(figure "$out/reset_tb.log" unknown_outputs) || exit 1
count_checks "$out/logic_tb.log" "checks made" || exit 1
count_checks "$out/reset_tb.log" "check points" || exit 1

# Print the bench logs, then the figures
grep -Ev '^(failures|unknown_outputs) = ' "$out/logic_tb.log"
grep -Ev '^(failures|unknown_outputs) = ' "$out/reset_tb.log"
echo "failures = $failures"
echo "unknown_outputs = $unknown"
