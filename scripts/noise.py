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
SUM_TOLERANCE = 1e-3  # relative, between the groups' powers and the total
MATCH_TOLERANCE = 1e-3  # relative, between the two .noise runs' output densities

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
    ("mim_resistance", "series resistance of Cb, Cp1 and CV2",
     r"xdut\.xgm1\.xc(b[1-4]|p1[ab])|xdut\.xgm2\.xcv2[ab]"),
    ("fa_gm2", "fa_gm2", r"xdut\.xgm2\.x(mq|mqr|mtq|ma|mb|mpf|m12)"),
    ("fa_out", "fa_out", r"xdut\.xout\.x(mp|ml|mpr|mnr)"),
    ("fa_bias", "fa_bias",
     r"xdut\.xbias\.x(mn1|mn2|rs|mp3|mp4|ms1|ms2[a-d]|ms3|mp5|mn5|mp6|mn6|mn6b|mn7|mp7a|mp7b)"),
    ("power_down", "power-down switches", r"xdut(\.\w+)*\.xm(en|pd)\w*"),
    ("testbench", "testbench (ramp line, rppd check)", r"rline|xrchk"),
)
# An off switch and the check resistor, which has no path to OUT, may be silent.
MAY_BE_SILENT = ("power_down", "testbench")
EXTRACTED = re.compile(r"xdut\.x\d+")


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


def shares(devices_path, freq_out, density_out):
    """The lines of the device groups' shares of the output noise power in BAND."""
    names, columns = read_raw(devices_path)
    if not names or names[0] != "frequency":
        raise wrdata.WrDataError(f"{devices_path}: the scale is not frequency")
    if "onoise_spectrum" not in names:
        raise wrdata.WrDataError(f"{devices_path}: no onoise_spectrum")
    freq = columns[0]
    if len(freq) < 10 or freq[0] <= 0 or any(b <= a for a, b in zip(freq, freq[1:])):
        raise wrdata.WrDataError(f"{devices_path}: fewer than 10 frequencies, or not positive "
                                 "and rising")
    total_density = columns[names.index("onoise_spectrum")]

    # both .noise runs at one operating point
    for f, d in zip(freq, total_density):
        if freq_out[0] <= f <= freq_out[-1]:
            expected = density_at(freq_out, density_out, f)
            if abs(d / expected - 1) > MATCH_TOLERANCE:
                raise wrdata.MeasureError(
                    f"the device run's output density {d:.6g} at {f:.6g} Hz differs from "
                    f"the main run's {expected:.6g}: not one operating point")

    devices = device_vectors(names)
    if not devices:
        raise wrdata.MeasureError(f"{devices_path}: no device's spectrum (was .noise run with "
                                  "its summary argument?)")
    power = {key: [sum(columns[k][p] ** 2 for k in indices) for p in range(len(freq))]
             for key, indices in devices.items()}
    total = band_power(freq, [d * d for d in total_density], *BAND)
    summed = sum(band_power(freq, p, *BAND) for p in power.values())
    if not total > 0 or abs(summed / total - 1) > SUM_TOLERANCE:
        raise wrdata.MeasureError(
            f"the devices' noise powers sum to {summed:.6g} V^2 against the output's "
            f"{total:.6g} V^2 from {BAND[0]:g} to {BAND[1]:g} Hz")

    inside = [key for key in devices if key.startswith("xdut.")]
    if inside and all(EXTRACTED.fullmatch(key) for key in inside):
        return [f"# shares not given: the extracted core's {len(inside)} devices are "
                "renumbered (x0, x1, ...), so the groups are found on the schematic "
                "(--schematic)"]

    groups = {}
    for key in sorted(devices):
        groups.setdefault(group_of(key), []).append(key)
    lines = [f"# shares of the output noise power from {BAND[0]:g} to {BAND[1]:g} Hz: "
             f"{len(devices)} devices in {len(groups)} groups"]
    empty = [key for key, _, _ in GROUPS if key not in groups]
    if empty:
        lines.append(f"# groups with no device: {', '.join(empty)}")
    low_end = band_edges(freq, *BAND)[0]
    group_sum = 0.0
    for key, words, _ in GROUPS:
        if key not in groups:
            continue
        spectrum = [sum(power[d][p] for d in groups[key]) for p in range(len(freq))]
        share = band_power(freq, spectrum, *BAND) / total
        if not share > 0 and key not in MAY_BE_SILENT:
            raise wrdata.MeasureError(f"group {words} ({', '.join(groups[key])}) makes no "
                                      "noise at OUT: its devices are silent in .noise")
        group_sum += share
        lines.append(wrdata.figure(f"share_{key}_pct", 100 * share))
        lines.append(wrdata.figure(f"en_1k_{key}_nv",
                                   math.sqrt(power_at(freq, spectrum, low_end)) * 1e9))
    if abs(group_sum - 1) > SUM_TOLERANCE:
        raise wrdata.MeasureError(f"the groups' shares sum to {100 * group_sum:.6g} %")
    return lines


def measure(argv):
    parser = argparse.ArgumentParser(description="output noise from a .noise sweep")
    parser.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/noise.dat)")
    parser.add_argument("--devices", help="ascii raw file of the devices' spectra (default "
                        f"{DEVICES_FILE} beside the wrdata file)")
    parser.add_argument("--lo", type=float, default=1.0, help="band's low end, Hz")
    parser.add_argument("--hi", type=float, default=10e6, help="band's high end, Hz")
    args = parser.parse_args(argv)
    path = wrdata.data_path(args.file, "noise.dat")
    table = wrdata.read(path, min_points=20)
    freq = table.scale
    density = table.real("onoise_spectrum")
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
    devices = args.devices or os.path.join(os.path.dirname(path), DEVICES_FILE)
    return lines + shares(devices, freq, density)


if __name__ == "__main__":
    sys.exit(wrdata.main(measure))
