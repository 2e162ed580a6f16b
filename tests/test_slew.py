"""Known-answer tests of scripts/slew.py on synthetic large-step records."""

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from test_wrdata import figures, piecewise, run_script, write_wrdata  # noqa: E402

US = 1e-6
EDGE = 10e-9


def record(rise, fall, top=0.95, bottom=0.01, edges=((30, 0.15, 0.5), (50, 0.5, 0.15),
                                                      (70, 0.15, 1.2), (85, 1.2, 0.0)),
           early=0.0):
    """(t, vin, vout): the input's edges at the given times (us); the output ramps at rise and
    fall V/s between the levels, reaching top and bottom after the last two edges. With early,
    a sample that far into each edge is added, where the input has moved less than EDGE_V."""
    t = [k * 5e-9 for k in range(int(100 * US / 5e-9) + 1)]
    if early:
        t = sorted(t + [at * US + early for at, _, _ in edges])
    input_points = [(0, edges[0][1])]
    for at, before, after in edges:
        input_points += [(at * US, before), (at * US + EDGE, after)]
    vin = [piecewise(input_points, x) for x in t]
    targets = [(edges[0][0] * US, edges[0][1])]
    level = edges[0][1]
    for (at, _, after), end in zip(edges, (edges[0][2], edges[1][2], top, bottom)):
        rate = rise if end > level else fall
        targets += [(at * US, level), (at * US + abs(end - level) / rate, end)]
        level = end
    return t, vin, [piecewise(targets, x) for x in t]


def write(folder, t, vin, vout):
    path = os.path.join(folder, "slew.dat")
    write_wrdata(path, "time", t, [("v(insrc)", vin), ("v(out)", vout)])
    return path


class SlewKnownAnswer(unittest.TestCase):
    def measure(self, *columns):
        with tempfile.TemporaryDirectory() as folder:
            code, out, err = run_script("slew", write(folder, *columns))
        self.assertEqual(code, 0, err)
        return figures(out)

    def test_unequal_rates_each_way(self):
        values = self.measure(*record(0.2e6, 0.08e6))
        self.assertAlmostEqual(values["sr_rise_v_per_us"], 0.2, delta=0.002)
        self.assertAlmostEqual(values["sr_fall_v_per_us"], 0.08, delta=0.001)
        self.assertAlmostEqual(values["sr_rise_peak_v_per_us"], 0.2, delta=0.002)
        self.assertAlmostEqual(values["vout_max_v"], 0.95, delta=1e-4)
        self.assertAlmostEqual(values["vout_min_v"], 0.01, delta=1e-4)

    def test_edge_sampled_early(self):
        values = self.measure(*record(0.2e6, 0.08e6, early=0.2e-9))
        self.assertAlmostEqual(values["sr_rise_v_per_us"], 0.2, delta=0.002)
        self.assertAlmostEqual(values["sr_fall_v_per_us"], 0.08, delta=0.001)

    def test_rates_the_other_way_round(self):
        values = self.measure(*record(0.08e6, 0.2e6))
        self.assertAlmostEqual(values["sr_rise_v_per_us"], 0.08, delta=0.001)
        self.assertAlmostEqual(values["sr_fall_v_per_us"], 0.2, delta=0.002)


class SlewRefusals(unittest.TestCase):
    def refused(self, *columns):
        with tempfile.TemporaryDirectory() as folder:
            code, out, _ = run_script("slew", write(folder, *columns))
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_three_edges(self):
        t, vin, vout = record(0.2e6, 0.1e6, edges=((30, 0.15, 0.5), (50, 0.5, 0.15),
                                                   (70, 0.15, 1.2), (85, 1.2, 1.2)))
        self.refused(t, vin, vout)

    def test_output_not_following(self):
        t, vin, _ = record(0.2e6, 0.1e6)
        self.refused(t, vin, [0.15] * len(t))

    def test_unsettled_step(self):
        # at 0.01 V/us the rising step has not ended when the input falls
        self.refused(*record(0.01e6, 0.1e6))

    def test_missing_file(self):
        code, out, _ = run_script("slew", "/nonexistent/slew.dat")
        self.assertEqual(code, 1)
        self.assertEqual(out, "")


if __name__ == "__main__":
    unittest.main()
