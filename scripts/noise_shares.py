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
    return figures


def read_corners(run, corners, names, why=""):
    """{corner: figures} of a run's noise bench; every corner must hold every name."""
    result = {}
    for corner in corners:
        path = Path(run) / "spec" / "noise" / corner / "post.log"
        figures = read_post(path)
        missing = [name for name in names if name not in figures]
        if missing:
            raise TableError(f"{path}: no {', '.join(missing)}{why}")
        result[corner] = figures
    return result


def share_text(value):
    return "< 0.01" if abs(value) < 0.01 else f"{value:.3g}"


def density_text(value):
    return "< 0.1" if value < 0.1 else f"{value:.3g}"


# TABLES

def share_table(run, corners):
    """The device groups' shares of the output noise power from 1 kHz to 1 MHz."""
    figures = read_corners(run, corners, ("vn_1k_1m_uv", "en_1k_nv"))
    for corner, values in figures.items():
        if not any(name.startswith("share_") for name in values):
            raise TableError(f"{corner}: no share figures (a run on the extracted core gives "
                             "none; take the schematic's)")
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
    return lines


def copy_table(run, corners):
    """fa_bias's share split by the copies of its lines, alone and coherent, at each corner."""
    names = [f"copy_{key}{part}_pct" for key, _, _ in noise.COPIES for part in ("_alone", "")]
    names += ["copy_fa_bias_pct", "copy_sum_pct", "copy_check_pct", "copy_residual_pct"]
    figures = read_corners(run, corners, names, " (the copy split runs on the schematic only)")
    head = "| copies | line |" + "".join(f" alone at {c}, % | coherent at {c}, % |"
                                         for c in corners)
    lines = [head, "|---|---|" + "---|---|" * len(corners)]
    for key, words, line in noise.COPIES:
        cells = []
        for corner in corners:
            cells += [share_text(figures[corner][f"copy_{key}_alone_pct"]),
                      share_text(figures[corner][f"copy_{key}_pct"])]
        lines.append(f"| {words} | {line} | " + " | ".join(cells) + " |")
    rows = (("sum of the coherent parts, % of the output's", "copy_sum_pct", 1),
            ("fa_bias, every copy hearing, % of the output's", "copy_fa_bias_pct", 1),
            ("sum against fa_bias, % of fa_bias's", "copy_check_pct", 1),
            ("every copy deaf, % of fa_bias's", "copy_residual_pct", 0))
    for words, name, column in rows:
        cells = []
        for corner in corners:
            value = share_text(figures[corner][name])
            cells += [value, ""] if column == 0 else ["", value]
        lines.append(f"| {words} | | " + " | ".join(cells) + " |")
    lines += ["", "Estimates from .noise on the schematic, as shares of the output noise power "
              "from 1 kHz to 1 MHz. A copy is made deaf to its line by a noiseless VCCS of its "
              "gm, from drain to source, that cancels its response while its gate still loads "
              "the line. Alone is fa_bias's power at OUT when that group alone hears its line. "
              "The copies' contributions are correlated and add as amplitudes, so the coherent "
              "part of a group is Re(a conj(A)), its amplitude a against that of every copy "
              "together A, taken as (P(all) + P(alone) - P(group deaf)) / 2; it is negative "
              "where the group cancels the others. The coherent parts must add up to fa_bias's "
              f"share within {100 * noise.COPY_TOLERANCE:g} % of it, and with every copy deaf "
              f"fa_bias must keep under {100 * noise.RESIDUAL_TOLERANCE:g} % of its power. The "
              "sum's small remainder grows with frequency, most likely where the copies' gate "
              "capacitance couples their drains back onto the lines."]
    return lines


def rb_table(run, corners):
    """Rb's noise at OUT from .noise beside 4kT*Rb*(Gmb/Gm1)^2, with the formula's inputs."""
    rows = (("Rb at OUT, 1 kHz to 1 MHz, .noise", "rb_uv", "uV rms"),
            ("4kT Rb (Gmb/Gm1)^2 through the closed loop, 1 kHz to 1 MHz", "rb_formula_uv",
             "uV rms"),
            ("input density sqrt(4kT Rb) Gmb/Gm1", "en_rb_in_nv", "nV/sqrt(Hz)"),
            ("Rb, the kit's r_dc", "rb_kohm", "kohm"),
            ("Gmb, mean gm of M7 and M8", "gmb_us", "uS"),
            ("Gm1, mean gm of MI1 and MI2", "gm1_us", "uS"))
    figures = read_corners(run, corners, [name for _, name, _ in rows],
                           " (Rb's formula runs on the schematic only)")
    lines = ["| Rb | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for words, name, unit in rows:
        lines.append(f"| {words} | "
                     + " | ".join(f"{figures[c][name]:.3g} {unit}" for c in corners) + " |")
    return lines


def cds_table(run, corners):
    """The output noise after digital CDS, in uV and in the ramp generator's LSB."""
    rows = (("output noise, 1 kHz to 1 MHz", "vn_1k_1m_uv", "uV rms"),
            ("after CDS, 1 Hz to 10 MHz", "cds_uv", "uV rms"),
            (f"after CDS, in LSB at x1 ({noise.LSB_X1 * 1e6:.4g} uV)", "cds_lsb_x1", "LSB rms"),
            (f"after CDS, in LSB at x4 ({noise.LSB_X4 * 1e6:.3g} uV)", "cds_lsb_x4", "LSB rms"))
    figures = read_corners(run, corners, [name for _, name, _ in rows])
    lines = ["| noise | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for words, name, unit in rows:
        lines.append(f"| {words} | "
                     + " | ".join(f"{figures[c][name]:.3g} {unit}" for c in corners) + " |")
    lines += ["", "CDS subtracts two conversions 10 us apart, so the output density is weighted "
              "by 4 sin^2(pi f 10 us) before it is integrated; the ramp generator's LSB is "
              "0.27 V over 1024 codes at x1."]
    return lines


TABLES = {"shares": share_table, "copies": copy_table, "rb": rb_table, "cds": cds_table}


def main(argv):
    parser = argparse.ArgumentParser(description="a noise run's tables in markdown")
    parser.add_argument("run", help="the signoff sim run's folder (its --out)")
    parser.add_argument("--corners", default="tt", help="corners, with commas between them")
    parser.add_argument("--table", choices=sorted(TABLES), default="shares",
                        help="which table (default shares)")
    args = parser.parse_args(argv)
    try:
        print("\n".join(TABLES[args.table](args.run, args.corners.split(","))))
    except TableError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
