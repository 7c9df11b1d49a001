"""Plots of the transistor benches for the README and the datasheet.

Usage: python3 -m gielift.plot RUN_FOLDER OUTPUT.png [regulation|startup|loadstep]
"""

import sys
from pathlib import Path

import numpy as np

from .raw import read_raw

# load step edges of benches/loadstep.sp
STEP_UP, STEP_DOWN = 60e-6, 130e-6
STARTUP_SHOWN = 150e-6


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    folder, output = Path(argv[0]), Path(argv[1])
    bench = argv[2] if len(argv) == 3 else "regulation"
    data = read_raw(folder / f"{bench}.raw")
    if bench == "startup":
        # the first enable only, not the disable and re-enable that follow at 250 us
        keep = data["time"] <= STARTUP_SHOWN
        data = {name: wave[keep] for name, wave in data.items()}

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = data["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5),
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(t, data["vhv"], lw=0.8, color="tab:blue")
    top.set_ylabel("VHV (V)")
    top.grid(alpha=0.3)

    if bench == "loadstep":
        load = np.where((data["time"] >= STEP_UP) & (data["time"] < STEP_DOWN), 1.0, 0.0)
        for edge in (STEP_UP, STEP_DOWN):
            top.axvline(edge * 1e6, color="tab:gray", lw=0.6, ls="--")
        bottom.plot(t, load, lw=0.8, color="tab:green", label="photocurrent (uA)")
        bottom.plot(t, data["trip"] / data["vdd"].max(), lw=0.5, color="tab:red", label="TRIP / VDD")
        bottom.set_ylabel("")
    else:
        if bench == "startup":
            bottom.plot(t, data["en"], lw=0.8, color="tab:green", label="EN")
        bottom.plot(t, data["xdut.ph1"], lw=0.5, color="tab:gray", label="PH1")
        bottom.plot(t, data["trip"], lw=0.8, color="tab:red", label="TRIP")
        bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=7, ncol=3)
    figure.suptitle(f"{bench}: {folder.name}", fontsize=9)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
