"""Known-answer tests of scripts/tfit.py: the transfer function fitted to a loop gain."""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
import tfit  # noqa: E402
import wrdata  # noqa: E402
from test_wrdata import figures, run_script, write_wrdata  # noqa: E402

TYPICAL = {"a0": 2.7e4, "fpd_hz": 26.0, "fz_hz": 2.0e6, "fu_hz": 0.4e6, "fp3_hz": 13e6,
           "zeta_p3": 0.75}
LIGHT = {"a0": 2.7e4, "fpd_hz": 26.0, "fz_hz": 1.2e6, "fu_hz": 2.2e6, "fp3_hz": 12e6,
         "zeta_p3": 0.35}


def sweep():
    return np.logspace(-1, 10, 441)


def write_tian(path, freq, tvals):
    """A Tian-probe file whose combination gives exactly tvals (run 1 v(X) = 0, run 2 v = 0)."""
    d = [complex(t / (1 + t)) for t in tvals]
    zero = [0j] * len(d)
    write_wrdata(path, "frequency", list(freq), [
        ("tian_vx1", zero), ("tian_va1", [-1 + 0j] * len(d)), ("tian_i1", zero),
        ("tian_vx2", zero), ("tian_va2", zero), ("tian_i2", d)])


class FitKnownAnswer(unittest.TestCase):
    def check_recovers(self, truth):
        freq = sweep()
        fitted = tfit.fit(freq, tfit.response(truth, freq))
        for key, value in truth.items():
            self.assertAlmostEqual(fitted[key] / value, 1, delta=0.01, msg=key)
        self.assertLess(fitted["rms_db"], 0.01)

    def test_heavy_load(self):
        self.check_recovers(TYPICAL)

    def test_light_load(self):
        self.check_recovers(LIGHT)

    def test_doubled_crossing_is_seen(self):
        freq = sweep()
        doubled = dict(TYPICAL, fu_hz=2 * TYPICAL["fu_hz"])
        fitted = tfit.fit(freq, tfit.response(doubled, freq))
        self.assertAlmostEqual(fitted["fu_hz"] / TYPICAL["fu_hz"], 2, delta=0.02)

    def test_margins_of_two_poles(self):
        # A0 / ((1 + s/p1)(1 + s/p2)) with the zero and the pair out of the way
        p1, p2, a0 = 100.0, 1e6, 1e4
        params = {"a0": a0, "fpd_hz": p1, "fz_hz": 1e15, "fu_hz": p2, "fp3_hz": 1e14,
                  "zeta_p3": 1.0}
        ugf, pm = tfit.margins(params)
        # |T| = 1: (f/p1)^2 ((f/p2)^2 + 1) = a0^2 for f >> p1
        x = math.sqrt((-1 + math.sqrt(1 + 4 * (a0 * p1 / p2) ** 2)) / 2) * p2
        self.assertAlmostEqual(ugf / x, 1, delta=0.002)
        self.assertAlmostEqual(pm, 90 - math.degrees(math.atan(x / p2)), delta=0.2)

    def test_poor_fit_is_refused(self):
        freq = sweep()
        # an all-pass lag at 0.2 MHz: a right-half-plane zero that the form has no term for
        s = 2j * math.pi * freq / 0.2e6
        fitted = tfit.fit(freq, tfit.response(TYPICAL, freq) * (1 - s) / (1 + s))
        with self.assertRaises(wrdata.MeasureError):
            tfit.check(fitted)


class FitCommandLine(unittest.TestCase):
    def test_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "tian.dat")
            write_tian(path, sweep(), tfit.response(TYPICAL, sweep()))
            code, out, err = run_script("tfit", path)
            self.assertEqual(code, 0, err)
            values = figures(out)
            self.assertAlmostEqual(values["fu_hz"] / 0.4e6, 1, delta=0.01)
            self.assertAlmostEqual(values["gbw_mhz"] / (2.7e4 * 26 / 1e6), 1, delta=0.01)

    def test_positive_feedback_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "tian.dat")
            write_tian(path, sweep(), -tfit.response(TYPICAL, sweep()))
            code, out, _ = run_script("tfit", path)
            self.assertEqual(code, 1)
            self.assertEqual(out, "")

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "tian.dat")
            write_tian(path, sweep(), tfit.response(TYPICAL, sweep()))
            with open(path) as handle:
                lines = handle.read().split("\n")
            lines[30] = lines[30].replace("e", "x", 1)
            with open(path, "w") as handle:
                handle.write("\n".join(lines))
            code, out, _ = run_script("tfit", path)
            self.assertEqual(code, 1)
            self.assertEqual(out, "")

    def test_missing_file_fails(self):
        code, out, _ = run_script("tfit", "/nonexistent/tian.dat")
        self.assertEqual(code, 1)
        self.assertEqual(out, "")


if __name__ == "__main__":
    unittest.main()
