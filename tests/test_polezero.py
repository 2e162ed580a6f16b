import math
import os
import sys
import tempfile
import tomllib
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_loopgain import tian_runs  # noqa: E402
from test_wrdata import ROOT, figures, run_script, write_wrdata  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import loopgain  # noqa: E402
import polezero  # noqa: E402
import tfit  # noqa: E402
from wrdata import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
RECORD = os.path.join(CASES, "pz_op_record.txt")
# fa_gm1 as it was when the record was taken: two Cb plates
RECORD_CELL = os.path.join(CASES, "pz_fa_gm1.spice")
CONFIG = os.path.join(ROOT, "signoff", "flaramp.toml")

# KNOWN ANSWER OF THE RECORD
# tests/cases/pz_op_record.txt holds round values: every cascode passes 0.99 of its current, so
# Gm1 = 0.99 * 150 uS and Gmb = 0.99 * 200 uS; Rb 100 kohm (1 mV at 10 nA), Cb 2 x 0.75 pF,
# Cx = 1.5 pF + 50 fF + 10 fF, C_Y = 50 + 10 + 10 + 10 fF, Cp1 = 2.5 pF + 200 fF,
# GmT = 120 uS + 10 uS * 0.9 * 2 * 12. Then Cm = (19.8 - 1) * 1.5 pF, and by hand:
HAND = {"cm": 28.2e-12, "gbw": 838102.7, "fz": 2.020040e6, "fu_150p": 3.723524e6,
        "fp3": 2.004680e7, "zeta": 0.5216445}
A0 = 1e4


def synthetic_loop(path, gbw, fz, fu, fp3, zeta):
    """A Tian-probe file whose return ratio is exactly the fitted form, 0.1 Hz to 10 GHz."""
    freq = [10 ** (k / 40) for k in range(-40, 401)]
    params = {"a0": A0, "fpd_hz": gbw / A0, "fz_hz": fz, "fu_hz": fu, "fp3_hz": fp3,
              "zeta_p3": zeta}
    tvals = [complex(t) for t in tfit.response(params, freq)]
    runs = tian_runs(tvals)
    write_wrdata(path, "frequency", freq, [(name, runs[name]) for name in loopgain.VECTORS])
    return path


def record_lines():
    with open(RECORD, encoding="ascii") as handle:
        return handle.read().split("\n")


def bounds(row):
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    entry = next(spec for spec in config["spec"] if spec["name"] == row)
    return entry["min"], entry["max"]


class EquationTest(unittest.TestCase):
    # gm1 150 uS, Gmb 200 uS, Rb 100 kohm, Cb 1.5 pF, Cx 1.6 pF, C_Y 0.1 pF, Cp1 2.5 pF,
    # GmT 300 uS, CL 150 pF: Cm = 19 * 1.5 pF = 28.5 pF.
    ARGS = dict(gm1=150e-6, g7=200e-6, g8=200e-6, rb=1e5, cb=1.5e-12, cx=1.6e-12, cy=0.1e-12,
                cp1=2.5e-12, gmt=300e-6, cload=150e-12)

    def close(self, value, expected, rel=1e-6):
        self.assertLess(abs(value / expected - 1), rel, f"{value} against {expected}")

    def test_letter_equations(self):
        eq = polezero.equations(**self.ARGS)
        self.close(eq["cm"], 28.5e-12)
        self.close(eq["gbw"], 837657.6)
        self.close(eq["fz"], 2021015.2)
        self.close(eq["fu"], 3628732.7)
        self.close(eq["fp3"], 17794064)
        self.close(eq["zeta"], 0.4751644)

    def test_unequal_mirror_both_orders(self):
        eq = polezero.equations(**dict(self.ARGS, g8=220e-6))
        self.close(eq["cm"], 31.35e-12)
        self.close(eq["fz"], 1937538.4)
        self.close(eq["fp3"], 17794064)
        eq = polezero.equations(**dict(self.ARGS, g7=220e-6))
        self.close(eq["cm"], 200e-6 * (1e5 - 1 / 220e-6) * 1.5e-12)
        self.close(eq["fz"], 2122065.9)
        self.close(eq["fp3"], 17794064 * math.sqrt(1.1))

    def test_load_moves_the_local_loop_only(self):
        light = polezero.equations(**self.ARGS)
        heavy = polezero.equations(**dict(self.ARGS, cload=1.5e-9))
        self.close(heavy["fu"], light["fu"] / 10)
        for key in ("cm", "gbw", "fz", "fp3", "zeta"):
            self.assertEqual(heavy[key], light[key])

    def test_output_transconductance(self):
        # MQ takes 90/(10 + 2 + 90 + 18) of its gm into A; 1:2 to V2, 1:12 to OUT
        self.close(polezero.gmt_of(100e-6, 10e-6, 2e-6, 90e-6, 18e-6, 10e-6, 20e-6, 10e-6,
                                   120e-6), 316e-6)
        self.close(polezero.gmt_of(100e-6, 10e-6, 2e-6, 90e-6, 18e-6, 10e-6, 10e-6, 10e-6,
                                   120e-6), 208e-6)

    def test_refused_values(self):
        for key, bad in (("rb", 0.0), ("cy", -1e-15), ("gmt", math.nan), ("cload", math.inf)):
            with self.assertRaises(MeasureError, msg=key):
                polezero.equations(**dict(self.ARGS, **{key: bad}))
        with self.assertRaisesRegex(MeasureError, "does not exceed 1"):
            polezero.equations(**dict(self.ARGS, rb=4e3))

    def test_spice_numbers(self):
        for text, value in (("150p", 150e-12), ("1.5n", 1.5e-9), ("1meg", 1e6), ("2.2U", 2.2e-6),
                            ("1e-9", 1e-9), ("0.3", 0.3)):
            self.close(polezero.spice_number(text), value, 1e-12)
        for text in ("", "1.5x", "p", "1.5 n", "nan"):
            with self.assertRaises(MeasureError, msg=text):
                polezero.spice_number(text)


class RecordTest(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.addCleanup(self.tmp.cleanup)
        self.roles = polezero.passives(RECORD_CELL)

    def write(self, name, text):
        path = os.path.join(self.tmp.name, name)
        with open(path, "w", encoding="ascii") as handle:
            handle.write(text)
        return path

    def test_small_signal_by_hand(self):
        ss = polezero.small_signal(polezero.read_log(RECORD), self.roles)
        for key, value in (("gm1", 148.5e-6), ("g7", 198e-6), ("g8", 198e-6), ("rb", 1e5),
                           ("cb", 1.5e-12), ("cx", 1.56e-12), ("cy", 80e-15), ("cp1", 2.7e-12),
                           ("gmt", 336e-6), ("alpha_l", 0.99), ("alpha_7", 0.99)):
            self.assertLess(abs(ss[key] / value - 1), 1e-9, key)

    def test_passives_of_the_cell(self):
        roles = polezero.passives()
        self.assertEqual([name for name, _ in roles["rb"]], ["xrb"])
        self.assertEqual(len(roles["cb"]), 4)
        self.assertEqual(len(roles["cp1"]), 2)
        netlist = polezero.replica_netlist(roles)
        for role in roles.values():
            for _, params in role:
                self.assertIn(params, netlist)

    def test_passive_without_a_place_is_refused(self):
        path = self.write("fa_gm1.spice", "\n".join([
            ".subckt fa_gm1 VDD VSS X Y OUT V1",
            "XRB Y X VSS rppd w=0.5u l=39u b=4",
            "XCB1 X OUT cap_cmim w=22.4u l=22.4u",
            "XCP1A VDD V1 cap_cmim w=28.5u l=30u",
            "XCEXTRA OUT VSS cap_cmim w=10u l=10u",
            ".ends fa_gm1", ""]))
        with self.assertRaisesRegex(MeasureError, "xcextra"):
            polezero.passives(path)

    def test_v2_plates_of_the_cell(self):
        plates = polezero.v2_plates()
        self.assertEqual([name for name, _ in plates], ["xcv2a", "xcv2b"])
        roles = dict(self.roles, cv2=plates)
        netlist = polezero.replica_netlist(roles)
        self.assertIn("XPZXCV2A pz_xcv2a 0 cap_cmim w=11.9u l=18.6u", netlist)
        self.assertIn("pz_xcv2b", polezero.cap_nodes(roles))

    def test_other_passive_on_v2_is_refused(self):
        path = self.write("fa_gm2.spice", "\n".join([
            ".subckt fa_gm2 VDD VSS V1 V2 R NB PB",
            "XCV2A V2 VSS cap_cmim w=11.9u l=18.6u",
            "XRV2 V2 VSS VSS rppd w=0.5u l=10u b=0",
            ".ends fa_gm2", ""]))
        with self.assertRaisesRegex(MeasureError, "xrv2"):
            polezero.v2_plates(path)

    def test_after_op_lines_read_every_value(self):
        text = "\n".join(polezero.after_op_lines(self.roles))
        for name in polezero.needed_names(self.roles):
            self.assertRegex(text, rf"(?m)^print {name}$")
        self.assertTrue(text.rstrip().endswith("setplot $pz_op_plot"))

    def test_bad_logs_are_refused(self):
        good = "\n".join(record_lines())
        cases = {
            "ngspice reported": good + "\nError: no such device or model name n.xdut.xgm1.xm7\n",
            "printed twice": good + "\npz_m7_gm = 2e-4\n",
            "not a number": good.replace("pz_m7_gm = 2.000000000000e-04", "pz_m7_gm = 2.0e-4x"),
            "not finite": good.replace("pz_mq_gmb = 2.000000000000e-06", "pz_mq_gmb = nan"),
        }
        for pattern, text in cases.items():
            with self.assertRaisesRegex(MeasureError, pattern):
                polezero.read_log(self.write("op.log", text))


class ComparisonTest(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.addCleanup(self.tmp.cleanup)

    def path(self, name):
        return os.path.join(self.tmp.name, name)

    def record(self, edit=None):
        lines = record_lines()
        if edit:
            lines = [edit(line) for line in lines]
        with open(self.path("op.log"), "w", encoding="ascii") as handle:
            handle.write("\n".join(line for line in lines if line is not None))
        return self.path("op.log")

    def loop(self, cload=150e-12):
        fu = HAND["fu_150p"] * 150e-12 / cload
        return synthetic_loop(self.path("tian.dat"), HAND["gbw"], HAND["fz"], fu, HAND["fp3"],
                              HAND["zeta"])

    def run_ok(self, op, tian, cload):
        code, out, err = run_script("polezero", "--op", op, "--tian", tian, "--cload", cload,
                                    "--cell", RECORD_CELL)
        self.assertEqual(code, 0, err)
        return figures(out)

    def run_fails(self, *args, env=None, pattern="."):
        code, out, err = run_script("polezero", "--cell", RECORD_CELL, *args, env=env)
        self.assertNotEqual(code, 0, out)
        self.assertEqual(out, "")
        self.assertRegex(err, pattern)

    def test_known_answer_at_both_loads(self):
        for text, cload in (("150p", 150e-12), ("1.5n", 1.5e-9)):
            got = self.run_ok(self.record(), self.loop(cload), text)
            for key in ("gbw", "fz", "fu", "fp3", "zeta"):
                self.assertLess(abs(got[f"{key}_ratio"] - 1), 0.01, f"{key} at {text}")
            self.assertAlmostEqual(got["eq_fu_mhz"], HAND["fu_150p"] * 150e-12 / cload / 1e6,
                                   delta=1e-4 * got["eq_fu_mhz"])
            self.assertAlmostEqual(got["eq_zeta"], HAND["zeta"], delta=1e-5)
            self.assertAlmostEqual(got["cm_pf"], 28.2, delta=1e-4)
            self.assertAlmostEqual(got["gmt_us"], 336, delta=1e-3)

    def test_doubled_cb_is_caught(self):
        def double(line):
            if line.startswith(("pz_xcb1_c ", "pz_xcb2_c ")):
                name, value = line.split(" = ")
                return f"{name} = {2 * float(value):.12e}"
            return line

        got = self.run_ok(self.record(double), self.loop(), "150p")
        for key, expected in (("gbw", 0.5), ("fz", 0.5), ("fu", 2.0)):
            self.assertAlmostEqual(got[f"{key}_ratio"], expected, delta=0.01 * expected)
            low, high = bounds(f"own_pz_{key}")
            self.assertFalse(low <= got[f"{key}_ratio"] <= high, key)

    def test_doubled_input_gm_is_caught(self):
        def double(line):
            if line.startswith(("pz_mi1_gm ", "pz_mi2_gm ")):
                name, value = line.split(" = ")
                return f"{name} = {2 * float(value):.12e}"
            return line

        got = self.run_ok(self.record(double), self.loop(), "150p")
        self.assertAlmostEqual(got["gbw_ratio"], 2.0, delta=0.02)
        self.assertGreater(got["gbw_ratio"], bounds("own_pz_gbw")[1])
        self.assertLess(abs(got["fz_ratio"] - 1), 0.01)

    def test_garbled_inputs_fail(self):
        tian = self.loop()
        self.run_fails("--op", self.record(lambda l: l.replace("= 1.000000000000e-03", "= 1,0e-3")),
                       "--tian", tian, "--cload", "150p", pattern="not a number")
        self.run_fails("--op", self.record(lambda l: None if l.startswith("pz_rbc_c") else l),
                       "--tian", tian, "--cload", "150p", pattern="no value for pz_rbc_c")
        self.run_fails("--op", self.record(lambda l: l.replace("pz_ml_gm = 1.200000000000e-04",
                                                                "pz_ml_gm = inf")),
                       "--tian", tian, "--cload", "150p", pattern="not finite")
        with open(tian, encoding="ascii") as handle:
            text = handle.read()
        cut = self.path("cut.dat")
        with open(cut, "w", encoding="ascii") as handle:
            handle.write(text[: len(text) // 2])
        self.run_fails("--op", self.record(), "--tian", cut, "--cload", "150p",
                       pattern="fields where the header names")
        header_only = self.path("header.dat")
        with open(header_only, "w", encoding="ascii") as handle:
            handle.write(text.split("\n")[0] + "\n")
        self.run_fails("--op", self.record(), "--tian", header_only, "--cload", "150p",
                       pattern="fewer than")
        self.run_fails("--op", self.record(), "--tian", self.path("none.dat"), "--cload", "150p",
                       pattern="no such file")
        self.run_fails("--op", self.record(), "--tian", tian, "--cload", "150 pF",
                       pattern="not a SPICE number")
        self.run_fails("--op", self.record(), "--tian", tian, pattern="go together")

    def test_bench_mode_needs_its_environment(self):
        self.run_fails(pattern="SIGNOFF_DIR is not set")
        header = self.path("header.spice")
        with open(header, "w", encoding="ascii") as handle:
            handle.write(".param vdd=1.2\n")
        env = {"SIGNOFF_DIR": self.tmp.name, "SIGNOFF_HEADER": header, "SIGNOFF_CLOAD": "150p",
               "SIGNOFF_VOUT": "0.5"}
        self.run_fails(env=env, pattern="vout = 0.3 only")
        self.assertFalse(os.path.exists(self.path("polezero.sp")))


if __name__ == "__main__":
    unittest.main()
