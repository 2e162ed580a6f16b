#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."
ROOT=$(pwd)

CONFIG=signoff/flaramp.toml
OUT=${DATASHEET_OUT:-build/datasheet}
TREE=${OUT}_tree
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

fail() {
  echo "error: $*" >&2
  exit 1
}

# CLEAN CHECKOUT OF HEAD
# The runs are made in a fresh clone of HEAD, so that the commit each run names holds every file
# it read; edits not yet committed are left out. Its build/datasheet is a link to the project's,
# so the recorded command is the one that ran and the results land where the tables read them.
case $OUT in
  /*|*..*) fail "the results' folder $OUT must lie inside the project" ;;
esac
commit=$(git rev-parse --short HEAD) || fail "no commit at HEAD in $ROOT"
full_commit=$(git rev-parse HEAD) || fail "no commit at HEAD in $ROOT"
if [ -n "$(git status --porcelain --untracked-files=no)" ]; then
  echo "note: the working tree differs from HEAD; the runs use commit $commit as committed"
fi
mkdir -p "$OUT" || fail "can't make $OUT"
rm -rf "$TREE" || fail "can't remove the old checkout $TREE"
git clone --quiet "$ROOT" "$TREE" || fail "can't clone $ROOT into $TREE"
git -C "$TREE" checkout --quiet --detach "$full_commit" || fail "can't check out $commit in $TREE"
mkdir -p "$TREE/$(dirname "$OUT")" && ln -s "$ROOT/$OUT" "$TREE/$OUT" ||
  fail "can't link $TREE/$OUT to $ROOT/$OUT"
echo "== $TREE: clean checkout of $commit; make layout"
make -C "$TREE" layout >"$OUT/layout.log" 2>&1 ||
  fail "make layout failed in $TREE (see $OUT/layout.log)"
[ -z "$(git -C "$TREE" status --porcelain)" ] ||
  fail "the checkout $TREE is not clean after make layout: $(git -C "$TREE" status --porcelain | head -3)"

failed=""
for name in $selected; do
  command="signoff sim $CONFIG ${ARGS[$name]} --out $OUT/$name -j $JOBS"
  started=$(date -u +%Y-%m-%dT%H:%MZ)
  echo "== $name: $command"
  # GNU time counts the CPU of every simulation, since signoff waits for each of them.
  (cd "$TREE" && /usr/bin/time -o "$OUT/$name.time" -f "%e %U %S" $command >"$OUT/$name.log" 2>&1)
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
tree = clean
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
