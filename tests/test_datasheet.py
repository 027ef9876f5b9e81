# ------------------------------------------------------------------------------
# test_datasheet.py    Tests of the characteristics table generator
# ------------------------------------------------------------------------------
import re
import shutil
from pathlib import Path

import pytest

from misfit import crossings, datasheet
from misfit.datasheet import DatasheetError

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
MAIN_ROWS = ("gain", "settle", "phase_margin", "power")


def crossings_record(folder):
    run = folder / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "crossings_values.csv", run / "spec" / "values.csv")
    target = folder / "crossings.md"
    assert crossings.record(run, target, ROOT, CASES / "crossings_config.toml", CASES / "datasheet_pending") == 0
    return datasheet.read_crossings(target)


def generate(folder, misfit_values=CASES / "datasheet_misfit_values.csv", misfit_config=CASES / "datasheet_misfit.toml"):
    configurations = [("misfit", misfit_config, misfit_values),
                      ("opamp", CASES / "datasheet_opamp.toml", CASES / "datasheet_opamp_values.csv")]
    pending = datasheet.read_pending(CASES / "datasheet_pending")
    return datasheet.generate(configurations, pending, crossings_record(folder), "the test run", ROOT, MAIN_ROWS)


def cells(lines, label):
    """The cells of a row of the characteristics table."""
    rows = [[part.strip() for part in line.strip().strip("|").split(" | ")] for line in lines if line.startswith("| ")]
    found = [row for row in rows if len(row) == 10 and row[1] == label]
    assert len(found) == 1, f"{label}: {found}"
    return found[0]


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    return generate(tmp_path_factory.mktemp("made"))


# ---- Status ----------------------------------------------------------------------

@pytest.mark.parametrize("label, status", [
    ("gain", "met"),
    ("settle", "missed at slow_cold, pending (misfit:spec:settle)"),
    ("gbw", "missed at slow_cold temp=125"),
    ("trim_lsb", "out of reach at fast_hot, pending (misfit:spec:trim_lsb)"),
    ("noise", "missed at fast_hot, stretch, pending (noise_stretch)"),
    ("offset_untrimmed", "reported"),
    ("opamp_area", "reported"),
    ("power", "not measured"),
    ("phase_margin (opamp)", "met"),
])
def test_every_status_comes_from_the_figures_and_the_pending_list(made, label, status):
    assert cells(made[0], label)[8] == status


def test_a_row_missing_from_the_values_reads_not_measured(made):
    power = cells(made[0], "power")
    assert power[3:6] == ["–", "–", "–"] and power[8] == "not measured"
    assert "Not measured in this run: power." in " ".join(made[1])


def test_a_missed_row_without_a_pending_key_is_named(made):
    assert "Missed and not in the pending list: gbw." in " ".join(made[1])


# ---- Figures ---------------------------------------------------------------------

@pytest.mark.parametrize("label, figures", [
    ("settle", ["25.70", "35.70 to 60.10", "105.5"]),
    ("gain", ["0.00200", "0.00200", "0.00700"]),
    ("gbw", ["42.30", "52.90", "70.50"]),
    ("offset_trimmed", ["0.02000", "–", "1.180"]),
    ("cal_cycles", ["212", "–", "212"]),
    ("bias_startup", ["0", "0.4100 to 2.077", "2.120"]),
    ("phase_margin (opamp)", ["56.00", "62.80 to 80.90", "87.20"]),
    ("opamp_area", ["14271", "14271", "14271"]),
])
def test_min_typ_and_max_over_every_run(made, label, figures):
    assert cells(made[0], label)[3:6] == figures


def test_values_in_either_order_give_the_same_table(tmp_path, made):
    lines = (CASES / "datasheet_misfit_values.csv").read_text().splitlines()
    reversed_values = tmp_path / "values.csv"
    reversed_values.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    again = generate(tmp_path / "again", misfit_values=reversed_values)
    assert again[0] == made[0]


def test_a_figure_just_past_its_limit_is_not_rounded_onto_it():
    assert float(datasheet.shown(54.9996, {"min": 55})) < 55
    assert float(datasheet.shown(80.0004, {"max": 80})) > 80
    assert datasheet.shown(54.9996, {}) == "55.00"
    assert datasheet.shown(59.965, {"min": 55}) in ("59.96", "59.97")


# ---- Rows, conditions and sources ------------------------------------------------

def test_a_row_of_two_configurations_is_named_with_each(made):
    misfit, opamp = cells(made[0], "phase_margin (misfit)"), cells(made[0], "phase_margin (opamp)")
    assert misfit[2] == "tt, slow_cold, fast_hot" and misfit[3:6] == ["60.10", "62.80", "69.80"]
    assert opamp[2] == "tt, slow_cold, fast_hot; -40, 27, 125 °C"
    assert cells(made[0], "settle")[1] == "settle"


@pytest.mark.parametrize("label, condition", [
    ("gain", "tt, slow_cold, fast_hot"),
    ("power", "tt"),
    ("gbw", "tt, slow_cold, fast_hot; -40, 27, 125 °C"),
    ("bias_startup", "tt, slow_cold, fast_hot; tramp 1u, 100u"),
    ("offset_untrimmed", "tt, slow_cold; 2 samples each"),
    ("logic_bench", "no analog corner"),
    ("opamp_area", "bounding box"),
])
def test_conditions_follow_each_row(made, label, condition):
    assert cells(made[0], label)[2] == condition


def test_samples_without_corners_run_at_the_typical_corner():
    config = datasheet.load_config(CASES / "datasheet_misfit.toml", ROOT)
    row = {"name": "offset", "figure": "cal.offset_mv", "max": 4, "samples": 3}
    assert datasheet.conditions(row, config) == "tt; 3 samples"
    assert datasheet.expected_points(row, config) == 3


@pytest.mark.parametrize("label, source", [
    ("settle", "extracted op-amp"),
    ("ron", "schematic"),
    ("model_gain", "model"),
    ("noise", ".noise estimate"),
    ("logic_bench", "RTL in Icarus"),
    ("logic_reset", "synthesised netlist in Icarus"),
    ("opamp_area", "drawn layout"),
    ("phase_margin (opamp)", "extracted op-amp"),
])
def test_sources_follow_the_benches(made, label, source):
    assert cells(made[0], label)[9] == source


def test_a_configuration_without_the_layout_is_schematic(tmp_path):
    text = (CASES / "datasheet_misfit.toml").read_text()
    config = tmp_path / "config.toml"
    config.write_text(re.sub(r"\[\[cell\]\]\n(.+\n)+", "", text))
    loaded = datasheet.load_config(config, ROOT)
    settle = next(row for row in loaded["spec"] if row["name"] == "settle")
    assert datasheet.source(settle, loaded) == "schematic"


def test_a_bench_of_unknown_contents_fails():
    row = {"name": "swing", "figure": "output_swing.swing_v"}
    with pytest.raises(DatasheetError, match="no source"):
        datasheet.source(row, {"bench": [{"name": "output_swing", "deck": "benches/output_swing.sp"}]})


def test_every_row_of_the_project_has_a_known_source():
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        if not path.name.endswith(".limits.toml"):
            config = datasheet.load_config(path, ROOT)
            for row in config.get("spec", []):
                datasheet.source(row, config)
                datasheet.conditions(row, config)


def test_the_benches_that_hold_the_op_amp_are_known():
    holds = re.compile(r"misfit_opamp|misfit_biquad|ip/misfit\.spice")
    for name in datasheet.OPAMP_BENCHES | datasheet.SCHEMATIC_BENCHES:
        deck = ROOT / "benches" / f"{name}.sp"
        assert bool(holds.search(deck.read_text())) == (name in datasheet.OPAMP_BENCHES), name


# ---- Inputs that must fail -------------------------------------------------------

@pytest.mark.parametrize("text", [
    (CASES / "datasheet_values_garbled.csv").read_text(),
    "name,value\ngain,1\n",
    "row,where,value,unit\ngain,tt,nan,dB\n",
    "row,where,value,unit\ngain,tt,0.002\n",
    "row,where,value,unit\ngain,,0.002,dB\n",
])
def test_garbled_values_fail(tmp_path, text):
    values = tmp_path / "values.csv"
    values.write_text(text)
    with pytest.raises(DatasheetError):
        generate(tmp_path, misfit_values=values)


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="no values table"):
        generate(tmp_path, misfit_values=tmp_path / "nothing.csv")


@pytest.mark.parametrize("change", [
    lambda text: text + "swing,tt,0.8,V,schematic\n",
    lambda text: text.replace("ron,tt,0.84,kOhm", "ron,tt,0.84,Ohm"),
    lambda text: text.replace("gbw,tt temp=27,52.9,MHz,schematic\n", ""),
    lambda text: text.replace("gbw,tt temp=27", "gbw,tt temp"),
    lambda text: text.replace("gbw,tt temp=27", "gbw,tt temp="),
    lambda text: text.replace("gbw,tt temp=27", "gbw,tt temp=warm"),
    lambda text: text + "power,slow_cold,1.3,mW,schematic\n",
    lambda text: text.replace("offset_trimmed,tt sample 1", "offset_trimmed,tt"),
])
def test_values_of_another_revision_fail(tmp_path, change):
    values = tmp_path / "values.csv"
    values.write_text(change((CASES / "datasheet_misfit_values.csv").read_text()))
    with pytest.raises(DatasheetError):
        generate(tmp_path, misfit_values=values)


def test_a_crossings_record_without_its_tables_fails(tmp_path):
    old = tmp_path / "crossings.md"
    old.write_text("# Corner crossings\n\nRun on commit 683a69f, 2026-12-26.\n\n| Row | Limit | Status |\n|---|---|---|\n")
    with pytest.raises(DatasheetError, match="no table"):
        datasheet.read_crossings(old)
    with pytest.raises(DatasheetError, match="no record"):
        datasheet.read_crossings(tmp_path / "nothing.md")


# ---- Pending list ----------------------------------------------------------------

def test_pending_rows_that_match_nothing_are_reported(tmp_path, made):
    pending = datasheet.read_pending(CASES / "datasheet_pending")
    left = dict(datasheet.stale(made[2], crossings_record(tmp_path), pending, ["misfit", "opamp"]))
    assert set(left) == {"misfit:spec:gain", "misfit:spec:gone_row", "crossing_ron", "loose_item"}
    assert "misfit:spec:gone_row (it names no row of the datasheet)" in " ".join(made[1])


def test_a_pending_list_that_is_absent_holds_nothing(tmp_path):
    assert datasheet.read_pending(tmp_path / "pending") == {}


# ---- Coverage --------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "| ss | 1.62 V | 125 °C | slow_cold at 125 °C, 2 rows | slow_hot (passives high) |",
    "| ss | 1.98 V | -40 °C | not run | not run |",
    "| ff | 1.98 V | -40 °C | fast_hot at -40 °C, 2 rows | fast_cold_res_high (resistor high, capacitor low) |",
    "| tt | 1.8 V | 27 °C | tt, 13 rows | not run |",
])
def test_coverage_names_the_points_that_ran(made, line):
    assert line in made[1]


def test_coverage_claims_no_more_than_the_points(made):
    text = " ".join(made[1])
    assert "at these points alone" in text and "No run used the sf and fs process corners." in text
    assert "1 of their 5 rows missed there: settle (128.8 ns at slow_hot)." in text
    assert "on commit" in text
    assert "The benches cal, filter_tone, model, noise, opamp_loop and trim_range ran at the sign-off corners alone." in text


def test_rows_at_each_corner(made):
    assert cells(made[0], "settle")[1:] == ["settle", "tt, slow_cold, fast_hot", "25.70", "35.70 to 60.10", "105.5",
                                            "ns", "≤ 80", "missed at slow_cold, pending (misfit:spec:settle)",
                                            "extracted op-amp"]
    table = made[0][made[0].index("| Row | tt | slow_cold | fast_hot | Unit |"):]
    assert "| settle | 35.70 to 60.10 | 48.60 to 105.5 | 25.70 to 56.70 | ns |" in table
    assert "| power | not measured | not run | not run | mW |" in table


def test_rows_at_each_corner_need_their_rows(made):
    with pytest.raises(DatasheetError, match="no row sndr"):
        datasheet.by_corner(made[2], "misfit", ("gain", "sndr"))


# ---- Document --------------------------------------------------------------------

def test_both_generated_blocks_are_replaced_whole(tmp_path, made):
    document = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet_document.md", document)
    datasheet.write(document, made[0], made[1], "the run on abc")
    datasheet.write(document, made[0], made[1], "the run on def")
    text = document.read_text()
    assert "the run on abc" not in text and "Generated from the values of the run on def." in text
    assert text.count("| Parameter | Row | Conditions |") == 1 and text.count("The figures of section 5 come from") == 1
    assert text.index("The figures of section 5") < text.index("## 5.") < text.index("| Parameter |")
    assert text.endswith("## 6. Typical curves\n")


def test_document_without_markers_fails(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"# Datasheet\n{datasheet.BEGIN}\n{datasheet.END}\n")
    with pytest.raises(DatasheetError, match="marker"):
        datasheet.write(document, ["| a |"], ["b"], "a run")
