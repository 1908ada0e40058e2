#!/usr/bin/env bash
# Sequencer bench and reset test in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."

command -v iverilog >/dev/null || { echo "missing tool: iverilog" >&2; exit 1; }
command -v vvp >/dev/null || { echo "missing tool: vvp" >&2; exit 1; }
sequencer=${SEQUENCER_SOURCE:-logic/sequencer.sv}
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# compile both from source
echo "compiling $sequencer with the bench and the reset test"
iverilog -g2012 -o "$work/sequencer_tb.vvp" "$sequencer" logic/selftest_model.sv logic/sequencer_tb.sv
iverilog -g2012 -o "$work/sequencer_reset_tb.vvp" "$sequencer" logic/sequencer_reset_tb.sv

# Run each to its end. Progress goes to the terminal without the count lines, which are
# printed once below from the logs.
for name in sequencer_tb sequencer_reset_tb; do
    echo "running $name"
    status=0
    vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 || status=$?
    grep -v ' = ' "$work/$name.log" || true
    if [ "$status" -ne 0 ]; then
        echo "$name stopped with status $status" >&2
        exit 1
    fi
done

# figures
python3 logic/figures.py bench "$work/sequencer_tb.log" "$work/sequencer_reset_tb.log"
