#!/usr/bin/env python3
"""The datasheet's plots, from the sign-off and datasheet runs."""

import argparse
import math
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet_table as tables  # noqa: E402
import deck_times  # noqa: E402
import loopgain  # noqa: E402
import psrr  # noqa: E402
import wrdata  # noqa: E402
from ramp_inl import find_window, fit_line  # noqa: E402
from sigtools import interp  # noqa: E402

SIZE = (6.4, 4.0)  # inches at 100 dpi: 640 x 400 pixels
DPI = 100
LOADS = (("150p", "0.15 nF"), ("1n", "1 nF"), ("1.5n", "1.5 nF"))
CORNERS = tables.CORNERS
COLOURS = {"150p": "tab:blue", "1n": "tab:green", "1.5n": "tab:red",
           "tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}


class PlotError(Exception):
    """The data for a plot is missing or unusable."""


# SOURCES

class Sources:
    def __init__(self, full, datasheet):
        self.full = Path(full)
        self.datasheet = Path(datasheet)
        self._full_label = None

    def full_point(self, bench, point):
        folder = self.full / "spec" / bench / point
        if not folder.is_dir():
            raise PlotError(f"{folder}: no such run in the full sign-off run")
        return folder

    def full_label(self):
        if self._full_label is None:
            record = tables.describe_signoff_run(self.full, "signoff run signoff/flaramp.toml")
            self._full_label = f"extracted layout; full sign-off run, {record['commit']}"
        return self._full_label

    def full_values(self):
        return tables.read_values(self.full / "spec" / "values.csv")

    def run(self, name):
        record = tables.describe_datasheet_run(self.datasheet, name, self.full)
        if record is None:
            raise PlotError(f"datasheet run {name} not made (scripts/datasheet_runs.sh {name})")
        if record["failed"]:
            raise PlotError(f"datasheet run {name} failed: {record['result']}")
        return record

    def run_label(self, name, view="extracted layout"):
        record = self.run(name)
        netlist = "" if record["netlist"] == "the full run's" else f", netlist {record['netlist']}"
        return (f"{view}; datasheet run {name}, commit {record['commit']}, tree "
                f"{record['tree']}{netlist}")

    def run_values(self, name):
        self.run(name)
        return tables.read_values(self.datasheet / name / "spec" / "values.csv")

    def run_point(self, name, bench, point):
        self.run(name)
        folder = self.datasheet / name / "spec" / bench / point
        if not folder.is_dir():
            raise PlotError(f"{folder}: no such point in datasheet run {name}")
        return folder


def one_value(entries, row, corner, **conditions):
    found = [e["value"] for e in entries if e["row"] == row
             and tables.matches(e, corner, **conditions)]
    if len(found) != 1:
        raise PlotError(f"{len(found)} values of row {row} at {corner} {conditions}, not one")
    return found[0]


# FIGURES

def new_figure(title, label, rows=1, columns=1, sharex=False):
    fig, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, sharex=sharex,
                             squeeze=False)
    fig.suptitle(title, fontsize=10, y=0.985)
    fig.text(0.5, 0.935, label, ha="center", va="top", fontsize=7, color="0.3")
    fig.top_of_axes = 0.92 - 0.03 * label.count("\n")
    return fig, axes


def save(fig, path):
    fig.tight_layout(rect=(0, 0, 1, fig.top_of_axes))
    fig.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(fig)


def style(axis):
    axis.grid(True, which="major", color="0.85", linewidth=0.6)
    axis.tick_params(labelsize=7)
    axis.xaxis.label.set_size(8)
    axis.yaxis.label.set_size(8)


def plot_loop_gain(sources, out):
    fig, axes = new_figure("Loop gain T at tt, 0.3 V output", sources.full_label(), rows=2,
                           sharex=True)
    magnitude, phase = axes[0][0], axes[1][0]
    for cload, words in LOADS:
        folder = sources.full_point("loop", f"tt_cload_{cload}_vout_0.3")
        freq, tvals = loopgain.read_tian(str(folder / "tian.dat"))
        found = loopgain.margins(freq, tvals)
        keep = [k for k, f in enumerate(freq) if 1.0 <= f <= 1e9]
        f = [freq[k] for k in keep]
        magnitude.semilogx(f, [20 * math.log10(abs(tvals[k])) for k in keep],
                           color=COLOURS[cload], linewidth=1.2,
                           label=f"{words}: UGF {found['ugf_mhz']:.3g} MHz, "
                                 f"PM {found['pm_deg']:.3g} deg")
        unwrapped = loopgain.unwrap_deg(tvals)
        phase.semilogx(f, [unwrapped[k] for k in keep], color=COLOURS[cload], linewidth=1.2)
    magnitude.axhline(0, color="0.4", linewidth=0.8)
    phase.axhline(-180, color="0.4", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_ylim(-80, 100)
    phase.set_ylabel("phase of T (deg)")
    phase.set_ylim(-300, 20)
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=7, loc="lower left")
    for axis in (magnitude, phase):
        style(axis)
    save(fig, out / "loop_gain.png")


def step_axis(folder, scale, vin):
    """A settle run's time axis from the step of its own deck (run.sp), and its saved window."""
    try:
        text = (Path(folder) / "run.sp").read_text(encoding="utf-8", errors="replace")
        return deck_times.time_from_step(text, "VIN", scale, vin)
    except OSError as err:
        raise PlotError(f"{folder}/run.sp: can't read the run's deck: {err.strerror}") from None
    except deck_times.DeckError as err:
        raise PlotError(f"{folder}/run.sp: {err}") from None


def plot_steps(sources, out):
    fig, axes = new_figure("300 mV step into 0.15 and 1.5 nF at tt (rows own_r4, own_r5)",
                           sources.full_label(), columns=2)
    for axis, (vstart, vend, words) in zip(axes[0], (("0.175", "0.475", "rising"),
                                                     ("0.475", "0.175", "falling"))):
        for cload, load in (("150p", "0.15 nF"), ("1.5n", "1.5 nF")):
            folder = sources.full_point("settle", f"tt_cload_{cload}_vend_{vend}_vstart_{vstart}")
            table = wrdata.read(str(folder / "step.dat"), min_points=20, allow_equal_scale=True)
            vin = table.real("v(insrc)")
            t, window = step_axis(folder, table.scale, vin)
            axis.plot(t, table.real("v(out)"), color=COLOURS[cload], linewidth=1.2, label=load)
            if cload == "150p":
                axis.plot(t, vin, color="0.5", linewidth=0.8, linestyle="--",
                          label="input source")
        axis.set_xlim(*window)
        axis.set_title(words, fontsize=8)
        axis.set_xlabel("time from the step (us)")
        axis.set_ylabel("OUT (V)")
        axis.legend(fontsize=7, loc="center right")
        style(axis)
    save(fig, out / "steps.png")


def ramp_deviation(path):
    """(input volts, deviation in mV) over the ramp's window, as scripts/ramp_inl.py fits it."""
    table = wrdata.read(str(path), min_points=20, allow_equal_scale=True)
    t, vin, vout = table.scale, table.real("v(insrc)"), table.real("v(out)")
    start, end, _ = find_window(t, vin, 0.2, 0.45)
    grid = [start + (end - start) * j / 2000 for j in range(2001)]
    xs = [g - start for g in grid]
    out = [interp(t, vout, g) for g in grid]
    a, b = fit_line(xs, out)
    return ([interp(t, vin, g) for g in grid],
            [(y - (a + b * x)) * 1e3 for x, y in zip(xs, out)])


def plot_ramp(sources, out):
    fig, axes = new_figure("10-bit ramp at tt: OUT less its best straight line",
                           sources.full_label())
    axis = axes[0][0]
    for cload, words in LOADS:
        vin, deviation = ramp_deviation(sources.full_point("ramp", f"tt_cload_{cload}") /
                                        "ramp.dat")
        axis.plot(vin, deviation, color=COLOURS[cload], linewidth=1.2,
                  label=f"{words}: INL {max(abs(d) for d in deviation):.3g} mV")
    for level in (-0.35, 0.35):
        axis.axhline(level, color="0.4", linewidth=0.8, linestyle="--",
                     label="limit of rows ramp and own_ramp_load" if level > 0 else None)
    axis.set_xlabel("input (V)")
    axis.set_ylabel("deviation (mV)")
    axis.legend(fontsize=7, loc="lower right")
    style(axis)
    save(fig, out / "ramp_inl.png")


def plot_loop_sweeps(sources, out):
    runs = [sources.run(name) for name in ("loop_temp", "loop_vdd")]
    label = (f"{sources.full_label()} (corners)\n"
             f"datasheet runs loop_temp and loop_vdd (temperature, supply), "
             + "; ".join(sorted({f"commit {r['commit']}, tree {r['tree']}" for r in runs})))
    fig, axes = new_figure("UGF at 1 nF and phase margin at 0.15 and 1.5 nF, 0.3 V output",
                           label, rows=2, columns=3, sharex="col")
    full = sources.full_values()
    sweeps = (("corner", full, [(c, c, {}) for c in CORNERS]),
              ("temperature at tt, 1.2 V (C)", sources.run_values("loop_temp"),
               [(t, t, {"temp": t}) for t in ("-20", "27", "85")]),
              ("supply at tt, 27 C (V)", sources.run_values("loop_vdd"),
               [(v, v, {"vdd": v}) for v in ("1.08", "1.2", "1.32")]))
    for column, (words, entries, points) in enumerate(sweeps):
        corner_of = (lambda p: p) if column == 0 else (lambda p: "tt")
        labels = [p[0] for p in points]
        ugf = [one_value(entries, "ugf", corner_of(name), cload="1n", vout="0.3", **extra)
               for name, _, extra in points]
        axes[0][column].plot(labels, ugf, marker="o", color="tab:green", linewidth=1.2)
        axes[0][column].axhline(0.25, color="0.4", linewidth=0.8, linestyle="--")
        axes[0][column].set_ylim(0, 0.8)
        for cload, load in (("150p", "0.15 nF"), ("1.5n", "1.5 nF")):
            pm = [one_value(entries, "pm", corner_of(name), cload=cload, vout="0.3", **extra)
                  for name, _, extra in points]
            axes[1][column].plot(labels, pm, marker="o", color=COLOURS[cload],
                                 linewidth=1.2, label=load)
        axes[1][column].axhline(45, color="0.4", linewidth=0.8, linestyle="--")
        axes[1][column].set_ylim(30, 110)
        axes[1][column].set_xlabel(words)
        for axis in (axes[0][column], axes[1][column]):
            style(axis)
    axes[0][0].set_ylabel("UGF (MHz)")
    axes[1][0].set_ylabel("phase margin (deg)")
    axes[1][0].legend(fontsize=7, loc="center left")
    save(fig, out / "loop_sweeps.png")


def plot_offset(sources, out):
    folder = sources.full / "spec" / "offset"
    samples = sorted(folder.glob("tt_vout_0.3_sample_*")) if folder.is_dir() else []
    if len(samples) != 30:
        raise PlotError(f"{folder}: {len(samples)} mismatch samples, not the row's 30")
    values = []
    for sample in samples:
        figures = tables.read_figures(sample / "run.log")
        if "vos_mv" not in figures:
            raise PlotError(f"{sample}/run.log: no vos_mv")
        values.append(figures["vos_mv"])
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    fig, axes = new_figure(f"Input offset, 30 mismatch samples at tt, 0.3 V: mean "
                           f"{mean:.2f} mV, sigma {sigma:.2f} mV", sources.full_label())
    axis = axes[0][0]
    low, high = math.floor(min(values)) - 1, math.ceil(max(values)) + 1
    axis.hist(values, bins=[low + 0.5 * k for k in range(2 * (high - low) + 1)],
              color="tab:blue", edgecolor="white")
    axis.set_xlabel("v(OUT) - v(INP) (mV)")
    axis.set_ylabel("samples")
    style(axis)
    save(fig, out / "offset.png")


def plot_noise(sources, out):
    fig, axes = new_figure("Output noise density, 0.3 V into 1 nF (estimate from .noise)",
                           sources.run_label("noise_psrr"))
    axis = axes[0][0]
    for corner in CORNERS:
        folder = sources.run_point("noise_psrr", "noise", corner)
        table = wrdata.read(str(folder / "noise.dat"), min_points=20)
        figures = tables.read_figures(folder / "post.log")
        if "vn_rms_uv" not in figures:
            raise PlotError(f"{folder}/post.log: no vn_rms_uv")
        axis.loglog(table.scale, [d * 1e9 for d in table.real("onoise_spectrum")],
                    color=COLOURS[corner], linewidth=1.2,
                    label=f"{corner}: {figures['vn_rms_uv']:.3g} uV rms, 1 Hz to 10 MHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise at OUT (nV/sqrt(Hz))")
    axis.legend(fontsize=7, loc="lower left")
    style(axis)
    save(fig, out / "noise.png")


def plot_psrr(sources, out):
    fig, axes = new_figure("Supply rejection, 0.3 V into 1 nF", sources.run_label("noise_psrr"))
    axis = axes[0][0]
    for corner in CORNERS:
        folder = sources.run_point("noise_psrr", "psrr", corner)
        table = wrdata.read(str(folder / "psrr.dat"), min_points=20)
        db = psrr.psrr_db(table.complex("v(vdd)"), table.complex("v(out)"))
        axis.semilogx(table.scale, db, color=COLOURS[corner], linewidth=1.2, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR, 20 log |v(vdd)/v(out)| (dB)")
    axis.legend(fontsize=7, loc="upper right")
    style(axis)
    save(fig, out / "psrr.png")


def plot_startup(sources, out):
    fig, axes = new_figure("Start-up time against the supply's ramp time, tt, 1.5 nF",
                           sources.run_label("startup_tr"))
    axis = axes[0][0]
    entries = sources.run_values("startup_tr")
    ramps = (("1u", 1e-6), ("10u", 1e-5), ("100u", 1e-4), ("1m", 1e-3))
    times = [one_value(entries, "startup", "tt", tr_vdd=name, cload="1.5n") for name, _ in ramps]
    axis.semilogx([r * 1e6 for _, r in ramps], times, marker="o", color="tab:green",
                  linewidth=1.2)
    axis.axhline(50, color="0.4", linewidth=0.8, linestyle="--", label="limit of row startup")
    for (_, ramp), time in zip(ramps, times):
        axis.annotate(f"{time:.3g} us", (ramp * 1e6, time), textcoords="offset points",
                      xytext=(0, 6), ha="center", fontsize=7)
    axis.set_ylim(-2, 55)
    axis.legend(fontsize=7, loc="center right")
    axis.set_xlabel("VDD ramp time, 0 to VDD (us)")
    axis.set_ylabel("VDD at 90% to OUT within 1% (us)")
    style(axis)
    save(fig, out / "startup.png")


PLOTS = (("loop_gain", plot_loop_gain), ("steps", plot_steps), ("ramp_inl", plot_ramp),
         ("loop_sweeps", plot_loop_sweeps), ("offset", plot_offset), ("noise", plot_noise),
         ("psrr", plot_psrr), ("startup", plot_startup))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full", default="build/signoff/flaramp",
                        help="the full sign-off run's folder (default %(default)s)")
    parser.add_argument("--datasheet", default="build/datasheet",
                        help="the datasheet runs' folder (default %(default)s)")
    parser.add_argument("--out", default="doc/plots",
                        help="where the PNGs go (default %(default)s)")
    parser.add_argument("names", nargs="*",
                        help="only these plots: " + ", ".join(name for name, _ in PLOTS))
    args = parser.parse_args(argv)
    sources = Sources(args.full, args.datasheet)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    chosen = [(n, f) for n, f in PLOTS if not args.names or n in args.names]
    unknown = set(args.names) - {n for n, _ in PLOTS}
    if unknown:
        print(f"error: no plot named {', '.join(sorted(unknown))}", file=sys.stderr)
        return 1
    failed = 0
    for name, plot in chosen:
        try:
            plot(sources, out)
            print(f"wrote {out / (name + '.png')}")
        except (PlotError, tables.TableError, wrdata.WrDataError, wrdata.MeasureError,
                OSError) as err:
            print(f"error: {name}: {err}", file=sys.stderr)
            failed += 1
    if failed:
        print(f"{failed} of {len(chosen)} plots not made", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
