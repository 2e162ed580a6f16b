#!/usr/bin/env python3
"""The model's long runs, too long for the transistors: a frame of eight 10-bit ramps with
resets, and one 14-bit ramp, on one parameter set.

Usage: python3 model/long_runs.py --params FILE --out DIR

Writes DIR/frame.dat, DIR/ramp14.dat and DIR/results.md. Each ramp of the frame is measured by
ramp_inl.py's code (window 0.2 to 0.45 V) and each reset by settle.py's code (1% of the reset's
step, from its 50% crossing to the start of the next ramp). The 14-bit ramp is measured over the
same window and over the whole output range, whose levels are taken 0.1 mV inside 0.15 and 0.5 V
because ramp_inl.py refuses an input that starts on a window level. The results file lists every
row, a failed run or measurement too, and the exit status is 1 when any row failed or missed.
"""

import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
sys.path.insert(0, HERE)

import wrdata  # noqa: E402
from ramp_inl import ramp_linearity  # noqa: E402
from run_model import ModelError, run  # noqa: E402
from settle import settle_time  # noqa: E402
from sigtools import crossings  # noqa: E402

RAMPS = 8
WINDOW = (0.2, 0.45)
WHOLE = (0.1501, 0.4999)
INL_LIMIT_MV = 0.35


class Row:
    """One line of the results table; value None when the figure could not be made."""

    def __init__(self, run_name, figure, value=None, unit="", limit=None, error=None):
        self.run = run_name
        self.figure = figure
        self.value = value
        self.unit = unit
        self.limit = limit
        self.error = error

    @property
    def result(self):
        if self.value is None:
            return "failed"
        if self.limit is None:
            return "no limit"
        return "met" if self.value <= self.limit else "missed"


# FRAME
def split_frame(t, vin, ramps=RAMPS):
    """[(ramp_first, ramp_last, reset_first, reset_last)] sample indices, one a ramp.

    A reset runs from the ramp's last sample at the top to the last sample at the bottom before
    the next ramp (or the record's end). A ramp runs from the previous reset's last sample (or
    the record's start) to the sample after its own reset's 50% crossing.
    """
    low, high = min(vin), max(vin)
    span = high - low
    if span < 0.1:
        raise wrdata.MeasureError(f"the input spans only {span * 1e3:.4g} mV: no ramps")
    near = 1e-6 * span
    edges = crossings(t, vin, (low + high) / 2)
    ups = [c for c in edges if c[1] > 0]
    downs = [c for c in edges if c[1] < 0]
    if len(ups) != ramps or len(downs) != ramps:
        raise wrdata.MeasureError(
            f"the frame holds {len(ups)} rising and {len(downs)} falling passages of the "
            f"input's midpoint, {ramps} of each expected")
    for k in range(ramps):
        if not ups[k][0] < downs[k][0] or (k + 1 < ramps and not downs[k][0] < ups[k + 1][0]):
            raise wrdata.MeasureError(f"ramp {k + 1} and its reset are out of order")
    slices = []
    ramp_first = 0
    for k in range(ramps):
        top = [i for i in range(ups[k][2], downs[k][2] + 1) if vin[i] >= high - near]
        if not top:
            raise wrdata.MeasureError(f"ramp {k + 1} never reaches the top, {high:.6g} V")
        end = ups[k + 1][2] if k + 1 < ramps else len(t) - 1
        bottom = [i for i in range(downs[k][2] + 1, end + 1) if vin[i] <= low + near]
        if not bottom:
            raise wrdata.MeasureError(f"reset {k + 1} never reaches the bottom, {low:.6g} V")
        slices.append((ramp_first, downs[k][2] + 1, top[-1], bottom[-1]))
        ramp_first = bottom[-1]
    return slices


def measure_frame(table, run_name="frame"):
    t, vin, vout = table.scale, table.real("v(insrc)"), table.real("v(out)")
    try:
        slices = split_frame(t, vin)
    except wrdata.MeasureError as exc:
        return [Row(run_name, "split into ramps and resets", error=str(exc))]
    inl_rows, settle_rows = [], []
    for k, (a, b, c, d) in enumerate(slices, start=1):
        figure = f"ramp {k}: INL, {WINDOW[0]} to {WINDOW[1]} V"
        try:
            r = ramp_linearity(t[a:b + 1], vin[a:b + 1], vout[a:b + 1], lo=WINDOW[0],
                               hi=WINDOW[1])
            inl_rows.append(Row(run_name, figure, r["inl"] * 1e3, "mV", INL_LIMIT_MV))
        except wrdata.MeasureError as exc:
            inl_rows.append(Row(run_name, figure, None, "mV", INL_LIMIT_MV, str(exc)))
        figure = f"reset {k}: 1% settling"
        try:
            ts, _ = settle_time(t[c:d + 1], vin[c:d + 1], vout[c:d + 1])
            settle_rows.append(Row(run_name, figure, ts * 1e6, "us"))
        except wrdata.MeasureError as exc:
            settle_rows.append(Row(run_name, figure, None, "us", error=str(exc)))
    rows = inl_rows + settle_rows
    rows.append(worst(run_name, "worst ramp INL", inl_rows, "mV", INL_LIMIT_MV))
    rows.append(worst(run_name, "slowest reset settling", settle_rows, "us"))
    return rows


def worst(run_name, figure, rows, unit, limit=None):
    failed = [r.figure for r in rows if r.value is None]
    if failed:
        return Row(run_name, figure, None, unit, limit, f"no figure for {', '.join(failed)}")
    top = max(rows, key=lambda r: r.value)
    return Row(run_name, f"{figure} ({top.figure.split(':')[0]})", top.value, unit, limit)


# 14-BIT RAMP
def measure_ramp14(table, run_name="ramp14"):
    t, vin, vout = table.scale, table.real("v(insrc)"), table.real("v(out)")
    rows = []
    for (lo, hi), limit, label in ((WINDOW, INL_LIMIT_MV, ""),
                                   (WHOLE, None, " (whole range, 0.1 mV inside 0.15 and 0.5 V)")):
        figure = f"INL, {lo} to {hi} V{label}"
        try:
            r = ramp_linearity(t, vin, vout, lo=lo, hi=hi)
            rows.append(Row(run_name, figure, r["inl"] * 1e3, "mV", limit))
        except wrdata.MeasureError as exc:
            rows.append(Row(run_name, figure, None, "mV", limit, str(exc)))
    return rows


# RESULTS
def summary(error):
    """One line of an error for a table cell: the model's FATAL line when there is one."""
    lines = [line.strip() for line in str(error).splitlines() if line.strip()]
    fatal = [line for line in lines if line.startswith("FATAL")]
    return (fatal or lines or ["unknown error"])[0].replace("|", "/")


def table_lines(rows):
    lines = ["| run | figure | value | limit | result |", "|---|---|---|---|---|"]
    for r in rows:
        if r.value is None:
            value = f"no figure: {summary(r.error)}"
        else:
            value = f"{r.value:.4g} {r.unit}"
        limit = f"max {r.limit:g} {r.unit}" if r.limit is not None else "none given"
        lines.append(f"| {r.run} | {r.figure} | {value} | {limit} | {r.result} |")
    return lines


def write_results(path, params, values, rows):
    described = (f"corner {values.get('corner', 'unknown')}, cload_f "
                 f"{values.get('cload_f', 'unknown')} F") if values else "not read by the model"
    text = [
        "# flaramp model: long runs",
        "",
        f"Every figure below comes from the real-number model (model/flaramp.sv in Icarus "
        f"Verilog, 1 ns steps), not from the transistors, on the parameter set {params} "
        f"({described}).",
        "The frame holds eight ramps from 0.15 to 0.5 V in 10.24 us, each followed by a 10 ns "
        "reset edge and 5 us at 0.15 V. The 14-bit ramp runs from 0.15 to 0.5 V in 163.84 us. "
        f"The specification's {INL_LIMIT_MV:g} mV limit belongs to the 10-bit ramp's INL from "
        "0.2 to 0.45 V, and the 14-bit ramp is held to it over the same window. The whole-range "
        "window starts and ends 0.1 mV inside 0.15 and 0.5 V, because the INL measurement "
        "refuses an input that starts on a window level.",
        "",
        "The model is linear between its slew and clamp limits, so its INL is the ramp's lag "
        "still settling inside the window, and the transistors' gain that varies with the "
        "output level is not in it.",
        "",
        *table_lines(rows),
        "",
    ]
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(text))


def main(argv):
    parser = argparse.ArgumentParser(description="the flaramp model's long runs")
    parser.add_argument("--params", required=True, help="parameter file (1 nF, typical)")
    parser.add_argument("--out", required=True, help="output folder")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)

    rows, values = [], {}
    for stimulus, measure in (("frame", measure_frame), ("ramp14", measure_ramp14)):
        try:
            table, values = run(args.params, stimulus, os.path.join(args.out, stimulus + ".dat"))
        except (ModelError, wrdata.WrDataError) as exc:
            rows.append(Row(stimulus, "model run", error=str(exc)))
            print(f"error: {stimulus}: {exc}", file=sys.stderr)
            continue
        rows += measure(table, stimulus)

    results = os.path.join(args.out, "results.md")
    write_results(results, args.params, values, rows)
    print("\n".join(table_lines(rows)))
    bad = [r for r in rows if r.result in ("failed", "missed")]
    if bad:
        print(f"error: {len(bad)} rows failed or missed, see {results}", file=sys.stderr)
        return 1
    print(f"# results in {results}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
