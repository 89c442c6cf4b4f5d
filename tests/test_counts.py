import numpy as np
import pytest

from counts import WaveformError, conversions, crossings
from model import subranges

VDD = 1.8
PERIOD = 10e-6
STEP = 50e-9


def square(time, edges_high):
    """A 0/VDD signal that is high inside each (start, end) pair."""
    signal = np.zeros_like(time)
    for start, end in edges_high:
        signal[(time >= start) & (time < end)] = VDD
    return signal


def synthetic_run(decisions_by_conversion, ranges, table):
    """Waveforms of back-to-back conversions whose decisions and unit counts are known."""
    total_cycles = sum(len(d) + 2 for d in decisions_by_conversion) + 2
    time = np.arange(0, total_cycles * PERIOD, STEP)
    rises = PERIOD / 2 + PERIOD * np.arange(total_cycles)
    waves = {"time": time, "clk": square(time, [(r, r + PERIOD / 2) for r in rises])}
    int_rst, comp_high = [], []
    units = np.zeros(len(time), int)
    vbe = np.zeros(len(time), int)
    cycle = 1
    for decisions, name in zip(decisions_by_conversion, ranges):
        subrange = table[name]
        reset_edge = rises[cycle]
        int_rst.append((reset_edge + 2e-9, reset_edge + PERIOD + 2e-9))
        first = cycle + 1                       # edge that ends the reset cycle
        previous = False
        for k, one in enumerate(decisions):
            edge = rises[first + k]
            span = (time >= edge + 3e-9) & (time < edge + PERIOD + 3e-9)
            units[span] = subrange.a1 if previous else subrange.a0
            vbe[span] = subrange.b
            # the comparator decides at the fall before the next edge and holds to it
            if one:
                comp_high.append((edge + PERIOD / 2 + 10e-9, edge + PERIOD + 20e-9))
            previous = one
        cycle = first + len(decisions) + 1
    waves["int_rst"] = square(time, int_rst)
    waves["comp"] = square(time, comp_high)
    # decision k is read at edge k+1, so shift comp by one cycle: build it from the edges directly
    groups = [16, 8, 8, 4, 2, 1]
    for index, k in enumerate(range(5, -1, -1)):
        bits = np.zeros(len(time))
        remaining = units.copy()
        for position, size in enumerate(groups):
            taken = remaining >= size
            if position == index:
                bits = np.where(taken, VDD, 0.0)
            remaining = np.where(taken, remaining - size, remaining)
        waves[f"dv{k}"] = bits
    waves["vb1"] = np.where(vbe >= 2, VDD, 0.0)
    waves["vb0"] = np.where(vbe % 2 == 1, VDD, 0.0)
    return waves


@pytest.fixture
def table():
    return subranges.load()


def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert crossings(time, signal, 0.9, rising=True) == pytest.approx([0.5])
    assert crossings(time, signal, 0.9, rising=False) == pytest.approx([2.5])


def test_counts_and_ranges_of_two_conversions(table):
    rng = np.random.default_rng(7)
    first = rng.random(128) < 0.3
    second = rng.random(128) < 0.7
    waves = synthetic_run([first, second], ["M", "L"], table)
    found = conversions(waves, VDD, table)
    assert [f["range"] for f in found] == ["M", "L"]
    assert [f["count"] for f in found] == [int(first.sum()), int(second.sum())]
    assert found[0]["count"] != found[1]["count"]


def test_swapped_unit_counts_are_refused(table):
    # a1 after a zero and a0 after a one: the feedback sign is wrong
    decisions = np.random.default_rng(3).random(128) < 0.5
    waves = synthetic_run([decisions], ["H"], table)
    swapped = synthetic_run([~decisions], ["H"], table)
    waves["comp"] = swapped["comp"]
    with pytest.raises(WaveformError):
        conversions(waves, VDD, table)


def test_short_run_fails(table):
    decisions = np.ones(128, bool)
    waves = synthetic_run([decisions], ["M"], table)
    keep = waves["time"] < 100 * PERIOD
    cut = {name: value[keep] for name, value in waves.items()}
    with pytest.raises(WaveformError):
        conversions(cut, VDD, table)


def test_missing_and_garbled_waveforms_fail(table):
    waves = synthetic_run([np.zeros(128, bool)], ["M"], table)
    without = dict(waves)
    del without["comp"]
    with pytest.raises(WaveformError):
        conversions(without, VDD, table)
    garbled = dict(waves)
    garbled["dv3"] = waves["dv3"][:-5]
    with pytest.raises(WaveformError):
        conversions(garbled, VDD, table)
    nan = dict(waves)
    nan["clk"] = waves["clk"].copy()
    nan["clk"][100] = np.nan
    with pytest.raises(WaveformError):
        conversions(nan, VDD, table)
