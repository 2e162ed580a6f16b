"""Overshoot of a small step, from a wrdata file of the input source and the output."""

import sys

import wrdata
from sigtools import analyse_step, read_step


def overshoot(t, vin, vout, tol=None):
    """(overshoot in %, time of the peak or None, Step); raises MeasureError."""
    s = analyse_step(t, vin, vout, tol=tol)
    # The peak is the largest sample, not interpolated, so it can read low by the curvature over
    # one time step and the decks keep the step fine around it.
    peak, t_peak = 0.0, None
    for k in range(len(t)):
        if t[k] < s.t0:
            continue
        excursion = s.direction * (vout[k] - s.final)
        if excursion > peak:
            peak, t_peak = excursion, t[k]
    return 100.0 * peak / abs(s.step), t_peak, s


def measure(argv):
    t, vin, vout, tol = read_step(argv, __doc__,
                                  "band for the end-of-record check, volts (default 1%% of the step)")
    pct, t_peak, s = overshoot(t, vin, vout, tol=tol)
    kind = "rising" if s.direction > 0 else "falling"
    where = (f"peak at {t_peak * 1e6:.6g} us" if t_peak is not None
             else "the output never passes its final value")
    return [
        f"# {kind} step {s.vin0:.6g} -> {s.vin1:.6g} V at t0 = {s.t0 * 1e6:.6g} us; "
        f"final {s.final:.6g} V; {where}",
        wrdata.figure("overshoot_pct", pct),
        wrdata.figure("direction", s.direction),
    ]


if __name__ == "__main__":
    sys.exit(wrdata.main(measure))
