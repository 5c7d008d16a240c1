#!/usr/bin/env bash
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

# Stop when a deck's foreach list differs from its .dat file, because the lists in quad_sign.sp
# and quad_gain.sp are hand copies of what case1.py and case3.py write.
same_steps() {  # deck, dat file, column
  "$py" - "$@" <<'PY' || { echo "run.sh: the step list in $1 differs from $2; copy it again" >&2; exit 1; }
import re, sys
import numpy as np
deck, dat, col = sys.argv[1], sys.argv[2], int(sys.argv[3])
lists = re.findall(r"^\s*foreach x (.+)$", open(deck).read(), re.M)
assert len(lists) == 1, f"{deck}: {len(lists)} 'foreach x' lines, expected 1"
a = np.array(lists[0].split(), float)
b = np.atleast_2d(np.loadtxt(dat))
b = b[:, col] if b.shape[0] > 1 else b[0]
assert a.shape == b.shape and np.allclose(a, b, rtol=1e-5, atol=0), f"{a} != {b}"
PY
}

spice() { ngspice -b "$1" > "${1%.sp}.log" 2>&1 || { echo "run.sh: ngspice failed on $1 in $(pwd)" >&2; exit 1; }; }

echo "== case 1"
cd "$out/case1"
"$py" case1.py | tee case1.out
same_steps quad_sign.sp x_steps_0c.dat 0
spice quad_sign.sp
grep '^d = ' quad_sign.log | tee quad_sign.txt

echo "== case 3"
cd "$out/case3"
spice hbt_pair.sp
"$py" case3.py hbt_pair_85c.dat | tee case3.out
same_steps quad_gain.sp steps_vdd1p32.dat 1
spice quad_gain.sp
grep '^step = ' quad_gain.log > quad_gain_85c.txt
"$py" quad_lin.py quad_gain_85c.txt | tee quad_lin.out

echo "== case 2"
cd "$out/case2/plain"
for d in step_none.sp step_seed.sp step_alter.sp; do spice "$d"; echo "-- $d"; grep -E 'id_ua' "${d%.sp}.log"; done
cd "$out/case2"
signoff sim signoff/mini.toml step --corner tt --schematic --samples 4 | tee case2_signoff.out
