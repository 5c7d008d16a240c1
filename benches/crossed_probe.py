import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import ac_post  # noqa: E402
import mc_probe  # noqa: E402

DECK = HERE / "ac.sp"
# the corner's resistor and capacitor cases, with any mismatch suffix, in the header signoff writes
PASSIVE = re.compile(r"^(\.lib\s+\S*corner(RES|CAP)\.lib\s+(?:res|cap)_)(bcs|wcs|typ)(\w*)\s*$", re.I | re.M)
# the opposite case; a typical one is taken at wcs, the higher R_LS, which peaks more
CROSSED = {"bcs": "wcs", "wcs": "bcs", "typ": "wcs"}


class Invalid(Exception):
    pass


def crossed(header):
    """The header with the resistors and capacitors at the case opposite the corner's."""
    found = {kind.upper(): case for _, kind, case, _ in PASSIVE.findall(header)}
    if sorted(found) != ["CAP", "RES"]:
        raise Invalid(f"the header names the resistor and capacitor cases {sorted(found) or 'nowhere'}, not one each")
    return PASSIVE.sub(lambda m: m[1] + CROSSED[m[3].lower()] + m[4], header), found


def deck(template, header, netlist):
    lines = template.splitlines()
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"'] + lines[1:]) + "\n"


def main():
    try:
        folder, header, netlist = (mc_probe.setting(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        n, _ = ac_post.settings(os.environ)
        try:
            text, cases = crossed(header.read_text())
        except OSError as error:
            raise Invalid(f"can't read {header}: {error.strerror}") from None
        (folder / "crossed_header.spice").write_text(text)
        (folder / "crossed.sp").write_text(deck(DECK.read_text(), (folder / "crossed_header.spice").resolve(),
                                                netlist.resolve()))
        output = mc_probe.simulate_deck("crossed", folder)
        peaks = ac_post.peaks(output, n)
    except (Invalid, ac_post.Invalid, mc_probe.Invalid) as error:
        print(f"crossed_probe: {error}", file=sys.stderr)
        return 2

    print(f"* passives crossed: res {cases['RES']} to {CROSSED[cases['RES'].lower()]}, "
          f"cap {cases['CAP']} to {CROSSED[cases['CAP'].lower()]}")
    print(f"peaking_crossed_db = {max(peaks)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
