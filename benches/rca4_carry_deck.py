"""Writes the ngspice deck of the rca4_carry bench from its description, the one that benches/swing.py reads."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import swing  # noqa: E402
import swing_deck  # noqa: E402

SUPPLIES = ("cell", "drive")

# the block's drivers of SUB's loads and of the carry out port
SUB_BUFFER = "buf_4_hv"
CARRY_OUT_DRIVER = "inv_4_hv"
# the block's restoring inverter of each sum and the inverter that drives its port
SUM_RESTORE = "inv_1_hv"
SUM_DRIVER = "inv_1_hv"


def driver_lines(bench, name, copy, count):
    """INV_1 from the source's complement, then count transmission gates, ending on the input's own node."""
    suffix = f"_{copy}" if copy else ""
    nodes = swing_deck.chain(bench, name, copy, count)
    lines = [f"XD{name.upper()}{suffix} s{name} {nodes[0]} vdd_drive{suffix} vss inv_1_hv"]
    for level in range(1, count + 1):
        lines.append(f"XT{name.upper()}{level}{suffix} {nodes[level - 1]} {nodes[level]} vdd_drive{suffix} vss tg_on")
    return lines


def start_levels(bench, stages):
    """Every named node of a chain at the first vector. The inputs and carries come from the description, the
    buffered SUB, XX2 outputs, sums, the sums' inverters and the restored carry out follow from them."""
    levels = swing_deck.first_levels(bench)
    levels["sub_buffered"] = levels["sub"]
    for stage in range(stages):
        carry_in = levels["sub"] if stage == 0 else levels[f"co{stage - 1}"]
        levels[f"bx{stage}"] = levels[f"b{stage}"] ^ levels["sub"]
        levels[f"bxn{stage}"] = 1 - levels[f"bx{stage}"]
        levels[f"s{stage}"] = levels[f"a{stage}"] ^ levels[f"bx{stage}"] ^ carry_in
        levels[f"sn{stage}"], levels[f"so{stage}"] = 1 - levels[f"s{stage}"], levels[f"s{stage}"]
    last = levels[f"co{stages - 1}"]
    levels["cout_n"], levels["cout"] = 1 - last, last
    return levels


def start_lines(bench, stages, copy):
    """Node sets of one copy at the first vector. SUB has no transmission gates in any copy."""
    count = swing_deck.levels(copy)
    gates = {name: count for name in bench.inputs if name != "sub"}
    return swing_deck.start_lines(bench, copy, start_levels(bench, stages), gates, ".nodeset")


def copy_lines(bench, stages, sum_load_ff, out_load_ff, copy):
    """One chain as the block builds it: BUF_4 takes SUB to the four XX2, which form B ^ SUB, and to the first
    carry in, two INV_1 restore each sum and drive its port load, and INV_1 and INV_4 restore the carry out."""
    suffix = f"_{copy}" if copy else ""
    count = swing_deck.levels(copy)
    node = lambda name: bench.node(name, copy)  # noqa: E731
    label = f", A and B behind {count} transmission gate level{'s' if count > 1 else ''}" if count else ""
    lines = [f"* block drive{label}"]
    lines += [f"V{supply}{suffix} vdd_{supply}{suffix} 0 {{vdd}}" for supply in SUPPLIES]
    for stage in range(stages):
        lines += driver_lines(bench, f"a{stage}", copy, count)
        lines += driver_lines(bench, f"b{stage}", copy, count)
    lines += driver_lines(bench, "sub", copy, 0)
    cell = f"vdd_cell{suffix} vss"
    lines.append(f"XBSUB{suffix} {node('sub')} {node('sub_buffered')} {cell} {SUB_BUFFER}")
    for stage in range(stages):
        carry_in = node("sub_buffered") if stage == 0 else node(f"co{stage - 1}")
        lines.append(f"XOR{stage}{suffix} {node(f'b{stage}')} {node('sub_buffered')} {node(f'bx{stage}')} "
                     f"{node(f'bxn{stage}')} {cell} xx2_hv")
        lines.append(f"XFA{stage}{suffix} {node(f'a{stage}')} {node(f'bx{stage}')} {carry_in} {node(f's{stage}')} "
                     f"{node(f'co{stage}')} {cell} fa18_hv")
        lines.append(f"XSR{stage}{suffix} {node(f's{stage}')} {node(f'sn{stage}')} {cell} {SUM_RESTORE}")
        lines.append(f"XSD{stage}{suffix} {node(f'sn{stage}')} {node(f'so{stage}')} {cell} {SUM_DRIVER}")
        lines.append(f"CS{stage}{suffix} {node(f'so{stage}')} 0 {swing_deck.number(sum_load_ff)}f")
    last = node(f"co{stages - 1}")
    lines += [f"XR0{suffix} {last} {node('cout_n')} {cell} inv_1_hv",
              f"XR1{suffix} {node('cout_n')} {node('cout')} {cell} {CARRY_OUT_DRIVER}",
              f"CCOUT{suffix} {node('cout')} 0 {swing_deck.number(out_load_ff)}f"]
    return lines


def deck(path, command, copies=None):
    bench, (title, stages, sum_load_ff, out_load_ff, edge_ps, step_ps) = swing_deck.read(path, lambda options: (
        str(options["title"]), int(options["stages"]), float(options["sum_load_ff"]),
        float(options["out_load_ff"]), float(options["edge_ps"]), float(options["step_ps"])))
    wanted = [*(f"a{stage}" for stage in range(stages)), *(f"b{stage}" for stage in range(stages)), "sub"]
    if bench.inputs != wanted:
        raise swing.SwingError(f"{path}: the inputs must be {', '.join(wanted)} for {stages} stages")
    if sorted(bench.outputs) != sorted(f"co{stage}" for stage in range(stages)):
        raise swing.SwingError(f"{path}: the outputs must be the {stages} carries co0 to co{stages - 1}")
    copies = bench.copies if copies is None else copies

    lines = swing_deck.source_lines(bench, title, command, edge_ps)
    lines += swing_deck.TRANSMISSION_GATE
    lines += ["* No wiring is added between the cells. Each cell's own wiring is in its extracted netlist,",
              "* and the wires of the routed block are left out.", "",
              "* Each copy starts from node sets at the first vector, because without them some legal",
              "* XX2 sizes failed the operating point.",
              "* .ic gave equal figures, but a node set only seeds the solver and holds no node.", ""]
    for copy in copies:
        lines += copy_lines(bench, stages, sum_load_ff, out_load_ff, copy) + [""]
        lines += ["* start at the first vector", *start_lines(bench, stages, copy), ""]

    columns = []
    for copy in copies:
        columns += [f"v({bench.node(name, copy)})" for name in [*bench.inputs, *bench.outputs]]
        columns.append(f"v({bench.node('sub_buffered', copy)})")
        columns += [f"v({bench.node(f'bx{stage}', copy)})" for stage in range(stages)]
        columns += [f"v({bench.node('cout', copy)})", f"v({bench.node('vdd_cell', copy)})"]
    lines += swing_deck.transient_lines(bench, columns, step_ps)
    return "\n".join(lines) + "\n"


def main(arguments=None):
    return swing_deck.write_deck("rca4_carry_deck", "Writes the rca4_carry bench's ngspice deck from its description.",
                                 deck, arguments)


if __name__ == "__main__":
    sys.exit(main())
