import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

from agreement import RunError, draw, load, worst_difference   # noqa: E402

RUN = Path(__file__).resolve().parent / "cases/agreement/run"


def test_worst_difference_takes_compared_conversions_only():
    # tt holds +2 and 0, ss_cold +1 and -1, ff_hot -1; the +-2 and -1 outside the window are left out
    assert worst_difference(load(RUN)) == 2


def test_worst_difference_in_either_order():
    reports = load(RUN)
    reversed_reports = {corner: reports[corner] for corner in reversed(list(reports))}
    for report in reversed_reports.values():
        report["points"] = report["points"][::-1]
    assert worst_difference(reversed_reports) == 2


def test_points_keep_temperature_range_and_sign(tmp_path):
    points = load(RUN)["tt"]["points"]
    assert (-20.0, "L", 50, 48, True) in points
    assert (-20.0, "M", 5, 6, False) in points
    draw(load(RUN), "test run", tmp_path / "agreement.png")
    assert (tmp_path / "agreement.png").stat().st_size > 1000


def test_missing_corner_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    shutil.rmtree(run / "spec/conversion/ff_hot")
    with pytest.raises(RunError, match="missing"):
        load(run)


@pytest.mark.parametrize("damage", ["text", "no_model", "count", "no_curve"])
def test_garbled_report_fails(tmp_path, damage):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    path = run / "spec/conversion/tt/conversion.json"
    report = json.loads(path.read_text())
    if damage == "text":
        path.write_text("count_error = 1\n")
    else:
        if damage == "no_model":
            del report["readings"][0]["conversions"][0]["model"]
        elif damage == "count":
            report["readings"][0]["conversions"][0]["count"] = "many"
        else:
            del report["model"]["L"]
        path.write_text(json.dumps(report))
    with pytest.raises(RunError):
        load(run)


def test_fast_readings_are_read_as_r_at_tt(tmp_path):
    reports = load(RUN, ("tt",), "fast")
    assert set(reports) == {"tt"}
    assert (-20.0, "L", 169, 172, True) in reports["tt"]["points"]
    assert (27.0, "M", 40, 38, False) in reports["tt"]["points"]
    # -3 and +1 compared, the +2 outside the window left out
    assert worst_difference(reports) == 3
    draw(reports, "test run", tmp_path / "fast.png", "fast", (57, 504))
    assert (tmp_path / "fast.png").stat().st_size > 1000


def test_fast_report_missing_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "spec/conversion/tt/fast.json").unlink()
    with pytest.raises(RunError, match="missing"):
        load(run, ("tt",), "fast")
