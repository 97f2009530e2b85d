#!/bin/sh
# ---------------------------------------------------------------------------
# logic.sh  correction logic bench and reset test in Icarus
# ---------------------------------------------------------------------------
# Failures are figures for signoff to judge, so the script exits non-zero
# only when a compile or a run breaks or a figure is not printed.
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out" || exit 1
status=0

run() {
    bench=$1
    figure=$2

    if ! iverilog -g2012 -s "$bench" -o "$out/$bench.vvp" "benches/$bench.sv" rtl/lumpa_correct.sv; then
        echo "logic.sh: $bench does not compile" >&2
        status=1
        return
    fi
    if ! vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1; then
        echo "logic.sh: $bench stopped, see $out/$bench.log" >&2
        status=1
    fi

    grep '^FAIL' "$out/$bench.log" >&2
    line=$(grep -E "^$figure = [0-9]+\$" "$out/$bench.log")
    if [ "$(printf '%s\n' "$line" | grep -c .)" -ne 1 ]; then
        echo "logic.sh: $bench printed no single $figure line" >&2
        status=1
        return
    fi
    echo "$line"
}

run logic_tb failures
run logic_reset_tb reset_unknowns
exit $status
