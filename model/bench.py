#!/usr/bin/env python3
"""The model's command bench: parameters from the block benches, then the model against the
transistors on the settle step.

Usage (signoff runs it once a corner, in the project's root, with $SIGNOFF_DIR, $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_CORNER set; $SIGNOFF_CLOAD, if a row sets cload, else 1.5n):

    python3 model/bench.py [--fit-only]

--fit-only stops after step 1 and prints the fitted parameters with the model's own phase margin
and unity-gain frequency (bench `modelfit`, the short bench that the model-moving fault aims at).

Steps, each in $SIGNOFF_DIR:
1. benches/loop.sp at the load and 0.3 V: the loop gain, and scripts/tfit.py's fit of the
   amplifier's transfer function to it (DC gain, dominant pole, zero, the local loop's crossing,
   the multiplier's pair);
2. benches/slew.sp at the load: the large steps 0.15 <-> 0.5 V and the output's reach
   (scripts/slew.py), then the model's slew each way fitted to them (fit_slew);
3. the parameter file flaramp_CORNER_CLOAD.params (offset taken as zero), which
   model/run_model.py checks and writes as the model's defparams to flaramp_params.svh before
   each model run;
4. benches/settle.sp at the load (0.175 to 0.475 V) on the transistors, and the model on the
   same step in Icarus (model/run_model.py), each timed by scripts/settle.py.
Prints settle_error_pct = 100 |t_model / t_transistors - 1|, both settling times, the model's own
phase margin and unity-gain frequency, and the parameters. Any failed simulation, missing file or
failed measurement exits 1 with a message on stderr and prints no figure.
"""

import math
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, HERE)

import numpy as np  # noqa: E402

import deckgen  # noqa: E402
import run_model  # noqa: E402
import settle  # noqa: E402
import slew  # noqa: E402
import tfit  # noqa: E402
import wrdata  # noqa: E402

LOOP_VOUT = 0.3  # the loop rows' output level
SLEW_STEPS = 10  # golden-section steps of each slew fit, a bracket of 1:8 to 1.7%
SLEW_GRID = 10e-9  # the slew fit compares the records on this grid
RISE_WINDOW = (30e-6, 50e-6)  # the rising step of benches/slew.sp and its settling
FALL_WINDOW = (50e-6, 70e-6)  # the falling step


class BenchError(Exception):
    """A step of the bench failed."""


def spice_value(text):
    """A SPICE number with a scale suffix (1.5n, 150p) in SI."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.strip().lower()
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def ngspice(deck_text, folder, name):
    """Run one deck in folder; the log is NAME.log. Fails on an exit code or an error line."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(deck_text + "\n")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          check=False)
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    bad = [line for line in text.split("\n")
           if line.lower().startswith("error") or "timestep too small" in line.lower()]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck} (exit {done.returncode}): "
                         f"{' / '.join(bad[:2]) or 'see ' + log}")


def measured(function, argv):
    """Figures of one of the project's measurement scripts, as a dict of floats."""
    try:
        lines = function(argv)
    except (wrdata.WrDataError, wrdata.MeasureError) as exc:
        raise BenchError(f"{argv[0]}: {exc}") from None
    values = {}
    for line in lines:
        if not line.startswith("#"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def write_params(path, corner, cload, fitted, rise, fall, reach):
    lines = [
        f"# flaramp model parameters, written by model/bench.py at corner {corner}",
        f"corner {corner}",
        f"cload_f {cload:.6g}",
        f"a0_db {20 * math.log10(fitted['a0']):.6g}",
        f"fpd_hz {fitted['fpd_hz']:.6g}",
        f"fz_hz {fitted['fz_hz']:.6g}",
        f"fu_hz {fitted['fu_hz']:.6g}",
        f"fp3_hz {fitted['fp3_hz']:.6g}",
        f"zeta_p3 {fitted['zeta_p3']:.6g}",
        f"sr_rise_v_per_s {rise:.6g}",
        f"sr_fall_v_per_s {fall:.6g}",
        f"vout_min_v {reach[0]:.6g}",
        f"vout_max_v {reach[1]:.6g}",
        "vos_v 0",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def slew_error(params_path, reference, window, folder):
    """RMS difference in V between the model's slew record and the transistors' in window."""
    try:
        table, _ = run_model.run(params_path, "slew", os.path.join(folder, "model_slew.dat"))
    except run_model.ModelError as exc:
        raise BenchError(f"the model's slew run: {exc}") from None
    grid = np.arange(window[0], window[1], SLEW_GRID)
    model = np.interp(grid, table.scale, table.real("v(out)"))
    transistors = np.interp(grid, *reference)
    return float(np.sqrt(np.mean((model - transistors) ** 2)))


def fit_slew(write, start, reference, window, folder):
    """The slew rate (V/s) that fits the model's record best, by golden section on log(rate).

    write(rate) writes a parameter file with that rate and returns its path; start is the
    transistors' mean 20-80% slope, and the bracket runs from half to four times it.
    """
    ratio = (math.sqrt(5) - 1) / 2
    low, high = math.log(start / 2), math.log(start * 4)
    inner = [high - ratio * (high - low), low + ratio * (high - low)]
    cost = [slew_error(write(math.exp(x)), reference, window, folder) for x in inner]
    for _ in range(SLEW_STEPS):
        if cost[0] < cost[1]:
            high, inner[1], cost[1] = inner[1], inner[0], cost[0]
            inner[0] = high - ratio * (high - low)
            cost[0] = slew_error(write(math.exp(inner[0])), reference, window, folder)
        else:
            low, inner[0], cost[0] = inner[0], inner[1], cost[1]
            inner[1] = low + ratio * (high - low)
            cost[1] = slew_error(write(math.exp(inner[1])), reference, window, folder)
    best = 0 if cost[0] < cost[1] else 1
    rate = math.exp(inner[best])
    if min(abs(inner[best] - math.log(start / 2)), abs(inner[best] - math.log(start * 4))) < 0.01:
        raise BenchError(f"the slew fit ended at its bracket's edge ({rate / 1e6:.4g} V/us): "
                         f"the model's form does not follow the large step")
    return rate, cost[best]


def loop_figures(fitted, ugf, pm):
    return [
        wrdata.figure("model_pm_deg", pm),
        wrdata.figure("model_ugf_mhz", ugf / 1e6),
        wrdata.figure("model_a0_db", 20 * math.log10(fitted["a0"])),
        wrdata.figure("model_gbw_mhz", fitted["a0"] * fitted["fpd_hz"] / 1e6),
        wrdata.figure("model_fz_mhz", fitted["fz_hz"] / 1e6),
        wrdata.figure("model_fu_mhz", fitted["fu_hz"] / 1e6),
        wrdata.figure("model_fp3_mhz", fitted["fp3_hz"] / 1e6),
        wrdata.figure("model_zeta_p3", fitted["zeta_p3"]),
        wrdata.figure("model_fu_over_gbw", fitted["fu_hz"] / (fitted["a0"] * fitted["fpd_hz"])),
    ]


def run(env, fit_only=False):
    folder = env["SIGNOFF_DIR"]
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    corner = env["SIGNOFF_CORNER"]
    cload_text = env.get("SIGNOFF_CLOAD", "1.5n")
    cload = spice_value(cload_text)
    benches = os.path.join(ROOT, "benches")

    # LOOP GAIN AND ITS FIT
    ngspice(deckgen.make_deck(os.path.join(benches, "loop.sp"), header, [netlist],
                              {"cload": cload_text, "vout": LOOP_VOUT}), folder, "loop")
    try:
        fitted = tfit.fit(*tfit.loop_gain(os.path.join(folder, "tian.dat")))
        tfit.check(fitted)
        ugf, pm = tfit.margins(fitted)
    except (wrdata.WrDataError, wrdata.MeasureError) as exc:
        raise BenchError(f"the loop gain's fit: {exc}") from None
    note = (f"# loop fitted to {fitted['rms_db']:.3g} dB and {fitted['rms_deg']:.3g} deg rms up "
            f"to {fitted['band_top_hz'] / 1e6:.4g} MHz")
    if fit_only:
        return [note] + loop_figures(fitted, ugf, pm)

    # LARGE STEPS
    ngspice(deckgen.make_deck(os.path.join(benches, "slew.sp"), header, [netlist],
                              {"cload": cload_text}), folder, "slew")
    slew_path = os.path.join(folder, "slew.dat")
    slopes = measured(slew.measure, [slew_path])
    reach = (slopes["vout_min_v"], slopes["vout_max_v"])
    table = wrdata.read(slew_path, min_points=50)
    reference = (np.asarray(table.scale), np.asarray(table.real("v(out)")))
    params_path = os.path.join(folder, f"flaramp_{corner}_{cload_text}.params")

    def with_rates(rise, fall):
        write_params(params_path, corner, cload, fitted, rise, fall, reach)
        return params_path

    rise0 = slopes["sr_rise_v_per_us"] * 1e6
    fall0 = slopes["sr_fall_v_per_us"] * 1e6
    rise, rise_rms = fit_slew(lambda rate: with_rates(rate, fall0), rise0, reference,
                              RISE_WINDOW, folder)
    fall, fall_rms = fit_slew(lambda rate: with_rates(rise, rate), fall0, reference,
                              FALL_WINDOW, folder)
    write_params(params_path, corner, cload, fitted, rise, fall, reach)

    # SETTLE STEP, TRANSISTORS AND MODEL
    ngspice(deckgen.make_deck(os.path.join(benches, "settle.sp"), header, [netlist],
                              {"cload": cload_text}), folder, "settle")
    transistors = measured(settle.measure, [os.path.join(folder, "step.dat")])["t_settle_us"]
    model_step = os.path.join(folder, "model_step.dat")
    try:
        run_model.run(params_path, "settle", model_step)
    except run_model.ModelError as exc:
        raise BenchError(f"the model's settle run: {exc}") from None
    model = measured(settle.measure, [model_step])["t_settle_us"]

    return [
        note,
        f"# parameters in {params_path}, as defparams in "
        f"{os.path.join(folder, run_model.INCLUDE)}; slew fitted to {rise_rms * 1e3:.3g} mV "
        f"rising and {fall_rms * 1e3:.3g} mV falling rms",
        wrdata.figure("settle_error_pct", abs(model / transistors - 1) * 100),
        wrdata.figure("model_settle_us", model),
        wrdata.figure("tran_settle_us", transistors),
        *loop_figures(fitted, ugf, pm),
        wrdata.figure("model_sr_rise_v_per_us", rise / 1e6),
        wrdata.figure("model_sr_fall_v_per_us", fall / 1e6),
        wrdata.figure("slope_rise_v_per_us", slopes["sr_rise_v_per_us"]),
        wrdata.figure("slope_fall_v_per_us", slopes["sr_fall_v_per_us"]),
        wrdata.figure("vout_min_v", reach[0]),
        wrdata.figure("vout_max_v", reach[1]),
    ]


def measure(argv):
    if argv not in ([], ["--fit-only"]):
        raise wrdata.MeasureError("model/bench.py takes only --fit-only; it reads $SIGNOFF_*")
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                 "SIGNOFF_CORNER") if not os.environ.get(name)]
    if missing:
        raise wrdata.MeasureError(f"not set: {', '.join(missing)}")
    try:
        return run(os.environ, fit_only=bool(argv))
    except (BenchError, deckgen.DeckError) as exc:
        raise wrdata.MeasureError(str(exc)) from None


if __name__ == "__main__":
    sys.exit(wrdata.main(measure))
