import collections
import contextlib
import importlib.util
import io
import itertools
import os
import tomllib
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
spec = importlib.util.spec_from_file_location("sequence", os.path.join(ROOT, "benches", "sequence.py"))
sequence = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sequence)


def committed(name):
    with open(os.path.join(ROOT, "benches", name), "rb") as handle:
        return tomllib.load(handle)["vectors"]


def every_pair(width):
    vectors = ["".join(bits) for bits in itertools.product("01", repeat=width)]
    return set(itertools.permutations(vectors, 2))


# the committed sequences

class Committed(unittest.TestCase):
    def test_fa18_makes_each_of_the_56_transitions_once(self):
        vectors = committed("fa18_swing.toml")
        self.assertEqual(len(vectors), 57)
        self.assertEqual((vectors[0], vectors[-1]), ("000", "000"))
        made = collections.Counter(zip(vectors, vectors[1:]))
        self.assertEqual(set(made), every_pair(3))
        self.assertEqual(set(made.values()), {1})
        sequence.check(vectors)

    def test_fa18_is_the_generator_output(self):
        self.assertEqual(committed("fa18_swing.toml"), sequence.eulerian_circuit(3))

    def test_xx2_is_the_generator_output(self):
        self.assertEqual(committed("xx2_swing.toml"), sequence.eulerian_circuit(2))


# the generator

class Generator(unittest.TestCase):
    def test_two_bits(self):
        self.assertEqual(sequence.eulerian_circuit(2),
                         ["00", "01", "00", "10", "00", "11", "01", "10", "01", "11", "10", "11", "00"])

    def test_three_bits(self):
        vectors = sequence.eulerian_circuit(3)
        self.assertEqual(vectors[:8], ["000", "001", "000", "010", "000", "011", "000", "100"])
        self.assertEqual(vectors[-4:], ["111", "110", "111", "000"])
        self.assertEqual(collections.Counter(zip(vectors, vectors[1:])), dict.fromkeys(every_pair(3), 1))

    def test_every_width_up_to_five(self):
        for width in range(1, 6):
            with self.subTest(width=width):
                vectors = sequence.eulerian_circuit(width)
                self.assertEqual(len(vectors), 2 ** width * (2 ** width - 1) + 1)
                self.assertEqual(vectors[0], "0" * width)
                self.assertEqual(vectors[-1], "0" * width)
                sequence.check(vectors)

    def test_deterministic(self):
        self.assertEqual(sequence.eulerian_circuit(4), sequence.eulerian_circuit(4))

    def test_no_width(self):
        with self.assertRaises(sequence.SequenceError):
            sequence.eulerian_circuit(0)

    def test_printed_array_reads_back(self):
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            self.assertEqual(sequence.main(["3"]), 0)
        self.assertEqual(tomllib.loads(out.getvalue())["vectors"], sequence.eulerian_circuit(3))

    def test_printed_refusal(self):
        with contextlib.redirect_stderr(io.StringIO()) as err:
            self.assertEqual(sequence.main(["0"]), 1)
        self.assertIn("at least one bit", err.getvalue())


# sequences that must be refused

class Refused(unittest.TestCase):
    def test_repeated_transition(self):
        vectors = sequence.eulerian_circuit(3)
        with self.assertRaisesRegex(sequence.SequenceError, "000 -> 001 occurs twice"):
            sequence.check(vectors[:3] + vectors[1:])

    def test_missing_transition(self):
        with self.assertRaisesRegex(sequence.SequenceError, r"missing 1 of the 56 transitions: 111 -> 000$"):
            sequence.check(sequence.eulerian_circuit(3)[:-1])

    def test_many_missing_transitions(self):
        with self.assertRaisesRegex(sequence.SequenceError, r"missing 54 of the 56 transitions: .* \.\.\.$"):
            sequence.check(["000", "001", "000"])

    def test_vector_held(self):
        vectors = sequence.eulerian_circuit(2)
        with self.assertRaisesRegex(sequence.SequenceError, "repeats"):
            sequence.check(vectors[:2] + vectors[1:])

    def test_garbled_vectors(self):
        for vectors in (["00", "1"], ["00", "0x", "00"], ["000", "00"]):
            with self.subTest(vectors=vectors), self.assertRaisesRegex(sequence.SequenceError, "bits"):
                sequence.check(vectors)

    def test_empty(self):
        with self.assertRaises(sequence.SequenceError):
            sequence.check([])


if __name__ == "__main__":
    unittest.main()
