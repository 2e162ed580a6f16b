import argparse
import bisect
import math
import sys

import wrdata

SPOTS = ((10.0, "en_10_nv"), (1e3, "en_1k_nv"), (1e5, "en_100k_nv"))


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


def power_law_integral(f0, f1, p0, p1):
    """Integral of a power spectral density from f0 to f1, taken as a power law between them."""
    if p0 == p1:
        return p0 * (f1 - f0)
    n = math.log(p1 / p0) / math.log(f1 / f0)
    if abs(n + 1) < 1e-9:
        return p0 * f0 * math.log(f1 / f0)
    return p0 * f0 / (n + 1) * ((f1 / f0) ** (n + 1) - 1)


def integrated_noise(freq, density, lo, hi):
    """RMS noise from lo to hi of a density in V/sqrt(Hz), in V."""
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
    edges = [lo] + [f for f in freq if lo < f < hi] + [hi]
    total = 0.0
    for f0, f1 in zip(edges, edges[1:]):
        p0 = density_at(freq, density, f0) ** 2
        p1 = density_at(freq, density, f1) ** 2
        total += power_law_integral(f0, f1, p0, p1)
    return math.sqrt(total)


def measure(argv):
    parser = argparse.ArgumentParser(description="output noise from a .noise sweep")
    parser.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/noise.dat)")
    parser.add_argument("--lo", type=float, default=1.0, help="band's low end, Hz")
    parser.add_argument("--hi", type=float, default=10e6, help="band's high end, Hz")
    args = parser.parse_args(argv)
    table = wrdata.read(wrdata.data_path(args.file, "noise.dat"), min_points=20)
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
    return lines


if __name__ == "__main__":
    sys.exit(wrdata.main(measure))
