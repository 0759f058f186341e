import json
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Drawing
from opamp_core import PORTS, draw_core, new_layout, write


def draw_top(layout, sizes):
    core, ports = draw_core(layout, sizes)
    cell = layout.create_cell("opamp")
    drawing = Drawing(layout, cell)
    drawing.place(core, 0, 0)
    for name in PORTS:
        metal, box = ports[name]
        drawing.pin(metal, name, *box)
    return cell


if __name__ == "__main__":
    with open(sizes) as file:
        design = json.load(file)
    layout = new_layout()
    draw_top(layout, design)
    write(layout, out)
