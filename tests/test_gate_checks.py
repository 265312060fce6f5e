import contextlib
import io
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import logic  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FAULTS = os.path.join(ROOT, "tests", "faults")
LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
PROVEN = "Equivalence successfully proven!"
ROUTED = os.path.join(CASES, "routed_hoylen_sar.v")

synthesised = {}


def kit_liberty():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise AssertionError("PDK_ROOT is not set")
    path = os.path.join(kit, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", LIBERTY)
    if not os.path.isfile(path):
        raise AssertionError(f"{path}: no such file")
    return path


def apply_patch(patch, folder):
    result = subprocess.run(["patch", "--batch", "--forward", "-p1", "-d", folder, "-i", patch],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(f"{patch} did not apply:\n{result.stdout}{result.stderr}")


def yosys(folder, *arguments):
    """Exit code and log of yosys run in the folder."""
    log = os.path.join(folder, "yosys.log")
    result = subprocess.run(["yosys", "-q", "-l", log, *arguments], cwd=folder,
                            capture_output=True, text=True)
    with open(log) as text:
        return result.returncode, text.read()


def copy_tree(folder):
    """A copy of the synthesised tree, with the liberty linked again."""
    shutil.copytree(synthesised["folder"], folder, ignore=shutil.ignore_patterns(LIBERTY, "*.log"))
    os.symlink(kit_liberty(), os.path.join(folder, "build", LIBERTY))
    return folder


def run_logic(arguments):
    """The figures that the logic bench printed, and its whole output."""
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        logic.main(arguments)
    text = output.getvalue()
    names = re.findall(r"(?m)^(failures\w*) = ", text)
    return {name: logic.read_figure(text, name) for name in names}, text


def setUpModule():
    # one synthesis from the project's own script, in a tree of its own
    folder = synthesised["folder"] = tempfile.mkdtemp()
    for name in ("rtl", "build"):
        os.makedirs(os.path.join(folder, name))
    for name in ("hoylen_sar.sv", "synth.ys"):
        shutil.copy(os.path.join(ROOT, "rtl", name), os.path.join(folder, "rtl"))
    os.symlink(kit_liberty(), os.path.join(folder, "build", LIBERTY))
    synthesised["code"], synthesised["log"] = yosys(folder, "-s", "rtl/synth.ys")
    synthesised["netlist"] = os.path.join(folder, "build", "hoylen_sar.v")


def tearDownModule():
    shutil.rmtree(synthesised["folder"])


class Proof(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.scratch)

    def test_netlist_proves_equal(self):
        self.assertEqual(synthesised["code"], 0, synthesised["log"][-2000:])
        self.assertTrue(PROVEN in synthesised["log"])
        self.assertTrue("Executing CLK2FFLOGIC pass" in synthesised["log"])

    def test_proof_alone_passes(self):
        folder = copy_tree(os.path.join(self.scratch, "tree"))
        code, log = yosys(folder, "-p", "script rtl/synth.ys proof:")
        self.assertEqual(code, 0, log[-2000:])
        self.assertTrue(PROVEN in log)
        self.assertTrue("Executing EQUIV_MAKE pass" in log)
        self.assertFalse("Executing ABC pass" in log)

    def test_eq_n_on_the_rising_edge_fails(self):
        folder = copy_tree(os.path.join(self.scratch, "tree"))
        apply_patch(os.path.join(CASES, "eq_n_rising_edge.patch"), folder)
        code, log = yosys(folder, "-p", "script rtl/synth.ys proof:")
        self.assertNotEqual(code, 0)
        self.assertFalse(PROVEN in log)
        self.assertRegex(log, r"Unproven \$equiv .*\\eq_n_gold \\eq_n_gate")

    def test_failed_proof_leaves_no_netlist(self):
        folder = os.path.join(self.scratch, "project")
        shutil.copytree(os.path.join(ROOT, "rtl"), os.path.join(folder, "rtl"))
        shutil.copy(os.path.join(ROOT, "Makefile"), folder)
        os.makedirs(os.path.join(folder, "tests", "cases"))
        shutil.copy(os.path.join(CASES, "eq_n_rising_edge.patch"), os.path.join(folder, "tests", "cases"))
        apply_patch(os.path.join(CASES, "synth_eq_n_rising_edge.patch"), folder)
        os.makedirs(os.path.join(folder, "build"))
        with open(os.path.join(folder, "build", "hoylen_sar.spice"), "w") as earlier:
            earlier.write("* spice view of an earlier build\n")
        result = subprocess.run(["make", "--no-print-directory", "build/hoylen_sar.v"], cwd=folder,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        with open(os.path.join(folder, "build", "hoylen_sar.synth.log")) as log:
            self.assertTrue("Unproven $equiv" in log.read())
        for name in ("hoylen_sar.v", "hoylen_sar.json", "hoylen_sar.spice"):
            self.assertFalse(os.path.exists(os.path.join(folder, "build", name)), name)


class GateBench(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.mkdtemp()
        self.out = os.path.join(self.scratch, "logic")

    def tearDown(self):
        shutil.rmtree(self.scratch)

    def patched(self, source, patch, relative):
        """A copy of source at relative in the scratch folder, with the patch applied."""
        path = os.path.join(self.scratch, relative)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        shutil.copy(source, path)
        apply_patch(patch, self.scratch)
        return path

    def test_synthesised_netlist_passes(self):
        figures, _ = run_logic(["--netlist", synthesised["netlist"], "--name", "gates", "--out", self.out])
        self.assertEqual(figures, {"failures_gates": 0, "failures": 0})

    def test_eq_n_on_the_rising_edge_fails(self):
        netlist = self.patched(synthesised["netlist"], os.path.join(CASES, "eq_n_rising_edge.patch"),
                               "build/hoylen_sar.v")
        figures, text = run_logic(["--netlist", netlist, "--name", "gates", "--out", self.out])
        self.assertGreater(figures["failures"], 0)
        self.assertEqual(figures["failures_gates"], figures["failures"])
        self.assertIn("eq fell at", text)

    def test_both_runs_are_summed(self):
        # a wrong sign of bit 2 in the rtl and eq_n on the rising edge in the netlist fail
        # different counts, and each part must come from its own run
        rtl = self.patched(logic.RTL, os.path.join(FAULTS, "sar_bit2_sign.patch"), "rtl/hoylen_sar.sv")
        netlist = self.patched(synthesised["netlist"], os.path.join(CASES, "eq_n_rising_edge.patch"),
                               "build/hoylen_sar.v")
        alone, _ = run_logic(["--netlist", netlist, "--out", self.out])
        with mock.patch.multiple(logic, RTL=rtl, NETLIST=netlist, SYNTH=rtl):
            figures, _ = run_logic(["--out", self.out])
        self.assertEqual(figures["failures_gates"], alone["failures"])
        self.assertGreater(figures["failures_rtl"], 0)
        self.assertNotEqual(figures["failures_rtl"], figures["failures_gates"])
        self.assertEqual(figures["failures"], figures["failures_rtl"] + figures["failures_gates"])

    def test_routed_netlist_passes(self):
        figures, _ = run_logic(["--netlist", ROUTED, "--name", "routed", "--out", self.out])
        self.assertEqual(figures, {"failures_routed": 0, "failures": 0})

    def test_routed_eq_n_on_the_rising_edge_fails(self):
        netlist = self.patched(ROUTED, os.path.join(CASES, "routed_eq_n_rising_edge.patch"),
                               "tests/cases/routed_hoylen_sar.v")
        figures, text = run_logic(["--netlist", netlist, "--name", "routed", "--out", self.out])
        self.assertGreater(figures["failures_routed"], 0)
        self.assertIn("eq fell at", text)

    def test_unknown_cell_fails(self):
        with open(synthesised["netlist"]) as original:
            text = original.read()
        self.assertIn("sg13g2_nor3_1 ", text)
        netlist = os.path.join(self.scratch, "unknown_cell.v")
        with open(netlist, "w") as edited:
            edited.write(text.replace("sg13g2_nor3_1 ", "sg13g2_nor3_9 ", 1))
        with self.assertRaisesRegex(logic.BenchError, "iverilog"):
            run_logic(["--netlist", netlist, "--out", self.out])

    def test_truncated_netlist_fails(self):
        with open(synthesised["netlist"]) as original:
            text = original.read()
        netlist = os.path.join(self.scratch, "truncated.v")
        with open(netlist, "w") as edited:
            edited.write(text[:len(text) // 2])
        with self.assertRaisesRegex(logic.BenchError, "iverilog"):
            run_logic(["--netlist", netlist, "--out", self.out])

    def test_missing_netlist_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "no such file"):
            run_logic(["--netlist", os.path.join(self.scratch, "none.v"), "--out", self.out])

    def test_run_name_must_be_a_word(self):
        with self.assertRaises(logic.BenchError):
            run_logic(["--netlist", ROUTED, "--name", "routed run", "--out", self.out])


if __name__ == "__main__":
    unittest.main()
