#!/usr/bin/env bash
# Each block's benches at the crossings of the specification's ranges, one corner at a time;
# the outputs go to build/crossings/ and their figures are copied into doc/crossings.md.
set -u
cd "$(dirname "$0")/.."
mkdir -p build/crossings
status=0
for corner in ss_cold_hi ff_hot_lo ss_cold_bp ff_hot_wp; do
  for bench in bias gm2dc loop local step settle ramp startup lightstep powerdown; do
    out=build/crossings/${bench}_${corner}.txt
    echo "== signoff sim crossings/flaramp_crossings.toml $bench --corner $corner"
    signoff sim crossings/flaramp_crossings.toml "$bench" --corner "$corner" -j 3 >"$out" 2>&1 || status=1
    grep -E '^row|error' "$out"
  done
done
exit $status
