"""Writes the ngspice deck of a carry chain bench of FA18 cells from its description, the one that benches/swing.py reads."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import swing  # noqa: E402
import swing_deck  # noqa: E402

SUPPLIES = ("cell", "drive")


def restore_every(copy):
    """Stages between restoring pairs: none for the plain copy, N for the copy rN."""
    if copy == "":
        return None
    match = re.fullmatch(r"r([1-9][0-9]*)", copy)
    if not match:
        raise swing.SwingError(f"copy '{copy}' is neither the plain chain nor rN, restored every N stages")
    return int(match.group(1))


def restored_after(stages, copy):
    """The stages whose carry goes through two INV_1 before the next stage's CI."""
    every = restore_every(copy)
    if every is None:
        return []
    if every >= stages:
        raise swing.SwingError(f"copy '{copy}' restores every {every} stages, and the chain has only {stages}")
    return [stage for stage in range(every - 1, stages - 1, every)]


def start_levels(bench, stages, copy):
    """Every named node of one chain at the first vector: the inputs and carries from the description, the sums,
    the restoring pairs and the carry out from them."""
    levels = swing_deck.first_levels(bench)
    carry_in = levels["ci"]
    for stage in range(stages):
        levels[f"s{stage}"] = levels[f"a{stage}"] ^ levels[f"b{stage}"] ^ carry_in
        carry_in = levels[f"co{stage}"]
        if stage in restored_after(stages, copy):
            levels[f"r{stage}_n"], levels[f"r{stage}"] = 1 - carry_in, carry_in
    levels["cout_n"], levels["cout"] = 1 - carry_in, carry_in
    return levels


def copy_lines(bench, stages, sum_load_ff, out_load_ff, copy):
    """One chain: A, B and the first CI each from an INV_1, CO into the next CI, two INV_1 on the carry out."""
    suffix = f"_{copy}" if copy else ""
    node = lambda name: bench.node(name, copy)  # noqa: E731
    restored = restored_after(stages, copy)
    label = (f", restored after adder{'s' if len(restored) > 1 else ''} "
             f"{', '.join(str(stage + 1) for stage in restored)}") if restored else ""
    cell = f"vdd_cell{suffix} vss"
    lines = [f"* chain of {stages}{label}"]
    lines += [f"V{supply}{suffix} vdd_{supply}{suffix} 0 {{vdd}}" for supply in SUPPLIES]
    for name in bench.inputs:
        lines.append(f"XD{name.upper()}{suffix} s{name} {node(name)} vdd_drive{suffix} vss inv_1_hv")
    carry_in = node("ci")
    for stage in range(stages):
        lines.append(f"XFA{stage}{suffix} {node(f'a{stage}')} {node(f'b{stage}')} {carry_in} {node(f's{stage}')} "
                     f"{node(f'co{stage}')} {cell} fa18_hv")
        lines.append(f"CS{stage}{suffix} {node(f's{stage}')} 0 {swing_deck.number(sum_load_ff)}f")
        carry_in = node(f"co{stage}")
        if stage in restored:
            lines += [f"XR{stage}A{suffix} {carry_in} {node(f'r{stage}_n')} {cell} inv_1_hv",
                      f"XR{stage}B{suffix} {node(f'r{stage}_n')} {node(f'r{stage}')} {cell} inv_1_hv"]
            carry_in = node(f"r{stage}")
    lines += [f"XOUTA{suffix} {carry_in} {node('cout_n')} {cell} inv_1_hv",
              f"XOUTB{suffix} {node('cout_n')} {node('cout')} {cell} inv_1_hv",
              f"CCOUT{suffix} {node('cout')} 0 {swing_deck.number(out_load_ff)}f"]
    return lines


def deck(path, command, copies=None):
    bench, (title, stages, sum_load_ff, out_load_ff, edge_ps, step_ps) = swing_deck.read(path, lambda options: (
        str(options["title"]), int(options["stages"]), float(options["sum_load_ff"]),
        float(options["out_load_ff"]), float(options["edge_ps"]), float(options["step_ps"])))
    if stages < 2:
        raise swing.SwingError(f"{path}: a chain needs at least two stages, not {stages}")
    wanted = [*(f"a{stage}" for stage in range(stages)), *(f"b{stage}" for stage in range(stages)), "ci"]
    if bench.inputs != wanted:
        raise swing.SwingError(f"{path}: the inputs must be {', '.join(wanted)} for {stages} stages")
    if list(bench.outputs) != [f"co{stage}" for stage in range(stages)]:
        raise swing.SwingError(f"{path}: the outputs must be the {stages} carries co0 to co{stages - 1}, in order")
    copies = bench.copies if copies is None else copies

    lines = swing_deck.source_lines(bench, title, command, edge_ps)
    lines += ["* No wiring is added between the cells. Each cell's own wiring is in its extracted netlist.", "",
              "* Each copy starts from node sets at the first vector, as rca4_carry does, so that the operating",
              "* point does not rest on gmin stepping.", ""]
    for copy in copies:
        lines += copy_lines(bench, stages, sum_load_ff, out_load_ff, copy) + [""]
        lines += ["* start at the first vector",
                  *swing_deck.start_lines(bench, copy, start_levels(bench, stages, copy)), ""]

    columns = []
    for copy in copies:
        columns += [f"v({bench.node(name, copy)})" for name in [*bench.inputs, *bench.outputs]]
        columns += [f"v({bench.node(f'r{stage}', copy)})" for stage in restored_after(stages, copy)]
        columns += [f"v({bench.node('cout', copy)})", f"v({bench.node('vdd_cell', copy)})"]
    lines += swing_deck.transient_lines(bench, columns, step_ps)
    return "\n".join(lines) + "\n"


def main(arguments=None):
    return swing_deck.write_deck("carry_chain_deck", "Writes a carry chain bench's ngspice deck from its description.",
                                 deck, arguments)


if __name__ == "__main__":
    sys.exit(main())
