"""Tests of scripts/loopgain.py.

1. ngspice runs tests/cases/tian_*.sp (ideal transconductors, R and C: fixtures, not the IP) in
   a temporary folder, and the script's figures are held to the return ratio worked out by hand
   from the decks' .param values: a0_db within 0.01 dB, ugf_mhz within 0.25%, pm_deg within
   0.25 degree, gm_db within 0.05 dB (40 points a decade, log-f interpolation).
2. Known answers on synthetic T(f) files (pure Python): worst PM and worst GM picked with the
   unequal values in both orders, the fallback when there is no -180 degree crossing, an
   unstable loop, and the probe checks and errors.
"""

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_wrdata import ROOT, figures, piecewise, run_script, write_wrdata  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import loopgain  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")

# The probe's lines as the project's loop bench holds them, kept verbatim in the test decks.
PROBE_LINES = [
    "VTIAN out inn DC 0 AC 1",
    "ITIAN 0 out DC 0 AC 0",
    "set wr_singlescale",
    "set wr_vecnames",
    "set numdgt=12",
    "alter vtian acmag=1",
    "alter itian acmag=0",
    "ac dec 40 0.1 10g",
    "set tian_run1 = $curplot",
    "alter vtian acmag=0",
    "alter itian acmag=1",
    "let tian_vx1 = {$tian_run1}.v(out)",
    "let tian_va1 = {$tian_run1}.v(inn)",
    "let tian_i1 = {$tian_run1}.i(vtian)",
    "let tian_vx2 = v(out)",
    "let tian_va2 = v(inn)",
    "let tian_i2 = i(vtian)",
    "wrdata tian.dat tian_vx1 tian_va1 tian_i1 tian_vx2 tian_va2 tian_i2",
]

F_LOW = 0.1  # the decks' lowest frequency


def deck_params(deck):
    """The .param values of a test deck (plain numbers only)."""
    params = {}
    with open(os.path.join(CASES, deck), encoding="ascii") as handle:
        for line in handle:
            if line.lower().startswith(".param"):
                for name, value in re.findall(r"(\w+)=(\S+)", line):
                    params[name] = float(value)
    return params


def loop_model(deck):
    """(A0, [pole frequencies in Hz]) of a test deck's return ratio, by hand from its values."""
    p = deck_params(deck)
    g_out = 1 / p["ro"] + 1 / p["ri"]
    pole_out = g_out / (2 * math.pi * (p["co"] + p["ci"]))
    if deck.startswith("tian_loaded"):
        return p["gm"] / g_out, [pole_out]
    if deck == "tian_2pole.sp":
        return (p["gm1"] * p["r1"] * p["gm2"] / g_out,
                [1 / (2 * math.pi * p["r1"] * p["c1"]), pole_out])
    if deck == "tian_3pole.sp":
        return (p["gm1"] * p["r1"] * p["gm2"] * p["r2"] * p["gm3"] / g_out,
                [1 / (2 * math.pi * p["r1"] * p["c1"]), 1 / (2 * math.pi * p["r2"] * p["c2"]),
                 pole_out])
    raise ValueError(deck)


def bisect_log(fun, f_lo, f_hi):
    """The frequency in [f_lo, f_hi] where fun changes sign (fun increasing or decreasing)."""
    a, b = math.log10(f_lo), math.log10(f_hi)
    fa = fun(10 ** a)
    for _ in range(200):
        m = (a + b) / 2
        fm = fun(10 ** m)
        if (fm > 0) == (fa > 0):
            a, fa = m, fm
        else:
            b = m
    return 10 ** ((a + b) / 2)


def analytic_figures(deck):
    """a0_db, ugf_mhz, pm_deg, gm_db (None: no -180 crossing) of an all-pole loop."""
    a0, poles = loop_model(deck)

    def mag(f):
        return a0 / math.prod(math.sqrt(1 + (f / p) ** 2) for p in poles)

    def phase(f):
        return -sum(math.degrees(math.atan(f / p)) for p in poles)

    ugf = bisect_log(lambda f: mag(f) - 1, 1.0, 1e9)
    result = {"a0_db": 20 * math.log10(mag(F_LOW)), "ugf_mhz": ugf / 1e6,
              "pm_deg": 180 + phase(ugf), "gm_db": None}
    if len(poles) >= 3:
        f180 = bisect_log(lambda f: phase(f) + 180, 1.0, 1e9)
        result["gm_db"] = -20 * math.log10(mag(f180))
    return result


def run_deck(deck, folder):
    """Run a test deck with ngspice in folder; the path of the tian.dat it wrote."""
    shutil.copy(os.path.join(CASES, deck), folder)
    proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          check=False)
    if proc.returncode != 0:
        raise AssertionError(f"ngspice failed on {deck}:\n{proc.stdout}\n{proc.stderr}")
    path = os.path.join(folder, "tian.dat")
    if not os.path.exists(path):
        raise AssertionError(f"{deck} wrote no tian.dat:\n{proc.stdout}\n{proc.stderr}")
    return path


class NgspiceDecksTest(unittest.TestCase):
    """The probe in ngspice on loops whose return ratio is known by hand."""

    TOL = {"a0_db": 0.01, "pm_deg": 0.25, "gm_db": 0.05}
    UGF_REL = 0.0025

    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.TemporaryDirectory()
        cls.data = {}
        cls.out = {}
        for deck in ("tian_loaded.sp", "tian_loaded_mirrored.sp", "tian_2pole.sp",
                     "tian_3pole.sp", "tian_line.sp"):
            folder = os.path.join(cls.tmp.name, deck[:-3])
            os.mkdir(folder)
            cls.data[deck] = run_deck(deck, folder)
            code, out, err = run_script("loopgain", cls.data[deck])
            if code != 0:
                raise AssertionError(f"loopgain.py failed on {deck}: {err}")
            cls.out[deck] = (out, figures(out))

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def check(self, deck):
        got = self.out[deck][1]
        want = analytic_figures(deck)
        self.assertEqual(set(got), {"a0_db", "ugf_mhz", "pm_deg", "gm_db"})
        self.assertAlmostEqual(got["a0_db"], want["a0_db"], delta=self.TOL["a0_db"])
        self.assertAlmostEqual(got["ugf_mhz"], want["ugf_mhz"],
                               delta=self.UGF_REL * want["ugf_mhz"])
        self.assertAlmostEqual(got["pm_deg"], want["pm_deg"], delta=self.TOL["pm_deg"])
        if want["gm_db"] is not None:
            self.assertAlmostEqual(got["gm_db"], want["gm_db"], delta=self.TOL["gm_db"])
        return got, want

    def test_loaded_both_sides(self):
        got, want = self.check("tian_loaded.sp")
        self.assertAlmostEqual(want["a0_db"], 20 * math.log10(50), delta=1e-4)
        # One pole: no -180 degree crossing; the top's attenuation is printed and noted.
        a0, poles = loop_model("tian_loaded.sp")
        top = 20 * math.log10(a0 / math.sqrt(1 + (1e10 / poles[0]) ** 2))
        self.assertAlmostEqual(got["gm_db"], -top, delta=0.01)
        self.assertIn("no -180 deg crossing", self.out["tian_loaded.sp"][0])

    def test_single_injection_ratios_are_wrong_here(self):
        """Voltage-only and current-only ratios miss by 6 dB on this loop; Tian's does not."""
        table = loopgain.wrdata.read(self.data["tian_loaded.sp"], min_points=20)
        vx1, va1 = table.complex("tian_vx1")[0], table.complex("tian_va1")[0]
        i2 = table.complex("tian_i2")[0]
        a0_true = analytic_figures("tian_loaded.sp")["a0_db"]
        tv = 20 * math.log10(abs(loopgain.voltage_only([vx1], [va1])[0]))
        ti = 20 * math.log10(abs(loopgain.current_only([i2])[0]))
        self.assertAlmostEqual(tv, 20 * math.log10(101), delta=0.01)
        self.assertAlmostEqual(ti, 20 * math.log10(101), delta=0.01)
        self.assertGreater(abs(tv - a0_true), 6.0)
        self.assertGreater(abs(ti - a0_true), 6.0)
        self.assertAlmostEqual(self.out["tian_loaded.sp"][1]["a0_db"], a0_true, delta=0.01)

    def test_mirrored_probe_gives_the_same_loop_gain(self):
        a = self.out["tian_loaded.sp"][1]
        b = self.out["tian_loaded_mirrored.sp"][1]
        for name in a:
            self.assertAlmostEqual(a[name], b[name], delta=1e-4 * abs(a[name]))

    def test_two_pole_phase_margin(self):
        got, want = self.check("tian_2pole.sp")
        self.assertTrue(45 < want["pm_deg"] < 60, want)

    def test_three_pole_gain_margin(self):
        got, want = self.check("tian_3pole.sp")
        self.assertAlmostEqual(want["gm_db"], 20 * math.log10(2), delta=1e-3)
        self.assertAlmostEqual(want["pm_deg"], 180 - 3 * math.degrees(
            math.atan(math.sqrt(4 ** (2 / 3) - 1))), delta=0.01)

    def test_line_rising_to_a_level_at_the_top(self):
        """|T| rises through the sweep's last decade toward the feedthrough's level; gm_db is
        that level less the last decade's rise once more, and PM and UGF are as by hand."""
        p = deck_params("tian_line.sp")
        c_sum = p["co"] + p["ci"] + 2 * p["cf"]

        def t_of(f):
            s = 2j * math.pi * f
            line = s * p["cl"] / (1 + s * p["rs"] * p["cl"])
            return (p["gm"] - 2 * s * p["cf"]) / (1 / p["ro"] + 1 / p["ri"] + s * c_sum + line)

        def db(f):
            return 20 * math.log10(abs(t_of(f)))

        self.assertGreater(db(1e10), db(1e9))
        ugf = bisect_log(lambda f: abs(t_of(f)) - 1, 1e3, 1e6)
        got = self.out["tian_line.sp"][1]
        self.assertAlmostEqual(got["a0_db"], db(F_LOW), delta=0.01)
        self.assertAlmostEqual(got["ugf_mhz"] * 1e6 / ugf, 1, delta=0.0025)
        self.assertAlmostEqual(got["pm_deg"], 180 + math.degrees(cmath.phase(t_of(ugf))),
                               delta=0.25)
        self.assertAlmostEqual(got["gm_db"], -(2 * db(1e10) - db(1e9)), delta=0.01)
        self.assertAlmostEqual(got["gm_db"], 20 * math.log10(c_sum / (2 * p["cf"])), delta=0.05)
        self.assertIn("level at the top", self.out["tian_line.sp"][0])

    def test_decks_hold_the_loop_benchs_probe(self):
        with open(os.path.join(ROOT, "benches", "loop.sp"), encoding="ascii") as handle:
            bench_lines = [line.strip() for line in handle]
        for line in PROBE_LINES:
            self.assertIn(line, bench_lines, "the loop bench lacks a probe line")
        for deck in ("tian_loaded.sp", "tian_2pole.sp", "tian_3pole.sp", "tian_line.sp"):
            with open(os.path.join(CASES, deck), encoding="ascii") as handle:
                deck_lines = [line.strip() for line in handle]
            for line in PROBE_LINES:
                self.assertIn(line, deck_lines, f"{deck} lacks: {line}")


# ---- synthetic T(f) ----------------------------------------------------------------------

def tian_runs(t_values):
    """The six probe vectors that a loop with return ratio T gives: a two-port with
    y_xx = y_aa = 1, y_ax = 0, y_xa = 2T (so (y_xa + y_ax)/(y_xx + y_aa) = T), solved for
    run 1 (v(X) - v(A) = 1) and run 2 (1 A into X)."""
    runs = {name: [] for name in loopgain.VECTORS}
    for t in t_values:
        y11, y12, y21, y22 = 1.0, 2 * t, 0.0, 1.0
        yt = y11 + y12 + y21 + y22
        for run, (v, i) in (("1", (1.0, 0.0)), ("2", (0.0, 1.0))):
            va = (i - (y11 + y21) * v) / yt
            vx = va + v
            runs["tian_vx" + run].append(complex(vx))
            runs["tian_va" + run].append(complex(va))
            runs["tian_i" + run].append(complex(y21 * vx + y22 * va))
    return runs


def synthetic(db_points, phase_points, per_decade=20, x_lo=-1.0, x_hi=9.0):
    """(freq, T) with 20 log10|T| and phase (deg) piecewise linear in log10 f."""
    n = round((x_hi - x_lo) * per_decade)
    xs = [x_lo + k / per_decade for k in range(n + 1)]
    freq = [10 ** x for x in xs]
    t = [10 ** (piecewise(db_points, x) / 20) * cmath.exp(1j * math.radians(
        piecewise(phase_points, x))) for x in xs]
    return freq, t


class SyntheticTest(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.addCleanup(self.tmp.cleanup)

    def write(self, freq, t_values, edit=None):
        runs = tian_runs(t_values)
        if edit:
            edit(runs)
        path = os.path.join(self.tmp.name, "tian.dat")
        write_wrdata(path, "frequency", freq, [(n, runs[n]) for n in loopgain.VECTORS])
        return path

    def run_ok(self, freq, t_values):
        code, out, err = run_script("loopgain", self.write(freq, t_values))
        self.assertEqual(code, 0, err)
        return figures(out), out

    def run_fails(self, freq, t_values, pattern, edit=None):
        code, out, err = run_script("loopgain", self.write(freq, t_values, edit))
        self.assertNotEqual(code, 0, out)
        self.assertEqual(out, "")
        self.assertRegex(err, pattern)

    # |T|: 60 dB at 0.1 Hz, down through 1 at 10^2.636 Hz, up through 1 at 10^3.5 Hz, down
    # again at 10^4.1667 Hz; the phase is set flat around the first two crossings.
    DB = [(-1, 60), (3, -6), (4, 6), (5, -30), (9, -110)]
    X1 = -1 + 4 * 60 / 66

    def test_worst_pm_later_crossing(self):
        phase = [(-1, 0), (2, -100), (3.2, -100), (3.3, -120), (3.8, -120), (3.9, -150),
                 (9, -170)]
        got, out = self.run_ok(*synthetic(self.DB, phase))
        pm3 = 180 - (150 + 20 * (4 + 6 / 36 - 3.9) / 5.1)
        self.assertAlmostEqual(got["pm_deg"], pm3, delta=1e-3)
        self.assertAlmostEqual(got["ugf_mhz"] * 1e6 / 10 ** self.X1, 1, delta=1e-5)
        self.assertAlmostEqual(got["a0_db"], 60, delta=1e-3)
        for pm in ("PM 80.000", "PM 60.000"):
            self.assertIn(pm, out)

    def test_worst_pm_first_crossing(self):
        phase = [(-1, 0), (2, -150), (3.2, -150), (3.3, -120), (3.8, -120), (3.9, -100),
                 (9, -100)]
        got, out = self.run_ok(*synthetic(self.DB, phase))
        self.assertAlmostEqual(got["pm_deg"], 30, delta=1e-3)
        self.assertAlmostEqual(got["ugf_mhz"] * 1e6 / 10 ** self.X1, 1, delta=1e-5)
        for pm in ("PM 60.000", "PM 80.000"):
            self.assertIn(pm, out)

    # Phase down through -180 at 10^3.05, up at 10^3.45, down again at 10^4.05 Hz.
    PHASE_GM = [(-1, 0), (2.5, -120), (3.0, -170), (3.1, -190), (3.4, -190), (3.5, -170),
                (4.0, -170), (4.1, -190), (9, -200)]

    def test_worst_gm_last_crossing(self):
        db = [(-1, 40), (3.0, -20), (3.5, -12), (4.5, -12), (5, -30), (9, -100)]
        got, out = self.run_ok(*synthetic(db, self.PHASE_GM))
        self.assertAlmostEqual(got["gm_db"], 12, delta=1e-3)
        for gm in ("GM 19.200", "GM 12.800", "GM 12.000"):
            self.assertIn(gm, out)

    def test_worst_gm_first_crossing(self):
        db = [(-1, 40), (3.0, -12), (3.5, -12), (4.0, -20), (4.5, -25), (9, -100)]
        got, out = self.run_ok(*synthetic(db, self.PHASE_GM))
        self.assertAlmostEqual(got["gm_db"], 12, delta=1e-3)
        self.assertIn("GM 20.500", out)

    def test_no_phase_crossing_prints_top_attenuation(self):
        got, out = self.run_ok(*synthetic([(-1, 60), (9, -70)], [(-1, 0), (4, -170),
                                                                 (9, -179)]))
        self.assertAlmostEqual(got["gm_db"], 70, delta=1e-3)
        self.assertIn("no -180 deg crossing", out)

    def test_conditionally_stable_notes_and_falls_back(self):
        phase = [(-1, 0), (0.5, -170), (1.0, -200), (1.5, -170), (4, -170), (9, -175)]
        got, out = self.run_ok(*synthetic([(-1, 80), (9, -70)], phase))
        self.assertIn("conditionally stable", out)
        self.assertAlmostEqual(got["gm_db"], 70, delta=1e-3)

    def test_unstable_loop_prints_negative_margins(self):
        # The phase falls through -180 where |T| = 14 dB and stays below: PM -20 degrees.
        phase = [(-1, 0), (1, -170), (1.5, -200), (9, -200)]
        got, out = self.run_ok(*synthetic([(-1, 40), (4, -20), (9, -70)], phase))
        self.assertAlmostEqual(got["pm_deg"], -20, delta=1e-3)
        self.assertLess(got["gm_db"], 0)
        self.assertAlmostEqual(got["gm_db"], -(40 - 60 * (1 + 1 / 6 + 1) / 5), delta=1e-3)
        self.assertIn("unstable", out)

    # |T| rises 0.5 dB over the last decade to a level: the bound above the top is 11.5 dB
    # (level -12 dB, less the rise once more) or 29.5 dB; the in-sweep GMs are 20.25 dB and more.
    DB_IN_SWEEP_WORST = [(-1, 40), (3.0, -20), (4.0, -25), (8, -30.5), (9, -30)]
    DB_TOP_WORST = [(-1, 40), (3.0, -20), (4.0, -25), (8, -12.5), (9, -12)]

    def test_level_top_in_sweep_gm_worst(self):
        got, out = self.run_ok(*synthetic(self.DB_IN_SWEEP_WORST, self.PHASE_GM))
        self.assertAlmostEqual(got["gm_db"], 20.25, delta=1e-3)
        self.assertIn("attenuation stays over 29.500 dB", out)

    def test_level_top_bound_worst(self):
        got, out = self.run_ok(*synthetic(self.DB_TOP_WORST, self.PHASE_GM))
        self.assertAlmostEqual(got["gm_db"], 11.5, delta=1e-3)
        self.assertIn("GM 20.250", out)
        self.assertIn("below every in-sweep GM", out)

    def test_level_top_without_phase_crossing(self):
        got, out = self.run_ok(*synthetic([(-1, 60), (8, -40.4), (9, -40)],
                                          [(-1, 0), (4, -170), (9, -179)]))
        self.assertAlmostEqual(got["gm_db"], 39.6, delta=1e-3)
        self.assertIn("no -180 deg crossing", out)

    def test_top_undecided_fails(self):
        with self.subTest("rising 3 dB, no phase crossing"):
            self.run_fails(*synthetic([(-1, 60), (8, -22), (9, -19)], [(-1, 0), (9, -170)]),
                           "rises 3.000 dB")
        with self.subTest("rising 3 dB past an in-sweep phase crossing"):
            self.run_fails(*synthetic([(-1, 40), (3.0, -20), (4.0, -25), (8, -15), (9, -12)],
                                      self.PHASE_GM), "rises 3.000 dB")
        with self.subTest("level, but too close to 1"):
            self.run_fails(*synthetic([(-1, 60), (3, -20), (8, -0.8), (9, -0.5)],
                                      [(-1, 0), (4, -170), (9, -179)]), "not level")
        with self.subTest("rising out of the rounding floor"):
            self.run_fails(*synthetic([(-1, 60), (8, -210), (9, -150)], [(-1, 0), (9, -170)]),
                           "rises 50.000 dB")

    def test_steep_feedthrough_far_below_one(self):
        # 10 dB a decade up to -100 dB at the top: carried on a decade, 90 dB of attenuation
        got, out = self.run_ok(*synthetic([(-1, 60), (8, -110), (9, -100)],
                                          [(-1, 0), (9, -170)]))
        self.assertAlmostEqual(got["gm_db"], 90, delta=1e-3)
        self.assertIn("far below 1", out)
        with self.subTest("an in-sweep GM below the bound"):
            got, out = self.run_ok(*synthetic([(-1, 40), (3.0, -20), (4.0, -25), (8, -84),
                                               (9, -74)], self.PHASE_GM))
            self.assertAlmostEqual(got["gm_db"], 20.25, delta=1e-3)
            self.assertIn("attenuation stays over 64.000 dB", out)
        with self.subTest("too steep"):
            self.run_fails(*synthetic([(-1, 60), (8, -150), (9, -105)], [(-1, 0), (9, -170)]),
                           "rises 45.000 dB")
        with self.subTest("carried on, too close to 1"):
            self.run_fails(*synthetic([(-1, 60), (8, -45), (9, -30)], [(-1, 0), (9, -170)]),
                           "rises 15.000 dB")

    def test_rounding_floor_is_no_rise(self):
        got, out = self.run_ok(*synthetic([(-1, 60), (8.5, -260), (9, -230)],
                                          [(-1, 0), (9, -170)]))
        self.assertAlmostEqual(got["gm_db"], 200, delta=1e-3)

    def test_errors(self):
        falling = synthetic([(-1, 60), (9, -70)], [(-1, 0), (9, -90)])
        with self.subTest("never below 1"):
            self.run_fails(*synthetic([(-1, 60), (9, 10)], [(-1, 0), (9, -90)]), "top of the")
        with self.subTest("below 1 at the start"):
            self.run_fails(*synthetic([(-1, -3), (9, -70)], [(-1, 0), (9, -90)]), "below 1")
        with self.subTest("rising at the top, no crossing"):
            self.run_fails(*synthetic([(-1, 60), (8, -40), (9, -20)],
                                      [(-1, 0), (9, -170)]), "rises .* in the sweep's last decade")
        with self.subTest("positive feedback"):
            self.run_fails(falling[0], [-t for t in falling[1]], "positive feedback")

        def reversed_probe(runs):
            runs["tian_vx1"], runs["tian_va1"] = runs["tian_va1"], runs["tian_vx1"]

        def voltage_left_on(runs):
            runs["tian_vx2"] = [v + 1 for v in runs["tian_vx2"]]

        def current_off(runs):
            runs["tian_vx2"] = [0j] * len(runs["tian_vx2"])
            runs["tian_va2"] = [0j] * len(runs["tian_va2"])
            runs["tian_i2"] = [0j] * len(runs["tian_i2"])

        with self.subTest("reversed probe"):
            self.run_fails(*falling, "reversed", edit=reversed_probe)
        with self.subTest("voltage injection left on"):
            self.run_fails(*falling, "still on", edit=voltage_left_on)
        with self.subTest("current injection off"):
            self.run_fails(*falling, "current injection is off", edit=current_off)
        with self.subTest("a vector missing"):
            runs = tian_runs(falling[1])
            path = os.path.join(self.tmp.name, "tian.dat")
            write_wrdata(path, "frequency", falling[0],
                         [(n, runs[n]) for n in loopgain.VECTORS if n != "tian_i2"])
            code, out, err = run_script("loopgain", path)
            self.assertNotEqual(code, 0)
            self.assertEqual(out, "")
            self.assertIn("tian_i2", err)

    def test_formula_on_its_own(self):
        """T = D/(1-D) gives back the T the two-port was built with, to rounding."""
        values = [50 + 0j, 3 - 4j, 1e-3j, -0.5 + 0.1j]
        runs = tian_runs(values)
        got = loopgain.tian_return_ratio(*(runs[n] for n in loopgain.VECTORS))
        for a, b in zip(got, values):
            self.assertAlmostEqual(abs(a - b), 0, delta=1e-9 * max(1, abs(b)))


class BandpassTest(SyntheticTest):
    """--bandpass: a loop closed through a capacitor (the local loop through Cb)."""

    def run_bp(self, freq, t_values):
        code, out, err = run_script("loopgain", self.write(freq, t_values), "--bandpass")
        self.assertEqual(code, 0, err)
        return figures(out), out

    def run_bp_fails(self, freq, t_values, pattern):
        code, out, err = run_script("loopgain", self.write(freq, t_values), "--bandpass")
        self.assertNotEqual(code, 0, out)
        self.assertEqual(out, "")
        self.assertRegex(err, pattern)

    @staticmethod
    def three_pole(k=2e-5, poles=(1e5, 4e6, 2e7, 5e7)):
        """T = k s / ((1 + s/w1)...(1 + s/w4)), w in rad/s; 40 points a decade (a derivative
        and four poles, so the phase runs from +90 through -180)."""
        freq = [10 ** (-1 + n / 40) for n in range(401)]

        def t_of(f):
            s = 2j * math.pi * f
            d = 1
            for w in poles:
                d *= 1 + s / w
            return k * s / d
        return freq, [t_of(f) for f in freq], t_of

    def test_known_answer_three_pole(self):
        freq, t, t_of = self.three_pole()
        self.assertLess(abs(t[0]), 1)
        got, _ = self.run_bp(freq, t)
        f_hi = bisect_log(lambda f: abs(t_of(f)) - 1, 1e5, 1e8)
        pm = 180 + math.degrees(cmath.phase(t_of(f_hi)))
        self.assertAlmostEqual(got["ll_ugf_mhz"] * 1e6 / f_hi, 1, delta=0.003)
        self.assertAlmostEqual(got["ll_pm_deg"], pm, delta=0.3)
        f_180 = bisect_log(lambda f: t_of(f).imag, 3e6, 1e9)  # T real (and negative) there
        self.assertLess(t_of(f_180).real, 0)
        self.assertAlmostEqual(got["ll_gm_db"], -20 * math.log10(abs(t_of(f_180))), delta=0.1)
        # a factor of 2 in the loop moves the crossing and the margin visibly
        got2, _ = self.run_bp(freq, [2 * z for z in t])
        self.assertGreater(got2["ll_ugf_mhz"], 1.2 * got["ll_ugf_mhz"])
        self.assertLess(got2["ll_pm_deg"], got["ll_pm_deg"] - 5)

    # |T| rises from -40 dB, crosses 1 up at 10^4, down at 10^5, up at 10^6, down at 10^7.
    BP_DB = [(-1, -40), (4, 0), (4.5, 10), (5, 0), (5.5, -5), (6, 0), (6.5, 10), (7, 0),
             (9, -60)]

    def test_worst_pm_later_down_crossing(self):
        phase = [(-1, 90), (4.2, 90), (4.8, -100), (5.2, -100), (5.8, -110), (6.2, -110),
                 (6.8, -150), (7.2, -150), (9, -170)]
        got, out = self.run_bp(*synthetic(self.BP_DB, phase))
        self.assertAlmostEqual(got["ll_pm_deg"], 30, delta=1e-3)
        self.assertAlmostEqual(got["ll_ugf_mhz"], 10, delta=1e-3)
        for pm in ("PM 80.000", "PM 70.000"):
            self.assertIn(pm, out)

    def test_worst_pm_earlier_down_crossing(self):
        phase = [(-1, 90), (4.2, 90), (4.8, -150), (5.2, -150), (5.8, -110), (6.2, -110),
                 (6.8, -100), (7.2, -100), (9, -100)]
        got, out = self.run_bp(*synthetic(self.BP_DB, phase))
        self.assertAlmostEqual(got["ll_pm_deg"], 30, delta=1e-3)
        self.assertAlmostEqual(got["ll_ugf_mhz"], 10, delta=1e-3)
        self.assertIn("PM 80.000", out)

    def test_below_one_everywhere(self):
        got, out = self.run_bp(*synthetic([(-1, -40), (6, -3), (7, -10), (9, -60)],
                                          [(-1, 90), (6, -90), (7, -180), (9, -200)]))
        self.assertEqual(got["ll_pm_deg"], 180)
        self.assertIn("no unity crossing", out)
        self.assertAlmostEqual(got["ll_gm_db"], 10, delta=1e-3)

    def test_errors(self):
        self.run_bp_fails(*synthetic([(-1, 10), (9, -60)], [(-1, 90), (9, -170)]),
                          "not below 1 at the lowest frequency")
        self.run_bp_fails(*synthetic([(-1, -40), (6, 10), (9, -60)], [(-1, -90), (9, -270)]),
                          "not within")
        self.run_bp_fails(*synthetic([(-1, -40), (9, 10)], [(-1, 90), (9, -90)]),
                          "top of the sweep")
        self.run_bp_fails(*synthetic([(-1, -40), (6, 10), (8, -35), (9, -25)],
                                     [(-1, 90), (9, -170)]), "rises 10.000 dB")


if __name__ == "__main__":
    unittest.main()
