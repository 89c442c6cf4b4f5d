import pytest

import modes
from conftest import ROOT

CASE = ROOT / "tests/cases/modes"


def records(text):
    lines = text[text.index(".. list-table::"):].splitlines()
    found, record = [], None
    for line in lines:
        if line.startswith("   * - "):
            record = [line[len("   * - "):]]
            found.append(record)
        elif line.startswith("     - "):
            record.append(line[len("     - "):])
    return found[1:]


def test_conversions_against_the_model_in_r_and_in_c(tmp_path):
    output = tmp_path / "modes.rst"
    assert modes.main(["--run", f"fast_ss_cold={CASE / 'good'}", "--output", str(output)]) == 0
    found = records(output.read_text())
    assert [r[:9] for r in found] == [
        ["fast_ss_cold", "fast", "ss_cold", "-20", "L", "120", "122", "-2", "-0.152"],
        ["fast_ss_cold", "fast", "ss_cold", "27", "M", "5", "4", "+1", "+0.076"],
        ["fast_ss_cold", "fast", "ss_cold", "27", "L", "400", "397", "+3", "+0.231"]]
    assert [r[-1] for r in found] == ["within 4", "outside the window, not compared", "within 4"]
    assert found[0][9:11] == ["-19.8125", "-19.8125"]


def test_a_miss_is_listed_and_fails(tmp_path):
    output = tmp_path / "modes.rst"
    runs = [f"fine_tt={CASE / 'missed'}", f"fast_ss_cold={CASE / 'good'}"]
    assert modes.main(sum((["--run", r] for r in runs), []) + ["--output", str(output)]) == 1
    found = records(output.read_text())
    assert found[0][-1] == "missed, off by 6"
    assert len(found) == 4


@pytest.mark.parametrize("folder", ["garbled", "absent"])
def test_a_run_without_a_readable_report_fails_and_stays_in_the_table(tmp_path, folder):
    output = tmp_path / "modes.rst"
    runs = [f"fast_ss_cold={CASE / 'good'}", f"broken={CASE / folder}"]
    assert modes.main(sum((["--run", r] for r in runs), []) + ["--output", str(output)]) == 1
    found = records(output.read_text())
    assert found[-1][0] == "broken" and found[-1][-1].startswith("no result")


def test_a_first_order_report_is_refused(tmp_path):
    folder = tmp_path / "first"
    (folder / "spec/conversion/tt").mkdir(parents=True)
    (folder / "spec/conversion/tt/conversion.json").write_text('{"mode": "first", "corner": "tt", "readings": []}')
    with pytest.raises(modes.ModesError):
        modes.read_report(folder)


def test_mismatch_run_lists_each_run_against_the_model(tmp_path):
    output = tmp_path / "modes.rst"
    assert modes.main(["--run", f"fast_mismatch.tt={CASE / 'mismatch'}", "--output", str(output)]) == 1
    found = records(output.read_text())
    assert [r[0] for r in found] == ["fast_mismatch.tt (nominal)", "fast_mismatch.tt (seed 1)"]
    assert [r[7] for r in found] == ["-1", "+5"]
    assert found[0][9] == "not read"
    assert [r[-1] for r in found] == ["within 4", "missed, off by 5"]
