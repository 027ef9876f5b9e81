# ------------------------------------------------------------------------------
# devices.py    MOS, MIM and via generators on SKY130 layers
# ------------------------------------------------------------------------------
import dataclasses

import klayout.db as db

# ---- Layers ------------------------------------------------------------------
LAYERS = {
    "dnwell": (64, 18),
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via1":   (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "capm":   (89, 44),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "npc":    (95, 20),
    "lvtn":   (125, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# ---- Rules and pitches, nm ---------------------------------------------------
GRID        = 5
CUT         = 170     # licon and mcon
LICON_PITCH = 340
MCON_PITCH  = 360
SD          = 290     # source or drain between gates, licon plus 60 to each gate
GATE_GAP    = 210     # poly spacing between bars of different gates
BAR_MIN     = 330     # a bar holds one licon with 80 to each end
TAP_WIDTH   = 410     # licon plus 120 on both sides
TAP_GAP     = 300     # diffusion to tap
TAP_ABOVE   = 340     # diffusion to the tap above it, beyond poly.6
STRIPE      = 260     # met1 over a column of contacts, wide enough for via1
END_CUT     = 60      # diffusion beyond the outer licons
LI_END      = 100     # li beyond the outer licons
M1_END      = 60      # met1 beyond the outer mcons
M1_LENGTH   = 400     # shortest met1 stripe, for the area rule
IMPLANT     = 125
LVT_MARGIN  = 180
WELL_MARGIN = 200
WELL_BELOW  = 700

# Gate bar below the diffusion, whose bottom edge is at y = 0. The bar's licon sits
# 250 below the diffusion because licon.14 wants 190 and npc.4 keeps npc 90 from
# the gate.
BAR         = (-500, -170)
BAR_CUT     = (-420, -250)
BAR_LI      = (-450, -220)
BAR_NPC     = (-520, -150)
GATE_PIN_Y  = -450

VIA1 = 150
VIA2 = 200
VIA3 = 200


def snap(value, up=True):
    """value on the 5 nm grid, rounded up or down."""
    low = value // GRID * GRID
    return low + GRID if up and low != value else low


@dataclasses.dataclass
class Pin:
    """The end of a met1 stub that a channel track picks up."""

    net: str
    x: int
    y: int
    up: bool


@dataclasses.dataclass
class Part:
    """Shapes in local nm, or a finished cell, with the pins and the extent that a row
    needs. Spines keep out of the keepout boxes."""

    shapes: list = dataclasses.field(default_factory=list)
    pins: list = dataclasses.field(default_factory=list)
    box: db.Box = dataclasses.field(default_factory=db.Box)
    well: db.Box = None
    deep: db.Box = None
    keepout: list = dataclasses.field(default_factory=list)
    cell: db.Cell = None

    def add(self, layer, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            if value % GRID:
                raise ValueError(f"{layer} edge {value} nm is off the {GRID} nm grid")
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.shapes.append((layer, box))
        self.box += box
        return box


def emit(cell, shapes):
    layout = cell.layout()
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(box)


def label(cell, layer, text, x, y):
    layout = cell.layout()
    cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(x, y)))


def cuts(start, stop, size, pitch, margin):
    """Origins of as many cuts as fit in [start + margin, stop - margin], centred."""
    room = stop - start - 2 * margin
    if room < size:
        return []
    count = (room - size) // pitch + 1
    first = start + snap((stop - start - (count - 1) * pitch - size) // 2, up=False)
    return [first + index * pitch for index in range(count)]


# ---- Contact columns ---------------------------------------------------------
def column(part, x, bottom, top):
    """licon, li, mcon and met1 over a diffusion or tap column centred on x. Returns the met1 top."""
    licons = cuts(bottom, top, CUT, LICON_PITCH, END_CUT)
    if not licons:
        raise ValueError(f"no licon fits between {bottom} and {top}")
    half = CUT // 2
    for y in licons:
        part.add("licon", x - half, y, x + half, y + CUT)
    span = (licons[0], licons[-1] + CUT)
    part.add("li", x - half, span[0] - LI_END, x + half, span[1] + LI_END)
    mcons = cuts(*span, CUT, MCON_PITCH, 0)
    for y in mcons:
        part.add("mcon", x - half, y, x + half, y + CUT)
    low, high = mcons[0] - M1_END, max(mcons[-1] + CUT + M1_END, mcons[0] - M1_END + M1_LENGTH)
    part.add("met1", x - STRIPE // 2, low, x + STRIPE // 2, high)
    return high


# ---- MOS with fingers --------------------------------------------------------
@dataclasses.dataclass
class Finger:
    """One gate over the diffusion; device is empty for a dummy."""

    device: str
    left: str
    gate: str
    right: str
    width: int
    length: int


def mos(fingers, kind, body):
    """One diffusion of fingers that share their sources and drains, in a tap ring.

    The diffusion runs along x from 0 with its bottom at y = 0. Gates of one net are
    joined by a poly bar below the diffusion, each bar with its own met1 pin going down,
    and every source, drain and tap column has a met1 pin going up. The ring is open
    below, where the gate pins leave, and its top side is tied through li only.
    """
    part, width = Part(), fingers[0].width
    if any(finger.width != width for finger in fingers):
        raise ValueError("fingers of one diffusion must share their width")

    # Runs of one gate net
    bars, start = [], 0
    for index in range(1, len(fingers) + 1):
        if index == len(fingers) or fingers[index].gate != fingers[start].gate:
            bars.append((start, index))
            start = index
    spans = [sum(fingers[at].length for at in range(first, last)) + (last - first - 1) * SD for first, last in bars]
    grow = [snap((max(0, BAR_MIN - span) + 1) // 2) for span in spans]
    owner = [at for at, (first, last) in enumerate(bars) for _ in range(first, last)]

    # Regions between gates
    regions = [SD]
    for index in range(1, len(fingers)):
        left_bar, right_bar = owner[index - 1], owner[index]
        regions.append(SD if left_bar == right_bar else max(SD, GATE_GAP + grow[left_bar] + grow[right_bar]))
    regions.append(SD)

    # Diffusion, gates, contacts
    gates, x = [], 0
    for index, finger in enumerate(fingers):
        gates.append(x + regions[index])
        x = gates[-1] + finger.length
    length = x + regions[-1]
    part.add("diff", 0, 0, length, width)
    for finger, gx in zip(fingers, gates):
        part.add("poly", gx, BAR[1], gx + finger.length, width + 130)
    nets = [fingers[0].left] + [finger.right for finger in fingers]
    edges = [0] + [gx + finger.length for finger, gx in zip(fingers, gates)]
    for index, net in enumerate(nets):
        centre = edges[index] + regions[index] // 2
        centre -= centre % GRID
        top = column(part, centre, 0, width)
        part.pins.append(Pin(net, centre, top, True))
    for index, finger in enumerate(fingers[1:], 1):
        if fingers[index - 1].right != finger.left:
            raise ValueError(f"fingers {index - 1} and {index} do not share their diffusion")

    # Gate bars
    licon_low, licon_high = None, None
    for at, (first, last) in enumerate(bars):
        x0 = gates[first] - grow[at]
        x1 = gates[last - 1] + fingers[last - 1].length + grow[at]
        part.add("poly", x0, BAR[0], x1, BAR[1])
        for cx in cuts(x0, x1, CUT, LICON_PITCH, 80):
            part.add("licon", cx, BAR_CUT[0], cx + CUT, BAR_CUT[1])
            licon_low = cx if licon_low is None else min(licon_low, cx)
            licon_high = cx + CUT if licon_high is None else max(licon_high, cx + CUT)
        part.add("li", x0, BAR_LI[0], x1, BAR_LI[1])
        for cx in cuts(x0, x1, CUT, MCON_PITCH, M1_END):
            part.add("mcon", cx, BAR_CUT[0], cx + CUT, BAR_CUT[1])
        part.add("met1", x0, BAR_LI[0], x1, BAR_LI[1])
        centre = snap((x0 + x1) // 2, up=False)
        part.pins.append(Pin(fingers[first].gate, centre, GATE_PIN_Y, False))
    part.add("npc", licon_low - 100, BAR_NPC[0], licon_high + 100, BAR_NPC[1])

    # Tap ring, open below the gate bars
    ring = width + TAP_ABOVE + TAP_WIDTH
    left, right = -TAP_GAP - TAP_WIDTH, length + TAP_GAP
    for tx in (left, right):
        part.add("tap", tx, 0, tx + TAP_WIDTH, ring)
        centre = tx + TAP_WIDTH // 2
        centre -= centre % GRID
        top = column(part, centre, 0, ring)
        part.pins.append(Pin(body, centre, top, True))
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
        part.well = part.add("nwell", -outer, -WELL_BELOW, length + outer, ring + WELL_MARGIN)
    return part


# ---- Isolated p-wells --------------------------------------------------------
RING_INSIDE  = 1200    # n-well inside the deep n-well edge, beyond nwell.6's 1.03 um
RING_OUTSIDE = 500     # n-well outside that edge, beyond Magic's 0.4 um
HOLE_MARGIN  = 200     # implants to the ring, as a p-tap keeps 0.13 um from n-well
HOLE_GAP     = 1000    # n-well between two p-wells
DEEP_CLEAR   = 4500    # deep n-well to any other n-well, Magic's nwell.7


def island(parts, supply):
    """N-channel parts side by side over one deep n-well, each in a p-well of its own.

    Every part keeps its tap ring, which ties its p-well to its body net. The n-well
    around and between the p-wells is tapped on its left and right sides, each with a
    met1 pin on supply going up. The parts are lifted so that the ring ends as low as
    the well of a p-channel part."""
    result, holes, x = Part(), [], 0
    ring = RING_INSIDE + RING_OUTSIDE
    bottom = -WELL_BELOW + ring
    lift = bottom + HOLE_MARGIN - min(part.box.bottom for part in parts)
    top = max(part.box.top for part in parts) + lift + HOLE_MARGIN
    for part in parts:
        dx = x + HOLE_MARGIN - part.box.left
        for layer, box in part.shapes:
            result.add(layer, box.left + dx, box.bottom + lift, box.right + dx, box.top + lift)
        result.pins += [Pin(pin.net, pin.x + dx, pin.y + lift, pin.up) for pin in part.pins]
        holes.append(db.Box(x, bottom, x + part.box.width() + 2 * HOLE_MARGIN, top))
        x = holes[-1].right + HOLE_GAP

    # Deep n-well and its ring
    inner = holes[0] + holes[-1]
    outer = inner.enlarged(ring, ring)
    result.deep = result.add("dnwell", inner.left - RING_INSIDE, inner.bottom - RING_INSIDE,
                             inner.right + RING_INSIDE, inner.top + RING_INSIDE)
    result.add("nwell", outer.left, outer.bottom, outer.right, inner.bottom)
    result.add("nwell", outer.left, inner.top, outer.right, outer.top)
    result.add("nwell", outer.left, inner.bottom, inner.left, inner.top)
    result.add("nwell", inner.right, inner.bottom, outer.right, inner.top)
    for left, right in zip(holes, holes[1:]):
        result.add("nwell", left.right, inner.bottom, right.left, inner.top)

    # Ring taps
    half = TAP_WIDTH // 2
    for side in (outer.left, inner.right):
        centre = snap(side + ring // 2, up=False)
        result.add("tap", centre - half, inner.bottom, centre + half, inner.top)
        result.add("nsdm", centre - half - IMPLANT, inner.bottom - IMPLANT, centre + half + IMPLANT, inner.top + IMPLANT)
        result.pins.append(Pin(supply, centre, column(result, centre, inner.bottom, inner.top), True))
    return result


# ---- Vias --------------------------------------------------------------------
def via1(part, x, y):
    """via1 centred on (x, y); the met1 and met2 around it are the caller's."""
    part.add("via1", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)


def via2(part, x, y):
    part.add("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)


def via3(part, x, y):
    part.add("via3", x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2)


def stack(part, x, to_met4=False):
    """met1 pin at y = 0 up to a met3 pad, and on to met4 where asked."""
    part.add("met1", x - STRIPE // 2, 0, x + STRIPE // 2, 650)
    via1(part, x, 475)
    part.add("met2", x - 150, 300, x + 150, 1200)
    via2(part, x, 950)
    part.add("met3", x - 300, 700, x + 300, 1500 if to_met4 else 1400)
    if to_met4:
        via3(part, x, 1300)


# ---- MIM capacitor -----------------------------------------------------------
MIM_SIDE   = 1500     # met3 kept this far from capm, beyond Magic's 1.34 um
MIM_BOTTOM = 3000
MIM_PLATE  = 300      # met3 bottom plate beyond capm
MIM_STRAP  = 3000     # pitch of the met4 straps over the top plate
MIM_INSET  = 400


def mim(width, height, top_net, bottom_net):
    """cap_mim_m3_1 of capm width x height. The pins at y = 0 are the top plate (met4) on
    the left and the bottom plate (met3) on the right.

    The top plate is tied by met4 straps rather than a full sheet, because Magic counts
    met4 over the bottom plate as wiring capacitance from cz to out."""
    part = Part()
    x0, y0 = MIM_SIDE, MIM_BOTTOM
    x1, y1 = x0 + width, y0 + height
    part.add("capm", x0, y0, x1, y1)
    part.add("met3", x0 - MIM_PLATE, y0 - MIM_PLATE, x1 + MIM_PLATE, y1 + MIM_PLATE)

    # Straps over the top plate
    bar = (y0 + MIM_INSET - 100, y0 + MIM_INSET + VIA3 + 100)
    columns = cuts(x0, x1, VIA3, MIM_STRAP, MIM_INSET)
    for vx in columns:
        for vy in cuts(y0, y1, VIA3, 1000, MIM_INSET):
            part.add("via3", vx, vy, vx + VIA3, vy + VIA3)
        part.add("met4", vx - 100, bar[0], vx + VIA3 + 100, y1 - MIM_INSET + 100)
    part.add("met4", columns[0] - 100, bar[0], columns[-1] + VIA3 + 100, bar[1])

    # Top plate down through met4, under the first strap
    left = columns[0] + VIA3 // 2
    stack(part, left, to_met4=True)
    part.add("met4", left - 300, 1100, left + 300, bar[1])
    part.pins.append(Pin(top_net, left, 0, False))

    # Bottom plate down through met3
    # The tab is over 3 um wide so that the older KLayout deck counts it as part of
    # the wide plate and does not apply m3.3ab at the junction.
    right = x1 - 2000
    stack(part, right)
    part.add("met3", right - 1600, 700, right + 1600, y0 - MIM_PLATE + 100)
    part.pins.append(Pin(bottom_net, right, 0, False))

    part.box = db.Box(0, 0, x1 + MIM_SIDE, y1 + MIM_SIDE)
    part.keepout.append(part.box)
    return part
