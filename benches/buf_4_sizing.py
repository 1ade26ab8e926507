"""BUF_4 first-stage widths on the schematic: delay and energy into 80 fF and 160 fF at typ and slow."""

import argparse
import os
import re
import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngspice_run  # noqa: E402
import sizing  # noqa: E402
import swing  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "buf_4_sizing.sp")
BENCH = os.path.join(ROOT, "benches", "buf_4_sizing.toml")
SCHEMATIC = os.path.join(ROOT, "cells", "buf_4_hv.spice")

# one finger's widths in um, NMOS then PMOS
ZONE = (1.0, 2.2)

# first stage widths; the four output fingers stay at INV_1's
GROUPS = {"XMNA": 0, "XMPA": 1}
SIZES = {
    "full": (1.0, 2.2),
    "four_fifths": (0.8, 1.75),
    "seven_tenths": (0.7, 1.55),
    "three_fifths": (0.6, 1.3),
    "half": (0.5, 1.1),
    "two_fifths": (0.4, 0.9),
    "minimum": (0.3, 0.65),
    "full_narrow_p": (1.0, 1.5),
    "three_fifths_full_p": (0.6, 2.2),
    "two_fingers": (2.0, 4.4),
}
LOADS = {"c80": 80, "c160": 160}
SizingError = sizing.SizingError


def resized(widths):
    return sizing.resized(SCHEMATIC, GROUPS, widths)


def cell_delay(folder, copy):
    """BUF_4's own worst delay in ps, from A's 50 % crossing to X's, on the waveforms of one copy."""
    bench = swing.Bench.load(BENCH)
    inverted = ["".join("1" if bit == "0" else "0" for bit in vector) for vector in bench.vectors]
    own = swing.Bench({"data": bench.data, "vectors": inverted, "inputs": ["a"],
                       "period_ns": bench.period * 1e9, "window_ns": bench.window * 1e9, "supply": bench.supply, "outputs": {"x": "a"}})
    waves = swing.Waveforms(os.path.join(folder, bench.data))
    settled = swing.settle_times(own, waves, copy)
    return max(row["delay_ps"] for row in swing.delays(own, waves, copy, settled))


def run(size, corner, keep=None):
    """Figures of both loads, with the first stage at the size's widths."""
    label = f"buf_4_{size}"
    folder = keep or tempfile.mkdtemp(prefix=f"{label}_")
    try:
        values = sizing.run(DECK, BENCH, "buf_4_hv", resized(SIZES[size]), corner, copies=tuple(LOADS),
                            keep=folder, label=label)
        for copy in LOADS:
            values[f"{copy}_cell_delay_ps"] = cell_delay(os.path.join(folder, f"{label}_{corner}"), copy)
    finally:
        if not keep:
            shutil.rmtree(folder)
    return size, corner, values


def edp(values, copy):
    """Path delay from the INV_1's input to X, times the energy of BUF_4 and its driver, in fJ ns."""
    try:
        return values[f"{copy}_x_delay_max_ps"] * values[f"{copy}_energy_fj"] / 1000
    except KeyError as error:
        raise SizingError(f"the run has no figure {error.args[0]}") from None


def fits(widths):
    return widths[0] <= ZONE[0] and widths[1] <= ZONE[1]


def choose(results, sizes=None):
    """The one-finger size whose worst EDP, over every corner and load, is the least share above that case's best.

    A tie goes to the narrower first stage, which loads the driver less."""
    sizes = sizes or SIZES
    cases = {}
    for size, corner, values in results:
        if size not in sizes:
            raise SizingError(f"size {size} has no widths")
        for copy in LOADS:
            cases.setdefault((corner, copy), {})[size] = edp(values, copy)
    if not cases:
        raise SizingError("no results to choose from")
    names = {size for size, _, _ in results}
    for case, found in cases.items():
        if set(found) != names:
            raise SizingError(f"{case[0]} {case[1]} lacks {', '.join(sorted(names - set(found)))}")
        if min(found.values()) <= 0:
            raise SizingError(f"{case[0]} {case[1]} has an EDP that is not positive")

    # Sizes wider than one finger are run for reference, so each case's best may be one of them.
    worst = {size: max(found[size] / min(found.values()) for found in cases.values()) for size in names}
    drawable = [size for size in names if fits(sizes[size])]
    if not drawable:
        raise SizingError("no size fits one finger")
    return min(drawable, key=lambda size: (worst[size], sum(sizes[size]), size)), worst


# hand check of the energy and second measurement of the delay

def measured(log):
    """The values of ngspice's meas lines in a log, by name."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s+targ", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SizingError(f"meas line '{line.strip()}' holds no number") from None
    return values


def agrees(value, reference, share):
    if reference <= 0 or value <= 0:
        raise SizingError(f"{value!r} against {reference!r}: both must be positive")
    return abs(value - reference) <= share * reference


MEAS = """.control
run
meas tran x_rise trig v(a_c80) val=1.65 rise=1 targ v(x_c80) val=1.65 rise=1
meas tran x_fall trig v(a_c80) val=1.65 fall=1 targ v(x_c80) val=1.65 fall=1
quit
.endc
"""


def check(folder):
    """Full first stage at typ: the energy step from 80 to 160 fF against 80 fF x VDD^2 / 2, and the
    cell's delay against ngspice's own meas of the same deck. Both must agree within 1 %."""
    _, _, values = run("full", "typ", keep=folder)
    step = values["c160_energy_fj"] - values["c80_energy_fj"]
    hand = 0.5 * 80e-15 * 3.3 ** 2 * 1e15
    run_folder = os.path.join(folder, "buf_4_full_typ")
    with open(os.path.join(run_folder, "run.sp")) as handle:
        text = handle.read()
    text, count = re.subn(r"^\.control\n.*?^\.endc\n", MEAS, text, flags=re.M | re.S)
    if count != 1:
        raise SizingError("the deck has no single control block to replace")
    with open(os.path.join(run_folder, "meas.sp"), "w") as handle:
        handle.write(text)
    ngspice_run.run(run_folder, "meas.sp", "meas.log")
    with open(os.path.join(run_folder, "meas.log")) as handle:
        meas = measured(handle.read())
    missing = {"x_rise", "x_fall"} - set(meas)
    if missing:
        raise SizingError(f"ngspice printed no {', '.join(sorted(missing))}")
    second = 1e12 * max(meas["x_rise"], meas["x_fall"])
    print(f"energy step 80 -> 160 fF: {step:.2f} fJ, hand {hand:.2f} fJ")
    print(f"cell delay into 80 fF: {values['c80_cell_delay_ps']:.2f} ps, ngspice meas {second:.2f} ps")
    return agrees(step, hand, 0.01) and agrees(values["c80_cell_delay_ps"], second, 0.01)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Runs the BUF_4 sizing deck on resized BUF_4 schematics.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--keep", help="keep the run folders under this folder")
    parser.add_argument("--check", action="store_true", help="run the hand check of the energy and the delay only")
    options = parser.parse_args(arguments)
    if options.check:
        folder = options.keep or tempfile.mkdtemp(prefix="buf_4_check_")
        try:
            good = check(folder)
        finally:
            if not options.keep:
                shutil.rmtree(folder)
        print("check:", "agrees" if good else "DIFFERS")
        return 0 if good else 1

    jobs = [(size, corner) for size in SIZES for corner in sizing.CORNERS]
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, keep=options.keep), jobs))

    print("size                 corner  Wn    Wp    load_fF  high%    low%     driver_ps  cell_ps  path_ps"
          "  energy_fJ  EDP_fJns")
    for size, corner, values in results:
        for copy, load in LOADS.items():
            print(f"{size:20s} {corner:6s} {SIZES[size][0]:5.2f} {SIZES[size][1]:5.2f} {load:7d}"
                  f"  {values[f'{copy}_high_min_pct']:7.3f}  {values[f'{copy}_low_max_pct']:7.4f}"
                  f"  {values[f'{copy}_a_delay_max_ps']:9.1f}  {values[f'{copy}_cell_delay_ps']:7.1f}"
                  f"  {values[f'{copy}_x_delay_max_ps']:7.1f}  {values[f'{copy}_energy_fj']:9.1f}"
                  f"  {edp(values, copy):8.1f}")
    chosen, worst = choose(results)
    print("\nworst EDP over the best of its case")
    for size in SIZES:
        print(f"{size:20s} {worst[size]:.4f}" + ("" if fits(SIZES[size]) else "  (wider than one finger)"))
    print(f"chosen: {chosen} {SIZES[chosen][0]} / {SIZES[chosen][1]} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
