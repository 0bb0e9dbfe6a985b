#!/usr/bin/env python3
"""Run a command and print the CPU time it took, per signoff bench.

    python3 scripts/cpu_account.py -- make test

The command runs as a child and its exit status is passed through. While it runs,
/proc is read about once a second: for every descendant process the latest
utime + stime of /proc/PID/stat, its command name, its working folder and the
SIGNOFF_DIR of its environment are kept. At the end a table is printed, each line
starting with 'cpu: ':

    bench NAME    CPU of the processes that ran in build/.../spec/NAME/POINT/,
                  over every corner and sample, with the number of runs (POINT folders);
    faults        CPU of the fault check: copies of the project under
                  /var/tmp/signoff-*, and reruns under .../faults/*/run/spec/;
    unattributed  the authoritative total less the lines above;
    total         user + system of all waited descendants, from os.times().

A command bench (and a deck's post) runs in the project's root, not in its bench
folder, so a process whose working folder names no bench is placed by the
SIGNOFF_DIR that signoff gives it.
"""

import collections
import ctypes
import os
import re
import signal
import sys
import time

TICK = os.sysconf("SC_CLK_TCK")
PR_SET_CHILD_SUBREAPER = 36
FAULT_COPY = re.compile(r"^/var/tmp/signoff-[^/]+(/|$)")


class Garbled(ValueError):
    """A /proc/PID/stat line that does not parse."""


class Stat(collections.namedtuple("Stat", "pid name ppid user system start")):
    """One /proc/PID/stat line: user and system in seconds, start in clock ticks since boot."""

    @property
    def seconds(self):
        return self.user + self.system


def parse_stat(text):
    """The Stat of one /proc/PID/stat line; raises Garbled rather than guess.

    The name is in parentheses and may hold spaces and ')' itself, so it ends at the last ')'.
    Fields after it, counted from 1 as in proc(5): 3 state, 4 ppid, 14 utime, 15 stime, 22 starttime.
    """
    text = text.rstrip("\n")
    opening, closing = text.find("("), text.rfind(")")
    if opening <= 0 or closing < opening:
        raise Garbled(f"no '(name)' in stat line {text[:80]!r}")
    head, name, rest = text[:opening].strip(), text[opening + 1:closing], text[closing + 1:].split()
    if not head.isdigit() or len(rest) < 20 or len(rest[0]) != 1 or not rest[0].isalpha():
        raise Garbled(f"stat line {text[:80]!r} has no pid, no state or too few fields")
    try:
        ppid, utime, stime, start = int(rest[1]), int(rest[11]), int(rest[12]), int(rest[19])
    except ValueError:
        raise Garbled(f"stat line {text[:80]!r} has a field that is not a number") from None
    if min(ppid, utime, stime, start) < 0:
        raise Garbled(f"stat line {text[:80]!r} has a negative field")
    return Stat(int(head), name, ppid, utime / TICK, stime / TICK, start)


class Process:
    __slots__ = ("pid", "name", "seconds", "cwd", "signoff_dir")

    def __init__(self, pid, name):
        self.pid, self.name, self.seconds, self.cwd, self.signoff_dir = pid, name, 0.0, "", ""


class Ledger:
    """The processes seen, by (pid, start time) so that a reused pid is another process."""

    def __init__(self):
        self.processes = {}
        self.garbled = 0

    def see(self, pid, start, name, seconds, cwd="", signoff_dir=""):
        """Keep a process's largest time (its latest, as CPU time only grows), latest name and latest known folders."""
        process = self.processes.setdefault((pid, start), Process(pid, name))
        process.seconds = max(process.seconds, seconds)
        process.name = name or process.name
        process.cwd = cwd or process.cwd
        process.signoff_dir = signoff_dir or process.signoff_dir
        return process


def place(path):
    """('bench', bench folder, run folder) or ('faults', ...) or None for a path that is no run's."""
    if not path:
        return None
    if FAULT_COPY.match(path):
        return "faults", "", None
    parts = path.rstrip("/").split("/")
    spec = max((i for i, part in enumerate(parts) if part == "spec" and i + 2 < len(parts)), default=None)
    if spec is None:
        return None
    bench, run = "/".join(parts[:spec + 2]), "/".join(parts[:spec + 3])
    return ("faults" if "faults" in parts[:spec] else "bench"), bench, run


def attribute(process):
    """Where a process's CPU goes: by its working folder, else by the SIGNOFF_DIR that signoff gave it.

    A command in a fault's copy of the project names its rerun's folder only by SIGNOFF_DIR, if at all.
    """
    where = place(process.cwd) or place(process.signoff_dir)
    if where and where[0] == "faults" and where[2] is None:
        where = "faults", "", (place(process.signoff_dir) or (0, 0, None))[2]
    return where


def summarise(ledger, total_seconds):
    """{'benches': {bench folder: [seconds, runs, {name: seconds}]}, 'faults': [...], 'unattributed': seconds, 'seen': {...}}."""
    benches, faults, loose = {}, [0.0, set(), {}], {}
    for process in ledger.processes.values():
        where = attribute(process)
        if where is None:
            loose[process.name] = loose.get(process.name, 0.0) + process.seconds
            continue
        kind, bench, run = where
        entry = faults if kind == "faults" else benches.setdefault(bench, [0.0, set(), {}])
        entry[0] += process.seconds
        if run:
            entry[1].add(run)
        entry[2][process.name] = entry[2].get(process.name, 0.0) + process.seconds
    attributed = sum(entry[0] for entry in benches.values()) + faults[0]
    return {"benches": {bench: [entry[0], len(entry[1]), entry[2]] for bench, entry in benches.items()},
            "faults": [faults[0], len(faults[1]), faults[2]], "unattributed": total_seconds - attributed, "seen_loose": loose}


def _names(seconds_by_name, count=3):
    top = sorted(seconds_by_name.items(), key=lambda item: -item[1])[:count]
    return " ".join(f"{name.replace(' ', '_')} {seconds / 60:.2f}" for name, seconds in top)


def table(ledger, user, system, wall, own=None):
    """The lines printed at the end. Each starts with 'cpu: '; minutes are user + system CPU."""
    total = user + system
    summary = summarise(ledger, total)
    labels = {}
    for bench in summary["benches"]:
        labels.setdefault(bench.rsplit("/", 1)[-1], []).append(bench)
    lines = ["cpu: CPU minutes (user + system) by signoff bench, over corners and samples"]
    rows = sorted(summary["benches"].items(), key=lambda item: -item[1][0])
    for bench, (seconds, runs, names) in rows:
        name = bench.rsplit("/", 1)[-1]
        # Two configurations with a bench of one name: tell them apart by the folder that holds spec/.
        label = name if len(labels[name]) == 1 else f"{bench.split('/')[-3]}/{name}"
        lines.append(f"cpu: bench {label:<24} {seconds / 60:8.2f} min {runs:4d} runs  " + (f"({_names(names)})" if names else ""))
    seconds, runs, names = summary["faults"]
    lines.append(f"cpu: faults {'(reruns in copies)':<23} {seconds / 60:8.2f} min {runs:4d} runs  " + (f"({_names(names)})" if names else ""))
    seen = _names(summary["seen_loose"])
    lines.append(f"cpu: unattributed {'':<17} {summary['unattributed'] / 60:8.2f} min             "
                 f"(total less the lines above; seen outside benches: {seen or 'nothing'})")
    lines.append("cpu: note: /proc is read once a second, so the last second of each process (all of a shorter one) "
                 "is missing from its bench and counts as unattributed")
    if ledger.garbled:
        lines.append(f"cpu: warning: {ledger.garbled} reads of /proc/PID/stat did not parse; those processes count as unattributed")
    if own is not None:
        lines.append(f"cpu: accounting {own / 60:.2f} min (this script's own, not in the total)")
    lines.append(f"cpu: wall {wall:.0f} s")
    lines.append(f"cpu: total {total / 60:.2f} min (user {user / 60:.2f}, system {system / 60:.2f}; all waited descendants)")
    return [line.rstrip() for line in lines]


def _read(path):
    try:
        with open(path, "rb") as stream:
            return stream.read()
    except OSError:  # The process has gone, or is a zombie whose folders are gone.
        return None


def _signoff_dir(pid):
    environ = _read(f"/proc/{pid}/environ")
    for entry in (environ or b"").split(b"\0"):
        if entry.startswith(b"SIGNOFF_DIR="):
            return entry[len(b"SIGNOFF_DIR="):].decode(errors="replace")
    return ""


def sample(ledger, root):
    """Read every process under root (this script) into the ledger. Returns the number of stat lines that did not parse."""
    stats, children, garbled = {}, {}, 0
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        raw = _read(f"/proc/{entry}/stat")
        if raw is None:
            continue
        try:
            stat = parse_stat(raw.decode(errors="replace"))
        except Garbled as error:  # Reported at the end; the process's time stays in the total, as unattributed.
            garbled += 1
            if garbled == 1:
                print(f"cpu_account: {error}", file=sys.stderr)
            continue
        stats[stat.pid] = stat
        children.setdefault(stat.ppid, []).append(stat.pid)
    waiting = list(children.get(root, []))
    while waiting:
        pid = waiting.pop()
        waiting += children.get(pid, [])
        stat = stats[pid]
        try:
            cwd = os.readlink(f"/proc/{pid}/cwd")
        except OSError:
            cwd = ""
        ledger.see(pid, stat.start, stat.name, stat.seconds, cwd, _signoff_dir(pid))
    return garbled


def run(argv):
    """Run argv, sampling /proc, and return (exit status, ledger, wall seconds)."""
    try:  # Orphans come to this script rather than to init, so that their time is waited for and counted.
        ctypes.CDLL(None, use_errno=True).prctl(PR_SET_CHILD_SUBREAPER, 1, 0, 0, 0)
    except (OSError, AttributeError):
        pass
    signal.pthread_sigmask(signal.SIG_BLOCK, [signal.SIGCHLD])
    began = time.monotonic()
    try:
        child = os.posix_spawnp(argv[0], argv, os.environ, setsigmask=[])
    except OSError as error:
        print(f"cpu_account: {argv[0]}: {error.strerror}", file=sys.stderr)
        return 127, Ledger(), 0.0

    def forward(number, _frame):
        try:
            os.kill(child, number)
        except ProcessLookupError:
            pass

    for number in (signal.SIGTERM, signal.SIGINT, signal.SIGHUP):
        signal.signal(number, forward)

    ledger, status = Ledger(), None
    while status is None:
        signal.sigtimedwait([signal.SIGCHLD], 1.0)
        # Before reaping, so that a child that has just ended is read with all of its time.
        ledger.garbled += sample(ledger, os.getpid())
        while True:
            try:
                pid, code = os.waitpid(-1, os.WNOHANG)
            except ChildProcessError:
                break
            if pid == 0:
                break
            if pid == child:
                status = os.waitstatus_to_exitcode(code)
    return (status if status >= 0 else 128 - status), ledger, time.monotonic() - began


def main(args):
    if args[:1] == ["--"]:
        args = args[1:]
    if not args:
        print("usage: cpu_account.py -- COMMAND [ARGS...]", file=sys.stderr)
        return 2
    status, ledger, wall = run(args)
    times = os.times()
    sys.stdout.flush()
    print("\n".join(table(ledger, times.children_user, times.children_system, wall, own=times.user + times.system)), flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
