"""The rca4_wire reader: a small SPEF in fF, the committed wire file, its refusals and its check."""

import contextlib
import importlib.util
import io
import math
import os
import sys
import tempfile
import tomllib
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("rca4_wire", os.path.join(ROOT, "benches", "rca4_wire.py"))
rca4_wire = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rca4_wire)
WireError = rca4_wire.WireError

FIXTURE = os.path.join(ROOT, "tests", "benches", "fixtures", "wire_small.spef")
COMMITTED = os.path.join(ROOT, "benches", "rca4_wire.toml")


def fixture():
    with open(FIXTURE) as handle:
        return handle.read()


def written(test, text, suffix=".spef"):
    handle = tempfile.NamedTemporaryFile("w", suffix=suffix, delete=False)
    handle.write(text)
    handle.close()
    test.addCleanup(os.remove, handle.name)
    return handle.name


def edited(test, old, new):
    """A copy of the small SPEF with one edit, written to a temporary file."""
    text = fixture()
    if text.count(old) != 1:
        raise AssertionError(f"'{old}' is not in the fixture exactly once")
    return written(test, text.replace(old, new))


def missing(test):
    folder = tempfile.TemporaryDirectory()
    test.addCleanup(folder.cleanup)
    return os.path.join(folder.name, "absent")


def run(arguments):
    """Exit code and standard error of main."""
    error = io.StringIO()
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(error):
        code = rca4_wire.main(arguments)
    return code, error.getvalue()


# reading the SPEF

class Reader(unittest.TestCase):
    def test_every_net_is_read_in_femtofarads(self):
        wire = rca4_wire.read_spef(FIXTURE)
        self.assertEqual(set(wire), {"A[0]", "INC[0]", "1'b1", "inc_carry[1]"})
        # 0.00273231 pF is 2.73231 fF
        self.assertAlmostEqual(wire["A[0]"], 2.73231, places=9)
        self.assertAlmostEqual(wire["INC[0]"], 1.22134, places=9)
        self.assertAlmostEqual(wire["inc_carry[1]"], 0.927214, places=9)

    def test_the_net_on_the_tie_high_is_keyed_1b1(self):
        wire = rca4_wire.read_spef(FIXTURE)
        self.assertAlmostEqual(wire["1'b1"], 1.27291, places=9)
        self.assertNotIn("_0_", wire)

    def test_a_net_on_the_tie_low_keeps_its_own_name(self):
        wire = rca4_wire.read_spef(edited(self, "*I *40:HI O *D tie_hv", "*I *40:LO O *D tie_hv"))
        self.assertIn("_0_", wire)
        self.assertNotIn("1'b1", wire)

    def test_femtofarads_are_taken_as_they_stand(self):
        path = edited(self, "*C_UNIT 1 PF", "*C_UNIT 1 FF")
        self.assertAlmostEqual(rca4_wire.read_spef(path)["A[0]"], 0.00273231, places=12)

    def test_a_capacitance_of_zero_is_accepted(self):
        path = edited(self, "*D_NET *1 0.00273231", "*D_NET *1 0")
        self.assertEqual(rca4_wire.read_spef(path)["A[0]"], 0.0)

    def test_one_net_is_enough(self):
        text = fixture()
        first = text[:text.index("*END") + len("*END\n")]
        self.assertEqual(set(rca4_wire.read_spef(written(self, first))), {"A[0]"})

    def test_the_written_file_reads_back(self):
        wire = rca4_wire.read_spef(FIXTURE)
        table = tomllib.loads(rca4_wire.text(wire, "wire_small.spef"))["wire_ff"]
        self.assertEqual(table, {name: float(f"{value:.6g}") for name, value in wire.items()})

    # A SPEF escapes special characters of a name with a backslash, which TOML reads as an escape of its own.
    def test_an_escaped_net_name_reads_back(self):
        wire = rca4_wire.read_spef(edited(self, "*26 inc_carry[1]", "*26 inc_carry\\[1\\]"))
        self.assertIn("inc_carry[1]", wire)
        table = tomllib.loads(rca4_wire.text(wire, "wire_small.spef"))["wire_ff"]
        self.assertEqual(set(table), set(wire))

    # IEEE 1481 lets *PORTS name a port by its index in the name map.
    def test_ports_given_by_index_keep_their_net_names(self):
        wire = rca4_wire.read_spef(edited(self, "*PORTS\nA[0] I\nINC[0] O\n", "*PORTS\n*1 I\n*10 O\n"))
        self.assertEqual(set(wire), {"A[0]", "INC[0]", "1'b1", "inc_carry[1]"})


# refusals

class Refusals(unittest.TestCase):
    def refused(self, path):
        with self.assertRaises(WireError):
            rca4_wire.read_spef(path)

    def test_a_missing_file_is_refused(self):
        self.refused(missing(self))

    def test_a_file_without_the_spef_line_is_refused(self):
        self.refused(edited(self, '*SPEF "ieee 1481-1999"\n', ""))
        self.refused(written(self, ""))

    def test_a_net_before_the_unit_is_refused(self):
        text = fixture().replace("*C_UNIT 1 PF\n", "")
        self.refused(written(self, text + "*C_UNIT 1 PF\n"))

    def test_a_unit_other_than_a_number_of_pf_or_ff_is_refused(self):
        for unit in ("1 NF", "0 PF", "-1 PF", "x PF", "1", "1 PF 1"):
            with self.subTest(unit=unit):
                self.refused(edited(self, "*C_UNIT 1 PF", f"*C_UNIT {unit}"))

    def test_a_unit_of_ten_ff_scales_the_values(self):
        wire = rca4_wire.read_spef(edited(self, "*C_UNIT 1 PF", "*C_UNIT 10 FF"))
        self.assertAlmostEqual(wire["A[0]"], 0.0273231, places=9)

    def test_a_capacitance_that_is_no_number_is_refused(self):
        for value in ("0.0027x", "small", "2,73"):
            with self.subTest(value=value):
                self.refused(edited(self, "*D_NET *1 0.00273231", f"*D_NET *1 {value}"))

    def test_a_negative_or_endless_capacitance_is_refused(self):
        for value in ("-1e-9", "-0.00273231", "inf", "-inf", "nan", "1e400"):
            with self.subTest(value=value):
                self.refused(edited(self, "*D_NET *1 0.00273231", f"*D_NET *1 {value}"))

    def test_a_net_without_its_capacitance_is_refused(self):
        self.refused(edited(self, "*D_NET *1 0.00273231", "*D_NET *1"))

    def test_a_net_given_twice_is_refused(self):
        self.refused(edited(self, "*D_NET *26 0.000927214", "*D_NET *1 0.000927214"))

    def test_a_file_without_nets_is_refused(self):
        text = fixture()
        self.refused(written(self, text[:text.index("*D_NET")]))

    def test_two_nets_on_the_tie_high_are_refused(self):
        self.refused(edited(self, "*I *46:CO O *D ha_1_hv", "*I *46:CO O *D ha_1_hv\n*I *48:HI O *D tie_hv"))

    def test_a_connection_without_an_instance_pin_is_refused(self):
        for line in ("*I *46 I *D ha_1_hv", "*I *46: I *D ha_1_hv", "*I"):
            with self.subTest(line=line):
                self.refused(edited(self, "*I *46:A I *D ha_1_hv", line))


# the committed wire file

class Committed(unittest.TestCase):
    def test_the_committed_file_is_toml(self):
        with open(COMMITTED, "rb") as handle:
            self.assertIn("wire_ff", tomllib.load(handle))

    def test_the_committed_file_says_how_it_is_generated(self):
        with open(COMMITTED) as handle:
            first = handle.readline()
        self.assertTrue(first.startswith("# Generated by python3 benches/rca4_wire.py "), first)

    def test_every_committed_value_is_a_positive_number(self):
        with open(COMMITTED, "rb") as handle:
            table = tomllib.load(handle)["wire_ff"]
        self.assertTrue(table)
        for name, value in table.items():
            with self.subTest(net=name):
                self.assertIsInstance(value, (int, float))
                self.assertNotIsInstance(value, bool)
                self.assertTrue(math.isfinite(value) and value > 0)


# checking a written file

class Check(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.output = os.path.join(folder.name, "rca4_wire.toml")
        self.assertEqual(run([FIXTURE, "-o", self.output]), (0, ""))

    def test_a_file_written_from_the_same_spef_passes(self):
        self.assertEqual(run(["--check", self.output, FIXTURE]), (0, ""))

    def test_a_changed_value_fails_and_names_the_file(self):
        with open(self.output) as handle:
            text = handle.read()
        self.assertEqual(text.count('"A[0]" = 2.73231\n'), 1)
        with open(self.output, "w") as handle:
            handle.write(text.replace('"A[0]" = 2.73231\n', '"A[0]" = 2.73232\n'))
        code, message = run(["--check", self.output, FIXTURE])
        self.assertEqual(code, 1)
        self.assertIn(self.output, message)

    def test_a_header_of_another_generator_fails(self):
        with open(self.output) as handle:
            text = handle.read()
        with open(self.output, "w") as handle:
            handle.write(text.replace("# Generated by python3 benches/rca4_wire.py", "# Written by", 1))
        self.assertEqual(run(["--check", self.output, FIXTURE])[0], 1)

    def test_a_missing_checked_file_fails(self):
        absent = missing(self)
        code, message = run(["--check", absent, FIXTURE])
        self.assertEqual(code, 1)
        self.assertIn(absent, message)

    def test_an_unreadable_spef_fails(self):
        code, message = run(["--check", self.output, missing(self)])
        self.assertEqual(code, 1)
        self.assertIn("cannot read", message)


if __name__ == "__main__":
    unittest.main()
