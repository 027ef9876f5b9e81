# ------------------------------------------------------------------------------
# noise.py    Output noise estimate from .noise and kT/C
# ------------------------------------------------------------------------------
"""Output noise of the biquad, an estimate from .noise and kT/C.

This is not a periodic noise analysis. Each op-amp is simulated with its switches
static in each phase, the noise density at its output is integrated to 10 beta GBW
of that phase, and the variance that the phase leaves behind is referred to vout
through the filter's recursion, together with the kT/C of the switched capacitors.
Sampling folds every variance into the Nyquist band, so all of it counts.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from misfit import measure

BOLTZMANN = 1.380649e-23
UNIT_FARAD = 150e-15
LOW_HZ = 10.0
SPAN = 10.0                 # integration limit in units of beta GBW
POINTS_PER_DECADE = 20
IMPULSE_LENGTH = 2000
FOLDER = "noise"

# ---- Configurations --------------------------------------------------------------

# Phase levels in the order p1 p1_b p2 p2_b p1d p1d_b p2d p2d_b
PHASES = {
    "p1": "vdd 0   0   vdd vdd 0   0   vdd",
    "p2": "0   vdd vdd 0   0   vdd vdd 0",
}

# Phase, op-amp, and the .noise outputs (plus, minus) of each configuration. A
# transfer leaves its error as charge on the integrating capacitor (state), and
# OA1's vg1 also rides on v1 while C samples it, so OA1's transfer reads v1, v1 -
# vg1 and vg1 to get the correlation of the two parts. adc is the voltage across the
# ADC's capacitor, printed beside the op-amp's output.
CONFIGURATIONS = {
    "oa1_transfer": ("p2", 1, {"variance": ("f1", "vcm"), "state": ("f1", "xcore.vg1"), "ground": ("xcore.vg1", "vcm")}),
    "oa1_hold":     ("p1", 1, {"variance": ("f1", "vcm")}),
    "oa2_transfer": ("p1", 2, {"variance": ("f2", "vcm"), "state": ("f2", "xcore.vg2")}),
    "oa2_hold":     ("p2", 2, {"variance": ("f2", "vcm"), "adc": ("xadc.top", "xadc.bottom")}),
}

# R_B of misfit_bias
POLY = "sky130_fd_pr__res_high_po w=1 l=17.7"


class NoiseError(Exception):
    pass


# ---- Deck ------------------------------------------------------------------------

def open_core(biquad_text):
    """Ports and body of misfit_biquad without its op-amps, with their inverting inputs n1 and n2 as ports."""
    body = re.search(r"(?ims)^\.subckt\s+misfit_biquad\b(.*?)^\.ends", biquad_text)
    if not body:
        raise NoiseError("the parent schematic holds no .subckt misfit_biquad")
    lines = body[1].split("\n")
    header, rest = [lines[0]], lines[1:]
    while rest and rest[0].startswith("+"):
        header.append(rest.pop(0)[1:])
    kept = [line for line in rest if not re.match(r"(?i)^xoa\d\s", line)]
    if len(kept) != len(rest) - 2:
        raise NoiseError("misfit_biquad does not hold exactly the two op-amps Xoa1 and Xoa2")
    used = set(" ".join(line.split("$")[0] for line in kept if line and line[0] not in "*+").split())
    ports = [port for port in " ".join(header).split() if port in used] + ["n1", "n2"]
    return ports, "\n".join(kept)


CORE_CONNECTIONS = {
    "vin": "vin", "vout": "f2", "v1": "f1", "vcm": "vcm", "n1": "inn1", "n2": "inn2",
    "p1": "p1", "p1_b": "p1_b", "p2": "p2", "p2_b": "p2_b",
    "p1d": "p1d", "p1d_b": "p1d_b", "p2d": "p2d", "p2d_b": "p2d_b",
    "azr": "vss", "azr_b": "vdd", "shorted": "vss", "shorted_b": "vdd", "vdd": "vdd", "vss": "vss",
}

FIXTURE = """\
* ---- ADC sampling input, held in one phase -----------------------------------------
* The cells and sizes of the ADC load with static phases. Its reference resistor
* is the ADC's own and is kept quiet.
.subckt adcload vout smp smp_b rst rst_b vdd vss
Vref  refs   vss  0.9
Rref  refs   ref  1k noisy=0
XCr1  ref    vss  sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCr2  ref    vss  sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCr3  ref    vss  sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCr4  ref    vss  sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
Xtop  vout   top  smp   smp_b vdd vss misfit_tgate
Xrst  top    ref  rst   rst_b vdd vss misfit_tgate
Xbot  bottom ref  vdd   vss   vdd vss misfit_tgate
XCs1  top    bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs2  top    bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Cwtop top    vss  10f
Cwbot bottom vss  10f
.ends adcload

* ---- vcm source impedance and the decoupling of misfit -----------------------------
.subckt vcmfilter vref vcm vss
Rcm   vref vcm  1k
XCv1  vcm  vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCv2  vcm  vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCv3  vcm  vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCv4  vcm  vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCv5  vcm  vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCv6  vcm  vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCv7  vcm  vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCv8  vcm  vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
Cwvcm vcm  vss 100f
.ends vcmfilter

* ---- Configuration -----------------------------------------------------------------
* Both op-amps with their own misfit_bias, vcm network and readouts. Each loop is
* broken at its op-amp's output pin, and its probe stays transparent (0 V, 0 A)
* unless the control section excites it. The long NMOS from each inverting input
* to its output only sets the DC point.
.subckt config vref vins vbleed p1 p1_b p2 p2_b p1d p1d_b p2d p2d_b vdd vss
Xcmf   vref   vcm    vss vcmfilter
Xbias  vcm    ibias1 ibias2 itrim1 itrim2 vdd vss misfit_bias
Rin    vins   vin    1k noisy=0

* OA1
Xoa1   vcm    inn1   o1   ibias1 itrim1 vdd vss vss vss vss vss vdd vss misfit_opamp
Vz1    f1     o1     dc 0 ac 0
Iinj1  0      f1     dc 0 ac 0
Xb1    inn1   vbleed f1   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OA2
Xoa2   vcm    inn2   o2   ibias2 itrim2 vdd vss vss vss vss vss vdd vss misfit_opamp
Vz2    f2     o2     dc 0 ac 0
Iinj2  0      f2     dc 0 ac 0
Xb2    inn2   vbleed f2   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Network and loads, readouts with cal low
Xcore  {core}
Xadc   f2     p2     p2_b p1   p1_b vdd vss adcload
Xro1   f1     vss    vdd  vss  vdd  ro1 vdd vss misfit_readout
Xro2   f2     vss    vdd  vss  vdd  ro2 vdd vss misfit_readout
Cwtop  f2     vss    30f
Cwib1  ibias1 vss    10f
Cwib2  ibias2 vss    10f
Cwit1  itrim1 vss    10f
Cwit2  itrim2 vss    10f
.ends config
"""


def configurations(phase):
    return [(name, amp, outputs) for name, (where, amp, outputs) in CONFIGURATIONS.items() if where == phase]


def deck(phase, header, netlist, biquad_text, poly=False):
    """The deck of one phase: loop gain and .noise of both op-amps, and optionally the poly resistor."""
    ports, core = open_core(biquad_text)
    missing = [port for port in ports if port not in CORE_CONNECTIONS]
    if missing:
        raise NoiseError(f"no connection for the misfit_biquad port(s) {', '.join(missing)}")
    connections = " ".join(CORE_CONNECTIONS[port] for port in ports) + " core"

    # Loop gain, one op-amp at a time, because the two loops meet through vcm
    control = []
    for index, (name, amp, _) in enumerate(configurations(phase)):
        voltage, current = 2 * index + 1, 2 * index + 2
        control += [
            f"alter @v.xcfg.vz{amp}[acmag] = 1",
            "ac dec 20 1k 2g",
            f"alter @v.xcfg.vz{amp}[acmag] = 0",
            f"alter @i.xcfg.iinj{amp}[acmag] = 1",
            "ac dec 20 1k 2g",
            f"alter @i.xcfg.iinj{amp}[acmag] = 0",
            f"let tv = -ac{voltage}.v(xcfg.o{amp})/ac{voltage}.v(xcfg.f{amp})",
            f"let iz = ac{current}.i(v.xcfg.vz{amp})",
            "let ti = iz/(1 - iz)",
            "let t = (tv*ti - 1)/(tv + ti + 2)",
            "let mag = db(t)",
            "meas ac crossing when mag=0",
            f"let fstop = {SPAN:g}*crossing",
            f"set fstop_{name} = \"$&fstop\"",
            f"echo \"beta_gbw {name} = $&crossing\"",
            "",
        ]

    # Noise of each output, with every device's share (the trailing 1)
    for name, amp, outputs in configurations(phase):
        for kind, (plus, minus) in outputs.items():
            control += [
                f"noise v(xcfg.{plus},xcfg.{minus}) vnin dec {POINTS_PER_DECADE} {LOW_HZ:g} $fstop_{name} 1",
                f"write {name}_{kind}.raw",
                "setplot previous",
                f"write {name}_{kind}_density.raw frequency onoise_spectrum",
            ]

    resistor = ""
    if poly:
        resistor = f"""
* ---- Poly resistor -----------------------------------------------------------------
Xrpoly rpoly 0 0 {POLY}
Ipoly  0 rpoly dc 0 ac 1
"""
        control += [
            "",
            "ac lin 1 10k 10k",
            "let rpoly = mag(v(rpoly))",
            "echo \"rpoly_ohm = $&rpoly\"",
            "noise v(rpoly) ipoly dec 10 10k 100k",
            "let density = onoise_total/sqrt(90e3)",
            "echo \"rpoly_density = $&density\"",
        ]

    body = "\n".join(control)
    return f"""\
* noise_{phase}: sampled noise of both op-amps with the switches static in {phase}
.include {header}
.include {netlist}

* ---- misfit_biquad with its op-amps cut out -----------------------------------
* Typed from the parent schematic at run time, so that the capacitor arrays,
* switches and wire loads are exactly those of the filter.
.subckt core {" ".join(ports)}
{core}
.ends core

{FIXTURE.format(core=connections)}
* ---- Supplies ----------------------------------------------------------------------
Vdd  vdd    0 {{vdd}}
Vref vref   0 0.9
Vin  vins   0 0.9
Vbl  vbleed 0 {{vdd}}

* Input of every .noise, which no figure here reads
Vnin nin    0 dc 0 ac 1
Rnin nin    0 1k noisy=0

* ---- Configuration -----------------------------------------------------------------
*                       p1  p1b p2  p2b p1d     p2d     supply
xcfg  vref vins vbleed  {PHASES[phase]}  vdd 0 config
{resistor}
* KLU is left out, because .noise reads wrong with it. The operating point takes
* gmin steps as in the loop-gain bench.
.options noopiter gminfactor=2 itl2=15

.control
set num_threads=1
set filetype=ascii
{body}
.endc
.end
"""


SPICEINIT = """\
set ng_nomodcheck
set ngbehavior=hsa
set num_threads=1
"""


# ---- Unit capacitor ----------------------------------------------------------------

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
        raise NoiseError(f"the header's kit files give no {', '.join(sorted(missing))}")
    return figures["sw_cap_mim_ca"], figures["sw_cap_mim_dw"] * 1e6, figures["sw_mm_cmim"]


def unit_size(netlist_text):
    """(w, l) in um of misfit_biquad's capacitor units, which must all be alike."""
    body = re.search(r"(?ims)^\.subckt\s+misfit_biquad\b(.*?)^\.ends", netlist_text)
    if not body:
        raise NoiseError("the netlist holds no .subckt misfit_biquad")
    sizes = set(re.findall(r"(?im)^xc[a-z]\d+\s.*\bsky130_fd_pr__cap_mim_m3_1\s+w=([0-9.]+)\s+l=([0-9.]+)", body[1]))
    if len(sizes) != 1:
        raise NoiseError(f"misfit_biquad's capacitor units are not of one size: {sorted(sizes)}")
    w, l = sizes.pop()
    return float(w), float(l)


def unit_capacitor(header_text, netlist_text):
    """(capacitance in F, relative mismatch sigma) of one unit of misfit_biquad at the header's corner."""
    area, growth, mismatch = kit_capacitor(header_text)
    width, length = (size + growth for size in unit_size(netlist_text))
    return area * width * length, mismatch / math.sqrt(width * length)


# ---- Integration ---------------------------------------------------------------

def integrate(frequency, density, low=None, high=None):
    """Integral of density^2 (density in V/sqrt(Hz)) over frequency, in V^2.

    Each interval is taken as a power law between its end points, which is exact
    for a pole's skirt and close elsewhere on a logarithmic sweep.
    """
    frequency, power = np.asarray(frequency, float), np.asarray(density, float) ** 2
    if len(frequency) < 2 or len(frequency) != len(power):
        raise NoiseError("a noise density needs at least two points, one for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power))):
        raise NoiseError("a noise density holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("the frequencies of a noise density must be positive and rising")
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or high <= low:
        raise NoiseError(f"the limits {low:g} Hz to {high:g} Hz lie outside the density's {frequency[0]:g} Hz to {frequency[-1]:g} Hz")

    total = 0.0
    for f0, f1, s0, s1 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        start, stop = max(f0, low), min(f1, high)
        if stop <= start:
            continue
        if s0 <= 0 or s1 <= 0:
            total += (stop - start) * 0.5 * (s0 + s1)
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        level = s0 / f0 ** slope
        if abs(slope + 1) < 1e-9:
            total += level * math.log(stop / start)
        else:
            total += level * (stop ** (slope + 1) - start ** (slope + 1)) / (slope + 1)
    return total


# ---- Reading ngspice's output ----------------------------------------------------

def read_raw(path):
    """(names, rows) of an ASCII raw file written by ngspice."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such noise file")
    lines = path.read_text(errors="replace").split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise NoiseError(f"{path}: not an ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 2:
            raise NoiseError(f"{path}: garbled variable list")
        names.append(re.sub(r"^v\((.*)\)$", r"\1", words[1]))
    words = " ".join(lines[values:]).split()
    if points < 1 or len(words) != points * (count + 1):
        raise NoiseError(f"{path}: {len(words)} words for {points} points of {count} variables")
    try:
        rows = np.array([[float(word) for word in words[row * (count + 1) + 1:(row + 1) * (count + 1)]]
                         for row in range(points)])
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    return names, rows


def read_integrated(path):
    """{vector: value} of the integrated noise, one point."""
    names, rows = read_raw(path)
    if len(rows) != 1:
        raise NoiseError(f"{path}: {len(rows)} points, where the integrated noise has one")
    return dict(zip(names, rows[0]))


def read_density(path):
    """(frequency, onoise_spectrum) of a noise density file."""
    names, rows = read_raw(path)
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise NoiseError(f"{path}: no frequency or onoise_spectrum")
    return rows[:, names.index("frequency")], rows[:, names.index("onoise_spectrum")]


def device_totals(vectors):
    """Integrated output noise (Vrms) of each device, without the parts that ngspice also lists."""
    names = {name for name in vectors if name.startswith("onoise_total") and name != "onoise_total"}
    totals = {}
    for name in names:
        parents = {name.rsplit(separator, 1)[0] for separator in "._" if separator in name}
        if not parents & names:
            totals[name] = vectors[name]
    return totals


def excluded(name, amp):
    """Devices left out of an op-amp's sum.

    The other op-amp's noise belongs to its own configuration, the bleeds only set
    the test fixture's DC point, and the ADC's noise is its own. The plate switches'
    noise is all taken to be in the switched capacitors' kT/C.
    """
    return re.search(rf"xcfg\.(xoa{3 - amp}|xb\d|xadc|xcore\.x[rl][^.]*)\.", name) is not None


def sampled_variance(stem, amp):
    """Variance (V^2) at a .noise output, less the devices that do not count for op-amp amp.

    The whole density is integrated here, and checked against ngspice's own
    integral. The devices left out are taken from ngspice's integral of each.
    """
    vectors = read_integrated(f"{stem}.raw")
    frequency, density = read_density(f"{stem}_density.raw")
    whole = vectors.get("onoise_total", math.nan) ** 2
    if not whole > 0:
        raise NoiseError(f"{stem}.raw: no finite onoise_total")
    total = integrate(frequency, density)
    if abs(total - whole) > 0.02 * whole:
        raise NoiseError(f"{stem}: the density integrates to {total:.4g} V^2, and ngspice gives {whole:.4g} V^2")
    totals = device_totals(vectors)
    values = np.array(list(totals.values()))
    if not len(values) or not np.all(np.isfinite(values)):
        raise NoiseError(f"{stem}.raw: no device noise, or a value that is not finite")
    if abs(np.sum(values ** 2) - whole) > 0.02 * whole:
        raise NoiseError(f"{stem}.raw: the devices' noise does not add up to onoise_total")
    left_out = sum(value ** 2 for name, value in totals.items() if excluded(name, amp))
    if left_out >= total:
        raise NoiseError(f"{stem}: the devices left out hold all of the noise")
    return total - left_out


def figure(log, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    try:
        value = float(found[-1])
    except (IndexError, ValueError):
        raise NoiseError(f"ngspice printed no {name}") from None
    if not math.isfinite(value):
        raise NoiseError(f"ngspice printed {name} = {found[-1]}")
    return value


# ---- Simulation ------------------------------------------------------------------

def header_temperature(header):
    found = re.findall(r"(?im)^\.temp\s+(\S+)", Path(header).read_text(errors="replace"))
    if not found:
        raise NoiseError(f"{header}: no .temp line")
    return float(found[-1])


def phase_noise(workdir, header, netlist, root, temperature=None):
    """Sampled output variance (V^2) and beta GBW (Hz) of each configuration, from .noise.

    The transfers also carry "state", the variance of the integrating capacitor's
    voltage, and OA1's transfer "ground", that of vg1. "poly" holds the kit
    resistor's measured noise against 4kTR. Decks, logs and raw files go to a
    folder of their own under workdir.
    """
    folder = Path(workdir) / FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    biquad_text = (Path(root) / "ip" / "misfit_biquad.spice").read_text(errors="replace")
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    if temperature is None:
        temperature = header_temperature(header)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for stale in folder.glob("*.raw"):
        stale.unlink()

    # Both phases at once, one thread each
    runs = {}
    try:
        for phase in PHASES:
            path = folder / f"noise_{phase}.sp"
            path.write_text(deck(phase, header, netlist, biquad_text, poly=phase == "p1"))
            with open(folder / f"noise_{phase}.log", "w") as log:
                runs[phase] = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder,
                                               stdout=log, stderr=subprocess.STDOUT)
    except (OSError, NoiseError):
        for process in runs.values():
            process.kill()
            process.wait()
        raise
    codes = {phase: process.wait() for phase, process in runs.items()}
    logs = {}
    for phase, code in codes.items():
        logs[phase] = (folder / f"noise_{phase}.log").read_text(errors="replace")
        if code:
            raise NoiseError(f"ngspice exited with {code} on noise_{phase}.sp")
        problem = re.search(r"(?im)^.*(error|aborted|without convergence|not available).*$", logs[phase])
        if problem:
            raise NoiseError(f"noise_{phase}.log: {problem[0].strip()}")

    result = {}
    for name, (phase, amp, outputs) in CONFIGURATIONS.items():
        result[name] = {"beta_gbw": figure(logs[phase], f"beta_gbw {name}")}
        for kind in outputs:
            result[name][kind] = sampled_variance(folder / f"{name}_{kind}", amp)

    ohm = figure(logs["p1"], "rpoly_ohm")
    density = figure(logs["p1"], "rpoly_density")
    result["poly"] = {"ohm": ohm, "ratio": thermal_ratio(density, ohm, temperature)}
    return result


def thermal_ratio(density, ohm, temperature):
    """Noise power of a resistor over 4kTR, for its density in V/sqrt(Hz)."""
    return density ** 2 / (4 * BOLTZMANN * (temperature + 273.15) * ohm)


# ---- Referral to the output ------------------------------------------------------

def step(units, sources, length=IMPULSE_LENGTH):
    """vout as the ADC samples it, period by period, for errors added in each period.

    sources may hold "state1" (on D), "direct1" (on v1 while C samples it),
    "state2" (on B, from the next period's sample on) and "hold2" (on vout while
    the ADC and A sample it).
    """
    g, a, d, c, f, b = (units[name] for name in measure.GROUPS)
    quiet = np.zeros(length)
    state1, direct1, state2, hold2 = (np.asarray(sources.get(name, quiet), float)
                                      for name in ("state1", "direct1", "state2", "hold2"))
    x1 = x2 = 0.0
    output = np.empty(length)
    for n in range(length):
        sample = x2 + hold2[n]
        output[n] = sample
        x1 = x1 - a * sample / d + state1[n]
        v1 = x1 + direct1[n]
        x2 = (b * x2 + c * v1) / (b + f) + state2[n]
    return output


def impulse_responses(units, length=IMPULSE_LENGTH):
    impulse = np.zeros(length)
    impulse[0] = 1.0
    responses = {}
    for name in ("state1", "direct1", "state2", "hold2"):
        response = step(units, {name: impulse}, length)
        if np.max(np.abs(response[-length // 10:])) > 1e-9 * np.max(np.abs(response)):
            raise NoiseError(f"the impulse response from {name} has not died away in {length} periods")
        responses[name] = response
    return responses


def ktc_variances(units, temperature, unit_farad=UNIT_FARAD):
    """Variance (V^2) that the switched capacitors leave on D and on B each period.

    G, A, C and F each sample in one phase and dump in the other, and each switch
    opening leaves kT/C, so each leaves 2kTC of charge on its virtual ground. The
    transfer's share is counted in full here rather than taken from .noise, which
    leaves the plate switches out. The ADC's own sampling capacitor belongs to the
    next stage and is not counted.
    """
    kt = BOLTZMANN * (temperature + 273.15)
    g, a, d, c, f, b = (units[name] for name in measure.GROUPS)
    return (2 * kt * (g + a) / (d * d * unit_farad),
            2 * kt * (c + f) / ((b + f) ** 2 * unit_farad))


def transfer_parts(variances):
    """(state, ground, covariance) in V^2 of one transfer's configuration.

    state is held on the integrating capacitor and ground rides on the virtual
    ground, and the output's variance is their sum with twice the covariance. A
    transfer without "state" is taken whole as the error on its integrator, which
    overstates it, and one without "ground" has none.
    """
    state = variances.get("state", variances["variance"])
    if "state" not in variances or "ground" not in variances:
        return state, 0.0, 0.0
    ground = variances["ground"]
    covariance = (variances["variance"] - state - ground) / 2
    if abs(covariance) > 1.02 * math.sqrt(state * ground):
        raise NoiseError("the variances of a transfer are not consistent: its two parts correlate beyond 1")
    return state, ground, covariance


def output_noise(units, variances, temperature=27.0, unit_farad=UNIT_FARAD):
    """Output variance (V^2) of each contribution and their total.

    variances is phase_noise's result. No capacitor samples OA1 while it holds, and
    OA2's hold lands on the ADC's sample and on A's.
    """
    h = impulse_responses(units)
    power = {name: float(np.sum(response ** 2)) for name, response in h.items()}

    state, ground, covariance = transfer_parts(variances["oa1_transfer"])
    oa1 = (state * power["state1"] + ground * power["direct1"]
           + 2 * covariance * float(np.sum(h["state1"] * h["direct1"])))

    ktc1, ktc2 = ktc_variances(units, temperature, unit_farad)
    result = {
        "oa1_transfer": oa1,
        "oa1_hold": 0.0,
        "oa2_transfer": transfer_parts(variances["oa2_transfer"])[0] * power["state2"],
        "oa2_hold": variances["oa2_hold"]["variance"] * power["hold2"],
        "ktc": ktc1 * power["state1"] + ktc2 * power["state2"],
    }
    result["total"] = sum(result.values())
    return result


# ---- Bench -----------------------------------------------------------------------

def environment_temperature():
    text = os.environ.get("SIGNOFF_TEMP", "")
    try:
        value = float(text)
    except ValueError:
        raise NoiseError(f"SIGNOFF_TEMP is {text!r}, not a temperature") from None
    if not math.isfinite(value):
        raise NoiseError(f"SIGNOFF_TEMP is {text!r}, not a temperature")
    return value


def bench():
    root = Path.cwd()
    try:
        workdir, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        raise NoiseError(f"{error.args[0]} is not set") from None
    temperature = environment_temperature()
    biquad_text = (root / "ip" / "misfit_biquad.spice").read_text(errors="replace")
    units = measure.capacitor_units(biquad_text)
    unit_farad, _ = unit_capacitor(Path(header).read_text(errors="replace"), biquad_text)
    variances = phase_noise(workdir, header, netlist, root, temperature)
    output = output_noise(units, variances, temperature, unit_farad)

    print(f"out_noise_uvrms = {math.sqrt(output['total']) * 1e6:.3f}")
    print(f"unit_ff = {unit_farad * 1e15:.2f}")
    for name in ("oa1_transfer", "oa2_transfer", "oa2_hold", "ktc"):
        print(f"{name}_uvrms = {math.sqrt(output[name]) * 1e6:.3f}")
    for name in CONFIGURATIONS:
        print(f"{name}_sampled_uvrms = {math.sqrt(variances[name]['variance']) * 1e6:.3f}")
        for kind in ("state", "adc"):
            if kind in variances[name]:
                print(f"{name}_{kind}_uvrms = {math.sqrt(variances[name][kind]) * 1e6:.3f}")
        print(f"{name}_beta_gbw_mhz = {variances[name]['beta_gbw'] / 1e6:.3f}")
    ratio = variances["poly"]["ratio"]
    print(f"poly_ohm = {variances['poly']['ohm']:.1f}")
    print(f"poly_noise_ratio = {ratio:.4f}")
    if not 0.8 < ratio < 1.25:
        print(f"Note: res_high_po gives {ratio:.3f} times 4kTR, so the bias resistors' noise is not modelled as thermal noise")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m misfit.noise",
                                     description="Output noise estimate from .noise and kT/C, run under signoff.")
    parser.parse_args(argv)
    return measure.reported(bench, NoiseError, measure.MeasureError)


if __name__ == "__main__":
    sys.exit(main())
