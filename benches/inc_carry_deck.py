"""Writes the ngspice deck of the inc_carry bench from its description, the one that benches/swing.py reads."""

import itertools
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import swing  # noqa: E402
import swing_deck  # noqa: E402

SUPPLIES = ("cell", "drive")


def wired(bits, stages):
    """Every output of the lane for the inputs a0 to a(stages - 1), as the cells are wired."""
    levels = {}
    carry = 1
    for stage in range(stages):
        levels[f"s{stage}"] = bits[stage] ^ carry
        carry &= bits[stage]
        levels[f"co{stage}"] = carry
    levels["cout"] = carry
    return levels


def check_description(path, bench, stages):
    """Refuse inputs, outputs or copies that the deck's wiring does not give."""
    if stages < 2:
        raise swing.SwingError(f"{path}: a lane needs at least two stages, not {stages}")
    inputs = [f"a{stage}" for stage in range(stages)]
    if bench.inputs != inputs:
        raise swing.SwingError(f"{path}: the inputs must be {', '.join(inputs)} for {stages} stages")
    outputs = sorted(wired([0] * stages, stages))
    if sorted(bench.outputs) != outputs:
        raise swing.SwingError(f"{path}: the outputs must be {', '.join(outputs)} for {stages} stages")
    for bits in itertools.product((0, 1), repeat=stages):
        values = dict(zip(inputs, bits))
        for name, level in wired(bits, stages).items():
            if bench.outputs[name](values) != level:
                vector = "".join(str(bit) for bit in bits)
                raise swing.SwingError(f"{path}: {name} = {bench.outputs[name].text} gives "
                                       f"{1 - level} at {vector}, where the lane gives {level}")
    if bench.copies != [""]:
        raise swing.SwingError(f"{path}: the lane has one copy, \"\", not {bench.copies}")


def start_levels(bench, stages):
    """Every named node at the first vector, with the pair that restores the carry out."""
    levels = swing_deck.first_levels(bench)
    levels.update({"hi": 1, "lo": 0, "cout_n": 1 - levels["cout"]})
    return levels


def lane_lines(bench, stages, sum_load_ff, out_load_ff):
    """The lane: each input from its own INV_1, the first B on the tie's HI, each CO into the next B."""
    node = lambda name: bench.node(name, "")  # noqa: E731
    lines = [f"V{supply} vdd_{supply} 0 {{vdd}}" for supply in SUPPLIES]
    for name in bench.inputs:
        lines.append(f"XD{name.upper()} s{name} {node(name)} vdd_drive vss inv_1_hv")

    cell = "vdd_cell vss"
    lines.append(f"XTIE {node('hi')} {node('lo')} {cell} tie_hv")
    carry_in = node("hi")
    for stage in range(stages):
        lines.append(f"XHA{stage} {node(f'a{stage}')} {carry_in} {node(f's{stage}')} {node(f'co{stage}')} "
                     f"{cell} ha_1_hv")
        lines.append(f"CS{stage} {node(f's{stage}')} 0 {swing_deck.number(sum_load_ff)}f")
        carry_in = node(f"co{stage}")
    lines += [f"XOUTA {carry_in} {node('cout_n')} {cell} inv_1_hv",
              f"XOUTB {node('cout_n')} {node('cout')} {cell} inv_1_hv",
              f"CCOUT {node('cout')} 0 {swing_deck.number(out_load_ff)}f"]
    return lines


def deck_options(options):
    stages = options["stages"]
    if not isinstance(stages, int) or isinstance(stages, bool):
        raise ValueError(f"stages is {stages!r}, not a whole number")
    return (str(options["title"]), stages, float(options["sum_load_ff"]), float(options["out_load_ff"]),
            float(options["edge_ps"]), float(options["step_ps"]))


def deck(path, command):
    bench, (title, stages, sum_load_ff, out_load_ff, edge_ps, step_ps) = swing_deck.read(path, deck_options)
    check_description(path, bench, stages)

    lines = swing_deck.source_lines(bench, title, command, edge_ps)
    lines += ["* LO of the tie is left open, as in the block, where no input is tied low.",
              "* No wiring is added between the cells. Each cell's own wiring is in its extracted netlist.", "",
              "* The lane starts from node sets at the first vector, as rca4_carry does, so that the operating",
              "* point does not rest on gmin stepping.", ""]
    lines += lane_lines(bench, stages, sum_load_ff, out_load_ff) + [""]
    lines += ["* start at the first vector", *swing_deck.start_lines(bench, "", start_levels(bench, stages)), ""]

    columns = [f"v({bench.node(name, '')})" for name in [*bench.inputs, *bench.outputs]]
    columns += [f"v({bench.node(name, '')})" for name in ("hi", "lo", "vdd_cell")]
    lines += swing_deck.transient_lines(bench, columns, step_ps)
    return "\n".join(lines) + "\n"


def main(arguments=None):
    return swing_deck.write_deck("inc_carry_deck", "Writes the inc_carry bench's ngspice deck from its description.",
                                 deck, arguments)


if __name__ == "__main__":
    sys.exit(main())
