"""Runs a swing bench in plain ngspice on copies of a cell's schematic with other device widths."""

import os
import re
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import swing  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INV = os.path.join(ROOT, "cells", "inv_1_hv.spice")
CORNERS = {"typ": ("mos_tt", 3.3, 25), "slow": ("mos_ss", 3.0, 125)}


class SizingError(Exception):
    pass


def resized(schematic, groups, widths):
    """The schematic's text with each device of a group at that group's width in um."""
    with open(schematic) as handle:
        lines = handle.read().splitlines()
    out = []
    seen = set()
    for line in lines:
        name = line.split()[0] if line.strip() else ""
        if name in groups:
            line, count = re.subn(r"\bw=[0-9.]+u", f"w={widths[groups[name]]}u", line)
            if count != 1:
                raise SizingError(f"cannot resize '{line}'")
            seen.add(name)
        out.append(line)
    missing = sorted(set(groups) - seen)
    if missing:
        raise SizingError(f"{schematic} has no device {', '.join(missing)}")
    return "\n".join(out) + "\n"


def record(values, line):
    match = re.fullmatch(r"(\w+) = (\S+)", line)
    if match:
        values[match.group(1)] = float(match.group(2))


def run(deck, bench_path, cell, text, corner, copies=("",), keep=None, label="run", inverter=INV):
    """Figures of the bench's copies, with the cell's netlist replaced by text and INV_1 taken from inverter."""
    section, vdd, temp = CORNERS[corner]
    if keep:
        folder = os.path.join(keep, f"{label}_{corner}")
        os.makedirs(folder, exist_ok=True)
    else:
        folder = tempfile.mkdtemp(prefix=f"{label}_{corner}_")
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(kit, folder)
    with open(os.path.join(folder, f"{cell}.spice"), "w") as handle:
        handle.write(text)
    with open(deck) as handle:
        title, rest = handle.read().split("\n", 1)
    header = [f".lib cornerMOShv.lib {section}", f".temp {temp}", f".param vdd={vdd}", ".options seed=1",
              f".include {inverter}", f".include {cell}.spice"]
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join([title, *header, rest]))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=1800)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.M | re.I):
        raise SizingError(f"ngspice failed for {label} at {corner} in {folder}")
    bench = swing.Bench.load(bench_path)
    waves = swing.Waveforms(os.path.join(folder, bench.data))
    values = {}
    for copy in copies:
        swing.figures(bench, waves, copy, report=lambda line: record(values, line))
    if not keep:
        shutil.rmtree(folder)
    return values
