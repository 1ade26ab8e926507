"""OpenSTA's derated carry delay of the routed rca4 against the simulated chain, at one signoff corner."""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngspice_run  # noqa: E402
import rca4_carry_deck  # noqa: E402
import swing  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESCRIPTION = os.path.join(ROOT, "benches", "rca4_sta.toml")
CONFIG = os.path.join(ROOT, "signoff", "hvadders.toml")
ROW = "carry_sta_bound"
EDGES = {"rise": "^", "fall": "v"}

# Liberty slews run from 20 % to 80 % of the swing, so a full-swing ramp has 0.6 of its edge.
SLEW_SHARE = 0.6

# input and output of the buffer between SUB and the first carry in
BUFFER_PINS = ("A", "X")


class StaError(Exception):
    pass


# bench description

def description(path=DESCRIPTION):
    try:
        with open(path, "rb") as handle:
            settings = tomllib.load(handle)
    except OSError as error:
        raise StaError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise StaError(f"{path}: {error}") from None
    try:
        timing = settings["sta"]
        deck = settings["deck"]
        return {
            "design": str(timing["design"]), "netlist": str(timing["netlist"]),
            "cells": [str(cell) for cell in timing["cells"]], "driver": str(timing["driver"]),
            "driver_pin": str(timing["driver_pin"]),
            "carry_in": str(timing["carry_in"]), "buffer": str(timing["buffer"]),
            "carry_out": str(timing["carry_out"]),
            "chain": [str(name) for name in timing["chain"]], "chain_cell": str(timing["chain_cell"]),
            "sum_load_ff": float(deck["sum_load_ff"]), "out_load_ff": float(deck["out_load_ff"]),
            "edge_ps": float(deck["edge_ps"]),
        }
    except KeyError as error:
        raise StaError(f"{path} has no {error.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise StaError(f"{path} is malformed: {error}") from None


def bound(config=CONFIG, row=ROW):
    """The row's lower bound, as signoff judges it."""
    try:
        with open(config, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except OSError as error:
        raise StaError(f"cannot read {config}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise StaError(f"{config}: {error}") from None
    found = [entry for entry in rows if isinstance(entry, dict) and entry.get("name") == row]
    if len(found) != 1 or not isinstance(found[0].get("min"), (int, float)):
        raise StaError(f"{config} has no single row {row} with a numeric min")
    return float(found[0]["min"])


def physical_only(config=CONFIG):
    """Cells that the block places for its wells alone: the library's tap."""
    try:
        with open(config, "rb") as handle:
            library = tomllib.load(handle).get("library", {})
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StaError(f"cannot read the library table of {config}: {error}") from None
    if not isinstance(library.get("tap"), str):
        raise StaError(f"{config} names no tap cell in its library table")
    return {library["tap"]}


# figures

def ratio(sta_ps, sim_ps):
    for name, value in (("OpenSTA", sta_ps), ("simulated", sim_ps)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise StaError(f"the {name} delay {value!r} is not a positive number")
    return sta_ps / sim_ps


def smaller(ratios):
    """The edge whose derated delay stands least above the simulation, and its ratio."""
    if set(ratios) != set(EDGES):
        raise StaError(f"ratios for {', '.join(sorted(ratios)) or 'no edge'}, not for rise and fall")
    edge = min(EDGES, key=lambda name: ratios[name])
    return edge, ratios[edge]


def meets(value, minimum):
    return value >= minimum


# derate from the Liberty

def read_derate(text, depth, where="the Liberty"):
    """The late cell derate of each output edge that the cell's comment states, for a chain of the given depth.

    A derate without -rise or -fall holds for both edges."""
    comments = [re.sub(r"\s*\n\s*\*?", " ", body) for body in re.findall(r"/\*(.*?)\*/", text, re.S)]
    found = {edge: set() for edge in EDGES}
    depths = set()
    for comment in comments:
        pattern = r"set_timing_derate\s+-late\s+-cell_delay\s+(?:-(rise|fall)\s+)?(\S+)"
        statements = list(re.finditer(pattern, comment))
        for match in statements:
            for edge in [match.group(1)] if match.group(1) else EDGES:
                found[edge].add(match.group(2).rstrip(",;"))
        if statements:
            depths.update(re.findall(r"\(depth\s+(\S+?)\)", comment))
    if not any(found.values()):
        raise StaError(f"{where} states no set_timing_derate -late -cell_delay")
    derates = {}
    for edge, values in found.items():
        if not values:
            raise StaError(f"{where} states no derate for the {edge} edge")
        if len(values) > 1:
            raise StaError(f"{where} states {len(values)} different derates for the {edge} edge")
        value = values.pop()
        try:
            derates[edge] = float(value)
        except ValueError:
            raise StaError(f"{where} states the derate '{value}', which is no number") from None
        if not math.isfinite(derates[edge]) or derates[edge] <= 0:
            raise StaError(f"{where} states the derate {value}, which is not a positive number")
    if len(depths) != 1 or not next(iter(depths)).isdigit():
        raise StaError(f"{where} states its derates without one chain depth")
    stated = int(depths.pop())
    if stated != depth:
        raise StaError(f"{where} states its derates for depth {stated}, and the chain has {depth} cells")
    return derates


# routed netlist

def strip_physical(text, cells):
    """The netlist without the instances of physical-only cells that connect nothing, and their count.

    An instance of such a cell that does connect a pin stays, so the link makes it a black box and fails."""
    pattern = re.compile(r"^\s*(\w+)\s+\S+\s*\(\s*\)\s*;\s*\n", re.M)
    count = 0

    def drop(match):
        nonlocal count
        if match.group(1) not in cells:
            return match.group(0)
        count += 1
        return ""

    return pattern.sub(drop, text), count


# OpenSTA

def sta_script(settings, libraries, netlist, derates):
    chain = settings["chain"]
    through = " ".join([f"-through [get_pins {settings['buffer']}/{BUFFER_PINS[1]}]",
                        *(f"-through [get_pins {name}/CI]" for name in chain)])
    last = f"{chain[-1]}/CO"
    slew_ns = SLEW_SHARE * settings["edge_ps"] * 1e-3
    driver = f"-lib_cell {settings['driver']} -pin {settings['driver_pin']}"

    # No parasitics are read, because the simulated chain has no wiring between the cells either.
    lines = [*(f"read_liberty {{{path}}}" for path in libraries),
             f"read_verilog {{{netlist}}}",
             f"link_design {settings['design']}",
             "set_cmd_units -time ns -capacitance pF", "",
             f"set_driving_cell {driver} -input_transition_rise {slew_ns:.6g} -input_transition_fall {slew_ns:.6g} "
             "[all_inputs]",
             f"set_load {1e-3 * settings['sum_load_ff']:.6g} [all_outputs]",
             f"set_load {1e-3 * settings['out_load_ff']:.6g} [get_ports {settings['carry_out']}]",
             *(f"set_timing_derate -late -{edge} -cell_delay {derates[edge]:.6g} [get_cells {{{' '.join(chain)}}}]"
               for edge in EDGES), ""]
    for edge in EDGES:
        lines.append(f"report_checks -path_delay max -unconstrained -from [get_ports {settings['carry_in']}] "
                     f"{through} -{edge}_through [get_pins {last}] -format full -fields {{slew cap input_pins}} "
                     f"-digits 4 > {edge}.rpt")
    return "\n".join(lines) + "\n"


ROW_LINE = re.compile(r"^\s*((?:-?\d+(?:\.\d+)?\s+)*)(-?\d+(?:\.\d+)?)\s+([\^v])\s+(\S+)\s+\(([^)]*)\)\s*$")
NOTE_LINES = (re.compile(r"^\s*(-?\d+\.\d+\s+)+[\^v]\s+input external delay\s*$"),
              re.compile(r"^\s*-?\d+\.\d+\s+data arrival time\s*$"))


def parse_path(text, where="the report"):
    """Pins of a full-format path report with their edge and arrival in ns, in path order."""
    lines = text.splitlines()
    rules = [index for index, line in enumerate(lines) if re.fullmatch(r"-{20,}", line.strip())]
    if len(rules) < 2:
        raise StaError(f"{where} holds no path table")
    header = lines[rules[0] - 1].split()
    if header[-2:] != ["Time", "Description"]:
        raise StaError(f"{where}: the columns '{' '.join(header)}' do not end with Time and Description")
    rows = []
    for number in range(rules[0] + 1, rules[1]):
        line = lines[number]
        if not line.strip() or any(note.match(line) for note in NOTE_LINES):
            continue
        match = ROW_LINE.match(line)
        if not match:
            raise StaError(f"{where}:{number + 1}: cannot read '{line.strip()}'")
        rows.append({"pin": match.group(4), "cell": match.group(5), "edge": match.group(3),
                     "time_ns": float(match.group(2))})
    if not rows:
        raise StaError(f"{where} holds no pin of a path")
    return rows


def chain_delay(rows, chain, cell, edge, where="the report", lead=()):
    """From the first CI's arrival to the last CO's, in ps, with every carry pin of the chain in order.

    lead holds the (pin, cell) pairs that must come right before the first CI, such as SUB's port and its buffer,
    so that the first carry in is driven as in the simulation."""
    wanted = [f"{name}/{pin}" for name in chain for pin in ("CI", "CO")]
    pins = [row["pin"] for row in rows]
    missing = [pin for pin in [*(pin for pin, _ in lead), *wanted] if pin not in pins]
    if missing:
        raise StaError(f"{where} has no line for {missing[0]}")
    start = pins.index(wanted[0])
    if pins[start:start + len(wanted)] != wanted:
        raise StaError(f"{where} does not pass {' -> '.join(wanted)} in that order")
    if lead:
        before = rows[start - len(lead):start] if start >= len(lead) else []
        if [(row["pin"], row["cell"]) for row in before] != list(lead):
            found = " -> ".join(f"{row['pin']} ({row['cell']})" for row in before) or "nothing"
            wanted_lead = " -> ".join(f"{pin} ({owner})" for pin, owner in lead)
            raise StaError(f"{where} reaches {wanted[0]} through {found}, not through {wanted_lead}")
    carries = rows[start:start + len(wanted)]
    for row in carries:
        if row["cell"] != cell:
            raise StaError(f"{where}: {row['pin']} belongs to {row['cell']}, not {cell}")
    if carries[-1]["edge"] != EDGES[edge]:
        raise StaError(f"{where}: {carries[-1]['pin']} takes '{carries[-1]['edge']}', not the {edge} edge")
    return 1e3 * (carries[-1]["time_ns"] - carries[0]["time_ns"])


# OpenSTA warns of any derate above 2.0 and applies it all the same.
LARGE_DERATE = re.compile(r"\s*warning 469: .*derating factor greater than 2\.0", re.I)


def sta_errors(log, derates=None):
    """Lines of an OpenSTA log that void the run: errors, warnings, black boxes.

    The warning of a derate above 2.0 is expected only where the Liberty states one."""
    large = derates is not None and max(derates.values()) > 2.0
    return [line for line in log.splitlines()
            if (re.match(r"\s*(error|warning)\b", line, re.I) or "black box" in line.lower())
            and not (large and LARGE_DERATE.match(line))]


def run_sta(folder, script, derates=None):
    with open(os.path.join(folder, "rca4_sta.tcl"), "w") as handle:
        handle.write(script)
    for edge in EDGES:
        report = os.path.join(folder, f"{edge}.rpt")
        if os.path.exists(report):
            os.remove(report)
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "rca4_sta.tcl"], cwd=folder,
                                capture_output=True, text=True)
    except OSError as error:
        raise StaError(f"OpenSTA did not run: {error}") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "rca4_sta_opensta.log"), "w") as handle:
        handle.write(log)
    errors = sta_errors(log, derates)
    if result.returncode != 0 or errors:
        raise StaError(f"OpenSTA failed in {folder}: {errors[0] if errors else f'exit {result.returncode}'}")
    reports = {}
    for edge in EDGES:
        path = os.path.join(folder, f"{edge}.rpt")
        try:
            with open(path) as handle:
                reports[edge] = handle.read()
        except OSError:
            raise StaError(f"OpenSTA wrote no {edge}.rpt in {folder}") from None
    return reports


def timed(settings, corner, folder, log):
    """Derated delay of each carry edge through the chain, and the derate of each edge."""
    libraries = [os.path.join(ROOT, "lib", corner, f"{cell}.lib") for cell in settings["cells"]]
    for path in libraries:
        if not os.path.isfile(path):
            raise StaError(f"no Liberty {path} for corner {corner}")
    liberty = os.path.join(ROOT, "lib", corner, f"{settings['chain_cell']}.lib")
    with open(liberty) as handle:
        derates = read_derate(handle.read(), len(settings["chain"]), liberty)

    routed = os.path.join(ROOT, settings["netlist"])
    physical = physical_only()
    try:
        with open(routed) as handle:
            text, removed = strip_physical(handle.read(), physical)
    except OSError as error:
        raise StaError(f"cannot read the routed netlist {routed} ({error.strerror}); make block writes it") from None
    netlist = os.path.join(folder, "rca4_logic.v")
    with open(netlist, "w") as handle:
        handle.write(text)
    log.append(f"{removed} unconnected instances of {', '.join(sorted(physical))} left out of {netlist}")

    reports = run_sta(folder, sta_script(settings, libraries, netlist, derates), derates)
    delays = {}
    for edge, text in reports.items():
        where = os.path.join(folder, f"{edge}.rpt")
        delays[edge] = chain_delay(parse_path(text, where), settings["chain"], settings["chain_cell"], edge, where,
                                   lead(settings))
        log.append(f"{edge}: derated {delays[edge]:.2f} ps, Liberty sum {delays[edge] / derates[edge]:.2f} ps")
    return delays, derates


def lead(settings):
    """SUB's port and the buffer's pins, as the path must pass them before the first carry in."""
    buffer = settings["buffer"]
    return [(settings["carry_in"], "in"), *((f"{buffer}/{pin}", rca4_carry_deck.SUB_BUFFER) for pin in BUFFER_PINS)]


# ngspice

def missing_cells(deck, netlist):
    """Subcircuits that the deck instantiates at its top level and neither it nor the cells' netlist defines."""
    defined = set()
    for text in (deck, netlist):
        defined.update(name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text))
    body = re.sub(r"(?ims)^\s*\.(subckt|control)\b.*?^\s*\.(ends|endc)\b[^\n]*", "", deck)
    used = set()
    for line in body.replace("\n+", " ").splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0].lower() == "x":
            used.add(words[-1].lower())
    return sorted(used - defined)


def run_ngspice(folder, deck):
    try:
        ngspice_run.run(folder, deck, "rca4_sta_ngspice.log")
    except ngspice_run.NgspiceError as error:
        raise StaError(str(error)) from None


def simulated(folder, header, netlist, path=DESCRIPTION):
    """carry_rise_ps and carry_fall_ps of the chain, as swing.py takes them from the waveforms."""
    bench = swing.Bench.load(path)
    text = rca4_carry_deck.deck(path, "python3 benches/rca4_sta.py")
    try:
        with open(netlist) as handle:
            cells = handle.read()
    except OSError as error:
        raise StaError(f"cannot read the cells' netlist {netlist}: {error.strerror}") from None
    missing = missing_cells(text, cells)
    if missing:
        raise StaError(f"{netlist} defines no {', '.join(missing)}; the bench's cell list in signoff's "
                       "configuration must name every cell of the chain")
    deck = text.split("\n")
    includes = [f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}"]
    with open(os.path.join(folder, "rca4_sta.sp"), "w") as handle:
        handle.write("\n".join([*deck[:2], *includes, *deck[2:]]))
    data = os.path.join(folder, bench.data)
    if os.path.exists(data):
        os.remove(data)

    run_ngspice(folder, "rca4_sta.sp")
    waves = swing.Waveforms(data)
    printed = {}
    lines = []

    def keep(line):
        lines.append(line)
        if " = " in line:
            name, value = line.split(" = ", 1)
            printed[name] = value

    swing.figures(bench, waves, "", report=keep)
    result = {}
    for edge in EDGES:
        try:
            result[edge] = float(printed[f"carry_{edge}_ps"])
        except KeyError:
            raise StaError(f"the chain run gave no carry_{edge}_ps") from None
        except ValueError:
            raise StaError(f"the chain run gave carry_{edge}_ps = {printed[f'carry_{edge}_ps']}") from None
    return result, lines


def environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise StaError(f"{', '.join(missing)} not set; signoff sets them for a command bench")
    return [os.environ[name] for name in names]


def main():
    try:
        corner, folder, header, netlist = environment()
    except StaError as error:
        print(f"rca4_sta: {error}", file=sys.stderr)
        return 1

    log = []
    try:
        settings = description()
        minimum = bound()
        delays, derates = timed(settings, corner, folder, log)
        sim, lines = simulated(folder, header, netlist)
        log += [f"swing: {line}" for line in lines]
        ratios = {edge: ratio(delays[edge], sim[edge]) for edge in EDGES}
        edge, least = smaller(ratios)
        log.append(f"{ROW}: the {edge} edge gives {least:.4f}, "
                   f"{'at or above' if meets(least, minimum) else 'below'} the row's min {minimum:g}")
    except (StaError, swing.SwingError) as error:
        log.append(f"failed: {error}")
        print(f"rca4_sta: {error}", file=sys.stderr)
        return 1
    finally:
        with open(os.path.join(folder, "rca4_sta.log"), "w") as handle:
            handle.write("\n".join(log) + "\n")

    figures = {"sim_rise_ps": sim["rise"], "sim_fall_ps": sim["fall"], "sta_rise_ps": delays["rise"],
               "sta_fall_ps": delays["fall"], "derate_rise": derates["rise"], "derate_fall": derates["fall"],
               "rise_ratio": ratios["rise"],
               "fall_ratio": ratios["fall"], "derated_over_sim": least}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
