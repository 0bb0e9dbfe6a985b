import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import ota_offset as offset

HEADER = "pair input_v output_v output_cm_v\n"


def write(folder, lines, header=HEADER):
    path = os.path.join(folder, "ota_offset.txt")
    with open(path, "w") as data:
        data.write(header + "".join(lines))
    return path


class Offset(unittest.TestCase):
    def evaluate(self, lines, header=HEADER):
        with tempfile.TemporaryDirectory() as folder:
            return offset.evaluate(write(folder, lines, header))

    def test_known_offsets_with_their_signs(self):
        # A +2 mV source in series with pair a's positive input and -3 mV in pair b's leave the
        # closed unity loop with its inputs at -2 and +3 mV and its outputs at +2 and -3 mV.
        figures = self.evaluate(["a -0.002 0.002 0.6015\n", "b 0.003 -0.003 0.6017\n"])
        self.assertAlmostEqual(figures["offset_a_mv"], 2.0, delta=1e-9)
        self.assertAlmostEqual(figures["offset_b_mv"], -3.0, delta=1e-9)

    def test_pairs_in_either_order(self):
        figures = self.evaluate(["b 0.003 -0.003 0.6\n", "a -0.002 0.002 0.6\n"])
        self.assertAlmostEqual(figures["offset_a_mv"], 2.0, delta=1e-9)
        self.assertAlmostEqual(figures["offset_b_mv"], -3.0, delta=1e-9)

    def test_missing_pair_fails(self):
        with self.assertRaises(offset.OffsetError):
            self.evaluate(["a -0.002 0.002 0.6\n"])

    def test_pair_given_twice_fails(self):
        with self.assertRaises(offset.OffsetError):
            self.evaluate(["a -0.002 0.002 0.6\n", "a 0.001 -0.001 0.6\n", "b 0 0 0.6\n"])

    def test_garbled_line_fails(self):
        with self.assertRaises(offset.OffsetError):
            self.evaluate(["a -0.002 0.002 0.6\n", "b 0.003 -0.003 x\n"])
        with self.assertRaises(offset.OffsetError):
            self.evaluate(["a -0.002 0.002 0.6\n", "b 0.003 -0.003\n"])

    def test_wrong_header_fails(self):
        with self.assertRaises(offset.OffsetError):
            self.evaluate(["a -0.002 0.002 0.6\n", "b 0 0 0.6\n"], header="pair input output\n")

    def test_railed_output_fails(self):
        with self.assertRaises(offset.OffsetError):
            self.evaluate(["a -0.4 0.4 0.6\n", "b 0 0 0.6\n"])

    def test_lost_common_mode_fails(self):
        with self.assertRaises(offset.OffsetError):
            self.evaluate(["a -0.002 0.002 0.6\n", "b 0 0 0.95\n"])

    def test_missing_file_fails_from_the_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(offset.main(["--dir", folder]), 0)


if __name__ == "__main__":
    unittest.main()
