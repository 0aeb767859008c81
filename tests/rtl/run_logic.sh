#!/bin/sh
# Logic bench and reset test: builds both in Icarus, runs every case group one after another,
# and prints failures and unknown_outputs (the sign-off names them after the bench, logic.*).
# failures counts the failed checks of the reset test and of every case group.
# Exits non-zero only when a simulation fails to build or to run to its summary line.
#
# A case named in tests/rtl/logic_misses.txt (run, case, reason) is a listed miss: it still counts in
# failures, but not in the closing "N passed, M failed" line that make test checks.
# The corner files in tests/rtl/params/ and the variants in tests/cases/ come from
# tests/rtl/logic_params.py.

set -u
cd "$(dirname "$0")/../.." || exit 2

BUILD=build/rtl
IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}
RTL="rtl/sync_bits.sv rtl/div_counter.sv rtl/gray_sample.sv rtl/count_window.sv rtl/band_search.sv
     rtl/pump_trim.sv rtl/lock_detect.sv rtl/registers.sv rtl/sequencer.sv rtl/modulator.sv rtl/pilotspread_logic.sv"
MODEL="model/pll_analog.sv model/pll_bias.sv model/pll_pfd.sv model/pll_pump.sv model/pll_filter.sv model/pll_vco.sv
       model/pll_mmd.sv"
MISSES=tests/rtl/logic_misses.txt
mkdir -p "$BUILD"
started=$(date +%s)

# Build
"$IVERILOG" -g2012 -s logic_reset_tb -o "$BUILD/logic_reset_tb.vvp" tests/rtl/logic_reset_tb.sv $RTL \
  || { echo "logic bench: the reset test does not build"; exit 1; }
"$IVERILOG" -g2012 -s logic_tb -o "$BUILD/logic_tb.vvp" tests/rtl/logic_tb.sv $MODEL $RTL \
  || { echo "logic bench: the bench does not build"; exit 1; }
"$IVERILOG" -g2012 -s pump_trim_tb -o "$BUILD/pump_trim_tb.vvp" tests/rtl/pump_trim_tb.sv rtl/pump_trim.sv \
  || { echo "logic bench: the trim's bench does not build"; exit 1; }

# A run that stops before its summary line is a crash, never a pass. The model prints
# its own count of range failures after it, from a final block.
summary() {
  grep -E '^[0-9]+ passed, [0-9]+ failed$' "$1" | tail -n 1
}

# Reset test
"$VVP" -N "$BUILD/logic_reset_tb.vvp" > "$BUILD/logic_reset.log" 2>&1
status=$?
sed 's/^/reset: /' "$BUILD/logic_reset.log"
# The reset test stops with a non-zero status on a failed check, so only a missing summary line is a crash
reset_line=$(summary "$BUILD/logic_reset.log")
if [ -z "$reset_line" ]; then
  echo "logic bench: the reset test did not run to its end (status $status)"
  exit 1
fi
unknown=$(sed -n 's/^logic\.unknown_outputs = \([0-9]*\)$/\1/p' "$BUILD/logic_reset.log")
[ -n "$unknown" ] || { echo "logic bench: the reset test printed no unknown_outputs"; exit 1; }
reset_passed=$(echo "$reset_line" | cut -d' ' -f1)
reset_failed=$(echo "$reset_line" | cut -d' ' -f3)

# Case groups: name, case, model parameters; the trim's own bench takes neither
passed=$reset_passed
failures=$reset_failed
unlisted=0
for run in "trim_unit - -" \
           "corner_tt corner tests/rtl/params/logic_tt" "corner_ss corner tests/rtl/params/logic_ss" \
           "corner_ff corner tests/rtl/params/logic_ff" "settings settings tests/rtl/params/logic_tt" \
           "stops stops tests/rtl/params/logic_tt" "skew skew tests/rtl/params/logic_tt" \
           "drift drift tests/rtl/params/logic_tt" "unreachable unreachable tests/cases/logic_unreachable" \
           "phase phase tests/cases/logic_gain60" "trim_gain30 trim_range tests/cases/logic_gain30" \
           "trim_gain400 trim_range tests/cases/logic_gain400"; do
  set -- $run
  log="$BUILD/logic_$1.log"
  run_started=$(date +%s)
  if [ "$2" = "-" ]; then
    "$VVP" -N "$BUILD/pump_trim_tb.vvp" > "$log" 2>&1
  else
    [ -f "$3.params" ] || { echo "logic bench: no parameter file $3.params"; exit 1; }
    "$VVP" -N "$BUILD/logic_tb.vvp" +case="$2" +params="$3.params" > "$log" 2>&1
  fi
  status=$?
  grep -E '^(case |FAIL|missed:)|: lock [0-9.]+ us|not checked|triangle period$|^railed|^trim out' "$log" \
    | sed "s/^/$1: /"
  echo "$1: $(($(date +%s) - run_started)) s"
  line=$(summary "$log")
  if [ $status -ne 0 ] || [ -z "$line" ]; then
    tail -n 20 "$log"
    echo "logic bench: run $1 did not run to its end"
    exit 1
  fi
  passed=$((passed + $(echo "$line" | cut -d' ' -f1)))
  failures=$((failures + $(echo "$line" | cut -d' ' -f3)))

  # Failed checks of cases not listed as misses
  for name in $(sed -n 's/^case \([^:]*\): [1-9][0-9]* failed$/\1/p' "$log"); do
    count=$(sed -n "s/^case $name: \([0-9]*\) failed$/\1/p" "$log")
    if grep -q "^$1 $name " "$MISSES" 2>/dev/null; then
      echo "listed miss: $1 $name ($count failed)"
    else
      unlisted=$((unlisted + count))
    fi
  done
  for name in $(sed -n 's/^case \([^:]*\): 0 failed$/\1/p' "$log"); do
    if grep -q "^$1 $name " "$MISSES" 2>/dev/null; then
      echo "note: listed miss $1 $name passed"
    fi
  done
done

echo "unknown_outputs = $unknown"
echo "failures = $failures"
echo "logic bench: $(( ($(date +%s) - started) )) s, CPU time of the shell and of the simulations:"
times
echo "$passed passed, $((unlisted + reset_failed)) failed"
