import numpy as np
import pytest

from conftest import CASES
from gielift.netlist import NetlistError, diodes, fets
from gielift.raw import RawError, read_raw


@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, raw_writer, binary):
    t = np.linspace(0, 1e-6, 11)
    raw_writer(tmp_path / "a.raw", {"time": t, "vhv": 5 + t, "i(vdd)": -t}, binary=binary)
    waves = read_raw(tmp_path / "a.raw")
    assert set(waves) == {"time", "vhv", "i(vdd)"}
    assert waves["vhv"] == pytest.approx(5 + t)
    assert waves["i(vdd)"] == pytest.approx(-t)


def test_raw_missing_or_cut_short(tmp_path, raw_writer):
    with pytest.raises(OSError):
        read_raw(tmp_path / "none.raw")
    t = np.linspace(0, 1e-6, 11)
    raw_writer(tmp_path / "a.raw", {"time": t, "vhv": t})
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(data[:-8])
    with pytest.raises(RawError, match="bytes of data"):
        read_raw(tmp_path / "b.raw")
    (tmp_path / "c.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(tmp_path / "c.raw")


def test_raw_rejects_time_running_backwards(tmp_path, raw_writer):
    raw_writer(tmp_path / "a.raw", {"time": np.array([0.0, 2.0, 1.0]), "vhv": np.zeros(3)})
    with pytest.raises(RawError, match="backwards"):
        read_raw(tmp_path / "a.raw")


def netlist():
    return (CASES / "run" / "cells.spice").read_text() + (CASES / "run" / "run.sp").read_text()


def test_fets_get_hierarchical_net_names():
    found = {path: nets for path, _model, *nets in fets(netlist(), "gielift_pump")}
    assert found == {
        "xdut.xpump.xs1": ["xdut.xpump.n1", "xdut.xpump.g1", "vdd", "xdut.xpump.w1"],
        "xdut.xpump.xs2": ["xdut.xpump.n2", "xdut.xpump.g2", "xdut.xpump.n1", "xdut.xpump.w2"],
    }
    everything = {path for path, *_ in fets(netlist())}
    assert everything == {"xdut.xpump.xs1", "xdut.xpump.xs2", "xdut.xrun"}


def test_diodes_and_ground():
    assert diodes(netlist(), "gielift_pump") == [
        ("xdut.xpump.xd1", "sky130_fd_pr__model__parasitic__diode_ps2dn", "0", "xdut.xpump.w2")]


def test_netlist_errors():
    with pytest.raises(NetlistError, match="no subcircuit"):
        fets(netlist(), "nothing_here")
    broken = ".subckt a x y\nxm1 x y sky130_fd_pr__nfet_01v8\n.ends a\nx1 1 2 a\n"
    with pytest.raises(NetlistError, match="terminals"):
        fets(broken)
    with pytest.raises(NetlistError, match="no .ends"):
        fets(".subckt a x y\n")
    with pytest.raises(NetlistError, match="ports"):
        fets(".subckt a x y\n.ends a\nx1 1 2 3 a\n")
