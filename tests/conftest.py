import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
CASES = ROOT / "tests" / "cases"


def write_raw(path, waves, binary=True):
    """An ngspice-style raw file of real transient data; 'time' first."""
    names = ["time"] + [name for name in waves if name != "time"]
    points = len(waves["time"])
    lines = [
        "Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        label = name if name == "time" or name.startswith("i(") else f"v({name})"
        lines.append(f"\t{index}\t{label}\t{kind}")
    table = np.column_stack([np.asarray(waves[name], dtype=float) for name in names])
    if binary:
        head = ("\n".join(lines) + "\nBinary:\n").encode()
        Path(path).write_bytes(head + table.astype("<f8").tobytes())
    else:
        body = []
        for row, values in enumerate(table):
            body.append(f"{row}\t{values[0]:.15e}")
            body.extend(f"\t{value:.15e}" for value in values[1:])
        Path(path).write_text("\n".join(lines) + "\nValues:\n" + "\n".join(body) + "\n")


@pytest.fixture
def raw_writer():
    return write_raw
