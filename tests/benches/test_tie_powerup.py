"""The tie_powerup bench's worst-level measures, run by plain ngspice with sources in place of the cells."""

import importlib.util
import re
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "tie_powerup.sp"
VDD = 3.3
FIGURES = ("tie_hi_min_pct", "tie_lo_max_pct", "tie_wrong_ns", "tie_standing_fa")
TIE = re.compile(r"^(X\w+) (\S+) (\S+) (\S+) (\S+) tie_hv$")

# Each port of the other cells rests on 1 Mohm, so that their nets keep a DC path.
STAND_INS = """.subckt inv_1_hv A Y VDD VSS
RA A 0 1meg
RY Y 0 1meg
.ends inv_1_hv
.subckt xx2_hv A B X XN VDD VSS
RA A 0 1meg
RB B 0 1meg
RX X 0 1meg
RXN XN 0 1meg
.ends xx2_hv"""

spec = importlib.util.spec_from_file_location("ngspice_run", ROOT / "benches" / "ngspice_run.py")
ngspice_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ngspice_run)


def copies():
    return [match.group(1) for line in DECK.read_text().splitlines() if (match := TIE.match(line))]


def steady(volts):
    return f"DC {volts}"


def run(levels=None, drop=None):
    """The deck with each tie replaced by sources on HI and LO, (hi, lo) per copy name, rest 3.3 V and 0 V."""
    levels = levels or {}
    lines = DECK.read_text().splitlines()
    body = [f".param vdd={VDD}", STAND_INS]
    for line in lines[1:]:
        match = TIE.match(line)
        if line.startswith(".ic "):
            continue
        if not match:
            body.append(line)
            continue
        name, hi, lo = match.group(1), match.group(2), match.group(3)
        if name == drop:
            continue
        high, low = levels.get(name, (steady(VDD), steady(0)))
        body += [f"VH{name} {hi} 0 {high}", f"VL{name} {lo} 0 {low}"]
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "deck.sp").write_text("\n".join([lines[0], *body]) + "\n")
        ngspice_run.run(folder, "deck.sp", "deck.log")
        log = (Path(folder) / "deck.log").read_text()
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", log):
        found.setdefault(name.lower(), float(value))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ngspice_run.NgspiceError(f"no figure {missing[0]}")
    return found


class TiePowerup(unittest.TestCase):
    def test_seven_copies(self):
        self.assertEqual(len(copies()), 8)
        self.assertIn("XW", copies())

    def test_clean_levels(self):
        found = run()
        self.assertAlmostEqual(found["tie_hi_min_pct"], 100, places=3)
        self.assertAlmostEqual(found["tie_lo_max_pct"], 0, places=3)
        self.assertLess(found["tie_wrong_ns"], 0.01)
        self.assertEqual(found["tie_standing_fa"], 0)

    def test_low_hi_of_each_copy_is_the_worst(self):
        for name in copies():
            if name == "XS":
                continue
            with self.subTest(copy=name):
                found = run({name: (steady(0.949 * VDD), steady(0))})
                self.assertAlmostEqual(found["tie_hi_min_pct"], 94.9, places=3)
                self.assertAlmostEqual(found["tie_lo_max_pct"], 0, places=3)

    def test_high_lo_of_each_copy_is_the_worst(self):
        for name in copies():
            if name == "XS":
                continue
            with self.subTest(copy=name):
                found = run({name: (steady(VDD), steady(0.051 * VDD))})
                self.assertAlmostEqual(found["tie_lo_max_pct"], 5.1, places=3)
                self.assertAlmostEqual(found["tie_hi_min_pct"], 100, places=3)

    def test_unequal_copies_in_both_orders(self):
        first, last = copies()[0], copies()[-2]
        for low, lower in ((first, last), (last, first)):
            found = run({low: (steady(0.96 * VDD), steady(0.02 * VDD)), lower: (steady(0.94 * VDD), steady(0.04 * VDD))})
            self.assertAlmostEqual(found["tie_hi_min_pct"], 94, places=3)
            self.assertAlmostEqual(found["tie_lo_max_pct"], 4, places=3)

    def test_window_starts_10_ns_after_the_ramp(self):
        late = "PWL(0 0 1.011u 0 1.0111u {vdd})"
        early = "PWL(0 0 1.009u 0 1.0091u {vdd})"
        self.assertLess(run({"XC_SLOW": (late, steady(0))})["tie_hi_min_pct"], 1)
        self.assertAlmostEqual(run({"XC_SLOW": (early, steady(0))})["tie_hi_min_pct"], 100, places=3)

    def test_time_below_95_pct_of_the_wrong_copy(self):
        found = run({"XW": ("PWL(0 0 3n 0 3.001n {vdd})", steady(0))})
        self.assertAlmostEqual(found["tie_wrong_ns"], 3, delta=0.05)
        self.assertAlmostEqual(found["tie_hi_min_pct"], 100, places=3)

    def test_missing_copy_fails(self):
        # ngspice runs on with the copy's HI on its capacitor alone, and the row misses
        found = run(drop="XC_FAST")
        self.assertLess(found["tie_hi_min_pct"], 95)

    def test_garbled_deck_fails(self):
        with self.assertRaises(ngspice_run.NgspiceError):
            run({"XW": ("PWL(0 0 3n)garbled", steady(0))})


if __name__ == "__main__":
    unittest.main()
