"""The vectors of the add_block bench: every change of one input port of the block that changes every carry of
its chain of full adders, in both directions.

Each such change is a pair of vectors; the sequence visits the pairs in order of their first vector, as first,
second, first, so both directions of a pair are judged, and the change from one pair to the next is judged
as well. Vectors give the block's input ports in the order of the Verilog, one bit each.

    python3 benches/ripple_vectors.py block/rca4/rca4.v               prints the vectors as a TOML array
    python3 benches/ripple_vectors.py block/rca4/rca4.v --check FILE  fails unless FILE's vectors are those
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import inc_block_deck  # noqa: E402
import swing  # noqa: E402

ADDER = "fa18_hv"


def chain(block, cell=ADDER):
    """The carry outs of the block's full adders, from the one whose carry in comes from outside the chain."""
    adders = {name: pins for name, kind, pins in block.instances if kind == cell}
    if not adders:
        raise swing.SwingError(f"module {block.name} has no {cell}")
    outs = {pins["CO"]: name for name, pins in adders.items()}
    firsts = [name for name, pins in adders.items() if pins["CI"] not in outs]
    if len(firsts) != 1:
        raise swing.SwingError(f"module {block.name}: the {cell} instances do not make one chain")
    carries, name = [], firsts[0]
    while name is not None:
        carries.append(adders[name]["CO"])
        name = next((other for other, pins in adders.items() if pins["CI"] == carries[-1]), None)
    if len(carries) != len(adders):
        raise swing.SwingError(f"module {block.name}: the {cell} instances do not make one chain")
    return carries


def pairs(block):
    """Every unordered pair of input vectors, one input apart, between which every carry of the chain changes."""
    carries = chain(block)
    count = len(block.inputs)
    found = set()
    for number in range(2 ** count):
        first = [(number >> (count - 1 - place)) & 1 for place in range(count)]
        before = block.levels(dict(zip(block.inputs, first)))
        for place in range(count):
            second = list(first)
            second[place] ^= 1
            after = block.levels(dict(zip(block.inputs, second)))
            if all(before[net] != after[net] for net in carries):
                found.add(tuple(sorted(("".join(map(str, first)), "".join(map(str, second))))))
    if not found:
        raise swing.SwingError(f"module {block.name}: no change of one input changes every carry")
    return sorted(found)


def vectors(block):
    sequence = []
    for first, second in pairs(block):
        for vector in (first, second, first):
            if not sequence or sequence[-1] != vector:
                sequence.append(vector)
    return sequence


def toml_array(sequence, per_line=6):
    rows = [", ".join(f'"{vector}"' for vector in sequence[start:start + per_line])
            for start in range(0, len(sequence), per_line)]
    return "vectors = [\n" + "".join(f"    {row},\n" for row in rows) + "]\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="The add_block bench's vectors: every one-input change that "
                                                 "changes every carry of the block's adder chain, both ways.")
    parser.add_argument("verilog", help="the block's Verilog")
    parser.add_argument("--check", metavar="FILE", help="a bench description whose vectors must be these")
    options = parser.parse_args(arguments)
    try:
        sequence = vectors(inc_block_deck.Block(options.verilog))
        if options.check:
            given = inc_block_deck.read_table(options.check, lambda data: data["vectors"], "has no vectors")
            if given != sequence:
                raise swing.SwingError(f"the vectors of {options.check} are not those of {options.verilog}; "
                                       f"write them again with python3 benches/ripple_vectors.py {options.verilog}")
        else:
            sys.stdout.write(toml_array(sequence))
    except swing.SwingError as error:
        print(f"ripple_vectors: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
