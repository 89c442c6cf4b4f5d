import numpy as np
import pytest

from counts import WaveformError, conversions, crossings, decision_swaps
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


def latch_run(decisions, swaps, settle=8e-9, width=70e-9, step=1e-9):
    """CLK, STROBE and COMP of a comparator whose STROBE pulse starts 2 ns after each clock fall and
    lasts `width`. It decides `settle` after the fall and reverses the decisions of the cycles in
    `swaps` 6 ns before STROBE falls."""
    cycles = len(decisions) + 1
    time = np.arange(0, cycles * PERIOD, step)
    falls = PERIOD * np.arange(1, cycles)
    waves = {"time": time, "clk": square(time, [(f - PERIOD / 2, f) for f in falls]),
             "strobe": square(time, [(f + 2e-9, f + 2e-9 + width) for f in falls])}
    reversal = 2e-9 + width - 6e-9
    spans = []
    for k, (fall, one) in enumerate(zip(falls, decisions)):
        end = fall + PERIOD + settle
        if k in swaps:
            spans.append((fall + settle, fall + reversal) if one else (fall + reversal, end))
        elif one:
            spans.append((fall + settle, end))
    waves["comp"] = square(time, spans)
    return waves, falls


def test_swapped_decisions_are_found_at_their_clock_falls():
    decisions = [True, False, True, True, False, False, True, False]
    swaps = {1, 3, 6}
    waves, falls = latch_run(decisions, swaps)
    found = decision_swaps(waves, VDD)
    assert found == pytest.approx(falls[sorted(swaps)], abs=2e-9)
    assert len(decision_swaps(latch_run(decisions, set())[0], VDD)) == 0


def test_slow_decision_is_not_a_swap():
    # decisions 45 ns after the clock fall inside a 130 ns STROBE, as at ss_cold and -20 C
    decisions = [True, False, True, False, True]
    waves, falls = latch_run(decisions, {3}, settle=45e-9, width=130e-9)
    assert decision_swaps(waves, VDD) == pytest.approx(falls[[3]], abs=2e-9)
    # with STROBE read backwards its falls come first and the pulses are refused
    inverted = dict(waves, strobe=VDD - waves["strobe"])
    with pytest.raises(WaveformError):
        decision_swaps(inverted, VDD)


def test_cycles_without_strobe_are_skipped():
    decisions = [True, False, True, False]
    waves, falls = latch_run(decisions, {2})
    waves["strobe"] = np.where(waves["time"] < falls[1] + 200e-9, 0.0, waves["strobe"])
    waves["comp"] = np.where(waves["time"] < falls[1] + 200e-9, 0.0, waves["comp"])
    assert decision_swaps(waves, VDD) == pytest.approx(falls[[2]], abs=2e-9)


def test_coarse_samples_at_the_read_instant_fail():
    # COMP falls 8 ns after the second clock fall, and no sample lies between 5 and 60 ns after it
    waves, falls = latch_run([True, False, True], set())
    gap = (waves["time"] > falls[1] + 5e-9) & (waves["time"] < falls[1] + 60e-9)
    thinned = {name: value[~gap] for name, value in waves.items()}
    with pytest.raises(WaveformError):
        decision_swaps(thinned, VDD)


def test_missing_or_garbled_latch_waveforms_fail():
    waves, _ = latch_run([True, False, True], set())
    for name in ("clk", "comp", "strobe"):
        without = dict(waves)
        del without[name]
        with pytest.raises(WaveformError):
            decision_swaps(without, VDD)
    nan = dict(waves, comp=waves["comp"].copy())
    nan["comp"][50] = np.nan
    with pytest.raises(WaveformError):
        decision_swaps(nan, VDD)
    with pytest.raises(WaveformError):
        decision_swaps(dict(waves, comp=waves["comp"][:-3]), VDD)
    with pytest.raises(WaveformError):
        decision_swaps(dict(waves, clk=np.zeros_like(waves["clk"])), VDD)
    with pytest.raises(WaveformError):
        decision_swaps(dict(waves, strobe=np.zeros_like(waves["strobe"])), VDD)
