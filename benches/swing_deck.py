"""Writes the ngspice deck of a swing bench from its description, the one that benches/swing.py reads.

The cell's pins are taken in the order inputs, outputs (as the description lists them), VDD and VSS."""

import argparse
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import swing  # noqa: E402

SUPPLIES = ("cell", "drive", "idle")


def number(value):
    """A time or capacitance in the deck's own style: 30n, 30.1n, 10f."""
    return f"{value:.6g}"


def pwl(bench, name, edge_ns):
    """The source of one input at the complement of its level, changing only where the input does."""
    points = []
    level = None
    for step in range(len(bench.vectors)):
        bit = bench.bits(step)[name]
        if bit == level:
            continue
        wanted = "0" if bit else "{vdd}"
        if level is None:
            points.append(f"0 {wanted}")
        else:
            start = step * bench.period * 1e9
            old = "0" if level else "{vdd}"
            points.append(f"{number(start)}n {old} {number(start + edge_ns)}n {wanted}")
        level = bit
    rows = [" ".join(points[start:start + 4]) for start in range(0, len(points), 4)]
    return "\n".join([f"VS{name.upper()} s{name} 0 PWL({rows[0]}", *(f"+ {row}" for row in rows[1:])]) + ")"


def levels(copy):
    if copy == "":
        return 0
    match = re.fullmatch(r"tg([1-9])", copy)
    if not match:
        raise swing.SwingError(f"copy '{copy}' is neither the plain copy nor tg1 to tg9")
    return int(match.group(1))


TRANSMISSION_GATE = ["* transmission gate of INV_1 sizes, always on",
                     ".subckt tg_on A Y VDD VSS",
                     "XMN Y VDD A VSS sg13_hv_nmos w=1.0u l=0.45u ng=1",
                     "XMP Y VSS A VDD sg13_hv_pmos w=2.2u l=0.5u ng=1",
                     ".ends tg_on", ""]


def control_lines(bench, columns):
    """The control block that runs the transient and writes the waveforms that swing.py reads."""
    return ["* In batch mode ngspice runs the .tran again after the control block, so the block ends with quit.",
            ".control", "run", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {bench.data} {' '.join(columns)}", "quit", ".endc", ".end"]


def source_lines(bench, title, command, edge_ps):
    """Title, origin and the inputs' sources of a chain bench, each at the complement of its input."""
    return [title, f"* Written by {command}, from the vectors and copies of that description.", "",
            "* complements of the inputs, inverted again by each copy's INV_1 drivers",
            *(pwl(bench, name, edge_ps * 1e-3) for name in bench.inputs), "VSS vss 0 0", ""]


def transient_lines(bench, columns, step_ps):
    """One thread, the transient over the whole sequence, and the control block, for the chain benches."""
    stop_ns = len(bench.vectors) * bench.period * 1e9
    return [".options num_threads=1", "",
            f"* Steps of at most {number(step_ps)} ps, as in the swing benches.",
            f".tran 10p {number(stop_ns)}n 0 {number(step_ps)}p", "",
            *control_lines(bench, columns)]


def chain(bench, name, copy, count):
    """The nodes from an input's INV_1 driver through count transmission gates to the input's own node."""
    end = bench.node(name, copy)
    return [f"{end}_{level}" for level in range(count)] + [end]


# stated start

NODE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def first_levels(bench):
    """Every input and output of the description at its first vector."""
    return {**bench.bits(0), **bench.expected(0)}


def start_lines(bench, copy, node_levels, gates=None, keyword=".nodeset"):
    """The .nodeset or .ic lines that start a copy's nodes at their levels, {vdd} for a 1 and 0 for a 0. An input
    named in gates takes along the nodes of that many transmission gates ahead of it."""
    gates = gates or {}
    if keyword not in (".ic", ".nodeset"):
        raise swing.SwingError(f"a start is written with .ic or .nodeset, not '{keyword}'")
    if not node_levels:
        raise swing.SwingError("a start needs the level of at least one node")
    for name, count in gates.items():
        if name not in bench.inputs:
            raise swing.SwingError(f"{name} has transmission gates but is no input")
        if name not in node_levels:
            raise swing.SwingError(f"input {name} has transmission gates but no start level")
        if not isinstance(count, int) or count < 0:
            raise swing.SwingError(f"input {name} has {count!r} transmission gates")
    items = []
    for name, level in node_levels.items():
        if not isinstance(name, str) or not NODE_NAME.fullmatch(name):
            raise swing.SwingError(f"'{name}' is no node name for a start")
        if not isinstance(level, int) or level not in (0, 1):
            raise swing.SwingError(f"node {name} has the start level {level!r}, neither 0 nor 1")
        value = "{vdd}" if level else "0"
        items += [f"v({node})={value}" for node in chain(bench, name, copy, gates.get(name, 0))]
    rows = [" ".join(items[first:first + 6]) for first in range(0, len(items), 6)]
    return [f"{keyword} {rows[0]}", *(f"+ {row}" for row in rows[1:])]


def copy_lines(bench, cell, load_ff, copy):
    """One copy of the cell with its loaded and idle drivers, each input behind INV_1 and the copy's gates."""
    suffix = f"_{copy}" if copy else ""
    count = levels(copy)
    label = f" and {count} transmission gate level{'s' if count > 1 else ''}" if count else ""
    lines = [f"* INV_1 drive{label}"]
    for supply in SUPPLIES:
        lines.append(f"V{supply}{suffix} vdd_{supply}{suffix} 0 {{vdd}}")
    for name in bench.inputs:
        for driver, gate, prefix, supply in (("D", "T", "", "drive"), ("I", "IT", "idle_", "idle")):
            nodes = chain(bench, prefix + name, copy, count)
            rail = f"vdd_{supply}{suffix}"
            lines.append(f"X{driver}{name.upper()}{suffix} s{name} {nodes[0]} {rail} vss inv_1_hv")
            for level in range(1, count + 1):
                lines.append(f"X{gate}{name.upper()}{level}{suffix} {nodes[level - 1]} {nodes[level]} {rail} vss tg_on")
    pins = [bench.node(name, copy) for name in [*bench.inputs, *bench.outputs]]
    lines.append(f"XDUT{suffix} {' '.join(pins)} vdd_cell{suffix} vss {cell}")
    for name in bench.outputs:
        lines.append(f"C{name.upper()}{suffix} {bench.node(name, copy)} 0 {number(load_ff)}f")
    return lines


def read(path, convert):
    """The bench of a description, and what convert makes of its [deck] table."""
    try:
        with open(path, "rb") as handle:
            settings = tomllib.load(handle)
        bench = swing.Bench(settings)
        if not isinstance(settings.get("deck"), dict):
            raise swing.SwingError(f"{path} has no [deck] table")
        return bench, convert(settings["deck"])
    except OSError as error:
        raise swing.SwingError(f"cannot read the bench description {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise swing.SwingError(f"{path}: {error}") from None
    except KeyError as error:
        raise swing.SwingError(f"{path}: the deck table has no {error.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise swing.SwingError(f"{path}: the deck table is malformed: {error}") from None


def deck(path, command):
    bench, (title, cell, load_ff, edge_ps, step_ps) = read(path, lambda options: (
        str(options["title"]), str(options["cell"]),
        float(options["load_ff"]), float(options["edge_ps"]), float(options["step_ps"])))
    period_ns = bench.period * 1e9
    stop_ns = len(bench.vectors) * period_ns
    names = [name.upper() for name in bench.inputs]
    names = " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)

    lines = [title, f"* Written by {command}, from the vectors and copies of that description.", ""]
    lines.append(f"* complements of {names}, inverted again by each copy's INV_1 drivers")
    lines += [pwl(bench, name, edge_ps * 1e-3) for name in bench.inputs]
    lines += ["VSS vss 0 0", ""]
    lines += TRANSMISSION_GATE
    lines += ["* Every copy has its own supplies: the cell, its loaded drivers, and idle drivers that switch",
              "* with them and load nothing. The energy is cell plus drivers less idle, which keeps the charge",
              "* that the cell takes through its pass inputs.", ""]
    for copy in bench.copies:
        lines += copy_lines(bench, cell, load_ff, copy) + [""]

    columns = []
    for copy in bench.copies:
        columns += [f"v({bench.node(name, copy)})" for name in [*bench.inputs, *bench.outputs]]
        columns += [f"v({bench.node('vdd_' + supply, copy)})" for supply in SUPPLIES]
        columns += [f"i({bench.node('v' + supply, copy)})" for supply in SUPPLIES]
    lines += [".options num_threads=1", "",
              f"* Steps of at most {number(step_ps)} ps. In xx2_swing, steps of at most 5 ps moved the delay and the",
              "* energy by less than 0.2 % against 50 ps and took eight times as long.",
              f".tran 10p {number(stop_ns)}n 0 {number(step_ps)}p", "",
              *control_lines(bench, columns)]
    return "\n".join(lines) + "\n"


def write_deck(program, description, deck_function, arguments=None):
    """Command line of a deck writer: reads the description, writes the deck or says why not."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("bench", help="the bench description (TOML) with its [deck] table")
    parser.add_argument("-o", "--output", help="the deck to write (default: standard output)")
    options = parser.parse_args(arguments)
    command = f"python3 benches/{program}.py {options.bench}"
    try:
        text = deck_function(options.bench, command)
    except swing.SwingError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    if options.output:
        with open(options.output, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)
    return 0


def main(arguments=None):
    return write_deck("swing_deck", "Writes a swing bench's ngspice deck from its description.", deck, arguments)


if __name__ == "__main__":
    sys.exit(main())
