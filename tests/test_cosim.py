import re
import subprocess
from pathlib import Path

import pytest

import conversion
from conftest import ROOT


def reading(tmp_path, ones_percent, start_range=None, skip=None):
    """Conversion starts (us, range, repeats) and VALID (us, range) of the wrapper's bench."""
    defines = [f"-DSTART_RANGE={conversion.RANGE_CODES[start_range]}"] if start_range else []
    if skip:
        defines += [f"-DSKIP_FROM={skip[0]}", f"-DSKIP_TO={skip[1]}"]
    vvp = tmp_path / "start.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), *defines, f"-DONES_PERCENT={ones_percent}",
                    "-o", str(vvp), str(ROOT / "tests/cases/cosim/start_tb.sv"),
                    str(ROOT / "bench/cosim_top.sv"), str(ROOT / "rtl/thermo_ctrl.sv")], check=True)
    text = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True).stdout
    names = "LMH"
    starts = [(int(t), names[int(r)], int(n))
              for t, r, n in re.findall(r"^convert (\d+) range (\d) repeats (\d)", text, re.M)]
    valid = [(int(t), names[int(r)]) for t, r in re.findall(r"^valid (\d+) range (\d)", text, re.M)]
    assert len(valid) == 1, text
    return starts, valid[0]


def test_overloaded_first_reading_repeats_when_the_deck_expects(tmp_path):
    starts, valid = reading(tmp_path, 3)
    assert starts == [(55, "M", 0), (round(conversion.REPEAT_START * 1e6), "L", 1)]
    starts, valid = reading(tmp_path, 97)
    assert starts[1] == (1355, "H", 1)
    assert valid == (2815, "H")


@pytest.mark.parametrize("name", ["L", "H"])
def test_wrapper_starts_the_reading_as_the_repeat(tmp_path, name):
    starts, valid = reading(tmp_path, 40, name)
    assert starts == [(55, name, 1)]
    assert valid == (round(conversion.VALID_TIME * 1e6), name)
    assert conversion.VALID_TIME < conversion.STOP < conversion.REPEAT_START + conversion.CYCLES * 10e-6


def test_a_repeat_counts_as_the_second(tmp_path):
    # started in L, a count above the window goes back to M as the third conversion would
    starts, valid = reading(tmp_path, 97, "L")
    assert starts == [(55, "L", 1), (1355, "M", 2)]


def test_plain_wrapper_starts_in_m(tmp_path):
    starts, valid = reading(tmp_path, 40)
    assert starts == [(55, "M", 0)]
    assert valid == (1515, "M")


@pytest.mark.parametrize("ones_percent, name, corner", [(0, "L", "tt"), (0, "L", "ss_cold"), (100, "H", "ff_hot")])
def test_a_cut_overload_is_judged_as_the_whole_conversion(tmp_path, ones_percent, name, corner):
    skip = conversion.OVERLOAD_SKIP[corner]
    skipped = skip[1] - skip[0]
    starts, _ = reading(tmp_path, ones_percent, skip=skip)
    # the repeat starts the skipped cycles early, and the count of ones has them all
    assert starts[:2] == [(55, "M", 0), (round(conversion.REPEAT_START * 1e6) - 10 * skipped, name, 1)]


def test_a_skip_of_the_wrong_size_moves_the_repeat(tmp_path):
    starts, _ = reading(tmp_path, 0, skip=(48, 64))
    assert starts[1][0] == round(conversion.REPEAT_START * 1e6) - 10 * 16


def test_every_overloaded_corner_has_its_skip():
    assert set(conversion.OVERLOAD_SKIP) == set(conversion.OVERLOADS)
    for first, to in conversion.OVERLOAD_SKIP.values():
        assert 0 < first < to < conversion.CYCLES
