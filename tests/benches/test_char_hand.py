import contextlib
import dataclasses
import importlib.util
import io
import os
import re
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("char_hand", os.path.join(ROOT, "benches", "char_hand.py"))
hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hand)
psp = hand.psp

THRESHOLDS = {"sg13_hv_nmos": 0.65, "sg13_hv_pmos": 0.67}

LIBERTY = """/* made for these tests */
library (tiny_typ) {
  time_unit : "1ns";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.300;
  nom_temperature : 25.00;
  cell (inv_1_hv) {
    leakage_power () {
      when : "!A";
      value : 0.000394;
    }
    pin (A) {
      direction : input;
      rise_capacitance : 0.006468;
      fall_capacitance : 0.006465;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.050000, 0.150000");
          index_2 ("0.010000, 0.020000");
          values ("0.077, 0.120", \\
                  "0.112, 0.155");
        }
      }
    }
  }
}
"""


def write(test, folder, name, text):
    path = os.path.join(folder, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def library_folder(test, text=LIBERTY, cell="inv_1_hv"):
    folder = tempfile.mkdtemp()
    test.addCleanup(shutil.rmtree, folder)
    write(test, folder, os.path.join("typ", f"{cell}.lib"), text)
    return folder


def schematic(test, text, cell="fa18_hv"):
    folder = tempfile.mkdtemp()
    test.addCleanup(shutil.rmtree, folder)
    return psp.devices(write(test, folder, "cell.spice", text), cell)


# the Liberty reader

class Reader(unittest.TestCase):
    def test_table_entry_and_pin(self):
        liberty = hand.load_liberty("inv_1_hv", library_folder(self))
        self.assertEqual(liberty.table(liberty.timing("Y", "A"), "cell_rise", 0.05, 0.02), 0.120)
        self.assertEqual(liberty.table(liberty.timing("Y", "A"), "cell_rise", 0.15, 0.01), 0.112)
        self.assertEqual(liberty.pin("A").number("fall_capacitance", liberty.path), 0.006465)
        self.assertEqual(liberty.leakage("!A"), 0.000394)
        self.assertEqual(liberty.inputs(), ["A"])

    def test_missing_file(self):
        with self.assertRaisesRegex(hand.HandError, "cannot read"):
            hand.load_liberty("inv_1_hv", library_folder(self, cell="other"))

    def test_truncated_file(self):
        with self.assertRaisesRegex(hand.HandError, "ends inside a group"):
            hand.load_liberty("inv_1_hv", library_folder(self, LIBERTY[:len(LIBERTY) // 2]))

    def test_stray_character(self):
        with self.assertRaisesRegex(hand.HandError, "cannot read"):
            hand.load_liberty("inv_1_hv", library_folder(self, LIBERTY.replace("direction : input;", "direction : input; \\ x")))

    def test_garbled_number(self):
        liberty = hand.load_liberty("inv_1_hv", library_folder(self, LIBERTY.replace("0.120", "0.1x0")))
        with self.assertRaisesRegex(hand.HandError, "other than numbers"):
            liberty.table(liberty.timing("Y", "A"), "cell_rise", 0.05, 0.02)

    def test_garbled_attribute(self):
        liberty = hand.load_liberty("inv_1_hv", library_folder(self, LIBERTY.replace("0.006465", "six")))
        with self.assertRaisesRegex(hand.HandError, "not a number"):
            liberty.pin("A").number("fall_capacitance", liberty.path)

    def test_short_row(self):
        liberty = hand.load_liberty("inv_1_hv", library_folder(self, LIBERTY.replace('"0.112, 0.155"', '"0.112"')))
        with self.assertRaisesRegex(hand.HandError, "does not match its indices"):
            liberty.table(liberty.timing("Y", "A"), "cell_rise", 0.05, 0.02)

    def test_entry_off_the_index(self):
        liberty = hand.load_liberty("inv_1_hv", library_folder(self))
        with self.assertRaisesRegex(hand.HandError, "no index 0.04"):
            liberty.table(liberty.timing("Y", "A"), "cell_rise", 0.05, 0.04)

    def test_missing_table(self):
        liberty = hand.load_liberty("inv_1_hv", library_folder(self))
        with self.assertRaisesRegex(hand.HandError, "0 groups cell_fall"):
            liberty.table(liberty.timing("Y", "A"), "cell_fall", 0.05, 0.02)

    def test_other_units(self):
        for old, new in (('"1ns"', '"1ps"'), ("(1, pf)", "(1, ff)"), ('"1nW"', '"1pW"')):
            with self.subTest(new):
                with self.assertRaisesRegex(hand.HandError, "is not"):
                    hand.load_liberty("inv_1_hv", library_folder(self, LIBERTY.replace(old, new)))

    def test_slow_library(self):
        with self.assertRaisesRegex(hand.HandError, "not at 3.3 V and 25 C"):
            hand.load_liberty("inv_1_hv", library_folder(self, LIBERTY.replace("3.300", "3.000")))


# the pieces of the hand values

class Pieces(unittest.TestCase):
    def test_conditions(self):
        self.assertEqual(hand.levels_of("A & !B & CI", ["A", "B", "CI"]), {"a": 1, "b": 0, "ci": 1})
        for when in ("A & !B", "A & !B & CI & D", "A & A & !B", "A & !!B & CI", "A & & CI", "A | B | CI"):
            with self.subTest(when):
                with self.assertRaises(hand.HandError):
                    hand.levels_of(when, ["A", "B", "CI"])

    def test_charge_counts_an_opposite_swing_twice(self):
        caps = [("a", "vss", 1e-15), ("a", "y", 2e-15), ("a", "x", 4e-15)]
        self.assertAlmostEqual(hand.charge(caps, "a", {"a": 1, "y": -1, "x": 1}), 5e-15)
        self.assertAlmostEqual(hand.charge(caps, "a", {"a": 1, "y": 1, "x": -1}), 9e-15)

    def test_charge_needs_every_swing(self):
        with self.assertRaisesRegex(hand.HandError, "no swing given for x"):
            hand.charge([("a", "x", 1e-15)], "a", {"a": 1})

    def test_pin_capacitance_of_one_nmos(self):
        found = schematic(self, ".subckt inv_1_hv A Y VDD VSS\nXMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1\n.ends\n",
                          "inv_1_hv")
        gate, edge, _ = psp.device_capacitance(found[0], 3.3, hand.EXTRACTED_MODELS)
        caps = hand.capacitors(found, [("a", "y", 1e-16)], THRESHOLDS)
        self.assertAlmostEqual(hand.pin_capacitance(caps), gate * (3.3 - 0.65) / 3.3 + 3 * edge + 2e-16)

    def test_extracted_overlap_is_shorter(self):
        for name, model in psp.MODELS.items():
            self.assertLess(hand.EXTRACTED_MODELS[name]["lov"], model["lov"])
            self.assertEqual(hand.EXTRACTED_MODELS[name]["cfrw"], 0.0)

    def test_delay(self):
        ramp = 0.05e-9 / 0.6
        self.assertAlmostEqual(hand.delay(20e-15, 500e-6, 0.66), 20e-15 * 3.3 / 1e-3 + 0.1 * ramp)
        with self.assertRaisesRegex(hand.HandError, "before the input ramp ends"):
            hand.delay(1e-15, 500e-6, 0.66)

    def test_limits(self):
        for tolerance in (hand.DELAY_TOLERANCE, hand.EDGE_TOLERANCE, hand.PIN_TOLERANCE, hand.ENERGY_TOLERANCE,
                          hand.LEAKAGE_TOLERANCE):
            for ratio, passed in ((1 + tolerance * 0.999, True), (1 + tolerance * 1.001, False),
                                  (1 - tolerance * 0.999, True), (1 - tolerance * 1.001, False), (2.0, False), (0.5, False)):
                with self.subTest(tolerance=tolerance, ratio=ratio):
                    self.assertEqual(hand.Comparison("x", 1.0, ratio, tolerance, "").passed, passed)

    def test_zero_hand_value(self):
        with self.assertRaises(hand.HandError):
            hand.Comparison("x", 0.0, 1.0, 0.35, "").passed


class Switches(unittest.TestCase):
    levels = {"vdd": 1, "vss": 0, "0": 0, "untied_substrate": 0, "a": 1, "b": 0, "y": 1, "x": 1}

    def test_output_charged_by_the_supply(self):
        found = schematic(self, ".subckt fa18_hv A Y VDD VSS\nXMP Y B VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1\n.ends\n")
        self.assertEqual(hand.charging_source(found, self.levels, "y", {"a", "b"}), "supply")

    def test_output_charged_through_a_pass_device(self):
        found = schematic(self, ".subckt fa18_hv A Y VDD VSS\nXMP Y B x VDD sg13_hv_pmos w=1u l=0.5u ng=1\n"
                                "XMQ x B A VDD sg13_hv_pmos w=1u l=0.5u ng=1\n.ends\n")
        self.assertEqual(hand.charging_source(found, self.levels, "y", {"a", "b"}), "inputs")

    def test_output_charged_from_both(self):
        found = schematic(self, ".subckt fa18_hv A Y VDD VSS\nXMP Y B VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1\n"
                                "XMQ Y B A VDD sg13_hv_pmos w=1u l=0.5u ng=1\n.ends\n")
        with self.assertRaisesRegex(hand.HandError, "from the supply and from a"):
            hand.charging_source(found, self.levels, "y", {"a", "b"})

    def test_output_with_no_path(self):
        found = schematic(self, ".subckt fa18_hv A Y VDD VSS\nXMP Y A VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1\n.ends\n")
        with self.assertRaisesRegex(hand.HandError, "nothing to charge it"):
            hand.charging_source(found, self.levels, "y", {"a", "b"})

    def test_output_fighting_ground(self):
        found = schematic(self, ".subckt fa18_hv A Y VDD VSS\nXMP Y B VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1\n"
                                "XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1\n.ends\n")
        with self.assertRaisesRegex(hand.HandError, "joined to vss at 0"):
            hand.charging_source(found, self.levels, "y", {"a", "b"})

    def test_committed_arc_counts_hn_alone(self):
        found = psp.devices(os.path.join(ROOT, "cells", "fa18_hv.spice"), "fa18_hv")
        caps = hand.capacitors(found, [], THRESHOLDS)
        energy, rows = hand.arc_energy(hand.ENERGY_ARC, found, caps)
        rising = [(edge, net, source) for edge, net, source, _ in rows if net != "vdd plates"]
        self.assertEqual(rising, [("rise", "h", "inputs"), ("rise", "s", "inputs"), ("fall", "hn", "supply")])
        plates = sum(value for _, net, _, value in rows if net == "vdd plates")
        self.assertAlmostEqual(plates, 0.0, places=25)
        swings = dict.fromkeys(["b", "ci", "co", "nx", "px"], 0) | {"a": -1, "h": -1, "s": -1, "hn": 1}
        self.assertAlmostEqual(energy, hand.charge(caps, "hn", swings) * 3.3 ** 2, places=20)

    def test_arc_with_an_output_charged_by_the_supply(self):
        arc = hand.Arc(cell="inv_1_hv", inputs=("A",), outputs=("Y", "Z"), input="A", output="Y", when="",
                       functions={"y": "not a", "z": "0"})
        found = schematic(self, ".subckt inv_1_hv A Y VDD VSS\nXMP Y A VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1\n"
                                "XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1\n.ends\n", "inv_1_hv")
        energy, rows = hand.arc_energy(arc, found, [], load=1e-14)
        self.assertIn(("fall", "y", "supply", 1e-14), rows)
        self.assertIn(("fall", "output loads", "subtracted", -2e-14), rows)
        self.assertAlmostEqual(energy, -1e-14 * 3.3 ** 2, places=25)

    def test_empty_condition_needs_no_side_input(self):
        self.assertEqual(hand.levels_of("", []), {})
        with self.assertRaises(hand.HandError):
            hand.levels_of("", ["B"])


# against the committed Liberty

class AgainstLiberty(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.comparisons, cls.rows, cls.figures = hand.check(cls.folder)
        cls.found = {comparison.name: comparison for comparison in cls.comparisons}

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def assert_within(self, *names):
        for name in names:
            comparison = self.found[name]
            with self.subTest(name):
                self.assertTrue(comparison.passed, f"{name}: hand {comparison.hand:.6g}, liberty {comparison.liberty:.6g}, "
                                                   f"ratio {comparison.ratio:.3f}, limit {comparison.tolerance:.0%}")

    def test_inv_1_delay_within_35_percent(self):
        self.assert_within("inv_1_cell_rise", "inv_1_cell_fall", "inv_1_rise_over_fall")

    def test_inv_1_pin_capacitance_within_30_percent(self):
        self.assert_within("inv_1_a_rise_capacitance", "inv_1_a_fall_capacitance")

    def test_fa18_energy_within_35_percent(self):
        self.assert_within("fa18_a_s_energy")

    def test_leakage_within_5_percent(self):
        self.assert_within(*[f"{cell}_leakage_{hand.state_label(when)}" for cell, when in hand.LEAKAGE_STATES])

    def test_swapped_delay_tables_fail(self):
        with open(os.path.join(hand.LIBRARY, "typ", "inv_1_hv.lib")) as handle:
            text = handle.read()
        swapped = text.replace("cell_rise", "cell_held").replace("cell_fall", "cell_rise").replace("cell_held", "cell_fall")
        liberty = hand.load_liberty("inv_1_hv", library_folder(self, swapped))
        caps = hand.capacitors(psp.devices(os.path.join(ROOT, "cells", "inv_1_hv.spice"), "inv_1_hv"),
                               hand.extracted_cell("inv_1_hv")[2], self.figures["vt"])
        found = {comparison.name: comparison for comparison in hand.compare_delay(liberty, self.figures, caps)}
        self.assertFalse(found["inv_1_rise_over_fall"].passed)

    def test_swapped_leakage_states_fail(self):
        inverter = hand.load_liberty("inv_1_hv")
        simulated = self.found["inv_1_hv_leakage_a"].hand
        self.assertFalse(hand.Comparison("swapped", simulated, inverter.leakage("!A"), hand.LEAKAGE_TOLERANCE, "").passed)


class Command(unittest.TestCase):
    def run_main(self, arguments):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = hand.main(arguments)
        return code, out.getvalue(), err.getvalue()

    def test_missing_liberty_fails(self):
        code, _, err = self.run_main(["--lib", library_folder(self, cell="other")])
        self.assertEqual(code, 1)
        self.assertIn("cannot read", err)

    def test_garbled_liberty_fails(self):
        with open(os.path.join(hand.LIBRARY, "typ", "inv_1_hv.lib")) as handle:
            text = handle.read()
        garbled, count = re.subn(r"cell_fall \((delay_\d+x\d+)\) \{", r"cell_fall (\1) ", text)
        self.assertGreater(count, 0)
        folder = library_folder(self, garbled)
        shutil.copy(os.path.join(hand.LIBRARY, "typ", "fa18_hv.lib"), os.path.join(folder, "typ"))
        code, _, err = self.run_main(["--lib", folder])
        self.assertEqual(code, 1)
        self.assertIn("char_hand:", err)

    def test_missing_netlist_fails(self):
        empty = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, empty)
        code, _, err = self.run_main(["--extracted", empty])
        self.assertEqual(code, 1)
        self.assertIn("is missing", err)

    def test_failed_measurement(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        with self.assertRaises(hand.HandError):
            hand.run_ngspice(folder, "No such vector", "V1 a 0 1\nR1 a 0 1k", ["v(b)"])


if __name__ == "__main__":
    unittest.main()
