#!/bin/sh
# waltz_cal through the stock OpenROAD flow on ihp-sg13g2, timed at the slow and fast corners
set -eu

root=$(pwd)
work=$root/build/flow
flow="make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$root/flow/config.mk"

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Value of a flow variable
setting() {
    value=$(cd "$work" && $flow "print-$1" 2>/dev/null | sed -n "s/^$1: *//p" | xargs)
    [ -n "$value" ] || fail "the flow does not set $1"
    echo "$value"
}

# Number on the last line "NAME NUMBER" of a log
figure() {
    value=$(sed -n "s/^$1 \(-\{0,1\}[0-9][-+0-9.eE]*\)\$/\1/p" "$2" | tail -n 1)
    [ -n "$value" ] || fail "no $1 in $2"
    echo "$value"
}

# Flow, from a clean folder
rm -rf "$work"
mkdir -p "$work"
if ! (cd "$work" && $flow) > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the OpenROAD flow failed, see build/flow/flow.log"
fi

RESULTS_DIR=$(setting RESULTS_DIR)
SDC_FILE=$(setting SDC_FILE)
slow_lib=$(setting SLOW_LIB_FILES)
fast_lib=$(setting FAST_LIB_FILES)
export RESULTS_DIR SDC_FILE
for file in 6_final.odb 6_final.v 6_final.spef; do
    [ -s "$RESULTS_DIR/$file" ] || fail "the flow left no $file"
done

# Detailed router's check on the final layout, fill included
openroad -no_init -no_splash -threads 2 -exit /dev/stdin > "$work/drc.log" 2>&1 <<TCL \
    || fail "the DRC check failed, see build/flow/drc.log"
read_db $RESULTS_DIR/6_final.odb
drt::check_drc -output_file $work/drc.rpt
set category [[ord::get_db_block] findMarkerCategory DRC]
if { \$category == "NULL" } {
  error "check_drc left no markers"
}
puts "violations [\$category getMarkerCount]"
TCL
violations=$(figure violations "$work/drc.log")

# Timing, one corner at a time
for corner in slow fast; do
    eval "LIBERTY=\$${corner}_lib"
    REPORT=$work/timing_$corner.rpt
    export LIBERTY REPORT
    sta -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
        || fail "timing at $corner failed, see build/flow/timing_$corner.log"
    for name in period_div64 setup hold; do
        value=$(figure $name "$work/timing_$corner.log")
        eval "${name}_$corner=$value"
    done
done
[ "$period_div64_slow" = "$period_div64_fast" ] \
    || fail "div64 is $period_div64_slow ns at slow and $period_div64_fast ns at fast"

# Figures
awk -v violations="$violations" -v period="$period_div64_slow" \
    -v setup_slow="$setup_slow" -v hold_slow="$hold_slow" \
    -v setup_fast="$setup_fast" -v hold_fast="$hold_fast" 'BEGIN {
    printf "slow corner: setup slack %.3f ns, hold slack %.3f ns\n", setup_slow, hold_slow
    printf "fast corner: setup slack %.3f ns, hold slack %.3f ns\n", setup_fast, hold_fast
    printf "route_violations = %d\n", violations
    printf "div64_period_ns = %.3f\n", period
    printf "slack_slow_ns = %.3f\n", (setup_slow < hold_slow ? setup_slow : hold_slow)
    printf "slack_fast_ns = %.3f\n", (setup_fast < hold_fast ? setup_fast : hold_fast)
}'
