#!/usr/bin/env python3
"""Runs the flaramp model (model/flaramp.sv) on one stimulus of its testbench with Icarus Verilog.

Usage:
    python3 model/run_model.py --params FILE --stimulus settle|ramp10|frame|ramp14|slew
                               --out DIR/NAME.dat [--work DIR] [--vstart V] [--vend V]
                               [--vdd V] [--tvdd S]

The parameter file is checked by model/parameter_file.py and written as defparams to
flaramp_params.svh in the work folder (default: the output file's folder), where the model and
the testbench are compiled with it and run. The record is an ngspice wrdata file
(time v(insrc) v(out)), one line a model step. The run fails (exit 1, message on stderr) when the
parameter file is refused, iverilog or vvp is missing, the compile or the run fails, the figures
that the model reports differ from the file's, the testbench's closing line is missing, or the
record is not complete: a wrong header, a garbled line, or a number of points or a last time
other than the closing line gives.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import wrdata  # noqa: E402
from parameter_file import FIGURES, INCLUDE, ParameterError, include_text, read  # noqa: E402

SOURCES = [os.path.join(HERE, "flaramp.sv"), os.path.join(HERE, "tb_flaramp.sv")]
STIMULI = ("settle", "ramp10", "frame", "ramp14", "slew")
HEADER = ["time", "v(insrc)", "v(out)"]
CLOSING = re.compile(r"^tb_flaramp: (\w+): (\d+) points from (\S+) to (\S+) s$", re.M)
REPORTED = re.compile(r"^flaramp \S+: (CORNER .*)$", re.M)


class ModelError(Exception):
    """The model could not be run, or its record is incomplete."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"missing: {name} (Icarus Verilog) is not on PATH")
    return path


def check_record(path, points, t_first, t_last):
    """Read the record and check it against the testbench's closing line; returns the Table."""
    try:
        with open(path, "r", encoding="ascii") as handle:
            header = handle.readline().split()
    except (OSError, UnicodeDecodeError) as exc:
        raise ModelError(f"{path}: can't read the record: {exc}") from None
    if header != HEADER:
        raise ModelError(f"{path}: header {' '.join(header)!r}, expected {' '.join(HEADER)!r}")
    try:
        table = wrdata.read(path, min_points=2)
    except wrdata.WrDataError as exc:
        raise ModelError(str(exc)) from None
    if len(table) != points:
        raise ModelError(f"{path}: {len(table)} points, the testbench wrote {points}")
    for got, want, which in ((table.scale[0], t_first, "first"), (table.scale[-1], t_last, "last")):
        if abs(got - want) > 1e-15:
            raise ModelError(f"{path}: {which} time {got:.12e} s, the testbench ended at "
                             f"{want:.12e} s")
    return table


def check_reported(log, values):
    """Compare the figures that the model reports (%g, 6 digits) with the parameter file's.

    A defparam that went missing would leave the model on its default, so every figure is held
    to the file's value.
    """
    found = REPORTED.findall(log)
    if len(found) != 1:
        raise ModelError(f"the model reported its parameters {len(found)} times, expected once")
    reported = dict(item.split(" ", 1) for item in found[0].split(", "))
    if reported.get("CORNER") != values["corner"]:
        raise ModelError(f"the model ran corner {reported.get('CORNER')!r}, the parameter file "
                         f"gives {values['corner']!r}")
    for name, parameter in FIGURES:
        try:
            got = float(reported[parameter])
        except (KeyError, ValueError):
            raise ModelError(f"the model did not report {parameter}") from None
        if not math.isclose(got, float(values[name]), rel_tol=1e-5):
            raise ModelError(f"the model ran {parameter} = {reported[parameter]}, the parameter "
                             f"file gives {name} {values[name]}")


def run(params, stimulus, out, work=None, vstart=None, vend=None, vdd=None, tvdd=None):
    """Compile and run; returns (Table, {parameter file's name: value text}); raises
    ModelError."""
    out = os.path.abspath(out)
    work = os.path.abspath(work or os.path.dirname(out))
    name = os.path.splitext(os.path.basename(out))[0]
    image = os.path.join(work, f"{name}.vvp")
    include = os.path.join(work, INCLUDE)
    log_path = os.path.join(work, f"{name}.log")

    # A record, image or set left from an earlier run must not pass for this one.
    for path in (out, image, include):
        if os.path.exists(path):
            os.remove(path)

    if stimulus not in STIMULI:
        raise ModelError(f"unknown stimulus {stimulus!r} (one of {', '.join(STIMULI)})")
    if stimulus != "settle" and (vstart is not None or vend is not None):
        raise ModelError("--vstart and --vend belong to the settle stimulus only")
    try:
        values = read(params)
    except ParameterError as exc:
        raise ModelError(str(exc)) from None
    iverilog, vvp = tool("iverilog"), tool("vvp")

    # The figures are the model's parameters, so every run compiles its own image.
    os.makedirs(work, exist_ok=True)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(include, "w", encoding="utf-8") as handle:
        handle.write(include_text(values, os.path.abspath(params)))
    compile_command = [iverilog, "-g2012", "-s", "tb_flaramp", "-I", work, "-o", image, *SOURCES]
    compiled = subprocess.run(compile_command, capture_output=True, text=True, check=False,
                              cwd=work)
    if compiled.returncode != 0:
        if os.path.exists(image):
            os.remove(image)
        raise ModelError(f"iverilog failed (exit {compiled.returncode}):\n"
                         f"{compiled.stdout}{compiled.stderr}")

    command = [vvp, "-n", image, f"+stimulus={stimulus}", f"+out={out}"]
    for flag, value in (("vstart", vstart), ("vend", vend), ("vdd", vdd), ("tvdd", tvdd)):
        if value is not None:
            command.append(f"+{flag}={value!r}")
    ran = subprocess.run(command, capture_output=True, text=True, check=False, cwd=work)
    log = ran.stdout + ran.stderr
    with open(log_path, "w", encoding="utf-8") as handle:
        handle.write(" ".join(compile_command) + "\n" + " ".join(command) + "\n" + log)
    if ran.returncode != 0:
        raise ModelError(f"vvp failed (exit {ran.returncode}), log {log_path}:\n{log.strip()}")
    closing = CLOSING.findall(ran.stdout)
    if len(closing) != 1 or closing[0][0] != stimulus:
        raise ModelError(f"the testbench did not finish the {stimulus} run, log {log_path}")
    _, points, t_first, t_last = closing[0]
    check_reported(ran.stdout, values)
    table = check_record(out, int(points), float(t_first), float(t_last))
    return table, values


def main(argv):
    parser = argparse.ArgumentParser(description="run the flaramp model on one stimulus")
    parser.add_argument("--params", required=True, help="parameter file of one corner and load")
    parser.add_argument("--stimulus", required=True, help=", ".join(STIMULI))
    parser.add_argument("--out", required=True, help="record to write (wrdata format)")
    parser.add_argument("--work", help="folder for the compiled model and the log")
    parser.add_argument("--vstart", type=float, help="settle: the level before the step, V")
    parser.add_argument("--vend", type=float, help="settle: the level after the step, V")
    parser.add_argument("--vdd", type=float, help="supply level, V (default 1.2)")
    parser.add_argument("--tvdd", type=float, help="time the supply switches on, s (default 0)")
    args = parser.parse_args(argv)
    try:
        table, values = run(args.params, args.stimulus, args.out, args.work, args.vstart,
                            args.vend, args.vdd, args.tvdd)
    except ModelError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(f"# {args.stimulus}: {len(table)} points to {args.out}, corner {values['corner']}, "
          f"cload_f {values['cload_f']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
