"""The main job's table: each figure that `signoff sim` printed beside its row's limit."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet_table import same_value  # noqa: E402
from results_table import meets  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN_LINE = re.compile(r"^(\w+) (\w+) ((?:\w+=\S+ ?)*): (.*)$")
FIGURE = re.compile(r"^(\w+)=([-+0-9.eE]+)$")
CORNER = "tt"

# The map bench is the loop deck without rows, so its figures are judged by the loop's rows.
ROW_BENCH = {"map": "loop"}

# (bench, load, words, figure, label, format, rows that judge it)
EXPECTED = (
    ("map", "150p", "loop, 0.15 nF", "pm_deg", "phase margin", "{:.1f}", ("pm",)),
    ("map", "150p", "loop, 0.15 nF", "gm_db", "gain margin", "{:.1f}", ("gm_150p",)),
    ("local", "150p", "local loop, 0.15 nF", "ll_pm_deg", "phase margin", "{:.1f}",
     ("own_r3_local_pm",)),
    ("local", "150p", "local loop, 0.15 nF", "ll_gm_db", "gain margin", "{:.1f}",
     ("own_r3_local_gm",)),
    ("map", "1n", "loop, 1 nF", "ugf_mhz", "unity-gain frequency", "{:.3f}", ("ugf",)),
    ("map", "1n", "loop, 1 nF", "a0_db", "DC gain", "{:.1f}", ("dc_gain",)),
    ("map", "1.5n", "loop, 1.5 nF", "pm_deg", "phase margin", "{:.1f}", ("pm", "own_heavy_pm")),
    ("ramp", "1n", "10-bit ramp, 1 nF", "inl_mv", "INL", "{:.3f}", ("ramp_tt", "own_ramp_1n")),
    ("powerdown", "1.5n", "power-down (EN), 1.5 nF", "t_ready_us",
     "wake-up to a 0.3 V input after EN rises", "{:.2f}", ("own_pd_wake",)),
    ("powerdown", "1.5n", "power-down (EN), 1.5 nF", "idd_off_na", "supply current with EN low",
     "{:.1f}", ("own_pd_idd",)),
)


class TableError(Exception):
    pass


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except OSError as exc:
        raise TableError(f"{path}: can't read: {exc}") from None
    except tomllib.TOMLDecodeError as exc:
        raise TableError(f"{path}: not TOML: {exc}") from None


def load_rows(config):
    """{name: row} of a signoff configuration and the file it includes."""
    text = read_toml(config)
    specs = list(text.get("spec", []))
    if "include" in text:
        # signoff reads an include relative to the project's root
        specs = list(read_toml(ROOT / text["include"]).get("spec", [])) + specs
    rows = {}
    for row in specs:
        if "name" not in row or "figure" not in row:
            raise TableError(f"{config}: a [[spec]] without name or figure")
        rows[row["name"]] = row
    return rows


def read_runs(paths):
    """{(bench, cload): (conditions, {figure: value})} from signoff sim's output lines."""
    runs = {}
    for path in paths:
        try:
            with open(path, encoding="utf-8", errors="replace") as handle:
                lines = handle.read().splitlines()
        except OSError as exc:
            raise TableError(f"{path}: can't read: {exc}") from None
        for number, line in enumerate(lines, start=1):
            match = RUN_LINE.match(line)
            if not match or match.group(1).startswith("row"):
                continue
            bench, conditions, figures = match.group(1), match.group(3), match.group(4)
            conditions = dict(item.split("=", 1) for item in conditions.split())
            cload = conditions.get("cload")
            values = {}
            for item in figures.split(", "):
                field = FIGURE.match(item.strip())
                if not field:
                    raise TableError(f"{path}:{number}: can't read {item.strip()!r} of {bench} "
                                     f"at cload={cload}: {figures[:120]}")
                values[field.group(1)] = float(field.group(2))
            key = (bench, cload)
            if key in runs:
                raise TableError(f"{path}:{number}: {bench} at cload={cload} printed twice")
            runs[key] = (conditions, values)
    return runs


def check_row(row, bench, conditions):
    """Refuse a row that does not judge this run: another figure, corner or condition."""
    name = row["name"]
    if row["figure"].split(".")[0] != ROW_BENCH.get(bench, bench):
        raise TableError(f"row {name} judges {row['figure']}, not the {bench} bench")
    if CORNER not in row.get("corners", [CORNER]):
        raise TableError(f"row {name} does not run at {CORNER}")
    if "min" not in row and "max" not in row:
        raise TableError(f"row {name} has no limit")
    for key, allowed in row.get("at", {}).items():
        allowed = allowed if isinstance(allowed, list) else [allowed]
        if key not in conditions:
            raise TableError(f"row {name} sets {key}, which the {bench} run does not print")
        if not any(same_value(conditions[key], value) for value in allowed):
            raise TableError(f"row {name} holds {key} at {allowed}, the {bench} run at "
                             f"{conditions[key]}")


def limit_text(row):
    bounds = " and ".join(f"{key} {row[key]:g}" for key in ("min", "max") if key in row)
    return f"{bounds} {row.get('unit', '')}".rstrip()


def table(runs, rows):
    lines = ["| run | figure | value | limit | row | state |", "|---|---|---|---|---|---|"]
    met = total = 0
    for bench, cload, words, figure, label, form, names in EXPECTED:
        if (bench, cload) not in runs:
            raise TableError(f"no run of {bench} at cload={cload}")
        conditions, values = runs[(bench, cload)]
        if figure not in values:
            raise TableError(f"{bench} at cload={cload} printed no {figure}")
        value = values[figure]
        for name in names:
            if name not in rows:
                raise TableError(f"no row {name} in the configuration")
            row = rows[name]
            check_row(row, bench, conditions)
            state = "met" if meets(row, value) else "missed"
            met += state == "met"
            total += 1
            unit = row.get("unit", "")
            kind = " (stretch)" if row.get("stretch") else ""
            lines.append(f"| {words} | {label} | {form.format(value)} {unit} | "
                         f"{limit_text(row)} | {name}{kind} | {state} |")
    lines += ["", f"{met} of {total} limits met at {CORNER}."]
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", metavar="LOG",
                        help="the standard output of one `signoff sim` run")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "flaramp.toml"),
                        help="the configuration whose rows give the limits")
    args = parser.parse_args(argv)
    try:
        lines = table(read_runs(args.logs), load_rows(args.config))
    except TableError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
