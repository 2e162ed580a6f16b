#!/usr/bin/env bash
# The project's test command (README: make test): the drawn core, its LEF and the project's rules
# check on it, the project's own tests, then `signoff run` on each configuration in signoff/ (each a
# check that passes when signoff's exit status is 0, i.e. SIGNOFF PASS, or SIGNOFF OPEN with
# everything failing on the pending list), then the pending list, then one line "N passed, N
# failed". Only SIGNOFF PASS is signed off.
set -u
cd "$(dirname "$0")/.."
summary=$(mktemp)
unit_log=$(mktemp)
trap 'rm -f "$summary" "$unit_log"' EXIT

# The project's own tests run beside the drawn core's build and its sign-off, each on one core;
# their output follows the core's verdict.
python3 tests/run_tests.py "$summary" > "$unit_log" 2>&1 &
unit_pid=$!

echo "== make rules lef (the drawn core, then LU.b and wide-metal spacing on it, and its LEF)"
if make rules lef; then
  passed=1 failed=0
else
  echo "the layout, the project's rules check or the LEF failed"
  passed=0 failed=1
fi

signoff_check() {
  echo "== signoff run $1"
  if signoff run "$1"; then
    passed=$((passed + 1))
  else
    echo "signoff run $1 failed (its last line above is the verdict)"
    failed=$((failed + 1))
  fi
}

signoff_check signoff/flaramp_core.toml

echo "== the project's own tests"
wait "$unit_pid"
cat "$unit_log"
if [ -s "$summary" ]; then
  read -r unit_passed unit_failed misses < "$summary"
  passed=$((passed + unit_passed))
  failed=$((failed + unit_failed))
else
  echo "the project's own tests did not run"
  failed=$((failed + 1))
  misses=0
fi

signoff_check signoff/flaramp.toml
signoff_check signoff/flaramp_passives.toml
signoff_check signoff/flaramp_ffwp.toml

echo "== signoff/pending (what is not met or not built yet)"
if [ -f signoff/pending ]; then
  cat signoff/pending
else
  echo "signoff/pending is missing"
  failed=$((failed + 1))
fi

echo "listed misses of the project's own tests: $misses"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
