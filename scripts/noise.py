import argparse
import bisect
import math
import os
import re
import sys

import wrdata

SPOTS = ((10.0, "en_10_nv"), (1e3, "en_1k_nv"), (1e5, "en_100k_nv"))
BAND = (1e3, 1e6)
DEVICES_FILE = "noise_devices.raw"
OP_FILE = "noise_op.raw"
SUM_TOLERANCE = 1e-3  # relative, between the groups' powers and the total
MATCH_TOLERANCE = 1e-3  # relative, between the two .noise runs' output densities
BOLTZMANN = 1.380649e-23

# CDS
# Digital CDS subtracts two conversions CDS_DELAY apart, which weights the density by
# 4 sin^2(pi f CDS_DELAY). The ramp generator's LSB is 0.27 V over 1024 codes at x1.
CDS_DELAY = 10e-6
CDS_BAND = (1.0, 10e6)
LSB_X1 = 0.27 / 1024
LSB_X4 = LSB_X1 / 4
CDS_PIECES = 16  # quadrature pieces a period of the weight

# RB'S FORMULA
RCHK_TOLERANCE = 0.01  # relative, between the kit's r_dc and V/I of the check resistor

# DEVICE GROUPS
# A device is named by its instances from the deck down, as ngspice prints them (lower case),
# without the kit's inner device. Every device must fit exactly one group.
GROUPS = (
    ("input_pair", "input pair MI1, MI2", r"xdut\.xgm1\.xmi[12]"),
    ("tail", "tail MT", r"xdut\.xgm1\.xmt"),
    ("sinks", "sinks MSL, MSR", r"xdut\.xgm1\.xms[lr]"),
    ("nmos_cascodes", "NMOS cascodes MCL, MCR", r"xdut\.xgm1\.xmc[lr]"),
    ("top_mirror", "top mirror M7, M8", r"xdut\.xgm1\.xm[78]"),
    ("bleeders", "bleeders MBL, MBR", r"xdut\.xgm1\.xmb[lr]"),
    ("pmos_cascodes", "PMOS cascodes M7C, M8C", r"xdut\.xgm1\.xm[78]c"),
    ("rb", "Rb", r"xdut\.xgm1\.xrb"),
    ("cp1_resistor", "Cp1's series resistor RCP", r"xdut\.xgm1\.xrcp"),
    ("mim_resistance", "series resistance of Cb, Cp1 and CV2",
     r"xdut\.xgm1\.xc(b\d+|p1\w*)|xdut\.xgm2\.xcv2\w*"),
    ("fa_gm2", "fa_gm2", r"xdut\.xgm2\.x(mq|mqr|mtq|ma|mb|mpf|m12)"),
    ("fa_out", "fa_out", r"xdut\.xout\.x(mp|ml|mpr|mnr)"),
    ("fa_bias", "fa_bias", r"xdut\.xbias(?!(\.\w+)*\.xm(en|pd)\w*$)(\.\w+)+"),
    ("power_down", "power-down switches", r"xdut(\.\w+)*\.xm(en|pd)\w*"),
    ("testbench", "testbench (ramp line, rppd check)", r"rline|xrchk"),
)
# An off switch and the check resistor, which has no path to OUT, may be silent.
MAY_BE_SILENT = ("power_down", "testbench")
EXTRACTED = re.compile(r"xdut\.x\d+")

# COPIES OF THE BIAS LINES
# The deck's groups of copies outside fa_bias. Its file copies_alone_KEY.raw holds the run in
# which that group alone hears its line, copies_deaf_KEY.raw the run in which it alone is deaf;
# the key nothing gives every copy deaf (alone) and every copy hearing (deaf).
COPIES = (
    ("sinks", "sinks MSL, MSR", "NB"),
    ("tail", "tail MT", "PB"),
    ("classab", "class-AB and output stage MTQ, MPF, MNR", "NB, PB"),
    ("bleeders", "bleeders MBL, MBR", "NB"),
    ("ncasc", "NMOS cascodes MCL, MCR", "NC"),
    ("pcasc", "PMOS cascodes M7C, M8C", "PC"),
)
# The split's runs do not add exactly: the coherent parts' sum falls about 1 % short, most of it
# near 1 MHz, where the copies' gate capacitance couples their drains back onto the lines.
COPY_TOLERANCE = 0.02  # relative to fa_bias's power: the coherent parts' sum
RESIDUAL_TOLERANCE = 0.01  # relative to fa_bias's power: every copy deaf


# BAND POWER

def density_at(freq, density, f):
    """Density at f, interpolated linearly in log-log between the two samples around it."""
    if not freq[0] <= f <= freq[-1]:
        raise wrdata.MeasureError(
            f"{f:.6g} Hz lies outside the sweep ({freq[0]:.6g} to {freq[-1]:.6g} Hz)")
    k = min(max(bisect.bisect_right(freq, f) - 1, 0), len(freq) - 2)
    f0, f1 = freq[k], freq[k + 1]
    y0, y1 = math.log(density[k]), math.log(density[k + 1])
    x = (math.log(f) - math.log(f0)) / (math.log(f1) - math.log(f0))
    return math.exp(y0 + (y1 - y0) * x)


def power_at(freq, power, f):
    """A power spectral density at f: log-log between two positive samples, else linear."""
    if not freq[0] <= f <= freq[-1]:
        raise wrdata.MeasureError(
            f"{f:.6g} Hz lies outside the sweep ({freq[0]:.6g} to {freq[-1]:.6g} Hz)")
    k = min(max(bisect.bisect_right(freq, f) - 1, 0), len(freq) - 2)
    f0, f1, p0, p1 = freq[k], freq[k + 1], power[k], power[k + 1]
    if p0 > 0 and p1 > 0:
        x = math.log(f / f0) / math.log(f1 / f0)
        return math.exp(math.log(p0) + (math.log(p1) - math.log(p0)) * x)
    return p0 + (p1 - p0) * (f - f0) / (f1 - f0)


def power_law_integral(f0, f1, p0, p1):
    """Integral of a power spectral density from f0 to f1, taken as a power law between them."""
    if p0 == p1:
        return p0 * (f1 - f0)
    n = math.log(p1 / p0) / math.log(f1 / f0)
    if abs(n + 1) < 1e-9:
        return p0 * f0 * math.log(f1 / f0)
    return p0 * f0 / (n + 1) * ((f1 / f0) ** (n + 1) - 1)


def band_edges(freq, lo, hi):
    if not 0 < lo < hi:
        raise wrdata.MeasureError(f"the band needs 0 < lo < hi, got {lo:g} and {hi:g}")
    # A band edge within rounding of the sweep's end counts as that end.
    if freq[0] * (1 - 1e-9) <= lo < freq[0]:
        lo = freq[0]
    if freq[-1] < hi <= freq[-1] * (1 + 1e-9):
        hi = freq[-1]
    if lo < freq[0] or hi > freq[-1]:
        raise wrdata.MeasureError(
            f"the band {lo:.6g} to {hi:.6g} Hz is not inside the sweep "
            f"({freq[0]:.6g} to {freq[-1]:.6g} Hz)")
    return [lo] + [f for f in freq if lo < f < hi] + [hi]


def band_power(freq, power, lo, hi):
    """Integral of a power spectral density (V^2/Hz) from lo to hi, in V^2."""
    edges = band_edges(freq, lo, hi)
    total = 0.0
    for f0, f1 in zip(edges, edges[1:]):
        p0, p1 = power_at(freq, power, f0), power_at(freq, power, f1)
        if p0 > 0 and p1 > 0:
            total += power_law_integral(f0, f1, p0, p1)
        else:
            total += (p0 + p1) / 2 * (f1 - f0)
    return total


def integrated_noise(freq, density, lo, hi):
    """RMS noise from lo to hi of a density in V/sqrt(Hz), in V."""
    return math.sqrt(band_power(freq, [d * d for d in density], lo, hi))


def log_simpson(freq, power):
    """Integral of a power spectral density over its whole sweep, by Simpson's rule in ln f.

    The rule is linear in the spectrum, so sums and differences of spectra integrate to the
    same sums and differences. It needs a sweep evenly spaced in ln f with an even number of
    intervals.
    """
    count = len(freq) - 1
    if count < 2 or count % 2:
        raise wrdata.MeasureError(f"Simpson's rule needs an even number of intervals, not {count}")
    step = math.log(freq[-1] / freq[0]) / count
    for k, f in enumerate(freq):
        if abs(math.log(f / freq[0]) - k * step) > 1e-6 * step * count:
            raise wrdata.MeasureError(f"the sweep is not evenly spaced in ln f at {f:.6g} Hz")
    total = power[0] * freq[0] + power[-1] * freq[-1]
    for k in range(1, count):
        total += (4 if k % 2 else 2) * power[k] * freq[k]
    return total * step / 3


# Five-point Gauss-Legendre nodes and weights on [-1, 1]
GAUSS = ((0.0, 0.5688888888888889),
         (-0.5384693101056831, 0.4786286704993665), (0.5384693101056831, 0.4786286704993665),
         (-0.9061798459386640, 0.2369268850561891), (0.9061798459386640, 0.2369268850561891))


def cds_power(freq, power, delay, lo, hi):
    """Integral from lo to hi of a power spectral density weighted by 4 sin^2(pi f delay), in V^2.

    Between samples the density is a power law (linear where a sample is not positive); each
    interval is cut into pieces of at most 1/CDS_PIECES of the weight's period, 1/delay, and
    each piece is integrated by Gauss-Legendre.
    """
    if not delay > 0:
        raise wrdata.MeasureError(f"the CDS delay must be positive, got {delay!r}")
    edges = band_edges(freq, lo, hi)
    total = 0.0
    for f0, f1 in zip(edges, edges[1:]):
        p0, p1 = power_at(freq, power, f0), power_at(freq, power, f1)
        if p0 > 0 and p1 > 0:
            slope = math.log(p1 / p0) / math.log(f1 / f0)

            def density(f, p0=p0, f0=f0, slope=slope):
                return p0 * (f / f0) ** slope
        else:
            def density(f, p0=p0, p1=p1, f0=f0, f1=f1):
                return p0 + (p1 - p0) * (f - f0) / (f1 - f0)
        pieces = max(1, math.ceil((f1 - f0) * delay * CDS_PIECES))
        width = (f1 - f0) / pieces
        for k in range(pieces):
            middle = f0 + (k + 0.5) * width
            for x, w in GAUSS:
                f = middle + x * width / 2
                total += w * width / 2 * density(f) * 4 * math.sin(math.pi * f * delay) ** 2
    return total


def cds_lines(freq, density):
    """The output noise after CDS from noise.dat's density, in uV rms and in LSB."""
    power = [d * d for d in density]
    vn = math.sqrt(cds_power(freq, power, CDS_DELAY, *CDS_BAND))
    return [f"# after CDS: density weighted by 4 sin^2(pi f {CDS_DELAY * 1e6:g} us), "
            f"{CDS_BAND[0]:g} to {CDS_BAND[1]:g} Hz; LSB {LSB_X1 * 1e6:.4g} uV at x1, "
            f"{LSB_X4 * 1e6:.4g} uV at x4",
            wrdata.figure("cds_uv", vn * 1e6),
            wrdata.figure("cds_lsb_x1", vn / LSB_X1),
            wrdata.figure("cds_lsb_x4", vn / LSB_X4)]


# NGSPICE'S ASCII RAW FILE

def read_raw(path):
    """(names, columns) of a real ascii raw file of one plot, as ngspice's write gives it."""
    try:
        with open(path, "r", encoding="ascii", errors="strict") as handle:
            lines = handle.read().split("\n")
    except FileNotFoundError:
        raise wrdata.WrDataError(f"{path}: no such file (did the simulation write it?)") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise wrdata.WrDataError(f"{path}: can't read: {exc}") from None
    header = {}
    number = 0
    for number, line in enumerate(lines):
        if line == "Variables:":
            break
        key, sep, value = line.partition(":")
        if not sep:
            raise wrdata.WrDataError(f"{path}:{number + 1}: not a raw file's header line")
        header[key.strip()] = value.strip()
    else:
        raise wrdata.WrDataError(f"{path}: no 'Variables:' line")
    if header.get("Flags") != "real":
        raise wrdata.WrDataError(f"{path}: flags {header.get('Flags')!r}, expected 'real'")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise wrdata.WrDataError(f"{path}: no number of variables or points") from None
    names = []
    for k, line in enumerate(lines[number + 1:number + 1 + count]):
        fields = line.split("\t")
        if len(fields) != 4 or fields[0] or fields[1] != str(k):
            raise wrdata.WrDataError(f"{path}: variable line {line!r} is not '\\tINDEX\\tNAME\\tTYPE'")
        names.append(fields[2])
    start = number + 1 + count
    if len(names) != count or start >= len(lines) or lines[start] != "Values:":
        raise wrdata.WrDataError(f"{path}: {len(names)} variables listed, {count} announced, "
                                 "or no 'Values:' line after them")
    # Each point is its variables' lines, then a blank line.
    body = lines[start + 1:]
    if len(body) < (count + 1) * points:
        raise wrdata.WrDataError(f"{path}: {len(body)} value lines where {points} points of "
                                 f"{count} variables need {(count + 1) * points}")
    if any(line.strip() for line in body[(count + 1) * points:]):
        raise wrdata.WrDataError(f"{path}: more values than {points} points of {count} variables")
    columns = [[] for _ in names]
    for k, line in enumerate(body[:(count + 1) * points]):
        point, variable = divmod(k, count + 1)
        number = start + k + 2
        if variable == count:
            if line.strip():
                raise wrdata.WrDataError(f"{path}:{number}: {line!r} where point {point} ends")
            continue
        fields = line.split()
        expected = 2 if variable == 0 else 1
        if len(fields) != expected or (expected == 2 and fields[0] != str(point)):
            raise wrdata.WrDataError(f"{path}:{number}: {line!r} is not point {point}'s "
                                     f"variable {variable}")
        try:
            value = float(fields[-1])
        except ValueError:
            raise wrdata.WrDataError(f"{path}:{number}: not a number: {fields[-1]!r}") from None
        if not math.isfinite(value):
            raise wrdata.WrDataError(f"{path}:{number}: {fields[-1]} is not a finite number")
        columns[variable].append(value)
    return names, columns


# DEVICES AND GROUPS

def device_vectors(names):
    """{device: [columns]} of the devices' own output spectra. A device's vector is
    onoise_<name>; those of its generators add _<generator> to it and are left out."""
    totals = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    devices = {}
    for name in totals:
        if any(other != name and name.startswith(other + "_") for other in totals):
            continue
        parts = name[len("onoise_"):].split(".")
        # ngspice puts the device's letter ahead of a subcircuit path (n.xdut.xgm1.xmi1...).
        if len(parts) > 1 and len(parts[0]) == 1:
            parts = parts[1:]
        # The last part is the kit's device inside its subcircuit (nsg13_lv_pmos, nr1, r1).
        key = ".".join(parts[:-1] if len(parts) > 1 else parts).lower()
        devices.setdefault(key, []).append(names.index(name))
    return devices


def group_of(device):
    found = [key for key, _, pattern in GROUPS if re.fullmatch(pattern, device)]
    if len(found) != 1:
        where = "fits no group" if not found else f"fits {len(found)} groups ({', '.join(found)})"
        raise wrdata.MeasureError(f"device {device} {where}: place it in exactly one group of "
                                  "scripts/noise.py")
    return found[0]


class DeviceRun:
    """A .noise run with every device's output spectrum, as the deck writes it (ascii raw)."""

    def __init__(self, path):
        names, columns = read_raw(path)
        if not names or names[0] != "frequency":
            raise wrdata.WrDataError(f"{path}: the scale is not frequency")
        if "onoise_spectrum" not in names:
            raise wrdata.WrDataError(f"{path}: no onoise_spectrum")
        freq = columns[0]
        if len(freq) < 10 or freq[0] <= 0 or any(b <= a for a, b in zip(freq, freq[1:])):
            raise wrdata.WrDataError(f"{path}: fewer than 10 frequencies, or not positive "
                                     "and rising")
        devices = device_vectors(names)
        if not devices:
            raise wrdata.MeasureError(f"{path}: no device's spectrum (was .noise run with "
                                      "its summary argument?)")
        self.path = path
        self.freq = freq
        self.density = columns[names.index("onoise_spectrum")]
        self.total = [d * d for d in self.density]
        self.power = {key: [sum(columns[k][p] ** 2 for k in indices) for p in range(len(freq))]
                      for key, indices in devices.items()}

    def extracted(self):
        """True when every device inside the IP is renumbered, as on the extracted core."""
        inside = [key for key in self.power if key.startswith("xdut.")]
        return bool(inside) and all(EXTRACTED.fullmatch(key) for key in inside)

    def groups(self):
        found = {}
        for key in sorted(self.power):
            found.setdefault(group_of(key), []).append(key)
        return found

    def group_power(self, group):
        devices = self.groups().get(group, [])
        return [sum(self.power[d][p] for d in devices) for p in range(len(self.freq))]


def check_sum(run):
    """The devices' band powers must add up to the output's."""
    total = band_power(run.freq, run.total, *BAND)
    summed = sum(band_power(run.freq, p, *BAND) for p in run.power.values())
    if not total > 0 or abs(summed / total - 1) > SUM_TOLERANCE:
        raise wrdata.MeasureError(
            f"{run.path}: the devices' noise powers sum to {summed:.6g} V^2 against the "
            f"output's {total:.6g} V^2 from {BAND[0]:g} to {BAND[1]:g} Hz")
    return total


def check_same_point(run, freq_out, density_out, what):
    """A run's output density must be that of the main run wherever their sweeps overlap."""
    for f, d in zip(run.freq, run.density):
        if freq_out[0] <= f <= freq_out[-1]:
            expected = density_at(freq_out, density_out, f)
            if abs(d / expected - 1) > MATCH_TOLERANCE:
                raise wrdata.MeasureError(
                    f"{what}'s output density {d:.6g} at {f:.6g} Hz differs from "
                    f"the main run's {expected:.6g}: not one operating point")


def shares(run, freq_out, density_out):
    """The lines of the device groups' shares of the output noise power in BAND."""
    check_same_point(run, freq_out, density_out, "the device run")
    total = check_sum(run)
    groups = run.groups()
    lines = [f"# shares of the output noise power from {BAND[0]:g} to {BAND[1]:g} Hz: "
             f"{len(run.power)} devices in {len(groups)} groups"]
    empty = [key for key, _, _ in GROUPS if key not in groups]
    if empty:
        lines.append(f"# groups with no device: {', '.join(empty)}")
    low_end = band_edges(run.freq, *BAND)[0]
    group_sum = 0.0
    for key, words, _ in GROUPS:
        if key not in groups:
            continue
        spectrum = run.group_power(key)
        share = band_power(run.freq, spectrum, *BAND) / total
        if not share > 0 and key not in MAY_BE_SILENT:
            raise wrdata.MeasureError(f"group {words} ({', '.join(groups[key])}) makes no "
                                      "noise at OUT: its devices are silent in .noise")
        group_sum += share
        lines.append(wrdata.figure(f"share_{key}_pct", 100 * share))
        lines.append(wrdata.figure(f"en_1k_{key}_nv",
                                   math.sqrt(power_at(run.freq, spectrum, low_end)) * 1e9))
    if abs(group_sum - 1) > SUM_TOLERANCE:
        raise wrdata.MeasureError(f"the groups' shares sum to {100 * group_sum:.6g} %")
    return lines


# RB

def read_op(path):
    """The deck's operating-point figures (one-point ascii raw file) as a dict."""
    names, columns = read_raw(path)
    if any(len(column) != 1 for column in columns):
        raise wrdata.WrDataError(f"{path}: more than one point")
    return {name: column[0] for name, column in zip(names, columns)}


def op_value(op, name, path):
    if name not in op:
        raise wrdata.WrDataError(f"{path}: no {name}")
    value = op[name]
    if not value > 0:
        raise wrdata.MeasureError(f"{path}: {name} = {value:g} is not positive")
    return value


def rb_lines(op, path, run, freq, density, inoise):
    """Rb's noise at OUT from .noise beside 4kT*Rb*(Gmb/Gm1)^2 through the closed loop."""
    rb = op_value(op, "rb_ohm", path)
    check = op_value(op, "rchk_ohm", path)
    check_vi = op_value(op, "rchk_vi_ohm", path)
    if abs(check / check_vi - 1) > RCHK_TOLERANCE:
        raise wrdata.MeasureError(
            f"{path}: the check resistor's r_dc {check:.6g} ohm differs from its V/I "
            f"{check_vi:.6g} ohm, so Rb's r_dc can't be taken as its resistance")
    gmb = (op_value(op, "gm_m7", path) + op_value(op, "gm_m8", path)) / 2
    gm1 = (op_value(op, "gm_mi1", path) + op_value(op, "gm_mi2", path)) / 2
    if "temp_c" not in op:
        raise wrdata.WrDataError(f"{path}: no temp_c")
    kelvin = op["temp_c"] + 273.15
    input_power = 4 * BOLTZMANN * kelvin * rb * (gmb / gm1) ** 2

    # the closed loop's gain from the input source to OUT is onoise/inoise
    bad = [f for f, d in zip(freq, inoise) if not d > 0]
    if bad:
        raise wrdata.MeasureError(f"the input-referred density is not positive at "
                                  f"{len(bad)} points (first at {bad[0]:.6g} Hz)")
    output = [input_power * (d / i) ** 2 for d, i in zip(density, inoise)]
    formula = math.sqrt(band_power(freq, output, *BAND))
    measured = math.sqrt(band_power(run.freq, run.group_power("rb"), *BAND))
    return [f"# Rb from {BAND[0]:g} to {BAND[1]:g} Hz at OUT: .noise's figure beside "
            "4kT*Rb*(Gmb/Gm1)^2 through the closed loop (Gmb: mean gm of M7, M8; "
            "Gm1: mean gm of MI1, MI2; Rb: the kit's r_dc)",
            wrdata.figure("rb_uv", measured * 1e6),
            wrdata.figure("rb_formula_uv", formula * 1e6),
            wrdata.figure("rb_kohm", rb / 1e3),
            wrdata.figure("gmb_us", gmb * 1e6),
            wrdata.figure("gm1_us", gm1 * 1e6),
            wrdata.figure("en_rb_in_nv", math.sqrt(input_power) * 1e9)]


# COPY SPLIT

def copy_lines(folder, run):
    """fa_bias's part of the output noise power in BAND, split by the copies of its lines.

    Each group's part alone is fa_bias's power at OUT when that group alone hears its line.
    Its coherent part is Re(a * conj(A)) integrated, with a the group's amplitude and A that of
    every copy together: (P(all) + P(alone) - P(deaf)) / 2, which is negative where the group
    cancels the others. The coherent parts add up to fa_bias's power.
    """
    freq = run.freq
    bias = run.group_power("fa_bias")
    runs = {}
    for mode in ("alone", "deaf"):
        for key in ("nothing",) + tuple(key for key, _, _ in COPIES):
            copy = DeviceRun(os.path.join(folder, f"copies_{mode}_{key}.raw"))
            if len(copy.freq) != len(freq) or any(
                    abs(a / b - 1) > 1e-9 for a, b in zip(copy.freq, freq)):
                raise wrdata.MeasureError(f"{copy.path}: its frequencies are not the device "
                                          "run's")
            if copy.extracted():
                raise wrdata.MeasureError(f"{copy.path}: renumbered devices")
            runs[mode, key] = copy.group_power("fa_bias")
            if mode == "deaf" and key == "nothing":
                check_same_point(copy, freq, run.density, copy.path)

    # Every copy hearing must be the device run itself: the idle VCCSs change nothing.
    for f, a, b in zip(freq, runs["deaf", "nothing"], bias):
        if abs(a - b) > MATCH_TOLERANCE * max(bias):
            raise wrdata.MeasureError(f"copies_deaf_nothing.raw: fa_bias's power {a:.6g} at "
                                      f"{f:.6g} Hz differs from the device run's {b:.6g}")

    total = log_simpson(freq, run.total)
    whole = log_simpson(freq, bias)
    if not whole > 0:
        raise wrdata.MeasureError("fa_bias makes no noise at OUT")
    residual = log_simpson(freq, runs["alone", "nothing"]) / whole
    lines = [f"# fa_bias's share from {BAND[0]:g} to {BAND[1]:g} Hz split by the copies of its "
             "lines: alone, the group alone hearing its line; coherent, its part of the "
             "coherent sum (negative where it cancels other copies)"]
    coherent_sum = 0.0
    for key, _, _ in COPIES:
        alone = log_simpson(freq, runs["alone", key])
        deaf = log_simpson(freq, runs["deaf", key])
        coherent = (whole + alone - deaf) / 2
        coherent_sum += coherent
        lines.append(wrdata.figure(f"copy_{key}_alone_pct", 100 * alone / total))
        lines.append(wrdata.figure(f"copy_{key}_pct", 100 * coherent / total))
    check = coherent_sum / whole - 1
    lines += [wrdata.figure("copy_fa_bias_pct", 100 * whole / total),
              wrdata.figure("copy_sum_pct", 100 * coherent_sum / total),
              wrdata.figure("copy_check_pct", 100 * check),
              wrdata.figure("copy_residual_pct", 100 * residual)]
    if abs(check) > COPY_TOLERANCE:
        raise wrdata.MeasureError(
            f"the copies' coherent parts sum to {100 * coherent_sum / whole:.4g} % of "
            f"fa_bias's power, beyond {100 * COPY_TOLERANCE:g} %")
    if residual > RESIDUAL_TOLERANCE:
        raise wrdata.MeasureError(
            f"with every copy deaf fa_bias still gives {100 * residual:.4g} % of its power at "
            f"OUT, beyond {100 * RESIDUAL_TOLERANCE:g} %: a copy of its lines is missing "
            "from the deck's split")
    return lines


def measure(argv):
    parser = argparse.ArgumentParser(description="output noise from a .noise sweep")
    parser.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/noise.dat)")
    parser.add_argument("--devices", help="ascii raw file of the devices' spectra (default "
                        f"{DEVICES_FILE} beside the wrdata file); the operating point and the "
                        "copy split's files are read beside it")
    parser.add_argument("--lo", type=float, default=1.0, help="band's low end, Hz")
    parser.add_argument("--hi", type=float, default=10e6, help="band's high end, Hz")
    args = parser.parse_args(argv)
    path = wrdata.data_path(args.file, "noise.dat")
    table = wrdata.read(path, min_points=20)
    freq = table.scale
    density = table.real("onoise_spectrum")
    inoise = table.real("inoise_spectrum")
    if freq[0] <= 0:
        raise wrdata.MeasureError("frequencies must be positive")
    bad = [f for f, d in zip(freq, density) if not d > 0]
    if bad:
        raise wrdata.MeasureError(
            f"the output noise density is not positive at {len(bad)} points (first at "
            f"{bad[0]:.6g} Hz): no noise reached the output")
    lines = [f"# .noise estimate over {freq[0]:.6g} to {freq[-1]:.6g} Hz, {len(freq)} points; "
             f"integrated from {args.lo:.6g} to {args.hi:.6g} Hz"]
    for f, name in SPOTS:
        lines.append(wrdata.figure(name, density_at(freq, density, f) * 1e9))
    vn = integrated_noise(freq, density, args.lo, args.hi)
    lines.append(wrdata.figure("vn_rms_uv", vn * 1e6))
    lines.append(wrdata.figure("vn_1k_1m_uv", integrated_noise(freq, density, *BAND) * 1e6))
    lines += cds_lines(freq, density)

    devices = args.devices or os.path.join(os.path.dirname(path), DEVICES_FILE)
    run = DeviceRun(devices)
    if run.extracted():
        check_same_point(run, freq, density, "the device run")
        check_sum(run)
        inside = [key for key in run.power if key.startswith("xdut.")]
        return lines + [f"# shares, Rb's formula and the copy split not given: the extracted "
                        f"core's {len(inside)} devices are renumbered (x0, x1, ...), so the "
                        "groups are found on the schematic (--schematic)"]
    lines += shares(run, freq, density)

    # Rb's formula and the copy split need the deck's files for the schematic's devices.
    folder = os.path.dirname(devices)
    groups = run.groups()
    if "rb" in groups:
        op_path = os.path.join(folder, OP_FILE)
        lines += rb_lines(read_op(op_path), op_path, run, freq, density, inoise)
    if "fa_bias" in groups:
        lines += copy_lines(folder, run)
    return lines


if __name__ == "__main__":
    sys.exit(wrdata.main(measure))
