# ------------------------------------------------------------------------------
# test_cal_logic.py    Tests of the calibration logic bench and its log reader
# ------------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SUMMARY = ROOT / "benches" / "cal_logic" / "summary.awk"
RESET_TEST = ROOT / "benches" / "cal_logic" / "misfit_cal_reset_tb.sv"
CASES = ROOT / "tests" / "cases"
MODELS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"

BENCH_LOG = """\
FAIL search_003 final_code trim1 01110 against ideal 12 for 5.100 mV at an LSB of 1.200 mV
FAIL unknown_cmp1_bit2_0 unknown trim1 bit 3 at cycle 120
summary cases = 545 failures = 2
"""

RESET_LOG = """\
FAIL reset_test trim2[0] unknown at 350 edges from edge 1
FAIL reset_test trim2[1] unknown at 286 edges from edge 1
summary edges = 607 unknown_outputs = 636
"""


def read(tmp_path, text, figure, exact=True):
    log = tmp_path / "bench.log"
    log.write_text(text)
    command = ["awk", "-v", f"figure={figure}", "-f", str(SUMMARY), str(log)]
    if exact:
        command[1:1] = ["-v", "exact=1"]
    return subprocess.run(command, capture_output=True, text=True)


# ---- Well-formed logs ----------------------------------------------------------

def test_bench_log_gives_figure_and_failed_cases(tmp_path):
    result = read(tmp_path, BENCH_LOG, "failures")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0] == "failures = 2"
    assert lines[1].startswith("FAIL search_003 final_code")
    assert lines[2].startswith("FAIL unknown_cmp1_bit2_0 unknown")


def test_clean_bench_log_reads_zero(tmp_path):
    result = read(tmp_path, "summary cases = 545 failures = 0\n", "failures")
    assert result.returncode == 0
    assert result.stdout == "failures = 0\n"


def test_reset_log_counts_edges_not_lines(tmp_path):
    result = read(tmp_path, RESET_LOG, "unknown_outputs", exact=False)
    assert result.returncode == 0
    assert result.stdout.splitlines()[0] == "unknown_outputs = 636"


# ---- Logs that must fail -------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "FAIL search_003 trim trim1 01110 against 01111 at cycle 70 of the search\n",
    "summary cases = 545 failures = 1x\n",
    "summary cases = 545 failures\n",
    "summary cases = 545 failure = 0\n",
    "summary cases = 0 failures = 0\n",
    "summary cases = 545 failures = 0\nsummary cases = 545 failures = 0\n",
    "summary cases = 545 failures = 0\nbench.sv:12: internal error\n",
    "summary cases = 545 failures = 3\n",
    "FAIL search_003 trim trim1 01110 against 01111 at cycle 70\nsummary cases = 545 failures = 0\n",
    "FAIL search_003 trim trim1 = 01110\nsummary cases = 545 failures = 1\n",
], ids=["empty", "no_summary", "bad_number", "no_value", "wrong_name", "nothing_ran",
        "two_summaries", "text_after_summary", "count_without_lines", "lines_without_count",
        "fail_line_with_figure"])
def test_bad_bench_log_fails_without_figure(tmp_path, text):
    result = read(tmp_path, text, "failures")
    assert result.returncode != 0
    assert result.stdout == ""


def test_exact_count_must_match_fail_lines(tmp_path):
    text = BENCH_LOG.replace("failures = 2", "failures = 3")
    assert read(tmp_path, text, "failures").returncode != 0
    assert read(tmp_path, text, "failures", exact=False).returncode == 0


def test_reset_log_with_unknowns_needs_fail_lines(tmp_path):
    result = read(tmp_path, "summary edges = 607 unknown_outputs = 5\n", "unknown_outputs", exact=False)
    assert result.returncode != 0
    assert result.stdout == ""


# ---- Reset test on small netlists ----------------------------------------------

def reset_test(tmp_path, netlist):
    program = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(program),
                    str(MODELS / "primitives.v"), str(MODELS / "sky130_fd_sc_hd.v"), str(netlist),
                    str(RESET_TEST)], check=True)
    log = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True)
    return read(tmp_path, log.stdout, "unknown_outputs", exact=False)


def test_reset_test_passes_a_netlist_with_every_flop_reset(tmp_path):
    result = reset_test(tmp_path, CASES / "cal_logic_reset_kept.v")
    assert result.returncode == 0
    assert result.stdout == "unknown_outputs = 0\n"


def test_reset_test_counts_a_flop_outside_the_reset(tmp_path):
    # done keeps its unknown power-up level through the 16 edges of reset, the
    # release and the synchroniser's two rising edges, and loads at edge 23.
    result = reset_test(tmp_path, CASES / "cal_logic_reset_dropped.v")
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "unknown_outputs = 23",
        "FAIL reset_test done unknown at 23 edges from edge 1",
    ]


# ---- Command -------------------------------------------------------------------

def test_run_needs_signoff_dir():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(["sh", "benches/cal_logic/run.sh"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_run_fails_on_a_compile_error(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "misfit_cal.sv").write_text("module misfit_cal (input logic clk\n")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "cal_logic").symlink_to(ROOT / "benches" / "cal_logic")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "work"))
    result = subprocess.run(["sh", "benches/cal_logic/run.sh"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_run_needs_the_cell_models(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "work"), PDK_ROOT=str(tmp_path))
    result = subprocess.run(["sh", "benches/cal_logic/run.sh"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no cell model" in result.stderr
    assert "=" not in result.stdout


def test_run_fails_without_a_netlist(tmp_path):
    # The stand-in flow's synthesis succeeds and writes nothing, so the gate-level
    # reset test has no device. The RTL bench runs first, which takes about 10 s.
    flow_home = tmp_path / "flow"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("synth:\n\ttrue\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "work"), FLOW_HOME=str(flow_home))
    result = subprocess.run(["sh", "benches/cal_logic/run.sh"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no misfit_cal" in result.stderr
    assert "=" not in result.stdout
