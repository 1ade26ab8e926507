"""The inc_block deck writer: its committed decks, the block's wiring, loads and wire, and its refusals."""

import functools
import importlib.util
import os
import re
import sys
import tempfile
import tomllib
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("inc_block_deck", os.path.join(ROOT, "benches", "inc_block_deck.py"))
deck_writer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(deck_writer)
SwingError = deck_writer.swing.SwingError

VERILOG = os.path.join(ROOT, "block", "rca4", "rca4.v")
WIRE = os.path.join(ROOT, "benches", "rca4_wire.toml")
MAX_CAPACITANCE = os.path.join(ROOT, "cells", "max_capacitance.toml")
INPUTS = ["a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3", "sub"]
OUTPUTS = ["s0", "s1", "s2", "s3", "co", "inc0", "inc1", "inc2", "inc3", "inc_co"]
SUMS = ["inc0", "inc1", "inc2", "inc3"]


def read(path):
    with open(path) as handle:
        return handle.read()


def description(name):
    return os.path.join(ROOT, "benches", name)


@functools.cache
def deck(name):
    """The writer's deck of a committed description, written once for every test."""
    return deck_writer.deck(description(name), f"python3 benches/inc_block_deck.py benches/{name}")


def elements(text):
    return [line for line in text.splitlines() if line.startswith(("X", "C", "V"))]


def written(test, text, suffix):
    handle = tempfile.NamedTemporaryFile("w", suffix=suffix, delete=False)
    handle.write(text)
    handle.close()
    test.addCleanup(os.remove, handle.name)
    return handle.name


def edited(test, path, old, new):
    """A copy of a file with one edit, written to a temporary file of the same kind."""
    text = read(path)
    if text.count(old) != 1:
        raise AssertionError(f"'{old}' is not in {path} exactly once")
    return written(test, text.replace(old, new), os.path.splitext(path)[1])


def pointed(test, name, key, committed, path):
    """A copy of a description whose [deck] key names another file, by its absolute path."""
    return edited(test, description(name), f'{key} = "{committed}"', f'{key} = "{path}"')


class Committed(unittest.TestCase):
    def test_the_decks_are_the_writer_output(self):
        for name in ("inc_block", "inc_block_max", "add_block"):
            with self.subTest(name=name):
                self.assertEqual(deck(f"{name}.toml"), read(description(f"{name}.sp")))


# wiring of the block

class Wiring(unittest.TestCase):
    def setUp(self):
        self.lines = elements(deck("inc_block.toml"))
        self.drivers = {f"XD{name.upper()}" for name in INPUTS}

    def test_every_instance_of_the_verilog_is_placed_once(self):
        source = re.sub(r"//[^\n]*", "", read(VERILOG))
        instances = re.findall(r"^\s*(\w+_hv)\s+(\w+)\s*\(", source, re.M)
        self.assertEqual(len(instances), 25)
        placed = [(line.split()[0], line.split()[-1]) for line in self.lines
                  if line.startswith("X") and line.split()[0] not in self.drivers]
        wanted = [(f"X{name.upper()}", cell) for cell, name in instances] + [("XTIE", "tie_hv")]
        self.assertEqual(sorted(placed), sorted(wanted))

    def test_the_tie_drives_tie_hi_and_leaves_lo_open(self):
        self.assertIn("XTIE tie_hi tie_lo_open vdd_cell vss tie_hv", self.lines)
        self.assertIn("XINC0 a0 tie_hi inc0 inc_carry1 vdd_cell vss ha_1_hv", self.lines)
        self.assertEqual(deck("inc_block.toml").split().count("tie_lo_open"), 1)

    def test_each_input_port_has_an_inv_1_driver(self):
        self.assertEqual([line for line in self.lines if line.split()[0] in self.drivers],
                         [f"XD{name.upper()} s{name} {name} vdd_drive vss inv_1_hv" for name in INPUTS])


# loads and wire

def port_loads(text):
    loads = {}
    for line in elements(text):
        if line.startswith("CL"):
            _, node, ground, value = line.split()
            if ground != "0" or not value.endswith("f"):
                raise AssertionError(f"'{line}' is not a load to ground in fF")
            loads[node] = float(value[:-1])
    return loads


class Loads(unittest.TestCase):
    def test_every_output_carries_10_ff_in_inc_block(self):
        self.assertEqual(port_loads(deck("inc_block.toml")), {node: 10.0 for node in OUTPUTS})

    def test_every_output_carries_10_ff_in_add_block(self):
        self.assertEqual(port_loads(deck("add_block.toml")), {node: 10.0 for node in OUTPUTS})

    def test_the_sums_carry_their_max_capacitance_in_inc_block_max(self):
        with open(MAX_CAPACITANCE, "rb") as handle:
            sum_ff = 1e3 * tomllib.load(handle)["max_capacitance"]["ha_1_hv"]["S"]
        loads = port_loads(deck("inc_block_max.toml"))
        self.assertEqual(sorted(loads), sorted(OUTPUTS))
        for node in OUTPUTS:
            with self.subTest(node=node):
                self.assertAlmostEqual(loads[node], sum_ff if node in SUMS else 10.0, places=9)

    def test_every_net_of_the_wire_file_has_one_cw_line(self):
        values = dict(re.findall(r'^"(.+)" = (\S+)$', read(WIRE), re.M))
        self.assertIn("1'b1", values)
        self.assertEqual(deck_writer.node("1'b1"), "tie_hi")
        lines = elements(deck("inc_block.toml"))
        self.assertEqual(len([line for line in lines if line.startswith("CW")]), len(values))
        for net, value in values.items():
            node = deck_writer.node(net)
            with self.subTest(net=net):
                self.assertEqual(lines.count(f"CW{node.upper()} {node} 0 {value}f"), 1)


# levels of the block's nets

class Levels(unittest.TestCase):
    def test_levels_by_hand(self):
        # A = 0111, B = 0000, SUB = 1: the lane gives 1000 and the adder A + 1111 + 1 = A with a carry out
        ports = {"A[0]": 1, "A[1]": 1, "A[2]": 1, "A[3]": 0, "SUB": 1, **{f"B[{bit}]": 0 for bit in range(4)}}
        levels = deck_writer.Block(VERILOG).levels(ports)
        self.assertEqual([levels[f"inc_carry[{bit}]"] for bit in range(1, 5)], [1, 1, 1, 0])
        self.assertEqual([levels[f"INC[{bit}]"] for bit in range(4)], [0, 0, 0, 1])
        self.assertEqual(levels["INC_CO"], 0)
        self.assertEqual(levels["sub_buffered"], 1)
        self.assertEqual([levels[f"operand[{bit}]"] for bit in range(4)], [1, 1, 1, 1])
        self.assertEqual([levels[f"S[{bit}]"] for bit in range(4)], [1, 1, 1, 0])
        self.assertEqual(levels["carry[4]"], 1)
        self.assertEqual(levels["CO"], 1)

    # A port bus declared [0:1] is legal Verilog, but its bits are dropped and the deck then lacks their loads.
    def test_an_ascending_port_bus_keeps_its_bits(self):
        path = written(self, "module probe (\n    input  wire       A,\n    output wire       Y,\n"
                             "    output wire [0:1] Z\n);\n    inv_1_hv first (.A(A), .Y(Y));\n"
                             "    inv_1_hv second (.A(A), .Y(Z[0]));\n    inv_1_hv third (.A(A), .Y(Z[1]));\n"
                             "endmodule\n", ".v")
        self.assertEqual(sorted(deck_writer.Block(path).outputs), ["Y", "Z[0]", "Z[1]"])


# refusals

class Refusals(unittest.TestCase):
    def refused(self, path, words):
        with self.assertRaises(SwingError) as caught:
            deck_writer.deck(path, "test")
        self.assertIn(words, str(caught.exception))

    def test_a_wrong_lane_function_is_refused(self):
        path = edited(self, description("inc_block.toml"), 'inc2 = "a2 ^ (a0 & a1)"', 'inc2 = "a2 ^ (a0 | a1)"')
        self.refused(path, "where the block gives")

    def test_a_missing_lane_output_is_refused(self):
        self.refused(edited(self, description("inc_block.toml"), 'inc3 = "a3 ^ (a0 & a1 & a2)"\n', ""),
                     "the outputs must be")

    def test_reordered_inputs_are_refused(self):
        path = edited(self, description("inc_block.toml"), 'inputs = ["a0", "a1", ', 'inputs = ["a1", "a0", ')
        self.refused(path, "the inputs must be")

    def test_swapped_vectors_are_refused(self):
        # after the swap A gives 0001 twice running while SUB still changes, so only the lane's check can see it
        text = read(description("inc_block.toml"))
        with open(description("inc_block.toml"), "rb") as handle:
            vectors = tomllib.load(handle)["vectors"]
        vectors[1], vectors[31] = vectors[31], vectors[1]
        array = "vectors = [" + ", ".join(f'"{vector}"' for vector in vectors) + "]"
        path = written(self, re.sub(r"vectors = \[.*?\]", array, text, count=1, flags=re.S), ".toml")
        self.refused(path, "every transition once")

    # swing.py lets an output name the outputs above it, as a carry names the one before.
    def test_an_output_named_by_a_later_one_is_accepted(self):
        path = edited(self, description("inc_block.toml"), 'inc_carry2 = "a0 & a1"', 'inc_carry2 = "inc_carry1 & a1"')
        self.assertEqual(deck_writer.deck(path, "test"), deck_writer.deck(description("inc_block.toml"), "test"))

    def test_a_wire_file_without_a_net_of_the_block_is_refused(self):
        wire = edited(self, WIRE, '"carry[2]" = ', '"carry_two" = ')
        wire = written(self, read(wire).replace('"carry_two" = 2.70844\n', ""), ".toml")
        self.refused(pointed(self, "inc_block.toml", "wire", "benches/rca4_wire.toml", wire), "has no net carry[2]")

    def test_a_wire_file_naming_a_net_the_block_lacks_is_refused(self):
        wire = written(self, read(WIRE) + '"carry[5]" = 1.0\n', ".toml")
        self.refused(pointed(self, "inc_block.toml", "wire", "benches/rca4_wire.toml", wire), "carry[5]")

    def test_an_instance_of_an_unmodelled_cell_is_refused(self):
        verilog = edited(self, VERILOG, "endmodule", "    tap_hv TAP_0 ();\nendmodule")
        self.refused(pointed(self, "inc_block.toml", "block", "block/rca4/rca4.v", verilog), "does not model")

    def test_a_missing_verilog_file_is_refused(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        verilog = os.path.join(folder.name, "rca4.v")
        self.refused(pointed(self, "inc_block.toml", "block", "block/rca4/rca4.v", verilog), "cannot read")

    def test_a_missing_max_capacitance_is_refused(self):
        line = next(line for line in read(MAX_CAPACITANCE).splitlines() if line.startswith("ha_1_hv = "))
        table = edited(self, MAX_CAPACITANCE, line, re.sub(r",? S = [0-9.]+", "", line))
        path = pointed(self, "inc_block_max.toml", "max_capacitance", "cells/max_capacitance.toml", table)
        self.refused(path, "no max_capacitance of ha_1_hv S")

    def test_the_adder_is_judged_in_add_block(self):
        with open(description("add_block.toml"), "rb") as handle:
            outputs = tomllib.load(handle)["outputs"]
        self.assertEqual(sorted(outputs), ["carry1", "carry2", "carry3", "carry4", "co", "s0", "s1", "s2", "s3",
                                           "sum0", "sum1", "sum2", "sum3"])

    def test_each_sum_goes_through_two_inv_1_to_its_port(self):
        lines = elements(deck("add_block.toml"))
        for bit in range(4):
            with self.subTest(bit=bit):
                self.assertIn(f"XSUM_RESTORE{bit} sum{bit} sum_n{bit} vdd_cell vss inv_1_hv", lines)
                self.assertIn(f"XSUM_DRIVER{bit} sum_n{bit} s{bit} vdd_cell vss inv_1_hv", lines)

    def test_a_wrong_adder_function_is_refused(self):
        path = edited(self, description("add_block.toml"), 's3 = "a3 ^ (b3 ^ sub) ^ carry3"',
                      's3 = "a3 ^ b3 ^ carry3"')
        self.refused(path, "where the block gives")

    def test_a_missing_adder_output_is_refused(self):
        self.refused(edited(self, description("add_block.toml"), 'co = "carry4"\n', ""), "the outputs must be")

    # add_block picks its vectors, so A alone does not walk every transition
    def test_add_block_with_every_lane_transition_is_refused(self):
        path = edited(self, description("add_block.toml"), "every_lane_transition = false",
                      "every_lane_transition = true")
        self.refused(path, "every transition once")

    def test_an_every_lane_transition_that_is_no_truth_value_is_refused(self):
        for value in ('"false"', "0", "[]"):
            with self.subTest(value=value):
                path = edited(self, description("add_block.toml"), "every_lane_transition = false",
                              f"every_lane_transition = {value}")
                self.refused(path, "every_lane_transition")

    def test_a_sum_load_that_is_no_number_is_refused(self):
        for value in ('"ten"', '"10"', "true"):
            with self.subTest(value=value):
                path = edited(self, description("inc_block.toml"), "sum_load_ff = 10", f"sum_load_ff = {value}")
                self.refused(path, "sum_load_ff")


if __name__ == "__main__":
    unittest.main()
