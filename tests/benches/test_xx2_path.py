"""The xx2_path deck writer: its committed deck, the wiring of both paths, and its refusals."""

import contextlib
import importlib.util
import io
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("xx2_path_deck", os.path.join(ROOT, "benches", "xx2_path_deck.py"))
deck_writer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(deck_writer)
SwingError = deck_writer.swing.SwingError

DESCRIPTION = os.path.join(ROOT, "benches", "xx2_path.toml")
COMMAND = "python3 benches/xx2_path_deck.py benches/xx2_path.toml"


def committed(name):
    with open(os.path.join(ROOT, "benches", name)) as handle:
        return handle.read()


def elements(text):
    return [line for line in text.splitlines() if line.startswith(("X", "C", "V"))]


class Committed(unittest.TestCase):
    def test_deck_is_the_writer_output(self):
        self.assertEqual(deck_writer.deck(DESCRIPTION, COMMAND), committed("xx2_path.sp"))

    def test_deck_names_its_writer_after_the_title(self):
        lines = committed("xx2_path.sp").splitlines()
        self.assertTrue(lines[0].startswith("Three XX2 in series"))
        self.assertEqual(lines[1], f"* Written by {COMMAND}, from the vectors and copies of that description.")

    def test_description_makes_every_transition_of_four_inputs(self):
        bench = deck_writer.swing.Bench.load(DESCRIPTION)
        self.assertEqual(len(bench.vectors), 241)
        self.assertEqual(bench.copies, ["", "b"])
        self.assertEqual({path.name for path in bench.paths}, {"x3_rise_ps", "x3_fall_ps"})


# wiring

class Wiring(unittest.TestCase):
    def test_path_through_the_a_pins(self):
        lines = elements(deck_writer.deck(DESCRIPTION, "test", copies=[""]))
        self.assertEqual([line for line in lines if line.startswith(("XS", "XR", "CY"))], [
            "XS1 i0 i1 x1 xn1 vdd_cell vss xx2_hv",
            "XS2 x1 i2 x2 xn2 vdd_cell vss xx2_hv",
            "XS3 x2 i3 x3 xn3 vdd_cell vss xx2_hv",
            "XR x3 y vdd_cell vss inv_1_hv",
            "CY y 0 10f",
        ])

    def test_path_through_the_b_pins(self):
        lines = elements(deck_writer.deck(DESCRIPTION, "test", copies=["b"]))
        self.assertEqual([line for line in lines if line.startswith(("XS", "XR", "CY"))], [
            "XS1_b i1_b i0_b x1_b xn1_b vdd_cell_b vss xx2_hv",
            "XS2_b i2_b x1_b x2_b xn2_b vdd_cell_b vss xx2_hv",
            "XS3_b i3_b x2_b x3_b xn3_b vdd_cell_b vss xx2_hv",
            "XR_b x3_b y_b vdd_cell_b vss inv_1_hv",
            "CY_b y_b 0 10f",
        ])

    def test_each_input_has_its_own_inv_1_from_the_complement(self):
        for copy, suffix in (("", ""), ("b", "_b")):
            lines = elements(deck_writer.deck(DESCRIPTION, "test", copies=[copy]))
            drivers = [line for line in lines if line.startswith("XD")]
            self.assertEqual(drivers, [f"XDI{index}{suffix} si{index} i{index}{suffix} vdd_drive{suffix} vss inv_1_hv"
                                       for index in range(4)])

    def test_xn_is_left_open(self):
        lines = elements(deck_writer.deck(DESCRIPTION, "test"))
        for node in ("xn1", "xn2", "xn3", "xn1_b", "xn2_b", "xn3_b"):
            self.assertEqual(sum(line.split().count(node) for line in lines), 1, node)

    def test_only_the_output_inv_1_carries_a_load(self):
        loads = [line for line in elements(deck_writer.deck(DESCRIPTION, "test")) if line.startswith("C")]
        self.assertEqual(loads, ["CY y 0 10f", "CY_b y_b 0 10f"])

    def test_both_copies_write_their_columns(self):
        control = deck_writer.deck(DESCRIPTION, "test").split("wrdata ")[1].splitlines()[0].split()
        self.assertEqual(control[0], "xx2_path.txt")
        for node in ("i0", "x3", "y", "vdd_cell", "i0_b", "x3_b", "y_b", "vdd_cell_b"):
            self.assertIn(f"v({node})", control)


# refusals

class Refusals(unittest.TestCase):
    def changed(self, old, new):
        text = committed("xx2_path.toml")
        self.assertIn(old, text)
        with tempfile.NamedTemporaryFile("w", suffix=".toml", delete=False) as handle:
            handle.write(text.replace(old, new, 1))
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def assertRefused(self, old, new, message):
        with self.assertRaisesRegex(SwingError, message):
            deck_writer.deck(self.changed(old, new), "test")

    def test_inputs_out_of_order(self):
        self.assertRefused('inputs = ["i0", "i1"', 'inputs = ["i1", "i0"', "inputs must be i0, i1, i2, i3")

    def test_inputs_for_another_depth(self):
        self.assertRefused("stages = 3", "stages = 2", "inputs must be i0, i1, i2 for 2 stages")

    def test_output_missing(self):
        self.assertRefused('y = "not (i0 ^ i1 ^ i2 ^ i3)"\n', "", "outputs must be x1, x2, x3, y")

    def test_output_renamed(self):
        self.assertRefused('x2 = "i0 ^ i1 ^ i2"', 'xn2 = "i0 ^ i1 ^ i2"', "outputs must be")

    def test_output_function_that_the_wiring_does_not_give(self):
        self.assertRefused('x2 = "i0 ^ i1 ^ i2"', 'x2 = "i0 ^ i2"', "x2 = i0 \\^ i2 gives 0 at 0100")

    def test_output_inverter_that_does_not_invert(self):
        self.assertRefused('y = "not (i0 ^ i1 ^ i2 ^ i3)"', 'y = "i0 ^ i1 ^ i2 ^ i3"', "y = .* gives 0 at 0000")

    def test_unknown_copy(self):
        self.assertRefused('copies = ["", "b"]', 'copies = ["", "tg3"]', "copy 'tg3'")

    def test_single_stage(self):
        self.assertRefused("stages = 3", "stages = 1", "at least two stages")


class BrokenDescriptions(unittest.TestCase):
    def refused(self, text, message):
        with tempfile.NamedTemporaryFile("w", suffix=".toml", delete=False) as handle:
            handle.write(text)
        self.addCleanup(os.remove, handle.name)
        with self.assertRaisesRegex(SwingError, message):
            deck_writer.deck(handle.name, "test")

    def test_missing_description(self):
        with contextlib.redirect_stderr(io.StringIO()) as err:
            self.assertEqual(deck_writer.main([os.path.join(ROOT, "benches", "no_such.toml")]), 1)
        self.assertIn("cannot read", err.getvalue())

    def test_garbled_toml(self):
        self.refused(committed("xx2_path.toml").replace("period_ns = 10", "period_ns = 10 ns"),
                     "Expected newline or end of document")

    def test_truncated_description(self):
        text = committed("xx2_path.toml")
        self.refused(text[:text.index('"0000", "0001"') + 3], "Unterminated string")

    def test_description_without_outputs(self):
        text = committed("xx2_path.toml")
        self.refused(text[:text.index("[outputs]")], "no outputs")

    def test_missing_deck_table(self):
        self.refused(committed("xx2_path.toml").split("[deck]")[0], r"no \[deck\] table")

    def test_missing_deck_key(self):
        self.refused(committed("xx2_path.toml").replace("out_load_ff = 10\n", ""), "deck table has no out_load_ff")

    def test_garbled_deck_values(self):
        for old, new in (("stages = 3", 'stages = "three"'), ("stages = 3", "stages = 3.5"),
                         ("stages = 3", "stages = true"), ("edge_ps = 100", 'edge_ps = "fast"')):
            with self.subTest(new=new):
                self.refused(committed("xx2_path.toml").replace(old, new, 1), "malformed")

    def test_main_reports_a_refusal_and_writes_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            source = os.path.join(folder, "bench.toml")
            with open(source, "w") as handle:
                handle.write(committed("xx2_path.toml").replace('copies = ["", "b"]', 'copies = ["", "c"]'))
            output = os.path.join(folder, "deck.sp")
            with contextlib.redirect_stderr(io.StringIO()) as err:
                self.assertEqual(deck_writer.main([source, "-o", output]), 1)
            self.assertIn("copy 'c'", err.getvalue())
            self.assertFalse(os.path.exists(output))


if __name__ == "__main__":
    unittest.main()
