import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "studies" / "crossings"

# name, process, vdd, temp, res (hbt follows res), cap
CROSSINGS = [
    ("ss_hv_cold_rc_wcs", "ss", 1.32, 0, "wcs", "wcs"),
    ("ss_lv_cold_rc_bcs", "ss", 1.08, 0, "bcs", "bcs"),
    ("ff_lv_cold_rc_bcs", "ff", 1.08, 0, "bcs", "bcs"),
    ("ff_lv_cold_rc_wcs", "ff", 1.08, 0, "wcs", "wcs"),
    ("ss_hv_hot_rc_wcs", "ss", 1.32, 85, "wcs", "wcs"),
    ("ff_hv_hot_rc_wcs", "ff", 1.32, 85, "wcs", "wcs"),
    ("ff_hv_cold_rc_wcs", "ff", 1.32, 0, "wcs", "wcs"),
    ("ff_lv_hot_res_wcs_cap_bcs", "ff", 1.08, 85, "wcs", "bcs"),
    ("ff_lv_hot_res_bcs_cap_wcs", "ff", 1.08, 85, "bcs", "wcs"),
]
SAMPLED = ("ff_lv_hot_res_wcs_cap_bcs", "ff_lv_hot_res_bcs_cap_wcs")
SAMPLES = 40


def limits_copy(path=ROOT / "signoff" / "vga.limits.toml"):
    """The specification's kind, kit and corners, which signoff asks of any configuration, with the crossings after them."""
    text = path.read_text()
    locked = tomllib.loads(text)
    params = locked["corner"][0]["params"]
    corners = re.findall(r"^\[\[corner\]\]\n(?:[^\[\n].*\n)*", text, flags=re.M)
    lines = [f'kind = "{locked["kind"]}"', f'kit = "{locked["kit"]}"', ""] + corners
    for name, process, vdd, temp, res, cap in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}",
                  f'res = "{res}"', f'cap = "{cap}"', f'hbt = "{res}"',
                  "params = {" + ", ".join(f"{key} = {value}" for key, value in params.items()) + "}", ""]
    return "\n".join(lines)


def config_copy(path=ROOT / "signoff" / "vga.toml"):
    """The project's configuration with the crossings' limits and the ac and idd benches only."""
    text = path.read_text()
    head = text.split("[[cell]]", 1)[0]
    head = head.replace('include = "signoff/vga.limits.toml"', f'include = "{(OUT / "crossings.limits.toml").relative_to(ROOT)}"')
    head = re.sub(r'^name = "vga"$', 'name = "crossings"', head, flags=re.M)
    cells = re.findall(r"\[\[cell\]\]\n(?:[^\[\n].*\n)*", text)
    benches = [block for block in re.findall(r"\[\[bench\]\]\n(?:[^\[\n].*\n)*", text)
               if re.search(r'^name = "(ac|idd)"$', block, re.M)]
    if len(benches) != 2:
        raise SystemExit(f"crossings: {path} has {len(benches)} of the ac and idd benches")
    return head + "\n".join(cells + benches)


def run(bench, corner, samples, log, jobs):
    command = ["signoff", "sim", str((OUT / "crossings.toml").relative_to(ROOT)), bench, "--corner", corner, "-j", str(jobs)]
    if samples:
        command += ["--samples", str(samples)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}\n")
    if done.returncode != 0:
        raise SystemExit(f"crossings: {' '.join(command)} exited {done.returncode}; see {OUT / 'crossings.log'}")
    return done.stdout


def main(argv=None):
    ap = argparse.ArgumentParser(description="the extracted core at the crossings")
    ap.add_argument("--only", help="one crossing by name")
    ap.add_argument("--jobs", type=int, default=2, help="signoff's workers")
    args = ap.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "crossings.limits.toml").write_text(limits_copy())
    (OUT / "crossings.toml").write_text(config_copy())
    chosen = [c for c in CROSSINGS if not args.only or c[0] == args.only]
    with open(OUT / "crossings.log", "w") as log:
        for name, *_ in chosen:
            for bench in ("ac", "idd"):
                text = run(bench, name, SAMPLES if bench == "ac" and name in SAMPLED else 0, log, args.jobs)
                print("\n".join(line for line in text.splitlines() if line.startswith((f"{bench} {name}", "row "))), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
