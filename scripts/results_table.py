#!/usr/bin/env python3
"""The README's results table, from a sign-off run's values.csv and report.json."""

import argparse
import csv
import json
import math
import sys
import tomllib
from pathlib import Path


def load_rows(config):
    """[(name, row dict, locked)] in file order, the included (locked) file first."""
    text = tomllib.loads(Path(config).read_text())
    rows = []
    if "include" in text:
        inc = tomllib.loads(Path(text["include"]).read_text())
        rows += [(r["name"], r, True) for r in inc.get("spec", [])]
        corners = [c["name"] for c in inc.get("corner", [])]
    else:
        corners = [c["name"] for c in text.get("corner", [])]
    rows += [(r["name"], r, False) for r in text.get("spec", [])]
    if not corners:
        raise ValueError(f"{config}: no corners")
    return rows, corners


def expected_runs(row):
    """How many runs a row takes at one corner: the product of its `at` lists (1 if none)."""
    at = row.get("at", {})
    counts = [len(v) if isinstance(v, list) else 1 for v in at.values()]
    return math.prod(counts) if counts else 1


def worst(row, values):
    """The worst value against the row's limit: the least for a min, the greatest for a max."""
    if "min" in row and "max" not in row:
        return min(values)
    if "max" in row and "min" not in row:
        return max(values)
    lo, hi = row["min"], row["max"]
    return min(values) if (lo - min(values)) >= (max(values) - hi) else max(values)


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def table(values_csv, config, report=None):
    rows, corners = load_rows(config)
    items = {}
    if report:
        for item in json.loads(Path(report).read_text())["checks"]["spec"]["items"]:
            items[item["name"]] = item.get("text", "")
    notes = []
    known = {name for name, _, _ in rows}
    found = {}
    with open(values_csv, newline="", encoding="utf-8") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{values_csv}: not a signoff values.csv (columns row, where, value)")
        for line in reader:
            name, where = line["row"], line["where"]
            if name not in known:
                raise ValueError(f"{values_csv}: unknown row {name!r}")
            corner = where.split()[0] if where else ""
            if corner not in corners:
                raise ValueError(f"{values_csv}: unknown corner in {where!r}")
            found.setdefault((name, corner), []).append(float(line["value"]))
    out = ["| row | limit | " + " | ".join(corners) + " |",
           "|---|---|" + "---|" * len(corners)]
    for name, row, locked in rows:
        limit = " and ".join(f"{k} {row[k]:g}" for k in ("min", "max") if k in row)
        unit = row.get("unit", "")
        kind = "" if locked else " (own)"
        kind += " (stretch)" if row.get("stretch") else ""
        cells = []
        wanted = row.get("corners", corners)
        # signoff leaves a row out of values.csv altogether when one of its runs gave no value,
        # so such a row points to its text in the report.
        if not any((name, c) in found for c in corners) and name in items and "no value" in items[name]:
            out.append(f"| {name}{kind} | {limit} {unit} | "
                       + " | ".join("see note" if c in wanted else "not a row here"
                                    for c in corners) + " |")
            notes.append(f"- {name}: {items[name]}")
            continue
        for corner in corners:
            if corner not in wanted:
                cells.append("not a row here")
                continue
            if "samples" in row:
                vals = found.get((name, corner), [])
                if not vals and corner != corners[0]:
                    cells.append(f"mismatch samples run at {corners[0]} only")
                    continue
                if not vals:
                    cells.append("no value")
                elif "statistic" in row:
                    cells.append(f"{vals[0]:.4g} {unit} {row['statistic']}, "
                                 f"{'met' if meets(row, vals[0]) else 'missed'}")
                else:
                    # every sample is judged, so the worst one stands for them
                    w = worst(row, vals)
                    cells.append(f"{w:.4g} {unit} worst of {len(vals)} samples, "
                                 f"{'met' if meets(row, w) else 'missed'}")
                continue
            vals = found.get((name, corner), [])
            need = expected_runs(row)
            if not vals:
                cells.append("no value in values.csv")
                continue
            w = worst(row, vals)
            text = f"{w:.4g} {unit}, {'met' if meets(row, w) else 'missed'}"
            if len(vals) < need:
                text += f"; {need - len(vals)} of {need} runs gave no value"
            cells.append(text)
        out.append(f"| {name}{kind} | {limit} {unit} | " + " | ".join(cells) + " |")
    if notes:
        out += ["", "Rows that signoff left out of values.csv (a run gave no value), in its words:", ""]
        out += notes
    return "\n".join(out)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="?", default="build/signoff/flaramp/spec/values.csv",
                        help="the run's values.csv (default %(default)s)")
    parser.add_argument("--config", default="signoff/flaramp.toml",
                        help="the configuration whose rows the table lists (default %(default)s)")
    parser.add_argument("--report", default="build/signoff/flaramp/report.json",
                        help="the run's report, for the rows left out of values.csv "
                             "(default %(default)s)")
    args = parser.parse_args(argv)
    try:
        print(table(args.values, args.config, args.report))
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
