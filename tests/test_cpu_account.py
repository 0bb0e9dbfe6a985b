import os
import re
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import cpu_account as cpu

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "cpu_account.py")
TICK = os.sysconf("SC_CLK_TCK")


def stat_line(pid=4242, name="ngspice", ppid=17, utime=250 * TICK, stime=50 * TICK, start=987654):
    # The fields beside the ones read hold other numbers (cutime is 1600 ticks and cstime 1700, for
    # example), so that reading a wrong field shows.
    fields = ["S", ppid, 4242, 4242, 34816, 4242, 4194304, 1100, 1200, 1000, 1300, utime, stime,
              1600 * TICK, 1700 * TICK, 20, 0, 1, 0, start, 123456789, 2345]
    fields += [0] * (52 - 2 - len(fields))
    return f"{pid} ({name}) " + " ".join(str(field) for field in fields) + "\n"


class ParseStat(unittest.TestCase):
    def test_plain_line(self):
        stat = cpu.parse_stat(stat_line())
        self.assertEqual((stat.pid, stat.name, stat.ppid, stat.start), (4242, "ngspice", 17, 987654))
        self.assertEqual((stat.user, stat.system), (250.0, 50.0))  # seconds, not clock ticks
        self.assertEqual(stat.seconds, 300.0)

    def test_name_with_spaces_and_parentheses(self):
        name = "a) b (c) 1 2 3"
        stat = cpu.parse_stat(stat_line(pid=7, name=name, ppid=5, utime=3 * TICK, stime=TICK // 2))
        self.assertEqual((stat.pid, stat.name, stat.ppid), (7, name, 5))
        self.assertEqual((stat.user, stat.system), (3.0, 0.5))
        self.assertEqual(stat.start, 987654)

    def test_clock_ticks_become_seconds(self):
        stat = cpu.parse_stat(stat_line(utime=7, stime=3))
        self.assertAlmostEqual(stat.user, 7 / TICK)
        self.assertAlmostEqual(stat.system, 3 / TICK)

    def test_garbled_lines_raise(self):
        good = stat_line()
        for bad in ["", "\n", "4242 ngspice S 17", good.replace(")", ""), good.replace("(", ""),
                    good[:60], good.replace(f" {250 * TICK} ", " x12 "), good.replace(" S ", " "),
                    "x" + good, good.replace(f" {50 * TICK} ", " -5 ")]:
            with self.subTest(bad=bad[:70]):
                with self.assertRaises(cpu.Garbled):
                    cpu.parse_stat(bad)

    def test_own_process_agrees_with_os_times(self):
        end = os.times().user + 0.3
        while os.times().user < end:
            pass
        with open("/proc/self/stat") as stream:
            stat = cpu.parse_stat(stream.read())
        times = os.times()
        self.assertEqual(stat.pid, os.getpid())
        self.assertAlmostEqual(stat.user, times.user, delta=0.05)
        self.assertAlmostEqual(stat.system, times.system, delta=0.05)


def ledger_of_two_benches():
    out = "/w/proj/build/signoff/mosaic_pipe"
    ledger = cpu.Ledger()

    # converter at three corners, its post in the project root
    ledger.see(101, 1, "ngspice", 600.0, f"{out}/spec/converter/tt")
    ledger.see(102, 1, "python3", 30.0, "/w/proj", f"{out}/spec/converter/tt")
    ledger.see(103, 1, "ngspice", 900.0, f"{out}/spec/converter/ss_hot")
    ledger.see(104, 1, "ngspice", 300.0, f"{out}/spec/converter/ff_cold/sub")

    # ota_ac at a corner and a seed
    ledger.see(201, 1, "ngspice", 45.0, f"{out}/spec/ota_ac/tt")
    ledger.see(202, 1, "ngspice", 15.0, f"{out}/spec/ota_ac/tt_seed3")

    # fault rerun and the fault's copy
    ledger.see(301, 1, "ngspice", 120.0, f"{out}/faults/shared_cascode/run/spec/memory/tt")
    ledger.see(302, 1, "vvp", 6.0, "/var/tmp/signoff-ab12/proj", f"{out}/faults/shared_cascode/run/spec/logic/tt")
    ledger.see(303, 1, "patch", 0.5, "/var/tmp/signoff-ab12/proj")

    # outside any bench
    ledger.see(401, 1, "make", 2.0, "/w/proj")
    ledger.see(402, 1, "signoff", 40.0, "/w/proj")
    return ledger


class Grouping(unittest.TestCase):
    def test_benches_faults_and_unattributed(self):
        summary = cpu.summarise(ledger_of_two_benches(), 2100.0)
        out = "/w/proj/build/signoff/mosaic_pipe/spec"
        self.assertEqual(sorted(summary["benches"]), [f"{out}/converter", f"{out}/ota_ac"])
        seconds, runs, names = summary["benches"][f"{out}/converter"]
        self.assertEqual((seconds, runs), (1830.0, 3))
        self.assertEqual(names, {"ngspice": 1800.0, "python3": 30.0})
        self.assertEqual(summary["benches"][f"{out}/ota_ac"][:2], [60.0, 2])
        self.assertEqual(summary["faults"][:2], [126.5, 2])
        # the total less the attributed time, not the 42 s seen outside benches
        self.assertAlmostEqual(summary["unattributed"], 2100.0 - 1830.0 - 60.0 - 126.5)
        self.assertEqual(summary["seen_loose"], {"make": 2.0, "signoff": 40.0})

    def test_place_of_each_kind_of_folder(self):
        self.assertIsNone(cpu.place("/w/proj"))
        self.assertIsNone(cpu.place("/w/proj/build/signoff/x/spec/ota_ac"))
        self.assertEqual(cpu.place("/b/spec/ota_ac/tt/"), ("bench", "/b/spec/ota_ac", "/b/spec/ota_ac/tt"))
        self.assertEqual(cpu.place("/spec/b/spec/ota_ac/tt"), ("bench", "/spec/b/spec/ota_ac", "/spec/b/spec/ota_ac/tt"))
        self.assertEqual(cpu.place("/b/faults/f/run/spec/m/tt")[0], "faults")
        self.assertEqual(cpu.place("/var/tmp/signoff-x1/proj/build")[0], "faults")
        self.assertIsNone(cpu.place("/var/tmp/signoffs/proj"))

    def test_a_process_seen_twice_keeps_its_larger_time(self):
        ledger = cpu.Ledger()
        ledger.see(5, 100, "bash", 10.0, "/p")
        ledger.see(5, 100, "ngspice", 4.0, "")  # lower time and empty folder, both ignored
        process = ledger.processes[(5, 100)]
        self.assertEqual((process.seconds, process.name, process.cwd), (10.0, "ngspice", "/p"))
        ledger.see(5, 100, "ngspice", 12.5, "/p/spec/b/tt")
        self.assertEqual((process.seconds, process.cwd), (12.5, "/p/spec/b/tt"))
        ledger.see(5, 900, "make", 1.0, "/p")  # same pid, another process
        self.assertEqual(len(ledger.processes), 2)
        self.assertEqual(sum(process.seconds for process in ledger.processes.values()), 13.5)


class Table(unittest.TestCase):
    def test_minutes_runs_and_order(self):
        lines = cpu.table(ledger_of_two_benches(), user=1800.0, system=300.0, wall=1234.4)
        text = "\n".join(lines)
        self.assertTrue(all(line.startswith("cpu: ") for line in lines))
        self.assertRegex(lines[-1], r"^cpu: total 35\.00 min \(user 30\.00, system 5\.00;")
        self.assertRegex(text, r"(?m)^cpu: bench converter +30\.50 min +3 runs ")
        self.assertRegex(text, r"(?m)^cpu: bench ota_ac +1\.00 min +2 runs ")
        self.assertRegex(text, r"(?m)^cpu: faults .* 2\.11 min +2 runs ")
        # 2100 - 1830 - 60 - 126.5 = 83.5 s
        self.assertRegex(text, r"(?m)^cpu: unattributed +1\.39 min ")
        self.assertRegex(text, r"(?m)^cpu: wall 1234 s$")
        self.assertEqual(len(re.findall(r"(?m)^cpu: note: .*second", text)), 1)
        self.assertLess(text.index("bench converter"), text.index("bench ota_ac"))

    def test_same_bench_name_in_two_configurations(self):
        ledger = cpu.Ledger()
        ledger.see(1, 1, "ngspice", 60.0, "/p/build/signoff/a/spec/ota_ac/tt")
        ledger.see(2, 1, "ngspice", 120.0, "/p/build/signoff/b/spec/ota_ac/tt")
        text = "\n".join(cpu.table(ledger, 180.0, 0.0, 10))
        self.assertRegex(text, r"(?m)^cpu: bench a/ota_ac +1\.00 min +1 runs")
        self.assertRegex(text, r"(?m)^cpu: bench b/ota_ac +2\.00 min +1 runs")

    def test_heaviest_first_in_either_order(self):
        processes = [("converter", "ngspice", 90.0), ("converter", "python3", 6.0), ("ota_ac", "ngspice", 30.0)]
        for order in (processes, processes[::-1]):
            with self.subTest(first=order[0]):
                ledger = cpu.Ledger()
                for pid, (bench, name, seconds) in enumerate(order, start=1):
                    ledger.see(pid, 1, name, seconds, f"/p/spec/{bench}/tt")
                text = "\n".join(cpu.table(ledger, 126.0, 0.0, 10))
                self.assertLess(text.index("bench converter"), text.index("bench ota_ac"))
                self.assertIn("(ngspice 1.50 python3 0.10)", text)


class Command(unittest.TestCase):
    def run_script(self, *argv):
        return subprocess.run([sys.executable, SCRIPT, "--", *argv], capture_output=True, text=True, timeout=60)

    def test_exit_status_and_table(self):
        done = self.run_script("sh", "-c", "echo hello; exit 7")
        self.assertEqual(done.returncode, 7)
        self.assertTrue(done.stdout.startswith("hello\n"))
        self.assertRegex(done.stdout.splitlines()[-1], r"^cpu: total \d+\.\d\d min ")

    def test_status_after_a_signal_or_a_missing_command(self):
        self.assertEqual(self.run_script("sh", "-c", "kill -TERM $$").returncode, 128 + 15)
        self.assertEqual(self.run_script("no-such-command-here").returncode, 127)

    def test_time_of_a_child_is_counted(self):
        # Few system calls, so that nearly all of the 1.5 s is user time.
        burn = "import time\nwhile time.process_time() < 1.5:\n    sum(range(20000))"
        with tempfile.TemporaryDirectory() as top:
            folder = os.path.join(top, "spec", "burn", "tt")
            os.makedirs(folder)
            done = subprocess.run([sys.executable, os.path.abspath(SCRIPT), "--", sys.executable, "-c", burn],
                                  capture_output=True, text=True, timeout=60, cwd=folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        total = float(re.search(r"(?m)^cpu: total (\d+\.\d\d) min", done.stdout)[1])
        self.assertGreaterEqual(total, 0.02)  # 1.5 s, and less than twice that
        self.assertLessEqual(total, 0.04)
        line = re.search(r"(?m)^cpu: bench burn +(\d+\.\d\d) min +1 runs +\(python", done.stdout)
        self.assertTrue(line, done.stdout)
        sampled = float(line[1])
        self.assertGreaterEqual(sampled, 0.01)  # all but the last second
        self.assertLessEqual(sampled, total)


if __name__ == "__main__":
    unittest.main()
