# ------------------------------------------------------------------------------
# fold.py    Parallel fingers of an extracted netlist folded
# ------------------------------------------------------------------------------
"""Fingers are folded by total w and nf, never by m: copies made with m share one
mismatch draw, while the kit's mismatch term goes as 1/sqrt(l*w*mult). ngspice
bins a device with nf on its finger width, so a folded device keeps its bin.

    python3 -m misfit.fold build/extracted/misfit_opamp.spice build/extracted/misfit_opamp.folded.spice
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)
OTHER = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]", re.IGNORECASE)
SIZES = ("w", "l", "nf", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class FoldError(Exception):
    pass


def number(text, where):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    if not found:
        raise FoldError(f"{where}: '{text}' is not a number")
    return float(found.group(1)) * SCALE.get(found.group(2), 1)


def cards(text):
    """Lines with continuations joined, as (line number, words)."""
    joined = []
    for index, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("+"):
            if not joined:
                raise FoldError(f"line {index}: continuation with nothing to continue")
            joined[-1][1].extend(([words[0][1:]] if words[0][1:] else []) + words[1:])
        else:
            joined.append((index, words))
    return joined


# ---- Fingers -------------------------------------------------------------------
def finger(index, words):
    """(name, drain, gate, source, body, model, sizes) of one MOS card."""
    where = f"line {index} ({words[0]})"
    nodes = [word for word in words[1:] if "=" not in word]
    values = [word for word in words[1:] if "=" in word]
    if len(nodes) != 5 or not MOS.fullmatch(nodes[4]):
        raise FoldError(f"{where}: a MOS needs drain, gate, source, body and model")
    sizes = {}
    for word in values:
        key, _, value = word.lower().partition("=")
        if key not in SIZES:
            raise FoldError(f"{where}: parameter {key} is not folded")
        sizes[key] = number(value, where)
    missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in sizes]
    if missing:
        raise FoldError(f"{where}: no {', '.join(missing)}")
    sizes.setdefault("nf", 1)
    return words[0], *nodes[:4], nodes[4], sizes


def fold(devices):
    """Folded devices and the count of dropped dummies from a list of fingers.

    A finger whose drain and source are swapped against the first one adds its
    drain junction to the source side. A device with drain, gate and source on
    one net is dropped, as LVS drops it."""
    groups, dropped = {}, 0
    for name, drain, gate, source, body, model, sizes in devices:
        if drain == gate == source:
            dropped += 1
            continue
        key = (model.lower(), gate, frozenset((drain, source)), body, round(sizes["l"], 9))
        if key not in groups:
            groups[key] = [name, drain, gate, source, body, model, dict(sizes)]
            continue
        kept = groups[key][6]
        swapped = drain != groups[key][1]
        for one, other in (("ad", "as"), ("pd", "ps")):
            kept[one] += sizes[other if swapped else one]
            kept[other] += sizes[one if swapped else other]
        kept["w"] += sizes["w"]
        kept["nf"] += sizes["nf"]
    return list(groups.values()), dropped


def card(name, drain, gate, source, body, model, sizes):
    values = " ".join(f"{key}={sizes[key]:.6g}" for key in ("w", "l", "nf", "ad", "as", "pd", "ps"))
    return f"{name} {drain} {gate} {source} {body} {model} {values}"


# ---- Netlist -------------------------------------------------------------------
def convert(text):
    """The folded netlist and a one-line summary."""
    out, inside, fingers, found, counts = [], None, [], 0, [0, 0, 0, 0]
    for index, words in cards(text):
        first = words[0].lower()
        if first.startswith("*"):
            out.append(" ".join(words))
        elif first == ".subckt":
            if inside or len(words) < 2:
                raise FoldError(f"line {index}: .subckt inside a subcircuit or without a name")
            inside, fingers, found = words[1], [], found + 1
            out.append("* parallel fingers folded by misfit.fold")
            out.append(" ".join(words))
        elif first == ".ends":
            if not inside:
                raise FoldError(f"line {index}: .ends outside a subcircuit")
            folded, dropped = fold(fingers)
            out.extend(card(*device[:6], device[6]) for device in folded)
            counts[0] += len(fingers)
            counts[1] += len(folded)
            counts[2] += dropped
            out.append(" ".join(words))
            inside = None
        elif inside is None:
            raise FoldError(f"line {index}: '{words[0]}' outside a subcircuit")
        elif first[0] == "x" and any(MOS.fullmatch(word) for word in words[1:]):
            fingers.append(finger(index, words))
        elif first[0] == "x" and any(OTHER.fullmatch(word) for word in words[1:]):
            out.append(" ".join(words))
        elif first[0] == "c":
            if len(words) != 4:
                raise FoldError(f"line {index}: a capacitor needs two nodes and a value")
            number(words[3], f"line {index} ({words[0]})")
            out.append(" ".join(words))
            counts[3] += 1
        else:
            raise FoldError(f"line {index}: element {words[0]} is not a MOS, MIM or capacitor")
    if inside:
        raise FoldError(f"subcircuit {inside} has no .ends")
    if not found:
        raise FoldError("no subcircuit in the netlist")
    summary = f"{counts[0]} fingers folded into {counts[1]} devices, {counts[2]} shorted dummies dropped, {counts[3]} capacitors kept"
    return "\n".join(out) + "\n", summary


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m misfit.fold EXTRACTED.spice FOLDED.spice", file=sys.stderr)
        return 2
    try:
        text, summary = convert(Path(argv[0]).read_text())
    except (OSError, FoldError) as error:
        print(f"fold: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(text)
    print(f"wrote {argv[1]}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
