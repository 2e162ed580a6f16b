#!/usr/bin/env python3
"""The datasheet's tables, written between its markers from the sign-off and datasheet runs."""

import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise_shares  # noqa: E402
import results_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
GENERATOR = "python3 scripts/datasheet_table.py"
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
MODEL_FIGURES = ("settle_error_pct", "model_settle_us", "tran_settle_us", "model_pm_deg",
                 "model_ugf_mhz", "model_sr_rise_v_per_us", "model_sr_fall_v_per_us")
POLEZERO_FIGURES = ("gbw", "fz", "fu", "fp3", "zeta")
SCHEMATIC_ALWAYS = ("polezero",)  # benches that read the schematic in every run
POLEZERO_VALUES = ("gm1_us", "gmb_us", "rb_kohm", "cb_pf", "cm_pf", "cp1_pf", "cy_pf", "gmt_us")


class TableError(Exception):
    """A source that the tables need is missing or garbled."""


# READING SIGNOFF'S OUTPUTS

def parse_where(where, path="values.csv"):
    """(corner, {name: value}, statistic) from a values.csv 'where' cell."""
    head, _, statistic = where.partition(",")
    tokens = head.split()
    if not tokens:
        raise TableError(f"{path}: empty 'where' cell")
    conditions = {}
    # A mismatch run's cell ends "sample N": the sample is kept as a condition of its own.
    if len(tokens) >= 3 and tokens[-2] == "sample" and tokens[-1].isdigit():
        conditions["sample"] = tokens[-1]
        tokens = tokens[:-2]
    for token in tokens[1:]:
        name, sep, value = token.partition("=")
        if not sep or not name or not value:
            raise TableError(f"{path}: condition {token!r} in {where!r} is not NAME=VALUE")
        conditions[name] = value
    return tokens[0], conditions, statistic.strip()


def read_values(path):
    """Every line of a signoff values.csv as a dict: row, corner, conditions, statistic,
    value, unit."""
    path = Path(path)
    try:
        handle = open(path, newline="", encoding="utf-8")
    except OSError as err:
        raise TableError(f"{path}: can't read: {err.strerror}") from None
    entries = []
    with handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "unit"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise TableError(f"{path}: not a signoff values.csv (needs columns "
                             f"{', '.join(sorted(needed))})")
        for number, line in enumerate(reader, start=2):
            if None in line.values() or None in line:
                raise TableError(f"{path}:{number}: wrong number of fields")
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}:{number}: value {line['value']!r} is not a number") \
                    from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: value {line['value']} is not finite")
            corner, conditions, statistic = parse_where(line["where"], f"{path}:{number}")
            entries.append({"row": line["row"], "corner": corner, "conditions": conditions,
                            "statistic": statistic, "value": value, "unit": line["unit"]})
    return entries


def read_figures(path):
    """The 'name = number' lines of a post.log or a bench's own log; '#' notes are skipped."""
    figures = {}
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as err:
        raise TableError(f"{path}: can't read: {err.strerror}") from None
    for line in text.splitlines():
        found = FIGURE_LINE.match(line.strip())
        if not found:
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            raise TableError(f"{path}: figure line {line.strip()!r} holds no number") from None
        figures[found.group(1)] = value
    return figures


def read_run_record(path):
    """The key = value record that scripts/datasheet_runs.sh writes beside each run."""
    record = {}
    for line in Path(path).read_text(encoding="utf-8").splitlines():
        key, sep, value = line.partition(" = ")
        if not sep:
            raise TableError(f"{path}: line {line!r} is not 'key = value'")
        record[key.strip()] = value.strip()
    for key in ("command", "commit", "tree", "result", "cpu_min"):
        if key not in record:
            raise TableError(f"{path}: no '{key}'")
    return record


def spread(values):
    """(least, greatest) of a non-empty list."""
    if not values:
        raise TableError("no values to take the least and greatest of")
    return min(values), max(values)


def matches(entry, corner=None, **conditions):
    if corner is not None and entry["corner"] != corner:
        return False
    for name, value in conditions.items():
        have = entry["conditions"].get(name)
        if have is None or not same_value(have, value):
            return False
    return True


def same_value(a, b):
    """Condition values compared as SPICE numbers (1.5n, 1500p and 1.5e-9 are equal)."""
    try:
        x, y = spice_number(a), spice_number(b)
    except ValueError:
        return str(a) == str(b)
    return math.isclose(x, y, rel_tol=1e-9, abs_tol=1e-15)


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9}


def spice_number(text):
    text = str(text).strip().lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * SUFFIXES[suffix]
    return float(text)


# NAMING THE RUNS

def git(*args):
    result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True,
                            check=False)
    if result.returncode not in (0, 1):
        raise TableError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
    return result


def head_commit():
    result = git("rev-parse", "--short", "HEAD")
    if result.returncode != 0:
        raise TableError("git rev-parse --short HEAD failed")
    return result.stdout.strip()


def describe_signoff_run(folder, command):
    """How a signoff run is named: its command, verdict, time, and the commit whose files
    equal its inputs (by the hashes that report.json records)."""
    report_path = Path(folder) / "report.json"
    try:
        report = json.loads(report_path.read_text(encoding="utf-8"))
    except OSError as err:
        raise TableError(f"{report_path}: can't read: {err.strerror}") from None
    except json.JSONDecodeError as err:
        raise TableError(f"{report_path}: not JSON: {err}") from None
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise TableError(f"{report_path}: no inputs recorded")
    changed = []
    for name, digest in sorted(inputs.items()):
        try:
            now = hashlib.sha256((ROOT / name).read_bytes()).hexdigest()
        except OSError:
            now = None
        if now != digest:
            changed.append(name)
    tracked = [name for name in inputs if not name.startswith("build/")]
    dirty = git("diff", "--quiet", "HEAD", "--", *tracked).returncode != 0
    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    commit = head_commit()
    rebuilt = [name for name in changed if name.endswith(".gds")]
    changed = [name for name in changed if name not in rebuilt]
    if changed:
        source = (f"inputs differ from the working tree at {commit} in "
                  f"{', '.join(changed + rebuilt)}")
    elif rebuilt:
        # A GDS holds the time it was written, so a rebuild of the same layout differs too.
        source = (f"inputs equal those of commit {commit} but for {', '.join(rebuilt)}, "
                  f"rebuilt since")
    elif dirty:
        source = f"inputs equal the working tree at {commit}, which differs from {commit}"
    else:
        source = f"inputs equal those of commit {commit}"
    return {"command": command, "commit": source, "tree": "see commit",
            "result": f"verdict {report.get('verdict', 'not recorded')}",
            "when": stamp.strftime("%Y-%m-%d %H:%M UTC"), "cpu_min": "not recorded"}


def describe_datasheet_run(folder, name, full=None):
    """The record of one datasheet run, or None if it was not run. With full (the full run's
    folder), an extracted run's netlist is compared with the one that the full run simulated."""
    path = Path(folder) / f"{name}.run"
    if not path.exists():
        return None
    record = read_run_record(path)
    record["when"] = record.get("started", "not recorded")
    record["failed"] = record["result"].startswith("failed")
    record["netlist"] = "schematic" if "--schematic" in record["command"] else "not compared"
    netlist = Path(folder) / name / "netlists" / "flaramp.spice"
    if full is not None and record["netlist"] != "schematic":
        reference = Path(full) / "netlists" / "flaramp.spice"
        if not netlist.exists() or not reference.exists():
            record["netlist"] = "no extracted netlist to compare"
        elif netlist.read_bytes() == reference.read_bytes():
            record["netlist"] = "the full run's"
        else:
            record["netlist"] = "differs from the full run's"
    return record


def run_label(record):
    """A short name of a run for a plot's title."""
    if record is None:
        return "not run"
    return record["commit"] if "inputs" in record["commit"] else (
        f"commit {record['commit']}, tree {record['tree']}")


# TABLES

def fmt(value):
    if value is None:
        return ""
    return f"{value:.4g}"


def limit_text(row):
    parts = [f"{key} {row[key]:g}" for key in ("min", "max") if key in row]
    unit = row.get("unit", "")
    return " and ".join(parts) + (f" {unit}" if parts and unit else "")


def conditions_text(row):
    at = row.get("at", {})
    if not at:
        return "default"
    parts = []
    for name, value in sorted(at.items()):
        values = value if isinstance(value, list) else [value]
        parts.append(f"{name} {', '.join(str(v) for v in values)}")
    return "; ".join(parts)


def row_bench(row):
    return row["figure"].split(".")[0]


def summarise(row, entries, corners):
    """(least, typical, greatest, state) of one row over its values; typical is the worst
    value at tt over the row's conditions."""
    values = [e["value"] for e in entries if e["row"] == row["name"] and e["corner"] in corners]
    if not values:
        return None
    least, greatest = spread(values)
    at_tt = [e["value"] for e in entries if e["row"] == row["name"] and e["corner"] == "tt"]
    typical = results_table.worst(row, at_tt) if at_tt and ("min" in row or "max" in row) \
        else (at_tt[0] if at_tt else None)
    missed = sorted({e["corner"] for e in entries if e["row"] == row["name"]
                     and not results_table.meets(row, e["value"])})
    state = "met" if not missed else "missed at " + ", ".join(missed)
    return least, typical, greatest, state


def view_table(rows, entries, reasons):
    """A markdown table of every row: min, typical and max over the corners."""
    lines = ["| row | conditions | limit | min | typical | max | state |",
             "|---|---|---|---|---|---|---|"]
    for name, row, locked in rows:
        label = name + ("" if locked else " (own)") + (" (stretch)" if row.get("stretch") else "")
        head = f"| {label} | {conditions_text(row)} | {limit_text(row)} | "
        if name in reasons:
            lines.append(head + f" |  |  | {reasons[name]} |")
            continue
        summary = summarise(row, entries, CORNERS)
        if summary is None:
            lines.append(head + " |  |  | no value |")
            continue
        least, typical, greatest, state = summary
        unit = row.get("unit", "")
        statistic = next((e["statistic"] for e in entries if e["row"] == name
                          and e["statistic"]), "")
        if statistic and typical is not None:
            lines.append(head + f" | {fmt(typical)} {unit} ({statistic}) |  | {state} |")
            continue
        if statistic:
            lines.append(head + f"{fmt(least)} {unit} ({statistic}) | not a row at tt | "
                                f"{fmt(greatest)} {unit} ({statistic}) | {state} |")
            continue
        typical_text = f"{fmt(typical)} {unit}" if typical is not None else "not a row at tt"
        lines.append(head + f"{fmt(least)} {unit} | {typical_text} | {fmt(greatest)} {unit} "
                            f"| {state} |")
    return lines


def runs_table(runs):
    lines = ["| view | run | command | source | netlist | result | when | CPU minutes |",
             "|---|---|---|---|---|---|---|---|"]
    for view, name, record in runs:
        if record is None:
            lines.append(f"| {view} | {name} | not run | | | | | |")
            continue
        lines.append(f"| {view} | {name} | `{record['command']}` | {run_label(record)} | "
                     f"{record.get('netlist', 'its own')} | {record['result']} | "
                     f"{record['when']} | {record['cpu_min']} |")
    return lines


# SOURCES

class Sources:
    """The runs that the tables read, and the record of each run as a table names it."""

    def __init__(self, config, full, core, datasheet, model_long, benches):
        self.rows, corners = results_table.load_rows(config)
        if tuple(corners) != CORNERS:
            raise TableError(f"{config}: corners {corners}, expected {list(CORNERS)}")
        self.full = Path(full)
        self.core = Path(core)
        self.datasheet = Path(datasheet)
        self.model_long = Path(model_long)
        self.benches = benches
        self.runs = []
        self._full_entries = None

    def full_entries(self):
        if self._full_entries is None:
            self._full_entries = read_values(self.full / "spec" / "values.csv")
        return self._full_entries

    def datasheet_run(self, name, view="extracted layout"):
        record = describe_datasheet_run(self.datasheet, name, self.full)
        self.runs.append((view, name, record))
        if record is None:
            return None, None
        values = self.datasheet / name / "spec" / "values.csv"
        return record, read_values(values)


# TABLES

def extracted_table(sources):
    record = describe_signoff_run(sources.full, "signoff run signoff/flaramp.toml")
    sources.runs.append(("extracted layout", "full sign-off run", record))
    entries = sources.full_entries()
    reasons = {}
    report = json.loads((sources.full / "report.json").read_text(encoding="utf-8"))
    items = report.get("checks", {}).get("spec", {}).get("items", [])
    seen = {e["row"] for e in entries}
    for name, row, _ in sources.rows:
        if name not in seen:
            text = next((i.get("text", "") for i in items if i.get("name") == name), "")
            reasons[name] = "no value" + (f": {text}" if text else " in values.csv")
    return ["## Extracted layout", "",
            "Every row of signoff/flaramp.toml from the full sign-off run on the extracted "
            "core (capacitance only), but for the own_pz rows, whose bench (polezero) "
            "reads the schematic in every run. Typical is the worst value at tt over the "
            "row's conditions; min and max run over every corner and condition that the "
            "row sets.", ""] + view_table(sources.rows, entries, reasons)


def schematic_table(sources):
    entries, reasons = [], {}
    for bench in sorted({row_bench(row) for _, row, _ in sources.rows}):
        record = None
        if bench in SCHEMATIC_ALWAYS:
            names = {name for name, row, _ in sources.rows if row_bench(row) == bench}
            entries += [e for e in sources.full_entries() if e["row"] in names]
            continue
        if bench in sources.benches:
            record, values = sources.datasheet_run(f"schematic_{bench}", "schematic")
        why = None
        if record is None:
            why = "not run on the schematic"
        else:
            entries += values
            if record["failed"]:
                why = f"run failed ({record['result']})"
        if why:
            for name, row, _ in sources.rows:
                if row_bench(row) == bench and not any(e["row"] == name for e in entries):
                    reasons[name] = why
    return ["## Schematic", "",
            "The same rows on the schematic (`--schematic`), one run a bench, at each "
            "row's own corners; the own_pz rows are the full sign-off run's, whose bench "
            "reads the schematic.", ""] + view_table(sources.rows, entries, reasons)


def model_table(sources):
    lines = ["## Model", ""]
    folder = sources.full / "spec" / "model"
    points = sorted(p for p in folder.iterdir() if p.is_dir()) if folder.is_dir() else []
    if not points:
        lines.append("The model bench: not run in the full sign-off run.")
    else:
        lines += ["The model bench's figures in the full sign-off run, one line a point.",
                  "", "| point | " + " | ".join(MODEL_FIGURES) + " |",
                  "|---|" + "---|" * len(MODEL_FIGURES)]
        for point in points:
            figures = {}
            for log in ("run.log", "post.log", "command.log"):
                if (point / log).exists():
                    figures.update(read_figures(point / log))
            cells = [fmt(figures[f]) if f in figures else "not run" for f in MODEL_FIGURES]
            lines.append(f"| {point.name} | " + " | ".join(cells) + " |")
    lines.append("")
    results = sources.model_long / "results.md"
    if results.exists():
        stamp = datetime.datetime.fromtimestamp(results.stat().st_mtime, datetime.timezone.utc)
        lines += [f"The model's long runs (`make model-long`, "
                  f"{stamp.strftime('%Y-%m-%d %H:%M UTC')}), as that run wrote them:", ""]
        for line in results.read_text(encoding="utf-8").splitlines():
            lines.append("##" + line if line.startswith("#") else line)
    else:
        lines.append("The model's long runs: not run.")
    return lines


def polezero_table(sources):
    lines = ["## Pole-zero placement", ""]
    folder = sources.full / "spec" / "polezero"
    points = sorted(p for p in folder.iterdir() if p.is_dir()) if folder.is_dir() else []
    if not points:
        return lines + ["The polezero bench: not run in the full sign-off run."]
    lines += ["The compensation's equations on the schematic's operating point against "
              "the transfer function fitted to ngspice's loop gain on the same schematic "
              "(bench polezero in the full sign-off run): equation / ngspice = ratio, "
              "frequencies in MHz.", "",
              "| point | " + " | ".join(POLEZERO_FIGURES) + " |",
              "|---|" + "---|" * len(POLEZERO_FIGURES)]
    values = []
    for point in points:
        figures = read_figures(point / "command.log") if (point / "command.log").exists() \
            else {}
        cells = []
        for name in POLEZERO_FIGURES:
            unit = "" if name == "zeta" else "_mhz"
            keys = (f"eq_{name}{unit}", f"ng_{name}{unit}", f"{name}_ratio")
            if all(key in figures for key in keys):
                cells.append(" / ".join(fmt(figures[key]) for key in keys))
            else:
                cells.append("not run")
        lines.append(f"| {point.name} | " + " | ".join(cells) + " |")
        values.append((point.name, figures))
    lines += ["", "The small-signal values behind the equations, from the same runs:", "",
              "| point | " + " | ".join(POLEZERO_VALUES) + " |",
              "|---|" + "---|" * len(POLEZERO_VALUES)]
    for name, figures in values:
        lines.append(f"| {name} | " + " | ".join(
            fmt(figures[key]) if key in figures else "not run" for key in POLEZERO_VALUES)
            + " |")
    return lines


def loop_line(label, entries, corner, **extra):
    def one(row, cload, unit):
        found = [e["value"] for e in entries if e["row"] == row
                 and matches(e, corner, cload=cload, vout="0.3", **extra)]
        return f"{fmt(found[0])} {unit}" if found else "no value"
    return (f"| {label} | {one('ugf', '1n', 'MHz')} | {one('pm', '150p', 'deg')} | "
            f"{one('pm', '1.5n', 'deg')} |")


def corner_sweep_table(sources):
    lines = ["## Loop against corner, temperature and supply", "",
             "UGF at 1 nF and phase margin at 0.15 and 1.5 nF, at 0.3 V output, on the "
             "extracted core. The corners come from the full sign-off run, the temperature "
             "and supply points from their own runs at tt.", "",
             "| point | UGF at 1 nF | PM at 0.15 nF | PM at 1.5 nF |", "|---|---|---|---|"]
    for corner in CORNERS:
        lines.append(loop_line(corner, sources.full_entries(), corner))
    for name, key, points in (("loop_temp", "temp", ("-20", "27", "85")),
                              ("loop_vdd", "vdd", ("1.08", "1.2", "1.32"))):
        record, entries = sources.datasheet_run(name)
        unit = "C" if key == "temp" else "V"
        for point in points:
            label = f"tt, {point} {unit}"
            if record is None:
                lines.append(f"| {label} | not run | not run | not run |")
            else:
                lines.append(loop_line(label, entries, "tt", **{key: point}))
    return lines


def startup_table(sources):
    lines = ["## Start-up against the supply's ramp time", "",
             "From VDD at 90% to OUT within 1% of 0.3 V, tt, 1.5 nF, extracted core "
             "(0 is an output already valid when VDD reaches 90%).", "",
             "| VDD ramp time | start-up time |", "|---|---|"]
    record, entries = sources.datasheet_run("startup_tr")
    for ramp, words in (("1u", "1 us"), ("10u", "10 us"), ("100u", "100 us"), ("1m", "1 ms")):
        if record is None:
            lines.append(f"| {words} | not run |")
            continue
        found = [e["value"] for e in entries if e["row"] == "startup"
                 and matches(e, "tt", tr_vdd=ramp)]
        lines.append(f"| {words} | {fmt(found[0]) + ' us' if found else 'no value'} |")
    return lines


def ramp_table(sources):
    lines = ["## Ramp INL against load", "",
             "The 10-bit ramp (0.15 to 0.5 V in 10.24 us) from power-up, worst deviation "
             "from the best straight line while the input lies between 0.2 and 0.45 V, "
             "extracted core, full sign-off run (rows ramp and own_ramp_load).", "",
             "| corner | 0.15 nF | 1 nF | 1.5 nF |", "|---|---|---|---|"]
    for corner in CORNERS:
        cells = []
        for row, cload in (("own_ramp_load", "150p"), ("ramp", "1n"), ("own_ramp_load", "1.5n")):
            found = [e["value"] for e in sources.full_entries() if e["row"] == row
                     and matches(e, corner, cload=cload)]
            cells.append(f"{fmt(found[0])} mV" if found else "no value")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def noise_psrr_table(sources):
    names = (("noise", "en_10_nv", "nV/sqrt(Hz) at 10 Hz"),
             ("noise", "en_1k_nv", "nV/sqrt(Hz) at 1 kHz"),
             ("noise", "en_100k_nv", "nV/sqrt(Hz) at 100 kHz"),
             ("noise", "vn_rms_uv", "uV rms, 1 Hz to 10 MHz"),
             ("psrr", "psrr_1k_db", "dB PSRR at 1 kHz"),
             ("psrr", "psrr_100k_db", "dB PSRR at 100 kHz"),
             ("psrr", "psrr_1meg_db", "dB PSRR at 1 MHz"))
    lines = ["## Noise and supply rejection", "",
             "Unity-gain buffer at 0.3 V into 1 nF. The noise figures are estimates from "
             ".noise (ngspice's devices are silent in transient), the source's 1 kohm kept "
             "noiseless; each run first checks that a kit rppd gives its 4kTR.", "",
             "| figure | view | " + " | ".join(CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    views = (("extracted layout", {"noise": "noise_psrr", "psrr": "noise_psrr"}),
             ("schematic", {"noise": "schematic_noise", "psrr": "schematic_psrr"}))
    figures, records = {}, {}
    for view, runs in views:
        for bench, name in runs.items():
            if name not in records:
                records[name] = describe_datasheet_run(sources.datasheet, name, sources.full)
                sources.runs.append((view, name, records[name]))
            if records[name] is None:
                continue
            for corner in CORNERS:
                post = sources.datasheet / name / "spec" / bench / corner / "post.log"
                if post.exists():
                    figures[(view, bench, corner)] = read_figures(post)
    for bench, figure, words in names:
        for view, runs in views:
            cells = []
            for corner in CORNERS:
                if records[runs[bench]] is None:
                    cells.append("not run")
                    continue
                value = figures.get((view, bench, corner), {}).get(figure)
                cells.append(fmt(value) if value is not None else "no value")
            lines.append(f"| {words} | {view} | " + " | ".join(cells) + " |")
    return lines


def noise_split_table(sources):
    """The noise shares by device group, fa_bias split by the copies of its lines, Rb beside its
    formula (schematic), and the noise after CDS (extracted layout)."""
    lines = ["## Noise by source", ""]
    parts = (("schematic_noise", "The device groups' shares of the output noise power from 1 kHz "
              "to 1 MHz, schematic, each group's output density at 1 kHz beside it.",
              noise_shares.share_table),
             ("schematic_noise", "fa_bias's share split by the copies of its lines, schematic.",
              noise_shares.copy_table),
             ("schematic_noise", "Rb's noise at OUT beside 4kT*Rb*(Gmb/Gm1)^2 taken through the "
              "closed loop, schematic.", noise_shares.rb_table),
             ("noise_psrr", "The output noise after digital CDS, extracted layout.",
              noise_shares.cds_table))
    for name, words, table in parts:
        if describe_datasheet_run(sources.datasheet, name, sources.full) is None:
            lines += [words, "", f"Not run ({name}).", ""]
            continue
        bench = "noise"
        corners = [c for c in CORNERS
                   if (sources.datasheet / name / "spec" / bench / c / "post.log").exists()]
        missing = [c for c in CORNERS if c not in corners]
        if not corners:
            lines += [words, "", f"No noise run at any corner in {name}.", ""]
            continue
        try:
            lines += [words, ""] + table(sources.datasheet / name, corners) + [""]
            if missing:
                lines += [f"No noise run at {', '.join(missing)} in {name}.", ""]
        except noise_shares.TableError as err:
            raise TableError(f"{name}: {err}") from None
    while lines[-1] == "":
        lines.pop()
    return lines


def supply_table(sources):
    lines = ["## Supply current at every corner", "",
             "The whole IP's quiescent VDD current (row idd binds at tt alone) and the "
             "output stage's quiescent current, extracted core, 1 nF.", "",
             "| figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    record, entries = sources.datasheet_run("supply_corners")
    for row, vout, words in (("idd", "0.15", "IDD at 0.15 V, uA"),
                             ("idd", "0.3", "IDD at 0.3 V, uA"),
                             ("idd", "0.5", "IDD at 0.5 V, uA"),
                             ("own_r17_iq", "0.3", "output stage at 0.3 V, uA")):
        cells = []
        for corner in CORNERS:
            if record is None:
                cells.append("not run")
                continue
            found = [e["value"] for e in entries if e["row"] == row
                     and matches(e, corner, vout=vout)]
            cells.append(fmt(found[0]) if found else "no value")
        lines.append(f"| {words} | " + " | ".join(cells) + " |")
    return lines


def area_table(sources):
    record = describe_signoff_run(sources.core, "signoff run signoff/flaramp_core.toml")
    sources.runs.append(("drawn core", "core sign-off run", record))
    report = json.loads((sources.core / "report.json").read_text(encoding="utf-8"))
    area = report.get("figures", {}).get("flaramp.area_um2")
    if not isinstance(area, (int, float)):
        raise TableError(f"{sources.core}/report.json: no figure flaramp.area_um2")
    return ["## Area", "", "| cell | area |", "|---|---|",
            f"| flaramp (drawn core) | {area:.1f} um2 |"]


# DOCUMENT

# The datasheet's tables in their order, each a function of the sources that returns its lines.
# The runs table heads the document, so it lists the runs that these functions named.
TABLES = (extracted_table, schematic_table, model_table, polezero_table, corner_sweep_table,
          startup_table, ramp_table, noise_psrr_table, noise_split_table, supply_table,
          area_table)


def document(sources):
    body = []
    for table in TABLES:
        body += [""] + table(sources)
    head = ["# flaramp datasheet tables", "",
            f"This part is generated by `{GENERATOR}` from the runs in the table below. "
            "The datasheet runs are made by `scripts/datasheet_runs.sh` "
            "(`make datasheet-runs`).", "",
            "## Runs", ""] + runs_table(sources.runs)
    return "\n".join(head + body) + "\n"


BEGIN = f"<!-- BEGIN TABLES: generated by {GENERATOR}; edit the generator, not this part -->"
END = "<!-- END TABLES -->"


def into_datasheet(datasheet, tables):
    """The datasheet with the text between its markers replaced by the tables, one heading
    level down (the tables' title becomes a section of the datasheet)."""
    if datasheet.count(BEGIN) != 1 or datasheet.count(END) != 1 or \
            datasheet.index(BEGIN) > datasheet.index(END):
        raise TableError("the datasheet must hold the BEGIN and END markers once each, in order")
    lines = tables.rstrip("\n").split("\n")
    if not lines[0].startswith("# "):
        raise TableError("internal: the tables have no title")
    body = ["#" + line if line.startswith("#") else line for line in lines[1:]]
    head, rest = datasheet.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n" + "\n".join(body).strip("\n") + "\n\n" + END + tail


def schematic_benches(script):
    """The benches that scripts/datasheet_runs.sh runs on the schematic."""
    text = Path(script).read_text(encoding="utf-8")
    found = re.search(r'^BENCHES="([^"]*)"', text, re.MULTILINE)
    if not found:
        raise TableError(f"{script}: no BENCHES line")
    return found.group(1).split()


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/flaramp.toml",
                        help="the configuration whose rows the tables list (default %(default)s)")
    parser.add_argument("--full", default="build/signoff/flaramp",
                        help="the full sign-off run's folder (default %(default)s)")
    parser.add_argument("--core", default="build/signoff/flaramp_core",
                        help="the core sign-off run's folder (default %(default)s)")
    parser.add_argument("--datasheet", default="build/datasheet",
                        help="the datasheet runs' folder (default %(default)s)")
    parser.add_argument("--model-long", default="build/model/long",
                        help="the model's long runs (default %(default)s)")
    parser.add_argument("--runs-script", default="scripts/datasheet_runs.sh",
                        help="the script whose BENCHES run on the schematic "
                             "(default %(default)s)")
    parser.add_argument("--out", default="doc/datasheet.md",
                        help="the datasheet, whose tables lie between the BEGIN and END markers")
    args = parser.parse_args(argv)
    try:
        sources = Sources(args.config, args.full, args.core, args.datasheet, args.model_long,
                          schematic_benches(args.runs_script))
        text = document(sources)
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError,
            json.JSONDecodeError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    try:
        merged = into_datasheet(Path(args.out).read_text(encoding="utf-8"), text)
    except (TableError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    Path(args.out).write_text(merged, encoding="utf-8")
    print(f"wrote the tables into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
