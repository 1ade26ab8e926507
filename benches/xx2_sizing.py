"""XX2 sizes on the schematic: swing, worst delay and energy of the xx2_swing bench at typ and slow."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import swing  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "xx2_swing.sp")
BENCH = os.path.join(ROOT, "benches", "xx2_swing.toml")
INV = os.path.join(ROOT, "cells", "inv_1_hv.spice")
SCHEMATIC = os.path.join(ROOT, "cells", "xx2_hv.spice")
CORNERS = {"typ": ("mos_tt", 3.3, 25), "slow": ("mos_ss", 3.0, 125)}

# widths in um: XOR pass PMOS (XMPA, XMPB), XOR footed pull-down (XMNA, XMNB),
# XNOR pass NMOS (XMNC, XMND), XNOR headed pull-up (XMPC, XMPD); the loop stays at 0.30
GROUPS = {"XMPA": 0, "XMPB": 0, "XMNA": 1, "XMNB": 1, "XMNC": 2, "XMND": 2, "XMPC": 3, "XMPD": 3}
SIZES = {
    "full": (2.2, 1.0, 1.0, 2.2),
    "pass_full": (2.2, 0.5, 1.0, 1.1),
    "two_thirds": (1.5, 0.7, 0.7, 1.5),
    "five_ninths": (1.2, 0.55, 0.55, 1.2),
    "half": (1.1, 0.5, 0.5, 1.1),
    "half_wide_nmos": (1.1, 0.6, 0.6, 1.1),
    "half_narrow_head": (1.1, 0.5, 0.5, 0.9),
    "wide_nmos_narrow_head": (1.1, 0.6, 0.6, 0.9),
    "narrower_head": (1.1, 0.5, 0.5, 0.7),
    "nine_twentieths": (1.0, 0.45, 0.45, 1.0),
    "two_fifths": (0.9, 0.4, 0.4, 0.9),
    "third": (0.75, 0.35, 0.35, 0.75),
    "minimum": (0.6, 0.3, 0.3, 0.6),
}


class SizingError(Exception):
    pass


def resized(widths):
    """The schematic with each device group at its width."""
    with open(SCHEMATIC) as handle:
        lines = handle.read().splitlines()
    out = []
    for line in lines:
        name = line.split()[0] if line.strip() else ""
        if name in GROUPS:
            line, count = re.subn(r"\bw=[0-9.]+u", f"w={widths[GROUPS[name]]}u", line)
            if count != 1:
                raise SizingError(f"cannot resize '{line}'")
        out.append(line)
    return "\n".join(out) + "\n"


def run(size, corner, keep=None):
    section, vdd, temp = CORNERS[corner]
    folder = keep and os.path.join(keep, f"{size}_{corner}") or tempfile.mkdtemp(prefix=f"xx2_{size}_{corner}_")
    os.makedirs(folder, exist_ok=True)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(kit, folder)
    with open(os.path.join(folder, "xx2_hv.spice"), "w") as handle:
        handle.write(resized(SIZES[size]))
    with open(DECK) as handle:
        title, rest = handle.read().split("\n", 1)
    header = [f".lib cornerMOShv.lib {section}", f".temp {temp}", f".param vdd={vdd}", ".options seed=1",
              f".include {INV}", ".include xx2_hv.spice"]
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join([title, *header, rest]))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=900)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.M | re.I):
        raise SizingError(f"ngspice failed for {size} at {corner} in {folder}")
    bench = swing.Bench.load(BENCH)
    waves = swing.Waveforms(os.path.join(folder, bench.data))
    values = {}
    for copy in ("", "tg3"):
        swing.figures(bench, waves, copy, report=lambda line: record(values, line))
    if not keep:
        shutil.rmtree(folder)
    return size, corner, values


def record(values, line):
    match = re.fullmatch(r"(\w+) = (\S+)", line)
    if match:
        values[match.group(1)] = float(match.group(2))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Runs xx2_swing on resized XX2 schematics.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--keep", help="keep the run folders under this folder")
    options = parser.parse_args(arguments)
    jobs = [(size, corner) for size in SIZES for corner in CORNERS]
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, keep=options.keep), jobs))
    print("size        corner  Wp    Wns   Wn    Wps   low%    high%   delay_ps  energy_fJ  EDP_fJns  tg3_low%  tg3_high%  tg3_delay_ps")
    for size, corner, values in results:
        edp = values["delay_max_ps"] * values["energy_fj"] / 1000
        print(f"{size:11s} {corner:6s} " + " ".join(f"{w:5.2f}" for w in SIZES[size])
              + f" {values['low_max_pct']:7.4f} {values['high_min_pct']:7.3f} {values['delay_max_ps']:9.1f}"
              f" {values['energy_fj']:10.1f} {edp:9.1f} {values['tg3_low_max_pct']:9.4f} {values['tg3_high_min_pct']:10.3f}"
              f" {values['tg3_delay_max_ps']:13.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
