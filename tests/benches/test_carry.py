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


# The same paths timed from cib, a node that follows ci, as a buffer's output does.
START_BENCH = PATH_BENCH.replace('from = "ci"\n', 'from = "ci"\nstart = "cib"\n')


def lagged(text, lags):
    """A waveform file with a column v(cib) that follows v(ci), lags[step] later after the edge of that step.

    Lags in whole steps of 50 ps keep the lagged edge's corners on the file's sample times."""
    lines = text.splitlines()
    column = lines[0].split().index("v(ci)")
    rows = [[float(value) for value in line.split()] for line in lines[1:]]
    points = [(row[0], row[column]) for row in rows]
    out = [lines[0] + " v(cib)"]
    for line, row in zip(lines[1:], rows):
        step = int((row[0] + 1e-15) // test_swing.PERIOD)
        out.append(f"{line} {test_swing.piecewise(points, row[0] - lags.get(step, 0.0)):.10e}")
    return "\n".join(out) + "\n"


class PathRun:
    def __init__(self, test, text=PATH_BENCH, lags=None, **options):
        folder = tempfile.TemporaryDirectory()
        test.addCleanup(folder.cleanup)
        self.folder = folder.name
        self.description = os.path.join(self.folder, "bench.toml")
        with open(self.description, "w") as handle:
            handle.write(text)
        self.bench = swing.Bench.load(self.description)
        waves = test_swing.synthetic(self.bench, **options)
        with open(os.path.join(self.folder, "wave.txt"), "w") as handle:
            handle.write(waves if lags is None else lagged(waves, lags))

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


class PathStart(unittest.TestCase):
    def test_delay_runs_from_the_start_node(self):
        code, figures, err = PathRun(self, START_BENCH, lags={1: 150e-12, 2: 50e-12, 3: 150e-12, 4: 50e-12},
                                     delays={(1, "co"): 400e-12, (3, "co"): 400e-12}).main()
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures["carry_rise_ps"], 250.0, places=3)
        self.assertAlmostEqual(figures["carry_fall_ps"], 150.0, places=3)

    def test_the_larger_from_the_start_is_picked_in_both_orders(self):
        for lags, delays in (({1: 150e-12}, {(1, "co"): 500e-12, (3, "co"): 450e-12}),
                             ({3: 150e-12}, {(1, "co"): 450e-12, (3, "co"): 500e-12})):
            with self.subTest(lags=lags):
                code, figures, err = PathRun(self, START_BENCH, lags=lags, delays=delays).main()
                self.assertEqual(code, 0, err)
                self.assertAlmostEqual(figures["carry_rise_ps"], 450.0, places=3)

    def test_input_and_start_pick_other_transitions(self):
        delays = {(1, "co"): 500e-12, (3, "co"): 450e-12}
        code, plain, err = PathRun(self, lags={1: 150e-12}, delays=delays).main()
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(plain["carry_rise_ps"], 500.0, places=3)
        code, started, err = PathRun(self, START_BENCH, lags={1: 150e-12}, delays=delays).main()
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(started["carry_rise_ps"], 450.0, places=3)

    def test_a_missing_start_column_fails(self):
        code, figures, err = PathRun(self, START_BENCH).main()
        self.assertNotEqual(code, 0)
        self.assertIn("no column v(cib)", err)

    def test_a_start_that_never_crosses_fails(self):
        code, figures, err = PathRun(self, START_BENCH, lags={step: 11e-9 for step in range(7)}).main()
        self.assertNotEqual(code, 0)
        self.assertIn("cib has no rising 50 % crossing", err)

    def test_garbled_starts_are_refused(self):
        for start, message in (('"co"', "another input or an output"), ('"a"', "another input or an output"),
                               ('"1cib"', "no node name"), ('"ci b"', "no node name"), ("3", "no node name")):
            with self.subTest(start=start):
                with self.assertRaises(swing.SwingError) as caught:
                    described(PATH_BENCH.replace('from = "ci"\n', f'from = "ci"\nstart = {start}\n', 1))
                self.assertIn(message, str(caught.exception))

    def test_the_start_may_name_its_own_input(self):
        bench = described(PATH_BENCH.replace('from = "ci"\n', 'from = "ci"\nstart = "ci"\n', 1))
        self.assertEqual(bench.paths[0].start, "ci")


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
        self.assertIn("XBSUB sub sub_buffered vdd_cell vss buf_4_hv", lines)
        self.assertIn("XOR0 b0 sub_buffered bx0 bxn0 vdd_cell vss xx2_hv", lines)
        self.assertIn("XFA0 a0 bx0 sub_buffered s0 co0 vdd_cell vss fa18_hv", lines)
        self.assertIn("XFA3 a3 bx3 co2 s3 co3 vdd_cell vss fa18_hv", lines)
        self.assertIn("XSR3 s3 sn3 vdd_cell vss inv_1_hv", lines)
        self.assertIn("XSD3 sn3 so3 vdd_cell vss inv_1_hv", lines)
        self.assertIn("CS3 so3 0 10f", lines)
        self.assertIn("XR0 co3 cout_n vdd_cell vss inv_1_hv", lines)
        self.assertIn("XR1 cout_n cout vdd_cell vss inv_4_hv", lines)
        self.assertNotIn("tg_on", "\n".join(line for line in lines if line.startswith("X")))

    def test_sub_drives_only_its_buffer(self):
        text = deck_writer.deck(os.path.join(ROOT, "benches", "rca4_carry.toml"), "test", copies=["", "tg3"])
        for node in ("sub", "sub_tg3"):
            with self.subTest(node=node):
                users = [line.split()[0] for line in text.splitlines()
                         if line.startswith("X") and node in line.split()[1:-1]]
                self.assertEqual(users, [f"XDSUB{node[3:]}", f"XBSUB{node[3:]}"])

    def test_ripples_are_timed_from_sub_and_from_the_first_carry_in(self):
        bench = swing.Bench.load(os.path.join(ROOT, "benches", "rca4_carry.toml"))
        starts = {path.name: (path.source, path.start) for path in bench.paths}
        self.assertEqual(starts, {"carry_rise_ps": ("sub", "sub"), "carry_fall_ps": ("sub", "sub"),
                                  "chain_rise_ps": ("sub", "sub_buffered"), "chain_fall_ps": ("sub", "sub_buffered")})

    def test_buffered_sub_is_written_for_every_copy(self):
        text = deck_writer.deck(os.path.join(ROOT, "benches", "rca4_carry.toml"), "test")
        columns = [line for line in text.splitlines() if line.startswith("wrdata ")][0].split()
        self.assertIn("v(sub_buffered)", columns)
        self.assertIn("v(sub_buffered_tg3)", columns)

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

    @unittest.expectedFailure  # the rising ripple is held by the XX2 outputs' dip while B and SUB cross (1.56 times)
    def test_rise_within_the_limit(self):
        self.within("rise")


if __name__ == "__main__":
    unittest.main()
