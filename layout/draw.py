"""Layouts of vco_core, varactor and cap_bank, drawn from their netlists in cells/."""

import math
import os
import re
import sys
import tempfile
from pathlib import Path

import gdstk
import pya

KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
M1, M2, M3, M4, M5, TM1, TM2 = range(7)
# cut layer, size, space, enclosure below and above. Vias keep the array space of Vn.b1 even in
# small arrays, so one rule covers every array.
CUTS = [((19, 0), 0.19, 0.29, 0.05, 0.05), ((29, 0), 0.19, 0.29, 0.05, 0.05), ((49, 0), 0.19, 0.29, 0.05, 0.05),
        ((66, 0), 0.19, 0.29, 0.05, 0.05), ((125, 0), 0.42, 0.42, 0.1, 0.42), ((133, 0), 0.9, 1.06, 0.5, 0.5)]
LABEL = 25
GRID = 0.005


# netlists

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(text, scope):
    def number(match):
        word, suffix = match[1], (match[2] or "").lower()
        return repr(float(word) * SCALE.get(suffix, 1))

    text = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumk])?(?![\w])", number, text.strip("{}'"), flags=re.I)
    return eval(text, {"__builtins__": {}}, scope)


def read_netlist(path):
    lines = re.sub(r"\n\+", " ", Path(path).read_text()).splitlines()
    circuits, current = {}, None
    for line in lines:
        words = line.split("*")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            pins = [word for word in words[2:] if "=" not in word]
            current = circuits[words[1]] = {"pins": pins, "defaults": pairs(words[2:]), "elements": []}
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current is not None and words[0][0] in "xX":
            nodes = [word for word in words[1:] if "=" not in word]
            element = {"name": words[0], "nodes": nodes[:-1], "model": nodes[-1], "params": pairs(words[1:])}
            current["elements"].append(element)
    return circuits


def pairs(words):
    return dict((key.lower(), text) for key, text in (word.split("=", 1) for word in words if "=" in word))


def elements(circuits, name, given=None):
    """The circuit's elements with their sizes worked out in um (counts as numbers)."""
    circuit, scope = circuits[name], {}
    for key, text in {**circuit["defaults"], **(given or {})}.items():
        scope[key] = value(text, scope) if isinstance(text, str) else text
    found = []
    for element in circuit["elements"]:
        params = {key: value(text, scope) for key, text in element["params"].items()}
        if element["model"] not in circuits:
            params = {key: number * 1e6 if key in ("w", "l") else number for key, number in params.items()}
        found.append({**element, "params": params})
    return found


# kit devices

_made = {}


def pcell(name, **params):
    """One of the kit's KLayout PCells, made in a layout of its own and read back as a gdstk cell."""
    key = (name, tuple(sorted(params.items())))
    if key in _made:
        return _made[key]
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(name, "SG13_dev", {key: str(text) for key, text in params.items()})
    flat = layout.create_cell("flat")
    flat.copy_tree(variant)
    flat.flatten(True)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "cell.gds"
        options = pya.SaveLayoutOptions()
        options.select_cell(flat.cell_index())
        layout.write(str(path), options)
        cell = gdstk.read_gds(str(path)).cells[0]
    cell.name = f"{name}_{len(_made)}"
    _made[key] = cell
    return cell


def um(number):
    return f"{snap(number):.3f}u"


def pins(cell, layer):
    """Boxes on a PCell's pin layer, as (x0, y0, x1, y1), from the bottom up."""
    found = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer[0], 2)]
    return sorted(((x0, y0, x1, y1) for (x0, y0), (x1, y1) in found), key=lambda pin: (pin[1], pin[0]))


# drawing

def snap(number):
    return round(number / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    layer = METALS[layer] if isinstance(layer, int) else layer
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, level, x0, y0, x1, y1):
    """An array of the cut above METALS[level], centred in the box and enclosed by both metals."""
    layer, size, space, below, above = CUTS[level]
    margin = max(below, above)
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    columns = max(1, int((x1 - x0 - 2 * margin + space) // (size + space)))
    rows = max(1, int((y1 - y0 - 2 * margin + space) // (size + space)))
    left = snap((x0 + x1 - columns * (size + space) + space) / 2)
    bottom = snap((y0 + y1 - rows * (size + space) + space) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * (size + space), bottom + j * (size + space)
            cell.add(gdstk.rectangle((x, y), (x + size, y + size), layer=layer[0], datatype=layer[1]))


def stack(cell, lower, upper, x0, y0, x1, y1):
    """Metal from level lower to upper over the box, with cuts between each pair."""
    for level in range(lower, upper + 1):
        box(cell, level, x0, y0, x1, y1)
    for level in range(lower, upper):
        cuts(cell, level, x0, y0, x1, y1)


def label(cell, level, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METALS[level][0], texttype=LABEL))


def place(cell, device, x, y, rotation=0, mirror=False):
    """Place a device; mirror flips it about the vertical axis through (x, y)."""
    angle = math.pi - math.radians(rotation) if mirror else math.radians(rotation)
    cell.add(gdstk.Reference(device, (snap(x), snap(y)), rotation=angle, x_reflection=mirror))


def mirrored(cell, layer, x0, y0, x1, y1):
    """A box and its image across x = 0."""
    box(cell, layer, x0, y0, x1, y1)
    box(cell, layer, -x0, y0, -x1, y1)


def ptap(cell, x, y, size=1.0):
    place(cell, pcell("ptap1", w=um(size), l=um(size)), x - size / 2, y - size / 2)


def resistor(cell, part, x, y, mirror=False):
    """An rppd laid along x, its body from x to x - l (or x + l when mirrored) and centred on y.
    Returns the centres of its inner and outer contacts."""
    w, l = part["params"]["w"], part["params"]["l"]
    device = pcell("rppd", w=um(w), l=um(l), b=0)
    pin = pins(device, METALS[M1])[0]
    reach, sign = (pin[3] - pin[1]) / 2, -1 if mirror else 1
    place(cell, device, x, y - w / 2, rotation=90, mirror=mirror)
    return (x + sign * reach, y), (x - sign * (l + reach), y)


def fingers(device):
    """A MOS PCell's Activ box, the centres of its source and drain strips and the x ranges of its gates."""
    polygons = {}
    for polygon in device.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        polygons.setdefault((polygon.layer, polygon.datatype), []).append((x0, y0, x1, y1))
    activ = max(polygons[ACTIV], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    strips = sorted({round((b[0] + b[2]) / 2, 4) for b in polygons[METALS[M1]] if b[3] - b[1] > activ[3] - activ[1] - 0.01})
    gates = sorted({(b[0], b[2]) for b in polygons[GATPOLY]})
    return activ, strips, gates


def gate_bar(cell, gates, x, y, up=True):
    """Poly across the given gates beyond the Activ edge at y, contacted and covered with Metal1.
    Returns the Metal1 box."""
    sign = 1 if up else -1
    x0, x1 = x + gates[0][0] - 0.085, x + gates[-1][1] + 0.085
    box(cell, GATPOLY, x0, y + sign * 0.14, x1, y + sign * 0.50)
    for g0, g1 in gates:
        middle = x + (g0 + g1) / 2
        box(cell, CONT, middle - 0.08, y + sign * 0.26, middle + 0.08, y + sign * 0.42)
    bar = (x0 - 0.02, min(y + sign * 0.21, y + sign * 0.47), x1 + 0.02, max(y + sign * 0.21, y + sign * 0.47))
    box(cell, M1, *bar)
    return bar


def strap(cell, xs, y0, y1, reach=()):
    """A Metal2 strap over the strips at xs, with a via on each, out to the x values in reach."""
    middle = (y0 + y1) / 2
    for x in xs:
        box(cell, M1, x - 0.145, middle - 0.145, x + 0.145, middle + 0.145)
        cuts(cell, M1, x - 0.145, middle - 0.145, x + 0.145, middle + 0.145)
    ends = [*xs, *reach]
    box(cell, M2, min(ends) - 0.145, y0, max(ends) + 0.145, y1)


# vco_core

def vco_core(circuits):
    """The pair mirrors about x = 0. Each half is a row of upright HBTs under its C_T MIMs.
    Collectors run down to the shared vcc bus, bases up to a bus that climbs to TopMetal1 over
    the MIMs' top plates, and emitters straight up to their bottom plates on Metal5."""
    parts = elements(circuits, "vco_core")
    hbts = [part for part in parts if part["model"].lower() == "npn13g2" and part["nodes"][2] == "ep"]
    caps = [part for part in parts if part["model"] == "cap_cmim" and part["nodes"][1] == "ep"]
    cell = gdstk.Cell("vco_core")
    hbt = pcell("npn13G2", Nx=int(hbts[0]["params"].get("nx", 1)))
    (bx0, by0, bx1, by1), (cx0, cy0, cx1, cy1) = pins(hbt, METALS[M1])
    ex0, ey0, ex1, ey1 = pins(hbt, METALS[M2])[0]
    (hx0, hy0), (hx1, hy1) = hbt.bounding_box()

    # HBTs turned upright in a row on each side. A local (x, y) of the PCell lands at (ox - y, x).
    pitch, count = hy1 - hy0 + 0.4, len(hbts)
    side = caps[0]["params"]["w"], caps[0]["params"]["l"]
    column = max(side[0] + 1.2, count * pitch)
    centre = -(1.5 + column / 2)
    origins = [snap(centre + (i - (count - 1) / 2) * pitch + (hy0 + hy1) / 2) for i in range(count)]
    ring_bottom, ring_top = hx0, hx1
    bus_low = (ring_bottom - 4.0, ring_bottom - 1.0)
    bus_high = (ring_top + 1.0, ring_top + 4.0)

    for ox in origins:
        place(cell, hbt, ox, 0, rotation=90)
        place(cell, hbt, -ox, 0, rotation=90, mirror=True)
        # collector down to vcc, base up to its bus, emitter up to Metal5
        mirrored(cell, M1, ox - cy1, bus_low[0], ox - cy0, cx0 + 0.5)
        mirrored(cell, M1, ox - by1, bx1 - 0.5, ox - by0, bus_high[1])
        for sign in (1, -1):
            stack(cell, M2, M5, sign * (ox - ey1), ex0, sign * (ox - ey0), ex1)
            box(cell, M5, sign * (ox - ey1), ex0, sign * (ox - ey0), bus_high[1] + 1.5)

    # buses: vcc across both sides, bases one per side
    left = origins[0] - 4.0
    stack(cell, M1, M3, left, bus_low[0], -left, bus_low[1])
    for sign in (1, -1):
        stack(cell, M1, M2, sign * (origins[0] - hy1), bus_high[0], sign * (origins[-1] - hy0), bus_high[1])
        for a, b in zip(origins, origins[1:]):
            middle = (a + b) / 2
            stack(cell, M2, TM1, sign * (middle - 1.5), bus_high[0], sign * (middle + 1.5), bus_high[1])

    # C_T stacked above the row, base on TopMetal1 over the whole column
    mim = pcell("cmim", w=um(side[0]), l=um(side[1]))
    y = bus_high[1] + 1.5 + 0.6
    for _ in caps:
        place(cell, mim, centre - side[0] / 2, y)
        place(cell, mim, -centre + side[0] / 2, y, mirror=True)
        y += side[1] + 1.2
    for sign in (1, -1):
        box(cell, TM1, sign * (centre - side[0] / 2 - 0.6), bus_high[0], sign * (centre + side[0] / 2 + 0.6), y - 0.6)

    ptap(cell, 0, (ex0 + ex1) / 2)
    label(cell, M1, "gnd", 0, (ex0 + ex1) / 2)
    label(cell, M2, "vcc", 0, sum(bus_low) / 2)
    for sign, base, emitter in ((1, "bp", "ep"), (-1, "bn", "en")):
        label(cell, TM1, base, sign * centre, bus_high[0] + 1.0)
        label(cell, M5, emitter, sign * origins[0], (ex0 + ex1) / 2)
    return cell


# cap_bank

def cap_bank(circuits):
    """Units stacked upward, each a mirrored pair of MIM and divider around its switch on the axis."""
    units = [part for part in elements(circuits, "cap_bank") if part["model"] == "bank_unit"]
    cell = gdstk.Cell("cap_bank")
    largest = max(unit["params"]["side"] * 1e6 for unit in units)
    dividers = [part for unit in units for part in elements(circuits, "bank_unit", unit["params"])
                if part["model"] == "rppd"]
    length = max(part["params"]["l"] for part in dividers)
    inner, outer = 1.6, 1.6 + length + 1.0  # the dividers' inner ends and the MIMs' inner edges
    y = 0
    for index, unit in enumerate(units):
        parts = {part["name"]: part for part in elements(circuits, "bank_unit", unit["params"])}
        side = parts["xcp"]["params"]["w"]
        switch = parts["xsw"]["params"]
        device = pcell("nmos", w=um(switch["w"]), l=um(switch["l"]), ng=int(switch["ng"]))
        activ, strips, gates = fingers(device)

        # dividers, a and b to gnd on the lower row and to off on the upper one
        for row, (left, right) in enumerate((("xrag", "xrbg"), ("xra", "xrb"))):
            level = y + 0.45 + 1.5 * row
            (x_in, _), (x_out, _) = resistor(cell, parts[left], -inner, level)
            resistor(cell, parts[right], inner, level, mirror=True)
            box(cell, M1, x_in - 0.2, level - 0.23, -x_in + 0.2, level + 0.23)
        label(cell, M1, f"bank_off{index}", 0, level)
        ptap(cell, 0, y + 0.45)
        stack(cell, M1, M3, -0.5, y - 0.05, 0.5, y + 0.95)

        # switch on the axis, a on the even strips and b on the odd ones
        bottom = y + 3.6
        x = snap(-(activ[0] + activ[2]) / 2)
        top = bottom + activ[3] - activ[1]
        place(cell, device, x, bottom - activ[1])
        # Gate contacted at both ends and joined outside the Activ on both
        # sides, so that the a strap (top) and the b strap (bottom) each lie
        # next to one gate bar and both sides of the tank see the same wiring.
        bar = gate_bar(cell, gates, x, top)
        low_bar = gate_bar(cell, gates, x, bottom, up=False)
        for sign in (-1, 1):
            edge = x + (activ[0] if sign < 0 else activ[2]) + sign * 0.35
            box(cell, M1, min(edge, edge + sign * 0.3), low_bar[1], max(edge, edge + sign * 0.3), bar[3])
            box(cell, M1, min(edge, x + (gates[0][0] if sign < 0 else gates[-1][1])), bar[1],
                max(edge, x + (gates[0][0] if sign < 0 else gates[-1][1])), bar[3])
            box(cell, M1, min(edge, x + (gates[0][0] if sign < 0 else gates[-1][1])), low_bar[1],
                max(edge, x + (gates[0][0] if sign < 0 else gates[-1][1])), low_bar[3])
        label(cell, M1, f"bank_on{index}", 0, (bar[1] + bar[3]) / 2)
        lows = (bottom + 0.2, bottom + 0.8)
        highs = (top - 0.8, top - 0.2)
        strap(cell, [x + s for s in strips[0::2]], *highs, reach=[-outer + 0.1])
        strap(cell, [x + s for s in strips[1::2]], *lows, reach=[outer - 0.1])

        # MIMs, bottom plates reached from the straps and the dividers' outer ends
        height = max(side + 1.8, top - y + 1.1)
        mim = pcell("cmim", w=um(side), l=um(side))
        place(cell, mim, -outer - side, y + (height - side) / 2)
        place(cell, mim, outer + side, y + (height - side) / 2, mirror=True)
        for sign, (low, high) in ((1, highs), (-1, lows)):
            box(cell, M1, sign * (x_out - 0.25), y + 0.2, sign * (x_out + 0.25), high)
            stack(cell, M1, M5, sign * (-outer + 0.1), low - 0.2, sign * (-outer + 1.1), high + 0.2)
        y += height

    # tank nodes on TopMetal1 over every MIM, ground along the axis
    for sign, name in ((1, "ep"), (-1, "en")):
        box(cell, TM1, sign * (-outer - largest - 3.0), 0, sign * (-outer + 0.6), y)
        label(cell, TM1, name, sign * (-outer - largest - 1.5), y / 2)
    box(cell, M3, -0.5, 0, 0.5, y)
    label(cell, M3, "gnd", 0, y / 2)
    return cell


# varactor

FINGERS = 22  # per row, so that every finger lies within 20 um of a tap on the axis (LU.b)


def to_line(cell, lines, net, y0, y1, lower=M2):
    """Drop from the net's Metal3 line on the axis to a wire on the given level."""
    stack(cell, lower, M3, lines[net] - 0.25, y0, lines[net] + 0.25, y1)


def section_rows(circuits, part):
    """The section's elements and the MOS rows that draw its two transistors."""
    parts = {one["name"]: one for one in elements(circuits, "varactor_section", part["params"])}
    mos = parts["xmp"]["params"]
    count = int(mos["ng"])
    rows = -(-count // FINGERS)
    sizes = [count // rows + (row < count % rows) for row in range(rows)]
    finger = mos["w"] / count
    return parts, [pcell("nmos", w=um(finger * number), l=um(mos["l"]), ng=number) for number in sizes]


def section(cell, circuits, lines, part, y, inner, outer):
    """One section, its left half mirrored to the right: rows of fingers from the axis out, the
    gate riser and MIM beyond them, and the gate resistor under the rows. Returns its height."""
    tune, vg = part["nodes"][2:4]
    parts, devices = section_rows(circuits, part)
    side = parts["xcp"]["params"]["w"]

    # gate resistors, their inner ends joined across the axis
    low = y + 0.5
    (x_in, _), (x_out, _) = resistor(cell, parts["xrp"], -inner, low)
    resistor(cell, parts["xrn"], inner, low, mirror=True)
    box(cell, M1, x_in - 0.2, low - 0.23, -x_in + 0.2, low + 0.23)
    to_line(cell, lines, vg, low - 0.25, low + 0.25, M1)

    # rows: source and drain to tune on the axis, gates below each row out to the riser
    bars, bottom = [], y + 2.0
    for device in devices:
        activ, strips, gates = fingers(device)
        pitch = activ[3] - activ[1] + 1.0
        centre = bottom + pitch / 2 - 0.5
        for sign in (1, -1):
            origin = -sign * (inner + activ[2])
            place(cell, device, origin, bottom - activ[1], mirror=sign < 0)
            strap(cell, [origin + sign * s for s in strips], centre - 0.225, centre + 0.225, reach=[0])
            ends = sorted(tuple(sorted((origin + sign * g0, origin + sign * g1))) for g0, g1 in gates)
            bar = gate_bar(cell, ends, 0, bottom, up=False)
            box(cell, M1, -sign * (outer - 0.35), bar[1], bar[2] if sign > 0 else bar[0], bar[3])
            bars.append(bar)
        to_line(cell, lines, tune, centre - 0.225, centre + 0.225)
        ptap(cell, lines["gnd"], centre + pitch / 2)
        to_line(cell, lines, "gnd", centre + pitch / 2 - 0.25, centre + pitch / 2 + 0.25, M1)
        bottom += pitch

    # MIMs beside the rows, their bottom plates on the riser
    height = max(side + 1.8, bottom - y)
    middle = y + height / 2
    mim = pcell("cmim", w=um(side), l=um(side))
    place(cell, mim, -outer - side, middle - side / 2)
    place(cell, mim, outer + side, middle - side / 2, mirror=True)
    for sign in (1, -1):
        riser = min(bars[0][1], middle - 0.5), max(bars[-1][3], middle + 0.5)
        box(cell, M1, -sign * (outer - 0.1), riser[0], -sign * (outer - 1.1), riser[1])
        stack(cell, M1, M5, -sign * (outer - 0.1), middle - 0.5, -sign * (outer - 1.1), middle + 0.5)
        box(cell, M1, sign * (x_out - 0.215), low - 0.2, sign * (x_out + 0.215), bars[0][3])
    return height


def park(cell, circuits, lines, part, y, inner):
    """A transmission gate across the axis, the nmos on the left and the pmos on the right,
    in 4 um fingers whose strips run vtune, tune, vpark, tune and again. Park gates are
    contacted on top and parkb gates below. Returns the centres of its substrate and well ties."""
    tune, vtune, vpark, on, off = part["nodes"][:5]
    parts = {one["name"]: one for one in elements(circuits, "varactor_park")}
    n, p = parts["xan"]["params"], parts["xap"]["params"]
    finger = 4.0
    nmos = pcell("nmos", w=um(2 * n["w"]), l=um(n["l"]), ng=2 * round(n["w"] / finger))
    pmos = pcell("pmos", w=um(2 * p["w"]), l=um(p["l"]), ng=2 * round(p["w"] / finger))
    (na, nstrips, ngates), (pa, pstrips, pgates) = fingers(nmos), fingers(pmos)
    nx, px = -inner - na[2], inner
    place(cell, nmos, nx, y - na[1])
    place(cell, pmos, px, y - pa[1])

    # strips
    order = (vtune, tune, vpark, tune)
    height = min(na[3] - na[1], pa[3] - pa[1])
    strips = [(nx + x, order[i % 4]) for i, x in enumerate(nstrips)]
    strips += [(px + x, order[i % 4]) for i, x in enumerate(pstrips)]
    for index, net in enumerate((vtune, tune, vpark)):
        centre = y + height * (2 * index + 1) / 6
        strap(cell, sorted(x for x, on_net in strips if on_net == net), centre - 0.225, centre + 0.225,
              reach=[lines[net]])
        to_line(cell, lines, net, centre - 0.225, centre + 0.225)

    # gates: between vtune and tune an nmos takes parkb and a pmos park, between tune and vpark
    # the reverse; each run of one net gets its own contacted bar
    high, below = [], []
    for x, gates, top, park_on_vtune in ((nx, ngates, y + na[3] - na[1], False), (px, pgates, y + pa[3] - pa[1], True)):
        for index, gate in enumerate(gates):
            on_vtune = order[index % 4] == vtune or order[(index + 1) % 4] == vtune
            is_park = on_vtune == park_on_vtune
            if index and (order[(index - 1) % 4] == vtune or order[index % 4] == vtune) == on_vtune:
                continue
            run = [gate]
            if index + 1 < len(gates) and (order[(index + 1) % 4] == vtune or order[(index + 2) % 4] == vtune) == on_vtune:
                run.append(gates[index + 1])
            run = [(x + g0, x + g1) for g0, g1 in run]
            if is_park:
                high.append(gate_bar(cell, run, 0, top))
            else:
                below.append(gate_bar(cell, run, 0, y, up=False))
    for net, bars in ((on, high), (off, below)):
        box(cell, M1, min(bar[0] for bar in bars), min(bar[1] for bar in bars),
            max(bar[2] for bar in bars), max(bar[3] for bar in bars))
        label(cell, M1, net, 0, (bars[0][1] + bars[0][3]) / 2)

    substrate, well = (nx - 1.2, y + height / 2), (px + pa[2] + 1.5, y + height / 2)
    ptap(cell, *substrate)
    place(cell, pcell("ntap1", w="1u", l="1u"), well[0] - 0.5, well[1] - 0.5)
    return substrate, well


def varactor(circuits):
    """Park gates at the foot, sections stacked above them. Bias, tune and ground run as Metal3
    lines on the axis, and the tank nodes on TopMetal1 over the MIMs at either side."""
    parts = elements(circuits, "varactor")
    sections = [part for part in parts if part["model"] == "varactor_section"]
    parks = [part for part in parts if part["model"] == "varactor_park"]
    cell = gdstk.Cell("varactor")

    # lines on the axis, ground in the middle
    others = [parks[0]["nodes"][2], *(part["nodes"][3] for part in sections), *(part["nodes"][2] for part in sections)]
    others = list(dict.fromkeys(others))
    order = others[::2][::-1] + ["gnd"] + others[1::2]
    lines = {net: float(index - order.index("gnd")) for index, net in enumerate(order)}
    inner = max(map(abs, lines.values())) + 1.0

    # park gates with their ties joined
    y, taps = 1.5, []
    for part in parks:
        taps.append(park(cell, circuits, lines, part, y, inner))
        y += 5.5
    (sx, sy), (wx, wy) = taps[0]
    box(cell, NWELL, inner - 0.31, 0.6, wx + 1.0, y - 0.9)
    box(cell, M1, wx - 0.42, wy, wx + 0.42, taps[-1][1][1])
    label(cell, M1, "vddd", wx, wy)
    box(cell, M1, sx - 0.42, 0.0, sx + 0.42, taps[-1][0][1])
    box(cell, M1, sx - 0.42, 0.0, lines["gnd"] + 0.25, 0.5)
    to_line(cell, lines, "gnd", 0.0, 0.5, M1)

    # sections by tune group, the pairs alternately h-l and l-h
    groups = {}
    for part in sections:
        groups.setdefault(part["nodes"][2], []).append(part)
    order = [part for index, group in enumerate(groups.values()) for part in (group if index % 2 == 0 else group[::-1])]
    widest = max(fingers(device)[0][2] for part in sections for device in section_rows(circuits, part)[1])
    largest = max(part["params"]["side"] * 1e6 for part in sections)
    outer = inner + widest + 1.5
    start = y
    for part in order:
        y += section(cell, circuits, lines, part, y, inner, outer)

    # tank nodes and lines
    for sign, name in ((1, "ep"), (-1, "en")):
        box(cell, TM1, -sign * (outer + largest + 3.0), start, -sign * (outer - 0.6), y)
        label(cell, TM1, name, -sign * (outer + largest + 1.5), (start + y) / 2)
    for net, x in lines.items():
        box(cell, M3, x - 0.25, 0, x + 0.25, y)
        if net in circuits["varactor"]["pins"]:
            label(cell, M3, net, x, 0.25)
    return cell


def main():
    out = Path("build/layout")
    out.mkdir(parents=True, exist_ok=True)
    blocks = {"vco_core": vco_core, "cap_bank": cap_bank, "varactor": varactor}
    for name in sys.argv[1:] or blocks:
        top = blocks[name](read_netlist(f"cells/{name}.spice"))
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        library.write_gds(out / f"{name}.gds")
        (x0, y0), (x1, y1) = top.bounding_box()
        print(f"wrote {out / name}.gds, {x1 - x0:.2f} by {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
