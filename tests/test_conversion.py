import numpy as np
import pytest

from conversion import READING_BITS, reading_at_valid

VDD = 1.8


def bit_waves(code_before, code_after, switch, rise, points=12):
    """VALID rising at sample `rise`, with READING's twelve bits showing one code before sample
    `switch` and another from there on."""
    time = np.arange(points) * 1e-6
    waves = {"time": time, "valid": np.where(np.arange(points) >= rise, VDD, 0.0)}
    for position, name in enumerate(READING_BITS):
        weight = 1 << (11 - position)
        before = VDD if (code_before & 0xFFF) & weight else 0.0
        after = VDD if (code_after & 0xFFF) & weight else 0.0
        waves[name] = np.where(np.arange(points) >= switch, after, before)
    return waves


def test_positive_and_negative_codes():
    # 966 reversed bit by bit is 1596, and -319 read as unsigned is 3777
    assert reading_at_valid(bit_waves(0, 966, 4, 6), VDD) == 966
    assert reading_at_valid(bit_waves(0, -319, 4, 6), VDD) == -319
    assert reading_at_valid(bit_waves(0, -2048, 4, 6), VDD) == -2048
    assert reading_at_valid(bit_waves(0, 2047, 4, 6), VDD) == 2047


def test_code_is_taken_where_valid_rises():
    assert reading_at_valid(bit_waves(433, -319, 9, 6), VDD) == 433
    assert reading_at_valid(bit_waves(433, -319, 3, 6), VDD) == -319


def test_missing_or_garbled_bits_fail():
    waves = bit_waves(0, 966, 4, 6)
    without = dict(waves)
    del without[READING_BITS[5]]
    with pytest.raises(ValueError):
        reading_at_valid(without, VDD)
    nan = dict(waves)
    nan[READING_BITS[0]] = waves[READING_BITS[0]].copy()
    nan[READING_BITS[0]][2] = np.nan
    with pytest.raises(ValueError):
        reading_at_valid(nan, VDD)
    short = dict(waves)
    short["valid"] = waves["valid"][:-2]
    with pytest.raises(ValueError):
        reading_at_valid(short, VDD)


def test_no_valid_or_a_bit_between_the_rails_fails():
    waves = bit_waves(0, 966, 4, 20)
    with pytest.raises(ValueError):
        reading_at_valid(waves, VDD)
    moving = bit_waves(0, 966, 4, 6)
    moving[READING_BITS[3]] = moving[READING_BITS[3]].copy()
    moving[READING_BITS[3]][6] = VDD / 2
    with pytest.raises(ValueError):
        reading_at_valid(moving, VDD)
