# ------------------------------------------------------------------------------
# test_measure.py    Tests of the gain and offset extraction
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from misfit import measure
from misfit.measure import MeasureError

CASES = Path(__file__).parent / "cases"
CLOCK = 5e6
TONE = 100e3
VDD = 1.8
UNITS = {"G": 7, "A": 7, "D": 32, "C": 9, "F": 9, "B": 16}


# ---- Synthetic records ---------------------------------------------------------

def clocks(time):
    """p1 high in the first half of each period, p2 in the second, 5 ns apart."""
    phase = np.mod(time, 1 / CLOCK) * CLOCK
    p1 = np.where((phase > 0.01) & (phase < 0.49), VDD, 0.0)
    p2 = np.where((phase > 0.51) & (phase < 0.99), VDD, 0.0)
    return p1, p2


def tone_record(cycles=200, input_amplitude=0.3, output_amplitude=0.3, sign=1.0, rz=False):
    time = np.arange(0, cycles / CLOCK, 1e-9)
    p1, p2 = clocks(time)
    vcm = np.full_like(time, 0.9)
    vin = vcm + input_amplitude * np.sin(2 * np.pi * TONE * time)
    vout = vcm + sign * output_amplitude * np.sin(2 * np.pi * TONE * time + 0.4)
    if rz:  # valid only in p2, at vcm otherwise
        vout = np.where(p2 > 0, vout, vcm)
    return {"time": time, "vin": vin, "vout": vout, "vcm": vcm, "p1": p1, "p2": p2}


def write(path, table, names):
    rows = np.column_stack([table["time"], *(table[name] for name in names)])
    header = " ".join(["time", *(f"v({name})" if name in ("vin", "vout", "vcm") else f"v(xdut.{name})" for name in names)])
    np.savetxt(path, rows, header=header, comments="", fmt="%.9e")


# ---- Sine fit ------------------------------------------------------------------

def test_fit_sine_known_amplitude():
    times = np.arange(100) / CLOCK
    amplitude, _, mean = measure.fit_sine(times, 0.9 + 0.25 * np.sin(2 * np.pi * TONE * times + 1.1), TONE)
    assert amplitude == pytest.approx(0.25, abs=1e-9)
    assert mean == pytest.approx(0.9, abs=1e-9)


def test_fit_sine_inverted_sign_keeps_amplitude():
    times = np.arange(100) / CLOCK
    upright = measure.fit_sine(times, 0.1 * np.sin(2 * np.pi * TONE * times), TONE)
    inverted = measure.fit_sine(times, -0.1 * np.sin(2 * np.pi * TONE * times), TONE)
    assert upright[0] == pytest.approx(0.1, abs=1e-9)
    assert inverted[0] == pytest.approx(0.1, abs=1e-9)
    assert abs(abs(upright[1] - inverted[1]) - math.pi) < 1e-6


def test_fit_sine_refuses_less_than_a_period():
    times = np.arange(30) / CLOCK  # 6 us of a 10 us period
    with pytest.raises(MeasureError):
        measure.fit_sine(times, np.sin(2 * np.pi * TONE * times), TONE)


# ---- Tone gain -----------------------------------------------------------------

def test_tone_gain_half_amplitude_is_minus_6_db():
    gain = measure.tone_gain(tone_record(output_amplitude=0.15), TONE, CLOCK, 100, 100, VDD / 2)
    assert gain == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_tone_gain_ignores_output_sign():
    table = tone_record(output_amplitude=0.2, sign=-1)
    assert measure.tone_gain(table, TONE, CLOCK, 100, 100, VDD / 2) == pytest.approx(20 * math.log10(2 / 3), abs=0.01)


def test_tone_gain_samples_output_in_p2():
    # vout is valid only in p2, so a sampler on the wrong phase sees nothing
    table = tone_record(output_amplitude=0.3, rz=True)
    assert measure.tone_gain(table, TONE, CLOCK, 100, 100, VDD / 2) == pytest.approx(0.0, abs=0.01)


def test_tone_gain_short_record_fails():
    with pytest.raises(MeasureError, match="short"):
        measure.tone_gain(tone_record(cycles=150), TONE, CLOCK, 100, 100, VDD / 2)


def test_tone_gain_without_input_fails():
    with pytest.raises(MeasureError):
        measure.tone_gain(tone_record(input_amplitude=0.0), TONE, CLOCK, 100, 100, VDD / 2)


# ---- Ideal response ------------------------------------------------------------

def test_biquad_dc_gain_is_g_over_a():
    assert measure.biquad_response(UNITS, 1.0, CLOCK) == pytest.approx(1.0, abs=1e-6)
    assert measure.biquad_response(UNITS | {"G": 14}, 1.0, CLOCK) == pytest.approx(2.0, abs=1e-6)


def test_biquad_response_at_100_khz():
    # -0.1149 dB: H(z) of the unit set at 100 kHz and a 5 MHz clock
    assert 20 * math.log10(measure.biquad_response(UNITS, TONE, CLOCK)) == pytest.approx(-0.1149, abs=5e-4)


def test_capacitor_units_from_netlist():
    text = (CASES / "biquad_units.spice").read_text()
    assert measure.capacitor_units(text) == {"G": 7, "A": 7, "D": 32, "C": 9, "F": 9, "B": 16}


def test_capacitor_units_missing_group_fails():
    text = (CASES / "biquad_units.spice").read_text()
    with pytest.raises(MeasureError):
        measure.capacitor_units("\n".join(line for line in text.split("\n") if not line.startswith("XCF")))


# ---- Offsets and worst ---------------------------------------------------------

def test_output_offset_keeps_sign():
    table = tone_record(input_amplitude=0.0, output_amplitude=0.0)
    table["vout"] = table["vcm"] - 0.002
    assert measure.output_offset(table, 20, 10, VDD / 2) == pytest.approx(-0.002, abs=1e-9)
    table["vout"] = table["vcm"] + 0.003
    assert measure.output_offset(table, 20, 10, VDD / 2) == pytest.approx(0.003, abs=1e-9)


def test_held_offset_outside_record_fails():
    table = tone_record(cycles=20)
    with pytest.raises(MeasureError):
        measure.held_offset(table, "vout", 3e-6, 5e-6)


def test_worst_in_both_orders():
    assert measure.worst([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst([-3.0, 2.0, 1.0]) == -3.0
    assert measure.worst([2.0, -1.0]) == 2.0
    assert measure.worst([-1.0, 2.0]) == 2.0


def test_rising_edge_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.rising_edge(time, np.array([0.0, 0.0, 1.8, 1.8]), 0.9) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        measure.rising_edge(time, np.zeros(4), 0.9)


# ---- Files ---------------------------------------------------------------------

def test_read_table_names_columns(tmp_path):
    write(tmp_path / "tone.txt", tone_record(cycles=3), ["vin", "vout", "vcm", "p1", "p2"])
    table = measure.read_table(tmp_path / "tone.txt", ["vin", "p1"])
    assert set(table) == {"time", "vin", "p1"}


@pytest.mark.parametrize("name", ["tone_garbled.txt", "tone_no_p2.txt", "tone_backwards.txt", "tone_ragged.txt"])
def test_read_table_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        measure.read_table(CASES / name, ["vin", "vout", "vcm", "p1", "p2"])


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        measure.read_table(tmp_path / "absent.txt", ["vin"])


def test_tone_command_prints_error(tmp_path, capsys, monkeypatch):
    write(tmp_path / "tone.txt", tone_record(cycles=200, output_amplitude=0.15), ["vin", "vout", "vcm", "p1", "p2"])
    (tmp_path / "run.sp").write_text((CASES / "biquad_units.spice").read_text())
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["tone", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(lines["gain_err_db"]) == pytest.approx(abs(20 * math.log10(0.5) + 0.1149), abs=0.01)
    (tmp_path / "tone.txt").write_text("time v(vin)\n0 0.9\n")
    assert measure.main(["tone", str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().out
