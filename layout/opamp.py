# ------------------------------------------------------------------------------
# opamp.py    Layout of misfit_opamp with its trim DAC
# ------------------------------------------------------------------------------
import dataclasses
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spice                                                   # noqa: E402
from blocks import Block, Chain, Macro, Row, chain, pattern    # noqa: E402
from devices import mim                                        # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@dataclasses.dataclass
class Instance:
    """A subcircuit or MIM of the netlist, placed over rows rows."""

    name: str
    rows: int = 1


# ---- Floorplan of the trim DAC, bottom row first -----------------------------
# Each current source is a chain of W = 2 um fingers sharing vss, ten to a row with
# a dummy at both ends. Bits 4 and 2 are split over two rows each.
DAC_ROWS = [
    ("reference", [chain("Xrefh1", "Xrefh0", "Xref", "Xsink1", "Xsink0", dummies=True)]),
    ("half",      [chain("Xsinkh0", "Xsinkh1", ("Xsink4", 8), dummies=True)]),
    ("msb",       [chain(("Xsink4", 8), ("Xsink2", 2), dummies=True)]),
    ("bit3",      [chain(("Xsink3", 8), ("Xsink2", 2), dummies=True)]),
    ("switches",  [chain("Xr4", "Xl4", "Xl3", "Xr3", "Xr2", "Xl2", "Xl1", "Xr1", "Xr0", "Xl0", "Xlh", "Xrh"),
                   chain("Xn4", "Xn3", "Xn2", "Xn1", "Xn0", "Xnc"),
                   chain("Xp4", "Xp3", "Xp2", "Xp1", "Xp0", "Xpc")]),
]
DAC_SPARE = {"n": "switches", "p": "switches"}

# ---- Floorplan of the op-amp, bottom row first -------------------------------
# The input pair is common-centroid over two rows (ABBA over BAAB) and the mirror
# load is ABBA, both in units of two fingers around a shared drain. The bias
# mirror and tail use 8 um fingers, and the second-stage sink has 48 fingers over
# two rows. The DAC and the Miller capacitor stand beside the pair and cascode
# rows, under the load row. Xz and its replica Xr3 share one deep n-well at the
# left end of the top row, well away from the p-channel devices of the DAC. Xr1
# stands beside X6, whose current density it copies.
OPAMP_ROWS = [
    ("sink_a",  [chain(("X7", 24), dummies=True)]),
    ("sink_b",  [chain(("X7", 24), dummies=True)]),
    ("mirror",  [pattern("TTTTBTTTT", T="Xtail", B="Xbias"), chain("Xcs"), chain("Xrs", finger=5)]),
    ("pair_a",  [pattern("ABBA", A="X1", B="X2"), Instance("Xdac", 3), Instance("Xcc", 3)]),
    ("pair_b",  [pattern("BAAB", A="X1", B="X2")]),
    ("cascode", [chain("Xc1", finger=5), chain("Xc2", finger=5), chain("Xca")]),
    ("load",    [chain("Xz", "Xr3", ring="vdd"), pattern("ABBA", A="X3", B="X4"), chain("X6", finger=7),
                 chain("Xr1"), chain("Xcp", "Xrg", finger=6), chain("Xcm", finger=6)]),
]
OPAMP_SPARE = {"n": "cascode", "p": "load"}


def fitted(plan, subckt, spare):
    """The floorplan with devices that the netlist lacks left out and new ones added
    to the spare rows, so that a changed netlist still draws."""
    names = {element.name for element in subckt.elements}
    kinds = {element.name: "p" if "pfet" in element.model.lower() else "n"
             for element in subckt.elements if "fet" in element.model.lower()}
    placed, rows = set(), []
    for name, items in plan:
        kept = []
        for item in items:
            if isinstance(item, Chain):
                devices = [part[0] if isinstance(part, tuple) else part for part in item.parts]
                parts = tuple(part for part, device in zip(item.parts, devices) if device in names)
                for device in sorted(set(devices) - names):
                    print(f"note: row {name} leaves out {device}, which {subckt.name} lacks")
                placed.update(device for device in devices if device in names)
                if parts:
                    kept.append(dataclasses.replace(item, parts=parts))
            elif item.name in names:
                placed.add(item.name)
                kept.append(item)
            else:
                print(f"note: row {name} leaves out {item.name}, which {subckt.name} lacks")
        rows.append(Row(name, kept))
    for device in sorted(set(kinds) - placed):
        row = next(row for row in rows if row.name == spare[kinds[device]])
        print(f"note: {device} is new in {subckt.name}; it goes at the end of row {row.name}")
        row.items.append(chain(device))
    return rows


def macros(rows, subckt, layout, dac):
    """Replace the names of the DAC and the MIM in the rows with their parts."""
    for row in rows:
        for at, item in enumerate(row.items):
            if isinstance(item, Chain):
                continue
            element = subckt.element(item.name)
            model = element.model.lower()
            if model == "misfit_trimdac":
                part = dac.build(layout)
                rename = dict(zip(dac.subckt.ports, element.nodes))
                for pin in part.pins:
                    pin.net = rename[pin.net]
            elif model.endswith("cap_mim_m3_1"):
                width = round(float(element.params["w"]) * 1000)
                height = round(float(element.params["l"]) * 1000)
                part = mim(width, height, element.nodes[0], element.nodes[1])
            else:
                raise ValueError(f"{item.name} ({element.model}) has no generator")
            row.items[at] = Macro(part, item.rows)


def build(folder):
    opamp = spice.read(os.path.join(ROOT, "ip", "misfit_opamp.spice"))["misfit_opamp"]
    trimdac = spice.read(os.path.join(ROOT, "ip", "misfit_trimdac.spice"))["misfit_trimdac"]
    os.makedirs(folder, exist_ok=True)

    # Trim DAC alone
    layout = db.Layout()
    layout.dbu = 0.001
    Block("misfit_trimdac", trimdac, fitted(DAC_ROWS, trimdac, DAC_SPARE), ports_below=True).build(layout)
    layout.write(os.path.join(folder, "misfit_trimdac.gds"))

    # Op-amp with the DAC as a subcell
    layout = db.Layout()
    layout.dbu = 0.001
    dac = Block("misfit_trimdac", trimdac, fitted(DAC_ROWS, trimdac, DAC_SPARE), ports_below=True)
    rows = fitted(OPAMP_ROWS, opamp, OPAMP_SPARE)
    macros(rows, opamp, layout, dac)
    top = Block("misfit_opamp", opamp, rows).build(layout)
    path = os.path.join(folder, "misfit_opamp.gds")
    layout.write(path)
    box = top.box
    print(f"wrote {path}: {box.width() / 1000:.2f} um x {box.height() / 1000:.2f} um = {box.area() / 1e6:.0f} um2")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout"))
