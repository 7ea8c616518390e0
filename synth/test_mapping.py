import os
import shutil
import subprocess
import sys
import tempfile
import unittest

here = os.path.dirname(os.path.abspath(__file__))
source = os.path.dirname(here)
cases = os.path.join(source, "tests", "cases", "synth")
checker = os.path.join(here, "mapping.py")
sys.path.insert(0, here)
import mapping


def case(name):
    with open(os.path.join(cases, name)) as stream:
        return stream.read()


def run(libraries, environment=None):
    work = tempfile.mkdtemp()
    try:
        return subprocess.run([sys.executable, checker, "--work", work] + libraries, capture_output=True, text=True,
                              env=environment, timeout=1200)
    finally:
        shutil.rmtree(work)


class Checker(unittest.TestCase):
    def setUp(self):
        self.cells = mapping.library_cells(os.path.join(cases, "nokit.lib"))

    def test_library_cells_quoted_or_not(self):
        self.assertEqual(self.cells, {"nokit_inv_1", "nokit_nand2_1"})

    def test_mapped_stat_passes(self):
        used, problems = mapping.read_stat(case("mapped.stat"), "adder", self.cells)
        self.assertEqual(problems, [])
        self.assertEqual(used, {"nokit_inv_1": 3, "nokit_nand2_1": 4})

    def test_foreign_cell_fails(self):
        used, problems = mapping.read_stat(case("foreign_cell.stat"), "adder", self.cells)
        self.assertEqual(problems, ["foreign cell nokit_xor2_1"])
        self.assertEqual(used["nokit_xor2_1"], 1)

    def test_internal_cells_fail(self):
        used, problems = mapping.read_stat(case("internal_cell.stat"), "adder", self.cells)
        self.assertIn("internal cell $_NAND_", problems)
        self.assertIn("internal cell $_XOR_", problems)
        self.assertIn("no chip area in stat", problems)

    def test_garbled_line_fails(self):
        used, problems = mapping.read_stat(case("garbled.stat"), "adder", self.cells)
        self.assertIn("unreadable stat line: 4       10   nokit_nand2_1 nokit_inv_1", problems)

    def test_cell_total_one_off_fails_both_ways(self):
        for total in (6, 8):
            text = case("mapped.stat").replace("        7    13.75 cells", "        %d    13.75 cells" % total)
            used, problems = mapping.read_stat(text, "adder", self.cells)
            self.assertEqual(problems, ["cells add up to 7, stat says %d" % total])

    def test_other_module_fails(self):
        used, problems = mapping.read_stat(case("mapped.stat"), "mux4", self.cells)
        self.assertEqual(problems, ["stat of module adder, not mux4"])

    def test_empty_stat_fails(self):
        used, problems = mapping.read_stat("", "adder", self.cells)
        self.assertIn("no module in stat", problems)

    def test_sta_logs(self):
        self.assertEqual(mapping.check_sta_log(case("sta_clean.log"), "adder"), [])
        self.assertEqual(mapping.check_sta_log(case("sta_warning.log"), "adder"),
                         ["Warning 198: adder.v line 36, module nokit_inv_1 not found. Creating black box for _21_."])
        self.assertEqual(mapping.check_sta_log(case("sta_error.log"), "adder"),
                         ["Error: cannot read file adder.v.", "OpenSTA did not link adder"])

    def test_library_without_cells_fails(self):
        with self.assertRaisesRegex(mapping.MappingError, "no cell in library"):
            mapping.library_cells(os.path.join(cases, "nocells.lib"))

    def test_missing_library_fails(self):
        missing = os.path.join(cases, "nokit_missing.lib")
        result = run([missing])
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn("| %s | - | - | FAIL: library missing: %s |" % (missing, missing), result.stdout)

    def test_missing_tool_fails(self):
        result = run([os.path.join(cases, "nokit.lib")], dict(os.environ, PATH="/nonexistent"))
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn("FAIL: not on PATH: yosys, sta", result.stdout)


if __name__ == "__main__":
    unittest.main()
