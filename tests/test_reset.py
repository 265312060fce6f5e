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
        functional = reset.functional_models(self.text)
        self.assertNotIn("specify", functional)
        self.assertNotIn("$setuphold", functional)
        self.assertIn("module sg13g2_inv_1", functional)
        self.assertIn("not (Y, A);", functional)

    def test_flop_reads_its_own_pins(self):
        functional = reset.functional_models(self.text)
        self.assertNotIn("delayed_", functional)
        self.assertIn("ihp_dff_r (int_fwire_IQ, notifier, CLK, D, int_fwire_r, xcr_0);", functional)
        self.assertIn("not (int_fwire_r, RESET_B);", functional)

    def test_models_without_the_flop_fail(self):
        inverter_only = self.text[self.text.index("`celldefine\nmodule sg13g2_inv_1"):]
        with self.assertRaises(logic.BenchError):
            reset.functional_models(inverter_only)


class Netlist(unittest.TestCase):
    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.object(reset, "NETLIST", os.path.join(folder, "hoylen_sar.v")):
                with self.assertRaises(logic.BenchError):
                    reset.gate_netlist()

    def test_netlist_older_than_the_rtl_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "hoylen_sar.v")
            with open(netlist, "w") as stale:
                stale.write("module hoylen_sar; endmodule\n")
            old = time.time() - 10 * 365 * 86400
            os.utime(netlist, (old, old))
            with mock.patch.object(reset, "NETLIST", netlist):
                with self.assertRaises(logic.BenchError):
                    reset.gate_netlist()

    def test_fresh_netlist_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "hoylen_sar.v")
            with open(netlist, "w") as fresh:
                fresh.write("module hoylen_sar; endmodule\n")
            with mock.patch.object(reset, "NETLIST", netlist):
                self.assertEqual(reset.gate_netlist(), netlist)


if __name__ == "__main__":
    unittest.main()
