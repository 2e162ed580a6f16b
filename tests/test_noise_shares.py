"""Known-answer tests of the device groups' shares in scripts/noise.py.

The device files (ngspice ascii raw) are typed out at test time by write_cases into a temporary
folder, from 1 kHz to 1 MHz at ten points a decade. They hold two contributions with known
power laws: the input pair's MI1 at 1e-9/f V^2/Hz and fa_out's ML at 1e-15 V^2/Hz,
each with generator vectors under it, and the rppd check resistor, silent at OUT. From 1 kHz to
1 MHz they give 1e-9*ln(1000) and 1e-15*999000 V^2, 88.92 uV rms in all, shared 87.37 % and
12.63 %. The other cases change one thing each: ML's power split with a power-down switch or
with a device that fits no group, MI1 at half its power under an unchanged total, Rb present
but silent, MI1's first value garbled, and device names as the extracted core has them.
"""

import math
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_wrdata import ROOT, figures, run_script, write_wrdata  # noqa: E402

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


if __name__ == "__main__":
    unittest.main()
