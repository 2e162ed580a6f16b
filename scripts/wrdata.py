"""Reader for ngspice wrdata files, and the frame that prints a measurement's figures."""

import math
import os
import sys


class WrDataError(Exception):
    """The data file can't be used: missing, garbled, or without what was asked for."""


class MeasureError(Exception):
    """The data were read, but the measurement can't be made (no step, not settled, ...)."""


class Table:
    """One wrdata file: the scale, and the columns of each vector by name."""

    def __init__(self, path, names, rows):
        self.path = path
        self.names = names
        self.scale_name = names[0]
        self._rows = rows
        self.scale = [r[0] for r in rows]
        self._columns = {}
        for index, name in enumerate(names):
            self._columns.setdefault(name.lower(), []).append(index)

    def __len__(self):
        return len(self._rows)

    def _indices(self, name):
        key = name.lower()
        if key not in self._columns:
            raise WrDataError(
                f"{self.path}: no vector '{name}' (header has: {' '.join(self.names)})")
        idx = self._columns[key]
        if idx[0] == 0:
            raise WrDataError(f"{self.path}: '{name}' is the scale, not a vector")
        if len(idx) > 2 or (len(idx) == 2 and idx[1] != idx[0] + 1):
            raise WrDataError(
                f"{self.path}: vector name '{name}' stands in columns {idx}: ambiguous")
        return idx

    def real(self, name):
        idx = self._indices(name)
        if len(idx) != 1:
            raise WrDataError(f"{self.path}: vector '{name}' is complex (two columns), not real")
        k = idx[0]
        return [r[k] for r in self._rows]

    def complex(self, name):
        idx = self._indices(name)
        if len(idx) != 2:
            raise WrDataError(f"{self.path}: vector '{name}' is real (one column), not complex")
        k, j = idx
        return [complex(r[k], r[j]) for r in self._rows]


def read(path, min_points=3, allow_equal_scale=False):
    """A wrdata file written with wr_singlescale and wr_vecnames (numdgt=12 keeps close time
    steps apart): a header of vector names, then a line a point, the scale first and a complex
    vector in two columns under its name. Any defect raises WrDataError."""
    try:
        with open(path, "r", encoding="ascii", errors="strict") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise WrDataError(f"{path}: no such file (did the simulation write it?)") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise WrDataError(f"{path}: can't read: {exc}") from None
    lines = text.split("\n")
    if not lines or not lines[0].strip():
        raise WrDataError(f"{path}: empty file or no header line")
    names = lines[0].split()
    if len(names) < 2:
        raise WrDataError(f"{path}: header holds no vector: {lines[0].strip()!r}")
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise WrDataError(f"{path}: header line is numbers, not names (wr_vecnames not set?)")
    # Drop trailing blank lines; a blank line before more data means two sweeps in one file.
    body = lines[1:]
    while body and not body[-1].strip():
        body.pop()
    rows = []
    for number, line in enumerate(body, start=2):
        fields = line.split()
        if not fields:
            raise WrDataError(f"{path}:{number}: blank line between data (more than one sweep?)")
        if len(fields) != len(names):
            raise WrDataError(
                f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise WrDataError(f"{path}:{number}: not a number: {field!r}") from None
            if not math.isfinite(value):
                raise WrDataError(f"{path}:{number}: {field} is not a finite number")
            row.append(value)
        if rows:
            previous = rows[-1][0]
            if row[0] < previous or (row[0] == previous and not allow_equal_scale):
                raise WrDataError(
                    f"{path}:{number}: scale '{names[0]}' not increasing "
                    f"({previous:.9g} then {row[0]:.9g})")
        rows.append(row)
    if len(rows) < min_points:
        raise WrDataError(f"{path}: {len(rows)} points, fewer than the {min_points} needed")
    return Table(path, names, rows)


def data_path(argument, default_name):
    """The file named on the command line, else $SIGNOFF_DIR/default_name."""
    if argument:
        return argument
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WrDataError(f"no data file given and SIGNOFF_DIR is not set (looked for {default_name})")
    return os.path.join(folder, default_name)


def figure(name, value):
    """One 'name = number' line; refuses a value that is not a finite number."""
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"figure {name} is not a finite number: {value!r}")
    if value == 0:
        value = 0.0  # no '-0'
    return f"{name} = {value:.6g}"


def main(measure, argv=None):
    """Run measure(argv) -> list of output lines; print them only if all went well.

    Lines are either figure() lines or notes starting with '#'. Any WrDataError, MeasureError
    (or a line of another shape) prints 'error: ...' on stderr and returns 1, printing nothing
    on stdout.
    """
    try:
        lines = measure(sys.argv[1:] if argv is None else argv)
        for line in lines:
            if not (line.startswith("#") or " = " in line):
                raise MeasureError(f"internal: output line of unknown shape: {line!r}")
    except (WrDataError, MeasureError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
