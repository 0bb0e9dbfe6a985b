#!/usr/bin/env python3
"""CPU time of a command, per signoff bench."""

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
    pass


# start stays in clock ticks
class Stat(collections.namedtuple("Stat", "pid name ppid user system start")):
    @property
    def seconds(self):
        return self.user + self.system


def parse_stat(text):
    # The name may hold spaces and ')' itself, so it ends at the last ')'. The fields read after it
    # are numbers 3, 4, 14, 15 and 22 of proc(5), which are state, ppid, utime, stime and starttime.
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


# processes by pid and start time
class Ledger:
    def __init__(self):
        self.processes = {}
        self.garbled = 0

    def see(self, pid, start, name, seconds, cwd="", signoff_dir=""):
        # latest name and folders, largest time
        process = self.processes.setdefault((pid, start), Process(pid, name))
        process.seconds = max(process.seconds, seconds)
        process.name = name or process.name
        process.cwd = cwd or process.cwd
        process.signoff_dir = signoff_dir or process.signoff_dir
        return process


def place(path):
    if not path:
        return None
    if FAULT_COPY.match(path):
        return "faults", "", None
    parts = path.rstrip("/").split("/")

    # innermost spec folder
    spec = max((i for i, part in enumerate(parts) if part == "spec" and i + 2 < len(parts)), default=None)
    if spec is None:
        return None

    bench, run = "/".join(parts[:spec + 2]), "/".join(parts[:spec + 3])
    return ("faults" if "faults" in parts[:spec] else "bench"), bench, run


def attribute(process):
    # A command bench and a deck's post run in the project root, not in the bench folder, so they are
    # placed by the SIGNOFF_DIR that signoff gives them. A fault's copy of the project names its rerun
    # only that way, if at all.
    where = place(process.cwd) or place(process.signoff_dir)
    if where and where[0] == "faults" and where[2] is None:
        where = "faults", "", (place(process.signoff_dir) or (0, 0, None))[2]
    return where


def summarise(ledger, total_seconds):
    # seconds, run folders and seconds by name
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
    total = user + system
    summary = summarise(ledger, total)

    # folders by bench name
    labels = {}
    for bench in summary["benches"]:
        labels.setdefault(bench.rsplit("/", 1)[-1], []).append(bench)

    # benches, heaviest first
    lines = ["cpu: CPU minutes (user + system) by signoff bench, over corners and samples"]
    rows = sorted(summary["benches"].items(), key=lambda item: -item[1][0])
    for bench, (seconds, runs, names) in rows:
        name = bench.rsplit("/", 1)[-1]
        # configuration folder for a shared name
        label = name if len(labels[name]) == 1 else f"{bench.split('/')[-3]}/{name}"
        lines.append(f"cpu: bench {label:<24} {seconds / 60:8.2f} min {runs:4d} runs  " + (f"({_names(names)})" if names else ""))

    # faults and the rest
    seconds, runs, names = summary["faults"]
    lines.append(f"cpu: faults {'(reruns in copies)':<23} {seconds / 60:8.2f} min {runs:4d} runs  " + (f"({_names(names)})" if names else ""))
    seen = _names(summary["seen_loose"])
    lines.append(f"cpu: unattributed {'':<17} {summary['unattributed'] / 60:8.2f} min             "
                 f"(total less the lines above; seen outside benches: {seen or 'nothing'})")
    lines.append("cpu: note: /proc is read once a second, so the last second of each process (all of a shorter one) "
                 "is missing from its bench and counts as unattributed")

    # warnings and totals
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
    except OSError:  # process already gone
        return None


def _signoff_dir(pid):
    environ = _read(f"/proc/{pid}/environ")
    for entry in (environ or b"").split(b"\0"):
        if entry.startswith(b"SIGNOFF_DIR="):
            return entry[len(b"SIGNOFF_DIR="):].decode(errors="replace")
    return ""


def sample(ledger, root):
    # every process, by parent
    stats, children, garbled = {}, {}, 0
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        raw = _read(f"/proc/{entry}/stat")
        if raw is None:
            continue
        try:
            stat = parse_stat(raw.decode(errors="replace"))
        except Garbled as error:
            # counted as unattributed
            garbled += 1
            if garbled == 1:
                print(f"cpu_account: {error}", file=sys.stderr)
            continue
        stats[stat.pid] = stat
        children.setdefault(stat.ppid, []).append(stat.pid)

    # descendants of root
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
    # Orphaned descendants are handed to us rather than to init, so that we wait for them
    # and their time reaches os.times().
    try:
        ctypes.CDLL(None, use_errno=True).prctl(PR_SET_CHILD_SUBREAPER, 1, 0, 0, 0)
    except (OSError, AttributeError):
        pass
    # SIGCHLD is blocked here for sigtimedwait, and the empty mask keeps the child from inheriting that.
    signal.pthread_sigmask(signal.SIG_BLOCK, [signal.SIGCHLD])
    began = time.monotonic()
    try:
        child = os.posix_spawnp(argv[0], argv, os.environ, setsigmask=[])
    except OSError as error:
        print(f"cpu_account: {argv[0]}: {error.strerror}", file=sys.stderr)
        return 127, Ledger(), 0.0

    # signals on to the child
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
        # Sample before reaping, because a zombie still shows all of its time and a reaped child is gone.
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

    # 128 + N after signal N, as in the shell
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
