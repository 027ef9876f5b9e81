# ------------------------------------------------------------------------------
# blocks.py    Rows of devices joined by channel tracks and spines
# ------------------------------------------------------------------------------
import dataclasses
import math
import statistics

import klayout.db as db

from devices import DEEP_CLEAR, GRID, STRIPE, Finger, Part, Pin, emit, island, label, mos, snap, via1, via2

# ---- Pitches, nm -------------------------------------------------------------
TRACK        = 300     # met2 track width
TRACK_PITCH  = 500
TRACK_END    = 300     # met2 beyond the outer via
TRACK_GAP    = 500     # between two tracks in one slot
SPINE        = 400     # met3 spine width
SPINE_PITCH  = 800
SPINE_END    = 200     # met3 beyond the outer via2
SPINE_CLEAR  = 500     # spine to a macro that it crosses
CHANNEL_EDGE = 400     # row extent to the centre of the nearest track
CHANNEL_MIN  = 1000
PART_GAP     = 600
MACRO_GAP    = 1000
MACRO_BASE   = -700    # macro bottom against the diffusion baseline of its row
STUB_OVER    = 160     # met1 beyond the centre of its via1
MIN_FINGER   = 420
MAX_FINGER   = 10000   # keeps every diffusion within LU.2 of its tap ring


@dataclasses.dataclass
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    kind: str
    width: int      # nm, the whole device
    length: int
    fingers: int = 0


def transistors(subckt):
    """The MOS devices of a subcircuit, sizes in nm; m multiplies the width and the fingers."""
    found = {}
    for element in subckt.elements:
        model = element.model.lower()
        if "fet" not in model:
            continue
        scale = round(float(element.params.get("m", 1)))
        drain, gate, source, body = element.nodes[:4]
        found[element.name] = Mos(element.name, drain, gate, source, body, "p" if "pfet" in model else "n",
                                  round(float(element.params["w"]) * 1000) * scale, round(float(element.params["l"]) * 1000),
                                  int(element.params.get("nf", 0)) * scale)
    return found


# ---- Arrangements ------------------------------------------------------------
@dataclasses.dataclass
class Chain:
    """Fingers in a row, sharing diffusion wherever neighbours share a net."""

    parts: tuple            # device names, or (name, fingers) for a share of one
    finger: float = 0       # target finger width in um where the netlist gives no nf
    dummies: bool = False
    ring: str = ""          # supply of an n-well ring, which puts each diffusion in a p-well of its own


def chain(*parts, finger=0, dummies=False, ring=""):
    return Chain(tuple(parts), finger, dummies, ring)


def pattern(letters, dummies=True, **devices):
    """Units of two fingers around a shared drain, in the order of letters (ABBA, BAAB)."""
    return Chain(tuple((devices[letter], 2) for letter in letters), 0, dummies)


@dataclasses.dataclass
class Row:
    name: str
    items: list


def finger_count(device, target):
    """Fingers for a device: as close to the target width as the 5 nm grid allows, and one
    finger where no target is given unless the device is wider than MAX_FINGER."""
    choices = [count for count in range(1, 257)
               if device.width % (count * GRID) == 0 and MIN_FINGER <= device.width // count <= MAX_FINGER]
    if not choices:
        raise ValueError(f"{device.name}: {device.width} nm splits into no fingers on the {GRID} nm grid")
    if not target:
        return choices[0]
    return min(choices, key=lambda count: (abs(math.log(device.width / count / (target * 1000))) + 0.05 * (count % 2), count))


def plan_fingers(devices, rows):
    """Fix the finger count of every placed device, and check that each is placed exactly once."""
    asked, targets = {}, {}
    for row in rows:
        for item in row.items:
            if isinstance(item, Chain):
                for part in item.parts:
                    name, count = part if isinstance(part, tuple) else (part, None)
                    if name not in devices:
                        raise KeyError(f"row {row.name} places {name}, which the netlist lacks")
                    asked.setdefault(name, []).append(count)
                    targets[name] = item.finger
    for name, counts in asked.items():
        device = devices[name]
        if device.fingers:
            total = device.fingers
        elif None not in counts:
            total = sum(counts)
        else:
            total = finger_count(device, targets[name])
        placed = sum(total if count is None else count for count in counts)
        if placed != total:
            raise ValueError(f"{name} has {total} fingers but the rows place {placed}")
        if device.width % (total * GRID):
            raise ValueError(f"{name}: {device.width} nm in {total} fingers is off the {GRID} nm grid")
        if device.width // total > MAX_FINGER:
            raise ValueError(f"{name}: fingers of {device.width // total} nm are too tall for the tap ring")
        device.fingers = total
    missing = sorted(set(devices) - set(asked))
    if missing:
        raise ValueError(f"no row places {', '.join(missing)}")


def runs(item, devices):
    """The diffusions of a chain: lists of oriented fingers, dummies added."""
    order = []
    for part in item.parts:
        name, count = part if isinstance(part, tuple) else (part, devices[part].fingers)
        order += [devices[name]] * count
    found, current, right = [], [], None
    for index, device in enumerate(order):
        width = device.width // device.fingers
        ends = (device.source, device.drain)
        if current and right in ends and current[-1].width == width:
            left = right
        else:
            if current:
                found.append(current)
            current = []
            after = order[index + 1] if index + 1 < len(order) else None
            left = device.source
            if after and device.source in (after.source, after.drain) and device.drain not in (after.source, after.drain):
                left = device.drain
        right = device.drain if left == device.source else device.source
        current.append(Finger(device.name, left, device.gate, right, width, device.length))
    found.append(current)
    # A dummy has its gate on the net of its source and drain, so that LVS drops it.
    if item.dummies:
        for run in found:
            first, last = run[0], run[-1]
            run.insert(0, Finger("", first.left, first.left, first.left, first.width, first.length))
            run.append(Finger("", last.right, last.right, last.right, last.width, last.length))
    return found


# ---- Blocks ------------------------------------------------------------------
@dataclasses.dataclass
class Macro:
    """A finished part placed in a row, beside the devices, over rows rows."""

    part: Part
    rows: int = 1


@dataclasses.dataclass
class Placed:
    part: Part
    row: int
    dx: int
    dy: int
    rows: int = 1


class Block:
    """A cell of rows, bottom first. Pins that go up from row r and down from row r + 1
    meet on met2 tracks in channel r + 1, and nets that reach several tracks are joined
    by one met3 spine each. With ports_below, every port also gets a met1 pin on the
    bottom edge, so that the block can be placed as a macro."""

    def __init__(self, name, subckt, rows, ports_below=False):
        self.name, self.subckt, self.rows, self.ports_below = name, subckt, rows, ports_below
        self.devices = transistors(subckt)
        plan_fingers(self.devices, rows)

    def place(self):
        """Devices from the left of each row, then the macros to the right of every row they cover."""
        placed, ends = [], []
        for number, row in enumerate(self.rows):
            x, previous = None, None
            for item in row.items:
                if isinstance(item, Macro):
                    continue
                parts = []
                for run in runs(item, self.devices):
                    device = self.devices[next(finger.device for finger in run if finger.device)]
                    parts.append(mos(run, device.kind, device.body))
                if item.ring:
                    parts = [island(parts, item.ring)]
                for part in parts:
                    x = 0 if x is None else x + gap(previous, part)
                    placed.append(Placed(part, number, x - part.box.left, 0))
                    x, previous = placed[-1].dx + part.box.right, part
            ends.append(x)
        for number, row in enumerate(self.rows):
            x = None
            for item in row.items:
                if not isinstance(item, Macro):
                    continue
                if x is None:
                    covered = [end for end in ends[number:number + item.rows] if end is not None]
                    x = max(covered) + MACRO_GAP if covered else 0
                else:
                    x += MACRO_GAP
                placed.append(Placed(item.part, number, x - item.part.box.left, MACRO_BASE - item.part.box.bottom, item.rows))
                x = placed[-1].dx + item.part.box.right
        extents = []
        for number in range(len(self.rows)):
            mine = [entry for entry in placed if entry.row == number]
            bottom = min(entry.part.box.bottom + entry.dy for entry in mine)
            extents.append((bottom, max([entry.part.box.top + entry.dy for entry in mine if entry.rows == 1] or [bottom])))
        return placed, extents

    def build(self, layout):
        cell = layout.create_cell(self.name)
        placed, extents = self.place()
        count = len(self.rows)

        # Pins by channel
        pins = {}      # (channel, from_below): [(net, x, y_local, placed)]
        for entry in placed:
            for pin in entry.part.pins:
                channel = entry.row + 1 if pin.up else entry.row
                pins.setdefault((channel, pin.up), []).append((pin.net, pin.x + entry.dx, pin.y + entry.dy, entry))
        left_edge = min(entry.dx + entry.part.box.left for entry in placed)
        right_edge = max(entry.dx + entry.part.box.right for entry in placed)
        wanted = set(self.subckt.ports)
        tally = {}
        for found in pins.values():
            for net, *_ in found:
                tally[net] = tally.get(net, 0) + 1
        for key in pins:
            pins[key] = [pin for pin in pins[key] if tally[pin[0]] > 1 or pin[0] in wanted]

        # Spines
        tracks = {}    # (channel, from_below, net): [x]
        for (channel, below), found in pins.items():
            for net, x, *_ in found:
                tracks.setdefault((channel, below, net), []).append(x)
        if self.ports_below:
            for net in self.subckt.ports:
                tracks.setdefault((0, True, net), [])
        reach = {}
        for channel, below, net in tracks:
            reach.setdefault(net, []).append(channel)
        spines = {}
        crossing = {}
        for entry in placed:
            for row in range(entry.row, entry.row + entry.rows):
                crossing.setdefault(row, []).extend(box.moved(entry.dx, 0) for box in entry.part.keepout)
        joined = [net for net, channels in reach.items() if len(channels) > 1]
        joined.sort(key=lambda net: (-(max(reach[net]) - min(reach[net])), net))
        for net in joined:
            low, high = min(reach[net]), max(reach[net])
            xs = [x for (channel, below, name), found in tracks.items() if name == net for x in found]
            spines[net] = (spine_x(net, xs, low, high, spines, crossing, left_edge, right_edge), low, high)

        # Port pins on the bottom edge, beside their spines
        ports = []
        if self.ports_below:
            for net in self.subckt.ports:
                others = [x for (channel, below, name), found in tracks.items() if name == net for x in found]
                x = spines[net][0] + SPINE_PITCH // 2 if net in spines else snap(int(statistics.median(others)), up=False)
                while any(abs(x - other) < SPINE_PITCH for _, other in ports):
                    x += SPINE_PITCH // 2
                ports.append((net, x))
                tracks[0, True, net].append(x)
                pins.setdefault((0, True), []).append((net, x, None, None))

        # Tracks into slots
        slots = {}     # (channel, from_below): [[(left, right, net)]]
        for (channel, below, net), xs in sorted(tracks.items(), key=lambda item: min(item[1])):
            if net in spines:
                xs = xs + [spines[net][0]]
            span = (min(xs) - TRACK_END, max(xs) + TRACK_END)
            rows_of = slots.setdefault((channel, below), [])
            for slot in rows_of:
                if slot[-1][1] + TRACK_GAP <= span[0]:
                    slot.append((*span, net))
                    break
            else:
                rows_of.append([(*span, net)])

        # Heights
        baselines, centres, y = [], {}, 0
        for channel in range(count + 1):
            below, above = len(slots.get((channel, True), [])), len(slots.get((channel, False), []))
            if below + above:
                for index in range(below):
                    centres[channel, True, index] = y + CHANNEL_EDGE + index * TRACK_PITCH
                for index in range(above):
                    centres[channel, False, index] = y + CHANNEL_EDGE + (below + index) * TRACK_PITCH
                top = y + 2 * CHANNEL_EDGE + (below + above - 1) * TRACK_PITCH
            else:
                top = y if channel in (0, count) else y + CHANNEL_MIN
            if channel < count:
                baselines.append(top - extents[channel][0])
                y = baselines[-1] + extents[channel][1]
                for entry in placed:
                    if entry.row + entry.rows - 1 == channel:
                        y = max(y, baselines[entry.row] + entry.dy + entry.part.box.top)
        where = {}
        for (channel, below), found in slots.items():
            for index, slot in enumerate(found):
                for left, right, net in slot:
                    where.setdefault((channel, below, net), (left, right, centres[channel, below, index]))

        # Tracks stay clear of the macros that rows run past
        for entry in placed:
            box = entry.part.box.moved(entry.dx, baselines[entry.row] + entry.dy)
            for (channel, below, net), (left, right, centre) in where.items():
                if box.overlaps(db.Box(left, centre - TRACK // 2, right, centre + TRACK // 2)) and entry.part.keepout:
                    raise ValueError(f"the track of {net} in channel {channel} runs into a macro of row {self.rows[entry.row].name}")

        # Parts and wells
        for entry in placed:
            dy = baselines[entry.row] + entry.dy
            if entry.part.cell:
                cell.insert(db.CellInstArray(entry.part.cell.cell_index(), db.Trans(entry.dx, dy)))
            else:
                emit(cell, [(layer, box.moved(entry.dx, dy)) for layer, box in entry.part.shapes])
        wells = Part()
        for number in range(count):
            union = None
            for entry in sorted((entry for entry in placed if entry.row == number), key=lambda entry: entry.dx + entry.part.box.left):
                if entry.part.well is None:
                    if union:
                        wells.add("nwell", union.left, union.bottom, union.right, union.top)
                    union = None
                    continue
                box = entry.part.well.moved(entry.dx, baselines[number])
                union = box if union is None else union + box
            if union:
                wells.add("nwell", union.left, union.bottom, union.right, union.top)
        emit(cell, wells.shapes)

        # Stubs, tracks, spines
        wires = Part()
        half = STRIPE // 2
        for (channel, below), found in pins.items():
            for net, x, y_local, entry in found:
                centre = where[channel, below, net][2]
                if entry is None:
                    wires.add("met1", x - half, 0, x + half, centre + STUB_OVER)
                elif below:
                    wires.add("met1", x - half, baselines[entry.row] + y_local - 100, x + half, centre + STUB_OVER)
                else:
                    wires.add("met1", x - half, centre - STUB_OVER, x + half, baselines[entry.row] + y_local + 100)
                via1(wires, x, centre)
        for (channel, below, net), (left, right, centre) in where.items():
            wires.add("met2", left, centre - TRACK // 2, right, centre + TRACK // 2)
        for net, (x, low, high) in spines.items():
            levels = [centre for (channel, below, name), (_, _, centre) in where.items() if name == net]
            for level in levels:
                via2(wires, x, level)
            wires.add("met3", x - SPINE // 2, min(levels) - SPINE_END, x + SPINE // 2, max(levels) + SPINE_END)
        emit(cell, wires.shapes)

        # Port labels
        for net in self.subckt.ports:
            candidates = sorted((channel, left, right, centre) for (channel, below, name), (left, right, centre) in where.items() if name == net)
            if not candidates:
                raise ValueError(f"port {net} of {self.name} reaches no track")
            _, left, right, centre = candidates[0]
            label(cell, "met2", net, snap((left + right) // 2, up=False), centre)

        box = cell.bbox()
        return Part(pins=[Pin(net, x, 0, False) for net, x in ports], box=box, keepout=[box], cell=cell)


def gap(left, right):
    """Space between neighbours in a row. A deep n-well keeps DEEP_CLEAR from the n-well of
    a p-channel part, whose box ends at its well."""
    if left.deep and right.well:
        return max(PART_GAP, DEEP_CLEAR - (left.box.right - left.deep.right))
    if left.well and right.deep:
        return max(PART_GAP, DEEP_CLEAR - (right.deep.left - right.box.left))
    return PART_GAP


def spine_x(net, xs, low, high, spines, crossing, left, right):
    """A free x for a spine from channel low to high, as near the median of its pins as possible."""
    wish = int(statistics.median(xs)) // 100 * 100
    boxes = [box for row in range(low, high) for box in crossing.get(row, [])]
    reach = SPINE_CLEAR + SPINE // 2
    for step in range(4000):
        for x in (wish + step * 100, wish - step * 100):
            if not left + SPINE <= x <= right - SPINE:
                continue
            if any(abs(x - other) < SPINE_PITCH and low <= top and bottom <= high for other, bottom, top in spines.values()):
                continue
            if not any(box.left - reach < x < box.right + reach for box in boxes):
                return x
    raise ValueError(f"no room for the spine of {net}")
