"""Settled levels, delays and energy of a cell stepped through a sequence of input vectors."""

import argparse
import ast
import bisect
import csv
import math
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sequence  # noqa: E402


class SwingError(Exception):
    pass


# output functions

class Function:
    """A logic expression over the inputs, for example "a ^ b" or "not (a ^ b)"."""

    operators = {ast.BitXor: lambda x, y: x ^ y, ast.BitAnd: lambda x, y: x & y, ast.BitOr: lambda x, y: x | y}

    def __init__(self, text, inputs):
        self.text = text
        try:
            self.tree = ast.parse(text, mode="eval").body
        except SyntaxError as error:
            raise SwingError(f"function '{text}' does not parse: {error.msg}") from None
        self.check(self.tree, set(inputs))

    def check(self, node, inputs):
        if isinstance(node, ast.Name):
            if node.id not in inputs:
                raise SwingError(f"function '{self.text}' names '{node.id}', which is no input nor an output above it")
        elif isinstance(node, ast.Constant):
            if node.value not in (0, 1) or isinstance(node.value, float):
                raise SwingError(f"function '{self.text}' holds the constant {node.value!r}")
        elif isinstance(node, ast.BinOp) and type(node.op) in self.operators:
            self.check(node.left, inputs)
            self.check(node.right, inputs)
        elif isinstance(node, ast.BoolOp):
            for value in node.values:
                self.check(value, inputs)
        elif isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.Not, ast.Invert)):
            self.check(node.operand, inputs)
        else:
            raise SwingError(f"function '{self.text}' uses {type(node).__name__}, which is not allowed")

    def __call__(self, values):
        return self.evaluate(self.tree, values)

    def evaluate(self, node, values):
        if isinstance(node, ast.Name):
            return values[node.id]
        if isinstance(node, ast.Constant):
            return int(node.value)
        if isinstance(node, ast.BinOp):
            return self.operators[type(node.op)](self.evaluate(node.left, values), self.evaluate(node.right, values))
        if isinstance(node, ast.BoolOp):
            results = [self.evaluate(value, values) for value in node.values]
            return int(all(results)) if isinstance(node.op, ast.And) else int(any(results))
        return 1 - self.evaluate(node.operand, values)


# bench description

class Bench:
    def __init__(self, settings):
        try:
            self.data = str(settings["data"])
            self.vectors = [str(vector) for vector in settings["vectors"]]
            self.inputs = [str(name) for name in settings["inputs"]]
            self.period = float(settings["period_ns"]) * 1e-9
            self.window = float(settings["window_ns"]) * 1e-9
            self.supply = str(settings["supply"])
            self.copies = [str(copy) for copy in settings.get("copies", [""])]
            every_transition = settings.get("every_transition", False)
            self.delays = settings.get("delays", True)
            outputs = settings["outputs"]
            energy = settings.get("energy")
            self.plus = [(str(node), str(source)) for node, source in energy["plus"]] if energy is not None else []
            self.minus = [(str(node), str(source)) for node, source in energy.get("minus", [])] if energy else []
            paths = settings.get("paths", {})
            if not isinstance(paths, dict):
                raise SwingError("paths must be a table of named paths")
        except KeyError as error:
            raise SwingError(f"the bench description has no {error.args[0]}") from None
        except (TypeError, ValueError) as error:
            raise SwingError(f"the bench description is malformed: {error}") from None

        if len(self.vectors) < 2:
            raise SwingError("the sequence needs at least two vectors")
        for vector in self.vectors:
            if len(vector) != len(self.inputs) or set(vector) - {"0", "1"}:
                raise SwingError(f"vector '{vector}' does not give one bit for each of {', '.join(self.inputs)}")
        for before, after in zip(self.vectors, self.vectors[1:]):
            if before == after:
                raise SwingError(f"vector {after} repeats, so it makes no transition")
        if not isinstance(every_transition, bool):
            raise SwingError("every_transition must be true or false")
        if not isinstance(self.delays, bool):
            raise SwingError("delays must be true or false")
        if not self.delays and paths:
            raise SwingError("a bench without delays has no paths")
        if every_transition:
            try:
                sequence.check(self.vectors)
            except sequence.SequenceError as error:
                raise SwingError(f"the sequence does not make every transition once: {error}") from None
        if not self.window < self.period:
            raise SwingError("the window must be shorter than the period")
        if energy is not None and not self.plus:
            raise SwingError("the energy table names no supply")
        if not outputs:
            raise SwingError("the bench description names no output")
        # an output may name the outputs above it, as a carry names the one before
        self.outputs = {}
        for name, text in outputs.items():
            if str(name) in self.inputs:
                raise SwingError(f"output {name} has the name of an input")
            self.outputs[str(name)] = Function(str(text), [*self.inputs, *self.outputs])
        for name in self.outputs:
            if len({self.expected(step)[name] for step in range(len(self.vectors))}) < 2:
                raise SwingError(f"output {name} never changes over the sequence, so it has no delay")
        self.paths = [Path(str(name), settings, self) for name, settings in paths.items()]

    @classmethod
    def load(cls, path):
        try:
            with open(path, "rb") as handle:
                return cls(tomllib.load(handle))
        except OSError as error:
            raise SwingError(f"cannot read the bench description {path}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise SwingError(f"{path}: {error}") from None

    @staticmethod
    def node(name, copy):
        """The column name of a node or source; ngspice writes every name in lower case."""
        return (f"{name}_{copy}" if copy else name).lower()

    def bits(self, step):
        return {name: int(bit) for name, bit in zip(self.inputs, self.vectors[step])}

    def expected(self, step):
        values = self.bits(step)
        for name, function in self.outputs.items():
            values[name] = function(values)
        return {name: values[name] for name in self.outputs}


class Path:
    """A delay from one input to one output edge, over the transitions where the input changes, the output
    takes that edge, and the condition holds before and after. With start, the delay runs from a node that
    follows the input without inversion, such as a buffer's output, instead of from the input itself."""

    edges = {"rise": 1, "fall": 0}

    def __init__(self, name, settings, bench):
        self.name = name
        if not isinstance(settings, dict):
            raise SwingError(f"path {name} is not a table")
        try:
            self.source, self.target, edge = str(settings["from"]), str(settings["to"]), str(settings["edge"])
        except KeyError as error:
            raise SwingError(f"path {name} has no {error.args[0]}") from None
        if self.source not in bench.inputs:
            raise SwingError(f"path {name} starts at {self.source}, which is no input")
        self.start = settings.get("start", self.source)
        if not isinstance(self.start, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", self.start):
            raise SwingError(f"path {name} has the start {self.start!r}, which is no node name")
        if self.start != self.source and (self.start in bench.inputs or self.start in bench.outputs):
            raise SwingError(f"path {name} starts at {self.start}, another input or an output, not a node behind "
                             f"{self.source}")
        if self.target not in bench.outputs:
            raise SwingError(f"path {name} ends at {self.target}, which is no output")
        if edge not in self.edges:
            raise SwingError(f"path {name} has the edge '{edge}', neither rise nor fall")
        self.level = self.edges[edge]
        self.when = Function(str(settings.get("when", "1")), bench.inputs)
        self.steps = [step for step in range(1, len(bench.vectors)) if self.takes(bench, step)]
        if not self.steps:
            raise SwingError(f"no transition of the sequence takes path {name}")

    def takes(self, bench, step):
        before, after = bench.bits(step - 1), bench.bits(step)
        return (before[self.source] != after[self.source]
                and bench.expected(step - 1)[self.target] != self.level == bench.expected(step)[self.target]
                and self.when(before) == 1 == self.when(after))


# waveform file

class Waveforms:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""

    # the last sample of a run is tstop, but a time computed from the period may differ in the last bit
    slack = 1e-15

    def __init__(self, path):
        self.path = path
        try:
            with open(path) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise SwingError(f"cannot read {path}: {error.strerror}") from None
        if not lines:
            raise SwingError(f"{path} is empty")

        names = [name.lower() for name in lines[0].split()]
        if not names or names[0] != "time":
            raise SwingError(f"{path}: the first line must name the columns, starting with time")
        if len(set(names)) != len(names):
            raise SwingError(f"{path}: a column is named twice")
        rows = []
        for number, line in enumerate(lines[1:], start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise SwingError(f"{path}:{number}: {len(fields)} values for {len(names)} columns")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise SwingError(f"{path}:{number}: a value is not a number") from None
            if not all(math.isfinite(value) for value in row):
                raise SwingError(f"{path}:{number}: a value is not finite")
            rows.append(row)
        if len(rows) < 2:
            raise SwingError(f"{path}: {len(rows)} samples, too few to read a waveform")

        self.columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
        self.times = self.columns["time"]
        for before, after in zip(self.times, self.times[1:]):
            if after < before:
                raise SwingError(f"{path}: time runs backwards at {after:.6e} s")

    def column(self, name):
        if name not in self.columns:
            raise SwingError(f"{self.path} has no column {name}")
        return self.columns[name]

    def voltage(self, node):
        return self.column(f"v({node})")

    def current(self, source):
        return self.column(f"i({source})")

    def covers(self, start, stop):
        if self.times[0] > start + self.slack or self.times[-1] < stop - self.slack:
            raise SwingError(f"{self.path} spans {self.times[0]:.4e} to {self.times[-1]:.4e} s, "
                             f"too few samples for {start:.4e} to {stop:.4e} s")

    def at(self, values, time):
        if not self.times[0] - self.slack <= time <= self.times[-1] + self.slack:
            raise SwingError(f"{self.path} has no sample around {time:.4e} s")
        if time >= self.times[-1]:
            return values[-1]
        if time <= self.times[0]:
            return values[0]
        index = bisect.bisect_right(self.times, time)
        before, after = self.times[index - 1], self.times[index]
        if after == before:
            return values[index]
        share = (time - before) / (after - before)
        return values[index - 1] + share * (values[index] - values[index - 1])

    def crossings(self, values, level, start, stop):
        """Times and directions (+1 rising, -1 falling) at which values pass level between start and stop."""
        found = []
        first = max(bisect.bisect_left(self.times, start) - 1, 0)
        last = min(bisect.bisect_right(self.times, stop), len(self.times) - 1)
        for index in range(first, last):
            below = values[index] - level
            above = values[index + 1] - level
            if below < 0 <= above:
                direction = 1
            elif above < 0 <= below:
                direction = -1
            else:
                continue
            before, after = self.times[index], self.times[index + 1]
            time = before + (after - before) * (-below) / (above - below)
            if start <= time <= stop:
                found.append((time, direction))
        return found

    def integral(self, values, start, stop):
        """Trapezoidal integral of values over start to stop."""
        points = [(start, self.at(values, start))]
        first = bisect.bisect_right(self.times, start)
        last = bisect.bisect_left(self.times, stop)
        points += [(self.times[index], values[index]) for index in range(first, last)]
        points.append((stop, self.at(values, stop)))
        return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


# figures of one copy of the cell

def direction_name(direction):
    return "rising" if direction > 0 else "falling"


def supply(bench, waves, copy, time):
    node = bench.node(bench.supply, copy)
    level = waves.at(waves.voltage(node), time)
    if level <= 0:
        raise SwingError(f"{node} is at {level:.4g} V at {time:.4e} s")
    return level


def settle_times(bench, waves, copy):
    """For each transition, the last input crossing and the time its levels are read."""
    waves.covers(0.0, len(bench.vectors) * bench.period)
    times = []
    for step in range(1, len(bench.vectors)):
        start, stop = step * bench.period, (step + 1) * bench.period
        half = 0.5 * supply(bench, waves, copy, start)
        before, after = bench.bits(step - 1), bench.bits(step)
        edges = []
        for name in bench.inputs:
            if before[name] == after[name]:
                continue
            node = bench.node(name, copy)
            want = 1 if after[name] else -1
            found = waves.crossings(waves.voltage(node), half, start, stop)
            if not found or found[-1][1] != want:
                raise SwingError(f"{node} has no {direction_name(want)} 50 % crossing in "
                                 f"{bench.vectors[step - 1]} -> {bench.vectors[step]}")
            edges.append(found[-1][0])
        edge = max(edges)
        sample = edge + bench.window
        if sample > stop:
            raise SwingError(f"in {bench.vectors[step - 1]} -> {bench.vectors[step]} the window ends "
                             f"{1e9 * (sample - stop):.3f} ns after the next vector")
        for name in bench.inputs:
            node = bench.node(name, copy)
            level = waves.at(waves.voltage(node), sample)
            if (level > half) != bool(after[name]):
                raise SwingError(f"{node} is at {level:.4g} V where vector {bench.vectors[step]} wants "
                                 f"{after[name]} ({bench.vectors[step - 1]} -> {bench.vectors[step]})")
        times.append((step, edge, sample))
    return times


def levels(bench, waves, copy, settled):
    """Every output's level in % of the cell's supply, at the time each transition is read."""
    rows = []
    for step, edge, sample in settled:
        expected = bench.expected(step)
        for name in bench.outputs:
            level = waves.at(waves.voltage(bench.node(name, copy)), sample)
            percent = 100.0 * level / supply(bench, waves, copy, sample)
            rows.append({"step": step, "output": name, "expected": expected[name], "level_pct": percent})
    return rows


def delays(bench, waves, copy, settled):
    """From the last input's 50 % crossing to the last 50 % crossing of each output that changes."""
    rows = []
    for step, edge, sample in settled:
        start = step * bench.period
        half = 0.5 * supply(bench, waves, copy, start)
        before, after = bench.expected(step - 1), bench.expected(step)
        for name in bench.outputs:
            if before[name] == after[name]:
                continue
            node = bench.node(name, copy)
            want = 1 if after[name] else -1
            found = waves.crossings(waves.voltage(node), half, start, sample)
            if not found or found[-1][1] != want:
                raise SwingError(f"{node} has no {direction_name(want)} 50 % crossing in "
                                 f"{bench.vectors[step - 1]} -> {bench.vectors[step]}")
            rows.append({"step": step, "output": name, "delay_ps": 1e12 * (found[-1][0] - edge)})
    return rows


def path_delays(bench, waves, copy, settled, path):
    """From the last 50 % crossing of the path's input, or of its start node, to its output's last 50 % crossing,
    on every transition it takes."""
    rows = []
    for step, edge, sample in settled:
        if step not in path.steps:
            continue
        start, stop = step * bench.period, (step + 1) * bench.period
        half = 0.5 * supply(bench, waves, copy, start)
        times = []
        for name, want, end in ((path.start, 1 if bench.bits(step)[path.source] else -1, stop),
                                (path.target, 1 if path.level else -1, sample)):
            node = bench.node(name, copy)
            found = waves.crossings(waves.voltage(node), half, start, end)
            if not found or found[-1][1] != want:
                raise SwingError(f"{node} has no {direction_name(want)} 50 % crossing in "
                                 f"{bench.vectors[step - 1]} -> {bench.vectors[step]}")
            times.append(found[-1][0])
        rows.append({"step": step, "output": path.target, "delay_ps": 1e12 * (times[1] - times[0])})
    return rows


def energy(bench, waves, copy):
    """Energy per transition in fJ: cell and loaded drivers' supplies, less the idle drivers' supply."""
    start, stop = bench.period, len(bench.vectors) * bench.period
    waves.covers(0.0, stop)
    total = 0.0
    for terms, sign in ((bench.plus, 1.0), (bench.minus, -1.0)):
        for node, source in terms:
            voltage = waves.voltage(bench.node(node, copy))
            current = waves.current(bench.node(source, copy))
            power = [-v * i for v, i in zip(voltage, current)]
            total += sign * waves.integral(power, start, stop)
    return 1e15 * total / (len(bench.vectors) - 1)


def where(bench, row):
    return f"{row['output']} in {bench.vectors[row['step'] - 1]} -> {bench.vectors[row['step']]}"


def figures(bench, waves, copy, report=print):
    """Report each figure of one copy as soon as it is known, and return its rows for the table."""
    prefix = f"{copy}_" if copy else ""

    def show(name, rows, key, pick):
        if rows:
            row = pick(rows, key=lambda item: item[key])
            report(f"{prefix}{name} = {row[key]!r}")
            report(f"  at {where(bench, row)}")

    settled = settle_times(bench, waves, copy)
    level_rows = levels(bench, waves, copy, settled)
    show("low_max_pct", [row for row in level_rows if row["expected"] == 0], "level_pct", max)
    show("high_min_pct", [row for row in level_rows if row["expected"] == 1], "level_pct", min)
    if bench.plus:
        report(f"{prefix}energy_fj = {energy(bench, waves, copy)!r}")
    # A bench of levels alone reads no crossing, so an output that never reaches 50 % still gets its level.
    delay_rows = delays(bench, waves, copy, settled) if bench.delays else []
    show("delay_max_ps", delay_rows, "delay_ps", max)
    for name in bench.outputs:
        show(f"{name.lower()}_delay_max_ps", [row for row in delay_rows if row["output"] == name], "delay_ps", max)
    for path in bench.paths:
        show(path.name, path_delays(bench, waves, copy, settled, path), "delay_ps", max)
    return level_rows, delay_rows


def write_table(bench, path, tables):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["copy", "from", "to", "output", "expected", "level_pct", "delay_ps"])
        for copy, level_rows, delay_rows in tables:
            delay = {(row["step"], row["output"]): row["delay_ps"] for row in delay_rows}
            for row in level_rows:
                step = row["step"]
                writer.writerow([copy, bench.vectors[step - 1], bench.vectors[step], row["output"], row["expected"],
                                 f"{row['level_pct']:.4f}", f"{delay[(step, row['output'])]:.2f}"
                                 if (step, row["output"]) in delay else ""])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Figures of a swing bench, from the waveforms its deck wrote.")
    parser.add_argument("bench", help="the bench description (TOML)")
    parser.add_argument("--dir", help="the run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    try:
        folder = options.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SwingError("no run folder: give --dir or set SIGNOFF_DIR")
        bench = Bench.load(options.bench)
        waves = Waveforms(os.path.join(folder, bench.data))
        tables = []
        for copy in bench.copies:
            level_rows, delay_rows = figures(bench, waves, copy)
            tables.append((copy, level_rows, delay_rows))
        write_table(bench, os.path.join(folder, "swing_table.csv"), tables)
    except SwingError as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
