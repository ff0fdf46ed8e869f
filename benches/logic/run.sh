#!/bin/bash
set -u

bench_dir=benches/logic
work=${SIGNOFF_DIR:-build/logic_bench}
jobs=${LOGIC_JOBS:-2}
rtl="rtl/stim_ctrl.sv rtl/stim_test.sv rtl/stim_logic.sv"
model=model/stim_channel_model.sv

# model time step in ns, for every case
step=5

die() {
    echo "logic bench: $*" >&2
    exit 1
}

mkdir -p "$work/cases" || die "cannot make $work"
rm -f "$work"/cases/*

# COMPILE
iverilog -g2012 -o "$work/bench.vvp" -s logic_bench $rtl $model $bench_dir/logic_bench.sv > "$work/compile_bench.log" 2>&1 \
    || { cat "$work/compile_bench.log" >&2; die "bench compile failed"; }
iverilog -g2012 -o "$work/reset.vvp" -s logic_reset $rtl $model $bench_dir/logic_reset.sv > "$work/compile_reset.log" 2>&1 \
    || { cat "$work/compile_reset.log" >&2; die "reset test compile failed"; }

# CASE LIST
vvp -n "$work/bench.vvp" +list > "$work/list.log" 2>&1 || die "case list failed"
grep '^case ' "$work/list.log" | sed 's/^case //; s/ *$//' > "$work/cases.txt"
[ -s "$work/cases.txt" ] || die "no cases listed"
for name in stopped running stopped_test running_test; do
    echo "powerup_$name"
done > "$work/resets.txt"

# RUN, two at a time
run_one() {
    local work=$1 step=$2 name=$3
    shift 3
    if [[ $name == powerup_* ]]; then
        vvp -n "$work/reset.vvp" +case=${name#powerup_} +step_ns=$step > "$work/cases/$name.log" 2>&1
    else
        vvp -n "$work/bench.vvp" +case=$name +step_ns=$step "$@" > "$work/cases/$name.log" 2>&1
    fi
    echo $? > "$work/cases/$name.rc"
}
export -f run_one

cat "$work/cases.txt" "$work/resets.txt" | xargs -P "$jobs" -L 1 bash -c 'run_one "$@"' run_one "$work" "$step"

# FIGURES
# A case that did not finish, or printed no figure, fails the run; a known miss prints but does not count.
known=$(grep -v '^#' $bench_dir/known_misses.txt | awk 'NF { print $1 }')
failures=0
unknown=0
broken=0

while read -r name _; do
    log="$work/cases/$name.log"
    rc=$(cat "$work/cases/$name.rc" 2>/dev/null || echo missing)
    figure=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log" 2>/dev/null | tail -n 1)
    if [ "$rc" != 0 ] || [ -z "$figure" ]; then
        echo "logic bench: case $name did not finish (exit $rc)" >&2
        tail -n 5 "$log" >&2 2>/dev/null
        broken=$((broken + 1))
        continue
    fi
    grep '^FAIL ' "$log"
    if grep -qx "$name" <<< "$known"; then
        if [ "$figure" -gt 0 ]; then
            echo "known_miss: $name ($figure failed checks, not counted)"
        else
            echo "note: known miss $name passes now; take it off benches/logic/known_misses.txt"
        fi
    else
        failures=$((failures + figure))
    fi
done < "$work/cases.txt"

while read -r name; do
    log="$work/cases/$name.log"
    rc=$(cat "$work/cases/$name.rc" 2>/dev/null || echo missing)
    figure=$(sed -n 's/^reset_unknown = \([0-9][0-9]*\)$/\1/p' "$log" 2>/dev/null | tail -n 1)
    if [ "$rc" != 0 ] || [ -z "$figure" ]; then
        echo "logic bench: reset case $name did not finish (exit $rc)" >&2
        tail -n 5 "$log" >&2 2>/dev/null
        broken=$((broken + 1))
        continue
    fi
    grep '^FAIL ' "$log"
    unknown=$((unknown + figure))
done < "$work/resets.txt"

cases=$(wc -l < "$work/cases.txt")
echo "logic bench: $cases cases, 4 reset cases, $broken did not finish"
[ "$broken" -eq 0 ] || die "$broken runs did not finish"

echo "failures = $failures"
echo "reset_unknown = $unknown"
