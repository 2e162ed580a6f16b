"""Loop gain and its margins from the two runs of Tian's double-injection probe."""

import argparse
import cmath
import math
import sys

import wrdata
from sigtools import crossings

LEVEL_DB = 1.0  # |T| counts as level at the top within this over the last decade
FLOOR_DB = -200.0  # below this, |T| is the rounding of the data file's 12 digits
BEYOND_DECADES = 1.0  # a steep rise at the top is carried on this far (10 to 100 GHz)
FAR_DB = 20.0  # ... and must stay this far below 1 there
STEEP_DB = 40.0  # a feedthrough of one or two capacitors rises at most this much a decade

VECTORS = ("tian_vx1", "tian_va1", "tian_i1", "tian_vx2", "tian_va2", "tian_i2")


def tian_return_ratio(v1, va1, i1, v2, va2, i2):
    """T at each point from the two runs' vectors, after checking that the probe is in place.

    Run 1 injects a voltage (v(X) - v(A) = 1), run 2 a current (v(X) = v(A)); v is v(X) and i the
    probe's current from X through VTIAN into A. T is symmetric in X and A, so a mirrored probe
    gives the same T, and it is Bode's return ratio when nothing passes backwards through the
    break."""
    t = []
    for k, (a, a_a, b, c, c_a, d) in enumerate(zip(v1, va1, i1, v2, va2, i2)):
        scale1 = max(1.0, abs(a), abs(a_a))
        if abs(a - a_a - 1) > 1e-6 * scale1:
            raise wrdata.MeasureError(
                f"point {k}: run 1 has v(X) - v(A) = {a - a_a:.6g}, not 1: the probe is "
                f"reversed or the voltage injection is not AC 1")
        scale2 = max(abs(c), abs(c_a))
        if abs(c - c_a) > 1e-6 * scale2 + 1e-30:
            raise wrdata.MeasureError(
                f"point {k}: run 2 has v(X) - v(A) = {c - c_a:.6g}, not 0: the voltage "
                f"injection is still on")
        if c == 0 and d == 0:
            raise wrdata.MeasureError(
                f"point {k}: run 2 is zero: the current injection is off")
        # Tian's combination for SPICE probes: D = 2 (i1 v2 - v1 i2) + v1 + i2, T = D/(1 - D)
        dd = 2 * (b * c - a * d) + a + d
        if dd == 1:
            raise wrdata.MeasureError(f"point {k}: D = 1, T infinite")
        t.append(dd / (1 - dd))
    return t


def voltage_only(v1, va1):
    """The voltage-injection ratio -v(X)/v(A) of run 1 (for comparison only)."""
    return [-a / b for a, b in zip(v1, va1)]


def current_only(i2):
    """The current-injection ratio i_X/i_A of run 2, i_X = 1 - i2 (for comparison only)."""
    return [(1 - d) / d for d in i2]


def unwrap_deg(values):
    """Phases in degrees of complex values, unwrapped from the first one (in (-180, 180])."""
    phases = []
    for z in values:
        raw = math.degrees(cmath.phase(z))
        if phases:
            prev = phases[-1]
            raw += 360.0 * round((prev - raw) / 360.0)
        phases.append(raw)
    return phases


def _at(xs, ys, k, x):
    """ys linearly interpolated at x between samples k and k+1."""
    x0, x1 = xs[k], xs[k + 1]
    return ys[k] + (ys[k + 1] - ys[k]) * (x - x0) / (x1 - x0)


def margins(freq, tvals, bandpass=False):
    """Figures and notes from T(f); raises MeasureError.

    The UGF is the first downward crossing of |T| = 1 and the phase margin the worst over every
    crossing, both interpolated against log f. The gain margin is the worst over the -180 degree
    crossings where |T| < 1 and the bound above the sweep (_beyond_sweep). bandpass: a loop
    closed through a capacitor (the local loop through Cb), whose |T| is below 1 at the lowest
    frequency and whose phase starts near +90 degrees."""
    if bandpass:
        return _bandpass_margins(freq, tvals)
    if any(f <= 0 for f in freq):
        raise wrdata.MeasureError("frequencies must be positive")
    if any(z == 0 for z in tvals):
        raise wrdata.MeasureError("T = 0 at some frequency")
    notes = []
    if tvals[0].real <= 0:
        raise wrdata.MeasureError(
            f"T at {freq[0]:.6g} Hz is {tvals[0]:.6g}: phase "
            f"{math.degrees(cmath.phase(tvals[0])):.1f} deg, not within +-90 deg of 0: positive "
            f"feedback, or the probe stands against the loop")
    unity, gm, db, ph = _phase_margins(freq, tvals, notes)
    a0 = db[0]
    if a0 <= 0:
        raise wrdata.MeasureError(f"|T| = {a0:.3f} dB at {freq[0]:.6g} Hz: below 1 at the "
                                  f"lowest frequency, no unity-gain crossing")
    if db[-1] >= 0:
        raise wrdata.MeasureError(
            f"|T| = {db[-1]:.3f} dB at the top of the sweep ({freq[-1]:.6g} Hz): the last "
            f"unity-gain crossing is not in the sweep; extend it")
    downs = [u for u in unity if u[1] < 0]
    if not downs:
        raise wrdata.MeasureError("|T| never crosses 1 going down")
    ugf = downs[0][0]
    pm_worst = min(u[2] for u in unity)
    gm = _worst_gm(gm, _beyond_sweep(freq, db, notes), notes)
    return {"a0_db": a0, "ugf_mhz": ugf / 1e6, "pm_deg": pm_worst, "gm_db": gm,
            "notes": notes}


def _phase_margins(freq, tvals, notes):
    """(unity crossings [(f, direction, pm)], gm, ph) shared by both modes; gm None if no
    candidate."""
    lf = [math.log10(f) for f in freq]
    db = [20 * math.log10(abs(z)) for z in tvals]
    ph = unwrap_deg(tvals)
    unity = []
    for x, direction, k in crossings(lf, db, 0.0):
        unity.append((10 ** x, direction, 180.0 + _at(lf, ph, k, x)))
    for f, direction, pm in unity:
        notes.append(f"# |T| = 1 {'down' if direction < 0 else 'up'} at {f:.6g} Hz: "
                     f"PM {pm:.3f} deg")
    gm_candidates, beyond = [], []
    for n in range(math.floor((min(ph) + 180.0) / 360.0), math.ceil((max(ph) + 180.0) / 360.0) + 1):
        level = -180.0 + 360.0 * n
        for x, direction, k in crossings(lf, ph, level):
            mag, f = _at(lf, db, k, x), 10 ** x
            if mag < 0:
                gm_candidates.append((-mag, f))
                notes.append(f"# phase {level:.0f} deg at {f:.6g} Hz: GM {-mag:.3f} dB")
            else:
                beyond.append((-mag, f, direction))
                notes.append(f"# phase {level:.0f} deg at {f:.6g} Hz with |T| = {mag:.3f} dB "
                             f"(>= 1): conditionally stable there")
    # Crossings beyond -1 that do not pair up mean an unstable closed loop by Nyquist's count, so
    # the worst of them stands as a gain margin of 0 dB or less.
    if sum(d for _, _, d in beyond) != 0:
        worst = max(beyond)
        gm_candidates.append((worst[0], worst[1]))
        notes.append(f"# crossings beyond -1 do not pair up (net {sum(d for _, _, d in beyond):+d}): "
                     f"the closed loop is unstable; GM {worst[0]:.3f} dB at {worst[1]:.6g} Hz "
                     f"counts")
    gm = min(gm_candidates)[0] if gm_candidates else None
    return unity, gm, db, ph


def _beyond_sweep(freq, db, notes):
    """A lower bound on the attenuation at any -180 deg crossing above the sweep's top, from
    |T| over the sweep's last decade; raises MeasureError when |T| may still grow there."""
    top = 10 ** (math.log10(freq[-1]) - 1.0)
    if freq[0] > top:
        raise wrdata.MeasureError("the sweep spans less than a decade")
    last_decade = [max(d, FLOOR_DB) for f, d in zip(freq, db) if f >= top]
    rise = last_decade[-1] - min(last_decade)
    if rise <= 0:
        bound = -last_decade[-1]
        notes.append(f"# |T| falls at the top of the sweep: above {freq[-1]:.6g} Hz the "
                     f"attenuation stays over {bound:.3f} dB")
        return bound

    # A level asymptote is approached at least ten times slower each decade, so the last
    # decade's rise, added once more, covers all that lies above the top.
    bound = -(max(last_decade) + rise)
    if rise <= LEVEL_DB and bound >= LEVEL_DB:
        notes.append(f"# |T| rises {rise:.4f} dB in the last decade, level at the top: above "
                     f"{freq[-1]:.6g} Hz the attenuation stays over {bound:.3f} dB")
        return bound

    # A steeper rise far below 1 is feedthrough across the break; it is carried on at its own
    # rate for BEYOND_DECADES, past the transit frequency of the kit's MOS devices.
    far = last_decade[-1] + rise * BEYOND_DECADES
    if rise > STEEP_DB or far > -FAR_DB:
        raise wrdata.MeasureError(
            f"|T| rises {rise:.3f} dB in the sweep's last decade, to {last_decade[-1]:.3f} dB at "
            f"{freq[-1]:.6g} Hz: not level (within {LEVEL_DB:g} dB, and {LEVEL_DB:g} dB or more "
            f"below 1), nor a feedthrough that stays {FAR_DB:g} dB below 1 for "
            f"{BEYOND_DECADES:g} more decades at that rate (at most {STEEP_DB:g} dB a decade), "
            f"so the margins above the top are unknown; extend the sweep")
    notes.append(f"# |T| rises {rise:.4f} dB in the last decade, far below 1: carried on for "
                 f"{BEYOND_DECADES:g} decades above {freq[-1]:.6g} Hz the attenuation stays over "
                 f"{-far:.3f} dB")
    return -far


def _worst_gm(gm, bound, notes):
    """The in-sweep gain margin (None: no candidate) or the bound above the sweep, the lower."""
    if gm is not None and gm <= bound:
        return gm
    if gm is None:
        notes.append("# no -180 deg crossing in the sweep: gm_db is the bound above its top")
    else:
        notes.append("# the bound above the sweep's top is below every in-sweep GM: gm_db is "
                     "that bound")
    return bound


def _bandpass_margins(freq, tvals):
    """Margins of a loop closed through a capacitor: |T| < 1 at both ends of the sweep.

    ugf_mhz is the last downward crossing of |T| = 1; pm_deg the worst 180 + phase over every
    crossing (the phase unwrapped from its value at the lowest frequency, which must lie within
    +-90 degrees of +90: a derivative, as through a capacitor); gm_db as in the main mode. A
    loop whose |T| stays below 1 over the whole sweep has no unity crossing: pm_deg is then
    printed as 180 with a note (no phase can make it ring), and gm_db still counts; with no
    -180 degree crossing, gm_db falls back as in the main mode."""
    if any(f <= 0 for f in freq):
        raise wrdata.MeasureError("frequencies must be positive")
    if any(z == 0 for z in tvals):
        raise wrdata.MeasureError("T = 0 at some frequency")
    notes = []
    first = math.degrees(cmath.phase(tvals[0]))
    if not 0.0 < first < 180.0:
        raise wrdata.MeasureError(
            f"T at {freq[0]:.6g} Hz has phase {first:.1f} deg, not within +-90 deg of +90: "
            f"not a loop closed through a capacitor, or the probe stands against it")
    unity, gm, db, ph = _phase_margins(freq, tvals, notes)
    if db[0] >= 0:
        raise wrdata.MeasureError(f"|T| = {db[0]:.3f} dB at {freq[0]:.6g} Hz: not below 1 at "
                                  f"the lowest frequency; use the main mode")
    if db[-1] >= 0:
        raise wrdata.MeasureError(
            f"|T| = {db[-1]:.3f} dB at the top of the sweep ({freq[-1]:.6g} Hz): extend it")
    downs = [u for u in unity if u[1] < 0]
    if unity:
        ugf, pm = downs[-1][0], min(u[2] for u in unity)
    else:
        ugf, pm = 0.0, 180.0
        notes.append("# |T| < 1 over the whole sweep: no unity crossing, pm_deg printed as 180")
    gm = _worst_gm(gm, _beyond_sweep(freq, db, notes), notes)
    return {"a0_db": max(db), "ugf_mhz": ugf / 1e6, "pm_deg": pm, "gm_db": gm, "notes": notes}


def read_tian(path):
    """(frequencies, T) from a tian.dat file."""
    table = wrdata.read(path, min_points=20)
    vecs = [table.complex(name) for name in VECTORS]
    return table.scale, tian_return_ratio(*vecs)


def measure(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/tian.dat)")
    parser.add_argument("--bandpass", action="store_true",
                        help="a loop closed through a capacitor (the local loop through Cb); "
                             "prints ll_peak_db, ll_ugf_mhz, ll_pm_deg, ll_gm_db")
    args = parser.parse_args(argv)
    path = wrdata.data_path(args.file, "tian.dat")
    freq, tvals = read_tian(path)
    m = margins(freq, tvals, bandpass=args.bandpass)
    if args.bandpass:
        return m["notes"] + [
            wrdata.figure("ll_peak_db", m["a0_db"]),
            wrdata.figure("ll_ugf_mhz", m["ugf_mhz"]),
            wrdata.figure("ll_pm_deg", m["pm_deg"]),
            wrdata.figure("ll_gm_db", m["gm_db"]),
        ]
    return m["notes"] + [
        wrdata.figure("a0_db", m["a0_db"]),
        wrdata.figure("ugf_mhz", m["ugf_mhz"]),
        wrdata.figure("pm_deg", m["pm_deg"]),
        wrdata.figure("gm_db", m["gm_db"]),
    ]


if __name__ == "__main__":
    sys.exit(wrdata.main(measure))
