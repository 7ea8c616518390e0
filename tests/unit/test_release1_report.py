import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

here = os.path.dirname(os.path.abspath(__file__))
source = os.path.dirname(os.path.dirname(here))
script = os.path.join(source, "reports", "release1.py")
cases = os.path.join(source, "tests", "cases", "reports")


def run(signoff, summaries, out):
    return subprocess.run([sys.executable, script, "--kit", "nokit", "--signoff", signoff, "--corner", "typical",
                           "--summaries", summaries, "--run", "a test run", "--out", out],
                          capture_output=True, text=True)


def read(path):
    with open(path) as handle:
        return handle.read()


class Release1Report(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.out = os.path.join(self.folder, "report.md")
        self.signoff = os.path.join(self.folder, "signoff")
        shutil.copytree(os.path.join(cases, "signoff"), self.signoff)
        with open(os.path.join(self.signoff, "report.json")) as handle:
            self.report = json.load(handle)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def item(self, name):
        return next(item for item in self.report["checks"]["arcs"]["items"] if item["name"] == name)

    def run_changed(self):
        with open(os.path.join(self.signoff, "report.json"), "w") as handle:
            json.dump(self.report, handle)
        return run(self.signoff, os.path.join(cases, "summaries"), self.out)

    def assertFails(self, result, message):
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)
        self.assertFalse(os.path.exists(self.out))

    def test_hand_calculated_figures(self):
        result = run(os.path.join(cases, "signoff"), os.path.join(cases, "summaries"), self.out)
        self.assertEqual(result.returncode, 0, result.stderr)
        text = read(self.out)
        # nokit_inv: errors 10 %, 5 %, 50 %: median 10 %; delay worst is rise, -2 ps of 50 (-4 %)
        # against fall +2 ps of 100 (+2 %); slew worst is +1 ps of 29 (+3.45 %) against +1 ps of 30
        self.assertIn("| nokit_inv | 10.00 % | -4.00 % (-2.00 ps) | +3.45 % (+1.00 ps) | none | 3 |", text)
        # nokit_nand2: 25 % (the zero kit entry is left out); a negative delay keeps its sign
        self.assertIn("| nokit_nand2 | 25.00 % | +10.00 % (+1.00 ps) | not simulated | none | 0 |", text)
        self.assertIn("11.50 %", text)

    def test_same_point_rules(self):
        # delay: 100 ps against 98 to 120 ps, where the nearest value would give +2.04 %, is
        # -20 ps of the slowest state's 120 (-16.67 %); one-state slew: +1 ps of 40 (+2.50 %);
        # slews over several states: 40 within 39 to 60, 62 past 60 by +2 ps (+3.33 %) and
        # 18 short of 20 by -2 ps (-10.00 %)
        result = run(os.path.join(cases, "signoff"), os.path.join(cases, "summaries"), self.out)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("| nokit_nor2 | 20.00 % | -16.67 % (-20.00 ps) | +2.50 % (+1.00 ps) "
                      "| 3, -10.00 % (-2.00 ps) outside | 5 |", read(self.out))

    def test_slowest_state_nearest_gives_the_small_error(self):
        self.item("nokit_nor2/typical/delay/A-Y/rise")["table_ps"] = 119.0
        result = self.run_changed()
        self.assertEqual(result.returncode, 0, result.stderr)
        # now the between item is the worst: -0.5 ps of 50.5 (-0.99 %)
        self.assertIn("| nokit_nor2 | 20.00 % | -0.99 % (-0.50 ps) |", read(self.out))

    def test_range_edges(self):
        # on either end of the range is within it; 0.06 ps past the greatest is outside
        self.item("nokit_nor2/typical/slew/A-Y/fall")["table_ps"] = 60.0
        self.item("nokit_nor2/typical/slew/A-Y/rise/between")["table_ps"] = 20.0
        result = self.run_changed()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("| 3, all within the range |", read(self.out))
        self.item("nokit_nor2/typical/slew/A-Y/fall")["table_ps"] = 60.06
        result = self.run_changed()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("| 3, +0.10 % (+0.06 ps) outside |", read(self.out))

    def test_worst_is_picked_in_both_orders(self):
        items = self.report["checks"]["arcs"]["items"]
        for first, second in ((1, 2), (3, 4), (9, 10)):
            items[first], items[second] = items[second], items[first]
        self.assertEqual(items[9]["name"], "nokit_nor2/typical/slew/A-Y/rise/between")
        result = self.run_changed()
        self.assertEqual(result.returncode, 0, result.stderr)
        text = read(self.out)
        self.assertIn("| nokit_inv | 10.00 % | -4.00 % (-2.00 ps) | +3.45 % (+1.00 ps) |", text)
        self.assertIn("| 3, -10.00 % (-2.00 ps) outside |", text)

    def test_missing_and_garbled_inputs_fail(self):
        self.assertNotEqual(run(os.path.join(self.folder, "none"), os.path.join(cases, "summaries"), self.out).returncode, 0)
        self.assertNotEqual(run(os.path.join(cases, "signoff"), self.folder, self.out).returncode, 0)
        with open(os.path.join(self.signoff, "report.json"), "w") as handle:
            handle.write("{ not json")
        self.assertFails(run(self.signoff, os.path.join(cases, "summaries"), self.out), "report.json:1")

    def test_garbled_reference_list_fails(self):
        with open(os.path.join(self.signoff, "models", "reference.typical.csv"), "a") as handle:
            handle.write("nokit_inv,A-Y,combinational,cell_rise,1 0,fast,100\n")
        self.assertFails(self.run_changed(), "reference.typical.csv:8: unreadable row")

    def test_missing_ngspice_value_fails(self):
        del self.item("nokit_inv/typical/delay/A-Y/rise")["ngspice_ps"]
        self.assertFails(self.run_changed(), "nokit_inv/typical/delay/A-Y/rise has no table_ps or ngspice_ps")

    def test_missing_table_value_fails(self):
        del self.item("nokit_inv/typical/slew/A-Y/rise")["table_ps"]
        self.assertFails(self.run_changed(), "nokit_inv/typical/slew/A-Y/rise has no table_ps or ngspice_ps")

    def test_ngspice_values_that_are_no_range_fail(self):
        name = "nokit_nor2/typical/delay/A-Y/rise"
        for values, message in (([120.0], "is not a number and a pair"), ([98.0, 110.0, 120.0], "is not a number and a pair"),
                                ([120.0, 98.0], "not in ascending order"), ([98.0, "slow"], "is not a number and a pair"),
                                ([98.0, float("nan")], "not finite")):
            self.item(name)["ngspice_ps"] = values
            self.assertFails(self.run_changed(), f"{name}: ")
            self.assertIn(message, self.run_changed().stderr)


if __name__ == "__main__":
    unittest.main()
