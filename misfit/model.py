# ------------------------------------------------------------------------------
# model.py    Equation model of the biquad's errors and noise
# ------------------------------------------------------------------------------
"""Cycle-by-cycle model of the F-type biquad with its op-amps' errors.

Voltages are taken from vcm. Period n starts with p1, in which OA2 transfers and
G samples vin[n], and ends with p2, in which OA1 transfers and the ADC samples
vout[n]. Charge conservation on each virtual ground, with the op-amp's input at
vg = Vos - vo/A0, gives the value that each transfer aims at:

    OA2, p1:  (B+F)(1+1/A0) vout + C vout/A0 = B(1+1/A0) vout' + C v1' + (C+F) Vos2
    OA1, p2:  D(1+1/A0) v1 + (G+A) v1/A0     = D(1+1/A0) v1' + G vin - A vout + (G+A) Vos1

The output slews at SR until it is within SR*tau of that value, then settles
with the time constant tau for what is left of the phase. kT/C of the switched
capacitors and each op-amp's sampled noise are added as charge on the virtual
grounds, and OA2's noise while it holds lands on the ADC's sample directly.

`python3 -m misfit.model bench` takes the parameters from short simulations of
the blocks at the corner of the run and compares the model's 100 kHz gain with
the whole filter on transistors.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from misfit import measure, noise

BOLTZMANN = 1.380649e-23
GROUPS = measure.GROUPS


class ModelError(Exception):
    pass


# ---- Parameters ----------------------------------------------------------------

@dataclass
class Opamp:
    gain: float = math.inf          # A0, V/V
    slew: float = math.inf          # V/s
    tau: float = 0.0                # s
    offset: float = 0.0             # residual input offset after trim, V
    transfer_noise: float = 0.0     # sampled output noise of a transfer, Vrms
    hold_noise: float = 0.0         # sampled output noise while it holds, Vrms


@dataclass
class Filter:
    units: dict
    unit_farad: float = 150e-15
    unit_sigma: float = 0.0         # relative mismatch of one unit capacitor
    settle_time: float = 100e-9     # phase time left after non-overlap, s
    temperature: float = 27.0       # C
    oa1: Opamp = field(default_factory=Opamp)
    oa2: Opamp = field(default_factory=Opamp)
    capacitors: dict = None         # actual group capacitances in units; None for nominal

    def caps(self):
        return self.capacitors or {name: float(self.units[name]) for name in GROUPS}


def mismatched(model, rng):
    """A copy whose groups each take the mismatch of their units' sum."""
    capacitors = {}
    for name in GROUPS:
        count = model.units[name]
        capacitors[name] = count + rng.normal(0.0, model.unit_sigma * math.sqrt(count))
    return replace(model, capacitors=capacitors)


# ---- Settling ------------------------------------------------------------------

def settle(start, target, slew, tau, time):
    """Output at the end of a phase of length time: slew at slew, then exp(-t/tau)."""
    step = target - start
    if tau <= 0:
        return target
    linear = slew * tau
    if abs(step) <= linear:
        return target - step * math.exp(-time / tau)
    slewing = (abs(step) - linear) / slew
    if time <= slewing:
        return start + math.copysign(slew * time, step)
    return target - math.copysign(linear, step) * math.exp(-(time - slewing) / tau)


# ---- Charge equations ----------------------------------------------------------

def oa2_target(caps, gain, vout, v1, offset):
    b, c, f = caps["B"], caps["C"], caps["F"]
    k = 1.0 / gain
    return (b * (1 + k) * vout + c * v1 + (c + f) * offset) / ((b + f) * (1 + k) + c * k)


def oa1_target(caps, gain, v1, vin, vout, offset):
    g, a, d = caps["G"], caps["A"], caps["D"]
    k = 1.0 / gain
    return (d * (1 + k) * v1 + g * vin - a * vout + (g + a) * offset) / (d * (1 + k) + (g + a) * k)


def ktc_variance(capacitance, temperature):
    """Variance in V^2 that a capacitor holds once its switch opens: kT/C, whatever the switch's resistance."""
    return BOLTZMANN * (temperature + 273.15) / capacitance


def draw_noise(model, count, rng):
    """Errors that each period adds: on v1 after OA1's transfer, on vout after OA2's, and on the ADC's sample.

    Each switched capacitor samples and dumps once a period, so it leaves twice
    kT/C of charge, 2kTC, on its virtual ground.
    """
    sigma1, sigma2 = _ktc_sigmas(model)
    return {
        "v1": rng.normal(0, sigma1, count) + rng.normal(0, model.oa1.transfer_noise, count),
        "vout": rng.normal(0, sigma2, count) + rng.normal(0, model.oa2.transfer_noise, count),
        "sample": rng.normal(0, model.oa2.hold_noise, count),
    }


def _ktc_sigmas(model):
    caps, unit = model.caps(), model.unit_farad
    first = math.sqrt(2 * ktc_variance((caps["G"] + caps["A"]) * unit, model.temperature)) * (caps["G"] + caps["A"]) / caps["D"]
    second = math.sqrt(2 * ktc_variance((caps["C"] + caps["F"]) * unit, model.temperature)) * (caps["C"] + caps["F"]) / (caps["B"] + caps["F"])
    return first, second


def simulate(model, vin, rng=None, slew=True, errors=None):
    """vout as the ADC samples it and v1 at the end of each period, for vin at the ends of p1.

    With rng, kT/C and the op-amps' sampled noise are drawn (or given as errors, a
    dict of draw_noise's arrays); with slew=False the settling stays linear at any step.
    """
    vin = np.asarray(vin, float)
    count = len(vin)
    if errors is None:
        errors = draw_noise(model, count, rng) if rng is not None else {}
    quiet = np.zeros(count)
    error1, error2, held = (errors.get(name, quiet) for name in ("v1", "vout", "sample"))
    caps, oa1, oa2 = model.caps(), model.oa1, model.oa2
    rate1 = oa1.slew if slew else math.inf
    rate2 = oa2.slew if slew else math.inf
    v1 = vout = 0.0
    outputs, states = np.empty(count), np.empty(count)
    for n in range(count):
        target = oa2_target(caps, oa2.gain, vout, v1, oa2.offset)
        vout = settle(vout, target, rate2, oa2.tau, model.settle_time) + error2[n]
        target = oa1_target(caps, oa1.gain, v1, vin[n], vout, oa1.offset)
        v1 = settle(v1, target, rate1, oa1.tau, model.settle_time) + error1[n]
        outputs[n] = vout + held[n]
        states[n] = v1
    return outputs, states


def noise_gains(model, count=4000):
    """Sum of the squared impulse response to the output from an error on v1 and on vout."""
    quiet = replace(model, oa1=replace(model.oa1, offset=0.0), oa2=replace(model.oa2, offset=0.0))
    impulse = np.zeros(count)
    impulse[0] = 1.0
    gains = []
    for node in ("v1", "vout"):
        outputs, _ = simulate(quiet, np.zeros(count), slew=False, errors={node: impulse})
        gains.append(float(np.sum(outputs ** 2)))
    return tuple(gains)


def ktc_output_variance(model):
    """Output variance in V^2 from the switched capacitors' kT/C alone."""
    first, second = _ktc_sigmas(model)
    gain1, gain2 = noise_gains(model)
    return first ** 2 * gain1 + second ** 2 * gain2


def output_noise(model):
    """Output noise in Vrms from kT/C and the op-amps' sampled noise."""
    gain1, gain2 = noise_gains(model)
    return math.sqrt(ktc_output_variance(model) + model.oa1.transfer_noise ** 2 * gain1
                     + model.oa2.transfer_noise ** 2 * gain2 + model.oa2.hold_noise ** 2)


def response(model, frequency, clock):
    """Complex response vout/vin of the linear model (no slew, no noise, no offset) at frequency."""
    quiet = replace(model, oa1=replace(model.oa1, offset=0.0), oa2=replace(model.oa2, offset=0.0))

    def period(v1, vout, vin):
        outputs, states = _one_period(quiet, v1, vout, vin)
        return np.array([states, outputs])

    # The period is linear: read its matrix from unit states
    matrix = np.column_stack([period(1.0, 0.0, 0.0), period(0.0, 1.0, 0.0)])
    drive = period(0.0, 0.0, 1.0)
    z = np.exp(2j * math.pi * frequency / clock)
    state = np.linalg.solve(np.eye(2) - matrix / z, drive)
    return complex(state[1])


def _one_period(model, v1, vout, vin):
    caps, oa1, oa2 = model.caps(), model.oa1, model.oa2
    target = oa2_target(caps, oa2.gain, vout, v1, oa2.offset)
    vout = settle(vout, target, math.inf, oa2.tau, model.settle_time)
    target = oa1_target(caps, oa1.gain, v1, vin, vout, oa1.offset)
    v1 = settle(v1, target, math.inf, oa1.tau, model.settle_time)
    return vout, v1


def dc_gain(model):
    """Closed-form DC gain of the charge equations with finite gain and no offset."""
    caps = model.caps()
    g, a, c, f = caps["G"], caps["A"], caps["C"], caps["F"]
    k1, k2 = 1.0 / model.oa1.gain, 1.0 / model.oa2.gain
    # Steady state: v1 (G+A) k1 = G vin - A vout, and vout (F(1+k2) + C k2) = C v1
    ratio = (f * (1 + k2) + c * k2) / c
    return g / (a + (g + a) * k1 * ratio)


def sndr(model, frequency, clock, amplitude, count=8192, warmup=256, seed=1):
    """SNDR in dB of a coherent tone near frequency, over the whole band to clock/2."""
    cycles = _coherent_cycles(frequency, clock, count)
    n = np.arange(warmup + count)
    vin = amplitude * np.sin(2 * math.pi * cycles * n / count)
    outputs, _ = simulate(model, vin, np.random.default_rng(seed))
    spectrum = np.abs(np.fft.rfft(outputs[warmup:])) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if rest <= 0 or signal <= 0:
        raise ModelError("the model's record holds no noise or no tone")
    return 10 * math.log10(signal / rest), cycles * clock / count


def _coherent_cycles(frequency, clock, count):
    cycles = max(1, round(frequency / clock * count))
    if cycles % 2 == 0:
        cycles += 1
    while math.gcd(cycles, count) != 1:
        cycles += 2
    return cycles


def tone_gain(model, vin, skip, cycles, frequency, times_in, times_out):
    """Gain in dB of the model over the window that the transistor measurement uses."""
    outputs, _ = simulate(model, vin)
    window = slice(skip, skip + cycles)
    source = measure.fit_sine(times_in[window], vin[window], frequency)[0]
    result = measure.fit_sine(times_out[window], outputs[window], frequency)[0]
    return 20 * math.log10(result / source)


def offset_bound(model, lsb, decision):
    """Largest output offset from OA1's residual trim: (1 + G/A)(LSB/2 + decision error)."""
    caps = model.caps()
    return (1 + caps["G"] / caps["A"]) * (lsb / 2 + decision)


# ---- Block figures -------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names, where):
    """The last value printed as 'name = number' for each name; a missing or garbled one raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise ModelError(f"{where}: '{line.strip()}' is not a number") from None
            if not math.isfinite(value):
                raise ModelError(f"{where}: '{line.strip()}' is not finite")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{where}: no figure {', '.join(missing)}")
    return found


def step_figures(table, node, start, stop):
    """(slew in V/s, settling time constant in s) of the step that starts at start.

    tau is read between the last times that the error leaves 1 % and 0.1 % of the
    step, the tail that sets the error at the end of a phase. Taking the last
    crossing of each band keeps ringing about the final value out of the fit.
    """
    time, value = table["time"], table[node]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 20:
        raise ModelError(f"{node}: too few points between {start:g} s and {stop:g} s")
    time, value = time[inside], value[inside]
    final = value[-1]
    step = final - value[0]
    if abs(step) < 0.05:
        raise ModelError(f"{node}: the step is {step * 1e3:.3g} mV, so there is nothing to time")
    # Slope over 2 ns, so that the feedthrough spike of the step's edge is not read as slew
    grid = np.arange(time[0], time[-1], 0.25e-9)
    level = np.interp(grid, time, value)
    slope = np.abs(level[8:] - level[:-8]) / 2e-9
    error = np.abs(value - final) / abs(step)
    marks = []
    for level in (0.01, 0.001):
        outside = np.nonzero(error > level)[0]
        if not len(outside) or outside[-1] + 1 >= len(time):
            raise ModelError(f"{node}: the step never settles to {level:.0%}")
        marks.append(time[outside[-1] + 1])
    if marks[1] <= marks[0]:
        raise ModelError(f"{node}: the settling tail is not monotonic")
    # The last fifth of the window must hold within 0.1 %, so a ramp is never read as settled
    if marks[1] > start + 0.8 * (stop - start):
        raise ModelError(f"{node}: the step is still moving at the end of its window")
    return float(slope.max()), (marks[1] - marks[0]) / math.log(10)


def kit_capacitor(header_text):
    """(capacitance per um2 in F, edge growth in um, mismatch coefficient in um) of cap_mim_m3_1.

    They are read from the kit files that the header includes, at the header's corner.
    """
    params = {}
    for line in header_text.splitlines():
        match = re.match(r"(?i)^\s*\.param\s+(\w+)\s*=\s*(\S+)", line)
        if match:
            params[match[1].lower()] = match[2]
    factor = float(params.get("corner_factor", "1"))
    figures = {}
    for name in re.findall(r"(?im)^\s*\.include\s+(\S+)", header_text):
        path = Path(name)
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
            found = re.search(rf"(?im)^\.param\s+{key}\s*=\s*\{{([-0-9.e+]+)\+corner_factor\*([-0-9.e+]+)\}}", text)
            if found:
                figures[key] = float(found[1]) + factor * float(found[2])
        found = re.search(r"(?im)sw_mm_cmim\s*=\s*([-0-9.e+]+)", text)
        if found:
            figures["sw_mm_cmim"] = float(found[1])
    missing = {"sw_cap_mim_ca", "sw_cap_mim_dw", "sw_mm_cmim"} - set(figures)
    if missing:
        raise ModelError(f"the header's kit files give no {', '.join(sorted(missing))}")
    return figures["sw_cap_mim_ca"], figures["sw_cap_mim_dw"] * 1e6, figures["sw_mm_cmim"]


def unit_size(netlist_text):
    """(w, l) in um of misfit_biquad's capacitor units, which must all be alike."""
    body = re.search(r"(?ims)^\.subckt\s+misfit_biquad\b(.*?)^\.ends", netlist_text)
    if not body:
        raise ModelError("the netlist holds no .subckt misfit_biquad")
    sizes = set(re.findall(r"(?im)^xc[a-z]\d+\s.*\bsky130_fd_pr__cap_mim_m3_1\s+w=([0-9.]+)\s+l=([0-9.]+)", body[1]))
    if len(sizes) != 1:
        raise ModelError(f"misfit_biquad's capacitor units are not of one size: {sorted(sizes)}")
    w, l = sizes.pop()
    return float(w), float(l)


# ---- Block simulations ---------------------------------------------------------

def bench_deck(root, name, header, netlist, netlist_text, edits=(), control=None):
    """A bench deck of benches/ made runnable with the header and netlist of this run.

    The deck's includes of schematics that the netlist already defines are dropped,
    as signoff drops them, and its other includes are made absolute. Each edit is
    (pattern, replacement) and must match.
    """
    path = root / "benches" / name
    lines = path.read_text().split("\n")
    title, body = lines[0], "\n".join(lines[1:])
    defined = {word.lower() for word in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}

    def include(match):
        target = (path.parent / match[1]).resolve()
        stem = Path(match[1]).stem.lower()
        if stem in defined:
            return f"* {stem} comes from the netlist"
        return f".include {target}"

    body = re.sub(r"(?im)^\.include\s+(\S+)\s*$", include, body)
    cells = kit_cells(header, netlist_text, _parents(body))
    if cells:
        body = f".include {cells}\n{body}"
    for pattern, replacement in edits:
        body, hits = re.subn(pattern, replacement, body, flags=re.M)
        if hits == 0:
            raise ModelError(f"{name}: the deck has no line matching '{pattern}'")
    if control is not None:
        body, hits = re.subn(r"(?ims)^\.control\b.*?^\.endc\b", control.strip(), body)
        if hits != 1:
            raise ModelError(f"{name}: the deck has no single .control section")
    body, hits = re.subn(r"(?im)^\.control\s*$", ".control\nset num_threads=1", body, count=1)
    if hits != 1:
        raise ModelError(f"{name}: the deck has no .control section")
    return f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n{body}"


def kit_cells(header, netlist_text, parents_text):
    """A file of the kit's standard cells that the parents use and the netlist lacks, or None."""
    defined = {word.lower() for word in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text + "\n" + parents_text)}
    wanted = sorted({word.lower() for word in re.findall(r"\bsky130_fd_sc_hd__\w+", parents_text)} - defined)
    if not wanted:
        return None
    found = re.search(r"(?m)^\s*\.include\s+(\S+)/libs\.tech/", Path(header).read_text(errors="replace"))
    if not found:
        raise ModelError("the header names no kit folder, so the standard cells cannot be found")
    library = Path(found[1]) / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise ModelError(f"{library}: no such standard-cell netlist")
    text = library.read_text(errors="replace")
    blocks = []
    for cell in wanted:
        block = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", text)
        if not block:
            raise ModelError(f"{library}: no cell {cell}")
        blocks.append(block[0])
    path = Path(header).resolve().parent / "kit_cells.spice"
    path.write_text("* Standard cells of the kit that the parent schematics use\n" + "\n\n".join(blocks) + "\n")
    return path


def run_deck(directory, name, text):
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    log = directory / f"{name}.log"
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    output = log.read_text(errors="replace")
    if status != 0:
        raise ModelError(f"{name}: ngspice exited with {status}; see {log}")
    if re.search(r"(?im)^\s*error\b", output):
        raise ModelError(f"{name}: ngspice reported an error; see {log}")
    return output


OTHER_LOOPS = r"^x(oa1h|oa2h|azr|az1p1|az1p2|az2p1|az2p2)\s.*$"

STEP_CONTROL = """
.control
save v11t vo2t
tran 0.1n 800n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata step.txt v(v11t) v(vo2t)
.endc
"""


def block_runs(root, directory, header, netlist):
    """Parameters of the op-amps, the trim DAC and the filter from this run's simulations."""
    netlist_text = Path(netlist).read_text(errors="replace")
    figures = {}

    # Open loop with the OA1 transfer load, and the two transfer loops
    text = bench_deck(root, "opamp_loop.sp", header, netlist, netlist_text, edits=[
        (OTHER_LOOPS, "* left out"),
        (r"^set inst = \(.*\)$", "set inst = ( xoa1t xoa2t )"),
        (r"^set amp  = \(.*\)$", "set amp  = ( 1 2 )")])
    figures.update(read_figures(run_deck(directory, "loop", text), ["a0_db", "gbw_mhz"], "loop"))

    # Steps of both transfers
    text = bench_deck(root, "opamp_step.sp", header, netlist, netlist_text,
                      edits=[(r"^xoa[12]h\s.*$", "* left out")], control=STEP_CONTROL)
    run_deck(directory, "step", text)
    table = measure.read_table(directory / "step.txt", ["v11t", "vo2t"])
    figures["slew1"], figures["tau1"] = step_figures(table, "v11t", 401e-9, 595e-9)
    figures["slew2"], figures["tau2"] = step_figures(table, "vo2t", 401e-9, 595e-9)

    # Trim LSB
    text = bench_deck(root, "trim_range.sp", header, netlist, netlist_text)
    figures.update(read_figures(run_deck(directory, "trim", text), ["lsb_mv"], "trim"))

    # Whole filter on a shortened tone
    text = bench_deck(root, "filter_tone.sp", header, netlist, netlist_text, edits=[
        (r"^tran 10n 40\.05u$", f"tran 10n {FILTER_STOP * 1e6:g}u"),
        (r"^meas tran idd .*$", ""), (r"^let power_mw .*$", ""), (r"^print power_mw$", "")])
    run_deck(directory, "filter", text)
    return figures, netlist_text


# ---- Bench ---------------------------------------------------------------------

CLOCK = 5e6
TONE = 100e3
AMPLITUDE = 0.3
SKIP = 25
CYCLES = 50
FILTER_STOP = 15.55e-6
DECISION = 0.2e-3


def filter_record(directory, level):
    """(transistor gain in dB, vin at the ends of p1, their times, ADC instants, settle time)."""
    table = measure.read_table(directory / "tone.txt", measure.TONE_COLUMNS)
    gain = measure.tone_gain(table, TONE, CLOCK, CYCLES, SKIP, level)
    count = SKIP + CYCLES
    inputs = measure.clock_instants(table, "p1", level, count)
    sampling, _ = measure.adc_instants(table, count, 0, level)
    vin = measure.sample(table["time"], table["vin"] - table["vcm"], inputs)
    # Phase time: the shorter high time of p1 and p2 over the window
    widths = []
    for clock in ("p1", "p2"):
        rises = _rising_edges(table["time"], table[clock], level)
        falls = measure.falling_edges(table["time"], table[clock], level)
        falls = falls[falls > rises[0]]
        pairs = min(len(rises), len(falls))
        widths.append(np.min(falls[:pairs] - rises[:pairs]))
    return gain, vin, inputs, sampling, float(min(widths))


def _rising_edges(time, signal, level):
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if not len(index):
        raise ModelError("a clock phase never rises")
    t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def build_model(figures, units, unit_farad, unit_sigma, settle_time, temperature, sampled=None):
    """The model of one corner. Each op-amp keeps the largest residual that the search leaves."""
    gain = 10 ** (figures["a0_db"] / 20)
    sampled = sampled or {}
    residual = figures["lsb_mv"] * 1e-3 / 2 + DECISION if "lsb_mv" in figures else 0.0
    oa1 = Opamp(gain=gain, slew=figures["slew1"], tau=figures["tau1"], offset=residual,
                transfer_noise=sampled.get("oa1_transfer", 0.0))
    oa2 = Opamp(gain=gain, slew=figures["slew2"], tau=figures["tau2"], offset=residual,
                transfer_noise=sampled.get("oa2_transfer", 0.0), hold_noise=sampled.get("oa2_hold", 0.0))
    return Filter(units=units, unit_farad=unit_farad, unit_sigma=unit_sigma, settle_time=settle_time,
                  temperature=temperature, oa1=oa1, oa2=oa2)


def _environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def bench(args):
    root = Path.cwd()
    directory = Path(_environment("SIGNOFF_DIR"))
    header, netlist = _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST")
    temperature = float(_environment("SIGNOFF_TEMP"))
    level = float(_environment("SIGNOFF_VDD")) / 2

    figures, netlist_text = block_runs(root, directory, header, netlist)
    deck_text = (directory / "filter.sp").read_text()
    units = measure.capacitor_units(netlist_text + "\n" + _parents(deck_text))
    width, length = unit_size(netlist_text + "\n" + _parents(deck_text))
    area_farad, growth, mismatch = kit_capacitor(Path(header).read_text(errors="replace"))
    width, length = width + growth, length + growth
    unit_farad = area_farad * width * length
    unit_sigma = mismatch / math.sqrt(width * length)

    transistors, vin, inputs, sampling, phase = filter_record(directory, level)
    model = build_model(figures, units, unit_farad, unit_sigma, phase, temperature, sampled=_noise(root, directory, header, netlist))
    modelled = tone_gain(model, vin, SKIP, CYCLES, TONE, inputs, sampling)
    ideal = 20 * math.log10(measure.biquad_response(units, TONE, CLOCK))
    ratio, tone = sndr(model, TONE, CLOCK, AMPLITUDE)

    spread = [20 * math.log10(abs(response(mismatched(model, np.random.default_rng(seed)), TONE, CLOCK)))
              for seed in range(1, 201)]
    print(f"a0_db = {figures['a0_db']:.3f}")
    print(f"gbw_mhz = {figures['gbw_mhz']:.3f}")
    print(f"slew1_v_per_us = {figures['slew1'] * 1e-6:.2f}")
    print(f"slew2_v_per_us = {figures['slew2'] * 1e-6:.2f}")
    print(f"tau1_ns = {figures['tau1'] * 1e9:.3f}")
    print(f"tau2_ns = {figures['tau2'] * 1e9:.3f}")
    print(f"lsb_mv = {figures['lsb_mv']:.4f}")
    print(f"phase_ns = {phase * 1e9:.2f}")
    print(f"unit_ff = {unit_farad * 1e15:.2f}")
    print(f"unit_sigma_pct = {unit_sigma * 100:.4f}")
    for name in ("oa1_transfer", "oa2_transfer", "oa2_hold"):
        print(f"{name}_noise_uvrms = {getattr(model.oa1 if name.startswith('oa1') else model.oa2, name.split('_')[1] + '_noise') * 1e6:.3f}")
    print(f"transistor_gain_db = {transistors:.5f}")
    print(f"model_gain_db = {modelled:.5f}")
    print(f"ideal_gain_db = {ideal:.5f}")
    print(f"gain_diff_db = {abs(modelled - transistors):.5f}")
    print(f"gain_mismatch_sigma_db = {np.std(spread):.5f}")
    print(f"offset_bound_mv = {offset_bound(model, figures['lsb_mv'] * 1e-3, DECISION) * 1e3:.3f}")
    print(f"out_noise_model_uvrms = {output_noise(model) * 1e6:.2f}")
    print(f"sndr_tone_khz = {tone * 1e-3:.3f}")
    print(f"sndr_db = {ratio:.3f}")


# ---- Frequency response, outside CI --------------------------------------------

SWEEP = (50e3, 100e3, 200e3, 250e3, 400e3, 700e3, 1e6, 1.5e6, 2e6)
SWEEP_SKIP = 40


def _tone_run(job):
    """Transistor gain in dB of one tone, simulated in its own folder."""
    root, folder, header, netlist, frequency, level = job
    netlist_text = Path(netlist).read_text(errors="replace")
    # At least one period of the tone, and never fewer than 25 samples for the fit
    cycles = max(math.ceil(CLOCK / frequency) + 2, 25)
    stop = (SWEEP_SKIP + cycles + 2) / CLOCK + 0.05e-6
    text = bench_deck(root, "filter_tone.sp", header, netlist, netlist_text, edits=[
        (r"^Vin  vins 0 sin\(0\.9 0\.3 100k 0 0 0\)$", f"Vin  vins 0 sin(0.9 0.3 {frequency:g} 0 0 0)"),
        (r"^tran 10n 40\.05u$", f"tran 10n {stop * 1e6:.3f}u"),
        (r"^meas tran idd .*$", ""), (r"^let power_mw .*$", ""), (r"^print power_mw$", "")])
    folder.mkdir(parents=True, exist_ok=True)
    run_deck(folder, "filter", text)
    table = measure.read_table(folder / "tone.txt", measure.TONE_COLUMNS)
    return measure.tone_gain(table, frequency, CLOCK, cycles, SWEEP_SKIP, level)


def sweep(args):
    """Response of the transistors, the model and the ideal biquad, from a model bench run's folder."""
    from concurrent.futures import ProcessPoolExecutor

    run = Path(args.run).resolve()
    header, netlist = run / "header.spice", run / "cells.spice"
    log = (run / "command.log").read_text(errors="replace")
    printed = read_figures(log, ["a0_db", "slew1_v_per_us", "slew2_v_per_us", "tau1_ns", "tau2_ns", "phase_ns",
                                 "unit_ff"], "command.log")
    figures = {"a0_db": printed["a0_db"], "slew1": printed["slew1_v_per_us"] * 1e6,
               "slew2": printed["slew2_v_per_us"] * 1e6, "tau1": printed["tau1_ns"] * 1e-9,
               "tau2": printed["tau2_ns"] * 1e-9}
    netlist_text = netlist.read_text(errors="replace")
    units = measure.capacitor_units(netlist_text + "\n" + _parents((run / "filter.sp").read_text()))
    temperature = float(re.search(r"(?im)^\.temp\s+(\S+)", header.read_text())[1])
    supply = float(re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", header.read_text())[1])
    model = build_model(figures, units, printed["unit_ff"] * 1e-15, 0.0, printed["phase_ns"] * 1e-9, temperature)

    out = Path(args.out).resolve()
    jobs = [(Path.cwd(), out / f"tone_{frequency / 1e3:g}k", header, netlist, frequency, supply / 2) for frequency in SWEEP]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        gains = list(pool.map(_tone_run, jobs))
    lines = [f"# Generated by python3 -m misfit.model sweep from {args.name}",
             "frequency_hz,transistors_db,model_db,ideal_db"]
    for frequency, gain in zip(SWEEP, gains):
        modelled = 20 * math.log10(abs(response(model, frequency, CLOCK)))
        ideal = 20 * math.log10(measure.biquad_response(units, frequency, CLOCK))
        lines.append(f"{frequency:g},{gain:.5f},{modelled:.5f},{ideal:.5f}")
    Path(args.table).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def _parents(deck_text):
    """Text of the parent schematics that a deck includes, for the capacitor units."""
    texts = []
    for name in re.findall(r"(?im)^\.include\s+(\S+)", deck_text):
        path = Path(name)
        if path.suffix == ".spice" and path.is_file():
            texts.append(path.read_text(errors="replace"))
    return "\n".join(texts)


def _noise(root, directory, header, netlist):
    """Each op-amp's sampled noise from the noise bench's own .noise runs.

    A transfer leaves on its integrating capacitor the variance "state", and OA2's
    whole output variance while it holds reaches the ADC's sample.
    """
    variances = noise.phase_noise(directory, header, netlist, root)
    try:
        return {"oa1_transfer": math.sqrt(variances["oa1_transfer"]["state"]),
                "oa2_transfer": math.sqrt(variances["oa2_transfer"]["state"]),
                "oa2_hold": math.sqrt(variances["oa2_hold"]["variance"])}
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"the noise runs gave no usable variance: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m misfit.model")
    parser.add_argument("command", choices=["bench", "sweep"])
    parser.add_argument("--run", help="sweep: the folder of a model bench run")
    parser.add_argument("--name", default="", help="sweep: words naming that run")
    parser.add_argument("--out", default="build/response", help="sweep: folder for the tone runs")
    parser.add_argument("--table", default="doc/response.csv")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    return measure.reported(lambda: run(args), ModelError, measure.MeasureError, noise.NoiseError)


def run(args):
    if args.command == "bench":
        bench(args)
    elif not args.run:
        raise ModelError("sweep needs --run")
    else:
        sweep(args)


if __name__ == "__main__":
    sys.exit(main())
