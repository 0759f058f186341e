import json
import os
import sys

import pya

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import BAR, BAR_GAP, TOPMETAL, VIA, VIA_PAD, WIRE, Drawing, Row, islands, kit_cell, nm, rail, ring, row_span, tap

TERMINALS = {  # drain, gate, source
    "M1": ("mir", "inn", "tail"), "M2": ("st1", "inp", "tail"),
    "M3": ("mir", "mir", "vss"), "M4": ("st1", "mir", "vss"),
    "M5": ("tail", "ibias", "vdd"), "M6": ("out", "st1", "vss"),
    "M7": ("out", "ibias", "vdd"), "M8": ("ibias", "ibias", "vdd"),
}
PORTS = ["vdd", "vss", "inp", "inn", "out", "ibias"]

TIE = 500  # width of every tie ring and strip
WELL = 620  # NWell around Activ, and from NWell to a substrate tie


def finger(devices, name):
    device = devices[name]
    return nm(device["w_um"] / device["fingers"]), nm(device["l_um"]), device["fingers"]


def matched(devices, *names, counted=True):
    sizes = {finger(devices, name)[:3 if counted else 2] for name in names}
    if len(sizes) > 1:
        agreed = "finger width, length and count" if counted else "finger width and length"
        raise ValueError(f"{', '.join(names)} must have the same {agreed} to be interdigitated")
    return sizes.pop()


def cross_coupled(first, second, count):
    if count % 2:
        raise ValueError(f"{first} and {second} need an even finger count, not {count}")
    return [first, second, second, first] * (count // 2)


def draw_core(layout, sizes):
    cell = layout.create_cell("opamp_core")
    drawing = Drawing(layout, cell)
    devices = sizes["devices"]

    pair_width, pair_length, pair_count = matched(devices, "M1", "M2")
    load_width, load_length, load_count = matched(devices, "M3", "M4")
    out_width, out_length, out_count = finger(devices, "M6")
    source_width, source_length = matched(devices, "M5", "M7", "M8", counted=False)
    tail_count, output_count, bias_count = (devices[name]["fingers"] for name in ("M5", "M7", "M8"))

    # FINGER ORDERS
    # End dummies take gate, drain and source from the diffusion they share (mir at the pair's ends),
    # because signoff's LVS drops a dummy only when all three terminals are one net.
    [(pair_gates, pair_strips)] = islands(cross_coupled("M1", "M2", pair_count), TERMINALS)
    [(load_gates, load_strips)] = islands(cross_coupled("M3", "M4", load_count), TERMINALS)
    [(out_gates, out_strips)] = islands(["M6"] * out_count, TERMINALS)
    left = ["M7"] * ((output_count + 1) // 2) + ["M5"] * ((tail_count + 1) // 2)
    right = ["M5"] * (tail_count // 2) + ["M7"] * (output_count // 2)
    sources = islands(left + ["M8"] * bias_count + right, TERMINALS)

    # FLOORPLAN
    pair_row = row_span(len(pair_gates), pair_length)
    load_row = row_span(len(load_gates), load_length)
    nmos_y = 1500
    nmos_top = nmos_y + max(load_width, out_width)
    bus_top = nmos_top + BAR_GAP + BAR - 20
    pair_margin = 1200 + TIE + 2 * WELL + TIE  # pair Activ to the outer edge of its substrate ring
    pair_x, pair_y = 4000, bus_top + 400 + pair_margin
    pair_top = pair_y + pair_width
    pmos_y = pair_top + 4800
    load_x = pair_x + pair_row // 2 - load_row // 2
    out_x = load_x + load_row + 1500

    # INPUT PAIR
    pair = Row(drawing, pair_x, pair_y, "p", pair_width, pair_length, pair_gates, pair_strips)
    inn_bus = pair.bar("inn", "bottom")
    inp_bus = pair.bar("inp", "top")
    pair.pads("top")
    well_tie = ring(drawing, pair_x - 800, pair_y - 1200, pair.right + 800, pair_top + 1200, TIE, "n")
    nwell = (well_tie[0] - WELL, well_tie[1] - WELL, well_tie[2] + WELL, well_tie[3] + WELL)
    drawing.box("NWell", *nwell)
    substrate_ring = ring(drawing, nwell[0] - WELL, nwell[1] - WELL, nwell[2] + WELL, nwell[3] + WELL, TIE, "p")
    pair_centre = (pair_x + pair.right) // 2
    mir_track, st1_track = pair_centre - 900, pair_centre + 900
    tail_track = substrate_ring[2] + 500

    mir_y, st1_y, tail_y = pair_y + 1000, pair_y + 2000, pair_top - 1000
    rail(drawing, [pair], "mir", mir_y, (mir_track,))
    rail(drawing, [pair], "st1", st1_y, (st1_track,))
    tie_sides = (well_tie[0] + TIE // 2, well_tie[2] - TIE // 2)
    rail(drawing, [pair], "tail", tail_y, tie_sides + (tail_track,))
    for x in tie_sides:
        drawing.box("Via1", x - VIA // 2, tail_y - VIA // 2, x + VIA // 2, tail_y + VIA // 2)

    for bus in (inn_bus, inp_bus):
        y = (bus[1] + bus[3]) // 2
        drawing.via(0, bus[0] + 200, y)
        drawing.box("Metal2", 0, y - WIRE // 2, bus[0] + 200, y + WIRE // 2)

    # MIRROR LOAD
    load = Row(drawing, load_x, nmos_y, "n", load_width, load_length, load_gates, load_strips)
    load_bus = load.bar("mir", "top")
    load.extend("mir", load_bus[3])
    load.extend("vss", 450)
    bridge_x = load.right + 750
    st1_low = nmos_y + load_width // 2
    rail(drawing, [load], "st1", st1_low, (st1_track, bridge_x))

    drawing.box("Metal3", mir_track - WIRE // 2, (load_bus[1] + load_bus[3]) // 2, mir_track + WIRE // 2, mir_y)
    drawing.stack(mir_track, (load_bus[1] + load_bus[3]) // 2, 0, 2)
    drawing.via(1, mir_track, mir_y)
    drawing.box("Metal3", st1_track - WIRE // 2, st1_low, st1_track + WIRE // 2, st1_y)
    drawing.via(1, st1_track, st1_low)
    drawing.via(1, st1_track, st1_y)

    # SECOND STAGE
    second = Row(drawing, out_x, nmos_y, "n", out_width, out_length, out_gates, out_strips)
    second_bus = second.bar("st1", "top")
    second.pads("bottom")
    second.extend("vss", 450)
    bus_y = (second_bus[1] + second_bus[3]) // 2
    drawing.box("Metal2", bridge_x - WIRE // 2, st1_low, bridge_x + WIRE // 2, bus_y + WIRE // 2)
    drawing.box("Metal2", bridge_x - WIRE // 2, bus_y - WIRE // 2, second_bus[0] + 200, bus_y + WIRE // 2)
    drawing.via(0, second_bus[0] + 200, bus_y)

    # CURRENT SOURCES
    pmos_rows, x = [], pair_x
    for gates, strips in sources:
        pmos_rows.append(Row(drawing, x, pmos_y, "p", source_width, source_length, gates, strips))
        x = pmos_rows[-1].right + 500
    pmos_top = pmos_y + source_width
    pmos_right = pmos_rows[-1].right
    for left_row, right_row in zip(pmos_rows, pmos_rows[1:]):
        drawing.box("pSD", left_row.right, pmos_y - 400, right_row.x, pmos_top + 400)
    buses = [row.bar("ibias", "bottom") for row in pmos_rows]
    drawing.box("Metal1", 0, buses[0][1], buses[-1][2], buses[0][3])
    for row in pmos_rows:
        row.pads("top")
        row.extend("vdd", pmos_top + 1000)
        row.extend("ibias", buses[0][1] + 130)
    tap(drawing, pair_x, pmos_top + 800, pmos_right, pmos_top + 1300, "n")
    vdd_rail = (0, pmos_top + 600, pmos_right + WELL, pmos_top + 1500)
    drawing.box("Metal1", *vdd_rail)
    drawing.box("NWell", pair_x - WELL, pmos_y - WELL, pmos_right + WELL, pmos_top + 1300 + WELL)

    # NULLING RESISTOR
    resistor = sizes["rz"]
    if resistor["segments"] % 2:
        raise ValueError("Rz needs an even segment count to end beside the capacitor")
    rz_width, rz_length = nm(resistor["w_um"]), nm(resistor["l_um"])
    segment = kit_cell(layout, "rppd", {"w": f"{resistor['w_um']:g}u", "l": f"{resistor['l_um']:g}u", "b": "0"})
    rz_x, rz_y = tail_track + 600, bus_top + 860
    lefts = [rz_x + index * (rz_width + 1000) for index in range(resistor["segments"])]
    for left in lefts:
        drawing.place(segment, left, rz_y)
    for index, (left, right) in enumerate(zip(lefts, lefts[1:])):
        y = rz_y + rz_length + 130 if index % 2 == 0 else rz_y - 430
        drawing.box("Metal1", left + 20, y, right + rz_width - 20, y + 300)
    drawing.box("Metal1", lefts[0] + 20, second_bus[1], lefts[0] + rz_width - 20, rz_y - 130)

    # MILLER CAPACITOR
    capacitor = sizes["cc"]
    stack_x, stack_y = lefts[-1] + rz_width + 500, rz_y - 330
    drawing.box("Metal1", lefts[-1] + 20, stack_y - 200, stack_x + 200, rz_y - 130)
    drawing.stack(stack_x, stack_y, 0, 5)
    cc_x, cc_y = stack_x + 1000, rz_y + 500
    drawing.place(kit_cell(layout, "cmim", {"w": f"{capacitor['w_um']:g}u", "l": f"{capacitor['l_um']:g}u"}), cc_x + 600, cc_y + 600)
    cc_right, cc_top = cc_x + nm(capacitor["w_um"]) + 1200, cc_y + nm(capacitor["l_um"]) + 1200
    drawing.box("TopMetal1", stack_x - TOPMETAL // 2, stack_y - TOPMETAL // 2, cc_x + 860 + TOPMETAL, cc_y + 860 + TOPMETAL)

    # OUTPUT
    out_track = max(cc_right, second.right, pmos_right + WELL) + 800
    out_low = nmos_y + out_width // 2
    out_high = pmos_y + 600
    rail(drawing, [second], "out", out_low, (out_track,))
    rail(drawing, pmos_rows, "out", out_high, (out_track,))
    rail(drawing, pmos_rows, "tail", pmos_top - 600, (tail_track,))
    drawing.box("Metal3", out_track - WIRE // 2, out_low, out_track + WIRE // 2, out_high)
    drawing.via(1, out_track, out_low)
    drawing.via(1, out_track, out_high)
    tab_y = (cc_y + cc_top) // 2
    drawing.box("Metal5", cc_right - 1000, tab_y - VIA_PAD, out_track + VIA_PAD // 2, tab_y + VIA_PAD)
    drawing.stack(out_track, tab_y, 2, 4)

    drawing.box("Metal3", tail_track - WIRE // 2, tail_y, tail_track + WIRE // 2, pmos_top - 600)
    drawing.via(1, tail_track, tail_y)
    drawing.via(1, tail_track, pmos_top - 600)

    # SUBSTRATE TIES
    right_edge = out_track + 500
    tap(drawing, 300, 300, right_edge - 300, 700, "p")
    drawing.box("Metal1", 0, 0, right_edge, 900)
    drawing.box("Metal1", substrate_ring[0], 450, substrate_ring[0] + TIE, substrate_ring[1] + TIE)

    # THICK OXIDE
    oxide = pya.Region()
    oxide.insert(pya.Box(0, 0, right_edge, nmos_top + 400))
    oxide.insert(pya.Box(substrate_ring[0] - 400, substrate_ring[1] - 400, substrate_ring[2] + 400, substrate_ring[3] + 400))
    oxide.insert(pya.Box(pair_x - 400, pmos_y - 400, pmos_right + 400, pmos_top + 1700))
    drawing.region("ThickGateOx", oxide.sized(450).sized(-450))

    # PORTS
    inn_y, inp_y = (inn_bus[1] + inn_bus[3]) // 2, (inp_bus[1] + inp_bus[3]) // 2
    ports = {
        "vdd": ("Metal1", (0, vdd_rail[1], 1000, vdd_rail[3])),
        "vss": ("Metal1", (0, 0, 1000, 900)),
        "inp": ("Metal2", (0, inp_y - WIRE // 2, 600, inp_y + WIRE // 2)),
        "inn": ("Metal2", (0, inn_y - WIRE // 2, 600, inn_y + WIRE // 2)),
        "out": ("Metal3", (out_track - WIRE // 2, out_low, out_track + WIRE // 2, out_low + 600)),
        "ibias": ("Metal1", (0, buses[0][1], 600, buses[0][3])),
    }
    for name in PORTS:
        metal, box = ports[name]
        drawing.pin(metal, name, *box)
    return cell, ports


def write(layout, path):
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path, options)


def new_layout():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


if __name__ == "__main__":
    with open(sizes) as file:
        design = json.load(file)
    layout = new_layout()
    draw_core(layout, design)
    write(layout, out)
