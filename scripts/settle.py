"""Settling time of a step, from a wrdata file of the input source and the output."""

import sys

import wrdata
from sigtools import analyse_step, read_step


def settle_time(t, vin, vout, tol=None):
    """(t_settle in s, Step) for one step record; raises MeasureError."""
    s = analyse_step(t, vin, vout, tol=tol)
    last = None
    for k in range(len(t) - 1, -1, -1):
        if abs(vout[k] - s.final) > s.tol:
            last = k
            break
    if last is None:
        raise wrdata.MeasureError("the output never leaves final +- tol: no step at the output")
    if last == len(t) - 1:
        raise wrdata.MeasureError("the output is outside final +- tol at the end of the record")
    edge = s.final + (s.tol if vout[last] > s.final else -s.tol)
    y0, y1 = vout[last], vout[last + 1]
    t_cross = t[last] + (edge - y0) / (y1 - y0) * (t[last + 1] - t[last])
    if t_cross < s.t0:
        raise wrdata.MeasureError(
            f"the output was within tol of its final value before the input's 50% crossing "
            f"({t_cross * 1e6:.6g} us < {s.t0 * 1e6:.6g} us): not a settling record")
    return t_cross - s.t0, s


def measure(argv):
    t, vin, vout, tol = read_step(argv, __doc__,
                                  "settling band in volts (default 1%% of the input's step)")
    ts, s = settle_time(t, vin, vout, tol=tol)
    kind = "rising" if s.direction > 0 else "falling"
    return [
        f"# {kind} step {s.vin0:.6g} -> {s.vin1:.6g} V at t0 = {s.t0 * 1e6:.6g} us; "
        f"tol {s.tol * 1e3:.4g} mV about the final {s.final:.6g} V",
        wrdata.figure("t_settle_us", ts * 1e6),
        wrdata.figure("direction", s.direction),
    ]


if __name__ == "__main__":
    sys.exit(wrdata.main(measure))
