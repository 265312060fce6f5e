import os
import sys
import tempfile
import unittest

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))

import rules  # noqa: E402


def write(folder, shapes):
    """shapes: [(layer, x1, y1, x2, y2)] in um, in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, *corners in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    path = os.path.join(folder, "case.gds")
    layout.write(path)
    return path


def tie(x, y):
    return [(rules.ACTIV, x, y, x + 1, y + 1), (rules.PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (rules.CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def beside(metal, wide, space, run, narrow=0.2):
    """A wide line 60 um long and a narrow one beside it over run."""
    layer = rules.METALS[metal]
    return [(layer, 0, 0, 60, wide), (layer, 0, wide + space, run, wide + space + narrow)]


class Case(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def found(self, shapes):
        return rules.check(write(self.folder.name, shapes))


class LatchUp(Case):
    def test_strip_is_covered_to_twenty_um(self):
        found = self.found(tie(0, 0) + [(rules.ACTIV, 3, 0, 40, 1)])["LU.b"]
        self.assertEqual(len(found), 1)
        self.assertAlmostEqual(found[0].left, 21.0, delta=0.05)
        self.assertAlmostEqual(found[0].right, 40.0, delta=0.001)

    def test_near_shape_passes(self):
        self.assertEqual(self.found(tie(0, 0) + [(rules.ACTIV, 10, 10, 12, 12)])["LU.b"], [])

    def test_corner_is_measured_round(self):
        # 14.5 um in x and y is 20.5 um away, although each is under 20
        self.assertEqual(len(self.found(tie(0, 0) + [(rules.ACTIV, 15.5, 15.5, 16.5, 16.5)])["LU.b"]), 1)

    def test_well_and_uncontacted_tie(self):
        inside = [(rules.ACTIV, 50, 0, 52, 2), (rules.NWELL, 49, -1, 53, 3)]
        self.assertEqual(self.found(tie(0, 0) + inside)["LU.b"], [])
        bare = [(rules.ACTIV, 0, 0, 1, 1), (rules.PSD, -0.1, -0.1, 1.1, 1.1), (rules.ACTIV, 3, 0, 4, 1)]
        self.assertEqual(len(self.found(bare)["LU.b"]), 1)


class WideSpacing(Case):
    def test_metal1(self):
        self.assertEqual(len(self.found(beside("M1", 0.4, 0.2, 3))["M1.e"]), 1)
        self.assertEqual(self.found(beside("M1", 0.4, 0.22, 3))["M1.e"], [])
        self.assertEqual(self.found(beside("M1", 0.4, 0.2, 0.9))["M1.e"], [])
        self.assertEqual(self.found(beside("M1", 0.3, 0.2, 3))["M1.e"], [])

    def test_metal2_to_5(self):
        for metal in ("M2", "M3", "M4", "M5"):
            self.assertEqual(len(self.found(beside(metal, 0.5, 0.23, 3))[f"{metal}.e"]), 1, metal)
            self.assertEqual(self.found(beside(metal, 0.5, 0.24, 3))[f"{metal}.e"], [], metal)
            self.assertEqual(self.found(beside(metal, 0.39, 0.23, 3))[f"{metal}.e"], [], metal)

    def test_wide_and_long(self):
        self.assertEqual(len(self.found(beside("M3", 11, 0.5, 12, narrow=11))["M3.f"]), 1)
        self.assertEqual(self.found(beside("M3", 11, 0.6, 12, narrow=11))["M3.f"], [])
        self.assertEqual(self.found(beside("M3", 11, 0.5, 9, narrow=11))["M3.f"], [])
        self.assertEqual(self.found(beside("M1", 9, 0.5, 12, narrow=9))["M1.f"], [])

    def test_topmetal2(self):
        self.assertEqual(len(self.found(beside("TM2", 6, 4, 55, narrow=2))["TM2.bR"]), 1)
        self.assertEqual(self.found(beside("TM2", 6, 4, 45, narrow=2))["TM2.bR"], [])
        self.assertEqual(self.found(beside("TM2", 4.9, 4, 55, narrow=2))["TM2.bR"], [])


class Input(Case):
    def test_missing_file_fails(self):
        self.assertEqual(rules.main([os.path.join(self.folder.name, "none.gds")]), 1)

    def test_garbled_file_fails(self):
        path = os.path.join(self.folder.name, "garbled.gds")
        with open(path, "wb") as file:
            file.write(b"\x00\x06\x00\x02not a layout")
        self.assertEqual(rules.main([path]), 1)

    def test_violation_fails_and_clean_passes(self):
        self.assertEqual(rules.main([write(self.folder.name, beside("M2", 0.5, 0.22, 3))]), 1)
        self.assertEqual(rules.main([write(self.folder.name, beside("M2", 0.5, 0.3, 3))]), 0)


if __name__ == "__main__":
    unittest.main()
