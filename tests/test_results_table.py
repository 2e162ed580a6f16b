"""Tests of scripts/results_table.py (the README's results table) on small made-up inputs."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_wrdata import run_script  # noqa: E402

LIMITS = """kind = "models"
[[corner]]
name = "tt"
[[corner]]
name = "ss"
[[spec]]
name = "gain"
figure = "loop.a0_db"
min = 80
unit = "dB"
at = { vout = [0.15, 0.5] }
[[spec]]
name = "idd"
figure = "supply.idd_ua"
max = 80
unit = "uA"
corners = ["tt"]
"""
CONFIG = """include = "{limits}"
[[spec]]
name = "own_x"
figure = "b.x"
max = 1
unit = "%"
[[spec]]
name = "own_mc"
figure = "loop.pm_deg"
min = 40
unit = "deg"
samples = 3
corners = ["ss"]
"""


class ResultsTableTest(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.addCleanup(self.tmp.cleanup)
        d = self.tmp.name
        self.limits = os.path.join(d, "l.toml")
        self.config = os.path.join(d, "c.toml")
        self.csv = os.path.join(d, "values.csv")
        with open(self.limits, "w") as f:
            f.write(LIMITS)
        with open(self.config, "w") as f:
            f.write(CONFIG.format(limits=self.limits))

    def run_table(self, lines):
        with open(self.csv, "w") as f:
            f.write("row,where,value,unit,netlist\n" + "".join(l + "\n" for l in lines))
        return run_script("results_table", self.csv, "--config", self.config, "--report", "")

    def test_worst_per_corner_both_orders(self):
        for order in (["gain,tt vout=0.15,81,dB,s", "gain,tt vout=0.5,90,dB,s"],
                      ["gain,tt vout=0.5,90,dB,s", "gain,tt vout=0.15,81,dB,s"]):
            code, out, err = self.run_table(order + ["gain,ss vout=0.15,79,dB,s",
                                                     "gain,ss vout=0.5,85,dB,s",
                                                     "idd,tt vout=0.3,50,uA,s",
                                                     "own_x,tt ,2,%,s", "own_x,ss ,0.5,%,s"])
            self.assertEqual(code, 0, err)
            gain = [l for l in out.splitlines() if l.startswith("| gain")][0]
            self.assertIn("81 dB, met", gain)
            self.assertIn("79 dB, missed", gain)
            idd = [l for l in out.splitlines() if l.startswith("| idd")][0]
            self.assertIn("50 uA, met", idd)
            self.assertIn("not a row here", idd)
            own = [l for l in out.splitlines() if l.startswith("| own_x")][0]
            self.assertIn("2 %, missed", own)
            self.assertIn("0.5 %, met", own)

    def test_worst_sample_both_orders(self):
        base = ["gain,tt vout=0.15,81,dB,s", "gain,tt vout=0.5,90,dB,s",
                "gain,ss vout=0.15,81,dB,s", "gain,ss vout=0.5,85,dB,s",
                "idd,tt vout=0.3,50,uA,s", "own_x,tt ,0.5,%,s", "own_x,ss ,0.5,%,s"]
        samples = ["own_mc,ss sample 1,42.6,deg,s", "own_mc,ss sample 2,34.4,deg,s",
                   "own_mc,ss sample 3,41,deg,s"]
        for order in (samples, samples[::-1]):
            code, out, err = self.run_table(base + order)
            self.assertEqual(code, 0, err)
            mc = [l for l in out.splitlines() if l.startswith("| own_mc")][0]
            self.assertIn("34.4 deg worst of 3 samples, missed", mc)

    def test_missing_runs_are_said(self):
        code, out, err = self.run_table(["gain,tt vout=0.15,81,dB,s"])
        self.assertEqual(code, 0, err)
        gain = [l for l in out.splitlines() if l.startswith("| gain")][0]
        self.assertIn("1 of 2 runs gave no value", gain)
        self.assertIn("no value in values.csv", gain)

    def test_garbled_or_missing_input_fails(self):
        for lines in (["gain,tt vout=0.15,eighty,dB,s"], ["nosuchrow,tt ,1,dB,s"],
                      ["gain,nokit vout=0.15,81,dB,s"]):
            code, out, err = self.run_table(lines)
            self.assertNotEqual(code, 0)
            self.assertEqual(out, "")
        code, out, err = run_script("results_table", os.path.join(self.tmp.name, "none.csv"),
                                    "--config", self.config, "--report", "")
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
