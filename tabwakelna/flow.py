"""Routing violations and corner slacks of the sequencer's flow run."""
import json
import math
import os
import re

from .common import ExtractError, Parser, data_path, read_text, run

STAGE = os.path.join("work", "{kind}", "ihp-sg13g2", "lna_seq", "base")
METRIC = "detailedroute__route__drc_errors"
CORNERS = ("slow", "fast")
SLACK = re.compile(r"^(setup|hold)_slack_ns = (\S+)$", re.M)


def route_violations(run_dir):
    """The detailed router's violation count, from its metrics, checked against its report."""
    metrics_path = os.path.join(run_dir, STAGE.format(kind="logs"), "5_2_route.json")
    try:
        with open(metrics_path, encoding="utf-8") as fh:
            metrics = json.load(fh)
    except OSError as exc:
        raise ExtractError(f"cannot read {metrics_path}: {exc}") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise ExtractError(f"{metrics_path}: not JSON ({exc})") from None
    if not isinstance(metrics, dict) or METRIC not in metrics:
        raise ExtractError(f"{metrics_path}: no {METRIC}")
    count = metrics[METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ExtractError(f"{metrics_path}: {METRIC} is not a count ({count!r})")

    # The router writes its report even when it is clean, then empty.
    report_path = os.path.join(run_dir, STAGE.format(kind="reports"), "5_route_drc.rpt")
    try:
        with open(report_path, encoding="ascii") as fh:
            report = fh.read()
    except (OSError, UnicodeDecodeError) as exc:
        raise ExtractError(f"cannot read {report_path}: {exc}") from None
    listed = len(re.findall(r"^violation type:", report, re.M))
    if listed != count:
        raise ExtractError(f"{report_path} lists {listed} violations, the metrics {count}")
    return count


def corner_slack(path):
    """The worse of setup and hold slack (ns) that flow/sta.tcl printed."""
    text = read_text(path)
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise ExtractError(f"{path}: {kind}_slack_ns printed twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise ExtractError(f"{path}: {kind}_slack_ns is not a number ({value})") from None
    for kind in ("setup", "hold"):
        if kind not in found:
            raise ExtractError(f"{path}: no {kind}_slack_ns line")
        # OpenSTA prints a huge slack when nothing is timed.
        if not math.isfinite(found[kind]) or abs(found[kind]) > 1e6:
            raise ExtractError(f"{path}: {kind} slack {found[kind]} ns, no path timed")
    return min(found.values())


def analyse(run_dir):
    figs = {"route_violations": route_violations(run_dir)}
    for corner in CORNERS:
        figs[f"slack_{corner}_ns"] = corner_slack(os.path.join(run_dir, f"sta_{corner}.log"))
    return figs


def main(argv=None):
    def body(argv):
        ap = Parser(prog="python3 -m tabwakelna.flow", description=__doc__.splitlines()[0])
        ap.add_argument("run_dir", nargs="?", help="the bench's run folder (default $SIGNOFF_DIR)")
        args = ap.parse_args(argv)
        return analyse(data_path(args.run_dir, "."))
    return run(body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
