"""main_table.py: the main job's short table, from the lines that `signoff sim` prints.

Usage:
    python3 scripts/main_table.py LOG [LOG ...]

Each LOG is the standard output of one `signoff sim` run, whose lines for a run read

    BENCH CORNER NAME=VALUE ...: FIGURE=NUMBER, FIGURE=NUMBER, ...

The table holds the loop at 0.15, 1 and 1.5 nF (map bench: UGF, phase margin, gain margin,
DC gain), the 10-bit ramp into 1 nF (ramp bench: INL) and EN's wake-up into 1.5 nF (powerdown
bench: wake-up time, supply current with EN low). A run that is missing, printed twice, or lacks
one of its figures fails (exit 1), as does a line that names a run but can't be read.
"""

import re
import sys

RUN_LINE = re.compile(r"^(\w+) (\w+) ((?:\w+=\S+ ?)*): (.*)$")
FIGURE = re.compile(r"^(\w+)=([-+0-9.eE]+)$")

# (bench, load) -> the figures printed for it: (figure, label, unit, format)
EXPECTED = (
    ("map", "150p", (("ugf_mhz", "UGF", "MHz", "{:.3f}"), ("pm_deg", "phase margin", "deg", "{:.1f}"),
                     ("gm_db", "gain margin", "dB", "{:.1f}"))),
    ("map", "1n", (("ugf_mhz", "UGF", "MHz", "{:.3f}"), ("pm_deg", "phase margin", "deg", "{:.1f}"),
                   ("a0_db", "DC gain", "dB", "{:.1f}"))),
    ("map", "1.5n", (("ugf_mhz", "UGF", "MHz", "{:.3f}"), ("pm_deg", "phase margin", "deg", "{:.1f}"),
                     ("gm_db", "gain margin", "dB", "{:.1f}"))),
    ("ramp", "1n", (("inl_mv", "10-bit ramp INL", "mV", "{:.3f}"),)),
    ("powerdown", "1.5n", (("t_ready_us", "wake-up after EN rises", "us", "{:.2f}"),
                           ("idd_off_na", "supply with EN low", "nA", "{:.1f}"))),
)


class TableError(Exception):
    pass


def read_runs(paths):
    """{(bench, cload): {figure: value}} from signoff sim's output lines."""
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
            cload = dict(item.split("=", 1) for item in conditions.split()).get("cload")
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
            runs[key] = values
    return runs


def table(runs):
    rows = ["| bench | load | figure | value |", "|---|---|---|---|"]
    for bench, cload, figures in EXPECTED:
        values = runs.get((bench, cload))
        if values is None:
            raise TableError(f"no run of {bench} at cload={cload}")
        for name, label, unit, form in figures:
            if name not in values:
                raise TableError(f"{bench} at cload={cload} printed no {name}")
            rows.append(f"| {bench} | {cload}F | {label} | {form.format(values[name])} {unit} |")
    return rows


def main(argv):
    if not argv:
        print("usage: main_table.py LOG [LOG ...]", file=sys.stderr)
        return 2
    try:
        rows = table(read_runs(argv))
    except TableError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
