"""Turns on the machine's cores for ngspice runs.

A run starts only while fewer tasks are runnable on the machine than this process has cores, so
that the benches of a sign-off run, which start their runs side by side, never hold more runs at
once than there are cores. A 128-cycle conversion took twice its CPU time when 17 to 29 processes
shared 8 cores, and 16 copies of one deck on 8 cores each took 1.5 times the CPU time of 8
copies (doc/failures.rst, CI time).

Every waiting run holds a ticket, a file in one folder of the machine, locked for as long as its
process lives, so that a ticket left by a killed process is seen and removed. Tickets are served
in order of priority, then of arrival: the long conversions come first, so that they do not start
last and hold up the end of the run.
"""
import fcntl
import os
import threading
import time
from contextlib import contextmanager
from pathlib import Path

FOLDER = Path("/tmp/thermo-turns")   # one for the machine, as its cores are
POLL = 0.25                          # s between looks at the queue while waiting
RUNNING = "run-"                     # the prefix of a ticket whose run has its turn
LONGEST = 9                          # the highest priority


def cores():
    """The cores that this process may run on."""
    return len(os.sched_getaffinity(0))


def runnable(loadavg="/proc/loadavg"):
    """The tasks that the kernel counts as runnable now, this one among them."""
    fields = Path(loadavg).read_text().split()
    if len(fields) < 4 or "/" not in fields[3]:
        raise RuntimeError(f"{loadavg}: no running/total field in {fields!r}")
    running, _ = fields[3].split("/", 1)
    if not running.isdigit() or int(running) < 1:
        raise RuntimeError(f"{loadavg}: garbled running count {fields[3]!r}")
    return int(running)


def _alive(path):
    """Whether the process that made a ticket still holds its lock (None: the ticket is gone)."""
    try:
        with open(path) as handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                return True
            return False
    except FileNotFoundError:
        return None                  # taken away by its owner meanwhile


def admitted(name, tickets, busy, count):
    """Whether the waiting ticket `name` may start, given every ticket's name, the runnable tasks
    other than the one asking (busy) and the cores (count)."""
    started = [t for t in tickets if t.startswith(RUNNING)]
    waiting = sorted(t for t in tickets if not t.startswith(RUNNING))
    if name not in waiting:
        raise ValueError(f"{name} is not among the waiting tickets")
    # a run that has its turn but has not started yet is not runnable yet: count it all the same
    free = count - max(busy, len(started))
    return waiting.index(name) < free


class Turn:
    def __init__(self, folder, priority):
        if not 0 <= priority <= LONGEST:
            raise ValueError(f"priority {priority} is outside 0 to {LONGEST}")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        # higher priority first, then the earlier arrival; CLOCK_MONOTONIC is the machine's
        self.name = f"{LONGEST - priority}-{time.monotonic_ns():020d}-{os.getpid()}-{threading.get_ident()}"
        # locked under a hidden name first, so that no one takes it for a dead process's ticket
        hidden = self.folder / f".{self.name}"
        self.handle = open(hidden, "w")
        fcntl.flock(self.handle, fcntl.LOCK_EX)
        self.path = self.folder / self.name
        os.rename(hidden, self.path)
        self.mutex = None

    def wait(self, count, busy):
        """Wait for the turn, and return holding the queue's lock until started() is called."""
        while True:
            mutex = open(self.folder / ".lock", "w")
            fcntl.flock(mutex, fcntl.LOCK_EX)
            tickets = []
            for entry in os.listdir(self.folder):
                if entry.startswith("."):
                    continue
                if entry != self.name:
                    alive = _alive(self.folder / entry)
                    if alive is None:
                        continue
                    if not alive:
                        (self.folder / entry).unlink(missing_ok=True)
                        continue
                tickets.append(entry)
            if admitted(self.name, tickets, busy() - 1, count):
                started = self.folder / (RUNNING + self.name)
                os.rename(self.path, started)
                self.path = started
                self.mutex = mutex
                return
            mutex.close()
            time.sleep(POLL)

    def started(self):
        """The run's process exists: let the next ticket look."""
        if self.mutex is not None:
            self.mutex.close()
            self.mutex = None

    def close(self):
        self.started()
        self.path.unlink(missing_ok=True)
        self.handle.close()


@contextmanager
def turn(priority=0, folder=FOLDER, count=None, busy=runnable):
    """Wait for a core; call .started() on the result once the run's process has been started."""
    ticket = Turn(folder, priority)
    try:
        ticket.wait(count or cores(), busy)
        yield ticket
    finally:
        ticket.close()
