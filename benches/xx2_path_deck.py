"""Writes the ngspice deck of the xx2_path bench from its description, the one that benches/swing.py reads."""

import itertools
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import swing  # noqa: E402
import swing_deck  # noqa: E402

SUPPLIES = ("cell", "drive")

# The copy's name says which XX2 pin carries the path from one stage to the next.
CHAIN_PINS = {"": "A", "b": "B"}


def chain_pin(copy):
    if copy not in CHAIN_PINS:
        raise swing.SwingError(f"copy '{copy}' is neither the path through the A pins (\"\") "
                               f"nor the path through the B pins (b)")
    return CHAIN_PINS[copy]


def check_description(path, bench, stages):
    """Refuse inputs, outputs or copies that the deck's wiring does not give."""
    if stages < 2:
        raise swing.SwingError(f"{path}: a path needs at least two stages, not {stages}")
    inputs = [f"i{index}" for index in range(stages + 1)]
    if bench.inputs != inputs:
        raise swing.SwingError(f"{path}: the inputs must be {', '.join(inputs)} for {stages} stages")
    outputs = [f"x{stage}" for stage in range(1, stages + 1)] + ["y"]
    if sorted(bench.outputs) != sorted(outputs):
        raise swing.SwingError(f"{path}: the outputs must be {', '.join(outputs)} for {stages} stages")
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, bits))
        wired = {f"x{stage}": sum(bits[:stage + 1]) % 2 for stage in range(1, stages + 1)}
        wired["y"] = 1 - wired[f"x{stages}"]
        for name, level in wired.items():
            if bench.outputs[name](values) != level:
                vector = "".join(str(bit) for bit in bits)
                raise swing.SwingError(f"{path}: {name} = {bench.outputs[name].text} gives "
                                       f"{1 - level} at {vector}, where the path gives {level}")
    for copy in bench.copies:
        chain_pin(copy)


def copy_lines(bench, stages, out_load_ff, copy):
    """One path of XX2 stages, each input from its own INV_1, the last X into an INV_1."""
    suffix = f"_{copy}" if copy else ""
    pin = chain_pin(copy)
    node = lambda name: bench.node(name, copy)  # noqa: E731
    lines = [f"* path through the {pin} pins"]
    lines += [f"V{supply}{suffix} vdd_{supply}{suffix} 0 {{vdd}}" for supply in SUPPLIES]
    for name in bench.inputs:
        lines.append(f"XD{name.upper()}{suffix} s{name} {node(name)} vdd_drive{suffix} vss inv_1_hv")

    cell = f"vdd_cell{suffix} vss"
    for stage in range(1, stages + 1):
        chained = node("i0") if stage == 1 else node(f"x{stage - 1}")
        side = node(f"i{stage}")
        a, b = (chained, side) if pin == "A" else (side, chained)
        lines.append(f"XS{stage}{suffix} {a} {b} {node(f'x{stage}')} {node(f'xn{stage}')} {cell} xx2_hv")
    lines += [f"XR{suffix} {node(f'x{stages}')} {node('y')} {cell} inv_1_hv",
              f"CY{suffix} {node('y')} 0 {swing_deck.number(out_load_ff)}f"]
    return lines


def deck_options(options):
    stages = options["stages"]
    if not isinstance(stages, int) or isinstance(stages, bool):
        raise ValueError(f"stages is {stages!r}, not a whole number")
    return (str(options["title"]), stages, float(options["out_load_ff"]),
            float(options["edge_ps"]), float(options["step_ps"]))


def deck(path, command, copies=None):
    bench, (title, stages, out_load_ff, edge_ps, step_ps) = swing_deck.read(path, deck_options)
    check_description(path, bench, stages)
    copies = bench.copies if copies is None else copies

    lines = swing_deck.source_lines(bench, title, command, edge_ps)
    lines += ["* XN of every stage is left open, as in a parity tree, where only X feeds the next stage.",
              "* No wiring is added between the cells. Each cell's own wiring is in its extracted netlist.", ""]
    for copy in copies:
        lines += copy_lines(bench, stages, out_load_ff, copy) + [""]

    columns = []
    for copy in copies:
        columns += [f"v({bench.node(name, copy)})" for name in [*bench.inputs, *bench.outputs]]
        columns += [f"v({bench.node(f'xn{stage}', copy)})" for stage in range(1, stages + 1)]
        columns += [f"v({bench.node('vdd_cell', copy)})"]
    lines += swing_deck.transient_lines(bench, columns, step_ps)
    return "\n".join(lines) + "\n"


def main(arguments=None):
    return swing_deck.write_deck("xx2_path_deck", "Writes the xx2_path bench's ngspice deck from its description.",
                                 deck, arguments)


if __name__ == "__main__":
    sys.exit(main())
