import numpy as np
import pytest

import phases

NS = 1e-9
PERIOD = 10e-6
CYCLES = 3


def edge_times(gap_up=30, gap_down=45, early_1=8, early_2=12, lead=60, lag=1):
    """Edge times (ns) of every phase for a run with known timing."""
    rises = [PERIOD / 2 / NS + PERIOD / NS * k for k in range(CYCLES)]
    edges = {name: [] for name in ("p1", "p1e", "p2", "p2e", "strobe")}
    for rise in rises:
        fall = rise + PERIOD / 2 / NS
        p1_fall = rise + 2 + early_1
        p2_rise = p1_fall + gap_up
        p2e_fall = fall + 2 + lead
        p2_fall = p2e_fall + early_2
        p1_rise = p2_fall + gap_down
        edges["p1e"] += [(rise + 2, 0), (p1_rise + lag, 1)]
        edges["p1"] += [(p1_fall, 0), (p1_rise, 1)]
        edges["p2"] += [(p2_rise, 1), (p2_fall, 0)]
        edges["p2e"] += [(p2_rise + lag, 1), (p2e_fall, 0)]
        edges["strobe"] += [(rise + 1, 0), (fall + 2, 1)]
    return edges


def write_run(path, edges, vdd=1.8, ramp=1.0):
    """A wrdata file whose signals cross vdd/2 exactly at the given edges."""
    initial = {"p1": 1, "p1e": 1, "p2": 0, "p2e": 0, "strobe": 1}
    corners = [0.0, CYCLES * PERIOD / NS]
    for signal in edges.values():
        for time, _ in signal:
            corners += [time - ramp / 2, time + ramp / 2]
    time = np.unique(np.concatenate([corners, np.linspace(0, CYCLES * PERIOD / NS, 301)]))
    waves = {"vdd": np.full_like(time, vdd)}
    clock_rises = [PERIOD / 2 / NS + PERIOD / NS * k for k in range(CYCLES)]
    clock = [(t, 1) for t in clock_rises] + [(t + PERIOD / 2 / NS, 0) for t in clock_rises]
    for name, signal in [("clk", sorted(clock))] + list(edges.items()):
        level = initial.get(name, 0)
        points_t, points_v = [0.0], [level * vdd]
        for at, new in sorted(signal):
            points_t += [at - ramp / 2, at + ramp / 2]
            points_v += [level * vdd, new * vdd]
            level = new
        points_t.append(time[-1])
        points_v.append(level * vdd)
        waves[name] = np.interp(time, points_t, points_v)
    columns = []
    for name in phases.SIGNALS:
        columns += [time * NS, waves[name]]
    np.savetxt(path, np.column_stack(columns))
    return path


def run(tmp_path, **timing):
    path = write_run(tmp_path / "phases.dat", edge_times(**timing))
    return phases.measure(*phases.read_waves(path))


def test_known_timing(tmp_path):
    figures = run(tmp_path)
    assert figures["gap_ns"] == pytest.approx(30, abs=0.01)
    assert figures["gap_max_ns"] == pytest.approx(45, abs=0.01)
    assert figures["early_ns"] == pytest.approx(8, abs=0.01)
    assert figures["strobe_lead_ns"] == pytest.approx(60, abs=0.01)
    assert figures["rise_lag_ns"] == pytest.approx(1, abs=0.01)


@pytest.mark.parametrize("up, down", [(25, 40), (40, 25)])
def test_smaller_gap_either_way(tmp_path, up, down):
    assert run(tmp_path, gap_up=up, gap_down=down)["gap_ns"] == pytest.approx(25, abs=0.01)


@pytest.mark.parametrize("first, second", [(7, 11), (11, 7)])
def test_smaller_early_either_way(tmp_path, first, second):
    assert run(tmp_path, early_1=first, early_2=second)["early_ns"] == pytest.approx(7, abs=0.01)


def test_early_phase_after_its_phase_is_negative(tmp_path):
    assert run(tmp_path, early_1=-5)["early_ns"] == pytest.approx(-5, abs=0.01)


def test_strobe_after_p2e_is_negative(tmp_path):
    assert run(tmp_path, lead=-3)["strobe_lead_ns"] == pytest.approx(-3, abs=0.01)


def test_early_phase_rising_first_is_negative(tmp_path):
    assert run(tmp_path, lag=-2)["rise_lag_ns"] == pytest.approx(-2, abs=0.01)


def test_threshold_follows_supply(tmp_path):
    path = write_run(tmp_path / "phases.dat", edge_times(), vdd=1.62, ramp=20.0)
    figures = phases.measure(*phases.read_waves(path))
    assert figures["gap_ns"] == pytest.approx(30, abs=0.01)
    assert figures["strobe_lead_ns"] == pytest.approx(60, abs=0.01)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path / "phases.dat", edge_times())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert phases.main(["phases.py"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["gap_ns"]) == pytest.approx(30, abs=0.01)


def test_missing_file_fails(tmp_path, capsys):
    assert phases.main(["phases.py", str(tmp_path / "absent.dat")]) != 0
    assert capsys.readouterr().out == ""


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "phases.dat"
    path.write_text("time p1\n0 1.8\nnot a number\n")
    assert phases.main(["phases.py", str(path)]) != 0
    assert capsys.readouterr().out == ""


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "phases.dat"
    np.savetxt(path, np.ones((10, 6)))
    with pytest.raises(phases.TimingError):
        phases.read_waves(path)


def test_phase_that_never_moves_fails(tmp_path):
    edges = edge_times()
    edges["p2"] = []
    path = write_run(tmp_path / "phases.dat", edges)
    with pytest.raises(phases.TimingError):
        phases.measure(*phases.read_waves(path))
