"""Tests of scripts/deckgen.py: bench decks made runnable for the command benches."""

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import deckgen  # noqa: E402

LOOP = os.path.join(ROOT, "benches", "loop.sp")


class MakeDeck(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.header = os.path.join(self.folder.name, "header.spice")
        self.netlist = os.path.join(self.folder.name, "cells.spice")
        for path in (self.header, self.netlist):
            with open(path, "w") as handle:
                handle.write("* stand-in\n")

    def tearDown(self):
        self.folder.cleanup()

    def test_includes_and_parameters(self):
        text = deckgen.make_deck(LOOP, self.header, [self.netlist], {"cload": "1.5n"})
        lines = text.split("\n")
        self.assertTrue(lines[0].startswith("flaramp loop"))
        self.assertEqual(lines[1], f'.include "{self.header}"')
        self.assertEqual(lines[2], f'.include "{self.netlist}"')
        params = [line for line in lines if line.lower().startswith(".param")]
        self.assertEqual(params, [".param vout=0.3 cload=1.5n rline=0 iload=0"])
        self.assertNotIn("cells/flaramp.spice", text)
        self.assertIn(f'.include "{os.path.join(ROOT, "benches", "line.inc")}"', text)

    def test_after_op(self):
        text = deckgen.make_deck(LOOP, self.header, [self.netlist], {}, after_op=["echo here"])
        lines = [line.strip() for line in text.split("\n")]
        self.assertEqual(lines[lines.index("op") + 1], "echo here")

    def test_unknown_parameter(self):
        with self.assertRaises(deckgen.DeckError):
            deckgen.make_deck(LOOP, self.header, [self.netlist], {"cloud": "1n"})

    def test_missing_netlist(self):
        with self.assertRaises(deckgen.DeckError):
            deckgen.make_deck(LOOP, self.header, [self.netlist + ".gone"], {})

    def test_deck_without_op(self):
        settle = os.path.join(ROOT, "benches", "settle.sp")
        with self.assertRaises(deckgen.DeckError):
            deckgen.make_deck(settle, self.header, [self.netlist], {}, after_op=["echo x"])


if __name__ == "__main__":
    unittest.main()
