"""Numeric helpers and the step record that the measurement scripts share."""

import argparse
import bisect

import wrdata
from wrdata import MeasureError


def interp(xs, ys, x):
    """ys at x by linear interpolation; xs non-decreasing, x within [xs[0], xs[-1]]."""
    if x < xs[0] or x > xs[-1]:
        raise MeasureError(f"internal: {x:.6g} outside [{xs[0]:.6g}, {xs[-1]:.6g}]")
    k = bisect.bisect_right(xs, x)
    if k >= len(xs):
        return ys[-1]
    if k == 0:
        return ys[0]
    x0, x1 = xs[k - 1], xs[k]
    if x1 == x0:
        return ys[k]
    return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - x0) / (x1 - x0)


def crossings(xs, ys, level):
    """Crossings of `level` by ys(xs): a list of (x, direction, k), direction +1 up, -1 down.

    A sample equal to the level counts as above it. The crossing lies between samples k and k+1
    and is interpolated linearly there.
    """
    result = []
    for k in range(len(xs) - 1):
        above0 = ys[k] >= level
        above1 = ys[k + 1] >= level
        if above0 == above1:
            continue
        y0, y1 = ys[k], ys[k + 1]
        frac = (level - y0) / (y1 - y0)
        x = xs[k] + frac * (xs[k + 1] - xs[k])
        result.append((x, 1 if above1 else -1, k))
    return result


class Step:
    """What analyse_step found; times in seconds, voltages in volts."""

    def __init__(self, **fields):
        self.__dict__.update(fields)


def tail_start(t, fraction):
    """The time from which the last `fraction` of the record runs."""
    return t[-1] - fraction * (t[-1] - t[0])


def analyse_step(t, vin, vout, tol=None, min_step=1e-4, tail=0.05):
    """A step record read as settle.py and overshoot.py measure it; MeasureError if it is none.

    The step is the input's change from its first to its last sample, t0 its one crossing of the
    50% level, and tol 1% of the step unless given. The output's final value is its last sample,
    and over the record's last 5% the output and the input must move less than tol/4. The output
    must follow the step by at least half of it, since these are buffers and anything else is a
    wrong vector or a dead circuit."""
    if not (len(t) == len(vin) == len(vout)):
        raise MeasureError("internal: vectors of unequal length")
    if t[-1] <= t[0]:
        raise MeasureError("record has no duration")
    vin0, vin1 = vin[0], vin[-1]
    step = vin1 - vin0
    if abs(step) < min_step:
        raise MeasureError(
            f"no step: the input goes from {vin0:.6g} V to {vin1:.6g} V "
            f"(less than {min_step:.3g} V)")
    direction = 1 if step > 0 else -1
    if tol is None:
        tol = 0.01 * abs(step)
    if not tol > 0:
        raise MeasureError(f"tolerance must be positive, got {tol!r}")
    mid = vin0 + step / 2
    found = crossings(t, vin, mid)
    if len(found) != 1:
        raise MeasureError(
            f"the input crosses its 50% level ({mid:.6g} V) {len(found)} times; one step expected")
    t0, crossing_dir, _ = found[0]
    if crossing_dir != direction:
        raise MeasureError("internal: 50% crossing against the step's direction")
    t_tail = tail_start(t, tail)
    if t0 >= t_tail:
        raise MeasureError(
            f"the step (t0 = {t0 * 1e6:.6g} us) lies in the last {tail * 100:.3g}% of the "
            f"record (from {t_tail * 1e6:.6g} us): the record ends too soon")
    k_tail = bisect.bisect_left(t, t_tail)
    out_tail = vout[k_tail:]
    in_tail = vin[k_tail:]
    if len(out_tail) < 2:
        raise MeasureError("fewer than two samples in the last part of the record")
    out_move = max(out_tail) - min(out_tail)
    if out_move >= tol / 4:
        raise MeasureError(
            f"not settled: the output moves {out_move * 1e3:.4g} mV in the last "
            f"{tail * 100:.3g}% of the record (limit tol/4 = {tol / 4 * 1e3:.4g} mV)")
    in_move = max(in_tail) - min(in_tail)
    if in_move >= tol / 4:
        raise MeasureError(
            f"the input still moves {in_move * 1e3:.4g} mV in the last {tail * 100:.3g}% "
            f"of the record")
    final = vout[-1]
    # The output just before the input left its initial value.
    k_pre = 0
    for k in range(len(t)):
        if t[k] >= t0:
            break
        if abs(vin[k] - vin0) <= 0.01 * abs(step):
            k_pre = k
    out_pre = vout[k_pre]
    moved = (final - out_pre) * direction
    if moved < 0.5 * abs(step):
        raise MeasureError(
            f"the output does not follow the step: it goes from {out_pre:.6g} V to "
            f"{final:.6g} V while the input goes from {vin0:.6g} V to {vin1:.6g} V")
    return Step(t0=t0, vin0=vin0, vin1=vin1, step=step, direction=direction, tol=tol,
                final=final, out_pre=out_pre, t_tail=t_tail)


def read_step(argv, description, tol_help):
    """The command line that settle.py and overshoot.py share: (t, vin, vout, tol)."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/step.dat)")
    parser.add_argument("--in", dest="vin", default="v(insrc)", help="input vector")
    parser.add_argument("--out", dest="vout", default="v(out)", help="output vector")
    parser.add_argument("--tol", type=float, default=None, help=tol_help)
    args = parser.parse_args(argv)
    table = wrdata.read(wrdata.data_path(args.file, "step.dat"), min_points=20,
                        allow_equal_scale=True)
    return table.scale, table.real(args.vin), table.real(args.vout), args.tol
