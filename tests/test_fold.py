# ------------------------------------------------------------------------------
# test_fold.py    Tests of the finger folding of an extraction
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from misfit import fold
from misfit.fold import FoldError

CASES = Path(__file__).parent / "cases"


def devices(text):
    """{name: (nodes, {parameter: value})} of the X cards."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            values = {word.split("=")[0]: float(word.split("=")[1]) for word in words if "=" in word}
            found[words[0]] = ([word for word in words[1:] if "=" not in word], values)
    return found


@pytest.fixture(scope="module")
def folded():
    text, summary = fold.convert((CASES / "fold_fingers.spice").read_text())
    return text, devices(text), summary


# ---- Known folds ---------------------------------------------------------------

def test_fingers_merge_with_their_sums(folded):
    _, found, _ = folded
    nodes, values = found["X1"]
    assert nodes == ["out", "in", "tail", "vss", "sky130_fd_pr__nfet_01v8_lvt"]
    assert values["w"] == pytest.approx(6)
    assert values["l"] == pytest.approx(0.5)
    assert values["nf"] == 3
    assert (values["pd"], values["ps"]) == (pytest.approx(11), pytest.approx(10))


def test_swapped_finger_adds_to_the_matching_terminal(folded):
    _, found, _ = folded
    _, values = found["X1"]
    assert values["ad"] == pytest.approx(0.5 + 0.6 + 0.7)
    assert values["as"] == pytest.approx(0.1 + 0.2 + 0.3)
    _, pmos = found["X6"]
    assert (pmos["w"], pmos["nf"]) == (pytest.approx(8), 2)
    assert (pmos["ad"], pmos["as"]) == (pytest.approx(4.5), pytest.approx(4.5))
    assert (pmos["pd"], pmos["ps"]) == (pytest.approx(18), pytest.approx(1209))


def test_other_length_or_body_stays_apart(folded):
    _, found, _ = folded
    assert found["X4"][1]["l"] == pytest.approx(1) and found["X4"][1]["nf"] == 1
    assert found["X5"][0][3] == "tail" and found["X5"][1]["w"] == pytest.approx(2)


def test_shorted_dummies_dropped_as_lvs_does(folded):
    _, found, summary = folded
    assert "X8" not in found and "X9" not in found
    assert found["X10"][0][:3] == ["tail", "bias", "tail"]
    assert sorted(found) == ["X1", "X10", "X11", "X4", "X5", "X6"]
    assert summary.startswith("10 fingers folded into 5 devices, 2 shorted dummies dropped, 2 capacitors kept")


def test_capacitors_and_mim_unchanged(folded):
    text, found, _ = folded
    assert "C1 out vss 1.5e-15" in text.splitlines()
    assert "C2 in out 2f" in text.splitlines()
    assert "X11 out tail sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in text.splitlines()
    assert text.splitlines()[2] == ".subckt amp in out bias tail vdd vss"


def test_no_m_anywhere(folded):
    text, _, _ = folded
    assert " m=" not in text.lower()
    assert all("m" not in values for _, values in devices(text).values())


# ---- Inputs that must fail -------------------------------------------------------

@pytest.mark.parametrize("case, words", [
    ("fold_garbled.spice", "not a number"),
    ("fold_unknown.spice", "R1 is not a MOS"),
    ("fold_no_subckt.spice", "outside a subcircuit"),
    ("fold_copies.spice", "parameter m"),
    ("fold_no_body.spice", "drain, gate, source, body"),
])
def test_garbled_inputs_fail(case, words):
    with pytest.raises(FoldError, match=words):
        fold.convert((CASES / case).read_text())


def test_empty_netlist_fails():
    with pytest.raises(FoldError, match="no subcircuit"):
        fold.convert("* nothing here\n")


def test_missing_file_fails(tmp_path, capsys):
    assert fold.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
    assert "fold:" in capsys.readouterr().err
