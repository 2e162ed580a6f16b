"""Tests of layout/rules.py (LU.b and wide-metal space) on the synthetic layouts of
tests/cases/rules_cases.py, written as GDS into a temporary folder."""

import os
import re
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_wrdata import ROOT  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import rules_cases  # noqa: E402

SCRIPT = os.path.join(ROOT, "layout", "rules.py")
LINE = re.compile(r"^(\S+): .*?: (\d+) violations?"
                  r"(?:, worst ([\d.]+) um at \(([-\d.]+), ([-\d.]+)\))?")
NM = 0.001


def run_rules(*args):
    proc = subprocess.run([sys.executable, SCRIPT, *args], cwd=ROOT, capture_output=True,
                          text=True, check=False)
    return proc.returncode, proc.stdout, proc.stderr


def parse(stdout):
    """{rule: (count, worst or None, (x, y) or None)}, from the rule lines."""
    rules = {}
    for line in stdout.splitlines():
        match = LINE.match(line)
        if match:
            name, count, worst, x, y = match.groups()
            rules[name] = (int(count), float(worst) if worst else None,
                           (float(x), float(y)) if x else None)
    return rules


class RulesTest(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.addCleanup(self.tmp.cleanup)

    def run_case(self, name):
        path = rules_cases.write(os.path.join(self.tmp.name, name + ".gds"),
                                 rules_cases.CASES[name])
        code, out, err = run_rules(path, "--cell", "flaramp")
        self.assertEqual(len(parse(out)), 12, out + err)
        return code, out, parse(out)

    def assert_only(self, rules, name, count, worst, where):
        for other, (n, _, _) in rules.items():
            if other != name:
                self.assertEqual(n, 0, other)
        n, value, point = rules[name]
        self.assertEqual(n, count)
        self.assertAlmostEqual(value, worst, delta=NM)
        self.assertAlmostEqual(point[0], where[0], delta=NM)
        self.assertAlmostEqual(point[1], where[1], delta=NM)

    # CLEAN AND NOT FLAGGED

    def test_clean_passes(self):
        code, out, rules = self.run_case("clean")
        self.assertEqual(code, 0, out)
        self.assertEqual(out.splitlines()[-1], "rules: PASS")
        self.assertTrue(all(n == 0 for n, _, _ in rules.values()), out)
        self.assertIn("TM1: TopMetal1 has no wide-line space rule", out)

    def test_narrow_lines_at_minimum_space_pass(self):
        code, out, rules = self.run_case("narrow")
        self.assertEqual(code, 0, out)
        self.assertEqual(rules["M1.e"][0] + rules["M2.e"][0], 0)

    def test_short_run_passes(self):
        code, out, rules = self.run_case("short_run")
        self.assertEqual(code, 0, out)
        self.assertEqual(rules["M1.e"][0], 0)

    def test_run_just_over_1um_fails(self):
        code, out, rules = self.run_case("run_over")
        self.assertEqual(code, 1, out)
        self.assertAlmostEqual(rules["M1.e"][1], 0.1, delta=NM)

    def test_no_activ_passes_and_says_so(self):
        code, out, _ = self.run_case("no_activ")
        self.assertEqual(code, 0, out)
        self.assertIn("no N+ Activ in PWell (Activ is empty)", out)

    # LU.b

    def test_tie_far(self):
        code, out, rules = self.run_case("tie_far")
        self.assertEqual(code, 1)
        self.assertEqual(out.splitlines()[-1], "rules: FAIL")
        self.assert_only(rules, "LU.b", 1, 26.0, (27.0, 10.0))

    def test_tie_partly_beyond(self):
        code, _, rules = self.run_case("tie_partly")
        self.assertEqual(code, 1)
        self.assert_only(rules, "LU.b", 1, 25.0, (26.0, 10.0))

    def test_tie_just_over(self):
        code, _, rules = self.run_case("tie_just_over")
        self.assertEqual(code, 1)
        self.assert_only(rules, "LU.b", 1, 20.01, (22.01, 30.0))

    def test_tie_distance_is_euclidean(self):
        code, out, _ = self.run_case("tie_diagonal_in")
        self.assertEqual(code, 0, out)
        code, _, rules = self.run_case("tie_diagonal_out")
        self.assertEqual(code, 1)
        self.assert_only(rules, "LU.b", 1, 15 * 2 ** 0.5, (16.0, 16.0))

    def test_tie_worst_in_both_orders(self):
        for name, where in (("tie_worst_first", (27.0, 10.0)), ("tie_worst_last", (27.0, 40.0))):
            with self.subTest(name):
                code, _, rules = self.run_case(name)
                self.assertEqual(code, 1)
                self.assert_only(rules, "LU.b", 2, 26.0, where)

    def test_no_tie_fails(self):
        code, out, rules = self.run_case("no_tie")
        self.assertEqual(code, 1)
        self.assertEqual(rules["LU.b"][0], 1)
        self.assertIn("no substrate tie", out)

    def test_subcell_is_flattened(self):
        path = rules_cases.write_hierarchical(os.path.join(self.tmp.name, "hier.gds"))
        code, out, err = run_rules(path)
        self.assertEqual(code, 1, out + err)
        rules = parse(out)
        self.assertEqual(rules["LU.b"], (1, 26.0, (27.0, 10.0)))
        self.assertEqual(rules["M1.e"], (1, 0.15, (25.0, 16.075)))

    # WIDE-LINE SPACE

    def test_metal1_close(self):
        code, _, rules = self.run_case("m1_close")
        self.assertEqual(code, 1)
        self.assert_only(rules, "M1.e", 1, 0.15, (5.0, 1.075))

    def test_metal3_close(self):
        code, _, rules = self.run_case("m3_close")
        self.assertEqual(code, 1)
        self.assert_only(rules, "M3.e", 1, 0.22, (5.0, 0.61))

    def test_wide_10um_lines(self):
        code, _, rules = self.run_case("m2_wide10")
        self.assertEqual(code, 1)
        self.assert_only(rules, "M2.f", 1, 0.5, (10.0, 12.25))

    def test_topmetal2_close(self):
        code, _, rules = self.run_case("tm2_close")
        self.assertEqual(code, 1)
        self.assert_only(rules, "TM2.bR", 1, 4.0, (30.0, 8.0))

    def test_metal_worst_in_both_orders(self):
        for name, where in (("m1_worst_first", (5.0, 1.075)), ("m1_worst_last", (5.0, 11.075))):
            with self.subTest(name):
                code, _, rules = self.run_case(name)
                self.assertEqual(code, 1)
                self.assert_only(rules, "M1.e", 2, 0.15, where)

    # INPUTS THAT MUST FAIL

    def assert_cannot_run(self, args, message):
        code, out, err = run_rules(*args)
        self.assertEqual(code, 2, out + err)
        self.assertEqual(out.strip(), "rules: FAIL")
        self.assertIn(message, err)

    def test_missing_file(self):
        self.assert_cannot_run([os.path.join(self.tmp.name, "none.gds")], "cannot open")

    def test_empty_file(self):
        path = os.path.join(self.tmp.name, "empty.gds")
        open(path, "wb").close()
        self.assert_cannot_run([path], "not a GDSII stream")

    def test_garbled_file(self):
        path = os.path.join(self.tmp.name, "garbled.gds")
        with open(path, "w", encoding="ascii") as handle:
            handle.write("flaramp 1 0 0 10 10\n")
        self.assert_cannot_run([path], "not a GDSII stream")

    def test_truncated_gds(self):
        path = rules_cases.write(os.path.join(self.tmp.name, "clean.gds"),
                                 rules_cases.CASES["clean"])
        with open(path, "rb") as handle:
            data = handle.read()
        with open(path, "wb") as handle:
            handle.write(data[:len(data) // 2])
        self.assert_cannot_run([path], "cannot read")

    def test_wrong_cell(self):
        path = rules_cases.write(os.path.join(self.tmp.name, "clean.gds"),
                                 rules_cases.CASES["clean"])
        self.assert_cannot_run([path, "--cell", "nocell"], "no cell nocell")

    def test_two_top_cells_without_cell(self):
        path = rules_cases.write_two_tops(os.path.join(self.tmp.name, "two.gds"))
        self.assert_cannot_run([path], "2 top cells (flaramp, spare): give --cell")

    def test_no_metal(self):
        path = rules_cases.write(os.path.join(self.tmp.name, "activ.gds"),
                                 rules_cases.tie(0, 0, 2, 40))
        self.assert_cannot_run([path], "no shapes on Metal1 to Metal5 or TopMetal2")


if __name__ == "__main__":
    unittest.main()
