import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import slice_compare as codes

QUARTER_COUNT_LSB = 512 / 441.5 / 4


def write(folder, name, lines):
    path = os.path.join(folder, name)
    with open(path, "w") as log:
        log.write("".join(lines))
    return path


class Compare(unittest.TestCase):
    def run_main(self, first_lines, second_lines):
        with tempfile.TemporaryDirectory() as folder:
            first = write(folder, "first.log", first_lines)
            second = write(folder, "second.log", second_lines)
            output, errors = io.StringIO(), io.StringIO()
            with redirect_stdout(output), redirect_stderr(errors):
                status = codes.main([first, second])
            return status, output.getvalue(), errors.getvalue()

    def test_quarter_count_in_lsb(self):
        # 441.5 quarter counts are 512 DOUT counts, which are 128 LSB of 10 bits
        self.assertAlmostEqual(441.5 * codes.LSB_PER_QUARTER_COUNT, 128.0, delta=1e-9)

    def test_equal_codes_pass(self):
        lines = ["code 0 5.050 -6\n", "code 1 55.050 250\n"]
        status, output, _ = self.run_main(lines, lines)
        self.assertEqual(status, 0)
        self.assertIn("largest_move_lsb = 0.000", output)
        self.assertIn("conversions = 2", output)

    def test_move_of_one_quarter_count_fails_in_both_orders(self):
        low = ["code 0 5.050 -6\n", "code 1 55.050 250\n"]
        high = ["code 0 5.050 -6\n", "code 1 55.050 251\n"]
        for first, second, sign in ((low, high, 1), (high, low, -1)):
            status, output, errors = self.run_main(first, second)
            self.assertEqual(status, 1)
            self.assertIn(f"largest_move_lsb = {QUARTER_COUNT_LSB:.3f}", output)
            self.assertIn(f"{sign * QUARTER_COUNT_LSB:9.3f}", output)
            self.assertIn("more than 0.25 LSB", errors)

    def test_largest_move_is_the_worst_of_all(self):
        rows = codes.compare({0: (5.05, 10), 1: (55.05, 20), 2: (105.05, 30)},
                             {0: (5.05, 12), 1: (55.05, 13), 2: (105.05, 30)})
        moves = [row[4] for row in rows]
        self.assertAlmostEqual(moves[0], 2 * QUARTER_COUNT_LSB, delta=1e-12)
        self.assertAlmostEqual(moves[1], -7 * QUARTER_COUNT_LSB, delta=1e-12)
        self.assertEqual(moves[2], 0.0)

    def test_different_conversions_fail(self):
        status, _, errors = self.run_main(["code 0 5.050 1\n", "code 1 55.050 2\n"], ["code 0 5.050 1\n"])
        self.assertEqual(status, 2)
        self.assertIn("differ in their conversions", errors)

    def test_garbled_line_fails(self):
        for bad in ("code 1 55.050\n", "code 1 55.050 x\n", "sample 1 55.050 3\n"):
            status, _, errors = self.run_main(["code 0 5.050 1\n", bad], ["code 0 5.050 1\n", "code 1 55.050 2\n"])
            self.assertEqual(status, 2)
            self.assertIn("unparsed line", errors)

    def test_repeated_conversion_fails(self):
        status, _, errors = self.run_main(["code 0 5.050 1\n", "code 0 5.050 1\n"], ["code 0 5.050 1\n"])
        self.assertEqual(status, 2)
        self.assertIn("appears twice", errors)

    def test_empty_or_missing_log_fails(self):
        status, _, errors = self.run_main([], ["code 0 5.050 1\n"])
        self.assertEqual(status, 2)
        self.assertIn("no codes", errors)
        errors = io.StringIO()
        with redirect_stderr(errors), redirect_stdout(io.StringIO()):
            self.assertEqual(codes.main(["/nonexistent/codes.log", "/nonexistent/other.log"]), 2)


if __name__ == "__main__":
    unittest.main()
