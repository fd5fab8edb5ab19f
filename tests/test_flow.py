"""Parser of the sequencer's flow run: router metrics and corner slacks."""
import json
import shutil

import pytest

from runners import CASES, run_cli
from tabwakelna import flow
from tabwakelna.common import ExtractError


def run_folder(tmp_path, route="flow_route_clean.json", drc=None, slow="flow_sta_slow.log",
               fast="flow_sta_fast.log"):
    """A bench run folder as flow/bench.sh leaves it, from the cases named."""
    logs = tmp_path / flow.STAGE.format(kind="logs")
    reports = tmp_path / flow.STAGE.format(kind="reports")
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if route:
        shutil.copy(CASES / route, logs / "5_2_route.json")
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    else:
        (reports / "5_route_drc.rpt").write_text("")
    for corner, case in (("slow", slow), ("fast", fast)):
        if case:
            shutil.copy(CASES / case, tmp_path / f"sta_{corner}.log")
    return tmp_path


def test_good_run(tmp_path):
    figs = flow.analyse(run_folder(tmp_path))
    assert figs["route_violations"] == 0
    assert figs["slack_slow_ns"] == pytest.approx(0.3939)   # hold, below the 0.666 ns of setup
    assert figs["slack_fast_ns"] == pytest.approx(0.1658)


def test_good_run_cli(tmp_path):
    res = run_cli("flow", run_folder(tmp_path))
    assert res.returncode == 0, res.stderr
    assert res.stdout.split("\n")[:3] == ["route_violations = 0", "slack_slow_ns = 0.3939",
                                          "slack_fast_ns = 0.1658"]


def test_violations_counted(tmp_path):
    figs = flow.analyse(run_folder(tmp_path, route="flow_route_dirty.json", drc="flow_route_dirty.rpt"))
    assert figs["route_violations"] == 2


def test_report_disagrees_with_metrics(tmp_path):
    with pytest.raises(ExtractError, match="lists 2 violations, the metrics 0"):
        flow.analyse(run_folder(tmp_path, drc="flow_route_dirty.rpt"))


@pytest.mark.parametrize("missing", ["route", "slow", "fast"])
def test_missing_report(tmp_path, missing):
    with pytest.raises(ExtractError, match="cannot read"):
        flow.analyse(run_folder(tmp_path, **{missing: None}))


def test_missing_report_cli(tmp_path):
    res = run_cli("flow", run_folder(tmp_path, fast=None))
    assert res.returncode == 1
    assert res.stdout == ""
    assert "sta_fast.log" in res.stderr


def test_garbled_slack(tmp_path):
    with pytest.raises(ExtractError, match="hold_slack_ns is not a number"):
        flow.analyse(run_folder(tmp_path, fast="flow_sta_garbled.log"))


def test_garbled_metrics(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / flow.STAGE.format(kind="logs") / "5_2_route.json"
    path.write_text(path.read_text()[:40])
    with pytest.raises(ExtractError, match="not JSON"):
        flow.analyse(folder)


def test_metric_not_a_count(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / flow.STAGE.format(kind="logs") / "5_2_route.json"
    metrics = json.loads(path.read_text())
    metrics[flow.METRIC] = "none"
    path.write_text(json.dumps(metrics))
    with pytest.raises(ExtractError, match="not a count"):
        flow.analyse(folder)


def test_untimed_corner(tmp_path):
    folder = run_folder(tmp_path)
    log = folder / "sta_slow.log"
    log.write_text(log.read_text().replace("setup_slack_ns = 0.6658", "setup_slack_ns = 1e+30"))
    with pytest.raises(ExtractError, match="no path timed"):
        flow.analyse(folder)
