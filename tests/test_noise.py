# ------------------------------------------------------------------------------
# test_noise.py    Tests of the noise integration and referral
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from misfit import measure, noise
from misfit.noise import NoiseError

ROOT = Path(__file__).parent.parent
KIT = ROOT / "tests" / "cases" / "model_kit_capacitors.spice"
UNITS = {"G": 7, "A": 7, "D": 32, "C": 9, "F": 9, "B": 16}
KT = noise.BOLTZMANN * 300.15
QUIET = {"variance": 0.0}


def configurations(**given):
    variances = {name: dict(QUIET) for name in noise.CONFIGURATIONS}
    variances.update(given)
    return variances


# ---- Integration -------------------------------------------------------------------

def rc_density(resistance, capacitance, frequency):
    corner = 1 / (2 * math.pi * resistance * capacitance)
    return np.sqrt(4 * KT * resistance / (1 + (frequency / corner) ** 2)), corner


def test_rc_density_integrates_to_kt_over_c():
    frequency = np.logspace(0, 12, 12 * 20 + 1)
    density, corner = rc_density(10e3, 1e-12, frequency)
    assert 1e3 * corner < frequency[-1]
    assert noise.integrate(frequency, density) == pytest.approx(KT / 1e-12, rel=0.01)


def test_rc_density_to_its_corner_is_half_kt_over_c():
    frequency = np.logspace(0, 12, 12 * 20 + 1)
    density, corner = rc_density(10e3, 1e-12, frequency)
    assert noise.integrate(frequency, density, high=corner) == pytest.approx(KT / 2e-12, rel=0.01)


def test_integrate_refuses_limits_outside_the_sweep():
    frequency = np.logspace(1, 9, 161)
    with pytest.raises(NoiseError, match="outside"):
        noise.integrate(frequency, np.ones_like(frequency), high=2e9)


def test_integrate_refuses_nan():
    frequency = np.logspace(1, 9, 161)
    density = np.ones_like(frequency)
    density[40] = math.nan
    with pytest.raises(NoiseError, match="not finite"):
        noise.integrate(frequency, density)


# ---- Referral ----------------------------------------------------------------------

def test_damped_integrator_alone():
    # With C = 0 integrator 2 stands alone: x[n+1] = B/(B+F) x[n] + e[n], so an error
    # of variance V on B reaches the output as V/(1 - r^2), r = B/(B+F), and OA2's
    # hold noise reaches it once.
    units = dict(UNITS, C=0)
    ratio = 16 / 25
    variances = configurations(oa2_transfer={"variance": 9e-8, "state": 4e-9}, oa2_hold={"variance": 2e-9})
    result = noise.output_noise(units, variances)
    assert result["oa2_transfer"] == pytest.approx(4e-9 / (1 - ratio ** 2), rel=1e-9)
    assert result["oa2_hold"] == pytest.approx(2e-9, rel=1e-9)
    assert result["oa1_transfer"] == 0.0


def test_referral_from_d_matches_the_transfer_function():
    # An error on D enters as G vin / D does, so by Parseval its output power is the
    # mean of |(D/G) H|^2 around the unit circle.
    frequency = (np.arange(20000) + 0.5) / 20000 * 5e6
    gain = measure.biquad_response(UNITS, frequency, 5e6)
    expected = np.mean(gain ** 2) * (UNITS["D"] / UNITS["G"]) ** 2
    power = np.sum(noise.impulse_responses(UNITS)["state1"] ** 2)
    assert power == pytest.approx(expected, rel=1e-6)


def test_every_source_follows_the_transfer_function():
    # Numerators over the biquad's denominator: an error on D enters as G vin / D,
    # one on C's sample only is taken back out a period later, one on B is that of
    # C's sample times (B+F)/C (step() adds it after the period's ADC sample), and
    # OA2's hold noise reaches the output once and through A as -A/G of vin.
    g, a, d, c, f, b = (UNITS[name] for name in measure.GROUPS)
    denominator = [d * (b + f), -(d * (2 * b + f) - a * c), d * b]
    numerators = {"state1": [0, c * d], "direct1": [0, c * d, -c * d], "state2": [0, (b + f) * d, -(b + f) * d],
                  "hold2": [d * (b + f), -d * (2 * b + f), d * b]}
    responses = noise.impulse_responses(UNITS)
    impulse = np.zeros(noise.IMPULSE_LENGTH)
    impulse[0] = 1.0
    for name, numerator in numerators.items():
        expected = signal.lfilter(numerator, denominator, impulse)
        assert responses[name][:40] == pytest.approx(expected[:40], abs=1e-12), name


@pytest.mark.parametrize("sign", [1, -1])
def test_correlated_parts_of_oa1_add_as_one_error(sign):
    # Fully correlated parts are one error on both D and C's sample, anti-correlated
    # ones an error on D that C's sample does not see
    h = noise.impulse_responses(UNITS)
    variance = 4e-9 if sign > 0 else 0.0
    result = noise.output_noise(UNITS, configurations(oa1_transfer={"variance": variance, "state": 1e-9, "ground": 1e-9}),
                                temperature=-273.15)
    expected = 1e-9 * np.sum((h["state1"] + sign * h["direct1"]) ** 2)
    assert result["oa1_transfer"] == pytest.approx(expected, rel=1e-9)


def test_transfer_parts():
    assert noise.transfer_parts({"variance": 6e-9, "state": 4e-9, "ground": 1e-9}) == pytest.approx((4e-9, 1e-9, 0.5e-9))
    assert noise.transfer_parts({"variance": 6e-9, "state": 4e-9}) == (4e-9, 0.0, 0.0)
    assert noise.transfer_parts({"variance": 6e-9}) == (6e-9, 0.0, 0.0)


def test_ktc_alone():
    result = noise.output_noise(UNITS, configurations(), temperature=27.0)
    responses = noise.impulse_responses(UNITS)
    first = 2 * KT * 14 / (32 ** 2 * 150e-15)
    second = 2 * KT * 18 / (25 ** 2 * 150e-15)
    expected = first * np.sum(responses["state1"] ** 2) + second * np.sum(responses["state2"] ** 2)
    assert result["ktc"] == pytest.approx(expected, rel=1e-9)
    assert result["total"] == pytest.approx(expected, rel=1e-9)


def test_oa1_hold_is_not_sampled():
    result = noise.output_noise(UNITS, configurations(oa1_hold={"variance": 1e-6}), temperature=-273.15)
    assert result["total"] == 0.0


def test_transfer_without_state_is_taken_whole():
    whole = noise.output_noise(UNITS, configurations(oa1_transfer={"variance": 1e-8}), temperature=-273.15)
    split = noise.output_noise(UNITS, configurations(oa1_transfer={"variance": 1e-8, "state": 1e-8, "ground": 0.0}),
                               temperature=-273.15)
    assert whole["oa1_transfer"] == pytest.approx(split["oa1_transfer"], rel=1e-12)


def test_inconsistent_variances_fail():
    variances = configurations(oa1_transfer={"variance": 0.0, "state": 1e-8, "ground": 4e-8})
    with pytest.raises(NoiseError, match="not consistent"):
        noise.output_noise(UNITS, variances)


# ---- Unit capacitor ----------------------------------------------------------------

def kit_header(tmp_path, factor):
    header = tmp_path / "header.spice"
    header.write_text(f".param corner_factor={factor}\n.include {KIT}\n.include {tmp_path}/nokit/models.spice\n.temp 27\n")
    return header.read_text()


def biquad(*sizes):
    lines = [f"XC{group}{index} r1 gl sky130_fd_pr__cap_mim_m3_1 w={size} l={size}"
             for index, (group, size) in enumerate(zip("GADCFB", sizes))]
    return ".subckt misfit_biquad vin vout\n" + "\n".join(lines) + "\n.ends\n"


@pytest.mark.parametrize("factor, farad, sigma", [(1, 2.2e-15 * 100, 5e-3 / 10), (-1, 1.8e-15 * 9.9 ** 2, 5e-3 / 9.9)])
def test_unit_capacitor_from_the_kit_at_its_corner(tmp_path, factor, farad, sigma):
    # 9.85 um plus an edge of 0.15 um (corner 1) or 0.05 um (corner -1) on each side
    unit = noise.unit_capacitor(kit_header(tmp_path, factor), biquad(*[9.85] * 6))
    assert unit == (pytest.approx(farad, rel=1e-9), pytest.approx(sigma, rel=1e-9))


def test_units_of_the_design_are_alike():
    width, length = noise.unit_size((ROOT / "ip" / "misfit_biquad.spice").read_text())
    assert width > 1 and length > 1


def test_kit_without_capacitor_figures_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {tmp_path}/nokit/models_capacitors.spice\n")
    with pytest.raises(NoiseError, match="sw_cap_mim_ca"):
        noise.kit_capacitor(header.read_text())


def test_units_of_two_sizes_fail(tmp_path):
    with pytest.raises(NoiseError, match="one size"):
        noise.unit_capacitor(kit_header(tmp_path, 1), biquad(9.85, 9.85, 9.85, 9.85, 9.85, 8.5))
    with pytest.raises(NoiseError, match="misfit_biquad"):
        noise.unit_size("* no biquad\n")


@pytest.mark.parametrize("temperature", [27.0, 127.0])
def test_thermal_ratio_of_a_resistor(temperature):
    density = math.sqrt(4 * noise.BOLTZMANN * (temperature + 273.15) * 10e3)
    assert noise.thermal_ratio(density, 10e3, temperature) == pytest.approx(1.0, rel=1e-12)
    assert noise.thermal_ratio(density, 20e3, temperature) == pytest.approx(0.5, rel=1e-12)


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(NoiseError, match=".temp"):
        noise.header_temperature(header)


# ---- Deck --------------------------------------------------------------------------

def test_core_drops_the_op_amps():
    ports, body = noise.open_core((ROOT / "ip" / "misfit_biquad.spice").read_text())
    assert ports[-2:] == ["n1", "n2"]
    assert "trim1_4" not in ports and "ibias1" not in ports
    assert "misfit_opamp" not in body
    assert body.count("sky130_fd_pr__cap_mim_m3_1") == sum(UNITS.values())


def test_core_refuses_a_biquad_without_op_amps():
    with pytest.raises(NoiseError, match="op-amps"):
        noise.open_core(".subckt misfit_biquad vin vout\nR1 vin vout 1k\n.ends\n")


@pytest.mark.parametrize("phase", sorted(noise.PHASES))
def test_deck_runs_without_klu_on_one_thread(phase):
    text = noise.deck(phase, "/h.spice", "/n.spice", (ROOT / "ip" / "misfit_biquad.spice").read_text())
    commands = [line for line in text.lower().split("\n") if not line.startswith("*")]
    assert not any("klu" in line for line in commands)
    assert "set num_threads=1" in commands
    assert ".include /h.spice" in commands and ".include /n.spice" in commands


# ---- ngspice output ----------------------------------------------------------------

def write_raw(path, names, rows):
    lines = ["Title: test", "Plotname: test", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def noise_files(stem, device_values, density_value=1e-8):
    frequency = np.logspace(1, 8, 141)
    total = math.sqrt(noise.integrate(frequency, np.full_like(frequency, 1e-8)))
    names = ["onoise_total"] + [f"onoise_total.m.xcfg.{name}.msky130_fd_pr__nfet_01v8_lvt" for name in device_values]
    names += [f"{name}.id" for name in names[1:]]
    values = [total] + [share * total for share in device_values.values()] * 2
    write_raw(f"{stem}.raw", names, [values])
    write_raw(f"{stem}_density.raw", ["frequency", "onoise_spectrum"],
              [[f, density_value] for f in frequency])
    return total


def test_sampled_variance_leaves_out_the_other_op_amp_and_the_bleed(tmp_path):
    stem = tmp_path / "oa1_transfer_variance"
    total = noise_files(stem, {"xoa1.x1": 0.8, "xoa2.x1": 0.36, "xb1": 0.48})
    assert noise.sampled_variance(stem, 1) == pytest.approx(0.64 * total ** 2, rel=1e-3)


def test_sampled_variance_with_nan_fails(tmp_path):
    stem = tmp_path / "oa2_hold_variance"
    noise_files(stem, {"xoa2.x1": 1.0}, density_value=math.nan)
    with pytest.raises(NoiseError):
        noise.sampled_variance(stem, 2)


def test_sampled_variance_without_its_file_fails(tmp_path):
    stem = tmp_path / "oa2_hold_variance"
    noise_files(stem, {"xoa2.x1": 1.0})
    (tmp_path / "oa2_hold_variance_density.raw").unlink()
    with pytest.raises(NoiseError, match="no such"):
        noise.sampled_variance(stem, 2)


def test_sampled_variance_with_garbled_file_fails(tmp_path):
    stem = tmp_path / "oa2_hold_variance"
    noise_files(stem, {"xoa2.x1": 1.0})
    path = tmp_path / "oa2_hold_variance.raw"
    path.write_text(path.read_text().replace("Values:", "Valeurs:"))
    with pytest.raises(NoiseError, match="not an ASCII raw file"):
        noise.sampled_variance(stem, 2)


def test_figure_refuses_nan_and_absence():
    log = "beta_gbw oa1_transfer = 3.1E+07\nbeta_gbw oa2_hold = nan\n"
    assert noise.figure(log, "beta_gbw oa1_transfer") == pytest.approx(3.1e7)
    with pytest.raises(NoiseError, match="nan"):
        noise.figure(log, "beta_gbw oa2_hold")
    with pytest.raises(NoiseError, match="no beta_gbw oa1_hold"):
        noise.figure(log, "beta_gbw oa1_hold")


# ---- Command -----------------------------------------------------------------------

@pytest.fixture
def fake_run(tmp_path, monkeypatch):
    """A run folder and an ngspice stand-in on PATH that prints what the test gives it."""
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(f".include {KIT}\n.temp 27\n")
    netlist.write_text("* no cells\n")
    binary = tmp_path / "bin"
    binary.mkdir()
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", f"{binary}:{Path('/usr/bin')}:{Path('/bin')}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")

    def install(script):
        path = binary / "ngspice"
        path.write_text("#!/bin/sh\n" + script)
        path.chmod(0o755)
    return install


def test_command_fails_without_noise_figures(fake_run, capsys):
    fake_run("echo 'Note: Simulation executed from .control section'\n")
    assert noise.main([]) == 1
    assert "Error" in capsys.readouterr().out


def test_command_fails_on_nan(fake_run, capsys):
    lines = "".join(f"echo 'beta_gbw {name} = nan'\n" for name in noise.CONFIGURATIONS)
    fake_run(lines)
    assert noise.main([]) == 1
    out = capsys.readouterr().out
    assert "Error" in out and "out_noise_uvrms" not in out


def test_command_fails_when_ngspice_fails(fake_run, capsys):
    fake_run("exit 1\n")
    assert noise.main([]) == 1
    assert "exited with 1" in capsys.readouterr().out


def test_command_fails_without_temperature(fake_run, monkeypatch, capsys):
    fake_run("exit 0\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    assert noise.main([]) == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().out
