"""MOSFET terminals of a flattened SPICE netlist, with ngspice's hierarchical net names."""

import re


class NetlistError(ValueError):
    pass


FET = re.compile(r"sky130_fd_pr__[np]fet", re.IGNORECASE)
DIODE = re.compile(r"sky130_fd_pr__(model__parasitic__)?(diode|photodiode)", re.IGNORECASE)


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation line with nothing before it")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    in_control = False
    for line in joined:
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif not in_control:
            yield line


def _nodes(fields):
    nodes = []
    for field in fields[1:]:
        if "=" in field:
            break
        nodes.append(field)
    return nodes


def parse(text):
    """Subcircuits as {name: (ports, instances)} and the top level's instances."""
    subckts = {}
    top = []
    current = None
    for line in _lines(text):
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {fields[1]}")
            name = fields[1].lower()
            ports = [f.lower() for f in _nodes(fields[1:])]
            current = (name, ports, [])
        elif word == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif word[0] == "x":
            (current[2] if current else top).append(fields)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return subckts, top


def devices(text, pattern, terminals, within=None):
    """Kit devices whose model matches pattern, below the top level, as (path, model, *nets).

    Nets carry ngspice's hierarchical names. With within, only devices inside instances of
    that subcircuit.
    """
    subckts, top = parse(text)
    if within is not None and within.lower() not in subckts:
        raise NetlistError(f"no subcircuit {within}")
    found = []

    def walk(instances, prefix, netmap, inside):
        for fields in instances:
            nodes = _nodes(fields)
            if len(nodes) < 2:
                raise NetlistError(f"instance {fields[0]} has no nodes")
            model = nodes[-1].lower()
            pins = [netmap(n.lower()) for n in nodes[:-1]]
            path = prefix + fields[0].lower()
            if pattern.match(model):
                if len(pins) != terminals:
                    raise NetlistError(f"{path}: {len(pins)} terminals, {terminals} expected")
                if inside:
                    found.append((path, model, *pins))
            elif model in subckts:
                ports, children = subckts[model]
                if len(ports) != len(pins):
                    raise NetlistError(f"{path}: {len(pins)} nodes for {len(ports)} ports of {model}")
                walk(children, path + ".", _local(dict(zip(ports, pins)), path + "."),
                     inside or within is None or model == within.lower())

    walk(top, "", lambda n: n, within is None)
    return found


def fets(text, within=None):
    """Every kit MOSFET as (path, model, drain, gate, source, bulk)."""
    return devices(text, FET, 4, within)


def diodes(text, within=None):
    """Every kit diode as (path, model, anode, cathode)."""
    return devices(text, DIODE, 2, within)


def _local(mapping, prefix):
    def netmap(node):
        if node in mapping:
            return mapping[node]
        if node in ("0", "gnd"):
            return "0"
        return prefix + node
    return netmap
