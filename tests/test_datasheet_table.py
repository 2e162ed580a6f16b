"""Tests of scripts/datasheet_table.py: its reading of values.csv and its min, typical and max."""

import datetime
import hashlib
import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_wrdata import ROOT, run_script  # noqa: E402

import datasheet_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
CONFIG = 'include = "{limits}"\n'
LIMITS = """kind = "models"
[[corner]]
name = "tt"
[[corner]]
name = "ss_cold"
[[corner]]
name = "ff_hot"
[[spec]]
name = "pm"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = { cload = ["150p", "1.5n"] }
[[spec]]
name = "settling"
figure = "settle.t_settle_us"
max = 12
unit = "us"
"""


class ReadValuesTest(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.addCleanup(self.tmp.cleanup)
        self.path = os.path.join(self.tmp.name, "values.csv")

    def write(self, text):
        with open(self.path, "w") as handle:
            handle.write(text)

    def test_reads_corner_conditions_and_statistic(self):
        self.write(HEADER + "pm,ss_cold cload=1.5n vout=0.15,48.23,deg,configured\n"
                   'offset,"tt vout=0.3, sigma of 30 samples",2.07,mV,configured\n')
        first, second = datasheet_table.read_values(self.path)
        self.assertEqual(first["corner"], "ss_cold")
        self.assertEqual(first["conditions"], {"cload": "1.5n", "vout": "0.15"})
        self.assertEqual(first["value"], 48.23)
        self.assertEqual(second["statistic"], "sigma of 30 samples")

    def test_reads_a_mismatch_sample(self):
        self.write(HEADER + "own_mc_pm,ss_cold cload=1.5n vout=0.15 sample 7,54.1,deg,configured\n")
        (entry,) = datasheet_table.read_values(self.path)
        self.assertEqual(entry["conditions"], {"cload": "1.5n", "vout": "0.15", "sample": "7"})
        self.assertEqual(entry["value"], 54.1)

    def test_sample_without_number_fails(self):
        self.write(HEADER + "own_mc_pm,ss_cold cload=1.5n sample x,54.1,deg,configured\n")
        with self.assertRaises(datasheet_table.TableError):
            datasheet_table.read_values(self.path)

    def test_missing_file_fails(self):
        with self.assertRaises(datasheet_table.TableError):
            datasheet_table.read_values(os.path.join(self.tmp.name, "none.csv"))

    def test_missing_column_fails(self):
        self.write("row,where,unit\npm,tt cload=1n,deg\n")
        with self.assertRaises(datasheet_table.TableError):
            datasheet_table.read_values(self.path)

    def test_value_not_a_number_fails(self):
        self.write(HEADER + "pm,tt cload=1n,forty,deg,configured\n")
        with self.assertRaises(datasheet_table.TableError):
            datasheet_table.read_values(self.path)

    def test_short_line_fails(self):
        self.write(HEADER + "pm,tt cload=1n\n")
        with self.assertRaises(datasheet_table.TableError):
            datasheet_table.read_values(self.path)

    def test_garbled_condition_fails(self):
        self.write(HEADER + "pm,tt cload 1n,50,deg,configured\n")
        with self.assertRaises(datasheet_table.TableError):
            datasheet_table.read_values(self.path)


class SummaryTest(unittest.TestCase):
    PM = {"name": "pm", "figure": "loop.pm_deg", "min": 45, "unit": "deg"}
    SETTLING = {"name": "settling", "figure": "settle.t_settle_us", "max": 12, "unit": "us"}

    @staticmethod
    def entries(row, pairs):
        return [{"row": row, "corner": c, "conditions": {}, "statistic": "", "value": v,
                 "unit": ""} for c, v in pairs]

    def test_spread_both_orders(self):
        self.assertEqual(datasheet_table.spread([3.0, 1.0, 2.0]), (1.0, 3.0))
        self.assertEqual(datasheet_table.spread([1.0, 3.0, 2.0]), (1.0, 3.0))
        with self.assertRaises(datasheet_table.TableError):
            datasheet_table.spread([])

    def test_min_row_both_orders(self):
        pairs = [("tt", 98.2), ("tt", 49.3), ("ss_cold", 48.2), ("ff_hot", 99.0)]
        for order in (pairs, list(reversed(pairs))):
            got = datasheet_table.summarise(self.PM, self.entries("pm", order),
                                            datasheet_table.CORNERS)
            self.assertEqual(got, (48.2, 49.3, 99.0, "met"))

    def test_max_row_both_orders_and_miss(self):
        pairs = [("tt", 3.0), ("tt", 1.7), ("ss_cold", 13.0), ("ff_hot", 2.4)]
        for order in (pairs, list(reversed(pairs))):
            got = datasheet_table.summarise(self.SETTLING, self.entries("settling", order),
                                            datasheet_table.CORNERS)
            self.assertEqual(got, (1.7, 3.0, 13.0, "missed at ss_cold"))

    def test_spice_numbers(self):
        self.assertTrue(datasheet_table.same_value("1.5n", "1500p"))
        self.assertTrue(datasheet_table.same_value("-20.0", "-20"))
        self.assertFalse(datasheet_table.same_value("150p", "1.5n"))


class CommandTest(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.addCleanup(self.tmp.cleanup)
        d = self.tmp.name
        self.config = os.path.join(d, "c.toml")
        limits = os.path.join(d, "l.toml")
        with open(limits, "w") as handle:
            handle.write(LIMITS)
        with open(self.config, "w") as handle:
            handle.write(CONFIG.format(limits=limits))
        self.full = os.path.join(d, "full")
        self.core = os.path.join(d, "core")
        for folder in (self.full, self.core):
            os.makedirs(os.path.join(folder, "spec"))
        cell = "cells/flaramp.spice"
        with open(os.path.join(ROOT, cell), "rb") as handle:
            digest = hashlib.sha256(handle.read()).hexdigest()
        for folder in (self.full, self.core):
            with open(os.path.join(folder, "report.json"), "w") as handle:
                json.dump({"verdict": "PASS", "inputs": {cell: digest},
                           "figures": {"flaramp.area_um2": 5000.25},
                           "checks": {"spec": {"items": []}}}, handle)
        self.out = os.path.join(d, "datasheet.md")
        with open(self.out, "w") as handle:
            handle.write(f"# sheet\n\n{datasheet_table.BEGIN}\n{datasheet_table.END}\n")

    def run_table(self, values):
        if values is not None:
            with open(os.path.join(self.full, "spec", "values.csv"), "w") as handle:
                handle.write(HEADER + values)
        return run_script("datasheet_table", "--config", self.config, "--full", self.full,
                          "--core", self.core, "--datasheet", os.path.join(self.tmp.name, "ds"),
                          "--model-long", os.path.join(self.tmp.name, "long"),
                          "--out", self.out)

    def test_tables(self):
        code, out, err = self.run_table(
            "pm,tt cload=150p,98.2,deg,c\npm,tt cload=1.5n,49.3,deg,c\n"
            "pm,ss_cold cload=1.5n,48.2,deg,c\npm,ff_hot cload=150p,99,deg,c\n"
            "settling,tt,3,us,c\nsettling,ss_cold,4,us,c\nsettling,ff_hot,2.4,us,c\n")
        self.assertEqual(code, 0, err)
        with open(self.out) as handle:
            text = handle.read()
        self.assertIn("generated by `python3 scripts/datasheet_table.py`", text)
        self.assertIn("| pm | cload 150p, 1.5n | min 45 deg | 48.2 deg | 49.3 deg | 99 deg | met |",
                      text)
        self.assertIn("| 2.4 us | 3 us | 4 us | met |", text)
        self.assertIn("| schematic | schematic_loop | not run |", text)
        self.assertIn("| settling | default | max 12 us |  |  |  | not run on the schematic |",
                      text)
        self.assertIn("The model's long runs: not run.", text)
        self.assertIn("5000.2 um2", text)

    def test_missing_values_fails(self):
        code, out, err = self.run_table(None)
        self.assertEqual(code, 1)
        self.assertIn("values.csv", err)
        with open(self.out) as handle:
            self.assertNotIn("## Runs", handle.read())

    def test_garbled_run_record_fails(self):
        ds = os.path.join(self.tmp.name, "ds")
        os.makedirs(ds)
        with open(os.path.join(ds, "loop_temp.run"), "w") as handle:
            handle.write("command = signoff sim\nno equals sign here\n")
        code, out, err = self.run_table("settling,tt,3,us,c\n")
        self.assertEqual(code, 1)
        self.assertIn("loop_temp.run", err)


class IntoDatasheet(unittest.TestCase):
    def test_replaces_between_markers(self):
        text = f"# sheet\n\nbefore\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\nafter\n"
        merged = datasheet_table.into_datasheet(text, "# tables\n\n## Runs\n\nrow\n")
        self.assertIn("before\n", merged)
        self.assertIn("after\n", merged)
        self.assertNotIn("old", merged)
        self.assertIn("### Runs", merged)

    def test_missing_marker_fails(self):
        with self.assertRaises(datasheet_table.TableError):
            datasheet_table.into_datasheet(f"# sheet\n{datasheet_table.BEGIN}\n", "# t\n")

    def test_markers_in_wrong_order_fail(self):
        text = f"{datasheet_table.END}\n{datasheet_table.BEGIN}\n"
        with self.assertRaises(datasheet_table.TableError):
            datasheet_table.into_datasheet(text, "# t\n")


class FixtureTest(unittest.TestCase):
    """Every table on the runs of tests/cases/datasheet, against the text they gave before the
    tables became one function each."""

    FIXTURE = os.path.join(ROOT, "tests", "cases", "datasheet")
    LIMITS = "tests/cases/datasheet/limits.toml"
    STAMP = datetime.datetime(2026, 12, 25, 14, 34, tzinfo=datetime.timezone.utc).timestamp()

    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.addCleanup(self.tmp.cleanup)
        self.folder = os.path.join(self.tmp.name, "runs")
        shutil.copytree(self.FIXTURE, self.folder)
        with open(os.path.join(ROOT, self.LIMITS), "rb") as handle:
            inputs = {self.LIMITS: hashlib.sha256(handle.read()).hexdigest()}
        items = [{"name": "own_lost", "text": "no value: the run at tt failed"}]
        reports = {"full": {"verdict": "OPEN", "inputs": inputs,
                            "checks": {"spec": {"items": items}}},
                   "core": {"verdict": "PASS", "inputs": inputs,
                            "figures": {"flaramp.area_um2": 5946.4}}}
        os.makedirs(os.path.join(self.folder, "core"), exist_ok=True)
        for name, report in reports.items():
            path = os.path.join(self.folder, name, "report.json")
            with open(path, "w") as handle:
                json.dump(report, handle)
            os.utime(path, (self.STAMP, self.STAMP))
        os.utime(os.path.join(self.folder, "long", "results.md"), (self.STAMP, self.STAMP))

    def test_same_text(self):
        folder = self.folder
        out = os.path.join(folder, "datasheet.md")
        code, _, err = run_script("datasheet_table",
                                  "--config", "tests/cases/datasheet/config.toml",
                                  "--full", os.path.join(folder, "full"),
                                  "--core", os.path.join(folder, "core"),
                                  "--datasheet", os.path.join(folder, "ds"),
                                  "--model-long", os.path.join(folder, "long"),
                                  "--runs-script", os.path.join(folder, "runs.sh"), "--out", out)
        self.assertEqual(code, 0, err)
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        with open(os.path.join(self.FIXTURE, "expected.md"), encoding="utf-8") as handle:
            expected = handle.read().replace("HEAD_COMMIT", head)
        with open(out, encoding="utf-8") as handle:
            self.assertEqual(handle.read(), expected)


if __name__ == "__main__":
    unittest.main()
