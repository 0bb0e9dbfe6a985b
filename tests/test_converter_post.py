import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import converter_post as post

VDD = 1.2
PERIOD = 50e-9
CYCLES = 29
LENGTH = 64
AMPLITUDE = 0.3565


def vin_at(t, start):
    return AMPLITUDE * math.sin(2 * math.pi * CYCLES / (LENGTH * PERIOD) * (t - start)) if t > start else 0.0


def write_record(folder, code_of=None, first=10, gate_rising=False, delay=0.4e-9):
    """The gate crosses half supply at 24.75 ns into each cycle. The capacitors hold the
    input of `delay` earlier, which is where the codes are taken; the sine starts a cycle early."""
    start = (first - 1) * PERIOD + 24.75e-9
    code_of = code_of or (lambda index, vin: round((vin / 0.8 * 1024 + 512) * 4))
    with open(os.path.join(folder, "converter_wave.txt"), "w") as wave:
        wave.write(" time vind gate vcap\n")
        step = 0.5e-9
        for k in range(int((first + LENGTH + 2) * PERIOD / step)):
            t = k * step
            high = k % 100 < 50
            if gate_rising:
                high = not high
            wave.write(f"{t:.9e} {vin_at(t, start):.9e} {VDD if high else 0.0:.6e} {vin_at(t - delay, start):.9e}\n")
    with open(os.path.join(folder, "backend.log"), "w") as log:
        log.write("# test record\n")
        for index in range(first, first + LENGTH):
            vin = vin_at(index * PERIOD + 24.75e-9 - delay, start)
            log.write(f"sample {index} {index * PERIOD * 1e9:.3f} {code_of(index, vin)}\n")
        log.write("weight w1_lo 815\n")


class ConverterPostTest(unittest.TestCase):
    def run_record(self, **kwargs):
        with tempfile.TemporaryDirectory() as folder:
            write_record(folder, **kwargs)
            return post.evaluate(os.path.join(folder, "converter_wave.txt"), os.path.join(folder, "backend.log"),
                                 VDD, CYCLES, LENGTH, AMPLITUDE)

    def test_ideal_record_is_within_one_lsb(self):
        figures = self.run_record()
        self.assertLess(figures["error_lsb"], 1.0)
        self.assertAlmostEqual(figures["aperture_ps"], 400, delta=20)
        self.assertAlmostEqual(figures["fit_gain"], 1.0, delta=0.02)
        self.assertEqual(figures["weight_w1_lo"], 815)

    def test_planted_error_is_measured_at_its_size(self):
        def code_of(index, vin):
            ideal = round((vin / 0.8 * 1024 + 512) * 4)
            return ideal + (4 * 4 if index == 20 else 0)
        figures = self.run_record(code_of=code_of)
        self.assertGreater(figures["error_lsb"], 3.2)
        self.assertLess(figures["error_lsb"], 5.0)

    def test_planted_error_of_opposite_sign(self):
        def code_of(index, vin):
            ideal = round((vin / 0.8 * 1024 + 512) * 4)
            return ideal - (4 * 4 if index == 33 else 0)
        figures = self.run_record(code_of=code_of)
        self.assertGreater(figures["error_lsb"], 3.2)
        self.assertLess(figures["error_lsb"], 5.0)

    def test_opposite_tracking_delay(self):
        figures = self.run_record(delay=-0.2e-9)
        self.assertLess(figures["error_lsb"], 1.0)
        self.assertAlmostEqual(figures["aperture_ps"], -200, delta=20)

    def test_delay_that_depends_on_the_signal_stays_an_error(self):
        def code_of(index, vin):
            late = vin - 0.2e-9 * 2 * math.pi * CYCLES / (LENGTH * PERIOD) * AMPLITUDE * (1 if vin > 0.2 else 0)
            return round((late / 0.8 * 1024 + 512) * 4)
        figures = self.run_record(code_of=code_of)
        self.assertGreater(figures["error_lsb"], 2.0)

    def test_sine_fit_of_a_known_record(self):
        # a -1 dBFS sine of 322.7 LSB RMS with an added square wave of 1 LSB RMS
        codes = [456.3 * math.sin(2 * math.pi * 29 * k / 64 + 0.3) + 512 + (1 if k % 2 else -1) for k in range(64)]
        amplitude, rms, sndr = post.sine_fit(codes, 29)
        self.assertAlmostEqual(amplitude, 456.3, delta=0.01)
        self.assertAlmostEqual(rms, 1.0, delta=0.01)
        self.assertAlmostEqual(sndr, 50.17, delta=0.02)

    def test_sine_fit_takes_its_own_bin(self):
        codes = [456.3 * math.sin(2 * math.pi * 29 * k / 64) + 512 for k in range(64)]
        self.assertGreater(post.sine_fit(codes, 27)[1], 300)

    def test_record_rms_error_and_sndr(self):
        figures = self.run_record()
        self.assertLess(figures["rms_lsb"], 0.15)
        self.assertGreater(figures["sndr_db"], 67)

        def code_of(index, vin):
            return round((vin / 0.8 * 1024 + 512) * 4) + (8 if index % 2 else -8)
        figures = self.run_record(code_of=code_of)
        self.assertAlmostEqual(figures["rms_lsb"], 2.0, delta=0.05)
        self.assertAlmostEqual(figures["sndr_db"], 44.1, delta=0.1)

    def test_inverted_output_fails(self):
        with self.assertRaises(post.RecordError):
            self.run_record(code_of=lambda index, vin: round((-vin / 0.8 * 1024 + 512) * 4))

    def test_sampling_on_the_wrong_edge_is_a_large_error(self):
        self.assertGreater(self.run_record(gate_rising=True)["error_lsb"], 50)

    def test_short_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_record(folder)
            path = os.path.join(folder, "backend.log")
            with open(path) as log:
                lines = log.read().splitlines()
            with open(path, "w") as log:
                log.write("\n".join(lines[:30]) + "\n")
            with self.assertRaises(post.RecordError):
                post.evaluate(os.path.join(folder, "converter_wave.txt"), path, VDD, CYCLES, LENGTH, AMPLITUDE)

    def test_garbled_wave_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_record(folder)
            path = os.path.join(folder, "converter_wave.txt")
            with open(path, "a") as wave:
                wave.write("1.0e-5 nonsense 0 0\n")
            with self.assertRaises(post.RecordError):
                post.evaluate(path, os.path.join(folder, "backend.log"), VDD, CYCLES, LENGTH, AMPLITUDE)

    def test_missing_files_fail_from_the_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            status = post.main(["--dir", folder, "--vdd", "1.2", "--cycles", "29", "--samples", "64",
                                "--amplitude", "0.3565"])
            self.assertNotEqual(status, 0)


if __name__ == "__main__":
    unittest.main()
