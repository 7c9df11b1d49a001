"""Sequencer testbench and reset test in Icarus, printed as 'name = number'.

Usage: python3 -m gielift.sequencer [--dir DIR]
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "gielift_seq.sv"
MODEL = ROOT / "model" / "gielift_model.sv"

# testbench, its sources, and the figure it prints
RUNS = [
    ("seq_tb", [RTL, MODEL, ROOT / "verif" / "gielift_seq_tb.sv"], "failures"),
    ("seq_reset_tb", [RTL, ROOT / "verif" / "gielift_seq_reset_tb.sv"], "reset_unknowns"),
]


class RunError(Exception):
    pass


def simulate(directory, name, sources, figure):
    for source in sources:
        if not source.exists():
            raise RunError(f"{source} is missing")
    image = directory / f"{name}.vvp"
    log = directory / f"{name}.log"

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
        capture_output=True, text=True)
    (directory / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        sys.stdout.write(compiled.stdout + compiled.stderr)
        raise RunError(f"{name}: iverilog exited with {compiled.returncode}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         cwd=directory, timeout=600)
    log.write_text(run.stdout + run.stderr)

    # Pass the testbench's own lines on, but leave the figure to the end. A second copy of it
    # or none at all means the run did not finish as written.
    pattern = re.compile(rf"^{figure} = (\d+)\s*$")
    values = []
    for line in (run.stdout + run.stderr).splitlines():
        match = pattern.match(line)
        if match:
            values.append(int(match.group(1)))
        else:
            print(line)
    if run.returncode != 0:
        raise RunError(f"{name}: vvp exited with {run.returncode}")
    if len(values) != 1:
        raise RunError(f"{name}: expected one '{figure} = N' line, found {len(values)}")
    return values[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    directory = Path(args.dir).resolve()
    directory.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for name, sources, figure in RUNS:
            figures[figure] = simulate(directory, name, sources, figure)
    except (RunError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
