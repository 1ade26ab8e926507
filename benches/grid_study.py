"""Index grids for the Liberty tables, chosen from a fine sweep of every arc so that linear interpolation holds."""

import argparse
import csv
import functools
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lib_centres  # noqa: E402

# The fine sweep: geometric steps over the tables' span of slews (ns) and loads (pF).
FINE_SLEWS = [round(0.05 * 50 ** (index / 12), 4) for index in range(13)]
FINE_LOADS = [round(0.002 * 20 ** (index / 8), 5) for index in range(9)]


class StudyError(Exception):
    pass


# the sweep

def _sweep_one(job):
    cell, slew, liberty, header, netlist, vdd, folder = job
    settings = lib_centres.description()
    with open(liberty) as handle:
        arcs, _, outputs = lib_centres.liberty_arcs(handle.read(), cell, liberty)
    ports = lib_centres.subckt_ports(netlist, cell)
    os.makedirs(folder, exist_ok=True)
    points = [(0, column, slew, load) for column, load in enumerate(FINE_LOADS)]
    results = lib_centres.simulate(arcs, ports, outputs, header, netlist, vdd, settings, folder, cell,
                                   lambda table: points)
    rows = []
    for (a, _, _), figures in sorted(results.items()):
        for kind in lib_centres.TABLES:
            rows.append({"arc": arcs[a]["label"], "kind": kind, "slew": slew, "load": figures["load"],
                         "value": figures[kind]})
    return rows


def sweep(corner, cells, liberty_pattern, header, netlist, vdd, folder, workers):
    jobs = [(cell, slew, liberty_pattern.format(corner=corner, cell=cell), header, netlist, vdd,
             os.path.join(folder, f"{cell}_{index}"))
            for cell in cells for index, slew in enumerate(FINE_SLEWS)]
    rows = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for found in pool.map(_sweep_one, jobs):
            rows += found
    return rows


def write_sweep(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["arc", "kind", "slew", "load", "value"])
        writer.writeheader()
        writer.writerows(rows)


def read_sweep(path):
    """{(arc, kind): {(slew, load): ns}} from a sweep's CSV, every point of the fine grid present."""
    surfaces = {}
    try:
        with open(path, newline="") as handle:
            for number, row in enumerate(csv.DictReader(handle), start=2):
                try:
                    key = (row["arc"], row["kind"])
                    point = (float(row["slew"]), float(row["load"]))
                    value = float(row["value"])
                except (KeyError, TypeError, ValueError):
                    raise StudyError(f"{path}:{number}: cannot read the row") from None
                if not math.isfinite(value):
                    raise StudyError(f"{path}:{number}: the value is not finite")
                surfaces.setdefault(key, {})[point] = value
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    if not surfaces:
        raise StudyError(f"{path} holds no sweep")
    for key, values in surfaces.items():
        if len(values) != len(FINE_SLEWS) * len(FINE_LOADS):
            raise StudyError(f"{path}: {key[0]} {key[1]} has {len(values)} points, not the whole fine grid")
    return surfaces


# the choice

def bracket(axis, value):
    """Index of the grid interval that holds value."""
    for index in range(len(axis) - 1):
        if axis[index] <= value <= axis[index + 1]:
            return index
    raise StudyError(f"{value} lies outside {axis}")


def interpolate(surface, slews, loads, slew, load):
    """Bilinear interpolation of the surface's grid points, as a timer reads a table."""
    row, column = bracket(slews, slew), bracket(loads, load)
    s0, s1, l0, l1 = slews[row], slews[row + 1], loads[column], loads[column + 1]
    u, v = (slew - s0) / (s1 - s0), (load - l0) / (l1 - l0)
    return ((1 - u) * (1 - v) * surface[(s0, l0)] + u * (1 - v) * surface[(s1, l0)]
            + (1 - u) * v * surface[(s0, l1)] + u * v * surface[(s1, l1)])


def worst_share(surfaces, slews, loads, settings):
    """The largest share of the tolerance over every fine point between the grid's points, and where."""
    top = (0.0, None)
    for key, surface in surfaces.items():
        for (slew, load), value in surface.items():
            if slew in slews and load in loads:
                continue
            estimate = interpolate(surface, slews, loads, slew, load)
            share = lib_centres.error_of(estimate, value, settings)[2]
            if share > top[0]:
                top = (share, (key, slew, load))
    return top


def choose(surfaces, settings, target):
    """Grow both axes from their end points, each time by the one fine point that lowers the worst share most."""
    slews, loads = [FINE_SLEWS[0], FINE_SLEWS[-1]], [FINE_LOADS[0], FINE_LOADS[-1]]
    steps = [(list(slews), list(loads), worst_share(surfaces, slews, loads, settings))]
    while steps[-1][2][0] > target:
        trials = [(sorted(slews + [slew]), loads) for slew in FINE_SLEWS if slew not in slews]
        trials += [(slews, sorted(loads + [load])) for load in FINE_LOADS if load not in loads]
        if not trials:
            break
        scored = [(worst_share(surfaces, s, l, settings), s, l) for s, l in trials]
        best = min(scored, key=lambda item: (item[0][0], len(item[1]) * len(item[2])))
        slews, loads = best[1], best[2]
        steps.append((list(slews), list(loads), best[0]))
    return steps


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", action="store_true", help="run the fine sweep at SIGNOFF_CORNER into --out")
    parser.add_argument("--choose", nargs="+", metavar="CSV", help="choose the grids from these sweeps")
    parser.add_argument("--target", type=float, default=0.8, help="worst share of the tolerance to reach")
    parser.add_argument("--out", default="build/grid_study")
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)
    settings = lib_centres.description()
    try:
        if args.sweep:
            corner, _, header, netlist, vdd = lib_centres.environment()
            os.makedirs(args.out, exist_ok=True)
            rows = sweep(corner, settings["cells"], os.path.join(lib_centres.ROOT, settings["liberty"]),
                         os.path.abspath(header), os.path.abspath(netlist), vdd, os.path.abspath(args.out),
                         args.workers)
            write_sweep(os.path.join(args.out, f"sweep_{corner}.csv"), rows)
        if args.choose:
            surfaces = {}
            for path in args.choose:
                corner = os.path.basename(path)
                surfaces.update({(corner, *key): value for key, value in read_sweep(path).items()})
            for slews, loads, (share, where) in choose(surfaces, settings, args.target):
                print(f"{len(slews)} x {len(loads)}: worst share {share:.3f} at {where}")
                print(f"    slews {slews}\n    loads {loads}")
    except (StudyError, lib_centres.CentreError) as error:
        print(f"grid_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
