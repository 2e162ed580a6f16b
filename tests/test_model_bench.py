"""Tests of model/bench.py's own parts: the slew fit on a record of known rates, its refusals."""

import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import run_model  # noqa: E402
import wrdata  # noqa: E402

EXAMPLE = os.path.join(HERE, "cases", "model_example_1n5.params")


def with_rates(source, path, rise, fall):
    lines = []
    with open(source) as handle:
        for line in handle:
            name = line.split()[0] if line.split() else ""
            if name == "sr_rise_v_per_s":
                line = f"sr_rise_v_per_s {rise:.6g}\n"
            elif name == "sr_fall_v_per_s":
                line = f"sr_fall_v_per_s {fall:.6g}\n"
            lines.append(line)
    with open(path, "w") as handle:
        handle.writelines(lines)
    return path


class SlewFit(unittest.TestCase):
    def test_rates_recovered_each_way(self):
        # the reference is the model's own record at 0.12 V/us rising and 0.3 V/us falling, so a
        # swapped edge or a factor of 2 cannot fit
        rise, fall = 0.12e6, 0.3e6
        with tempfile.TemporaryDirectory() as folder:
            truth = with_rates(EXAMPLE, os.path.join(folder, "truth.params"), rise, fall)
            table, _ = run_model.run(truth, "slew", os.path.join(folder, "reference.dat"))
            reference = (np.asarray(table.scale), np.asarray(table.real("v(out)")))
            trial = os.path.join(folder, "trial.params")
            got_rise, error = bench.fit_slew(
                lambda rate: with_rates(EXAMPLE, trial, rate, fall), 0.09e6, reference,
                bench.RISE_WINDOW, folder)
            self.assertAlmostEqual(got_rise / rise, 1, delta=0.02)
            self.assertLess(error, 1e-3)
            got_fall, _ = bench.fit_slew(
                lambda rate: with_rates(EXAMPLE, trial, got_rise, rate), 0.25e6, reference,
                bench.FALL_WINDOW, folder)
            self.assertAlmostEqual(got_fall / fall, 1, delta=0.02)

    def test_fit_at_the_bracket_edge_fails(self):
        # a start 10 times too low puts the true rate outside the bracket (half to four times)
        rise = 0.3e6
        with tempfile.TemporaryDirectory() as folder:
            truth = with_rates(EXAMPLE, os.path.join(folder, "truth.params"), rise, 0.3e6)
            table, _ = run_model.run(truth, "slew", os.path.join(folder, "reference.dat"))
            reference = (np.asarray(table.scale), np.asarray(table.real("v(out)")))
            trial = os.path.join(folder, "trial.params")
            with self.assertRaises(bench.BenchError):
                bench.fit_slew(lambda rate: with_rates(EXAMPLE, trial, rate, 0.3e6), rise / 10,
                               reference, bench.RISE_WINDOW, folder)


class Refusals(unittest.TestCase):
    def test_spice_values(self):
        self.assertAlmostEqual(bench.spice_value("1.5n"), 1.5e-9)
        self.assertAlmostEqual(bench.spice_value("150p"), 150e-12)
        with self.assertRaises(ValueError):
            bench.spice_value("1.5x")

    def test_without_signoff_environment(self):
        saved = {name: os.environ.pop(name) for name in list(os.environ)
                 if name.startswith("SIGNOFF_")}
        try:
            with self.assertRaises(wrdata.MeasureError):
                bench.measure([])
        finally:
            os.environ.update(saved)

    def test_unknown_argument(self):
        with self.assertRaises(wrdata.MeasureError):
            bench.measure(["--fast"])

    def test_missing_ngspice_output_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(bench.BenchError):
                bench.ngspice("broken deck\n.control\nsource nonexistent.sp\n.endc\n.end",
                              folder, "broken")


if __name__ == "__main__":
    unittest.main()
