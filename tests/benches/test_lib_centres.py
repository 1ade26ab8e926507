"""The centre check's reading of Liberty, waveforms and report_dcalc, its tolerance and its worst pick."""

import contextlib
import importlib.util
import io
import os
import sys
import tempfile
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
spec = importlib.util.spec_from_file_location("lib_centres", os.path.join(ROOT, "benches", "lib_centres.py"))
centres = importlib.util.module_from_spec(spec)
spec.loader.exec_module(centres)

SETTINGS = {"percent": 5.0, "ps": 2.0}
SLEWS = [0.1, 0.4, 1.6]
LOADS = [0.002, 0.01, 0.04]

# made-up tables, each bilinear with a cross term, so that interpolation is exact at any point
SURFACES = {
    "cell_rise": (0.05, 0.2, 10.0, 3.0),
    "cell_fall": (0.04, 0.15, 8.0, 2.0),
    "rise_transition": (0.03, 0.3, 20.0, 1.0),
    "fall_transition": (0.02, 0.25, 15.0, 1.5),
}


def surface(kind, offset, slew, load):
    base, per_slew, per_load, cross = SURFACES[kind]
    return base + offset + per_slew * slew + per_load * load + cross * slew * load


def timing(when, sense, offset):
    lines = ["      timing () {", '        related_pin : "A";', f"        timing_sense : {sense};",
             f'        when : "{when}";']
    for kind in SURFACES:
        rows = ", \\\n                  ".join(
            '"' + ", ".join(f"{surface(kind, offset, slew, load):.6f}" for load in LOADS) + '"' for slew in SLEWS)
        lines += [f"        {kind} (delay_3x3) {{", '          index_1 ("0.100000, 0.400000, 1.600000");',
                  '          index_2 ("0.002000, 0.010000, 0.040000");', f"          values ({rows});", "        }"]
    return "\n".join(lines + ["      }"])


def liberty(groups=None):
    groups = groups if groups is not None else [timing("!B", "positive_unate", 0.0), timing("B", "negative_unate", 0.01)]
    body = "\n".join(groups)
    return f"""library (centre_fixture) {{
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_voltage : 3.300;
  nom_temperature : 25.00;
  lu_table_template (delay_3x3) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.100000, 0.400000, 1.600000");
    index_2 ("0.002000, 0.010000, 0.040000");
  }}
  cell (xo) {{
    area : 10;
    pin (A) {{
      direction : input;
      capacitance : 0.002;
    }}
    pin (B) {{
      direction : input;
      capacitance : 0.002;
    }}
    pin (X) {{
      direction : output;
      function : "A ^ B";
{body}
    }}
  }}
}}
"""


def report_edge(input_edge, output_edge, slew, load, delay_rows, slew_rows, delay, out_slew):
    """One edge of report_dcalc as OpenSTA 3.1.0 prints it."""
    def block(rows, value, label):
        return (f"------- input_net_transition = {slew:.6f}\n|       total_output_net_capacitance = {load:.6f}\n"
                f"|        0.002000     0.010000\nv      --------------------\n"
                f"0.100000 | {rows[0][0]:.6f}     {rows[0][1]:.6f}\n0.400000 | {rows[1][0]:.6f}     {rows[1][1]:.6f}\n"
                f"Table value = {value:.6f}\nPVT scale factor = 1.000000\n{label} = {value:.6f}\n")
    return (f"A {input_edge} -> X {output_edge}\nP = 1.000000 V = 3.300000 T = 25.000000\n"
            + block(delay_rows, delay, "Delay") + "\n" + block(slew_rows, out_slew, "Slew")
            + f"Driver waveform slew = {out_slew:.6f}\n\n" + "." * 45 + "\n\n")


def report_set(sense, offset, slew, load):
    edges = [("^", "^"), ("v", "v")] if sense == "positive_unate" else [("^", "v"), ("v", "^")]
    text = f"Library: centre_fixture\nCell: xo\nArc sense: {sense}\nArc type: combinational\n"
    for input_edge, output_edge in edges:
        name = "rise" if output_edge == "^" else "fall"
        rows = {kind: [[surface(kind, offset, s, l) for l in LOADS[:2]] for s in SLEWS[:2]]
                for kind in (f"cell_{name}", f"{name}_transition")}
        text += report_edge(input_edge, output_edge, slew, load, rows[f"cell_{name}"], rows[f"{name}_transition"],
                            surface(f"cell_{name}", offset, slew, load), surface(f"{name}_transition", offset, slew, load))
    return text


def fixture_arcs():
    arcs, _, _ = centres.liberty_arcs(liberty(), "xo", "fixture.lib")
    return arcs


class Tolerance(unittest.TestCase):
    def test_just_inside_and_just_past_five_percent(self):
        self.assertLess(centres.error_of(1.0499, 1.0, SETTINGS)[2], 1)
        self.assertGreater(centres.error_of(1.0501, 1.0, SETTINGS)[2], 1)
        self.assertGreater(centres.error_of(0.9499, 1.0, SETTINGS)[2], 1)

    def test_just_inside_and_just_past_two_picoseconds(self):
        self.assertLess(centres.error_of(0.0119, 0.010, SETTINGS)[2], 1)
        self.assertGreater(centres.error_of(0.0121, 0.010, SETTINGS)[2], 1)

    def test_either_bound_is_enough(self):
        error_ps, error_pct, share = centres.error_of(0.0118, 0.010, SETTINGS)
        self.assertAlmostEqual(error_pct, 18.0)
        self.assertAlmostEqual(share, 0.9)
        self.assertAlmostEqual(centres.error_of(1.03, 1.0, SETTINGS)[2], 0.6)

    def test_sign_follows_the_table(self):
        error_ps, error_pct, _ = centres.error_of(0.95, 1.0, SETTINGS)
        self.assertAlmostEqual(error_ps, -50.0)
        self.assertAlmostEqual(error_pct, -5.0)

    def test_negative_delay_is_taken_by_its_size(self):
        error_ps, error_pct, share = centres.error_of(-0.0158, -0.0102, SETTINGS)
        self.assertAlmostEqual(error_ps, -5.6)
        self.assertAlmostEqual(error_pct, -54.90196, places=4)
        self.assertAlmostEqual(share, 2.8)

    def test_no_number_fails(self):
        with self.assertRaises(centres.CentreError):
            centres.error_of(float("nan"), 1.0, SETTINGS)


class Worst(unittest.TestCase):
    def test_worst_in_both_orders(self):
        small, large = {"share": 0.4, "name": "small"}, {"share": 1.3, "name": "large"}
        self.assertEqual(centres.worst([small, large])["name"], "large")
        self.assertEqual(centres.worst([large, small])["name"], "large")

    def test_nothing_compared_fails(self):
        with self.assertRaises(centres.CentreError):
            centres.worst([])

    def test_summary_counts_past_tolerance_and_fast_delays(self):
        records = [
            {"kind": "cell_rise", "share": 1.2, "error_pct": -6.0, "error_ps": -12.0},
            {"kind": "cell_fall", "share": 0.5, "error_pct": 2.5, "error_ps": 5.0},
            {"kind": "rise_transition", "share": 0.9, "error_pct": 4.5, "error_ps": 9.0},
        ]
        figures, top = centres.summary(records)
        self.assertEqual((figures["past_tolerance"], figures["delays_fast"], figures["delays"]), (1, 1, 2))
        self.assertEqual(figures["delay_worst_pct"], 6.0)
        self.assertIs(top, records[0])

    def test_each_cell_has_its_worst(self):
        records = [{"cell": "a", "share": 0.3}, {"cell": "b", "share": 2.0}, {"cell": "a", "share": 0.9}]
        self.assertEqual(centres.cell_shares(records, ["a", "b"]), {"a_worst_share": 0.9, "b_worst_share": 2.0})
        self.assertEqual(centres.cell_shares(records[::-1], ["a", "b"])["a_worst_share"], 0.9)
        with self.assertRaises(centres.CentreError):
            centres.cell_shares(records, ["a", "b", "c"])

    def test_summary_without_slews_fails(self):
        with self.assertRaises(centres.CentreError):
            centres.summary([{"kind": "cell_rise", "share": 0.1, "error_pct": 1.0, "error_ps": 1.0}])


class Liberty(unittest.TestCase):
    def test_reads_both_groups_with_their_sides(self):
        arcs = fixture_arcs()
        self.assertEqual([(arc["when"], arc["sense"], arc["side"]) for arc in arcs],
                         [("!B", "positive_unate", {"B": False}), ("B", "negative_unate", {"B": True})])
        self.assertEqual(arcs[1]["tables"]["cell_fall"]["slews"], SLEWS)
        self.assertAlmostEqual(arcs[1]["tables"]["cell_fall"]["values"][2][1], surface("cell_fall", 0.01, 1.6, 0.01))

    def test_centres_lie_between_the_points(self):
        table = fixture_arcs()[0]["tables"]["cell_rise"]
        self.assertEqual([(row, column) for row, column, _, _ in centres.centres(table)],
                         [(0, 0), (0, 1), (1, 0), (1, 1)])
        self.assertEqual(centres.centres(table)[3][2:], (1.0, 0.025))
        self.assertEqual(len(centres.grid_points(table)), 9)

    def test_garbled_value_fails(self):
        with self.assertRaises(centres.CentreError):
            centres.liberty_arcs(liberty().replace("0.090600", "0.09x600", 1), "xo", "fixture.lib")

    def test_missing_table_fails(self):
        text = liberty([timing("!B", "positive_unate", 0.0).replace("fall_transition", "fall_skew")])
        with self.assertRaises(centres.CentreError):
            centres.liberty_arcs(text, "xo", "fixture.lib")

    def test_short_row_fails(self):
        with self.assertRaises(centres.CentreError):
            centres.liberty_arcs(liberty().replace('"0.090600, 0.173000, 0.482000"', '"0.090600, 0.173000"'),
                                 "xo", "fixture.lib")

    def test_falling_index_fails(self):
        with self.assertRaises(centres.CentreError):
            centres.liberty_arcs(liberty().replace('index_1 ("0.100000, 0.400000, 1.600000");\n          index_2',
                                                   'index_1 ("0.100000, 1.600000, 0.400000");\n          index_2', 1),
                                 "xo", "fixture.lib")

    def test_missing_cell_fails(self):
        with self.assertRaises(centres.CentreError):
            centres.liberty_arcs(liberty(), "nocell", "fixture.lib")

    def test_conditions(self):
        self.assertEqual(centres.parse_when("!A & B", ["A", "B"], "w"), {"A": False, "B": True})
        self.assertEqual(centres.parse_when("", ["A"], "w"), {})
        for garbled in ("A |", "!C", "A & A", "A &"):
            with self.assertRaises(centres.CentreError, msg=garbled):
                centres.parse_when(garbled, ["A", "B"], "w")


class Dcalc(unittest.TestCase):
    def setUp(self):
        self.arcs = fixture_arcs()

    def report(self, sets):
        return "centre 1 0 0\n" + "".join(sets)

    def test_groups_are_matched_in_either_order(self):
        slew, load = 1.0, 0.006
        sets = [report_set("positive_unate", 0.0, slew, load), report_set("negative_unate", 0.01, slew, load)]
        for order in (sets, sets[::-1]):
            found = centres.parse_dcalc(self.report(order), self.arcs, "r")
            figures = found[(1, 0, 0)]
            self.assertAlmostEqual(figures["cell_fall"], surface("cell_fall", 0.01, slew, load), places=6)
            self.assertAlmostEqual(figures["rise_transition"], surface("rise_transition", 0.01, slew, load), places=6)

    def test_values_not_the_liberty_fail(self):
        sets = [report_set("positive_unate", 0.0, 1.0, 0.006), report_set("negative_unate", 0.02, 1.0, 0.006)]
        with self.assertRaises(centres.CentreError):
            centres.parse_dcalc(self.report(sets), self.arcs, "r")

    def test_a_selection_is_matched_among_every_group(self):
        arcs = fixture_arcs()
        sets = [report_set("negative_unate", 0.01, 1.0, 0.006), report_set("positive_unate", 0.0, 1.0, 0.006)]
        found = centres.parse_dcalc("centre 0 0 0\n" + "".join(sets), [arcs[1]], "r", arcs)
        self.assertAlmostEqual(found[(0, 0, 0)]["cell_fall"], surface("cell_fall", 0.01, 1.0, 0.006), places=6)
        with self.assertRaises(centres.CentreError):
            centres.parse_dcalc("centre 0 0 0\n" + "".join(sets), [arcs[1]], "r")

    def test_missing_group_fails(self):
        with self.assertRaises(centres.CentreError):
            centres.parse_dcalc("centre 1 0 0\n" + report_set("negative_unate", 0.01, 1.0, 0.006), self.arcs, "r")

    def test_missing_delay_line_fails(self):
        sets = report_set("positive_unate", 0.0, 1.0, 0.006) + report_set("negative_unate", 0.01, 1.0, 0.006)
        broken = sets.replace("\nDelay = ", "\nDelay: ", 1)
        with self.assertRaises(centres.CentreError):
            centres.parse_dcalc("centre 1 0 0\n" + broken, self.arcs, "r")

    def test_garbled_figure_fails(self):
        sets = report_set("positive_unate", 0.0, 1.0, 0.006) + report_set("negative_unate", 0.01, 1.0, 0.006)
        broken = sets.replace("\nSlew = 0.", "\nSlew = x.")
        with self.assertRaises(centres.CentreError):
            centres.parse_dcalc("centre 1 0 0\n" + broken, self.arcs, "r")

    def test_empty_report_fails(self):
        with self.assertRaises(centres.CentreError):
            centres.parse_dcalc("", self.arcs, "r")


class OpenSta(unittest.TestCase):
    """OpenSTA reads a centre of the fixture as the hand calculation of its bilinear surface."""

    def test_centre_is_the_surface(self):
        arcs = fixture_arcs()
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "xo.lib")
            with open(path, "w") as handle:
                handle.write(liberty())
            script, verilog = centres.sta_script("xo", path, ["A", "B"], ["X"], arcs)
            found = centres.parse_dcalc(centres.run_sta(folder, script, verilog), arcs, "OpenSTA")
        self.assertEqual(len(found), 8)
        # centre of row 1, column 1: 1.0 ns and 25 fF, worked out from the surface of cell_fall under B
        by_hand = 0.04 + 0.01 + 0.15 * 1.0 + 8.0 * 0.025 + 2.0 * 1.0 * 0.025
        self.assertAlmostEqual(by_hand, 0.45)
        self.assertAlmostEqual(found[(1, 1, 1)]["cell_fall"], by_hand, places=5)
        self.assertAlmostEqual(found[(0, 1, 1)]["cell_rise"], surface("cell_rise", 0.0, 1.0, 0.025), places=5)


class Waveforms(unittest.TestCase):
    """An input ramp from 1 ns to 2 ns and an output falling linearly from 1.6 ns to 2.6 ns."""

    def waves(self, output=None):
        time = [0.0, 1e-9, 1.6e-9, 2e-9, 2.6e-9, 6e-9]
        source = [0.0, 0.0, 1.98, 3.3, 3.3, 3.3]
        output = output or [3.3, 3.3, 3.3, 1.98, 0.0, 0.0]
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = os.path.join(folder.name, "w.txt")
        with open(path, "w") as handle:
            handle.write("time v(i0) v(o0)\n")
            handle.writelines(f"{t:e} {s} {o}\n" for t, s, o in zip(time, source, output))
        waves = centres.read_waves(path)
        return waves, waves.voltage("i0"), waves.voltage("o0")

    def test_delay_and_slew_by_hand(self):
        # input half at 1.5 ns; output half at 2.1 ns; 80 % at 1.8 ns and 20 % at 2.4 ns
        waves, source, output = self.waves()
        delay, slew = centres.measure(waves, source, output, "rise", "fall", 0.0, 6e-9, 3.3)
        self.assertAlmostEqual(delay * 1e9, 0.6, places=9)
        self.assertAlmostEqual(slew * 1e9, 0.6, places=9)

    def test_no_output_edge_fails(self):
        waves, source, output = self.waves([3.3] * 6)
        with self.assertRaises(centres.CentreError):
            centres.measure(waves, source, output, "rise", "fall", 0.0, 6e-9, 3.3)

    def test_window_past_the_last_sample(self):
        waves, source, output = self.waves()
        centres.measure(waves, source, output, "rise", "fall", 0.0, 6e-9 + 0.9e-12, 3.3)
        with self.assertRaises(centres.CentreError):
            centres.measure(waves, source, output, "rise", "fall", 0.0, 6e-9 + 1.1e-12, 3.3)

    def test_unsettled_output_fails(self):
        waves, source, output = self.waves([3.3, 3.3, 3.3, 1.98, 0.0, 0.3])
        with self.assertRaises(centres.CentreError):
            centres.measure(waves, source, output, "rise", "fall", 0.0, 6e-9, 3.3)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "w.txt")
            with open(path, "w") as handle:
                handle.write("time v(i0) v(o0)\n0 0 3.3\n1e-9 nope 3.3\n")
            with self.assertRaises(centres.CentreError):
                centres.read_waves(path)
            with self.assertRaises(centres.CentreError):
                centres.read_waves(os.path.join(folder, "missing.txt"))


class Bench(unittest.TestCase):
    def test_description_without_tolerance_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "d.toml")
            with open(path, "w") as handle:
                handle.write("[library]\ncells = ['xo']\nliberty = 'x'\n")
            with self.assertRaises(centres.CentreError):
                centres.description(path)

    def test_description_must_name_one_arc_of_each_cell(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "d.toml")
            with open(centres.DESCRIPTION) as handle:
                text = handle.read()
            with open(path, "w") as handle:
                handle.write(text.replace('cell = "xx2_hv"', 'cell = "inv_1_hv"'))
            with self.assertRaises(centres.CentreError):
                centres.description(path)

    def test_the_named_arc_is_chosen(self):
        settings = {"arcs": [("xo", "A", "X", "B")]}
        self.assertEqual([arc["when"] for arc in centres.chosen(fixture_arcs(), settings, "xo")], ["B"])
        with self.assertRaises(centres.CentreError):
            centres.chosen(fixture_arcs(), {"arcs": [("xo", "A", "X", "!A")]}, "xo")
        with self.assertRaises(centres.CentreError):
            centres.chosen(fixture_arcs(), {"arcs": []}, "xo")

    def test_committed_description_reads(self):
        settings = centres.description()
        self.assertEqual((settings["percent"], settings["ps"]), (5.0, 2.0))

    def test_without_signoff_environment_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True), contextlib.redirect_stderr(io.StringIO()) as error:
            self.assertEqual(centres.main([]), 1)
        self.assertIn("SIGNOFF_CORNER", error.getvalue())

    def test_deck_ties_side_inputs_and_loads_other_outputs(self):
        arc = fixture_arcs()[1]
        lines = centres.instance_lines(3, arc, ["A", "B", "X", "XN", "VDD", "VSS"], ["X", "XN"], 0.6, 0.01,
                                       {"start": 1e-10, "settle": 5e-9})
        self.assertIn("X3 i3 h3 o3 n3_XN vdd 0 xo", lines)
        self.assertIn("Cn3_XN n3_XN 0 1.000000e-14", lines)
        self.assertIn("C3 o3 0 1.000000e-14", lines)
        self.assertTrue(lines[0].startswith("VI3 i3 0 PWL(0 0 1.000000e-10 0 1.100000e-09 {vdd}"))

    def test_unknown_port_fails(self):
        with self.assertRaises(centres.CentreError):
            centres.instance_lines(0, fixture_arcs()[0], ["A", "B", "Q", "VDD", "VSS"], ["X"], 0.6, 0.01,
                                   {"start": 1e-10, "settle": 5e-9})


if __name__ == "__main__":
    unittest.main()
