# ----------------------------------------------------------------------------
# test_flow.py  figures read from a finished OpenROAD run
# ----------------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import flow  # noqa: E402

CASES = ROOT / "tests/cases"


def make_run(folder, report="flow_report.json", drc="flow_drc.lyrdb"):
    """A run folder in the flow's layout, from the case files named."""
    logs, reports = flow.run_folders(folder)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    if report:
        shutil.copy(CASES / report, logs / "6_report.json")
    if drc:
        shutil.copy(CASES / drc, reports / "6_drc.lyrdb")
    return folder


def read(folder):
    return subprocess.run([sys.executable, str(ROOT / "tools/flow.py"), "--read", str(folder)],
                          capture_output=True, text=True)


# ============================================================================
# Known answer
# ============================================================================

def test_figures(tmp_path):
    found, density = flow.figures(make_run(tmp_path))
    assert found["setup_slack_ns"] == pytest.approx(0.536094)
    assert found["hold_slack_ns"] == pytest.approx(0.122309)
    assert found["area_um2"] == pytest.approx(7003.58)
    # one M2.b item of multiplicity 2; three density items counted apart
    assert found["violations"] == 2
    assert density == 3


def test_violations_add_up(tmp_path):
    run = make_run(tmp_path)
    logs, _ = flow.run_folders(run)
    route = json.loads((logs / "5_2_route.json").read_text())
    route["detailedroute__route__drc_errors"] = 3
    route["detailedroute__antenna__violating__nets"] = 1
    (logs / "5_2_route.json").write_text(json.dumps(route))
    report = json.loads((logs / "6_report.json").read_text())
    report["finish__timing__drv__max_fanout"] = 1
    (logs / "6_report.json").write_text(json.dumps(report))
    assert flow.figures(run)[0]["violations"] == 2 + 3 + 1 + 1


def test_printed_figures(tmp_path):
    result = read(make_run(tmp_path))
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 0.5361",
        "hold_slack_ns = 0.1223",
        "violations = 2",
        "area_um2 = 7003.5800",
    ]


# ============================================================================
# Reports that must fail
# ============================================================================

@pytest.mark.parametrize("report, drc", [
    ("flow_report_garbled.json", "flow_drc.lyrdb"),
    ("flow_report.json", "flow_drc_truncated.lyrdb"),
    (None, "flow_drc.lyrdb"),
    ("flow_report.json", None),
])
def test_bad_reports_fail(tmp_path, report, drc):
    run = make_run(tmp_path, report, drc)
    with pytest.raises(flow.FlowError):
        flow.figures(run)
    result = read(run)
    assert result.returncode != 0
    assert result.stdout == ""


def test_unconstrained_slack_fails(tmp_path):
    run = make_run(tmp_path)
    logs, _ = flow.run_folders(run)
    report = json.loads((logs / "6_report.json").read_text())
    report["finish__timing__setup__ws"] = 1e30
    (logs / "6_report.json").write_text(json.dumps(report))
    with pytest.raises(flow.FlowError, match="no path"):
        flow.figures(run)
