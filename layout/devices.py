import pya

from kit import drawn, layer_number, rule

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# RULES OF THE KIT (nm)
GRID = rule("grid")
CONT, CONT_SPACE = rule("Cnt_a"), rule("Cnt_b")
CONT_ACTIV, CONT_POLY = rule("Cnt_c"), rule("Cnt_d")  # Activ and GatPoly enclosure of Cont
POLY_CONT_ACTIV = rule("Cnt_e")  # contact on poly to Activ
CONT_GATE = rule("Cnt_f")  # contact on Activ to GatPoly
ENDCAP = rule("Gat_c")
METAL_ENDCAP = rule("M1_c1")  # Metal1 endcap enclosure of Cont
CUT = {"Via1": rule("V1_a"), "Via2": rule("Vn_a"), "Via3": rule("Vn_a"), "Via4": rule("Vn_a"), "TopVia1": rule("TV1_a")}
VIA, TOPVIA = CUT["Via1"], CUT["TopVia1"]
TOPMETAL = rule("TM1_a")
PSD_ACTIV = rule("pSD_c")  # pSD enclosure of P+Activ in NWell
PSD_TIE = rule("pSD_c1")  # pSD enclosure of P+Activ in PWell
PSD_GATE = rule("pSD_i1")  # pSD enclosure of a thick-oxide PFET gate
WELL_OVER_ACTIV = rule("NW_c1")  # NWell enclosure of thick-oxide P+Activ
WELL_OVER_TIE = rule("NW_e1")  # NWell enclosure of a thick-oxide NWell tie
WELL_TO_TIE = rule("NW_f1")  # NWell to a thick-oxide substrate tie

# DRAWN SIZES (nm)
END, INNER = CONT_ACTIV + CONT + CONT_GATE, 2 * CONT_GATE + CONT  # outer and shared diffusion widths
STRIP = CONT + 2 * METAL_ENDCAP  # Metal1 over a diffusion strip
BAR = CONT + 2 * CONT_POLY  # height of a contacted poly bar
BUS_INSET = CONT_POLY - METAL_ENDCAP  # Metal1 bus inside its poly bar
BAR_GAP = drawn(360, POLY_CONT_ACTIV - CONT_POLY, "Cnt_e")  # poly bar distance from Activ
BAR_OVERLAP = 10  # bar poly from inside Activ, to merge with its gates
PAD_REACH = 200  # Metal1 of a dummy's pad into its diffusion strips
VIA_PAD = drawn(400, VIA + 2 * rule("V1_c1"), "V1_c1")  # metal pad on every via below TopVia1
TOPVIA_METAL5 = drawn(700, TOPVIA + 2 * rule("TV1_c"), "TV1_c")  # Metal5 pad under TopVia1
TOPVIA_TOPMETAL = drawn(TOPMETAL, TOPVIA + 2 * rule("TV1_d"), "TV1_d")  # TopMetal1 pad over TopVia1
WIRE = drawn(300, rule("Mn_a"), "Mn_a")  # Metal2 and Metal3 wires
RAIL_END = 100  # Metal2 rail past its last via
FINGER_GRID = 10  # grid of the netlist's finger sizes


def snap(value, grid=GRID):
    return value - value % grid


def grown(box, margin):
    left, bottom, right, top = box
    return left - margin, bottom - margin, right + margin, top + margin


def row_span(count, length):
    return 2 * END + count * length + (count - 1) * INNER


def gate_left(x, length, index):
    """Left edge of gate index in a row of gates of length from x."""
    return x + END + index * (length + INNER)


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def layer(self, name, purpose="drawing"):
        return self.layout.layer(*layer_number(name, purpose))

    def box(self, name, left, bottom, right, top):
        self.cell.shapes(self.layer(name)).insert(pya.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def region(self, name, region):
        self.cell.shapes(self.layer(name)).insert(region)

    def cuts(self, name, left, bottom, right, top, size, space, enclosure=0):
        left, bottom, right, top = left + enclosure, bottom + enclosure, right - enclosure, top - enclosure
        columns, rows = ((right - left + space) // (size + space), (top - bottom + space) // (size + space))
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {name} in {right - left} x {top - bottom} nm")
        x = left + snap((right - left - columns * size - (columns - 1) * space) // 2)
        y = bottom + snap((top - bottom - rows * size - (rows - 1) * space) // 2)
        for column in range(columns):
            for row in range(rows):
                left_cut, bottom_cut = x + column * (size + space), y + row * (size + space)
                self.box(name, left_cut, bottom_cut, left_cut + size, bottom_cut + size)

    def via(self, lower, x, y):
        """One cut from metal index lower to the next, with pads on both metals."""
        size = CUT[VIAS[lower]]
        pads = {"Metal5": TOPVIA_METAL5, "TopMetal1": TOPVIA_TOPMETAL} if VIAS[lower] == "TopVia1" else {}
        for level in (lower, lower + 1):
            pad = pads.get(METALS[level], VIA_PAD)
            self.box(METALS[level], x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2)
        self.box(VIAS[lower], x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def stack(self, x, y, low, high):
        for level in range(low, high):
            self.via(level, x, y)

    def pin(self, metal, text, left, bottom, right, top):
        self.cell.shapes(self.layer(metal, "pin")).insert(pya.Box(left, bottom, right, top))
        self.cell.shapes(self.layer(metal, "text")).insert(pya.Text(text, pya.Trans(pya.Point((left + right) // 2, (bottom + top) // 2))))

    def place(self, cell, x, y):
        self.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))


def pins(layout, cell):
    """Every pin that Drawing.pin left in cell, as its label, metal and box, in metal order."""
    found = []
    for metal in METALS:
        labels, shapes = (layout.find_layer(*layer_number(metal, purpose)) for purpose in ("text", "pin"))
        if labels is None or shapes is None:
            continue
        boxes = [shape.bbox() for shape in cell.shapes(shapes).each()]
        for label in cell.shapes(labels).each(pya.Shapes.STexts):
            point = label.text_trans.disp.to_p()
            found += [(label.text_string, metal, box) for box in boxes if box.contains(point)]
    return found


# Sizes go to the kit's PCells exactly as the netlist writes them (10000010 nm is 10000.01u).
def um(value):
    return f"{value // 1000}.{value % 1000:03d}".rstrip("0").rstrip(".") + "u"


def kit_cell(layout, name, parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise RuntimeError(f"the kit's PCell {name} is not loaded; set KLAYOUT_PATH to the kit's libs.tech/klayout")
    return cell


def tap(drawing, left, bottom, right, top, kind):
    drawing.box("Activ", left, bottom, right, top)
    drawing.box("Metal1", left, bottom, right, top)
    drawing.cuts("Cont", left, bottom, right, top, CONT, CONT_SPACE, (min(right - left, top - bottom) - CONT) // 2)
    if kind == "p":
        drawing.box("pSD", left - PSD_TIE, bottom - PSD_TIE, right + PSD_TIE, top + PSD_TIE)


def ring(drawing, left, bottom, right, top, width, kind):
    sides = [(left - width, bottom - width, right + width, bottom), (left - width, top, right + width, top + width),
             (left - width, bottom, left, top), (right, bottom, right + width, top)]
    for side_left, side_bottom, side_right, side_top in sides:
        drawing.box("Activ", side_left, side_bottom, side_right, side_top)
        drawing.box("Metal1", side_left, side_bottom, side_right, side_top)
        drawing.cuts("Cont", side_left, side_bottom, side_right, side_top, CONT, CONT_SPACE, (width - CONT) // 2)
    if kind == "p":
        outer = pya.Region(pya.Box(*grown((left, bottom, right, top), width + PSD_TIE)))
        drawing.region("pSD", outer - pya.Region(pya.Box(*grown((left, bottom, right, top), -PSD_TIE))))
    return left - width, bottom - width, right + width, top + width


def islands(order, terminals):
    """Gate and strip nets for fingers in order, which share diffusions; a finger that cannot share starts a new island.

    An island begins on a source unless the next finger needs the drain there, and ends in a dummy at both sides."""
    found, gates, strips = [], [], []
    for index, device in enumerate(order):
        drain, gate, source = terminals[device]
        if strips and strips[-1] not in (drain, source):
            found.append((gates, strips))
            gates, strips = [], []
        if not strips:
            following = terminals[order[index + 1]][::2] if index + 1 < len(order) else (drain,)
            strips.append(source if drain in following or source not in following else drain)
        gates.append(gate)
        strips.append(drain if strips[-1] == source else source)
    found.append((gates, strips))
    return [([strips[0]] + gates + [strips[-1]], [strips[0]] + strips + [strips[-1]]) for gates, strips in found]


class Row:
    """Fingers of one width and length in a single Activ, every diffusion contacted over its full width."""

    def __init__(self, drawing, x, y, kind, width, length, gates, strips):
        if width % FINGER_GRID or length % FINGER_GRID:
            raise ValueError(f"finger {width} x {length} nm is off the {FINGER_GRID} nm grid")
        if len(strips) != len(gates) + 1:
            raise ValueError("a row needs one more diffusion than gates")
        self.drawing, self.x, self.y, self.joined = drawing, x, y, set()
        self.length, self.gates, self.strips = length, gates, strips
        self.gate_left = [gate_left(x, length, index) for index in range(len(gates))]
        self.centres = [x + CONT_ACTIV + CONT // 2] + [left + length + CONT_GATE + CONT // 2 for left in self.gate_left]
        self.right = x + row_span(len(gates), length)
        self.top = y + width

        drawing.box("Activ", x, y, self.right, self.top)
        for centre in self.centres:
            drawing.cuts("Cont", centre - CONT // 2, y + CONT_ACTIV, centre + CONT // 2, self.top - CONT_ACTIV, CONT, CONT_SPACE)
            drawing.box("Metal1", centre - STRIP // 2, y, centre + STRIP // 2, self.top)
        for left in self.gate_left:
            drawing.box("GatPoly", left, y - ENDCAP, left + length, self.top + ENDCAP)
        if kind == "p":
            drawing.box("pSD", x - PSD_ACTIV, y - PSD_GATE, self.right + PSD_ACTIV, self.top + PSD_GATE)

    def outward(self, side, distance):
        return self.top + distance if side == "top" else self.y - distance

    def strips_of(self, net):
        return [centre for centre, strip in zip(self.centres, self.strips) if strip == net]

    def bar(self, net, side):
        """A poly bar joining every gate on net, contacted along its length. Returns its Metal1 bus."""
        self.joined.add(net)
        lefts = [left for left, gate in zip(self.gate_left, self.gates) if gate == net]
        left, right = lefts[0], lefts[-1] + self.length
        for gate_left in lefts:
            self.drawing.box("GatPoly", gate_left, self.outward(side, -BAR_OVERLAP), gate_left + self.length, self.outward(side, BAR_GAP))
        near, far = self.outward(side, BAR_GAP), self.outward(side, BAR_GAP + BAR)
        self.drawing.box("GatPoly", left, near, right, far)
        self.drawing.cuts("Cont", left, min(near, far), right, max(near, far), CONT, CONT_SPACE, CONT_POLY)
        strips = self.strips_of(net) or [left + STRIP // 2]
        left, right = min(left, strips[0] - STRIP // 2), max(right, strips[-1] + STRIP // 2)
        bus = (left, min(near, far) + BUS_INSET, right, max(near, far) - BUS_INSET)
        self.drawing.box("Metal1", *bus)
        return bus

    def pads(self, side):
        """A contacted poly head on every gate that no bar joins, its Metal1 joined to the diffusions on both sides."""
        for index, gate in enumerate(self.gates):
            if gate in self.joined:
                continue
            if self.strips[index] != gate or self.strips[index + 1] != gate:
                raise ValueError(f"only a dummy shorted to its diffusions can be tied off by its pad, not a gate on {gate}")
            left, centre = self.gate_left[index], self.gate_left[index] + self.length // 2
            self.drawing.box("GatPoly", left, self.outward(side, 0), left + self.length, self.outward(side, POLY_CONT_ACTIV + CONT + CONT_POLY))
            near, far = self.outward(side, POLY_CONT_ACTIV), self.outward(side, POLY_CONT_ACTIV + CONT)
            self.drawing.box("Cont", centre - CONT // 2, near, centre + CONT // 2, far)
            self.drawing.box("Metal1", self.centres[index] - STRIP // 2, self.outward(side, -PAD_REACH),
                             self.centres[index + 1] + STRIP // 2, self.outward(side, POLY_CONT_ACTIV + CONT + METAL_ENDCAP))

    def extend(self, net, to):
        """Carry the Metal1 of every diffusion on net out to the height to."""
        middle = (self.y + self.top) // 2
        for centre in self.strips_of(net):
            self.drawing.box("Metal1", centre - STRIP // 2, middle, centre + STRIP // 2, to)


def rail(drawing, rows, net, centre, reach=()):
    """A Metal2 rail at height centre with a Via1 on every diffusion of net in rows; reach widens it to other x."""
    xs = [x for row in rows for x in row.strips_of(net)]
    left, right = min(xs + list(reach)) - VIA // 2 - RAIL_END, max(xs + list(reach)) + VIA // 2 + RAIL_END
    drawing.box("Metal2", left, centre - WIRE // 2, right, centre + WIRE // 2)
    for x in xs:
        drawing.box("Via1", x - VIA // 2, centre - VIA // 2, x + VIA // 2, centre + VIA // 2)
