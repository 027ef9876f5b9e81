# ------------------------------------------------------------------------------
# test_crossings.py    Tests of the corner crossings record
# ------------------------------------------------------------------------------
import re
import shutil
from pathlib import Path

import pytest

from misfit import crossings, datasheet

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


def run_folder(folder, values=None):
    run = folder / "run"
    (run / "spec").mkdir(parents=True)
    if values is None:
        shutil.copy(CASES / "crossings_values.csv", run / "spec" / "values.csv")
    else:
        (run / "spec" / "values.csv").write_text(values)
    return run


def record(folder, values=None, config=CASES / "crossings_config.toml"):
    target = folder / "crossings.md"
    code = crossings.record(run_folder(folder, values), target, ROOT, config, CASES / "datasheet_pending")
    return code, target


def row(text, name):
    found = [line for line in text.splitlines() if line.startswith("| ") and f"| {name} |" in line]
    assert len(found) == 1, name
    return [part.strip() for part in found[0].strip().strip("|").split(" | ")]


@pytest.fixture(scope="module")
def text(tmp_path_factory):
    code, target = record(tmp_path_factory.mktemp("record"))
    assert code == 0
    return target.read_text()


# ---- Rows ------------------------------------------------------------------------

@pytest.mark.parametrize("name, figures, status, source", [
    ("settle", ["128.8", "slow_hot", "25.00", "128.8"], "missed at slow_hot, pending (crossing_settle)", "extracted op-amp"),
    ("ron", ["2.740", "slow_hot", "0.5000", "2.740"], "met", "schematic"),
    ("replica_headroom", ["–", "–", "-23.40", "46.70"], "reported", "extracted op-amp"),
    ("vds_margin", ["–", "–", "–", "–"], "not measured", "extracted op-amp"),
    ("bias_startup", ["2.430", "slow_hot tramp=0.0001", "0", "2.430"], "met", "extracted op-amp"),
])
def test_each_row_has_its_worst_status_and_netlist(text, name, figures, status, source):
    cells = row(text, name)
    assert cells[4:8] == figures and cells[9] == status and cells[10] == source


def test_the_record_says_which_rows_missed(text):
    assert "1 of the 5 rows missed at the crossings: settle (128.8 ns at slow_hot)." in text
    assert "Not measured: vds_margin." in text


def test_the_record_names_the_netlists_of_its_benches(text):
    assert "opamp_step, opamp_headroom and bias_start simulate the extracted op-amp" in text
    assert "tgate_ron simulates the schematic" in text


def test_the_record_lists_its_crossings(text):
    assert "| slow_hot | ss | 1.62 | 125 | high | high |" in text
    assert "| fast_cold_res_high | ff | 1.98 | -40 | high | low |" in text


def test_the_record_reads_back(text, tmp_path):
    path = tmp_path / "crossings.md"
    path.write_text(text)
    back = datasheet.read_crossings(path)
    assert [point["Crossing"] for point in back.points] == ["slow_hot", "fast_cold_res_high"]
    assert [item["Row"] for item in back.rows if item["Status"].startswith("missed")] == ["settle"]
    assert re.fullmatch(r"\d{4}-\d{2}-\d{2}", back.date)


def test_values_in_either_order_give_the_same_record(tmp_path, text):
    lines = (CASES / "crossings_values.csv").read_text().splitlines()
    code, target = record(tmp_path, "\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    assert code == 0
    table = [line for line in text.splitlines() if line.startswith("| ")]
    assert [line for line in target.read_text().splitlines() if line.startswith("| ")] == table


def test_a_run_without_the_layout_is_not_called_extracted(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(re.sub(r"\[\[cell\]\]\n(.+\n)+", "", (CASES / "crossings_config.toml").read_text()))
    code, target = record(tmp_path, config=config)
    assert code == 0 and "extracted" not in target.read_text()


# ---- Inputs that must fail -------------------------------------------------------

def test_a_missing_values_table_fails(tmp_path):
    target = tmp_path / "crossings.md"
    assert crossings.record(tmp_path / "run", target, ROOT, CASES / "crossings_config.toml") == 1
    assert not target.exists()


@pytest.mark.parametrize("values", [
    "row,where,value,unit,netlist\nsettle,slow_hot,fast,ns,schematic\n",
    "row,where,value,unit,netlist\nsettle,warm,50,ns,schematic\n",
    "row,value\nsettle,50\n",
])
def test_a_garbled_values_table_fails(tmp_path, values):
    code, target = record(tmp_path, values)
    assert code == 1 and not target.exists()


def test_a_missing_configuration_fails(tmp_path):
    code, target = record(tmp_path, config=tmp_path / "nothing.toml")
    assert code == 1 and not target.exists()
