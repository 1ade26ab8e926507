"""The xor3t bench run by plain ngspice against the hand value of Eq. 1, and the hand script's own cases."""

import contextlib
import importlib.util
import io
import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "xor3t.sp"
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
SPICEINIT = MODELS.parent / ".spiceinit"
TYP = (".lib cornerMOShv.lib mos_tt", ".temp 25", ".param vdd=3.3")
FIGURES = ("low00", "low00_pct", "vtp_cc", "low00_over_vtp", "vtn_cc", "id_off", "id_limit", "id_on",
           "limit_vgs", "limit_leak_ratio", "limit_margin_dec", "limit_to_vtn_dec", "limit_below_vtn")

spec = importlib.util.spec_from_file_location("xor3t_hand", ROOT / "benches" / "xor3t_hand.py")
hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hand)


class RunError(Exception):
    pass


def figures(text, names=FIGURES):
    """The named 'name = number' lines of an ngspice log. A missing, failed or repeated figure is an error."""
    if re.search(r"(?im)^\s*(error|fatal)\b|failed!|simulation\(s\) aborted|timestep too small", text):
        raise RunError("ngspice reported an error or a failed measure")
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", text):
        found.setdefault(name.lower(), []).append(value)
    values = {}
    for name in names:
        if name not in found:
            raise RunError(f"no figure {name}")
        if len(set(found[name])) > 1:
            raise RunError(f"{name} printed with different values {found[name]}")
        try:
            values[name] = float(found[name][0])
        except ValueError:
            raise RunError(f"{name} = {found[name][0]} is not a number") from None
        if not math.isfinite(values[name]):
            raise RunError(f"{name} = {values[name]}")
    return values


def run_plain(header=TYP, changes=()):
    """The deck with a typical corner header and the INV_1 schematic, in a folder of its own."""
    lines = DECK.read_text().split("\n")
    body = lines[1:]
    for old, new in changes:
        body = [new if line == old else line for line in body]
    deck = [lines[0], *header, f".include {ROOT / 'cells' / 'inv_1_hv.spice'}", *body]
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(SPICEINIT, folder)
        Path(folder, "xor3t.sp").write_text("\n".join(deck))
        done = subprocess.run(["ngspice", "-b", "xor3t.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=300, env=dict(os.environ, PDK="ihp-sg13g2"))
    if done.returncode != 0:
        raise RunError(f"ngspice exit code {done.returncode}")
    return figures(done.stdout + done.stderr)


class TypicalRun(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.values = run_plain()
        cls.hand = hand.hand_value("typ")

    def test_low00_near_hand_value(self):
        simulated, value = self.values["low00"], self.hand["low00_hand"]
        self.assertTrue(hand.agrees(simulated, value),
                        f"simulated {simulated:.4f} V over hand {value:.4f} V is {simulated / value:.3f}")

    def test_figures_follow_from_measures(self):
        v = self.values
        self.assertAlmostEqual(v["low00_pct"], 100 * v["low00"] / 3.3, places=4)
        self.assertAlmostEqual(v["low00_over_vtp"], v["low00"] / v["vtp_cc"], places=5)
        self.assertAlmostEqual(v["limit_vgs"], 0.05 * 3.3, places=6)
        self.assertAlmostEqual(v["limit_leak_ratio"], v["id_limit"] / v["id_off"], delta=1e-4 * v["limit_leak_ratio"])
        self.assertAlmostEqual(v["limit_margin_dec"], math.log10(v["id_on"] / v["id_limit"]), places=5)
        self.assertAlmostEqual(v["limit_to_vtn_dec"], math.log10(100e-9 * 1.0 / 0.45 / v["id_limit"]), places=4)
        self.assertAlmostEqual(v["limit_below_vtn"], v["vtn_cc"] - 0.165, places=6)


class FailedRuns(unittest.TestCase):
    def test_unreachable_criterion_fails(self):
        with self.assertRaises(RunError):
            run_plain(changes=[(".param icc=100n", ".param icc=1")])

    def test_missing_models_fail(self):
        with self.assertRaises(RunError):
            run_plain(header=TYP[1:])


class Figures(unittest.TestCase):
    LOG = "\n".join(f"{name} = 1.0e+00" for name in FIGURES)

    def test_complete_log(self):
        self.assertEqual(figures(self.LOG)["low00"], 1.0)

    def test_missing_figure(self):
        with self.assertRaises(RunError):
            figures(self.LOG.replace("vtp_cc = 1.0e+00", ""))

    def test_garbled_figure(self):
        with self.assertRaises(RunError):
            figures(self.LOG.replace("vtp_cc = 1.0e+00", "vtp_cc = 1.3.4"))

    def test_failed_measure(self):
        with self.assertRaises(RunError):
            figures(self.LOG + "\n meas dc vtp_cc find v(psg) when v(pnorm)=1 failed!")

    def test_nan_figure(self):
        with self.assertRaises(RunError):
            figures(self.LOG.replace("low00 = 1.0e+00", "low00 = nan"))

    def test_repeated_figure_differs(self):
        with self.assertRaises(RunError):
            figures(self.LOG + "\nlow00 = 2.0e+00")


class Agreement(unittest.TestCase):
    def test_just_inside(self):
        self.assertTrue(hand.agrees(1.2499, 1.0))
        self.assertTrue(hand.agrees(0.7501, 1.0))

    def test_just_past(self):
        self.assertFalse(hand.agrees(1.2501, 1.0))
        self.assertFalse(hand.agrees(0.7499, 1.0))

    def test_factor_of_two_both_ways(self):
        self.assertFalse(hand.agrees(2.0, 1.0))
        self.assertFalse(hand.agrees(1.0, 2.0))

    def test_bad_levels(self):
        for simulated, value in ((0.0, 1.0), (1.0, 0.0), (math.nan, 1.0), (1.0, math.inf), (-1.0, 1.0)):
            with self.assertRaises(hand.HandError):
                hand.agrees(simulated, value)


class Solver(unittest.TestCase):
    @staticmethod
    def terms(vt0):
        return {"vt0": vt0, "gamma": 0.0, "phi0": 0.9, "cf": 0.0, "cfb": 0.0, "cfd": 0.0}

    def test_threshold_just_below_vdd(self):
        self.assertAlmostEqual(hand.settled_low(self.terms(3.299), 3.3), 3.299, places=6)

    def test_threshold_just_above_vdd(self):
        with self.assertRaises(hand.HandError):
            hand.settled_low(self.terms(3.301), 3.3)

    def test_body_effect_raises_level(self):
        plain = hand.settled_low(self.terms(0.7), 3.3)
        body = hand.settled_low(self.terms(0.7) | {"gamma": 0.8}, 3.3)
        self.assertAlmostEqual(plain, 0.7, places=6)
        self.assertGreater(body, plain)


class Parsing(unittest.TestCase):
    def test_numbers(self):
        self.assertAlmostEqual(hand.spice_number("2.2u"), 2.2e-6)
        self.assertAlmostEqual(hand.spice_number("10f"), 1e-14)
        self.assertAlmostEqual(hand.spice_number("1meg"), 1e6)
        for garbled in ("", "u2", "2.2.2u", "abc"):
            with self.assertRaises(hand.HandError):
                hand.spice_number(garbled)

    def test_expressions(self):
        self.assertAlmostEqual(hand.evaluate("'-1.0717*sg13g2_hv_pmos_vfbo'", {"sg13g2_hv_pmos_vfbo": 1.0}), -1.0717)
        self.assertAlmostEqual(hand.evaluate("'3.537e-08 -((1-pre_layout)*1e-07 )'", {"pre_layout": 1.0}), 3.537e-08)
        garbled = (("'-1.0717*'", {}), ("'x*2'", {}), ("'exp(1)'", {}), ("'1/0'", {}), ("'a.b'", {"a": 1.0}))
        for text, names in garbled:
            with self.assertRaises(hand.HandError):
                hand.evaluate(text, names)


@unittest.skipUnless(MODELS.is_dir(), "the kit's ngspice models are not installed")
class KitFiles(unittest.TestCase):
    """Copies of the kit's three model files, one of them spoiled at a time."""

    FILES = ("cornerMOShv.lib", "sg13g2_moshv_mod.lib", "sg13g2_moshv_parm.lib")

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        for name in self.FILES:
            shutil.copy(MODELS / name, self.folder)

    def spoil(self, name, pattern, replacement):
        path = self.folder / name
        text, count = re.subn(pattern, replacement, path.read_text(), count=1)
        self.assertEqual(count, 1, pattern)
        path.write_text(text)

    def test_copy_gives_kit_value(self):
        self.assertAlmostEqual(hand.hand_value("typ", models=self.folder)["low00_hand"],
                               hand.hand_value("typ", models=MODELS)["low00_hand"], places=9)

    def test_missing_parameter(self):
        self.spoil("sg13g2_moshv_parm.lib", r"(?s)(sg13g2_hv_pmos_psp.*?)\bnsubo\s*=\s*\S+", r"\1")
        with self.assertRaises(hand.HandError):
            hand.hand_value("typ", models=self.folder)

    def test_garbled_parameter(self):
        self.spoil("sg13g2_moshv_parm.lib", r"'-1\.0717\*sg13g2_hv_pmos_vfbo'", "'-1.0717*'")
        with self.assertRaises(hand.HandError):
            hand.hand_value("typ", models=self.folder)

    def test_missing_section(self):
        self.spoil("cornerMOShv.lib", r"(?m)^\.LIB mos_tt$", ".LIB mos_tx")
        with self.assertRaises(hand.HandError):
            hand.hand_value("typ", models=self.folder)

    def test_missing_file(self):
        (self.folder / "sg13g2_moshv_parm.lib").unlink()
        with contextlib.redirect_stderr(io.StringIO()) as message:
            self.assertNotEqual(hand.main(["--models", str(self.folder)]), 0)
        self.assertIn("sg13g2_moshv_parm.lib", message.getvalue())

    def test_subthreshold_term_just_above_zero(self):
        self.spoil("sg13g2_moshv_parm.lib", r"(?s)(sg13g2_hv_pmos_psp.*?\bpscel\s*=\s*)0\.0", r"\g<1>1e-12")
        with self.assertRaises(hand.HandError):
            hand.hand_value("typ", models=self.folder)

    def test_deck_without_width(self):
        deck = self.folder / "xor3t.sp"
        deck.write_text(re.sub(r"\bpmos_w=\S+ ", "", DECK.read_text()))
        with self.assertRaises(hand.HandError):
            hand.hand_value("typ", deck=deck, models=MODELS)


if __name__ == "__main__":
    unittest.main()
