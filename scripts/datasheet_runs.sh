#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."

CONFIG=signoff/flaramp.toml
OUT=build/datasheet
JOBS=${JOBS:-3}
CORNERS=tt,ss_cold,ff_hot
BENCHES="supply bias loop local settle step ramp startup offset gm2dc noise psrr"

# RUNS ON THE EXTRACTED CORE
# Every loop row is pinned to one condition set (iload and rline at 0, the supply or the
# temperature swept), so that signoff folds the rows into one run a point; --samples 0 leaves
# out the mismatch rows' samples, which would run at every point.
declare -A ARGS
ARGS[noise_psrr]="noise psrr --corner $CORNERS"
ARGS[supply_corners]="supply --corner $CORNERS"
ARGS[loop_temp]="loop --samples 0 --corner tt --at temp=-20,27,85 --at vdd=1.2 --at vout=0.3 --at cload=150p,1n,1.5n --at iload=0 --at rline=0"
ARGS[loop_vdd]="loop --samples 0 --corner tt --at vdd=1.08,1.2,1.32 --at temp=27 --at vout=0.3 --at cload=150p,1n,1.5n --at iload=0 --at rline=0"
ARGS[startup_tr]="startup --corner tt --at tr_vdd=1u,10u,100u,1m --at cload=1.5n"
ORDER="noise_psrr supply_corners loop_temp loop_vdd startup_tr"

# RUNS ON THE SCHEMATIC
# One run a bench, at each row's own corners; the benches with no rows take all three.
for bench in $BENCHES; do
  case $bench in
    noise|psrr) ARGS[schematic_$bench]="$bench --schematic --corner $CORNERS" ;;
    *) ARGS[schematic_$bench]="$bench --schematic" ;;
  esac
  ORDER="$ORDER schematic_$bench"
done

selected=${*:-$ORDER}
for name in $selected; do
  if [ -z "${ARGS[$name]+set}" ]; then
    echo "unknown run $name (runs: $ORDER)" >&2
    exit 2
  fi
done

mkdir -p "$OUT"
failed=""
for name in $selected; do
  command="signoff sim $CONFIG ${ARGS[$name]} --out $OUT/$name -j $JOBS"
  commit=$(git rev-parse --short HEAD)
  if [ -z "$(git status --porcelain --untracked-files=no)" ]; then tree=clean; else tree="not clean"; fi
  started=$(date -u +%Y-%m-%dT%H:%MZ)
  echo "== $name: $command"
  # GNU time counts the CPU of every simulation, since signoff waits for each of them.
  /usr/bin/time -o "$OUT/$name.time" -f "%e %U %S" $command >"$OUT/$name.log" 2>&1
  status=$?
  read -r wall user system < <(tail -n 1 "$OUT/$name.time")
  cpu_min=$(python3 -c "print(f'{($user + $system) / 60:.1f}')")

  # signoff sim exits 1 on a missed binding row as well as on a failed point; a point that
  # failed ends its line with "; see" and its log, and only such a point fails the run.
  points_failed=$(grep -c -E '^[a-z0-9_]+ [^:]*: .*; see [^ ]+\.log$' "$OUT/$name.log")
  rows_missed=$(grep -c -E '^row [^,]+, missed' "$OUT/$name.log")
  result="exit $status, $points_failed points failed, $rows_missed rows missed"
  if [ "$points_failed" -ne 0 ] || { [ "$status" -ne 0 ] && [ "$rows_missed" -eq 0 ]; }; then
    result="failed: $result"
    failed="$failed $name"
  fi
  cat >"$OUT/$name.run" <<EOF
command = $command
commit = $commit
tree = $tree
started = $started
result = $result
cpu_min = $cpu_min
wall_s = $wall
EOF
  tail -n 1 "$OUT/$name.log"
  echo "   $result, $cpu_min CPU minutes"
done

if [ -n "$failed" ]; then
  echo "datasheet runs that failed:$failed (logs in $OUT)"
  exit 1
fi
echo "datasheet runs done: $selected"
