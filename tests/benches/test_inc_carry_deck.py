"""The inc_carry deck writer: its committed deck, the lane's wiring, its start and its refusals."""

import importlib.util
import os
import re
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("inc_carry_deck", os.path.join(ROOT, "benches", "inc_carry_deck.py"))
deck_writer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(deck_writer)
SwingError = deck_writer.swing.SwingError

DESCRIPTION = os.path.join(ROOT, "benches", "inc_carry.toml")
COMMAND = "python3 benches/inc_carry_deck.py benches/inc_carry.toml"


def committed(name):
    with open(os.path.join(ROOT, "benches", name)) as handle:
        return handle.read()


def elements(text):
    return [line for line in text.splitlines() if line.startswith(("X", "C", "V"))]


def changed(replace):
    """A copy of the description with one edit, written to a temporary file."""
    text = committed("inc_carry.toml")
    edited = replace(text)
    if edited == text:
        raise AssertionError("the edit changed nothing")
    handle = tempfile.NamedTemporaryFile("w", suffix=".toml", delete=False)
    handle.write(edited)
    handle.close()
    return handle.name


class Committed(unittest.TestCase):
    def test_deck_is_the_writer_output(self):
        self.assertEqual(deck_writer.deck(DESCRIPTION, COMMAND), committed("inc_carry.sp"))

    def test_description_makes_every_transition_of_four_inputs(self):
        bench = deck_writer.swing.Bench.load(DESCRIPTION)
        self.assertEqual(len(bench.vectors), 241)
        self.assertEqual(bench.copies, [""])
        self.assertEqual({path.name for path in bench.paths}, {"carry_rise_ps", "carry_fall_ps"})


class Wiring(unittest.TestCase):
    def test_the_lane_ripples_from_the_tie(self):
        lines = elements(deck_writer.deck(DESCRIPTION, "test"))
        self.assertEqual([line for line in lines if line.startswith(("XT", "XHA", "XOUT"))], [
            "XTIE hi lo vdd_cell vss tie_hv",
            "XHA0 a0 hi s0 co0 vdd_cell vss ha_1_hv",
            "XHA1 a1 co0 s1 co1 vdd_cell vss ha_1_hv",
            "XHA2 a2 co1 s2 co2 vdd_cell vss ha_1_hv",
            "XHA3 a3 co2 s3 co3 vdd_cell vss ha_1_hv",
            "XOUTA co3 cout_n vdd_cell vss inv_1_hv",
            "XOUTB cout_n cout vdd_cell vss inv_1_hv",
        ])

    def test_loads_and_drivers(self):
        lines = elements(deck_writer.deck(DESCRIPTION, "test"))
        self.assertEqual([line for line in lines if line.startswith("C")],
                         ["CS0 s0 0 10f", "CS1 s1 0 10f", "CS2 s2 0 10f", "CS3 s3 0 10f", "CCOUT cout 0 10f"])
        self.assertEqual([line for line in lines if line.startswith("XD")],
                         [f"XDA{index} sa{index} a{index} vdd_drive vss inv_1_hv" for index in range(4)])

    def test_lo_is_left_open(self):
        lines = elements(deck_writer.deck(DESCRIPTION, "test"))
        self.assertEqual(sum(line.split().count("lo") for line in lines), 1)

    def test_wired_levels_by_hand(self):
        # A = 0111 (a0 = 1, a1 = 1, a2 = 1, a3 = 0) plus one is 1000
        levels = deck_writer.wired([1, 1, 1, 0], 4)
        self.assertEqual([levels[f"s{stage}"] for stage in range(4)], [0, 0, 0, 1])
        self.assertEqual([levels[f"co{stage}"] for stage in range(4)], [1, 1, 1, 0])
        self.assertEqual(levels["cout"], 0)
        self.assertEqual(deck_writer.wired([1, 1, 1, 1], 4)["cout"], 1)

    def test_start_sets_every_named_node(self):
        text = deck_writer.deck(DESCRIPTION, "test")
        start = " ".join(line.lstrip("+ ").replace(".nodeset ", "") for line in text.splitlines()
                         if line.startswith((".nodeset", "+ v(")))
        levels = dict(re.findall(r"v\((\w+)\)=(\S+)", start))
        self.assertEqual(levels["hi"], "{vdd}")
        self.assertEqual(levels["lo"], "0")
        self.assertEqual(levels["s0"], "{vdd}")
        self.assertEqual(levels["cout_n"], "{vdd}")
        self.assertEqual({levels[f"co{stage}"] for stage in range(4)}, {"0"})


class Refusals(unittest.TestCase):
    def refused(self, replace):
        path = changed(replace)
        self.addCleanup(os.remove, path)
        with self.assertRaises(SwingError):
            deck_writer.deck(path, "test")

    def test_a_wrong_function_is_refused(self):
        self.refused(lambda text: text.replace('co2 = "a0 & a1 & a2"', 'co2 = "a0 & a1 | a2"'))

    def test_a_missing_output_is_refused(self):
        self.refused(lambda text: text.replace('s3 = "a3 ^ (a0 & a1 & a2)"\n', ""))

    def test_other_inputs_are_refused(self):
        self.refused(lambda text: text.replace('inputs = ["a0", "a1", "a2", "a3"]', 'inputs = ["a1", "a0", "a2", "a3"]'))

    def test_a_second_copy_is_refused(self):
        self.refused(lambda text: text.replace('copies = [""]', 'copies = ["", "tg3"]'))

    def test_one_stage_is_refused(self):
        self.refused(lambda text: text.replace("stages = 4", "stages = 1"))

    def test_a_missing_description_is_refused(self):
        with self.assertRaises(SwingError):
            deck_writer.deck("/nonexistent/inc_carry.toml", "test")


if __name__ == "__main__":
    unittest.main()
