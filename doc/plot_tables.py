#!/usr/bin/env python3
import argparse
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEVICES = (("nmos", "sg13_hv_nmos"), ("pmos", "sg13_hv_pmos"))
LENGTHS_UM = {  # the lengths that bin/todampsizer tables sweeps, the kit's least first
    "sg13_hv_nmos": (0.45, 0.5, 0.7, 1, 1.5, 2, 3, 4),
    "sg13_hv_pmos": (0.4, 0.5, 0.7, 1, 1.5, 2, 3, 4),
}
COLUMNS = "vgs vds vsb id_w gm_id gm_gds gmb_gm cgg_w ft"
WIDTH_UM = 10
PLOT_LENGTH_UM = 1
VDS = 1.65
VSB = 0.0
COLOURS = {"tt": "#222222", "ss_cold": "#1f5fbf", "ff_hot": "#d0401b"}
SPARE_COLOURS = ("#2a9d3f", "#8a3fb0", "#b08a00")
PAIR_GM_ID = 25  # what the hand sizing of the opamp_core pair asked for
COMMENT = "written by python3 doc/plot_tables.py from the tables of bin/todampsizer tables"


class TableError(Exception):
    pass


def length_text(length_um):
    return f"{length_um:.3f}".rstrip("0").rstrip(".")


# CORNERS
def read_corners(path):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read the corners of {path}: {error}")
    corners = []
    for corner in limits.get("corner", []):
        if "name" not in corner or "vdd" not in corner or "temp" not in corner:
            raise TableError(f"{path}: a corner lacks its name, vdd or temp")
        corners.append((corner["name"], float(corner["vdd"]), float(corner["temp"])))
    if not corners:
        raise TableError(f"{path} holds no [[corner]]")
    return corners


# TABLES
def header_value(path, header, key):
    for line in header:
        words = line[1:].split()
        if words and words[0] == key:
            return words[1:]
    raise TableError(f"{path}: the header has no '# {key}' line")


def load_table(path, model, corner, length_um):
    if not os.path.isfile(path):
        raise TableError(f"{path} does not exist; bin/todampsizer tables makes it")
    with open(path, "r", encoding="ascii", errors="replace") as handle:
        lines = handle.read().split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines:
        raise TableError(f"{path} is empty")

    # Closing count
    last = lines[-1].split()
    if len(last) != 3 or last[:2] != ["#", "rows"] or not last[2].isdigit():
        raise TableError(f"{path} is cut short: its last line is not '# rows N'")
    wanted = int(last[2])
    body = lines[:-1]
    count = 0
    while count < len(body) and body[count].startswith("#"):
        count += 1
    header = body[:count]
    if len(body) - count != wanted:
        raise TableError(f"{path} holds {len(body) - count} rows, not the {wanted} of its last line")

    # Header
    if " ".join(header_value(path, header, "columns")) != COLUMNS:
        raise TableError(f"{path}: the columns are not '{COLUMNS}'")
    if header_value(path, header, "device") != [model]:
        raise TableError(f"{path}: the header names another device than {model}")
    if header_value(path, header, "corner")[:1] != [corner]:
        raise TableError(f"{path}: the header names another corner than {corner}")
    if header_value(path, header, "length_um") != [length_text(length_um)]:
        raise TableError(f"{path}: the header names another length than {length_text(length_um)} um")
    if header_value(path, header, "width_um") != [str(WIDTH_UM)]:
        raise TableError(f"{path}: the header names another width than {WIDTH_UM} um")

    # Rows
    rows = []
    for number, line in enumerate(body[count:], start=count + 1):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(words) != 9 or len(values) != 9 or not all(math.isfinite(value) for value in values):
            raise TableError(f"{path} line {number} is not 9 numbers: '{line}'")
        rows.append(values)
    return rows


# The rows at one VDS and VSB, in VGS order. Every curve of a table must have as many rows.
def curve(path, rows, vds, vsb):
    curves = {}
    for row in rows:
        curves.setdefault((round(row[1], 4), round(row[2], 4)), []).append(row)
    sizes = {len(points) for points in curves.values()}
    if len(sizes) != 1:
        raise TableError(f"{path}: its curves hold different numbers of rows ({sorted(sizes)})")
    wanted = curves.get((round(vds, 4), round(vsb, 4)))
    if not wanted or len(wanted) < 3:
        raise TableError(f"{path} has no curve at VDS = {vds} V, VSB = {vsb} V")
    if any(later[0] <= earlier[0] for earlier, later in zip(wanted, wanted[1:])):
        raise TableError(f"{path}: VGS does not rise row by row at VDS = {vds} V, VSB = {vsb} V")
    return wanted


def peak_index(points):
    return max(range(len(points)), key=lambda index: points[index][4])


def load_all(folder, corners):
    if not os.path.isdir(folder):
        raise TableError(f"{folder} is not a folder of tables; bin/todampsizer tables makes them")
    curves = {}
    for _, model in DEVICES:
        for length_um in LENGTHS_UM[model]:
            for name, _, _ in corners:
                path = os.path.join(folder, f"{model}_{name}_l{length_text(length_um)}.tbl")
                rows = load_table(path, model, name, length_um)
                curves[model, name, length_um] = curve(path, rows, VDS, VSB)
    return curves


# SVG
class Axis:
    def __init__(self, low, high, start, end, logarithmic):
        self.low, self.high, self.start, self.end, self.logarithmic = low, high, start, end, logarithmic

    def __call__(self, value):
        if self.logarithmic:
            value, low, high = math.log10(value), math.log10(self.low), math.log10(self.high)
        else:
            low, high = self.low, self.high
        return self.start + (value - low) / (high - low) * (self.end - self.start)

    def ticks(self, step):
        if self.logarithmic:
            return [10.0 ** power for power in range(round(math.log10(self.low)), round(math.log10(self.high)) + 1)]
        count = round((self.high - self.low) / step)
        return [self.low + index * step for index in range(count + 1)]


def number(value):
    text = f"{value:.1f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def escape(text):
    return text.replace("&", "&amp;").replace("<", "&lt;").replace(">", "&gt;")


def text(x, y, content, anchor="start", size=None, colour=None, extra=""):
    attributes = f'x="{number(x)}" y="{number(y)}"'
    if anchor != "start":
        attributes += f' text-anchor="{anchor}"'
    if size:
        attributes += f' font-size="{size}"'
    if colour:
        attributes += f' fill="{colour}"'
    return f"<text {attributes}{extra}>{content}</text>"


def line(x1, y1, x2, y2, colour="#000", width=1, dash=None):
    pattern = f' stroke-dasharray="{dash}"' if dash else ""
    return (f'<line x1="{number(x1)}" y1="{number(y1)}" x2="{number(x2)}" y2="{number(y2)}" '
            f'stroke="{colour}" stroke-width="{width}"{pattern}/>')


# Pixel points of a curve, clipped on the left to the axis and thinned to one point in 1.5 px
def polyline(pairs, x_axis, y_axis, colour):
    points = []
    previous = None
    for x, y in pairs:
        if x_axis.logarithmic and x < x_axis.low:
            previous = (x, y)
            continue
        if previous is not None and not points and x_axis.logarithmic:
            fraction = (math.log10(x_axis.low) - math.log10(previous[0])) / (math.log10(x) - math.log10(previous[0]))
            points.append((x_axis(x_axis.low), y_axis(previous[1] + fraction * (y - previous[1]))))
        points.append((x_axis(x), y_axis(y)))
    kept = points[:1]
    for point in points[1:-1]:
        if math.hypot(point[0] - kept[-1][0], point[1] - kept[-1][1]) >= 1.5:
            kept.append(point)
    if len(points) > 1:
        kept.append(points[-1])
    coordinates = " ".join(f"{number(x)},{number(y)}" for x, y in kept)
    return f'<polyline points="{coordinates}" fill="none" stroke="{colour}" stroke-width="1.5"/>'


def decade_label(x, y, value, anchor):
    power = str(round(math.log10(value)))
    if anchor == "middle":
        x -= 2.5 * len(power)
    return text(x, y, "10", anchor) + text(x + (7 if anchor == "middle" else 1), y - 6, power, size=8)


def frame(left, top, width, height, x_axis, y_axis, x_step, y_step, x_label, y_label, title):
    parts = [text(left + width / 2, top - 10, escape(title), "middle", 12, extra=' font-weight="bold"')]
    for value in x_axis.ticks(x_step):
        x = x_axis(value)
        parts.append(line(x, top, x, top + height, "#ddd"))
        parts.append(line(x, top + height, x, top + height + 4))
        if x_axis.logarithmic:
            parts.append(decade_label(x, top + height + 17, value, "middle"))
        else:
            parts.append(text(x, top + height + 16, number(value), "middle"))
    for value in y_axis.ticks(y_step):
        y = y_axis(value)
        parts.append(line(left, y, left + width, y, "#ddd"))
        parts.append(line(left - 4, y, left, y))
        if y_axis.logarithmic:
            parts.append(decade_label(left - 16, y + 4, value, "end"))
        else:
            parts.append(text(left - 7, y + 4, number(value), "end"))
    parts.append(f'<polyline points="{number(left)},{number(top)} {number(left)},{number(top + height)} '
                 f'{number(left + width)},{number(top + height)} {number(left + width)},{number(top)} '
                 f'{number(left)},{number(top)}" fill="none" stroke="#000"/>')
    parts.append(text(left + width / 2, top + height + 36, escape(x_label), "middle"))
    parts.append(text(left - 40, top + height / 2, escape(y_label), "middle",
                      extra=f' transform="rotate(-90 {number(left - 40)} {number(top + height / 2)})"'))
    return parts


def legend(x, y, corners, colours, with_marker):
    parts = []
    for index, (name, vdd, temp) in enumerate(corners):
        row = y + index * 15
        parts.append(line(x, row - 4, x + 20, row - 4, colours[name], 1.5))
        parts.append(text(x + 26, row, escape(f"{name} ({vdd:g} V, {temp:g} C)")))
    if with_marker:
        row = y + len(corners) * 15
        parts.append(f'<circle cx="{number(x + 10)}" cy="{number(row - 4)}" r="3" fill="none" stroke="#000"/>')
        parts.append(text(x + 26, row, "greatest gm/ID"))
    return parts


def nice_ceiling(value, step):
    return step * math.ceil(value / step - 1e-9)


def svg(curves, corners, colours):
    panel_width, panel_height = 380, 250
    left_margin, top_margin, gap_x, gap_y = 70, 60, 110, 100
    width = 2 * left_margin + 2 * panel_width + gap_x - 40
    height = top_margin + 2 * panel_height + gap_y + 60
    plotted = {key: value for key, value in curves.items() if key[2] == PLOT_LENGTH_UM}

    # Shared ranges of the four panels
    peaks = {key: points[peak_index(points)] for key, points in plotted.items()}
    gm_id_high = nice_ceiling(max(point[4] for point in peaks.values()) + 4, 5)
    id_w_low = 10.0 ** (math.floor(math.log10(min(point[3] for point in peaks.values()))) - 2)
    id_w_high = 10.0 ** math.ceil(math.log10(max(points[-1][3] for points in plotted.values())))
    strong = {key: points[peak_index(points):] for key, points in plotted.items()}
    gain_values = [point[5] for points in strong.values() for point in points]
    gain_low = 10.0 ** math.floor(math.log10(min(gain_values)))
    gain_high = 10.0 ** math.ceil(math.log10(max(gain_values)))

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="11">',
             f"<!-- {COMMENT} -->",
             f'<rect width="{width}" height="{height}" fill="#fff"/>',
             text(width / 2, 22, escape(f"W = {WIDTH_UM} um, L = {length_text(PLOT_LENGTH_UM)} um, VDS = {VDS:g} V, "
                                        f"VSB = {VSB:g} V, kit models of ihp-sg13g2 in ngspice"), "middle", 13)]
    for column, (kind, model) in enumerate(DEVICES):
        left = left_margin + column * (panel_width + gap_x)

        # gm/ID against ID/W
        top = top_margin
        x_axis = Axis(id_w_low, id_w_high, left, left + panel_width, True)
        y_axis = Axis(0, gm_id_high, top + panel_height, top, False)
        parts += frame(left, top, panel_width, panel_height, x_axis, y_axis, None, 5, "ID/W (uA/um)",
                       "gm/ID (1/V)", f"{model}, gm/ID against ID/W")
        if kind == "pmos":
            y = y_axis(PAIR_GM_ID)
            parts.append(line(left, y, left + panel_width, y, "#888", 1, "5,3"))
            parts.append(text(left + panel_width - 4, y - 4, f"opamp_core pair, {PAIR_GM_ID} /V", "end", 10, "#666"))
        for name, _, _ in corners:
            points = plotted[model, name, PLOT_LENGTH_UM]
            parts.append(polyline([(point[3], point[4]) for point in points], x_axis, y_axis, colours[name]))
            peak = peaks[model, name, PLOT_LENGTH_UM]
            x, y = x_axis(peak[3]), y_axis(peak[4])
            parts.append(f'<circle cx="{number(x)}" cy="{number(y)}" r="3" fill="none" stroke="{colours[name]}"/>')
            parts.append(text(x + 6, y - 5, f"{peak[4]:.1f}", size=10, colour=colours[name]))
        parts += legend(left + panel_width - 150, top + 20, corners, colours, True)

        # gm/gds against gm/ID, strong-inversion side of the peak
        top = top_margin + panel_height + gap_y
        x_axis = Axis(0, gm_id_high, left, left + panel_width, False)
        y_axis = Axis(gain_low, gain_high, top + panel_height, top, True)
        parts += frame(left, top, panel_width, panel_height, x_axis, y_axis, 5, None, "gm/ID (1/V)",
                       "gm/gds", f"{model}, gm/gds against gm/ID")
        for name, _, _ in corners:
            points = strong[model, name, PLOT_LENGTH_UM]
            parts.append(polyline([(point[4], point[5]) for point in points], x_axis, y_axis, colours[name]))
        parts += legend(left + 10, top + 20, corners, colours, False)
        parts.append(text(left + 10, top + panel_height - 8, "VGS above the gm/ID peak", size=10, colour="#666"))
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


# PRINTOUT
def printout(curves, corners, folder):
    names = [name for name, _, _ in corners]
    lines = [f"greatest gm/ID at VDS = {VDS:g} V, VSB = {VSB:g} V, W = {WIDTH_UM} um, from the tables in {folder}",
             "gm/ID in 1/V, VGS in V, ID/W in uA/um", ""]
    above = f"{'':<20}"
    heading = f"{'device':<14}{'L (um)':>6}"
    for name in names:
        above += f"    {name:<25}"
        heading += f"   {'gm/ID':>6} {'VGS':>6} {'ID/W':>10}  "
    lines += [above.rstrip(), heading.rstrip()]
    for _, model in DEVICES:
        for length_um in LENGTHS_UM[model]:
            row = f"{model:<14}{length_text(length_um):>6}"
            for name in names:
                points = curves[model, name, length_um]
                peak = points[peak_index(points)]
                row += f"   {peak[4]:6.2f} {peak[0]:6.2f} {peak[3]:10.2e}  "
            lines.append(row.rstrip())
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="gm/ID plots and peaks of the tables of bin/todampsizer tables")
    parser.add_argument("folder", nargs="?", default=os.path.join(ROOT, "build", "tables"))
    parser.add_argument("--svg", default=os.path.join(ROOT, "doc", "tables.svg"))
    parser.add_argument("--limits", default=os.path.join(ROOT, "signoff", "opamp.limits.toml"))
    arguments = parser.parse_args()
    try:
        corners = read_corners(arguments.limits)
        curves = load_all(arguments.folder, corners)
    except TableError as error:
        print(f"plot_tables: {error}", file=sys.stderr)
        return 1
    spare = iter(SPARE_COLOURS)
    colours = {name: COLOURS.get(name) or next(spare, "#777777") for name, _, _ in corners}

    # Written whole, then renamed, so that a failed run leaves no partial plot
    partial = arguments.svg + ".part"
    with open(partial, "w", encoding="utf-8") as handle:
        handle.write(svg(curves, corners, colours))
    os.replace(partial, arguments.svg)
    sys.stdout.write(printout(curves, corners, arguments.folder))
    return 0


if __name__ == "__main__":
    sys.exit(main())
