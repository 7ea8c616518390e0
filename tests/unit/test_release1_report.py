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


class Release1Report(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.out = os.path.join(self.folder, "report.md")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_hand_calculated_figures(self):
        result = run(os.path.join(cases, "signoff"), os.path.join(cases, "summaries"), self.out)
        self.assertEqual(result.returncode, 0, result.stderr)
        text = open(self.out).read()
        # nokit_inv: errors 10 %, 5 %, 50 %: median 10 %; delay worst is rise, -2 ps of 50 (-4 %)
        # against fall +2 ps of 100 (+2 %); the slew takes the nearer ngspice value, 29 ps
        self.assertIn("| nokit_inv | 10.00 % | -4.00 % (-2.00 ps) | +3.45 % (+1.00 ps) | 3 |", text)
        # nokit_nand2: 25 % (the zero kit entry is left out); a negative delay keeps its sign
        self.assertIn("| nokit_nand2 | 25.00 % | +10.00 % (+1.00 ps) | not simulated | 0 |", text)
        self.assertIn("11.50 %", text)

    def test_worst_is_picked_in_both_orders(self):
        report = json.load(open(os.path.join(cases, "signoff", "report.json")))
        items = report["checks"]["arcs"]["items"]
        items[1], items[2] = items[2], items[1]
        signoff = os.path.join(self.folder, "signoff")
        shutil.copytree(os.path.join(cases, "signoff"), signoff)
        json.dump(report, open(os.path.join(signoff, "report.json"), "w"))
        result = run(signoff, os.path.join(cases, "summaries"), self.out)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("| nokit_inv | 10.00 % | -4.00 % (-2.00 ps) |", open(self.out).read())

    def test_missing_and_garbled_inputs_fail(self):
        self.assertNotEqual(run(os.path.join(self.folder, "none"), os.path.join(cases, "summaries"), self.out).returncode, 0)
        self.assertNotEqual(run(os.path.join(cases, "signoff"), self.folder, self.out).returncode, 0)
        signoff = os.path.join(self.folder, "signoff")
        shutil.copytree(os.path.join(cases, "signoff"), signoff)
        with open(os.path.join(signoff, "report.json"), "w") as handle:
            handle.write("{ not json")
        result = run(signoff, os.path.join(cases, "summaries"), self.out)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("report.json:1", result.stderr)
        self.assertFalse(os.path.exists(self.out))


if __name__ == "__main__":
    unittest.main()
