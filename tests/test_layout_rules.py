import contextlib
import io
import os
import sys
import tempfile
import unittest

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))

import rules  # noqa: E402
from tests.core_build import build_core  # noqa: E402

LAYER = rules.LAYERS
TOP_PLATE = ["--absent", "TopMetal2", "no top plate lead on TopMetal2"]


def write(folder, shapes, name="top", file="case.gds"):
    """shapes: [(layer name, x1, y1, x2, y2)] in um, in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, *corners in shapes:
        cell.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(*corners))
    path = os.path.join(folder, file)
    layout.write(path)
    return path


def tie(x, y):
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def beside(metal, wide, space, run, narrow=0.2):
    """A wide line 60 um long and a narrow one beside it over run."""
    return [(metal, 0, 0, 60, wide), (metal, 0, wide + space, run, wide + space + narrow)]


def clean_cell():
    """Every layer that the rules read but TopMetal2, with no violation."""
    well = [("NWell", 30, 0, 34, 4), ("Activ", 31, 1, 33, 3), ("pSD", 30.5, 0.5, 33.5, 3.5)]
    metals = [(f"Metal{n}", 0, 2 * n, 5, 2 * n + 0.5) for n in range(1, 6)]
    return tie(0, 0) + [("Activ", 3, 0, 10, 1)] + well + metals


def run(arguments):
    output = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
        status = rules.main(arguments)
    return status, output.getvalue()


class Case(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def found(self, shapes, rule, absent=None):
        result = rules.check(write(self.folder.name, shapes), absent=absent)[rule]
        self.assertEqual((result.cannot_run, result.not_applicable), ("", ""), rule)
        return result.places


NO_WELL = {"NWell": "no well in this case"}


class LatchUp(Case):
    def test_strip_is_covered_to_twenty_um(self):
        found = self.found(tie(0, 0) + [("Activ", 3, 0, 40, 1)], "LU.b", NO_WELL)
        self.assertEqual(len(found), 1)
        self.assertAlmostEqual(found[0].left, 21.0, delta=0.05)
        self.assertAlmostEqual(found[0].right, 40.0, delta=0.001)

    def test_near_shape_passes(self):
        self.assertEqual(self.found(tie(0, 0) + [("Activ", 10, 10, 12, 12)], "LU.b", NO_WELL), [])

    def test_corner_is_measured_round(self):
        # 14.5 um in x and y is 20.5 um away, although each is under 20
        self.assertEqual(len(self.found(tie(0, 0) + [("Activ", 15.5, 15.5, 16.5, 16.5)], "LU.b", NO_WELL)), 1)

    def test_well_and_uncontacted_tie(self):
        inside = [("Activ", 50, 0, 52, 2), ("NWell", 49, -1, 53, 3)]
        self.assertEqual(self.found(tie(0, 0) + inside, "LU.b"), [])
        bare = [("Activ", 0, 0, 1, 1), ("pSD", -0.1, -0.1, 1.1, 1.1), ("Activ", 3, 0, 4, 1), ("Cont", 20, 20, 20.16, 20.16)]
        self.assertEqual(len(self.found(bare, "LU.b", NO_WELL)), 1)


class WideSpacing(Case):
    def test_metal1(self):
        self.assertEqual(len(self.found(beside("Metal1", 0.4, 0.2, 3), "M1.e")), 1)
        self.assertEqual(self.found(beside("Metal1", 0.4, 0.22, 3), "M1.e"), [])
        self.assertEqual(self.found(beside("Metal1", 0.4, 0.2, 0.9), "M1.e"), [])
        self.assertEqual(self.found(beside("Metal1", 0.3, 0.2, 3), "M1.e"), [])

    def test_metal2_to_5(self):
        for n in range(2, 6):
            metal, rule = f"Metal{n}", f"M{n}.e"
            self.assertEqual(len(self.found(beside(metal, 0.5, 0.23, 3), rule)), 1, metal)
            self.assertEqual(self.found(beside(metal, 0.5, 0.24, 3), rule), [], metal)
            self.assertEqual(self.found(beside(metal, 0.39, 0.23, 3), rule), [], metal)

    def test_wide_and_long(self):
        self.assertEqual(len(self.found(beside("Metal3", 11, 0.5, 12, narrow=11), "M3.f")), 1)
        self.assertEqual(self.found(beside("Metal3", 11, 0.6, 12, narrow=11), "M3.f"), [])
        self.assertEqual(self.found(beside("Metal3", 11, 0.5, 9, narrow=11), "M3.f"), [])
        self.assertEqual(self.found(beside("Metal1", 9, 0.5, 12, narrow=9), "M1.f"), [])

    def test_topmetal2(self):
        self.assertEqual(len(self.found(beside("TopMetal2", 6, 4, 55, narrow=2), "TM2.bR")), 1)
        self.assertEqual(self.found(beside("TopMetal2", 6, 4, 45, narrow=2), "TM2.bR"), [])
        self.assertEqual(self.found(beside("TopMetal2", 4.9, 4, 55, narrow=2), "TM2.bR"), [])


class Input(Case):
    def test_missing_file_fails(self):
        self.assertEqual(run([os.path.join(self.folder.name, "none.gds")])[0], 1)

    def test_garbled_file_fails(self):
        path = os.path.join(self.folder.name, "garbled.gds")
        with open(path, "wb") as file:
            file.write(b"\x00\x06\x00\x02not a layout")
        self.assertEqual(run([path])[0], 1)

    def test_violation_fails_and_clean_passes(self):
        violation = clean_cell() + [("Metal2", 0, 30, 60, 30.5), ("Metal2", 0, 30.72, 3, 30.92)]
        status, output = run([write(self.folder.name, violation)] + TOP_PLATE)
        self.assertEqual(status, 1, output)
        self.assertIn("M2.e: 1 violations", output)
        status, output = run([write(self.folder.name, clean_cell())] + TOP_PLATE)
        self.assertEqual(status, 0, output)
        self.assertIn("layout rules: 0 violations", output)
        self.assertIn("11 rules run, 1 not applicable (TM2.bR), 0 could not run", output)

    def test_unknown_cell_and_bad_options_fail(self):
        path = write(self.folder.name, clean_cell())
        self.assertEqual(run([path, "hoylen_core"] + TOP_PLATE)[0], 1)
        self.assertEqual(run([path, "--absent", "Metal9", "not a layer"])[0], 1)
        self.assertEqual(run([path, "--absent", "TopMetal2", " "])[0], 1)
        self.assertEqual(run([path, "--absent", "TopMetal2"])[0], 2)
        self.assertEqual(run([path] + TOP_PLATE + TOP_PLATE)[0], 2)


class MissingLayers(Case):
    def test_empty_cell_fails(self):
        path = write(self.folder.name, [], name="hoylen_core")
        status, output = run([path, "hoylen_core"] + TOP_PLATE)
        self.assertEqual(status, 1, output)
        self.assertIn("LU.b: cannot run, Activ, pSD, NWell, Cont not drawn in hoylen_core", output)
        self.assertIn("M5.f: cannot run, Metal5 not drawn", output)
        self.assertIn("0 rules run, 1 not applicable (TM2.bR), 11 could not run", output)

    def test_cell_without_activ_fails(self):
        shapes = [shape for shape in clean_cell() if shape[0] != "Activ"]
        status, output = run([write(self.folder.name, shapes)] + TOP_PLATE)
        self.assertEqual(status, 1, output)
        self.assertIn("LU.b: cannot run, Activ not drawn in top", output)
        self.assertIn("10 rules run, 1 not applicable (TM2.bR), 1 could not run (LU.b)", output)

    def test_undeclared_topmetal2_fails(self):
        status, output = run([write(self.folder.name, clean_cell())])
        self.assertEqual(status, 1, output)
        self.assertIn("TM2.bR: cannot run, TopMetal2 not drawn in top", output)

    def test_declared_layer_that_is_drawn_fails(self):
        shapes = clean_cell() + [("TopMetal2", 0, 40, 5, 45)]
        status, output = run([write(self.folder.name, shapes)] + TOP_PLATE)
        self.assertEqual(status, 1, output)
        self.assertIn("TopMetal2 declared absent but drawn in top", output)

    def test_declared_well_runs_the_rule_with_a_note(self):
        shapes = [shape for shape in clean_cell() if shape[0] != "NWell"]
        status, output = run([write(self.folder.name, shapes), "--absent", "NWell", "nmos only"] + TOP_PLATE)
        self.assertEqual(status, 0, output)
        self.assertIn("LU.b: 0 violations, NWell is not drawn (nmos only)", output)

    def test_every_rule_declared_away_fails(self):
        absent = ["--absent", "Activ", "none"] + [word for n in range(1, 6) for word in ("--absent", f"Metal{n}", "none")]
        status, output = run([write(self.folder.name, [], name="hoylen_core"), "hoylen_core"] + absent + TOP_PLATE)
        self.assertEqual(status, 1, output)
        self.assertIn("0 rules run, 12 not applicable", output)
        self.assertIn("no rule ran", output)


class DrawnCore(unittest.TestCase):
    """The core as the kit's PCells draw it, whole and with Activ deleted."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.path = os.path.join(cls.folder.name, "hoylen_core.gds")
        try:
            cls.build = build_core(cls.path)
        except AssertionError as error:
            cls.build = error

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def core(self):
        if isinstance(self.build, AssertionError):
            self.fail(str(self.build))
        self.assertEqual(self.build.returncode, 0, self.build.stdout + self.build.stderr)
        return self.path

    def test_whole_core_passes(self):
        status, output = run([self.core(), "hoylen_core"] + TOP_PLATE)
        self.assertEqual(status, 0, output)
        self.assertIn("11 rules run, 1 not applicable (TM2.bR), 0 could not run", output)

    def test_core_without_activ_fails(self):
        layout = db.Layout()
        layout.read(self.core())
        index = layout.find_layer(*LAYER["Activ"])
        self.assertIsNotNone(index)
        layout.delete_layer(index)
        path = os.path.join(self.folder.name, "without_activ.gds")
        layout.write(path)

        status, output = run([path, "hoylen_core"] + TOP_PLATE)
        self.assertEqual(status, 1, output)
        self.assertIn("LU.b: cannot run, Activ not drawn in hoylen_core", output)


if __name__ == "__main__":
    unittest.main()
