import re
import subprocess

import pytest

from conftest import ROOT

CASES = ROOT / "tests/cases/controller"


def lockstep(tmp_path, rtl=None, readings=400, seed=11):
    """Figures of the lockstep bench, the signed-off controller against rtl (the current one by default)."""
    rtl = rtl or ROOT / "rtl/thermo_ctrl.sv"
    vvp = tmp_path / "lockstep.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), f"-DSEED={seed}", f"-DREADINGS={readings}",
                    "-o", str(vvp), str(CASES / "lockstep_tb.sv"), str(CASES / "thermo_ctrl_first_order.sv"),
                    str(rtl)], check=True)
    text = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True,
                          timeout=300).stdout
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", text, re.M)}
    ranges = re.search(r"^ranges = (\d+) (\d+) (\d+)$", text, re.M)
    assert ranges and "mismatches" in figures, text
    figures["ranges"] = tuple(int(value) for value in ranges.groups())
    return figures, text


def test_first_order_modes_follow_the_signed_off_controller(tmp_path):
    figures, text = lockstep(tmp_path)
    assert figures["mismatches"] == 0, text
    # the stimulus reached what it is there for
    assert figures["readings"] >= 300
    assert figures["conversions"] > figures["readings"] + 50
    assert figures["out_of_range"] >= 10
    assert min(figures["ranges"]) >= 30
    assert figures["mode_three"] >= 80
    for name in ("mode_changes_while_busy", "enable_drops", "resets"):
        assert figures[name] >= 10, name


# A control taken from the present state in place of the next one changes an edge late.
@pytest.mark.parametrize("before, after", [
    ("INT_RST <= state_next == RESET;", "INT_RST <= state == RESET;"),
    ("groups(units_after(range_next, decision_next))", "groups(units_after(range_now, decision))"),
    ("EN      <= powered;", "EN      <= powered || state == JUDGE;"),
])
def test_lockstep_catches_a_control_one_edge_off(tmp_path, before, after):
    source = (ROOT / "rtl/thermo_ctrl.sv").read_text()
    assert before in source
    slipped = tmp_path / "thermo_ctrl.sv"
    slipped.write_text(source.replace(before, after))
    figures, _ = lockstep(tmp_path, slipped, readings=40)
    assert figures["mismatches"] > 0


# DECISION STREAM
def weighted_sum(decisions, cycles):
    """R = sum over k = 1..N of the sum over j = 1..k of d_j."""
    return sum(sum(decisions[:k]) for k in range(1, cycles + 1))


def read_stream(path):
    fields = dict(line.split() for line in path.read_text().splitlines() if line.strip())
    return [int(bit) for bit in fields.pop("decisions")], {name: int(value) for name, value in fields.items()}


def test_weighted_sum_known_answers():
    assert weighted_sum([1, 0, 0], 3) == 3
    assert weighted_sum([0, 0, 1], 3) == 1
    assert weighted_sum([1, 1, 1, 1], 4) == 10
    assert weighted_sum([1, 1, 0, 0, 1], 2) == 3


def test_stream_expectations_follow_the_definition():
    decisions, expected = read_stream(CASES / "decisions.txt")
    assert len(decisions) == 128 and set(decisions) == {0, 1}
    assert expected == {"ones_128": sum(decisions), "r_32": weighted_sum(decisions, 32),
                        "r_128": weighted_sum(decisions, 128)}
    # early ones weigh more than late ones, so a reversed weighting can't pass
    assert weighted_sum(decisions[:32][::-1], 32) != expected["r_32"]
    assert weighted_sum(decisions[::-1], 128) != expected["r_128"]


def logic_bench(tmp_path, stream):
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-I", str(ROOT / "bench/logic"), "-o", str(vvp),
                    str(ROOT / "bench/logic/tb_thermo_ctrl.sv"), str(ROOT / "rtl/thermo_ctrl.sv")], check=True)
    text = subprocess.run(["vvp", "-n", str(vvp), f"+decisions={stream}"], check=True, capture_output=True,
                          text=True, timeout=300).stdout
    return int(re.search(r"^failures = (\d+)$", text, re.M)[1]), text


@pytest.mark.parametrize("garble", ["missing", "digit", "short", "line", "number", "off_by_one"])
def test_logic_bench_fails_on_a_bad_stream(tmp_path, garble):
    lines = (CASES / "decisions.txt").read_text().splitlines()
    stream = tmp_path / "decisions.txt"
    if garble == "digit":
        lines[0] = lines[0][:40] + "2" + lines[0][41:]
    elif garble == "short":
        lines[0] = lines[0][:-1]
    elif garble == "line":
        lines = [line for line in lines if not line.startswith("r_32")]
    elif garble == "number":
        lines = [line + "x" if line.startswith("r_128") else line for line in lines]
    elif garble == "off_by_one":
        lines = [f"r_32 {int(line.split()[1]) + 1}" if line.startswith("r_32") else line for line in lines]
    if garble != "missing":
        stream.write_text("\n".join(lines) + "\n")
    failures, text = logic_bench(tmp_path, stream)
    assert failures > 0
    assert "decision_stream" in re.search(r"^missed cases:(.*)$", text, re.M)[1]
