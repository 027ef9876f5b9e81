# ------------------------------------------------------------------------------
# model.py    Equation model of the biquad's errors and noise
# ------------------------------------------------------------------------------
"""Cycle-by-cycle model of the F-type biquad with its op-amps' errors.

Voltages are taken from vcm, and k = 1/A0. Period n starts with p1, in which OA2
transfers and G samples vin[n], and ends with p2, in which OA1 transfers while A
and the ADC sample vout and C samples v1. x1 and x2 are the outputs that D and B
hold, u1 is v1 as C sampled it and y is vout as A and the ADC sample it. Charge
conservation on each virtual ground, with the op-amp's input at vg = Vos - k vo
once it has settled, gives the value T that each transfer aims at:

    OA2, p1:  [(B+F)(1+k) + C k] T2 = B(1+k) x2 + C u1 + (C+F) Vos2
    OA1, p2:  [D(1+k) + (G+A) k] T1 = D(1+k) x1 + G vin - A y + (G+A) Vos1

After a lead-in delay the output slews at SR until it is within SR tau of T,
then settles with the time constant tau for the rest of the phase, and ends at
T + e. The charge on the virtual ground is fixed, so that node is then off by
beta e:

    (D+G+A) dvg1 = D e1            beta1 = D/(D+G+A)
    (B+F+C) dvg2 = (B+F) e2        beta2 = (B+F)/(B+F+C)   (F feeds back in p1)

and the integrating capacitor holds T + (1 - beta) e. G, A, C and F leave the
virtual ground when the phase ends, and in hold the op-amp re-settles to the
voltage of its capacitor. C samples v1 before that and carries all of e1:

    x1 = T1 + (1 - beta1) e1 + n1        u1 = T1 + e1 + n1 + g1
    x2 = T2 + (1 - beta2) e2 + n2        y  = x2 + h

n1 and n2 are the noise left on D and B (kT/C of the switched capacitors and
the op-amp's transfer noise across its capacitor). g1 is OA1's virtual-ground
noise, which C samples with v1 and D never holds. h is OA2's noise while it
holds, which the ADC and A sample at the same instant, so it reaches the output
both directly and through integrator 1. Nothing samples OA1 while it holds.
Parasitic capacitance on the virtual grounds is left out, which overstates the
(1 - beta) part slightly.

`python3 -m misfit.model bench` takes the parameters from short simulations of
the blocks at the corner of the run and compares the model's 100 kHz gain with
the whole filter on transistors. It also prints e of the settling row's 0.5 V
step at the end of a transfer phase (settle_error_pct), worst over both
integrators and both directions.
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
SOURCES = ("state1", "ground1", "state2", "hold")
STEP = 0.5                  # output step of the settling row, V
ACCURACY = 1e-3             # settling band of that row, of the step
IMPULSE_LENGTH = 2000


class ModelError(Exception):
    pass


# ---- Parameters ----------------------------------------------------------------

@dataclass
class Opamp:
    gain: float = math.inf          # A0, V/V
    slew: float = math.inf          # V/s
    tau: float = 0.0                # s
    delay: float = 0.0              # lead-in before the slew starts, s (negative for a slow tail)
    offset: float = 0.0             # residual input offset after trim, V
    state_noise: float = 0.0        # transfer noise left on its capacitor, Vrms
    ground_noise: float = 0.0       # transfer noise of its virtual ground, Vrms
    correlation: float = 0.0        # of the two above
    hold_noise: float = 0.0         # output noise while it holds, Vrms


@dataclass
class Filter:
    units: dict
    unit_farad: float = 150e-15
    unit_sigma: float = 0.0         # relative mismatch of one unit capacitor
    settle_time: float = 100e-9     # length of a transfer phase, s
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


def without_offsets(model):
    return replace(model, oa1=replace(model.oa1, offset=0.0), oa2=replace(model.oa2, offset=0.0))


# ---- Settling ------------------------------------------------------------------

def settle(start, target, slew, tau, time):
    """Output at the end of a phase of length time: slew at slew, then exp(-t/tau)."""
    step = target - start
    if tau <= 0:
        return target
    if time <= 0:
        return start
    linear = slew * tau
    if abs(step) <= linear:
        return target - step * math.exp(-time / tau)
    slewing = (abs(step) - linear) / slew
    if time <= slewing:
        return start + math.copysign(slew * time, step)
    return target - math.copysign(linear, step) * math.exp(-(time - slewing) / tau)


def settle_error(slew, tau, time, step=STEP):
    """Part of a step that is still unsettled at the end of a phase of length time."""
    return abs(settle(0.0, step, slew, tau, time) - step) / step


def settle_time(slew, tau, step=STEP, accuracy=ACCURACY):
    """Time that the slew and exponential of settle() take to come within accuracy of a step."""
    linear = slew * tau
    band = accuracy * step
    if step <= linear:
        return tau * math.log(1 / accuracy)
    if linear <= band:
        return (step - band) / slew
    return (step - linear) / slew + tau * math.log(linear / band)


def worst_settling(steps, phase):
    """(name, unsettled part) of the worst of steps, a dict of name: (slew, tau, delay), at the end of a phase."""
    if not steps:
        raise ModelError("no settling step to judge")
    errors = {name: settle_error(slew, tau, phase - delay) for name, (slew, tau, delay) in steps.items()}
    name = max(errors, key=errors.get)
    return name, errors[name]


# ---- Charge equations ----------------------------------------------------------

def oa2_target(caps, gain, x2, sampled, offset):
    b, c, f = caps["B"], caps["C"], caps["F"]
    k = 1.0 / gain
    return (b * (1 + k) * x2 + c * sampled + (c + f) * offset) / ((b + f) * (1 + k) + c * k)


def oa1_target(caps, gain, x1, vin, held, offset):
    g, a, d = caps["G"], caps["A"], caps["D"]
    k = 1.0 / gain
    return (d * (1 + k) * x1 + g * vin - a * held + (g + a) * offset) / (d * (1 + k) + (g + a) * k)


def feedback_factors(caps):
    """beta of OA1's and of OA2's transfer from the capacitor groups."""
    g, a, d, c, f, b = (caps[name] for name in GROUPS)
    return d / (d + g + a), (b + f) / (b + f + c)


def period(model, state, vin, rates, errors=(0.0, 0.0, 0.0, 0.0)):
    """State (x1, x2, u1) after one clock period, and y, the output that the ADC samples in it.

    rates holds the slew rates of OA1 and OA2, and errors one draw of each of SOURCES.
    """
    caps, oa1, oa2 = model.caps(), model.oa1, model.oa2
    beta1, beta2 = feedback_factors(caps)
    x1, x2, sampled = state
    state1, ground1, state2, hold = errors

    # p1, OA2 transfers
    target = oa2_target(caps, oa2.gain, x2, sampled, oa2.offset)
    error = settle(x2, target, rates[1], oa2.tau, model.settle_time - oa2.delay) - target
    x2 = target + (1 - beta2) * error + state2
    held = x2 + hold

    # p2, OA1 transfers
    target = oa1_target(caps, oa1.gain, x1, vin, held, oa1.offset)
    error = settle(x1, target, rates[0], oa1.tau, model.settle_time - oa1.delay) - target
    x1 = target + (1 - beta1) * error + state1
    sampled = target + error + state1 + ground1
    return (x1, x2, sampled), held


def simulate(model, vin, rng=None, slew=True, errors=None):
    """vout as the ADC samples it and x1 at the end of each period, for vin at the ends of p1.

    With rng the noise is drawn, or errors gives arrays of some of SOURCES. With
    slew=False the settling stays linear at any step.
    """
    vin = np.asarray(vin, float)
    count = len(vin)
    if errors is None:
        errors = draw_noise(model, count, rng) if rng is not None else {}
    unknown = set(errors) - set(SOURCES)
    if unknown:
        raise ModelError(f"no noise source {', '.join(sorted(unknown))}")
    quiet = np.zeros(count)
    columns = np.column_stack([np.asarray(errors.get(name, quiet), float) for name in SOURCES])
    rates = (model.oa1.slew, model.oa2.slew) if slew else (math.inf, math.inf)
    state = (0.0, 0.0, 0.0)
    outputs, states = np.empty(count), np.empty(count)
    for n in range(count):
        state, outputs[n] = period(model, state, vin[n], rates, columns[n])
        states[n] = state[0]
    return outputs, states


# ---- Noise ---------------------------------------------------------------------

def ktc_variance(capacitance, temperature):
    """Variance in V^2 that a capacitor holds once its switch opens: kT/C, whatever the switch's resistance."""
    return BOLTZMANN * (temperature + 273.15) / capacitance


def ktc_sigmas(model):
    """RMS error that the switched capacitors' kT/C leaves on D and on B each period.

    Each of G, A, C and F samples and dumps once a period, and each opening
    leaves kT/C, so each leaves 2kTC of charge on its virtual ground.
    """
    caps, unit = model.caps(), model.unit_farad
    first = math.sqrt(2 * ktc_variance((caps["G"] + caps["A"]) * unit, model.temperature)) * (caps["G"] + caps["A"]) / caps["D"]
    second = math.sqrt(2 * ktc_variance((caps["C"] + caps["F"]) * unit, model.temperature)) * (caps["C"] + caps["F"]) / (caps["B"] + caps["F"])
    return first, second


def draw_noise(model, count, rng):
    """One draw of each of SOURCES for each of count periods."""
    ktc1, ktc2 = ktc_sigmas(model)
    oa1, oa2 = model.oa1, model.oa2
    shared, own = rng.normal(0.0, 1.0, count), rng.normal(0.0, 1.0, count)
    rho = oa1.correlation
    return {
        "state1": rng.normal(0.0, ktc1, count) + oa1.state_noise * shared,
        "ground1": oa1.ground_noise * (rho * shared + math.sqrt(1 - rho * rho) * own),
        "state2": rng.normal(0.0, ktc2, count) + rng.normal(0.0, oa2.state_noise, count),
        "hold": rng.normal(0.0, oa2.hold_noise, count),
    }


def noise_responses(model, count=IMPULSE_LENGTH):
    """Output, period by period, for a unit error from each of SOURCES in the first period."""
    quiet = without_offsets(model)
    impulse = np.zeros(count)
    impulse[0] = 1.0
    responses = {}
    for name in SOURCES:
        outputs, _ = simulate(quiet, np.zeros(count), slew=False, errors={name: impulse})
        if np.max(np.abs(outputs[-count // 10:])) > 1e-9 * np.max(np.abs(outputs)):
            raise ModelError(f"the response to {name} has not died away in {count} periods")
        responses[name] = outputs
    return responses


def noise_contributions(model):
    """Output variance in V^2 of each contribution, named as the noise bench names them, and the total."""
    h = noise_responses(model)
    power = {name: float(np.sum(response ** 2)) for name, response in h.items()}
    ktc1, ktc2 = ktc_sigmas(model)
    oa1, oa2 = model.oa1, model.oa2
    covariance = oa1.correlation * oa1.state_noise * oa1.ground_noise
    result = {
        "oa1_transfer": (oa1.state_noise ** 2 * power["state1"] + oa1.ground_noise ** 2 * power["ground1"]
                         + 2 * covariance * float(np.sum(h["state1"] * h["ground1"]))),
        "oa2_transfer": oa2.state_noise ** 2 * power["state2"],
        "oa2_hold": oa2.hold_noise ** 2 * power["hold"],
        "ktc": ktc1 ** 2 * power["state1"] + ktc2 ** 2 * power["state2"],
    }
    result["total"] = sum(result.values())
    return result


def output_noise(model):
    """Output noise in Vrms from kT/C and the op-amps' sampled noise."""
    return math.sqrt(noise_contributions(model)["total"])


# ---- Transfer function ---------------------------------------------------------

def response(model, frequency, clock):
    """Complex response vout/vin of the linear model (no slew, no noise, no offset) at frequency."""
    quiet = without_offsets(model)

    def run(state, vin):
        after, _ = period(quiet, state, vin, (math.inf, math.inf))
        return np.array(after)

    # The period is linear: read its matrix from unit states
    matrix = np.column_stack([run(tuple(unit), 0.0) for unit in np.eye(3)])
    drive = run((0.0, 0.0, 0.0), 1.0)
    z = np.exp(2j * math.pi * np.asarray(frequency, float) / clock)
    state = np.linalg.solve(np.eye(3) - matrix / z, drive)
    return complex(state[1])


def dc_gain(model):
    """Closed-form DC gain of the charge equations with finite gain and no offset."""
    caps = model.caps()
    g, a, c, f = caps["G"], caps["A"], caps["C"], caps["F"]
    k1, k2 = 1.0 / model.oa1.gain, 1.0 / model.oa2.gain
    # Steady state: v1 (G+A) k1 = G vin - A vout, and vout (F(1+k2) + C k2) = C v1
    ratio = (f * (1 + k2) + c * k2) / c
    return g / (a + (g + a) * k1 * ratio)


def sndr(model, frequency, clock, amplitude, count=8192, warmup=256, seed=1):
    """(SNDR in dB, tone frequency) of a coherent tone near frequency, over the whole band to clock/2."""
    cycles = coherent_cycles(frequency, clock, count)
    n = np.arange(warmup + count)
    vin = amplitude * np.sin(2 * math.pi * cycles * n / count)
    outputs, _ = simulate(model, vin, np.random.default_rng(seed))
    spectrum = np.abs(np.fft.rfft(outputs[warmup:])) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if rest <= 0 or signal <= 0:
        raise ModelError("the model's record holds no noise or no tone")
    return 10 * math.log10(signal / rest), cycles * clock / count


def noise_sndr(model, frequency, clock, amplitude):
    """SNR in dB that output_noise alone allows a tone of amplitude at frequency."""
    signal = (amplitude * abs(response(model, frequency, clock))) ** 2 / 2
    return 10 * math.log10(signal / noise_contributions(model)["total"])


def coherent_cycles(frequency, clock, count):
    """Odd number of tone periods in count samples, prime to count, nearest frequency."""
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
    """(slew in V/s, settling time constant in s, lead-in delay in s) of the step that starts at start.

    tau is read between the last times that the error leaves 1 % and 0.1 % of the
    step, the tail that sets the error at the end of a phase. Taking the last
    crossing of each band keeps ringing about the final value out of the fit.
    The delay is the time by which the transistors reach the 1 % band later than
    settle() does with that slew and tau, so the model's tail runs through the
    transistors' own. It stands for the input network and the kick on vcm, which
    the single-pole model lacks, and is negative where a slow tail follows a
    faster start.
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
    slew = float(np.max(np.abs(level[8:] - level[:-8])) / 2e-9)

    error = np.abs(value - final) / abs(step)
    marks = []
    for band in (0.01, 0.001):
        outside = np.nonzero(error > band)[0]
        if not len(outside) or outside[-1] + 1 >= len(time):
            raise ModelError(f"{node}: the step never settles to {band:.1%}")
        marks.append(time[outside[-1] + 1])
    if marks[1] <= marks[0]:
        raise ModelError(f"{node}: the settling tail is not monotonic")
    # The last fifth of the window must hold within 0.1 %, so a ramp is never read as settled
    if marks[1] > start + 0.8 * (stop - start):
        raise ModelError(f"{node}: the step is still moving at the end of its window")
    tau = (marks[1] - marks[0]) / math.log(10)
    delay = marks[0] - start - settle_time(slew, tau, abs(step), 0.01)
    return slew, tau, float(delay)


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

# The two output steps of each transfer in the step deck, each with 195 ns to settle
STEP_WINDOWS = ((401e-9, 595e-9), (601e-9, 795e-9))
STEP_NODES = {"oa1": "v11t", "oa2": "vo2t"}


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

    # Steps of both transfers, falling and rising
    text = bench_deck(root, "opamp_step.sp", header, netlist, netlist_text,
                      edits=[(r"^xoa[12]h\s.*$", "* left out")], control=STEP_CONTROL)
    run_deck(directory, "step", text)
    table = measure.read_table(directory / "step.txt", list(STEP_NODES.values()))
    figures["steps"] = transfer_steps(table)

    # Trim LSB
    text = bench_deck(root, "trim_range.sp", header, netlist, netlist_text)
    figures.update(read_figures(run_deck(directory, "trim", text), ["lsb_mv"], "trim"))

    # Whole filter on a shortened tone
    text = bench_deck(root, "filter_tone.sp", header, netlist, netlist_text, edits=[
        (r"^tran 10n 40\.05u$", f"tran 10n {FILTER_STOP * 1e6:g}u"),
        (r"^meas tran idd .*$", ""), (r"^let power_mw .*$", ""), (r"^print power_mw$", "")])
    run_deck(directory, "filter", text)
    return figures, netlist_text


def transfer_steps(table):
    """{"oa1_fall": (slew, tau, delay), ...} of every step of both transfers in the step deck's record."""
    steps = {}
    for name, node in STEP_NODES.items():
        for start, stop in STEP_WINDOWS:
            level = np.interp([start, stop], table["time"], table[node])
            key = f"{name}_{'rise' if level[1] > level[0] else 'fall'}"
            if key in steps:
                raise ModelError(f"{node}: two steps in the same direction, where one of each was planned")
            steps[key] = step_figures(table, node, start, stop)
    return steps


def slowest(steps, name, phase):
    """(slew, tau, delay) of the step of one op-amp that is furthest from settled at the end of a phase."""
    own = {key: value for key, value in steps.items() if key.startswith(f"{name}_")}
    if not own:
        raise ModelError(f"no step of {name}")
    return own[worst_settling(own, phase)[0]]


# ---- Bench ---------------------------------------------------------------------

# The gain is fitted over one tone period after 20 periods of start-up, which the
# model, started from rest on the same input samples, shares with the transistors
CLOCK = 5e6
TONE = 100e3
AMPLITUDE = 0.3
SKIP = 20
CYCLES = 50
FILTER_STOP = 14.55e-6
DECISION = 0.2e-3


def filter_record(directory, level):
    """(transistor gain in dB, vin at the ends of p1, their times, ADC instants, phase time)."""
    table = measure.read_table(directory / "tone.txt", measure.TONE_COLUMNS)
    gain = measure.tone_gain(table, TONE, CLOCK, CYCLES, SKIP, level)
    count = SKIP + CYCLES
    inputs = measure.clock_instants(table, "p1", level, count)
    sampling, _ = measure.adc_instants(table, count, 0, level)
    vin = measure.sample(table["time"], table["vin"] - table["vcm"], inputs)
    return gain, vin, inputs, sampling, phase_time(table, level)


def phase_time(table, level):
    """The shortest high time of p1 and p2 over the record."""
    widths = []
    for clock in ("p1", "p2"):
        rises = rising_edges(table["time"], table[clock], level)
        falls = measure.falling_edges(table["time"], table[clock], level)
        falls = falls[falls > rises[0]]
        pairs = min(len(rises), len(falls))
        if pairs == 0:
            raise ModelError(f"{clock} never falls after it rises")
        widths.append(np.min(falls[:pairs] - rises[:pairs]))
    return float(min(widths))


def rising_edges(time, signal, level):
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if not len(index):
        raise ModelError("a clock phase never rises")
    t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def build_model(figures, units, unit_farad, unit_sigma, settle_time, temperature, variances=None):
    """The model of one corner. Each op-amp keeps the largest residual that the search leaves.

    variances is the noise bench's phase_noise() result, or None for a quiet model.
    """
    gain = 10 ** (figures["a0_db"] / 20)
    residual = figures["lsb_mv"] * 1e-3 / 2 + DECISION if "lsb_mv" in figures else 0.0
    oa1 = Opamp(gain=gain, slew=figures["slew1"], tau=figures["tau1"], delay=figures["delay1"], offset=residual)
    oa2 = Opamp(gain=gain, slew=figures["slew2"], tau=figures["tau2"], delay=figures["delay2"], offset=residual)
    if variances is not None:
        try:
            state, ground, covariance = noise.transfer_parts(variances["oa1_transfer"])
            second, _, _ = noise.transfer_parts(variances["oa2_transfer"])
            hold = variances["oa2_hold"]["variance"]
        except (KeyError, TypeError) as error:
            raise ModelError(f"the noise runs gave no usable variance: {error}") from None
        correlation = covariance / math.sqrt(state * ground) if state * ground > 0 else 0.0
        oa1 = replace(oa1, state_noise=math.sqrt(state), ground_noise=math.sqrt(ground),
                      correlation=min(1.0, max(-1.0, correlation)))
        oa2 = replace(oa2, state_noise=math.sqrt(second), hold_noise=math.sqrt(hold))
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
    schematic = netlist_text + "\n" + _parents((directory / "filter.sp").read_text())
    units = measure.capacitor_units(schematic)
    unit_farad, unit_sigma = noise.unit_capacitor(Path(header).read_text(errors="replace"), schematic)
    variances = noise.phase_noise(directory, header, netlist, root, temperature)

    transistors, vin, inputs, sampling, phase = filter_record(directory, level)
    for amp in (1, 2):
        figures[f"slew{amp}"], figures[f"tau{amp}"], figures[f"delay{amp}"] = slowest(figures["steps"], f"oa{amp}", phase)
    model = build_model(figures, units, unit_farad, unit_sigma, phase, temperature, variances)
    modelled = tone_gain(model, vin, SKIP, CYCLES, TONE, inputs, sampling)
    ideal = 20 * math.log10(measure.biquad_response(units, TONE, CLOCK))
    ratio, tone = sndr(model, TONE, CLOCK, AMPLITUDE)
    worst, unsettled = worst_settling(figures["steps"], phase)
    estimate = noise.output_noise(units, variances, temperature, unit_farad)["total"]

    spread = [20 * math.log10(abs(response(mismatched(model, np.random.default_rng(seed)), TONE, CLOCK)))
              for seed in range(1, 201)]
    settled = max(delay + settle_time(slew, tau) for slew, tau, delay in figures["steps"].values())

    # Figures
    print(f"a0_db = {figures['a0_db']:.3f}")
    print(f"gbw_mhz = {figures['gbw_mhz']:.3f}")
    for name, (slew, tau, delay) in sorted(figures["steps"].items()):
        print(f"slew_{name}_v_per_us = {slew * 1e-6:.2f}")
        print(f"tau_{name}_ns = {tau * 1e9:.3f}")
        print(f"delay_{name}_ns = {delay * 1e9:.2f}")
    for amp in (1, 2):
        print(f"slew{amp}_v_per_us = {figures[f'slew{amp}'] * 1e-6:.2f}")
        print(f"tau{amp}_ns = {figures[f'tau{amp}'] * 1e9:.3f}")
        print(f"delay{amp}_ns = {figures[f'delay{amp}'] * 1e9:.2f}")
    print(f"lsb_mv = {figures['lsb_mv']:.4f}")
    print(f"phase_ns = {phase * 1e9:.2f}")
    print(f"unit_ff = {unit_farad * 1e15:.2f}")
    print(f"unit_sigma_pct = {unit_sigma * 100:.4f}")
    print(f"settle_model_ns = {settled * 1e9:.2f}")
    print(f"Settling: the worst step at the end of a {phase * 1e9:.1f} ns phase is {worst}")
    print(f"settle_error_pct = {unsettled * 100:.4g}")
    print(f"oa1_state_noise_uvrms = {model.oa1.state_noise * 1e6:.3f}")
    print(f"oa1_ground_noise_uvrms = {model.oa1.ground_noise * 1e6:.3f}")
    print(f"oa1_noise_correlation = {model.oa1.correlation:.4f}")
    print(f"oa2_state_noise_uvrms = {model.oa2.state_noise * 1e6:.3f}")
    print(f"oa2_hold_noise_uvrms = {model.oa2.hold_noise * 1e6:.3f}")
    print(f"transistor_gain_db = {transistors:.5f}")
    print(f"model_gain_db = {modelled:.5f}")
    print(f"ideal_gain_db = {ideal:.5f}")
    print(f"gain_diff_db = {abs(modelled - transistors):.5f}")
    print(f"gain_mismatch_sigma_db = {np.std(spread):.5f}")
    print(f"offset_bound_mv = {offset_bound(model, figures['lsb_mv'] * 1e-3, DECISION) * 1e3:.3f}")
    print(f"out_noise_model_uvrms = {output_noise(model) * 1e6:.2f}")
    print(f"out_noise_estimate_uvrms = {math.sqrt(estimate) * 1e6:.2f}")
    print(f"sndr_tone_khz = {tone * 1e-3:.3f}")
    print(f"sndr_noise_db = {noise_sndr(model, tone, CLOCK, AMPLITUDE):.3f}")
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
    printed = read_figures(log, ["a0_db", "slew1_v_per_us", "slew2_v_per_us", "tau1_ns", "tau2_ns", "delay1_ns",
                                 "delay2_ns", "phase_ns", "unit_ff"], "command.log")
    figures = {"a0_db": printed["a0_db"]}
    for amp in (1, 2):
        figures[f"slew{amp}"] = printed[f"slew{amp}_v_per_us"] * 1e6
        figures[f"tau{amp}"] = printed[f"tau{amp}_ns"] * 1e-9
        figures[f"delay{amp}"] = printed[f"delay{amp}_ns"] * 1e-9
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
