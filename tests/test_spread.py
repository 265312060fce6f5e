import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import spread  # noqa: E402


def write_log(folder, corner, number, text):
    path = os.path.join(folder, f"{corner}_sample_{number}")
    os.makedirs(path)
    with open(os.path.join(path, "run.log"), "w") as log:
        log.write(text)


def figures(step, range_, offset):
    return f"Note: noise\nstep_mv = {step}\nrange_mv = {range_}\noffset32_mv = {offset}\nNote: done\n"


class Statistics(unittest.TestCase):
    def test_known_spread(self):
        # starts at -1, 1 and 3 mV: mean 1, sigma 2, reach 1 + 9 = 10
        samples = [
            {"step_mv": 0.4, "range_mv": 12.0, "offset32_mv": -0.8},
            {"step_mv": 0.4, "range_mv": 11.0, "offset32_mv": 1.2},
            {"step_mv": 0.4, "range_mv": 13.0, "offset32_mv": 3.2},
        ]
        result = spread.spread(samples)
        self.assertEqual(result["samples"], 3)
        self.assertAlmostEqual(result["offset32_mean_mv"], 1.2)
        self.assertAlmostEqual(result["offset32_sigma_mv"], 2.0)
        self.assertAlmostEqual(result["start_mean_mv"], 1.0)
        self.assertAlmostEqual(result["start_sigma_mv"], 2.0)
        self.assertAlmostEqual(result["reach_mv"], 10.0)
        self.assertAlmostEqual(result["range_min_mv"], 11.0)
        self.assertAlmostEqual(result["sigma_allowed_mv"], 10.0 / 4.5)
        self.assertEqual(result["covered"], 1)

    def test_negative_mean_counts_by_its_size(self):
        samples = [
            {"step_mv": 0.4, "range_mv": 10.0, "offset32_mv": -4.8},
            {"step_mv": 0.4, "range_mv": 10.0, "offset32_mv": -0.8},
        ]
        result = spread.spread(samples)
        self.assertAlmostEqual(result["start_mean_mv"], -3.0)
        self.assertAlmostEqual(result["reach_mv"], 3.0 + 4.5 * math.sqrt(8))
        self.assertEqual(result["covered"], 0)

    def test_smallest_range_in_either_order(self):
        low = {"step_mv": 0.3, "range_mv": 9.5, "offset32_mv": 0.1}
        high = {"step_mv": 0.3, "range_mv": 10.5, "offset32_mv": 0.2}
        self.assertEqual(spread.spread([low, high])["range_min_mv"], 9.5)
        self.assertEqual(spread.spread([high, low])["range_min_mv"], 9.5)

    def test_one_sample_fails(self):
        with self.assertRaises(spread.SpreadError):
            spread.spread([{"step_mv": 0.3, "range_mv": 9.5, "offset32_mv": 0.1}])


class Logs(unittest.TestCase):
    def test_reads_every_sample(self):
        with tempfile.TemporaryDirectory() as folder:
            write_log(folder, "ss_cold", 1, figures(0.3, 9.6, 1.0))
            write_log(folder, "ss_cold", 2, figures(0.32, 10.2, -2.0))
            self.assertEqual(spread.main([folder, "ss_cold", "2"]), 0)

    def test_missing_sample_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_log(folder, "ss_cold", 1, figures(0.3, 9.6, 1.0))
            write_log(folder, "ss_cold", 3, figures(0.3, 9.6, 1.0))
            self.assertEqual(spread.main([folder, "ss_cold", "3"]), 1)

    def test_extra_sample_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for number in (1, 2, 3):
                write_log(folder, "ss_cold", number, figures(0.3, 9.6, number))
            self.assertEqual(spread.main([folder, "ss_cold", "2"]), 1)

    def test_run_without_figures_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_log(folder, "ss_cold", 1, "no figures: vout is more than 50 mV from vref at 3 of the three codes\n")
            with self.assertRaises(spread.SpreadError):
                spread.read_figures(os.path.join(folder, "ss_cold_sample_1", "run.log"))

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_log(folder, "ss_cold", 1, figures(0.3, "9.6.1", 1.0))
            with self.assertRaises(spread.SpreadError):
                spread.read_figures(os.path.join(folder, "ss_cold_sample_1", "run.log"))

    def test_figure_printed_twice_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_log(folder, "ss_cold", 1, figures(0.3, 9.6, 1.0) + "offset32_mv = 2.0\n")
            with self.assertRaises(spread.SpreadError):
                spread.read_figures(os.path.join(folder, "ss_cold_sample_1", "run.log"))


if __name__ == "__main__":
    unittest.main()
