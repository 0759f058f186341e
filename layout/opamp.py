import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Drawing, pins
from opamp_core import new_layout, run
from record import Record


def draw_top(layout, record, core_path):
    if record.devices:
        record.fail(f"the top cell draws no devices, but lists {', '.join(record.devices)}")
    if len(record.instances) != 1:
        record.fail(f"the top cell places one core, not {len(record.instances)} instances")
    [instance] = record.instances.values()

    # CORE
    try:
        layout.read(core_path)
    except RuntimeError as error:
        record.fail(f"the core's GDS {core_path} cannot be read: {error}")
    if not layout.has_cell(instance["cell"]):
        record.fail(f"the core's GDS {core_path} holds no cell {instance['cell']}")
    if layout.has_cell(record.cell):
        record.fail(f"the core's GDS {core_path} already holds a cell {record.cell}")
    core = layout.cell(instance["cell"])
    cell = layout.create_cell(record.cell)
    drawing = Drawing(layout, cell)
    drawing.place(core, 0, 0)

    # PORTS
    # Each port of the top is labelled over the pin of the core port that it is wired to.
    found = {}
    for label, metal, box in pins(layout, core):
        found.setdefault(label, (metal, box))
    for port in instance["nets"]:
        if port not in found:
            record.fail(f"port {port} of {instance['name']} has no pin in {instance['cell']} of {core_path}")
    for port in record.ports:
        wired = [core_port for core_port, net in instance["nets"].items() if net == port]
        if not wired:
            record.fail(f"port {port} is wired to no port of {instance['name']}")
        metal, box = found[wired[0]]
        drawing.pin(metal, port, box.left, box.bottom, box.right, box.top)
    return cell


def top_layout(record_path, core_path):
    layout = new_layout()
    draw_top(layout, Record(record_path, "opamp"), core_path)
    return layout


if __name__ == "__main__":
    run(top_layout, globals(), ("record", "core", "out"))
