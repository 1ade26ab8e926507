"""INV_4 and BUF_4 against the kit's sg13g2_inv_4 and sg13g2_buf_4 at a fanout of four, each library at its own supply."""

import argparse
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import char_hand  # noqa: E402
import ngspice_run  # noqa: E402
import swing  # noqa: E402
import xx2_energy_check as psp  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESCRIPTION = os.path.join(ROOT, "benches", "kit_drivers.toml")
EXTRACTED = os.path.join(ROOT, "build", "extracted")
OUT = os.path.join(ROOT, "build", "kit_drivers")
EXTRACT = "signoff extract signoff/hvadders.toml"

FANOUT = 4
INPUT = "A"

# a Liberty's nominal corner must match the description within these
VOLTAGE_TOLERANCE = 1e-3
TEMPERATURE_TOLERANCE = 0.01

HAND_CELL = "inv_4_hv"
HAND_INVERTER = "inv_1_hv"


class DriverError(Exception):
    pass


# bench description

def expand(path):
    path = path.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    return path if os.path.isabs(path) else os.path.join(ROOT, path)


def description(path=DESCRIPTION):
    try:
        with open(path, "rb") as handle:
            settings = tomllib.load(handle)
    except OSError as error:
        raise DriverError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DriverError(f"{path}: {error}") from None
    try:
        edge, transient, settle = settings["edge"], settings["transient"], settings["settle"]
        result = {
            "ramp": float(edge["ramp_ps"]) * 1e-12, "start": float(edge["start_ns"]) * 1e-9,
            "period": float(edge["period_ns"]) * 1e-9,
            "sections": [str(section) for section in transient["sections"]], "temp": float(transient["temp"]),
            "step_limit": float(transient["step_limit_ps"]) * 1e-12, "options": str(transient["options"]),
            "level_pct": float(settle["level_pct"]), "quiet": float(settle["quiet_ns"]) * 1e-9,
            "leakage_pct": float(settle["leakage_pct"]), "hand_ratio": float(settings["hand"]["ratio"]),
            "libraries": {str(library["name"]): {
                "vdd": float(library["vdd"]), "inverter": str(library["inverter"]),
                "liberty": str(library["liberty"]), "lef": str(library["lef"])} for library in settings["library"]},
            "drivers": [{"name": str(driver["name"]), "library": str(driver["library"]), "cell": str(driver["cell"]),
                         "output": str(driver["output"]), "inverting": bool(driver["inverting"])}
                        for driver in settings["driver"]],
        }
    except KeyError as error:
        raise DriverError(f"{path} has no {error.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise DriverError(f"{path} is malformed: {error}") from None
    positive = ("ramp", "period", "step_limit", "quiet", "level_pct", "leakage_pct")
    if any(result[name] <= 0 for name in positive) or result["start"] < 0 or result["hand_ratio"] <= 1:
        raise DriverError(f"{path}: times, shares and limits must be positive, and the hand ratio above 1")
    if result["quiet"] >= result["period"] or result["start"] + result["ramp"] >= result["period"]:
        raise DriverError(f"{path}: the ramp and the quiet stretch must fit in one period")
    for driver in result["drivers"]:
        if driver["library"] not in result["libraries"]:
            raise DriverError(f"{path}: {driver['cell']} names no library of the description")
    if not result["drivers"]:
        raise DriverError(f"{path} names no driver")
    return result


# the libraries' own files

def lef_size(path, cell):
    """Width and height (um) of the cell's MACRO in a LEF file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DriverError(f"cannot read {path}: {error.strerror}") from None
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.S | re.M)
    if not macro:
        raise DriverError(f"{path} has no MACRO {cell}")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if len(sizes) != 1:
        raise DriverError(f"{path}: MACRO {cell} has {len(sizes)} SIZE lines, not one")
    try:
        width, height = float(sizes[0][0]), float(sizes[0][1])
    except ValueError:
        raise DriverError(f"{path}: the SIZE of {cell} is not two numbers") from None
    if not (width > 0 and height > 0 and math.isfinite(width * height)):
        raise DriverError(f"{path}: the SIZE of {cell} is not positive")
    return width, height


def liberty_corner(path):
    """nom_voltage and nom_temperature of a Liberty file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DriverError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for name in ("nom_voltage", "nom_temperature"):
        match = re.search(rf"^\s*{name}\s*:\s*([^;\s]+)\s*;", text, re.M)
        if not match:
            raise DriverError(f"{path} has no {name}")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise DriverError(f"{path}: {name} is not a number") from None
    return found["nom_voltage"], found["nom_temperature"]


def check_corner(path, vdd, temp):
    voltage, temperature = liberty_corner(path)
    if abs(voltage - vdd) > VOLTAGE_TOLERANCE or abs(temperature - temp) > TEMPERATURE_TOLERANCE:
        raise DriverError(f"{path} is characterised at {voltage:g} V and {temperature:g} C, "
                          f"not at the bench's {vdd:g} V and {temp:g} C")


def netlist(cell, folder=EXTRACTED):
    """The path and ports of the netlist that signoff extract wrote for the cell."""
    path = os.path.join(folder, f"{cell}.spice")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError:
        raise DriverError(f"{path} is missing; run {EXTRACT} {cell}") from None
    if not lines or lines[0].strip() != f"* {cell}, extracted by Magic":
        raise DriverError(f"{path} does not begin as signoff extract writes it; run {EXTRACT} {cell}")
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return path, words[2:]
    raise DriverError(f"{path} has no subcircuit {cell}")


def instance(name, cell, ports, nodes):
    """One instance line with its nodes given by port name; every port must be named."""
    upper = {port.upper(): node for port, node in nodes.items()}
    if sorted(port.upper() for port in ports) != sorted(upper):
        raise DriverError(f"{cell} has the ports {' '.join(ports)}, not {' '.join(sorted(nodes))}")
    return f"{name} {' '.join(upper[port.upper()] for port in ports)} {cell}"


# the deck

def deck(driver, library, settings, folder=EXTRACTED, data="waves.txt"):
    """An ideal ramp into the library's INV_1, which drives the cell under test, loaded by four INV_1 with open outputs.

    Each part has its own supply, so that vdut carries the cell's current alone."""
    inverter, cell = library["inverter"], driver["cell"]
    inverter_path, inverter_ports = netlist(inverter, folder)
    cell_path, cell_ports = netlist(cell, folder)
    start, ramp, period = settings["start"], settings["ramp"], settings["period"]
    fall = start + period
    stop = start + 2 * period
    lines = [f"* written by benches/kit_drivers.py: {driver['name']} of {driver['library']}, {inverter} into {cell} "
             f"into four {inverter}"]
    lines += [f".lib {section}" for section in settings["sections"]]
    lines += [f".option seed=1 {settings['options']}", f".temp {settings['temp']:g}",
              f".param vdd={library['vdd']:g}", f".include {inverter_path}", f".include {cell_path}",
              f"VS s 0 PWL(0 0 {start:.6e} 0 {start + ramp:.6e} {{vdd}} {fall:.6e} {{vdd}} {fall + ramp:.6e} 0)",
              "VSHAPE vdd_shape 0 {vdd}", "VDUT vdd_dut 0 {vdd}", "VLOAD vdd_load 0 {vdd}",
              instance("XSHAPE", inverter, inverter_ports, {"A": "s", "Y": "a", "VDD": "vdd_shape", "VSS": "0"}),
              instance("XDUT", cell, cell_ports, {INPUT: "a", driver["output"]: "y", "VDD": "vdd_dut", "VSS": "0"})]
    for k in range(1, FANOUT + 1):
        lines.append(instance(f"XLOAD{k}", inverter, inverter_ports,
                              {"A": "y", "Y": f"open{k}", "VDD": "vdd_load", "VSS": "0"}))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.6e} 0 {settings['step_limit']:.3e}",
              f"wrdata {data} v(s) v(a) v(y) v(vdd_dut) i(vdut)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(driver, library, settings, folder, extracted=EXTRACTED):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck(driver, library, settings, extracted))
    try:
        ngspice_run.run(folder, "run.sp", "run.log")
    except ngspice_run.NgspiceError as error:
        raise DriverError(str(error)) from None
    return read_waves(os.path.join(folder, "waves.txt"))


def read_waves(path):
    try:
        return swing.Waveforms(path)
    except swing.SwingError as error:
        raise DriverError(str(error)) from None


# measurement

def one_crossing(waves, values, level, direction, start, stop, what):
    """The time of the single crossing of level in the given direction; a second crossing either way is an error."""
    found = waves.crossings(values, level, start, stop)
    if len(found) != 1 or found[0][1] != direction:
        edges = ", ".join(swing.direction_name(sign) for _, sign in found) or "none"
        raise DriverError(f"{what} should cross {level:.4g} V once, {swing.direction_name(direction)}, "
                          f"between {start:.4e} and {stop:.4e} s; crossings: {edges}")
    return found[0][0]


def edge_figures(waves, vdd, start, stop, input_direction, output_direction, settings):
    """Delay, output and input slews (s), energy and leakage power of one window, whose input edge starts at start."""
    try:
        waves.covers(start, stop)
        node_in, node_out = waves.voltage("a"), waves.voltage("y")
        supply, current = waves.voltage("vdd_dut"), waves.current("vdut")
    except swing.SwingError as error:
        raise DriverError(str(error)) from None
    low, high = 0.2 * vdd, 0.8 * vdd
    first, last = (low, high) if output_direction > 0 else (high, low)
    input_first, input_last = (low, high) if input_direction > 0 else (high, low)
    at_input = one_crossing(waves, node_in, 0.5 * vdd, input_direction, start, stop, "the input")
    at_output = one_crossing(waves, node_out, 0.5 * vdd, output_direction, start, stop, "the output")
    slew = (one_crossing(waves, node_out, last, output_direction, start, stop, "the output")
            - one_crossing(waves, node_out, first, output_direction, start, stop, "the output"))
    input_slew = (one_crossing(waves, node_in, input_last, input_direction, start, stop, "the input")
                  - one_crossing(waves, node_in, input_first, input_direction, start, stop, "the input"))

    rail = vdd if output_direction > 0 else 0.0
    quiet = stop - settings["quiet"]
    for time, level in ((quiet, waves.at(node_out, quiet)), (stop, waves.at(node_out, stop))):
        if abs(level - rail) > settings["level_pct"] / 100 * vdd:
            raise DriverError(f"the output is at {level:.4g} V at {time:.4e} s, not within "
                              f"{settings['level_pct']:g} % of {rail:g} V")
    power = [-v * i for v, i in zip(supply, current)]
    leakage = waves.integral(power, quiet, stop) / settings["quiet"]
    energy = waves.integral(power, start, stop) - leakage * (stop - start)
    return {"delay": at_output - at_input, "slew": slew, "input_slew": input_slew, "energy": energy,
            "leakage": leakage}


def measure(waves, vdd, inverting, settings):
    """Both edges of the cell's output: the ramp's rise gives the first window and its fall the second."""
    windows = {}
    for k, ramp_direction in enumerate((1, -1)):
        start = settings["start"] + k * settings["period"]
        input_direction = -ramp_direction
        output_direction = -input_direction if inverting else input_direction
        edge = "rise" if output_direction > 0 else "fall"
        try:
            windows[edge] = edge_figures(waves, vdd, start, start + settings["period"], input_direction,
                                         output_direction, settings)
        except DriverError as error:
            raise DriverError(f"output {edge}: {error}") from None
    figures = {}
    for name in ("delay", "slew", "input_slew", "energy", "leakage"):
        for edge in ("rise", "fall"):
            figures[f"{name}_{edge}"] = windows[edge][name]
        figures[f"{name}_mean"] = (windows["rise"][name] + windows["fall"][name]) / 2

    # The cell's input gates couple to its own supply, so one edge can give charge back; only the mean must be positive.
    energy = figures["energy_mean"]
    if not energy > 0:
        raise DriverError(f"the cell drew {energy:.4g} J per transition, less leakage")
    for edge in ("rise", "fall"):
        leaked = abs(windows[edge]["leakage"]) * settings["period"]
        if leaked > settings["leakage_pct"] / 100 * energy:
            raise DriverError(f"output {edge}: the leakage over the window, {leaked:.4g} J, is more than "
                              f"{settings['leakage_pct']:g} % of the {energy:.4g} J per transition; "
                              f"the window has not settled")
    return figures


def run_driver(driver, settings, folder, extracted=EXTRACTED):
    library = settings["libraries"][driver["library"]]
    check_corner(expand(library["liberty"]), library["vdd"], settings["temp"])
    width, height = lef_size(expand(library["lef"].format(cell=driver["cell"])), driver["cell"])
    waves = simulate(driver, library, settings, os.path.join(folder, driver["cell"]), extracted)
    try:
        figures = measure(waves, library["vdd"], driver["inverting"], settings)
    except DriverError as error:
        raise DriverError(f"{driver['cell']}: {error}") from None
    return {**driver, "vdd": library["vdd"], "width": width, "height": height, "area": width * height, **figures}


# hand count of INV_4's energy

def hand_energy(folder, extracted=EXTRACTED, cells=char_hand.CELLS, vdd=char_hand.VDD):
    """INV_4's energy per transition (J) into four INV_1, from the capacitance count of the Liberty hand checks.

    Over a cycle the supply gives the charge that Y takes on its rise, to the rails, to the loads' pins and
    twice through the overlaps and wiring to A, which falls meanwhile. Half of C VDD^2 falls on each edge."""
    os.makedirs(folder, exist_ok=True)
    try:
        thresholds = char_hand.device_run(folder, extracted)["vt"]
        inverter = char_hand.capacitors(psp.devices(os.path.join(cells, f"{HAND_INVERTER}.spice"), HAND_INVERTER),
                                        char_hand.extracted_cell(HAND_INVERTER, extracted)[2], thresholds)
        driver = char_hand.capacitors(psp.devices(os.path.join(cells, f"{HAND_CELL}.spice"), HAND_CELL),
                                      char_hand.extracted_cell(HAND_CELL, extracted)[2], thresholds)
    except (char_hand.HandError, psp.CheckError) as error:
        raise DriverError(str(error)) from None
    pin = char_hand.pin_capacitance(inverter)
    own = char_hand.charge(driver, "y", {"a": -1, "y": 1})
    return {"pin": pin, "own": own, "energy": 0.5 * (FANOUT * pin + own) * vdd * vdd}


def agrees(simulated, hand, ratio):
    if not (math.isfinite(simulated) and math.isfinite(hand)) or simulated <= 0 or hand <= 0:
        raise DriverError(f"cannot compare {simulated!r} with {hand!r}")
    return 1 / ratio <= simulated / hand <= ratio


def hand_check(rows, settings, folder, extracted=EXTRACTED):
    found = [row for row in rows if row["cell"] == HAND_CELL]
    if len(found) != 1:
        raise DriverError(f"the hand count needs one run of {HAND_CELL}, not {len(found)}")
    if abs(found[0]["vdd"] - char_hand.VDD) > VOLTAGE_TOLERANCE:
        raise DriverError(f"the hand count is at {char_hand.VDD} V, {HAND_CELL} ran at {found[0]['vdd']} V")
    hand = hand_energy(folder, extracted)
    simulated = found[0]["energy_mean"]
    return {**hand, "simulated": simulated, "ratio": simulated / hand["energy"],
            "agrees": agrees(simulated, hand["energy"], settings["hand_ratio"])}


# report

COLUMNS = ("name", "library", "cell", "vdd", "width", "height", "area", "delay_rise", "delay_fall", "delay_mean",
           "slew_rise", "slew_fall", "input_slew_rise", "input_slew_fall", "energy_rise", "energy_fall",
           "energy_mean", "leakage_rise", "leakage_fall")
SCALES = {"delay": 1e12, "slew": 1e12, "input_slew": 1e12, "energy": 1e15, "leakage": 1e9}
UNITS = {"delay": "ps", "slew": "ps", "input_slew": "ps", "energy": "fj", "leakage": "nw", "vdd": "v",
         "width": "um", "height": "um", "area": "um2"}


def scaled(row, column):
    kind = column.rsplit("_", 1)[0]
    return row[column] * SCALES[kind] if kind in SCALES else row[column]


def header_name(column):
    kind = column.rsplit("_", 1)[0] if column.rsplit("_", 1)[0] in SCALES else column
    return f"{column}_{UNITS[kind]}" if kind in UNITS else column


def write_csv(path, rows, hand=None):
    with open(path, "w") as handle:
        handle.write("# written by benches/kit_drivers.py\n")
        handle.write(",".join(header_name(column) for column in COLUMNS) + "\n")
        for row in rows:
            handle.write(",".join(str(row[column]) if isinstance(row[column], str) else f"{scaled(row, column):.6g}"
                                  for column in COLUMNS) + "\n")
        if hand:
            handle.write(f"# hand count of {HAND_CELL}: pin {hand['pin'] * 1e15:.4f} fF, own {hand['own'] * 1e15:.4f} fF, "
                         f"{hand['energy'] * 1e15:.4f} fJ against {hand['simulated'] * 1e15:.4f} fJ\n")


def table(rows):
    lines = [f"{'cell':14s} {'library':15s} {'V':>4s} {'um2':>7s} {'rise ps':>8s} {'fall ps':>8s} {'mean ps':>8s}"
             f" {'slew r/f ps':>13s} {'in slew r/f':>13s} {'E r/f fJ':>15s} {'E fJ':>8s}"]
    for row in rows:
        lines.append(f"{row['cell']:14s} {row['library']:15s} {row['vdd']:4.1f} {row['area']:7.3f}"
                     f" {row['delay_rise'] * 1e12:8.1f} {row['delay_fall'] * 1e12:8.1f} {row['delay_mean'] * 1e12:8.1f}"
                     f" {row['slew_rise'] * 1e12:6.1f}/{row['slew_fall'] * 1e12:6.1f}"
                     f" {row['input_slew_rise'] * 1e12:6.1f}/{row['input_slew_fall'] * 1e12:6.1f}"
                     f" {row['energy_rise'] * 1e15:7.2f}/{row['energy_fall'] * 1e15:7.2f} {row['energy_mean'] * 1e15:8.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--description", default=DESCRIPTION)
    parser.add_argument("--extracted", default=EXTRACTED, help="folder of the netlists from signoff extract")
    parser.add_argument("--out", default=OUT, help="run folders and kit_drivers.csv")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, one thread each")
    parser.add_argument("--check", action="store_true", help=f"run {HAND_CELL} alone and compare its energy with the hand count")
    args = parser.parse_args(argv)
    try:
        settings = description(args.description)
        drivers = [driver for driver in settings["drivers"] if not args.check or driver["cell"] == HAND_CELL]
        folder = args.out
        os.makedirs(folder, exist_ok=True)
        with ThreadPoolExecutor(max(args.jobs, 1)) as pool:
            rows = list(pool.map(lambda driver: run_driver(driver, settings, folder, args.extracted), drivers))
        hand = hand_check(rows, settings, os.path.join(folder, "hand"), args.extracted)
        write_csv(os.path.join(folder, "kit_drivers.csv"), rows, hand)
    except DriverError as error:
        print(f"kit_drivers: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    print(f"\nhand count of {HAND_CELL}'s energy per transition: 4 x {hand['pin'] * 1e15:.3f} fF of INV_1 pins "
          f"and {hand['own'] * 1e15:.3f} fF of its own give {hand['energy'] * 1e15:.2f} fJ; "
          f"simulated {hand['simulated'] * 1e15:.2f} fJ, ratio {hand['ratio']:.3f} (limit {settings['hand_ratio']:g})")
    print(f"written: {os.path.join(folder, 'kit_drivers.csv')}")
    if not hand["agrees"]:
        print(f"kit_drivers: {HAND_CELL}'s energy is more than {settings['hand_ratio']:g} times off the hand count",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
