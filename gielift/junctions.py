"""Gate stress and junction forward bias of the MOSFETs and kit diodes in a netlist."""

import numpy as np

from .netlist import NetlistError, diodes, fets


def _voltage(waves, net):
    if net == "0":
        return 0.0
    wave = waves.get(net)
    if wave is None:
        raise NetlistError(f"net {net} is not in the waveforms")
    return wave


def gate_stress(text, waves, within):
    """Largest |Vg - Vx| over x in drain, source and bulk, and over time, for each FET: (path, volts)."""
    devices = fets(text, within)
    if not devices:
        raise NetlistError(f"no MOSFET found in {within}")
    result = {}
    for path, _model, drain, gate, source, bulk in devices:
        vg = _voltage(waves, gate)
        worst = 0.0
        for other in (drain, source, bulk):
            difference = np.abs(np.asarray(vg - _voltage(waves, other)))
            worst = max(worst, float(np.max(difference)))
        result[path] = worst
    return result


def forward_bias(text, waves, within):
    """Largest forward bias over time of each junction inside within: (name, volts).

    Covers the kit diodes (anode above cathode), each PMOS source and drain against its
    n-well, each n-well against the substrate, and each NMOS source and drain against its
    p-well.
    """
    result = {}
    for path, _model, anode, cathode in diodes(text, within):
        result[path] = float(np.max(_voltage(waves, anode) - _voltage(waves, cathode)))
    for path, model, drain, _gate, source, bulk in fets(text, within):
        vb = _voltage(waves, bulk)
        vd, vs = _voltage(waves, drain), _voltage(waves, source)
        if "pfet" in model:
            result[path + ":drain"] = float(np.max(vd - vb))
            result[path + ":source"] = float(np.max(vs - vb))
            result[path + ":well"] = float(np.max(0.0 - vb))
        else:
            result[path + ":drain"] = float(np.max(vb - vd))
            result[path + ":source"] = float(np.max(vb - vs))
    if not result:
        raise NetlistError(f"no junction found in {within}")
    return result
