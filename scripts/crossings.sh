#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# crossings.sh : each block's shortest bench at the crossing corners
# ------------------------------------------------------------------------------
# Usage: scripts/crossings.sh [BENCH ...]   (default: every bench below)
set -euo pipefail
cd "$(dirname "$0")/.."

config=build/crossings/crossings.toml
mkdir -p build/crossings
cp signoff/gotripplecheck.toml "$config"
cat tests/cases/crossing_corners.toml >> "$config"
signoff validate "$config" >/dev/null

benches=("$@")
[ ${#benches[@]} -gt 0 ] || benches=(crossing reference_loop threshold_ripple power chain mission)

# corner      temp  vdd
points=(
  "ss_cold      -40  1.62"
  "ss_hot_low   125  1.62"
  "ff_hot_low   125  1.62"
  "ss_cold_lowrc -40 1.62"
  "ff_hot_highrc 125 1.98"
)

status=0
# The mission bench sets its own temperature and rail, so it runs once on
# each die.
dies=(
  "ss_cold      27   1.8"
  "ff_hot       27   1.8"
)

for bench in "${benches[@]}"; do
  bench_points=("${points[@]}")
  [ "$bench" = mission ] && bench_points=("${dies[@]}")
  for point in "${bench_points[@]}"; do
    read -r corner temp vdd <<<"$point"
    out=build/crossings/$bench.$corner
    at=()
    [ "$bench" = crossing ] && at=(--at "temp=$temp" --at "vdd=$vdd")
    echo "== signoff sim build/crossings/crossings.toml $bench --corner $corner ${at[*]}"
    if ! signoff sim "$config" "$bench" --corner "$corner" "${at[@]}" --out "$out" >"$out.log" 2>&1; then
      status=1
    fi
    grep -E "^$bench |^row " "$out.log" || { echo "no figures, see $out.log"; status=1; }
  done
done
exit $status
