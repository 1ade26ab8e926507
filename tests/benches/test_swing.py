import contextlib
import importlib.util
import io
import itertools
import os
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
spec = importlib.util.spec_from_file_location("swing", os.path.join(ROOT, "benches", "swing.py"))
swing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(swing)

VDD = 3.3
PERIOD = 10e-9
EDGE = 100e-12
DELAY = 200e-12
XX2 = {
    "data": "wave.txt",
    "vectors": ["00", "01", "00", "10", "00", "11", "01", "10", "01", "11", "10", "11", "00"],
    "inputs": ["a", "b"],
    "period_ns": 10,
    "window_ns": 5,
    "supply": "vdd_cell",
    "outputs": {"x": "a ^ b", "xn": "not (a ^ b)"},
    "energy": {"plus": [["vdd_cell", "vcell"], ["vdd_drive", "vdrive"]], "minus": [["vdd_idle", "vidle"]]},
}
CURRENTS = {"vcell": -1e-6, "vdrive": -0.5e-6, "vidle": -0.25e-6}
FA18 = dict(XX2, inputs=["a", "b", "ci"], vectors=swing.sequence.eulerian_circuit(3), every_transition=True,
            outputs={"s": "a ^ b ^ ci", "co": "a & b | ci & (a ^ b)"})


# synthetic waveforms

def piecewise(points, time):
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def synthetic(bench, levels=None, delays=None, drop=(), stop=None):
    """Columns of a wrdata file for an ideal run: inputs switch at each period, outputs DELAY later.

    levels maps (step, output) to the settled level as a fraction of VDD, delays maps (step, output)
    to the time from the input's 50 % crossing to the output's."""
    levels = levels or {}
    delays = delays or {}
    count = len(bench.vectors)
    stop = count * PERIOD if stop is None else stop
    signals = {}
    for name in bench.inputs:
        points = [(0.0, VDD * bench.bits(0)[name])]
        for step in range(1, count):
            points += [(step * PERIOD, points[-1][1]), (step * PERIOD + EDGE, VDD * bench.bits(step)[name])]
        signals[f"v({name})"] = points
    for name in bench.outputs:
        level = VDD * levels.get((0, name), bench.expected(0)[name])
        points = [(0.0, level)]
        for step in range(1, count):
            crossing = step * PERIOD + EDGE / 2 + delays.get((step, name), DELAY)
            target = VDD * levels.get((step, name), bench.expected(step)[name])
            points += [(crossing - EDGE / 2, points[-1][1]), (crossing + EDGE / 2, target)]
        signals[f"v({name})"] = points
    for node in ("vdd_cell", "vdd_drive", "vdd_idle"):
        signals[f"v({node})"] = [(0.0, VDD)]
    for source, current in CURRENTS.items():
        signals[f"i({source})"] = [(0.0, current)]
    times = sorted({t for points in signals.values() for t, _ in points if t <= stop}
                   | {step * 50e-12 for step in range(round(stop / 50e-12) + 1)})
    names = [name for name in signals if name not in drop]
    lines = [" ".join(["time"] + names)]
    for time in times:
        lines.append(" ".join([f"{time:.10e}"] + [f"{piecewise(signals[name], time):.10e}" for name in names]))
    return "\n".join(lines) + "\n"


def run_main(description, folder):
    """swing.py's exit code, printed figures and error text for a run folder."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = swing.main([description, "--dir", folder])
    figures = {}
    for line in out.getvalue().splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, err.getvalue()


class Run:
    """A run folder holding the bench description and a waveform file."""

    def __init__(self, test, settings=XX2, text=None, **options):
        folder = tempfile.TemporaryDirectory()
        test.addCleanup(folder.cleanup)
        self.folder = folder.name
        self.description = os.path.join(self.folder, "bench.toml")
        with open(self.description, "w") as handle:
            handle.write(toml(settings))
        self.bench = swing.Bench.load(self.description)
        if text is None:
            text = synthetic(self.bench, **options)
        if text is not False:
            with open(os.path.join(self.folder, settings["data"]), "w") as handle:
                handle.write(text)

    def main(self):
        return run_main(self.description, self.folder)

    def waves(self):
        return swing.Waveforms(os.path.join(self.folder, self.bench.data))


def toml(settings):
    def value(item):
        if isinstance(item, bool):
            return "true" if item else "false"
        if isinstance(item, str):
            return '"' + item + '"'
        if isinstance(item, list):
            return "[" + ", ".join(value(element) for element in item) + "]"
        return repr(item)

    lines, tables = [], []
    for key, item in settings.items():
        if isinstance(item, dict):
            tables.append((key, item))
        else:
            lines.append(f"{key} = {value(item)}")
    for key, table in tables:
        lines.append(f"[{key}]")
        lines += [f'"{name}" = {value(item)}' for name, item in table.items()]
    return "\n".join(lines) + "\n"


# figures of a clean run

class CleanRun(unittest.TestCase):
    def test_ideal_waveforms(self):
        code, figures, err = Run(self).main()
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures["low_max_pct"], 0.0, places=9)
        self.assertAlmostEqual(figures["high_min_pct"], 100.0, places=9)
        self.assertAlmostEqual(figures["delay_max_ps"], 200.0, places=6)

    def test_energy_counts_cell_and_drivers_less_idle_drivers(self):
        code, figures, err = Run(self).main()
        self.assertEqual(code, 0, err)
        net = -(CURRENTS["vcell"] + CURRENTS["vdrive"] - CURRENTS["vidle"])
        self.assertAlmostEqual(figures["energy_fj"], 1e15 * VDD * net * PERIOD, places=6)

    def test_table_has_every_output_after_every_transition(self):
        run = Run(self)
        code, _, err = run.main()
        self.assertEqual(code, 0, err)
        with open(os.path.join(run.folder, "swing_table.csv")) as handle:
            self.assertEqual(len(handle.read().splitlines()), 1 + 12 * 2)

    def test_three_inputs_and_a_majority(self):
        settings = dict(XX2, inputs=["a", "b", "ci"],
                        vectors=["000", "011", "110", "101", "111", "000"],
                        outputs={"s": "a ^ b ^ ci", "co": "a & b | ci & (a ^ b)"})
        code, figures, err = Run(self, settings).main()
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures["low_max_pct"], 0.0, places=9)
        self.assertAlmostEqual(figures["high_min_pct"], 100.0, places=9)

    def test_names_in_upper_case(self):
        settings = dict(XX2, inputs=["A", "B"], outputs={"X": "A ^ B", "XN": "not (A ^ B)"})
        code, figures, err = Run(self, settings).main()
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures["high_min_pct"], 100.0, places=9)


# limits and picks

class Limits(unittest.TestCase):
    def test_low_just_past_five_percent(self):
        code, figures, err = Run(self, levels={(12, "x"): 0.0501}).main()
        self.assertEqual(code, 0, err)
        self.assertGreater(figures["low_max_pct"], 5.0)
        self.assertAlmostEqual(figures["low_max_pct"], 5.01, places=9)

    def test_high_just_short_of_ninety_five_percent(self):
        code, figures, err = Run(self, levels={(5, "xn"): 0.9499}).main()
        self.assertEqual(code, 0, err)
        self.assertLess(figures["high_min_pct"], 95.0)
        self.assertAlmostEqual(figures["high_min_pct"], 94.99, places=9)

    def test_low_picks_the_higher_in_both_orders(self):
        for x, xn in ((0.03, 0.01), (0.01, 0.03)):
            with self.subTest(x=x, xn=xn):
                code, figures, err = Run(self, levels={(5, "x"): x, (6, "xn"): xn}).main()
                self.assertEqual(code, 0, err)
                self.assertAlmostEqual(figures["low_max_pct"], 3.0, places=9)

    def test_high_picks_the_lower_in_both_orders(self):
        for x, xn in ((0.97, 0.99), (0.99, 0.97)):
            with self.subTest(x=x, xn=xn):
                code, figures, err = Run(self, levels={(7, "x"): x, (5, "xn"): xn}).main()
                self.assertEqual(code, 0, err)
                self.assertAlmostEqual(figures["high_min_pct"], 97.0, places=9)

    def test_delay_picks_the_longer_in_both_orders(self):
        for x, xn in ((300e-12, 250e-12), (250e-12, 300e-12)):
            with self.subTest(x=x, xn=xn):
                code, figures, err = Run(self, delays={(1, "x"): x, (1, "xn"): xn}).main()
                self.assertEqual(code, 0, err)
                self.assertAlmostEqual(figures["delay_max_ps"], 300.0, places=6)

    def test_wrong_level_counts_in_full(self):
        code, figures, err = Run(self, levels={(12, "x"): 1.0}).main()
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures["low_max_pct"], 100.0, places=9)

    def test_wrong_level_mid_sequence(self):
        run = Run(self, levels={(5, "x"): 1.0, (6, "x"): 1.0})
        waves = run.waves()
        rows = swing.levels(run.bench, waves, "", swing.settle_times(run.bench, waves, ""))
        self.assertAlmostEqual(max(row["level_pct"] for row in rows if row["expected"] == 0), 100.0, places=9)
        code, figures, err = run.main()
        self.assertEqual(code, 1)
        self.assertAlmostEqual(figures["low_max_pct"], 100.0, places=9)
        self.assertIn("no rising 50 % crossing", err)


# per-output delays and the full adder's description

def switching_steps(settings, output):
    bench = swing.Bench(settings)
    steps = range(1, len(bench.vectors))
    return [step for step in steps if bench.expected(step - 1)[output] != bench.expected(step)[output]]


def with_copy(plain, copy, weak):
    """Columns of two runs side by side, those of the second renamed for a copy of the cell."""
    first = [line.split() for line in plain.splitlines()]
    second = [line.split() for line in weak.splitlines()]
    names = first[0] + [name.replace(")", f"_{copy})") for name in second[0][1:]]
    rows = [left + right[1:] for left, right in zip(first[1:], second[1:])]
    return "\n".join(" ".join(row) for row in [names, *rows]) + "\n"


class PerOutputDelays(unittest.TestCase):
    def test_each_output_keeps_its_own_worst_in_both_orders(self):
        s_step, co_step = switching_steps(FA18, "s")[3], switching_steps(FA18, "co")[3]
        for s, co in ((300e-12, 250e-12), (250e-12, 300e-12)):
            with self.subTest(s=s, co=co):
                code, figures, err = Run(self, FA18, delays={(s_step, "s"): s, (co_step, "co"): co}).main()
                self.assertEqual(code, 0, err)
                self.assertAlmostEqual(figures["s_delay_max_ps"], 1e12 * s, places=6)
                self.assertAlmostEqual(figures["co_delay_max_ps"], 1e12 * co, places=6)
                self.assertAlmostEqual(figures["delay_max_ps"], 300.0, places=6)

    def test_one_output_picks_its_longer_transition_in_both_orders(self):
        first, second = switching_steps(FA18, "co")[:2]
        for early, late in ((400e-12, 350e-12), (350e-12, 400e-12)):
            with self.subTest(early=early, late=late):
                code, figures, err = Run(self, FA18, delays={(first, "co"): early, (second, "co"): late}).main()
                self.assertEqual(code, 0, err)
                self.assertAlmostEqual(figures["co_delay_max_ps"], 400.0, places=6)
                self.assertAlmostEqual(figures["s_delay_max_ps"], 200.0, places=6)

    def test_names_follow_the_outputs_and_the_copies(self):
        settings = dict(FA18, copies=["", "tg1"])
        bench = swing.Bench(settings)
        step = switching_steps(FA18, "s")[0]
        text = with_copy(synthetic(bench), "tg1", synthetic(bench, delays={(step, "s"): 500e-12}))
        code, figures, err = Run(self, settings, text=text).main()
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures["s_delay_max_ps"], 200.0, places=6)
        self.assertAlmostEqual(figures["tg1_s_delay_max_ps"], 500.0, places=6)
        self.assertAlmostEqual(figures["tg1_co_delay_max_ps"], 200.0, places=6)
        self.assertAlmostEqual(figures["tg1_delay_max_ps"], 500.0, places=6)

    def test_xx2_figures_keep_their_names(self):
        code, figures, err = Run(self).main()
        self.assertEqual(code, 0, err)
        self.assertEqual(set(figures), {"low_max_pct", "high_min_pct", "energy_fj", "delay_max_ps",
                                        "x_delay_max_ps", "xn_delay_max_ps"})

    def test_upper_case_output_names_give_lower_case_figures(self):
        settings = dict(XX2, inputs=["A", "B"], outputs={"X": "A ^ B", "XN": "not (A ^ B)"})
        code, figures, err = Run(self, settings).main()
        self.assertEqual(code, 0, err)
        self.assertIn("xn_delay_max_ps", figures)


class FullAdder(unittest.TestCase):
    def test_ideal_waveforms(self):
        code, figures, err = Run(self, FA18).main()
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures["low_max_pct"], 0.0, places=9)
        self.assertAlmostEqual(figures["high_min_pct"], 100.0, places=9)

    def test_low_just_past_five_percent_on_co(self):
        step = switching_steps(FA18, "co")[-1]
        code, figures, err = Run(self, FA18, levels={(step, "co"): 0.0501}).main()
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures["low_max_pct"], 5.01, places=9)

    def test_high_just_short_of_ninety_five_percent_on_s(self):
        step = switching_steps(FA18, "s")[0]
        code, figures, err = Run(self, FA18, levels={(step, "s"): 0.9499}).main()
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures["high_min_pct"], 94.99, places=9)

    def test_table_has_both_outputs_after_all_56_transitions(self):
        run = Run(self, FA18)
        code, _, err = run.main()
        self.assertEqual(code, 0, err)
        with open(os.path.join(run.folder, "swing_table.csv")) as handle:
            self.assertEqual(len(handle.read().splitlines()), 1 + 56 * 2)

    def test_missing_output_column(self):
        code, _, err = Run(self, FA18, drop=("v(co)",)).main()
        self.assertEqual(code, 1)
        self.assertIn("no column v(co)", err)

    def test_garbled_line(self):
        text = synthetic(swing.Bench(FA18)).splitlines()
        text[500] = text[500].replace("e", "x", 1)
        code, _, err = Run(self, FA18, text="\n".join(text)).main()
        self.assertEqual(code, 1)
        self.assertIn(":501: a value is not a number", err)

    def test_refused_sequences(self):
        vectors = FA18["vectors"]
        for broken, message in ((vectors[:-2], "missing 2 of the 56 transitions"),
                                (vectors[:3] + vectors[1:], "000 -> 001 occurs twice")):
            with self.subTest(message=message), self.assertRaisesRegex(swing.SwingError, message):
                swing.Bench(dict(FA18, vectors=broken))

    def test_every_transition_must_be_a_boolean(self):
        with self.assertRaisesRegex(swing.SwingError, "true or false"):
            swing.Bench(dict(FA18, every_transition="yes"))

    def test_delays_must_be_a_boolean(self):
        with self.assertRaisesRegex(swing.SwingError, "delays must be true or false"):
            swing.Bench(dict(FA18, delays="no"))

    def test_a_path_without_delays_is_refused(self):
        path = {"from": "a", "to": "s", "edge": "rise"}
        with self.assertRaisesRegex(swing.SwingError, "without delays has no paths"):
            swing.Bench(dict(FA18, delays=False, paths={"a_rise_ps": path}))

    def test_output_that_never_changes(self):
        with self.assertRaisesRegex(swing.SwingError, "co never changes"):
            swing.Bench(dict(FA18, outputs={"s": "a ^ b ^ ci", "co": "a ^ a"}))


# inputs that must fail

class Failures(unittest.TestCase):
    def assertFails(self, run, message):
        code, figures, err = run.main()
        self.assertEqual(code, 1)
        self.assertIn(message, err)

    def test_missing_file(self):
        self.assertFails(Run(self, text=False), "cannot read")

    def test_missing_column(self):
        self.assertFails(Run(self, drop=("v(xn)",)), "no column v(xn)")

    def test_missing_current(self):
        self.assertFails(Run(self, drop=("i(vidle)",)), "no column i(vidle)")

    def test_garbled_number(self):
        text = synthetic(swing.Bench(XX2)).splitlines()
        text[40] = text[40].replace("e", "x", 1)
        self.assertFails(Run(self, text="\n".join(text)), ":41: a value is not a number")

    def test_short_line(self):
        text = synthetic(swing.Bench(XX2)).splitlines()
        text[40] = " ".join(text[40].split()[:-1])
        self.assertFails(Run(self, text="\n".join(text)), "values for")

    def test_long_line(self):
        text = synthetic(swing.Bench(XX2)).splitlines()
        text[40] += " 1.0"
        self.assertFails(Run(self, text="\n".join(text)), "values for")

    def test_header_without_time(self):
        text = synthetic(swing.Bench(XX2)).split("\n", 1)[1]
        self.assertFails(Run(self, text=text), "starting with time")

    def test_missing_output_crossing(self):
        self.assertFails(Run(self, levels={(1, "x"): 0.4}), "x has no rising 50 % crossing in 00 -> 01")

    def test_levels_alone_without_a_crossing(self):
        code, figures, err = Run(self, dict(XX2, delays=False), levels={(1, "x"): 0.4}).main()
        self.assertEqual((code, err), (0, ""))
        self.assertAlmostEqual(figures["high_min_pct"], 40.0, places=6)
        self.assertNotIn("delay_max_ps", figures)
        self.assertNotIn("x_delay_max_ps", figures)

    def test_missing_input_crossing(self):
        vectors = list(XX2["vectors"])
        vectors[2] = "11"
        text = synthetic(swing.Bench(dict(XX2, vectors=vectors)))
        self.assertFails(Run(self, text=text), "b has no falling 50 % crossing in 01 -> 00")

    def test_output_crossing_the_wrong_way(self):
        self.assertFails(Run(self, levels={(0, "x"): 1.0, (1, "x"): 0.0}), "x has no rising 50 % crossing in 00 -> 01")

    def test_input_crossing_the_wrong_way(self):
        flipped = [vector[0] + str(1 - int(vector[1])) for vector in XX2["vectors"]]
        text = synthetic(swing.Bench(dict(XX2, vectors=flipped)))
        self.assertFails(Run(self, text=text), "b has no rising 50 % crossing in 00 -> 01")

    def test_input_that_should_hold(self):
        text = synthetic(swing.Bench(dict(XX2, vectors=["00", "01", "10", "11"])))
        run = Run(self, dict(XX2, vectors=["00", "01", "00", "10"]), text=text)
        self.assertFails(run, "a is at 3.3 V where vector 00 wants 0")

    def test_dead_supply(self):
        lines = [line.split() for line in synthetic(swing.Bench(XX2)).splitlines()]
        column = lines[0].index("v(vdd_cell)")
        for fields in lines[1:]:
            if float(fields[0]) > 15e-9:
                fields[column] = "0"
        self.assertFails(Run(self, text="\n".join(" ".join(fields) for fields in lines)), "vdd_cell is at 0 V")

    def test_truncated_run(self):
        self.assertFails(Run(self, stop=60e-9), "too few samples")

    def test_single_sample(self):
        text = synthetic(swing.Bench(XX2)).splitlines()[:2]
        self.assertFails(Run(self, text="\n".join(text)), "too few to read")

    def test_time_running_backwards(self):
        text = synthetic(swing.Bench(XX2)).splitlines()
        text[30], text[31] = text[31], text[30]
        self.assertFails(Run(self, text="\n".join(text)), "time runs backwards")

    def test_no_run_folder(self):
        run = Run(self)
        saved = os.environ.pop("SIGNOFF_DIR", None)
        self.addCleanup(lambda: saved is not None and os.environ.update(SIGNOFF_DIR=saved))
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(swing.main([run.description]), 1)


# bench descriptions

class Descriptions(unittest.TestCase):
    def test_committed_sequence_covers_every_ordered_pair_once(self):
        bench = swing.Bench.load(os.path.join(ROOT, "benches", "xx2_swing.toml"))
        pairs = list(zip(bench.vectors, bench.vectors[1:]))
        every = list(itertools.permutations(["00", "01", "10", "11"], 2))
        self.assertEqual(sorted(pairs), sorted(every))
        self.assertIn(("01", "00"), pairs)

    def test_committed_functions(self):
        bench = swing.Bench.load(os.path.join(ROOT, "benches", "xx2_swing.toml"))
        for step, vector in enumerate(bench.vectors):
            a, b = int(vector[0]), int(vector[1])
            self.assertEqual(bench.expected(step), {"x": a ^ b, "xn": 1 - (a ^ b)})

    def test_majority(self):
        function = swing.Function("a & b | ci & (a ^ b)", ["a", "b", "ci"])
        for a, b, ci in itertools.product((0, 1), repeat=3):
            self.assertEqual(function({"a": a, "b": b, "ci": ci}), int(a + b + ci >= 2))

    def test_refused_functions(self):
        for text in ("a ^ c", "__import__('os')", "a +", "a + b", "2", "a.real"):
            with self.subTest(text=text), self.assertRaises(swing.SwingError):
                swing.Function(text, ["a", "b"])

    def test_output_names_an_output_above_it(self):
        bench = swing.Bench(dict(XX2, outputs={"x": "a ^ b", "xn": "not x"}))
        for step, vector in enumerate(bench.vectors):
            a, b = int(vector[0]), int(vector[1])
            self.assertEqual(bench.expected(step), {"x": a ^ b, "xn": 1 - (a ^ b)})

    def test_carry_names_the_carry_before(self):
        bench = swing.Bench(dict(FA18, outputs={"co": "a & b | ci & (a ^ b)", "s": "a ^ b ^ ci",
                                               "co2": "co & s | ci"}))
        for step, vector in enumerate(bench.vectors):
            a, b, ci = (int(bit) for bit in vector)
            co, s = int(a + b + ci >= 2), a ^ b ^ ci
            self.assertEqual(bench.expected(step)["co2"], co & s | ci)

    def test_output_naming_an_output_below_or_itself_is_refused(self):
        for outputs in ({"xn": "not x", "x": "a ^ b"}, {"x": "a ^ x", "xn": "not (a ^ b)"}):
            with self.subTest(outputs=outputs), self.assertRaises(swing.SwingError) as caught:
                swing.Bench(dict(XX2, outputs=outputs))
            self.assertIn("no input nor an output above it", str(caught.exception))

    def test_output_named_as_an_input_is_refused(self):
        with self.assertRaises(swing.SwingError) as caught:
            swing.Bench(dict(XX2, outputs={"a": "a ^ b", "xn": "not (a ^ b)"}))
        self.assertIn("has the name of an input", str(caught.exception))

    def test_refused_sequences(self):
        for vectors in (["00", "00", "01"], ["00", "1"], ["00", "0x"], ["00"]):
            with self.subTest(vectors=vectors), self.assertRaises(swing.SwingError):
                swing.Bench(dict(XX2, vectors=vectors))

    def test_window_longer_than_period(self):
        with self.assertRaises(swing.SwingError):
            swing.Bench(dict(XX2, window_ns=10))

    def test_missing_key(self):
        settings = dict(XX2)
        del settings["supply"]
        with self.assertRaises(swing.SwingError):
            swing.Bench(settings)

    def test_garbled_description(self):
        with tempfile.NamedTemporaryFile("w", suffix=".toml", delete=False) as handle:
            handle.write("vectors = [\n")
        self.addCleanup(os.remove, handle.name)
        with self.assertRaises(swing.SwingError):
            swing.Bench.load(handle.name)


if __name__ == "__main__":
    unittest.main()
