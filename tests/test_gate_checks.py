import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
PROVEN = "Equivalence successfully proven!"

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
        result = subprocess.run(["make", "--no-print-directory", "build/hoylen_sar.v"], cwd=folder,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        with open(os.path.join(folder, "build", "hoylen_sar.synth.log")) as log:
            self.assertTrue("Unproven $equiv" in log.read())
        for name in ("hoylen_sar.v", "hoylen_sar.json"):
            self.assertFalse(os.path.exists(os.path.join(folder, "build", name)), name)


if __name__ == "__main__":
    unittest.main()
