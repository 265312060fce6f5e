import os
import sys
import tempfile
import time
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import logic  # noqa: E402
import reset  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


class FunctionalModels(unittest.TestCase):
    def setUp(self):
        with open(os.path.join(CASES, "cell_models.v")) as models:
            self.text = models.read()

    def test_specify_blocks_removed(self):
        functional = logic.functional_models(self.text)
        self.assertNotIn("specify", functional)
        self.assertNotIn("$setuphold", functional)
        self.assertIn("module sg13g2_inv_1", functional)
        self.assertIn("not (Y, A);", functional)

    def test_flop_reads_its_own_pins(self):
        functional = logic.functional_models(self.text)
        self.assertNotIn("delayed_", functional)
        self.assertIn("ihp_dff_r (int_fwire_IQ, notifier, CLK, D, int_fwire_r, xcr_0);", functional)
        self.assertIn("not (int_fwire_r, RESET_B);", functional)

    def test_models_without_the_flop_fail(self):
        inverter_only = self.text[self.text.index("`celldefine\nmodule sg13g2_inv_1"):]
        with self.assertRaises(logic.BenchError):
            logic.functional_models(inverter_only)


class Netlist(unittest.TestCase):
    def write_netlist(self, folder):
        netlist = os.path.join(folder, "hoylen_sar.v")
        with open(netlist, "w") as written:
            written.write("module hoylen_sar; endmodule\n")
        return netlist

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(logic.BenchError):
                logic.gate_netlist(os.path.join(folder, "hoylen_sar.v"))

    def test_netlist_older_than_the_rtl_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = self.write_netlist(folder)
            old = time.time() - 10 * 365 * 86400
            os.utime(netlist, (old, old))
            with self.assertRaises(logic.BenchError):
                logic.gate_netlist(netlist)

    def test_netlist_older_than_the_synthesis_script_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = self.write_netlist(folder)
            script = os.path.join(folder, "synth.ys")
            with open(script, "w") as written:
                written.write("\n")
            rtl = os.path.getmtime(logic.RTL)
            os.utime(netlist, (rtl + 1, rtl + 1))
            os.utime(script, (rtl + 2, rtl + 2))
            with mock.patch.object(logic, "SYNTH", script):
                with self.assertRaises(logic.BenchError):
                    logic.gate_netlist(netlist)
                os.utime(script, (rtl, rtl))
                self.assertEqual(logic.gate_netlist(netlist), netlist)

    def test_fresh_netlist_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = self.write_netlist(folder)
            self.assertEqual(logic.gate_netlist(netlist), netlist)

    def test_default_is_the_build_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            missing = os.path.join(folder, "hoylen_sar.v")
            with mock.patch.object(logic, "NETLIST", missing):
                with self.assertRaisesRegex(logic.BenchError, "no such file"):
                    logic.gate_netlist()

class Bench(unittest.TestCase):
    def test_run_without_the_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            missing = os.path.join(folder, "hoylen_sar.v")
            with mock.patch.object(logic, "NETLIST", missing), mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}):
                with self.assertRaisesRegex(logic.BenchError, "no such file"):
                    reset.main()


if __name__ == "__main__":
    unittest.main()
