import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import kit_drivers  # noqa: E402

DriverError = kit_drivers.DriverError
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")

SETTINGS = {"start": 0.5e-9, "period": 5e-9, "quiet": 1e-9, "level_pct": 1.0, "leakage_pct": 1.0}

LEF = """MACRO other_cell
  SIZE 9.0 BY 9.0 ;
END other_cell
MACRO inv_9
  CLASS CORE ;
  SIZE 2.40 BY 5.04 ;
  SITE HvSite ;
END inv_9
"""

NETLIST = """* inv_9, extracted by Magic
.subckt inv_9 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends inv_9
"""


def write(test, name, text):
    folder = tempfile.TemporaryDirectory()
    test.addCleanup(folder.cleanup)
    path = os.path.join(folder.name, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def triangle(times, values, start, stop, peak):
    """Adds a triangular pulse to a waveform sampled at times."""
    middle = (start + stop) / 2
    for index, time in enumerate(times):
        if start < time < stop:
            values[index] += peak * (1 - abs(time - middle) / (middle - start))


def fixture(test, high=1.0, leakage=1e-9, returned=0.0):
    """An inverting cell at 1 V: the input falls from 0.6 to 0.8 ns while the output rises from 0.75 to 0.95 ns,
    then the input rises from 5.6 to 5.8 ns while the output falls from 5.8 to 6.1 ns. The supply gives a
    triangle of 2 mA over the rise (200 fJ) and of 0.2 mA over the fall (30 fJ), less what returned gives back,
    on top of a constant leakage."""
    times = sorted({round(k * 0.01e-9, 15) for k in range(1051)})
    source = [1.0 if 0.6e-9 <= t < 5.6e-9 else 0.0 for t in times]

    def ramp(t, t0, t1, v0, v1):
        if t <= t0:
            return v0
        if t >= t1:
            return v1
        return v0 + (v1 - v0) * (t - t0) / (t1 - t0)

    node_in = [ramp(t, 0.6e-9, 0.8e-9, 1.0, 0.0) if t < 5e-9 else ramp(t, 5.6e-9, 5.8e-9, 0.0, 1.0) for t in times]
    node_out = [ramp(t, 0.75e-9, 0.95e-9, 0.0, high) if t < 5e-9 else ramp(t, 5.8e-9, 6.1e-9, high, 0.0) for t in times]
    current = [-leakage] * len(times)
    triangle(times, current, 0.75e-9, 0.95e-9, -2e-3)
    triangle(times, current, 5.8e-9, 6.1e-9, -0.2e-3)
    if returned:
        triangle(times, current, 6.2e-9, 6.4e-9, returned)
    lines = ["time v(s) v(a) v(y) v(vdd_dut) i(vdut)"]
    lines += [f"{t:.6e} {s} {a:.9f} {y:.9f} 1.0 {i:.9e}" for t, s, a, y, i in zip(times, source, node_in, node_out, current)]
    return kit_drivers.read_waves(write(test, "waves.txt", "\n".join(lines) + "\n"))


class Description(unittest.TestCase):
    def committed(self):
        with open(kit_drivers.DESCRIPTION) as handle:
            return handle.read()

    def test_committed_description_reads(self):
        settings = kit_drivers.description()
        self.assertEqual(settings["libraries"]["sg13g2_stdcell"]["vdd"], 1.2)
        self.assertEqual(settings["libraries"]["hvadders"]["vdd"], 3.3)
        self.assertAlmostEqual(settings["ramp"], 100e-12)
        self.assertEqual(sorted(driver["cell"] for driver in settings["drivers"]),
                         ["buf_4_hv", "inv_4_hv", "sg13g2_buf_4", "sg13g2_inv_4"])

    def test_missing_key_fails(self):
        with self.assertRaises(DriverError):
            kit_drivers.description(write(self, "d.toml", self.committed().replace("quiet_ns", "silent_ns")))

    def test_unknown_library_fails(self):
        text = self.committed().replace('library = "sg13g2_stdcell"\ncell = "sg13g2_buf_4"',
                                        'library = "other"\ncell = "sg13g2_buf_4"')
        with self.assertRaises(DriverError):
            kit_drivers.description(write(self, "d.toml", text))

    def test_hand_ratio_must_exceed_one(self):
        with self.assertRaises(DriverError):
            kit_drivers.description(write(self, "d.toml", self.committed().replace("ratio = 1.35", "ratio = 1.0")))

    def test_quiet_stretch_must_fit_the_period(self):
        with self.assertRaises(DriverError):
            kit_drivers.description(write(self, "d.toml", self.committed().replace("quiet_ns = 1.0", "quiet_ns = 5.0")))

    def test_garbled_file_fails(self):
        with self.assertRaises(DriverError):
            kit_drivers.description(write(self, "d.toml", "[edge\nramp_ps = 100\n"))
        with self.assertRaises(DriverError):
            kit_drivers.description(os.path.join(ROOT, "benches", "no_such_description.toml"))


class Lef(unittest.TestCase):
    def test_size_of_the_named_macro(self):
        self.assertEqual(kit_drivers.lef_size(write(self, "c.lef", LEF), "inv_9"), (2.4, 5.04))

    def test_missing_macro_fails(self):
        with self.assertRaises(DriverError):
            kit_drivers.lef_size(write(self, "c.lef", LEF), "inv_8")

    def test_garbled_size_fails(self):
        with self.assertRaises(DriverError):
            kit_drivers.lef_size(write(self, "c.lef", LEF.replace("2.40 BY", "2.4O BY")), "inv_9")

    def test_second_size_fails(self):
        with self.assertRaises(DriverError):
            kit_drivers.lef_size(write(self, "c.lef", LEF.replace("  SITE", "  SIZE 1 BY 1 ;\n  SITE")), "inv_9")

    def test_both_libraries(self):
        width, height = kit_drivers.lef_size(os.path.join(ROOT, "lef", "inv_4_hv.lef"), "inv_4_hv")
        self.assertAlmostEqual(width * height, 24.192)
        width, height = kit_drivers.lef_size(os.path.join(KIT, "lef", "sg13g2_stdcell.lef"), "sg13g2_inv_4")
        self.assertAlmostEqual(width * height, 10.8864)


class Corner(unittest.TestCase):
    def liberty(self, voltage="1.2", temperature="25"):
        return write(self, "k.lib", f"library (k) {{\n  nom_process : 1;\n  nom_temperature : {temperature};\n"
                                    f"  nom_voltage : {voltage};\n}}\n")

    def test_just_inside_and_just_past_the_voltage(self):
        kit_drivers.check_corner(self.liberty("1.2009"), 1.2, 25.0)
        kit_drivers.check_corner(self.liberty("1.1991"), 1.2, 25.0)
        with self.assertRaises(DriverError):
            kit_drivers.check_corner(self.liberty("1.2011"), 1.2, 25.0)
        with self.assertRaises(DriverError):
            kit_drivers.check_corner(self.liberty("1.1989"), 1.2, 25.0)

    def test_just_inside_and_just_past_the_temperature(self):
        kit_drivers.check_corner(self.liberty(temperature="25.009"), 1.2, 25.0)
        with self.assertRaises(DriverError):
            kit_drivers.check_corner(self.liberty(temperature="25.011"), 1.2, 25.0)

    def test_missing_or_garbled_corner_fails(self):
        with self.assertRaises(DriverError):
            kit_drivers.liberty_corner(write(self, "k.lib", "library (k) {\n  nom_temperature : 25;\n}\n"))
        with self.assertRaises(DriverError):
            kit_drivers.liberty_corner(self.liberty("1.2V"))

    def test_the_kits_typical_file_is_at_1p2_volts(self):
        kit_drivers.check_corner(os.path.join(KIT, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib"), 1.2, 25.0)
        with self.assertRaises(DriverError):
            kit_drivers.check_corner(os.path.join(KIT, "lib", "sg13g2_stdcell_typ_1p50V_25C.lib"), 1.2, 25.0)


class Netlist(unittest.TestCase):
    def test_ports_in_the_netlists_order(self):
        folder = os.path.dirname(write(self, "inv_9.spice", NETLIST))
        path, ports = kit_drivers.netlist("inv_9", folder)
        self.assertEqual(ports, ["Y", "A", "VDD", "VSS"])
        line = kit_drivers.instance("X1", "inv_9", ports, {"A": "a", "Y": "y", "VDD": "vdd_dut", "VSS": "0"})
        self.assertEqual(line, "X1 y a vdd_dut 0 inv_9")

    def test_missing_netlist_fails_and_names_the_extraction(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(DriverError) as caught:
                kit_drivers.netlist("inv_9", folder)
        self.assertIn("signoff extract", str(caught.exception))

    def test_netlist_not_from_extraction_fails(self):
        folder = os.path.dirname(write(self, "inv_9.spice", NETLIST.replace("extracted by Magic", "schematic")))
        with self.assertRaises(DriverError):
            kit_drivers.netlist("inv_9", folder)

    def test_missing_subcircuit_fails(self):
        folder = os.path.dirname(write(self, "inv_9.spice", NETLIST.replace(".subckt inv_9", ".subckt inv_8")))
        with self.assertRaises(DriverError):
            kit_drivers.netlist("inv_9", folder)

    def test_unnamed_port_fails(self):
        with self.assertRaises(DriverError):
            kit_drivers.instance("X1", "inv_9", ["Y", "A", "VDD", "VSS"], {"A": "a", "Y": "y", "VDD": "vdd"})

    def test_deck_has_own_supplies_and_four_open_loads(self):
        folder = os.path.dirname(write(self, "inv_9.spice", NETLIST))
        with open(os.path.join(folder, "drv_9.spice"), "w") as handle:
            handle.write(NETLIST.replace("inv_9", "drv_9").replace("Y A VDD", "A X VDD").replace("X0 Y", "X0 X")
                         .replace("X1 Y", "X1 X"))
        settings = kit_drivers.description()
        library = {"vdd": 1.2, "inverter": "inv_9"}
        driver = {"name": "BUF_4", "library": "kit", "cell": "drv_9", "output": "X"}
        text = kit_drivers.deck(driver, library, settings, folder)
        self.assertTrue(text.startswith("* written by benches/kit_drivers.py"))
        self.assertIn("XDUT a y vdd_dut 0 drv_9", text)
        self.assertIn("XSHAPE a s vdd_shape 0 inv_9", text)
        for k in range(1, 5):
            self.assertIn(f"XLOAD{k} open{k} y vdd_load 0 inv_9", text)
        self.assertNotIn("XLOAD5", text)
        self.assertIn("VS s 0 PWL(0 0 5.000000e-10 0 6.000000e-10 {vdd} 5.500000e-09 {vdd} 5.600000e-09 0)", text)
        self.assertIn(".param vdd=1.2", text)
        self.assertIn("set num_threads=1", text)


class Crossing(unittest.TestCase):
    def test_second_crossing_fails(self):
        waves = fixture(self)
        values = [0.0 if t < 1e-9 or 2e-9 < t < 3e-9 else 1.0 for t in waves.times]
        with self.assertRaises(DriverError):
            kit_drivers.one_crossing(waves, values, 0.5, 1, 0.0, 5e-9, "glitch")
        self.assertAlmostEqual(kit_drivers.one_crossing(waves, values, 0.5, 1, 0.0, 1.5e-9, "edge"), 0.995e-9)

    def test_wrong_direction_or_none_fails(self):
        waves = fixture(self)
        with self.assertRaises(DriverError):
            kit_drivers.one_crossing(waves, waves.voltage("a"), 0.5, 1, 0.5e-9, 5.5e-9, "input")
        with self.assertRaises(DriverError):
            kit_drivers.one_crossing(waves, waves.voltage("a"), 0.5, -1, 1e-9, 5.5e-9, "input")


class Measure(unittest.TestCase):
    def test_delay_slew_and_energy_of_the_fixture(self):
        # rise: 0.85 - 0.7 ns, 0.6 x 0.2 ns; fall: 5.95 - 5.7 ns, 0.6 x 0.3 ns; 200 and 30 fJ, 1 nW
        figures = kit_drivers.measure(fixture(self), 1.0, True, SETTINGS)
        self.assertAlmostEqual(figures["delay_rise"] * 1e12, 150.0, places=6)
        self.assertAlmostEqual(figures["delay_fall"] * 1e12, 250.0, places=6)
        self.assertAlmostEqual(figures["delay_mean"] * 1e12, 200.0, places=6)
        self.assertAlmostEqual(figures["slew_rise"] * 1e12, 120.0, places=6)
        self.assertAlmostEqual(figures["slew_fall"] * 1e12, 180.0, places=6)
        self.assertAlmostEqual(figures["input_slew_rise"] * 1e12, 120.0, places=6)
        self.assertAlmostEqual(figures["energy_rise"] * 1e15, 200.0, places=6)
        self.assertAlmostEqual(figures["energy_fall"] * 1e15, 30.0, places=6)
        self.assertAlmostEqual(figures["energy_mean"] * 1e15, 115.0, places=6)
        self.assertAlmostEqual(figures["leakage_rise"] * 1e9, 1.0, places=6)

    def test_edge_that_gives_charge_back(self):
        # a triangle of 1 mA over 0.2 ns returns 100 fJ on the fall, so the fall is negative and the mean positive
        figures = kit_drivers.measure(fixture(self, returned=1e-3), 1.0, True, SETTINGS)
        self.assertAlmostEqual(figures["energy_fall"] * 1e15, -70.0, places=6)
        self.assertAlmostEqual(figures["energy_mean"] * 1e15, 65.0, places=6)

    def test_mean_energy_just_above_and_just_below_zero(self):
        # 229 fJ returned leaves 0.5 fJ per transition, 231 fJ leaves -0.5 fJ
        figures = kit_drivers.measure(fixture(self, leakage=1e-12, returned=2.29e-3), 1.0, True, SETTINGS)
        self.assertAlmostEqual(figures["energy_mean"] * 1e15, 0.5, places=6)
        with self.assertRaises(DriverError):
            kit_drivers.measure(fixture(self, leakage=1e-12, returned=2.31e-3), 1.0, True, SETTINGS)

    def test_non_inverting_reading_fails_on_an_inverter(self):
        with self.assertRaises(DriverError):
            kit_drivers.measure(fixture(self), 1.0, False, SETTINGS)

    def test_output_just_inside_and_just_past_its_rail(self):
        kit_drivers.measure(fixture(self, high=0.991), 1.0, True, SETTINGS)
        with self.assertRaises(DriverError):
            kit_drivers.measure(fixture(self, high=0.989), 1.0, True, SETTINGS)

    def test_leakage_just_inside_and_just_past_its_share(self):
        # 1 % of 115 fJ over a window of 5 ns is 230 nW
        kit_drivers.measure(fixture(self, leakage=0.99 * 230e-9), 1.0, True, SETTINGS)
        with self.assertRaises(DriverError):
            kit_drivers.measure(fixture(self, leakage=1.01 * 230e-9), 1.0, True, SETTINGS)

    def test_waveforms_short_of_the_window_fail(self):
        with self.assertRaises(DriverError):
            kit_drivers.measure(fixture(self), 1.0, True, {**SETTINGS, "period": 5.1e-9})

    def test_garbled_or_missing_waveforms_fail(self):
        text = "time v(s) v(a) v(y) v(vdd_dut) i(vdut)\n0 0 1 0 1 0\n1e-9 0 1 nope 1 0\n"
        with self.assertRaises(DriverError):
            kit_drivers.read_waves(write(self, "waves.txt", text))
        with self.assertRaises(DriverError):
            kit_drivers.read_waves(os.path.join(ROOT, "build", "no_such_folder", "waves.txt"))

    def test_missing_column_fails(self):
        text = "time v(s) v(a) v(y) v(vdd_dut)\n0 0 1 0 1\n1e-8 0 1 0 1\n2e-8 0 1 0 1\n"
        with self.assertRaises(DriverError):
            kit_drivers.measure(kit_drivers.read_waves(write(self, "waves.txt", text)), 1.0, True, SETTINGS)


class Ngspice(unittest.TestCase):
    def test_failed_run_is_an_error(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        with open(os.path.join(folder.name, "inv_9.spice"), "w") as handle:
            handle.write(NETLIST.replace("sg13_lv_nmos", "no_such_model"))
        settings = kit_drivers.description()
        driver = {"name": "INV_4", "library": "kit", "cell": "inv_9", "output": "Y"}
        with self.assertRaises(DriverError):
            kit_drivers.simulate(driver, {"vdd": 1.2, "inverter": "inv_9"}, settings,
                                 os.path.join(folder.name, "run"), folder.name)


class Agrees(unittest.TestCase):
    def test_just_inside_and_just_past_the_ratio(self):
        self.assertTrue(kit_drivers.agrees(134.9, 100.0, 1.35))
        self.assertTrue(kit_drivers.agrees(100.0, 134.9, 1.35))
        self.assertFalse(kit_drivers.agrees(135.1, 100.0, 1.35))
        self.assertFalse(kit_drivers.agrees(100.0, 135.1, 1.35))

    def test_factor_of_two_is_caught(self):
        self.assertFalse(kit_drivers.agrees(200.0, 100.0, 1.35))
        self.assertFalse(kit_drivers.agrees(50.0, 100.0, 1.35))

    def test_no_positive_number_fails(self):
        for simulated, hand in ((0.0, 100.0), (100.0, -1.0), (float("nan"), 100.0)):
            with self.assertRaises(DriverError):
                kit_drivers.agrees(simulated, hand, 1.35)

    def test_hand_check_needs_one_run_at_its_supply(self):
        settings = {"hand_ratio": 1.35}
        with self.assertRaises(DriverError):
            kit_drivers.hand_check([{"cell": "sg13g2_inv_4", "vdd": 1.2}], settings, "unused")
        with self.assertRaises(DriverError):
            kit_drivers.hand_check([{"cell": "inv_4_hv", "vdd": 3.0}], settings, "unused")


class HandCheck(unittest.TestCase):
    """INV_4's energy per transition, simulated on the extracted netlists, against the hand count."""

    @classmethod
    def setUpClass(cls):
        targets = [f"build/extracted/{cell}.spice" for cell in ("inv_1_hv", "inv_4_hv")]
        result = subprocess.run(["make", "-s", *targets], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise AssertionError(f"make {' '.join(targets)} failed:\n{result.stdout}{result.stderr}")

    def test_inv_4_energy_agrees_with_the_hand_count(self):
        with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stdout(io.StringIO()) as printed:
            status = kit_drivers.main(["--check", "--out", folder])
            with open(os.path.join(folder, "kit_drivers.csv")) as handle:
                text = handle.read()
        self.assertEqual(status, 0, printed.getvalue())
        self.assertTrue(text.startswith("# written by benches/kit_drivers.py"))
        self.assertIn("INV_4,hvadders,inv_4_hv,3.3,4.8,5.04,24.192,", text)
        self.assertIn("ratio", printed.getvalue())


if __name__ == "__main__":
    unittest.main()
