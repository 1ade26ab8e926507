import contextlib
import io
import os
import re
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "benches"))
import ha1_sizing  # noqa: E402
import sizing  # noqa: E402


def widths(text):
    return {line.split()[0]: line.split("w=")[1].split()[0] for line in text.splitlines() if " w=" in line}


def committed_symbolic():
    with open(ha1_sizing.SYMBOLIC) as handle:
        return handle.read()


def rows(text):
    """Each row's slots of a symbolic source."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"(nmos|pmos)\s+l=\d+\s*:(.*)", line)
        if match:
            found[match.group(1)] = match.group(2).split()
    return found


def schematic_devices():
    with open(ha1_sizing.SCHEMATIC) as handle:
        lines = [line.split() for line in handle if line.startswith("XM")]
    return {fields[0]: {"drain": fields[1], "gate": fields[2], "source": fields[3]} for fields in lines}


class Groups(unittest.TestCase):
    def test_each_group_takes_its_width(self):
        found = widths(ha1_sizing.resized((1.7, 0.65, 0.85, 1.3, 0.35, 0.45, 0.95, 0.4, 0.55, 1.2)))
        self.assertEqual((found["XMPA"], found["XMPB"]), ("1.7u", "1.7u"))
        self.assertEqual((found["XMNA"], found["XMNB"]), ("0.65u", "0.65u"))
        self.assertEqual((found["XMNC"], found["XMND"]), ("0.85u", "0.85u"))
        self.assertEqual((found["XMPC"], found["XMPD"]), ("1.3u", "1.3u"))
        self.assertEqual((found["XMNS"], found["XMPS"]), ("0.35u", "0.45u"))
        self.assertEqual((found["XMNG"], found["XMNH"], found["XMPG"], found["XMPH"]), ("0.95u", "0.95u", "0.4u", "0.4u"))
        self.assertEqual((found["XMNO"], found["XMPO"]), ("0.55u", "1.2u"))
        self.assertEqual((found["XMNL"], found["XMPL"]), ("0.3u", "0.3u"))
        self.assertEqual(len(found), 18)

    def test_schematic_holds_the_chosen_size(self):
        with open(ha1_sizing.SCHEMATIC) as handle:
            committed = widths(handle.read())
        self.assertEqual(widths(ha1_sizing.resized(ha1_sizing.SIZES[ha1_sizing.CHOSEN])), committed)

    def test_module_keeps_the_xx2_sizes(self):
        self.assertEqual(ha1_sizing.SIZES[ha1_sizing.CHOSEN][:4], ha1_sizing.XX2)

    def test_every_width_takes_a_contact_and_fits_its_zone(self):
        limits = [2.2, 1.0, 1.0, 2.2, 1.0, 2.2, 1.0, 2.2, 1.0, 2.2]
        for name, size in ha1_sizing.SIZES.items():
            self.assertEqual(len(size), len(limits), name)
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


class Symbolic(unittest.TestCase):
    def test_every_slot_is_the_device_of_the_schematic(self):
        slots = rows(committed_symbolic())
        devices = schematic_devices()
        self.assertEqual(set(ha1_sizing.SLOTS), set(devices))
        for name, (row, slot) in ha1_sizing.SLOTS.items():
            with self.subTest(device=name):
                gate = slots[row][slot - 1].split("/")[0]
                ends = {slots[row][slot - 2], slots[row][slot]}
                self.assertEqual(gate, devices[name]["gate"])
                self.assertEqual(ends, {devices[name]["drain"], devices[name]["source"]})

    def test_committed_symbolic_holds_the_chosen_size(self):
        text = committed_symbolic()
        self.assertEqual(ha1_sizing.resized_symbolic(text, ha1_sizing.SIZES[ha1_sizing.CHOSEN]), text)

    def test_each_slot_takes_its_group_and_the_loop_keeps_its_own(self):
        size = (1.7, 0.65, 0.85, 1.3, 0.35, 0.45, 0.95, 0.4, 0.55, 1.2)
        slots = rows(ha1_sizing.resized_symbolic(committed_symbolic(), size))
        for name, (row, slot) in ha1_sizing.SLOTS.items():
            units = slots[row][slot - 1].split("/")[1]
            expected = 6 if name in ("XMNL", "XMPL") else round(size[ha1_sizing.GROUPS[name]] * 20)
            self.assertEqual(int(units), expected, name)

    def test_a_width_off_the_grid_is_refused(self):
        size = list(ha1_sizing.SIZES[ha1_sizing.CHOSEN])
        size[4] = 0.52
        with self.assertRaisesRegex(ha1_sizing.SizeError, "off the 0.05 um grid"):
            ha1_sizing.resized_symbolic(committed_symbolic(), size)

    def test_a_missing_row_is_refused(self):
        text = "\n".join(line for line in committed_symbolic().splitlines() if not line.startswith("pmos"))
        with self.assertRaisesRegex(ha1_sizing.SizeError, "no pmos row"):
            ha1_sizing.resized_symbolic(text, ha1_sizing.SIZES[ha1_sizing.CHOSEN])

    def test_a_slot_without_a_gate_is_refused(self):
        text = committed_symbolic().replace("S XN/10 VSS", "S . VSS", 1)
        with self.assertRaisesRegex(ha1_sizing.SizeError, "slot 2 of the nmos row holds no gate for XMNS"):
            ha1_sizing.resized_symbolic(text, ha1_sizing.SIZES[ha1_sizing.CHOSEN])


if __name__ == "__main__":
    unittest.main()
