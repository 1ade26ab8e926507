import contextlib
import dataclasses
import importlib.util
import io
import os
import sys
import tempfile
import tomllib
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("fa18_energy_check",
                                              os.path.join(ROOT, "benches", "fa18_energy_check.py"))
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)
common = check.common
swing = common.swing


def schematic(test, text):
    with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as handle:
        handle.write(text)
    test.addCleanup(os.remove, handle.name)
    return handle.name


def module_one_rises(vectors):
    """nx and px of module 1 traced through the sequence: nx is 0 while B is 1 and charges at AB = 10,
    px is 1 while B is 0 and discharges at AB = 01, and both hold otherwise."""
    nx, px, rises = 0, 0, {"nx": 0, "px": 0}
    for step, vector in enumerate(vectors):
        a, b = int(vector[0]), int(vector[1])
        new_nx = 0 if b else (1 if a else nx)
        new_px = 1 if not b else (0 if not a else px)
        if step:
            rises["nx"] += int(nx == 0 and new_nx == 1)
            rises["px"] += int(px == 0 and new_px == 1)
        nx, px = new_nx, new_px
    return rises


# the hand count

class HandCount(unittest.TestCase):
    def setUp(self):
        self.bench = swing.Bench.load(check.FA18.bench)

    def test_every_port_and_internal_net_rises_16_times(self):
        self.assertEqual(common.rises(self.bench, check.FA18.internal),
                         dict.fromkeys(["a", "b", "ci", "s", "co", "h", "hn"], 16))

    def test_inner_rises_over_the_committed_sequence(self):
        found = common.devices(check.FA18.schematic, "fa18_hv")
        counted = common.inner_rises(self.bench, found, check.FA18.inner, check.FA18.internal)
        self.assertEqual(counted, module_one_rises(self.bench.vectors))
        self.assertEqual(counted, {"nx": 10, "px": 9})

    def test_inner_rule_gives_the_xx2_count(self):
        bench = swing.Bench.load(common.XX2.bench)
        found = common.devices(common.XX2.schematic)
        self.assertEqual(common.inner_rises(bench, found, ("nx", "px")), {"nx": 3, "px": 3})

    def test_inner_node_charged_twice(self):
        with open(common.XX2.bench, "rb") as handle:
            bench = swing.Bench(dict(tomllib.load(handle), vectors=["00", "10", "01", "10", "00"],
                                     every_transition=False))
        found = common.devices(common.XX2.schematic)
        self.assertEqual(common.inner_rises(bench, found, ("nx", "px")), {"nx": 2, "px": 1})

    def test_inner_node_joined_to_both_rails(self):
        path = schematic(self, ".subckt fa18_hv A B CI S CO VDD VSS\n"
                               "XMN nx A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1\n"
                               "XMP nx B VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1\n.ends\n")
        with self.assertRaisesRegex(common.CheckError, "nx is joined to both levels at vector 100"):
            common.inner_rises(self.bench, common.devices(path, "fa18_hv"), ("nx",))

    def test_committed_schematic_nodes(self):
        rows, energy = common.hand_count(self.bench, cell=check.FA18)
        self.assertEqual([row[0] for row in rows], ["a", "b", "ci", "co", "h", "hn", "nx", "px", "s"])
        self.assertGreater(energy, 0)

    def test_internal_net_left_out(self):
        cell = dataclasses.replace(check.FA18, internal={"h": "a ^ b"})
        with self.assertRaisesRegex(common.CheckError, "disagree on the nodes hn"):
            common.hand_count(self.bench, cell=cell)

    def test_declared_inner_net_missing_from_the_schematic(self):
        cell = dataclasses.replace(check.FA18, inner=("nx", "px", "ny"))
        with self.assertRaisesRegex(common.CheckError, "disagree on the nodes ny"):
            common.hand_count(self.bench, cell=cell)

    def test_missing_deck(self):
        cell = dataclasses.replace(check.FA18, deck=os.path.join(ROOT, "benches", "no_such.sp"))
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()) as err:
            self.assertEqual(common.main([], cell), 1)
        self.assertIn("cannot read", err.getvalue())


# against the simulation

class AgainstBench(unittest.TestCase):
    def test_energy_within_thirty_percent_of_the_hand_count(self):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = check.main([])
        self.assertEqual(code, 0, out.getvalue() + err.getvalue())
        ratio = float(out.getvalue().split("ratio = ")[1].split()[0])
        self.assertLess(abs(ratio - 1), common.TOLERANCE)


if __name__ == "__main__":
    unittest.main()
