import pytest

from flow import figures

UNITS = """ time 1{unit}
 capacitance 1pF
 resistance 1kohm
 voltage 1v
 current 1mA
 power 1nW
 distance 1um
"""

PATH = """Startpoint: state[1]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: BUSY (output port clocked by clk)
Path Group: {group}
Path Type: max
Corner: {corner}

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   1.0449    1.5519 v state[1]$_DFF_PN0_/Q (sky130_fd_sc_hd__dfrtp_1)
   0.0004    4.1786 v BUSY (out)
             4.1786   data arrival time
-------------------------------------------------------------
          7999.8003   data required time
            -4.1786   data arrival time
-------------------------------------------------------------
          {slack}   slack ({state})

"""


def path(corner, slack, group="clk"):
    state = "VIOLATED" if slack.startswith("-") else "MET"
    return PATH.format(corner=corner, slack=slack, state=state, group=group)


def report(tmp_path, *paths, unit="ns", name="slack.rpt"):
    file = tmp_path / name
    file.write_text(UNITS.format(unit=unit) + "".join(paths))
    return file


# SLACK REPORTS
def test_known_answer(tmp_path):
    file = report(tmp_path,
                  path("slow", "7997.6665", "asynchronous"), path("slow", "7995.6221"),
                  path("fast", "7999.0288", "asynchronous"), path("fast", "7998.4814"))
    assert figures.corner_slacks(file) == pytest.approx({"slow": 7995.6221, "fast": 7998.4814}, abs=1e-6)
    assert figures.worst_slack(file) == pytest.approx(7995.6221, abs=1e-6)


def test_violated_slack_keeps_its_sign(tmp_path):
    file = report(tmp_path, path("slow", "0.3126"), path("fast", "-0.0421"))
    assert figures.worst_slack(file) == pytest.approx(-0.0421, abs=1e-6)


def test_picoseconds_are_converted(tmp_path):
    file = report(tmp_path, path("slow", "312.6"), path("fast", "137.5"), unit="ps")
    assert figures.worst_slack(file) == pytest.approx(0.1375, abs=1e-6)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_wins_in_either_order(tmp_path, order):
    slacks = {"slow": "0.3784", "fast": "0.1375"}
    file = report(tmp_path, *(path(corner, slacks[corner]) for corner in order))
    assert figures.worst_slack(file) == pytest.approx(0.1375, abs=1e-6)

    slacks = {"slow": "0.1375", "fast": "0.3784"}
    file = report(tmp_path, *(path(corner, slacks[corner]) for corner in order))
    assert figures.worst_slack(file) == pytest.approx(0.1375, abs=1e-6)


def test_missing_report_fails(tmp_path):
    with pytest.raises(figures.ReportError):
        figures.worst_slack(tmp_path / "6_setup_slack.rpt")


@pytest.mark.parametrize("text", [
    "",
    UNITS.format(unit="ns") + "No paths found.\n",
    UNITS.format(unit="ns") + path("slow", "0.3126")[:400],
    UNITS.format(unit="ns") + path("slow", "0.3126").replace("0.3126", "nan"),
    path("slow", "0.3126") + path("fast", "0.1375"),
    UNITS.format(unit="ns") + UNITS.format(unit="ps") + path("slow", "0.3126") + path("fast", "0.1375"),
])
def test_garbled_report_fails(tmp_path, text):
    file = tmp_path / "slack.rpt"
    file.write_text(text)
    with pytest.raises(figures.ReportError):
        figures.worst_slack(file)


def test_corner_without_slack_fails(tmp_path):
    file = report(tmp_path, path("slow", "0.3126"))
    with pytest.raises(figures.ReportError, match="fast"):
        figures.worst_slack(file)


# VIOLATION COUNTS
ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 59 violations.
[INFO DRT-0199]   Number of violations = 59.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with {last} violations.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""


def test_last_route_count_is_taken(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text(ROUTE_LOG.format(last=0))
    assert figures.route_violations(log) == 0
    log.write_text(ROUTE_LOG.format(last=3))
    assert figures.route_violations(log) == 3


def test_antenna_pins_are_counted(tmp_path):
    log = tmp_path / "6_report.log"
    log.write_text("[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n")
    assert figures.antenna_violations(log) == 5


@pytest.mark.parametrize("text", ["", "[INFO DRT-0199]   Number of violations = .\n"])
def test_log_without_count_fails(tmp_path, text):
    log = tmp_path / "flow.log"
    log.write_text(text)
    with pytest.raises(figures.ReportError):
        figures.route_violations(log)
    with pytest.raises(figures.ReportError):
        figures.antenna_violations(log)


# COMMAND LINE
def flow_outputs(tmp_path, hold_fast="0.1375"):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    report(reports, path("slow", "7995.6221"), path("fast", "7998.4814"), name="6_setup_slack.rpt")
    report(reports, path("slow", "0.3126"), path("fast", hold_fast), name="6_hold_slack.rpt")
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(last=1))
    (logs / "6_report.log").write_text("[INFO ANT-0001] Found 2 pin violations.\n")
    return reports, logs


def test_figures_are_printed(tmp_path, capsys):
    reports, logs = flow_outputs(tmp_path, hold_fast="-0.0200")
    assert figures.main([str(reports), str(logs)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 7995.6221",
        "hold_slack_ns = -0.0200",
        "violations = 3",
    ]


def test_nothing_is_printed_on_failure(tmp_path, capsys):
    reports, logs = flow_outputs(tmp_path)
    (reports / "6_hold_slack.rpt").unlink()
    assert figures.main([str(reports), str(logs)]) != 0
    assert capsys.readouterr().out == ""
