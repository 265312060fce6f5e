import math
import os
import struct
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import logic  # noqa: E402
from model import trim  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as case:
        return case.read()


class ModelCases(unittest.TestCase):
    def test_known_codes(self):
        # +3 mV at 0.375 mV a step is nulled eight codes below 32, -3 mV eight above
        self.assertEqual(logic.expected_code(3.0, 0.375), 24)
        self.assertEqual(logic.expected_code(-3.0, 0.375), 40)
        self.assertEqual(logic.expected_code(3.0, 0.75), 28)

    def test_threshold_tie_keeps_the_bit(self):
        start = logic.threshold_start(32, 0.375)
        self.assertEqual(start, 0.1875)
        self.assertEqual(logic.expected_code(start, 0.375), 32)
        self.assertEqual(logic.expected_code(math.nextafter(start, math.inf), 0.375), 31)

    def test_threshold_trials(self):
        self.assertEqual(logic.threshold_trials(5), [32])
        self.assertEqual(logic.threshold_trials(4), [16, 48])
        self.assertEqual(logic.threshold_trials(2), [4, 12, 20, 28, 36, 44, 52, 60])

    def test_thresholds_sit_on_the_trip_point(self):
        for step_mv in logic.STEPS_MV:
            for bit in logic.COARSE_BITS:
                for trial in logic.threshold_trials(bit):
                    error = trim.search_error(logic.threshold_start(trial, step_mv), trial, step_mv)
                    if step_mv == 0.375:
                        self.assertEqual(error, 0.0)
                    else:
                        self.assertLess(abs(error), 1e-12)

    def test_offsets_reach_every_code_and_beyond_both_ends(self):
        for step_mv in logic.STEPS_MV:
            starts = [start for _, start in logic.start_offsets(step_mv)]
            codes = {logic.expected_code(start, step_mv) for start in starts}
            self.assertEqual(codes, set(range(trim.CODES)))
            self.assertGreater(max(starts), trim.trim_range(step_mv))
            self.assertLess(min(starts), -trim.trim_range(step_mv))
            self.assertEqual(len(starts), trim.CODES + 15 + 6)

    def test_model_cases_alternate_reset_and_retrim(self):
        cases = logic.model_cases()
        self.assertEqual(len(cases), 3 * (trim.CODES + 15 + 6))
        self.assertEqual([case.reset for case in cases[:4]], [True, False, True, False])
        for case in cases:
            self.assertGreaterEqual(case.en_delay_ns, 0.1 * logic.PERIOD_NS)
            self.assertLessEqual(case.en_delay_ns, 0.9 * logic.PERIOD_NS)

    def test_short_en_cases(self):
        period = logic.PERIOD_NS
        cases = {case.label: case for case in logic.sequence_cases()}
        for label, case in cases.items():
            end = case.en_delay_ns + case.en_width_ns
            if label.startswith("short_one_edge"):
                self.assertTrue(period < end < 2 * period, label)
            elif label.startswith("short_two_edges"):
                self.assertTrue(2 * period < end < 3 * period, label)
                self.assertLess(case.en_width_ns, 2 * period)
            elif case.kind == "no_edge":
                self.assertLess(end, period)
        self.assertEqual(sum(case.kind == "pd_abort" for case in cases.values()), 2)
        self.assertEqual(sum(case.kind == "pd_restart" for case in cases.values()), 1)

    def test_double_bits(self):
        self.assertEqual(logic.double_bits(0.375), "3fd8000000000000")
        self.assertEqual(logic.double_bits(-2.0), "c000000000000000")

    def test_restart_cases(self):
        period = logic.PERIOD_NS
        cases = [case for case in logic.sequence_cases() if case.kind == "restart"]
        self.assertEqual([case.label for case in cases][:2], ["restart_at_edge_4", "restart_at_edge_10"])
        for case, edge in zip(cases, logic.RESTART_EDGES):
            # the second rise comes in the period before that edge, and en is low at edge 2
            second = case.en_delay_ns + case.again_ns
            self.assertTrue((edge + 0.5) * period < second < (edge + 1) * period, case.label)
            self.assertLess(case.en_delay_ns + case.en_width_ns, 3 * period)
            other = logic.expected_code(-case.start_mv, case.step_mv)
            self.assertNotEqual(case.expected, other)

    def test_case_line_round_trip(self):
        case = logic.Case("grid_3_step0.32", "search", True, -0.1 * 3, 0.32, 29, 100.0, 0.0, 0.0, 0.0)
        fields = logic.case_line(case).split()
        self.assertEqual(len(fields), 12)
        self.assertEqual(fields[2], "1")
        self.assertEqual(struct.unpack(">d", bytes.fromhex(fields[3]))[0], -0.1 * 3)
        self.assertEqual(fields[5], "29")
        self.assertEqual(fields[11], "0")
        self.assertEqual(logic.case_line(case._replace(ab=1)).split()[11], "1")

    def test_labels_fit_the_bench(self):
        labels = [case.label for case in logic.build_cases()]
        self.assertEqual(len(labels), len(set(labels)))
        for label in labels:
            self.assertRegex(label, r"^\S{1,40}$")


class ClassAbCases(unittest.TestCase):
    def test_ab_changes_only_under_pd(self):
        level = 0
        for case in logic.build_cases():
            if case.ab != level:
                self.assertTrue(case.reset or case.kind in ("pd_abort", "pd_restart"), case.label)
                level = case.ab
        self.assertEqual(level, 0)

    def test_class_a_cases_come_first_and_are_kept(self):
        cases = logic.build_cases()
        count = len(logic.model_cases()) + len(logic.sequence_cases())
        self.assertEqual(count, 277)
        self.assertTrue(all(case.ab == 0 for case in cases[:count]))
        self.assertEqual(cases[:count], logic.model_cases() + logic.sequence_cases())

    def test_searches_reach_every_code(self):
        cases = [case for case in logic.class_ab_cases() if case.ab and case.kind == "search"]
        self.assertTrue({case.expected for case in cases} >= set(range(trim.CODES)))
        self.assertTrue(any(case.reset for case in cases))
        self.assertTrue(any(not case.reset for case in cases))

    def test_restarts_around_the_done_edge(self):
        # rdy rises at edge 18 in class AB, and a restart at edge n takes over the step at n + 2
        restarts = [case for case in logic.class_ab_cases() if case.kind == "restart"]
        self.assertEqual([case.label for case in restarts],
                         [f"ab_restart_at_edge_{edge}" for edge in logic.AB_RESTART_EDGES])
        self.assertTrue(all(case.ab == 1 for case in restarts))
        self.assertIn(16, logic.AB_RESTART_EDGES)
        self.assertTrue(min(logic.AB_RESTART_EDGES) < 16 and max(logic.AB_RESTART_EDGES) > 18)

    def test_mode_switches(self):
        cases = logic.class_ab_cases()
        self.assertEqual((cases[0].kind, cases[0].ab), ("pd_restart", 1))
        self.assertEqual((cases[-1].kind, cases[-1].reset, cases[-1].ab), ("search", True, 0))


class Summary(unittest.TestCase):
    def test_failure_count(self):
        self.assertEqual(logic.parse_summary(read_case("logic_failures.log"), 270), 3)

    def test_missing_count_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.parse_summary(read_case("logic_no_count.log"), 270)

    def test_garbled_count_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.parse_summary(read_case("logic_garbled_count.log"), 270)

    def test_short_run_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.parse_summary(read_case("logic_short_run.log"), 270)

    def test_repeated_count_fails(self):
        text = read_case("logic_failures.log") + "failures = 0\n"
        with self.assertRaises(logic.BenchError):
            logic.parse_summary(text, 270)

    def test_empty_output_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.parse_summary("", 270)


class Tools(unittest.TestCase):
    def test_missing_tool_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(logic.BenchError):
                logic.run_tool(["hoylen-no-such-tool"], os.path.join(folder, "tool.log"))

    def test_failing_tool_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(logic.BenchError):
                logic.run_tool([sys.executable, "-c", "raise SystemExit(3)"],
                               os.path.join(folder, "tool.log"))

    def test_output_is_kept(self):
        with tempfile.TemporaryDirectory() as folder:
            log = os.path.join(folder, "tool.log")
            output = logic.run_tool([sys.executable, "-c", "print('failures = 0')"], log)
            self.assertEqual(output, "failures = 0\n")
            with open(log) as kept:
                self.assertIn("failures = 0", kept.read())


if __name__ == "__main__":
    unittest.main()
