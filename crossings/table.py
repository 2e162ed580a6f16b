#!/usr/bin/env python3
"""Prints the crossing runs' rows (build/crossings/*.txt, written by crossings/run.sh) as the
Markdown table of doc/crossings.md. Fails on a missing run or an output it can't read."""

import re
import sys
from pathlib import Path

CORNERS = ["ss_cold_hi", "ff_hot_lo", "ss_cold_bp", "ff_hot_wp"]
BENCHES = ["bias", "gm2dc", "loop", "local", "step", "settle", "ramp", "startup", "lightstep",
           "powerdown"]
ROW = re.compile(r"^row (\w+), (met|missed): (\S+) (\S+) \((.*?)\) at (\S+)(.*?)(;|$)")


def main():
    lines = ["| case | bench | row | figure | limit | met | command |", "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for bench in BENCHES:
            path = Path("build/crossings") / f"{bench}_{corner}.txt"
            text = path.read_text()
            rows = [ROW.match(line) for line in text.splitlines() if line.startswith("row ")]
            if not rows or not all(rows):
                sys.exit(f"{path}: no row, or a row this script can't read")
            for m in rows:
                name, state, value, unit, limit, _, where, _ = m.groups()
                lines.append(f"| {corner}{where} | {bench} | {name} | {value} {unit} | {limit} | "
                             f"{'yes' if state == 'met' else '**no**'} | `signoff sim "
                             f"crossings/flaramp_crossings.toml {bench} --corner {corner}` |")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
