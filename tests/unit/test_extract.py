import os
import shutil
import subprocess
import sys
import tempfile
import unittest

here = os.path.dirname(os.path.abspath(__file__))
source = os.path.dirname(os.path.dirname(here))
check_sizes = os.path.join(source, "extract", "check_sizes.py")
extract = os.path.join(source, "extract", "extract.sh")
cases = os.path.join(source, "tests", "cases", "extract")
inv_8 = "sky130_fd_sc_hd__inv_8"
nor4_2 = "sky130_fd_sc_hd__nor4_2"


def kit_root():
    # the tests need the real kit; an unset PDK_ROOT fails them
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise AssertionError("PDK_ROOT is not set")
    return root


def kit_netlist(root=None):
    return os.path.join(root or kit_root(), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def read(path, mode="r"):
    with open(path, mode) as handle:
        return handle.read()


def sizes(cell, extracted, netlist=None):
    return subprocess.run([sys.executable, check_sizes, cell, extracted, netlist or kit_netlist()],
                          capture_output=True, text=True)


def run_extract(cell, output, **environment):
    variables = {key: value for key, value in os.environ.items() if key not in ("PDK_ROOT", "PDK")}
    variables.update(environment)
    return subprocess.run(["bash", extract, cell, output], capture_output=True, text=True, env=variables)


class CheckSizes(unittest.TestCase):
    def test_extracted_cases_match_the_kit(self):
        for cell, count in ((inv_8, 16), (nor4_2, 16)):
            result = sizes(cell, os.path.join(cases, f"{cell}.spice"))
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn(f"{cell}: {count} devices match", result.stdout)

    def test_same_sizes_written_otherwise_pass(self):
        # unit suffixes as the kit writes them, m=2 for two devices, and a width
        # 0.4 fm off, which the rounding to 1e-9 um keeps equal
        for name in ("unit_suffixes", "multiplier", "rounded_inside"):
            result = sizes(inv_8, os.path.join(cases, "sizes", f"{name}.spice"))
            self.assertEqual(result.returncode, 0, f"{name}: {result.stderr}")

    def test_damaged_netlists_fail(self):
        for name, message in (
                ("wide_nfet", "extracted device X2 (sky130_fd_pr__nfet_01v8 w=0.66 l=0.15) has no match"),
                ("missing_device", "kit device X"),
                ("other_model", "extracted device X3 (sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15)"),
                ("rounded_past", "w=0.650000001"),
                ("fraction_multiplier", "m=1.5 is not a whole count"),
                ("garbled_width", "cannot read number '0.6x5'"),
                ("no_width", "device X2 of sky130_fd_sc_hd__inv_8: no w="),
                ("no_ends", "has no .ends")):
            result = sizes(inv_8, os.path.join(cases, "sizes", f"{name}.spice"))
            self.assertEqual(result.returncode, 1, name)
            self.assertIn(message, result.stderr, name)

    def test_missing_inputs_fail(self):
        good = os.path.join(cases, f"{inv_8}.spice")
        result = sizes(inv_8, os.path.join(cases, "none.spice"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("none.spice", result.stderr)
        self.assertEqual(sizes(inv_8, good, os.path.join(cases, "none.spice")).returncode, 1)
        result = sizes(nor4_2, good)
        self.assertEqual(result.returncode, 1)
        self.assertIn(f"no .subckt {nor4_2}", result.stderr)
        result = subprocess.run([sys.executable, check_sizes, inv_8, good], capture_output=True, text=True)
        self.assertEqual(result.returncode, 2)
        self.assertIn("usage", result.stderr)


class ExtractScript(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.out = os.path.join(self.folder, "out", f"{inv_8}.spice")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def assertNothingWritten(self):
        out = os.path.dirname(self.out)
        self.assertEqual(os.listdir(out) if os.path.isdir(out) else [], [])

    def fake_kit(self, netlist_text):
        # the real kit's layouts and Magic setup under a netlist of the test's own
        root = os.path.join(self.folder, "pdk")
        kit = os.path.join(kit_root(), "sky130A")
        library = os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd")
        os.makedirs(os.path.join(library, "spice"))
        os.symlink(os.path.join(kit, "libs.tech"), os.path.join(root, "sky130A", "libs.tech"))
        os.symlink(os.path.join(kit, "libs.ref", "sky130_fd_pr"), os.path.join(root, "sky130A", "libs.ref", "sky130_fd_pr"))
        os.symlink(os.path.join(kit, "libs.ref", "sky130_fd_sc_hd", "mag"), os.path.join(library, "mag"))
        with open(kit_netlist(root), "w") as handle:
            handle.write(netlist_text)
        return root

    def kit_subckt(self, cell):
        lines = read(kit_netlist()).splitlines()
        start = lines.index(next(line for line in lines if line.startswith(f".subckt {cell} ")))
        end = lines.index(".ends", start)
        return "\n".join(lines[start:end + 1]) + "\n"

    def test_magic_extraction_equals_the_case(self):
        result = run_extract(inv_8, self.out, PDK_ROOT=kit_root())
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(read(self.out), read(os.path.join(cases, f"{inv_8}.spice")))
        self.assertEqual(os.listdir(os.path.dirname(self.out)), [f"{inv_8}.spice"])

    def test_missing_pdk_root_fails(self):
        for environment in ({}, {"PDK_ROOT": ""}):
            result = run_extract(inv_8, self.out, **environment)
            self.assertEqual(result.returncode, 1)
            self.assertIn("PDK_ROOT is not set", result.stderr)
            self.assertNothingWritten()

    def test_pdk_root_without_the_kit_fails(self):
        empty = os.path.join(self.folder, "empty")
        os.mkdir(empty)
        result = run_extract(inv_8, self.out, PDK_ROOT=empty)
        self.assertEqual(result.returncode, 1)
        self.assertIn("magic rc file", result.stderr)
        self.assertNothingWritten()

    def test_unknown_cell_fails(self):
        result = run_extract("nokit_inv", self.out, PDK_ROOT=kit_root())
        self.assertEqual(result.returncode, 1)
        self.assertIn("unknown cell", result.stderr)
        self.assertNothingWritten()

    def test_fake_kit_with_the_same_netlist_passes(self):
        root = self.fake_kit(self.kit_subckt(inv_8))
        result = run_extract(inv_8, self.out, PDK_ROOT=root)
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_sizes_that_differ_from_the_kit_fail(self):
        netlist = self.kit_subckt(inv_8).replace("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u",
                                                  "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=700000u")
        self.assertIn("w=700000u", netlist)
        result = run_extract(inv_8, self.out, PDK_ROOT=self.fake_kit(netlist))
        self.assertEqual(result.returncode, 1)
        self.assertIn("kit device X0 (sky130_fd_pr__nfet_01v8 w=0.7 l=0.15) has no match", result.stderr)
        self.assertIn("device sizes differ from the kit netlist", result.stderr)
        self.assertNothingWritten()

    def test_output_into_the_kit_is_refused(self):
        root = self.fake_kit(self.kit_subckt(inv_8))
        output = os.path.join(root, "out", f"{inv_8}.spice")
        result = run_extract(inv_8, output, PDK_ROOT=root)
        self.assertEqual(result.returncode, 1)
        self.assertIn("refusing to write into the kit", result.stderr)
        self.assertFalse(os.path.exists(os.path.dirname(output)))

    def test_missing_magic_fails(self):
        tools = os.path.join(self.folder, "tools")
        os.mkdir(tools)
        for tool in ("bash", "dirname", "awk", "realpath", "mkdir", "mktemp", "rm", "tail", "mv", "python3"):
            os.symlink(shutil.which(tool), os.path.join(tools, tool))
        result = run_extract(inv_8, self.out, PDK_ROOT=kit_root(), PATH=tools)
        self.assertEqual(result.returncode, 1)
        self.assertIn("magic not found", result.stderr)
        self.assertNothingWritten()


if __name__ == "__main__":
    unittest.main()
