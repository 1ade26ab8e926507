"""Hand calculations and second ngspice runs against the typical Liberty of INV_1 and FA18."""

import argparse
import dataclasses
import os
import re
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import swing  # noqa: E402
import xx2_energy_check as psp  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBRARY = os.path.join(ROOT, "lib")
EXTRACTED = os.path.join(ROOT, "build", "extracted")
CELLS = os.path.join(ROOT, "cells")

CORNER = "typ"
SECTION = "mos_tt"
VDD = 3.3
TEMP = 25

# one table entry for every comparison
SLEW = 0.05
LOAD = 0.02

DELAY_TOLERANCE = 0.35
EDGE_TOLERANCE = 0.15
PIN_TOLERANCE = 0.30
ENERGY_TOLERANCE = 0.35
LEAKAGE_TOLERANCE = 0.05

# signoff extract writes pre_layout=0, and with it the kit's sg13g2_moshv_parm.lib shortens lov
# by these lengths and drops cfrw.
LAYOUT_OVERLAP = {"sg13_hv_nmos": 1e-8, "sg13_hv_pmos": 2.4e-8}
EXTRACTED_MODELS = {name: {**values, "lov": values["lov"] - LAYOUT_OVERLAP[name], "cfrw": 0.0}
                    for name, values in psp.MODELS.items()}

# Rsubstrate ties untied_substrate to ground through 1 milliohm in every extracted cell.
GROUND = {"0", "vss", "untied_substrate"}
RAILS = GROUND | {"vdd"}

LEAKAGE_STATES = [("inv_1_hv", "!A"), ("inv_1_hv", "A"), ("fa18_hv", "A & !B & CI")]


@dataclasses.dataclass(frozen=True)
class Arc:
    """One arc's energy entry, with the logic that the switch-level count needs."""
    cell: str
    inputs: tuple
    outputs: tuple
    input: str
    output: str
    when: str
    functions: dict


# S and CO as the cell's Verilog model gives them, H and HN as module 1 forms them
FA18_FUNCTIONS = {"h": "a ^ b", "hn": "not (a ^ b)", "s": "a ^ b ^ ci", "co": "(a & b) | (ci & (a ^ b))"}
ENERGY_ARC = Arc(cell="fa18_hv", inputs=("A", "B", "CI"), outputs=("S", "CO"), input="A", output="S",
                 when="!B & !CI", functions=FA18_FUNCTIONS)


class HandError(Exception):
    pass


# Liberty reader

@dataclasses.dataclass
class Group:
    name: str
    arguments: list
    line: int
    attributes: dict = dataclasses.field(default_factory=dict)
    groups: list = dataclasses.field(default_factory=list)

    def children(self, name, **matching):
        found = []
        for group in self.groups:
            if group.name != name:
                continue
            if all(group.attributes.get(key, (None,))[0] == value for key, value in matching.items()):
                found.append(group)
        return found

    def child(self, name, path, *arguments, **matching):
        found = [group for group in self.children(name, **matching) if not arguments or group.arguments == list(arguments)]
        described = f"{name} ({', '.join(arguments)})" + "".join(f" {key} {value!r}" for key, value in matching.items())
        if len(found) != 1:
            raise HandError(f"{path}: {len(found)} groups {described} under {self.name} at line {self.line}")
        return found[0]

    def number(self, name, path):
        if name not in self.attributes:
            raise HandError(f"{path}: {self.name} at line {self.line} has no {name}")
        value, line = self.attributes[name]
        try:
            return float(value)
        except (TypeError, ValueError):
            raise HandError(f"{path}:{line}: {name} is not a number") from None


TOKEN = re.compile(r'(?P<space>\s+|\\\n)|(?P<comment>/\*.*?\*/)|(?P<string>"[^"\n]*")|(?P<mark>[(){}:;,])|(?P<word>[^\s(){}:;,"\\]+)', re.S)


def tokens(text, path):
    position, line, found = 0, 1, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise HandError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        kind, value = match.lastgroup, match.group()
        if kind in ("string", "mark", "word"):
            found.append((kind, value.strip('"') if kind == "string" else value, line))
        line += value.count("\n")
        position = match.end()
    return found


def parse_liberty(text, path):
    """The library group of one Liberty file. Simple attributes map to (value, line) and complex ones to (list, line)."""
    items = tokens(text, path)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(items):
            raise HandError(f"{path}: the file ends inside a group")
        kind, value, line = items[position]
        if expected and value != expected:
            raise HandError(f"{path}:{line}: expected '{expected}', found '{value}'")
        position += 1
        return kind, value, line

    def arguments():
        found = []
        take("(")
        while True:
            kind, value, line = take()
            if value == ")":
                return found
            if kind == "mark" and value != ",":
                raise HandError(f"{path}:{line}: unexpected '{value}' in a list")
            if value != ",":
                found.append(value)

    def group_body(group):
        while True:
            kind, name, line = take()
            if name == "}":
                return group
            if kind not in ("word", "string"):
                raise HandError(f"{path}:{line}: unexpected '{name}'")
            following = items[position][1] if position < len(items) else None
            if following == ":":
                take(":")
                kind, value, _ = take()
                if kind == "mark":
                    raise HandError(f"{path}:{line}: {name} has no value")
                take(";")
                group.attributes[name] = (value, line)
            elif following == "(":
                values = arguments()
                if position < len(items) and items[position][1] == "{":
                    take("{")
                    group.groups.append(group_body(Group(name, values, line)))
                else:
                    take(";")
                    group.attributes[name] = (values, line)
            else:
                raise HandError(f"{path}:{line}: cannot read the statement {name}")

    kind, name, line = take()
    if name != "library":
        raise HandError(f"{path}:{line}: the file does not start with a library group")
    library = Group(name, arguments(), line)
    take("{")
    group_body(library)
    if position != len(items):
        raise HandError(f"{path}:{items[position][2]}: text after the library group")
    return library


@dataclasses.dataclass
class Liberty:
    path: str
    cell: Group

    def pin(self, name):
        return self.cell.child("pin", self.path, name)

    def table(self, group, kind, slew, load):
        table = group.child(kind, self.path)
        rows = self.numbers(table, "values")
        slews, loads = self.numbers(table, "index_1")[0], self.numbers(table, "index_2")[0]
        if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
            raise HandError(f"{self.path}:{table.line}: {kind} does not match its indices")
        return rows[self.index(slews, slew, table, kind)][self.index(loads, load, table, kind)]

    def numbers(self, table, name):
        if name not in table.attributes or not isinstance(table.attributes[name][0], list):
            raise HandError(f"{self.path}:{table.line}: {table.name} has no {name}")
        texts, line = table.attributes[name]
        try:
            return [[float(value) for value in text.split(",")] for text in texts]
        except ValueError:
            raise HandError(f"{self.path}:{line}: {name} holds something other than numbers") from None

    def index(self, points, wanted, table, kind):
        for position, point in enumerate(points):
            if abs(point - wanted) <= 1e-9:
                return position
        raise HandError(f"{self.path}:{table.line}: {kind} has no index {wanted}")

    def timing(self, output, related, when=None):
        matching = {"related_pin": related, **({"when": when} if when else {})}
        return self.pin(output).child("timing", self.path, **matching)

    def power(self, output, related, when=None):
        matching = {"related_pin": related, **({"when": when} if when else {})}
        return self.pin(output).child("internal_power", self.path, **matching)

    def leakage(self, when):
        return self.cell.child("leakage_power", self.path, when=when).number("value", self.path)

    def inputs(self):
        return [pin.arguments[0] for pin in self.cell.children("pin", direction="input") if pin.arguments]


def load_liberty(cell, folder=LIBRARY, corner=CORNER, vdd=VDD, temp=TEMP):
    """The cell's group from folder/corner/cell.lib, once its units and conditions are those assumed here."""
    path = os.path.join(folder, corner, f"{cell}.lib")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise HandError(f"cannot read {path}: {error.strerror}") from None
    library = parse_liberty(text, path)
    expected = {"time_unit": "1ns", "leakage_power_unit": "1nW"}
    for name, value in expected.items():
        if library.attributes.get(name, (None,))[0] != value:
            raise HandError(f"{path}: {name} is not {value}")
    if library.attributes.get("capacitive_load_unit", (None,))[0] != ["1", "pf"]:
        raise HandError(f"{path}: capacitive_load_unit is not (1, pf)")
    if abs(library.number("nom_voltage", path) - vdd) > 1e-6 or abs(library.number("nom_temperature", path) - temp) > 1e-6:
        raise HandError(f"{path}: the library is not at {vdd} V and {temp} C")
    return Liberty(path, library.child("cell", path, cell))


# netlists

def extracted_path(cell, folder=EXTRACTED):
    path = os.path.join(folder, f"{cell}.spice")
    if not os.path.isfile(path):
        raise HandError(f"{path} is missing; run signoff extract signoff/hvadders.toml {cell}")
    return path


def extracted_cell(cell, folder=EXTRACTED):
    """Ports, device lines and wiring capacitors of the extracted subcircuit."""
    path = extracted_path(cell, folder)
    with open(path) as handle:
        text = handle.read()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends\b", text, re.S | re.M | re.I)
    if not match:
        raise HandError(f"{path} has no subcircuit {cell}")
    ports = match.group(1).split()
    devices, wiring = [], []
    for line in match.group(2).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        letter = fields[0][0].upper()
        if letter == "X" and len(fields) >= 6 and fields[5] in psp.MODELS:
            devices.append({"model": fields[5], "parameters": " ".join(fields[6:])})
        elif letter == "C" and len(fields) == 4:
            try:
                wiring.append((fields[1].lower(), fields[2].lower(), float(fields[3])))
            except ValueError:
                raise HandError(f"{path}: cannot read the capacitor line '{line}'") from None
        elif letter != "R":
            raise HandError(f"{path}: cannot read the line '{line}'")
    return ports, devices, wiring


# ngspice runs

def run_ngspice(folder, title, body, names):
    """Runs one operating point and returns the printed values of names."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(kit):
        raise HandError(f"the kit's {kit} is missing")
    shutil.copy(kit, folder)
    deck = [title, f".lib cornerMOShv.lib {SECTION}", f".temp {TEMP}", ".options num_threads=1 seed=1", body,
            ".control", "op", *[f"print {name}" for name in names], ".endc", ".end", ""]
    deck_path = os.path.join(folder, "run.sp")
    with open(deck_path, "w") as handle:
        handle.write("\n".join(deck))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise HandError(f"ngspice did not run: {error}") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        raise HandError(f"ngspice failed in {folder}: {errors[0] if errors else result.returncode}")
    printed = {}
    for line in log.splitlines():
        found = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found:
            printed[found.group(1).lower()] = float(found.group(2))
    missing = [name for name in names if name.lower() not in printed]
    if missing:
        raise HandError(f"ngspice in {folder} printed no {', '.join(missing)}")
    return {name: printed[name.lower()] for name in names}


def device_run(folder, extracted=EXTRACTED):
    """On-current at VGS = VDS = VDD and threshold at |VDS| = 50 mV of INV_1's two devices, as extracted."""
    _, devices, _ = extracted_cell("inv_1_hv", extracted)
    kinds = {device["model"]: device["parameters"] for device in devices}
    if sorted(device["model"] for device in devices) != ["sg13_hv_nmos", "sg13_hv_pmos"]:
        raise HandError("inv_1_hv should hold one sg13_hv_nmos and one sg13_hv_pmos")
    nmos, pmos = kinds["sg13_hv_nmos"], kinds["sg13_hv_pmos"]
    body = "\n".join([
        f"VDD vdd 0 {VDD}",
        f"VDN dn 0 {VDD}",
        f"XN dn vdd 0 0 sg13_hv_nmos {nmos}",
        "VDP dp 0 0",
        f"XP dp 0 vdd vdd sg13_hv_pmos {pmos}",
        "VDNT dnt 0 0.05",
        f"XNT dnt vdd 0 0 sg13_hv_nmos {nmos}",
        f"VDPT dpt 0 {VDD - 0.05}",
        f"XPT dpt 0 vdd vdd sg13_hv_pmos {pmos}",
    ])
    names = ["i(vdn)", "i(vdp)", "@n.xnt.nsg13_hv_nmos[vth]", "@n.xpt.nsg13_hv_pmos[vth]"]
    values = run_ngspice(folder, "On-current and threshold of the INV_1 devices", body, names)
    if values["i(vdn)"] >= 0 or values["i(vdp)"] <= 0:
        raise HandError(f"the on-currents in {folder} flow the wrong way")
    return {"ion": {"sg13_hv_nmos": -values["i(vdn)"], "sg13_hv_pmos": values["i(vdp)"]},
            "vt": {"sg13_hv_nmos": abs(values[names[2]]), "sg13_hv_pmos": abs(values[names[3]])}}


def levels_of(when, inputs):
    """Levels by lower-case name from a Liberty condition such as "A & !B & CI", which names each of inputs once."""
    names = {name.lower() for name in inputs}
    levels = {}
    for term in when.split("&") if when.strip() or names else []:
        term = term.strip()
        name = term.lstrip("!").strip().lower()
        if not name or name in levels or name not in names or term.count("!") > 1:
            raise HandError(f"cannot read the condition '{when}' over {', '.join(inputs)}")
        levels[name] = 0 if term.startswith("!") else 1
    if set(levels) != names:
        raise HandError(f"the condition '{when}' does not name every input of {', '.join(inputs)}")
    return levels


def leakage_run(folder, cell, when, inputs, extracted=EXTRACTED):
    """Leakage power in nW of one input state, from an operating point of the extracted cell alone."""
    ports, _, _ = extracted_cell(cell, extracted)
    levels = levels_of(when, inputs)
    if not set(levels) <= {port.lower() for port in ports}:
        raise HandError(f"{cell}'s extracted ports {', '.join(ports)} lack an input of '{when}'")
    nodes = []
    for port in ports:
        if port.upper() == "VDD":
            nodes.append("vdd")
        elif port.upper() == "VSS":
            nodes.append("0")
        elif port.lower() in levels:
            nodes.append("vdd_in" if levels[port.lower()] else "0")
        else:
            nodes.append(f"open_{port}")
    body = "\n".join([f".include {extracted_path(cell, extracted)}", f"VDD vdd 0 {VDD}", f"VIN vdd_in 0 {VDD}",
                      f"X1 {' '.join(nodes)} {cell}"])
    current = run_ngspice(folder, f"Leakage of {cell} at {when}", body, ["i(vdd)"])["i(vdd)"]
    return -current * VDD * 1e9


# capacitance

def capacitors(found, wiring, thresholds, vdd=VDD):
    """Two-terminal capacitors: the devices' own terms from the model parameters, and the extracted wiring.

    The gate's channel term goes to the bulk and holds Cox W L (VDD - VT) over a full swing, because the
    channel only forms above threshold and we neglect the depletion charge below it."""
    terms = []
    for device in found:
        gate, edge, junction = psp.device_capacitance(device, vdd, EXTRACTED_MODELS)
        bulk = device["bulk"]
        channel = gate * (vdd - thresholds[device["model"]]) / vdd
        terms += [(device["gate"], bulk, channel), (device["gate"], device["drain"], edge),
                       (device["gate"], device["source"], edge), (device["drain"], bulk, junction),
                       (device["source"], bulk, junction)]
    return terms + list(wiring)


def charge(caps, node, swings):
    """Charge that node takes in units of VDD (F), given every node's swing in units of VDD; rails stay put."""
    total = 0.0
    for first, second, value in caps:
        if node not in (first, second) or first == second:
            continue
        other = second if first == node else first
        if other not in RAILS and other not in swings:
            raise HandError(f"no swing given for {other}, which couples to {node}")
        total += value * (swings[node] - (0 if other in RAILS else swings[other]))
    return total


def pin_capacitance(caps):
    """INV_1's A rising while Y falls: the charge A takes over VDD."""
    return charge(caps, "a", {"a": 1, "y": -1})


def output_capacitance(caps, load=LOAD * 1e-12):
    """What INV_1's Y must discharge while A rises: its own terms (the overlap to A twice) and the load."""
    return -charge(caps, "y", {"a": 1, "y": -1}) + load


def delay(capacitance, current, threshold, vdd=VDD, slew=SLEW):
    """50 % delay (s) behind a straight ramp, with the device in saturation over the first half of the swing.

    The device turns on as the ramp passes VT and its current grows linearly to Ion at the ramp's end, so
    t = C VDD / (2 Ion) + (VT / VDD) T / 2, with T the full ramp (slew over 0.6). This holds while the
    output crosses 50 % after the ramp has ended."""
    ramp = slew * 1e-9 / 0.6
    step = capacitance * vdd / (2 * current)
    if step < ramp * (1 - threshold / vdd) / 2:
        raise HandError("the output crosses 50 % before the input ramp ends, outside the formula's range")
    return step + threshold / vdd * ramp / 2


# switch-level count of an arc's energy

def joined(found, levels, start, passable):
    """Nets reached from start through conducting devices, going on only through nets that passable admits."""
    reached, pending, ends = {start}, [start], set()
    on = [device for device in found if psp.conducts(device, levels)]
    while pending:
        here = pending.pop()
        for device in on:
            terminals = {device["drain"], device["source"]}
            if here not in terminals:
                continue
            for other in terminals - {here}:
                if other in reached:
                    continue
                if passable(other):
                    reached.add(other)
                    pending.append(other)
                else:
                    ends.add(other)
    return ends


def settle(found, levels, inner, previous):
    """Levels of the inner nets: that of every rail, port or logic net that they are joined to, else their last."""
    settled = {}
    for net in inner:
        ends = joined(found, {**levels, **previous}, net, lambda other: other in inner)
        driven = {levels[end] for end in ends}
        if len(driven) > 1:
            raise HandError(f"{net} is joined to both levels")
        settled[net] = driven.pop() if driven else previous[net]
    return settled


def arc_levels(arc, found, input_level, inner, previous):
    inputs = [name.lower() for name in arc.inputs]
    side = [name for name in arc.inputs if name != arc.input]
    levels = {"vdd": 1, **dict.fromkeys(GROUND, 0), **levels_of(arc.when, side), arc.input.lower(): input_level}
    levels.update({name: swing.Function(text, inputs)(levels) for name, text in arc.functions.items()})
    levels.update(settle(found, levels, inner, previous))
    return levels


def charging_source(found, levels, node, inputs):
    """Where a rising node's charge comes from: 'supply', or 'inputs' when only input drivers reach it."""
    ends = joined(found, levels, node, lambda other: other not in RAILS and other not in inputs and levels[other] == 1)
    low = sorted(end for end in ends if levels[end] == 0)
    if low:
        raise HandError(f"{node} rises while joined to {', '.join(low)} at 0")
    if not ends:
        raise HandError(f"{node} rises with nothing to charge it")
    if ends == {"vdd"}:
        return "supply"
    if "vdd" in ends:
        raise HandError(f"{node} is charged from the supply and from {', '.join(sorted(ends - {'vdd'}))} at once")
    return "inputs"


def arc_energy(arc, found, caps, load=LOAD * 1e-12, vdd=VDD):
    """Rise plus fall energy of one arc (J) as the engine defines it, and the rows that make it up.

    We settle two full cycles of the input from 0 and count the second. On each edge, every node that
    rises with only the supply to charge it takes the charge that charge() gives, and every capacitor to
    VDD draws from the supply as its other end falls. A rising output charged by the supply gives back
    the CV2 of every output's load, as the engine subtracts it. Every swing is counted as full."""
    nets = {net for device in found for net in (device["drain"], device["gate"], device["source"])} - RAILS
    inputs = {name.lower() for name in arc.inputs}
    outputs = [name.lower() for name in arc.outputs]
    if not set(outputs) <= set(arc.functions):
        raise HandError(f"the count has no function for every output of {arc.cell}")
    inner = sorted(nets - inputs - set(arc.functions))
    loads = [(output, "0", load) for output in outputs]
    every = caps + loads
    previous = dict.fromkeys(inner, 0)
    history = []
    for level in (0, 1, 0, 1, 0):
        levels = arc_levels(arc, found, level, inner, previous)
        previous = {net: levels[net] for net in inner}
        history.append(levels)
    rows, total = [], 0.0
    for before, after in zip(history[-3:-1], history[-2:]):
        edge = "rise" if after[arc.input.lower()] else "fall"
        swings = {net: after[net] - before[net] for net in nets}
        for net in sorted(net for net in nets if swings[net] == 1 and net not in inputs):
            source = charging_source(found, after, net, inputs)
            taken = charge(every, net, swings) if source == "supply" else 0.0
            rows.append((edge, net, source, taken))
            total += taken
            if net == arc.output.lower() and source == "supply":
                rows.append((edge, "output loads", "subtracted", -len(outputs) * load))
                total -= len(outputs) * load
        plate = sum(-value * swings.get(other, 0) for first, second, value in every
                    for other in ([second] if first == "vdd" else [first] if second == "vdd" else []))
        rows.append((edge, "vdd plates", "supply", plate))
        total += plate
    return total * vdd * vdd, rows


# the four comparisons

@dataclasses.dataclass
class Comparison:
    name: str
    hand: float
    liberty: float
    tolerance: float
    unit: str

    @property
    def ratio(self):
        if self.hand == 0:
            raise HandError(f"{self.name}: the hand value is zero")
        return self.liberty / self.hand

    @property
    def passed(self):
        return abs(self.ratio - 1) <= self.tolerance


def compare_delay(liberty, device, caps):
    capacitance = output_capacitance(caps)
    rise = delay(capacitance, device["ion"]["sg13_hv_pmos"], device["vt"]["sg13_hv_pmos"]) * 1e9
    fall = delay(capacitance, device["ion"]["sg13_hv_nmos"], device["vt"]["sg13_hv_nmos"]) * 1e9
    timing = liberty.timing("Y", "A")
    table_rise = liberty.table(timing, "cell_rise", SLEW, LOAD)
    table_fall = liberty.table(timing, "cell_fall", SLEW, LOAD)
    return [Comparison("inv_1_cell_rise", rise, table_rise, DELAY_TOLERANCE, "ns"),
            Comparison("inv_1_cell_fall", fall, table_fall, DELAY_TOLERANCE, "ns"),
            Comparison("inv_1_rise_over_fall", rise / fall, table_rise / table_fall, EDGE_TOLERANCE, "")]


def compare_pin(liberty, caps):
    hand = pin_capacitance(caps) * 1e12
    pin = liberty.pin("A")
    return [Comparison("inv_1_a_rise_capacitance", hand, pin.number("rise_capacitance", liberty.path), PIN_TOLERANCE, "pF"),
            Comparison("inv_1_a_fall_capacitance", hand, pin.number("fall_capacitance", liberty.path), PIN_TOLERANCE, "pF")]


def compare_energy(liberty, caps, found, arc=ENERGY_ARC):
    hand, rows = arc_energy(arc, found, caps)
    power = liberty.power(arc.output, arc.input, arc.when)
    table = liberty.table(power, "rise_power", SLEW, LOAD) + liberty.table(power, "fall_power", SLEW, LOAD)
    return [Comparison("fa18_a_s_energy", hand * 1e12, table, ENERGY_TOLERANCE, "pJ")], rows


def state_label(when):
    """A name for an input state: "A & !B & CI" becomes a_nb_ci."""
    return "_".join(term.strip().replace("!", "n").lower() for term in when.split("&"))


def check(folder, library=LIBRARY, extracted=EXTRACTED):
    """Every comparison, with the rows of the energy count and the figures behind the hand values."""
    inverter, adder = load_liberty("inv_1_hv", library), load_liberty("fa18_hv", library)
    os.makedirs(os.path.join(folder, "devices"), exist_ok=True)
    device = device_run(os.path.join(folder, "devices"), extracted)
    inverter_caps = capacitors(psp.devices(os.path.join(CELLS, "inv_1_hv.spice"), "inv_1_hv"),
                               extracted_cell("inv_1_hv", extracted)[2], device["vt"])
    adder_devices = psp.devices(os.path.join(CELLS, "fa18_hv.spice"), "fa18_hv")
    adder_caps = capacitors(adder_devices, extracted_cell("fa18_hv", extracted)[2], device["vt"])
    figures = {**device, "output_capacitance": output_capacitance(inverter_caps)}
    comparisons = compare_delay(inverter, device, inverter_caps) + compare_pin(inverter, inverter_caps)
    energy, rows = compare_energy(adder, adder_caps, adder_devices)
    comparisons += energy
    for cell, when in LEAKAGE_STATES:
        run = os.path.join(folder, f"{cell}_leakage_{state_label(when)}")
        os.makedirs(run, exist_ok=True)
        liberty = inverter if cell == "inv_1_hv" else adder
        simulated = leakage_run(run, cell, when, liberty.inputs(), extracted)
        table = liberty.leakage(when)
        comparisons.append(Comparison(f"{cell}_leakage_{state_label(when)}", simulated, table, LEAKAGE_TOLERANCE, "nW"))
    return comparisons, rows, figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Compares INV_1's and FA18's typical Liberty with hand values and second runs.")
    parser.add_argument("--lib", default=LIBRARY, help="folder that holds typ/CELL.lib (default: lib)")
    parser.add_argument("--extracted", default=EXTRACTED, help="folder of the extracted netlists")
    parser.add_argument("--keep", help="run ngspice in this folder and keep it")
    options = parser.parse_args(arguments)
    try:
        if options.keep:
            os.makedirs(options.keep, exist_ok=True)
            comparisons, rows, figures = check(options.keep, options.lib, options.extracted)
        else:
            with tempfile.TemporaryDirectory() as folder:
                comparisons, rows, figures = check(folder, options.lib, options.extracted)
        failed = [comparison for comparison in comparisons if not comparison.passed]
    except (HandError, psp.CheckError, swing.SwingError) as error:
        print(f"char_hand: {error}", file=sys.stderr)
        return 1
    for model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        print(f"{model}_ion_ua = {figures['ion'][model] * 1e6:.1f}")
        print(f"{model}_vt_v = {figures['vt'][model]:.4f}")
    print(f"inv_1_output_capacitance_ff = {figures['output_capacitance'] * 1e15:.3f}")
    for edge, net, source, value in rows:
        print(f"# {edge:4s} {net:12s} {source:10s} {value * 1e15:8.3f} fF")
    for comparison in comparisons:
        unit = f"_{comparison.unit.lower()}" if comparison.unit else ""
        print(f"{comparison.name}_hand{unit} = {comparison.hand:.6g}")
        print(f"{comparison.name}_lib{unit} = {comparison.liberty:.6g}")
        print(f"{comparison.name}_ratio = {comparison.ratio:.3f}")
    for comparison in failed:
        print(f"char_hand: {comparison.name} is off by more than {comparison.tolerance:.0%}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
