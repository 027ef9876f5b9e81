# ------------------------------------------------------------------------------
# test_datasheet.py    Tests of the characteristics table generator
# ------------------------------------------------------------------------------
import pytest

from misfit import datasheet
from misfit.datasheet import DatasheetError

LIMITS = '''
[[spec]]
name = "gain"
figure = "filter_tone.gain_err_db"
max = 0.3
unit = "dB"
about = "Gain error"

[[spec]]
name = "gbw"
figure = "opamp_loop.gbw_mhz"
min = 44
unit = "MHz"
about = "Unity-gain frequency"
'''

VALUES = '''row,where,value,unit,netlist
gain,tt,0.002,dB,schematic
gain,slow_cold,0.007,dB,schematic
gain,fast_hot,0.004,dB,schematic
gbw,fast_hot,70.5,MHz,schematic
gbw,tt,53.0,MHz,schematic
gbw,slow_cold temp=125,42.3,MHz,schematic
'''


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    (tmp_path / "values.csv").write_text(VALUES)
    return tmp_path


def test_rows_take_min_typ_and_max_over_every_run(project):
    lines, missing = datasheet.characteristics([("misfit", project / "config.toml", project / "values.csv")])
    assert missing == []
    gain = next(line for line in lines if "| gain |" in line)
    gbw = next(line for line in lines if "| gbw |" in line)
    assert "| 0.00200 | 0.00200 | 0.00700 | dB | ≤ 0.3 |" in gain
    assert "| 42.30 | 53.00 | 70.50 | MHz | ≥ 44 |" in gbw


def test_a_row_without_values_is_said_to_be_unmeasured(project):
    (project / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,0.002,dB,schematic\n")
    lines, missing = datasheet.characteristics([("misfit", project / "config.toml", project / "values.csv")])
    assert missing == ["misfit:gbw"]
    assert "not measured" in next(line for line in lines if "| gbw |" in line)


def test_a_figure_just_under_its_limit_is_not_rounded_onto_it():
    assert datasheet.number(59.965) in ("59.96", "59.97")


@pytest.mark.parametrize("text", ["row,where,value,unit\ngain,tt,fast,dB\n", "name,value\ngain,1\n",
                                  "row,where,value,unit\ngain,tt,nan,dB\n"])
def test_garbled_values_fail(project, text):
    (project / "values.csv").write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.characteristics([("misfit", project / "config.toml", project / "values.csv")])


def test_missing_values_fail(project):
    with pytest.raises(DatasheetError):
        datasheet.read_values(project / "nothing.csv")


def test_document_without_markers_fails(project):
    document = project / "datasheet.md"
    document.write_text("# Datasheet\n")
    with pytest.raises(DatasheetError):
        datasheet.write(document, ["| a |"], "a run")


def test_generated_block_is_replaced_whole(project):
    document = project / "datasheet.md"
    document.write_text(f"before\n{datasheet.BEGIN}\nold\n{datasheet.END}\nafter\n")
    datasheet.write(document, ["| new |"], "the run on abc")
    text = document.read_text()
    assert "old" not in text and "| new |" in text and "the run on abc" in text
    assert text.startswith("before\n") and text.endswith("after\n")
