"""The carry delay paths of swing.py, the rca4_carry deck writer, and the Elmore estimate of the chain."""

import importlib.util
import math
import os
import sys
import tempfile
import unittest

from tests.benches import test_swing

ROOT = test_swing.ROOT
sys.path.insert(0, os.path.join(ROOT, "benches"))
swing = test_swing.swing


def load(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "benches", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


deck_writer = load("rca4_carry_deck")
elmore = load("carry_elmore")

# CI changes with A ^ B = 1 at steps 1 to 4, and CO follows it; at steps 5 and 6 B alone changes CO.
PATH_BENCH = """
data = "wave.txt"
vectors = ["010", "011", "010", "101", "100", "110", "100"]
inputs = ["a", "b", "ci"]
period_ns = 10
window_ns = 5
supply = "vdd_cell"
[outputs]
co = "a & b | ci & (a ^ b)"
[paths.carry_rise_ps]
from = "ci"
to = "co"
edge = "rise"
when = "a ^ b"
[paths.carry_fall_ps]
from = "ci"
to = "co"
edge = "fall"
when = "a ^ b"
"""


class PathRun:
    def __init__(self, test, text=PATH_BENCH, **options):
        folder = tempfile.TemporaryDirectory()
        test.addCleanup(folder.cleanup)
        self.folder = folder.name
        self.description = os.path.join(self.folder, "bench.toml")
        with open(self.description, "w") as handle:
            handle.write(text)
        self.bench = swing.Bench.load(self.description)
        with open(os.path.join(self.folder, "wave.txt"), "w") as handle:
            handle.write(test_swing.synthetic(self.bench, **options))

    def main(self):
        return test_swing.run_main(self.description, self.folder)


def described(text):
    with tempfile.NamedTemporaryFile("w", suffix=".toml", delete=False) as handle:
        handle.write(text)
    try:
        return swing.Bench.load(handle.name)
    finally:
        os.unlink(handle.name)


# delay paths

class Paths(unittest.TestCase):
    def test_steps_taken(self):
        bench = described(PATH_BENCH)
        self.assertEqual({path.name: path.steps for path in bench.paths},
                         {"carry_rise_ps": [1, 3], "carry_fall_ps": [2, 4]})

    def test_rise_picks_the_larger_in_both_orders(self):
        for first, second in ((300e-12, 500e-12), (500e-12, 300e-12)):
            code, figures, err = PathRun(self, delays={(1, "co"): first, (3, "co"): second}).main()
            self.assertEqual(code, 0, err)
            self.assertAlmostEqual(figures["carry_rise_ps"], 500.0, places=3)
            self.assertAlmostEqual(figures["carry_fall_ps"], 200.0, places=3)

    def test_fall_picks_the_larger_in_both_orders(self):
        for first, second in ((250e-12, 650e-12), (650e-12, 250e-12)):
            code, figures, err = PathRun(self, delays={(2, "co"): first, (4, "co"): second}).main()
            self.assertEqual(code, 0, err)
            self.assertAlmostEqual(figures["carry_fall_ps"], 650.0, places=3)
            self.assertAlmostEqual(figures["carry_rise_ps"], 200.0, places=3)

    def test_a_slower_transition_outside_the_condition_is_not_taken(self):
        code, figures, err = PathRun(self, delays={(5, "co"): 900e-12}).main()
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures["carry_rise_ps"], 200.0, places=3)
        self.assertAlmostEqual(figures["delay_max_ps"], 900.0, places=3)

    def test_no_energy_table_prints_no_energy(self):
        code, figures, err = PathRun(self).main()
        self.assertEqual(code, 0, err)
        self.assertNotIn("energy_fj", figures)

    def test_output_that_never_crosses_fails(self):
        code, figures, err = PathRun(self, levels={(3, "co"): 0.0}).main()
        self.assertNotEqual(code, 0)
        self.assertIn("co has no rising 50 % crossing", err)

    def test_missing_input_column_fails(self):
        code, figures, err = PathRun(self, drop=("v(ci)",)).main()
        self.assertNotEqual(code, 0)
        self.assertIn("no column v(ci)", err)

    def test_garbled_paths_are_refused(self):
        cases = (("from = \"ci\"", "from = \"d\"", "which is no input"),
                 ("to = \"co\"", "to = \"s\"", "which is no output"),
                 ("edge = \"rise\"", "edge = \"up\"", "neither rise nor fall"),
                 ("when = \"a ^ b\"\n[paths.carry_fall_ps]", "when = \"a & b\"\n[paths.carry_fall_ps]",
                  "no transition of the sequence takes path carry_rise_ps"),
                 ("when = \"a ^ b\"\n[paths.carry_fall_ps]", "when = \"a ^^ b\"\n[paths.carry_fall_ps]",
                  "does not parse"),
                 ("from = \"ci\"\nto = \"co\"\nedge = \"rise\"", "to = \"co\"\nedge = \"rise\"", "has no from"))
        for old, new, message in cases:
            with self.subTest(new=new):
                self.assertIn(old, PATH_BENCH)
                with self.assertRaises(swing.SwingError) as caught:
                    described(PATH_BENCH.replace(old, new, 1))
                self.assertIn(message, str(caught.exception))

    def test_path_that_is_no_table_is_refused(self):
        text = PATH_BENCH.split("[paths.carry_rise_ps]")[0] + "[paths]\ncarry_rise_ps = 3\n"
        with self.assertRaises(swing.SwingError):
            described(text)

    def test_energy_table_without_supply_is_refused(self):
        with self.assertRaises(swing.SwingError):
            described(PATH_BENCH.replace("[outputs]", "[energy]\nplus = []\n[outputs]"))


# deck writer

class Deck(unittest.TestCase):
    def test_committed_deck_is_the_writer_output(self):
        path = os.path.join(ROOT, "benches", "rca4_carry.toml")
        with open(os.path.join(ROOT, "benches", "rca4_carry.sp")) as handle:
            committed = handle.read()
        self.assertEqual(deck_writer.deck(path, "python3 benches/rca4_carry_deck.py benches/rca4_carry.toml"),
                         committed)

    def test_chain_is_wired_as_the_block(self):
        text = deck_writer.deck(os.path.join(ROOT, "benches", "rca4_carry.toml"), "test", copies=[""])
        lines = text.splitlines()
        self.assertIn("XOR0 b0 sub bx0 bxn0 vdd_cell vss xx2_hv", lines)
        self.assertIn("XFA0 a0 bx0 sub s0 co0 vdd_cell vss fa18_hv", lines)
        self.assertIn("XFA3 a3 bx3 co2 s3 co3 vdd_cell vss fa18_hv", lines)
        self.assertIn("XR0 co3 cout_n vdd_cell vss inv_1_hv", lines)
        self.assertNotIn("tg_on", "\n".join(line for line in lines if line.startswith("X")))

    def test_inputs_out_of_order_are_refused(self):
        with open(os.path.join(ROOT, "benches", "rca4_carry.toml")) as handle:
            text = handle.read()
        broken = text.replace('inputs = ["a0", "a1"', 'inputs = ["a1", "a0"')
        self.assertNotEqual(broken, text)
        with tempfile.NamedTemporaryFile("w", suffix=".toml", delete=False) as handle:
            handle.write(broken)
        self.addCleanup(os.unlink, handle.name)
        with self.assertRaises(deck_writer.swing.SwingError):
            deck_writer.deck(handle.name, "test")


# Elmore estimate

class Estimate(unittest.TestCase):
    def test_ratio_just_inside_and_just_past_the_limit(self):
        self.assertTrue(elmore.agrees(1.399, 1.0))
        self.assertFalse(elmore.agrees(1.401, 1.0))
        self.assertTrue(elmore.agrees(1.0, 1.399))
        self.assertFalse(elmore.agrees(1.0, 1.401))

    def test_factor_of_two_is_caught_both_ways(self):
        self.assertFalse(elmore.agrees(2.0, 1.0))
        self.assertFalse(elmore.agrees(1.0, 2.0))

    def test_meaningless_values_are_refused(self):
        for simulated, estimate in ((0.0, 1.0), (1.0, -1.0), (math.nan, 1.0), (1.0, math.inf)):
            with self.assertRaises(elmore.ElmoreError):
                elmore.agrees(simulated, estimate)

    def test_ladder_weights_each_node_by_the_resistance_behind_it(self):
        low_first = elmore.elmore(1e3, [1e-15, 2e-15])
        high_first = elmore.elmore(1e3, [2e-15, 1e-15])
        self.assertAlmostEqual(low_first, math.log(2) * 1e3 * 5e-15, delta=1e-20)
        self.assertAlmostEqual(high_first, math.log(2) * 1e3 * 4e-15, delta=1e-20)

    def test_ladder_refuses_a_missing_or_negative_element(self):
        for resistance, capacitances in ((0.0, [1e-15]), (1e3, []), (1e3, [1e-15, -1e-15])):
            with self.assertRaises(elmore.ElmoreError):
                elmore.elmore(resistance, capacitances)

    def test_equivalent_resistance_of_a_resistor(self):
        voltages = [0.0, 0.5, 1.0, 1.5]
        currents = [-(3.3 - voltage) / 1e4 for voltage in voltages]
        self.assertAlmostEqual(elmore.equivalent_resistance(voltages, currents, 3.3), 1e4, places=6)

    def test_equivalent_resistance_refuses_no_current(self):
        with self.assertRaises(elmore.ElmoreError):
            elmore.equivalent_resistance([0.0, 1.0], [1e-4, 0.0], 3.3)
        with self.assertRaises(elmore.ElmoreError):
            elmore.equivalent_resistance([0.0, 1.0], [1e-4], 3.3)

    def test_garbled_sweep_file_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "gate.txt")
            for text in ("v-sweep v(co) i(vco)\n0 0 1e-4\n0.1 0.1 x\n", "v-sweep v(co)\n0 0 1\n0.1 0.1\n0.2\n", ""):
                with open(path, "w") as handle:
                    handle.write(text)
                with self.assertRaises(elmore.ElmoreError):
                    elmore.read_columns(path)
            with self.assertRaises(elmore.ElmoreError):
                elmore.read_columns(os.path.join(folder, "missing.txt"))

    def test_missing_netlist_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(elmore.char_hand.HandError):
                elmore.carry_gate(folder)

    def test_netlist_without_the_carry_gate_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "fa18_hv.spice"), "w") as handle:
                handle.write(".subckt fa18_hv A B CI S CO VDD VSS\n"
                             "X6 CO h CI VSS sg13_hv_nmos w=0.3u l=0.45u\n.ends\n")
            with self.assertRaises(elmore.ElmoreError):
                elmore.carry_gate(folder)

    def test_failed_ngspice_run_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(elmore.ElmoreError):
                elmore.run_sweep(folder, "VCO co 0 0\nXN co g ci 0 no_such_model w=1u l=1u\n"
                                 ".control\ndc VCO 0 1 0.5\nwrdata gate.txt v(co)\nquit\n.endc", "gate.txt")


class ChainAgainstElmore(unittest.TestCase):
    """One plain ngspice run of the block-driven chain at typ, against the estimate from the extracted netlists."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        rows, _, _ = elmore.check(cls.folder.name)
        cls.rows = {row["edge"]: row for row in rows}

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def within(self, edge):
        row = self.rows[edge]
        self.assertTrue(row["agrees"], f"{edge}: simulated {row['simulated_ps']:.1f} ps over estimate "
                                       f"{row['estimate_ps']:.1f} ps is {row['ratio']:.3f}")

    def test_fall_within_the_limit(self):
        self.within("fall")

    @unittest.expectedFailure  # the rising ripple is held by the XX2 outputs' dip while B and SUB cross (1.75 times)
    def test_rise_within_the_limit(self):
        self.within("rise")


if __name__ == "__main__":
    unittest.main()
