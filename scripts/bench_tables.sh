#!/usr/bin/env bash
set -euo pipefail
out=${1:-build/bench_tables}
python=${PYTHON:-.venv/bin/python}
jobs=${JOBS:-$(nproc)}
cd "$(dirname "$0")/.."
rm -rf "$out"
mkdir -p "$out"

build() {
  local name=$1; shift
  local start end
  start=$(date +%s.%N)
  "$python" -m katis.cli tables --jobs "$jobs" --out "$out/$name" "$@" | tee "$out/$name.txt"
  end=$(date +%s.%N)
  awk -v a="$start" -v b="$end" 'BEGIN { printf "%.3f\n", b - a }' > "$out/$name.wall"
}

# the product's way first, then one ngspice process per (L, VSB) point
echo "bench_tables: $(date -u +%Y-%m-%dT%H:%M:%SZ), $(ngspice --version 2>&1 | grep -m1 -o 'ngspice-[0-9]*'), $jobs jobs on $(nproc) cores"
build per_corner
build per_point --split

echo
printf '%-20s %12s %12s %8s\n' corner per_corner_s per_point_s ratio
for corner in $(sed -n 's/^katis tables: \([a-z_]*\) done in .*/\1/p' "$out/per_corner.txt"); do
  one=$(sed -n "s/^katis tables: $corner done in \([0-9.]*\) s.*/\1/p" "$out/per_corner.txt")
  split=$(sed -n "s/^katis tables: $corner done in \([0-9.]*\) s.*/\1/p" "$out/per_point.txt")
  [ -n "$one" ] && [ -n "$split" ] || { echo "bench_tables: no time for $corner" >&2; exit 1; }
  printf '%-20s %12s %12s %8.2f\n' "$corner" "$one" "$split" "$(awk -v a="$split" -v b="$one" 'BEGIN { print a / b }')"
done

one_wall=$(cat "$out/per_corner.wall")
split_wall=$(cat "$out/per_point.wall")
printf 'per_corner_wall_s = %.1f\nper_point_wall_s = %.1f\nratio = %.2f\n' "$one_wall" "$split_wall" \
  "$(awk -v a="$split_wall" -v b="$one_wall" 'BEGIN { print a / b }')"

# both ways must give the same tables
"$python" - "$out" <<'PY'
import sys
from pathlib import Path
import numpy as np
from katis import gmid
out = Path(sys.argv[1])
worst = 0.0
for one in sorted((out / "per_corner").glob("*/*.npz")):
    split = out / "per_point" / one.relative_to(out / "per_corner")
    a, b = np.load(one), np.load(split)
    for name in gmid.QUANTITIES:
        scale = np.max(np.abs(a[name])) or 1.0
        worst = max(worst, float(np.max(np.abs(a[name] - b[name])) / scale))
print(f"max_difference_of_full_scale = {worst:.3g}")
sys.exit(0 if worst < 1e-4 else 1)
PY
