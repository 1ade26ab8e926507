"""HA_1 sizes on extracted layouts: swing, worst delays and energy of the ha1_swing bench at typ and slow."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sizing  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "ha1_swing.sp")
BENCH = os.path.join(ROOT, "benches", "ha1_swing.toml")
SCHEMATIC = os.path.join(ROOT, "cells", "ha_1_hv.spice")
SYMBOLIC = os.path.join(ROOT, "cells", "ha_1_hv.sym")
UDGRID = os.path.join(ROOT, "target", "release", "udgrid")
CONFIG = os.path.join("signoff", "hvadders.toml")

# widths in um: the XX2 module's groups as in xx2_sizing.py (Wp, Wns, Wn, Wps), then S's inverter (NMOS, PMOS),
# the carry's NAND (series NMOS, parallel PMOS) and CO's inverter (NMOS, PMOS); the loop stays at 0.30
GROUPS = {"XMPA": 0, "XMPB": 0, "XMNA": 1, "XMNB": 1, "XMNC": 2, "XMND": 2, "XMPC": 3, "XMPD": 3,
          "XMNS": 4, "XMPS": 5, "XMNG": 6, "XMNH": 6, "XMPG": 7, "XMPH": 7, "XMNO": 8, "XMPO": 9}

# the gate slot of each device in cells/ha_1_hv.sym, by row and slot number
SLOTS = {"XMNS": ("nmos", 2), "XMNL": ("nmos", 4), "XMNA": ("nmos", 6), "XMNB": ("nmos", 8),
         "XMND": ("nmos", 12), "XMNC": ("nmos", 14), "XMNO": ("nmos", 18), "XMNG": ("nmos", 20),
         "XMNH": ("nmos", 22),
         "XMPS": ("pmos", 2), "XMPL": ("pmos", 4), "XMPC": ("pmos", 6), "XMPD": ("pmos", 8),
         "XMPB": ("pmos", 12), "XMPA": ("pmos", 14), "XMPO": ("pmos", 18), "XMPG": ("pmos", 20),
         "XMPH": ("pmos", 22)}

XX2 = (1.1, 0.5, 0.5, 0.9)
SIZES = {
    "half_inverters": (*XX2, 0.5, 1.1, 0.5, 0.5, 0.5, 1.1),
    "module_small": (0.9, 0.4, 0.4, 0.75, 0.5, 1.1, 0.5, 0.5, 0.5, 1.1),
    "module_minimum": (0.6, 0.3, 0.3, 0.5, 0.5, 1.1, 0.5, 0.5, 0.5, 1.1),
    "module_up": (1.5, 0.7, 0.7, 1.2, 0.5, 1.1, 0.5, 0.5, 0.5, 1.1),
    "outputs_small": (*XX2, 0.4, 0.9, 0.4, 0.4, 0.4, 0.9),
    "outputs_minimum": (*XX2, 0.3, 0.6, 0.3, 0.3, 0.3, 0.6),
    "all_small": (0.9, 0.4, 0.4, 0.75, 0.3, 0.6, 0.3, 0.3, 0.3, 0.6),
    "all_minimum": (0.6, 0.3, 0.3, 0.5, 0.3, 0.6, 0.3, 0.3, 0.3, 0.6),
    "outputs_up": (*XX2, 0.7, 1.5, 0.7, 0.7, 0.7, 1.5),
    "outputs_full": (*XX2, 1.0, 2.2, 1.0, 1.0, 1.0, 2.2),
    "nand_p_small": (*XX2, 0.5, 1.1, 0.5, 0.3, 0.5, 1.1),
    "carry_up": (*XX2, 0.5, 1.1, 0.7, 0.7, 0.7, 1.5),
    "carry_full": (*XX2, 0.5, 1.1, 1.0, 1.0, 1.0, 2.2),
    "carry_wide_nand": (*XX2, 0.5, 1.1, 1.0, 1.0, 1.0, 1.5),
    "carry_strong_inverter": (*XX2, 0.5, 1.1, 0.7, 0.7, 1.0, 1.5),
    "carry_wide_nand_p": (*XX2, 0.5, 1.1, 0.7, 1.0, 1.0, 1.5),
    "carry_falling": (*XX2, 0.5, 1.1, 0.5, 1.0, 1.0, 1.1),
    "carry_slightly_up": (*XX2, 0.5, 1.1, 0.5, 0.7, 0.7, 1.1),
}

# the full carry stage, for its margin on the increment lane at max_capacitance, as drawn in cells/ha_1_hv.sym
# and cells/ha_1_hv.spice
CHOSEN = "carry_full"


class SizeError(Exception):
    pass


def resized(widths):
    return sizing.resized(SCHEMATIC, GROUPS, widths)


def resized_symbolic(text, widths):
    """The symbolic source with each device's gate slot at its group's width; the loop keeps its own."""
    lines = text.splitlines()
    rows = {}
    for number, line in enumerate(lines):
        match = re.match(r"(nmos|pmos)\s+l=\d+\s*:", line)
        if match:
            rows[match.group(1)] = (number, line[:match.end()], line[match.end():].split())
    for device, (row, slot) in SLOTS.items():
        if device not in GROUPS:
            continue
        if row not in rows:
            raise SizeError(f"the symbolic source has no {row} row")
        slots = rows[row][2]
        if slot > len(slots) or "/" not in slots[slot - 1]:
            raise SizeError(f"slot {slot} of the {row} row holds no gate for {device}")
        units = widths[GROUPS[device]] * 20
        if abs(units - round(units)) > 1e-9:
            raise SizeError(f"{device} at {widths[GROUPS[device]]} um is off the 0.05 um grid")
        slots[slot - 1] = f"{slots[slot - 1].split('/')[0]}/{round(units)}"
    for number, head, slots in rows.values():
        lines[number] = head + " " + " ".join(slots)
    return "\n".join(lines) + "\n"


def drawn(size, folder):
    """Draws and extracts HA_1 at a size in a copy of the project, and returns the extracted HA_1 and INV_1."""
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    listed = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    for path in listed.splitlines():
        if path.startswith(("cells/", "rules/", "signoff/", "lef/")):
            os.makedirs(os.path.join(folder, os.path.dirname(path)), exist_ok=True)
            shutil.copy(os.path.join(ROOT, path), os.path.join(folder, path))
    widths = SIZES[size]
    with open(SYMBOLIC) as handle:
        symbolic = resized_symbolic(handle.read(), widths)
    with open(os.path.join(folder, "cells", "ha_1_hv.sym"), "w") as handle:
        handle.write(symbolic)
    with open(os.path.join(folder, "cells", "ha_1_hv.spice"), "w") as handle:
        handle.write(resized(widths))
    for cell in ("ha_1_hv", "inv_1_hv"):
        os.makedirs(os.path.join(folder, "build", "gds"), exist_ok=True)
        subprocess.run([UDGRID, "cell", f"cells/{cell}.sym", "--rules", "rules/hv.toml", "-o", f"build/gds/{cell}.gds"],
                       cwd=folder, check=True, capture_output=True)
    result = subprocess.run(["signoff", "extract", CONFIG, "ha_1_hv", "inv_1_hv"], cwd=folder, capture_output=True,
                            text=True)
    extracted = [os.path.join(folder, "build", "extracted", f"{cell}.spice") for cell in ("ha_1_hv", "inv_1_hv")]
    if result.returncode != 0 or not all(os.path.isfile(path) for path in extracted):
        raise SizeError(f"signoff extract failed for {size} in {folder}: {(result.stdout + result.stderr)[-400:]}")
    return extracted


def run(size, corner, netlists, keep=None):
    cell, inverter = netlists
    with open(cell) as handle:
        text = handle.read()
    values = sizing.run(DECK, BENCH, "ha_1_hv", text, corner, copies=("", "tg3"), keep=keep, label=f"ha1_{size}",
                        inverter=inverter)
    return size, corner, values


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Runs ha1_swing on extracted HA_1 layouts of other sizes.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "ha1_sizing"),
                        help="folder for the drawn copies (default: build/ha1_sizing)")
    parser.add_argument("--keep", help="keep the run folders under this folder")
    parser.add_argument("sizes", nargs="*", help="names of SIZES to run (default: all)")
    options = parser.parse_args(arguments)
    names = options.sizes or list(SIZES)
    unknown = sorted(set(names) - set(SIZES))
    if unknown:
        parser.error(f"no such size: {', '.join(unknown)}")
    try:
        netlists = {size: drawn(size, os.path.join(options.work, size)) for size in names}
    except (SizeError, sizing.SizingError, subprocess.CalledProcessError, OSError) as error:
        print(f"ha1_sizing: {error}", file=sys.stderr)
        return 1
    jobs = [(size, corner) for size in names for corner in sizing.CORNERS]
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, netlists[job[0]], keep=options.keep), jobs))
    print("size             corner  Wp    Wns   Wn    Wps   Sn    Sp    Gn    Gp    On    Op    low%    high%"
          "   S_ps    CO_ps   delay_ps  energy_fJ  EDP_fJns  tg3_low%  tg3_high%")
    for size, corner, values in results:
        edp = values["delay_max_ps"] * values["energy_fj"] / 1000
        print(f"{size:16s} {corner:6s} " + " ".join(f"{w:5.2f}" for w in SIZES[size])
              + f" {values['low_max_pct']:7.4f} {values['high_min_pct']:7.3f} {values['s_delay_max_ps']:7.1f}"
              f" {values['co_delay_max_ps']:7.1f} {values['delay_max_ps']:9.1f} {values['energy_fj']:10.1f}"
              f" {edp:9.1f} {values['tg3_low_max_pct']:9.4f} {values['tg3_high_min_pct']:10.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
