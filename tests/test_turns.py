"""Turns on the cores for ngspice runs, and runs shared between the benches of one sign-off run."""
import fcntl
import threading
import time

import pytest

from runners import ngspice, turns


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


DECK = """* shared run
V1 a 0 1
R1 a 0 1k
.include {cells}
.control
op
wrdata level.dat v(a)
.endc
.end
"""


def test_comment_lines_of_a_named_project_file_leave_the_key(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "ROOT", tmp_path)
    one, two, three = (tmp_path / name for name in ("one.spice", "two.spice", "three.spice"))
    one.write_text("* The cells of bench conversion\nR2 a 0 2k\n")
    two.write_text("* The cells of bench model\nR2 a 0 2k\n")
    three.write_text("* The cells of bench model\nR2 a 0 3k\n")
    keys = [ngspice.deck_key(DECK.format(cells=path)) for path in (one, two, three)]
    assert keys[0] == keys[1] != keys[2]
    assert ngspice.deck_key(DECK.format(cells=one), init=["set x"]) != keys[0]


CELLS = """* The cells of bench model
.subckt front a b
R1 a b 1k
.ends
.subckt integrator a b
R1 a b {width}
.ends
.subckt top a b
Xfront a b front
Xintegrator a b integrator
.ends
"""


@pytest.mark.parametrize("instance, changes", [("Xdut a 0 front", False), ("Xdut a 0 top", True)])
def test_a_patch_changes_the_key_of_the_decks_that_reach_it(monkeypatch, tmp_path, instance, changes):
    monkeypatch.setattr(ngspice, "ROOT", tmp_path)
    keys = []
    for width in ("0.42k", "4.2k"):
        cells = tmp_path / width / "cells.spice"
        cells.parent.mkdir()
        cells.write_text(CELLS.format(width=width))
        keys.append(ngspice.deck_key(f"* deck\n.include {cells}\nV1 a 0 1\n{instance}\n.end\n"))
    assert (keys[0] != keys[1]) == changes


def test_a_netlist_outside_the_project_copy_is_read_too(monkeypatch, tmp_path):
    # a planted fault's benches run from a copy of the project, with the netlist in the run's folder
    monkeypatch.setattr(ngspice, "ROOT", tmp_path / "copy")
    keys = []
    for width in ("0.42k", "4.2k"):
        cells = tmp_path / "build" / width / "cells.spice"
        cells.parent.mkdir(parents=True)
        cells.write_text(CELLS.format(width=width))
        keys.append(ngspice.deck_key(f"* deck\n.include {cells}\nV1 a 0 1\nXdut a 0 front\n.end\n"))
    assert keys[0] == keys[1]


def test_continued_lines_are_read_whole(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "ROOT", tmp_path)
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt front a b\nR1 a b 1k\n.ends\n.subckt other a b\nR1 a b 2k\n.ends\n")
    one = ngspice.deck_key(f".include {cells}\nXdut a 0\n+ front\n.end\n")
    cells.write_text(".subckt front a b\nR1 a b 1k\n.ends\n.subckt other a b\nR1 a b 3k\n.ends\n")
    assert ngspice.deck_key(f".include {cells}\nXdut a 0\n+ front\n.end\n") == one
    cells.write_text(".subckt front a b\nR1 a b 5k\n.ends\n.subckt other a b\nR1 a b 3k\n.ends\n")
    assert ngspice.deck_key(f".include {cells}\nXdut a 0\n+ front\n.end\n") != one


def test_spec_and_fault_runs_share_one_store(monkeypatch, tmp_path):
    out = tmp_path / "build/signoff/thermo"
    stores = []
    for folder in (out / "spec/model/tt", out / "spec/conversion/ss_cold",
                   out / "faults/unity_switch_wide/run/spec/model/ff_hot"):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        stores.append(ngspice.shared_store())
    assert stores == [out / ".shared"] * 3


def test_a_folder_of_another_shape_shares_nothing(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "somewhere/model/tt"))
    assert ngspice.shared_store() is None


def test_a_second_bench_copies_the_first_run(monkeypatch, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("R2 a 0 2k\n")
    monkeypatch.setattr(ngspice, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "model" / "tt"))
    ngspice.REUSED.clear()
    first = ngspice.run(DECK.format(cells=cells), tmp_path / "spec/model/tt/run", "shared", shared=True)
    second = ngspice.run(DECK.format(cells=cells), tmp_path / "spec/conversion/tt/run", "shared", shared=True)
    assert second == first
    assert (tmp_path / "spec/conversion/tt/run/level.dat").read_text() == \
        (tmp_path / "spec/model/tt/run/level.dat").read_text()
    assert ngspice.REUSED["shared"] == 1


def test_a_failed_run_is_not_shared(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "model" / "tt"))
    ngspice.REUSED.clear()
    broken = "* broken\nV1 a 0 1\nR1 a 0 1k\n.include " + str(tmp_path / "missing.spice") + "\n.control\nop\n.endc\n.end\n"
    for bench in ("model", "conversion"):
        with pytest.raises(ngspice.SimulationError):
            ngspice.run(broken, tmp_path / f"spec/{bench}/tt/run", "broken", shared=True)
    assert ngspice.REUSED["broken"] == 0


def test_outside_a_sign_off_run_nothing_is_shared(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ngspice.shared_store() is None


def test_runs_of_one_deck_under_two_names_keep_their_own_logs(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "model" / "tt"))
    ngspice.REUSED.clear()
    deck = "* one deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    ngspice.run(deck, tmp_path / "spec/model/tt/run", "first", shared=True)
    ngspice.run(deck, tmp_path / "spec/conversion/tt/run", "second", shared=True)
    assert (tmp_path / "spec/conversion/tt/run/second.log").exists()
    assert ngspice.REUSED["second"] == 0
    assert ngspice.reused_line() == "runs copied from another bench of this sign-off run: none"
