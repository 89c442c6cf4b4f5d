import subprocess
import sys

import pytest

import ci_cpu
from conftest import ROOT

CASE = ROOT / "tests/cases/ci_cpu"
RUN = "/ci/build/signoff/thermo"


def entry(seconds, folder, parent=1):
    return {"parent": parent, "seconds": seconds, "command": "ngspice", "folder": folder}


# FOLDERS

def test_bench_and_fault_from_the_run_folder():
    assert ci_cpu.bench_of(f"{RUN}/spec/conversion/tt/t-20.0") == "conversion"
    assert ci_cpu.bench_of(f"{RUN}/spec/integrator/tt_sample_7") == "integrator"
    assert ci_cpu.bench_of(f"{RUN}/faults/startup_open/copy/build/signoff/thermo/spec/startup/ss_cold") \
        == "fault startup_open: startup"
    assert ci_cpu.bench_of(f"{RUN}/faults/unity_switch_wide") == "fault unity_switch_wide"
    assert ci_cpu.bench_of("/ci/build/signoff/frontend/cells/frontend") == "layout checks"
    assert ci_cpu.bench_of("/ci") is None


# ATTRIBUTION

def test_child_without_a_bench_folder_goes_to_its_parent():
    processes = {
        (100, 5): entry(30.0, f"{RUN}/spec/model/ss_cold"),
        (101, 6): entry(120.0, "/tmp", parent=100),
        (102, 7): entry(12.0, "/ci"),
    }
    totals = ci_cpu.by_bench(processes)
    assert totals == {"model": 150.0, "other": 12.0}


def test_reused_pid_is_matched_by_start_time():
    processes = {
        (200, 10): entry(1.0, f"{RUN}/spec/loop/tt"),
        (200, 50): entry(1.0, f"{RUN}/spec/power/tt"),
        (300, 60): entry(8.0, "/tmp", parent=200),
        (301, 20): entry(4.0, "/tmp", parent=200),
    }
    totals = ci_cpu.by_bench(processes)
    assert totals == {"loop": 5.0, "power": 9.0}


def test_report_orders_by_time_and_states_what_was_missed():
    processes = {(1, 1): entry(60.0, f"{RUN}/spec/comparator/tt"), (2, 1): entry(180.0, f"{RUN}/spec/conversion/tt")}
    lines = ci_cpu.report(processes, total_minutes=5.0).splitlines()
    assert lines[1].split()[:2] == ["conversion", "3.0"]
    assert lines[2].split()[:2] == ["comparator", "1.0"]
    assert lines[3].split()[-2:] == ["1.0", "20.0%"]
    assert lines[-1].split()[-1] == "5.0"


def test_report_fails_when_the_processes_exceed_the_run():
    processes = {(1, 1): entry(600.0, f"{RUN}/spec/conversion/tt")}
    with pytest.raises(ci_cpu.LogError, match="more than"):
        ci_cpu.report(processes, total_minutes=5.0)


# LOG FILES

def test_log_round_trip(tmp_path):
    log = tmp_path / "cpu.tsv"
    ci_cpu.write_log(log, {(7, 3): (1, 250, "ngspice", f"{RUN}/spec/ratio/tt_sample_2")})
    processes = ci_cpu.read_log(log)
    assert processes[(7, 3)]["seconds"] == pytest.approx(250 / ci_cpu.TICKS)
    assert processes[(7, 3)]["folder"].endswith("tt_sample_2")


def test_missing_log_fails(tmp_path):
    with pytest.raises(ci_cpu.LogError, match="missing"):
        ci_cpu.read_log(tmp_path / "none.tsv")


def test_garbled_log_fails():
    with pytest.raises(ci_cpu.LogError, match="fields"):
        ci_cpu.read_log(CASE / "garbled.tsv")
    with pytest.raises(ci_cpu.LogError, match="header"):
        ci_cpu.read_log(CASE / "no_header.tsv")


# A PROCESS WITH A KNOWN CPU TIME

def test_watcher_sees_a_known_cpu_time(tmp_path):
    burn = "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass\n"
    log = tmp_path / "cpu.tsv"
    worker = subprocess.Popen([sys.executable, "-c", burn], cwd=tmp_path)
    watcher = subprocess.run([sys.executable, str(ROOT / "bench/ci_cpu.py"), "watch", "--log", str(log),
                              "--root", str(tmp_path), "--interval", "0.05", "--until", str(worker.pid)],
                             timeout=60)
    worker.wait()
    assert watcher.returncode == 0
    seconds = [p["seconds"] for p in ci_cpu.read_log(log).values() if p["command"].startswith("python")]
    assert len(seconds) == 1
    assert 0.45 <= seconds[0] <= 0.8
