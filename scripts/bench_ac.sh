#!/usr/bin/env bash
set -euo pipefail
out=${1:-build/bench_ac}
corner=${CORNER:-tt}
repeats=${REPEATS:-2}
old_rev=${OLD_REV:-a7e5dd9}
cd "$(dirname "$0")/.."
root=$(pwd)
case $out in /*) ;; *) out=$root/$out ;; esac
: "${PDK_ROOT:?bench_ac: PDK_ROOT is not set}"
git cat-file -e "$old_rev:benches/ac.sp" 2>/dev/null || { echo "bench_ac: $old_rev:benches/ac.sp is not in this clone's history" >&2; exit 1; }
rm -rf "$out"
mkdir -p "$out"

# signoff writes the extracted core and the corner's header once; every variant runs on them.
# sim exits 1 when a row misses at the corner, which is no fault of the run
status=0
signoff sim signoff/vga.toml ac --corner "$corner" --samples 0 > "$out/sim.txt" 2>&1 || status=$?
[ "$status" -le 1 ] && grep -q '^Not a sign-off' "$out/sim.txt" \
  || { echo "bench_ac: signoff sim failed (exit $status), see $out/sim.txt" >&2; exit 1; }
run=build/signoff/vga.sim.ac/spec/ac/$corner
[ -f "$run/run.sp" ] && [ -f "$run/cells.spice" ] || { echo "bench_ac: signoff sim left no $run/run.sp" >&2; exit 1; }
cp "$run/cells.spice" "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/"
sed -n '1,/^\.include cells\.spice$/p' "$run/run.sp" > "$out/header.sp"
sed -n '/^\.endc$/,$p' "$run/run.sp" | sed 1d > "$out/trailer.sp"
grep -qx '.include cells.spice' "$out/header.sp" && grep -qx '.end' "$out/trailer.sp" \
  || { echo "bench_ac: $run/run.sp has no '.include cells.spice' or '.end' where expected" >&2; exit 1; }

# deck body without its title line and its own .end
variant() {
  { cat "$out/header.sp"; sed '1d;/^\.end$/d'; cat "$out/trailer.sp"; } > "$out/$1.sp"
}
git show "$old_rev:benches/ac.sp" | variant alterparam_reset
variant nodeset < benches/ac.sp
sed 's/^\.nodeset v(x1\.gt1)/.options klu\n&/' benches/ac.sp | variant nodeset_klu
grep -qx '.options klu' "$out/nodeset_klu.sp" || { echo "bench_ac: benches/ac.sp has no '.nodeset v(x1.gt1)' line" >&2; exit 1; }

# side by side, alternating, on the first core this process may use
cpu=$(taskset -pc $$ | sed 's/.*: *//; s/[-,].*//')
echo "bench_ac: $(date -u +%Y-%m-%dT%H:%M:%SZ), $corner, extracted, $repeats repeats on cpu $cpu, old deck from $old_rev"
variants="alterparam_reset nodeset nodeset_klu"
for k in $(seq "$repeats"); do
  for v in $variants; do
    start=$(date +%s.%N)
    (cd "$out" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 taskset -c "$cpu" ngspice -b "$v.sp" > "$v.$k.log" 2>&1) \
      || { echo "bench_ac: ngspice failed on $v.sp, see $out/$v.$k.log" >&2; exit 1; }
    end=$(date +%s.%N)
    awk -v a="$start" -v b="$end" 'BEGIN { printf "%.3f\n", b - a }' >> "$out/$v.times"
  done
done

for v in $variants; do
  grep -E '^(step|chip) ' "$out/$v.1.log" > "$out/$v.figures"
  [ "$(grep -c '^step ' "$out/$v.figures")" -gt 0 ] || { echo "bench_ac: $v printed no step line" >&2; exit 1; }
  printf '%s_s = %s\n' "$v" "$(sort -g "$out/$v.times" | head -1)"
done
old=$(sort -g "$out/alterparam_reset.times" | head -1)
for v in nodeset nodeset_klu; do
  printf 'ratio_%s = %.2f\n' "$v" "$(awk -v a="$old" -v b="$(sort -g "$out/$v.times" | head -1)" 'BEGIN { print a / b }')"
done

# the same figures from every variant, to 0.5 %
for v in nodeset nodeset_klu; do
  [ "$(wc -l < "$out/$v.figures")" = "$(wc -l < "$out/alterparam_reset.figures")" ] \
    || { echo "bench_ac: $v printed another number of step and chip lines than alterparam_reset" >&2; exit 1; }
  paste -d' ' "$out/alterparam_reset.figures" "$out/$v.figures" | awk -v name="$v" '
    NF % 2 { bad = 1 }
    { half = NF / 2
      for (i = 1; i <= half; i++) {
        a = $i; b = $(i + half)
        if (a ~ /^[-+0-9.eE]+$/ && b ~ /^[-+0-9.eE]+$/) {
          big = (a < 0 ? -a : a) > (b < 0 ? -b : b) ? (a < 0 ? -a : a) : (b < 0 ? -b : b)
          d = big > 0 ? 100 * (a > b ? a - b : b - a) / big : 0
          if (d > worst) worst = d
        } else if (a != b) bad = 1
      } }
    END { printf "worst_difference_pct_%s = %.3g\n", name, worst; exit (bad || worst > 0.5) }' \
    || { echo "bench_ac: $v differs from alterparam_reset by more than 0.5 % or in its lines" >&2; exit 1; }
done
