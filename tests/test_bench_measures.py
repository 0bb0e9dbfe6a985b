import os
import re
import subprocess
import unittest

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
NGSPICE = os.environ.get("NGSPICE", "ngspice")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def run(deck):
    """Runs a deck from tests/cases and returns the figures that it echoes."""
    result = subprocess.run([NGSPICE, "-b", deck], cwd=CASES, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


class PowerUp(unittest.TestCase):
    # Each node holds its value only at the instant where it must be read, so a
    # wrong edge, a swapped reference or a flipped sign reads a far value.
    def test_known_distances_largest_first(self):
        figures = run("power_up_outputs.sp")
        expected = {"ota_a_outp_mv": 7, "ota_a_outn_mv": -3, "stage1_sump_mv": 1,
                    "stage1_sumn_mv": -2, "stage2_sump_mv": 0.5, "stage2_sumn_mv": -4}
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name], value, delta=1e-3, msg=name)
        self.assertAlmostEqual(figures["distance_mv"], 7, delta=1e-3)

    def test_known_distances_largest_last_and_negative(self):
        figures = run("power_up_sums.sp")
        self.assertAlmostEqual(figures["stage1_sump_mv"], 5, delta=1e-3)
        self.assertAlmostEqual(figures["stage2_sumn_mv"], -9, delta=1e-3)
        self.assertAlmostEqual(figures["distance_mv"], 9, delta=1e-3)

    def test_run_short_of_the_edge_prints_no_figure(self):
        self.assertNotIn("distance_mv", run("power_up_short.sp"))

    def test_missing_summing_nodes_print_no_figure(self):
        figures = run("power_up_no_core.sp")
        self.assertIn("ota_a_outp_mv", figures)
        self.assertNotIn("distance_mv", figures)


class CalibrationRange(unittest.TestCase):
    def test_least_margin_at_minus_level(self):
        figures = run("calibration_range_minus.sp")
        self.assertAlmostEqual(figures["stage3_input_mv_4"], 352, delta=1e-3)
        self.assertAlmostEqual(figures["stage3_input_mv_9"], -329, delta=1e-3)
        self.assertAlmostEqual(figures["inside_mv"], 48, delta=1e-3)

    def test_least_margin_at_plus_level(self):
        figures = run("calibration_range_plus.sp")
        self.assertAlmostEqual(figures["stage3_input_mv_3"], 330, delta=1e-3)
        self.assertAlmostEqual(figures["inside_mv"], 48, delta=1e-3)

    def test_sample_beyond_vref_is_negative(self):
        self.assertAlmostEqual(run("calibration_range_outside.sp")["inside_mv"], -5, delta=1e-3)

    def test_run_short_of_the_last_sample_prints_no_figure(self):
        figures = run("calibration_range_short.sp")
        self.assertIn("stage3_input_mv_8", figures)
        self.assertNotIn("inside_mv", figures)


if __name__ == "__main__":
    unittest.main()
