import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "benches"))
import fa18_sizing  # noqa: E402
import sizing  # noqa: E402
import xx2_sizing  # noqa: E402


class Resize(unittest.TestCase):
    def test_each_group_takes_its_width(self):
        text = xx2_sizing.resized((1.7, 0.65, 0.85, 1.3))
        widths = {line.split()[0]: line.split("w=")[1].split()[0] for line in text.splitlines() if " w=" in line}
        self.assertEqual(widths["XMPA"], "1.7u")
        self.assertEqual(widths["XMPB"], "1.7u")
        self.assertEqual(widths["XMNB"], "0.65u")
        self.assertEqual(widths["XMND"], "0.85u")
        self.assertEqual(widths["XMPD"], "1.3u")
        self.assertEqual(widths["XMNL"], "0.3u")
        self.assertEqual(widths["XMPL"], "0.3u")

    def refused(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "xx2_hv.spice")
            with open(path, "w") as handle:
                handle.write(text)
            with self.assertRaises(sizing.SizingError):
                sizing.resized(path, xx2_sizing.GROUPS, (1.1, 0.5, 0.5, 0.9))

    def test_device_without_width_is_refused(self):
        self.refused(".subckt xx2_hv A B X XN VDD VSS\nXMPA X A B VDD sg13_hv_pmos l=0.5u ng=1\n.ends\n")

    def test_schematic_without_a_group_device_is_refused(self):
        self.refused(".subckt xx2_hv A B X XN VDD VSS\nXMPA X A B VDD sg13_hv_pmos w=1.1u l=0.5u ng=1\n.ends\n")

    def test_missing_schematic_fails(self):
        with self.assertRaises(OSError):
            sizing.resized("/nonexistent/xx2_hv.spice", xx2_sizing.GROUPS, (1.1, 0.5, 0.5, 0.9))


class FullAdderGroups(unittest.TestCase):
    def test_every_group_device_is_in_the_schematic(self):
        text = fa18_sizing.resized((1.7, 0.65, 0.85, 0.35, 0.7, 1.3))
        widths = {line.split()[0]: line.split("w=")[1].split()[0] for line in text.splitlines() if " w=" in line}
        self.assertEqual(widths["XMPS"], "0.7u")
        self.assertEqual(widths["XMNJ"], "0.35u")
        self.assertEqual(widths["XMPK"], "1.3u")
        self.assertEqual(widths["XMPJ"], "1.3u")
        self.assertEqual(widths["XMPC"], "0.85u")
        self.assertEqual(widths["XMNL"], "0.3u")
        self.assertEqual(len(widths), 18)


if __name__ == "__main__":
    unittest.main()
