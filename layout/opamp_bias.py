import os
import re
import sys

import pya

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (BAR, BAR_GAP, CONT, CONT_ACTIV, CUT, GRID, PSD_ACTIV, PSD_GATE, RAIL_END, STRIP, TOPMETAL, TOPVIA_METAL5,
                     VIA, VIA_PAD, WELL_OVER_ACTIV, WELL_OVER_TIE, WIRE, Drawing, Row, gate_left, islands, kit_cell, ring, row_span,
                     snap, tap, um)
from opamp_core import OXIDE_OVER_ACTIV, finger, matched, new_layout, run, shapes_of
from record import Record

# FLOORPLAN (nm)
TIE = 500  # width of the ring and of every tie strip
RESISTORS_FROM_RING = 1000  # ring to the implants of the resistor segments
SEGMENT_SPACE = 1000  # between the segments of a resistor, and between two resistors
STRAP = 300  # Metal1 strap of a dummy segment, in the middle of its outer space
CAP_ABOVE_RESISTOR = 1000
CAP_SPACE = 1000  # between the frames of two capacitors
HEIGHT_OVER_RESISTORS = 25000  # rough height of the cell above its resistors, to weigh height against width
PLATE_STRAP = 600  # Metal5 strap from a bottom plate up to its tie
TAP_ABOVE_RESISTORS = 1000
TAP_FROM_RING = 1200  # ends of the substrate strip, inside the thick oxide
STACK_ABOVE_TAP = 1000  # lowest via stack of a gate bus
DEVICES_LEFT = 2000
ROW_GAP = 1500  # between rows of the device band
ISLAND_GAP = 600  # diffusion break inside a matched row
WELL_FROM_NMOS = 1500  # NMOS Activ to the NWell of the PMOS rows
CHANNEL_ABOVE_ROWS = 1200  # first track above the rows' Activ, past the dummies' gate heads
TRACK_PITCH = 600
TRACK_END_SPACE = 600  # between two nets that share a track
TIE_ABOVE_CHANNEL = 900  # NWell tie above the last track
LONG_ABOVE_TIE = 800
LONG_ROW_GAP = 800  # from the bar of the lower long row to the upper row
LONG_LEFT = 2000
LONG_OFFSET = 1000  # upper long row right of the lower, so that their drain drops lie apart
RING_ABOVE_LONG = 1600  # ring inside edge above the upper long row's Activ
RING_FROM_WELL = 800
OXIDE_FROM_RING = 400
DROP_SPACE = 700  # between the centres of two Metal3 drops
DROP_SEARCH = 20000  # how far a resistor's drop may move from its head
TOPMETAL_TO_STRAP = 400  # TopMetal1 drop's Metal5 pad from the bottom plate strap
PIN_LENGTH = 600
STACK_BELOW_ROW = BAR_GAP + BAR // 2 + VIA_PAD // 2  # Activ to the bottom of a gate bus's via stack
STRIP_CENTRE = CONT_ACTIV + CONT // 2  # outer diffusion strip from the end of its Activ

# DEVICES
# The floorplan's place for every device of the record. MB1 sits between two halves of the MB2
# units, and the rows of each group share diffusions where their nets allow.
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
UNIT = re.compile(r"XMB2_(\d+)")
CENTRE = "XMB1"
MIRROR = ("XMB4", "XMB3", "XMB6")
NMOS_GROUPS = (("XMV1",), ("XMV3",), ("XMP2", "XMP1", "XMG8"), ("XMS3", "XMD2"), ("XMS1",), ("XMG2", "XMG3", "XMG4", "XMG5", "XMI2", "XMO2"))
PMOS_GROUPS = (("XMD1",), ("XMG6", "XMG1", "XMG7", "XMI1", "XMO1"))
STACKS = ("MS2", "MD3")  # one device or a stack in series (XMS2_1 to XMS2_N), a row each above the channel, the longer on top
RESISTORS = (("RB", "rppd"), ("RV", "rppd"), ("RD", "rhigh"))  # left to right
CAPACITORS = ("XCY", "XCE")  # over the resistors or beside them
MODELS = {CENTRE: NMOS}
MODELS.update({name: "cap_cmim" for name in CAPACITORS})
MODELS.update({name: PMOS for name in MIRROR})
MODELS.update({name: NMOS for group in NMOS_GROUPS for name in group})
MODELS.update({name: PMOS for group in PMOS_GROUPS for name in group})


# RECORD
def units_of(record):
    units = sorted((name for name in record.devices if UNIT.fullmatch(name)), key=lambda name: int(UNIT.fullmatch(name).group(1)))
    if not units or len(units) % 2:
        record.fail(f"the multiplier has {len(units)} units XMB2_N, where the floorplan needs an even count around {CENTRE}")
    return units


def chain(record, prefix, model, ground):
    """The segments of one resistor, first dummy to last, once the record is seen to wire them as a chain."""
    pattern = re.compile(f"X{prefix}(\\d+)")
    names = sorted((name for name in record.devices if pattern.fullmatch(name)), key=lambda name: int(pattern.fullmatch(name).group(1)))
    if names != [f"X{prefix}{index}" for index in range(1, len(names) + 1)] or not names:
        record.fail(f"the segments of {prefix} are not X{prefix}1 to X{prefix}N")
    segments = [record.get(name, model) for name in [f"X{prefix}D1"] + names + [f"X{prefix}D2"]]
    if len({(segment["w_nm"], segment["l_nm"]) for segment in segments}) > 1:
        record.fail(f"the segments of {prefix} differ in size, where the floorplan draws one segment cell")
    for segment in segments:
        if segment["terminals"]["bn"] != ground:
            record.fail(f"{segment['name']} has its body on {segment['terminals']['bn']}, not on {ground}")
    for dummy in (segments[0], segments[-1]):
        if set(dummy["terminals"].values()) != {ground}:
            record.fail(f"the dummy {dummy['name']} is not on {ground} alone")

    start = net = segments[1]["terminals"]["1"]
    links = []
    for segment in segments[1:-1]:
        if segment["terminals"]["1"] != net:
            record.fail(f"{segment['name']} is not the next segment of {prefix} from {net}")
        net = segment["terminals"]["2"]
        links.append(net)
    if start == ground or links.pop() != ground:
        record.fail(f"{prefix} runs from {start} to {net}, where the floorplan starts it off {ground} and ends it on {ground}")
    if len(set(links)) != len(links) or set(links) & {start, ground}:
        record.fail(f"the nets inside {prefix}, {', '.join(links)}, must each join two segments only")
    names = {segment["name"] for segment in segments}
    for device in record.devices.values():
        if device["name"] not in names and set(device["terminals"].values()) & set(links):
            record.fail(f"{device['name']} is on a net inside {prefix}")
    return segments


def stack(record, prefix, supply, ground):
    """The devices of one long channel, drain end first, once the record is seen to wire them in series to supply.

    A channel is one device X{prefix} or a stack X{prefix}_1 to X{prefix}_N. Only the device at the drain takes
    the stack's gate, and the others are held on by ground."""
    pattern = re.compile(f"X{prefix}_(\\d+)")
    names = sorted((name for name in record.devices if pattern.fullmatch(name)), key=lambda name: int(pattern.fullmatch(name).group(1)))
    if not names and f"X{prefix}" in record.devices:
        names = [f"X{prefix}"]
    elif names != [f"X{prefix}_{index}" for index in range(1, len(names) + 1)] or not names or f"X{prefix}" in record.devices:
        record.fail(f"the devices of {prefix} are not X{prefix} alone or X{prefix}_1 to X{prefix}_N")
    devices = [record.get(name, PMOS) for name in names]
    for device in devices:
        if device["fingers"] != 1:
            record.fail(f"{device['name']} has {device['fingers']} fingers, where the row of {prefix} draws each device as one gate")
    if len({(device["w_nm"], device["l_nm"]) for device in devices}) > 1:
        record.fail(f"the devices of {prefix} differ in size, where its row draws one gate size")

    gate = devices[0]["terminals"]["g"]
    start = net = devices[0]["terminals"]["d"]
    links = []
    for device in devices:
        wanted = gate if device is devices[0] else ground
        if device["terminals"]["d"] != net or device["terminals"]["g"] != wanted:
            record.fail(f"{device['name']} is not the next device of {prefix} from {net} with its gate on {wanted}")
        net = device["terminals"]["s"]
        links.append(net)
    if start == supply or links.pop() != supply:
        record.fail(f"{prefix} runs from {start} to {net}, where its row starts off {supply} and ends on the NWell tie of {supply}")
    if len(set(links)) != len(links) or set(links) & {start, gate, ground}:
        record.fail(f"the nets inside {prefix}, {', '.join(links)}, must each join two devices only")
    for device in record.devices.values():
        if device["name"] not in names and set(device["terminals"].values()) & set(links):
            record.fail(f"{device['name']} is on a net inside {prefix}")
    return devices


def check(record):
    """The multiplier units, resistor chains, stacks, ground and supply, once every device is seen to have its place."""
    units = units_of(record)
    for name, model in list(MODELS.items()) + [(unit, NMOS) for unit in units]:
        record.get(name, model)
    ground, supply = record.net(f"{CENTRE}.s"), record.net(f"{MIRROR[0]}.s")
    chains = {prefix: chain(record, prefix, model, ground) for prefix, model in RESISTORS}
    stacks = {prefix: stack(record, prefix, supply, ground) for prefix in STACKS}
    placed = set(MODELS) | set(units) | {segment["name"] for segments in chains.values() for segment in segments}
    placed |= {device["name"] for devices in stacks.values() for device in devices}
    for name in record.devices:
        if name not in placed:
            record.fail(f"device {name} has no place in the floorplan")

    for device in record.devices.values():
        body = {NMOS: ground, PMOS: supply}.get(device["model"])
        if body and device["terminals"]["b"] != body:
            record.fail(f"{device['name']} has its body on {device['terminals']['b']}, where the floorplan ties it to {body}")
    for name in CAPACITORS:
        if record.net(f"{name}.MINUS") not in (ground, supply):
            record.fail(f"the bottom plate of {name} is on {record.net(name + '.MINUS')}, where the floorplan straps it to a tie")
        if record.net(f"{name}.PLUS") == supply:
            record.fail(f"the top plate of {name} is on {supply}, which has no track in the channel")
    if supply not in record.ports or ground not in record.ports:
        record.fail(f"{supply} and {ground} must be ports, because the floorplan pins the NWell tie and the ring")
    matched(record, *units, CENTRE)
    matched(record, *MIRROR)
    return units, chains, stacks, ground, supply


# ROWS
def bar_span(x, length, indices):
    """Left and right of the poly bar that Row.bar draws over the gates at indices of a row from x."""
    return gate_left(x, length, indices[0]), gate_left(x, length, indices[-1]) + length


def trimmed(found, ends):
    """Islands without the dummies that islands() puts at every end, keeping the two at the row's ends if ends."""
    rows = []
    for index, (gates, strips) in enumerate(found):
        first = 0 if ends and index == 0 else 1
        last = len(gates) if ends and index == len(found) - 1 else len(gates) - 1
        rows.append((gates[first:last], strips[first:last + 1]))
    return rows


class Plan:
    """Rows of one kind along the device band, placed left to right before anything is drawn."""

    def __init__(self, kind, x):
        self.kind, self.x, self.rows, self.joined = kind, x, [], []

    def group(self, record, terminals, names, dummies):
        """Rows of names that share diffusions, one finger size to a row, with dummies at the ends of a matched group."""
        if dummies:
            sizes = {matched(record, *names, counted=False): names}
        else:
            sizes = {}
            for name in names:
                sizes.setdefault(finger(record, name)[:2], []).append(name)
        for (width, length), members in sizes.items():
            order = [name for name in members for _ in range(record.devices[name]["fingers"])]
            found = trimmed(islands(order, terminals), dummies)
            for index, (gates, strips) in enumerate(found):
                self.rows.append((self.x, width, length, gates, strips))
                inside = dummies and index < len(found) - 1
                if inside:
                    self.joined.append(len(self.rows) - 1)
                self.x += row_span(len(gates), length) + (ISLAND_GAP if inside else ROW_GAP)

    def right(self):
        return self.x - ROW_GAP


# CHANNEL
class Channel:
    """Metal2 tracks above the device band, one to a net, shared by nets that lie apart."""

    def __init__(self):
        self.reach, self.edge = {}, set()

    def add(self, net, x):
        self.reach.setdefault(net, []).append(x)

    def assign(self, bottom):
        ends, self.y, self.span = [], {}, {}
        for net in sorted(self.reach, key=lambda net: (0 if net in self.edge else min(self.reach[net]), net)):
            left = 0 if net in self.edge else min(self.reach[net]) - VIA // 2 - RAIL_END
            right = max(self.reach[net]) + VIA // 2 + RAIL_END
            free = [index for index, end in enumerate(ends) if end + TRACK_END_SPACE <= left]
            index = free[0] if free else len(ends)
            ends[index:index + 1] = [right]
            self.y[net], self.span[net] = bottom + index * TRACK_PITCH, (left, right)
        self.top = bottom + (len(ends) - 1) * TRACK_PITCH

    def draw(self, drawing):
        for net, (left, right) in self.span.items():
            drawing.box("Metal2", left, self.y[net] - WIRE // 2, right, self.y[net] + WIRE // 2)


def cut(drawing, name, x, y):
    size = CUT[name]
    drawing.box(name, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


class Drops:
    """Metal3 wires from a via stack to the track of their net, kept DROP_SPACE apart over their whole length."""

    def __init__(self):
        self.wanted = []

    def add(self, net, x, y=None):
        """A drop of net at x, drawn from y once that is set; an x that only holds a via stack has no y."""
        for other in self.wanted:
            if abs(other[1] - x) < DROP_SPACE:
                raise ValueError(f"the Metal3 drop of {net} at x {x} nm comes within {DROP_SPACE} nm of that of {other[0]}")
        self.wanted.append([net, x, y])
        return self.wanted[-1]

    def free(self, wanted, low, high):
        """The free x nearest wanted between low and high."""
        wanted = min(max(wanted, low), high)
        for step in range(0, max(high - low, 0) + 1, 20 * GRID):
            for x in (snap(wanted + step), snap(wanted - step)):
                if low <= x <= high and all(abs(other[1] - x) >= DROP_SPACE for other in self.wanted):
                    return x
        raise ValueError(f"no room for a Metal3 drop between x {low} and {high} nm")

    def draw(self, drawing, channel):
        for net, x, y in self.wanted:
            if y is None:
                continue
            track = channel.y[net]
            end = track + WIRE // 2 if y < track else track - WIRE // 2
            drawing.box("Metal3", x - WIRE // 2, y, x + WIRE // 2, end)
            cut(drawing, "Via2", x, track)


# RESISTORS
def segment_cell(layout, segments):
    segment = segments[0]
    return kit_cell(layout, segment["model"], {"w": um(segment["w_nm"]), "l": um(segment["l_nm"]), "b": "0"})


def resistor(drawing, layout, segments, x, y):
    """One resistor as a row of equal segments from x, its dummies at both ends. Returns its right end and its start head."""
    width = segments[0]["w_nm"]
    cell = segment_cell(layout, segments)
    heads = shapes_of(layout, cell, "Metal1")
    if len(heads) != 2:
        raise ValueError(f"the kit's {segments[0]['model']} has {len(heads)} Metal1 shapes, not a contact head at each end")
    low, high = heads
    lefts = [x + index * (width + SEGMENT_SPACE) for index in range(len(segments))]
    for left in lefts:
        drawing.place(cell, left, y)

    def head(left, box):
        return left + box.left, y + box.bottom, left + box.right, y + box.top

    # The chain starts on the high head of its first segment and turns at alternate ends,
    # and its last segment is linked to the dummy beside it.
    active = lefts[1:-1]
    for index, (left, right) in enumerate(zip(active, active[1:] + lefts[-1:])):
        box = low if index % 2 == 0 else high
        drawing.box("Metal1", *head(left, box)[:2], *head(right, box)[2:])

    # Each dummy has both heads strapped on its outer side, and its low head taken down to the ring.
    for left, outward in ((lefts[0], -1), (lefts[-1], 1)):
        middle = left + width // 2 + outward * (width + SEGMENT_SPACE) // 2
        strap = (middle - STRAP // 2, y + low.bottom, middle + STRAP // 2, y + high.top)
        drawing.box("Metal1", *strap)
        for box in (low, high):
            near = head(left, box)
            drawing.box("Metal1", min(near[0], strap[0]), near[1], max(near[2], strap[2]), near[3])
        drawing.box("Metal1", left + low.left, TIE, left + low.right, y + low.top)
    return lefts[-1] + width, head(active[0], high)


def pack(frames, skyline, floor, right, top):
    """Lower left corners for frames, each on the tops of the resistors in skyline or on the floor right of them.

    None is placed above another, so that every plate strap and drop runs straight up, and each frame
    takes the place that adds least to the area, with HEIGHT_OVER_RESISTORS reckoned above top."""
    placed, corners = [], {}
    for name, frame in sorted(frames.items(), key=lambda item: -item[1].area()):
        width, height = frame.width(), frame.height()
        lefts = {left for left, _, _ in skyline} | {end - width for _, end, _ in skyline}
        lefts |= {skyline[-1][1] + SEGMENT_SPACE} | {end + CAP_SPACE for _, end in placed}
        found = []
        for x in lefts:
            if x < skyline[0][0] or any(x < end + CAP_SPACE and start < x + width + CAP_SPACE for start, end in placed):
                continue
            y = max([floor] + [level + CAP_ABOVE_RESISTOR for start, end, level in skyline if start < x + width and x < end])
            area = max(right, x + width) * (max(top, y + height) + HEIGHT_OVER_RESISTORS)
            found.append((area, y, x))
        _, y, x = min(found)
        placed.append((x, x + width))
        corners[name] = (x, y)
    return corners


def draw_bias(layout, record):
    units, chains, stacks, ground, supply = check(record)
    cell = layout.create_cell(record.cell)
    drawing = Drawing(layout, cell)
    terminals = {name: tuple(device["terminals"][pin] for pin in "dgs")
                 for name, device in record.devices.items() if device["model"] in (NMOS, PMOS)}
    channel, drops = Channel(), Drops()

    # RESISTORS
    frames = {prefix: segment_cell(layout, chains[prefix]).bbox() for prefix, _ in RESISTORS}
    resistor_y = TIE + RESISTORS_FROM_RING - min(frame.bottom for frame in frames.values())
    x = TIE + RESISTORS_FROM_RING - min(frame.left for frame in frames.values())
    lefts, widths, starts = {}, {}, {}
    for prefix, _ in RESISTORS:
        lefts[prefix] = x
        x, starts[prefix] = resistor(drawing, layout, chains[prefix], x, resistor_y)
        widths[prefix] = x - lefts[prefix] - chains[prefix][0]["w_nm"] + frames[prefix].width()
        x += SEGMENT_SPACE
    last = RESISTORS[-1][0]
    resistors_right = x - SEGMENT_SPACE - chains[last][0]["w_nm"] + frames[last].right
    tops = [resistor_y + frame.top for frame in frames.values()]

    # DEVICE BAND
    # NMOS rows on the left, PMOS rows in their own NWell on the right, every row with its gate bars
    # below and its strips carried up into the channel.
    nmos = Plan("n", DEVICES_LEFT)
    half = len(units) // 2
    nmos.group(record, terminals, units[:half] + [CENTRE] + units[half:], True)
    for names in NMOS_GROUPS:
        nmos.group(record, terminals, names, False)
    well_left = nmos.right() + WELL_FROM_NMOS
    pmos = Plan("p", well_left + WELL_OVER_ACTIV + PSD_ACTIV)
    pmos.group(record, terminals, list(MIRROR), True)
    for names in PMOS_GROUPS:
        pmos.group(record, terminals, names, False)
    well_right = pmos.right() + PSD_ACTIV + WELL_OVER_ACTIV
    spans = {prefix: row_span(len(devices), devices[0]["l_nm"]) for prefix, devices in stacks.items()}
    lower, upper = sorted(STACKS, key=lambda prefix: spans[prefix])
    long_x = {lower: LONG_LEFT, upper: LONG_LEFT + LONG_OFFSET}
    long_right = {prefix: x + spans[prefix] for prefix, x in long_x.items()}
    inner_right = max(long_right[upper] + WELL_OVER_ACTIV + RING_FROM_WELL, well_right + RING_FROM_WELL,
                      resistors_right + RESISTORS_FROM_RING)

    # CAPACITORS
    # Each is placed by the frame of the kit's cmim, its Metal5 bottom plate, where it adds least to the area.
    cmims = {}
    for name in CAPACITORS:
        device = record.devices[name]
        cmims[name] = kit_cell(layout, "cmim", {"w": um(device["w_nm"]), "l": um(device["l_nm"])})
    skyline = [(lefts[prefix] + frames[prefix].left, lefts[prefix] + frames[prefix].left + widths[prefix],
                resistor_y + frames[prefix].top) for prefix, _ in RESISTORS]
    floor = resistor_y + min(frame.bottom for frame in frames.values())
    corners = pack({name: cmim.bbox() for name, cmim in cmims.items()}, skyline, floor, inner_right - RESISTORS_FROM_RING, max(tops))
    plates = {}
    for name, cmim in cmims.items():
        frame = cmim.bbox()
        [plate] = shapes_of(layout, cmim, "TopMetal1")
        x, y = corners[name][0] - frame.left, corners[name][1] - frame.bottom
        drawing.place(cmim, x, y)
        plates[name] = (frame.moved(x, y), plate.moved(x, y))
        tops.append(y + frame.top)
    inner_right = max([inner_right] + [frame.right + RESISTORS_FROM_RING for frame, _ in plates.values()])
    tap_y = max(tops) + TAP_ABOVE_RESISTORS

    # DEVICE ROWS
    tallest = max(row[1] for plan in (nmos, pmos) for row in plan.rows)
    rows_top = tap_y + TIE + STACK_ABOVE_TAP + STACK_BELOW_ROW + tallest
    strips, to_tie = [], []
    for plan in (nmos, pmos):
        drawn = []
        for x, width, length, gates, row_strips in plan.rows:
            row = Row(drawing, x, rows_top - width, plan.kind, width, length, gates, row_strips)
            drawn.append(row)
            dummies = {index for index, gate in enumerate(gates) if row_strips[index] == gate == row_strips[index + 1]}
            for net in dict.fromkeys(gate for index, gate in enumerate(gates) if index not in dummies):
                bus = row.bar(net, "bottom")
                if row.strips_of(net):
                    row.extend(net, bus[1])
                centre, bus_y = snap((bus[0] + bus[2]) // 2), (bus[1] + bus[3]) // 2
                drawing.stack(centre, bus_y, 0, 2)
                drops.add(net, centre, bus_y)
                channel.add(net, centre)
            row.pads("top")
            for centre, net in zip(row.centres, row_strips):
                if plan.kind == "p" and net == supply:
                    to_tie.append((row, centre))
                else:
                    strips.append((row, centre, net))
                    channel.add(net, centre)
        if plan.kind == "p":
            for index in plan.joined:
                drawing.box("pSD", drawn[index].right, drawn[index].y - PSD_GATE, drawn[index + 1].x, drawn[index].top + PSD_GATE)
    pmos_bottom = min(rows_top - row[1] for row in pmos.rows)

    # LONG ROW DRAINS
    # Each long row is a stack of series gates from its drain on the left, taken down by a drop, to its
    # source on the NWell tie. The nets inside a stack stay on their own strips. The longer row is on
    # top, so that its source strip passes the end of the lower one.
    drain_drops, gate_drops = {}, {}
    for prefix, x in long_x.items():
        drain = stacks[prefix][0]["terminals"]["d"]
        drain_drops[prefix] = drops.add(drain, x + STRIP_CENTRE)
        channel.add(drain, x + STRIP_CENTRE)

    # BOTTOM PLATE STRAPS
    # Each goes up on Metal5 to the substrate strip or to the NWell tie, whichever its net is.
    straps = {}
    for name, (frame, plate) in plates.items():
        straps[name] = drops.free(frame.left + PLATE_STRAP // 2, frame.left + PLATE_STRAP // 2, frame.right - PLATE_STRAP // 2)
        drops.add(None, straps[name])

    # GATE, RESISTOR AND TOP PLATE DROPS
    # A long row has a gate bar and a drop for each net of its gates, the first gate's own and ground's.
    for prefix, x in long_x.items():
        gates = [device["terminals"]["g"] for device in stacks[prefix]]
        length, gate_drops[prefix] = stacks[prefix][0]["l_nm"], {}
        for gate in dict.fromkeys(gates):
            left, right = bar_span(x, length, [index for index, net in enumerate(gates) if net == gate])
            reach = channel.reach.get(gate, [x])
            gate_drops[prefix][gate] = drops.add(gate, drops.free(sum(reach) // len(reach), left + VIA_PAD, right - VIA_PAD))
            channel.add(gate, gate_drops[prefix][gate][1])
    for prefix, _ in RESISTORS:
        left, bottom, right, top = starts[prefix]
        head_x, head_y = (left + right) // 2, (bottom + top) // 2
        net = chains[prefix][1]["terminals"]["1"]
        x = drops.free(head_x, head_x - DROP_SEARCH, head_x + DROP_SEARCH)
        drawing.stack(head_x, head_y, 0, 1)
        drawing.box("Metal2", min(head_x, x) - VIA_PAD // 2, head_y - WIRE // 2, max(head_x, x) + VIA_PAD // 2, head_y + WIRE // 2)
        drawing.via(1, x, head_y)
        drops.add(net, x, head_y)
        channel.add(net, x)
    plate_drops = {}
    for name, (frame, plate) in plates.items():
        low = max(plate.left + TOPMETAL // 2, straps[name] + PLATE_STRAP // 2 + TOPVIA_METAL5 // 2 + TOPMETAL_TO_STRAP)
        high = plate.right - TOPMETAL // 2
        net = record.net(f"{name}.PLUS")
        plate_drops[name] = drops.add(net, drops.free((low + high) // 2, low, high))
        channel.add(net, plate_drops[name][1])

    # PORT TRACKS
    # Ground's track ends on the ring, the other ports' tracks at the cell's left edge.
    channel.add(ground, TIE // 2)
    for port in record.ports:
        if port not in (supply, ground):
            if port not in channel.reach:
                record.fail(f"port {port} has no pin in the floorplan")
            channel.edge.add(port)

    # TRACKS
    channel.assign(rows_top + CHANNEL_ABOVE_ROWS)
    channel.draw(drawing)
    for row, x, net in strips:
        track = channel.y[net]
        drawing.box("Metal1", x - STRIP // 2, (row.y + row.top) // 2, x + STRIP // 2, track + WIRE // 2)
        cut(drawing, "Via1", x, track)
    cut(drawing, "Via1", TIE // 2, channel.y[ground])

    # NWELL TIE
    tie_y = channel.top + TIE_ABOVE_CHANNEL
    tie_right = max([long_right[upper]] + [x + STRIP // 2 for _, x in to_tie])
    tap(drawing, LONG_LEFT, tie_y, tie_right, tie_y + TIE, "n")
    tie_middle = tie_y + TIE // 2
    for row, x in to_tie:
        drawing.box("Metal1", x - STRIP // 2, (row.y + row.top) // 2, x + STRIP // 2, tie_middle)

    # LONG ROWS
    y, long_rows = tie_y + TIE + LONG_ABOVE_TIE, {}
    for prefix in (lower, upper):
        devices = stacks[prefix]
        gates = [device["terminals"]["g"] for device in devices]
        strips = [devices[0]["terminals"]["d"]] + [device["terminals"]["s"] for device in devices]
        row = Row(drawing, long_x[prefix], y, "p", devices[0]["w_nm"], devices[0]["l_nm"], gates, strips)
        long_rows[prefix], middle = row, (row.y + row.top) // 2
        drawing.stack(row.centres[0], middle, 0, 2)
        drain_drops[prefix][2] = middle
        drawing.box("Metal1", row.centres[-1] - STRIP // 2, tie_middle, row.centres[-1] + STRIP // 2, middle)
        for gate, drop in gate_drops[prefix].items():
            bus = row.bar(gate, "top")
            drop[2] = (bus[1] + bus[3]) // 2
            drawing.stack(drop[1], drop[2], 0, 2)
        y = row.top + BAR_GAP + BAR + LONG_ROW_GAP
    top_row = long_rows[upper]
    inner_top = top_row.top + RING_ABOVE_LONG

    # DROPS
    drops.draw(drawing, channel)
    for name, (frame, plate) in plates.items():
        x, track = plate_drops[name][1], channel.y[plate_drops[name][0]]
        drawing.stack(x, track, 1, 5)
        drawing.box("TopMetal1", x - TOPMETAL // 2, plate.top - TOPMETAL, x + TOPMETAL // 2, track + TOPMETAL // 2)
        tie = tap_y + TIE // 2 if record.net(f"{name}.MINUS") == ground else tie_middle
        drawing.box("Metal5", straps[name] - PLATE_STRAP // 2, frame.top - VIA_PAD, straps[name] + PLATE_STRAP // 2, tie)
        drawing.stack(straps[name], tie, 0, 4)

    # WELLS
    well = pya.Region(pya.Box(LONG_LEFT - WELL_OVER_TIE, tie_y - WELL_OVER_TIE, tie_right + WELL_OVER_ACTIV, top_row.top + WELL_OVER_ACTIV))
    well.insert(pya.Box(well_left, pmos_bottom - WELL_OVER_ACTIV, well_right, tie_y))
    drawing.region("NWell", well.merged())

    # RING AND SUBSTRATE STRIP
    ring(drawing, TIE, TIE, inner_right, inner_top, TIE, "p")
    tap(drawing, TIE + TAP_FROM_RING, tap_y, inner_right - TAP_FROM_RING, tap_y + TIE, "p")
    drawing.box("Metal1", TIE, tap_y, inner_right, tap_y + TIE)

    # THICK OXIDE
    drawing.box("ThickGateOx", TIE + OXIDE_FROM_RING, tap_y - OXIDE_OVER_ACTIV, inner_right - OXIDE_FROM_RING, inner_top - OXIDE_FROM_RING)

    # PORTS
    for port in record.ports:
        if port == ground:
            drawing.pin("Metal1", port, 0, tap_y, TIE, tap_y + TIE)
        elif port == supply:
            drawing.box("Metal2", 0, tie_middle - WIRE // 2, LONG_LEFT + VIA_PAD, tie_middle + WIRE // 2)
            drawing.via(0, LONG_LEFT + VIA_PAD // 2, tie_middle)
            drawing.pin("Metal2", port, 0, tie_middle - WIRE // 2, PIN_LENGTH, tie_middle + WIRE // 2)
        else:
            y = channel.y[port]
            drawing.pin("Metal2", port, 0, y - WIRE // 2, PIN_LENGTH, y + WIRE // 2)
    return cell


def bias_layout(record_path):
    layout = new_layout()
    draw_bias(layout, Record(record_path, "opamp_bias"))
    return layout


if __name__ == "__main__":
    run(bias_layout, globals(), ("record", "out"))
