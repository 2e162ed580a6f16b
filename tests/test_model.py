"""Known-answer tests of the flaramp model (model/flaramp.sv, run by model/run_model.py in Icarus
Verilog) on the parameter sets in tests/cases/, of the parameter file's checks and its include
(model/parameter_file.py), and of the long runs' frame measurement (model/long_runs.py) on
synthetic records. A missing iverilog fails these tests."""

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

from test_wrdata import figures, piecewise, run_script, write_wrdata  # noqa: E402

import long_runs  # noqa: E402
import parameter_file  # noqa: E402
import run_model  # noqa: E402
import wrdata  # noqa: E402

US = 1e-6
A0 = 1e5          # a0_db 100 in every known-answer set
T0 = 30.005 * US  # the 50% point of the settle stimulus's edge


def case(name):
    return os.path.join(CASES, name + ".params")


def closed_loop_tau(fpd):
    return 1.0 / ((1.0 + A0) * 2.0 * math.pi * fpd)


class Base(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.addCleanup(self.tmp.cleanup)

    def path(self, name):
        return os.path.join(self.tmp.name, name)

    def record(self, params, stimulus="settle", name="model.dat", **levels):
        """(t, vin, vout) as arrays, and the record's path."""
        out = self.path(name)
        table, _ = run_model.run(case(params), stimulus, out, **levels)
        arrays = [np.array(v) for v in (table.scale, table.real("v(insrc)"), table.real("v(out)"))]
        return arrays, out

    def figure(self, script, path, name):
        code, out, err = run_script(script, path)
        self.assertEqual(code, 0, err)
        return figures(out)[name]


# KNOWN ANSWERS
class OnePoleTest(Base):
    def test_settling_is_ln100_tau(self):
        for params, fpd in (("model_one_pole_250k", 2.5), ("model_one_pole_500k", 5.0)):
            for vstart, vend in ((0.175, 0.475), (0.475, 0.175)):
                with self.subTest(params=params, vstart=vstart):
                    _, path = self.record(params, vstart=vstart, vend=vend)
                    expected = math.log(100) * closed_loop_tau(fpd) / US
                    got = self.figure("settle", path, "t_settle_us")
                    self.assertAlmostEqual(got, expected, delta=0.02 * expected)

    def test_offset_adds_with_its_sign(self):
        (t, vin, vout), _ = self.record("model_offset")
        gain = A0 / (1 + A0)
        self.assertAlmostEqual(vout[0], gain * (0.175 + 2e-3), delta=1e-6)
        self.assertAlmostEqual(vout[-1], gain * (0.475 + 2e-3), delta=1e-6)


class SlewTest(Base):
    def rate(self, vstart, vend):
        (t, _, vout), _ = self.record("model_slew", vstart=vstart, vend=vend)
        low, high = sorted((vstart + 0.3 * (vend - vstart), vstart + 0.7 * (vend - vstart)))
        middle = (t > T0) & (vout > low) & (vout < high)
        self.assertGreater(middle.sum(), 100)
        return np.polyfit(t[middle], vout[middle], 1)[0]

    def test_rising_rate_is_sr_rise(self):
        self.assertAlmostEqual(self.rate(0.175, 0.475) / 2e5, 1.0, delta=0.01)

    def test_falling_rate_is_sr_fall(self):
        self.assertAlmostEqual(self.rate(0.475, 0.175) / -3e5, 1.0, delta=0.01)


class ClampTest(Base):
    def test_output_stops_at_vout_max(self):
        (t, vin, vout), _ = self.record("model_clamp")
        self.assertEqual(vin[-1], 0.475)
        self.assertLessEqual(vout.max(), 0.4)
        self.assertAlmostEqual(vout[-1], 0.4, delta=1e-12)

    def test_output_stops_at_vout_min(self):
        (t, vin, vout), _ = self.record("model_clamp", vend=0.05)
        self.assertGreaterEqual(vout.min(), 0.1)
        self.assertAlmostEqual(vout[-1], 0.1, delta=1e-12)

    def test_no_windup_above_the_clamp(self):
        # Held 30 us with the input above the clamp, then down to 0.175 V: a first-order fall
        # from 0.4 V into a band of 1% of the input's 0.375 V step.
        _, path = self.record("model_clamp", vstart=0.55, vend=0.175)
        expected = closed_loop_tau(2.5) * math.log(0.225 / 3.75e-3) / US
        got = self.figure("settle", path, "t_settle_us")
        self.assertAlmostEqual(got, expected, delta=0.02 * expected)


class TwoPoleTest(Base):
    def test_overshoot_against_second_order(self):
        for params, fu in (("model_two_pole_zeta50", 0.25e6), ("model_two_pole_zeta35", 0.125e6)):
            with self.subTest(params=params):
                w_pd, w_u = 2 * math.pi * 2.5, 2 * math.pi * fu
                zeta = (w_pd + w_u) / (2 * math.sqrt((1 + A0) * w_pd * w_u))
                expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))
                _, path = self.record(params)
                got = self.figure("overshoot", path, "overshoot_pct")
                self.assertAlmostEqual(got, expected, delta=0.03 * expected)


class SupplyTest(Base):
    def test_held_at_vss_below_1v(self):
        (_, _, vout), _ = self.record("model_one_pole_250k", vdd=0.95)
        self.assertEqual(np.abs(vout).max(), 0.0)

    def test_runs_at_1v(self):
        (_, _, vout), _ = self.record("model_one_pole_250k", vdd=1.0)
        self.assertAlmostEqual(vout[-1], 0.475, delta=1e-4)

    def test_starts_at_equilibrium(self):
        (t, _, vout), _ = self.record("model_one_pole_250k", tvdd=28e-6)
        self.assertEqual(np.abs(vout[t <= 28 * US]).max(), 0.0)
        running = (t > 28 * US) & (t < 29.9 * US)
        equilibrium = A0 / (1 + A0) * 0.175
        self.assertLess(np.abs(vout[running] - equilibrium).max(), 1e-9)


class StimulusTest(Base):
    def test_levels_and_times(self):
        # stimulus: (first, last record time), [(time, input level)]
        expected = {
            "ramp10": ((28 * US, 44 * US), [(30 * US, 0.15), (35.12 * US, 0.325),
                                            (40.24 * US, 0.5)]),
            "frame": ((0.0, 127 * US), [(5 * US, 0.15), (15.24 * US, 0.5), (15.25 * US, 0.15),
                                        (111.75 * US, 0.15), (121.99 * US, 0.5),
                                        (122.0 * US, 0.15)]),
            "ramp14": ((0.0, 173.84 * US), [(5 * US, 0.15), (86.92 * US, 0.325),
                                            (168.84 * US, 0.5)]),
            "slew": ((25 * US, 100 * US), [(30 * US, 0.15), (30.01 * US, 0.5), (50.01 * US, 0.15),
                                           (70.01 * US, 1.2), (85.01 * US, 0.0)]),
        }
        for stimulus, ((first, last), levels) in expected.items():
            with self.subTest(stimulus=stimulus):
                (t, vin, _), _ = self.record("model_example_1n5", stimulus, stimulus + ".dat")
                self.assertAlmostEqual(t[0], first, delta=1e-12)
                self.assertAlmostEqual(t[-1], last, delta=1e-12)
                self.assertTrue(np.allclose(np.diff(t), 1e-9, rtol=0, atol=1e-15))
                for when, level in levels:
                    self.assertAlmostEqual(float(np.interp(when, t, vin)), level, delta=1e-9)

    def test_slew_reaches_both_clamps(self):
        (t, _, vout), _ = self.record("model_example_1n5", "slew", "slew.dat")
        self.assertAlmostEqual(float(np.interp(84 * US, t, vout)), 1.0, delta=1e-12)
        self.assertAlmostEqual(float(np.interp(99 * US, t, vout)), 0.01, delta=1e-12)

    def test_frame_splits_into_eight(self):
        (t, vin, _), _ = self.record("model_example_1n5", "frame", "frame.dat")
        self.assertEqual(len(long_runs.split_frame(list(t), list(vin))), 8)


# REFUSED INPUTS
class RefusedTest(Base):
    def refused(self, args, pattern, env=None):
        out = self.path("refused.dat")
        proc = subprocess.run(
            [sys.executable, os.path.join(ROOT, "model", "run_model.py"), "--out", out, *args],
            capture_output=True, text=True, check=False, env=env)
        self.assertEqual(proc.returncode, 1, proc.stderr)
        self.assertEqual(proc.stdout, "")
        self.assertRegex(proc.stderr, pattern)
        self.assertFalse(os.path.exists(out), "a refused run left a record")

    def test_bad_parameter_files(self):
        for params, pattern in (
                ("model_bad_number", r"fpd_hz: not a number: '12\.8x'"),
                ("model_missing_key", r"'fz_hz' is missing"),
                ("model_repeated_key", r"'fu_hz' given again"),
                ("model_unknown_key", r"unknown name 'gbw_hz'"),
                ("model_negative", r"fu_hz must be positive"),
                ("model_zero_slew", r"sr_rise_v_per_s must be positive"),
                ("model_inverted_clamp", r"vout_max_v .* must lie above vout_min_v"),
                ("model_extra_field", r"more than a name and a value"),
                ("model_bad_corner", r"corner '1\.2-V' is not a word"),
                ("model_no_value", r"'zeta_p3' has no value"),
                ("model_overflow", r"fp3_hz: not finite: '1e400'")):
            with self.subTest(params=params):
                self.refused(["--params", case(params), "--stimulus", "settle"], pattern)
                self.assertFalse(os.path.exists(self.path(parameter_file.INCLUDE)),
                                 "a refused parameter file left an include")

    def test_missing_parameter_file(self):
        self.refused(["--params", self.path("none.params"), "--stimulus", "settle"],
                     r"cannot open the parameter file")

    def test_unknown_stimulus(self):
        self.refused(["--params", case("model_example_1n5"), "--stimulus", "ramp12"],
                     r"unknown stimulus 'ramp12'")

    def test_levels_only_for_settle(self):
        self.refused(["--params", case("model_example_1n5"), "--stimulus", "ramp10",
                      "--vstart", "0.3"], r"settle stimulus only")

    def test_missing_iverilog(self):
        env = dict(os.environ, PATH=self.path("empty"))
        self.refused(["--params", case("model_example_1n5"), "--stimulus", "settle"],
                     r"missing: iverilog", env=env)


# PARAMETER FILE AND INCLUDE
class ParameterFileTest(Base):
    def test_number_forms_run_alike(self):
        # the file takes forms (5., .7, 1E-9, +100, -0) that are no Verilog reals
        (_, _, plain), _ = self.record("model_one_pole_500k", name="plain.dat")
        (_, _, forms), _ = self.record("model_number_forms", name="forms.dat")
        self.assertTrue(np.array_equal(plain, forms))

    def test_include_holds_every_figure(self):
        values = parameter_file.read(case("model_offset"))
        lines = parameter_file.include_text(values, "model_offset.params").splitlines()
        self.assertRegex(lines[0], r"^// Generated by model/run_model\.py from model_offset")
        self.assertEqual(lines[1], 'defparam dut.CORNER = "tt";')
        given = dict(line[len("defparam dut."):-1].split(" = ") for line in lines[2:])
        self.assertEqual(len(given), len(parameter_file.FIGURES))
        for name, parameter in parameter_file.FIGURES:
            self.assertEqual(float(given[parameter]), float(values[name]), parameter)
        self.assertEqual(float(given["VOS"]), 2e-3)
        self.assertEqual(float(given["F_PD"]), 2.5)

    def test_include_written_to_the_run_folder(self):
        self.record("model_slew")
        with open(self.path(parameter_file.INCLUDE), encoding="utf-8") as handle:
            text = handle.read()
        self.assertTrue(text.startswith("// Generated by model/run_model.py from " +
                                        case("model_slew")))
        self.assertIn("defparam dut.SR_FALL = 300000.0;", text)

    def test_reported_figures_are_checked(self):
        values = parameter_file.read(case("model_slew"))
        log = ("flaramp tb_flaramp.dut: CORNER tt, CLOAD 1e-09, A0_DB 100, F_PD 10, F_Z 1e+09, "
               "F_U 1e+09, F_P3 2e+08, ZETA_P3 0.7, SR_RISE 200000, SR_FALL 300000, "
               "VOUT_MIN 0.01, VOUT_MAX 1, VOS 0\n")
        run_model.check_reported(log, values)
        for old, new, pattern in (("SR_FALL 300000", "SR_FALL 400000", "ran SR_FALL = 400000"),
                                  ("SR_RISE 200000", "SR_RISE 300000", "ran SR_RISE = 300000"),
                                  ("CORNER tt", "CORNER ss", "ran corner 'ss'"),
                                  (", VOS 0", "", "did not report VOS")):
            with self.subTest(new=new):
                with self.assertRaisesRegex(run_model.ModelError, pattern):
                    run_model.check_reported(log.replace(old, new), values)
        with self.assertRaisesRegex(run_model.ModelError, "reported its parameters 0 times"):
            run_model.check_reported("", values)


class ModelGuardTest(Base):
    """The model's own checks of a set given through its parameters, not a parameter file."""

    def run_with(self, overrides):
        shutil.copy(os.path.join(CASES, overrides), self.path(parameter_file.INCLUDE))
        image = self.path("model.vvp")
        subprocess.run(["iverilog", "-g2012", "-s", "tb_flaramp", "-I", self.tmp.name, "-o", image,
                        *run_model.SOURCES], check=True, capture_output=True, cwd=self.tmp.name)
        return subprocess.run(["vvp", "-n", image, "+stimulus=settle",
                               f"+out={self.path('model.dat')}"], capture_output=True, text=True,
                              check=False, cwd=self.tmp.name)

    def test_defaults_run(self):
        ran = self.run_with("model_override_none.svh")
        self.assertEqual(ran.returncode, 0, ran.stdout + ran.stderr)
        self.assertRegex(ran.stdout, r"flaramp tb_flaramp\.dut: CORNER tt, CLOAD 1\.5e-09, ")

    def test_bad_overrides_stop_the_model(self):
        for overrides, pattern in (("model_override_negative.svh", "must be positive"),
                                   ("model_override_inverted.svh",
                                    r"VOUT_MAX \(0\.4\) must lie above VOUT_MIN \(0\.5\)")):
            with self.subTest(overrides=overrides):
                ran = self.run_with(overrides)
                self.assertEqual(ran.returncode, 1, ran.stdout)
                self.assertRegex(ran.stdout + ran.stderr, pattern)
                self.assertNotIn("tb_flaramp: settle:", ran.stdout)


class RecordCheckTest(Base):
    def setUp(self):
        super().setUp()
        self.good = self.path("good.dat")
        t = [k * 1e-9 for k in range(50)]
        write_wrdata(self.good, "time", t, [("v(insrc)", [0.2] * 50), ("v(out)", [0.2] * 50)])
        with open(self.good, encoding="ascii") as handle:
            self.lines = handle.read().splitlines()

    def variant(self, lines):
        path = self.path("bad.dat")
        with open(path, "w", encoding="ascii") as handle:
            handle.write("\n".join(lines) + "\n")
        return path

    def test_complete_record_passes(self):
        self.assertEqual(len(run_model.check_record(self.good, 50, 0.0, 49e-9)), 50)

    def test_truncated_record_fails(self):
        with self.assertRaisesRegex(run_model.ModelError, "49 points, the testbench wrote 50"):
            run_model.check_record(self.variant(self.lines[:-1]), 50, 0.0, 49e-9)

    def test_wrong_last_time_fails(self):
        with self.assertRaisesRegex(run_model.ModelError, "last time"):
            run_model.check_record(self.good, 50, 0.0, 50e-9)

    def test_wrong_header_fails(self):
        with self.assertRaisesRegex(run_model.ModelError, "header"):
            run_model.check_record(self.variant(["time v(out) v(insrc)"] + self.lines[1:]),
                                   50, 0.0, 49e-9)

    def test_garbled_line_fails(self):
        lines = list(self.lines)
        lines[20] = lines[20].replace("e-", "x-", 1)
        with self.assertRaisesRegex(run_model.ModelError, "not a number"):
            run_model.check_record(self.variant(lines), 50, 0.0, 49e-9)

    def test_missing_record_fails(self):
        with self.assertRaisesRegex(run_model.ModelError, "can't read"):
            run_model.check_record(self.path("none.dat"), 50, 0.0, 49e-9)


# LONG RUNS' MEASUREMENT
BOWS = [0.6e-3, 1.2e-3, 0.9e-3, 2.4e-3, 1.5e-3, 0.3e-3, 1.8e-3, 2.1e-3]   # V
TAUS = [0.2e-6, 0.28e-6, 0.36e-6, 0.48e-6, 0.32e-6, 0.24e-6, 0.44e-6, 0.4e-6]  # s


def frame_record(bows, taus, ramps=8, dt=5e-9):
    """A frame like the testbench's: each ramp's output is the input plus a bow b*x^2 (x from 0
    to 1 across 0.2..0.45 V, so its INL is b/6), each reset a first-order fall of time constant
    tau from the edge's 50% point (so its 1% settling time is tau*ln(100))."""
    points, starts, start = [(0.0, 0.15)], [], 5 * US
    for _ in range(ramps):
        starts.append(start)
        points += [(start, 0.15), (start + 10.24 * US, 0.5), (start + 10.25 * US, 0.15)]
        start += 15.25 * US
    t = [k * dt for k in range(round(start / dt) + 1)]
    vin = [piecewise(points, x) for x in t]
    vout = []
    for x, v in zip(t, vin):
        k = max([0] + [j for j, s in enumerate(starts) if x > s])
        middle = starts[k] + 10.245 * US
        after = k + 1 == ramps or x <= starts[k + 1]
        if x >= middle and after:
            vout.append(0.15 + 0.35 * math.exp(-(x - middle) / taus[k]))
        else:
            vout.append(v + bows[k] * ((v - 0.2) / 0.25) ** 2)
    return t, vin, vout


class FrameTest(Base):
    def table(self, t, vin, vout):
        path = self.path("frame.dat")
        write_wrdata(path, "time", t, [("v(insrc)", vin), ("v(out)", vout)])
        return wrdata.read(path, min_points=20)

    def test_each_ramp_and_reset_in_both_orders(self):
        for bows, taus, worst_ramp, slowest_reset in ((BOWS, TAUS, 4, 4),
                                                      (BOWS[::-1], TAUS[::-1], 5, 5)):
            with self.subTest(first_bow=bows[0]):
                rows = long_runs.measure_frame(self.table(*frame_record(bows, taus)))
                by_figure = {r.figure: r for r in rows}
                for k in range(8):
                    inl = by_figure[f"ramp {k + 1}: INL, 0.2 to 0.45 V"]
                    expected = bows[k] / 6 * 1e3
                    self.assertAlmostEqual(inl.value, expected, delta=0.01 * expected)
                    settle = by_figure[f"reset {k + 1}: 1% settling"]
                    expected = taus[k] * math.log(100) / US
                    self.assertAlmostEqual(settle.value, expected, delta=0.01 * expected)
                worst = by_figure[f"worst ramp INL (ramp {worst_ramp})"]
                self.assertAlmostEqual(worst.value, 0.4, delta=0.004)
                self.assertEqual(worst.result, "missed")
                slowest = by_figure[f"slowest reset settling (reset {slowest_reset})"]
                self.assertAlmostEqual(slowest.value, 0.48 * math.log(100), delta=0.01)

    def test_seven_ramps_fail(self):
        rows = long_runs.measure_frame(self.table(*frame_record(BOWS, TAUS, ramps=7)))
        self.assertEqual(len(rows), 1)
        self.assertEqual(rows[0].result, "failed")
        self.assertRegex(rows[0].error, "7 rising and 7 falling")

    def test_unsettled_reset_fails_its_row(self):
        taus = list(TAUS)
        taus[2] = 2 * US
        rows = long_runs.measure_frame(self.table(*frame_record(BOWS, taus)))
        by_figure = {r.figure: r for r in rows}
        self.assertEqual(by_figure["reset 3: 1% settling"].result, "failed")
        self.assertRegex(by_figure["reset 3: 1% settling"].error, "not settled")
        self.assertEqual(by_figure["reset 2: 1% settling"].result, "no limit")
        self.assertEqual(by_figure["slowest reset settling"].result, "failed")

    def test_limit_is_judged(self):
        self.assertEqual(long_runs.Row("r", "f", 0.35, "mV", 0.35).result, "met")
        self.assertEqual(long_runs.Row("r", "f", 0.351, "mV", 0.35).result, "missed")
        self.assertEqual(long_runs.Row("r", "f", None, "mV", 0.35, "x").result, "failed")

    def test_bad_parameters_are_recorded_and_fail(self):
        out = self.path("long")
        proc = subprocess.run(
            [sys.executable, os.path.join(ROOT, "model", "long_runs.py"), "--params",
             case("model_missing_key"), "--out", out],
            capture_output=True, text=True, check=False)
        self.assertEqual(proc.returncode, 1, proc.stderr)
        with open(os.path.join(out, "results.md"), encoding="utf-8") as handle:
            text = handle.read()
        self.assertEqual(text.count("'fz_hz' is missing"), 2)
        self.assertEqual(text.count("| failed |"), 2)


if __name__ == "__main__":
    unittest.main()
