#!/usr/bin/env python3
"""The stability map's table and plot, from a signoff sim run over line resistance and load."""

import argparse
import math
import re
import sys
from pathlib import Path

PM_BOUND = 45.0  # deg, the loop rows' bound
OUT_PP_LINE = re.compile(r"^out_pp\s*=\s*(\S+)", re.MULTILINE)
BOUND_LINE = re.compile(r"^\s*if \$out_pp_v gt (\S+)\s*$", re.MULTILINE)
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
SUFFIXES = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3),
            ("k", 1e3), ("g", 1e9))


class MapError(Exception):
    """The grid or the run folder can't be read as a map."""


def spice_number(text):
    text = str(text).strip().lower()
    for suffix, scale in SUFFIXES:
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * scale
    return float(text)


def same(a, b):
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-18)


# ONE POINT

class Point:
    """A point's state: 'pm' (with pm_deg), 'rings', 'missing' or 'unparsed', and why."""

    def __init__(self, state, why="", pm_deg=None, out_pp=None):
        self.state = state
        self.why = why
        self.pm_deg = pm_deg
        self.out_pp = out_pp

    def cell(self):
        if self.state == "pm":
            text = f"{self.pm_deg:.1f}"
            return text + f" (under {PM_BOUND:g})" if self.pm_deg < PM_BOUND else text
        return self.state


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError:
        return None


def classify(folder):
    """The state of one run of the loop bench from its run.log, run.sp and post.log."""
    folder = Path(folder)
    log = read_text(folder / "run.log")
    if log is None:
        return Point("missing", "no run.log")
    found = OUT_PP_LINE.findall(log)
    if len(found) != 1:
        return Point("unparsed", f"{len(found)} out_pp lines in run.log")
    try:
        out_pp = float(found[0])
    except ValueError:
        return Point("unparsed", f"out_pp {found[0]!r} is not a number")
    if not math.isfinite(out_pp) or out_pp < 0:
        return Point("unparsed", f"out_pp {found[0]} is not a peak-to-peak value")
    deck = read_text(folder / "run.sp") or ""
    bounds = BOUND_LINE.findall(deck)
    try:
        bound = float(bounds[0]) if len(bounds) == 1 else None
    except ValueError:
        bound = None
    if bound is None:
        return Point("unparsed", "no single out_pp bound in run.sp", out_pp=out_pp)

    if out_pp > bound or "power-up did not settle" in log:
        return Point("rings", f"OUT moved {out_pp * 1e3:.3g} mV in the power-up's last 10 us "
                     f"(bound {bound * 1e3:g} mV)", out_pp=out_pp)
    if "no loop data written" in log:
        note = next(line for line in log.splitlines() if "no loop data written" in line)
        return Point("rings", note.lstrip("# ").strip(), out_pp=out_pp)

    post = read_text(folder / "post.log")
    if post is None:
        return Point("unparsed", "no post.log", out_pp=out_pp)
    figures = {}
    for line in post.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    try:
        pm = float(figures["pm_deg"])
    except (KeyError, ValueError):
        return Point("unparsed", "no pm_deg in post.log", out_pp=out_pp)
    if not math.isfinite(pm):
        return Point("unparsed", f"pm_deg {figures['pm_deg']} is not finite", out_pp=out_pp)
    return Point("pm", pm_deg=pm, out_pp=out_pp)


# THE GRID

def point_conditions(name, corners):
    """(corner, {parameter: value}) of a point folder named CORNER_NAME_VALUE_..., or None."""
    for corner in sorted(corners, key=len, reverse=True):
        if not name.startswith(corner + "_"):
            continue
        tokens = name[len(corner) + 1:].split("_")
        if len(tokens) % 2:
            return None
        try:
            return corner, {tokens[k]: spice_number(tokens[k + 1])
                            for k in range(0, len(tokens), 2)}
        except ValueError:
            return None
    return None


def read_map(run, corners, rlines, cloads, bench="map"):
    """({(corner, rline, cload): Point}, [folders outside the grid])."""
    folder = Path(run) / "spec" / bench
    found = {}
    extra = []
    for path in sorted(folder.iterdir()) if folder.is_dir() else []:
        if not path.is_dir():
            continue
        parsed = point_conditions(path.name, corners)
        key = None
        if parsed and set(parsed[1]) == {"rline", "cload"}:
            corner, values = parsed
            key = next(((corner, r, c) for r in rlines for c in cloads
                        if same(values["rline"], r) and same(values["cload"], c)), None)
        if key is None or key in found:
            extra.append(path.name)
            continue
        found[key] = path
    points = {}
    for corner in corners:
        for rline in rlines:
            for cload in cloads:
                key = (corner, rline, cload)
                points[key] = classify(found[key]) if key in found else \
                    Point("missing", "no run folder")
    return points, extra


# OUTPUTS

def ohm_text(value):
    return f"{value:g} ohm"


def nf_text(value):
    return f"{value * 1e9:g} nF"


def markdown(points, extra, corners, rlines, cloads, run):
    lines = ["# Stability map", "",
             "Phase margin of the loop in degrees at 0.3 V, over the ramp line's resistance "
             "(rows) and the load spread along it (columns), the line being the 20-section RC "
             "ladder of benches/line.inc. A cell reads 'rings' where the power-up was not still "
             "at its end or the bench wrote no loop data, and 'missing' or 'unparsed' where a "
             f"run gave nothing to read. Runs from {run}.", ""]
    for corner in corners:
        lines += [f"## {corner}", "",
                  "| line resistance | " + " | ".join(nf_text(c) for c in cloads) + " |",
                  "|---|" + "---|" * len(cloads)]
        for rline in rlines:
            cells = [points[(corner, rline, cload)].cell() for cload in cloads]
            lines.append(f"| {ohm_text(rline)} | " + " | ".join(cells) + " |")
        lines.append("")
    notes = [f"- {corner}, {ohm_text(rline)}, {nf_text(cload)}: {point.state}, {point.why}"
             for (corner, rline, cload), point in points.items() if point.state != "pm"]
    notes += [f"- run folder {name}: not a point of the grid" for name in extra]
    if notes:
        lines += ["## Points without a phase margin", ""] + notes + [""]
    return "\n".join(lines)


def plot(points, corners, rlines, cloads, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.colors import Normalize

    colours = plt.get_cmap("RdYlGn")
    scale = Normalize(vmin=0, vmax=90)
    figure, axes = plt.subplots(1, len(corners), figsize=(4.2 * len(corners), 4.0), dpi=100,
                                squeeze=False)
    for axis, corner in zip(axes[0], corners):
        for i, rline in enumerate(rlines):
            for j, cload in enumerate(cloads):
                point = points[(corner, rline, cload)]
                if point.state == "pm":
                    face = colours(scale(point.pm_deg))
                    text = f"{point.pm_deg:.0f}"
                else:
                    face = {"rings": "black"}.get(point.state, "lightgrey")
                    text = point.state
                axis.add_patch(plt.Rectangle((j, i), 1, 1, facecolor=face, edgecolor="white"))
                red, green, blue = matplotlib.colors.to_rgb(face)
                colour = "white" if 0.3 * red + 0.59 * green + 0.11 * blue < 0.5 else "black"
                weight = "bold" if point.state == "pm" and point.pm_deg < PM_BOUND else "normal"
                axis.text(j + 0.5, i + 0.5, text, ha="center", va="center", fontsize=7,
                          color=colour, weight=weight)
        axis.set_xlim(0, len(cloads))
        axis.set_ylim(0, len(rlines))
        axis.set_xticks([j + 0.5 for j in range(len(cloads))])
        axis.set_xticklabels([f"{c * 1e9:g}" for c in cloads])
        axis.set_yticks([i + 0.5 for i in range(len(rlines))])
        axis.set_yticklabels([f"{r:g}" for r in rlines])
        axis.set_xlabel("load, nF")
        axis.set_ylabel("line resistance, ohm")
        axis.set_title(f"phase margin, deg, {corner}", fontsize=10)
    figure.text(0.5, 0.01, f"bold: under {PM_BOUND:g} deg; black: the power-up rings; grey: "
                "no run or no figure", ha="center", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def values(text, name):
    try:
        found = [spice_number(v) for v in text.split(",") if v.strip()]
    except ValueError:
        raise MapError(f"--{name} {text!r}: not a list of numbers") from None
    if not found or len(set(found)) != len(found) or found != sorted(found):
        raise MapError(f"--{name} {text!r}: needs distinct values in rising order")
    return found


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the signoff sim run's folder (its --out)")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--rline", required=True, help="line resistances in ohm, rising")
    parser.add_argument("--cload", required=True, help="loads in F (100p, 1.5n), rising")
    parser.add_argument("--md", required=True, help="the map's markdown file")
    parser.add_argument("--png", help="the map's plot")
    args = parser.parse_args(argv)
    try:
        corners = [c for c in args.corners.split(",") if c]
        if not corners:
            raise MapError("no corner")
        rlines, cloads = values(args.rline, "rline"), values(args.cload, "cload")
        points, extra = read_map(args.run, corners, rlines, cloads)
    except MapError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    Path(args.md).parent.mkdir(parents=True, exist_ok=True)
    Path(args.md).write_text(markdown(points, extra, corners, rlines, cloads, args.run),
                             encoding="utf-8")
    if args.png:
        Path(args.png).parent.mkdir(parents=True, exist_ok=True)
        plot(points, corners, rlines, cloads, args.png)
    counts = {}
    for point in points.values():
        counts[point.state] = counts.get(point.state, 0) + 1
    summary = ", ".join(f"{n} {state}" for state, n in sorted(counts.items()))
    print(f"wrote {args.md}" + (f" and {args.png}" if args.png else "") + f": {summary}"
          + (f", {len(extra)} folders outside the grid" if extra else ""))
    failed = counts.get("missing", 0) + counts.get("unparsed", 0) + len(extra)
    if failed:
        print(f"error: {failed} points missing, unparsed or outside the grid; the map shows "
              "them as such", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
