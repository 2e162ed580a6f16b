"""Known-answer tests of scripts/noise.py and scripts/psrr.py on synthetic wrdata files."""

import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_noise_shares import write_raw  # noqa: E402
from test_wrdata import figures, run_script, write_wrdata  # noqa: E402


def log_grid(lo, hi, per_decade):
    count = round(math.log10(hi / lo) * per_decade)
    return [lo * 10 ** (k / per_decade) for k in range(count + 1)]


class Base(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.addCleanup(self.tmp.cleanup)
        self.path = os.path.join(self.tmp.name, "x.dat")

    def run_ok(self, script, *args):
        code, out, err = run_script(script, self.path, *args)
        self.assertEqual(code, 0, err)
        return figures(out)

    def run_fails(self, script, *args, path=None):
        code, out, err = run_script(script, path or self.path, *args)
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn("error:", err)


class NoiseTest(Base):
    def write(self, density, freq=None, name="onoise_spectrum"):
        freq = freq or log_grid(1.0, 1e7, 20)
        write_wrdata(self.path, "frequency", freq,
                     [(name, [density(f) for f in freq]),
                      ("inoise_spectrum", [density(f) for f in freq])])
        # the input pair alone, on the sweep's own points from 1 kHz to 1 MHz
        band = [f for f in freq if 1e3 * (1 - 1e-9) <= f <= 1e6 * (1 + 1e-9)]
        values = [density(f) for f in band]
        write_raw(os.path.join(self.tmp.name, "noise_devices.raw"), band,
                  [("onoise_n.xdut.xgm1.xmi1.nsg13_lv_pmos", values),
                   ("onoise_spectrum", values)])

    def test_white(self):
        self.write(lambda f: 100e-9)
        got = self.run_ok("noise")
        self.assertAlmostEqual(got["en_1k_nv"], 100.0, places=3)
        self.assertAlmostEqual(got["vn_rms_uv"], 0.1 * math.sqrt(1e7 - 1), delta=0.01)

    def test_flicker(self):
        self.write(lambda f: 1e-6 / math.sqrt(f))
        got = self.run_ok("noise")
        self.assertAlmostEqual(got["en_10_nv"], 1000 / math.sqrt(10), delta=0.01)
        self.assertAlmostEqual(got["en_1k_nv"], 1000 / math.sqrt(1e3), delta=0.001)
        self.assertAlmostEqual(got["vn_rms_uv"], math.sqrt(math.log(1e7)), delta=1e-4)

    def test_one_pole_between_grid_points(self):
        fc, e0 = 3.3e5, 200e-9
        self.write(lambda f: e0 / math.sqrt(1 + (f / fc) ** 2), freq=log_grid(1.0, 1e7, 7))
        got = self.run_ok("noise")
        exact = e0 * math.sqrt(fc * (math.atan(1e7 / fc) - math.atan(1 / fc)))
        self.assertAlmostEqual(got["vn_rms_uv"] / (exact * 1e6), 1.0, delta=0.01)
        self.assertAlmostEqual(got["en_100k_nv"], 200 / math.sqrt(1 + (1e5 / fc) ** 2),
                               delta=1.0)

    def test_band_of_the_shares(self):
        self.write(lambda f: 1e-6 / math.sqrt(f))
        got = self.run_ok("noise")
        self.assertAlmostEqual(got["vn_1k_1m_uv"], math.sqrt(math.log(1e3)), delta=1e-4)
        self.assertAlmostEqual(got["share_input_pair_pct"], 100.0, delta=1e-3)

    def test_narrow_band(self):
        self.write(lambda f: 100e-9)
        got = self.run_ok("noise", "--lo", "1e3", "--hi", "1e5")
        self.assertAlmostEqual(got["vn_rms_uv"], 0.1 * math.sqrt(99e3), delta=0.01)

    def test_band_outside_sweep_fails(self):
        self.write(lambda f: 100e-9, freq=log_grid(10.0, 1e6, 20))
        self.run_fails("noise")

    def test_zero_density_fails(self):
        self.write(lambda f: 0.0 if f > 1e6 else 100e-9)
        self.run_fails("noise")

    def test_wrong_vector_fails(self):
        self.write(lambda f: 100e-9, name="onoise_total")
        self.run_fails("noise")

    def test_missing_file_fails(self):
        self.run_fails("noise", path=os.path.join(self.tmp.name, "none.dat"))

    def test_garbled_file_fails(self):
        self.write(lambda f: 100e-9)
        with open(self.path) as handle:
            lines = handle.read().splitlines()
        lines[5] = lines[5].replace("e-07", "e-0x", 1)
        with open(self.path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        self.run_fails("noise")


class PsrrTest(Base):
    FZ = 1e4

    def write(self, supply, output, freq=None, vdd_name="v(vdd)", out_name="v(out)"):
        freq = freq or log_grid(1.0, 1e8, 7)
        write_wrdata(self.path, "frequency", freq,
                     [(vdd_name, [supply(f) for f in freq]),
                      (out_name, [output(f) for f in freq])])

    def coupling(self, f):
        return 1e-3 * complex(1, f / self.FZ)

    def expected(self, f):
        return 60 - 10 * math.log10(1 + (f / self.FZ) ** 2)

    def test_zero_at_10k(self):
        self.write(lambda f: complex(1, 0), self.coupling)
        got = self.run_ok("psrr")
        self.assertAlmostEqual(got["psrr_1k_db"], self.expected(1e3), delta=0.05)
        self.assertAlmostEqual(got["psrr_100k_db"], self.expected(1e5), delta=0.1)
        self.assertAlmostEqual(got["psrr_1meg_db"], self.expected(1e6), delta=0.1)

    def test_ratio_not_output_alone(self):
        self.write(lambda f: complex(0, 2), lambda f: 2j * self.coupling(f))
        got = self.run_ok("psrr")
        self.assertAlmostEqual(got["psrr_1k_db"], self.expected(1e3), delta=0.05)

    def test_swapped_vectors_flip_the_sign(self):
        self.write(self.coupling, lambda f: complex(1, 0))
        got = self.run_ok("psrr")
        self.assertAlmostEqual(got["psrr_1k_db"], -self.expected(1e3), delta=0.05)

    def test_spot_outside_sweep_fails(self):
        self.write(lambda f: complex(1, 0), self.coupling, freq=log_grid(1.0, 1e5, 20))
        self.run_fails("psrr")

    def test_no_supply_source_fails(self):
        self.write(lambda f: complex(0, 0), self.coupling)
        self.run_fails("psrr")

    def test_real_vector_fails(self):
        freq = log_grid(1.0, 1e8, 7)
        write_wrdata(self.path, "frequency", freq,
                     [("v(vdd)", [1.0 for f in freq]), ("v(out)", [1e-3 for f in freq])])
        self.run_fails("psrr")

    def test_missing_file_fails(self):
        self.run_fails("psrr", path=os.path.join(self.tmp.name, "none.dat"))

    def test_garbled_file_fails(self):
        self.write(lambda f: complex(1, 0), self.coupling)
        with open(self.path) as handle:
            lines = handle.read().splitlines()
        lines[3] = lines[3] + " 1.0"
        with open(self.path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        self.run_fails("psrr")


if __name__ == "__main__":
    unittest.main()
