"""The max_capacitance rule's reading of Liberty, its search, its worst picks and its failures."""

import contextlib
import importlib.util
import io
import os
import sys
import tempfile
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("max_cap", os.path.join(ROOT, "benches", "max_cap.py"))
max_cap = importlib.util.module_from_spec(spec)
spec.loader.exec_module(max_cap)

SLEWS = [0.05, 0.5, 2.5]
LOADS = [0.002, 0.01, 0.1]
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def table(kind, scale, slews=SLEWS):
    rows = ", ".join('"' + ", ".join(f"{scale * (1 + s) * (1 + 20 * load):.6f}" for load in LOADS) + '"'
                     for s in slews)
    return (f"        {kind} (t) {{ index_1 (\"{', '.join(map(str, slews))}\"); "
            f"index_2 (\"{', '.join(map(str, LOADS))}\"); values ({rows}); }}")


def liberty(limit="0.100000", fall_slews=SLEWS):
    tables = "\n".join(table(kind, 0.5 if kind.startswith("cell") else 0.8,
                             fall_slews if kind == "fall_transition" else SLEWS) for kind in KINDS)
    limit_line = f"      max_capacitance : {limit};" if limit is not None else ""
    return f"""library (fixture) {{
  cell (inv_x) {{
    pin (A) {{ direction : input; capacitance : 0.002; }}
    pin (Y) {{
      direction : output;
      function : "!A";
{limit_line}
      timing () {{
        related_pin : "A";
        timing_sense : negative_unate;
{tables}
      }}
    }}
  }}
}}
"""


SETTINGS = {"liberty": "{corner}/{cell}.lib", "least_share": 0.95, "step_pf": 0.0005, "first_pf": [0.01, 0.04],
            "tolerance": 0.01, "passes": 8}


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path


class Description(Files):
    def test_the_committed_description_reads(self):
        settings = max_cap.description()
        self.assertIn("inv_4_hv", settings["cells"])
        self.assertEqual(settings["unarced"]["tie_hv"][0], ["HI", "LO"])

    def test_missing_file_key_and_garbled_text_fail(self):
        with open(max_cap.DESCRIPTION) as handle:
            good = handle.read()
        cases = {
            "missing": None,
            "garbled": good.replace("[rule]", "[rule"),
            "no key": good.replace("least_share = 0.95\n", ""),
            "share past one": good.replace("least_share = 0.95", "least_share = 1.0"),
            "loads falling": good.replace("first_ff = [10.0, 40.0]", "first_ff = [40.0, 10.0]"),
            "no cells": good.replace('cells = ["inv_1_hv", "inv_4_hv", "buf_4_hv", "xx2_hv", "ha_1_hv", "fa18_hv"]',
                                     "cells = []"),
        }
        for name, text in cases.items():
            path = os.path.join(self.folder.name, "absent.toml") if text is None else self.write(f"{name}.toml", text)
            with self.subTest(name), self.assertRaises(max_cap.CapError):
                max_cap.description(path)


class Liberty(Files):
    def test_reads_the_limit_and_the_slew_axis(self):
        path = self.write("inv_x.lib", liberty())
        arcs, outputs, limits = max_cap.read_cell(SETTINGS, "typ", "inv_x", path)
        self.assertEqual(outputs, ["Y"])
        self.assertEqual(limits, {"Y": 0.1})
        self.assertEqual(max_cap.slew_limit(arcs), (0.05, 2.5))
        figures = max_cap.table_at(arcs[0], 0.1)
        self.assertAlmostEqual(figures["rise_transition"], 0.8 * 1.05 * 3.0, places=5)

    def test_a_missing_zero_or_garbled_limit_fails(self):
        for name, limit in (("missing", None), ("zero", "0.0"), ("garbled", "big")):
            path = self.write(f"{name}.lib", liberty(limit))
            with self.subTest(name), self.assertRaises(max_cap.CapError):
                max_cap.read_cell(SETTINGS, "typ", "inv_x", path)

    def test_a_missing_file_fails(self):
        with self.assertRaises(max_cap.CapError):
            max_cap.read_cell(SETTINGS, "typ", "inv_x", os.path.join(self.folder.name, "none.lib"))

    def test_tables_on_two_slew_axes_fail(self):
        path = self.write("two.lib", liberty(fall_slews=[0.05, 0.5, 2.0]))
        arcs, _, _ = max_cap.read_cell(SETTINGS, "typ", "inv_x", path)
        with self.assertRaises(max_cap.CapError):
            max_cap.slew_limit(arcs)

    def test_a_limit_off_the_grid_fails(self):
        arcs, _, _ = max_cap.read_cell(SETTINGS, "typ", "inv_x", self.write("inv_x.lib", liberty()))
        with self.assertRaises(max_cap.CapError):
            max_cap.table_at(arcs[0], 0.05)


def record(share, cell="c", output="Y", liberty_ns=None):
    value = 2.5 * share
    return {"cell": cell, "output": output, "max_pf": 0.1, "ngspice_ns": value,
            "liberty_ns": value if liberty_ns is None else liberty_ns, "limit_ns": 2.5, "share": share, "arc": "a"}


class Judging(unittest.TestCase):
    def test_just_past_the_limit_and_just_short_of_the_rule(self):
        figures, _, _ = max_cap.summary([record(1.0001), record(0.9499, output="X")], 0.95)
        self.assertEqual(figures["over_limit"], 1)
        self.assertEqual(figures["short_of_rule"], 1)
        figures, _, _ = max_cap.summary([record(1.0), record(0.95, output="X")], 0.95)
        self.assertEqual((figures["over_limit"], figures["short_of_rule"]), (0, 0))

    def test_highest_and_lowest_in_both_orders(self):
        for records in ([record(0.97, output="A"), record(0.99, output="B")],
                        [record(0.99, output="B"), record(0.97, output="A")]):
            figures, highest, lowest = max_cap.summary(records, 0.95)
            self.assertEqual((highest["output"], lowest["output"]), ("B", "A"))
            self.assertAlmostEqual(figures["share_max"], 0.99)
            self.assertAlmostEqual(figures["share_min"], 0.97)

    def test_liberty_disagreement_is_the_largest_of_either_sign(self):
        records = [record(0.98, liberty_ns=2.45 * 1.02), record(0.98, output="X", liberty_ns=2.45 * 0.96)]
        figures, _, _ = max_cap.summary(records, 0.95)
        self.assertAlmostEqual(figures["liberty_vs_ngspice_pct"], 4.0, places=6)

    def test_nothing_judged_fails(self):
        with self.assertRaises(max_cap.CapError):
            max_cap.summary([], 0.95)


class Search(unittest.TestCase):
    def test_the_secant_lands_on_a_straight_line(self):
        # slew = 0.1 + 9 ns/pF x load reaches 2.5 ns at 0.2667 pF
        history = [(0.01, 0.19), (0.04, 0.46)]
        self.assertAlmostEqual(max_cap.next_load(history, 2.5), 2.4 / 9, places=9)

    def test_a_flat_slew_fails(self):
        with self.assertRaises(max_cap.CapError):
            max_cap.next_load([(0.01, 0.5), (0.04, 0.5)], 2.5)

    def test_rounding_down_keeps_a_step_exactly(self):
        self.assertAlmostEqual(max_cap.rounded_down(0.26849, 0.0005), 0.268)
        self.assertAlmostEqual(max_cap.rounded_down(0.2685, 0.0005), 0.2685)

    def line(self, slope):
        """A stand-in for ngspice whose worst slew grows straight with the load."""
        def simulate_at(arcs, loads, slew, ports, outputs, environment, settings, folder, tag):
            return {output: (0.1 + slope * load, "arc") for output, load in loads.items()}
        return simulate_at

    def test_the_study_stops_within_the_tolerance_and_rounds_down(self):
        arcs = [{"cell": "inv_x", "output": "Y", "tables": {"rise_transition": {"slews": SLEWS}}}]
        with mock.patch.object(max_cap, "read_cell", return_value=(arcs, ["Y"], {"Y": 0.1})), \
                mock.patch.object(max_cap, "slew_limit", return_value=(0.05, 2.5)), \
                mock.patch.object(max_cap.lib_centres, "subckt_ports", return_value=["A", "Y", "VDD", "VSS"]), \
                mock.patch.object(max_cap, "simulate_at", side_effect=self.line(9.0)):
            loads, worst, limit = max_cap.study("inv_x", SETTINGS, ("slow", "", "", "n.spice", 3.0), "")
        self.assertAlmostEqual(loads["Y"], 0.2665)
        self.assertLessEqual(worst["Y"][0], limit)

    def test_the_worst_arc_wins_in_either_order(self):
        arcs = [{"label": "first", "output": "Y"}, {"label": "second", "output": "Y"}]
        for high in (0, 1):
            found = {(a, 0, 0): {"rise_transition": 1.0 + (a == high), "fall_transition": 0.5} for a in (0, 1)}
            with mock.patch.object(max_cap.lib_centres, "simulate", return_value=found):
                worst = max_cap.simulate_at(arcs, {"Y": 0.1}, 0.05, [], ["Y"], ("slow", "", "", "", 3.0), {}, "", "t")
            self.assertEqual(worst["Y"], (2.0, f"{arcs[high]['label']} rise_transition"))

    def test_a_failed_or_garbled_run_fails(self):
        arcs = [{"label": "first", "output": "Y"}]
        garbled = {(0, 0, 0): {"rise_transition": float("nan"), "fall_transition": 0.5}}
        with mock.patch.object(max_cap.lib_centres, "simulate", return_value=garbled), \
                self.assertRaises(max_cap.CapError):
            max_cap.simulate_at(arcs, {"Y": 0.1}, 0.05, [], ["Y"], ("slow", "", "", "", 3.0), {}, "", "t")
        failed = max_cap.CentreError("ngspice failed")
        with mock.patch.object(max_cap.lib_centres, "simulate", side_effect=failed), \
                self.assertRaises(max_cap.CapError):
            max_cap.simulate_at(arcs, {"Y": 0.1}, 0.05, [], ["Y"], ("slow", "", "", "", 3.0), {}, "", "t")


class Command(unittest.TestCase):
    def test_without_signoff_variables_it_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True), contextlib.redirect_stderr(io.StringIO()) as errors:
            self.assertEqual(max_cap.main([]), 1)
        self.assertIn("SIGNOFF_CORNER", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
