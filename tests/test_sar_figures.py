"""Tests of the SAR benches' readers, on synthetic flow reports and test logs."""

import importlib.util
import json
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sar_flow = load("sar_flow")
sar_reset = load("sar_reset")

MARKER = """  violation type: Short
    srcs: net:_042_ net:_043_
    bbox = ( 20.1, 31.2 ) - ( 20.3, 31.4 ) on Layer met1
"""


def write_flow(folder, drc_errors=0, antenna_nets=0, setup=96.3392, hold=0.123026, markers=None):
    """The metrics and DRC report that a finished flow leaves."""
    logs = folder / sar_flow.STAGES
    reports = folder / "reports/sky130hd/sar/base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors__iter:0": 25,
        "detailedroute__route__drc_errors": drc_errors,
        "detailedroute__antenna__violating__nets": antenna_nets}))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup,
        "finish__timing__hold__ws": hold}))
    count = drc_errors if markers is None else markers
    (reports / "5_route_drc.rpt").write_text(MARKER * count)
    return folder


def test_clean_flow(tmp_path):
    print("reading a clean flow")
    result = sar_flow.figures(write_flow(tmp_path))
    assert result == {"violations": 0, "setup_slack_ns": 96.3392, "hold_slack_ns": 0.123026}


def test_violations_add_drc_and_antenna(tmp_path):
    print("reading 3 DRC markers and 2 antenna nets")
    assert sar_flow.figures(write_flow(tmp_path, drc_errors=3, antenna_nets=2))["violations"] == 5


def test_slacks_keep_their_sign_and_place(tmp_path):
    print("reading a setup miss and a hold pass")
    result = sar_flow.figures(write_flow(tmp_path, setup=-0.35, hold=0.02))
    assert result["setup_slack_ns"] == -0.35
    assert result["hold_slack_ns"] == 0.02


def test_slacks_not_swapped(tmp_path):
    print("reading a hold miss and a setup pass")
    result = sar_flow.figures(write_flow(tmp_path, setup=4.0, hold=-0.01))
    assert result["setup_slack_ns"] == 4.0
    assert result["hold_slack_ns"] == -0.01


def test_report_and_metrics_disagree(tmp_path):
    print("reading a DRC report with more markers than the metrics")
    with pytest.raises(ValueError, match="DRC report"):
        sar_flow.figures(write_flow(tmp_path, drc_errors=1, markers=4))


def test_missing_metric(tmp_path):
    print("reading metrics without the hold slack")
    folder = write_flow(tmp_path)
    (folder / sar_flow.STAGES / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": 1.0}))
    with pytest.raises(ValueError, match="hold"):
        sar_flow.figures(folder)


def test_metric_not_a_number(tmp_path):
    print("reading a slack given as text")
    folder = write_flow(tmp_path)
    (folder / sar_flow.STAGES / "6_report.json").write_text(
        json.dumps({"finish__timing__setup__ws": "N/A", "finish__timing__hold__ws": 0.1}))
    with pytest.raises(ValueError, match="setup"):
        sar_flow.figures(folder)


def test_garbled_metrics(tmp_path):
    print("reading a truncated metrics file")
    folder = write_flow(tmp_path)
    (folder / sar_flow.STAGES / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(ValueError, match="cannot read"):
        sar_flow.figures(folder)


def test_missing_drc_report(tmp_path):
    print("reading a flow that left no DRC report")
    folder = write_flow(tmp_path)
    (folder / "reports/sky130hd/sar/base/5_route_drc.rpt").unlink()
    with pytest.raises(OSError):
        sar_flow.figures(folder)


def test_reset_count():
    print("reading a reset test that found 3 unknown bits")
    log = "unknown cal (x) at 11.0 ns, reset asserted\n47 checks of 13 output bits\nunknown_outputs = 3\n"
    assert sar_reset.unknown_outputs(log) == 3


def test_reset_count_missing():
    print("reading a reset test that stopped before its count")
    with pytest.raises(ValueError):
        sar_reset.unknown_outputs("47 checks of 13 output bits\n")


def test_reset_count_garbled():
    print("reading a count that is no number")
    with pytest.raises(ValueError):
        sar_reset.unknown_outputs("unknown_outputs = x\n")


def test_reset_count_twice():
    print("reading two counts in one log")
    with pytest.raises(ValueError):
        sar_reset.unknown_outputs("unknown_outputs = 0\nunknown_outputs = 2\n")
