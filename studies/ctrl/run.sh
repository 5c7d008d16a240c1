#!/usr/bin/env bash
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/studies/ctrl
py=${PYTHON:-python3}
case $py in /*) ;; */*) py=$root/$py ;; esac
: "${PDK_ROOT:?run.sh: PDK_ROOT is not set}"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
rm -rf "$out"; mkdir -p "$out/cells"
cp "$root"/cells/vga_quad.spice "$root"/cells/vga_core.spice "$root"/cells/vga_ctrl.spice "$out/cells/"
"$py" "$here/runs.py" lay_out "$out"

# Keep ngspice's notes on stderr apart, because they land in the middle of printed lines otherwise.
# ngspice exits 0 on some failed analyses, so tables.py checks every figure it needs.
spice() { ngspice -b "$1" > "${1%.sp}.log" 2> "${1%.sp}.err" || { echo "run.sh: ngspice failed on $1 in $(pwd)" >&2; exit 1; }; }

declare -A seconds
run_part() {
  local started=$SECONDS run deck
  for run in "$out/$1"/*/; do
    cd "$run"
    for deck in *.sp; do spice "$deck"; done
  done
  cd "$out"
  seconds[$1]=$((SECONDS - started))
}

# drive_core starts the generator from clamp_finding's solution at the bottom step
run_part clamp_finding
"$py" "$here/runs.py" seed "$out"
run_part drive_core
run_part crossings
run_part ctrl_step

for part in drive_core clamp_finding crossings ctrl_step; do
  echo "== $part (ngspice ${seconds[$part]} s)"
  "$py" "$here/tables.py" "$part" "$out" | tee "$out/$part.txt"
done
echo "== make study-ctrl: $SECONDS s"
