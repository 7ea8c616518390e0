import os
import shutil
import subprocess
import sys
import tempfile
import unittest

here = os.path.dirname(os.path.abspath(__file__))
source = os.path.dirname(os.path.dirname(here))
script = os.path.join(source, "reports", "histograms.py")
cases = os.path.join(source, "tests", "cases", "reports", "histograms")


def run(out, *columns):
    arguments = [sys.executable, script, "--run", "a test run", "--out", out]
    for name, path in columns:
        arguments += ["--column", name, path]
    return subprocess.run(arguments, capture_output=True, text=True)


class Histograms(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.out = os.path.join(self.folder, "histograms.md")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_hand_counted_bins(self):
        result = run(self.out, ("plain", os.path.join(cases, "plain.csv")))
        self.assertEqual(result.returncode, 0, result.stderr)
        text = open(self.out).read()
        # 4.9 % and 5 % fall on either side of the bin edge; -6 % in -10 to -5; +100 % and -160 %
        # in the outer bins; -5 against -10 is +50 %, the first value of the upper outer bin
        self.assertIn("| 0 to 5 % | 1 |", text)
        self.assertIn("| 5 to 10 % | 1 |", text)
        self.assertIn("| -10 to -5 % | 1 |", text)
        self.assertIn("| 50 % and above | 2 |", text)
        self.assertIn("| below -50 % | 1 |", text)
        self.assertIn("| entries | 6 |", text)

    def test_missing_and_garbled_inputs_fail(self):
        self.assertNotEqual(run(self.out, ("plain", os.path.join(self.folder, "none.csv"))).returncode, 0)
        result = run(self.out, ("plain", os.path.join(cases, "garbled.csv")))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("garbled.csv:2", result.stderr)
        self.assertFalse(os.path.exists(self.out))


if __name__ == "__main__":
    unittest.main()
