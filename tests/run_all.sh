#!/usr/bin/env bash
# The project's test command (README: make test): the project's own tests, the drawn core and the
# project's rules check on it, then `signoff run` on each configuration in signoff/ (each a check
# that passes when signoff's exit status is 0, i.e. SIGNOFF PASS, or SIGNOFF OPEN with everything
# failing on the pending list), then the pending list, then one line "N passed, N failed". Only
# SIGNOFF PASS is signed off.
set -u
cd "$(dirname "$0")/.."
summary=$(mktemp)
trap 'rm -f "$summary"' EXIT

echo "== the project's own tests"
python3 tests/run_tests.py "$summary"
if [ -s "$summary" ]; then
  read -r passed failed misses < "$summary"
else
  echo "the project's own tests did not run"
  passed=0 failed=1 misses=0
fi

echo "== make layout (the drawn core) and make rules (LU.b, wide-metal spacing)"
if make layout && make rules; then
  passed=$((passed + 1))
else
  echo "the layout or the project's rules check failed"
  failed=$((failed + 1))
fi

for config in signoff/flaramp_core.toml signoff/flaramp.toml; do
  echo "== signoff run $config"
  if signoff run "$config"; then
    passed=$((passed + 1))
  else
    echo "signoff run $config failed (its last line above is the verdict)"
    failed=$((failed + 1))
  fi
done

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
