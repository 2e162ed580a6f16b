#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise  # noqa: E402

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
LIMIT_UV = 26


class TableError(Exception):
    """A noise run's figures are missing or garbled."""


def read_post(path):
    """The figures of a noise bench's post.log."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as err:
        raise TableError(f"{path}: can't read: {err.strerror}") from None
    figures = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        found = FIGURE_LINE.match(line.strip())
        if not found:
            raise TableError(f"{path}: line {line.strip()!r} is neither a note nor a figure")
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            raise TableError(f"{path}: figure line {line.strip()!r} holds no number") from None
    for name in ("vn_1k_1m_uv", "en_1k_nv"):
        if name not in figures:
            raise TableError(f"{path}: no {name}")
    if not any(name.startswith("share_") for name in figures):
        raise TableError(f"{path}: no share figures (a run on the extracted core gives none; "
                         "take the schematic's)")
    return figures


def share_text(value):
    return "< 0.01" if value < 0.01 else f"{value:.3g}"


def density_text(value):
    return "< 0.1" if value < 0.1 else f"{value:.3g}"


def table(run, corners):
    figures = {c: read_post(Path(run) / "spec" / "noise" / c / "post.log") for c in corners}
    head = "| group |" + "".join(f" share at {c}, % | at 1 kHz, nV/sqrt(Hz) |" for c in corners)
    lines = [head, "|---|" + "---|---|" * len(corners)]
    for key, words, _ in noise.GROUPS:
        shares = [f.get(f"share_{key}_pct") for f in figures.values()]
        if all(share is None for share in shares) or (
                key in noise.MAY_BE_SILENT and not any(shares)):
            continue
        cells = []
        for corner in corners:
            share = figures[corner].get(f"share_{key}_pct")
            density = figures[corner].get(f"en_1k_{key}_nv")
            if share is None or density is None:
                cells += ["no device", "no device"]
            else:
                cells += [share_text(share), density_text(density)]
        lines.append(f"| {words} | " + " | ".join(cells) + " |")
    total = []
    for corner in corners:
        total += [f"{figures[corner]['vn_1k_1m_uv']:.3g} uV rms",
                  f"{figures[corner]['en_1k_nv']:.3g}"]
    lines.append("| output, 1 kHz to 1 MHz | " + " | ".join(total) + " |")
    lines += ["", f"Estimates from .noise at the power-up's operating point, against "
              f"{LIMIT_UV} uV rms from 1 kHz to 1 MHz (a tenth of the ramp generator's LSB at "
              "x1); each share is the group's part of the output noise power in that band."]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="the device groups' noise shares as a "
                                     "markdown table, from a noise run on the schematic")
    parser.add_argument("run", help="the signoff sim run's folder (its --out)")
    parser.add_argument("--corners", default="tt", help="corners, with commas between them")
    args = parser.parse_args(argv)
    try:
        print(table(args.run, args.corners.split(",")))
    except TableError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
