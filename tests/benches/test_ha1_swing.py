import importlib.util
import os
import sys
import tomllib
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("swing_deck", os.path.join(ROOT, "benches", "swing_deck.py"))
swing_deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(swing_deck)
swing = swing_deck.swing

DESCRIPTION = os.path.join(ROOT, "benches", "ha1_swing.toml")


def read(name):
    with open(os.path.join(ROOT, name)) as handle:
        return handle.read()


class Deck(unittest.TestCase):
    def test_committed_deck_is_the_writer_output(self):
        command = "python3 benches/swing_deck.py benches/ha1_swing.toml"
        self.assertEqual(swing_deck.deck(DESCRIPTION, command), read("benches/ha1_swing.sp"))

    def test_cell_pins_in_port_order(self):
        lines = [line for line in read("benches/ha1_swing.sp").splitlines() if line.startswith("XDUT ")]
        self.assertEqual(lines, ["XDUT a b s co vdd_cell vss ha_1_hv"])
        subckt = [line for line in read("cells/ha_1_hv.spice").splitlines() if line.startswith(".subckt")]
        self.assertEqual(subckt, [".subckt ha_1_hv A B S CO VDD VSS"])

    def test_four_copies_with_loads(self):
        text = read("benches/ha1_swing.sp")
        for copy in ("", "_tg1", "_tg2", "_tg3"):
            self.assertIn(f"CS{copy} s{copy} 0 10f", text)
            self.assertIn(f"CCO{copy} co{copy} 0 10f", text)


class Description(unittest.TestCase):
    def setUp(self):
        self.bench = swing.Bench.load(DESCRIPTION)

    def test_every_ordered_transition_once(self):
        pairs = list(zip(self.bench.vectors, self.bench.vectors[1:]))
        self.assertEqual(len(pairs), 12)
        self.assertEqual(len(set(pairs)), 12)

    def test_truth_table(self):
        table = {vector: self.bench.expected(step) for step, vector in enumerate(self.bench.vectors)}
        self.assertEqual(table, {"00": {"s": 0, "co": 0}, "01": {"s": 1, "co": 0},
                                 "10": {"s": 1, "co": 0}, "11": {"s": 0, "co": 1}})

    def test_sequence_missing_a_transition_is_refused(self):
        with open(DESCRIPTION, "rb") as handle:
            settings = tomllib.load(handle)
        settings["vectors"] = settings["vectors"][:-1]
        with self.assertRaises(swing.SwingError):
            swing.Bench(settings)


class Rows(unittest.TestCase):
    def test_rows_at_the_specification_levels(self):
        rows = {}
        for name in ("hvadders.toml", "hvadders.limits.toml"):
            with open(os.path.join(ROOT, "signoff", name), "rb") as handle:
                rows.update({row["name"]: row for row in tomllib.load(handle)["spec"]})
        expected = {"ha1_low": ("ha1_swing.low_max_pct", "max", 5),
                    "ha1_high": ("ha1_swing.high_min_pct", "min", 95),
                    "ha1_weak_low": ("ha1_swing.tg3_low_max_pct", "max", 5),
                    "ha1_weak_high": ("ha1_swing.tg3_high_min_pct", "min", 95)}
        for name, (figure, bound, value) in expected.items():
            self.assertEqual((rows[name]["figure"], rows[name][bound]), (figure, value), name)


if __name__ == "__main__":
    unittest.main()
