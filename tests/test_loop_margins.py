import cmath
import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loop_margins as loops

FREQUENCIES = [10 ** (3 + k / 20) for k in range(141)]  # 1 kHz to 10 GHz, 20 a decade


def two_pole(gain, first, second):
    return lambda f: gain / ((1 + 1j * f / first) * (1 + 1j * f / second))


def crossing_of(loop, low=1e3, high=1e10):
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return low


def injections(loop, ratio):
    """Return-side voltage and source current that a loop T gives when the impedance
    on its forward side over the one on its return side is ratio (Middlebrook)."""
    voltages, currents = [], []
    for f in FREQUENCIES:
        t = loop(f)
        r = ratio(f) if callable(ratio) else ratio
        t_voltage = t * (1 + r) + r
        t_current = t * (1 + 1 / r) + 1 / r
        voltages.append(-t_voltage / (1 + t_voltage))
        currents.append(-1 / (1 + t_current))
    return voltages, currents


def write_loop(folder, loop, columns, ratio=0.3):
    data = {name: injections(gain, ratio) for name, gain in columns.items()}
    for run, part in (("volt", 0), ("curr", 1)):
        with open(os.path.join(folder, f"loop_{loop}_{run}.txt"), "w") as table:
            table.write(" frequency " + " ".join(f"loop_{name} loop_{name}" for name in columns) + "\n")
            for index, f in enumerate(FREQUENCIES):
                values = [data[name][part][index] for name in columns]
                table.write(f" {f:.10e} " + " ".join(f"{v.real:.10e} {v.imag:.10e}" for v in values) + "\n")


MAIN = two_pole(300, 3e5, 1e9)          # crosses near 90 MHz with about 85 deg
BOOST = two_pole(15, 7e6, 2e9)          # crosses near 105 MHz
HELD = two_pole(80, 1e6, 1.2e9)         # second pole at 1.2 GHz
VCN = two_pole(10, 6e5, 3e8)


def write_bench(folder, main=None, boost=None, boost_cm=None, held=None, vcn=None):
    names = ("aa", "ab")
    write_loop(folder, "mdac", main or {name: MAIN for name in names})
    write_loop(folder, "cm", {name: two_pole(50, 1e6, 5e8) for name in names})
    write_loop(folder, "boost", boost or {name: BOOST for name in names}, ratio=lambda f: 2 + 1j * f / 1e8)
    write_loop(folder, "boost_cm", boost_cm or {name: BOOST for name in names})
    write_loop(folder, "held", held or {name: HELD for name in names})
    write_loop(folder, "vcn", vcn or {"a": VCN, "b": VCN})


class LoopGain(unittest.TestCase):
    def test_known_loop_from_both_injections(self):
        voltages, currents = injections(MAIN, lambda f: 0.5 + 1j * f / 1e7)
        for f, gain in zip(FREQUENCIES, loops.loop_gain(voltages, currents)):
            self.assertAlmostEqual(abs(gain / MAIN(f) - 1), 0, delta=1e-9)

    def test_crossover_and_margin_of_a_two_pole_loop(self):
        gains = [MAIN(f) for f in FREQUENCIES]
        frequency, phase = loops.crossover(FREQUENCIES, gains)
        exact = crossing_of(MAIN)
        self.assertAlmostEqual(frequency / exact, 1, delta=0.005)
        self.assertAlmostEqual(180 + phase, 180 + math.degrees(cmath.phase(MAIN(exact))), delta=0.2)

    def test_low_margin_is_read_as_low(self):
        loop = two_pole(1e4, 1e4, 2e7)
        frequency, phase = loops.crossover(FREQUENCIES, [loop(f) for f in FREQUENCIES])
        exact = crossing_of(loop)
        self.assertAlmostEqual(180 + phase, 90 - math.degrees(math.atan(exact / 2e7)), delta=0.3)
        self.assertLess(180 + phase, 30)

    def test_last_falling_crossing_is_taken(self):
        # a notch at 1 MHz takes the loop under 0 dB and back before its crossover near 90 MHz
        def notched(f):
            x = f / 1e6
            return MAIN(f) * (1 - x * x + 1j * x / 10) / (1 - x * x + 1j * x / 0.1)
        levels = [abs(notched(f)) for f in FREQUENCIES]
        self.assertLess(min(levels[:70]), 1)
        frequency, _ = loops.crossover(FREQUENCIES, [notched(f) for f in FREQUENCIES])
        self.assertAlmostEqual(frequency / crossing_of(MAIN), 1, delta=0.01)

    def test_second_pole_from_the_phase(self):
        level = loops.SECOND_POLE_PHASE
        frequency = loops.phase_crossing(FREQUENCIES, [HELD(f) for f in FREQUENCIES], level)
        exact = crossing_of(lambda f: 2 if math.degrees(cmath.phase(HELD(f))) > level else 0.5)
        self.assertAlmostEqual(frequency / exact, 1, delta=0.005)
        self.assertAlmostEqual(frequency / 1.2e9, 1, delta=0.05)

    def test_loop_that_never_crosses_fails(self):
        with self.assertRaises(loops.LoopError):
            loops.crossover(FREQUENCIES, [two_pole(0.5, 1e6, 1e9)(f) for f in FREQUENCIES])
        with self.assertRaises(loops.LoopError):
            loops.crossover(FREQUENCIES, [two_pole(1e9, 1e3, 1e12)(f) for f in FREQUENCIES])

    def test_phase_that_never_falls_far_enough_fails(self):
        with self.assertRaises(loops.LoopError):
            loops.phase_crossing(FREQUENCIES, [two_pole(100, 1e6, 1e12)(f) for f in FREQUENCIES], -135)


class Bench(unittest.TestCase):
    def evaluate(self, **kwargs):
        with tempfile.TemporaryDirectory() as folder:
            write_bench(folder, **kwargs)
            return loops.evaluate(folder)

    def test_figures_of_known_loops(self):
        figures = self.evaluate()
        main_crossing, boost_crossing = crossing_of(MAIN), crossing_of(BOOST)
        self.assertAlmostEqual(figures["fu_mhz_aa"], main_crossing / 1e6, delta=0.005 * main_crossing / 1e6)
        self.assertAlmostEqual(figures["boost_fu_mhz_ab"], boost_crossing / 1e6, delta=0.005 * boost_crossing / 1e6)
        self.assertAlmostEqual(figures["boost_over_loop"], boost_crossing / main_crossing, delta=0.01)
        self.assertAlmostEqual(figures["pole2_over_boost"], figures["pole2_mhz_aa"] / figures["boost_fu_mhz_aa"],
                               delta=1e-6)
        self.assertAlmostEqual(figures["pole2_mhz_aa"], 1.2e3, delta=60)
        self.assertAlmostEqual(figures["vcn_pm_deg"], 180 + math.degrees(cmath.phase(VCN(crossing_of(VCN)))),
                               delta=0.3)
        self.assertAlmostEqual(figures["pm_deg"], 180 + math.degrees(cmath.phase(MAIN(main_crossing))), delta=0.2)

    def test_least_margin_in_both_orders(self):
        weak = two_pole(30, 2e6, 6e7)
        for order in (("aa", "ab"), ("ab", "aa")):
            boost = {order[0]: BOOST, order[1]: weak}
            figures = self.evaluate(boost=boost)
            self.assertAlmostEqual(figures["boost_pm_deg"], figures[f"boost_pm_deg_{order[1]}"], delta=1e-9)
            self.assertLess(figures["boost_pm_deg"], figures[f"boost_pm_deg_{order[0]}"] - 10)

    def test_common_mode_booster_margin_counts(self):
        weak = two_pole(30, 2e6, 6e7)
        figures = self.evaluate(boost_cm={"aa": BOOST, "ab": weak})
        self.assertAlmostEqual(figures["boost_pm_deg"], figures["boost_cm_pm_deg_ab"], delta=1e-9)

    def test_least_window_in_both_orders(self):
        slow = two_pole(15, 2e6, 2e9)   # crosses near 30 MHz, under the MDAC loop
        for order in (("aa", "ab"), ("ab", "aa")):
            figures = self.evaluate(boost={order[0]: BOOST, order[1]: slow})
            self.assertAlmostEqual(figures["boost_over_loop"], figures[f"boost_over_loop_{order[1]}"], delta=1e-9)
            self.assertLess(figures["boost_over_loop"], 0.5)
            self.assertAlmostEqual(figures["pole2_over_boost"], figures[f"pole2_over_boost_{order[0]}"], delta=1e-9)

    def test_least_vcn_margin_in_both_orders(self):
        weak = two_pole(100, 1e5, 2e7)
        for order in (("a", "b"), ("b", "a")):
            figures = self.evaluate(vcn={order[0]: VCN, order[1]: weak})
            self.assertAlmostEqual(figures["vcn_pm_deg"], figures[f"vcn_pm_deg_{order[1]}"], delta=1e-9)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_bench(folder)
            os.remove(os.path.join(folder, "loop_held_curr.txt"))
            self.assertNotEqual(loops.main(["--dir", folder]), 0)

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_bench(folder)
            with open(os.path.join(folder, "loop_boost_volt.txt"), "a") as table:
                table.write(" 2.0e10 nan-ish 0 0 0\n")
            with self.assertRaises(loops.LoopError):
                loops.evaluate(folder)

    def test_short_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_bench(folder)
            path = os.path.join(folder, "loop_vcn_curr.txt")
            with open(path) as table:
                lines = table.read().splitlines()
            lines[5] = " ".join(lines[5].split()[:-1])
            with open(path, "w") as table:
                table.write("\n".join(lines) + "\n")
            with self.assertRaises(loops.LoopError):
                loops.evaluate(folder)

    def test_amplifier_missing_from_one_loop_fails(self):
        with self.assertRaises(loops.LoopError):
            self.evaluate(held={"aa": HELD})

    def test_figures_print_as_name_and_number(self):
        with tempfile.TemporaryDirectory() as folder:
            write_bench(folder)
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                status = loops.main(["--dir", folder])
            printed = output.getvalue().splitlines()
        self.assertEqual(status, 0)
        self.assertIn("boost_pm_deg", [line.split(" = ")[0] for line in printed])
        for line in printed:
            name, value = line.split(" = ")
            float(value)


if __name__ == "__main__":
    unittest.main()
