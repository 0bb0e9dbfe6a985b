import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import coupling  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "coupling_core.spice")


class CouplingTest(unittest.TestCase):
    def result(self):
        return coupling.differential_couplings(coupling.read_couplings(CASE, "core12"))

    def test_known_answer(self):
        result = self.result()
        # x1p: oap 0.1 fF against oan 0.04 + 0.02 fF
        self.assertAlmostEqual(result["x1p"][0], 0.04, places=9)
        self.assertEqual(result["x1p"][1:], ("oap", "oan"))
        # x1n: equal to both outputs, 0.2 fF to ga1n alone
        self.assertAlmostEqual(result["x1n"][0], 0.2, places=9)
        self.assertEqual(result["x1n"][1:], ("ga1p", "ga1n"))

    def test_other_subckt_ignored(self):
        couplings = coupling.read_couplings(CASE, "core12")
        self.assertAlmostEqual(coupling.coupling(couplings, "oap", "x1p"), 1e-16)

    def test_worst_in_both_orders(self):
        for first, second in ((3e-16, 1e-16), (1e-16, 3e-16)):
            couplings = {("oap", "x1p"): first, ("oan", "x1p"): second, ("oap", "x1n"): 1e-16}
            result = coupling.differential_couplings(couplings)
            self.assertAlmostEqual(result["x1p"][0], 0.2, places=9)

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_missing_file_fails(self):
        self.assertEqual(coupling.main(["--netlist", "/nonexistent/core12.spice"]), 1)

    def test_missing_subckt_fails(self):
        path = self.write(".subckt other a b\nC0 a b 1f\n.ends\n")
        with self.assertRaises(coupling.NetlistError):
            coupling.read_couplings(path, "core12")

    def test_garbled_value_fails(self):
        path = self.write(".subckt core12 x1p x1n oap\nC0 x1p oap lots\n.ends\n")
        with self.assertRaises(coupling.NetlistError):
            coupling.read_couplings(path, "core12")

    def test_summing_node_absent_fails(self):
        path = self.write(".subckt core12 x1p oap\nC0 x1p oap 1f\n.ends\n")
        with self.assertRaises(coupling.NetlistError):
            coupling.differential_couplings(coupling.read_couplings(path, "core12"))


if __name__ == "__main__":
    unittest.main()
