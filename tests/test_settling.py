import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import settling  # noqa: E402

EDGE = 50e-6
TAU = 1e-6


def waveform(current_after_edge, stop=100e-6, step=10e-9, final=3e-6):
    time = np.arange(0, stop, step)
    enable = np.where(time >= EDGE, 1.8, 0.0)
    current = np.zeros_like(time)
    after = time >= EDGE
    current[after] = final * current_after_edge(time[after] - EDGE)
    return time, current, enable


def write(path, time, current, enable):
    np.savetxt(path, np.column_stack([time, current, time, enable]))
    return path


def exponential(elapsed):
    return 1 - np.exp(-elapsed / TAU)


# KNOWN ANSWERS
def test_exponential_settles_after_ln1000_tau():
    seconds = settling.settling_time(*waveform(exponential))
    assert seconds == pytest.approx(TAU * np.log(1000), rel=0.01)


def test_sign_of_current_does_not_matter():
    time, current, enable = waveform(exponential)
    seconds = settling.settling_time(time, -current, enable)
    assert seconds == pytest.approx(TAU * np.log(1000), rel=0.01)


def test_time_counts_from_the_rising_edge():
    time, current, enable = waveform(exponential)
    late = settling.settling_time(time, current, np.where(time >= EDGE + 5e-6, 1.8, 0.0))
    assert late == pytest.approx(TAU * np.log(1000) - 5e-6, rel=0.01)


def test_overshoot_from_above():
    seconds = settling.settling_time(*waveform(lambda elapsed: 1 + np.exp(-elapsed / (2 * TAU))))
    assert seconds == pytest.approx(2 * TAU * np.log(1000), rel=0.01)


# LATEST EXCURSION WINS
def glitches(first, second):
    def shape(elapsed):
        value = exponential(elapsed)
        value[(elapsed > 15e-6) & (elapsed < 15.1e-6)] += first
        value[(elapsed > 25e-6) & (elapsed < 25.1e-6)] += second
        return value
    return shape


@pytest.mark.parametrize("first, second", [(0.05, 0.002), (0.002, 0.05)])
def test_last_excursion_sets_the_time_in_either_order(first, second):
    seconds = settling.settling_time(*waveform(glitches(first, second)))
    assert seconds == pytest.approx(25.1e-6, abs=0.05e-6)


# FAILURES
def test_never_settling_waveform_fails():
    ramp = lambda elapsed: 0.5 + elapsed / 50e-6
    with pytest.raises(settling.SettlingError):
        settling.settling_time(*waveform(ramp))


def test_falling_enable_fails():
    time, current, enable = waveform(exponential)
    with pytest.raises(settling.SettlingError):
        settling.settling_time(time, current, 1.8 - enable)


def test_enable_that_never_rises_fails():
    time, current, _ = waveform(exponential)
    with pytest.raises(settling.SettlingError):
        settling.settling_time(time, current, np.zeros_like(time))


def run_script(path):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "settling.py"), str(path)],
                          capture_output=True, text=True)


def test_script_prints_figure(tmp_path):
    path = write(tmp_path / "wakeup.dat", *waveform(exponential))
    result = run_script(path)
    assert result.returncode == 0
    name, value = result.stdout.strip().split(" = ")
    assert name == "time_us"
    assert float(value) == pytest.approx(1e6 * TAU * np.log(1000), rel=0.01)


def test_script_fails_on_missing_file(tmp_path):
    result = run_script(tmp_path / "absent.dat")
    assert result.returncode != 0
    assert "time_us" not in result.stdout


@pytest.mark.parametrize("text", ["", "garbage here\n", "1 2 3\n4 5 6\n", "0 1 0 nan\n" * 20])
def test_script_fails_on_garbled_file(tmp_path, text):
    path = tmp_path / "wakeup.dat"
    path.write_text(text)
    result = run_script(path)
    assert result.returncode != 0
    assert "time_us" not in result.stdout


def test_script_fails_on_waveform_that_never_settles(tmp_path):
    path = write(tmp_path / "wakeup.dat", *waveform(lambda elapsed: 1 + 0.01 * np.sin(elapsed / TAU)))
    result = run_script(path)
    assert result.returncode != 0
    assert "time_us" not in result.stdout
