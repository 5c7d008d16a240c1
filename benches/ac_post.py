import math
import os
import re
import statistics
import sys
from collections import namedtuple

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
STEP_WORDS = ["vctrl", "gain_db", "gain_re", "bw_mhz"]
LIMIT_NAMES = ("lim_gain_max_db", "lim_gain_min_db", "lim_bw_min_mhz", "lim_bw_spread_pct")
VCTRL_TOLERANCE_V = 1e-6

Step = namedtuple("Step", "vctrl gain_db gain_re bw_mhz")


class Invalid(Exception):
    pass


def number(text, what):
    value = float(text) if NUMBER.fullmatch(text) else math.nan
    if not math.isfinite(value):
        raise Invalid(f"{what} is {text!r}, not a finite number")
    return value


def settings(environ):
    values = {}
    for name in ("vctrl_n", "vctrl_lo", "vctrl_hi") + LIMIT_NAMES:
        key = "SIGNOFF_" + name.upper()
        if key not in environ:
            raise Invalid(f"{key} is not set")
        values[name] = number(environ[key], key)
    vctrl_n = values.pop("vctrl_n")
    if vctrl_n != int(vctrl_n) or vctrl_n < 2:
        raise Invalid(f"SIGNOFF_VCTRL_N is {environ['SIGNOFF_VCTRL_N']}, not a whole number of at least 2")
    if values["vctrl_hi"] <= values["vctrl_lo"]:
        raise Invalid(f"SIGNOFF_VCTRL_HI ({values['vctrl_hi']} V) is not above SIGNOFF_VCTRL_LO ({values['vctrl_lo']} V)")
    return int(vctrl_n), values


def parse(text, n):
    found = {}
    chip_v = {"first": [], "last": []}
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()

        if line.startswith("step "):
            if len(words) != 10 or words[2::2] != STEP_WORDS:
                raise Invalid(f"line {line_number} does not parse as a step: {line.strip()!r}")
            k = number(words[1], f"the step number on line {line_number}")
            if k != int(k) or not 1 <= k <= n:
                raise Invalid(f"line {line_number} has step {words[1]}, not a whole number from 1 to {n}")
            if int(k) in found:
                raise Invalid(f"step {int(k)} repeats on line {line_number}")
            found[int(k)] = Step(*(number(words[at], f"{words[at - 1]} of step {int(k)}") for at in (3, 5, 7, 9)))

        elif line.startswith("chip ") and words[1:2] in (["first"], ["last"]):
            if len(words) != 3:
                raise Invalid(f"line {line_number} does not parse as a chip line: {line.strip()!r}")
            chip_v[words[1]].append(number(words[2], f"chip {words[1]} on line {line_number}"))

    if len(found) != n:
        raise Invalid(f"{len(found)} step lines, SIGNOFF_VCTRL_N is {n}")
    for which, values in chip_v.items():
        if len(values) != 1:
            raise Invalid(f"{len(values)} 'chip {which}' lines, not exactly one")
    return [found[k] for k in sorted(found)], (chip_v["first"][0], chip_v["last"][0])


def peaks(text, n):
    found = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("peak "):
            continue
        words = line.split()
        if len(words) != 4 or words[2] != "peaking_db":
            raise Invalid(f"line {line_number} does not parse as a peak: {line.strip()!r}")
        k = number(words[1], f"the peak's step number on line {line_number}")
        if k != int(k) or not 1 <= k <= n:
            raise Invalid(f"line {line_number} has the peak of step {words[1]}, not a whole number from 1 to {n}")
        if int(k) in found:
            raise Invalid(f"the peak of step {int(k)} repeats on line {line_number}")
        peaking_db = number(words[3], f"peaking_db of step {int(k)}")

        # the sweep starts at the 1 MHz point, so its greatest gain can't fall below the gain there
        if peaking_db < 0:
            raise Invalid(f"peaking_db of step {int(k)} is {words[3]}, below 0: the sweep lacks the 1 MHz point")
        found[int(k)] = peaking_db

    if len(found) != n:
        raise Invalid(f"{len(found)} peak lines, SIGNOFF_VCTRL_N is {n}")
    return [found[k] for k in sorted(found)]


def check_grid(steps, vctrl_lo, vctrl_hi):
    n = len(steps)
    for k, step in enumerate(steps):
        want = vctrl_lo + (vctrl_hi - vctrl_lo) * k / (n - 1)
        if abs(step.vctrl - want) > VCTRL_TOLERANCE_V:
            raise Invalid(f"step {k + 1} has vctrl {step.vctrl} V, not {want:.6g} V of the {n} equal steps from {vctrl_lo} to {vctrl_hi} V")


def line_error_db(vctrl, gain_db):
    n = len(vctrl)
    mean_v = sum(vctrl) / n
    mean_db = sum(gain_db) / n
    slope = sum((v - mean_v) * (g - mean_db) for v, g in zip(vctrl, gain_db)) / sum((v - mean_v) ** 2 for v in vctrl)
    return max(abs(g - (mean_db + slope * (v - mean_v))) for v, g in zip(vctrl, gain_db))


def figures(steps, limits, chip_v):
    bw_mhz = [step.bw_mhz for step in steps]
    gain_re = [step.gain_re for step in steps]
    median_mhz = statistics.median(bw_mhz)
    if median_mhz <= 0:
        raise Invalid(f"the median bandwidth is {median_mhz} MHz, so the spread has no meaning")

    # rows 1 to 3
    gain_max_db = steps[-1].gain_db
    gain_min_db = steps[0].gain_db
    bw_min_mhz = min(bw_mhz)
    bw_max_mhz = max(bw_mhz)
    bw_spread_pct = 100 * (bw_max_mhz - bw_min_mhz) / median_mhz
    rows123_pass = (gain_max_db >= limits["lim_gain_max_db"] and gain_min_db <= limits["lim_gain_min_db"]
                    and bw_min_mhz >= limits["lim_bw_min_mhz"] and bw_spread_pct <= limits["lim_bw_spread_pct"])

    # gain polarity
    rising = all(later > earlier for earlier, later in zip(gain_re, gain_re[1:]))
    return {
        "gain_max_db": gain_max_db,
        "gain_min_db": gain_min_db,
        "bw_min_mhz": bw_min_mhz,
        "bw_max_mhz": bw_max_mhz,
        "bw_spread_pct": bw_spread_pct,
        "lin_db_err_db": line_error_db([step.vctrl for step in steps], [step.gain_db for step in steps]),
        "rows123_pass": int(rows123_pass),
        "gain_polarity": int(min(gain_re) > 0 and rising),
        "chip_redraw_uv": 1e6 * abs(chip_v[1] - chip_v[0]),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) > 1:
            raise Invalid("takes at most one argument, the run.log to read")
        if argv:
            path = argv[0]
        elif os.environ.get("SIGNOFF_DIR"):
            path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
        else:
            raise Invalid("SIGNOFF_DIR is not set and no run.log was given")
        n, values = settings(os.environ)
        try:
            with open(path, errors="replace") as stream:
                text = stream.read()
        except OSError as error:
            raise Invalid(f"can't read {path}: {error.strerror}") from None
        try:
            steps, chip_v = parse(text, n)
            check_grid(steps, values["vctrl_lo"], values["vctrl_hi"])
            result = figures(steps, values, chip_v)
            result["peaking_db"] = max(peaks(text, n))
        except Invalid as error:
            raise Invalid(f"{path}: {error}") from None
    except Invalid as error:
        print(f"ac_post: {error}", file=sys.stderr)
        return 2

    sys.stdout.write("".join(f"{name} = {value!r}\n" for name, value in result.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
