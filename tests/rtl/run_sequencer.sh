#!/usr/bin/env bash
# ------------------------------------------------------------------
# run_sequencer.sh  sequencer testbench and reset test in Icarus
# ------------------------------------------------------------------
set -euo pipefail
if [ -n "${SIGNOFF_DIR:-}" ]; then
    mkdir -p "$SIGNOFF_DIR"
    out=$(cd "$SIGNOFF_DIR" && pwd)
fi
cd "$(dirname "$0")/../.."
out=${out:-build/sequencer}
mkdir -p "$out"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done

# Prints the one "NAME = N" line of a log, or fails.
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
    if [ "$(printf '%s' "$lines" | grep -c .)" != 1 ]; then
        echo "no single '$name' line in $log"
        exit 1
    fi
    echo "$lines"
}

# compile and run each bench
run() {
    local bench=$1
    iverilog -g2012 -Wall -o "$out/$bench.vvp" rtl/tolnar_seq.sv "tests/rtl/$bench.sv" \
        > "$out/$bench.compile.log" 2>&1 \
        || { cat "$out/$bench.compile.log"; echo "$bench did not compile"; exit 1; }
    vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1 \
        || { cat "$out/$bench.log"; echo "$bench stopped with an error"; exit 1; }
    grep -q 'finish called' "$out/$bench.log" \
        || { cat "$out/$bench.log"; echo "$bench did not reach its end"; exit 1; }
}

run tolnar_seq_tb
run tolnar_seq_reset_tb

# A bench that made no checks must not pass as clean.
grep -hE '^(FAIL|sequencer bench|reset test)' "$out/tolnar_seq_tb.log" "$out/tolnar_seq_reset_tb.log" \
    | head -40 || true
grep -Eq '^sequencer bench: [1-9][0-9]* checks$' "$out/tolnar_seq_tb.log" \
    || { echo "the sequencer bench made no checks"; exit 1; }
grep -Eq '^reset test: [1-9][0-9]* cases, [1-9][0-9]* samples$' "$out/tolnar_seq_reset_tb.log" \
    || { echo "the reset test took no samples"; exit 1; }

figure failures "$out/tolnar_seq_tb.log"
figure unknowns "$out/tolnar_seq_reset_tb.log"
