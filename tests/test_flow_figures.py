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
        # 2 drc + 1 antenna net + 1 flow max cap + 3 slow fanout + 1 fast slew
        violations, corners, summary = figures.figures(CASE)
        self.assertEqual(violations, 8)
        self.assertEqual(corners["slow"]["setup_slack_ns"], 0.25)
        self.assertEqual(corners["fast"]["hold_slack_ns"], -0.0625)
        self.assertIn("2 routing DRC", summary)
        self.assertIn("3 slow max fanout violations", summary)

    def test_printed_figures(self):
        lines = run_main(CASE)
        self.assertEqual(lines[-3:], ["violations = 8", "slack_slow_ns = 0.2500", "slack_fast_ns = -0.0625"])


class Refused(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.work = os.path.join(self.folder, "work")
        shutil.copytree(CASE, self.work)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def assertFails(self):
        with self.assertRaises(SystemExit) as caught:
            run_main(self.work)
        self.assertNotIn(caught.exception.code, (0, None))

    def edit_log(self, corner, old, new):
        path = os.path.join(self.work, f"sta_{corner}.log")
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

    def test_garbled_metrics(self):
        with open(os.path.join(self.work, figures.LOGS, "6_report.json"), "w") as handle:
            handle.write('{"finish__timing__drv__max_slew": 0,')
        self.assertFails()


if __name__ == "__main__":
    unittest.main()
