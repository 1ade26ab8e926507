import os
import tempfile
import unittest

from tests.benches import test_carry

ROOT = test_carry.ROOT
deck_writer = test_carry.load("carry_chain_deck")
swing = deck_writer.swing
DESCRIPTION = os.path.join(ROOT, "benches", "carry8.toml")
COMMAND = "python3 benches/carry_chain_deck.py benches/carry8.toml"


TWO_STAGES = """
data = "wave.txt"
vectors = ["00000", "11000", "11001"]
inputs = ["a0", "a1", "b0", "b1", "ci"]
period_ns = 10
window_ns = 5
supply = "vdd_cell"
[outputs]
co0 = "a0 & b0 | ci & (a0 ^ b0)"
co1 = "a1 & b1 | co0 & (a1 ^ b1)"
[deck]
title = "two stages"
stages = 2
sum_load_ff = 10
out_load_ff = 10
edge_ps = 100
step_ps = 50
"""


def committed_text():
    with open(DESCRIPTION) as handle:
        return handle.read()


def written(text, copies=None):
    with tempfile.NamedTemporaryFile("w", suffix=".toml", delete=False) as handle:
        handle.write(text)
    try:
        return deck_writer.deck(handle.name, "test", copies=copies)
    finally:
        os.unlink(handle.name)


def instance_lines(text):
    """Subcircuit and capacitor lines, below the title line."""
    return [line for line in text.splitlines()[1:] if line.startswith(("X", "C"))]


# description of the 8-stage chain

class Description(unittest.TestCase):
    def test_carries_are_those_of_an_adder(self):
        bench = swing.Bench.load(DESCRIPTION)
        for step, vector in enumerate(bench.vectors):
            a = int(vector[7::-1], 2)
            b = int(vector[15:7:-1], 2)
            carry_in = int(vector[16])
            carries = {}
            for stage in range(8):
                mask = (1 << (stage + 1)) - 1
                carries[f"co{stage}"] = int((a & mask) + (b & mask) + carry_in > mask)
            self.assertEqual(bench.expected(step), carries, vector)

    def test_both_ripples_are_taken_twice(self):
        bench = swing.Bench.load(DESCRIPTION)
        steps = {path.name: path.steps for path in bench.paths}
        self.assertEqual(steps["carry_rise_ps"], [2, 9])
        self.assertEqual(steps["carry_fall_ps"], [3, 8])
        self.assertEqual(steps["carry4_rise_ps"], [2, 9])
        self.assertEqual(steps["carry4_fall_ps"], [3, 8])

    def test_every_a_switches_while_the_carry_in_holds(self):
        bench = swing.Bench.load(DESCRIPTION)
        pairs = list(zip(bench.vectors, bench.vectors[1:]))
        self.assertIn(("0" * 17, "1" * 8 + "0" * 9), pairs)
        self.assertIn(("1" * 17, "0" * 8 + "1" * 9), pairs)


# deck writer

class Deck(unittest.TestCase):
    def test_committed_deck_is_the_writer_output(self):
        with open(os.path.join(ROOT, "benches", "carry8.sp")) as handle:
            committed = handle.read()
        self.assertEqual(deck_writer.deck(DESCRIPTION, COMMAND), committed)

    def test_plain_chain_passes_each_carry_on(self):
        lines = instance_lines(deck_writer.deck(DESCRIPTION, "test", copies=[""]))
        self.assertIn("XDCI sci ci vdd_drive vss inv_1_hv", lines)
        self.assertIn("XFA0 a0 b0 ci s0 co0 vdd_cell vss fa18_hv", lines)
        self.assertIn("XFA4 a4 b4 co3 s4 co4 vdd_cell vss fa18_hv", lines)
        self.assertIn("XOUTA co7 cout_n vdd_cell vss inv_1_hv", lines)
        self.assertEqual(sum(line.endswith("fa18_hv") for line in lines), 8)
        self.assertFalse(any(line.startswith("XR") for line in lines))

    def test_restored_chain_has_two_inv_1_after_the_fourth_adder(self):
        lines = instance_lines(deck_writer.deck(DESCRIPTION, "test", copies=["r4"]))
        self.assertIn("XFA3_r4 a3_r4 b3_r4 co2_r4 s3_r4 co3_r4 vdd_cell_r4 vss fa18_hv", lines)
        self.assertIn("XR3A_r4 co3_r4 r3_n_r4 vdd_cell_r4 vss inv_1_hv", lines)
        self.assertIn("XR3B_r4 r3_n_r4 r3_r4 vdd_cell_r4 vss inv_1_hv", lines)
        self.assertIn("XFA4_r4 a4_r4 b4_r4 r3_r4 s4_r4 co4_r4 vdd_cell_r4 vss fa18_hv", lines)
        self.assertEqual(sum(line.startswith("XR") for line in lines), 2)

    def test_start_sets_every_named_node_of_each_copy(self):
        text = deck_writer.deck(DESCRIPTION, "test")
        for copy in ("", "r4"):
            suffix = f"_{copy}" if copy else ""
            nodes = set()
            for line in instance_lines(text):
                fields = line.split()
                if not fields[0].endswith(suffix) or (not copy and fields[0].endswith("_r4")):
                    continue
                ends = fields[1:-1] if line.startswith("X") else fields[1:2]
                nodes |= {node for node in ends if not node.startswith(("vdd_", "vss", "s")) or
                          node.startswith("s") and node[1:2].isdigit()}
            start = set()
            lines = text.splitlines()
            first = lines.index("* start at the first vector", lines.index(f"* chain of 8{', restored after adder 4' if copy else ''}"))
            for line in lines[first + 1:]:
                if not line.startswith((".nodeset", "+")):
                    break
                start |= {item.split("=")[0][2:-1] for item in line.split()[1:]}
            self.assertEqual(start, nodes, copy)

    def test_start_follows_the_first_vector(self):
        text = written(TWO_STAGES.replace('"00000", "11000"', '"10101", "11000"'), copies=["", "r1"])
        items = {}
        for line in text.splitlines():
            if line.startswith((".nodeset", "+ v(")):
                items.update(item.split("=") for item in line.split()[1:])
        expected = {"a0": 1, "a1": 0, "b0": 1, "b1": 0, "ci": 1, "co0": 1, "co1": 0, "s0": 1, "s1": 1,
                    "cout_n": 1, "cout": 0}
        for name, level in expected.items():
            self.assertEqual(items[f"v({name})"], "{vdd}" if level else "0", name)
            self.assertEqual(items[f"v({name}_r1)"], "{vdd}" if level else "0", name)
        self.assertEqual(items["v(r0_n_r1)"], "0")
        self.assertEqual(items["v(r0_r1)"], "{vdd}")
        self.assertNotIn("v(r0)", items)

    def test_restore_positions(self):
        self.assertEqual(deck_writer.restored_after(8, ""), [])
        self.assertEqual(deck_writer.restored_after(8, "r4"), [3])
        self.assertEqual(deck_writer.restored_after(8, "r2"), [1, 3, 5])
        self.assertEqual(deck_writer.restored_after(8, "r3"), [2, 5])

    def test_restore_just_inside_and_past_the_chain(self):
        self.assertEqual(deck_writer.restored_after(8, "r7"), [6])
        with self.assertRaises(swing.SwingError):
            deck_writer.restored_after(8, "r8")

    def test_garbled_copy_names_are_refused(self):
        for copy in ("r0", "r", "x4", "tg3", "r4 "):
            with self.subTest(copy=copy), self.assertRaises(swing.SwingError):
                deck_writer.restore_every(copy)

    def test_inputs_out_of_order_are_refused(self):
        text = committed_text()
        broken = text.replace('inputs = ["a0", "a1"', 'inputs = ["a1", "a0"')
        self.assertNotEqual(broken, text)
        with self.assertRaises(swing.SwingError):
            written(broken)

    def test_outputs_out_of_order_are_refused(self):
        broken = TWO_STAGES.replace('co0 = "a0 & b0 | ci & (a0 ^ b0)"\nco1 = "a1 & b1 | co0 & (a1 ^ b1)"',
                                    'co1 = "a1 & b1 | (a0 & b0 | ci & (a0 ^ b0)) & (a1 ^ b1)"\n'
                                    'co0 = "a0 & b0 | ci & (a0 ^ b0)"')
        self.assertNotEqual(broken, TWO_STAGES)
        with self.assertRaises(swing.SwingError) as caught:
            written(broken)
        self.assertIn("in order", str(caught.exception))

    def test_two_stages_in_order(self):
        lines = instance_lines(written(TWO_STAGES))
        self.assertIn("XFA1 a1 b1 co0 s1 co1 vdd_cell vss fa18_hv", lines)
        self.assertIn("XOUTA co1 cout_n vdd_cell vss inv_1_hv", lines)

    def test_chain_of_one_is_refused(self):
        text = """
data = "wave.txt"
vectors = ["000", "110"]
inputs = ["a0", "b0", "ci"]
period_ns = 10
window_ns = 5
supply = "vdd_cell"
[outputs]
co0 = "a0 & b0 | ci & (a0 ^ b0)"
[deck]
title = "one stage"
stages = 1
sum_load_ff = 10
out_load_ff = 10
edge_ps = 100
step_ps = 50
"""
        with self.assertRaises(swing.SwingError) as caught:
            written(text)
        self.assertIn("at least two stages", str(caught.exception))

    def test_missing_deck_table_is_refused(self):
        text = committed_text().split("[deck]")[0]
        with self.assertRaises(swing.SwingError):
            written(text)

    def test_garbled_description_is_refused(self):
        with self.assertRaises(swing.SwingError):
            written("vectors = [\n")

    def test_missing_description_is_refused(self):
        with self.assertRaises(swing.SwingError):
            deck_writer.deck(os.path.join(ROOT, "benches", "no_such_chain.toml"), "test")


if __name__ == "__main__":
    unittest.main()
