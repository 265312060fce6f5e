import os
import shutil
import subprocess
import tempfile
import unittest

from tests.core_build import ROOT, build_core

CASES = os.path.join(ROOT, "tests", "cases", "layout")
CIRCUITS = os.path.join(ROOT, "circuits")


class Dummies(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.output = os.path.join(self.folder, "hoylen_core.gds")

    def build(self, patch=None, circuits=None):
        script = None
        if patch:
            os.makedirs(os.path.join(self.folder, "layout"))
            script = os.path.join(self.folder, "layout", "hoylen_core.py")
            shutil.copy(os.path.join(ROOT, "layout", "hoylen_core.py"), script)
            applied = subprocess.run(["git", "apply", os.path.join(CASES, patch)], cwd=self.folder,
                                     capture_output=True, text=True)
            self.assertEqual(applied.returncode, 0, applied.stderr)
        run = build_core(self.output, script, circuits)
        return run.returncode, run.stdout + run.stderr

    def schematics(self, block=None, old=None, new=None):
        """A copy of the circuits folder, with old replaced by new in one block's schematic."""
        folder = os.path.join(self.folder, "circuits")
        shutil.copytree(CIRCUITS, folder)
        if block:
            path = os.path.join(folder, f"hoylen_{block}.sp")
            with open(path) as file:
                text = file.read()
            self.assertEqual(text.count(old), 1, old)
            with open(path, "w") as file:
                file.write(text.replace(old, new))
        return folder

    def assertStops(self, message, **build):
        status, output = self.build(**build)
        self.assertNotEqual(status, 0, output)
        self.assertIn(message, output)
        self.assertFalse(os.path.exists(self.output))

    def test_core_builds(self):
        status, output = self.build()
        self.assertEqual(status, 0, output)
        self.assertIn("wrote", output)
        self.assertTrue(os.path.isfile(self.output))

    def test_dummy_sized_from_its_neighbour_stops(self):
        self.assertStops("dummy:stage1.xinn1 is drawn with w, l of [(1.0, 2.0)] um and stage1.xinn1 with [(10.0, 1.0)] um",
                         patch="dummy_from_neighbour.patch")

    def test_dummy_naming_the_tail_stops(self):
        self.assertStops("stage1: the rows draw dummies 4 nmos 1/2 um, 1 pmos 1/2 um, 3 pmos 10/1 um, "
                         f"{CIRCUITS}/hoylen_stage1.sp lists 4 nmos 1/2 um, 4 pmos 10/1 um",
                         patch="dummy_names_tail.patch", circuits=CIRCUITS)

    def test_dummy_away_from_its_device_stops(self):
        self.assertStops("dummy:stage1.xinp2 stands beside neither stage1.xinp2 nor another of its dummies",
                         patch="dummy_far_from_device.patch")

    def test_schematic_with_another_dummy_size_stops(self):
        circuits = self.schematics("stage1", "xdp4 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u",
                                   "xdp4 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2u")
        self.assertStops("lists 4 nmos 1/2 um, 3 pmos 10/1 um, 1 pmos 10/2 um", circuits=circuits)

    def test_schematic_dummy_in_another_block_stops(self):
        circuits = self.schematics("stage2", ".ends", "xdn9 vss vss vss vss sg13_lv_nmos w=1u l=2u\n.ends")
        self.assertStops("stage2: the rows draw dummies none", circuits=circuits)

    def test_garbled_schematic_stops(self):
        circuits = self.schematics("stage1", "xdn3 vss vss vss vss sg13_lv_nmos w=1u",
                                   "xdn3 vss vss vss vss sg13_lv_nmos w=1uq")
        self.assertStops("cannot read the length 1uq", circuits=circuits)

    def test_missing_schematic_stops(self):
        circuits = self.schematics()
        os.remove(os.path.join(circuits, "hoylen_stage3.sp"))
        self.assertStops("hoylen_stage3.sp: no such file", circuits=circuits)


if __name__ == "__main__":
    unittest.main()
