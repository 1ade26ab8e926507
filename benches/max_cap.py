"""Each output's max_capacitance against the library's rule, at one signoff corner."""

import argparse
import math
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lib_centres  # noqa: E402
from lib_centres import CentreError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESCRIPTION = os.path.join(ROOT, "benches", "max_cap.toml")
GENERATED = os.path.join(ROOT, "cells", "max_capacitance.toml")


class CapError(Exception):
    pass


# bench description

def description(path=DESCRIPTION):
    try:
        with open(path, "rb") as handle:
            settings = tomllib.load(handle)
    except OSError as error:
        raise CapError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CapError(f"{path}: {error}") from None
    try:
        rule, transient, library = settings["rule"], settings["transient"], settings["library"]
        result = {
            "least_share": float(rule["least_share"]), "step_pf": float(rule["step_ff"]) * 1e-3,
            "first_pf": [float(value) * 1e-3 for value in rule["first_ff"]],
            "tolerance": float(rule["tolerance"]), "passes": int(rule["passes"]),
            "start": float(transient["start_ns"]) * 1e-9, "settle": float(transient["settle_ns"]) * 1e-9,
            "step_limit": float(transient["step_limit_ps"]) * 1e-12,
            "least_step": float(transient["least_step_ps"]) * 1e-12,
            "options": str(transient["options"]),
            "cells": [str(cell) for cell in library["cells"]], "liberty": str(library["liberty"]),
            "unarced": {str(entry["cell"]): ([str(pin) for pin in entry["outputs"]], str(entry["reason"]))
                        for entry in library.get("unarced", [])},
            "base_pf": float(library["base_ff"]) * 1e-3,
        }
    except KeyError as error:
        raise CapError(f"{path} has no {error.args[0]}") from None
    except (TypeError, ValueError, AttributeError) as error:
        raise CapError(f"{path} is malformed: {error}") from None
    if not 0 < result["least_share"] < 1 or result["step_pf"] <= 0 or result["tolerance"] <= 0:
        raise CapError(f"{path}: least_share must lie between 0 and 1, and step_ff and tolerance be positive")
    if len(result["first_pf"]) != 2 or not 0 < result["first_pf"][0] < result["first_pf"][1]:
        raise CapError(f"{path}: first_ff must be two rising positive loads")
    if result["passes"] < 1 or not result["cells"] or result["base_pf"] <= 0:
        raise CapError(f"{path} needs at least one pass, one cell and a positive base_ff")
    return result


# Liberty

def read_cell(settings, corner, cell, liberty=None):
    path = liberty or os.path.join(ROOT, settings["liberty"].format(corner=corner, cell=cell))
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CapError(f"cannot read {path}: {error.strerror}") from None
    try:
        arcs, inputs, outputs = lib_centres.liberty_arcs(text, cell, path)
    except CentreError as error:
        raise CapError(str(error)) from None
    limits = {}
    for name, body in lib_centres._groups([body for found, body in lib_centres._groups(text, "cell") if found == cell][0], "pin"):
        if name in outputs:
            value = lib_centres._attribute(body, "max_capacitance")
            try:
                limits[name] = float(value)
            except (TypeError, ValueError):
                raise CapError(f"{path}: output {name} of {cell} has no max_capacitance") from None
            if not (math.isfinite(limits[name]) and limits[name] > 0):
                raise CapError(f"{path}: output {name} of {cell} has max_capacitance {value}")
    return arcs, outputs, limits


def slew_limit(arcs):
    """The largest input slew of the tables, which every table of the cell must share."""
    axes = {tuple(table["slews"]) for arc in arcs for table in arc["tables"].values()}
    if len(axes) != 1:
        raise CapError(f"the tables of {arcs[0]['cell']} do not share one slew axis")
    slews = axes.pop()
    return slews[0], slews[-1]


def table_at(arc, load):
    """The arc's transitions at its smallest slew and the given load, which must be a grid point."""
    figures = {}
    for kind in ("rise_transition", "fall_transition"):
        table = arc["tables"][kind]
        matches = [column for column, value in enumerate(table["loads"]) if math.isclose(value, load, rel_tol=1e-6)]
        if len(matches) != 1:
            raise CapError(f"{arc['label']}: the load {load} pF is not a column of {kind}")
        figures[kind] = table["values"][0][matches[0]]
    return figures


# ngspice

def simulate_at(arcs, loads, slew, ports, outputs, environment, settings, folder, tag):
    """The worst transition of each output, every arc into it at its output's load: {output: (ns, arc)}."""
    _, _, header, netlist, vdd = environment
    worst = {}
    for output in sorted(loads):
        mine = [arc for arc in arcs if arc["output"] == output]
        if not mine:
            raise CapError(f"no timing group ends at {output}")
        load = loads[output]
        try:
            found = lib_centres.simulate(mine, ports, outputs, header, netlist, vdd, settings, folder,
                                         f"{tag}_{output}", where=lambda table, load=load: [(0, 0, slew, load)])
        except CentreError as error:
            raise CapError(str(error)) from None
        for (a, _, _), figures in found.items():
            for kind in ("rise_transition", "fall_transition"):
                value = figures[kind]
                if not math.isfinite(value) or value <= 0:
                    raise CapError(f"{mine[a]['label']}: a transition of {value} ns")
                if output not in worst or value > worst[output][0]:
                    worst[output] = (value, f"{mine[a]['label']} {kind}")
    return worst


# the rule

def next_load(history, target):
    """The secant's next load toward the target slew, from the last two (load, slew) pairs."""
    (c0, s0), (c1, s1) = history[-2], history[-1]
    if s1 == s0:
        raise CapError(f"the slew does not change between {c0:.4g} and {c1:.4g} pF")
    guess = c1 + (target - s1) * (c1 - c0) / (s1 - s0)
    if not math.isfinite(guess):
        raise CapError("the secant gave no finite load")
    return max(guess, 0.25 * c1)


def rounded_down(load, step):
    return math.floor(load / step + 1e-9) * step


def judge(worst, limit, least_share):
    """Each output's worst slew over the limit, and the greatest and least of those shares."""
    if not worst:
        raise CapError("no output was judged")
    shares = {output: value / limit for output, (value, _) in worst.items()}
    return shares, max(shares.values()), min(shares.values())


def study(cell, settings, environment, folder, liberty=None):
    """max_capacitance of each output of one cell: the slew of its worst arc at the smallest input
    slew reaches the largest input slew of the tables, rounded down to the step."""
    arcs, outputs, _ = read_cell(settings, environment[0], cell, liberty)
    first, limit = slew_limit(arcs)
    ports = lib_centres.subckt_ports(environment[3], cell)
    histories = {output: [] for output in outputs}
    loads = {output: settings["first_pf"][0] for output in outputs}
    tag = 0
    for attempt in range(settings["passes"] + 2):
        worst = simulate_at(arcs, loads, first, ports, outputs, environment, settings, folder, f"{cell}_p{tag}")
        tag += 1
        for output in outputs:
            histories[output].append((loads[output], worst[output][0]))
        if attempt == 0:
            loads = {output: settings["first_pf"][1] for output in outputs}
            continue
        done = all(abs(histories[output][-1][1] - limit) <= settings["tolerance"] * limit for output in outputs)
        if done:
            break
        loads = {output: next_load(histories[output], limit) for output in outputs}
    else:
        raise CapError(f"{cell}: the slew did not reach {limit} ns within {settings['tolerance']:.1%} "
                       f"in {settings['passes']} passes")

    # round down, then step down until the worst slew is within the limit
    chosen = {output: rounded_down(histories[output][-1][0], settings["step_pf"]) for output in outputs}
    for _ in range(settings["passes"]):
        worst = simulate_at(arcs, chosen, first, ports, outputs, environment, settings, folder, f"{cell}_p{tag}")
        tag += 1
        over = [output for output in outputs if worst[output][0] > limit]
        if not over:
            return chosen, worst, limit
        for output in over:
            chosen[output] = rounded_down(chosen[output] - settings["step_pf"], settings["step_pf"])
            if chosen[output] <= 0:
                raise CapError(f"{cell}/{output}: no load keeps the slew within {limit} ns")
    raise CapError(f"{cell}: rounding down did not bring the slew within {limit} ns")


def check(cell, settings, environment, folder):
    """The Liberty's own max_capacitance of each output against the rule, simulated again."""
    arcs, outputs, limits = read_cell(settings, environment[0], cell)
    first, limit = slew_limit(arcs)
    ports = lib_centres.subckt_ports(environment[3], cell)
    tabled = {}
    for arc in arcs:
        value = max(table_at(arc, limits[arc["output"]]).values())
        tabled[arc["output"]] = max(value, tabled.get(arc["output"], value))
    worst = simulate_at(arcs, limits, first, ports, outputs, environment, settings, folder, cell)
    records = []
    for output in outputs:
        value, where = worst[output]
        records.append({"cell": cell, "output": output, "max_pf": limits[output], "ngspice_ns": value,
                        "liberty_ns": tabled[output], "limit_ns": limit, "share": value / limit, "arc": where})
    return records


def summary(records, least_share):
    if not records:
        raise CapError("no output was judged")
    shares = [record["share"] for record in records]
    highest = max(records, key=lambda record: record["share"])
    lowest = min(records, key=lambda record: record["share"])
    disagreement = max(abs(record["liberty_ns"] - record["ngspice_ns"]) / record["ngspice_ns"] * 100
                       for record in records)
    return {
        "share_max": max(shares), "share_min": min(shares),
        "over_limit": sum(1 for share in shares if share > 1),
        "short_of_rule": sum(1 for share in shares if share < least_share),
        "liberty_vs_ngspice_pct": disagreement,
        "outputs": len(records),
    }, highest, lowest


def write_generated(path, found, settings, corner):
    lines = [f"# Generated by python3 benches/max_cap.py --study at the {corner} corner; do not edit.",
             "# Each output's max_capacitance (pF): its worst arc's output slew at the smallest table slew",
             "# reaches the largest table slew, rounded down to the step. udgrid char ends the output's",
             "# load axis there.", "", "[max_capacitance]"]
    for cell in sorted(found):
        pairs = ", ".join(f"{output} = {load:.4f}" for output, load in sorted(found[cell].items()))
        lines.append(f"{cell} = {{{pairs}}}")
    for cell, (outputs, reason) in sorted(settings["unarced"].items()):
        lines.append(f"# {cell}: {reason}")
        pairs = ", ".join(f"{output} = {settings['base_pf']:.4f}" for output in outputs)
        lines.append(f"{cell} = {{{pairs}}}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def environment():
    try:
        return lib_centres.environment()
    except CentreError as error:
        raise CapError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--description", default=DESCRIPTION)
    parser.add_argument("--study", action="store_true", help="find each output's load from the rule and write it")
    parser.add_argument("--liberty", action="append", default=[], metavar="CELL=FILE",
                        help="read a cell's timing groups from this Liberty in the study")
    parser.add_argument("--cell", action="append", default=[], help="only these cells")
    parser.add_argument("--output", default=GENERATED)
    args = parser.parse_args(argv)
    try:
        settings = description(args.description)
        place = environment()
        cells = args.cell or settings["cells"]
        unknown = [cell for cell in cells if cell not in settings["cells"]]
        if unknown:
            raise CapError(f"{', '.join(unknown)} not in {args.description}")
        if args.study:
            named = dict(item.split("=", 1) for item in args.liberty)
            found = {}
            for cell in cells:
                loads, worst, limit = study(cell, settings, place, place[1], named.get(cell))
                found[cell] = loads
                for output in sorted(loads):
                    print(f"{cell}/{output}: {loads[output] * 1e3:.1f} fF, worst slew {worst[output][0]:.4f} ns "
                          f"of {limit:g} ns ({worst[output][1]})")
            write_generated(args.output, found, settings, place[0])
            return 0
        records = []
        for cell in cells:
            records += check(cell, settings, place, place[1])
        figures, highest, lowest = summary(records, settings["least_share"])
    except CapError as error:
        print(f"max_cap: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(place[1], "max_cap.csv"), "w") as handle:
        handle.write("cell,output,max_capacitance_pf,ngspice_ns,liberty_ns,limit_ns,share,arc\n")
        for record in records:
            handle.write(f"{record['cell']},{record['output']},{record['max_pf']:.6g},{record['ngspice_ns']:.6f},"
                         f"{record['liberty_ns']:.6f},{record['limit_ns']:g},{record['share']:.5f},{record['arc']}\n")
    for record in records:
        print(f"{record['cell']}/{record['output']}: {record['max_pf'] * 1e3:.1f} fF, ngspice {record['ngspice_ns']:.4f} ns, "
              f"Liberty {record['liberty_ns']:.4f} ns, {record['share']:.4f} of {record['limit_ns']:g} ns")
    print(f"highest: {highest['cell']}/{highest['output']}, lowest: {lowest['cell']}/{lowest['output']}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
