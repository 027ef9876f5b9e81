# ------------------------------------------------------------------------------
# opamp.py    Layout of misfit_opamp and its trim DAC
# ------------------------------------------------------------------------------
import collections
import itertools
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ---- Layers ------------------------------------------------------------------
LAYERS = {"dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
          "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
          "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
          "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44)}

# ---- Rules and pitches, nm ---------------------------------------------------
GRID, CUT, LICON_PITCH, MCON_PITCH = 5, 170, 340, 360
SD           = 290     # source or drain between gates, licon plus 60 to each gate
BREAK        = 270     # diffusion to diffusion
GATE_GAP     = 210     # poly spacing between bars of different gates
BAR_MIN      = 330     # a bar holds one licon with 80 to each end
TAP_WIDTH, TAP_GAP = 410, 300
TAP_ABOVE    = 340     # diffusion to the tap above it, beyond poly.6
STRIPE       = 260     # met1 over a column of contacts, wide enough for via1
END_CUT, LI_END, M1_END = 60, 100, 60
M1_LENGTH    = 400     # shortest met1 stripe, for the area rule
IMPLANT, LVT_MARGIN, WELL_MARGIN, WELL_BELOW = 125, 180, 200, 700
VIAS         = {"via1": 150, "via2": 200, "via3": 200}

# Gate bar below the diffusion (y = 0). Its licon sits 250 below the diffusion
# because licon.14 wants 190 and npc.4 keeps npc 90 from the gate.
BAR, BAR_CUT, BAR_LI, BAR_NPC = (-500, -170), (-420, -250), (-450, -220), (-520, -150)

RING_INSIDE  = 1200    # n-well inside the deep n-well edge, beyond nwell.6's 1.03 um
RING_OUTSIDE = 500     # n-well outside that edge, beyond Magic's 0.4 um
HOLE_MARGIN  = 200     # implants to the ring, as a p-tap keeps 0.13 um from n-well
HOLE_GAP     = 1000    # n-well between two p-wells
MIM_SIDE     = 1500    # met3 kept this far from capm, beyond Magic's 1.34 um
MIM_BOTTOM, MIM_PLATE, MIM_STRAP, MIM_INSET = 3000, 300, 3000, 400

GAP          = 600     # between parts side by side
TRACK, TRACK_PITCH, SPINE, SPINE_END = 300, 500, 400, 200
TRACK_END    = 300     # met2 beyond the outer via
CHANNEL_EDGE = 400     # row extent to the centre of the nearest track
STUB_OVER, STUB_SPACE = 160, 140
CLOSED       = {"nwell": 700, "nsdm": 250, "psdm": 250, "lvtn": 250}


# ---- Shapes and pins ---------------------------------------------------------
Pin = collections.namedtuple("Pin", "net x y up")
Finger = collections.namedtuple("Finger", "device left gate right width length")


def snap(value):
    return value // GRID * GRID


class Part:
    def __init__(self):
        self.shapes, self.pins, self.box, self.cell = [], [], db.Box(), None

    def add(self, layer, *edges):
        box = db.Box(*edges)
        self.shapes.append((layer, box))
        self.box += box

    def via(self, layer, x, y):
        half = VIAS[layer] // 2
        self.add(layer, x - half, y - half, x + half, y + half)

    def emit(self, cell):
        for layer, box in self.shapes:
            cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(LAYERS[layer][0], 5)).insert(db.Text(text, db.Trans(x, y)))


def cuts(start, stop, size, pitch, margin):
    count = (stop - start - 2 * margin - size) // pitch + 1
    first = start + snap((stop - start - (count - 1) * pitch - size) // 2)
    return [first + index * pitch for index in range(count)]


def column(part, x, bottom, top):
    half = CUT // 2
    licons = cuts(bottom, top, CUT, LICON_PITCH, END_CUT)
    for y in licons:
        part.add("licon", x - half, y, x + half, y + CUT)
    span = (licons[0], licons[-1] + CUT)
    part.add("li", x - half, span[0] - LI_END, x + half, span[1] + LI_END)
    mcons = cuts(*span, CUT, MCON_PITCH, 0)
    for y in mcons:
        part.add("mcon", x - half, y, x + half, y + CUT)
    low, high = mcons[0] - M1_END, max(mcons[-1] + CUT + M1_END, mcons[0] - M1_END + M1_LENGTH)
    part.add("met1", x - STRIPE // 2, low, x + STRIPE // 2, high)
    return low, high


# ---- MOS with fingers --------------------------------------------------------
# Fingers along x in a tap ring that is open below. Each gate bar has a met1 pin going
# down and each source, drain and tap column one going up. A dummy has every net on
# the body, and the end dummies are tied to the ring below the diffusion.
def mos(fingers, kind, body):
    part, width, dummies = Part(), fingers[0].width, not fingers[0].device

    # Runs of one gate net, each bar grown to hold its licon
    bars, owner, start = [], [], 0
    for _, run in itertools.groupby(fingers, lambda finger: finger.gate):
        count = len(list(run))
        span = sum(finger.length for finger in fingers[start:start + count]) + (count - 1) * SD
        bars.append((start, start + count, snap((max(0, BAR_MIN - span) + 1) // 2 + GRID - 1)))
        owner += [bars[-1]] * count
        start += count

    # Gaps between gates, with two contact columns where the diffusion breaks
    broken = [False] + [one.right != two.left for one, two in zip(fingers, fingers[1:])] + [False]
    gaps = [SD]
    for index in range(1, len(fingers)):
        gap = 2 * SD + BREAK if broken[index] else SD
        if owner[index - 1] != owner[index]:
            gap = max(gap, GATE_GAP + owner[index - 1][2] + owner[index][2])
        gaps.append(gap)
    gaps.append(SD)
    edges = [0, *itertools.accumulate(gap + finger.length for gap, finger in zip(gaps, fingers))]
    gates = [edge + gap for edge, gap in zip(edges, gaps)]
    length = edges[-1] + SD

    # Diffusion pieces and contact columns
    start, columns = 0, []
    for index in range(len(fingers) + 1):
        if broken[index]:
            part.add("diff", start, 0, edges[index] + SD, width)
            start = gates[index] - SD
            columns += [(edges[index] + SD // 2, fingers[index - 1].right, False), (start + SD // 2, fingers[index].left, False)]
        else:
            net = fingers[index - 1].right if index else fingers[0].left
            columns.append((edges[index] + gaps[index] // 2, net, dummies and index in (0, len(fingers))))
    part.add("diff", start, 0, length, width)
    for centre, net, local in columns:
        centre = snap(centre)
        low, high = column(part, centre, 0, width)
        if local:
            part.add("met1", centre - STRIPE // 2, BAR_LI[0], centre + STRIPE // 2, low)
        else:
            part.pins.append(Pin(net, centre, high, True))
    for finger, gate in zip(fingers, gates):
        part.add("poly", gate, BAR[1], gate + finger.length, width + 130)

    # Gate bars, a bar of dummies joined to the ring beside it
    licons = []
    for first, last, grow in bars:
        x0, x1 = gates[first] - grow, gates[last - 1] + fingers[last - 1].length + grow
        part.add("poly", x0, BAR[0], x1, BAR[1])
        part.add("li", x0, BAR_LI[0], x1, BAR_LI[1])
        for cx in cuts(x0, x1, CUT, LICON_PITCH, 80):
            part.add("licon", cx, BAR_CUT[0], cx + CUT, BAR_CUT[1])
            licons.append(cx)
        for cx in cuts(x0, x1, CUT, MCON_PITCH, M1_END):
            part.add("mcon", cx, BAR_CUT[0], cx + CUT, BAR_CUT[1])
        if any(finger.device for finger in fingers[first:last]):
            part.add("met1", x0, BAR_LI[0], x1, BAR_LI[1])
            part.pins.append(Pin(fingers[first].gate, snap((x0 + x1) // 2), BAR_LI[0], False))
        else:
            ring = -TAP_GAP - TAP_WIDTH // 2 if first == 0 else length + TAP_GAP + TAP_WIDTH // 2
            part.add("met1", min(x0, ring), BAR_LI[0], max(x1, ring), BAR_LI[1])
    part.add("npc", min(licons) - 100, BAR_NPC[0], max(licons) + CUT + 100, BAR_NPC[1])

    # Tap ring
    ring = width + TAP_ABOVE + TAP_WIDTH
    left, right = -TAP_GAP - TAP_WIDTH, length + TAP_GAP
    for tx in (left, right):
        part.add("tap", tx, 0, tx + TAP_WIDTH, ring)
        centre = snap(tx + TAP_WIDTH // 2)
        low, high = column(part, centre, 0, ring)
        part.pins.append(Pin(body, centre, high, True))
        if dummies:
            part.add("met1", centre - STRIPE // 2, BAR_LI[0], centre + STRIPE // 2, low)
    part.add("tap", left, width + TAP_ABOVE, right + TAP_WIDTH, ring)
    for cx in cuts(left + TAP_WIDTH, right, CUT, LICON_PITCH, 60):
        part.add("licon", cx, width + TAP_ABOVE + 120, cx + CUT, width + TAP_ABOVE + 120 + CUT)
    part.add("li", left + TAP_WIDTH // 2 - 85, width + TAP_ABOVE + 60, right + TAP_WIDTH // 2 + 85, ring - 60)

    # Implants, threshold and well
    middle, above = TAP_GAP // 2, width + TAP_ABOVE // 2
    own, other = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    part.add(own, -middle, -IMPLANT, length + middle, above)
    part.add(other, left - IMPLANT, -IMPLANT, -middle, ring + IMPLANT)
    part.add(other, length + middle, -IMPLANT, right + TAP_WIDTH + IMPLANT, ring + IMPLANT)
    part.add(other, left - IMPLANT, above, right + TAP_WIDTH + IMPLANT, ring + IMPLANT)
    part.add("lvtn", -LVT_MARGIN, -LVT_MARGIN, length + LVT_MARGIN, width + LVT_MARGIN)
    if kind == "p":
        outer = TAP_GAP + TAP_WIDTH + WELL_MARGIN
        part.add("nwell", -outer, -WELL_BELOW, length + outer, ring + WELL_MARGIN)
    return part


# ---- Isolated p-wells --------------------------------------------------------
# N-channel parts side by side over one deep n-well, each in a p-well of its own
def island(parts, supply):
    result, holes, x = Part(), [], 0
    ring = RING_INSIDE + RING_OUTSIDE
    bottom = -WELL_BELOW + ring
    lift = bottom + HOLE_MARGIN - min(part.box.bottom for part in parts)
    top = max(part.box.top for part in parts) + lift + HOLE_MARGIN
    for part in parts:
        dx = x + HOLE_MARGIN - part.box.left
        for layer, box in part.shapes:
            result.add(layer, box.moved(dx, lift))
        result.pins += [Pin(pin.net, pin.x + dx, pin.y + lift, pin.up) for pin in part.pins]
        holes.append(db.Box(x, bottom, x + part.box.width() + 2 * HOLE_MARGIN, top))
        x = holes[-1].right + HOLE_GAP

    # N-well ring around and between the p-wells, tapped on its left and right
    inner = holes[0] + holes[-1]
    outer = inner.enlarged(ring, ring)
    result.add("dnwell", inner.enlarged(RING_INSIDE, RING_INSIDE))
    well = db.Region(outer) - db.Region([db.Polygon(hole) for hole in holes])
    for polygon in well.decompose_trapezoids_to_region().each():
        result.add("nwell", polygon.bbox())
    half = TAP_WIDTH // 2
    for side in (outer.left, inner.right):
        centre = snap(side + ring // 2)
        result.add("tap", centre - half, inner.bottom, centre + half, inner.top)
        result.add("nsdm", centre - half - IMPLANT, inner.bottom - IMPLANT, centre + half + IMPLANT, inner.top + IMPLANT)
        result.pins.append(Pin(supply, centre, column(result, centre, inner.bottom, inner.top)[1], True))
    return result


# ---- MIM capacitor -----------------------------------------------------------
# The caller joins the met3 bottom plate, and the top plate comes down to a met1 pin
def mim(width, height, top_net):
    part = Part()
    x0, y0, x1, y1 = MIM_SIDE, MIM_BOTTOM, MIM_SIDE + width, MIM_BOTTOM + height
    part.add("capm", x0, y0, x1, y1)
    part.add("met3", x0 - MIM_PLATE, y0 - MIM_PLATE, x1 + MIM_PLATE, y1 + MIM_PLATE)

    # Tie the top plate by met4 straps, not a full sheet, because Magic counts met4
    # over the bottom plate as wiring capacitance between the plates.
    side = VIAS["via3"]
    bar = (y0 + MIM_INSET - 100, y0 + MIM_INSET + side + 100)
    columns = cuts(x0, x1, side, MIM_STRAP, MIM_INSET)
    for vx in columns:
        for vy in cuts(y0, y1, side, 1000, MIM_INSET):
            part.add("via3", vx, vy, vx + side, vy + side)
        part.add("met4", vx - 100, bar[0], vx + side + 100, y1 - MIM_INSET + 100)
    part.add("met4", columns[0] - 100, bar[0], columns[-1] + side + 100, bar[1])

    # Top plate down to met1 under the first strap
    x = columns[0] + side // 2
    for layer, low, high, half in (("met1", 0, 650, STRIPE // 2), ("met2", 300, 1200, 150),
                                   ("met3", 700, 1500, 300), ("met4", 1100, bar[1], 300)):
        part.add(layer, x - half, low, x + half, high)
    for cut, level in (("via1", 475), ("via2", 950), ("via3", 1300)):
        part.via(cut, x, level)
    part.pins.append(Pin(top_net, x, 0, False))
    part.box = db.Box(0, 0, x1 + MIM_SIDE, y1 + MIM_SIDE)
    return part


# ---- Netlist -----------------------------------------------------------------
class Netlist:
    """Ports, MOS devices {name: (d, g, s, b, kind, finger w, l, nf)} and MIM capacitors
    {name: (top, bottom, w, l)} of one subcircuit, sizes in nm."""

    def __init__(self, name):
        text = re.sub(r"\n\+", " ", open(os.path.join(ROOT, "ip", f"{name}.spice")).read())
        ports, body = re.search(rf"^\.subckt {name} ([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I).groups()
        self.name, self.ports, self.devices, self.capacitors = name, ports.split("$")[0].split(), {}, {}
        self.placed = collections.Counter()
        for line in body.splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            values = {key: round(float(value) * 1000) for key, value in (word.lower().split("=") for word in words[1:] if "=" in word)}
            if "cap_mim" in line:
                self.capacitors[words[0]] = (*nodes[:2], values["w"], values["l"])
            elif "fet" in line:
                fingers = values.get("nf", 1000) // 1000
                if values["w"] % (fingers * GRID):
                    raise ValueError(f"{words[0]}: its finger width of {values['w'] / fingers / 1000:.4f} um is off the {GRID} nm grid")
                self.devices[words[0]] = (*nodes[:4], "p" if "pfet" in nodes[4] else "n", values["w"] // fingers, values["l"], fingers)

    def chain(self, *groups, dummies=True):
        # Each finger turned to share a net with the one before, the first for the fewest breaks
        names = [name for group in groups for name in ([group[0]] * group[1] if isinstance(group, tuple) else [group])]
        self.placed.update(names)
        fingers = min((self.orient(names, start) for start in (2, 0)), key=lambda found: sum(a.right != b.left for a, b in zip(found, found[1:])))
        body, kind = self.devices[names[0]][3:5]
        if dummies:
            dummy = {"device": "", "left": body, "gate": body, "right": body}
            fingers = [fingers[0]._replace(**dummy), *fingers, fingers[-1]._replace(**dummy)]
        return mos(fingers, kind, body)

    def orient(self, names, start):
        found = []
        for index, name in enumerate(names):
            d, g, s, _, _, width, length, _ = self.devices[name]
            after = self.devices[names[index + 1]][:3] if index + 1 < len(names) else ()
            if found and found[-1].right in (d, s):
                left = found[-1].right
            else:
                left = (d, g, s)[start] if not found else d if s in after else s
            found.append(Finger(name, left, g, s if left == d else d, width, length))
        return found


def beside(*parts, x):
    for part in parts:
        yield part, x
        x += part.box.width() + GAP


# ---- Rows, channels and spines -----------------------------------------------
class Stack:
    """Rows of parts, bottom first, each with a channel of met2 tracks above. A slot holds
    the nets that share its height (tail+g, or - for none), and a pin goes to its net's
    track in the channel that it faces."""

    def __init__(self, netlist, spines, marks, below):
        self.netlist, self.spines, self.marks = netlist, spines, marks
        self.rows, self.channels = [], [[slot.split("+") for slot in below.split()]]

    def row(self, *items, above, flip=False):
        # An item (part, left, rows) is a macro that spans rows and is never mirrored
        self.rows.append([(part, left - part.box.left, span[0] if span else 1, flip and not span)
                          for part, left, *span in items])
        self.channels.append([slot.split("+") for slot in above.split()])

    def build(self, layout):
        for name, device in self.netlist.devices.items():
            if self.netlist.placed[name] != device[-1]:
                raise ValueError(f"{self.netlist.name}: {name} has nf = {device[-1]} and {self.netlist.placed[name]} drawn fingers")
        cell = layout.create_cell(self.netlist.name)

        # Heights, a macro's top the floor of the channel above it
        centres, self.bases, y, floor = [], [], 0, collections.Counter()
        for index, channel in enumerate(self.channels):
            y = max(y, floor[index])
            centres.append([y + CHANNEL_EDGE + slot * TRACK_PITCH for slot in range(len(channel))])
            y += 2 * CHANNEL_EDGE + (len(channel) - 1) * TRACK_PITCH
            if index == len(self.rows):
                break
            boxes = [(part.box.transformed(db.Trans(0, mirrored, 0, 0)), span) for part, _, span, mirrored in self.rows[index]]
            self.bases.append(y - min(box.bottom for box, _ in boxes))
            y = self.bases[-1] + max(box.top for box, span in boxes if span == 1)
            for box, span in boxes:
                if span > 1:
                    floor[index + span] = max(floor[index + span], self.bases[-1] + box.top)

        # Parts with merged implants, and their pins
        pins, shapes = [], collections.defaultdict(db.Region)
        for index, items in enumerate(self.rows):
            for part, x, span, mirrored in items:
                trans = db.Trans(0, mirrored, x, self.bases[index])
                for pin in part.pins:
                    point, up = trans * db.Point(pin.x, pin.y), pin.up != mirrored
                    pins.append((index + span if up else index, pin.net, point.x, point.y, up))
                if part.cell:
                    cell.insert(db.CellInstArray(part.cell.cell_index(), trans))
                    continue
                for layer, box in part.shapes:
                    shapes[layer].insert(box.transformed(trans))
        for layer, region in shapes.items():
            if layer in CLOSED:
                region = region.sized(CLOSED[layer]).sized(-CLOSED[layer])
            cell.shapes(layout.layer(*LAYERS[layer])).insert(region)
        nets = [pin[1] for pin in pins]
        pins = [pin for pin in pins if nets.count(pin[1]) > 1 or pin[1] in self.netlist.ports]

        # Tracks over the pins, spines and marks of a net in a channel
        ends = [(channel, net, x) for channel, net, x, _, _ in pins]
        ends += [(channel, net, x) for net, x, first, last in self.spines for channel in range(first, last + 1)]
        ends += [(channel, net, x) for net, channel, x in self.marks if x is not None]
        tracks, wires, levels, self.spans = collections.defaultdict(list), Part(), {}, {}
        for channel, net, x in ends:
            tracks[channel, net].append(x)
        for (channel, net), xs in tracks.items():
            left, right = snap(min(xs) - TRACK_END), snap(max(xs) + TRACK_END)
            levels[channel, net] = [centre for centre, slot in zip(centres[channel], self.channels[channel]) if net in slot]
            for centre in levels[channel, net]:
                wires.add("met2", left, centre - TRACK // 2, right, centre + TRACK // 2)
                self.spans.setdefault((channel, net), (left, right, centre))

        # Stubs, one via where stubs of a net come close
        vias = collections.defaultdict(list)
        for channel, net, x, y, up in pins:
            if not levels[channel, net]:
                raise ValueError(f"{self.netlist.name}: channel {channel} has no track for {net} (pin at x = {x / 1000:.2f} um)")
            centre = min(levels[channel, net]) if up else max(levels[channel, net])
            low, high = (y - 100, centre + STUB_OVER) if up else (centre - STUB_OVER, y + 100)
            wires.add("met1", x - STRIPE // 2, low, x + STRIPE // 2, high)
            near = [other for other in vias[channel, net, centre] if abs(other - x) < STRIPE + STUB_SPACE]
            if near:
                wires.add("met1", min(x, near[0]) - STRIPE // 2, centre - STUB_OVER, max(x, near[0]) + STRIPE // 2, centre + STUB_OVER)
            else:
                wires.via("via1", x, centre)
                vias[channel, net, centre].append(x)

        # Spines
        for net, x, first, last in self.spines:
            joined = [level for channel in range(first, last + 1) for level in levels.get((channel, net), [])]
            for level in joined:
                wires.via("via2", x, level)
            wires.add("met3", x - SPINE // 2, min(joined) - SPINE_END, x + SPINE // 2, max(joined) + SPINE_END)
        wires.emit(cell)

        # Labels, in the middle of a track unless placed
        for net, channel, x in self.marks:
            left, right, centre = self.spans[channel, net]
            label(cell, "met2", net, snap((left + right) // 2 if x is None else x), centre)
        return cell


# ---- Trim DAC ----------------------------------------------------------------
SPINES_DAC = [
    ("s4", 22770, 1, 6), ("s3", 24350, 1, 6), ("trim4b", 27700, 5, 6), ("trim3b", 28680, 5, 6), ("itrim", 32990, 0, 4),
    ("s2", 36020, 2, 6), ("s1", 37600, 3, 6), ("trim2b", 40950, 5, 6), ("trim1b", 41930, 5, 6), ("s0", 49270, 3, 6),
    ("sh", 50850, 3, 6), ("trim0b", 54200, 5, 6), ("calb", 55180, 5, 6), ("vss", 64200, 1, 6),
]
PORTS_DAC = [("vss", 6, 60500), ("vdd", 6, 61500), ("outl", 6, 62500), ("outr", 6, 63500)]
SWITCH_X = 21000
LABELS_DAC = [("itrim", 0, None), *((net, 5, None) for net in ("trim4", "trim3", "trim2", "trim1", "trim0", "cal"))]


def trimdac(layout):
    netlist = Netlist("misfit_trimdac")
    chain = netlist.chain

    # Unit array in units of two fingers around a drain, common-centroid
    #   4 3 3 4 / 4 R 2 4 / S0 R H0 H1 S1 S1 h1 h0 / 4 2 R 4 / 4 3 3 4
    rows = [
        (chain(("Xsink4", 2), ("Xsink3", 4), ("Xsink4", 2)), "vss s4 s3 itrim"),
        (chain(("Xsink4", 2), ("Xref", 2), ("Xsink2", 2), ("Xsink4", 2)), "vss s4 s2 itrim"),
        (chain("Xsink0", "Xref", "Xrefh0", "Xrefh1", ("Xsink1", 2), "Xsinkh1", "Xsinkh0"), "vss s0 s1 sh itrim"),
        (chain(("Xsink4", 2), ("Xsink2", 2), ("Xref", 2), ("Xsink4", 2)), "vss s4 s2 itrim"),
        (chain(("Xsink4", 2), ("Xsink3", 4), ("Xsink4", 2)),
         "vss s4 s3 trim4+trim2+trim0 trim3+trim1+cal trim4b+trim2b+trim0b trim3b+trim1b+calb"),
    ]
    widest = max(part.box.width() for part, _ in rows)

    # Switches and complements in three groups of two bits, at the right end next to the loads
    groups = []
    for high, low, inverter in (("4", "3", "3"), ("2", "1", "1"), ("0", "h", "c")):
        groups += [chain(f"Xr{high}", f"Xl{high}", f"Xl{low}", f"Xr{low}", dummies=False),
                   chain(f"Xn{high}", f"Xn{inverter}", dummies=False), chain(f"Xp{high}", f"Xp{inverter}", dummies=False)]

    dac = Stack(netlist, SPINES_DAC, PORTS_DAC + LABELS_DAC, below="itrim")
    for part, channel in rows:
        dac.row((part, snap((widest - part.box.width()) // 2)), above=channel)
    dac.row(*beside(*groups, x=SWITCH_X), above="vss vdd s4+s3+s2+s1+s0+sh trim4b+trim2b+trim0b trim3b+trim1b+calb outl - outr")
    cell = dac.build(layout)

    # Port pins on the top tracks
    pads = Part()
    for net, top, x in PORTS_DAC:
        centre = dac.spans[top, net][2]
        pads.via("via1", x, centre)
        pads.add("met1", x - 130, centre - 250, x + 130, centre + 250)
        pads.pins.append(Pin(net, x, centre + 100, True))
    pads.emit(cell)
    pads.box, pads.cell, pads.spans = cell.bbox(), cell, dac.spans
    return pads


# ---- Op-amp ------------------------------------------------------------------
LEFT       = 1000
BIAS_X     = 21000     # moved with the pair column, to keep their tracks to the street short
PAIR_X     = 68000
SHIFT      = 520       # pairA against pairB, so that their gate stubs interleave
LOAD_SHIFT = 745       # load B and bias B against their A rows, so that their drain stubs interleave
ISLAND_X   = 81000
MIM_X      = 100300
RIGHT_X    = 111000
OUT_X      = 133000
SPINES = [
    ("vss", 400, 1, 6), ("vss", 67400, 5, 12), ("ibias", 55000, 0, 5), ("tail", 80600, 5, 9), ("d1", 81400, 6, 9),
    ("d2", 82200, 6, 9), ("vgc", 83000, 8, 12), ("outl", 83800, 9, 11), ("outr", 95000, 6, 11), ("vdd", 96600, 6, 12),
    ("g", 97400, 5, 12), ("a", 98200, 4, 12), ("vnc", 99000, 5, 13), ("pd", 99800, 6, 13), ("sk", 134200, 1, 12),
]
LABELS = [("ibias", 0, None), ("vss", 1, None), ("inp", 7, None), ("inn", 7, None), ("vdd", 12, None), ("out", 12, OUT_X)]


def opamp(layout, dac):
    netlist = Netlist("misfit_opamp")
    chain = netlist.chain

    # Mirrors off ibias, Xbias in the middle of the tail
    sinks = [chain(("X7", 24)) for _ in range(3)] + [chain(("X7", 14), ("Xrs", 8))]
    tail = chain(("Xtail", 10), ("Xbias", 2), ("Xtail", 10))

    # Bias NMOS and the nulling island: Xz split around its replica Xr3
    small = beside(chain("Xcs", dummies=False), chain("Xnd", "Xnb", dummies=False), x=BIAS_X)
    nulling = island([chain(("Xz", 15)), chain(("Xr3", 4)), chain(("Xz", 15))], "vdd")

    # Input pair ABBAAB over BAABBA, cascodes, mirror load AB over BA
    pair_a = chain("X1", "X2", "X2", "X1", "X1", "X2")
    pair_b = chain("X2", "X1", "X1", "X2", "X2", "X1")
    cascodes = beside(chain(("Xc1", 6)), chain(("Xc2", 6)), chain("Xca", dummies=False), x=PAIR_X)
    load_a = chain(("X3", 2), ("X4", 2))
    load_b = chain(("X4", 2), ("X3", 2))

    # Gate-bias PMOS on one 6/2 um finger, two rows of the same order
    bias_a = chain(("Xcm", 5), ("Xcp", 4), ("Xrg", 14))
    bias_b = chain(("Xnp", 5), ("Xcp", 4), ("Xrg", 14))

    # Second stage
    replica = chain("Xr1", dummies=False)
    driver = chain(("X6", 12), dummies=False)
    cascode = chain(("X7c", 10), dummies=False)
    top, _, width, height = netlist.capacitors["Xcc"]
    miller = mim(width, height, top)

    amp = Stack(netlist, SPINES, LABELS, below="ibias")
    for sink in sinks:
        amp.row((sink, LEFT), above="vss sk a ibias" if sink is sinks[-1] else "vss sk ibias")
    amp.row((tail, LEFT), above="vss tail ibias vnc g")
    amp.row(*small, (nulling, ISLAND_X), above="cz - outr vss pd vnc a vdd tail+g d1 d2")
    macros = len(amp.rows)
    amp.row((dac, LEFT, 5), (pair_b, PAIR_X), (miller, MIM_X, 5), above="vss inp vss inn vss", flip=True)
    amp.row((pair_a, PAIR_X + SHIFT), above="vss tail d1 d2 vgc")
    amp.row(*cascodes, above="vss tail d1 d2 vgc - outr - outl")
    amp.row((load_a, PAIR_X), above="outl - outr vdd")
    amp.row((load_b, PAIR_X + LOAD_SHIFT), above="vss vdd outl - outr pd a", flip=True)
    amp.row((bias_a, BIAS_X), *beside(replica, driver, x=RIGHT_X), above="vgc vdd pd g a out vnc sk vss")
    amp.row((bias_b, BIAS_X + LOAD_SHIFT), (cascode, RIGHT_X + 6000), above="pd vnc", flip=True)
    cell = amp.build(layout)
    wires = Part()

    # Bottom plate of Xcc onto the out spine, clear of the first stage
    plate = amp.bases[macros] + MIM_BOTTOM - MIM_PLATE
    level = amp.spans[12, "out"][2]
    wires.via("via2", OUT_X, level)
    wires.add("met3", OUT_X - 200, plate + height // 2, OUT_X + 200, level + 200)
    wires.add("met3", MIM_X + MIM_SIDE + width, plate + height // 2, OUT_X + 200, plate + height // 2 + 3000)
    label(cell, "met3", "out", OUT_X, level - 1000)

    # DAC ports that only the DAC uses, labelled over its tracks
    for net, channel, _ in LABELS_DAC:
        left, right, centre = dac.spans[channel, net]
        x = LEFT - dac.box.left + snap((left + right) // 2)
        y = amp.bases[macros] + centre
        wires.add("met2", x - 150, y - 150, x + 150, y + 150)
        label(cell, "met2", net, x, y)
    wires.emit(cell)
    return cell


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name in ("misfit_trimdac", "misfit_opamp"):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = trimdac(layout).cell if name == "misfit_trimdac" else opamp(layout, trimdac(layout))
        layout.write(os.path.join(folder, f"{name}.gds"))
        print(f"wrote {folder}/{name}.gds: {cell.dbbox().width():.2f} um x {cell.dbbox().height():.2f} um")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout"))
    except ValueError as error:
        sys.exit(f"layout: {error}")
