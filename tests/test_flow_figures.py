import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def run(capsys, slack_logs, metrics="route_clean.json", drc="route_clean_drc.rpt"):
    argv = []
    for log in slack_logs:
        argv += ["--slack", str(CASES / log)]
    argv += ["--route-metrics", str(CASES / metrics), "--route-drc", str(CASES / drc)]
    status = flow_figures.main(argv)
    return status, capsys.readouterr().out


def figures(out):
    values = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# Known answer
def test_known_answer(capsys):
    status, out = run(capsys, ["slack_slow.log", "slack_fast.log"])
    assert status == 0
    assert out == "setup_slack_ns = 0.0729\nhold_slack_ns = 0.0613\nroute_violations = 0\n"


# Worst of two corners, whichever corner it comes from
@pytest.mark.parametrize("logs, setup, hold", [
    (["slack_slow.log", "slack_fast.log"], 0.0729, 0.0613),
    (["slack_fast.log", "slack_slow.log"], 0.0729, 0.0613),
    (["slack_slow_hold_miss.log", "slack_fast_setup_miss.log"], -0.25, -0.0123),
    (["slack_fast_setup_miss.log", "slack_slow_hold_miss.log"], -0.25, -0.0123),
])
def test_worst_corner_is_taken(capsys, logs, setup, hold):
    status, out = run(capsys, logs)
    assert status == 0
    values = figures(out)
    assert values["setup_slack_ns"] == pytest.approx(setup, abs=1e-6)
    assert values["hold_slack_ns"] == pytest.approx(hold, abs=1e-6)


# Units and sign
def test_picoseconds_are_scaled_to_ns():
    corner, setup, hold = flow_figures.corner_slacks((CASES / "slack_fast_ps.log").read_text(), "ps")
    assert corner == "fast"
    assert setup == pytest.approx(0.8497, abs=1e-9)
    assert hold == pytest.approx(0.0613, abs=1e-9)


def test_negative_slack_keeps_its_sign():
    text = (CASES / "slack_fast_setup_miss.log").read_text()
    _, setup, hold = flow_figures.corner_slacks(text, "fast")
    assert setup == pytest.approx(-0.25)
    assert hold == pytest.approx(0.4)


def test_route_violations_are_counted(capsys):
    status, out = run(capsys, ["slack_slow.log", "slack_fast.log"], "route_two.json", "route_two_drc.rpt")
    assert status == 0
    assert out.splitlines()[-1] == "route_violations = 2"


# Reports that must fail
@pytest.mark.parametrize("logs", [
    ["slack_slow.log"],
    ["slack_slow.log", "slack_slow.log"],
    ["slack_slow.log", "slack_missing.log"],
    ["slack_garbled.log", "slack_fast.log"],
    ["slack_slow.log", "slack_no_path.log"],
    ["slack_error.log", "slack_fast.log"],
])
def test_bad_slack_report_fails(capsys, logs):
    status, out = run(capsys, logs)
    assert status == 1
    assert out == ""


@pytest.mark.parametrize("metrics, drc", [
    ("route_missing.json", "route_clean_drc.rpt"),
    ("route_garbled.json", "route_clean_drc.rpt"),
    ("route_clean.json", "route_missing.rpt"),
    ("route_clean.json", "route_drc_garbled.rpt"),
    ("route_clean.json", "route_two_drc.rpt"),
    ("route_two.json", "route_clean_drc.rpt"),
])
def test_bad_route_report_fails(capsys, metrics, drc):
    status, out = run(capsys, ["slack_slow.log", "slack_fast.log"], metrics, drc)
    assert status == 1
    assert out == ""


def test_slack_without_time_unit_fails():
    text = (CASES / "slack_slow.log").read_text().replace(" time 1ns\n", "")
    with pytest.raises(flow_figures.FigureError, match="time unit"):
        flow_figures.corner_slacks(text, "slow")
