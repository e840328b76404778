#!/bin/sh
# waltz_cal testbench in Icarus (four-state) and Verilator, with the results summed
set -u

out=${LOGIC_OUT:-build/logic/bench}
rtl=rtl/waltz_cal.sv
bench=tests/logic/waltz_cal_tb.sv
passed=0
failed=0

mkdir -p "$out"

# Add the last "N passed, N failed" line of a log, or one failure if the run printed none.
tally() {
    summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$1" | tail -n 1)
    if [ -z "$summary" ]; then
        echo "FAIL  $2 printed no result"
        failed=$((failed + 1))
        return
    fi
    passed=$((passed + $(echo "$summary" | cut -d' ' -f1)))
    failed=$((failed + $(echo "$summary" | cut -d' ' -f3)))
    echo "$2: $summary"
}

# Lint
if verilator --lint-only -Wall "$rtl" rtl/waltz_cal_cosim.sv --top-module waltz_cal_cosim \
        > "$out/lint.log" 2>&1; then
    echo "pass  Verilator lint of the RTL"
    passed=$((passed + 1))
else
    cat "$out/lint.log"
    echo "FAIL  Verilator lint of the RTL"
    failed=$((failed + 1))
fi

# Icarus
: > "$out/icarus.log"
if iverilog -g2012 -o "$out/waltz_cal_tb.vvp" "$rtl" "$bench" > "$out/icarus_build.log" 2>&1; then
    vvp -n "$out/waltz_cal_tb.vvp" > "$out/icarus.log" 2>&1
else
    cat "$out/icarus_build.log"
fi
grep -vE '^pass|^[0-9]+ passed|^unknown_outputs|\$finish' "$out/icarus.log"
tally "$out/icarus.log" Icarus

# Verilator
: > "$out/verilator.log"
rm -rf "$out/verilator"
if verilator --binary --timing --timescale 1ns/1fs -Wno-ZERODLY --top-module waltz_cal_tb \
        -Mdir "$out/verilator" -o waltz_cal_tb "$rtl" "$bench" > "$out/verilator_build.log" 2>&1; then
    "$out/verilator/waltz_cal_tb" > "$out/verilator.log" 2>&1
else
    tail -n 20 "$out/verilator_build.log"
fi
grep -vE '^pass|^[0-9]+ passed|^unknown_outputs|^- ' "$out/verilator.log"
tally "$out/verilator.log" Verilator

# Only the four-state Icarus run can see an unknown output.
grep -E '^unknown_outputs = [0-9]+$' "$out/icarus.log"
echo "failures = $failed"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
