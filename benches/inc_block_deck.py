"""Writes the ngspice deck of a bench of the whole rca4 block: the block from its Verilog, every port behind an
INV_1 and the routed wire capacitance lumped on each net. benches/swing.py judges one lane of it, the nets of
one kind of cell and the output ports that follow them alone: the increment lane of HA_1 in inc_block and
inc_block_max, the adder of FA18 in add_block."""

import math
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rca4_wire  # noqa: E402
import sequence  # noqa: E402
import swing  # noqa: E402
import swing_deck  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUPPLIES = ("cell", "drive")
TIE_CELL = "tie_hv"

# each cell's outputs from its inputs, as its Verilog model gives them
FUNCTIONS = {
    "inv_1_hv": {"Y": lambda p: 1 - p["A"]},
    "inv_4_hv": {"Y": lambda p: 1 - p["A"]},
    "buf_4_hv": {"X": lambda p: p["A"]},
    "xx2_hv": {"X": lambda p: p["A"] ^ p["B"], "XN": lambda p: 1 - (p["A"] ^ p["B"])},
    "ha_1_hv": {"S": lambda p: p["A"] ^ p["B"], "CO": lambda p: p["A"] & p["B"]},
    "fa18_hv": {"S": lambda p: p["A"] ^ p["B"] ^ p["CI"],
                "CO": lambda p: p["A"] & p["B"] | p["A"] & p["CI"] | p["B"] & p["CI"]},
    "tie_hv": {"HI": lambda p: 1, "LO": lambda p: 0},
}


def node(net):
    """The deck's node of a Verilog net: A[0] is a0, inc_carry[1] is inc_carry1, the tied 1'b1 is tie_hi."""
    if net == rca4_wire.TIE_NET:
        return "tie_hi"
    return re.sub(r"\[(\d+)\]", r"\1", net).lower()


# the block's Verilog

class Block:
    def __init__(self, path):
        try:
            with open(path) as handle:
                source = re.sub(r"//[^\n]*", "", handle.read())
        except OSError as error:
            raise swing.SwingError(f"cannot read {path}: {error.strerror}") from None
        header = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*)\bendmodule\b", source, re.S)
        if not header:
            raise swing.SwingError(f"{path} holds no module")
        self.name = header.group(1)
        self.inputs, self.outputs = [], []
        for direction, first, last, name in re.findall(
                r"\b(input|output)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s+)?(\w+)", header.group(2)):
            low, high = sorted((int(first), int(last))) if first else (0, 0)
            nets = [name] if not first else [f"{name}[{bit}]" for bit in range(low, high + 1)]
            (self.inputs if direction == "input" else self.outputs).extend(nets)
        if not self.inputs or not self.outputs:
            raise swing.SwingError(f"{path}: module {self.name} has no input or no output port")

        self.instances = []
        body = header.group(3)
        for cell, name, pins in re.findall(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\);", body, re.M | re.S):
            if cell in ("wire", "input", "output"):
                continue
            if cell not in FUNCTIONS:
                raise swing.SwingError(f"{path}: instance {name} is of {cell}, which the bench does not model")
            connections = dict(re.findall(r"\.(\w+)\s*\(\s*([^()\s]+)\s*\)", pins))
            if len(connections) != pins.count("."):
                raise swing.SwingError(f"{path}: the pins of instance {name} do not parse")
            self.instances.append((name, cell, connections))
        if not self.instances:
            raise swing.SwingError(f"{path}: module {self.name} holds no instance")
        if any(net == rca4_wire.TIE_NET for _, _, pins in self.instances for net in pins.values()):
            self.instances.append(("tie", TIE_CELL, {"HI": rca4_wire.TIE_NET}))

        nodes = {}
        for net in self.nets():
            if nodes.setdefault(node(net), net) != net:
                raise swing.SwingError(f"{path}: nets {nodes[node(net)]} and {net} share the deck's node {node(net)}")

    def nets(self):
        found = list(self.inputs) + list(self.outputs)
        for _, _, pins in self.instances:
            found += [net for net in pins.values() if net not in found]
        return found

    def levels(self, ports):
        """Every net's level with the input ports at the given levels."""
        levels = dict(ports)
        for _ in range(len(self.instances) + 1):
            changed = False
            for name, cell, pins in self.instances:
                given = {pin: levels.get(net) for pin, net in pins.items() if pin not in FUNCTIONS[cell]}
                if None in given.values():
                    continue
                for pin, function in FUNCTIONS[cell].items():
                    if pin in pins and levels.get(pins[pin]) != function(given):
                        levels[pins[pin]] = function(given)
                        changed = True
            if not changed:
                break
        missing = [net for net in self.nets() if net not in levels]
        if missing:
            raise swing.SwingError(f"module {self.name}: no level for {', '.join(missing)}")
        return levels


def subckt_pins(cell):
    path = os.path.join(ROOT, "cells", f"{cell}.spice")
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if fields[:2] == [".subckt", cell]:
                    return fields[2:]
    except OSError as error:
        raise swing.SwingError(f"cannot read {path}: {error.strerror}") from None
    raise swing.SwingError(f"{path} has no .subckt {cell}")


def positive(name, value, zero=False):
    """A finite number of the description or of a data file, above zero or, with zero, at least zero."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < 0 or (value == 0 and not zero):
        raise ValueError(f"{name} is {value!r}, not a {'non-negative' if zero else 'positive'} number")
    return float(value)


def read_table(path, read, missing):
    """What read makes of a TOML file; a missing key gives the message missing."""
    try:
        with open(path, "rb") as handle:
            return read(tomllib.load(handle))
    except OSError as error:
        raise swing.SwingError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise swing.SwingError(f"{path}: {error}") from None
    except KeyError:
        raise swing.SwingError(f"{path} {missing}") from None
    except (TypeError, ValueError, AttributeError) as error:
        raise swing.SwingError(f"{path} is malformed: {error}") from None


def read_wire(path):
    return read_table(path, lambda data: {str(net): positive(f"the wire of {net}", value, zero=True)
                                          for net, value in data["wire_ff"].items()}, "has no [wire_ff] table")


def read_max_capacitance(path, cell, pin):
    return read_table(path, lambda data: 1e3 * float(data["max_capacitance"][cell][pin]),
                      f"gives no max_capacitance of {cell} {pin}")


# checks of the description against the block

def check_description(path, bench, block, lane, wire, every_lane_transition=True):
    inputs = [node(net) for net in block.inputs]
    if bench.inputs != inputs:
        raise swing.SwingError(f"{path}: the inputs must be the block's ports {', '.join(inputs)}")
    if every_lane_transition:
        lane_inputs = [name for name in bench.inputs if any(node(net) == name for net in lane["inputs"])]
        columns = [bench.inputs.index(name) for name in lane_inputs]
        try:
            sequence.check(["".join(vector[column] for column in columns) for vector in bench.vectors])
        except sequence.SequenceError as error:
            raise swing.SwingError(f"{path}: the lane's inputs do not make every transition once: {error}") \
                from None

    wanted = sorted(node(net) for net in lane["outputs"])
    if sorted(bench.outputs) != wanted:
        raise swing.SwingError(f"{path}: the outputs must be the lane's nets {', '.join(wanted)}")
    for step in range(len(bench.vectors)):
        bits = bench.bits(step)
        levels = block.levels({net: bits[node(net)] for net in block.inputs})
        expected = bench.expected(step)
        for net in lane["outputs"]:
            if expected[node(net)] != levels[net]:
                raise swing.SwingError(f"{path}: {node(net)} = {bench.outputs[node(net)].text} gives "
                                       f"{1 - levels[net]} at {bench.vectors[step]}, where the block gives "
                                       f"{levels[net]}")

    loaded = {net for net in block.nets() if sum(net in pins.values() for _, _, pins in block.instances)
              + (net in block.inputs or net in block.outputs) > 1}
    missing = sorted(loaded - set(wire))
    if missing:
        raise swing.SwingError(f"the wire capacitance has no net {', '.join(missing)}")
    unknown = sorted(set(wire) - set(block.nets()))
    if unknown:
        raise swing.SwingError(f"the wire capacitance names {', '.join(unknown)}, which the block does not have")


# deck

def deck_options(options):
    sum_load = options["sum_load_ff"]
    if sum_load != "max_capacitance":
        sum_load = positive("sum_load_ff", sum_load)
    # The increment lane's benches walk every transition of its inputs; a bench that picks its vectors says so.
    every_lane_transition = options.get("every_lane_transition", True)
    if not isinstance(every_lane_transition, bool):
        raise ValueError(f"every_lane_transition is {every_lane_transition!r}, neither true nor false")
    return {"title": str(options["title"]), "block": str(options["block"]), "wire": str(options["wire"]),
            "max_capacitance": str(options["max_capacitance"]), "lane_cell": str(options["lane_cell"]),
            "sum_pin": str(options["sum_pin"]), "sum_load": sum_load,
            "out_load_ff": positive("out_load_ff", options["out_load_ff"]),
            "edge_ps": positive("edge_ps", options["edge_ps"]), "step_ps": positive("step_ps", options["step_ps"]),
            "every_lane_transition": every_lane_transition}


def lane_nets(block, cell, sum_pin):
    """The lane's inputs, and its outputs: every output of its cells and the output ports that follow them."""
    instances = [(name, pins) for name, kind, pins in block.instances if kind == cell]
    if not instances:
        raise swing.SwingError(f"module {block.name} has no {cell}")
    outputs = [pins[pin] for _, pins in instances for pin in FUNCTIONS[cell] if pin in pins]
    inputs = [pins[pin] for _, pins in instances for pin in pins
              if pin not in FUNCTIONS[cell] and pins[pin] in block.inputs]
    sums = [pins[sum_pin] for _, pins in instances]
    # a port reached from the lane alone through other cells, such as the restored carry out
    inner = set(outputs)
    for _ in block.instances:
        for name, kind, pins in block.instances:
            ins = [net for pin, net in pins.items() if pin not in FUNCTIONS[kind]]
            if kind != cell and ins and all(net in inner for net in ins):
                inner |= {net for pin, net in pins.items() if pin in FUNCTIONS[kind]}
    outputs += [net for net in block.outputs if net in inner and net not in outputs]
    return {"inputs": inputs, "outputs": outputs, "sums": sums}


def deck(path, command):
    bench, options = swing_deck.read(path, deck_options)
    block = Block(os.path.join(ROOT, options["block"]))
    wire = read_wire(os.path.join(ROOT, options["wire"]))
    lane = lane_nets(block, options["lane_cell"], options["sum_pin"])
    check_description(path, bench, block, lane, wire, options["every_lane_transition"])
    if options["sum_load"] == "max_capacitance":
        sum_load_ff = read_max_capacitance(os.path.join(ROOT, options["max_capacitance"]), options["lane_cell"],
                                           options["sum_pin"])
        sum_label = f"{options['lane_cell']} {options['sum_pin']}'s max_capacitance"
    else:
        sum_load_ff = float(options["sum_load"])
        sum_label = f"{swing_deck.number(sum_load_ff)} fF"

    lines = [options["title"], f"* Written by {command}, from the vectors of that description,",
             f"* {options['block']}, {options['wire']} and {options['max_capacitance']}.", "",
             "* complements of the block's input ports, inverted again by each port's INV_1 driver",
             *(swing_deck.pwl(bench, name, options["edge_ps"] * 1e-3) for name in bench.inputs), "VSS vss 0 0", ""]
    lines += [f"V{supply} vdd_{supply} 0 {{vdd}}" for supply in SUPPLIES]
    lines += [f"XD{name.upper()} s{name} {name} vdd_drive vss inv_1_hv" for name in bench.inputs]

    lines += ["", f"* module {block.name}; synthesis ties {rca4_wire.TIE_NET} to the HI of a {TIE_CELL}, whose LO is open"]
    for name, cell, pins in block.instances:
        order = subckt_pins(cell)
        nodes = []
        for pin in order:
            if pin in ("VDD", "VSS"):
                nodes.append("vdd_cell" if pin == "VDD" else "vss")
            elif pin in pins:
                nodes.append(node(pins[pin]))
            else:
                nodes.append(f"{name.lower()}_{pin.lower()}_open")
        lines.append(f"X{name.upper()} {' '.join(nodes)} {cell}")

    lines += ["", f"* output ports, the sums of the lane of {options['lane_cell']} at {sum_label}"]
    for net in block.outputs:
        load = sum_load_ff if net in lane["sums"] else options["out_load_ff"]
        lines.append(f"CL{node(net).upper()} {node(net)} 0 {swing_deck.number(load)}f")
    lines += ["", "* routed wire capacitance of each net, lumped on the net"]
    lines += [f"CW{node(net).upper()} {node(net)} 0 {swing_deck.number(wire[net])}f"
              for net in block.nets() if net in wire]

    first = block.levels({net: bench.bits(0)[node(net)] for net in block.inputs})
    lines += ["", "* start at the first vector",
              *swing_deck.start_lines(bench, "", {node(net): level for net, level in first.items()}), ""]
    names = [line.split()[0].upper() for line in lines if line[:1] in ("X", "C", "V")]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise swing.SwingError(f"{path}: the deck would name {', '.join(twice)} twice")
    columns = [f"v({name})" for name in [*bench.inputs, *bench.outputs]] + ["v(vdd_cell)"]
    stop_ns = len(bench.vectors) * bench.period * 1e9
    lines += [".options num_threads=1", "", f"* Steps of at most {swing_deck.number(options['step_ps'])} ps.",
              f".tran 10p {swing_deck.number(stop_ns)}n 0 {swing_deck.number(options['step_ps'])}p", "",
              *swing_deck.control_lines(bench, columns)]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    return swing_deck.write_deck("inc_block_deck", "Writes an inc_block bench's ngspice deck from its description.",
                                 deck, arguments)


if __name__ == "__main__":
    sys.exit(main())
