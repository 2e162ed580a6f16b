"""Time from the supply (or EN) at 90% to the output within its band for good."""

import argparse
import bisect
import sys

import wrdata
from sigtools import crossings, tail_start


def ready_time(t, vdd, vout, target=0.3, tol_pct=1.0, hold_pct=5.0):
    """dict with t_ready (s, may be negative: ready before t90), t90, t_in; raises MeasureError."""
    if not target > 0 or not tol_pct > 0 or not 0 <= hold_pct < 100:
        raise wrdata.MeasureError("target and tol-pct must be positive, hold-pct in [0, 100)")
    vdd_final = vdd[-1]
    if not vdd_final > 0:
        raise wrdata.MeasureError(f"the supply ends at {vdd_final:.6g} V: no supply")
    level = 0.9 * vdd_final
    if vdd[0] >= level:
        raise wrdata.MeasureError(
            f"the supply starts at {vdd[0]:.6g} V, already at 90% of {vdd_final:.6g} V: "
            f"no supply ramp in the record")
    up = [c for c in crossings(t, vdd, level) if c[1] > 0]
    t90 = up[0][0]
    tol = target * tol_pct / 100
    if abs(vout[-1] - target) > tol:
        raise wrdata.MeasureError(
            f"the output ends at {vout[-1]:.6g} V, outside {target:.6g} V +- {tol * 1e3:.4g} mV: "
            f"it never gets there")
    last = None
    for k in range(len(t) - 1, -1, -1):
        if abs(vout[k] - target) > tol:
            last = k
            break
    if last is None:
        t_in = t[0]
    else:
        edge = target + (tol if vout[last] > target else -tol)
        y0, y1 = vout[last], vout[last + 1]
        t_in = t[last] + (edge - y0) / (y1 - y0) * (t[last + 1] - t[last])
    # The record must show that the output stays in the band.
    t_hold = tail_start(t, hold_pct / 100)
    if t_in > t_hold:
        raise wrdata.MeasureError(
            f"the output enters the band at {t_in * 1e6:.6g} us, within the last {hold_pct:.3g}% "
            f"of the record: extend the record to show that it stays")
    return {"t_ready": t_in - t90, "t90": t90, "t_in": t_in, "vdd_final": vdd_final,
            "tol": tol, "always_in": last is None}


def measure(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/startup.dat)")
    parser.add_argument("--vdd", default="v(vdd)", help="supply vector")
    parser.add_argument("--out", dest="vout", default="v(out)", help="output vector")
    parser.add_argument("--target", type=float, default=0.3, help="target output, V")
    parser.add_argument("--tol-pct", type=float, default=1.0, help="band, %% of the target")
    parser.add_argument("--hold-pct", type=float, default=5.0,
                        help="the output must stay in the band for this last %% of the record")
    args = parser.parse_args(argv)
    path = wrdata.data_path(args.file, "startup.dat")
    table = wrdata.read(path, min_points=20, allow_equal_scale=True)
    r = ready_time(table.scale, table.real(args.vdd), table.real(args.vout),
                   target=args.target, tol_pct=args.tol_pct, hold_pct=args.hold_pct)
    lines = [f"# VDD at 90% of {r['vdd_final']:.6g} V at {r['t90'] * 1e6:.6g} us; output within "
             f"{r['tol'] * 1e3:.4g} mV of {args.target:.6g} V from {r['t_in'] * 1e6:.6g} us"
             + (" (the whole record)" if r["always_in"] else "")]
    # A negative figure would meet the row's max by its sign alone, so an output that is ready
    # before the supply reaches 90% prints 0 with a note.
    t_ready = r["t_ready"]
    if t_ready < 0:
        lines.append(f"# output ready {-t_ready * 1e6:.6g} us before VDD reached 90%: printed as 0")
        t_ready = 0.0
    lines.append(wrdata.figure("t_ready_us", t_ready * 1e6))
    return lines


if __name__ == "__main__":
    sys.exit(wrdata.main(measure))
