"""The rca4_sta bench's parsing, derate, ratios and tool runs, without OpenSTA or ngspice."""

import contextlib
import importlib.util
import io
import os
import stat
import sys
import tempfile
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("rca4_sta", os.path.join(ROOT, "benches", "rca4_sta.py"))
sta = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sta)

CHAIN = ["add0", "add1", "add2", "add3"]

# OpenSTA 3.1.0 on the routed rca4 at typ
RISE_REPORT = """Startpoint: SUB (input port)
Endpoint: CO (output port)
Path Group: unconstrained
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       0.0000    0.0000 ^ input external delay
   0.0782    0.4744    0.3320    0.3320 ^ SUB (in)
             0.4744    0.0000    0.3320 ^ add0/CI (fa18_hv)
   0.0097    0.5721    0.1976    0.5296 ^ add0/CO (fa18_hv)
             0.5721    0.0000    0.5296 ^ add1/CI (fa18_hv)
   0.0097    0.6703    0.1988    0.7284 ^ add1/CO (fa18_hv)
             0.6703    0.0000    0.7284 ^ add2/CI (fa18_hv)
   0.0097    0.7690    0.2000    0.9284 ^ add2/CO (fa18_hv)
             0.7690    0.0000    0.9284 ^ add3/CI (fa18_hv)
   0.0065    0.8416    0.1472    1.0756 ^ add3/CO (fa18_hv)
             0.8416    0.0000    1.0756 ^ restore0/A (inv_1_hv)
   0.0065    0.1629    0.0681    1.1437 v restore0/Y (inv_1_hv)
             0.1629    0.0000    1.1437 v restore1/A (inv_1_hv)
   0.0100    0.0897    0.1157    1.2594 ^ restore1/Y (inv_1_hv)
             0.0897    0.0000    1.2594 ^ CO (out)
                                 1.2594   data arrival time
-------------------------------------------------------------------------------
(Path is unconstrained)
"""

FALL_REPORT = """Startpoint: SUB (input port)
Endpoint: CO (output port)
Path Group: unconstrained
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       0.0000    0.0000 v input external delay
   0.0796    0.3435    0.2620    0.2620 v SUB (in)
             0.3435    0.0000    0.2620 v add0/CI (fa18_hv)
   0.0097    0.3462    0.2305    0.4926 v add0/CO (fa18_hv)
             0.3462    0.0000    0.4926 v add1/CI (fa18_hv)
   0.0097    0.3482    0.2310    0.7235 v add1/CO (fa18_hv)
             0.3482    0.0000    0.7235 v add2/CI (fa18_hv)
   0.0097    0.3497    0.2313    0.9548 v add2/CO (fa18_hv)
             0.3497    0.0000    0.9548 v add3/CI (fa18_hv)
   0.0065    0.3375    0.1737    1.1285 v add3/CO (fa18_hv)
             0.3375    0.0000    1.1285 v restore0/A (inv_1_hv)
   0.0065    0.1007    0.1361    1.2646 ^ restore0/Y (inv_1_hv)
             0.1007    0.0000    1.2646 ^ restore1/A (inv_1_hv)
   0.0100    0.0622    0.0722    1.3368 v restore1/Y (inv_1_hv)
             0.0622    0.0000    1.3368 v CO (out)
                                 1.3368   data arrival time
-------------------------------------------------------------------------------
(Path is unconstrained)
"""

# OpenSTA 3.1.0 on the routed rca4 with BUF_4 on SUB and INV_4 on CO, at typ
BUFFERED_REPORT = """Startpoint: SUB (input port)
Endpoint: CO (output port)
Path Group: unconstrained
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       0.0000    0.0000 ^ input external delay
   0.0067    0.0551    0.0307    0.0307 ^ SUB (in)
             0.0551    0.0000    0.0307 ^ sub_buffer/A (buf_4_hv)
   0.0793    0.1400    0.2543    0.2850 ^ sub_buffer/X (buf_4_hv)
             0.1400    0.0000    0.2850 ^ add0/CI (fa18_hv)
   0.0108    0.3969    0.2345    0.5195 ^ add0/CO (fa18_hv)
             0.3969    0.0000    0.5195 ^ add1/CI (fa18_hv)
   0.0108    0.4396    0.2823    0.8018 ^ add1/CO (fa18_hv)
             0.4396    0.0000    0.8018 ^ add2/CI (fa18_hv)
   0.0108    0.4818    0.2849    1.0867 ^ add2/CO (fa18_hv)
             0.4818    0.0000    1.0867 ^ add3/CI (fa18_hv)
   0.0065    0.5107    0.1968    1.2834 ^ add3/CO (fa18_hv)
             0.5107    0.0000    1.2834 ^ restore0/A (inv_1_hv)
   0.0261    0.2091    0.1968    1.4802 v restore0/Y (inv_1_hv)
             0.2091    0.0000    1.4802 v co_driver/A (inv_4_hv)
   0.0100    0.0559    0.0793    1.5595 ^ co_driver/Y (inv_4_hv)
             0.0559    0.0000    1.5595 ^ CO (out)
                                 1.5595   data arrival time
-------------------------------------------------------------------------------
(Path is unconstrained)
"""

LEAD = [("SUB", "in"), ("sub_buffer/A", "buf_4_hv"), ("sub_buffer/X", "buf_4_hv")]

LIBERTY = """library (fa18_hv_typ) {
  cell (fa18_hv) {
    /*
     * A deeper carry chain is slower than the sum of its stages; time it with
     * set_timing_derate -late -cell_delay 1.6 on the FA18 instances of the chain (depth 4),
     * from schematic runs.
     */
    area : 53.2224;
  }
}
"""


def delay(text, edge):
    return sta.chain_delay(sta.parse_path(text), CHAIN, "fa18_hv", edge)


def tool(folder, name, body):
    """A stand-in for a tool on PATH: a shell script with the given body."""
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("#!/bin/sh\n" + body + "\n")
    os.chmod(path, os.stat(path).st_mode | stat.S_IXUSR)


class Folder:
    def __init__(self, test):
        folder = tempfile.TemporaryDirectory()
        test.addCleanup(folder.cleanup)
        self.path = folder.name
        self.bin = os.path.join(self.path, "bin")
        self.run = os.path.join(self.path, "run")
        kit = os.path.join(self.path, "pdk", "ihp-sg13g2", "libs.tech", "ngspice")
        for folder in (self.bin, self.run, kit):
            os.makedirs(folder)
        with open(os.path.join(kit, ".spiceinit"), "w") as handle:
            handle.write("* stand-in\n")
        environment = {"PATH": self.bin + os.pathsep + os.environ.get("PATH", ""),
                       "PDK_ROOT": os.path.join(self.path, "pdk")}
        patch = mock.patch.dict(os.environ, environment)
        patch.start()
        test.addCleanup(patch.stop)


# judging the row

class Bound(unittest.TestCase):
    def test_the_row_asks_for_at_least_one(self):
        self.assertEqual(sta.bound(), 1.0)

    def test_just_under_the_bound_fails(self):
        self.assertFalse(sta.meets(0.999, sta.bound()))

    def test_just_over_the_bound_passes(self):
        self.assertTrue(sta.meets(1.001, sta.bound()))

    def test_a_config_without_the_row_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".toml", delete=False) as handle:
            handle.write('[[spec]]\nname = "other"\nfigure = "x.y"\nmin = 1\n')
        self.addCleanup(os.unlink, handle.name)
        with self.assertRaises(sta.StaError):
            sta.bound(handle.name)


class Ratios(unittest.TestCase):
    def test_rise_smaller_is_picked(self):
        self.assertEqual(sta.smaller({"rise": 0.8, "fall": 1.2}), ("rise", 0.8))

    def test_fall_smaller_is_picked(self):
        self.assertEqual(sta.smaller({"rise": 1.2, "fall": 0.8}), ("fall", 0.8))

    def test_a_missing_edge_fails(self):
        with self.assertRaises(sta.StaError):
            sta.smaller({"rise": 1.2})

    def test_ratio(self):
        self.assertAlmostEqual(sta.ratio(743.6, 1162.6), 743.6 / 1162.6)

    def test_a_zero_or_missing_delay_fails(self):
        for sta_ps, sim_ps in ((743.6, 0.0), (0.0, 1162.6), (743.6, -1.0), (float("nan"), 1162.6), (None, 1.0)):
            with self.subTest(sta_ps=sta_ps, sim_ps=sim_ps), self.assertRaises(sta.StaError):
                sta.ratio(sta_ps, sim_ps)


# OpenSTA reports

class Reports(unittest.TestCase):
    def test_rise_from_first_carry_in_to_last_carry_out(self):
        self.assertAlmostEqual(delay(RISE_REPORT, "rise"), 743.6, places=6)

    def test_fall_from_first_carry_in_to_last_carry_out(self):
        self.assertAlmostEqual(delay(FALL_REPORT, "fall"), 866.5, places=6)

    def test_a_report_of_the_other_edge_fails(self):
        for text, edge in ((RISE_REPORT, "fall"), (FALL_REPORT, "rise")):
            with self.subTest(edge=edge), self.assertRaises(sta.StaError):
                delay(text, edge)

    def test_an_empty_report_fails(self):
        for text in ("", "No paths found.\n"):
            with self.subTest(text=text), self.assertRaises(sta.StaError):
                sta.parse_path(text)

    def test_an_unparsed_path_line_fails(self):
        line = "   0.0097    0.6703    0.1988    0.7284 ^ add1/CO (fa18_hv)"
        self.assertIn(line, RISE_REPORT)
        for garbled in ("   0.0097    0.6703    0.1988    0.72x4 ^ add1/CO (fa18_hv)",
                        "   0.0097    0.6703    0.1988    0.7284 ^ add1/CO",
                        "   add1/CO (fa18_hv)"):
            with self.subTest(garbled=garbled), self.assertRaises(sta.StaError):
                sta.parse_path(RISE_REPORT.replace(line, garbled))

    def test_an_absent_pin_line_fails(self):
        for pin in ("add0/CI", "add2/CI", "add3/CO"):
            lines = [line for line in RISE_REPORT.splitlines() if f" {pin} " not in line]
            with self.subTest(pin=pin), self.assertRaises(sta.StaError):
                delay("\n".join(lines), "rise")

    def test_a_foreign_cell_on_the_chain_fails(self):
        with self.assertRaises(sta.StaError):
            delay(RISE_REPORT.replace("add1/CO (fa18_hv)", "add1/CO (fa28_hv)"), "rise")

    def test_other_columns_fail(self):
        with self.assertRaises(sta.StaError):
            sta.parse_path(RISE_REPORT.replace("Time   Description", "Time   Fanout   Description"))


EDGE_LIBERTY = LIBERTY.replace("set_timing_derate -late -cell_delay 1.6 on",
                               "set_timing_derate -late -cell_delay -rise 2.3 and\n"
                               "     * set_timing_derate -late -cell_delay -fall 1.6 on")


class Derate(unittest.TestCase):
    def test_the_stated_derate_holds_for_both_edges(self):
        self.assertEqual(sta.read_derate(LIBERTY, 4), {"rise": 1.6, "fall": 1.6})

    def test_each_edge_takes_its_own_derate(self):
        self.assertEqual(sta.read_derate(EDGE_LIBERTY, 4), {"rise": 2.3, "fall": 1.6})

    def test_the_committed_liberty_states_both_edges(self):
        for corner in ("typ", "slow"):
            with self.subTest(corner=corner), open(os.path.join(ROOT, "lib", corner, "fa18_hv.lib")) as handle:
                derates = sta.read_derate(handle.read(), len(CHAIN))
                self.assertEqual(set(derates), {"rise", "fall"})
                self.assertTrue(all(value > 0 for value in derates.values()))

    def test_a_missing_derate_fails(self):
        text = LIBERTY.replace("set_timing_derate -late -cell_delay 1.6", "a derate")
        with self.assertRaises(sta.StaError):
            sta.read_derate(text, 4)

    def test_a_missing_edge_fails(self):
        text = EDGE_LIBERTY.replace("set_timing_derate -late -cell_delay -fall 1.6", "nothing for the fall")
        with self.assertRaises(sta.StaError):
            sta.read_derate(text, 4)

    def test_a_derate_outside_a_comment_fails(self):
        text = LIBERTY.replace("/*", "").replace("*/", "")
        with self.assertRaises(sta.StaError):
            sta.read_derate(text, 4)

    def test_a_garbled_derate_fails(self):
        for value in ("1.6x", "one", "0", "-1.6", "nan", "-rise", "-fall x"):
            with self.subTest(value=value), self.assertRaises(sta.StaError):
                sta.read_derate(LIBERTY.replace("-cell_delay 1.6", f"-cell_delay {value}"), 4)

    def test_another_depth_fails(self):
        with self.assertRaises(sta.StaError):
            sta.read_derate(LIBERTY, 5)

    def test_no_depth_fails(self):
        for text in (LIBERTY, EDGE_LIBERTY):
            with self.subTest(text=text), self.assertRaises(sta.StaError):
                sta.read_derate(text.replace(" (depth 4)", ""), 4)

    def test_two_depths_fail(self):
        text = EDGE_LIBERTY.replace("from schematic runs.", "or at (depth 8).")
        with self.assertRaises(sta.StaError):
            sta.read_derate(text, 4)

    def test_two_derates_fail(self):
        text = LIBERTY.replace("from schematic runs.", "or set_timing_derate -late -cell_delay 1.4 (depth 4).")
        with self.assertRaises(sta.StaError):
            sta.read_derate(text, 4)

    def test_two_derates_for_one_edge_fail(self):
        for edge in ("rise", "fall"):
            text = EDGE_LIBERTY.replace("from schematic runs.", f"or set_timing_derate -late -cell_delay -{edge} 1.9.")
            with self.subTest(edge=edge), self.assertRaises(sta.StaError):
                sta.read_derate(text, 4)


class Netlist(unittest.TestCase):
    TEXT = ("module rca4 (CO);\n output CO;\n\n tap_hv FILLER_0_1 ();\n tap_hv TAP_2 ( );\n"
            " tap_hv TAP_3 (.VDD(VDD));\n inv_1_hv restore1 (.A(carry_n),\n    .Y(CO));\nendmodule\n")

    def test_unconnected_taps_are_left_out(self):
        text, count = sta.strip_physical(self.TEXT, {"tap_hv"})
        self.assertEqual(count, 2)
        self.assertNotIn("FILLER_0_1", text)
        self.assertNotIn("TAP_2", text)

    def test_a_connected_tap_and_logic_stay(self):
        text, count = sta.strip_physical(self.TEXT, {"tap_hv"})
        self.assertIn("TAP_3 (.VDD(VDD))", text)
        self.assertIn("inv_1_hv restore1", text)


class Buffer(unittest.TestCase):
    def led(self, text):
        return sta.chain_delay(sta.parse_path(text), CHAIN, "fa18_hv", "rise", lead=LEAD)

    def test_the_lead_is_read_from_the_description(self):
        self.assertEqual(sta.lead(sta.description()), LEAD)

    def test_the_chain_behind_the_buffer_is_timed_from_the_first_carry_in(self):
        self.assertAlmostEqual(self.led(BUFFERED_REPORT), 998.4, places=6)

    def test_a_path_without_the_buffer_fails(self):
        with self.assertRaises(sta.StaError) as caught:
            self.led(RISE_REPORT)
        self.assertIn("sub_buffer/A", str(caught.exception))

    def test_a_buffer_of_another_cell_fails(self):
        with self.assertRaises(sta.StaError) as caught:
            self.led(BUFFERED_REPORT.replace("sub_buffer/X (buf_4_hv)", "sub_buffer/X (inv_4_hv)"))
        self.assertIn("not through", str(caught.exception))

    def test_a_cell_between_the_buffer_and_the_first_carry_in_fails(self):
        line = "             0.1400    0.0000    0.2850 ^ add0/CI (fa18_hv)\n"
        extra = ("             0.1400    0.0000    0.2850 ^ extra/A (buf_4_hv)\n"
                 "   0.0793    0.1400    0.0500    0.3350 ^ extra/X (buf_4_hv)\n")
        with self.assertRaises(sta.StaError):
            self.led(BUFFERED_REPORT.replace(line, extra + line))

    def test_a_path_from_another_port_fails(self):
        with self.assertRaises(sta.StaError):
            self.led(BUFFERED_REPORT.replace("^ SUB (in)", "^ B[0] (in)"))

    def test_the_script_passes_the_buffer(self):
        script = sta.sta_script(sta.description(), ["a.lib"], "n.v", {"rise": 2.3, "fall": 1.6})
        self.assertIn("-from [get_ports SUB] -through [get_pins sub_buffer/X] -through [get_pins add0/CI]", script)

    def test_a_description_without_the_buffer_fails(self):
        with open(sta.DESCRIPTION) as handle:
            text = handle.read()
        self.assertEqual(text.count('buffer = "sub_buffer"\n'), 1)
        with tempfile.NamedTemporaryFile("w", suffix=".toml", delete=False) as handle:
            handle.write(text.replace('buffer = "sub_buffer"\n', ""))
        self.addCleanup(os.unlink, handle.name)
        with self.assertRaises(sta.StaError) as caught:
            sta.description(handle.name)
        self.assertIn("buffer", str(caught.exception))

    def test_both_sides_start_at_the_buffer_output(self):
        bench = sta.swing.Bench.load(sta.DESCRIPTION)
        self.assertEqual({path.name: path.start for path in bench.paths},
                         {"carry_rise_ps": "sub_buffered", "carry_fall_ps": "sub_buffered"})
        deck = sta.rca4_carry_deck.deck(sta.DESCRIPTION, "test").splitlines()
        self.assertIn("XBSUB sub sub_buffered vdd_cell vss buf_4_hv", deck)
        self.assertIn("XFA0 a0 bx0 sub_buffered s0 co0 vdd_cell vss fa18_hv", deck)


CELLS = "".join(f".subckt {cell} A B\n.ends\n" for cell in ("inv_1_hv", "xx2_hv", "fa18_hv", "buf_4_hv", "inv_4_hv"))


class Cells(unittest.TestCase):
    def setUp(self):
        self.deck = sta.rca4_carry_deck.deck(sta.DESCRIPTION, "test")

    def test_a_netlist_of_every_cell_misses_none(self):
        self.assertEqual(sta.missing_cells(self.deck, CELLS), [])

    def test_each_absent_cell_is_named(self):
        for cell in ("buf_4_hv", "inv_4_hv", "fa18_hv"):
            with self.subTest(cell=cell):
                text = CELLS.replace(f".subckt {cell} A B\n", "")
                self.assertEqual(sta.missing_cells(self.deck, text), [cell])

    def test_devices_inside_a_subcircuit_are_no_cells(self):
        self.assertIn("sg13_hv_nmos w=1.0u", self.deck)
        self.assertNotIn("sg13_hv_nmos", sta.missing_cells(self.deck, ""))

    def test_the_simulation_stops_on_a_missing_cell(self):
        folder = Folder(self)
        tool(folder.bin, "ngspice", "exit 0")
        netlist = os.path.join(folder.run, "cells.spice")
        with open(netlist, "w") as handle:
            handle.write(CELLS.replace(".subckt buf_4_hv A B\n", ""))
        with self.assertRaises(sta.StaError) as caught:
            sta.simulated(folder.run, "header.spice", netlist)
        self.assertIn("buf_4_hv", str(caught.exception))

    def test_a_missing_netlist_fails(self):
        folder = Folder(self)
        with self.assertRaises(sta.StaError):
            sta.simulated(folder.run, "header.spice", os.path.join(folder.run, "none.spice"))


# tool runs

class OpenSta(unittest.TestCase):
    def test_a_missing_report_fails(self):
        folder = Folder(self)
        tool(folder.bin, "sta", "exit 0")
        with self.assertRaises(sta.StaError) as caught:
            sta.run_sta(folder.run, "puts hello\n")
        self.assertIn("rpt", str(caught.exception))

    def test_a_failed_run_fails(self):
        folder = Folder(self)
        tool(folder.bin, "sta", "touch rise.rpt fall.rpt\nexit 1")
        with self.assertRaises(sta.StaError):
            sta.run_sta(folder.run, "puts hello\n")

    def test_a_black_box_fails(self):
        folder = Folder(self)
        tool(folder.bin, "sta", "touch rise.rpt fall.rpt\n"
             "echo 'Warning 198: rca4_logic.v line 21, module tap_hv not found. Creating black box for X.'")
        with self.assertRaises(sta.StaError):
            sta.run_sta(folder.run, "puts hello\n")

    def test_a_large_derate_warning_passes_only_with_a_stated_large_derate(self):
        warning = "Warning 469: rca4_sta.tcl line 1, derating factor greater than 2.0."
        self.assertEqual(sta.sta_errors(warning, {"rise": 2.3, "fall": 1.6}), [])
        self.assertEqual(sta.sta_errors(warning, {"rise": 1.9, "fall": 1.6}), [warning])
        self.assertEqual(sta.sta_errors(warning), [warning])

    def test_other_warnings_fail_with_a_large_derate(self):
        log = "Warning 469: derating factor greater than 2.0.\nWarning 198: module tap_hv not found."
        self.assertEqual(sta.sta_errors(log, {"rise": 2.3, "fall": 2.3}), ["Warning 198: module tap_hv not found."])

    def test_reports_are_read(self):
        folder = Folder(self)
        with open(os.path.join(folder.path, "rise.rpt"), "w") as handle:
            handle.write(RISE_REPORT)
        tool(folder.bin, "sta", f"cp {folder.path}/rise.rpt rise.rpt\ntouch fall.rpt")
        reports = sta.run_sta(folder.run, "puts hello\n")
        self.assertEqual(reports["rise"], RISE_REPORT)

    def test_the_script_derates_the_chain_and_reports_both_edges(self):
        script = sta.sta_script(sta.description(), ["a.lib"], "n.v", {"rise": 2.3, "fall": 1.6})
        self.assertIn("set_timing_derate -late -rise -cell_delay 2.3 [get_cells {add0 add1 add2 add3}]", script)
        self.assertIn("set_timing_derate -late -fall -cell_delay 1.6 [get_cells {add0 add1 add2 add3}]", script)
        self.assertIn("-rise_through [get_pins add3/CO]", script)
        self.assertIn("-fall_through [get_pins add3/CO]", script)
        self.assertIn("-input_transition_rise 0.06", script)


class Ngspice(unittest.TestCase):
    def test_a_failed_run_fails(self):
        folder = Folder(self)
        tool(folder.bin, "ngspice", "exit 1")
        with self.assertRaises(sta.StaError):
            sta.run_ngspice(folder.run, "deck.sp")

    def test_an_error_line_fails(self):
        folder = Folder(self)
        tool(folder.bin, "ngspice", "echo 'Error: unknown subckt: xfa0 a0 bx0 sub s0 co0 vdd_cell vss fa18_hv'")
        with self.assertRaises(sta.StaError):
            sta.run_ngspice(folder.run, "deck.sp")

    def test_the_kit_environment_reaches_ngspice(self):
        folder = Folder(self)
        tool(folder.bin, "ngspice", 'test "$PDK" = ihp-sg13g2 && test -f .spiceinit')
        sta.run_ngspice(folder.run, "deck.sp")

    def test_a_missing_data_file_fails(self):
        folder = Folder(self)
        tool(folder.bin, "ngspice", "exit 0")
        netlist = os.path.join(folder.run, "cells.spice")
        with open(netlist, "w") as handle:
            handle.write(CELLS)
        with self.assertRaises(sta.swing.SwingError):
            sta.simulated(folder.run, "header.spice", netlist)


class Main(unittest.TestCase):
    def test_without_the_signoff_environment_it_fails(self):
        names = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        with mock.patch.dict(os.environ, {name: "" for name in names}):
            out, err = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                self.assertEqual(sta.main(), 1)
        self.assertEqual(out.getvalue(), "")
        self.assertIn("SIGNOFF_CORNER", err.getvalue())

    def test_a_corner_without_liberty_fails(self):
        folder = Folder(self)
        with self.assertRaises(sta.StaError):
            sta.timed(sta.description(), "nokit", folder.run, [])


if __name__ == "__main__":
    unittest.main()
