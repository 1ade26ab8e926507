import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "benches"))
import buf_4_sizing  # noqa: E402

SizingError = buf_4_sizing.SizingError
SIZES = {"wide": (1.0, 2.2), "narrow": (0.5, 1.1), "small": (0.3, 0.65), "beyond": (2.0, 4.4)}


def figures(delay_80, energy_80, delay_160=None, energy_160=None):
    return {"c80_x_delay_max_ps": delay_80, "c80_energy_fj": energy_80,
            "c160_x_delay_max_ps": delay_160 or 2 * delay_80, "c160_energy_fj": energy_160 or 2 * energy_80}


def results(table):
    """Both corners of each size, with the slow corner 1.5 times slower."""
    rows = []
    for size, (delay, energy) in table.items():
        rows.append((size, "typ", figures(delay, energy)))
        rows.append((size, "slow", figures(1.5 * delay, energy)))
    return rows


class Resize(unittest.TestCase):
    def test_first_stage_takes_the_widths_and_the_fingers_stay(self):
        text = buf_4_sizing.resized((0.6, 1.3))
        widths = {line.split()[0]: line.split("w=")[1].split()[0] for line in text.splitlines() if " w=" in line}
        self.assertEqual(widths["XMNA"], "0.6u")
        self.assertEqual(widths["XMPA"], "1.3u")
        for finger in "1234":
            self.assertEqual(widths[f"XMN{finger}"], "1.0u")
            self.assertEqual(widths[f"XMP{finger}"], "2.2u")
        self.assertEqual(len(widths), 10)


class Fits(unittest.TestCase):
    def test_one_finger_fits(self):
        self.assertTrue(buf_4_sizing.fits((1.0, 2.2)))

    def test_just_past_the_nmos_zone(self):
        self.assertFalse(buf_4_sizing.fits((1.05, 2.2)))

    def test_just_past_the_pmos_zone(self):
        self.assertFalse(buf_4_sizing.fits((1.0, 2.25)))


class Choose(unittest.TestCase):
    def test_least_edp_in_one_order(self):
        chosen, worst = buf_4_sizing.choose(results({"wide": (300, 770), "narrow": (450, 790)}), SIZES)
        self.assertEqual(chosen, "wide")
        self.assertAlmostEqual(worst["wide"], 1.0)

    def test_least_edp_in_the_other_order(self):
        chosen, _ = buf_4_sizing.choose(results({"wide": (450, 790), "narrow": (300, 770)}), SIZES)
        self.assertEqual(chosen, "narrow")

    def test_worst_case_decides(self):
        rows = [("wide", "typ", figures(300, 700, 500, 1200)), ("wide", "slow", figures(400, 700, 900, 1000)),
                ("narrow", "typ", figures(320, 700, 520, 1200)), ("narrow", "slow", figures(420, 700, 700, 1000))]
        chosen, worst = buf_4_sizing.choose(rows, SIZES)
        self.assertEqual(chosen, "narrow")
        self.assertAlmostEqual(worst["wide"], 900 / 700)

    def test_wider_than_one_finger_is_not_chosen(self):
        chosen, worst = buf_4_sizing.choose(results({"wide": (300, 770), "beyond": (250, 780)}), SIZES)
        self.assertEqual(chosen, "wide")
        self.assertAlmostEqual(worst["beyond"], 1.0)

    def test_tie_goes_to_the_narrower_stage_in_both_orders(self):
        self.assertEqual(buf_4_sizing.choose(results({"wide": (300, 700), "narrow": (300, 700)}), SIZES)[0],
                         "narrow")
        self.assertEqual(buf_4_sizing.choose(results({"small": (300, 700), "narrow": (300, 700)}), SIZES)[0],
                         "small")

    def test_missing_figure_fails(self):
        rows = results({"wide": (300, 770)})
        del rows[1][2]["c160_energy_fj"]
        with self.assertRaises(SizingError):
            buf_4_sizing.choose(rows, SIZES)

    def test_size_missing_from_a_case_fails(self):
        rows = results({"wide": (300, 770), "narrow": (450, 790)})[:-1]
        with self.assertRaises(SizingError):
            buf_4_sizing.choose(rows, SIZES)

    def test_edp_not_positive_fails(self):
        with self.assertRaises(SizingError):
            buf_4_sizing.choose(results({"wide": (300, 770), "narrow": (0, 790)}), SIZES)

    def test_no_results_fail(self):
        with self.assertRaises(SizingError):
            buf_4_sizing.choose([], SIZES)

    def test_unknown_size_fails(self):
        with self.assertRaises(SizingError):
            buf_4_sizing.choose(results({"other": (300, 770)}), SIZES)

    def test_only_wider_sizes_fail(self):
        with self.assertRaises(SizingError):
            buf_4_sizing.choose(results({"beyond": (300, 770)}), SIZES)


class Measured(unittest.TestCase):
    def test_meas_lines_are_read(self):
        log = "x_rise              =  2.796030e-10 targ=  2.039899e-08 trig=  2.011939e-08\nother text\n"
        self.assertEqual(buf_4_sizing.measured(log), {"x_rise": 2.796030e-10})

    def test_garbled_number_fails(self):
        with self.assertRaises(SizingError):
            buf_4_sizing.measured("x_fall = 3.0.1e-10 targ= 1e-08 trig= 1e-08\n")

    def test_failed_meas_is_missing(self):
        self.assertEqual(buf_4_sizing.measured("x_fall failed!\n"), {})


class Agrees(unittest.TestCase):
    def test_within_the_share(self):
        self.assertTrue(buf_4_sizing.agrees(100.9, 100.0, 0.01))
        self.assertTrue(buf_4_sizing.agrees(99.1, 100.0, 0.01))

    def test_just_past_the_share(self):
        self.assertFalse(buf_4_sizing.agrees(101.1, 100.0, 0.01))
        self.assertFalse(buf_4_sizing.agrees(98.9, 100.0, 0.01))

    def test_value_not_positive_fails(self):
        with self.assertRaises(SizingError):
            buf_4_sizing.agrees(0.0, 100.0, 0.01)


class HandCheck(unittest.TestCase):
    def test_full_first_stage_at_typ_agrees(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertTrue(buf_4_sizing.check(folder))


if __name__ == "__main__":
    unittest.main()
