"""The amplifier's transfer function fitted to a loop gain from Tian's probe."""

import argparse
import itertools
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopgain  # noqa: E402
import wrdata  # noqa: E402

BAND_DB = -40.0  # the fit's band: where |T| is at least this
RMS_DB_MAX = 1.5  # a fit worse than this in magnitude ...
RMS_DEG_MAX = 8.0  # ... or in phase does not describe the loop
KEYS = ("a0", "fpd_hz", "fz_hz", "fu_hz", "fp3_hz", "zeta_p3")


# The form is the transfer function (2) of Z. Yan et al., "0.0045 mm2 15.8 uW three-stage
# amplifier driving 10x-wide (0.15-1.5 nF) capacitive loads with >50 degree phase margin"
# (Electronics Letters, 2015), with the multiplier's pair as poles and the parallel
# compensation's pole left out:
#   A(s) = A0 (1 + s/wz) / [(1 + s/wpd) (1 + s/wu) (1 + 2 zeta s/wp3 + s^2/wp3^2)]
def response(params, freq):
    """A(j 2 pi f) of the fitted form."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    wpd, wz, wu, wp3 = (2 * math.pi * params[k] for k in ("fpd_hz", "fz_hz", "fu_hz", "fp3_hz"))
    zeta = params["zeta_p3"]
    pair = 1 + 2 * zeta * s / wp3 + (s / wp3) ** 2
    return params["a0"] * (1 + s / wz) / ((1 + s / wpd) * (1 + s / wu) * pair)


def loop_gain(path):
    """(f, T) as numpy arrays from a Tian-probe data file."""
    freq, tvals = loopgain.read_tian(path)
    return np.asarray(freq, dtype=float), np.asarray(tvals, dtype=complex)


def _unpack(x):
    return dict(zip(KEYS, np.exp(x)))


# Magnitude in nepers and phase in radians, weighted equally.
def _residual(x, freq, tvals):
    err = np.log(response(_unpack(x), freq) / tvals)
    return np.concatenate([err.real, err.imag])


def _band(freq, tvals):
    db = 20 * np.log10(np.abs(tvals))
    keep = db >= BAND_DB
    if keep.sum() < 20:
        raise wrdata.MeasureError(f"fewer than 20 points with |T| >= {BAND_DB} dB: nothing to fit")
    last = np.nonzero(keep)[0][-1]
    return freq[: last + 1], tvals[: last + 1]


def _crossing(freq, tvals):
    db = 20 * np.log10(np.abs(tvals))
    below = np.nonzero(db < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise wrdata.MeasureError("|T| never falls through 1 after the sweep's start")
    k = below[0]
    x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
    return 10 ** (x0 + (0 - db[k - 1]) / (db[k] - db[k - 1]) * (x1 - x0))


def fit(freq, tvals):
    """The six values of the form fitted to T, with rms_db, rms_deg and the band's top."""
    freq = np.asarray(freq, dtype=float)
    tvals = np.asarray(tvals, dtype=complex)
    if freq.ndim != 1 or freq.shape != tvals.shape or len(freq) < 20:
        raise wrdata.MeasureError("the loop gain needs at least 20 points of f and T")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(tvals))) or np.any(tvals == 0):
        raise wrdata.MeasureError("the loop gain holds a non-finite or zero value")
    if tvals[0].real <= 0:
        raise wrdata.MeasureError("Re T <= 0 at the lowest frequency: not a negative-feedback loop")
    band_f, band_t = _band(freq, tvals)
    a0 = abs(band_t[0])
    fc = _crossing(band_f, band_t)

    # COARSE GRID
    best = None
    for kz, ku, kp, zeta in itertools.product((0.5, 1, 2, 4, 8), (0.25, 0.5, 1, 2, 4, 8, 16),
                                              (4, 8, 16, 32, 64), (0.2, 0.4, 0.8)):
        x = np.log([a0, fc / a0, kz * fc, ku * fc, kp * fc, zeta])
        cost = float(np.sum(_residual(x, band_f, band_t) ** 2))
        if best is None or cost < best[0]:
            best = (cost, x)
    x = best[1]

    # LEVENBERG-MARQUARDT
    lam = 1e-2
    r = _residual(x, band_f, band_t)
    cost = float(r @ r)
    for _ in range(200):
        jac = np.empty((len(r), len(x)))
        for k in range(len(x)):
            dx = np.zeros(len(x))
            dx[k] = 1e-6
            jac[:, k] = (_residual(x + dx, band_f, band_t) - r) / 1e-6
        jtj, jtr = jac.T @ jac, jac.T @ r
        improved = False
        while lam < 1e10:
            step = np.linalg.solve(jtj + lam * np.diag(np.diag(jtj) + 1e-12), -jtr)
            trial = x + step
            r_trial = _residual(trial, band_f, band_t)
            c_trial = float(r_trial @ r_trial)
            if c_trial < cost:
                x, r, lam = trial, r_trial, max(lam / 3, 1e-9)
                improved = cost - c_trial > 1e-12 * cost
                cost = c_trial
                break
            lam *= 4
        if not improved:
            break

    params = _unpack(x)
    n = len(band_f)
    params["rms_db"] = 20 / math.log(10) * math.sqrt(float(np.mean(r[:n] ** 2)))
    params["rms_deg"] = math.degrees(math.sqrt(float(np.mean(r[n:] ** 2))))
    params["band_top_hz"] = float(band_f[-1])
    return params


def margins(params):
    """(UGF in Hz, phase margin in degrees) of the fitted form in unity feedback."""
    lo = params["a0"] * params["fpd_hz"] / 1e3
    freq = np.logspace(math.log10(lo), math.log10(params["fp3_hz"] * 100), 4000)
    tvals = response(params, freq)
    fc = _crossing(freq, tvals)
    phase = np.unwrap(np.angle(tvals))
    return fc, 180 + math.degrees(float(np.interp(math.log10(fc), np.log10(freq), phase)))


def check(params):
    """Raise MeasureError when the fit does not describe the loop."""
    if params["rms_db"] > RMS_DB_MAX or params["rms_deg"] > RMS_DEG_MAX:
        raise wrdata.MeasureError(
            f"the form fits the loop gain to {params['rms_db']:.3g} dB and "
            f"{params['rms_deg']:.3g} deg rms, over the {RMS_DB_MAX} dB or {RMS_DEG_MAX} deg "
            f"that a usable fit keeps")


def figures(params):
    ugf, pm = margins(params)
    return [
        f"# fitted up to {params['band_top_hz'] / 1e6:.4g} MHz (|T| >= {BAND_DB} dB)",
        wrdata.figure("a0_db", 20 * math.log10(params["a0"])),
        wrdata.figure("fpd_hz", params["fpd_hz"]),
        wrdata.figure("fz_hz", params["fz_hz"]),
        wrdata.figure("fu_hz", params["fu_hz"]),
        wrdata.figure("fp3_hz", params["fp3_hz"]),
        wrdata.figure("zeta_p3", params["zeta_p3"]),
        wrdata.figure("gbw_mhz", params["a0"] * params["fpd_hz"] / 1e6),
        wrdata.figure("rms_db", params["rms_db"]),
        wrdata.figure("rms_deg", params["rms_deg"]),
        wrdata.figure("ugf_mhz", ugf / 1e6),
        wrdata.figure("pm_deg", pm),
    ]


def measure(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="Tian-probe wrdata file "
                                                "(default $SIGNOFF_DIR/tian.dat)")
    args = parser.parse_args(argv)
    path = wrdata.data_path(args.file, "tian.dat")
    params = fit(*loop_gain(path))
    check(params)
    return figures(params)


if __name__ == "__main__":
    sys.exit(wrdata.main(measure))
