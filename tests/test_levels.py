import math
import os
import tempfile
import unittest

from benches import levels, measure
from model import trim


def linear(start_mv, step_mv):
    return [start_mv + step_mv * (code - trim.MID) for code in range(trim.CODES)]


def write_levels(folder, values, railed_at=None):
    """A stepped run: each code held 0.5 us from 6 us on, settling with a 50 ns time constant."""
    with open(os.path.join(folder, "levels.txt"), "w") as table:
        table.write("time v(vout) v(vref)\n")
        step = 10e-9
        for k in range(int(38e-6 / step) + 1):
            time = k * step
            code = min(trim.CODES - 1, max(0, int((time - 6e-6) / 0.5e-6 + 1e-9)))
            held = time - 6e-6 - code * 0.5e-6
            previous = values[code - 1] if code > 0 and held >= 0 else values[code]
            error = values[code] + (previous - values[code]) * math.exp(-max(held, 0.0) / 50e-9)
            if railed_at is not None and code == railed_at:
                error = -300.0
            table.write(f"{time} {0.3 + error * 1e-3} 0.3\n")


class Compare(unittest.TestCase):
    def test_nearest_code_and_residual(self):
        # 1.05 mV at code 32 with 0.4 mV steps: code 30 leaves +0.25 mV and code 29
        # -0.15 mV, so the search ends on 29
        values = linear(1.05, 0.4)
        figures = levels.compare({"code": 29, "error_mv": -0.17, "offset_mv": 0.17}, values)
        self.assertEqual(figures["predicted_code"], 29)
        self.assertEqual(figures["code_difference"], 0)
        self.assertAlmostEqual(figures["level_mv"], -0.15, places=9)
        self.assertAlmostEqual(figures["residual_uv"], -20.0, places=6)
        self.assertAlmostEqual(figures["step_mv"], 0.4, places=9)

    def test_difference_in_both_directions(self):
        values = linear(1.05, 0.4)
        above = levels.compare({"code": 30, "error_mv": 0.25, "offset_mv": 0.25}, values)
        below = levels.compare({"code": 27, "error_mv": -0.95, "offset_mv": 0.95}, values)
        self.assertEqual(above["code_difference"], 1)
        self.assertEqual(below["code_difference"], -2)
        self.assertAlmostEqual(above["predicted_mv"], -0.15, places=9)

    def test_falling_levels_fail(self):
        with self.assertRaises(measure.MeasureError):
            levels.compare({"code": 32, "error_mv": 0.0, "offset_mv": 0.0}, linear(1.0, -0.4))


class ReadLevels(unittest.TestCase):
    def test_table(self):
        with tempfile.TemporaryDirectory() as folder:
            values = linear(0.5, 0.3)
            write_levels(folder, values)
            found = levels.read_levels(folder)
            self.assertAlmostEqual(found[40], 0.5 + 8 * 0.3, delta=1e-3)
            self.assertAlmostEqual(found[0], values[0], delta=1e-3)
            self.assertAlmostEqual(found[63], values[63], delta=1e-3)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                levels.read_levels(folder)

    def test_short_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "levels.txt"), "w") as table:
                table.write("time v(vout) v(vref)\n0 0.3 0.3\n5e-6 0.3 0.3\n10e-6 0.3 0.3\n")
            with self.assertRaises(measure.MeasureError):
                levels.read_levels(folder)

    def test_railed_level_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_levels(folder, linear(0.5, 0.3), railed_at=10)
            with self.assertRaises(measure.MeasureError):
                levels.read_levels(folder)


if __name__ == "__main__":
    unittest.main()
