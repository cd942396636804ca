#!/usr/bin/env bash
# logic benches in Icarus; logs go to $SIGNOFF_DIR, else build/sar/sim
set -u

out=${SIGNOFF_DIR:-build/sar/sim}
mkdir -p "$out"
status=0

# run_bench NAME FIGURE SOURCES...
run_bench() {
    local name=$1 figure=$2
    shift 2
    local vvp="$out/$name.vvp" log="$out/$name.log"
    rm -f "$vvp" "$log"
    if ! iverilog -g2012 -o "$vvp" "$@" >"$out/$name.compile.log" 2>&1; then
        echo "$name: compile failed"
        sed 's/^/  /' "$out/$name.compile.log" | head -40
        status=1
        return
    fi
    if ! vvp -n "$vvp" >"$log" 2>&1; then
        echo "$name: simulation failed"
        status=1
    fi
    # report lines of the bench (its figure is printed last, once)
    grep -v -E "^${figure} = |\\\$finish called" "$log" | head -60 | sed "s/^/$name: /"
    local lines
    lines=$(grep -c -E "^${figure} = [0-9]+$" "$log")
    if [ "$lines" -ne 1 ]; then
        echo "$name: no single '$figure' figure in $log"
        status=1
        return
    fi
    FIGURES+=("$(grep -E "^${figure} = [0-9]+$" "$log")")
}

FIGURES=()
run_bench sar_tb failures tests/sar_tb.sv rtl/sar.sv
run_bench sar_reset_tb unknown_after_reset tests/sar_reset_tb.sv rtl/sar.sv

for f in "${FIGURES[@]}"; do
    echo "$f"
done
exit $status
