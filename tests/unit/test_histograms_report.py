import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

here = os.path.dirname(os.path.abspath(__file__))
source = os.path.dirname(os.path.dirname(here))
script = os.path.join(source, "reports", "histograms.py")
cases = os.path.join(source, "tests", "cases", "reports", "histograms")

# the plot needs Debian's matplotlib, which only the system interpreter sees
plot_python = os.environ.get("PLOT_PYTHON", "/usr/bin/python3")


def run(out, *columns, python=(plot_python,)):
    arguments = [*python, script, "--kit", "nokit", "--run", "a test run", "--out", out]
    for name, path in columns:
        arguments += ["--column", name, os.path.join(cases, path)]
    return subprocess.run(arguments, capture_output=True, text=True)


def read(path, mode="r"):
    with open(path, mode) as handle:
        return handle.read()


def table(text):
    # {label: [count per column]} of the markdown table
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and cells[0] not in ("Error", "entries"):
            rows[cells[0]] = [int(cell) for cell in cells[1:]]
    return rows


class Histograms(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.out = os.path.join(self.folder, "histograms.md")
        self.plot = os.path.join(self.folder, "histograms.svg")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def assertNothingWritten(self):
        self.assertEqual(os.listdir(self.folder), [])

    def test_hand_counted_bins(self):
        result = run(self.out, ("plain", "plain.csv"))
        self.assertEqual(result.returncode, 0, result.stderr)
        text = read(self.out)
        # 4.9 % and 5 % fall on either side of the bin edge; -6 % in -10 to -5; +100 % and -160 %
        # in the outer bins; -5 against -10 is +50 %, the first value of the upper outer bin
        self.assertIn("| 0 to 5 % | 1 |", text)
        self.assertIn("| 5 to 10 % | 1 |", text)
        self.assertIn("| -10 to -5 % | 1 |", text)
        self.assertIn("| 50 % and above | 2 |", text)
        self.assertIn("| below -50 % | 1 |", text)
        self.assertIn("| entries | 6 |", text)

    def test_outer_edges(self):
        result = run(self.out, ("plain", "edge.csv"))
        self.assertEqual(result.returncode, 0, result.stderr)
        rows = table(read(self.out))
        # -50 % exactly and -49.99 % stay inside, -50.01 % is past the edge;
        # +49.99 % stays inside, +50 % exactly is past it
        self.assertEqual(rows["below -50 %"], [1])
        self.assertEqual(rows["-50 to -45 %"], [2])
        self.assertEqual(rows["45 to 50 %"], [1])
        self.assertEqual(rows["50 % and above"], [1])
        self.assertEqual(sum(count for counts in rows.values() for count in counts), 5)

    def test_two_columns(self):
        result = run(self.out, ("extracted", "extracted.csv"), ("plain", "plain.csv"))
        self.assertEqual(result.returncode, 0, result.stderr)
        text = read(self.out)
        self.assertIn("| Error | extracted | plain |", text)
        # extracted: +1 %, +2 %, +12 %
        self.assertIn("| 0 to 5 % | 2 | 1 |", text)
        self.assertIn("| 5 to 10 % | 0 | 1 |", text)
        self.assertIn("| 10 to 15 % | 1 | 0 |", text)
        self.assertIn("| below -50 % | 0 | 1 |", text)
        self.assertIn("| entries | 3 | 6 |", text)

    def test_plot_holds_the_table_counts(self):
        result = run(self.out, ("extracted", "extracted.csv"), ("plain", "plain.csv"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("(histograms.svg)", read(self.out))
        rows = list(table(read(self.out)).values())
        svg = read(self.plot)
        self.assertTrue(svg.lstrip().startswith("<?xml"))
        bars = re.findall(r'id="(\w+)-bin(\d+)-count(\d+)"', svg)
        self.assertEqual(len(bars), 2 * len(rows))
        for name, index, count in bars:
            column = ["extracted", "plain"].index(name)
            self.assertEqual(int(count), rows[int(index)][column], f"{name} bin {index}")

    def test_plot_is_the_same_from_run_to_run(self):
        self.assertEqual(run(self.out, ("plain", "plain.csv")).returncode, 0)
        first = read(self.plot, "rb")
        os.remove(self.plot)
        self.assertEqual(run(self.out, ("plain", "plain.csv")).returncode, 0)
        self.assertEqual(read(self.plot, "rb"), first)

    def test_empty_inputs_fail(self):
        for path, message in (("empty.csv", "no table entry"), ("zero_kit.csv", "no table entry"),
                              ("blank.csv", "empty")):
            result = run(self.out, ("plain", "plain.csv"), ("extracted", path))
            self.assertNotEqual(result.returncode, 0, path)
            self.assertIn(f"{path}: ", result.stderr)
            self.assertIn(message, result.stderr)
            self.assertNothingWritten()

    def test_missing_and_garbled_inputs_fail(self):
        self.assertNotEqual(run(self.out, ("plain", "none.csv")).returncode, 0)
        result = run(self.out, ("plain", "garbled.csv"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("garbled.csv:2", result.stderr)
        self.assertNotEqual(run(self.out, ("plain-1", "plain.csv")).returncode, 0)
        self.assertNothingWritten()

    def test_missing_matplotlib_fails(self):
        # -S leaves out site-packages, where matplotlib lives
        result = run(self.out, ("plain", "plain.csv"), python=(plot_python, "-S"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no matplotlib", result.stderr)
        self.assertNothingWritten()


if __name__ == "__main__":
    unittest.main()
