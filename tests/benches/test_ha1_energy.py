import contextlib
import dataclasses
import importlib.util
import io
import os
import sys
import tempfile
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("ha1_energy_check", os.path.join(ROOT, "benches", "ha1_energy_check.py"))
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)
common = check.common
swing = common.swing


def schematic(test, text):
    with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as handle:
        handle.write(text)
    test.addCleanup(os.remove, handle.name)
    return handle.name


def quiet_main(cell, arguments=()):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = common.main(list(arguments), cell)
    return code, out.getvalue(), err.getvalue()


# the hand count

class HandCount(unittest.TestCase):
    def setUp(self):
        self.bench = swing.Bench.load(check.HA_1.bench)

    def test_rises_over_the_committed_sequence(self):
        self.assertEqual(common.rises(self.bench, check.HA_1.internal),
                         {"a": 4, "b": 4, "s": 4, "co": 3, "x": 4, "xn": 4, "cn": 3})

    def test_inner_rises_of_the_series_nodes(self):
        found = common.devices(check.HA_1.schematic, "ha_1_hv")
        self.assertEqual(common.inner_rises(self.bench, found, check.HA_1.inner, check.HA_1.internal),
                         {"nx": 3, "px": 3, "ng": 3})

    def test_committed_schematic_nodes(self):
        rows, energy = common.hand_count(self.bench, cell=check.HA_1)
        self.assertEqual([row[0] for row in rows], ["a", "b", "cn", "co", "ng", "nx", "px", "s", "x", "xn"])
        self.assertGreater(energy, 0)

    def test_outputs_come_from_inverters(self):
        found = {device["name"]: device for device in common.devices(check.HA_1.schematic, "ha_1_hv")}
        self.assertEqual({name: (found[name]["gate"], found[name]["drain"]) for name in ("XMNS", "XMPS", "XMNO", "XMPO")},
                         {"XMNS": ("xn", "s"), "XMPS": ("xn", "s"), "XMNO": ("cn", "co"), "XMPO": ("cn", "co")})

    def test_internal_net_left_out(self):
        cell = dataclasses.replace(check.HA_1, internal={"x": "a ^ b", "xn": "not (a ^ b)"})
        with self.assertRaisesRegex(common.CheckError, "disagree on the nodes cn"):
            common.hand_count(self.bench, cell=cell)

    def test_missing_schematic(self):
        cell = dataclasses.replace(check.HA_1, schematic=os.path.join(ROOT, "cells", "no_such_cell.spice"))
        with self.assertRaisesRegex(common.CheckError, "cannot read"):
            common.hand_count(self.bench, cell=cell)

    def test_garbled_device_line(self):
        path = schematic(self, ".subckt ha_1_hv A B S CO VDD VSS\nXMNP CO S VSS VSS sg13_hv_nmos w=0.7 l=0.45u\n.ends\n")
        with self.assertRaisesRegex(common.CheckError, "needs w and l"):
            common.devices(path, "ha_1_hv")

    def test_missing_deck(self):
        cell = dataclasses.replace(check.HA_1, deck=os.path.join(ROOT, "benches", "no_such.sp"))
        code, _, err = quiet_main(cell)
        self.assertEqual(code, 1)
        self.assertIn("cannot read", err)


# the 30 % limit

class Limit(unittest.TestCase):
    def verdict(self, ratio):
        with mock.patch.object(common, "check", return_value=([], 100.0, 100.0 * ratio, ratio)):
            return quiet_main(check.HA_1)[0]

    def test_inside_the_limit(self):
        self.assertEqual(self.verdict(1.29), 0)
        self.assertEqual(self.verdict(0.71), 0)

    def test_just_past_the_limit(self):
        self.assertEqual(self.verdict(1.31), 1)
        self.assertEqual(self.verdict(0.69), 1)

    def test_factor_of_two(self):
        self.assertEqual(self.verdict(2.0), 1)
        self.assertEqual(self.verdict(0.5), 1)


# against the simulation

class AgainstBench(unittest.TestCase):
    def test_energy_within_thirty_percent_of_the_hand_count(self):
        code, out, err = quiet_main(check.HA_1)
        self.assertEqual(code, 0, out + err)
        ratio = float(out.split("ratio = ")[1].split()[0])
        self.assertLess(abs(ratio - 1), common.TOLERANCE)


if __name__ == "__main__":
    unittest.main()
