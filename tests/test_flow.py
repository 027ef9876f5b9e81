# ------------------------------------------------------------------------------
# test_flow.py    Tests of the flow script's metric reading
# ------------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ROOT / "flow" / "figures.sh"
CASES = ROOT / "tests" / "cases"

REPORT = (CASES / "flow_report.json").read_text()
ROUTE = (CASES / "flow_route.json").read_text()

FIGURES_TEXT = """\
setup_slack_ns = 3.8125
hold_slack_ns = 0.1875
route_violations = 2
antenna_violations = 3
"""

SETUP = '\t"finish__timing__setup__ws": 3.8125,\n'
HOLD = '\t"finish__timing__hold__ws": 0.1875,\n'
DRC = '\t"detailedroute__route__drc_errors": 2,\n'
ANTENNA_FIRST = '\t"detailedroute__antenna__violating__nets": 7,\n'
ANTENNA_LAST = '\t"detailedroute__antenna__violating__nets": 3,\n'


def write_logs(folder, report=REPORT, route=ROUTE):
    folder.mkdir(parents=True, exist_ok=True)
    if report is not None:
        (folder / "6_report.json").write_text(report)
    if route is not None:
        (folder / "5_2_route.json").write_text(route)
    return folder


def read(folder):
    return subprocess.run(["sh", str(FIGURES), str(folder)], capture_output=True, text=True)


def edited(text, old, new):
    assert old in text
    return text.replace(old, new)


# ---- Well-formed metrics -------------------------------------------------------

def test_metrics_give_their_figures(tmp_path):
    result = read(write_logs(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout == FIGURES_TEXT


def test_antenna_count_is_the_final_check(tmp_path):
    route = edited(ROUTE, ANTENNA_LAST, ANTENNA_LAST.replace("3", "0"))
    result = read(write_logs(tmp_path, route=route))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[3] == "antenna_violations = 0"

    route = edited(ROUTE, ANTENNA_FIRST, "")
    result = read(write_logs(tmp_path, route=route))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[3] == "antenna_violations = 3"


def test_negative_slack_passes_through(tmp_path):
    report = edited(REPORT, SETUP, SETUP.replace("3.8125", "-0.0625"))
    report = edited(report, HOLD, HOLD.replace("0.1875", "-1.5e-02"))
    result = read(write_logs(tmp_path, report=report))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[:2] == ["setup_slack_ns = -0.0625",
                                              "hold_slack_ns = -1.5e-02"]


# ---- Metrics that must fail ----------------------------------------------------

BAD_REPORTS = {
    "report_missing": None,
    "report_empty": "",
    "setup_missing": REPORT.replace(SETUP, ""),
    "hold_missing": REPORT.replace(HOLD, ""),
    "setup_twice": REPORT.replace(SETUP, SETUP + SETUP),
    "setup_garbled": REPORT.replace(SETUP, SETUP.replace("3.8125", "3.81.25")),
    "hold_text": REPORT.replace(HOLD, HOLD.replace("0.1875", '"nan"')),
    "setup_without_value": REPORT.replace(SETUP, '\t"finish__timing__setup__ws":\n'),
    "setup_infinite": REPORT.replace(SETUP, SETUP.replace("3.8125", "1e+30")),
    "hold_infinite": REPORT.replace(HOLD, HOLD.replace("0.1875", "-1e+30")),
    "setup_inf_word": REPORT.replace(SETUP, SETUP.replace("3.8125", "inf")),
}

BAD_ROUTES = {
    "route_missing": None,
    "route_empty": "",
    "route_cut_before_antennas": ROUTE[:ROUTE.index(ANTENNA_FIRST)],
    "drc_missing": ROUTE.replace(DRC, ""),
    "drc_twice": ROUTE.replace(DRC, DRC + DRC),
    "drc_fraction": ROUTE.replace(DRC, DRC.replace("2", "2.5")),
    "drc_negative": ROUTE.replace(DRC, DRC.replace("2", "-2")),
    "antenna_missing": ROUTE.replace(ANTENNA_FIRST, "").replace(ANTENNA_LAST, ""),
    "antenna_garbled": ROUTE.replace(ANTENNA_LAST, ANTENNA_LAST.replace("3", "3x")),
    "antenna_negative": ROUTE.replace(ANTENNA_LAST, ANTENNA_LAST.replace("3", "-1")),
}


@pytest.mark.parametrize("name", BAD_REPORTS)
def test_bad_report_fails_without_figures(tmp_path, name):
    result = read(write_logs(tmp_path, report=BAD_REPORTS[name]))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("cal_flow: ")


@pytest.mark.parametrize("name", BAD_ROUTES)
def test_bad_route_metrics_fail_without_figures(tmp_path, name):
    result = read(write_logs(tmp_path, route=BAD_ROUTES[name]))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("cal_flow: ")


def test_needs_a_folder():
    result = subprocess.run(["sh", str(FIGURES)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


# ---- Command with a stand-in flow ----------------------------------------------
# The stand-in Makefile only drops the metric files where the stock flow writes
# them, so these tests follow run.sh's paths without running the flow.

def stand_in_flow(folder, recipe):
    folder.mkdir()
    (folder / "Makefile").write_text("all:\n" + "".join(f"\t{line}\n" for line in recipe))
    return folder


def run_flow(tmp_path, flow_home):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "work"), FLOW_HOME=str(flow_home),
                       PDK_ROOT=str(tmp_path))
    return subprocess.run(["sh", "flow/run.sh"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_run_reads_the_flow_metrics(tmp_path):
    write_logs(tmp_path / "metrics")
    logs = "$(WORK_HOME)/logs/sky130hd/misfit_cal/base"
    flow_home = stand_in_flow(tmp_path / "flow", [
        f"mkdir -p {logs}",
        f"cp {tmp_path}/metrics/6_report.json {logs}/",
        f"cp {tmp_path}/metrics/5_2_route.json {logs}/",
    ])
    result = run_flow(tmp_path, flow_home)
    assert result.returncode == 0, result.stderr
    assert result.stdout == FIGURES_TEXT


@pytest.mark.parametrize("recipe", [["exit 1"], ["true"]], ids=["flow_fails", "no_metrics"])
def test_run_fails_without_figures(tmp_path, recipe):
    result = run_flow(tmp_path, stand_in_flow(tmp_path / "flow", recipe))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_run_needs_flow_home(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    environment["SIGNOFF_DIR"] = str(tmp_path / "work")
    result = subprocess.run(["sh", "flow/run.sh"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
