"""Hand count of XX2's switched capacitance against energy_fj of the xx2_swing bench at typ."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import swing  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "xx2_swing.sp")
BENCH = os.path.join(ROOT, "benches", "xx2_swing.toml")
CELLS = [os.path.join(ROOT, "cells", "inv_1_hv.spice"), os.path.join(ROOT, "cells", "xx2_hv.spice")]
SCHEMATIC = os.path.join(ROOT, "cells", "xx2_hv.spice")

VDD = 3.3
LOAD = 10e-15
TOLERANCE = 0.30
EPSILON0 = 8.854e-12

# PSP parameters of the kit's sg13g2_moshv_parm.lib at mos_tt, pre-layout (every corner factor is 1 there).
# cfrw is the outer fringe capacitance of a 1 um wide channel.
MODELS = {
    "sg13_hv_nmos": {"toxo": 7.4256e-9, "epsroxo": 3.9, "lov": 6.3866e-8, "cfrw": 1.2e-16,
                     "cjorbot": 8.5856e-4, "vbirbot": 0.74373, "pbot": 0.27424,
                     "cjorsti": 2.4557e-11, "vbirsti": 1.597, "psti": 0.16571,
                     "cjorgat": 1.3846e-11, "vbirgat": 0.6629, "pgat": 0.1451},
    "sg13_hv_pmos": {"toxo": 6.945e-9, "epsroxo": 3.9, "lov": 3.471e-8, "cfrw": 0.0,
                     "cjorbot": 8.095e-4, "vbirbot": 0.72606, "pbot": 0.33078,
                     "cjorsti": 4.2583e-11, "vbirsti": 0.69819, "psti": 0.22409,
                     "cjorgat": 3.1e-11, "vbirgat": 1.199, "pgat": 0.4474},
}

# z1 of the kit's device subcircuits: with ng=1, as = w * z1 and ps = 2 * (w + z1)
DIFFUSION_LENGTH = 0.34e-6

# Rises of XX2's inner nodes over the sequence, counted by hand from the schematic.
# nx charges towards VDD - VTN whenever AB becomes 10 (steps 3, 7 and 10), and px recharges
# to VDD whenever B falls after AB was 01 (steps 2, 7 and 10). Both are counted at full swing,
# which overstates a term of about 4 % of the total.
INNER_RISES = {"nx": 3, "px": 3}

SUPPLIES = {"vdd", "vss"}


class CheckError(Exception):
    pass


# capacitance from the model parameters

def junction_factor(voltage, built_in, grading):
    """Large-signal share of a junction's zero-bias capacitance for a swing of 0 to voltage in reverse."""
    if voltage <= 0:
        return 1.0
    return built_in * ((1 + voltage / built_in) ** (1 - grading) - 1) / ((1 - grading) * voltage)


def devices(path, cell="xx2_hv"):
    """The devices of one subcircuit: name, drain, gate, source, model, w and l in metres."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b", text, re.S | re.M | re.I)
    if not match:
        raise CheckError(f"{path} has no subcircuit {cell}")
    found = []
    for line in match.group(0).splitlines()[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if len(fields) < 6 or fields[5] not in MODELS:
            raise CheckError(f"{path}: cannot read the device line '{line}'")
        sizes = dict(re.findall(r"(\w+)=([0-9.eE+-]+)u\b", line))
        if "w" not in sizes or "l" not in sizes or dict(re.findall(r"(ng)=(\d+)", line)).get("ng", "1") != "1":
            raise CheckError(f"{path}: '{fields[0]}' needs w and l in um and a single finger")
        found.append({"name": fields[0], "drain": fields[1].lower(), "gate": fields[2].lower(),
                      "source": fields[3].lower(), "model": fields[5],
                      "w": float(sizes["w"]) * 1e-6, "l": float(sizes["l"]) * 1e-6})
    if not found:
        raise CheckError(f"{path}: {cell} has no devices")
    return found


def node_capacitance(found, vdd):
    """Capacitance to ground of each signal node: gates, overlaps and fringes, and junctions."""
    nodes = {}
    for device in found:
        model = MODELS[device["model"]]
        oxide = model["epsroxo"] * EPSILON0 / model["toxo"]
        width, length = device["w"], device["l"]
        edge = width * (oxide * model["lov"] + model["cfrw"] / 1e-6)
        junction = (model["cjorbot"] * width * DIFFUSION_LENGTH
                    * junction_factor(vdd, model["vbirbot"], model["pbot"])
                    + model["cjorsti"] * (width + 2 * DIFFUSION_LENGTH)
                    * junction_factor(vdd, model["vbirsti"], model["psti"])
                    + model["cjorgat"] * width * junction_factor(vdd, model["vbirgat"], model["pgat"]))
        for node, value in ((device["gate"], oxide * width * length + 2 * edge),
                            (device["drain"], edge + junction), (device["source"], edge + junction)):
            if node not in SUPPLIES:
                nodes[node] = nodes.get(node, 0.0) + value
    return nodes


def rises(bench):
    """Rising edges of every input and output over the bench's sequence."""
    count = {}
    for before, after in zip(range(len(bench.vectors) - 1), range(1, len(bench.vectors))):
        levels_before = {**bench.bits(before), **bench.expected(before)}
        levels_after = {**bench.bits(after), **bench.expected(after)}
        for name in levels_after:
            count[name] = count.get(name, 0) + int(levels_before[name] == 0 and levels_after[name] == 1)
    return count


def hand_count(bench, schematic=SCHEMATIC, vdd=VDD, load=LOAD):
    """Rows of node, capacitance in fF and rises, and the energy per transition in fJ."""
    capacitance = node_capacitance(devices(schematic), vdd)
    for name in bench.outputs:
        capacitance[name] = capacitance.get(name, 0.0) + load
    counted = {**rises(bench), **INNER_RISES}
    missing = sorted(set(capacitance) ^ set(counted))
    if missing:
        raise CheckError(f"the hand count and the schematic disagree on the nodes {', '.join(missing)}")
    rows = [(name, 1e15 * capacitance[name], counted[name]) for name in sorted(capacitance)]
    total = sum(capacitance[name] * counted[name] for name in capacitance) * vdd ** 2
    return rows, 1e15 * total / (len(bench.vectors) - 1)


# plain ngspice run of the bench

def plain_run(folder, section="mos_tt", vdd=VDD, temp=25):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(kit):
        raise CheckError(f"the kit's {kit} is missing")
    shutil.copy(kit, folder)
    with open(DECK) as handle:
        title, rest = handle.read().split("\n", 1)
    header = [f".lib cornerMOShv.lib {section}", f".temp {temp}", f".param vdd={vdd}", ".options seed=1"]
    header += [f".include {path}" for path in CELLS]
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join([title, *header, rest]))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CheckError(f"ngspice did not run: {error}") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        raise CheckError(f"ngspice failed in {folder}: {errors[0] if errors else result.returncode}")


def simulated_energy(folder):
    bench = swing.Bench.load(BENCH)
    waves = swing.Waveforms(os.path.join(folder, bench.data))
    return swing.energy(bench, waves, "")


def check(folder):
    """Hand count and simulated energy per transition in fJ, and their ratio."""
    bench = swing.Bench.load(BENCH)
    rows, hand = hand_count(bench)
    plain_run(folder)
    simulated = simulated_energy(folder)
    return rows, hand, simulated, simulated / hand


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Compares energy_fj of xx2_swing at typ with a hand count.")
    parser.add_argument("--keep", help="run in this folder and keep it")
    options = parser.parse_args(arguments)
    try:
        if options.keep:
            os.makedirs(options.keep, exist_ok=True)
            rows, hand, simulated, ratio = check(options.keep)
        else:
            with tempfile.TemporaryDirectory() as folder:
                rows, hand, simulated, ratio = check(folder)
    except (CheckError, swing.SwingError) as error:
        print(f"xx2_energy_check: {error}", file=sys.stderr)
        return 1
    for name, capacitance, count in rows:
        print(f"{name:4s} {capacitance:7.2f} fF  {count} rises")
    print(f"hand_fj = {hand:.2f}")
    print(f"energy_fj = {simulated:.2f}")
    print(f"ratio = {ratio:.3f}")
    if abs(ratio - 1) > TOLERANCE:
        print(f"xx2_energy_check: the bench and the hand count differ by more than {TOLERANCE:.0%}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
