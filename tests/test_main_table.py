import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import main_table  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
CONFIG = os.path.join(ROOT, "signoff", "flaramp.toml")


def case(name):
    return os.path.join(CASES, name)


def good_table(config=CONFIG):
    return main_table.table(main_table.read_runs([case("main_sim_good.txt")]),
                            main_table.load_rows(config))


class MainTableTest(unittest.TestCase):
    def test_known_values_beside_their_limits(self):
        rows = good_table()
        self.assertIn("| loop, 1.5 nF | phase margin | 61.2 deg | min 45 deg | pm | met |", rows)
        self.assertIn("| loop, 1.5 nF | phase margin | 61.2 deg | min 50 deg | own_heavy_pm "
                      "| met |", rows)
        self.assertIn("| loop, 0.15 nF | phase margin | 104.2 deg | min 45 deg | pm | met |", rows)
        self.assertIn("| loop, 0.15 nF | gain margin | 12.6 dB | min 6 dB | gm_150p (stretch) "
                      "| met |", rows)
        self.assertIn("| loop, 1 nF | unity-gain frequency | 0.533 MHz | min 0.25 MHz | ugf "
                      "| met |", rows)
        self.assertIn("| loop, 1 nF | DC gain | 88.6 dB | min 80 dB | dc_gain | met |", rows)
        self.assertIn("| 10-bit ramp, 1 nF | INL | 0.025 mV | max 0.35 mV | ramp_tt | met |", rows)
        self.assertIn("| 10-bit ramp, 1 nF | INL | 0.025 mV | max 0.28 mV | own_ramp_1n | met |",
                      rows)
        self.assertIn("| power-down (EN), 1.5 nF | wake-up to a 0.3 V input after EN rises "
                      "| 4.32 us | max 20 us | own_pd_wake | met |", rows)
        self.assertIn("| power-down (EN), 1.5 nF | supply current with EN low | 51.9 nA "
                      "| max 100 nA | own_pd_idd | met |", rows)
        self.assertEqual(rows[-1], "11 of 12 limits met at tt.")

    def test_local_loop_missed(self):
        self.assertIn("| local loop, 0.15 nF | phase margin | 44.0 deg | min 45 deg "
                      "| own_r3_local_pm | missed |", good_table())

    def test_limits_come_from_the_configuration(self):
        rows = main_table.load_rows(CONFIG)
        self.assertEqual(rows["own_r3_local_pm"]["min"], 45)
        self.assertEqual(rows["own_ramp_1n"]["max"], 0.28)
        self.assertEqual(rows["ramp_tt"]["max"], 0.35)
        self.assertEqual(rows["gm_150p"]["min"], 6)
        moved = good_table(case("main_limits_moved.toml"))
        self.assertIn("| local loop, 0.15 nF | phase margin | 44.0 deg | min 40 deg "
                      "| own_r3_local_pm | met |", moved)
        self.assertIn("| 10-bit ramp, 1 nF | INL | 0.025 mV | max 0.02 mV | own_ramp_1n "
                      "| missed |", moved)

    def test_limit_both_sides(self):
        low = {"name": "r", "min": 45}
        high = {"name": "r", "max": 0.28}
        self.assertTrue(main_table.meets(low, 45.1))
        self.assertFalse(main_table.meets(low, 44.9))
        self.assertTrue(main_table.meets(high, 0.27))
        self.assertFalse(main_table.meets(high, 0.29))

    def test_loads_not_swapped(self):
        runs = main_table.read_runs([case("main_sim_good.txt")])
        self.assertAlmostEqual(runs[("map", "150p")][1]["pm_deg"], 104.19)
        self.assertAlmostEqual(runs[("map", "1.5n")][1]["pm_deg"], 61.2)
        self.assertAlmostEqual(runs[("map", "1n")][1]["ugf_mhz"], 0.53306)

    def test_row_at_another_load_fails(self):
        with self.assertRaises(main_table.TableError):
            good_table(case("main_limits_wrong_load.toml"))

    def test_unknown_row_fails(self):
        with self.assertRaises(main_table.TableError):
            main_table.table(main_table.read_runs([case("main_sim_good.txt")]), {})

    def test_missing_run_fails(self):
        with self.assertRaises(main_table.TableError):
            main_table.table(main_table.read_runs([case("main_sim_missing.txt")]),
                             main_table.load_rows(CONFIG))

    def test_garbled_figure_fails(self):
        with self.assertRaises(main_table.TableError):
            main_table.read_runs([case("main_sim_garbled.txt")])

    def test_repeated_run_fails(self):
        with self.assertRaises(main_table.TableError):
            main_table.read_runs([case("main_sim_good.txt"), case("main_sim_good.txt")])

    def test_missing_file_fails(self):
        done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "main_table.py"),
                               case("no_such_file.txt")], capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertEqual(done.stdout, "")

    def test_missing_configuration_fails(self):
        done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "main_table.py"),
                               case("main_sim_good.txt"), "--config", case("no_such.toml")],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertEqual(done.stdout, "")

    def test_no_log_is_a_usage_error(self):
        done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "main_table.py")],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 2)


if __name__ == "__main__":
    unittest.main()
