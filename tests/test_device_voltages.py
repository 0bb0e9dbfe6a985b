import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import device_voltages as voltages

CASES = os.path.join(ROOT, "tests", "cases")
NGSPICE = os.environ.get("NGSPICE", "ngspice")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

LISTING = """\
\tdevices

     1 : devices
   212 : n.xm1.nsg13_lv_nmos nd ng 0 0 xm1:sg13g2_lv_nmos_psp w=    1.0e-06     l=    1.3e-07
   181 : .model x1.xm2:sg13g2_lv_pmos_psp psp103va type=-1 level=103.60
   341 : n.x1.xm2.nsg13_lv_pmos nd ng x1.s x1.s x1.xm2:sg13g2_lv_pmos_psp w=    1.0e-06
   583 : vd nd 0 pwl(0 0 1n 1.1 2n 0.2 6n 0.2)
   584 : n.xh.nsg13_hv_nmos nd ng 0 0 xh:sg13g2_hv_nmos_psp w=    1.0e-06
"""


def run_case(deck):
    """Runs a case deck under the kit in a folder of its own; returns the report's figures."""
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
        with open(os.path.join(CASES, deck)) as source, open(os.path.join(folder, deck), "w") as target:
            target.write(source.read().replace("$ROOT", os.path.abspath(ROOT)))
        environment = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
        result = subprocess.run([NGSPICE, "-b", deck], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=300)
        log = os.path.join(folder, "run.log")
        with open(log, "w") as handle:
            handle.write(result.stdout)
        return voltages.read_log(log)


class Listing(unittest.TestCase):
    def test_kit_lv_devices_with_their_nodes(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "listing")
            with open(path, "w") as handle:
                handle.write(LISTING)
            devices = voltages.read_devices(path)
        self.assertEqual(devices, [("xm1", "nd", "ng", "0"), ("x1.xm2", "nd", "ng", "x1.s")])

    def test_ground_is_zero_and_nodes_are_vectors(self):
        text = voltages.commands([("xm1", "nd", "ng", "0")])
        self.assertIn("let vgs = vecmax(abs(v(ng) - 0))", text)
        self.assertIn("let vgd = vecmax(abs(v(ng) - v(nd)))", text)
        self.assertIn("let vds = vecmax(abs(v(nd) - 0))", text)
        self.assertIn('echo "device_voltage_count 1"', text)

    def test_listing_without_a_kit_device_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "listing")
            with open(path, "w") as handle:
                handle.write(LISTING.replace("sg13g2_lv", "sg13g2_hv"))
            with self.assertRaises(voltages.VoltageError):
                voltages.read_devices(path)


class KnownRun(unittest.TestCase):
    # xm1 (d nd, g ng, s 0): VDS 1.1 V at 1 ns, VGS 0.7 V below ground at 3 ns,
    # VGD 0.9 V at 3 ns. x1.xm2 (s ns): VGS 1.4 V at 5 ns, VGD 0.9 V at 3 ns,
    # VDS 1.2 V at 5 ns. xm3 has every terminal on one node.
    def test_each_pair_of_each_device(self):
        measured = run_case("device_voltages_known.sp")
        self.assertEqual(set(measured), {"xm1", "x1.xm2", "xm3"})
        expected = {"xm1": (0.7, 0.9, 1.1), "x1.xm2": (1.4, 0.9, 1.2), "xm3": (0, 0, 0)}
        for name, values in expected.items():
            for got, want in zip(measured[name], values):
                self.assertAlmostEqual(got, want, delta=2e-3, msg=name)
        figures = voltages.evaluate(measured)
        self.assertAlmostEqual(figures["vgs_v"], 1.4, delta=2e-3)
        self.assertAlmostEqual(figures["vgd_v"], 0.9, delta=2e-3)
        self.assertAlmostEqual(figures["vds_v"], 1.2, delta=2e-3)
        self.assertAlmostEqual(figures["largest_v"], 1.4, delta=2e-3)


class Report(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.log")
            with open(path, "w") as handle:
                handle.write(text)
            return voltages.read_log(path)

    def test_worst_of_each_kind_in_either_order(self):
        lines = ["device_voltage a 1.2 0.4 0.9\n", "device_voltage b 0.3 1.5 1.1\n"]
        for order in (lines, lines[::-1]):
            measured = self.read("".join(order) + "device_voltage_count 2\n")
            figures = voltages.evaluate(measured)
            self.assertEqual(figures, {"vgs_v": 1.2, "vgd_v": 1.5, "vds_v": 1.1, "largest_v": 1.5})
            self.assertEqual(voltages.worst(measured, 1)[0][0], "b")

    def test_missing_count_fails(self):
        with self.assertRaises(voltages.VoltageError):
            self.read("device_voltage a 1.2 0.4 0.9\n")

    def test_fewer_devices_than_listed_fails(self):
        with self.assertRaises(voltages.VoltageError):
            self.read("device_voltage a 1.2 0.4 0.9\ndevice_voltage_count 2\n")

    def test_garbled_value_fails(self):
        with self.assertRaises(voltages.VoltageError):
            self.read("device_voltage a 1.2 nan? 0.9\ndevice_voltage_count 1\n")

    def test_device_given_twice_fails(self):
        with self.assertRaises(voltages.VoltageError):
            self.read("device_voltage a 1.2 0.4 0.9\ndevice_voltage a 1.2 0.4 0.9\ndevice_voltage_count 2\n")

    def test_missing_log_fails(self):
        self.assertEqual(voltages.main(["report", "/nonexistent/run.log"]), 1)


if __name__ == "__main__":
    unittest.main()
