"""Figures of the OpenROAD flow, read from its reports."""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_flow)

VIOLATIONS = """violation type: Short
	srcs: net12 net40
	bbox = ( 20.33, 41.2 ) - ( 20.47, 41.34 ) on Layer met1
violation type: Metal Spacing
	srcs: net7 PIN/VPWR
	bbox = ( 5.1, 10.74 ) - ( 5.2, 10.88 ) on Layer met2
"""


def write_run(work, setup=6.0, hold=0.098, drc_report="", drc_errors=0, nets=0, pins=0):
    logs = work / "logs" / "sky130hd" / "alstherm_ctrl" / "base"
    reports = work / "reports" / "sky130hd" / "alstherm_ctrl" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold, "finish__timing__setup__tns": 0}))
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": drc_errors, "detailedroute__antenna__violating__nets": nets,
        "detailedroute__antenna__violating__pins": pins}))
    (reports / "5_route_drc.rpt").write_text(drc_report)
    return logs, reports


def test_clean_run(tmp_path):
    write_run(tmp_path)
    assert run_flow.figures(tmp_path) == {"setup_slack_ns": 6.0, "hold_slack_ns": 0.098, "violations": 0}


def test_negative_slack_keeps_its_sign(tmp_path):
    write_run(tmp_path, setup=-0.25, hold=-0.5)
    found = run_flow.figures(tmp_path)
    assert found["setup_slack_ns"] == -0.25
    assert found["hold_slack_ns"] == -0.5


def test_drc_and_antenna_violations_add_up(tmp_path):
    write_run(tmp_path, drc_report=VIOLATIONS, drc_errors=2, nets=1, pins=3)
    assert run_flow.figures(tmp_path)["violations"] == 6


def test_drc_report_that_differs_from_the_router_fails(tmp_path):
    write_run(tmp_path, drc_report=VIOLATIONS, drc_errors=1)
    with pytest.raises(run_flow.FlowError, match="lists 2"):
        run_flow.figures(tmp_path)


@pytest.mark.parametrize("report", ["garbled\n", "violation type: Short\n\tsrcs: a b\n"])
def test_garbled_drc_report_fails(tmp_path, report):
    write_run(tmp_path, drc_report=report, drc_errors=1)
    with pytest.raises(run_flow.FlowError, match="DRC report"):
        run_flow.figures(tmp_path)


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json", "5_route_drc.rpt"])
def test_missing_report_fails(tmp_path, name):
    logs, reports = write_run(tmp_path)
    for folder in (logs, reports):
        if (folder / name).exists():
            (folder / name).unlink()
    with pytest.raises(run_flow.FlowError, match="missing"):
        run_flow.figures(tmp_path)


@pytest.mark.parametrize("text", ["{not json", '{"finish__timing__hold__ws": 0.1}',
                                  '{"finish__timing__setup__ws": "6.0", "finish__timing__hold__ws": 0.1}',
                                  '{"finish__timing__setup__ws": NaN, "finish__timing__hold__ws": 0.1}', "[]"])
def test_unreadable_metrics_fail(tmp_path, text):
    logs, _ = write_run(tmp_path)
    (logs / "6_report.json").write_text(text)
    with pytest.raises(run_flow.FlowError):
        run_flow.figures(tmp_path)


def test_script_fails_without_reports(tmp_path, capsys):
    assert run_flow.main(["--reports-only", "--work", str(tmp_path)]) != 0
    assert "missing" in capsys.readouterr().err


def test_script_prints_the_figures(tmp_path, capsys):
    write_run(tmp_path, setup=1.5, hold=0.25, drc_report=VIOLATIONS, drc_errors=2)
    assert run_flow.main(["--reports-only", "--work", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["setup_slack_ns = 1.5000", "hold_slack_ns = 0.2500",
                                                    "violations = 2"]


def test_flow_without_its_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(run_flow.FlowError, match="FLOW_HOME"):
        run_flow.run_flow(tmp_path / "work")


def test_flow_make_does_not_inherit_a_parallel_make():
    environ = {"PATH": "/usr/bin", "FLOW_HOME": "/opt/flow", "MAKEFLAGS": " -j4 -Orecurse --jobserver-auth=fifo:/tmp/x",
               "MFLAGS": "-j4", "MAKELEVEL": "1", "MAKEOVERRIDES": "${-*-command-variables-*-}"}
    assert run_flow.flow_environment(environ) == {"PATH": "/usr/bin", "FLOW_HOME": "/opt/flow"}
