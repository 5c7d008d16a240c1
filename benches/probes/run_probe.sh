#!/usr/bin/env bash
set -euo pipefail
deck=$1; outdir=$2; shift 2
[ -f "$deck" ] || { echo "run_probe.sh: no deck $deck" >&2; exit 2; }
: "${PDK_ROOT:?run_probe.sh: PDK_ROOT is not set}"
command -v ngspice >/dev/null || { echo "run_probe.sh: ngspice not found" >&2; exit 2; }

# one run per "process temperature" argument
for pair in "$@"; do
  read -r proc temp <<<"$pair"
  run="$outdir/${proc}_${temp}"
  mkdir -p "$run"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
  { sed -n 1p "$deck"; echo ".lib cornerMOSlv.lib mos_$proc"; echo ".temp $temp"; echo ".options num_threads=1"; sed 1d "$deck"; } > "$run/run.sp"
  (cd "$run" && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1) || { echo "run_probe.sh: ngspice failed at $pair, see $run/run.log" >&2; exit 1; }
  grep -q '^gm_id = ' "$run/run.log" || { echo "run_probe.sh: no figures at $pair, see $run/run.log" >&2; exit 1; }
  echo "corner = $proc $temp C"
  grep -E '^(vgs_v|gm_id|gm_ms) +=' "$run/run.log" | sed -E 's/ +/ /g'
done
