import contextlib
import io
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "benches"))
import ha1_sizing  # noqa: E402
import sizing  # noqa: E402


def widths(text):
    return {line.split()[0]: line.split("w=")[1].split()[0] for line in text.splitlines() if " w=" in line}


class Groups(unittest.TestCase):
    def test_each_group_takes_its_width(self):
        found = widths(ha1_sizing.resized((1.7, 0.65, 0.85, 1.3, 0.35, 0.45, 0.95)))
        self.assertEqual((found["XMPA"], found["XMPB"]), ("1.7u", "1.7u"))
        self.assertEqual((found["XMNA"], found["XMNB"]), ("0.65u", "0.65u"))
        self.assertEqual((found["XMNC"], found["XMND"]), ("0.85u", "0.85u"))
        self.assertEqual((found["XMPC"], found["XMPD"]), ("1.3u", "1.3u"))
        self.assertEqual((found["XMNT"], found["XMPT"], found["XMNP"]), ("0.35u", "0.45u", "0.95u"))
        self.assertEqual((found["XMNL"], found["XMPL"]), ("0.3u", "0.3u"))
        self.assertEqual(len(found), 13)

    def test_schematic_holds_the_chosen_size(self):
        with open(ha1_sizing.SCHEMATIC) as handle:
            committed = widths(handle.read())
        self.assertEqual(widths(ha1_sizing.resized(ha1_sizing.SIZES[ha1_sizing.CHOSEN])), committed)

    def test_module_keeps_the_xx2_sizes(self):
        self.assertEqual(ha1_sizing.SIZES[ha1_sizing.CHOSEN][:4], ha1_sizing.XX2)

    def test_every_width_takes_a_contact_and_fits_its_zone(self):
        limits = [2.2, 1.0, 1.0, 2.2, 1.0, 2.2, 1.0]
        for name, size in ha1_sizing.SIZES.items():
            for width, limit in zip(size, limits):
                self.assertGreaterEqual(width, 0.3, name)
                self.assertLessEqual(width, limit, name)
                self.assertAlmostEqual(width * 20, round(width * 20), msg=name)

    def test_unknown_size_is_refused(self):
        with contextlib.redirect_stderr(io.StringIO()) as err, self.assertRaises(SystemExit) as stop:
            ha1_sizing.main(["no_such_size"])
        self.assertEqual(stop.exception.code, 2)
        self.assertIn("no such size: no_such_size", err.getvalue())

    def test_schematic_without_a_carry_device_is_refused(self):
        groups = dict(ha1_sizing.GROUPS, XMNQ=6)
        with self.assertRaisesRegex(sizing.SizingError, "no device XMNQ"):
            sizing.resized(ha1_sizing.SCHEMATIC, groups, ha1_sizing.SIZES[ha1_sizing.CHOSEN])


if __name__ == "__main__":
    unittest.main()
