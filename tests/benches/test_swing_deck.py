import contextlib
import importlib.util
import io
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("swing_deck", os.path.join(ROOT, "benches", "swing_deck.py"))
swing_deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(swing_deck)

XX2_DECK_TABLE = """
[deck]
title = "XX2 output swing, delay and energy over the 12 ordered input transitions"
cell = "xx2_hv"
load_ff = 10
edge_ps = 100
step_ps = 50
"""


def description(test, text):
    with tempfile.NamedTemporaryFile("w", suffix=".toml", delete=False) as handle:
        handle.write(text)
    test.addCleanup(os.remove, handle.name)
    return handle.name


def read(name):
    with open(os.path.join(ROOT, "benches", name)) as handle:
        return handle.read()


def elements(text):
    """The deck's lines less comments and blank lines, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


class CommittedDecks(unittest.TestCase):
    def test_fa18_deck_is_the_writer_output(self):
        path = os.path.join(ROOT, "benches", "fa18_swing.toml")
        command = "python3 benches/swing_deck.py benches/fa18_swing.toml"
        self.assertEqual(swing_deck.deck(path, command), read("fa18_swing.sp"))

    def test_xx2_description_gives_the_hand_written_deck(self):
        path = description(self, read("xx2_swing.toml") + XX2_DECK_TABLE)
        written = swing_deck.deck(path, "python3 benches/swing_deck.py xx2")
        self.assertEqual(elements(written)[1:], elements(read("xx2_swing.sp"))[1:])

    def test_deck_names_its_writer_after_the_title(self):
        lines = read("fa18_swing.sp").splitlines()
        self.assertTrue(lines[0].startswith("FA18 "))
        self.assertIn("benches/swing_deck.py benches/fa18_swing.toml", lines[1])


class Refusals(unittest.TestCase):
    def assertRefused(self, text, message):
        path = description(self, text)
        with self.assertRaisesRegex(swing_deck.swing.SwingError, message):
            swing_deck.deck(path, "test")

    def test_unknown_copy(self):
        text = read("xx2_swing.toml").replace('"tg3"]', '"weak"]') + XX2_DECK_TABLE
        self.assertRefused(text, "copy 'weak'")

    def test_missing_deck_key(self):
        table = XX2_DECK_TABLE.replace('cell = "xx2_hv"\n', "")
        self.assertRefused(read("xx2_swing.toml") + table, "deck table has no cell")

    def test_missing_deck_table(self):
        self.assertRefused(read("xx2_swing.toml"), r"no \[deck\] table")

    def test_garbled_number(self):
        self.assertRefused(read("xx2_swing.toml") + XX2_DECK_TABLE.replace("load_ff = 10", 'load_ff = "ten"'),
                           "malformed")

    def test_garbled_description(self):
        self.assertRefused("vectors = [\n", "Invalid value")

    def test_missing_description(self):
        with contextlib.redirect_stderr(io.StringIO()) as err:
            self.assertEqual(swing_deck.main([os.path.join(ROOT, "benches", "no_such.toml")]), 1)
        self.assertIn("cannot read", err.getvalue())


if __name__ == "__main__":
    unittest.main()
