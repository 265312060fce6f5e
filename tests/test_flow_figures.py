import contextlib
import io
import json
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

import figures  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "flow")


def run_main(work):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        figures.main(work)
    return output.getvalue().splitlines()


class KnownAnswer(unittest.TestCase):
    def test_case(self):
        # 2 drc + 1 antenna net + 1 flow max cap + 3 slow fanout + 1 fast slew + 2 routed logic
        violations, corners, summary = figures.figures(CASE)
        self.assertEqual(violations, 10)
        self.assertEqual(corners["slow"]["setup_slack_ns"], 0.25)
        self.assertEqual(corners["fast"]["hold_slack_ns"], -0.0625)
        self.assertIn("2 routing DRC", summary)
        self.assertIn("3 slow max fanout violations", summary)
        self.assertIn("2 routed netlist logic bench failures", summary)

    def test_printed_figures(self):
        lines = run_main(CASE)
        self.assertEqual(lines[-3:], ["violations = 10", "slack_slow_ns = 0.2500", "slack_fast_ns = -0.0625"])


class Copied(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.work = os.path.join(self.folder, "work")
        shutil.copytree(CASE, self.work)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def edit_log(self, corner, old, new):
        path = os.path.join(self.work, f"sta_{corner}.log")
        with open(path) as handle:
            text = handle.read()
        self.assertIn(old, text)
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))

    def edit_logic(self, old, new):
        path = os.path.join(self.work, figures.LOGIC)
        with open(path) as handle:
            text = handle.read()
        self.assertIn(old, text)
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))

    def edit_metrics(self, name, edit):
        path = os.path.join(self.work, figures.LOGS, name)
        with open(path) as handle:
            data = json.load(handle)
        edit(data)
        with open(path, "w") as handle:
            json.dump(data, handle)


class Refused(Copied):
    def assertFails(self):
        with self.assertRaises(SystemExit) as caught:
            run_main(self.work)
        self.assertNotIn(caught.exception.code, (0, None))

    def test_garbled_number(self):
        shutil.copy(os.path.join(CASE, "sta_garbled.log"), os.path.join(self.work, "sta_fast.log"))
        self.assertFails()

    def test_missing_log(self):
        os.remove(os.path.join(self.work, "sta_fast.log"))
        self.assertFails()

    def test_missing_figure(self):
        self.edit_log("slow", "hold_slack_ns 0.5000\n", "")
        self.assertFails()

    def test_figure_twice(self):
        self.edit_log("slow", "hold_slack_ns 0.5000\n", "hold_slack_ns 0.5000\nhold_slack_ns 0.4000\n")
        self.assertFails()

    def test_no_path_timed(self):
        self.edit_log("fast", "setup_slack_ns 99.5508", "setup_slack_ns 1000000000000000019884624838656.0000")
        self.assertFails()

    def test_unannotated_driver(self):
        self.edit_log("slow", "unannotated_drivers 0", "unannotated_drivers 1")
        self.assertFails()

    def test_unconstrained(self):
        self.edit_log("fast", "setup_warnings 0", "setup_warnings 2")
        self.assertFails()

    def test_missing_metric(self):
        self.edit_metrics("5_2_route.json", lambda data: data.pop("detailedroute__route__drc_errors"))
        self.assertFails()

    def test_negative_metric(self):
        self.edit_metrics("6_report.json", lambda data: data.update({"finish__timing__drv__max_slew": -1}))
        self.assertFails()

    def test_missing_logic_log(self):
        os.remove(os.path.join(self.work, figures.LOGIC))
        self.assertFails()

    def test_logic_count_missing(self):
        self.edit_logic("\nfailures = 2\n", "\n")
        self.assertFails()

    def test_logic_count_twice(self):
        self.edit_logic("failures = 2\n", "failures = 2\nfailures = 0\n")
        self.assertFails()

    def test_logic_count_garbled(self):
        self.edit_logic("failures = 2\n", "failures = 2x\n")
        self.assertFails()

    def test_logic_count_empty(self):
        self.edit_logic("failures = 2\n", "failures =\n")
        self.assertFails()

    def test_garbled_metrics(self):
        with open(os.path.join(self.work, figures.LOGS, "6_report.json"), "w") as handle:
            handle.write('{"finish__timing__drv__max_slew": 0,')
        self.assertFails()


class RoutedLogic(Copied):
    def test_logic_failures_alone_are_violations(self):
        # every other part of the case zeroed, so the routed logic failures alone are left
        for corner in figures.CORNERS:
            for name in figures.COUNTS:
                path = os.path.join(self.work, f"sta_{corner}.log")
                with open(path) as handle:
                    lines = [f"{name} 0" if line.split()[:1] == [name] else line.rstrip("\n")
                             for line in handle]
                with open(path, "w") as handle:
                    handle.write("\n".join(lines) + "\n")
        for metric in ("5_2_route.json", "6_report.json"):
            self.edit_metrics(metric, lambda data: data.update({key: 0 for key in data}))
        self.assertEqual(run_main(self.work)[-3], "violations = 2")
        self.edit_logic("failures = 2\n", "failures = 0\n")
        self.assertEqual(run_main(self.work)[-3], "violations = 0")


if __name__ == "__main__":
    unittest.main()
