import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import main_table  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


class MainTableTest(unittest.TestCase):
    def test_known_values_in_place(self):
        rows = main_table.table(main_table.read_runs([case("main_sim_good.txt")]))
        self.assertIn("| map | 1.5nF | phase margin | 61.2 deg |", rows)
        self.assertIn("| map | 150pF | phase margin | 104.2 deg |", rows)
        self.assertIn("| map | 1nF | DC gain | 88.6 dB |", rows)
        self.assertIn("| ramp | 1nF | 10-bit ramp INL | 0.025 mV |", rows)
        self.assertIn("| powerdown | 1.5nF | wake-up after EN rises | 4.32 us |", rows)
        self.assertIn("| powerdown | 1.5nF | supply with EN low | 51.9 nA |", rows)

    def test_loads_not_swapped(self):
        runs = main_table.read_runs([case("main_sim_good.txt")])
        self.assertAlmostEqual(runs[("map", "150p")]["ugf_mhz"], 0.66938)
        self.assertAlmostEqual(runs[("map", "1n")]["ugf_mhz"], 0.53306)

    def test_missing_run_fails(self):
        with self.assertRaises(main_table.TableError):
            main_table.table(main_table.read_runs([case("main_sim_missing.txt")]))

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


if __name__ == "__main__":
    unittest.main()
