import importlib.util
import os
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("plots", os.path.join(ROOT, "doc", "plots.py"))
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


class ReadCodesTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_known_table(self):
        codes, errors = plots.read_codes(os.path.join(ROOT, "tests", "cases", "dac_codes_uniform.txt"))
        self.assertEqual(codes, list(range(64)))
        self.assertAlmostEqual(errors[33] - errors[32], 0.375, places=6)

    def test_garbled_tables_fail(self):
        good = "code error_mv\n" + "".join(f"{code} {0.375 * (code - 32):.6f}\n" for code in range(64))
        for text in (good.replace("code error_mv", "code error"), good.replace("\n7 ", "\n8 ", 1),
                     good.replace("-11.625000", "nan?"), good.replace("-11.625000", "nan"), "code error_mv\n0 1.0\n", ""):
            with self.assertRaises(plots.PlotError):
                plots.read_codes(self.write(text))

    def test_missing_table_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_codes("/nonexistent/dac_codes.txt")
        with self.assertRaises(plots.PlotError):
            plots.run_time("/nonexistent/ac.txt")


class UnwrapTest(unittest.TestCase):
    def test_wrap_both_ways(self):
        self.assertEqual(plots.unwrap([-170.0, 170.0, 150.0]), [-170.0, -190.0, -210.0])
        self.assertEqual(plots.unwrap([170.0, -170.0]), [170.0, 190.0])


if __name__ == "__main__":
    unittest.main()
