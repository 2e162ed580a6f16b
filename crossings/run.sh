#!/usr/bin/env bash
# Each block's benches at the crossings of the specification's ranges, one corner at a time;
# the outputs go to build/crossings/ and their figures are copied into doc/crossings.md.
set -u
cd "$(dirname "$0")/.."
mkdir -p build/crossings
status=0
for corner in ss_cold_hi ff_hot_lo ss_cold_bp ff_hot_wp; do
  for bench in bias gm2dc supply loop local step settle ramp; do
    out=build/crossings/${bench}_${corner}.txt
    case $bench in
      loop|step) at="--at cload=150p,1.5n --at vout=0.15,0.5" ;;
      local) at="--at cload=150p" ;;
      ramp) at="--at cload=1n,1.5n" ;;
      *) at="" ;;
    esac
    echo "== signoff sim crossings/flaramp_crossings.toml $bench --corner $corner $at"
    signoff sim crossings/flaramp_crossings.toml "$bench" --corner "$corner" $at >"$out" 2>&1 || status=1
    grep -E '^row|error' "$out"
  done
done
exit $status
