#!/usr/bin/env python3
"""CPU time of a CI run by bench, from the processes under its folder."""
import argparse
import os
import re
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")
FIELDS = ("pid", "start", "parent", "ticks", "command", "folder")


class LogError(ValueError):
    pass


# WATCHING

def process(pid):
    """Start tick, parent, own CPU ticks, command name and folder of one process, or None once it is gone."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
        folder = os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return None
    # the command name sits in parentheses and may hold spaces
    command = stat[stat.index("(") + 1:stat.rindex(")")]
    rest = stat[stat.rindex(")") + 2:].split()
    parent, user, system, start = int(rest[1]), int(rest[11]), int(rest[12]), int(rest[19])
    return start, parent, user + system, command.replace("\t", " "), folder


def alive(pid):
    """True while the process runs; a zombie that waits for its parent counts as ended."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return False
    return stat[stat.rindex(")") + 2] != "Z"


def write_log(path, seen):
    lines = ["\t".join(FIELDS)]
    for (pid, start), (parent, ticks, command, folder) in sorted(seen.items()):
        lines.append(f"{pid}\t{start}\t{parent}\t{ticks}\t{command}\t{folder}")
    temporary = Path(f"{path}.part")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)


def watch(log, root, interval, until):
    """Polls every process, keeps the last CPU ticks of each, and writes them to log until stopped.

    A process that lives shorter than one interval is missed, so the report states the CPU time that
    no bench took up.
    """
    root = str(Path(root).resolve())
    seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(True))
    last_write = 0.0
    while not stop:
        known_pids = {pid for pid, _ in seen}
        for entry in os.scandir("/proc"):
            if not entry.name.isdigit() or int(entry.name) == os.getpid():
                continue
            found = process(entry.name)
            if found is None:
                continue
            start, parent, ticks, command, folder = found
            key = (int(entry.name), start)
            known = seen.get(key)
            if known or folder.startswith(root) or parent in known_pids:
                if known and not folder.startswith(root):
                    folder = known[3]
                seen[key] = (parent, max(ticks, known[1] if known else 0), command, folder)
        if time.monotonic() - last_write > 10:
            write_log(log, seen)
            last_write = time.monotonic()
        if until and not alive(until):
            break
        time.sleep(interval)
    write_log(log, seen)


# REPORT

def read_log(path):
    path = Path(path)
    if not path.exists():
        raise LogError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split("\t") != list(FIELDS):
        raise LogError(f"{path}: no header {' '.join(FIELDS)}")
    processes = {}
    for number, line in enumerate(lines[1:], start=2):
        parts = line.split("\t")
        if len(parts) != len(FIELDS):
            raise LogError(f"{path}:{number}: expected {len(FIELDS)} fields")
        try:
            pid, start, parent, ticks = (int(value) for value in parts[:4])
        except ValueError as error:
            raise LogError(f"{path}:{number}: {error}") from error
        if ticks < 0:
            raise LogError(f"{path}:{number}: negative CPU time")
        processes[(pid, start)] = {"parent": parent, "seconds": ticks / TICKS, "command": parts[4],
                                   "folder": parts[5]}
    return processes


def bench_of(folder):
    """The bench that a run folder of `signoff run` belongs to, with a planted fault's name before it."""
    fault = re.search(r"/faults/([^/]+)/", folder + "/")
    bench = re.search(r"/spec/([^/]+)/([^/]+)", folder)
    if bench:
        name = bench.group(1)
    elif re.search(r"/signoff/[^/]+/cells(/|$)", folder):
        name = "layout checks"
    else:
        return f"fault {fault.group(1)}" if fault else None
    return f"fault {fault.group(1)}: {name}" if fault else name


def by_bench(processes):
    """CPU seconds by bench. A process whose folder names no bench goes to its nearest ancestor's."""
    starts = defaultdict(list)
    for pid, start in processes:
        starts[pid].append(start)
    totals = defaultdict(float)
    for (pid, start), entry in processes.items():
        name = bench_of(entry["folder"])
        parent = entry["parent"]
        for _ in range(20):
            # a reused pid: the parent is the latest process of that pid started before its child
            earlier = [s for s in starts.get(parent, []) if s <= start]
            if name or not earlier:
                break
            start = max(earlier)
            ancestor = processes[(parent, start)]
            name = bench_of(ancestor["folder"])
            parent = ancestor["parent"]
        totals[name or "other"] += entry["seconds"]
    return dict(totals)


def report(processes, total_minutes):
    totals = by_bench(processes)
    counted = sum(totals.values()) / 60
    if total_minutes is not None and counted > total_minutes * 1.02:
        raise LogError(f"the processes sum to {counted:.1f} CPU-min, more than the run's {total_minutes:.1f}")
    rows = sorted(totals.items(), key=lambda item: -item[1])
    lines = [f"{'bench':<40} {'CPU-min':>8} {'share':>7}"]
    whole = total_minutes if total_minutes is not None else counted
    for name, seconds in rows:
        lines.append(f"{name:<40} {seconds / 60:8.1f} {100 * seconds / 60 / whole:6.1f}%")
    if total_minutes is not None:
        missed = total_minutes - counted
        lines.append(f"{'not seen by the watcher':<40} {missed:8.1f} {100 * missed / whole:6.1f}%")
    lines.append(f"{'total':<40} {whole:8.1f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    watching = commands.add_parser("watch")
    watching.add_argument("--log", required=True)
    watching.add_argument("--root", required=True, help="the clone that CI runs in")
    watching.add_argument("--interval", type=float, default=0.2)
    watching.add_argument("--until", type=int, help="stop once this process is gone")
    reporting = commands.add_parser("report")
    reporting.add_argument("--log", required=True)
    reporting.add_argument("--total", type=float, help="the run's user plus system CPU-min, from /usr/bin/time")
    args = parser.parse_args()
    if args.command == "watch":
        watch(args.log, args.root, args.interval, args.until)
    else:
        try:
            print(report(read_log(args.log), args.total))
        except LogError as error:
            sys.exit(str(error))


if __name__ == "__main__":
    main()
