# ------------------------------------------------------------------------------
# test_model.py    Known-answer tests of the equation model
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest
from scipy import signal

from misfit import measure, model, noise
from misfit.model import Filter, ModelError, Opamp

CLOCK = 5e6
UNITS = {"G": 7, "A": 7, "D": 32, "C": 9, "F": 9, "B": 16}
KT = model.BOLTZMANN * 300.15


def ideal(**given):
    return Filter(units=dict(UNITS), **given)


def sine(frequency, count, amplitude=0.3):
    n = np.arange(count)
    return amplitude * np.sin(2 * math.pi * frequency / CLOCK * n), n / CLOCK


def textbook(frequency, units=UNITS):
    """H(z) = C G z / (D(B+F) z^2 - (D(2B+F) - A C) z + D B)."""
    g, a, d, c, f, b = (units[name] for name in measure.GROUPS)
    z = np.exp(2j * np.pi * np.asarray(frequency) / CLOCK)
    return c * g * z / (d * (b + f) * z * z - (d * (2 * b + f) - a * c) * z + d * b)


def source_filters(units=UNITS):
    """Numerators over the common denominator of the output's response to each noise source.

    An error on D enters as G vin / D does, one on C's sample only is the same
    error taken back out a period later, one on B is that of C's sample scaled by
    (B+F)/C a period earlier, and OA2's hold noise reaches the output once and
    through A as -A/G of vin.
    """
    g, a, d, c, f, b = (units[name] for name in measure.GROUPS)
    denominator = [d * (b + f), -(d * (2 * b + f) - a * c), d * b]
    numerators = {
        "state1": [0, c * d],
        "ground1": [0, c * d, -c * d],
        "state2": [(b + f) * d, -(b + f) * d],
        "hold": [d * (b + f), -d * (2 * b + f), d * b],
    }
    return numerators, denominator


def impulse_answers(count):
    impulse = np.zeros(count)
    impulse[0] = 1.0
    numerators, denominator = source_filters()
    return {name: signal.lfilter(numerator, denominator, impulse) for name, numerator in numerators.items()}


# ---- Transfer function ---------------------------------------------------------

@pytest.mark.parametrize("frequency", [1e3, 100e3, 250e3, 1e6, 2.4e6])
def test_ideal_model_is_the_biquad(frequency):
    assert model.response(ideal(), frequency, CLOCK) == pytest.approx(textbook(frequency), rel=1e-12)
    assert abs(textbook(frequency)) == pytest.approx(measure.biquad_response(UNITS, frequency, CLOCK), rel=1e-12)


def test_ideal_model_in_time_matches_its_response():
    vin, times = sine(100e3, 1000)
    outputs, _ = model.simulate(ideal(), vin)
    amplitude = measure.fit_sine(times[500:], outputs[500:], 100e3)[0]
    assert amplitude / 0.3 == pytest.approx(abs(textbook(100e3)), rel=1e-6)


def test_unequal_units_move_the_response():
    # G up by one unit is +1/7 at DC, so a swapped group would show
    units = dict(UNITS, G=8)
    assert abs(model.response(Filter(units=units), 1e3, CLOCK)) == pytest.approx(8 / 7, rel=1e-3)


def test_tone_gain_of_the_ideal_model_is_its_response():
    vin, times = sine(100e3, 200)
    gain = model.tone_gain(ideal(), vin, 100, 60, 100e3, times, times + 80e-9)
    assert gain == pytest.approx(20 * math.log10(abs(textbook(100e3))), abs=2e-3)


# ---- Finite gain and offsets ---------------------------------------------------

@pytest.mark.parametrize("gain", [100.0, 1000.0])
def test_finite_gain_moves_dc_gain_by_the_textbook_amount(gain):
    amp = Opamp(gain=gain)
    filt = ideal(oa1=amp, oa2=amp)
    outputs, _ = model.simulate(filt, np.full(3000, 0.1))
    measured = outputs[-1] / 0.1
    g, a, c, f = (UNITS[name] for name in "GACF")
    # First order: the DC gain G/A falls by (1 + G/A)(F/C)/A0
    textbook_gain = (g / a) / (1 + (1 + g / a) * (f / c) / gain)
    assert measured == pytest.approx(model.dc_gain(filt), rel=1e-9)
    assert measured == pytest.approx(textbook_gain, rel=2 / gain ** 2 * 10)
    assert 1 - measured == pytest.approx(2 / gain, rel=0.05)
    assert abs(model.response(filt, 1.0, CLOCK)) == pytest.approx(measured, rel=1e-6)


def test_offset_of_oa1_reaches_the_output_times_one_plus_g_over_a():
    filt = ideal(oa1=Opamp(offset=1e-3))
    outputs, _ = model.simulate(filt, np.zeros(3000))
    assert outputs[-1] == pytest.approx(2e-3, rel=1e-6)
    assert model.offset_bound(filt, 1.2e-3, 0.2e-3) == pytest.approx(2 * 0.8e-3)


def test_offset_of_oa2_shifts_v1_by_one_plus_f_over_c():
    filt = ideal(oa2=Opamp(offset=1e-3))
    outputs, states = model.simulate(filt, np.zeros(3000))
    assert abs(outputs[-1]) < 1e-12
    assert states[-1] == pytest.approx(-2e-3, rel=1e-6)


# ---- Settling ------------------------------------------------------------------

def test_linear_step_settles_exponentially():
    assert model.settle(0.0, 0.1, 100e6, 5e-9, 10e-9) == pytest.approx(0.1 * (1 - math.exp(-2)), rel=1e-12)


def test_slew_limited_step_takes_the_time_of_the_equations():
    # 1 V at 100 V/us and tau 5 ns: 5 ns of slewing leave 0.5 V, which reaches 1 mV
    # after 5 ns * ln(500) more, 36.07 ns in all
    assert model.settle(0.0, 1.0, 100e6, 5e-9, 36.0734e-9) == pytest.approx(0.999, abs=1e-6)
    assert model.settle(0.0, 1.0, 100e6, 5e-9, 3e-9) == pytest.approx(0.3, rel=1e-12)
    assert model.settle(1.0, 0.0, 100e6, 5e-9, 36.0734e-9) == pytest.approx(0.001, abs=1e-6)
    assert model.settle(0.2, 1.0, 100e6, 5e-9, -1e-9) == 0.2


def test_settle_time_solves_the_same_equations():
    assert model.settle_time(100e6, 5e-9, 1.0, 1e-3) == pytest.approx(5e-9 + 5e-9 * math.log(500), rel=1e-9)
    assert model.settle_time(1e9, 5e-9, 0.5, 1e-3) == pytest.approx(5e-9 * math.log(1000), rel=1e-9)
    assert model.settle_time(1e6, 0.1e-9, 0.5, 1e-3) == pytest.approx(0.4995 / 1e6, rel=1e-9)


def test_settle_error_at_the_end_of_a_phase():
    assert model.settle_error(math.inf, 10e-9, 100e-9) == pytest.approx(math.exp(-10), rel=1e-9)
    # 0.5 V at 50 V/us and tau 5 ns: 5 ns of slewing leave 0.25 V, then 45 ns of tail
    assert model.settle_error(50e6, 5e-9, 50e-9) == pytest.approx(0.5 * math.exp(-9), rel=1e-9)
    assert model.settle_error(50e6, 5e-9, 50e-9, step=0.25) == pytest.approx(math.exp(-10), rel=1e-9)


@pytest.mark.parametrize("names", [("oa1_fall", "oa2_rise"), ("oa2_rise", "oa1_fall")])
def test_worst_settling_picks_the_slowest_step(names):
    fast, slow = (100e6, 4e-9, 0.0), (100e6, 8e-9, 0.0)
    steps = {names[0]: fast, names[1]: slow}
    assert model.worst_settling(steps, 90e-9) == (names[1], pytest.approx(model.settle_error(100e6, 8e-9, 90e-9)))
    steps = {names[0]: slow, names[1]: fast}
    assert model.worst_settling(steps, 90e-9)[0] == names[0]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_settling_counts_the_delay(order):
    steps = [("oa1_rise", (100e6, 5e-9, 0.0)), ("oa1_fall", (100e6, 5e-9, 20e-9))]
    name, error = model.worst_settling(dict(steps[::1 - 2 * order]), 90e-9)
    assert name == "oa1_fall"
    assert error == pytest.approx(model.settle_error(100e6, 5e-9, 70e-9), rel=1e-9)


def test_worst_settling_without_steps_fails():
    with pytest.raises(ModelError):
        model.worst_settling({}, 90e-9)


def test_feedback_factors_of_the_unit_counts():
    assert model.feedback_factors(UNITS) == (pytest.approx(32 / 46), pytest.approx(25 / 34))


def test_oa1_settling_error_stays_in_d_by_one_minus_beta_and_whole_on_c():
    # tau = T / ln 10 leaves a tenth of each step; OA1's first step is G/D of vin
    slow = Opamp(tau=100e-9 / math.log(10))
    outputs, states = model.simulate(ideal(oa1=slow), [1.0, 0.0])
    target = 7 / 32
    assert states[0] == pytest.approx(target * (1 - 0.1 * 14 / 46), rel=1e-9)
    assert outputs[1] == pytest.approx(9 / 25 * target * 0.9, rel=1e-9)


def test_oa2_settling_error_stays_in_b_by_one_minus_beta():
    slow = Opamp(tau=100e-9 / math.log(10))
    outputs, _ = model.simulate(ideal(oa2=slow), [1.0, 0.0])
    assert outputs[1] == pytest.approx(9 / 25 * 7 / 32 * (1 - 0.1 * 9 / 34), rel=1e-9)


def test_delay_shortens_the_phase():
    late = Opamp(tau=10e-9, delay=30e-9)
    outputs, states = model.simulate(ideal(oa1=late), [1.0, 0.0])
    assert states[0] == pytest.approx(7 / 32 * (1 - math.exp(-7) * 14 / 46), rel=1e-9)


def test_slew_limits_a_large_transfer():
    # A 1 V input asks OA1 for 7/32 V, which at 1 V/us takes far longer than the phase
    crawl = Opamp(slew=1e6, tau=5e-9)
    _, states = model.simulate(ideal(oa1=crawl), [1.0])
    moved = 1e6 * 100e-9
    assert states[0] == pytest.approx(7 / 32 - (7 / 32 - moved) * 14 / 46, rel=1e-9)
    _, states = model.simulate(ideal(oa1=crawl), [1.0], slew=False)
    assert states[0] == pytest.approx(7 / 32, rel=1e-6)


# ---- Noise ---------------------------------------------------------------------

@pytest.mark.parametrize("resistance", [1e3, 30e3])
def test_switched_capacitor_noise_integrates_to_ktc(resistance):
    capacitance, temperature = 150e-15, 27.0
    corner = 1 / (2 * math.pi * resistance * capacitance)
    frequency = np.linspace(0, 2000 * corner, 2_000_001)
    density = 4 * KT * resistance / (1 + (frequency / corner) ** 2)
    integral = np.trapezoid(density, frequency)
    assert integral == pytest.approx(model.ktc_variance(capacitance, temperature), rel=1e-3)


def test_ktc_leaves_twice_ktc_of_charge_from_each_switched_capacitor():
    first, second = model.ktc_sigmas(ideal(unit_farad=150e-15, temperature=27.0))
    assert first ** 2 == pytest.approx(2 * KT * 14 / (32 ** 2 * 150e-15), rel=1e-9)
    assert second ** 2 == pytest.approx(2 * KT * 18 / (25 ** 2 * 150e-15), rel=1e-9)


def test_noise_sources_reach_the_output_as_the_transfer_function_says():
    count = model.IMPULSE_LENGTH
    answers = impulse_answers(count)
    responses = model.noise_responses(ideal(), count)
    for name in model.SOURCES:
        assert responses[name][:40] == pytest.approx(answers[name][:40], abs=1e-12), name
        assert np.sum(responses[name] ** 2) == pytest.approx(np.sum(answers[name] ** 2), rel=1e-9), name


def test_hold_noise_is_not_white_at_the_output():
    # Through A the loop cancels OA2's hold noise at DC, so its output power is not 1
    power = np.sum(model.noise_responses(ideal())["hold"] ** 2)
    frequency = (np.arange(20000) + 0.5) / 20000 * CLOCK
    expected = np.mean(np.abs(1 - 7 / 7 * textbook(frequency)) ** 2)
    assert power == pytest.approx(expected, rel=1e-6)
    assert abs(power - 1) > 0.1


def noisy(**opamps):
    oa1 = Opamp(state_noise=math.sqrt(4e-9), ground_noise=math.sqrt(1e-9), correlation=0.25)
    oa2 = Opamp(state_noise=math.sqrt(2e-9), hold_noise=math.sqrt(3e-8))
    return ideal(oa1=opamps.get("oa1", oa1), oa2=opamps.get("oa2", oa2), unit_farad=150e-15, temperature=27.0)


def test_model_noise_is_the_noise_bench_referral():
    # Covariance 0.25 * 2e-9 * 1e-9 ** 0.5 of OA1's parts, so its variance is 4 + 1 + 2 * 0.5 nV^2
    variances = {
        "oa1_transfer": {"variance": 6e-9, "state": 4e-9, "ground": 1e-9},
        "oa1_hold": {"variance": 5e-8},
        "oa2_transfer": {"variance": 9e-9, "state": 2e-9},
        "oa2_hold": {"variance": 3e-8},
    }
    referred = noise.output_noise(UNITS, variances, 27.0, 150e-15)
    contributions = model.noise_contributions(noisy())
    for name in ("oa1_transfer", "oa2_transfer", "oa2_hold", "ktc", "total"):
        assert contributions[name] == pytest.approx(referred[name], rel=1e-9), name
    assert model.output_noise(noisy()) == pytest.approx(math.sqrt(referred["total"]), rel=1e-9)


@pytest.mark.parametrize("correlation", [0.9, -0.9])
def test_drawn_noise_has_the_variance_of_the_equations(correlation):
    oa1 = Opamp(state_noise=1e-4, ground_noise=1.5e-4, correlation=correlation)
    filt = noisy(oa1=oa1, oa2=Opamp())
    outputs, _ = model.simulate(filt, np.zeros(40000), np.random.default_rng(3))
    assert np.var(outputs[500:]) == pytest.approx(model.noise_contributions(filt)["total"], rel=0.04)


def test_noise_sndr_is_the_power_ratio():
    # No kT/C at 0 K, so only OA2's hold noise is left
    filt = ideal(oa2=Opamp(hold_noise=300e-6), temperature=-273.15)
    power = (300e-6) ** 2 * np.sum(impulse_answers(model.IMPULSE_LENGTH)["hold"] ** 2)
    signal_power = (0.3 * abs(textbook(100e3))) ** 2 / 2
    expected = 10 * math.log10(signal_power / power)
    assert model.noise_sndr(filt, 100e3, CLOCK, 0.3) == pytest.approx(expected, abs=1e-6)
    ratio, tone = model.sndr(filt, 100e3, CLOCK, 0.3)
    assert tone == pytest.approx(165 * CLOCK / 8192)
    assert ratio == pytest.approx(model.noise_sndr(filt, tone, CLOCK, 0.3), abs=0.3)


@pytest.mark.parametrize("frequency, count, cycles", [(100e3, 8192, 165), (125e3, 1000, 27), (50e3, 1000, 11)])
def test_coherent_cycles_are_odd_and_prime_to_the_record(frequency, count, cycles):
    assert model.coherent_cycles(frequency, CLOCK, count) == cycles


def test_mismatch_draws_scale_with_the_unit_sigma():
    filt = ideal(unit_sigma=1e-3)
    spread = [model.mismatched(filt, np.random.default_rng(seed)).caps()["D"] - 32 for seed in range(400)]
    assert np.std(spread) == pytest.approx(1e-3 * math.sqrt(32), rel=0.15)


def test_unknown_noise_source_fails():
    with pytest.raises(ModelError):
        model.simulate(ideal(), np.zeros(4), errors={"v1": np.ones(4)})


# ---- Model of a corner ---------------------------------------------------------

FIGURES = {"a0_db": 60.0, "slew1": 30e6, "tau1": 4e-9, "delay1": 20e-9, "slew2": 100e6, "tau2": 3e-9,
           "delay2": 8e-9, "lsb_mv": 1.2}


def test_build_model_takes_each_figure():
    variances = {"oa1_transfer": {"variance": 6e-9, "state": 4e-9, "ground": 1e-9},
                 "oa2_transfer": {"variance": 9e-9, "state": 2e-9}, "oa2_hold": {"variance": 3e-8}}
    filt = model.build_model(FIGURES, UNITS, 150e-15, 1e-3, 90e-9, 27.0, variances)
    assert (filt.oa1.gain, filt.oa2.gain) == (pytest.approx(1000.0), pytest.approx(1000.0))
    assert (filt.oa1.slew, filt.oa1.tau, filt.oa1.delay) == (30e6, 4e-9, 20e-9)
    assert (filt.oa2.slew, filt.oa2.tau, filt.oa2.delay) == (100e6, 3e-9, 8e-9)
    assert filt.oa1.offset == pytest.approx(0.8e-3)
    assert (filt.oa1.state_noise, filt.oa1.ground_noise) == (pytest.approx(2e-4 / math.sqrt(10)), pytest.approx(1e-4 / math.sqrt(10)))
    assert filt.oa1.correlation == pytest.approx(0.25)
    assert (filt.oa2.state_noise, filt.oa2.hold_noise) == (pytest.approx(math.sqrt(2e-9)), pytest.approx(math.sqrt(3e-8)))
    assert filt.oa2.ground_noise == 0.0 and filt.oa1.hold_noise == 0.0


def test_build_model_without_a_noise_configuration_fails():
    with pytest.raises(ModelError):
        model.build_model(FIGURES, UNITS, 150e-15, 1e-3, 90e-9, 27.0, {"oa1_transfer": {"variance": 1e-9}})


# ---- Block figures -------------------------------------------------------------

def test_figures_are_read():
    text = "configuration open loop\na0_db = 72.5\ngbw_mhz = 48.1\n"
    assert model.read_figures(text, ["a0_db", "gbw_mhz"], "loop") == {"a0_db": 72.5, "gbw_mhz": 48.1}


@pytest.mark.parametrize("text", ["a0_db = 72.5\n", "a0_db = 72.5\ngbw_mhz = fast\n", "a0_db = 72.5\ngbw_mhz = nan\n", ""])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(ModelError):
        model.read_figures(text, ["a0_db", "gbw_mhz"], "loop")


def step_wave(time, start, size, slew, tau, delay=0.0, base=0.9):
    return np.array([model.settle(0.0, size, slew, tau, t - start - delay) for t in time]) + base


def step_table(slew, tau, size=0.5, delay=0.0):
    time = np.linspace(0, 400e-9, 8001)
    return {"time": time, "node": step_wave(time, 200e-9, size, slew, tau, delay)}, 200e-9


def test_step_figures_read_slew_and_tau():
    table, start = step_table(50e6, 6e-9)
    slew, tau, delay = model.step_figures(table, "node", start, 399e-9)
    assert slew == pytest.approx(50e6, rel=0.01)
    assert tau == pytest.approx(6e-9, rel=0.02)
    assert delay == pytest.approx(0.0, abs=0.2e-9)


def test_falling_step_reads_alike():
    table, start = step_table(50e6, 6e-9, size=-0.5)
    assert model.step_figures(table, "node", start, 399e-9) == pytest.approx((50e6, 6e-9, 0.0), rel=0.02, abs=0.2e-9)


def test_step_figures_read_the_delay():
    table, start = step_table(50e6, 6e-9, delay=12e-9)
    slew, tau, delay = model.step_figures(table, "node", start, 399e-9)
    assert delay == pytest.approx(12e-9, abs=0.2e-9)
    assert slew == pytest.approx(50e6, rel=0.01)


def test_step_figures_anchor_a_slow_tail_with_a_negative_delay():
    # Nine tenths of the step settle at 2 ns and a tenth at 10 ns, so the tail
    # reaches 1 % at 10 ns * ln 10, where a single pole of 10 ns takes 10 ns * ln 100
    time = np.linspace(0, 400e-9, 16001)
    after = np.clip(time - 200e-9, 0, None)
    wave = 0.9 + 0.5 * (1 - 0.9 * np.exp(-after / 2e-9) - 0.1 * np.exp(-after / 10e-9))
    slew, tau, delay = model.step_figures({"time": time, "node": wave}, "node", 200e-9, 399e-9)
    assert tau == pytest.approx(10e-9, rel=0.02)
    assert delay == pytest.approx(-10e-9 * math.log(10), abs=0.3e-9)
    assert model.settle_error(slew, tau, 90e-9 - delay) == pytest.approx(0.1 * math.exp(-9), rel=0.05)


def test_flat_or_unsettled_step_fails():
    time = np.linspace(0, 400e-9, 801)
    with pytest.raises(ModelError):
        model.step_figures({"time": time, "node": np.full(801, 0.9)}, "node", 0, 399e-9)
    with pytest.raises(ModelError):
        model.step_figures({"time": time, "node": 0.9 + time * 1e6}, "node", 0, 399e-9)


def deck_steps(first, second):
    """A step deck record: v11t and vo2t each step by first at 400 ns and by second at 600 ns."""
    time = np.linspace(0, 800e-9, 16001)
    table = {"time": time}
    for node, slew, tau in (("v11t", 30e6, 5e-9), ("vo2t", 100e6, 3e-9)):
        wave = step_wave(time, 400e-9, first, slew, tau) - 0.9
        wave += step_wave(time, 600e-9, second, 2 * slew, tau)
        table[node] = wave
    return table


def test_transfer_steps_name_each_direction():
    steps = model.transfer_steps(deck_steps(0.5, -0.5))
    assert sorted(steps) == ["oa1_fall", "oa1_rise", "oa2_fall", "oa2_rise"]
    assert steps["oa1_rise"][0] == pytest.approx(30e6, rel=0.02)
    assert steps["oa1_fall"][0] == pytest.approx(60e6, rel=0.02)
    steps = model.transfer_steps(deck_steps(-0.5, 0.5))
    assert steps["oa1_fall"][0] == pytest.approx(30e6, rel=0.02)


def test_two_steps_in_one_direction_fail():
    with pytest.raises(ModelError, match="same direction"):
        model.transfer_steps(deck_steps(0.3, 0.3))


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_takes_the_worst_step_of_its_own_op_amp(order):
    steps = dict(list({"oa1_rise": (30e6, 4e-9, 25e-9), "oa1_fall": (60e6, 6e-9, 20e-9),
                       "oa2_rise": (1e6, 9e-9, 90e-9)}.items())[::order])
    assert model.slowest(steps, "oa1", 90e-9) == (60e6, 6e-9, 20e-9)
    assert model.slowest(steps, "oa2", 90e-9) == (1e6, 9e-9, 90e-9)
    with pytest.raises(ModelError):
        model.slowest(steps, "oa3", 90e-9)


def clocks(high1, high2, periods=6):
    """p1 and p2 of a 200 ns period with the given high times, edges 0.2 ns long."""
    time = np.arange(0, periods * 200e-9, 0.1e-9)
    phase = time % 200e-9
    p1 = np.clip(np.minimum(phase - 2e-9, 2e-9 + high1 - phase) / 0.2e-9, 0, 1) * 1.8
    p2 = np.clip(np.minimum(phase - 102e-9, 102e-9 + high2 - phase) / 0.2e-9, 0, 1) * 1.8
    return {"time": time, "p1": p1, "p2": p2}


@pytest.mark.parametrize("highs", [(95e-9, 90e-9), (90e-9, 95e-9)])
def test_phase_time_is_the_shorter_high_time(highs):
    assert model.phase_time(clocks(*highs), 0.9) == pytest.approx(90e-9 - 0.2e-9, abs=0.05e-9)


def test_phase_time_without_edges_fails():
    table = clocks(95e-9, 90e-9)
    table["p2"] = np.zeros_like(table["time"])
    with pytest.raises(ModelError):
        model.phase_time(table, 0.9)


# ---- Command -------------------------------------------------------------------

def test_bench_without_a_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["bench"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().out


def test_sweep_without_a_run_fails(capsys):
    assert model.main(["sweep"]) == 1
    assert "--run" in capsys.readouterr().out
