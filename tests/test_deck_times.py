import math
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import deck_times  # noqa: E402
from sigtools import crossings  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def deck(name):
    with open(os.path.join(CASES, name), encoding="ascii") as handle:
        return handle.read()


def step_record(t_step, v0, v1, start, stop, tau=1e-6, dt=5e-9):
    """A source stepping at t_step with a 10 ns edge, and an RC output behind it."""
    scale, vin, vout = [], [], []
    n = int(round((stop - start) / dt))
    for k in range(n + 1):
        t = start + k * dt
        edge = min(max((t - t_step) / 10e-9, 0.0), 1.0)
        scale.append(t)
        vin.append(v0 + (v1 - v0) * edge)
        vout.append(v0 + (v1 - v0) * (1 - math.exp(-(t - t_step) / tau)) if t > t_step else v0)
    return scale, vin, vout


class DeckTimesTest(unittest.TestCase):
    def test_step_from_a_param(self):
        self.assertEqual(deck_times.first_step(deck("step_deck_param.sp"), "VIN"),
                         (7e-6, 7.01e-6))
        start, stop = deck_times.tran_window(deck("step_deck_param.sp"))
        self.assertAlmostEqual(start, 4e-6)
        self.assertAlmostEqual(stop, 27e-6)

    def test_step_from_the_pwl(self):
        start, end = deck_times.first_step(deck("step_deck_pwl.sp"), "VIN")
        self.assertAlmostEqual(start, 30e-6)
        self.assertAlmostEqual(end, 30.01e-6)
        self.assertEqual(deck_times.tran_window(deck("step_deck_pwl.sp")), (25e-6, 50e-6))

    def test_known_step_lands_at_zero(self):
        scale, vin, vout = step_record(7e-6, 0.175, 0.475, 4e-6, 27e-6)
        axis, window = deck_times.time_from_step(deck("step_deck_param.sp"), "VIN", scale, vin)
        self.assertAlmostEqual(window[0], -3.0)
        self.assertAlmostEqual(window[1], 20.0)
        t_in = crossings(axis, vin, 0.325)[0][0]
        t_out = crossings(axis, vout, 0.325)[0][0]
        self.assertTrue(0 <= t_in <= 0.01, t_in)
        self.assertAlmostEqual(t_out, math.log(2), delta=0.01)

    def test_falling_step(self):
        scale, vin, _ = step_record(30e-6, 0.475, 0.175, 25e-6, 50e-6)
        axis, window = deck_times.time_from_step(deck("step_deck_pwl.sp"), "VIN", scale, vin)
        self.assertTrue(0 <= crossings(axis, vin, 0.325)[0][0] <= 0.01)
        self.assertEqual(window, (-5.0, 20.0))

    def test_shifted_axis_fails(self):
        scale, vin, _ = step_record(30e-6, 0.175, 0.475, 25e-6, 50e-6)
        with self.assertRaises(deck_times.DeckError):
            deck_times.time_from_step(deck("step_deck_param.sp"), "VIN", scale, vin)
        scale, vin, _ = step_record(7e-6, 0.175, 0.475, 4e-6, 27e-6)
        with self.assertRaises(deck_times.DeckError):
            deck_times.time_from_step(deck("step_deck_pwl.sp"), "VIN", scale, vin)

    def test_expressions(self):
        params = {"tstep": "7u", "toff": "20u", "tlow": "{toff*2}"}
        self.assertAlmostEqual(deck_times.evaluate("{tstep+10n}", params), 7.01e-6)
        self.assertAlmostEqual(deck_times.evaluate("{toff+tlow}", params), 60e-6)
        self.assertAlmostEqual(deck_times.evaluate("1.5meg", params), 1.5e6)
        self.assertAlmostEqual(deck_times.evaluate("2e-6", params), 2e-6)
        self.assertAlmostEqual(deck_times.evaluate("-0.5m", params), -0.5e-3)

    def test_unknown_param_fails(self):
        with self.assertRaises(deck_times.DeckError):
            deck_times.evaluate("{tstart}", {})
        with self.assertRaises(deck_times.DeckError):
            deck_times.evaluate("{a}", {"a": "{a}"})

    def test_garbled_decks_fail(self):
        text = deck("step_deck_pwl.sp")
        with self.assertRaises(deck_times.DeckError):
            deck_times.first_step(text, "VSTEP")
        with self.assertRaises(deck_times.DeckError):
            deck_times.first_step(text.replace("PWL(0 {vstart} 30u {vstart} 30.01u {vend})",
                                               "DC 0.3"), "VIN")
        with self.assertRaises(deck_times.DeckError):
            deck_times.first_step(text.replace("{vend}", "{vstart}"), "VIN")
        with self.assertRaises(deck_times.DeckError):
            deck_times.tran_window(text.replace("tran 5n 50u 25u 5n", "tran 5n 50u 25u 5n\n"
                                                "tran 5n 60u"))
        with self.assertRaises(deck_times.DeckError):
            deck_times.tran_window(text.replace("tran 5n 50u 25u 5n", "op"))


if __name__ == "__main__":
    unittest.main()
