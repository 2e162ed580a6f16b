"""Slew rate each way and the output's reach, from the slew bench's four input edges."""

import argparse
import bisect
import sys

import wrdata
from sigtools import crossings, interp

EDGE_V = 0.01  # an input change larger than this between two samples is an edge
FLAT_V = 1e-6  # the edge runs on while the input moves more than this a sample
SETTLED_V = 1e-3  # a step's last 5% must move less than this
PEAK_WINDOW = 100e-9  # the steepest slope is taken over this span


def edges(t, vin):
    """[(t_start, v_before, v_after)] of the input's steps."""
    found = []
    k = 0
    while k < len(t) - 1:
        if abs(vin[k + 1] - vin[k]) > EDGE_V:
            start = k
            while start > 0 and abs(vin[start] - vin[start - 1]) > FLAT_V:
                start -= 1
            k += 1
            while k < len(t) - 1 and abs(vin[k + 1] - vin[k]) > FLAT_V:
                k += 1
            found.append((t[start], vin[start], vin[k]))
        k += 1
    return found


def settled(t, vout, t_from, t_to, what):
    """The mean output over the last 5% of [t_from, t_to]; it must be still."""
    k0 = bisect.bisect_left(t, t_to - 0.05 * (t_to - t_from))
    k1 = bisect.bisect_right(t, t_to)
    tail = vout[k0:k1]
    if len(tail) < 2:
        raise wrdata.MeasureError(f"fewer than two samples at the end of the {what}")
    if max(tail) - min(tail) >= SETTLED_V:
        raise wrdata.MeasureError(
            f"the output still moves {(max(tail) - min(tail)) * 1e3:.4g} mV at the end of the "
            f"{what}: not settled")
    return sum(tail) / len(tail)


def transition(t, vout, t_edge, t_next, what):
    """(mean 20-80% slope, steepest slope) of the output after an edge, in V/s."""
    v0 = interp(t, vout, t_edge)
    v1 = settled(t, vout, t_edge, t_next, what)
    if abs(v1 - v0) < 10 * EDGE_V:
        raise wrdata.MeasureError(f"the output does not follow the {what}: {v0:.6g} -> {v1:.6g} V")
    sign = 1 if v1 > v0 else -1
    k0 = bisect.bisect_left(t, t_edge)
    k1 = bisect.bisect_right(t, t_next)
    ts, vs = t[k0:k1], vout[k0:k1]
    times = []
    for fraction in (0.2, 0.8):
        found = [c for c in crossings(ts, vs, v0 + fraction * (v1 - v0)) if c[1] == sign]
        if not found:
            raise wrdata.MeasureError(f"the output never crosses {fraction:.0%} of the {what}")
        times.append(found[0][0])
    if times[1] <= times[0]:
        raise wrdata.MeasureError(f"internal: 80% before 20% in the {what}")
    mean = 0.6 * abs(v1 - v0) / (times[1] - times[0])
    peak = 0.0
    for k in range(len(ts)):
        j = bisect.bisect_left(ts, ts[k] + PEAK_WINDOW)
        if j >= len(ts):
            break
        peak = max(peak, sign * (vs[j] - vs[k]) / (ts[j] - ts[k]))
    return mean, peak


def measure(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/slew.dat)")
    parser.add_argument("--in", dest="vin", default="v(insrc)", help="input source's vector")
    parser.add_argument("--out", dest="vout", default="v(out)", help="output vector")
    args = parser.parse_args(argv)
    table = wrdata.read(wrdata.data_path(args.file, "slew.dat"), min_points=50)
    t, vin, vout = table.scale, table.real(args.vin), table.real(args.vout)

    found = edges(t, vin)
    if len(found) != 4:
        raise wrdata.MeasureError(f"the input makes {len(found)} edges; four expected")
    (t_up, low, high), (t_down, high2, low2), (t_top, _, top), (t_bottom, _, bottom) = found
    if not (high > low and abs(high2 - high) < EDGE_V and abs(low2 - low) < EDGE_V):
        raise wrdata.MeasureError("the first two edges must step up and back down between two levels")
    if not (top > high and bottom < low):
        raise wrdata.MeasureError("the third edge must rise above the step and the fourth fall below it")

    rise, rise_peak = transition(t, vout, t_up, t_down, "rising step")
    fall, fall_peak = transition(t, vout, t_down, t_top, "falling step")
    vmax = interp(t, vout, t_bottom - 0.01 * (t_bottom - t_top))
    vmin = vout[-1]
    return [
        f"# steps {low:.4g} <-> {high:.4g} V at {t_up * 1e6:.5g} and {t_down * 1e6:.5g} us; "
        f"input to {top:.4g} V and {bottom:.4g} V",
        wrdata.figure("sr_rise_v_per_us", rise / 1e6),
        wrdata.figure("sr_fall_v_per_us", fall / 1e6),
        wrdata.figure("sr_rise_peak_v_per_us", rise_peak / 1e6),
        wrdata.figure("sr_fall_peak_v_per_us", fall_peak / 1e6),
        wrdata.figure("vout_max_v", vmax),
        wrdata.figure("vout_min_v", vmin),
    ]


if __name__ == "__main__":
    sys.exit(wrdata.main(measure))
