"""Elmore estimate of the rca4_carry chain's first-carry-in to carry-out delay at typ, against a plain ngspice run."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import char_hand  # noqa: E402
import rca4_carry_deck  # noqa: E402
import swing  # noqa: E402
import xx2_energy_check as psp  # noqa: E402

ROOT = char_hand.ROOT
BENCH = os.path.join(ROOT, "benches", "rca4_carry.toml")
VDD = char_hand.VDD
STAGES = 4

# The estimate must lie within this ratio of the simulation either way, so a factor of 2 is caught.
RATIO_LIMIT = 1.4

# points of the DC sweep over half the swing
SWEEP_POINTS = 33


class ElmoreError(Exception):
    pass


def agrees(simulated, estimate, limit=RATIO_LIMIT):
    if not (math.isfinite(simulated) and math.isfinite(estimate)) or simulated <= 0 or estimate <= 0:
        raise ElmoreError(f"cannot compare {simulated!r} with {estimate!r}")
    return 1 / limit <= simulated / estimate <= limit


# transmission gate of module 3

def carry_gate(extracted=char_hand.EXTRACTED):
    """XMNK and XMPK as extracted: the NMOS gated by H and the PMOS gated by HN, both between CI and CO."""
    path = char_hand.extracted_path("fa18_hv", extracted)
    with open(path) as handle:
        lines = handle.read().splitlines()
    found = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X"):
            continue
        ends, gate, model = {fields[1].lower(), fields[3].lower()}, fields[2].lower(), fields[5]
        if ends == {"ci", "co"} and (model, gate) in (("sg13_hv_nmos", "h"), ("sg13_hv_pmos", "hn")):
            if model in found:
                raise ElmoreError(f"{path} holds two {model} devices gated by {gate} between CI and CO")
            found[model] = " ".join(fields[6:])
    if set(found) != {"sg13_hv_nmos", "sg13_hv_pmos"}:
        raise ElmoreError(f"{path} lacks module 3's transmission gate between CI and CO")
    return found


def run_sweep(folder, body, data):
    """Runs a DC sweep deck at typ and returns its columns by lower-case name."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(kit):
        raise ElmoreError(f"the kit's {kit} is missing")
    shutil.copy(kit, folder)
    deck = ["Module 3's transmission gate over half a swing", f".lib cornerMOShv.lib {char_hand.SECTION}",
            f".temp {char_hand.TEMP}", ".options num_threads=1 seed=1", body, ".end", ""]
    with open(os.path.join(folder, "sweep.sp"), "w") as handle:
        handle.write("\n".join(deck))
    run_ngspice(folder, "sweep.sp")
    return read_columns(os.path.join(folder, data))


def read_columns(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ElmoreError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise ElmoreError(f"{path} holds too few lines")
    names = [name.lower() for name in lines[0]]
    try:
        rows = [[float(value) for value in line] for line in lines[1:]]
    except ValueError:
        raise ElmoreError(f"{path}: a value is not a number") from None
    if any(len(row) != len(names) for row in rows):
        raise ElmoreError(f"{path}: a row does not match the header")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def run_ngspice(folder, deck):
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ElmoreError(f"ngspice did not run: {error}") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, deck.replace(".sp", ".log")), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if result.returncode != 0 or errors:
        raise ElmoreError(f"ngspice failed on {deck} in {folder}: {errors[0] if errors else result.returncode}")
    return log


def equivalent_resistance(voltages, currents, far):
    """Mean of |far - V| / |I| over the sweep, the gate's resistance averaged over half a swing."""
    if len(voltages) != len(currents) or len(voltages) < 2:
        raise ElmoreError("the sweep needs at least two points with a current each")
    values = []
    for voltage, current in zip(voltages, currents):
        if not math.isfinite(current) or abs(current) < 1e-12:
            raise ElmoreError(f"no current through the gate at {voltage:.3f} V")
        values.append(abs(far - voltage) / abs(current))
    return sum((first + second) / 2 for first, second in zip(values, values[1:])) / (len(values) - 1)


def gate_resistance(folder, extracted=char_hand.EXTRACTED):
    """Rise and fall resistance: CI held at one rail while CO crosses half the swing from the other."""
    devices = carry_gate(extracted)
    step = VDD / 2 / (SWEEP_POINTS - 1)
    result = {}
    for edge, held, start, stop in (("rise", VDD, 0.0, VDD / 2), ("fall", 0.0, VDD, VDD / 2)):
        run = os.path.join(folder, f"gate_{edge}")
        os.makedirs(run, exist_ok=True)
        sweep = f"{start:.6g} {stop:.6g} {step if stop > start else -step:.6g}"
        body = "\n".join([
            f"VDD vdd 0 {VDD}",
            f"VCI ci 0 {held}",
            "VCO co 0 0",
            f"XN co vdd ci 0 sg13_hv_nmos {devices['sg13_hv_nmos']}",
            f"XP co 0 ci vdd sg13_hv_pmos {devices['sg13_hv_pmos']}",
            ".control", f"dc VCO {sweep}", "set wr_singlescale", "set wr_vecnames",
            "wrdata gate.txt v(co) i(vco)", "quit", ".endc"])
        columns = run_sweep(run, body, "gate.txt")
        if "v(co)" not in columns or "i(vco)" not in columns:
            raise ElmoreError(f"{run}/gate.txt lacks v(co) or i(vco)")
        result[edge] = equivalent_resistance(columns["v(co)"], columns["i(vco)"], held)
    return result


# carry node capacitance

def carry_capacitance(folder, extracted=char_hand.EXTRACTED):
    """Each carry node of the chain: FA18's CO, the next FA18's CI (or the restoring INV_1's A), while S moves
    the other way. The count is that of the hand checks, with the extracted wiring."""
    os.makedirs(os.path.join(folder, "devices"), exist_ok=True)
    thresholds = char_hand.device_run(os.path.join(folder, "devices"), extracted)["vt"]
    adder = char_hand.capacitors(psp.devices(os.path.join(char_hand.CELLS, "fa18_hv.spice"), "fa18_hv"),
                                 char_hand.extracted_cell("fa18_hv", extracted)[2], thresholds)
    inverter = char_hand.capacitors(psp.devices(os.path.join(char_hand.CELLS, "inv_1_hv.spice"), "inv_1_hv"),
                                    char_hand.extracted_cell("inv_1_hv", extracted)[2], thresholds)
    nodes = {node for first, second, _ in adder for node in (first, second)} - char_hand.RAILS
    swings = {**{node: 0 for node in nodes}, "ci": 1, "co": 1, "s": -1}
    carry_out = char_hand.charge(adder, "co", swings)
    carry_in = char_hand.charge(adder, "ci", swings)
    load = char_hand.pin_capacitance(inverter)
    return [carry_out + (carry_in if stage < STAGES - 1 else load) for stage in range(STAGES)], \
        {"fa18_co": carry_out, "fa18_ci": carry_in, "inv_1_a": load}


def elmore(resistance, capacitances):
    """50 % delay of a uniform ladder after a step: ln 2 times the sum of each node's C and the R behind it."""
    if resistance <= 0 or not capacitances or any(value <= 0 for value in capacitances):
        raise ElmoreError("the ladder needs a positive resistance and positive capacitances")
    return math.log(2) * resistance * sum((index + 1) * value for index, value in enumerate(capacitances))


# simulated chain

def simulated_delays(folder, extracted=char_hand.EXTRACTED):
    """chain_rise_ps and chain_fall_ps of the chain's block-driven copy, from the first carry in, in plain ngspice
    at typ."""
    bench = swing.Bench.load(BENCH)
    deck = rca4_carry_deck.deck(BENCH, "python3 benches/carry_elmore.py", copies=[""]).split("\n")
    cells = ("inv_1_hv", "xx2_hv", "fa18_hv", rca4_carry_deck.SUB_BUFFER, rca4_carry_deck.CARRY_OUT_DRIVER)
    includes = [f".include {char_hand.extracted_path(cell, extracted)}" for cell in cells]
    header = [f".lib cornerMOShv.lib {char_hand.SECTION}", f".temp {char_hand.TEMP}", f".param vdd={VDD}"]
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(kit):
        raise ElmoreError(f"the kit's {kit} is missing")
    shutil.copy(kit, folder)
    with open(os.path.join(folder, "chain.sp"), "w") as handle:
        handle.write("\n".join([deck[0], *header, *includes, *deck[1:]]))
    run_ngspice(folder, "chain.sp")
    waves = swing.Waveforms(os.path.join(folder, bench.data))
    printed = {}
    swing.figures(bench, waves, "", report=lambda line: printed.update([line.split(" = ")] if " = " in line else []))
    try:
        return {edge: float(printed[f"chain_{edge}_ps"]) for edge in ("rise", "fall")}
    except KeyError as error:
        raise ElmoreError(f"the chain run gave no {error.args[0]}") from None


def check(folder, extracted=char_hand.EXTRACTED):
    """Estimate, simulation and their ratio for each edge, with the figures behind the estimate."""
    try:
        resistance = gate_resistance(folder, extracted)
        capacitances, parts = carry_capacitance(folder, extracted)
        simulated = simulated_delays(folder, extracted)
    except (char_hand.HandError, psp.CheckError, swing.SwingError) as error:
        raise ElmoreError(str(error)) from None
    rows = []
    for edge in ("rise", "fall"):
        estimate = 1e12 * elmore(resistance[edge], capacitances)
        rows.append({"edge": edge, "resistance_ohm": resistance[edge], "estimate_ps": estimate,
                     "simulated_ps": simulated[edge], "ratio": simulated[edge] / estimate,
                     "agrees": agrees(simulated[edge], estimate)})
    return rows, capacitances, parts


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Elmore estimate of the carry chain's delay against ngspice, at typ.")
    parser.add_argument("--keep", help="a folder for the runs (default: a temporary one)")
    options = parser.parse_args(arguments)
    try:
        if options.keep:
            os.makedirs(options.keep, exist_ok=True)
            rows, capacitances, parts = check(options.keep)
        else:
            with tempfile.TemporaryDirectory() as folder:
                rows, capacitances, parts = check(folder)
    except ElmoreError as error:
        print(f"carry_elmore: {error}", file=sys.stderr)
        return 1
    for name, value in parts.items():
        print(f"{name}_ff = {1e15 * value:.3f}")
    print("carry_nodes_ff = " + " ".join(f"{1e15 * value:.3f}" for value in capacitances))
    for row in rows:
        print(f"{row['edge']}: R {row['resistance_ohm']:.0f} ohm, estimate {row['estimate_ps']:.1f} ps, "
              f"simulated {row['simulated_ps']:.1f} ps, ratio {row['ratio']:.3f}, "
              f"{'within' if row['agrees'] else 'outside'} 1/{RATIO_LIMIT} to {RATIO_LIMIT}")
    return 0 if all(row["agrees"] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
