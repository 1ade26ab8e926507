import contextlib
import importlib.util
import io
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("xx2_energy_check", os.path.join(ROOT, "benches", "xx2_energy_check.py"))
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)
swing = check.swing


def schematic(test, text):
    with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as handle:
        handle.write(text)
    test.addCleanup(os.remove, handle.name)
    return handle.name


# the hand count

class HandCount(unittest.TestCase):
    def test_rises_over_the_committed_sequence(self):
        bench = swing.Bench.load(check.BENCH)
        self.assertEqual(check.rises(bench), {"a": 4, "b": 4, "x": 4, "xn": 4})

    def test_junction_factor(self):
        self.assertEqual(check.junction_factor(0.0, 0.7, 0.3), 1.0)
        self.assertAlmostEqual(check.junction_factor(1e-9, 0.7, 0.3), 1.0, places=6)
        full = check.junction_factor(3.3, 0.74373, 0.27424)
        self.assertLess(full, 1.0)
        self.assertGreater(full, (1 + 3.3 / 0.74373) ** -0.27424)

    def test_one_nmos(self):
        path = schematic(self, ".subckt xx2_hv A Y VDD VSS\nXMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1\n.ends\n")
        nodes = check.node_capacitance(check.devices(path), 3.3)
        self.assertEqual(set(nodes), {"a", "y"})
        model = check.MODELS["sg13_hv_nmos"]
        oxide = model["epsroxo"] * check.EPSILON0 / model["toxo"]
        self.assertGreater(nodes["a"], oxide * 1e-6 * 0.45e-6)
        self.assertAlmostEqual(1e15 * nodes["a"], 2.927, delta=0.005)
        self.assertAlmostEqual(1e15 * nodes["y"], 0.685, delta=0.005)

    def test_committed_schematic_nodes(self):
        bench = swing.Bench.load(check.BENCH)
        rows, energy = check.hand_count(bench)
        self.assertEqual([row[0] for row in rows], ["a", "b", "nx", "px", "x", "xn"])
        self.assertGreater(energy, 0)

    def test_missing_schematic(self):
        with self.assertRaises(check.CheckError):
            check.devices(os.path.join(ROOT, "cells", "no_such_cell.spice"))

    def test_unreadable_device(self):
        path = schematic(self, ".subckt xx2_hv A Y VDD VSS\nXMN Y A VSS VSS nfet w=1.0u l=0.45u\n.ends\n")
        with self.assertRaises(check.CheckError):
            check.devices(path)

    def test_inner_node_missing_from_the_count(self):
        path = schematic(self, ".subckt xx2_hv A B X XN VDD VSS\n"
                               "XMN X A other VSS sg13_hv_nmos w=1.0u l=0.45u ng=1\n.ends\n")
        with self.assertRaises(check.CheckError):
            check.hand_count(swing.Bench.load(check.BENCH), schematic=path)


# against the simulation

class AgainstBench(unittest.TestCase):
    def test_energy_within_thirty_percent_of_the_hand_count(self):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = check.main([])
        self.assertEqual(code, 0, out.getvalue() + err.getvalue())
        ratio = float(out.getvalue().split("ratio = ")[1].split()[0])
        self.assertLess(abs(ratio - 1), check.TOLERANCE)


if __name__ == "__main__":
    unittest.main()
