"""Known-answer tests of the device groups' shares in scripts/noise.py.

The device files (ngspice ascii raw) are typed out at test time by write_cases into a temporary
folder, from 1 kHz to 1 MHz at ten points a decade. They hold two contributions with known
power laws: the input pair's MI1 at 1e-9/f V^2/Hz and fa_out's ML at 1e-15 V^2/Hz,
each with generator vectors under it, and the rppd check resistor, silent at OUT. From 1 kHz to
1 MHz they give 1e-9*ln(1000) and 1e-15*999000 V^2, 88.92 uV rms in all, shared 87.37 % and
12.63 %. The other cases change one thing each: ML's power split with a power-down switch or
with a device that fits no group, MI1 at half its power under an unchanged total, Rb present
but silent, MI1's first value garbled, and device names as the extracted core has them.

RbTest and CopyTest type out their own runs: Rb white beside MI1 with the deck's operating-point
file and a one-pole closed loop, and fa_bias heard through six groups of copies whose complex
amplitudes are known, with the deck's fourteen split runs.
"""

import math
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_wrdata import ROOT, figures, run_script, write_wrdata  # noqa: E402

import noise  # noqa: E402
import noise_shares  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
DAT = os.path.join(CASES, "noise_two_groups.dat")
FLICKER = 1e-9 * math.log(1e3)
WHITE = 1e-15 * (1e6 - 1e3)


def write_raw(path, freq, vectors):
    """Write an ascii raw file of one real plot as ngspice's write does."""
    names = ["frequency"] + [name for name, _ in vectors]
    lines = ["Title: * test", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(freq)}",
             "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for point, f in enumerate(freq):
        lines.append(f" {point}\t{f:.15e}")
        lines += [f"\t{values[point]:.15e}" for _, values in vectors]
        lines.append("")
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def write_op(path, values):
    """Write the deck's one-point operating-point file (ascii raw, no scale)."""
    lines = ["Title: Anonymous", "Date: none", "Plotname: unknown", "Flags: real",
             f"No. Variables: {len(values)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\tnotype" for k, name in enumerate(values)]
    lines.append("Values:")
    for k, value in enumerate(values.values()):
        lines.append((" 0\t" if k == 0 else "\t") + f"{value:.15e}")
    lines.append("")
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def device(name, kind, density):
    """A device's total vector, its flicker generator (the same values) and a silent one."""
    return [(f"onoise_n.{name}.{kind}", density), (f"onoise_n.{name}.{kind}_flicker", density),
            (f"onoise_n.{name}.{kind}_idid", [0.0] * len(density))]


def write_cases(folder):
    """Type out the device files of the cases (see the module's note) into FOLDER."""
    freq = [10 ** (3 + k / 10) for k in range(31)]     # 1 kHz to 1 MHz, ten points a decade
    flicker = [math.sqrt(1e-9 / f) for f in freq]
    white = [math.sqrt(1e-15)] * len(freq)
    half_white = [math.sqrt(0.5e-15)] * len(freq)
    total = [math.sqrt(1e-9 / f + 1e-15) for f in freq]
    zero = [0.0] * len(freq)
    check = [("onoise_n.xrchk.nr1", zero), ("onoise_n.xrchk.nr1_body", zero)]
    pair = device("xdut.xgm1.xmi1", "nsg13_lv_pmos", flicker)
    ml = device("xdut.xout.xml", "nsg13_lv_nmos", white)
    half_ml = device("xdut.xout.xml", "nsg13_lv_nmos", half_white)
    cases = {
        "noise_two_groups.raw": pair + ml,
        "noise_power_down.raw": pair + half_ml + device("xdut.xgm2.xmpd2", "nsg13_lv_nmos",
                                                        half_white),
        "noise_stray_device.raw": pair + half_ml + device("xdut.xgm1.xmx9", "nsg13_lv_pmos",
                                                          half_white),
        "noise_short_sum.raw": device("xdut.xgm1.xmi1", "nsg13_lv_pmos",
                                      [math.sqrt(0.5e-9 / f) for f in freq]) + ml,
        "noise_silent_group.raw": pair + ml + device("xdut.xgm1.xrb", "nr1", zero),
        "noise_extracted.raw": device("xdut.x12", "nsg13_lv_pmos", flicker)
                               + device("xdut.x0", "nsg13_lv_nmos", white),
    }
    for name, vectors in cases.items():
        write_raw(os.path.join(folder, name), freq,
                  [("inoise_spectrum", total)] + vectors + check + [("onoise_spectrum", total)])
    path = os.path.join(folder, "noise_garbled.raw")
    write_raw(path, freq, [("inoise_spectrum", total)] + pair + ml + check
              + [("onoise_spectrum", total)])
    with open(path, encoding="ascii") as handle:
        lines = handle.read().split("\n")
    first = lines.index("Values:") + 3                  # point 0: frequency, inoise, MI1's total
    lines[first] = lines[first].replace("e-06", "x0e-06")
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines))


def setUpModule():
    global RAW, RAW_FOLDER
    RAW_FOLDER = tempfile.TemporaryDirectory()
    RAW = RAW_FOLDER.name
    write_cases(RAW)


def tearDownModule():
    RAW_FOLDER.cleanup()


class SharesTest(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.addCleanup(self.tmp.cleanup)

    def run_case(self, devices, dat=DAT):
        return run_script("noise", dat, "--devices", os.path.join(RAW, devices))

    def run_ok(self, devices, dat=DAT):
        code, out, err = self.run_case(devices, dat)
        self.assertEqual(code, 0, err)
        return figures(out), out

    def run_fails(self, devices, dat=DAT, says=""):
        code, out, err = self.run_case(devices, dat)
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn("error:", err)
        self.assertIn(says, err)

    def test_two_power_laws(self):
        got, _ = self.run_ok("noise_two_groups.raw")
        total = FLICKER + WHITE
        self.assertAlmostEqual(got["vn_1k_1m_uv"], math.sqrt(total) * 1e6, delta=0.05)
        self.assertAlmostEqual(got["share_input_pair_pct"], 100 * FLICKER / total, delta=0.1)
        self.assertAlmostEqual(got["share_fa_out_pct"], 100 * WHITE / total, delta=0.1)
        self.assertAlmostEqual(got["en_1k_input_pair_nv"], 1000.0, delta=0.1)
        self.assertAlmostEqual(got["en_1k_fa_out_nv"], math.sqrt(1e-15) * 1e9, delta=0.01)
        self.assertEqual(got["share_testbench_pct"], 0.0)
        self.assertNotIn("share_rb_pct", got)

    def test_power_down_switch_has_its_own_group(self):
        got, _ = self.run_ok("noise_power_down.raw")
        total = FLICKER + WHITE
        self.assertAlmostEqual(got["share_power_down_pct"], 50 * WHITE / total, delta=0.1)
        self.assertAlmostEqual(got["share_fa_out_pct"], 50 * WHITE / total, delta=0.1)
        self.assertNotIn("share_fa_gm2_pct", got)

    def test_extracted_core_gives_no_shares(self):
        got, out = self.run_ok("noise_extracted.raw")
        self.assertIn("vn_1k_1m_uv", got)
        self.assertFalse([name for name in got if name.startswith("share_")])
        self.assertIn("--schematic", out)

    def test_device_in_no_group_fails(self):
        self.run_fails("noise_stray_device.raw", says="xdut.xgm1.xmx9 fits no group")

    def test_shares_that_do_not_sum_fail(self):
        self.run_fails("noise_short_sum.raw", says="sum to")

    def test_silent_group_fails(self):
        self.run_fails("noise_silent_group.raw", says="Rb")

    def test_garbled_file_fails(self):
        self.run_fails("noise_garbled.raw", says="not a number")

    def test_missing_file_fails(self):
        self.run_fails("noise_none.raw", says="no such file")

    def test_truncated_file_fails(self):
        with open(os.path.join(RAW, "noise_two_groups.raw")) as handle:
            lines = handle.read().splitlines()
        path = os.path.join(self.tmp.name, "cut.raw")
        with open(path, "w") as handle:
            handle.write("\n".join(lines[:-20]) + "\n")
        code, out, err = run_script("noise", DAT, "--devices", path)
        self.assertEqual((code, out), (1, ""))
        self.assertIn("value lines", err)

    def test_other_operating_point_fails(self):
        freq, density = [], []
        with open(DAT) as handle:
            for line in handle.read().splitlines()[1:]:
                fields = [float(x) for x in line.split()]
                freq.append(fields[0])
                density.append(fields[1] * 1.01)
        dat = os.path.join(self.tmp.name, "noise.dat")
        write_wrdata(dat, "frequency", freq, [("onoise_spectrum", density),
                                              ("inoise_spectrum", density)])
        self.run_fails("noise_two_groups.raw", dat=dat, says="not one operating point")

    def test_devices_file_beside_the_data_by_default(self):
        shutil.copy(DAT, os.path.join(self.tmp.name, "noise.dat"))
        code, _, err = run_script("noise", env={"SIGNOFF_DIR": self.tmp.name})
        self.assertEqual(code, 1)
        self.assertIn("noise_devices.raw: no such file", err)
        shutil.copy(os.path.join(RAW, "noise_two_groups.raw"),
                    os.path.join(self.tmp.name, "noise_devices.raw"))
        code, out, err = run_script("noise", env={"SIGNOFF_DIR": self.tmp.name})
        self.assertEqual(code, 0, err)
        self.assertIn("share_input_pair_pct", figures(out))


class GroupTest(unittest.TestCase):
    def test_new_bias_devices_fall_in_fa_bias(self):
        for name in ("xdut.xbias.xmn2", "xdut.xbias.xrf1", "xdut.xbias.xcf1",
                     "xdut.xbias.xfilter.xmbyp"):
            self.assertEqual(noise.group_of(name), "fa_bias", name)

    def test_compensation_passives(self):
        for name, group in (("xdut.xgm1.xcb4", "mim_resistance"), ("xdut.xgm1.xcp1b", "mim_resistance"),
                            ("xdut.xgm2.xcv2d", "mim_resistance"), ("xdut.xgm1.xrcp", "cp1_resistor"),
                            ("xdut.xgm1.xrb", "rb")):
            self.assertEqual(noise.group_of(name), group, name)

    def test_power_down_switches_stay_apart(self):
        for name in ("xdut.xbias.xmenpb", "xdut.xbias.xfilter.xmenf", "xdut.xout.xmenout"):
            self.assertEqual(noise.group_of(name), "power_down", name)


BAND_GRID = [10 ** (3 + k / 10) for k in range(31)]     # 1 kHz to 1 MHz, ten points a decade
WIDE_GRID = [10 ** (k / 20) for k in range(141)]        # 1 Hz to 10 MHz, twenty a decade
RB_WHITE = 1e-15
OP = {"temp_c": 27.0, "rb_ohm": 61e3, "rchk_ohm": 1.5e5, "rchk_vi_ohm": 1.5e5,
      "gm_m7": 2.2e-4, "gm_m8": 2.4e-4, "gm_mi1": 1.4e-4, "gm_mi2": 1.6e-4}
POLE = 3e5


class RbTest(unittest.TestCase):
    """Rb's figure from .noise beside 4kT*Rb*(Gmb/Gm1)^2 through a one-pole closed loop."""

    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.addCleanup(self.tmp.cleanup)
        self.dat = os.path.join(self.tmp.name, "noise.dat")
        out = [math.sqrt(1e-9 / f + RB_WHITE) for f in WIDE_GRID]
        gain = [1 / math.sqrt(1 + (f / POLE) ** 2) for f in WIDE_GRID]
        write_wrdata(self.dat, "frequency", WIDE_GRID,
                     [("onoise_spectrum", out),
                      ("inoise_spectrum", [d / g for d, g in zip(out, gain)])])
        total = [math.sqrt(1e-9 / f + RB_WHITE) for f in BAND_GRID]
        write_raw(os.path.join(self.tmp.name, "noise_devices.raw"), BAND_GRID,
                  device("xdut.xgm1.xmi1", "nsg13_lv_pmos", [math.sqrt(1e-9 / f) for f in BAND_GRID])
                  + device("xdut.xgm1.xrb", "nr1", [math.sqrt(RB_WHITE)] * len(BAND_GRID))
                  + [("onoise_spectrum", total)])

    def run_op(self, **changes):
        op = dict(OP, **changes)
        for name in [key for key, value in op.items() if value is None]:
            del op[name]
        write_op(os.path.join(self.tmp.name, "noise_op.raw"), op)
        return run_script("noise", self.dat)

    def test_rb_beside_its_formula(self):
        code, out, err = self.run_op()
        self.assertEqual(code, 0, err)
        got = figures(out)
        self.assertAlmostEqual(got["rb_uv"], math.sqrt(RB_WHITE * (1e6 - 1e3)) * 1e6,
                               delta=1e-3)
        gmb, gm1 = 2.3e-4, 1.5e-4
        density = 4 * 1.380649e-23 * 300.15 * 61e3 * (gmb / gm1) ** 2
        band = POLE * (math.atan(1e6 / POLE) - math.atan(1e3 / POLE))
        expected = math.sqrt(density * band) * 1e6
        self.assertAlmostEqual(got["rb_formula_uv"] / expected, 1.0, delta=1e-3)
        self.assertAlmostEqual(got["en_rb_in_nv"], math.sqrt(density) * 1e9, delta=1e-3)
        self.assertAlmostEqual(got["gmb_us"], 230.0, delta=1e-6)
        self.assertAlmostEqual(got["gm1_us"], 150.0, delta=1e-6)
        self.assertAlmostEqual(got["rb_kohm"], 61.0, delta=1e-6)

    def test_colder_run_gives_less(self):
        code, out, err = self.run_op(temp_c=-20.0)
        self.assertEqual(code, 0, err)
        density = 4 * 1.380649e-23 * 253.15 * 61e3 * (2.3 / 1.5) ** 2
        self.assertAlmostEqual(figures(out)["en_rb_in_nv"], math.sqrt(density) * 1e9, delta=1e-3)

    def test_missing_op_file_fails(self):
        code, out, err = run_script("noise", self.dat)
        self.assertEqual((code, out), (1, ""))
        self.assertIn("noise_op.raw: no such file", err)

    def test_missing_figure_fails(self):
        code, out, err = self.run_op(gm_m8=None)
        self.assertEqual((code, out), (1, ""))
        self.assertIn("no gm_m8", err)

    def test_zero_gm_fails(self):
        code, out, err = self.run_op(gm_mi2=0.0)
        self.assertEqual((code, out), (1, ""))
        self.assertIn("not positive", err)

    def test_untrusted_r_dc_fails(self):
        code, out, err = self.run_op(rchk_ohm=1.6e5)
        self.assertEqual((code, out), (1, ""))
        self.assertIn("r_dc", err)

    def test_garbled_op_file_fails(self):
        self.run_op()
        path = os.path.join(self.tmp.name, "noise_op.raw")
        with open(path) as handle:
            text = handle.read()
        with open(path, "w") as handle:
            handle.write(text.replace("6.100000000000000e+04", "6.1000O0000000000e+04"))
        code, out, err = run_script("noise", self.dat)
        self.assertEqual((code, out), (1, ""))
        self.assertIn("not a number", err)


# Amplitudes at OUT of fa_bias's noise through each group of copies, on a white shape
AMPLITUDES = {"sinks": 1.0, "tail": -0.3, "classab": 0.2j, "bleeders": 0.4, "ncasc": 0.05,
              "pcasc": complex(-0.1, 0.05)}
BIAS_WHITE = 1e-16
PAIR = 1e-9


class CopyTest(unittest.TestCase):
    """The copy split on runs made from known amplitudes: coherent parts Re(a conj(A))."""

    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.addCleanup(self.tmp.cleanup)
        self.whole = sum(AMPLITUDES.values())
        self.dat = os.path.join(self.tmp.name, "noise.dat")
        out = [math.sqrt(PAIR / f + abs(self.whole) ** 2 * BIAS_WHITE) for f in WIDE_GRID]
        write_wrdata(self.dat, "frequency", WIDE_GRID,
                     [("onoise_spectrum", out), ("inoise_spectrum", out)])
        self.write("noise_devices.raw", abs(self.whole) ** 2)
        self.write("copies_alone_nothing.raw", 0.0)
        self.write("copies_deaf_nothing.raw", abs(self.whole) ** 2)
        for key, a in AMPLITUDES.items():
            self.write(f"copies_alone_{key}.raw", abs(a) ** 2)
            self.write(f"copies_deaf_{key}.raw", abs(self.whole - a) ** 2)

    def write(self, name, gain, grid=BAND_GRID):
        """A device run: MI1's flicker and fa_bias's MN2 at gain times the white shape."""
        bias = [math.sqrt(gain * BIAS_WHITE)] * len(grid)
        total = [math.sqrt(PAIR / f + gain * BIAS_WHITE) for f in grid]
        write_raw(os.path.join(self.tmp.name, name), grid,
                  device("xdut.xgm1.xmi1", "nsg13_lv_pmos", [math.sqrt(PAIR / f) for f in grid])
                  + device("xdut.xbias.xmn2", "nsg13_lv_nmos", bias)
                  + [("onoise_spectrum", total)])

    def output_power(self):
        return PAIR * math.log(1e3) + abs(self.whole) ** 2 * BIAS_WHITE * (1e6 - 1e3)

    def run_ok(self):
        code, out, err = run_script("noise", self.dat)
        self.assertEqual(code, 0, err)
        return figures(out)

    def run_fails(self, says):
        code, out, err = run_script("noise", self.dat)
        self.assertEqual((code, out), (1, ""))
        self.assertIn(says, err)

    def test_coherent_parts_and_alone(self):
        got = self.run_ok()
        scale = 100 * BIAS_WHITE * (1e6 - 1e3) / self.output_power()
        for key, a in AMPLITUDES.items():
            coherent = (a * self.whole.conjugate()).real * scale
            self.assertAlmostEqual(got[f"copy_{key}_pct"], coherent, delta=1e-4, msg=key)
            self.assertAlmostEqual(got[f"copy_{key}_alone_pct"], abs(a) ** 2 * scale,
                                   delta=1e-4, msg=key)
        self.assertLess(got["copy_tail_pct"], 0)
        self.assertAlmostEqual(got["copy_fa_bias_pct"], abs(self.whole) ** 2 * scale, delta=1e-4)
        self.assertAlmostEqual(got["copy_sum_pct"], got["copy_fa_bias_pct"], delta=1e-4)
        self.assertAlmostEqual(got["copy_check_pct"], 0.0, delta=1e-4)
        self.assertEqual(got["copy_residual_pct"], 0.0)
        self.assertAlmostEqual(got["copy_fa_bias_pct"], got["share_fa_bias_pct"], delta=1e-2)

    def test_small_residual_is_printed(self):
        self.write("copies_alone_nothing.raw", 0.005 * abs(self.whole) ** 2)
        self.assertAlmostEqual(self.run_ok()["copy_residual_pct"], 0.5, delta=1e-4)

    def test_copy_left_out_of_the_split_fails(self):
        self.write("copies_alone_nothing.raw", 0.05 * abs(self.whole) ** 2)
        self.run_fails("missing from the deck's split")

    def test_runs_that_do_not_add_up_fail(self):
        # 4 % of fa_bias's power more in one run
        self.write("copies_deaf_bleeders.raw", 1.2 * abs(self.whole - 0.4) ** 2)
        self.run_fails("coherent parts sum")

    def test_swapped_modes_fail(self):
        a = AMPLITUDES["tail"]
        self.write("copies_alone_tail.raw", abs(self.whole - a) ** 2)
        self.write("copies_deaf_tail.raw", abs(a) ** 2)
        self.run_fails("coherent parts sum")

    def test_every_copy_hearing_must_be_the_device_run(self):
        self.write("copies_deaf_nothing.raw", 1.1 * abs(self.whole) ** 2)
        self.run_fails("copies_deaf_nothing.raw")

    def test_missing_run_fails(self):
        os.remove(os.path.join(self.tmp.name, "copies_deaf_pcasc.raw"))
        self.run_fails("copies_deaf_pcasc.raw: no such file")

    def test_other_frequencies_fail(self):
        self.write("copies_alone_sinks.raw", 1.0, grid=[10 ** (3 + k / 5) for k in range(16)])
        self.run_fails("not the device run's")

    def test_garbled_run_fails(self):
        path = os.path.join(self.tmp.name, "copies_alone_bleeders.raw")
        with open(path) as handle:
            lines = handle.read().split("\n")
        first = lines.index("Values:") + 2
        lines[first] = "\tnan"
        with open(path, "w") as handle:
            handle.write("\n".join(lines))
        self.run_fails("copies_alone_bleeders.raw")


class TableTest(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.addCleanup(self.tmp.cleanup)
        with open(os.path.join(CASES, "noise_post_tt.log")) as handle:
            self.post = handle.read()

    def put(self, corner, text):
        folder = os.path.join(self.tmp.name, "spec", "noise", corner)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "post.log"), "w") as handle:
            handle.write(text)

    def test_table_at_two_corners(self):
        self.put("tt", self.post)
        self.put("ss_cold", "\n".join(line for line in self.post.splitlines()
                                       if "_rb_" not in line) + "\n")
        code, out, err = run_script("noise_shares", self.tmp.name, "--corners", "tt,ss_cold")
        self.assertEqual(code, 0, err)
        self.assertIn("| top mirror M7, M8 | 28.1 | 599 | 28.1 | 599 |", out)
        self.assertIn("| Rb | 29.5 | 60.8 | no device | no device |", out)
        self.assertIn("| output, 1 kHz to 1 MHz | 101 uV rms | 631 | 101 uV rms | 631 |", out)
        self.assertNotIn("testbench", out)

    def test_missing_corner_fails(self):
        self.put("tt", self.post)
        code, out, err = run_script("noise_shares", self.tmp.name, "--corners", "tt,ff_hot")
        self.assertEqual((code, out), (1, ""))
        self.assertIn("ff_hot", err)

    def test_extracted_run_fails(self):
        with open(os.path.join(CASES, "noise_post_extracted.log")) as handle:
            self.put("tt", handle.read())
        code, out, err = run_script("noise_shares", self.tmp.name)
        self.assertEqual((code, out), (1, ""))
        self.assertIn("no share figures", err)

    def test_garbled_line_fails(self):
        self.put("tt", self.post + "error: the run failed\n")
        code, out, err = run_script("noise_shares", self.tmp.name)
        self.assertEqual((code, out), (1, ""))
        self.assertIn("neither a note nor a figure", err)

    def split_corners(self):
        """tt from the case, ss_cold the same with the sinks' parts and Rb's formula changed."""
        with open(os.path.join(CASES, "noise_post_split_tt.log")) as handle:
            split = handle.read()
        self.put("tt", split)
        self.put("ss_cold", split.replace("copy_sinks_pct = 33.2218", "copy_sinks_pct = 37.5")
                 .replace("rb_formula_uv = 41.2368", "rb_formula_uv = 36.8"))

    def test_copy_table(self):
        self.split_corners()
        code, out, err = run_script("noise_shares", self.tmp.name, "--corners", "tt,ss_cold",
                                    "--table", "copies")
        self.assertEqual(code, 0, err)
        self.assertIn("| sinks MSL, MSR | NB | 29.2 | 33.2 | 29.2 | 37.5 |", out)
        self.assertIn("| tail MT | PB | 3.33 | -4.98 | 3.33 | -4.98 |", out)
        self.assertIn("| sum against fa_bias, % of fa_bias's | |  | -0.946 |  | -0.946 |", out)
        self.assertIn("| every copy deaf, % of fa_bias's | | < 0.01 |  | < 0.01 |  |", out)
        self.assertIn("add as amplitudes", out)

    def test_rb_and_cds_tables(self):
        self.split_corners()
        lines = noise_shares.rb_table(self.tmp.name, ["tt", "ss_cold"])
        self.assertIn("| Rb at OUT, 1 kHz to 1 MHz, .noise | 39 uV rms | 39 uV rms |", lines)
        self.assertIn("| 4kT Rb (Gmb/Gm1)^2 through the closed loop, 1 kHz to 1 MHz "
                      "| 41.2 uV rms | 36.8 uV rms |", lines)
        lines = noise_shares.cds_table(self.tmp.name, ["ss_cold", "tt"])
        self.assertIn("| after CDS, 1 Hz to 10 MHz | 133 uV rms | 133 uV rms |", lines)
        self.assertIn("| after CDS, in LSB at x1 (263.7 uV) | 0.506 LSB rms | 0.506 LSB rms |",
                      lines)
        self.assertIn("| after CDS, in LSB at x4 (65.9 uV) | 2.02 LSB rms | 2.02 LSB rms |",
                      lines)

    def test_cds_table_on_the_extracted_core(self):
        with open(os.path.join(CASES, "noise_post_extracted.log")) as handle:
            self.put("tt", handle.read())
        lines = noise_shares.cds_table(self.tmp.name, ["tt"])
        self.assertIn("| after CDS, 1 Hz to 10 MHz | 130 uV rms |", lines)
        for table in (noise_shares.copy_table, noise_shares.rb_table):
            with self.assertRaisesRegex(noise_shares.TableError, "schematic only"):
                table(self.tmp.name, ["tt"])

    def test_old_run_without_the_new_figures_fails(self):
        self.put("tt", self.post)
        for table, name in ((noise_shares.copy_table, "copy_sinks_alone_pct"),
                            (noise_shares.rb_table, "rb_uv"), (noise_shares.cds_table, "cds_uv")):
            with self.assertRaisesRegex(noise_shares.TableError, name):
                table(self.tmp.name, ["tt"])

    def test_one_corner_missing_a_figure_fails(self):
        self.split_corners()
        self.put("ss_cold", self.post)
        code, out, err = run_script("noise_shares", self.tmp.name, "--corners", "tt,ss_cold",
                                    "--table", "rb")
        self.assertEqual((code, out), (1, ""))
        self.assertIn("ss_cold", err)


if __name__ == "__main__":
    unittest.main()
