"""Plot of a regulation or start-up run: VHV with the clock's bursts and TRIP.

Usage: python3 -m gielift.plot RUN_FOLDER OUTPUT.png [BENCH]
"""

import sys
from pathlib import Path

from .raw import read_raw


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    folder, output = Path(argv[0]), Path(argv[1])
    bench = argv[2] if len(argv) == 3 else "regulation"
    data = read_raw(folder / f"{bench}.raw")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = data["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5),
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(t, data["vhv"], lw=0.8, color="tab:blue")
    top.set_ylabel("VHV (V)")
    top.grid(alpha=0.3)
    bottom.plot(t, data["xdut.ph1"], lw=0.5, color="tab:gray", label="PH1")
    bottom.plot(t, data["trip"], lw=0.8, color="tab:red", label="TRIP")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=7, ncol=2)
    figure.suptitle(f"{bench}: {folder.name}", fontsize=9)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
