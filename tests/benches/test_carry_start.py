"""The node sets that start the rca4_carry deck, and the bench on XX2 with one PMOS resized."""

import os
import re
import shutil
import subprocess
import tempfile
import tomllib
import unittest

from tests.benches import test_carry

ROOT = test_carry.ROOT
deck_writer = test_carry.deck_writer
swing_deck = deck_writer.swing_deck
SwingError = deck_writer.swing.SwingError

DESCRIPTION = os.path.join(ROOT, "benches", "rca4_carry.toml")
UDGRID = os.path.join(ROOT, "target", "release", "udgrid")
LIMITS = os.path.join(ROOT, "signoff", "hvadders.limits.toml")
STAGES = 4
GATES = {"": 0, "tg3": 3}

# Each resize names the text it replaces in the symbolic source and in the schematic, and the width that the
# extracted XX2 must then hold.
RESIZES = {
    "xmpc_1u8": {
        "sym": ("VDD B/18 px A/18 XN .", "VDD B/18 px A/36 XN ."),
        "spice": ("XMPC XN A px VDD sg13_hv_pmos w=0.9u ", "XMPC XN A px VDD sg13_hv_pmos w=1.8u "),
        "width": "1.8u",
    },
    "xmpb_0u55": {
        "sym": (". A B/22 X A/22 B", ". A B/11 X A/22 B"),
        "spice": ("XMPB X B A VDD sg13_hv_pmos w=1.1u ", "XMPB X B A VDD sg13_hv_pmos w=0.55u "),
        "width": "0.55u",
    },
}


def read(path):
    with open(path) as handle:
        return handle.read()


def description_with(old, new):
    """A copy of the committed description with one piece of text replaced, written to a file of its own."""
    text = read(DESCRIPTION)
    if text.count(old) != 1:
        raise AssertionError(f"'{old}' is not in the rca4_carry description exactly once")
    with tempfile.NamedTemporaryFile("w", suffix=".toml", delete=False) as handle:
        handle.write(text.replace(old, new))
    return handle.name


def ripple(vector):
    """Every named node of one chain at a vector, added up stage by stage as the block does; each sum is
    inverted once by its restoring INV_1 and again by its port's."""
    bits = [int(bit) for bit in vector]
    a, b, sub = bits[0:STAGES], bits[STAGES:2 * STAGES], bits[2 * STAGES]
    levels = {f"a{stage}": a[stage] for stage in range(STAGES)}
    levels.update({f"b{stage}": b[stage] for stage in range(STAGES)}, sub=sub, sub_buffered=sub)
    carry = sub
    for stage in range(STAGES):
        flipped = b[stage] ^ sub
        total = a[stage] + flipped + carry
        carry = total // 2
        levels.update({f"bx{stage}": flipped, f"bxn{stage}": 1 - flipped,
                       f"s{stage}": total % 2, f"sn{stage}": 1 - total % 2, f"so{stage}": total % 2,
                       f"co{stage}": carry})
    levels.update(cout=carry, cout_n=1 - carry)
    return levels


def expected_start(vector):
    """The node of every copy in the deck and its level, transmission gate chains included."""
    wanted = {}
    for copy, count in GATES.items():
        suffix = f"_{copy}" if copy else ""
        for name, level in ripple(vector).items():
            node = name + suffix
            chained = count if re.fullmatch(r"[ab]\d", name) else 0
            wanted.update({f"{node}_{index}": level for index in range(chained)})
            wanted[node] = level
    return wanted


def statements(text, keyword):
    """The items of every statement of a deck that starts with keyword, continuation lines joined."""
    items, inside = [], False
    for line in text.splitlines():
        if line.startswith(keyword + " "):
            inside = True
            items += line.split()[1:]
        elif inside and line.startswith("+"):
            items += line[1:].split()
        else:
            inside = False
    return items


def node_sets(text):
    found = {}
    for item in statements(text, ".nodeset"):
        match = re.fullmatch(r"v\((\w+)\)=(\{vdd\}|0)", item)
        if not match:
            raise AssertionError(f"'{item}' is no node set at 0 or {{vdd}}")
        if match.group(1) in found:
            raise AssertionError(f"node {match.group(1)} is set twice")
        found[match.group(1)] = 1 if match.group(2) == "{vdd}" else 0
    return found


# start of the deck

class Start(unittest.TestCase):
    def test_committed_deck_starts_at_its_first_vector(self):
        first = swing_deck.swing.Bench.load(DESCRIPTION).vectors[0]
        self.assertEqual(first, "000011110")
        self.assertEqual(node_sets(read(os.path.join(ROOT, "benches", "rca4_carry.sp"))), expected_start(first))

    def test_other_first_vector_flips_inputs_and_carries(self):
        path = description_with('vectors = [\n    "000011110",', 'vectors = [\n    "111100001", "000011110",')
        self.addCleanup(os.unlink, path)
        found = node_sets(deck_writer.deck(path, "test"))
        self.assertEqual(found, expected_start("111100001"))
        before = expected_start("000011110")
        for node in ("a0", "b3_tg3_1", "sub_tg3", "sub_buffered", "co3", "co0_tg3", "cout", "cout_n_tg3"):
            with self.subTest(node=node):
                self.assertNotEqual(found[node], before[node])

    def test_every_node_of_the_chain_is_started_and_no_other(self):
        text = read(os.path.join(ROOT, "benches", "rca4_carry.sp"))
        pins, inside = set(), False
        for line in text.splitlines():
            inside = (inside or line.startswith(".subckt ")) and not line.startswith(".ends")
            if line.startswith("X") and not inside:
                pins.update(line.split()[1:-1])
        sources = {f"s{name}" for name in swing_deck.swing.Bench.load(DESCRIPTION).inputs}
        supplies = {pin for pin in pins if pin.startswith("vdd_") or pin == "vss"}
        self.assertEqual(set(node_sets(text)), pins - sources - supplies)

    def test_only_node_sets_start_the_deck(self):
        text = read(os.path.join(ROOT, "benches", "rca4_carry.sp"))
        self.assertEqual(statements(text, ".ic"), [])
        self.assertEqual(len([line for line in text.splitlines() if line.startswith(".nodeset ")]), len(GATES))


class StartLines(unittest.TestCase):
    def setUp(self):
        self.bench = swing_deck.swing.Bench.load(DESCRIPTION)

    def test_levels_of_the_first_vector(self):
        levels = swing_deck.first_levels(self.bench)
        self.assertEqual(levels, {**{f"a{stage}": 0 for stage in range(STAGES)},
                                  **{f"b{stage}": 1 for stage in range(STAGES)},
                                  "sub": 0, **{f"co{stage}": 0 for stage in range(STAGES)}})

    def test_one_is_vdd_and_zero_is_ground(self):
        lines = swing_deck.start_lines(self.bench, "", {"a0": 1, "b0": 0})
        self.assertEqual(lines, [".nodeset v(a0)={vdd} v(b0)=0"])

    def test_copy_and_gates_name_the_chain(self):
        lines = swing_deck.start_lines(self.bench, "tg3", {"a0": 0, "sub": 1, "co0": 1}, {"a0": 2}, ".ic")
        self.assertEqual(lines, [".ic v(a0_tg3_0)=0 v(a0_tg3_1)=0 v(a0_tg3)=0 v(sub_tg3)={vdd} v(co0_tg3)={vdd}"])

    def test_long_start_continues_six_to_a_line(self):
        lines = swing_deck.start_lines(self.bench, "", {f"co{stage}": stage % 2 for stage in range(STAGES)} | {
            f"a{stage}": 1 for stage in range(STAGES)})
        self.assertEqual(lines, [".nodeset v(co0)=0 v(co1)={vdd} v(co2)=0 v(co3)={vdd} v(a0)={vdd} v(a1)={vdd}",
                                 "+ v(a2)={vdd} v(a3)={vdd}"])

    def test_levels_other_than_zero_and_one_are_refused(self):
        for level in (2, -1, "1", 0.5, None):
            with self.subTest(level=level), self.assertRaises(SwingError):
                swing_deck.start_lines(self.bench, "", {"a0": 0, "co0": level})

    def test_bad_node_names_are_refused(self):
        for name in ("", "0a", "a0 b0", "v(a0)", 3):
            with self.subTest(name=name), self.assertRaises(SwingError):
                swing_deck.start_lines(self.bench, "", {name: 1})

    def test_bad_gates_are_refused(self):
        for gates in ({"co0": 3}, {"a1": 3}, {"a0": -1}, {"a0": 1.5}):
            with self.subTest(gates=gates), self.assertRaises(SwingError):
                swing_deck.start_lines(self.bench, "tg3", {"a0": 0, "co0": 0}, gates)

    def test_empty_start_and_other_statements_are_refused(self):
        with self.assertRaises(SwingError):
            swing_deck.start_lines(self.bench, "", {})
        with self.assertRaises(SwingError):
            swing_deck.start_lines(self.bench, "", {"a0": 0}, keyword=".options")

    def test_garbled_descriptions_are_refused(self):
        cases = (('"000011110", "000000001"', '"00001111", "000000001"'),
                 ('"000011110", "000000001"', '"00001111x", "000000001"'),
                 ('co0 = "a0 & (b0 ^ sub)', 'co0 = "a0 & (b0 ^ sup)'),
                 ("[outputs]\nco0", "[outputs]\nc0"))
        for old, new in cases:
            with self.subTest(new=new):
                path = description_with(old, new)
                self.addCleanup(os.unlink, path)
                with self.assertRaises(SwingError):
                    deck_writer.deck(path, "test")


# the bench on resized cells

class Resizes(unittest.TestCase):
    def test_each_resize_matches_the_cell_exactly_once(self):
        for name, resize in RESIZES.items():
            for kind in ("sym", "spice"):
                with self.subTest(case=name, source=kind):
                    self.assertEqual(read(os.path.join(ROOT, "cells", f"xx2_hv.{kind}")).count(resize[kind][0]), 1)


def carry_limits():
    """The figures and bounds of the specification's rows carry_low and carry_high."""
    with open(LIMITS, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    low, high = rows["carry_low"], rows["carry_high"]
    return (low["figure"].split(".")[1], low["max"]), (high["figure"].split(".")[1], high["min"])


def limit_misses(figures):
    (low, most), (high, least) = carry_limits()
    misses = [f"{name} is not printed" for name in (low, high) if name not in figures]
    if low in figures and not figures[low] <= most:
        misses.append(f"{low} = {figures[low]} is above {most}")
    if high in figures and not figures[high] >= least:
        misses.append(f"{high} = {figures[high]} is below {least}")
    return misses


class Limits(unittest.TestCase):
    def test_limits_are_the_specification_rows(self):
        self.assertEqual(carry_limits(), (("low_max_pct", 5), ("high_min_pct", 95)))

    def test_levels_on_the_limits_pass(self):
        self.assertEqual(limit_misses({"low_max_pct": 5.0, "high_min_pct": 95.0}), [])

    def test_levels_just_past_the_limits_fail(self):
        self.assertEqual(len(limit_misses({"low_max_pct": 5.001, "high_min_pct": 95.0})), 1)
        self.assertEqual(len(limit_misses({"low_max_pct": 5.0, "high_min_pct": 94.999})), 1)
        self.assertEqual(len(limit_misses({"low_max_pct": 5.001, "high_min_pct": 94.999})), 2)

    def test_missing_or_unreadable_levels_fail(self):
        self.assertEqual(len(limit_misses({"high_min_pct": 99.0})), 1)
        self.assertEqual(len(limit_misses({})), 2)
        self.assertEqual(len(limit_misses({"low_max_pct": float("nan"), "high_min_pct": float("nan")})), 2)


def run(command, folder, **options):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, **options)
    if result.returncode != 0:
        raise AssertionError(f"{' '.join(command)} failed in {folder}:\n{result.stdout}{result.stderr}")
    return result


class ResizedRun:
    """A scratch copy of the project under build/ with one PMOS of XX2 resized in both sources, its GDS drawn
    by the project's udgrid, and signoff's run of rca4_carry at typ on it."""

    case = None
    corner = "typ"

    @classmethod
    def setUpClass(cls):
        resize = RESIZES[cls.case]
        if shutil.which("signoff") is None:
            raise AssertionError("signoff is not on PATH")
        if not os.access(UDGRID, os.X_OK):
            raise AssertionError(f"{UDGRID} is missing, build it with make all")

        cls.folder = os.path.join(ROOT, "build", "carry_start", cls.case)
        shutil.rmtree(cls.folder, ignore_errors=True)
        listing = run(["git", "ls-files", "-z"], ROOT)
        for path in filter(None, listing.stdout.split("\0")):
            os.makedirs(os.path.join(cls.folder, os.path.dirname(path)), exist_ok=True)
            shutil.copy2(os.path.join(ROOT, path), os.path.join(cls.folder, path))

        for kind in ("sym", "spice"):
            path = os.path.join(cls.folder, "cells", f"xx2_hv.{kind}")
            old, new = resize[kind]
            text = read(path)
            if text.count(old) != 1:
                raise AssertionError(f"'{old}' is not in cells/xx2_hv.{kind} exactly once")
            with open(path, "w") as handle:
                handle.write(text.replace(old, new))

        os.makedirs(os.path.join(cls.folder, "build", "gds"))
        for source in sorted(os.listdir(os.path.join(cls.folder, "cells"))):
            if source.endswith(".sym"):
                cell = source[:-4]
                run([UDGRID, "cell", f"cells/{source}", "--rules", "rules/hv.toml", "-o", f"build/gds/{cell}.gds"],
                    cls.folder)

        # One thread for ngspice, as the deck and signoff's own settings also ask.
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        cls.out = os.path.join("build", "sim")
        cls.result = subprocess.run(["signoff", "sim", "signoff/hvadders.toml", "rca4_carry", "--corner", cls.corner,
                                     "--out", cls.out], cwd=cls.folder, env=environment, capture_output=True,
                                    text=True, timeout=1800)
        cls.figures = {}
        for line in cls.result.stdout.splitlines():
            if line.startswith(f"rca4_carry {cls.corner}: "):
                for item in line.split(": ", 1)[1].split(", "):
                    match = re.fullmatch(r"(\w+)=([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", item)
                    if match:
                        cls.figures[match.group(1)] = float(match.group(2))

    def report(self):
        return f"signoff sim in {self.folder}:\n{self.result.stdout}{self.result.stderr}"

    def test_run_completes(self):
        self.assertEqual(self.result.returncode, 0, self.report())

    def test_carry_figures_are_printed(self):
        for name in ("low_max_pct", "high_min_pct", "carry_rise_ps", "carry_fall_ps",
                     "tg3_low_max_pct", "tg3_high_min_pct", "tg3_carry_rise_ps", "tg3_carry_fall_ps"):
            with self.subTest(figure=name):
                self.assertIsInstance(self.figures.get(name), float, self.report())

    def test_carries_hold_the_swing_limits(self):
        self.assertEqual(limit_misses(self.figures), [], self.report())

    def test_simulated_xx2_holds_the_resize(self):
        path = os.path.join(self.folder, self.out, "spec", "rca4_carry", self.corner, "cells.spice")
        self.assertTrue(os.path.isfile(path), f"no extracted netlists at {path}\n{self.report()}")
        cell = re.search(r"^\.subckt xx2_hv .*?^\.ends", read(path), re.M | re.S)
        self.assertIsNotNone(cell, f"{path} has no xx2_hv")
        widths = re.findall(r"sg13_hv_pmos .*?\bw=(\S+)", cell.group(0))
        self.assertIn(RESIZES[self.case]["width"], widths)


class XmpcWide(ResizedRun, unittest.TestCase):
    """XMPC, XNOR's series PMOS on A, at 1.8 um instead of 0.9 um."""

    case = "xmpc_1u8"


class XmpbNarrow(ResizedRun, unittest.TestCase):
    """XMPB, XOR's pass PMOS from A gated by B, at 0.55 um instead of 1.1 um."""

    case = "xmpb_0u55"


if __name__ == "__main__":
    unittest.main()
