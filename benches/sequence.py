"""Input sequences that make every ordered transition between distinct vectors exactly once."""

import argparse
import itertools
import sys


class SequenceError(Exception):
    pass


def all_vectors(width):
    if width < 1:
        raise SequenceError(f"a vector needs at least one bit, not {width}")
    return ["".join(bits) for bits in itertools.product("01", repeat=width)]


def completable(unused, here):
    """Whether the unused transitions still form one walk from here: every vector that has one is reachable."""
    reached, pending = {here}, [here]
    while pending:
        for after in unused[pending.pop()]:
            if after not in reached:
                reached.add(after)
                pending.append(after)
    return all(vector in reached for vector, targets in unused.items() if targets)


def eulerian_circuit(width):
    """The lexicographically first closed walk from the all-zero vector over every ordered pair of distinct vectors.

    Each step takes the smallest next vector from which the transitions left over can still be walked."""
    vectors = all_vectors(width)
    unused = {vector: [other for other in vectors if other != vector] for vector in vectors}
    walk = [vectors[0]]
    for _ in range(len(vectors) * (len(vectors) - 1)):
        here = walk[-1]
        for index, after in enumerate(list(unused[here])):
            del unused[here][index]
            if completable(unused, after):
                walk.append(after)
                break
            unused[here].insert(index, after)
        else:
            raise SequenceError(f"no transition out of {here} leaves a walk over the rest")
    return walk


def check(vectors):
    """Refuse a sequence unless it makes every ordered transition between distinct vectors exactly once."""
    if not vectors:
        raise SequenceError("the sequence is empty")
    width = len(vectors[0])
    for vector in vectors:
        if len(vector) != width or set(vector) - {"0", "1"}:
            raise SequenceError(f"vector '{vector}' is not {width} bits")
    every = set(itertools.permutations(all_vectors(width), 2))
    seen = set()
    for before, after in zip(vectors, vectors[1:]):
        if before == after:
            raise SequenceError(f"vector {after} repeats, so it makes no transition")
        if (before, after) in seen:
            raise SequenceError(f"the transition {before} -> {after} occurs twice")
        seen.add((before, after))
    missing = sorted(every - seen)
    if missing:
        shown = ", ".join(f"{before} -> {after}" for before, after in missing[:4])
        raise SequenceError(f"missing {len(missing)} of the {len(every)} transitions: "
                            f"{shown}{' ...' if len(missing) > 4 else ''}")


def toml_lines(vectors, per_line=8):
    rows = [", ".join(f'"{vector}"' for vector in vectors[start:start + per_line])
            for start in range(0, len(vectors), per_line)]
    return ["vectors = ["] + [f"    {row}," for row in rows] + ["]"]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Prints, as a TOML array, the lexicographically first "
                                                 "sequence that makes every ordered transition between "
                                                 "distinct vectors of WIDTH bits once.")
    parser.add_argument("width", type=int)
    options = parser.parse_args(arguments)
    try:
        vectors = eulerian_circuit(options.width)
        check(vectors)
    except SequenceError as error:
        print(f"sequence: {error}", file=sys.stderr)
        return 1
    print("\n".join(toml_lines(vectors)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
