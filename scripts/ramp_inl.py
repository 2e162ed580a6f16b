"""Linearity of the buffered ramp against its best straight line in time."""

import argparse
import bisect
import sys

import wrdata
from sigtools import crossings, interp


def find_window(t, vin, lo, hi):
    """(t_start, t_end, direction) of the input's passage through [lo, hi]."""
    if not lo < hi:
        raise wrdata.MeasureError(f"window needs lo < hi, got {lo} and {hi}")
    first = []
    for level in (lo, hi):
        found = crossings(t, vin, level)
        if found:
            first.append((found[0][0], level, found[0][1]))
    if not first:
        raise wrdata.MeasureError(
            f"the input never crosses {lo} V or {hi} V (it spans "
            f"{min(vin):.6g} to {max(vin):.6g} V)")
    t_start, level, direction = min(first)
    if (level == lo) != (direction > 0):
        raise wrdata.MeasureError(
            f"the input starts inside the window (first crossing: {level} V going "
            f"{'up' if direction > 0 else 'down'}): it must sweep the whole window")
    other = hi if level == lo else lo
    later = [c for c in crossings(t, vin, other) if c[0] > t_start]
    if not later:
        raise wrdata.MeasureError(f"the input never reaches {other} V after {level} V")
    t_end = later[0][0]
    if later[0][1] != direction:
        raise wrdata.MeasureError("internal: window crossings in opposite directions")
    k0 = bisect.bisect_right(t, t_start)
    k1 = bisect.bisect_left(t, t_end)
    span = abs(hi - lo)
    for k in range(k0, k1 - 1):
        if direction * (vin[k + 1] - vin[k]) < -1e-6 * span:
            raise wrdata.MeasureError(
                f"the input turns back inside the window at {t[k] * 1e6:.6g} us")
    return t_start, t_end, direction


def fit_line(xs, ys):
    """Least-squares (intercept, slope) of ys against xs."""
    n = len(xs)
    mx = sum(xs) / n
    my = sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise wrdata.MeasureError("internal: degenerate fit")
    sxy = sum((x - mx) * (y - my) for x, y in zip(xs, ys))
    slope = sxy / sxx
    return my - slope * mx, slope


def ramp_linearity(t, vin, vout, lo=0.2, hi=0.45, points=2000):
    """dict with inl (V), gain_err (fraction), lag (V), window; raises MeasureError."""
    if points < 10:
        raise wrdata.MeasureError(f"--points must be at least 10, got {points}")
    t_start, t_end, direction = find_window(t, vin, lo, hi)
    inside = [k for k in range(len(t)) if t_start <= t[k] <= t_end]
    if len(inside) < 10:
        raise wrdata.MeasureError(
            f"only {len(inside)} simulated samples inside the window: refine the time step")
    # ngspice's time steps are uneven and a fit on them would weigh the dense parts more, so the
    # output is resampled onto a uniform grid. Time starts at the window for a well-conditioned
    # fit.
    grid = [t_start + (t_end - t_start) * j / points for j in range(points + 1)]
    xs = [g - t_start for g in grid]
    out = [interp(t, vout, g) for g in grid]
    inp = [interp(t, vin, g) for g in grid]
    a, b = fit_line(xs, out)
    a_in, b_in = fit_line(xs, inp)
    dev = [abs(y - (a + b * x)) for x, y in zip(xs, out)]
    dev += [abs(vout[k] - (a + b * (t[k] - t_start))) for k in inside]
    inl = max(dev)
    in_dev = max(abs(y - (a_in + b_in * x)) for x, y in zip(xs, inp))
    lag = sum(o - i for o, i in zip(out, inp)) / len(out)
    return {"inl": inl, "gain_err": b / b_in - 1.0, "lag": lag, "t_start": t_start,
            "t_end": t_end, "direction": direction, "slope_in": b_in, "in_dev": in_dev,
            "samples": len(inside)}


def measure(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/ramp.dat)")
    parser.add_argument("--in", dest="vin", default="v(insrc)", help="ideal ramp vector")
    parser.add_argument("--out", dest="vout", default="v(out)", help="output vector")
    parser.add_argument("--lo", type=float, default=0.2, help="window's low level, V")
    parser.add_argument("--hi", type=float, default=0.45, help="window's high level, V")
    parser.add_argument("--points", type=int, default=2000, help="intervals of the uniform grid")
    args = parser.parse_args(argv)
    path = wrdata.data_path(args.file, "ramp.dat")
    table = wrdata.read(path, min_points=20, allow_equal_scale=True)
    r = ramp_linearity(table.scale, table.real(args.vin), table.real(args.vout),
                       lo=args.lo, hi=args.hi, points=args.points)
    kind = "rising" if r["direction"] > 0 else "falling"
    return [
        f"# {kind} ramp, window {args.lo}..{args.hi} V from {r['t_start'] * 1e6:.6g} to "
        f"{r['t_end'] * 1e6:.6g} us ({r['samples']} samples), input slope "
        f"{r['slope_in'] * 1e-6:.6g} V/us; the input's own deviation from its line "
        f"{r['in_dev'] * 1e3:.4g} mV",
        wrdata.figure("inl_mv", r["inl"] * 1e3),
        wrdata.figure("gain_err_pct", r["gain_err"] * 100),
        wrdata.figure("lag_mv", r["lag"] * 1e3),
    ]


if __name__ == "__main__":
    sys.exit(wrdata.main(measure))
