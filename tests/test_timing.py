import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

from timing import LogError, parse, phases   # noqa: E402


def log(busy, en, int_rst, valid, total=12):
    lines = []
    for edge in range(total):
        bits = [1, 1, int(edge == busy[0]), int(busy[0] <= edge < busy[1]), int(en[0] <= edge < en[1]),
                int(edge == int_rst), int(edge >= valid)]
        lines.append(f"edge {edge} rst_n {bits[0]} enable {bits[1]} start {bits[2]} busy {bits[3]} "
                     f"en {bits[4]} int_rst {bits[5]} valid {bits[6]} count 7")
    return "\n".join(lines + ["done"])


def test_phases_of_a_known_reading():
    # BUSY from edge 2 to 9, EN from 2 to 7, INT_RST at 4, VALID from 9
    parts = phases(parse(log((2, 9), (2, 7), 4, 9)))
    assert parts == {"start_edge": 2, "wake": 2, "reset": 1, "converting": 2, "decode": 2, "busy": 7}


def test_longer_wake_up_is_not_taken_as_conversion():
    short = phases(parse(log((1, 9), (1, 7), 2, 9)))
    long = phases(parse(log((1, 9), (1, 7), 5, 9)))
    assert short["wake"] == 1 and long["wake"] == 4
    assert short["converting"] == 4 and long["converting"] == 1


def test_unfinished_log_fails():
    with pytest.raises(LogError, match="finish"):
        parse(log((2, 9), (2, 7), 4, 9).replace("done", ""))


def test_garbled_line_fails():
    text = log((2, 9), (2, 7), 4, 9).replace("busy 1", "busy x", 1)
    with pytest.raises(LogError, match="unparsed"):
        parse(text)


def test_reading_that_never_ends_fails():
    with pytest.raises(LogError, match="VALID"):
        phases(parse(log((2, 12), (2, 12), 4, 99)))
