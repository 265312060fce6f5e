import contextlib
import io
import os
import tempfile
import unittest

from model import trim, wake_record
from tests.test_levels import linear, write_levels


def write_sample(folder, corner, number, start_mv, step_mv, code, residual_uv=2.0):
    path = os.path.join(folder, "spec", "levels", f"{corner}_sample_{number}")
    os.makedirs(path)
    values = linear(start_mv, step_mv)
    write_levels(path, values)
    predicted = trim.search(lambda trial: values[trial] - step_mv / 2)
    error = values[code] + residual_uv / 1e3
    with open(os.path.join(path, "post.log"), "w") as log:
        for name, value in (("code", code), ("predicted_code", predicted), ("code_difference", code - predicted),
                            ("error_mv", error), ("level_mv", values[code]), ("predicted_mv", values[predicted]),
                            ("residual_uv", residual_uv), ("step_mv", step_mv)):
            log.write(f"{name} = {value}\n")
    return predicted


class Record(unittest.TestCase):
    def run_main(self, folder, count):
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            status = wake_record.main([folder, "ff_hot", str(count), "200"])
        return status, output.getvalue()

    def test_agreeing_samples(self):
        with tempfile.TemporaryDirectory() as folder:
            for number, start in enumerate((1.05, -2.3, 0.4), start=1):
                predicted = trim.search(lambda trial: start + 0.45 * (trial - trim.MID) - 0.225)
                write_sample(folder, "ff_hot", number, start, 0.45, predicted, residual_uv=2.0 * number)
            status, output = self.run_main(folder, 3)
            self.assertEqual(status, 0)
            self.assertIn("codes that differ = 0 of 3", output)
            self.assertIn("residual = 4.0 uV mean, 2.0 uV sigma", output)
            self.assertIn("landing sigma matching the differing codes = 0 uV", output)

    def test_differing_code_needs_a_landing_error(self):
        with tempfile.TemporaryDirectory() as folder:
            for number, start in enumerate((1.05, -2.3, 0.4, 0.9), start=1):
                predicted = trim.search(lambda trial: start + 0.45 * (trial - trim.MID) - 0.225)
                write_sample(folder, "ff_hot", number, start, 0.45, predicted + (1 if number == 2 else 0))
            status, output = self.run_main(folder, 4)
            self.assertEqual(status, 0)
            self.assertIn("codes that differ = 1 of 4 (samples [2])", output)
            self.assertNotIn("landing sigma matching the differing codes = 0 uV", output)

    def test_missing_sample_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_sample(folder, "ff_hot", 1, 1.05, 0.45, 30)
            self.assertEqual(self.run_main(folder, 2)[0], 1)

    def test_extra_sample_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for number in (1, 2, 3):
                write_sample(folder, "ff_hot", number, 1.05, 0.45, 30)
            self.assertEqual(self.run_main(folder, 2)[0], 1)

    def test_garbled_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_sample(folder, "ff_hot", 1, 1.05, 0.45, 30)
            write_sample(folder, "ff_hot", 2, 1.05, 0.45, 30)
            log = os.path.join(folder, "spec", "levels", "ff_hot_sample_2", "post.log")
            with open(log, "a") as file:
                file.write("code = 31\n")
            self.assertEqual(self.run_main(folder, 2)[0], 1)


if __name__ == "__main__":
    unittest.main()
