import math

import numpy as np
import pytest

from loopgain import LoopGainError, main, measure, read

FREQUENCY = np.logspace(1, 9, 321)


def two_pole(gain, pole1_hz, pole2_hz, frequency=FREQUENCY):
    s = 1j * frequency
    loop = gain / ((1 + s / pole1_hz) * (1 + s / pole2_hz))
    return 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def write(path, frequency, magnitude_db, phase_deg):
    rows = [" frequency loop_db loop_deg"]
    rows += [f" {f:.10e} {m:.10e} {p:.10e}" for f, m, p in zip(frequency, magnitude_db, phase_deg)]
    path.write_text("\n".join(rows) + "\n")


def test_two_pole_margin_and_crossing():
    # Second pole at the crossing: 45 deg from it and about 90 from the first pole.
    crossing, pole1 = 1e6, 1e3
    gain = math.sqrt(2 * (1 + (crossing / pole1) ** 2))
    figures = measure(FREQUENCY, *two_pole(gain, pole1, crossing))
    expected = 180 - 45 - math.degrees(math.atan(crossing / pole1))
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=0.3)
    assert figures["unity_gain_hz"] == pytest.approx(crossing, rel=0.01)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_margin_follows_second_pole():
    wide = measure(FREQUENCY, *two_pole(1e4, 1e2, 4e6))
    narrow = measure(FREQUENCY, *two_pole(1e4, 1e2, 0.5e6))
    assert wide["phase_margin_deg"] > 70
    assert narrow["phase_margin_deg"] < 40


def test_first_crossing_is_taken():
    # A loop gain that dips below unity, rises again and falls a second time.
    magnitude = np.where(FREQUENCY < 1e5, 20.0, np.where(FREQUENCY < 1e6, -5.0, np.where(FREQUENCY < 1e7, 5.0, -20.0)))
    phase = np.full_like(FREQUENCY, -80.0)
    phase[FREQUENCY >= 1e6] = -170.0
    figures = measure(FREQUENCY, magnitude, phase)
    assert 7e4 < figures["unity_gain_hz"] < 1.1e5
    assert figures["phase_margin_deg"] == pytest.approx(100.0)


def test_inverted_loop_fails():
    magnitude, phase = two_pole(1e3, 1e3, 1e7)
    with pytest.raises(LoopGainError):
        measure(FREQUENCY, magnitude, phase + 180.0)


def test_inverted_integrator_fails():
    magnitude = 100 - 20 * np.log10(FREQUENCY)
    with pytest.raises(LoopGainError):
        measure(FREQUENCY, magnitude, np.full_like(FREQUENCY, 90.0))


def test_loop_below_unity_fails():
    with pytest.raises(LoopGainError):
        measure(FREQUENCY, *two_pole(0.5, 1e3, 1e7))


def test_loop_never_crossing_fails():
    with pytest.raises(LoopGainError):
        measure(FREQUENCY, *two_pole(1e6, 1e6, 1e8, np.logspace(1, 5, 81)))


def test_file_round_trip_and_prefix(tmp_path, monkeypatch, capsys):
    crossing, pole1 = 1e6, 1e3
    gain = math.sqrt(2 * (1 + (crossing / pole1) ** 2))
    write(tmp_path / "loop.dat", FREQUENCY, *two_pole(gain, pole1, crossing))
    write(tmp_path / "follower.dat", FREQUENCY, *two_pole(1e4, 1e2, 4e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["loop.dat", "follower=follower.dat"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["unity_gain_hz"]) == pytest.approx(crossing, rel=0.01)
    assert float(printed["follower_phase_margin_deg"]) > 70


@pytest.mark.parametrize("text", [
    "",
    "frequency loop_db loop_deg\n",
    "frequency loop_db loop_deg\n1 2 3\n2 x 4\n10 -1 -90\n",
    "frequency loop_db\n1 20\n10 -20\n100 -40\n",
    "frequency loop_db loop_deg\n1 20 0\n10 nan -90\n100 -40 -120\n",
    "time v(out)\n0 1\n1 2\n2 3\n",
])
def test_garbled_file_fails(tmp_path, monkeypatch, text):
    (tmp_path / "loop.dat").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(LoopGainError):
        read(tmp_path / "loop.dat")
    assert main(["loop.dat"]) == 1


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["loop.dat"]) == 1
    assert main([]) == 2
