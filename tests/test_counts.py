import numpy as np
import pytest

from counts import (CYCLES, WaveformError, conversions, crossings, decision_swaps, end_levels,
                    levels_after_reset, overload_sequence, railed)
import counts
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


def latch_run(decisions, swaps, settle=8e-9, width=70e-9, step=1e-9, reversal=None):
    """STROBE and the StrongARM outputs of a comparator whose STROBE pulse starts 2 ns after each
    clock fall and lasts `width`. It decides `settle` after STROBE rises, reverses the decisions of
    the cycles in `swaps` at `reversal` after STROBE rises (6 ns before it falls by default), and
    resets both outputs 3 ns after STROBE falls."""
    cycles = len(decisions) + 1
    time = np.arange(0, cycles * PERIOD, step)
    rises = PERIOD * np.arange(1, cycles) + 2e-9
    reversal = width - 6e-9 if reversal is None else reversal
    waves = {"time": time, "strobe": square(time, [(r, r + width) for r in rises])}
    high = {"outp": [], "outn": []}
    for k, (rise, one) in enumerate(zip(rises, decisions)):
        first, other = ("outp", "outn") if one else ("outn", "outp")
        reset = rise + width + 3e-9
        if k in swaps:
            high[first].append((rise + settle, rise + reversal))
            high[other].append((rise + reversal, reset))
        else:
            high[first].append((rise + settle, reset))
    waves.update({name: square(time, spans) for name, spans in high.items()})
    return waves, rises


def test_swapped_decisions_are_found_at_their_strobe_rises():
    decisions = [True, False, True, True, False, False, True, False]
    swaps = {1, 3, 6}
    waves, rises = latch_run(decisions, swaps)
    assert decision_swaps(waves, VDD) == pytest.approx(rises[sorted(swaps)], abs=2e-9)
    assert len(decision_swaps(latch_run(decisions, set())[0], VDD)) == 0
    # OUTP and OUTN named the other way round find the same cycles
    crossed = dict(waves, outp=waves["outn"], outn=waves["outp"])
    assert decision_swaps(crossed, VDD) == pytest.approx(rises[sorted(swaps)], abs=2e-9)


def test_slow_decision_is_not_a_swap():
    # a decision 84 ns into a 133 ns STROBE, as at ss_cold and -20 C near the threshold
    decisions = [True, False, True, False, True]
    waves, rises = latch_run(decisions, {3}, settle=84e-9, width=133e-9)
    assert decision_swaps(waves, VDD) == pytest.approx(rises[[3]], abs=2e-9)


def test_reversal_in_the_reset_belongs_to_its_own_strobe():
    # the latch turns over 1 ns after STROBE falls, before the reset switches clear it
    decisions = [True, False, True, False]
    waves, rises = latch_run(decisions, {2}, reversal=71e-9)
    assert decision_swaps(waves, VDD) == pytest.approx(rises[[2]], abs=2e-9)
    # STROBE read backwards puts the reversal in the next period
    inverted = dict(waves, strobe=VDD - waves["strobe"])
    assert decision_swaps(inverted, VDD) != pytest.approx(rises[[2]], abs=2e-9)


def test_small_difference_is_no_decision():
    waves, _ = latch_run([True, False, True], {1})
    quarter = dict(waves, outp=waves["outp"] / 4, outn=waves["outn"] / 4)
    assert len(decision_swaps(quarter, VDD)) == 0


def test_missing_or_garbled_latch_waveforms_fail():
    waves, _ = latch_run([True, False, True], set())
    for name in ("strobe", "outp", "outn"):
        without = dict(waves)
        del without[name]
        with pytest.raises(WaveformError):
            decision_swaps(without, VDD)
    nan = dict(waves, outp=waves["outp"].copy())
    nan["outp"][50] = np.nan
    with pytest.raises(WaveformError):
        decision_swaps(nan, VDD)
    with pytest.raises(WaveformError):
        decision_swaps(dict(waves, outn=waves["outn"][:-3]), VDD)
    with pytest.raises(WaveformError):
        decision_swaps(dict(waves, strobe=np.zeros_like(waves["strobe"])), VDD)
    with pytest.raises(WaveformError):
        decision_swaps(dict(waves, time=waves["time"][::-1].copy()), VDD)


def bits(decisions):
    return "".join("1" if one else "0" for one in decisions)


def test_repeat_cut_short_is_read_only_when_asked(table):
    rng = np.random.default_rng(11)
    first = rng.random(128) < 0.03
    second = rng.random(128) < 0.4
    waves = synthetic_run([first, second], ["M", "L"], table)
    found = conversions(waves, VDD, table)
    assert found[0]["decisions"] == bits(first)
    # the second conversion starts at the clock rise at 132.5 periods; keep its first 8 cycles
    keep = waves["time"] < 132.5 * PERIOD + 8 * PERIOD + 2 * STEP
    cut = {name: value[keep] for name, value in waves.items()}
    with pytest.raises(WaveformError):
        conversions(cut, VDD, table)
    whole, repeat = conversions(cut, VDD, table, cut_short=True)
    assert (whole["range"], whole["cycles"], whole["count"]) == ("M", CYCLES, int(first.sum()))
    assert (repeat["range"], repeat["cycles"]) == ("L", 8)
    assert repeat["decisions"] == bits(second[:8])
    assert repeat["count"] == int(second[:8].sum())


def level_run(offsets, reset_level, cycles_before=3):
    """A clock, VCM at 0.55 V and OUT - VCM that holds `reset_level` at the end of the reset
    cycle's clock-high phase and offsets[k] at the end of that of cycle k after it. Elsewhere
    OUT - VCM is 0.1 V, so a level read at the wrong edge shows."""
    cycles = cycles_before + 1 + len(offsets) + 1
    time = np.arange(0, cycles * PERIOD, STEP / 5)
    rises = PERIOD / 2 + PERIOD * np.arange(cycles)
    clk = square(time, [(r, r + PERIOD / 2) for r in rises])
    difference = np.full_like(time, 0.1)
    ends = rises[cycles_before:cycles_before + 1 + len(offsets)] + PERIOD / 2
    for end, value in zip(ends, [reset_level] + list(offsets)):
        difference[(time >= end - 200e-9) & (time < end)] = value
    start = rises[cycles_before + 1] + 2e-9
    return {"time": time, "clk": clk, "vcm": np.full_like(time, 0.55), "out": 0.55 + difference}, start


def test_levels_after_reset():
    offsets = [0.030, 0.010, -0.020, 0.004]
    waves, start = level_run(offsets, 0.002)
    assert levels_after_reset(waves, start, 4) == pytest.approx([0.002] + offsets, abs=1e-9)
    assert levels_after_reset(waves, start, 2) == pytest.approx([0.002, 0.030, 0.010], abs=1e-9)
    # read at the rising edges, every level would be 0.1 V
    inverted = dict(waves, clk=VDD - waves["clk"])
    assert levels_after_reset(inverted, start, 4)[1] == pytest.approx(0.1)


def test_levels_after_reset_fail_on_short_or_missing_input():
    waves, start = level_run([0.03, 0.01], 0.002)
    with pytest.raises(WaveformError):
        levels_after_reset(waves, start, 5)
    with pytest.raises(WaveformError):
        levels_after_reset(waves, waves["time"][0] + 1e-9, 1)
    without = dict(waves)
    del without["vcm"]
    with pytest.raises(WaveformError):
        levels_after_reset(without, start, 2)
    nan = dict(waves, out=waves["out"].copy())
    nan["out"][10] = np.nan
    with pytest.raises(WaveformError):
        levels_after_reset(nan, start, 2)


def conversion(name, count, cycles=CYCLES):
    return {"range": name, "count": count, "cycles": cycles, "start": 0.0, "decisions": ""}


def test_overload_sequence_in_both_directions(table):
    below, above = table.window_low - 4, table.window_high + 3
    first, repeat = overload_sequence([conversion("M", below), conversion("L", 3, 8)], table, "L")
    assert (first["count"], repeat["range"]) == (below, "L")
    first, repeat = overload_sequence([conversion("M", above), conversion("H", 6, 8)], table, "H")
    assert (first["count"], repeat["range"]) == (above, "H")


def test_overload_sequence_refuses_other_sequences(table):
    below, above = table.window_low - 4, table.window_high + 3
    refused = [
        ([conversion("M", below), conversion("L", 3, 8)], "H"),        # overloaded at the other end
        ([conversion("M", above), conversion("L", 3, 8)], "L"),        # M above the window, yet L
        ([conversion("M", below), conversion("H", 3, 8)], "L"),        # repeat in the wrong sub-range
        ([conversion("M", table.window_low), conversion("L", 3, 8)], "L"),   # inside the window
        ([conversion("L", below), conversion("L", 3, 8)], "L"),        # first conversion not in M
        ([conversion("M", below, 60), conversion("L", 3, 8)], "L"),    # M cut short
        ([conversion("M", below)], "L"),                               # no repeat
        ([conversion("M", below), conversion("L", 3), conversion("M", 90, 8)], "L"),
        ([], "L"),
    ]
    for found, neighbour in refused:
        with pytest.raises(WaveformError):
            overload_sequence(found, table, neighbour)


def test_residue_sums_the_running_count():
    # ones at cycles 2 and 4 of 4: running counts 0 1 1 2
    assert counts.residue("0101") == 4
    assert counts.residue("1010") == 6
    assert counts.residue("1" * 32) == 528
    assert counts.residue("0" * 128) == 0


def test_residue_refuses_garbled_decisions():
    for bad in ("", "01x1", "0121"):
        with pytest.raises(counts.WaveformError):
            counts.residue(bad)


@pytest.mark.parametrize("value, name", [(False, "L"), (True, "H")])
def test_a_cut_conversion_counts_its_skipped_cycles_as_the_last_decision(table, value, name):
    # 48 cycles before the skip and 4 after it stand for 128; the repeat follows in full
    rng = np.random.default_rng(5)
    first = np.r_[rng.random(40) < 0.5, np.full(12, value)]
    second = rng.random(128) < 0.4
    waves = synthetic_run([first, second], ["M", name], table)
    cut, repeat = conversions(waves, VDD, table, skip=(48, 124))
    assert (cut["cycles"], cut["skipped"], cut["decisions"]) == (CYCLES, 76, bits(first))
    assert cut["count"] == int(first.sum()) + 76 * value
    assert (repeat["cycles"], repeat["skipped"], repeat["count"]) == (CYCLES, 0, int(second.sum()))
    # read without the skip, the cut conversion takes 76 edges of the next one
    with pytest.raises(WaveformError):
        conversions(waves, VDD, table)


def test_a_skip_outside_the_conversion_or_a_run_cut_before_it_fails(table):
    waves = synthetic_run([np.zeros(52, bool), np.zeros(128, bool)], ["M", "L"], table)
    for skip in [(0, 10), (60, 50), (48, 129)]:
        with pytest.raises(WaveformError):
            conversions(waves, VDD, table, skip=skip)
    keep = waves["time"] < 30 * PERIOD
    cut = {name: value[keep] for name, value in waves.items()}
    with pytest.raises(WaveformError):
        conversions(cut, VDD, table, cut_short=True, skip=(48, 124))


def end_run(out_levels, vg_levels):
    """A clock and OUT and VG that hold known levels (above VCM at 0.9 V) late in each clock-high
    phase and 0.5 V above VCM elsewhere."""
    cycles = len(out_levels) + 1
    time = np.arange(0, cycles * PERIOD, STEP / 5)
    rises = PERIOD / 2 + PERIOD * np.arange(cycles)
    out = np.full_like(time, 1.4)
    vg = np.full_like(time, 1.4)
    for rise, level, gate in zip(rises, out_levels, vg_levels):
        late = (time >= rise + PERIOD / 2 - 200e-9) & (time < rise + PERIOD / 2)
        out[late], vg[late] = 0.9 + level, 0.9 + gate
    return {"time": time, "clk": square(time, [(r, r + PERIOD / 2) for r in rises]), "out": out, "vg": vg,
            "vcm": np.full_like(time, 0.9)}, rises


def test_end_levels_are_read_before_the_last_edge():
    waves, rises = end_run([0.1, 0.2, 0.3, 0.4], [0.001, 0.002, 0.003, -0.004])
    assert end_levels(waves, rises[4]) == pytest.approx((0.4, -0.004), abs=1e-9)
    assert end_levels(waves, rises[3]) == pytest.approx((0.3, 0.003), abs=1e-9)
    with pytest.raises(WaveformError):
        end_levels(waves, rises[0])
    without = {name: value for name, value in waves.items() if name != "vg"}
    with pytest.raises(WaveformError):
        end_levels(without, rises[4])


def test_railed_is_the_largest_move_a_cycle_before_the_skip():
    # reset level, then cycles 1 to 6: still moving by 30 mV, then held within 0.5 mV
    waves, start = level_run([0.60, 0.63, 0.6302, 0.6298, 0.6300, 0.6301], 0.002)
    assert railed(waves, start, 6) == pytest.approx(0.0004, abs=1e-9)
    assert railed(waves, start, 5, cycles=3) == pytest.approx(0.0004, abs=1e-9)
    assert railed(waves, start, 6, cycles=5) == pytest.approx(0.03, abs=1e-9)
    with pytest.raises(WaveformError):
        railed(waves, start, 3, cycles=4)
    with pytest.raises(WaveformError):
        railed(waves, start, 9)
