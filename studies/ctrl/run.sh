#!/usr/bin/env bash
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/studies/ctrl
py=${PYTHON:-python3}
case $py in /*) ;; */*) py=$root/$py ;; esac
: "${PDK_ROOT:?run.sh: PDK_ROOT is not set}"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
rm -rf "$out"; mkdir -p "$out"
"$py" "$here/runs.py" lay_out "$out"

# Keep ngspice's notes on stderr apart, because they land in the middle of printed lines otherwise.
# A failed run does not stop the study: its exit status stays beside the log, and tables.py lists it
# with the runs that did not converge (ngspice exits 0 on some failed analyses).
spice() {
  local status=0
  ngspice -b "$1" > "${1%.sp}.log" 2> "${1%.sp}.err" || status=$?
  echo "$status" > "${1%.sp}.rc"
  [ "$status" = 0 ] || echo "run.sh: ngspice exit $status on $1 in $(pwd)" >&2
}

declare -A seconds
run_part() {
  local started=$SECONDS run deck
  for run in "$out/$1"/*/; do
    cd "$run"
    if [ -e not_run ]; then echo "run.sh: $(cat not_run), so $run is not run" >&2; continue; fi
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

status=0
for part in drive_core bottom_window clamp_finding crossings ctrl_step; do
  case $part in
    bottom_window) echo "== $part (drive_core's runs)" ;;
    *) echo "== $part (ngspice ${seconds[$part]} s)" ;;
  esac
  "$py" "$here/tables.py" "$part" "$out" | tee "$out/$part.txt" || status=1
done
echo "== make study-ctrl: $SECONDS s"
[ "$status" = 0 ] || echo "run.sh: some runs failed, did not converge or gave no table; see above" >&2
exit "$status"
