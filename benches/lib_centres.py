"""OpenSTA's reading of the Liberty tables between grid points against ngspice, at one signoff corner."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngspice_run  # noqa: E402
import swing  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESCRIPTION = os.path.join(ROOT, "benches", "lib_centres.toml")

# Liberty slews run from 20 % to 80 % of the swing, so a full-swing ramp has 0.6 of its edge.
SLEW_SHARE = 0.6

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class CentreError(Exception):
    pass


# bench description

def description(path=DESCRIPTION):
    try:
        with open(path, "rb") as handle:
            settings = tomllib.load(handle)
    except OSError as error:
        raise CentreError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CentreError(f"{path}: {error}") from None
    try:
        tolerance, transient, library = settings["tolerance"], settings["transient"], settings["library"]
        result = {
            "percent": float(tolerance["percent"]), "ps": float(tolerance["ps"]),
            "start": float(transient["start_ns"]) * 1e-9, "settle": float(transient["settle_ns"]) * 1e-9,
            "step_limit": float(transient["step_limit_ps"]) * 1e-12,
            "least_step": float(transient["least_step_ps"]) * 1e-12,
            "options": str(transient["options"]),
            "cells": [str(cell) for cell in library["cells"]], "liberty": str(library["liberty"]),
            "arcs": [(str(arc["cell"]), str(arc["input"]), str(arc["output"]), str(arc["when"]))
                     for arc in settings.get("arc", [])],
        }
    except KeyError as error:
        raise CentreError(f"{path} has no {error.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise CentreError(f"{path} is malformed: {error}") from None
    if result["percent"] <= 0 or result["ps"] <= 0 or not result["cells"]:
        raise CentreError(f"{path} needs positive tolerances and at least one cell")
    for cell in result["cells"]:
        if sum(1 for arc in result["arcs"] if arc[0] == cell) != 1:
            raise CentreError(f"{path} must name exactly one arc of {cell}")
    return result


# Liberty

def _numbers(text, where):
    try:
        values = [float(word) for word in text.replace("\\", " ").replace(",", " ").split()]
    except ValueError:
        raise CentreError(f"{where}: '{text.strip()}' is not a list of numbers") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise CentreError(f"{where}: '{text.strip()}' is not a list of finite numbers")
    return values


def _group_end(text, start):
    """Index just past the brace that closes the group opened at or after start."""
    depth = 0
    for index in range(text.index("{", start), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise CentreError("a group is not closed")


def _groups(text, kind):
    """(argument, body) of every group of this kind at the top level of text."""
    found = []
    position = 0
    pattern = re.compile(r"\b" + kind + r"\s*\(([^)]*)\)\s*\{")
    while True:
        match = pattern.search(text, position)
        if not match:
            return found
        end = _group_end(text, match.start())
        found.append((match.group(1).strip().strip('"'), text[match.end():end - 1]))
        position = end


def _attribute(body, name):
    match = re.search(r"\b" + name + r"\s*:\s*\"?([^\";]*)\"?\s*;", body)
    return match.group(1).strip() if match else None


def _table(body, kind, where):
    found = _groups(body, kind)
    if len(found) != 1:
        raise CentreError(f"{where} has {len(found)} {kind} tables, not one")
    table = found[0][1]
    parts = {}
    for name in ("index_1", "index_2", "values"):
        match = re.search(r"\b" + name + r"\s*\(([^)]*)\)", table)
        if not match:
            raise CentreError(f"{where}: {kind} has no {name}")
        parts[name] = match.group(1)
    slews = _numbers(parts["index_1"].strip('" '), f"{where} {kind} index_1")
    loads = _numbers(parts["index_2"].strip('" '), f"{where} {kind} index_2")
    rows = [_numbers(row, f"{where} {kind} values") for row in re.findall(r'"([^"]*)"', parts["values"])]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise CentreError(f"{where}: {kind} is not {len(slews)} by {len(loads)}")
    for axis, name in ((slews, "index_1"), (loads, "index_2")):
        if len(axis) < 2 or any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise CentreError(f"{where}: {kind} {name} must rise through at least two points")
    return {"slews": slews, "loads": loads, "values": rows}


def parse_when(when, inputs, where):
    """Levels of the side inputs from a conjunction such as '!A & B'."""
    levels = {}
    if not when:
        return levels
    for term in when.split("&"):
        term = term.strip()
        name = term[1:].strip() if term.startswith("!") else term
        if name not in inputs or name in levels:
            raise CentreError(f"{where}: cannot read the condition '{when}'")
        levels[name] = not term.startswith("!")
    return levels


def liberty_arcs(text, cell, where):
    """Every timing group of the cell in the Liberty's order, with its tables."""
    cells = [body for name, body in _groups(text, "cell") if name == cell]
    if len(cells) != 1:
        raise CentreError(f"{where} has no single cell {cell}")
    pins = _groups(cells[0], "pin")
    inputs = [name for name, body in pins if _attribute(body, "direction") == "input"]
    outputs = [name for name, body in pins if _attribute(body, "direction") == "output"]
    if not inputs or not outputs:
        raise CentreError(f"{where}: {cell} has no input or no output pin")
    arcs = []
    for name, body in pins:
        if name not in outputs:
            continue
        for _, timing in _groups(body, "timing"):
            related = _attribute(timing, "related_pin")
            sense = _attribute(timing, "timing_sense")
            if related not in inputs or sense not in ("positive_unate", "negative_unate"):
                raise CentreError(f"{where}: a timing group of {cell}/{name} has no input pin or no unate sense")
            when = _attribute(timing, "when") or ""
            label = f"{cell} {related} to {name}" + (f" when {when}" if when else "")
            arcs.append({
                "cell": cell, "input": related, "output": name, "when": when, "sense": sense,
                "side": parse_when(when, [pin for pin in inputs if pin != related], where),
                "tables": {kind: _table(timing, kind, f"{where} {label}") for kind in TABLES},
                "label": label,
            })
    if not arcs:
        raise CentreError(f"{where}: {cell} has no timing group")
    return arcs, inputs, outputs


def centres(table):
    """(row, column, slew, load) at the centre of every table cell."""
    slews, loads = table["slews"], table["loads"]
    return [(row, column, (slews[row] + slews[row + 1]) / 2, (loads[column] + loads[column + 1]) / 2)
            for row in range(len(slews) - 1) for column in range(len(loads) - 1)]


def grid_points(table):
    """(row, column, slew, load) at every grid point, where the table is read as it stands."""
    return [(row, column, slew, load) for row, slew in enumerate(table["slews"]) for column, load in enumerate(table["loads"])]


def output_edges(sense):
    """The output's edge for the input's rise and for its fall."""
    return ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")


# agreement

def error_of(table_value, simulated, settings):
    """Signed error in ps and in per cent, and the smaller share of its tolerance."""
    if not (math.isfinite(table_value) and math.isfinite(simulated)):
        raise CentreError(f"cannot compare {table_value} with a simulated {simulated}")
    error_ps = (table_value - simulated) * 1e3
    # a slow input can give a negative delay, so the share is taken of its size
    error_pct = 100.0 * (table_value - simulated) / abs(simulated) if simulated else math.copysign(math.inf, error_ps)
    share = min(abs(error_pct) / settings["percent"], abs(error_ps) / settings["ps"])
    return error_ps, error_pct, share


def worst(records):
    """The record with the largest share, the first of equals."""
    if not records:
        raise CentreError("no centre was compared")
    best = records[0]
    for record in records[1:]:
        if record["share"] > best["share"]:
            best = record
    return best


# ngspice

def subckt_ports(netlist, cell):
    try:
        with open(netlist) as handle:
            for line in handle:
                words = line.split()
                if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
                    return words[2:]
    except OSError as error:
        raise CentreError(f"cannot read {netlist}: {error.strerror}") from None
    raise CentreError(f"{netlist} has no subcircuit {cell}")


def ramp(slew_ns):
    return slew_ns * 1e-9 / SLEW_SHARE


def window(slew_ns, settings):
    return ramp(slew_ns) + settings["settle"]


def instance_lines(k, arc, ports, outputs, slew_ns, load_pf, settings):
    t0, rise = settings["start"], ramp(slew_ns)
    t1 = t0 + window(slew_ns, settings)
    lines = [f"VI{k} i{k} 0 PWL(0 0 {t0:.6e} 0 {t0 + rise:.6e} {{vdd}} {t1:.6e} {{vdd}} {t1 + rise:.6e} 0)",
             f"VH{k} h{k} 0 {{vdd}}"]
    side = {pin.upper(): level for pin, level in arc["side"].items()}
    loaded = {pin.upper() for pin in outputs}
    nodes = []
    for port in ports:
        name = port.upper()
        if name == arc["input"].upper():
            nodes.append(f"i{k}")
        elif name == arc["output"].upper():
            nodes.append(f"o{k}")
        elif name == "VDD":
            nodes.append("vdd")
        elif name == "VSS":
            nodes.append("0")
        elif name in side:
            nodes.append(f"h{k}" if side[name] else "0")
        elif name in loaded:
            nodes.append(f"n{k}_{port}")
            lines.append(f"Cn{k}_{port} n{k}_{port} 0 {load_pf * 1e-12:.6e}")
        else:
            raise CentreError(f"{arc['cell']}: port {port} is neither supply, input nor output of the Liberty")
    lines.append(f"X{k} {' '.join(nodes)} {arc['cell']}")
    lines.append(f"C{k} o{k} 0 {load_pf * 1e-12:.6e}")
    return lines


def deck(title, header, netlist, blocks, settings, stop, step_limit, data):
    lines = [title, f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}",
             f".options {settings['options']}", "VDD vdd 0 {vdd}"]
    saved = []
    for k, block in enumerate(blocks):
        lines += block
        saved.append(f"v(i{k}) v(o{k})")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.6e} 0 {step_limit:.3e}", f"wrdata {data} {' '.join(saved)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name):
    try:
        ngspice_run.run(folder, name, name + ".log")
    except ngspice_run.NgspiceError as error:
        raise CentreError(str(error)) from None


def read_waves(path):
    try:
        return swing.Waveforms(path)
    except swing.SwingError as error:
        raise CentreError(str(error)) from None


def crossings(waves, values, level, edge, start, stop):
    wanted = 1 if edge == "rise" else -1
    return [time for time, direction in waves.crossings(values, level, start, stop) if direction == wanted]


def measure(waves, source, output, input_edge, output_edge, start, span, vdd):
    """Delay and 20 % to 80 % slew (s) of one edge, read as the characteriser reads them."""
    stop = start + span
    inputs = crossings(waves, source, 0.5 * vdd, input_edge, start, stop)
    if not inputs:
        raise CentreError(f"no input {input_edge} between {start:.3e} and {stop:.3e} s")
    half = crossings(waves, output, 0.5 * vdd, output_edge, inputs[0] - 0.5 * min(span, 1e-9), stop)
    if not half:
        raise CentreError(f"no output {output_edge} at 50 % between {start:.3e} and {stop:.3e} s")
    first, second = (0.2 * vdd, 0.8 * vdd) if output_edge == "rise" else (0.8 * vdd, 0.2 * vdd)
    before = crossings(waves, output, first, output_edge, start, half[-1])
    after = crossings(waves, output, second, output_edge, half[-1], stop)
    if not before or not after:
        raise CentreError(f"the output {output_edge} does not cross both slew thresholds")
    # the deck's stop time is printed to seven digits, so the last sample may fall a little short of it
    last = waves.times[-1]
    if stop - last > 1e-12:
        raise CentreError(f"the waveforms end at {last:.4e} s, before the window's end at {stop:.4e} s")
    settled = waves.at(output, min(stop, last))
    target = vdd if output_edge == "rise" else 0.0
    if abs(settled - target) > 0.05 * vdd:
        raise CentreError(f"the output is at {settled:.3f} V at the end of its window")
    return half[-1] - inputs[0], after[0] - before[-1]


def simulate(arcs, ports, outputs, header, netlist, vdd, settings, folder, cell, where=centres):
    """ngspice at every centre of every arc: {(arc, row, column): {table kind: ns}}, one run per slew."""
    by_slew = {}
    for a, arc in enumerate(arcs):
        for row, column, slew, load in where(arc["tables"]["cell_rise"]):
            by_slew.setdefault(round(slew, 9), []).append((a, row, column, load))
    results = {}
    for s, slew in enumerate(sorted(by_slew)):
        points = by_slew[slew]
        blocks = [instance_lines(k, arcs[a], ports, outputs, slew, load, settings)
                  for k, (a, _, _, load) in enumerate(points)]
        span = window(slew, settings)
        stop = settings["start"] + 2 * span
        step_limit = min(max(ramp(slew) / 5, settings["least_step"]), settings["step_limit"])
        name, data = f"{cell}_c{s}.sp", f"{cell}_c{s}.txt"
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(deck(f"* {cell} table centres at a {slew:g} ns slew", header, netlist, blocks,
                              settings, stop, step_limit, data))
        run_ngspice(folder, name)
        waves = read_waves(os.path.join(folder, data))
        for k, (a, row, column, _) in enumerate(points):
            up, down = output_edges(arcs[a]["sense"])
            try:
                source, output = waves.voltage(f"i{k}"), waves.voltage(f"o{k}")
            except swing.SwingError:
                raise CentreError(f"{data} has no columns for instance {k}") from None
            try:
                first = measure(waves, source, output, "rise", up, settings["start"], span, vdd)
                second = measure(waves, source, output, "fall", down, settings["start"] + span, span, vdd)
            except CentreError as error:
                raise CentreError(f"{arcs[a]['label']} at {slew:g} ns: {error}") from None
            figures = {"slew": slew, "load": points[k][3]}
            for edge, (delay, slew_out) in ((up, first), (down, second)):
                figures[f"cell_{edge}"] = delay * 1e9
                figures[f"{edge}_transition"] = slew_out * 1e9
            results[(a, row, column)] = figures
    return results


# OpenSTA

def sta_script(cell, liberty, inputs, outputs, arcs):
    pins = inputs + outputs
    lines = [f"read_liberty {os.path.abspath(liberty)}", "read_verilog centres.v", "link_design centres"]
    for a, arc in enumerate(arcs):
        for row, column, slew, load in centres(arc["tables"]["cell_rise"]):
            lines += [f"set_input_transition {slew:.9g} [get_ports {arc['input']}]",
                      f"set_load {load:.9g} [get_ports {arc['output']}]",
                      f'puts "centre {a} {row} {column}"',
                      f"report_dcalc -from u/{arc['input']} -to u/{arc['output']} -digits 6"]
    verilog = [f"module centres ({', '.join(pins)});", f"  input {', '.join(inputs)};",
               f"  output {', '.join(outputs)};",
               f"  {cell} u ({', '.join(f'.{pin}({pin})' for pin in pins)});", "endmodule"]
    return "\n".join(lines) + "\n", "\n".join(verilog) + "\n"


def run_sta(folder, script, verilog):
    with open(os.path.join(folder, "centres.tcl"), "w") as handle:
        handle.write(script)
    with open(os.path.join(folder, "centres.v"), "w") as handle:
        handle.write(verilog)
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "centres.tcl"], cwd=folder,
                                capture_output=True, text=True)
    except OSError as error:
        raise CentreError(f"OpenSTA did not run: {error}") from None
    with open(os.path.join(folder, "centres_opensta.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(Error|Warning)", result.stdout + result.stderr, re.M):
        raise CentreError(f"OpenSTA failed or warned in {folder}; see centres_opensta.log")
    return result.stdout


def _arc_set(part, where):
    """Sense and, for each input edge, the output edge, delay, slew and the corner values shown."""
    sense = re.search(r"^Arc sense: (\S+)\s*$", part, re.M)
    if not sense:
        raise CentreError(f"{where}: an arc set has no sense")
    edges = {}
    for piece in re.split(r"^(?=\S+ [\^v] -> \S+ [\^v]\s*$)", part, flags=re.M)[1:]:
        header = re.match(r"(\S+) ([\^v]) -> (\S+) ([\^v])\s*$", piece, re.M)
        name = header.group(0).strip()
        figures = {}
        for label in ("Delay", "Slew"):
            match = re.search(r"^" + label + r" = (\S+)\s*$", piece, re.M)
            if not match:
                raise CentreError(f"{where}: {name} has no {label} line")
            try:
                figures[label] = float(match.group(1))
            except ValueError:
                raise CentreError(f"{where}: {label} = {match.group(1)} is no number") from None
        grids = re.findall(r"^\s*(-?[\d.]+) \|\s+(-?[\d.]+)\s+(-?[\d.]+)\s*$", piece, re.M)
        if len(grids) != 4:
            raise CentreError(f"{where}: {name} shows {len(grids)} table rows, not 2 for each of two tables")
        try:
            corners = [[float(value) for value in row[1:]] for row in grids]
        except ValueError:
            raise CentreError(f"{where}: a table row of {name} is no number") from None
        edges["rise" if header.group(2) == "^" else "fall"] = {
            "pins": (header.group(1), header.group(3)), "output": "rise" if header.group(4) == "^" else "fall",
            "delay": figures["Delay"], "slew": figures["Slew"], "corners": corners,
        }
    if set(edges) != {"rise", "fall"}:
        raise CentreError(f"{where}: an arc set does not show both input edges")
    return sense.group(1), edges


def _shows(arc, sense, edges, row, column):
    """Whether an arc set is this timing group: its pins, sense and the Liberty values it interpolates from."""
    if sense != arc["sense"]:
        return False
    for input_edge, output_edge in zip(("rise", "fall"), output_edges(arc["sense"])):
        edge = edges[input_edge]
        if edge["pins"] != (arc["input"], arc["output"]) or edge["output"] != output_edge:
            return False
        wanted = [arc["tables"][kind]["values"][row + offset][column:column + 2]
                  for kind in (f"cell_{output_edge}", f"{output_edge}_transition") for offset in (0, 1)]
        for shown, expected in zip(edge["corners"], wanted):
            if any(abs(a - b) > 1.5e-6 + 1e-6 * abs(b) for a, b in zip(shown, expected)):
                return False
    return True


def parse_dcalc(text, arcs, where, every=None):
    """{(arc, row, column): {table kind: ns}} from report_dcalc.

    report_dcalc prints every timing group between the two pins, not in the Liberty's order, and without
    its condition. Each group is found by its sense and the 2 by 2 corner values that it interpolates from,
    which must be the Liberty's own. arcs may be a selection of the cell's groups, given whole as every.
    """
    sections = re.split(r"^centre (\d+) (\d+) (\d+)\n", text, flags=re.M)
    if len(sections) < 4:
        raise CentreError(f"{where}: no centre was reported")
    results = {}
    for index in range(1, len(sections), 4):
        a, row, column = int(sections[index]), int(sections[index + 1]), int(sections[index + 2])
        if a >= len(arcs):
            raise CentreError(f"{where}: centre {a} {row} {column} names no arc")
        arc = arcs[a]
        sets = [_arc_set(part, where) for part in re.split(r"^(?=Library: )", sections[index + 3], flags=re.M)
                if "->" in part]
        siblings = [other for other in (every or arcs) if (other["input"], other["output"]) == (arc["input"], arc["output"])]
        if len(sets) != len(siblings):
            raise CentreError(f"{where}: {arc['label']} centre {row} {column} shows {len(sets)} arc sets "
                              f"for {len(siblings)} timing groups")
        found = [edges for sense, edges in sets if _shows(arc, sense, edges, row, column)]
        if not found:
            raise CentreError(f"{where}: no arc set of {arc['label']} centre {row} {column} "
                              f"interpolates from the Liberty's values")
        figures = {}
        for input_edge, output_edge in zip(("rise", "fall"), output_edges(arc["sense"])):
            figures[f"cell_{output_edge}"] = found[0][input_edge]["delay"]
            figures[f"{output_edge}_transition"] = found[0][input_edge]["slew"]
        results[(a, row, column)] = figures
    return results


# the bench

def compare(arcs, simulated, timed, settings):
    records = []
    for key, figures in sorted(simulated.items()):
        a, row, column = key
        if key not in timed:
            raise CentreError(f"OpenSTA gave nothing for {arcs[a]['label']} centre {row} {column}")
        for kind in TABLES:
            error_ps, error_pct, share = error_of(timed[key][kind], figures[kind], settings)
            records.append({
                "cell": arcs[a]["cell"], "arc": arcs[a]["label"], "kind": kind, "row": row, "column": column,
                "slew": figures["slew"], "load": figures["load"],
                "table": timed[key][kind], "simulated": figures[kind],
                "error_ps": error_ps, "error_pct": error_pct, "share": share,
            })
    return records


def summary(records):
    delays = [record for record in records if record["kind"].startswith("cell_")]
    slews = [record for record in records if not record["kind"].startswith("cell_")]
    if not delays or not slews:
        raise CentreError("no delay or no slew was compared")
    top = worst(records)
    return {
        "worst_share": top["share"],
        "past_tolerance": sum(1 for record in records if record["share"] > 1),
        "centres": len(records),
        "delay_worst_pct": max(abs(record["error_pct"]) for record in delays),
        "delay_worst_ps": max(abs(record["error_ps"]) for record in delays),
        "slew_worst_pct": max(abs(record["error_pct"]) for record in slews),
        "delays_fast": sum(1 for record in delays if record["error_ps"] < 0),
        "delays": len(delays),
    }, top


def cell_shares(records, cells):
    """The worst share of each cell, every cell judged."""
    shares = {}
    for cell in cells:
        own = [record for record in records if record["cell"] == cell]
        if not own:
            raise CentreError(f"no centre of {cell} was compared")
        shares[f"{cell}_worst_share"] = worst(own)["share"]
    return shares


def write_csv(path, records):
    with open(path, "w") as handle:
        handle.write("arc,table,slew_ns,load_pf,liberty_ns,ngspice_ns,error_ps,error_pct,share\n")
        for record in records:
            handle.write(f"{record['arc']},{record['kind']},{record['slew']:.6g},{record['load']:.6g},"
                         f"{record['table']:.6f},{record['simulated']:.6f},{record['error_ps']:.3f},"
                         f"{record['error_pct']:.3f},{record['share']:.4f}\n")


def table_values(arcs):
    """The Liberty's own value at every grid point, as report_dcalc would read it there."""
    return {(a, row, column): {kind: arc["tables"][kind]["values"][row][column] for kind in TABLES}
            for a, arc in enumerate(arcs) for row, column, _, _ in grid_points(arc["tables"]["cell_rise"])}


def chosen(arcs, settings, cell):
    """The one timing group of the cell that the description names."""
    wanted = [arc for arc in settings["arcs"] if arc[0] == cell]
    found = [arc for arc in arcs if wanted and (arc["cell"], arc["input"], arc["output"], arc["when"]) == wanted[0]]
    if len(found) != 1:
        raise CentreError(f"the Liberty of {cell} has no single timing group {wanted[0][1:] if wanted else 'named'}")
    return found


def run(corner, folder, header, netlist, vdd, settings, at_grid=False, every=False):
    records = []
    for cell in settings["cells"]:
        liberty = os.path.join(ROOT, settings["liberty"].format(corner=corner, cell=cell))
        try:
            with open(liberty) as handle:
                text = handle.read()
        except OSError as error:
            raise CentreError(f"cannot read {liberty}: {error.strerror}") from None
        arcs, inputs, outputs = liberty_arcs(text, cell, liberty)
        judged = arcs if every else chosen(arcs, settings, cell)
        ports = subckt_ports(netlist, cell)
        if at_grid:
            simulated = simulate(judged, ports, outputs, header, netlist, vdd, settings, folder, cell, grid_points)
            timed = table_values(judged)
        else:
            simulated = simulate(judged, ports, outputs, header, netlist, vdd, settings, folder, cell)
            script, verilog = sta_script(cell, liberty, inputs, outputs, judged)
            timed = parse_dcalc(run_sta(folder, script, verilog), judged, f"OpenSTA on {cell}", arcs)
        records += compare(judged, simulated, timed, settings)
    return records


def environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CentreError(f"{', '.join(missing)} not set; signoff sets them for a command bench")
    values = [os.environ[name] for name in names]
    try:
        values[4] = float(values[4])
    except ValueError:
        raise CentreError(f"SIGNOFF_VDD = {values[4]} is no number") from None
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--description", default=DESCRIPTION)
    parser.add_argument("--grid", action="store_true", help="simulate the grid points and compare the tables as they stand")
    parser.add_argument("--all", action="store_true", help="judge every timing group, not only the one named for each cell")
    args = parser.parse_args(argv)
    try:
        corner, folder, header, netlist, vdd = environment()
        settings = description(args.description)
        records = run(corner, folder, header, netlist, vdd, settings, args.grid, args.all)
        write_csv(os.path.join(folder, "lib_centres.csv"), records)
        figures, top = summary(records)
        figures.update(cell_shares(records, settings["cells"]))
    except CentreError as error:
        print(f"lib_centres: {error}", file=sys.stderr)
        return 1
    print(f"worst: {top['arc']} {top['kind']} at {top['slew']:.4g} ns and {top['load'] * 1e3:.3g} fF, "
          f"{top['error_ps']:+.2f} ps ({top['error_pct']:+.2f} %)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
