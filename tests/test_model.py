# ------------------------------------------------------------------------------
# test_model.py    Known-answer tests of the equation model
# ------------------------------------------------------------------------------
import math
from dataclasses import replace

import numpy as np
import pytest

from misfit import measure, model
from misfit.model import Filter, ModelError, Opamp

CLOCK = 5e6
UNITS = {"G": 7, "A": 7, "D": 32, "C": 9, "F": 9, "B": 16}


def ideal():
    return Filter(units=dict(UNITS))


def sine(frequency, count, amplitude=0.3):
    n = np.arange(count)
    return amplitude * np.sin(2 * math.pi * frequency / CLOCK * n), n / CLOCK


# ---- Transfer function ---------------------------------------------------------

@pytest.mark.parametrize("frequency", [1e3, 100e3, 250e3, 1e6, 2.4e6])
def test_ideal_model_is_the_biquad(frequency):
    expected = measure.biquad_response(UNITS, frequency, CLOCK)
    assert abs(model.response(ideal(), frequency, CLOCK)) == pytest.approx(expected, rel=1e-12)


def test_ideal_model_in_time_matches_its_response():
    vin, times = sine(100e3, 1000)
    outputs, _ = model.simulate(ideal(), vin)
    amplitude = measure.fit_sine(times[500:], outputs[500:], 100e3)[0]
    assert amplitude / 0.3 == pytest.approx(measure.biquad_response(UNITS, 100e3, CLOCK), rel=1e-6)


def test_unequal_units_move_the_response():
    # G up by one unit is +1/7 at DC, so a swapped group would show
    units = dict(UNITS, G=8)
    assert abs(model.response(Filter(units=units), 1e3, CLOCK)) == pytest.approx(8 / 7, rel=1e-3)


# ---- Finite gain ---------------------------------------------------------------

@pytest.mark.parametrize("gain", [100.0, 1000.0])
def test_finite_gain_moves_dc_gain_by_the_textbook_amount(gain):
    amp = Opamp(gain=gain)
    filt = Filter(units=dict(UNITS), oa1=amp, oa2=amp)
    outputs, _ = model.simulate(filt, np.full(3000, 0.1))
    measured = outputs[-1] / 0.1
    g, a, c, f = (UNITS[name] for name in "GACF")
    # First order: the DC gain G/A falls by (1 + G/A)(F/C)/A0
    textbook = (g / a) / (1 + (1 + g / a) * (f / c) / gain)
    assert measured == pytest.approx(model.dc_gain(filt), rel=1e-9)
    assert measured == pytest.approx(textbook, rel=2 / gain ** 2 * 10)
    assert 1 - measured == pytest.approx(2 / gain, rel=0.05)


def test_offset_of_oa1_reaches_the_output_times_one_plus_g_over_a():
    filt = Filter(units=dict(UNITS), oa1=Opamp(offset=1e-3))
    outputs, _ = model.simulate(filt, np.zeros(3000))
    assert outputs[-1] == pytest.approx(2e-3, rel=1e-6)
    assert model.offset_bound(filt, 1.2e-3, 0.2e-3) == pytest.approx(2 * 0.8e-3)


def test_offset_of_oa2_stays_off_the_output():
    filt = Filter(units=dict(UNITS), oa2=Opamp(offset=1e-3))
    outputs, states = model.simulate(filt, np.zeros(3000))
    assert abs(outputs[-1]) < 1e-12
    assert abs(states[-1]) > 1e-4


# ---- Settling ------------------------------------------------------------------

def test_linear_step_settles_exponentially():
    assert model.settle(0.0, 0.1, 100e6, 5e-9, 10e-9) == pytest.approx(0.1 * (1 - math.exp(-2)), rel=1e-12)


def test_slew_limited_step_takes_the_time_of_the_equations():
    # 1 V at 100 V/us and tau 5 ns: 5 ns of slewing leave 0.5 V, which reaches 1 mV
    # after 5 ns * ln(500) more, 36.07 ns in all
    assert model.settle(0.0, 1.0, 100e6, 5e-9, 36.0734e-9) == pytest.approx(0.999, abs=1e-6)
    assert model.settle(0.0, 1.0, 100e6, 5e-9, 3e-9) == pytest.approx(0.3, rel=1e-12)
    assert model.settle(1.0, 0.0, 100e6, 5e-9, 36.0734e-9) == pytest.approx(0.001, abs=1e-6)


def test_incomplete_settling_lowers_the_gain():
    slow = Opamp(tau=20e-9)
    filt = Filter(units=dict(UNITS), oa1=slow, oa2=slow, settle_time=90e-9)
    assert abs(model.response(filt, 100e3, CLOCK)) < abs(model.response(ideal(), 100e3, CLOCK))


# ---- Noise ---------------------------------------------------------------------

@pytest.mark.parametrize("resistance", [1e3, 30e3])
def test_switched_capacitor_noise_integrates_to_ktc(resistance):
    capacitance, temperature = 150e-15, 27.0
    kt = model.BOLTZMANN * (temperature + 273.15)
    corner = 1 / (2 * math.pi * resistance * capacitance)
    frequency = np.linspace(0, 2000 * corner, 2_000_001)
    density = 4 * kt * resistance / (1 + (frequency / corner) ** 2)
    integral = np.trapezoid(density, frequency)
    assert integral == pytest.approx(model.ktc_variance(capacitance, temperature), rel=1e-3)


def test_output_noise_gives_the_sndr_of_its_power():
    # Only OA2's hold noise, which lands on the output sample as it is
    noisy = Filter(units=dict(UNITS), oa2=Opamp(hold_noise=300e-6))
    ratio, tone = model.sndr(noisy, 100e3, CLOCK, 0.3)
    gain = abs(model.response(noisy, tone, CLOCK))
    expected = 10 * math.log10((0.3 * gain) ** 2 / 2 / 300e-6 ** 2)
    assert ratio == pytest.approx(expected, abs=0.3)


def test_ktc_noise_reaches_the_output_as_the_recursion_refers_it():
    filt = Filter(units=dict(UNITS), unit_farad=150e-15, temperature=27.0)
    outputs, _ = model.simulate(filt, np.zeros(60000), np.random.default_rng(3))
    measured = np.var(outputs[1000:])
    expected = model.ktc_output_variance(filt)
    assert measured == pytest.approx(expected, rel=0.05)


def test_mismatch_draws_scale_with_the_unit_sigma():
    filt = Filter(units=dict(UNITS), unit_sigma=1e-3)
    spread = [model.mismatched(filt, np.random.default_rng(seed)).caps()["D"] - 32 for seed in range(400)]
    assert np.std(spread) == pytest.approx(1e-3 * math.sqrt(32), rel=0.15)


# ---- Block figures -------------------------------------------------------------

def test_figures_are_read():
    text = "configuration open loop\na0_db = 72.5\ngbw_mhz = 48.1\n"
    assert model.read_figures(text, ["a0_db", "gbw_mhz"], "loop") == {"a0_db": 72.5, "gbw_mhz": 48.1}


@pytest.mark.parametrize("text", ["a0_db = 72.5\n", "a0_db = 72.5\ngbw_mhz = fast\n", "a0_db = 72.5\ngbw_mhz = nan\n", ""])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(ModelError):
        model.read_figures(text, ["a0_db", "gbw_mhz"], "loop")


def step_table(slew, tau, size=0.5):
    time = np.linspace(0, 400e-9, 8001)
    start = 200e-9
    value = np.array([model.settle(0.0, size, slew, tau, max(0.0, t - start)) for t in time]) + 0.9
    return {"time": time, "node": value}, start


def test_step_figures_read_slew_and_tau():
    table, start = step_table(50e6, 6e-9)
    slew, tau = model.step_figures(table, "node", start, 399e-9)
    assert slew == pytest.approx(50e6, rel=0.01)
    assert tau == pytest.approx(6e-9, rel=0.02)


def test_falling_step_reads_alike():
    table, start = step_table(50e6, 6e-9, size=-0.5)
    slew, tau = model.step_figures(table, "node", start, 399e-9)
    assert (slew, tau) == pytest.approx((50e6, 6e-9), rel=0.02)


def test_flat_or_unsettled_step_fails():
    time = np.linspace(0, 400e-9, 801)
    with pytest.raises(ModelError):
        model.step_figures({"time": time, "node": np.full(801, 0.9)}, "node", 0, 399e-9)
    with pytest.raises(ModelError):
        model.step_figures({"time": time, "node": 0.9 + time * 1e6}, "node", 0, 399e-9)


def test_bench_without_a_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["bench"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().out


def test_kit_without_capacitor_figures_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {tmp_path}/nokit/models_capacitors.spice\n")
    with pytest.raises(ModelError):
        model.kit_capacitor(header.read_text())
