import pya

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "pSD": 14, "NWell": 31, "ThickGateOx": 44,
    "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50,
    "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
PIN, LABEL = 2, 25

# RULES (nm)
CONT, CONT_SPACE, CONT_ACTIV, CONT_GATE, CONT_POLY = 160, 180, 70, 110, 70
POLY_CONT_ACTIV = 140  # contact on poly to Activ
ENDCAP = 180
END, INNER = CONT_ACTIV + CONT + CONT_GATE, 2 * CONT_GATE + CONT  # outer and shared diffusion widths
STRIP = 260  # Metal1 over a diffusion strip
VIA, VIA_PAD = 190, 400
TOPVIA, TOPVIA_METAL5, TOPMETAL = 420, 700, 1640
WIRE = 300
PSD_ACTIV, PSD_GATE = 180, 400
BAR_GAP, BAR = 360, 300  # poly bar distance from Activ and its height


def nm(value):
    return int(round(value * 1000))


def snap(value, grid=5):
    return value - value % grid


def row_span(count, length):
    return 2 * END + count * length + (count - 1) * INNER


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def layer(self, name, purpose=0):
        return self.layout.layer(LAYERS[name], purpose)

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
        size = TOPVIA if VIAS[lower] == "TopVia1" else VIA
        for level in (lower, lower + 1):
            pad = {"Metal5": TOPVIA_METAL5, "TopMetal1": TOPMETAL}.get(METALS[level], VIA_PAD) if size == TOPVIA else VIA_PAD
            self.box(METALS[level], x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2)
        self.box(VIAS[lower], x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def stack(self, x, y, low, high):
        for level in range(low, high):
            self.via(level, x, y)

    def pin(self, metal, text, left, bottom, right, top):
        number = LAYERS[metal]
        self.cell.shapes(self.layout.layer(number, PIN)).insert(pya.Box(left, bottom, right, top))
        self.cell.shapes(self.layout.layer(number, LABEL)).insert(pya.Text(text, pya.Trans(pya.Point((left + right) // 2, (bottom + top) // 2))))

    def place(self, cell, x, y):
        self.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))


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
        drawing.box("pSD", left - 30, bottom - 30, right + 30, top + 30)


def ring(drawing, left, bottom, right, top, width, kind):
    sides = [(left - width, bottom - width, right + width, bottom), (left - width, top, right + width, top + width),
             (left - width, bottom, left, top), (right, bottom, right + width, top)]
    for side_left, side_bottom, side_right, side_top in sides:
        drawing.box("Activ", side_left, side_bottom, side_right, side_top)
        drawing.box("Metal1", side_left, side_bottom, side_right, side_top)
        drawing.cuts("Cont", side_left, side_bottom, side_right, side_top, CONT, CONT_SPACE, (width - CONT) // 2)
    if kind == "p":
        outer = pya.Region(pya.Box(left - width - 30, bottom - width - 30, right + width + 30, top + width + 30))
        drawing.region("pSD", outer - pya.Region(pya.Box(left + 30, bottom + 30, right - 30, top - 30)))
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
        if width % 10 or length % 10:
            raise ValueError(f"finger {width} x {length} nm is off the 10 nm grid")
        if len(strips) != len(gates) + 1:
            raise ValueError("a row needs one more diffusion than gates")
        self.drawing, self.x, self.y, self.joined = drawing, x, y, set()
        self.length, self.gates, self.strips = length, gates, strips
        self.gate_left = [x + END + index * (length + INNER) for index in range(len(gates))]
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
            self.drawing.box("GatPoly", gate_left, self.outward(side, -10), gate_left + self.length, self.outward(side, BAR_GAP))
        near, far = self.outward(side, BAR_GAP), self.outward(side, BAR_GAP + BAR)
        self.drawing.box("GatPoly", left, near, right, far)
        self.drawing.cuts("Cont", left, min(near, far), right, max(near, far), CONT, CONT_SPACE, CONT_POLY)
        strips = self.strips_of(net) or [left + STRIP // 2]
        left, right = min(left, strips[0] - STRIP // 2), max(right, strips[-1] + STRIP // 2)
        bus = (left, min(near, far) + 20, right, max(near, far) - 20)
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
            self.drawing.box("Metal1", self.centres[index] - STRIP // 2, self.outward(side, -200),
                             self.centres[index + 1] + STRIP // 2, self.outward(side, POLY_CONT_ACTIV + CONT + 50))

    def extend(self, net, to):
        """Carry the Metal1 of every diffusion on net out to the height to."""
        middle = (self.y + self.top) // 2
        for centre in self.strips_of(net):
            self.drawing.box("Metal1", centre - STRIP // 2, middle, centre + STRIP // 2, to)


def rail(drawing, rows, net, centre, reach=()):
    """A Metal2 rail at height centre with a Via1 on every diffusion of net in rows; reach widens it to other x."""
    xs = [x for row in rows for x in row.strips_of(net)]
    left, right = min(xs + list(reach)) - VIA // 2 - 100, max(xs + list(reach)) + VIA // 2 + 100
    drawing.box("Metal2", left, centre - WIRE // 2, right, centre + WIRE // 2)
    for x in xs:
        drawing.box("Via1", x - VIA // 2, centre - VIA // 2, x + VIA // 2, centre + VIA // 2)
