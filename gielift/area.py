"""Device-body area of each block's schematic netlist, for the datasheet.

Usage: python3 -m gielift.area NETLIST...

A MIM counts its plate, a poly resistor its body (0.69 um wide) and a MOS its gate
(W x L per finger, times nf). Wiring, spacing, wells and guard rings are left out, so the
figure is a lower bound on a block's drawn area.
"""

import re
import sys
from pathlib import Path

POLY_WIDTH = 0.69
PARAMETER = re.compile(r"(\w+)=([^\s]+)")


def _number(text):
    """A length in um, as the kit's netlists give it (no unit suffix)."""
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"length {text} is not a plain number of um") from None


def body_area(line):
    fields = line.split()
    model = next((f for f in fields if f.startswith("sky130_fd_pr__")), None)
    if model is None:
        return None
    values = {key.lower(): value for key, value in PARAMETER.findall(line)}
    copies = float(values.get("mult", 1)) * float(values.get("m", 1))
    if "cap_mim" in model:
        return model, _number(values["w"]) * _number(values["l"]) * copies
    if "res_" in model:
        return model, POLY_WIDTH * _number(values["l"]) * copies
    if "fet" in model:
        return model, _number(values["w"]) * _number(values["l"]) * copies
    raise ValueError(f"no area rule for {model}")


def block_areas(text):
    """Device-body area of each subcircuit in text, in um2, by kind of device."""
    areas = {}
    name = None
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            name = line.split()[1]
            areas[name] = {"mim": 0.0, "resistor": 0.0, "mos": 0.0}
        elif lowered.startswith(".ends"):
            name = None
        elif name and lowered.startswith("x"):
            found = body_area(line)
            if found is None:
                continue
            model, area = found
            kind = "mim" if "cap_mim" in model else "resistor" if "res_" in model else "mos"
            areas[name][kind] += area
    return areas


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    for path in argv:
        for name, parts in block_areas(Path(path).read_text()).items():
            total = sum(parts.values())
            detail = ", ".join(f"{kind} {value:.0f}" for kind, value in parts.items())
            print(f"{name}_body_um2 = {total:.0f}  ({detail})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
