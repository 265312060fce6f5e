import os
import subprocess
import sys
import tempfile
import unittest

from layout import merge_fingers

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

NETLIST = """* cell, extracted
.subckt cell vdd vss a y
X0 y a vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 vss a y vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X2 y a vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X3 y a vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X4 y vss cap_cmim l=5u w=5u
C0 y vss 1.5f
.ends
"""


def run(text):
    with tempfile.TemporaryDirectory() as folder:
        source, output = os.path.join(folder, "in.spice"), os.path.join(folder, "out.spice")
        with open(source, "w") as file:
            file.write(text)
        result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"), source, output],
                                capture_output=True, text=True)
        merged = open(output).read() if os.path.exists(output) else None
    return result.returncode, merged


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Xfinger"):
            found[(fields[5], fields[2], dict(field.split("=") for field in fields[6:])["l"])] = (
                fields[1:5], dict(field.split("=") for field in fields[6:]))
    return found


class Merge(unittest.TestCase):
    def test_parallel_fingers_in_either_orientation(self):
        status, text = run(NETLIST)
        self.assertEqual(status, 0)
        merged = devices(text)
        self.assertEqual(len(merged), 3)
        terminals, parameters = merged[("sg13_lv_nmos", "a", "0.13u")]
        self.assertEqual(terminals, ["y", "a", "vss", "vss"])
        self.assertAlmostEqual(float(parameters["w"]), 3e-6)
        self.assertEqual(parameters["ng"], "2")
        self.assertAlmostEqual(float(parameters["ad"]), 0.54e-12)
        self.assertAlmostEqual(float(parameters["as"]), 0.64e-12)
        self.assertAlmostEqual(float(parameters["ps"]), 4.68e-6)
        self.assertEqual(parameters["pre_layout"], "0")

    def test_other_length_and_type_stay_apart(self):
        merged = devices(run(NETLIST)[1])
        self.assertAlmostEqual(float(merged[("sg13_lv_nmos", "a", "0.5u")][1]["w"]), 1e-6)
        self.assertAlmostEqual(float(merged[("sg13_lv_pmos", "a", "0.13u")][1]["w"]), 2e-6)

    def test_capacitors_kept(self):
        text = run(NETLIST)[1]
        self.assertIn("X4 y vss cap_cmim l=5u w=5u", text)
        self.assertIn("C0 y vss 1.5f", text)

    def test_garbled_value_fails(self):
        self.assertEqual(run(NETLIST.replace("w=2u l=0.13u", "w=2q l=0.13u"))[0], 1)

    def test_missing_width_fails(self):
        self.assertEqual(run(NETLIST.replace(" w=1u l=0.5u", " l=0.5u"))[0], 1)

    def test_area_on_some_fingers_only_fails(self):
        self.assertEqual(run(NETLIST.replace("ad=0.2p pd=1.4u ", ""))[0], 1)

    def test_two_subcircuits_fail(self):
        self.assertEqual(run(NETLIST + NETLIST.replace("cell", "other"))[0], 1)

    def test_continuation_line_fails(self):
        self.assertEqual(run(NETLIST.replace(" pre_layout=0\nX2", "\n+ pre_layout=0\nX2"))[0], 1)

    def test_missing_file_fails(self):
        self.assertEqual(merge_fingers.main(["/nonexistent/in.spice", "/nonexistent/out.spice"]), 1)


if __name__ == "__main__":
    unittest.main()
