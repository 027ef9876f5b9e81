# ------------------------------------------------------------------------------
# measure.py    Gain, offset and calibration figures from waveforms
# ------------------------------------------------------------------------------
"""Figures of the filter benches, read from the waveform tables that the decks write.

Every reader raises MeasureError on a missing, garbled or short record, so that a
bench that did not run as planned never yields a figure.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

# Capacitor groups of misfit_biquad, by instance prefix
GROUPS = ("G", "A", "D", "C", "F", "B")

# Columns of the filter_tone record
TONE_COLUMNS = ["vin", "vout", "vcm", "p1", "p2", "adct", "adcb", "smp", "bot"]


class MeasureError(Exception):
    pass


# ---- Waveform tables -----------------------------------------------------------

def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split() if lines else []
    if not header or header[0].lower() != "time":
        raise MeasureError(f"{path}: the first line must name the columns, starting with time")
    # v(xdut.p1) is read as p1
    columns = [re.sub(r"^v\((?:.*\.)?(.*)\)$", r"\1", word.lower()) for word in header]
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(columns) or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: {len(values)} values for {len(columns)} columns, or not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, columns.index(name.lower())] for name in ["time", *names]}


def falling_edges(time, signal, level):
    """Times at which signal falls through level, interpolated."""
    above = signal > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
    return t0 + (v0 - level) * (t1 - t0) / (v0 - v1)


def sample(time, signal, instants):
    if len(instants) and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise MeasureError("a sampling instant lies outside the record")
    return np.interp(instants, time, signal)


def clock_instants(table, clock, level, count, skip=0, guard=1e-9):
    """The last `count` of the first skip + count falling edges of a clock, less a guard."""
    edges = falling_edges(table["time"], table[clock], level)
    if len(edges) < skip + count:
        raise MeasureError(f"{clock} falls {len(edges)} times, and {skip + count} were wanted: the record is short")
    return edges[skip:skip + count] - guard


# ---- Tones ---------------------------------------------------------------------

def fit_sine(times, values, frequency):
    """(amplitude, phase, mean) of the least-squares sine at a known frequency.

    The window must hold at least one whole period, so that a short record is never
    taken for a small tone.
    """
    times, values = np.asarray(times, float), np.asarray(values, float)
    if len(times) < 8 or len(times) != len(values):
        raise MeasureError(f"{len(times)} samples are too few for a sine fit")
    if (times[-1] - times[0]) * frequency < 0.99 * (1 - 1 / len(times)):
        raise MeasureError("the window holds less than one period of the tone")
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.sin(omega * times), np.cos(omega * times), np.ones_like(times)])
    (a, b, mean), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(a, b), math.atan2(b, a), mean


def biquad_response(units, frequency, clock):
    """|H| of the F-type biquad with both outputs sampled at the end of p1."""
    g, a, d, c, f, b = (units[name] for name in GROUPS)
    z = np.exp(2j * np.pi * frequency / clock)
    return abs(c * g * z / (d * (b + f) * z * z - (d * (2 * b + f) - a * c) * z + d * b))


def capacitor_units(netlist_text):
    """Unit counts of each capacitor group, read from the instances XC<group><n> of misfit_biquad."""
    body = re.search(r"(?ims)^\.subckt\s+misfit_biquad\b(.*?)^\.ends", netlist_text)
    if not body:
        raise MeasureError("the netlist holds no .subckt misfit_biquad")
    units = dict.fromkeys(GROUPS, 0)
    for group in re.findall(r"(?im)^xc([a-z])\d+\s.*\bsky130_fd_pr__cap_mim_m3_1\b", body[1]):
        if group.upper() in units:
            units[group.upper()] += 1
    if not all(units.values()):
        raise MeasureError(f"a capacitor group has no unit: {units}")
    return units


def adc_instants(table, count, skip, level, hold_window=50e-9, guard=1e-9):
    """(sampling, held) instants of the ADC over a window of its cycles.

    The ADC's charge is sealed when its bottom plate opens. vout is read 1 ns
    before that switch crosses level, because its gate edge feeds through the
    capacitor onto vout. The held value is read 1 ns after, while the top plate
    still follows vout, which p2 holds. The later opening of the top plate only
    moves charge between the capacitor and its bottom plate's parasitics, which
    the ADC never sees. Each top-plate opening must follow its bottom-plate
    opening within hold_window.
    """
    sampling = falling_edges(table["time"], table["bot"], level)
    opened = falling_edges(table["time"], table["smp"], level)
    if len(sampling) < skip + count:
        raise MeasureError(f"the ADC samples {len(sampling)} times, and {skip + count} were wanted: the record is short")
    sampling = sampling[skip:skip + count]
    following = np.searchsorted(opened, sampling, side="right")
    if following[-1] >= len(opened):
        raise MeasureError("the record ends before the ADC's last top-plate opening")
    opened = opened[following]
    if np.any(opened - sampling > hold_window):
        raise MeasureError("the ADC's top plate opens before its bottom plate, or long after it")
    return sampling - guard, sampling + guard


def tone_gain(table, frequency, clock, cycles, skip, level, held=True):
    """Gain of the filter in dB, from vin sampled at the end of p1 and vout as the ADC holds it.

    With held=False vout - vcm is read at the ADC's sampling instant instead.
    """
    inputs = clock_instants(table, "p1", level, cycles, skip)
    sampling, holding = adc_instants(table, cycles, skip, level)
    source = fit_sine(inputs, sample(table["time"], table["vin"] - table["vcm"], inputs), frequency)[0]
    if held:
        result = fit_sine(holding, sample(table["time"], table["adct"] - table["adcb"], holding), frequency)[0]
    else:
        result = fit_sine(sampling, sample(table["time"], table["vout"] - table["vcm"], sampling), frequency)[0]
    if source < 1e-3:
        raise MeasureError(f"the input tone is {source * 1e3:.3g} mV, so there is nothing to measure")
    return 20 * math.log10(result / source)


def phase_creep(table, node, cycles, skip, level, span=20e-9, guard=1e-9):
    """Largest change of a node over the last span of p1 and of p2, in volts."""
    changes = []
    for clock in ("p1", "p2"):
        ends = clock_instants(table, clock, level, cycles, skip, guard)
        changes.append(sample(table["time"], table[node], ends) - sample(table["time"], table[node], ends - span))
    return float(np.max(np.abs(np.concatenate(changes))))


# ---- Offsets -------------------------------------------------------------------

def output_offset(table, cycles, skip, level):
    """Mean of vout - vcm at the ADC's sampling instants over a window of cycles, in volts, signed."""
    instants, _ = adc_instants(table, cycles, skip, level)
    return float(np.mean(sample(table["time"], table["vout"] - table["vcm"], instants)))


def phase_end_offset(table, node, start, stop, level, guard=1e-9):
    """Mean of node - vcm at the ends of p1 and p2 within [start, stop], signed.

    The ends of the phases are read, not a time average, because every phase edge
    kicks the op-amp outputs for a few ns.
    """
    time = table["time"]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the window {start:g} s to {stop:g} s is not inside the record")
    ends = np.concatenate([falling_edges(time, table[clock], level) for clock in ("p1", "p2")]) - guard
    ends = ends[(ends >= start) & (ends <= stop)]
    if len(ends) < 2:
        raise MeasureError(f"fewer than two phase ends between {start:g} s and {stop:g} s")
    return float(np.mean(sample(time, table[node] - table["vcm"], ends)))


def rising_edge(time, signal, level, after=0.0):
    """First time after `after` at which signal rises through level."""
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:] & (time[1:] > after))[0]
    if not len(index):
        raise MeasureError("the signal never rises through its threshold")
    i = index[0]
    return time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])


def worst(values):
    """The value of largest magnitude, so that a sign never hides an error."""
    if not values:
        raise MeasureError("no values to choose from")
    return max(values, key=abs)


# ---- Bench entries -------------------------------------------------------------

def _tone(args):
    table = read_table(Path(args.dir) / "tone.txt", TONE_COLUMNS)
    units = capacitor_units((Path(args.dir) / "run.sp").read_text(errors="replace"))
    gain = tone_gain(table, args.frequency, args.clock, args.cycles, args.skip, args.level)
    instant = tone_gain(table, args.frequency, args.clock, args.cycles, args.skip, args.level, held=False)
    ideal = 20 * math.log10(biquad_response(units, args.frequency, args.clock))
    creep = phase_creep(table, "vout", args.cycles, args.skip, args.level)
    print(f"gain_db = {gain:.6f}")
    print(f"ideal_db = {ideal:.6f}")
    print(f"gain_err_db = {abs(gain - ideal):.6f}")
    print(f"adc_hold_err_db = {abs(gain - instant):.6f}")
    print(f"vout_creep_mv = {creep * 1e3:.4f}")


def _calibration(table, clock, level):
    """(release, done, cycles) of a calibration run."""
    period = 1 / clock
    release = rising_edge(table["time"], table["rst"], level)
    finish = rising_edge(table["time"], table["done"], level, release)
    # Release sits half a cycle before the first edge that the logic sees
    return release, finish, math.ceil((finish - release) / period - 1e-6)


def _offset(args):
    table = read_table(Path(args.dir) / "cal.txt", ["vout", "vcm", "p1", "p2", "done", "rst", "v1", "bot", "smp"])
    release, finish, cycles = _calibration(table, args.clock, args.level)
    untrimmed = output_offset(table, args.window, args.skip_reset, args.level)
    running = falling_edges(table["time"], table["bot"], args.level)
    trimmed = output_offset(table, args.window, int(np.searchsorted(running, finish)) + args.settle, args.level)
    # Final azr interval, with cal already low: the op-amps sit at vcm plus their residuals
    period = 1 / args.clock
    residual1 = phase_end_offset(table, "v1", finish - 4 * period, finish - 1.5 * period, args.level)
    residual2 = phase_end_offset(table, "vout", finish - 4 * period, finish - 1.5 * period, args.level)
    print(f"cal_cycles = {cycles}")
    print(f"offset_untrimmed_mv = {abs(untrimmed) * 1e3:.4f}")
    print(f"offset_mv = {abs(trimmed) * 1e3:.4f}")
    print(f"residual1_mv = {abs(residual1) * 1e3:.4f}")
    print(f"residual2_mv = {abs(residual2) * 1e3:.4f}")
    print(f"injection_mv = {abs(trimmed - 2 * residual1) * 1e3:.4f}")


def _powerup(args):
    table = read_table(Path(args.dir) / "powerup.txt", ["vout", "vcm", "p2", "done", "rst", "bot", "smp"])
    release, finish, cycles = _calibration(table, args.clock, args.level)
    running = falling_edges(table["time"], table["bot"], args.level)
    after = int(np.searchsorted(running, finish))
    trimmed = output_offset(table, args.window, after + 30, args.level)
    print(f"release_us = {release * 1e6:.4f}")
    print(f"cal_cycles = {cycles}")
    print(f"offset_mv = {abs(trimmed) * 1e3:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m misfit.measure")
    parser.add_argument("bench", choices=["tone", "offset", "powerup"])
    parser.add_argument("dir", help="the run's folder")
    parser.add_argument("--clock", type=float, default=5e6)
    parser.add_argument("--frequency", type=float, default=100e3)
    parser.add_argument("--cycles", type=int, default=100)
    parser.add_argument("--skip", type=int, default=100)
    parser.add_argument("--window", type=int, default=12)
    parser.add_argument("--skip-reset", type=int, default=20)
    parser.add_argument("--settle", type=int, default=15)
    parser.add_argument("--level", type=float, help="clock threshold in volts (default: half of SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    if args.level is None:
        supply = os.environ.get("SIGNOFF_VDD", "")
        if not re.fullmatch(r"[0-9.]+(e-?[0-9]+)?", supply):
            print("Error: give --level, or set SIGNOFF_VDD", file=sys.stderr)
            print("Error: no clock threshold")
            return 1
        args.level = float(supply) / 2
    return reported(lambda: {"tone": _tone, "offset": _offset, "powerup": _powerup}[args.bench](args), MeasureError)


def reported(action, *errors):
    """Exit status of action, with an expected error printed to both streams."""
    try:
        action()
    except (*errors, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
