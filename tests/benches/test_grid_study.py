"""The grid study's interpolation, its worst pick and its choice, on made-up surfaces."""

import importlib.util
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("grid_study", os.path.join(ROOT, "benches", "grid_study.py"))
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

SETTINGS = {"percent": 5.0, "ps": 2.0}
SLEWS, LOADS = study.FINE_SLEWS, study.FINE_LOADS


def made_up(function):
    return {(slew, load): function(slew, load) for slew in SLEWS for load in LOADS}


class Interpolation(unittest.TestCase):
    def test_bilinear_surface_is_exact_on_the_coarsest_grid(self):
        surface = made_up(lambda s, l: 0.1 + 0.3 * s + 12.0 * l + 2.0 * s * l)
        share, where = study.worst_share({("a", "cell_rise"): surface}, [SLEWS[0], SLEWS[-1]],
                                         [LOADS[0], LOADS[-1]], SETTINGS)
        self.assertLess(share, 1e-6)

    def test_by_hand_at_a_centre(self):
        surface = {(0.0, 0.0): 1.0, (1.0, 0.0): 2.0, (0.0, 1.0): 3.0, (1.0, 1.0): 5.0}
        self.assertAlmostEqual(study.interpolate(surface, [0.0, 1.0], [0.0, 1.0], 0.5, 0.5), 2.75)

    def test_outside_the_grid_fails(self):
        with self.assertRaises(study.StudyError):
            study.bracket([0.1, 0.2], 0.3)


class Choice(unittest.TestCase):
    def test_worst_is_found_in_either_order(self):
        bent = made_up(lambda s, l: 0.1 + 0.5 * s ** 0.5)
        flat = made_up(lambda s, l: 0.1 + 0.2 * s)
        grid = ([SLEWS[0], SLEWS[-1]], [LOADS[0], LOADS[-1]])
        for surfaces in ({("flat", "k"): flat, ("bent", "k"): bent}, {("bent", "k"): bent, ("flat", "k"): flat}):
            share, where = study.worst_share(surfaces, *grid, SETTINGS)
            self.assertEqual(where[0][0], "bent")
            self.assertGreater(share, 1)

    def test_a_bend_in_slew_adds_slew_points_only(self):
        bent = made_up(lambda s, l: 0.1 + 0.5 * s ** 0.5 + 10.0 * l)
        steps = study.choose({("bent", "cell_rise"): bent}, SETTINGS, 0.8)
        slews, loads, (share, _) = steps[-1]
        self.assertLessEqual(share, 0.8)
        self.assertEqual(loads, [LOADS[0], LOADS[-1]])
        self.assertGreater(len(slews), 2)
        self.assertEqual(slews, sorted(slews))

    def test_target_just_under_the_start_adds_a_point(self):
        bent = made_up(lambda s, l: 0.1 + 0.5 * s ** 0.5)
        first = study.choose({("b", "k"): bent}, SETTINGS, 1e9)
        self.assertEqual(len(first), 1)
        start = first[0][2][0]
        self.assertEqual(len(study.choose({("b", "k"): bent}, SETTINGS, start)), 1)
        self.assertGreater(len(study.choose({("b", "k"): bent}, SETTINGS, start * 0.999)), 1)


class Sweep(unittest.TestCase):
    def write(self, folder, text):
        path = os.path.join(folder, "sweep.csv")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def whole(self):
        rows = ["arc,kind,slew,load,value"]
        rows += [f"a,cell_rise,{slew},{load},0.1" for slew in SLEWS for load in LOADS]
        return "\n".join(rows) + "\n"

    def test_whole_sweep_reads(self):
        with tempfile.TemporaryDirectory() as folder:
            surfaces = study.read_sweep(self.write(folder, self.whole()))
        self.assertEqual(len(surfaces[("a", "cell_rise")]), len(SLEWS) * len(LOADS))

    def test_missing_point_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            text = "\n".join(self.whole().splitlines()[:-1]) + "\n"
            with self.assertRaises(study.StudyError):
                study.read_sweep(self.write(folder, text))

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(study.StudyError):
                study.read_sweep(self.write(folder, self.whole().replace(",0.1\n", ",nan\n", 1)))
            with self.assertRaises(study.StudyError):
                study.read_sweep(self.write(folder, self.whole().replace(",0.1\n", ",x\n", 1)))

    def test_missing_file_fails(self):
        with self.assertRaises(study.StudyError):
            study.read_sweep("/nonexistent/sweep.csv")


if __name__ == "__main__":
    unittest.main()
