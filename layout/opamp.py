import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import BAR, BAR_GAP, VIA_PAD, WIRE, Drawing, Row, islands, pins, tap
from opamp_bias import TIE as RING
from opamp_core import (NMOS_ROW_Y, OXIDE_OVER_ACTIV, SUBSTRATE_STRIP, SUBSTRATE_TAP_HEIGHT, SUBSTRATE_TAP_INSET, finger, new_layout,
                        run)
from record import Record

# FLOORPLAN (nm)
BIAS_ABOVE_CORE = 1500
REFERENCE_TRACK, SUPPLY_TRACK = 2000, 3000  # Metal3 tracks left of the core, from its edge
EDGE_FROM_TRACK = 500
CLAMP_FROM_CORE = 1500
STRAP_FROM_CLAMP = 1500
STRAP = 2000  # ground strap from the core's strip up to the ring of the reference
PIN_LENGTH = 600

# WIRING
# Pins of the placed cells and devices that the floorplan joins, grouped by the role of their net.
JOINED = {
    "supply": ("Xcore.vdd", "Xbias.vdd"),
    "ground": ("Xcore.vss", "Xbias.vss", "XMC.s", "XMC.b"),
    "reference": ("Xcore.ibias", "Xbias.ibias"),
    "output": ("Xcore.out", "XMC.d"),
    "noninverting": ("Xcore.inp",),
    "inverting": ("Xcore.inn",),
    "enable": ("Xbias.en",),
    "ready": ("Xbias.bias_ok",),
    "clamp": ("XMC.g",),
}
CELLS = {"Xcore": "opamp_core", "Xbias": "opamp_bias"}
CLAMP = "XMC"


def nets_of(record):
    """The record's net for every role, once the record is seen to wire what the floorplan draws."""
    for name, cell in CELLS.items():
        if name not in record.instances or record.instances[name]["cell"] != cell:
            record.fail(f"the top cell places {cell} as {name}")
    for name in record.instances:
        if name not in CELLS:
            record.fail(f"instance {name} has no place in the floorplan")
    record.get(CLAMP, "sg13_hv_nmos")
    for name in record.devices:
        if name != CLAMP:
            record.fail(f"device {name} has no place in the floorplan")

    return record.roles(JOINED)


def read_cell(layout, record, name, path):
    cell = CELLS[name]
    try:
        layout.read(path)
    except RuntimeError as error:
        record.fail(f"the GDS {path} of {name} cannot be read: {error}")
    if not layout.has_cell(cell):
        record.fail(f"the GDS {path} holds no cell {cell}")
    if layout.has_cell(record.cell):
        record.fail(f"the GDS {path} already holds a cell {record.cell}")
    found = {}
    for label, metal, box in pins(layout, layout.cell(cell)):
        found.setdefault(label, (metal, box))
    for port in record.instances[name]["nets"]:
        if port not in found:
            record.fail(f"port {port} of {name} has no pin in {cell} of {path}")
    return layout.cell(cell), found


def pin_of(record, found, name, port, metal, dy=0):
    """The box of a pin that the floorplan reaches on metal, moved up by dy."""
    if found[port][0] != metal:
        record.fail(f"pin {port} of {name} is on {found[port][0]}, where the floorplan reaches it on {metal}")
    box = found[port][1]
    return box.left, box.bottom + dy, box.right, box.top + dy


# A Metal3 track at x left of both cells joins a Metal2 pin of the reference to a Metal1 pin of the core.
def left_track(drawing, x, upper, lower):
    upper_y, lower_y = (upper[1] + upper[3]) // 2, (lower[1] + lower[3]) // 2
    drawing.box("Metal2", x - VIA_PAD // 2, upper[1], upper[2], upper[3])
    drawing.via(1, x, upper_y)
    drawing.box("Metal3", x - WIRE // 2, lower_y, x + WIRE // 2, upper_y)
    drawing.stack(x, lower_y, 0, 2)
    drawing.box("Metal1", x - VIA_PAD // 2, lower[1], lower[2], lower[3])


def draw_top(layout, record, core_path, bias_path):
    net = nets_of(record)
    core, core_pins = read_cell(layout, record, "Xcore", core_path)
    bias, bias_pins = read_cell(layout, record, "Xbias", bias_path)
    cell = layout.create_cell(record.cell)
    drawing = Drawing(layout, cell)
    frame, bias_frame = core.bbox(), bias.bbox()
    bias_y = frame.top + BIAS_ABOVE_CORE
    drawing.place(core, 0, 0)
    drawing.place(bias, 0, bias_y)
    right = max(frame.right, bias_frame.right)
    left = -SUPPLY_TRACK - EDGE_FROM_TRACK

    # REFERENCE CURRENT AND SUPPLY
    left_track(drawing, -REFERENCE_TRACK, pin_of(record, bias_pins, "Xbias", "ibias", "Metal2", bias_y),
               pin_of(record, core_pins, "Xcore", "ibias", "Metal1"))
    left_track(drawing, -SUPPLY_TRACK, pin_of(record, bias_pins, "Xbias", "vdd", "Metal2", bias_y),
               pin_of(record, core_pins, "Xcore", "vdd", "Metal1"))
    supply = pin_of(record, core_pins, "Xcore", "vdd", "Metal1")
    drawing.box("Metal1", left, supply[1], -SUPPLY_TRACK, supply[3])

    # CLAMP SWITCH
    # Level with the core's NMOS rows, its sources reach down into the core's ground strip, which is
    # carried on to the right with its tap.
    switch = record.devices[CLAMP]
    width, length, count = finger(record, CLAMP)
    terminals = {CLAMP: tuple(switch["terminals"][pin] for pin in "dgs")}
    [(gates, strips)] = islands([CLAMP] * count, terminals)
    clamp_x = frame.right + CLAMP_FROM_CORE
    row = Row(drawing, clamp_x, NMOS_ROW_Y, "n", width, length, gates[1:-1], strips[1:-1])
    bus = row.bar(net["clamp"], "top")
    row.extend(net["ground"], SUBSTRATE_STRIP // 2)
    if net["output"] not in row.strips:
        record.fail(f"{CLAMP} has no drain strip on {net['output']}")
    strap_x = row.right + STRAP_FROM_CLAMP
    if strap_x + STRAP > bias_frame.right:
        raise ValueError(f"the ground strap at x {strap_x} nm misses the ring of {CELLS['Xbias']}, {bias_frame.right} nm wide")
    drawing.box("Metal1", frame.right, 0, strap_x + STRAP, SUBSTRATE_STRIP)
    drawing.box("Metal1", strap_x, 0, strap_x + STRAP, bias_y + RING)
    tap(drawing, frame.right - SUBSTRATE_TAP_INSET, SUBSTRATE_TAP_INSET, row.right, SUBSTRATE_TAP_INSET + SUBSTRATE_TAP_HEIGHT, "p")
    drawing.box("ThickGateOx", frame.right, 0, row.right + OXIDE_OVER_ACTIV, row.top + BAR_GAP + BAR + OXIDE_OVER_ACTIV)

    # OUTPUT
    out = pin_of(record, core_pins, "Xcore", "out", "Metal3")
    out_y = out[1] + WIRE // 2
    for x in row.strips_of(net["output"]):
        drawing.stack(x, out_y, 0, 2)
    drawing.box("Metal3", out[0], out_y - WIRE // 2, right, out_y + WIRE // 2)
    clamp_y = (bus[1] + bus[3]) // 2
    drawing.via(0, bus[2] - VIA_PAD // 2, clamp_y)
    drawing.box("Metal2", bus[2] - VIA_PAD, clamp_y - WIRE // 2, right, clamp_y + WIRE // 2)

    # PORTS
    # Inputs, enable and ready are carried on Metal2 to the left edge, output and clamp to the right.
    places = {"supply": ("Metal1", (left, supply[1], left + PIN_LENGTH, supply[3])),
              "ground": ("Metal1", pin_of(record, core_pins, "Xcore", "vss", "Metal1")),
              "output": ("Metal3", (right - PIN_LENGTH, out_y - WIRE // 2, right, out_y + WIRE // 2)),
              "clamp": ("Metal2", (right - PIN_LENGTH, clamp_y - WIRE // 2, right, clamp_y + WIRE // 2))}
    for role, name, port, dy in (("noninverting", "Xcore", "inp", 0), ("inverting", "Xcore", "inn", 0),
                                  ("enable", "Xbias", "en", bias_y), ("ready", "Xbias", "bias_ok", bias_y)):
        found = pin_of(record, core_pins if name == "Xcore" else bias_pins, name, port, "Metal2", dy)
        drawing.box("Metal2", left, found[1], found[2], found[3])
        places[role] = ("Metal2", (left, found[1], left + PIN_LENGTH, found[3]))
    record.label(drawing, net, places)
    return cell


def top_layout(record_path, core_path, bias_path):
    layout = new_layout()
    draw_top(layout, Record(record_path, "opamp"), core_path, bias_path)
    return layout


if __name__ == "__main__":
    run(top_layout, globals(), ("record", "core", "bias", "out"))
