import os
import shutil
import subprocess
from pathlib import Path

from conftest import CASES, ROOT

XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"


def subckt(path, name):
    """Ports of .subckt name, and the project's subcircuits that its instances call."""
    ports, called, inside = None, [], False
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1] == name:
            ports, inside = fields[2:], True
        elif fields[0].lower().startswith(".ends"):
            inside = False
        elif inside and fields[0][0] in "xX":
            nodes = [field for field in fields[1:] if "=" not in field]
            if not nodes[-1].startswith("sky130_"):
                called.append(nodes[-1])
    assert ports is not None, f"no .subckt {name} in {path}"
    return ports, called


def netlist_place_sheet(folder):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not installed"
    assert XSCHEMRC.is_file(), f"no xschemrc at {XSCHEMRC}"

    # xschem can exit without a netlist where HOME has no .xschem
    (folder / ".xschem").mkdir()
    result = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", "set undo_type memory",
         "-o", str(folder), "--netlist_filename", "gielift_place.spice",
         str(CASES / "gielift_place.sch")],
        cwd=ROOT, env=dict(os.environ, HOME=str(folder)), capture_output=True, text=True,
        timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return (folder / "gielift_place.spice").read_text()


def test_symbol_places_the_whole_ip(tmp_path):
    netlist = netlist_place_sheet(tmp_path)
    assert "IS MISSING" not in netlist

    top = ROOT / "spice" / "gielift.spice"
    ports, leaves = subckt(top, "gielift")
    instances = [line.split() for line in netlist.splitlines() if line.lower().startswith("x1 ")]
    assert len(instances) == 1, netlist
    assert instances[0][-1] == "gielift"
    assert instances[0][1:-1] == ports

    included = {Path(line.split(maxsplit=1)[1].strip('"')).resolve()
                for line in netlist.splitlines() if line.lower().startswith(".include")}
    assert top.resolve() in included
    for leaf in leaves:
        assert (ROOT / "spice" / f"{leaf}.spice").resolve() in included, leaf
