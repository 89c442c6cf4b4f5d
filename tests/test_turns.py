"""Turns on the cores for ngspice runs."""
import fcntl
import threading
import time

import pytest

from runners import turns


def test_runnable_reads_the_running_field(tmp_path):
    loadavg = tmp_path / "loadavg"
    loadavg.write_text("3.10 2.00 1.50 7/412 98765\n")
    assert turns.runnable(loadavg) == 7


@pytest.mark.parametrize("text", ["3.10 2.00 1.50\n", "3.10 2.00 1.50 x/412 98765\n", "1 1 1 0/10 5\n", ""])
def test_garbled_loadavg_fails(tmp_path, text):
    loadavg = tmp_path / "loadavg"
    loadavg.write_text(text)
    with pytest.raises(RuntimeError):
        turns.runnable(loadavg)


def test_missing_loadavg_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        turns.runnable(tmp_path / "none")


def test_as_many_start_as_cores_are_free():
    waiting = ["9-01", "9-02", "9-03", "9-04"]
    assert [turns.admitted(t, waiting, busy=5, count=8) for t in waiting] == [True, True, True, False]
    assert not any(turns.admitted(t, waiting, busy=8, count=8) for t in waiting)


def test_higher_priority_goes_first_whatever_the_arrival():
    late_long, early_short = "7-02", "9-01"       # priority 2 arrived second, priority 0 first
    for tickets in ([late_long, early_short], [early_short, late_long]):
        assert turns.admitted(late_long, tickets, busy=7, count=8)
        assert not turns.admitted(early_short, tickets, busy=7, count=8)


def test_started_runs_count_before_their_process_is_runnable():
    tickets = ["run-9-01", "run-9-02", "run-9-03", "9-04", "9-05"]
    # three runs have their turn; only one is runnable yet
    assert turns.admitted("9-04", tickets, busy=1, count=4)
    assert not turns.admitted("9-05", tickets, busy=1, count=4)


def test_a_ticket_not_waiting_fails():
    with pytest.raises(ValueError):
        turns.admitted("9-09", ["9-01"], busy=0, count=8)


def test_priority_outside_its_span_fails(tmp_path):
    with pytest.raises(ValueError):
        turns.Turn(tmp_path, turns.LONGEST + 1)


def test_turn_on_an_idle_machine_starts_at_once(tmp_path):
    with turns.turn(0, folder=tmp_path, count=1, busy=lambda: 1) as turn:
        turn.started()
        assert [p.name.startswith(turns.RUNNING) for p in tmp_path.iterdir() if not p.name.startswith(".")] == [True]
    assert [p for p in tmp_path.iterdir() if not p.name.startswith(".")] == []


def test_a_dead_process_ticket_is_removed(tmp_path):
    (tmp_path / "0-00000000000000000001-1-1").write_text("")      # no lock: its process is gone
    with turns.turn(0, folder=tmp_path, count=1, busy=lambda: 1) as turn:
        turn.started()
    assert not (tmp_path / "0-00000000000000000001-1-1").exists()


def test_a_live_ticket_ahead_holds_the_turn_until_it_ends(tmp_path):
    ahead = tmp_path / "0-00000000000000000001-1-1"
    handle = open(ahead, "w")
    fcntl.flock(handle, fcntl.LOCK_EX)
    started = []

    def ask():
        with turns.turn(0, folder=tmp_path, count=1, busy=lambda: 1) as turn:
            started.append(time.monotonic())
            turn.started()

    asker = threading.Thread(target=ask)
    asker.start()
    time.sleep(4 * turns.POLL)
    assert started == []
    released = time.monotonic()
    ahead.unlink()
    handle.close()
    asker.join(10)
    assert started and started[0] >= released
