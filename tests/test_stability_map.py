"""Tests of scripts/stability_map.py on the run folders in tests/cases/stability_map."""

import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_wrdata import ROOT, run_script  # noqa: E402

import stability_map  # noqa: E402

RUN = os.path.join(ROOT, "tests", "cases", "stability_map")
POINTS = os.path.join(RUN, "spec", "map")


def point(name):
    return stability_map.classify(os.path.join(POINTS, name))


class ClassifyTest(unittest.TestCase):
    def test_still_with_margin(self):
        got = point("tt_cload_150p_rline_0.0")
        self.assertEqual((got.state, got.pm_deg, got.cell()), ("pm", 98.671, "98.7"))

    def test_just_under_the_bound_is_still(self):
        got = point("tt_cload_1.5n_rline_0.0")
        self.assertEqual(got.state, "pm")
        self.assertEqual(got.cell(), "41.2 (under 45)")

    def test_power_up_not_still_rings(self):
        got = point("tt_cload_150p_rline_2000.0")
        self.assertEqual(got.state, "rings")
        self.assertIn("12.5 mV", got.why)

    def test_over_the_bound_rings_whatever_the_post_says(self):
        got = point("ss_cold_cload_1.5n_rline_0.0")
        self.assertEqual((got.state, got.pm_deg), ("rings", None))

    def test_no_loop_data_rings(self):
        got = point("ss_cold_cload_150p_rline_0.0")
        self.assertEqual(got.state, "rings")
        self.assertIn("AC operating point", got.why)

    def test_run_without_measures_is_unparsed(self):
        self.assertEqual(point("tt_cload_1.5n_rline_2000.0").state, "unparsed")

    def test_garbled_out_pp_is_unparsed(self):
        self.assertEqual(point("ss_cold_cload_150p_rline_2000.0").state, "unparsed")

    def test_missing_folder(self):
        self.assertEqual(point("ss_cold_cload_1.5n_rline_2000.0").state, "missing")

    def test_deck_without_bound_is_unparsed(self):
        with tempfile.TemporaryDirectory() as tmp:
            folder = os.path.join(tmp, "p")
            shutil.copytree(os.path.join(POINTS, "tt_cload_150p_rline_0.0"), folder)
            os.remove(os.path.join(folder, "run.sp"))
            self.assertEqual(stability_map.classify(folder).state, "unparsed")

    def test_point_names(self):
        corners = ["tt", "ss_cold"]
        corner, values = stability_map.point_conditions("ss_cold_cload_1.5n_rline_500.0",
                                                        corners)
        self.assertEqual((corner, sorted(values)), ("ss_cold", ["cload", "rline"]))
        self.assertAlmostEqual(values["cload"] / 1.5e-9, 1.0, places=12)
        self.assertEqual(values["rline"], 500.0)
        self.assertIsNone(stability_map.point_conditions("ff_hot_cload_1n_rline_0", corners))
        self.assertIsNone(stability_map.point_conditions("tt_cload_1n_rline", corners))


class MapTest(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.addCleanup(self.tmp.cleanup)
        self.md = os.path.join(self.tmp.name, "map.md")

    def run_map(self, run, corners, rline, cload):
        code, out, err = run_script("stability_map", "--run", run, "--corners", corners,
                                    "--rline", rline, "--cload", cload, "--md", self.md)
        text = ""
        if os.path.exists(self.md):
            with open(self.md) as handle:
                text = handle.read()
        return code, text, err

    def test_whole_fixture(self):
        code, text, err = self.run_map(RUN, "tt,ss_cold", "0,2k", "150p,1.5n")
        self.assertEqual(code, 1)
        self.assertIn("3 points missing, unparsed or outside the grid", err)
        tt = text[text.index("## tt"):text.index("## ss_cold")]
        self.assertIn("| 0 ohm | 98.7 | 41.2 (under 45) |", tt)
        self.assertIn("| 2000 ohm | rings | unparsed |", tt)
        cold = text[text.index("## ss_cold"):]
        self.assertIn("| 0 ohm | rings | rings |", cold)
        self.assertIn("| 2000 ohm | unparsed | missing |", cold)
        self.assertIn("- ss_cold, 2000 ohm, 1.5 nF: missing, no run folder", text)

    def test_still_points_alone_pass(self):
        run = os.path.join(self.tmp.name, "run")
        for name in ("tt_cload_150p_rline_0.0", "tt_cload_1.5n_rline_0.0"):
            shutil.copytree(os.path.join(POINTS, name), os.path.join(run, "spec", "map", name))
        code, text, err = self.run_map(run, "tt", "0", "150p,1.5n")
        self.assertEqual(code, 0, err)
        self.assertIn("| 0 ohm | 98.7 | 41.2 (under 45) |", text)

    def test_folder_outside_the_grid_fails(self):
        code, text, err = self.run_map(RUN, "tt", "0", "150p,1.5n")
        self.assertEqual(code, 1)
        self.assertIn("run folder tt_cload_150p_rline_2000.0: not a point of the grid", text)

    def test_no_run_is_all_missing(self):
        code, text, _ = self.run_map(os.path.join(self.tmp.name, "none"), "tt", "0,500", "1n")
        self.assertEqual(code, 1)
        self.assertIn("| 0 ohm | missing |", text)
        self.assertIn("| 500 ohm | missing |", text)

    def test_bad_grid_fails(self):
        for rline in ("500,0", "0,x", ""):
            code, _, err = self.run_map(RUN, "tt", rline, "1n")
            self.assertEqual(code, 1)
            self.assertIn("error:", err)


if __name__ == "__main__":
    unittest.main()
