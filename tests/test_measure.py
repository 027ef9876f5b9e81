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
    """p1 and p2 lag the clock's halves by 3 ns and 2 ns, as the clock generator's do."""
    phase = np.mod(time, 1 / CLOCK) * CLOCK
    p1 = np.where((phase > 0.015) & (phase < 0.49), VDD, 0.0)
    p2 = np.where((phase > 0.515) | (phase < 0.01), VDD, 0.0)
    return p1, p2


def adc_phases(time):
    """The bench ADC's bottom plate (21-199 ns) and top plate (114-210 ns) switches."""
    phase = np.mod(time, 1 / CLOCK) * CLOCK
    bottom = np.where((phase > 0.105) & (phase < 0.995), VDD, 0.0)
    top = np.where((phase > 0.57) | (phase < 0.05), VDD, 0.0)
    return bottom, top


def held(time, value, bottom):
    """value while the bottom plate is closed, then its level at the opening, as a held capacitor gives."""
    result = np.array(value, float)
    closed = bottom > 0
    for i in range(1, len(time)):
        if not closed[i]:
            result[i] = result[i - 1]
    return result


def tone_record(cycles=200, input_amplitude=0.3, output_amplitude=0.3, sign=1.0, rz=False, hold_gain=1.0):
    # A record runs 50 ns past its last cycle, so the ADC's last hold is in it
    time = np.arange(0, (cycles + 0.25) / CLOCK, 1e-9)
    p1, p2 = clocks(time)
    bottom, top = adc_phases(time)
    vcm = np.full_like(time, 0.9)
    vin = vcm + input_amplitude * np.sin(2 * np.pi * TONE * time)
    vout = vcm + sign * output_amplitude * np.sin(2 * np.pi * TONE * time + 0.4)
    if rz:  # valid only in p2, at vcm otherwise
        vout = np.where(p2 > 0, vout, vcm)
    adcb = np.full_like(time, 0.9)
    adct = adcb + held(time, hold_gain * (vout - vcm), bottom)
    return {"time": time, "vin": vin, "vout": vout, "vcm": vcm, "p1": p1, "p2": p2,
            "adct": adct, "adcb": adcb, "smp": top, "bot": bottom}


def write(path, table, names):
    rows = np.column_stack([table["time"], *(table[name] for name in names)])
    header = " ".join(["time", *(f"v(xdut.{name})" if name in ("p1", "p2") else f"v({name})" for name in names)])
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


def test_tone_gain_reads_the_held_value():
    # A hold that loses 2 % shows in the held gain, and not at the sampling instant
    table = tone_record(hold_gain=0.98)
    held_gain = measure.tone_gain(table, TONE, CLOCK, 100, 100, VDD / 2)
    instant_gain = measure.tone_gain(table, TONE, CLOCK, 100, 100, VDD / 2, held=False)
    assert held_gain == pytest.approx(20 * math.log10(0.98), abs=0.005)
    assert instant_gain == pytest.approx(0.0, abs=0.005)


def test_adc_top_plate_opening_first_fails():
    table = tone_record()
    table["smp"], table["bot"] = table["bot"], table["smp"]
    with pytest.raises(MeasureError, match="opens before"):
        measure.tone_gain(table, TONE, CLOCK, 100, 100, VDD / 2)


def test_phase_creep_known_slope():
    # vout climbs 1 mV every 20 ns in p2 only, so the creep is 1 mV
    table = tone_record(cycles=40, input_amplitude=0.0, output_amplitude=0.0)
    table["vout"] = table["vcm"] + np.where(table["p2"] > 0, 0.05 * table["time"] / 1e-6, 0.0)
    creep = measure.phase_creep(table, "vout", 20, 10, VDD / 2)
    assert creep == pytest.approx(1e-3, rel=0.05)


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


def test_output_offset_reads_before_the_adc_edge():
    # The ADC's own gate edge kicks vout by 2 mV from 0.5 ns before its crossing
    table = tone_record(cycles=40, input_amplitude=0.0, output_amplitude=0.0)
    phase = np.mod(table["time"], 1 / CLOCK) * CLOCK
    table["vout"] = table["vcm"] + 0.001 + np.where((phase > 0.9925) & (phase < 0.9975), 0.002, 0.0)
    assert measure.output_offset(table, 20, 10, VDD / 2) == pytest.approx(0.001, abs=1e-9)


def test_phase_end_offset_ignores_edge_kicks():
    # 20 mV kicks for 5 ns after every phase edge would move a time average by about 1 mV
    table = tone_record(cycles=20, input_amplitude=0.0, output_amplitude=0.0)
    phase = np.mod(table["time"], 1 / CLOCK) * CLOCK
    kicked = ((phase > 0.015) & (phase < 0.04)) | ((phase > 0.515) & (phase < 0.54))
    table["v1"] = table["vcm"] + 0.0005 + np.where(kicked, 0.02, 0.0)
    assert measure.phase_end_offset(table, "v1", 2e-6, 3e-6, VDD / 2) == pytest.approx(0.0005, abs=1e-9)
    table["v1"] = table["vcm"] - 0.0007 + np.where(kicked, 0.02, 0.0)
    assert measure.phase_end_offset(table, "v1", 2e-6, 3e-6, VDD / 2) == pytest.approx(-0.0007, abs=1e-9)


def test_phase_end_offset_outside_record_fails():
    table = tone_record(cycles=20)
    with pytest.raises(MeasureError):
        measure.phase_end_offset(table, "vout", 3e-6, 5e-6, VDD / 2)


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
    write(tmp_path / "tone.txt", tone_record(cycles=3), measure.TONE_COLUMNS)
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
    write(tmp_path / "tone.txt", tone_record(cycles=200, output_amplitude=0.15), measure.TONE_COLUMNS)
    (tmp_path / "run.sp").write_text((CASES / "biquad_units.spice").read_text())
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["tone", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(lines["gain_err_db"]) == pytest.approx(abs(20 * math.log10(0.5) + 0.1149), abs=0.01)
    (tmp_path / "tone.txt").write_text("time v(vin)\n0 0.9\n")
    assert measure.main(["tone", str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().out
