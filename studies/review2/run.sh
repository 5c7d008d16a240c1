#!/usr/bin/env bash
# Reruns the studies of the second review of the plan (doc/design_review.rst) in
# build/studies/review2/, one run folder a case, one thread an ngspice run.  Gates nothing;
# `make study-review2` calls it.  Each step's output is kept beside its deck.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/studies/review2
py=${PYTHON:-python3}
case $py in /*) ;; */*) py=$root/$py ;; esac
: "${PDK_ROOT:?run.sh: PDK_ROOT is not set}"
export PDK=ihp-sg13g2
spiceinit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit
rm -rf "$out"; mkdir -p "$out"
cp -r "$here/case1" "$here/case2" "$here/case3" "$out/"
for c in case1 case3 case2/plain; do cp "$spiceinit" "$out/$c/"; done
cp "$root/cells/vga_quad.spice" "$out/case1/"; cp "$root/cells/vga_quad.spice" "$out/case3/"

spice() { ngspice -b "$1" > "${1%.sp}.log" 2>&1 || { echo "run.sh: ngspice failed on $1 in $(pwd)" >&2; exit 1; }; }

echo "== case 1"
cd "$out/case1"
"$py" case1.py | tee case1.out
spice quad_sign.sp
grep '^d = ' quad_sign.log | tee quad_sign.txt

echo "== case 3"
cd "$out/case3"
spice hbt_pair.sp
"$py" case3.py hbt_pair_85c.dat | tee case3.out
spice quad_gain.sp
grep '^step = ' quad_gain.log > quad_gain_85c.txt
"$py" quad_lin.py quad_gain_85c.txt | tee quad_lin.out

echo "== case 2"
cd "$out/case2/plain"
for d in step_none.sp step_seed.sp step_alter.sp; do spice "$d"; echo "-- $d"; grep -E 'id_ua|id_' "${d%.sp}.log" || true; done
cd "$out/case2"
signoff sim signoff/mini.toml step --corner tt --schematic --samples 4 | tee case2_signoff.out
