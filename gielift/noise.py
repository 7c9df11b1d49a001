"""Noise estimate of VHV from ngspice .noise at operating points, printed as 'name = number'.

Usage: python3 -m gielift.noise [--corners tt ss_cold ff_hot] [--jobs 2]
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "noise"
BUILD = ROOT / "build" / "noise"
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

DIVIDER_RATIO = 5
BOLTZMANN = 1.380649e-23
VHV_CAPACITANCE = 102e-12


def limit_corners():
    """process, supply, temperature, resistors and capacitors of each corner of the limits file"""
    limits = tomllib.loads((ROOT / "signoff" / "gielift.limits.toml").read_text())
    return {corner["name"]: (corner["process"], corner["vdd"], corner["temp"],
                             corner.get("res", "typical"), corner.get("cap", "typical"))
            for corner in limits["corner"]}


CORNERS = limit_corners()

FIGURES = {
    "parked": [
        f"{name}_{load}"
        for load in ("1ua", "0ua")
        for name in (
            "vhv_op_v", "node5_above_vhv_v", "vhv_noise_uv", "vhv_noise_10hz_uv", "vhv_noise_10k_uv",
            "vhv_density_1k_nv", "vhv_density_100k_nv", "vhv_density_1m_nv",
        )
    ],
    "comp": [
        "vth_up_mv", "trip_op_v", "outa_op_minus_ramp_mv", "bias_resistor_mohm",
        "comp_noise_uv", "comp_noise_400k_uv", "comp_noise_10hz_uv",
        "comp_density_1_nv", "comp_density_1k_nv", "comp_density_100k_nv", "comp_density_1m_nv",
    ],
    "tap": ["divider_ratio", "tap_noise_uv", "tap_density_1_nv", "tap_density_1k_nv"],
}
# noise totals written by each bench; the comparator's are referred to its input
RAW_FILES = {
    "parked": [("parked_1ua.raw", "onoise"), ("parked_0ua.raw", "onoise")],
    "comp": [("comp.raw", "inoise")],
    "tap": [("tap.raw", "onoise")],
}

FIGURE_LINE = re.compile(r"^([a-z_0-9]+) += (\S+)\s*$")
MOS_PARTS = {"id", "1overf", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}


def corner_header(corner):
    process, _, _, resistors, capacitors = CORNERS[corner]
    rescap = f"res_{resistors}__cap_{capacitors}"
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{resistors.replace('typical', 'nom')}.spice",
        f".include {KIT}/continuous/parameters_cap_{capacitors.replace('typical', 'nom')}.spice",
    ]
    for models in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {KIT}/continuous/models_{models}.spice")
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/{rescap}.spice",
        f".include {KIT}/rescap/{rescap}__lin.spice",
    ]
    return "\n".join(lines)


def deck_for(bench, corner, folder):
    """The bench itself at tt, else a copy with the corner's models, supply and temperature."""
    source = BENCHES / f"{bench}.sp"
    if corner == "tt":
        return source

    _, vdd, temperature, _, _ = CORNERS[corner]
    replacements = [
        (r"^\.param vdd=1\.8$", f".param vdd={vdd}"),
        (r"^\.lib \S+sky130\.lib\.spice tt$", corner_header(corner)),
        (r"^\.temp 27$", f".temp {temperature}"),
    ]
    text = source.read_text()
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, lambda _: replacement, text, flags=re.M)
        if count != 1:
            raise RuntimeError(f"{source}: expected one line matching {pattern}")

    # includes are relative to the bench's folder
    def absolute(match):
        return f".include {(BENCHES / match.group(1)).resolve()}"

    text = re.sub(r"^\.include (\.\S+)$", absolute, text, flags=re.M)
    deck = folder / f"{bench}.sp"
    deck.write_text(text)
    return deck


def run(bench, corner):
    folder = BUILD / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name, _ in RAW_FILES[bench]:
        (folder / name).unlink(missing_ok=True)
    deck = deck_for(bench, corner, folder)

    log_path = folder / f"{bench}.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime

    figures = {}
    for line in log_path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    missing = [name for name in FIGURES[bench]
               if name not in figures or not math.isfinite(figures[name])]
    if process.returncode != 0 or missing:
        raise RuntimeError(f"{bench} at {corner}: exit {process.returncode}, "
                           f"missing {missing}, see {log_path}")
    contributions = {name: read_contributions(folder / name, kind) for name, kind in RAW_FILES[bench]}
    return {name: figures[name] for name in FIGURES[bench]}, contributions, cpu


def read_contributions(path, kind):
    """Integrated noise of each device from an ASCII raw file of ngspice's noise totals."""
    lines = path.read_text().splitlines()
    start = lines.index("Variables:") + 1
    end = next(k for k in range(start, len(lines)) if lines[k].startswith("Values:"))
    names = [line.split()[1] for line in lines[start:end]]
    values = [float(line.split()[-1]) for line in lines[end + 1:] if line.split()]
    if len(values) != len(names):
        raise RuntimeError(f"{path}: {len(values)} values for {len(names)} names")

    total = None
    power = {}
    invalid = []
    for name, value in zip(names, values):
        name = name[2:-1] if name[1] == "(" else name
        match = re.match(rf"^{kind}_total(.*)$", name)
        if not match:
            continue
        rest = match.group(1)
        if rest == "":
            total = value
            continue
        group = device_group(rest)
        if group is None:
            continue
        if not math.isfinite(value) or value < 0:
            invalid.append(group)
            continue
        power[group] = power.get(group, 0.0) + value**2

    # The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, which ngspice reports as
    # nan. Such a device is left out, and the run fails if it moved the total by over 1%.
    if total is None or not math.isfinite(total):
        raise RuntimeError(f"{path}: no finite total")
    if abs(total**2 - sum(power.values())) > 0.01 * total**2:
        raise RuntimeError(f"{path}: devices do not add up to the total; invalid {invalid}")
    return total, power, invalid


def device_group(rest):
    """Device name for a whole-device entry, None for a partial one (thermal, flicker, gate)."""
    if rest.startswith(".m."):
        part = rest[3:].rpartition(".")[2]
        if part in MOS_PARTS:
            return None
        return rest[3:].split(".msky130")[0]
    if rest.endswith(("_thermal", "_1overf")):
        return None
    if rest.startswith("_r."):
        # heads of the kit's poly resistors, one group per block
        return rest[3:].split(".")[0] + " poly heads"
    return rest.lstrip("_")


def contribution_lines(label, total, power, invalid, count=6):
    summed = math.sqrt(sum(power.values()))
    lines = [f"# {label}: total {total * 1e6:.4g} uV, devices summed {summed * 1e6:.4g} uV"]
    if invalid:
        lines.append(f"#   nan or negative, left out: {' '.join(invalid)}")
    for group, value in sorted(power.items(), key=lambda item: -item[1])[:count]:
        share = 100 * value / total**2
        lines.append(f"#   {group:28s} {math.sqrt(value) * 1e6:9.3g} uV {share:6.1f} %")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=["tt"], choices=sorted(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    jobs = [(bench, corner) for corner in args.corners for bench in FIGURES]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))

    notes = []
    cpu_total = 0.0
    for corner in args.corners:
        figures = {}
        for bench in FIGURES:
            values, contributions, cpu = results[(bench, corner)]
            figures.update(values)
            cpu_total += cpu
            for name, result in contributions.items():
                notes += contribution_lines(f"{corner} {name}", *result)

        temperature = CORNERS[corner][2] + 273.15
        comp, tap = figures["comp_noise_uv"], figures["tap_noise_uv"]
        parked = max(figures["vhv_noise_uv_1ua"], figures["vhv_noise_uv_0ua"])
        trip_uv = DIVIDER_RATIO * math.hypot(comp, tap)
        figures["ktc_102p_uv"] = math.sqrt(BOLTZMANN * temperature / VHV_CAPACITANCE) * 1e6
        figures["trip_comp_mv"] = DIVIDER_RATIO * comp / 1e3
        figures["trip_tap_mv"] = DIVIDER_RATIO * tap / 1e3
        figures["trip_wander_mv"] = trip_uv / 1e3
        figures["vhv_noise_estimate_mv"] = math.hypot(trip_uv, parked) / 1e3
        for name, value in figures.items():
            print(f"{name}_{corner} = {value:.4g}")

    print(f"cpu_s = {cpu_total:.1f}")
    print("\n".join(notes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
