#!/bin/sh
# Logic row in Icarus: sh tools/logic_bench.sh [work folder]
# A failed check counts in the figure failures = N. The script exits non-zero only when a bench
# could not be built or run or its summary line is missing.

set -u

work=${1:-${SIGNOFF_DIR:-build/logic}}
mkdir -p "$work" || exit 1
rtl="rtl/gr_clkgate.sv rtl/gr_seq.sv"

fail() {
  echo "logic bench: $*" >&2
  exit 1
}

# Build

iverilog -g2012 -Wall -s gr_model_tb -o "$work/gr_model_tb.vvp" \
  $rtl model/gr_energy.sv model/gurnard_ram_model.sv tb/gr_model_tb.sv || fail "iverilog could not build gr_model_tb"
iverilog -g2012 -Wall -s gr_seq_reset_tb -o "$work/gr_seq_reset_tb.vvp" \
  tb/gr_seq_reset_tb.sv $rtl || fail "iverilog could not build gr_seq_reset_tb"

# Scoreboard bench
# It ends with $finish(0) whatever it found, so any other exit is a crash.

vvp -n "$work/gr_model_tb.vvp" > "$work/gr_model_tb.log" 2>&1
status=$?
[ $status -eq 0 ] || fail "gr_model_tb exited with $status (see $work/gr_model_tb.log)"
[ "$(grep -cE '^failures = [0-9]+$' "$work/gr_model_tb.log")" -eq 1 ] ||
  fail "gr_model_tb printed no single 'failures = N' line"
[ "$(grep -cE '^checks = [0-9]+$' "$work/gr_model_tb.log")" -eq 1 ] ||
  fail "gr_model_tb printed no single 'checks = M' line"
scoreboard_failures=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$work/gr_model_tb.log")
scoreboard_checks=$(sed -n 's/^checks = \([0-9]*\)$/\1/p' "$work/gr_model_tb.log")
[ "$scoreboard_checks" -gt 0 ] || fail "gr_model_tb made no check"

# Reset test
# It stops through $fatal when a check failed, so its exit status must agree with its count.

vvp -n "$work/gr_seq_reset_tb.vvp" > "$work/gr_seq_reset_tb.log" 2>&1
status=$?
[ "$(grep -cE '^[0-9]+ passed, [0-9]+ failed$' "$work/gr_seq_reset_tb.log")" -eq 1 ] ||
  fail "gr_seq_reset_tb printed no single 'K passed, F failed' line (exit $status)"
line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/gr_seq_reset_tb.log")
reset_passed=${line%% *}
reset_failures=$(echo "$line" | sed 's/.*, \([0-9]*\) failed$/\1/')
[ $((reset_passed + reset_failures)) -gt 0 ] || fail "gr_seq_reset_tb made no check"
if [ "$reset_failures" -eq 0 ] && [ $status -ne 0 ]; then
  fail "gr_seq_reset_tb exited with $status after 0 failed"
fi
if [ "$reset_failures" -gt 0 ] && [ $status -eq 0 ]; then
  fail "gr_seq_reset_tb exited with 0 after $reset_failures failed"
fi

# Summary

grep -E '^(FAIL|note)' "$work/gr_model_tb.log" | head -n 40 | sed 's/^/gr_model_tb: /'
grep -E '^FAIL' "$work/gr_seq_reset_tb.log" | head -n 20 | sed 's/^/gr_seq_reset_tb: /'
echo "scoreboard_checks = $scoreboard_checks"
echo "scoreboard_failures = $scoreboard_failures"
echo "reset_checks = $((reset_passed + reset_failures))"
echo "reset_failures = $reset_failures"
echo "failures = $((scoreboard_failures + reset_failures))"
