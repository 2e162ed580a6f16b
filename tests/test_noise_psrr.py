"""Known-answer tests of scripts/noise.py and scripts/psrr.py on synthetic wrdata files."""

import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_noise_shares import write_raw  # noqa: E402
from test_wrdata import figures, run_script, write_wrdata  # noqa: E402

import noise  # noqa: E402

CDS_DELAY = 10e-6
LSB_X1 = 0.27 / 1024


def log_grid(lo, hi, per_decade):
    count = round(math.log10(hi / lo) * per_decade)
    return [lo * 10 ** (k / per_decade) for k in range(count + 1)]


def cosine_integral(x):
    """Ci(x) by its series for small x and its asymptotic expansion for large x."""
    if x < 1:
        total, term, k = 0.5772156649015329 + math.log(x), 1.0, 1
        while True:
            term *= -x * x / ((2 * k - 1) * (2 * k))
            if abs(term) < 1e-18:
                return total
            total += term / (2 * k)
            k += 1
    if x > 100:
        f = 1 - 2 / x ** 2 + 24 / x ** 4 - 720 / x ** 6
        g = 1 - 6 / x ** 2 + 120 / x ** 4 - 5040 / x ** 6
        return f * math.sin(x) / x - g * math.cos(x) / x ** 2
    raise ValueError(f"Ci({x}) is not needed here")


def white_after_cds(power, lo, hi, delay):
    """Integral of a flat power density times 4 sin^2(pi f delay) from lo to hi."""
    return 2 * power * (hi - lo) - power * (math.sin(2 * math.pi * hi * delay)
                                            - math.sin(2 * math.pi * lo * delay)) / (math.pi * delay)


def flicker_after_cds(k, lo, hi, delay):
    """Integral of k/f times 4 sin^2(pi f delay) from lo to hi."""
    return 2 * k * (math.log(hi / lo) - cosine_integral(2 * math.pi * hi * delay)
                    + cosine_integral(2 * math.pi * lo * delay))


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


class CdsTest(Base):
    write = NoiseTest.write

    def test_white(self):
        self.write(lambda f: 100e-9)
        got = self.run_ok("noise")
        expected = math.sqrt(white_after_cds(1e-14, 1.0, 1e7, CDS_DELAY)) * 1e6
        self.assertAlmostEqual(got["cds_uv"] / expected, 1.0, delta=1e-5)
        self.assertAlmostEqual(got["cds_lsb_x1"], got["cds_uv"] * 1e-6 / LSB_X1, delta=1e-5)
        self.assertAlmostEqual(got["cds_lsb_x4"], 4 * got["cds_lsb_x1"], delta=1e-5)
        # white noise counts twice in power after CDS
        self.assertAlmostEqual(got["cds_uv"] / got["vn_rms_uv"], math.sqrt(2), delta=1e-4)

    def test_flicker(self):
        self.write(lambda f: 1e-6 / math.sqrt(f))
        got = self.run_ok("noise")
        expected = math.sqrt(flicker_after_cds(1e-12, 1.0, 1e7, CDS_DELAY)) * 1e6
        self.assertAlmostEqual(got["cds_uv"] / expected, 1.0, delta=1e-4)
        # twice or half the delay moves the figure by far more than the tolerance
        for delay in (5e-6, 20e-6):
            other = math.sqrt(flicker_after_cds(1e-12, 1.0, 1e7, delay)) * 1e6
            self.assertGreater(abs(other / expected - 1), 0.03)

    def test_delay_is_honoured(self):
        freq = log_grid(1.0, 1e7, 20)
        power = [1e-12 / f for f in freq]
        for delay in (5e-6, 10e-6, 20e-6):
            got = noise.cds_power(freq, power, delay, 1.0, 1e7)
            self.assertAlmostEqual(got / flicker_after_cds(1e-12, 1.0, 1e7, delay), 1.0,
                                   delta=1e-4)

    def test_flicker_and_white(self):
        self.write(lambda f: math.sqrt(1e-12 / f + 1e-16))
        got = self.run_ok("noise")
        expected = math.sqrt(flicker_after_cds(1e-12, 1.0, 1e7, CDS_DELAY)
                             + white_after_cds(1e-16, 1.0, 1e7, CDS_DELAY)) * 1e6
        self.assertAlmostEqual(got["cds_uv"] / expected, 1.0, delta=1e-3)

    def test_spectrum_short_of_10mhz_fails(self):
        self.write(lambda f: 100e-9, freq=log_grid(1.0, 1e6, 20))
        code, out, err = run_script("noise", self.path, "--hi", "1e6")
        self.assertEqual((code, out), (1, ""))
        self.assertIn("not inside the sweep", err)

    def test_garbled_spectrum_fails(self):
        self.write(lambda f: 100e-9)
        with open(self.path) as handle:
            lines = handle.read().splitlines()
        lines[40] = lines[40].replace("e-07", "e-0?", 1)
        with open(self.path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        self.run_fails("noise")

    def test_missing_spectrum_fails(self):
        self.run_fails("noise", path=os.path.join(self.tmp.name, "noise.dat"))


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
