"""The add_block vectors: every one-input change that changes all four carries, against integer arithmetic, the
committed list, and the generator's refusals."""

import contextlib
import importlib.util
import io
import os
import re
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("ripple_vectors", os.path.join(ROOT, "benches", "ripple_vectors.py"))
ripple = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ripple)
SwingError = ripple.swing.SwingError

VERILOG = os.path.join(ROOT, "block", "rca4", "rca4.v")
DESCRIPTION = os.path.join(ROOT, "benches", "add_block.toml")


def read(path):
    with open(path) as handle:
        return handle.read()


def written(test, text, suffix):
    handle = tempfile.NamedTemporaryFile("w", suffix=suffix, delete=False)
    handle.write(text)
    handle.close()
    test.addCleanup(os.remove, handle.name)
    return handle.name


def run(arguments):
    """Exit code and standard error of the command line."""
    errors = io.StringIO()
    with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
        code = ripple.main(arguments)
    return code, errors.getvalue()


def carries(vector):
    """The four carries of A + (B ^ SUB) + SUB from integers, vector bits in the order A0..A3, B0..B3, SUB."""
    bits = [int(bit) for bit in vector]
    a = sum(bit << place for place, bit in enumerate(bits[0:4]))
    b = sum(bit << place for place, bit in enumerate(bits[4:8]))
    sub = bits[8]
    operand = b ^ (15 if sub else 0)
    return [((a % 2 ** stage) + (operand % 2 ** stage) + sub) >> stage for stage in range(1, 5)]


def one_apart(first, second):
    return sum(x != y for x, y in zip(first, second)) == 1


class Vectors(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.block = ripple.inc_block_deck.Block(VERILOG)
        cls.pairs = ripple.pairs(cls.block)
        cls.sequence = ripple.vectors(cls.block)

    def test_the_pairs_are_those_of_integer_arithmetic(self):
        wanted = set()
        for number in range(512):
            first = "".join(str((number >> place) & 1) for place in range(9))
            for place in range(9):
                second = first[:place] + str(1 - int(first[place])) + first[place + 1:]
                if all(x != y for x, y in zip(carries(first), carries(second))):
                    wanted.add(tuple(sorted((first, second))))
        self.assertEqual(len(wanted), 48)
        self.assertEqual(set(self.pairs), wanted)

    def test_every_pair_is_judged_both_ways(self):
        transitions = set(zip(self.sequence, self.sequence[1:]))
        for first, second in self.pairs:
            with self.subTest(pair=(first, second)):
                self.assertIn((first, second), transitions)
                self.assertIn((second, first), transitions)

    def test_the_cases_of_the_fault_are_in(self):
        # A 0111 -> 0110, B 1001, SUB 0; and A 1110, B 1110 -> 1111, SUB 1, each in the order A0..A3, B0..B3, SUB
        transitions = set(zip(self.sequence, self.sequence[1:]))
        self.assertIn(("111010010", "011010010"), transitions)
        self.assertIn(("011101111", "011111111"), transitions)

    def test_no_vector_repeats(self):
        for before, after in zip(self.sequence, self.sequence[1:]):
            self.assertNotEqual(before, after)

    def test_the_chain_runs_from_the_first_carry_in(self):
        self.assertEqual(ripple.chain(self.block), ["carry[1]", "carry[2]", "carry[3]", "carry[4]"])

    def test_the_committed_vectors_are_the_generator_output(self):
        self.assertEqual(run([VERILOG, "--check", DESCRIPTION]), (0, ""))


class Refusals(unittest.TestCase):
    def test_swapped_vectors_fail_the_check(self):
        text = read(DESCRIPTION)
        first = re.search(r'"(\d{9})", "(\d{9})"', text)
        swapped = text.replace(first.group(0), f'"{first.group(2)}", "{first.group(1)}"', 1)
        code, errors = run([VERILOG, "--check", written(self, swapped, ".toml")])
        self.assertEqual(code, 1)
        self.assertIn("are not those of", errors)

    def test_a_missing_vector_fails_the_check(self):
        text = read(DESCRIPTION)
        shorter = re.sub(r'"\d{9}", ', "", text, count=1)
        self.assertEqual(run([VERILOG, "--check", written(self, shorter, ".toml")])[0], 1)

    def test_a_missing_or_garbled_description_fails(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        garbled = written(self, "vectors = [", ".toml")
        for path, words in ((os.path.join(folder.name, "none.toml"), "cannot read"),
                            (garbled, f"ripple_vectors: {garbled}: "),
                            (written(self, 'data = "x.txt"\n', ".toml"), "has no vectors")):
            with self.subTest(path=path):
                code, errors = run([VERILOG, "--check", path])
                self.assertEqual(code, 1)
                self.assertIn(words, errors)

    def test_a_broken_chain_is_refused(self):
        # add2 takes its carry in from the first carry in, so two adders start a chain
        verilog = written(self, read(VERILOG).replace(".CI(carry[2])", ".CI(sub_buffered)"), ".v")
        with self.assertRaises(SwingError) as caught:
            ripple.chain(ripple.inc_block_deck.Block(verilog))
        self.assertIn("do not make one chain", str(caught.exception))

    def test_a_block_without_adders_is_refused(self):
        verilog = written(self, "module probe (\n    input  wire A,\n    output wire Y\n);\n"
                                "    inv_1_hv first (.A(A), .Y(Y));\nendmodule\n", ".v")
        with self.assertRaises(SwingError) as caught:
            ripple.chain(ripple.inc_block_deck.Block(verilog))
        self.assertIn("has no fa18_hv", str(caught.exception))


if __name__ == "__main__":
    unittest.main()
