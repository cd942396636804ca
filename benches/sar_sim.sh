#!/usr/bin/env bash
# logic benches in Icarus; logs go to $SIGNOFF_DIR, else build/sar/sim
# failures sums the failed checks of both benches (the reset test counts the search clock's edges
# in reset); unknown_after_reset is the reset test's alone
set -u

out=${SIGNOFF_DIR:-build/sar/sim}
mkdir -p "$out"
status=0

# run_bench NAME 'FIGURE...' SOURCES...: each figure must be printed once, as an integer
run_bench() {
    local name=$1 figures=$2
    shift 2
    local vvp="$out/$name.vvp" log="$out/$name.log"
    rm -f "$vvp" "$log"
    if ! iverilog -g2012 -o "$vvp" "$@" >"$out/$name.compile.log" 2>&1; then
        echo "$name: compile failed"
        sed 's/^/  /' "$out/$name.compile.log" | head -40
        status=1
        for figure in $figures; do
            MISSING[$figure]=1
        done
        return
    fi
    if ! vvp -n "$vvp" >"$log" 2>&1; then
        echo "$name: simulation failed"
        status=1
    fi
    # report lines of the bench (its figures are printed last, once each)
    local pattern="^(${figures// /|}) = "
    grep -v -E "$pattern|\\\$finish called" "$log" | head -60 | sed "s/^/$name: /"
    local figure lines
    for figure in $figures; do
        lines=$(grep -c -E "^${figure} = [0-9]+$" "$log")
        if [ "$lines" -ne 1 ]; then
            echo "$name: no single '$figure' figure in $log"
            status=1
            MISSING[$figure]=1
            continue
        fi
        TOTALS[$figure]=$(( ${TOTALS[$figure]:-0} + $(grep -E "^${figure} = [0-9]+$" "$log" | awk '{ print $3 }') ))
    done
}

declare -A TOTALS=() MISSING=()
run_bench sar_tb failures tests/sar_tb.sv rtl/sar.sv
run_bench sar_reset_tb "unknown_after_reset failures" tests/sar_reset_tb.sv rtl/sar.sv

# a figure that a bench did not print is left out, so that its row has no value
for f in failures unknown_after_reset; do
    if [ -n "${TOTALS[$f]:-}" ] && [ -z "${MISSING[$f]:-}" ]; then
        echo "$f = ${TOTALS[$f]}"
    fi
done
exit $status
