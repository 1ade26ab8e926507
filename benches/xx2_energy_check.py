"""Hand count of XX2's switched capacitance against energy_fj of the xx2_swing bench at typ.

fa18_energy_check.py runs the same count on FA18, with that cell's files and its inner nodes."""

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

SUPPLIES = {"vdd": 1, "vss": 0}


@dataclasses.dataclass(frozen=True)
class Cell:
    """What the count needs of one cell: its bench, its schematics, and the nets that no port carries.

    internal gives the logic function of an inner net that switches with the inputs (FA18's H and HN).
    inner lists the nets between series devices, whose rises inner_rises() counts."""
    name: str
    deck: str
    bench: str
    schematic: str
    cells: tuple
    inner: tuple
    internal: dict = dataclasses.field(default_factory=dict)


# Over the sequence nx charges towards VDD - VTN whenever AB becomes 10, and px recharges to VDD
# whenever B falls after AB was 01, three times each. Both are counted at full swing, which
# overstates a term of about 2.5 % of the total.
XX2 = Cell(name="xx2_hv", deck=DECK, bench=BENCH, schematic=SCHEMATIC, cells=tuple(CELLS), inner=("nx", "px"))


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
                      "source": fields[3].lower(), "bulk": fields[4].lower(), "model": fields[5],
                      "w": float(sizes["w"]) * 1e-6, "l": float(sizes["l"]) * 1e-6})
    if not found:
        raise CheckError(f"{path}: {cell} has no devices")
    return found


def device_capacitance(device, vdd, models=MODELS):
    """Gate area, one overlap and fringe edge, and one source or drain junction of a device (F)."""
    model = models[device["model"]]
    oxide = model["epsroxo"] * EPSILON0 / model["toxo"]
    width, length = device["w"], device["l"]
    edge = width * (oxide * model["lov"] + model["cfrw"] / 1e-6)
    junction = (model["cjorbot"] * width * DIFFUSION_LENGTH
                * junction_factor(vdd, model["vbirbot"], model["pbot"])
                + model["cjorsti"] * (width + 2 * DIFFUSION_LENGTH)
                * junction_factor(vdd, model["vbirsti"], model["psti"])
                + model["cjorgat"] * width * junction_factor(vdd, model["vbirgat"], model["pgat"]))
    return oxide * width * length, edge, junction


def node_capacitance(found, vdd):
    """Capacitance to ground of each signal node: gates, overlaps and fringes, and junctions."""
    nodes = {}
    for device in found:
        gate, edge, junction = device_capacitance(device, vdd)
        for node, value in ((device["gate"], gate + 2 * edge),
                            (device["drain"], edge + junction), (device["source"], edge + junction)):
            if node not in SUPPLIES:
                nodes[node] = nodes.get(node, 0.0) + value
    return nodes


def logic_levels(bench, step, internal=None):
    """The level of every input, output and internal net at one vector of the sequence."""
    functions = {name: swing.Function(text, bench.inputs) for name, text in (internal or {}).items()}
    bits = bench.bits(step)
    return {**bits, **bench.expected(step), **{name: function(bits) for name, function in functions.items()}}


def rises(bench, internal=None):
    """Rising edges of every input, output and internal net over the bench's sequence."""
    count = {}
    for step in range(1, len(bench.vectors)):
        before, after = logic_levels(bench, step - 1, internal), logic_levels(bench, step, internal)
        for name in after:
            count[name] = count.get(name, 0) + int(before[name] == 0 and after[name] == 1)
    return count


def conducts(device, levels):
    gate = levels[device["gate"]]
    return gate == 1 if device["model"] == "sg13_hv_nmos" else gate == 0


def inner_rises(bench, found, inner, internal=None):
    """Rises of the inner nets over the sequence, by a switch-level reading of the schematic.

    At each vector a device conducts when its gate's logic level turns it on. An inner net takes the
    level of every rail, port or internal net that conducting devices join it to, through other inner
    nets, and keeps its level when nothing does. Inner nets start at 0, and the first vector's settling
    is not counted, as the bench counts energy from the first transition on."""
    state = dict.fromkeys(inner, 0)
    count = dict.fromkeys(inner, 0)
    for step in range(len(bench.vectors)):
        levels = {**SUPPLIES, **logic_levels(bench, step, internal), **state}
        on = [device for device in found if conducts(device, levels)]
        settled = {}
        for net in inner:
            reached, pending, driven = {net}, [net], set()
            while pending:
                here = pending.pop()
                for device in on:
                    ends = {device["drain"], device["source"]}
                    if here not in ends:
                        continue
                    for other in ends - {here}:
                        if other in state and other not in reached:
                            reached.add(other)
                            pending.append(other)
                        elif other not in state:
                            driven.add(levels[other])
            if len(driven) > 1:
                raise CheckError(f"{net} is joined to both levels at vector {bench.vectors[step]}")
            settled[net] = driven.pop() if driven else state[net]
        for net in inner:
            if step and state[net] == 0 and settled[net] == 1:
                count[net] += 1
        state = settled
    return count


def hand_count(bench, schematic=None, vdd=VDD, load=LOAD, cell=XX2):
    """Rows of node, capacitance in fF and rises, and the energy per transition in fJ."""
    found = devices(schematic or cell.schematic, cell.name)
    capacitance = node_capacitance(found, vdd)
    for name in bench.outputs:
        capacitance[name] = capacitance.get(name, 0.0) + load
    named = rises(bench, cell.internal)
    missing = sorted(set(capacitance) ^ (set(named) | set(cell.inner)))
    if missing:
        raise CheckError(f"the hand count and the schematic disagree on the nodes {', '.join(missing)}")
    counted = {**named, **inner_rises(bench, found, cell.inner, cell.internal)}
    rows = [(name, 1e15 * capacitance[name], counted[name]) for name in sorted(capacitance)]
    total = sum(capacitance[name] * counted[name] for name in capacitance) * vdd ** 2
    return rows, 1e15 * total / (len(bench.vectors) - 1)


# plain ngspice run of the bench

def plain_run(folder, cell=XX2, section="mos_tt", vdd=VDD, temp=25):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(kit):
        raise CheckError(f"the kit's {kit} is missing")
    shutil.copy(kit, folder)
    try:
        with open(cell.deck) as handle:
            title, rest = handle.read().split("\n", 1)
    except OSError as error:
        raise CheckError(f"cannot read {cell.deck}: {error.strerror}") from None
    except ValueError:
        raise CheckError(f"{cell.deck} holds no more than a title") from None
    header = [f".lib cornerMOShv.lib {section}", f".temp {temp}", f".param vdd={vdd}", ".options seed=1"]
    header += [f".include {path}" for path in cell.cells]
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


def simulated_energy(folder, cell=XX2):
    bench = swing.Bench.load(cell.bench)
    waves = swing.Waveforms(os.path.join(folder, bench.data))
    return swing.energy(bench, waves, "")


def check(folder, cell=XX2):
    """Hand count and simulated energy per transition in fJ, and their ratio."""
    bench = swing.Bench.load(cell.bench)
    rows, hand = hand_count(bench, cell=cell)
    plain_run(folder, cell)
    simulated = simulated_energy(folder, cell)
    return rows, hand, simulated, simulated / hand


def main(arguments=None, cell=XX2):
    program = f"{cell.name.split('_')[0]}_energy_check"
    bench_name = os.path.splitext(os.path.basename(cell.deck))[0]
    parser = argparse.ArgumentParser(description=f"Compares energy_fj of {bench_name} at typ with a hand count.")
    parser.add_argument("--keep", help="run in this folder and keep it")
    options = parser.parse_args(arguments)
    try:
        if options.keep:
            os.makedirs(options.keep, exist_ok=True)
            rows, hand, simulated, ratio = check(options.keep, cell)
        else:
            with tempfile.TemporaryDirectory() as folder:
                rows, hand, simulated, ratio = check(folder, cell)
    except (CheckError, swing.SwingError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, capacitance, count in rows:
        print(f"{name:4s} {capacitance:7.2f} fF  {count} rises")
    print(f"hand_fj = {hand:.2f}")
    print(f"energy_fj = {simulated:.2f}")
    print(f"ratio = {ratio:.3f}")
    if abs(ratio - 1) > TOLERANCE:
        print(f"{program}: the bench and the hand count differ by more than {TOLERANCE:.0%}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
