import os
import sys

import pya

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (BAR, BAR_GAP, BUS_INSET, PSD_GATE, TOPMETAL, VIA, VIA_PAD, WELL_OVER_ACTIV, WELL_OVER_TIE, WELL_TO_TIE, WIRE,
                     Drawing, Row, grown, islands, kit_cell, rail, ring, row_span, tap, um)
from kit import TECHNOLOGY, KitError, drawn, layer_number, rule
from record import Record, RecordError

# FLOORPLAN (nm)
TIE = 500  # width of every tie ring and strip
SUBSTRATE_STRIP = 900  # vss Metal1 along the bottom edge
SUBSTRATE_TAP_INSET, SUBSTRATE_TAP_HEIGHT = 300, 400  # substrate tap inside that strip
NMOS_ROW_Y = 1500  # NMOS rows above the strip, room for the second stage's gate heads
PAIR_LEFT = 4000  # room for the pair's rings and the input wires
PAIR_TO_WELL_TIE_X = 800
PAIR_TO_WELL_TIE_Y = 1200  # room for the pair's gate bars
NMOS_BUS_TO_SUBSTRATE_RING = 400
PAIR_TO_SOURCES = 4800  # pair Activ to the current sources' Activ, over both rings
PAIR_RAIL_PITCH = 1000  # Metal2 rails over the pair, from its Activ edges
TRACK_FROM_PAIR_CENTRE = 900  # Metal3 tracks of the mirror and first-stage nets
TAIL_TRACK_FROM_RING = 500
LOAD_TO_SECOND_STAGE = 1500
BRIDGE_FROM_LOAD = 750  # Metal2 bridge of the first-stage net to the second stage
SOURCE_ROW_GAP = 500  # Activ gap between current-source islands
SOURCE_RAIL_INSET = 600  # output and tail rails inside the current sources' Activ
SOURCES_TO_WELL_TIE = 800
VDD_RAIL_OVER_TIE = 200  # vdd Metal1 past the NWell tie
STRIP_INTO_RAIL = 400  # source strips into the vdd rail
RZ_FROM_TAIL_TRACK = 600
RZ_ABOVE_NMOS_BUS = 860  # Rz bodies above the NMOS gate buses
RZ_SPACE = 1000  # between Rz segments
STACK_FROM_RZ = 500  # via stack to Cc
CC_FROM_STACK, CC_ABOVE_RZ = 1000, 500  # Cc frame from the stack and the Rz bodies
TAB_OVER_CC = 1000  # Metal5 tab onto the bottom plate of Cc
OUT_TRACK_SPACE = 800  # output track right of everything it passes
EDGE_FROM_OUT_TRACK = 500
OXIDE_OVER_ACTIV = drawn(400, max(rule("TGO_a"), rule("TGO_c")), "TGO_a and TGO_c")  # ThickGateOx past Activ and gates
OXIDE_GAP = drawn(900, rule("TGO_e"), "TGO_e")  # ThickGateOx gaps below this are closed
PIN_ON_RAIL, PIN_ON_WIRE = 1000, 600  # pin length from the cell edge or the wire end

# WIRING
# Terminals that the floorplan joins by metal, grouped by the role of their net. The nets drawn
# and labelled are the record's own, and these groups only check that the record asks for the
# connections that the floorplan makes.
JOINED = {
    "inverting": ("XM1.g",),
    "noninverting": ("XM2.g",),
    "mirror": ("XM1.d", "XM3.d", "XM3.g", "XM4.g"),
    "first_stage": ("XM2.d", "XM4.d", "XM6.g"),
    "tail": ("XM1.s", "XM1.b", "XM2.s", "XM2.b", "XM5.d"),
    "ground": ("XM3.s", "XM3.b", "XM4.s", "XM4.b", "XM6.s", "XM6.b"),
    "supply": ("XM5.s", "XM5.b", "XM7.s", "XM7.b", "XM8.s", "XM8.b"),
    "bias": ("XM5.g", "XM7.g", "XM8.g", "XM8.d"),
    "output": ("XM6.d", "XM7.d", "XCC.MINUS"),
}
PMOS, NMOS = "sg13_hv_pmos", "sg13_hv_nmos"
TRANSISTORS = {"XM1": PMOS, "XM2": PMOS, "XM3": NMOS, "XM4": NMOS, "XM5": PMOS, "XM6": NMOS, "XM7": PMOS, "XM8": PMOS}


def nets_of(record):
    """The record's net for every role, once the record is seen to wire what the floorplan draws."""
    for name, model in TRANSISTORS.items():
        record.get(name, model)
    record.get("XCC", "cap_cmim")
    segments = record.of_model("rppd")
    drawn_devices = set(TRANSISTORS) | {"XCC"} | {segment["name"] for segment in segments}
    for name in record.devices:
        if name not in drawn_devices:
            record.fail(f"device {name} has no place in the floorplan")

    nets = record.roles(JOINED)

    # Rz runs from the first stage through every rppd segment, in the record's order, to the top plate of Cc
    if not segments or len(segments) % 2:
        record.fail(f"Rz has {len(segments)} rppd segments, where the floorplan needs an even count to end beside Cc")
    start, links = nets["first_stage"], []
    for segment in segments:
        terminals = segment["terminals"]
        if terminals["1"] != start or terminals["bn"] != nets["ground"]:
            record.fail(f"rppd {segment['name']} is not the next segment of Rz from {start} with its body on {nets['ground']}")
        start = terminals["2"]
        links.append(start)
    if start != record.net("XCC.PLUS"):
        record.fail(f"Rz ends on {start}, not on the top plate of XCC")
    if len(set(links)) != len(links) or set(links) & set(nets.values()):
        record.fail(f"the nets inside Rz, {', '.join(links)}, must each join two segments only")
    return nets


# SIZES
def finger(record, name):
    device = record.devices[name]
    if device["w_nm"] % device["fingers"]:
        record.fail(f"w_nm of {name}, {device['w_nm']}, does not split into {device['fingers']} fingers of whole nm")
    return device["w_nm"] // device["fingers"], device["l_nm"], device["fingers"]


def matched(record, *names, counted=True):
    sizes = {finger(record, name)[:3 if counted else 2] for name in names}
    if len(sizes) > 1:
        agreed = "finger width, length and count" if counted else "finger width and length"
        record.fail(f"{', '.join(names)} must have the same {agreed} to be interdigitated")
    return sizes.pop()


def cross_coupled(record, first, second, count):
    if count % 2:
        record.fail(f"{first} and {second} need an even finger count, not {count}")
    return [first, second, second, first] * (count // 2)


def shapes_of(layout, cell, name):
    index = layout.layer(*layer_number(name))
    found, iterator = [], cell.begin_shapes_rec(index)
    while not iterator.at_end():
        found.append(iterator.shape().bbox().transformed(iterator.trans()))
        iterator.next()
    return sorted(found, key=lambda box: (box.bottom, box.left))


def draw_core(layout, record):
    cell = layout.create_cell(record.cell)
    drawing = Drawing(layout, cell)
    net = nets_of(record)
    terminals = {name: tuple(record.devices[name]["terminals"][pin] for pin in "dgs") for name in TRANSISTORS}

    pair_width, pair_length, pair_count = matched(record, "XM1", "XM2")
    load_width, load_length, load_count = matched(record, "XM3", "XM4")
    out_width, out_length, out_count = finger(record, "XM6")
    source_width, source_length = matched(record, "XM5", "XM7", "XM8", counted=False)
    tail_count, output_count, bias_count = (record.devices[name]["fingers"] for name in ("XM5", "XM7", "XM8"))

    # FINGER ORDERS
    # End dummies take gate, drain and source from the diffusion they share (the mirror net at the pair's ends),
    # because signoff's LVS drops a dummy only when all three terminals are one net.
    [(pair_gates, pair_strips)] = islands(cross_coupled(record, "XM1", "XM2", pair_count), terminals)
    [(load_gates, load_strips)] = islands(cross_coupled(record, "XM3", "XM4", load_count), terminals)
    [(out_gates, out_strips)] = islands(["XM6"] * out_count, terminals)
    left = ["XM7"] * ((output_count + 1) // 2) + ["XM5"] * ((tail_count + 1) // 2)
    right = ["XM5"] * (tail_count // 2) + ["XM7"] * (output_count // 2)
    sources = islands(left + ["XM8"] * bias_count + right, terminals)

    # FLOORPLAN
    pair_row = row_span(len(pair_gates), pair_length)
    load_row = row_span(len(load_gates), load_length)
    nmos_y = NMOS_ROW_Y
    nmos_top = nmos_y + max(load_width, out_width)
    bus_top = nmos_top + BAR_GAP + BAR - BUS_INSET
    pair_margin = PAIR_TO_WELL_TIE_Y + TIE + WELL_OVER_TIE + WELL_TO_TIE + TIE  # pair Activ to the outer edge of its substrate ring
    pair_x, pair_y = PAIR_LEFT, bus_top + NMOS_BUS_TO_SUBSTRATE_RING + pair_margin
    pair_top = pair_y + pair_width
    pmos_y = pair_top + PAIR_TO_SOURCES
    load_x = pair_x + pair_row // 2 - load_row // 2
    out_x = load_x + load_row + LOAD_TO_SECOND_STAGE

    # INPUT PAIR
    pair = Row(drawing, pair_x, pair_y, "p", pair_width, pair_length, pair_gates, pair_strips)
    inn_bus = pair.bar(net["inverting"], "bottom")
    inp_bus = pair.bar(net["noninverting"], "top")
    pair.pads("top")
    well_tie = ring(drawing, pair_x - PAIR_TO_WELL_TIE_X, pair_y - PAIR_TO_WELL_TIE_Y,
                    pair.right + PAIR_TO_WELL_TIE_X, pair_top + PAIR_TO_WELL_TIE_Y, TIE, "n")
    nwell = grown(well_tie, WELL_OVER_TIE)
    drawing.box("NWell", *nwell)
    substrate_ring = ring(drawing, *grown(nwell, WELL_TO_TIE), TIE, "p")
    pair_centre = (pair_x + pair.right) // 2
    mir_track, st1_track = pair_centre - TRACK_FROM_PAIR_CENTRE, pair_centre + TRACK_FROM_PAIR_CENTRE
    tail_track = substrate_ring[2] + TAIL_TRACK_FROM_RING

    mir_y, st1_y, tail_y = pair_y + PAIR_RAIL_PITCH, pair_y + 2 * PAIR_RAIL_PITCH, pair_top - PAIR_RAIL_PITCH
    rail(drawing, [pair], net["mirror"], mir_y, (mir_track,))
    rail(drawing, [pair], net["first_stage"], st1_y, (st1_track,))
    tie_sides = (well_tie[0] + TIE // 2, well_tie[2] - TIE // 2)
    rail(drawing, [pair], net["tail"], tail_y, tie_sides + (tail_track,))
    for x in tie_sides:
        drawing.box("Via1", x - VIA // 2, tail_y - VIA // 2, x + VIA // 2, tail_y + VIA // 2)

    for bus in (inn_bus, inp_bus):
        y = (bus[1] + bus[3]) // 2
        drawing.via(0, bus[0] + VIA_PAD // 2, y)
        drawing.box("Metal2", 0, y - WIRE // 2, bus[0] + VIA_PAD // 2, y + WIRE // 2)

    # MIRROR LOAD
    load = Row(drawing, load_x, nmos_y, "n", load_width, load_length, load_gates, load_strips)
    load_bus = load.bar(net["mirror"], "top")
    load.extend(net["mirror"], load_bus[3])
    load.extend(net["ground"], SUBSTRATE_STRIP // 2)
    bridge_x = load.right + BRIDGE_FROM_LOAD
    st1_low = nmos_y + load_width // 2
    rail(drawing, [load], net["first_stage"], st1_low, (st1_track, bridge_x))

    drawing.box("Metal3", mir_track - WIRE // 2, (load_bus[1] + load_bus[3]) // 2, mir_track + WIRE // 2, mir_y)
    drawing.stack(mir_track, (load_bus[1] + load_bus[3]) // 2, 0, 2)
    drawing.via(1, mir_track, mir_y)
    drawing.box("Metal3", st1_track - WIRE // 2, st1_low, st1_track + WIRE // 2, st1_y)
    drawing.via(1, st1_track, st1_low)
    drawing.via(1, st1_track, st1_y)

    # SECOND STAGE
    second = Row(drawing, out_x, nmos_y, "n", out_width, out_length, out_gates, out_strips)
    second_bus = second.bar(net["first_stage"], "top")
    second.pads("bottom")
    second.extend(net["ground"], SUBSTRATE_STRIP // 2)
    bus_y = (second_bus[1] + second_bus[3]) // 2
    drawing.box("Metal2", bridge_x - WIRE // 2, st1_low, bridge_x + WIRE // 2, bus_y + WIRE // 2)
    drawing.box("Metal2", bridge_x - WIRE // 2, bus_y - WIRE // 2, second_bus[0] + VIA_PAD // 2, bus_y + WIRE // 2)
    drawing.via(0, second_bus[0] + VIA_PAD // 2, bus_y)

    # CURRENT SOURCES
    pmos_rows, x = [], pair_x
    for gates, strips in sources:
        pmos_rows.append(Row(drawing, x, pmos_y, "p", source_width, source_length, gates, strips))
        x = pmos_rows[-1].right + SOURCE_ROW_GAP
    pmos_top = pmos_y + source_width
    pmos_right = pmos_rows[-1].right
    for left_row, right_row in zip(pmos_rows, pmos_rows[1:]):
        drawing.box("pSD", left_row.right, pmos_y - PSD_GATE, right_row.x, pmos_top + PSD_GATE)
    buses = [row.bar(net["bias"], "bottom") for row in pmos_rows]
    drawing.box("Metal1", 0, buses[0][1], buses[-1][2], buses[0][3])
    well_tie_y = pmos_top + SOURCES_TO_WELL_TIE
    vdd_rail = (0, well_tie_y - VDD_RAIL_OVER_TIE, pmos_right + WELL_OVER_ACTIV, well_tie_y + TIE + VDD_RAIL_OVER_TIE)
    for row in pmos_rows:
        row.pads("top")
        row.extend(net["supply"], vdd_rail[1] + STRIP_INTO_RAIL)
        row.extend(net["bias"], (buses[0][1] + buses[0][3]) // 2)
    tap(drawing, pair_x, well_tie_y, pmos_right, well_tie_y + TIE, "n")
    drawing.box("Metal1", *vdd_rail)
    drawing.box("NWell", pair_x - WELL_OVER_ACTIV, pmos_y - WELL_OVER_ACTIV,
                pmos_right + WELL_OVER_ACTIV, well_tie_y + TIE + WELL_OVER_TIE)

    # NULLING RESISTOR
    # The links and the via stack meet the contact heads that the kit's rppd draws.
    segments = record.of_model("rppd")
    if len({(segment["w_nm"], segment["l_nm"]) for segment in segments}) > 1:
        record.fail("the rppd segments of Rz differ in size, where the floorplan draws one segment cell")
    rz_width, rz_length = segments[0]["w_nm"], segments[0]["l_nm"]
    segment = kit_cell(layout, "rppd", {"w": um(rz_width), "l": um(rz_length), "b": "0"})
    heads = shapes_of(layout, segment, "Metal1")
    if len(heads) != 2:
        raise ValueError(f"the kit's rppd has {len(heads)} Metal1 shapes, not a contact head at each end")
    low_head, high_head = heads
    rz_x, rz_y = tail_track + RZ_FROM_TAIL_TRACK, bus_top + RZ_ABOVE_NMOS_BUS
    lefts = [rz_x + index * (rz_width + RZ_SPACE) for index in range(len(segments))]
    for left in lefts:
        drawing.place(segment, left, rz_y)
    for index, (left, right) in enumerate(zip(lefts, lefts[1:])):
        head = high_head if index % 2 == 0 else low_head
        drawing.box("Metal1", left + head.left, rz_y + head.bottom, right + head.right, rz_y + head.top)
    drawing.box("Metal1", lefts[0] + low_head.left, second_bus[1], lefts[0] + low_head.right, rz_y + low_head.top)

    # MILLER CAPACITOR
    # Cc is placed by the frame of the kit's cmim, its Metal5 bottom plate.
    capacitor = record.devices["XCC"]
    stack_x, stack_y = lefts[-1] + rz_width + STACK_FROM_RZ, rz_y + low_head.top - VIA_PAD // 2
    drawing.box("Metal1", lefts[-1] + low_head.left, stack_y - VIA_PAD // 2, stack_x + VIA_PAD // 2, rz_y + low_head.top)
    drawing.stack(stack_x, stack_y, 0, 5)
    cc_x, cc_y = stack_x + CC_FROM_STACK, rz_y + CC_ABOVE_RZ
    cmim = kit_cell(layout, "cmim", {"w": um(capacitor["w_nm"]), "l": um(capacitor["l_nm"])})
    frame = cmim.bbox()
    [plate] = shapes_of(layout, cmim, "TopMetal1")
    drawing.place(cmim, cc_x - frame.left, cc_y - frame.bottom)
    cc_right, cc_top = cc_x + frame.width(), cc_y + frame.height()
    plate_x, plate_y = cc_x - frame.left + plate.left, cc_y - frame.bottom + plate.bottom
    drawing.box("TopMetal1", stack_x - TOPMETAL // 2, stack_y - TOPMETAL // 2, plate_x + TOPMETAL, plate_y + TOPMETAL)

    # OUTPUT
    out_track = max(cc_right, second.right, pmos_right + WELL_OVER_ACTIV) + OUT_TRACK_SPACE
    out_low = nmos_y + out_width // 2
    out_high = pmos_y + SOURCE_RAIL_INSET
    rail(drawing, [second], net["output"], out_low, (out_track,))
    rail(drawing, pmos_rows, net["output"], out_high, (out_track,))
    rail(drawing, pmos_rows, net["tail"], pmos_top - SOURCE_RAIL_INSET, (tail_track,))

    # A short input pair leaves the middle of Cc above the current sources, so the track runs on up to its tab.
    tab_y = (cc_y + cc_top) // 2
    drawing.box("Metal3", out_track - WIRE // 2, out_low, out_track + WIRE // 2, max(out_high, tab_y))
    drawing.via(1, out_track, out_low)
    drawing.via(1, out_track, out_high)
    drawing.box("Metal5", cc_right - TAB_OVER_CC, tab_y - VIA_PAD, out_track + VIA_PAD // 2, tab_y + VIA_PAD)
    drawing.stack(out_track, tab_y, 2, 4)

    drawing.box("Metal3", tail_track - WIRE // 2, tail_y, tail_track + WIRE // 2, pmos_top - SOURCE_RAIL_INSET)
    drawing.via(1, tail_track, tail_y)
    drawing.via(1, tail_track, pmos_top - SOURCE_RAIL_INSET)

    # SUBSTRATE TIES
    right_edge = out_track + EDGE_FROM_OUT_TRACK
    tap_top = SUBSTRATE_TAP_INSET + SUBSTRATE_TAP_HEIGHT
    tap(drawing, SUBSTRATE_TAP_INSET, SUBSTRATE_TAP_INSET, right_edge - SUBSTRATE_TAP_INSET, tap_top, "p")
    drawing.box("Metal1", 0, 0, right_edge, SUBSTRATE_STRIP)
    drawing.box("Metal1", substrate_ring[0], SUBSTRATE_STRIP // 2, substrate_ring[0] + TIE, substrate_ring[1] + TIE)

    # THICK OXIDE
    oxide = pya.Region()
    oxide.insert(pya.Box(0, 0, right_edge, nmos_top + OXIDE_OVER_ACTIV))
    oxide.insert(pya.Box(*grown(substrate_ring, OXIDE_OVER_ACTIV)))
    oxide.insert(pya.Box(*grown((pair_x, pmos_y, pmos_right, well_tie_y + TIE), OXIDE_OVER_ACTIV)))
    drawing.region("ThickGateOx", oxide.sized(OXIDE_GAP // 2).sized(-OXIDE_GAP // 2))

    # PORTS
    inn_y, inp_y = (inn_bus[1] + inn_bus[3]) // 2, (inp_bus[1] + inp_bus[3]) // 2
    places = {
        "supply": ("Metal1", (0, vdd_rail[1], PIN_ON_RAIL, vdd_rail[3])),
        "ground": ("Metal1", (0, 0, PIN_ON_RAIL, SUBSTRATE_STRIP)),
        "noninverting": ("Metal2", (0, inp_y - WIRE // 2, PIN_ON_WIRE, inp_y + WIRE // 2)),
        "inverting": ("Metal2", (0, inn_y - WIRE // 2, PIN_ON_WIRE, inn_y + WIRE // 2)),
        "output": ("Metal3", (out_track - WIRE // 2, out_low, out_track + WIRE // 2, out_low + PIN_ON_WIRE)),
        "bias": ("Metal1", (0, buses[0][1], PIN_ON_WIRE, buses[0][3])),
    }
    record.label(drawing, net, places)
    return cell


# Writes to a part file first, so a failed write leaves no GDS behind.
def write(layout, path):
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path + ".part", options)
    os.replace(path + ".part", path)


def new_layout():
    layout = pya.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    return layout


# Refusals print one line and exit 1. A ValueError of the drawing is a size that the floorplan
# cannot draw, so it is reported against the record too.
def run(draw, given, names):
    try:
        missing = [name for name in names if not isinstance(given.get(name), str) or not given[name]]
        if missing:
            raise RecordError(f"give {', '.join(missing)} with -rd NAME=VALUE")
        paths = [given[name] for name in names]
        try:
            layout = draw(*paths[:-1])
        except ValueError as error:
            raise RecordError(f"{paths[0]}: cannot be drawn: {error}")
        write(layout, paths[-1])
    except (RecordError, KitError) as error:
        print(f"layout: {error}", file=sys.stderr)
        sys.exit(1)


def core_layout(record_path):
    layout = new_layout()
    draw_core(layout, Record(record_path, "opamp_core"))
    return layout


if __name__ == "__main__":
    run(core_layout, globals(), ("record", "out"))
