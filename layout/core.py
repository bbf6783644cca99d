import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "gds"
PCELLS = BUILD / "pcells"

# LAYERS
LAYER = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
}
LABEL_TYPE = 25  # net labels on a metal's own layer number
MAX_FINGERS = 100  # sg13_lv MOS PCell limit; a wider device is several instances


# HELPERS

_made = {}
_folder = PCELLS


def pcell(device, **params):
    """One kit PCell, drawn by KLayout in its own process and read back as a gdstk cell."""
    if device in ("nmos", "pmos") and int(params.get("ng", 1)) > MAX_FINGERS:
        sys.exit(f"core.py: {device} with ng={params['ng']} is over the PCell's {MAX_FINGERS} fingers")
    params = {key: value if isinstance(value, int) else str(value) for key, value in params.items()}
    name = re.sub(r"[^A-Za-z0-9_]", "p", "_".join([device, *(f"{key}{params[key]}" for key in sorted(params))]))
    if name not in _made:
        _folder.mkdir(parents=True, exist_ok=True)
        path = _folder / f"{name}.gds"
        python = os.environ.get("PYTHON_EXE")
        if not python:
            sys.exit("core.py: PYTHON_EXE (a Python with the klayout module) is not set")
        subprocess.run([python, str(Path(__file__).parent / "pcell.py"), device, json.dumps(params), str(path), name],
                       check=True)
        cells = gdstk.read_gds(str(path)).top_level()
        if len(cells) != 1:
            sys.exit(f"core.py: {path} holds {len(cells)} top cells")
        _made[name] = cells[0]
    return _made[name]


def place(parent, device, x, y, rotation=0, mirror=False):
    reference = gdstk.Reference(device, (x, y), rotation=rotation, x_reflection=mirror)
    parent.add(reference)
    return reference


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=number, datatype=datatype))


def wire(cell, layer, points, width):
    """A Manhattan wire through the points, square-ended half a width past each end."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        half = width / 2
        rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def via(cell, bottom, top, x, y, columns=1, rows=1):
    stack = pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
    place(cell, stack, x, y)
    return stack


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LAYER[layer][0], texttype=LABEL_TYPE))


def shapes(device, layer):
    """Bounding boxes of a device's shapes on one layer, left to right."""
    number, datatype = LAYER[layer]
    found = [polygon.bounding_box() for polygon in device.polygons
             if polygon.layer == number and polygon.datatype == datatype]
    return sorted(found, key=lambda box: (box[0][0], box[0][1]))


def extent(device, layer):
    boxes = shapes(device, layer)
    return (min(box[0][0] for box in boxes), min(box[0][1] for box in boxes),
            max(box[1][0] for box in boxes), max(box[1][1] for box in boxes))


def write(cell):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    BUILD.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(BUILD / f"{cell.name}.gds"))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{cell.name}: {x1 - x0:.2f} um x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


def ruler(bits):
    """Bit of each unit in a row of 2**bits - 1 binary-weighted units, symmetric about the middle unit."""
    order = []
    for position in range(1, 2 ** bits):
        zeros = (position & -position).bit_length() - 1
        order.append(bits - 1 - zeros)
    return order


# DEVICE WIRING

def mos_gate_strap(cell, device, x, y):
    """Join a MOS PCell's gate fingers by a poly bar above the active area, one contact a finger.

    Returns the bottom and top of the Metal1 strap that the caller draws over the contacts."""
    top = extent(device, "Activ")[3]
    gates = shapes(device, "GatPoly")
    bar_y = y + top + 0.18
    rect(cell, "GatPoly", x + gates[0][0][0], bar_y, x + gates[-1][1][0], bar_y + 0.30)
    for (gx0, _), (gx1, _) in gates:
        via(cell, "GatPoly", "Metal1", x + (gx0 + gx1) / 2, bar_y + 0.15)
    return bar_y + 0.05, bar_y + 0.25


def unique(boxes):
    """Boxes with distinct left edges; some PCells draw a shape twice."""
    found = {}
    for box in boxes:
        found.setdefault(round(box[0][0], 3), box)
    return [found[key] for key in sorted(found)]


def mos_strap(cell, device, x, y, side, width=0.5):
    """Join a MOS PCell's gate fingers by a poly bar above or below the active area, under a Metal1 strap centred on it.

    Returns the bottom and top of the strap."""
    activ = extent(device, "Activ")
    gates = unique(shapes(device, "GatPoly"))
    bar_y = y + activ[3] + 0.18 if side == "above" else y + activ[1] - 0.48
    left, right = x + gates[0][0][0], x + gates[-1][1][0]
    rect(cell, "GatPoly", left, bar_y, right, bar_y + 0.30)
    for (gx0, _), (gx1, _) in gates:
        via(cell, "GatPoly", "Metal1", x + (gx0 + gx1) / 2, bar_y + 0.15)
    strap = (bar_y + 0.15 - width / 2, bar_y + 0.15 + width / 2)
    rect(cell, "Metal1", left, strap[0], right, strap[1])
    return strap


def mos_stripes(cell, device, x, y, crossing, crossing_to, rest_to, land=False):
    """Source and drain stripes of a MOS PCell: those of one parity ("even" or "odd") go through a Via1 and
    run on Metal2 to crossing_to, over the gate strap; the others run on Metal1 to rest_to.

    With land, each Metal2 run drops back to Metal1 at its end, onto a tap."""
    parity = 0 if crossing == "even" else 1
    for index, ((sx0, sy0), (sx1, sy1)) in enumerate(unique(shapes(device, "Metal1"))):
        sx, sy = x + (sx0 + sx1) / 2, y + (sy0 + sy1) / 2
        if index % 2 == parity:
            via(cell, "Metal1", "Metal2", sx, sy)
            wire(cell, "Metal2", [(sx, sy), (sx, crossing_to)], 0.29)
            if land:
                via(cell, "Metal1", "Metal2", sx, crossing_to)
        else:
            rect(cell, "Metal1", x + sx0, min(y + sy0, rest_to), x + sx1, max(y + sy1, rest_to))


def resistor_ends(device, x, y, rotated=False):
    """Centres of a resistor PCell's two contacts when placed at (x, y), turned a quarter left if rotated."""
    ends = []
    for (cx0, cy0), (cx1, cy1) in shapes(device, "Metal1"):
        px, py = (cx0 + cx1) / 2, (cy0 + cy1) / 2
        ends.append((x - py, y + px) if rotated else (x + px, y + py))
    return sorted(ends)


# LNA_CAPBANK

def lna_capbank():
    UNIT_W = 2.2  # cap_cmim unit, um
    UNIT_L = 2.2
    BITS = 3  # 2**BITS - 1 units, in groups of 1, 2 and 4
    SWITCH_W = 2.0  # bit-0 switch, um, doubled for each bit
    SWITCH_NG = 4
    HOLD_W = 0.3
    HOLD_L = 4.0

    cell = gdstk.Cell("lna_capbank")

    # CAP ARRAY
    # The cmim PCell has its MIM at the origin, and its Metal5 bottom plate overhangs it by 0.6 um.
    unit = pcell("cmim", w=f"{UNIT_W}u", l=f"{UNIT_L}u")
    plate_x, plate_y = UNIT_W + 1.2, UNIT_L + 1.2
    gap = 0.8
    pitch_x, pitch_y = plate_x + gap, plate_y + gap
    order = ruler(BITS)
    columns, rows = len(order) + 2, 3
    active_row = 1

    def centre(row, column):
        return column * pitch_x, row * pitch_y

    def bit_of(row, column):
        if row == active_row and 1 <= column <= len(order):
            return order[column - 1]
        return None

    for row in range(rows):
        for column in range(columns):
            cx, cy = centre(row, column)
            place(cell, unit, cx - UNIT_W / 2, cy - UNIT_L / 2)

    # dummy ring: plates merged into one vss Metal5 ring, top plates shorted to it
    tm_half = 0.82  # TM1.a, 1.64 um wide at least
    for row in range(rows):
        for column in range(columns):
            if bit_of(row, column) is not None:
                continue
            cx, cy = centre(row, column)
            if column + 1 < columns and bit_of(row, column + 1) is None:
                x0 = cx + plate_x / 2
                rect(cell, "Metal5", x0, cy - plate_y / 2, x0 + gap, cy + plate_y / 2)
                rect(cell, "TopVia1", x0 + gap / 2 - 0.21, cy - 0.21, x0 + gap / 2 + 0.21, cy + 0.21)
            if row + 1 < rows and bit_of(row + 1, column) is None:
                y0 = cy + plate_y / 2
                rect(cell, "Metal5", cx - plate_x / 2, y0, cx + plate_x / 2, y0 + gap)
    for row in (0, rows - 1):
        (x0, cy), (x1, _) = centre(row, 0), centre(row, columns - 1)
        rect(cell, "TopMetal1", x0 - tm_half, cy - tm_half, x1 + tm_half, cy + tm_half)
    for column in (0, columns - 1):
        cx, cy = centre(active_row, column)
        _, y_top = centre(rows - 1, column)
        rect(cell, "TopMetal1", cx - tm_half, cy - tm_half, cx + tm_half, y_top)
        rect(cell, "TopVia1", cx - 0.21, cy + pitch_y / 2 - 0.21, cx + 0.21, cy + pitch_y / 2 + 0.21)

    # top plates on out
    (x0, cy), (x1, _) = centre(active_row, 1), centre(active_row, len(order))
    rect(cell, "TopMetal1", x0 - tm_half, cy - tm_half, x1 + tm_half, cy + tm_half)
    label(cell, "TopMetal1", "out", (x0 + x1) / 2, cy)

    # bottom plates down to Metal4
    drops = {bit: [] for bit in range(BITS)}
    for column in range(1, len(order) + 1):
        cx, cy = centre(active_row, column)
        via_y = cy - UNIT_L / 2 - 0.3
        via(cell, "Metal4", "Metal5", cx, via_y, columns=2)
        drops[order[column - 1]].append((cx, via_y))

    # SWITCH NODE BUSES
    array_bottom = -plate_y / 2
    bus_y = {bit: array_bottom - 1.2 - 1.0 * bit for bit in range(BITS)}
    for bit, points in drops.items():
        for x, y in points:
            wire(cell, "Metal4", [(x, y), (x, bus_y[bit])], 0.7)
            via(cell, "Metal3", "Metal4", x, bus_y[bit], columns=2)

    # SWITCHES AND HOLD DEVICES
    hold = pcell("pmos", w=f"{HOLD_W}u", l=f"{HOLD_L}u", ng="1")
    hold_activ = extent(hold, "Activ")
    hold_sd = shapes(hold, "Metal1")
    hold_width = hold_activ[2] - hold_activ[0]

    nmos_y = bus_y[BITS - 1] - 4.0
    ptap_top = nmos_y - 0.45
    ptap_height = 0.78
    pmos_y = ptap_top - ptap_height - 2.0
    ntap_top = pmos_y - 0.75
    ntap_height = 1.0

    # one column a bit, bit 0 under the middle unit so that its short bus stays short
    switches = {bit: pcell("nmos", w=f"{SWITCH_W * 2 ** bit:g}u", l="0.13u", ng=str(SWITCH_NG * 2 ** bit))
                for bit in range(BITS)}
    column_width = {bit: max(extent(switches[bit], "Activ")[2] + 0.6, hold_width) for bit in range(BITS)}
    column_gap = 1.5
    sequence = [1, 0] + list(range(2, BITS))
    middle_x, _ = centre(active_row, (len(order) + 1) // 2)
    x = middle_x - 0.4 - column_width[1] - column_gap
    left, right = x - 1.5, None
    for bit in sequence:
        switch = switches[bit]
        activ = extent(switch, "Activ")
        stripes = shapes(switch, "Metal1")
        column_right = x + column_width[bit]
        place(cell, switch, x, nmos_y)

        # sources down to the tap, drains up to the node bar
        drain_bar = nmos_y + activ[3] + 1.0
        for index, ((sx0, sy0), (sx1, sy1)) in enumerate(stripes):
            sx = x + (sx0 + sx1) / 2
            if index % 2 == 0:
                rect(cell, "Metal1", x + sx0, ptap_top - 0.3, x + sx1, nmos_y + sy1)
            else:
                via(cell, "Metal1", "Metal2", sx, nmos_y + (sy0 + sy1) / 2)
                wire(cell, "Metal2", [(sx, nmos_y + (sy0 + sy1) / 2), (sx, drain_bar)], 0.29)
        rect(cell, "Metal2", x, drain_bar - 0.15, column_right, drain_bar + 0.15)

        # node from its bus
        link_x = x + 0.4
        via(cell, "Metal2", "Metal3", link_x, bus_y[bit], columns=2)
        wire(cell, "Metal2", [(link_x, bus_y[bit]), (link_x, drain_bar)], 0.3)
        xs = [point[0] for point in drops[bit]] + [link_x]
        rect(cell, "Metal3", min(xs) - 0.45, bus_y[bit] - 0.25, max(xs) + 0.45, bus_y[bit] + 0.25)

        # gate strap and control line
        strap_y0, strap_y1 = mos_gate_strap(cell, switch, x, nmos_y)
        control_x = x - 0.7
        rect(cell, "Metal1", control_x - 0.15, strap_y0, x + activ[2], strap_y1)
        via(cell, "Metal1", "Metal2", control_x, (strap_y0 + strap_y1) / 2)

        # hold device, drain at the column's right edge
        hold_x = column_right - hold_width
        place(cell, hold, hold_x, pmos_y)
        (source, drain) = hold_sd[0], hold_sd[-1]
        rect(cell, "Metal1", hold_x + source[0][0], ntap_top - 0.3, hold_x + source[1][0], pmos_y + source[1][1])
        drain_x = hold_x + (drain[0][0] + drain[1][0]) / 2
        drain_y = pmos_y + (drain[0][1] + drain[1][1]) / 2
        rect(cell, "Metal1", drain_x - 0.2, drain_y - 0.2, drain_x + 0.2, drain_y + 0.2)  # M1.d area
        via(cell, "Metal1", "Metal2", drain_x, drain_y)
        wire(cell, "Metal2", [(drain_x, drain_y), (drain_x, drain_bar)], 0.29)
        gate_x = hold_x + hold_width / 2
        gate_y = pmos_y + hold_activ[3] + 0.33
        rect(cell, "GatPoly", gate_x - 0.15, pmos_y + hold_activ[3], gate_x + 0.15, gate_y + 0.15)
        via(cell, "GatPoly", "Metal1", gate_x, gate_y)
        rect(cell, "Metal1", gate_x - 0.2, gate_y - 0.2, gate_x + 0.2, gate_y + 0.2)
        via(cell, "Metal1", "Metal2", gate_x, gate_y)
        wire(cell, "Metal2", [(gate_x, gate_y), (control_x, gate_y)], 0.3)

        bottom = ntap_top - ntap_height - 1.0
        wire(cell, "Metal2", [(control_x, (strap_y0 + strap_y1) / 2), (control_x, bottom)], 0.3)
        label(cell, "Metal2", f"c{bit}", control_x, bottom)

        right = column_right
        x = column_right + column_gap

    # TAPS AND RAILS
    tap_width = right - left
    ptap = pcell("ptap1", w=f"{tap_width:.2f}u", l=f"{ptap_height}u")
    place(cell, ptap, left, ptap_top - ptap_height)
    rect(cell, "Metal1", left, ptap_top - ptap_height + 0.1, right, ptap_top - 0.1)
    label(cell, "Metal1", "vss1", left + 0.5, ptap_top - ptap_height / 2)

    ntap = pcell("ntap1", w=f"{tap_width:.2f}u", l=f"{ntap_height}u")
    place(cell, ntap, left, ntap_top - ntap_height)
    rect(cell, "Metal1", left, ntap_top - ntap_height + 0.1, right, ntap_top - 0.1)
    rect(cell, "NWell", left - 0.24, ntap_top - ntap_height - 0.24, right + 0.24, pmos_y + hold_activ[3] + 0.31)
    label(cell, "Metal1", "vdd", left + 0.5, ntap_top - ntap_height / 2)

    # dummy ring to vss, down the left side
    ring_x = centre(0, 0)[0] - plate_x / 2 + 0.4
    rect(cell, "Metal5", ring_x - 0.4, array_bottom - 1.0, ring_x + 0.4, array_bottom)
    via(cell, "Metal1", "Metal5", ring_x, array_bottom - 0.6, columns=2, rows=2)
    tap_y = ptap_top - ptap_height / 2
    wire(cell, "Metal1", [(ring_x, array_bottom - 0.6), (ring_x, tap_y), (left, tap_y)], 0.6)

    return cell


# LNA_STAGE1

def lna_stage1():
    GAP = 3.0  # between the halves of each pair, holds the gate via stacks
    WELL_GAP = 2.0  # NW.b1, 1.8 um between wells on different nets
    CAP_GAP = 1.2  # between Metal5 plates
    STRAP = 0.2  # Metal1 gate straps, no wider than their poly bars, for less gate-net capacitance

    cell = gdstk.Cell("lna_stage1")

    n1 = pcell("nmos", w="32u", l="0.13u", ng="64")
    n2 = pcell("nmos", w="24u", l="0.13u", ng="48")
    p2 = pcell("pmos", w="36u", l="0.13u", ng="72")
    p1 = pcell("pmos", w="32u", l="0.13u", ng="64")
    shift = pcell("nmos", w="0.5u", l="10u", ng="1")
    pullup = pcell("pmos", w="0.3u", l="10u", ng="1")

    def halves(device):
        width = extent(device, "Activ")[2]
        return -GAP / 2 - width, GAP / 2, width

    # STACK
    # Rows from the bottom: substrate tap, Mn1, xn bar, Mn2, out bus, Mp2, xp well tap, Mp1, vdd1 tap.
    # The xp tap is also the body tie of Mp2, whose well is apart from that of Mp1.
    side_x = -56.0  # left end of the rails that also serve the level-shift devices
    rail_right = 38.5
    ptap_height = 0.78
    ptap = pcell("ptap1", w=f"{rail_right - side_x:.2f}u", l=f"{ptap_height}u")
    place(cell, ptap, side_x, 0)
    rect(cell, "Metal1", side_x, 0.1, rail_right, ptap_height - 0.1)
    vss_y = ptap_height / 2

    y_n1 = 2.0
    xn_bar = (y_n1 + 0.75, y_n1 + 1.15)
    y_n2 = xn_bar[1] + 0.3
    strap_n2 = (y_n2 + 0.83 - STRAP / 2, y_n2 + 0.83 + STRAP / 2)
    out_bus = (strap_n2[1] + 0.85, strap_n2[1] + 1.35)
    y_p2 = out_bus[1] + 0.4 + 0.73
    xp_tap = y_p2 + 0.9
    xp_well_top = xp_tap + 1.24
    y_p1 = round(xp_well_top + WELL_GAP + 0.31, 2)
    strap_p1 = (y_p1 + 0.83 - STRAP / 2, y_p1 + 0.83 + STRAP / 2)
    vdd_tap = strap_p1[1] + 0.6
    vdd_well_top = vdd_tap + 1.24

    # input pair and cascodes, halves side by side
    n1_a, n1_b, n1_w = halves(n1)
    n2_a, n2_b, n2_w = halves(n2)
    p2_a, p2_b, p2_w = halves(p2)
    p1_a, p1_b, p1_w = halves(p1)
    for x in (n1_a, n1_b):
        place(cell, n1, x, y_n1)
        mos_stripes(cell, n1, x, y_n1, "even", vss_y, sum(xn_bar) / 2, land=True)
        strap_n1 = mos_strap(cell, n1, x, y_n1, "below", STRAP)
    for x in (n2_a, n2_b):
        place(cell, n2, x, y_n2)
        mos_stripes(cell, n2, x, y_n2, "odd", sum(out_bus) / 2, sum(xn_bar) / 2)
        mos_strap(cell, n2, x, y_n2, "above", STRAP)
    for x in (p2_a, p2_b):
        place(cell, p2, x, y_p2)
        mos_stripes(cell, p2, x, y_p2, "odd", sum(out_bus) / 2, xp_tap + 0.5)
        strap_p2 = mos_strap(cell, p2, x, y_p2, "below", STRAP)
    for x in (p1_a, p1_b):
        place(cell, p1, x, y_p1)
        mos_stripes(cell, p1, x, y_p1, "even", vdd_tap + 0.5, xp_tap + 0.5, land=True)
        mos_strap(cell, p1, x, y_p1, "above", STRAP)

    rect(cell, "Metal1", n1_a, xn_bar[0], n1_b + n1_w, xn_bar[1])
    out_right = rail_right + 2.5
    rect(cell, "Metal2", p2_a, out_bus[0], out_right + 0.35, out_bus[1])

    # well taps
    xp_ntap = pcell("ntap1", w=f"{2 * rail_right:.2f}u", l="1u")
    place(cell, xp_ntap, -rail_right, xp_tap)
    rect(cell, "Metal1", -rail_right, xp_tap + 0.1, rail_right, xp_tap + 0.9)
    rect(cell, "NWell", -rail_right - 0.34, y_p2 - 0.31, rail_right + 0.34, xp_well_top)
    vdd_ntap = pcell("ntap1", w=f"{rail_right - side_x:.2f}u", l="1u")
    place(cell, vdd_ntap, side_x, vdd_tap)
    rect(cell, "Metal1", side_x, vdd_tap + 0.1, rail_right, vdd_tap + 0.9)
    rect(cell, "NWell", side_x - 0.24, y_p1 - 0.35, rail_right + 0.24, vdd_well_top)

    # GATES
    # Each strap runs through the gap between its halves, where it meets its via stack, so that both
    # halves see the same gate wiring. The cascode gates are fed from one end only, since any strap
    # over their Metal1 one would sit over the out lines and add to the load.
    rect(cell, "Metal1", n1_a + n1_w - 0.4, strap_n1[0], n1_b + 0.4, strap_n1[1])
    gn_y = sum(strap_n1) / 2
    via(cell, "Metal1", "TopMetal1", 0, gn_y, columns=2, rows=2)
    gp_y = sum(strap_p1) / 2
    rect(cell, "Metal1", p1_a + p1_w - 0.4, strap_p1[0], p1_b + 0.4, strap_p1[1])
    via(cell, "Metal1", "Metal5", 0, gp_y, columns=2, rows=2)

    vcn_y = sum(strap_n2) / 2
    vcn_ends = (n2_a - 0.8, n2_b + n2_w + 0.8)
    vcn_x = vcn_ends[0]
    rect(cell, "Metal1", vcn_ends[0] - 0.35, strap_n2[0], vcn_ends[1] + 0.35, strap_n2[1])
    via(cell, "Metal1", "Metal3", vcn_x, vcn_y, columns=2, rows=2)

    vcp_y = sum(strap_p2) / 2
    vcp_ends = (p2_a - 0.8, p2_b + p2_w + 0.8)
    vcp_x = vcp_ends[1]
    rect(cell, "Metal1", vcp_ends[0] - 0.35, strap_p2[0], vcp_ends[1] + 0.35, strap_p2[1])
    via(cell, "Metal1", "Metal3", vcp_x, vcp_y, columns=2, rows=2)

    # out leaves on TopMetal1 to the right
    out_y = sum(out_bus) / 2
    via(cell, "Metal2", "TopMetal1", out_right, out_y, columns=2, rows=2)

    # LEVEL SHIFT AND PULL-UP
    # Beside Mn1 on the substrate tap, and beside Mp1 in its well, with their drains on a Metal3 mid line.
    side_activ = extent(shift, "Activ")
    side_gate = side_x + 0.5 + (side_activ[0] + side_activ[2]) / 2
    sh_source, sh_drain = unique(shapes(shift, "Metal1"))
    place(cell, shift, side_x + 0.5, y_n1)
    rect(cell, "Metal1", side_x + 0.5 + sh_source[0][0], vss_y, side_x + 0.5 + sh_source[1][0], y_n1 + sh_source[1][1])
    mid_x = side_x + 0.5 + (sh_drain[0][0] + sh_drain[1][0]) / 2
    sh_drain_y = y_n1 + (sh_drain[0][1] + sh_drain[1][1]) / 2
    via(cell, "Metal1", "Metal3", mid_x, sh_drain_y, columns=2, rows=2)
    vls_y = y_n1 + side_activ[3] + 0.45
    rect(cell, "GatPoly", side_gate - 0.15, y_n1 + side_activ[3], side_gate + 0.15, vls_y + 0.15)
    via(cell, "GatPoly", "Metal1", side_gate, vls_y)
    rect(cell, "Metal1", side_gate - 0.2, vls_y - 0.2, side_gate + 0.2, vls_y + 0.2)
    wire(cell, "Metal1", [(side_gate, vls_y), (side_x - 1.0, vls_y)], 0.3)

    pu_activ = extent(pullup, "Activ")
    pu_source, pu_drain = unique(shapes(pullup, "Metal1"))
    place(cell, pullup, side_x + 0.5, y_p1)
    rect(cell, "Metal1", side_x + 0.5 + pu_source[0][0], y_p1, side_x + 0.5 + pu_source[1][0], vdd_tap + 0.5)
    via(cell, "Metal1", "Metal3", mid_x, y_p1 + (pu_drain[0][1] + pu_drain[1][1]) / 2, columns=2, rows=2)
    pu_gate_y = y_p1 - 0.45
    rect(cell, "GatPoly", side_gate - 0.15, pu_gate_y - 0.15, side_gate + 0.15, y_p1 + pu_activ[1])
    via(cell, "GatPoly", "Metal1", side_gate, pu_gate_y)
    rect(cell, "Metal1", side_gate - 0.2, pu_gate_y - 0.2, side_gate + 0.2, pu_gate_y + 0.2)
    via(cell, "Metal1", "Metal5", side_gate, pu_gate_y, columns=2, rows=2)
    mid_y = vdd_tap + 0.4
    wire(cell, "Metal3", [(mid_x, sh_drain_y), (mid_x, mid_y)], 0.4)
    via(cell, "Metal3", "TopMetal1", mid_x, mid_y, columns=2, rows=2)

    # CAPACITORS
    # cap_cmim: MIM at the PCell origin, Metal5 bottom plate 0.6 um beyond it, TopMetal1 top plate inside.
    def capacitor(side, x_centre, y_edge, above):
        device = pcell("cmim", w=f"{side}u", l=f"{side}u")
        y0 = y_edge + 0.6 if above else y_edge - 0.6 - side
        place(cell, device, x_centre - side / 2, y0)
        return x_centre - side / 2 - 0.6, y0 - 0.6, x_centre + side / 2 + 0.6, y0 + side + 0.6

    big, small = 36, 26
    low = -3.0  # top of the Metal5 plates below the stack
    high = vdd_well_top + 0.9  # bottom of the Metal5 plates above it
    cin = capacitor(big, 0, low, above=False)  # in on top, gn on the plate
    cp = capacitor(small, 0, high, above=True)  # gn on top, gp on the plate
    cmid = capacitor(big, -(small / 2 + 0.6 + CAP_GAP + big / 2 + 0.6), high, above=True)  # mid, vss

    # gn: Metal5 down to the Xcin plate, TopMetal1 up over the stack to the Xcp top plate
    rect(cell, "Metal5", -1.0, low - 0.5, 1.0, gn_y + 0.31)
    rect(cell, "TopMetal1", -1.0, gn_y - 0.82, 1.0, cp[1] + 2.0)

    # gp: Metal5 up to the Xcp plate
    rect(cell, "Metal5", -1.0, gp_y - 0.31, 1.0, high + 0.5)

    # mid: TopMetal1 to the Xcmid top plate
    rect(cell, "TopMetal1", mid_x - 0.82, mid_y - 0.82, mid_x + 0.82, cmid[1] + 2.0)

    # vss up the left to the Xcmid plate
    via(cell, "Metal1", "Metal5", side_gate, vss_y, columns=2, rows=2)

    # RESISTORS
    def resistor(length, x, y, rotated=False):
        device = pcell("rhigh", w="0.5u", l=f"{length}u", b="0")
        place(cell, device, x, y, rotation=math.pi / 2 if rotated else 0)
        return resistor_ends(device, x, y, rotated)

    # Xrbn beside the Xcin plate, gn at its top
    rbn_x = cin[2] + 2.0
    rbn_bottom, rbn_top = resistor(6, rbn_x, low - 8.5)
    wire(cell, "Metal1", [rbn_top, (rbn_top[0], low - 1.0)], 0.3)
    via(cell, "Metal1", "Metal5", rbn_top[0], low - 1.0, columns=2, rows=2)
    rect(cell, "Metal5", cin[2] - 1.0, low - 1.31, rbn_top[0] + 0.35, low)
    vbn_end = (rbn_bottom[0], rbn_bottom[1] - 1.5)
    wire(cell, "Metal1", [rbn_bottom, vbn_end], 0.3)

    # Xrbp above the Xcp plate, gp at its foot and mid at its head
    rbp_x = -4.0
    rbp_bottom, rbp_top = resistor(6, rbp_x, cp[3] + 1.5)
    wire(cell, "Metal1", [rbp_bottom, (rbp_bottom[0], cp[3] + 0.6)], 0.3)
    via(cell, "Metal1", "Metal5", rbp_bottom[0], cp[3] + 0.6, columns=2, rows=2)
    rect(cell, "Metal5", rbp_bottom[0] - 0.4, cp[3] - 0.3, rbp_bottom[0] + 0.4, cp[3] + 0.9)
    rbp_mid = (rbp_top[0], rbp_top[1] + 1.5)
    wire(cell, "Metal1", [rbp_top, rbp_mid], 0.3)
    via(cell, "Metal1", "TopMetal1", rbp_mid[0], rbp_mid[1], columns=2, rows=2)
    rect(cell, "TopMetal1", cmid[2] - 4.0, rbp_mid[1] - 0.82, rbp_mid[0] + 0.82, rbp_mid[1] + 0.82)

    # Xrpin under Xcin, in on the right and vss on the left, where the vss spine starts
    rpin_length = 62
    rpin_y = cin[1] - 3.0
    rpin_right = cin[0] + 30.0
    rpin_left_end, rpin_right_end = resistor(rpin_length, rpin_right, rpin_y, rotated=True)
    in_via = (rpin_right_end[0] + 1.5, rpin_right_end[1])
    wire(cell, "Metal1", [rpin_right_end, in_via], 0.3)
    via(cell, "Metal1", "TopMetal1", *in_via, columns=2, rows=2)
    rect(cell, "TopMetal1", in_via[0] - 0.82, in_via[1] - 0.82, in_via[0] + 0.82, cin[1] + 3.0)
    vss_via = (rpin_left_end[0] - 1.5, rpin_left_end[1])
    wire(cell, "Metal1", [rpin_left_end, vss_via], 0.3)
    via(cell, "Metal1", "Metal5", *vss_via, columns=2, rows=2)
    rect(cell, "Metal5", vss_via[0] - 0.35, vss_via[1] - 0.31, side_gate, vss_via[1] + 0.31)
    rect(cell, "Metal5", side_gate - 1.0, vss_via[1] - 0.31, side_gate + 1.0, high + 0.5)

    # Xr1 along the top, mid on the left and sense on the right
    r1_length = 134
    r1_y = cmid[3] + 3.0
    r1_left_end, r1_right_end = resistor(r1_length, r1_length / 2, r1_y, rotated=True)
    r1_mid = (r1_left_end[0] - 1.5, r1_left_end[1])
    wire(cell, "Metal1", [r1_left_end, r1_mid], 0.3)
    via(cell, "Metal1", "TopMetal1", *r1_mid, columns=2, rows=2)
    wire(cell, "TopMetal1", [r1_mid, (r1_mid[0], cmid[3] - 6.0), (cmid[0] + 4.0, cmid[3] - 6.0)], 1.64)
    sense_end = (r1_right_end[0] + 1.5, r1_right_end[1])
    wire(cell, "Metal1", [r1_right_end, sense_end], 0.3)

    # CASCODE GATE NETWORKS
    # The 20 kohm feed and the MIM of each cascode gate sit at the end of its strap, so the gate
    # net is the strap and a short Metal3 run. Each MIM has its Metal5 plate on the rail side.
    gate_cap = 5
    gate_r = 6

    # vcn: left of Mn1 and down under the stack, MIM plate to the vss1 spine
    cn_x = n1_a - 3.5
    cn_drop = low - 1.5
    wire(cell, "Metal3", [(vcn_x, vcn_y), (cn_x, vcn_y), (cn_x, cn_drop)], 0.4)
    via(cell, "Metal3", "TopMetal1", cn_x, cn_drop, columns=2, rows=2)
    ccn = capacitor(gate_cap, cn_x, cn_drop - 1.5, above=False)
    rect(cell, "TopMetal1", cn_x - 0.82, cn_drop + 0.82, cn_x + 0.82, (ccn[1] + ccn[3]) / 2)
    rect(cell, "Metal5", side_gate, ccn[1], ccn[0] + 0.5, ccn[1] + 1.0)
    rcn_x = ccn[2] + 2.0
    rcn_bottom, rcn_top = resistor(gate_r, rcn_x, ccn[1])
    wire(cell, "Metal1", [rcn_top, (rcn_top[0], cn_drop)], 0.3)
    via(cell, "Metal1", "Metal3", rcn_top[0], cn_drop, columns=2, rows=2)
    wire(cell, "Metal3", [(rcn_top[0], cn_drop), (cn_x, cn_drop)], 0.4)
    vcn_end = (rcn_bottom[0], rcn_bottom[1] - 1.5)
    wire(cell, "Metal1", [rcn_bottom, vcn_end], 0.3)

    # vcp: up the right of the stack, MIM plate to the vdd1 rail
    cp_x = vcp_x
    cp_top = vdd_well_top + 12.0
    wire(cell, "Metal3", [(vcp_x, vcp_y), (cp_x, cp_top)], 0.4)
    ccp = capacitor(gate_cap, cp_x + 7.0, high + 1.0, above=True)
    cp_tap = (cp_x + 3.5, vdd_tap + 0.5)
    via(cell, "Metal3", "TopMetal1", cp_x, (ccp[1] + ccp[3]) / 2, columns=2, rows=2)
    rect(cell, "TopMetal1", cp_x - 0.82, (ccp[1] + ccp[3]) / 2 - 0.82, cp_x + 7.0, (ccp[1] + ccp[3]) / 2 + 0.82)
    rect(cell, "Metal1", rail_right - 0.5, vdd_tap + 0.1, cp_tap[0] + 0.4, vdd_tap + 0.9)
    via(cell, "Metal1", "Metal5", *cp_tap, columns=2, rows=2)
    rect(cell, "Metal5", cp_tap[0] - 0.35, cp_tap[1] - 0.31, ccp[0] + 1.0, ccp[1] + 1.0)
    rcp_bottom, rcp_top = resistor(gate_r, cp_x - 0.25, cp_top + 1.5)
    via(cell, "Metal1", "Metal3", cp_x, cp_top, columns=2, rows=2)
    wire(cell, "Metal1", [(cp_x, cp_top), rcp_bottom], 0.3)
    vcp_end = (rcp_top[0], rcp_top[1] + 1.5)
    wire(cell, "Metal1", [rcp_top, vcp_end], 0.3)

    # PORTS
    out_edge = rail_right + 12.0
    rect(cell, "TopMetal1", out_right - 0.82, out_y - 0.82, out_edge, out_y + 0.82)
    label(cell, "TopMetal1", "out", out_edge - 1.0, out_y)
    label(cell, "TopMetal1", "in", 0, (cin[1] + cin[3]) / 2)
    label(cell, "Metal1", "vss1", side_x + 0.5, vss_y)
    label(cell, "Metal1", "vdd1", side_x + 0.5, vdd_tap + 0.5)
    label(cell, "Metal1", "vls", side_x - 0.8, vls_y)
    label(cell, "Metal1", "vbn", *vbn_end)
    label(cell, "Metal1", "sense", *sense_end)
    label(cell, "Metal1", "vcn", *vcn_end)
    label(cell, "Metal1", "vcp", *vcp_end)

    return cell


# LNA_BIAS

TRACK_PITCH = 0.42  # Metal3 tracks in a channel, M3.a plus M3.b
BUS_PITCH = 0.6  # Metal4 buses
STUB_WIDTH = 0.2


class Router:
    """Metal2 stubs from the devices up into a channel of Metal3 tracks above each row, one track a net,
    and Metal4 buses that join a net's tracks and rails across the channels."""

    def __init__(self, cell, quiet=()):
        self.cell = cell
        self.quiet = list(quiet)  # lowest levels, each with a free level above it
        self.stubs = []
        self.tracks = {}  # net: [(y, x_min, x_max)]
        self.rails = {}  # net: [(y, x0, x1)] Metal1 rails
        self.reach = {}  # net: [y] where the caller lands on the bus
        self.bus_x = {}

    def stub(self, net, x, y):
        self.stubs.append((net, x, y))

    def channel(self, bottom, from_right=False):
        """Tracks for the stubs drawn since the last channel, lowest for the nets met first from the left
        (or the right); returns the channel's top."""
        stubs = sorted(self.stubs, key=lambda stub: stub[1])
        for index, (net_a, xa, _) in enumerate(stubs):
            for net_b, xb, _ in stubs[index + 1:]:
                if xb - xa >= 0.5:  # M2.b between via pads
                    break
                if net_b != net_a:
                    sys.exit(f"core.py: lna_bias stubs of {net_a} and {net_b} at x {xa:.3f} and {xb:.3f} collide")
        nets = []
        for net, _, _ in stubs[::-1] if from_right else stubs:
            if net not in nets:
                nets.append(net)

        # quiet nets lowest, so their stubs stay short and cross no other track
        quiet = [net for net in self.quiet if net in nets]
        nets = quiet + [net for net in nets if net not in quiet]
        offset = {net: (2 * index if index < len(quiet) else index + len(quiet)) for index, net in enumerate(nets)}
        level = {net: bottom + 0.25 + offset[net] * TRACK_PITCH for net in nets}
        for net, x, y in stubs:
            rect(self.cell, "Metal2", x - STUB_WIDTH / 2, y, x + STUB_WIDTH / 2, level[net])
            via(self.cell, "Metal2", "Metal3", x, level[net])
        for net in nets:
            xs = [x for name, x, _ in stubs if name == net]
            self.tracks.setdefault(net, []).append([level[net], min(xs), max(xs)])
        self.stubs = []
        return bottom + 0.5 + (len(nets) + len(quiet)) * TRACK_PITCH

    def rail(self, net, y, x0, x1):
        self.rails.setdefault(net, []).append((y, x0, x1))

    def finish(self, left, right, ports):
        cell = self.cell
        used = [x for x in self.bus_x.values()]
        for net in sorted(self.tracks, key=lambda name: -len(self.tracks[name])):
            if net in self.bus_x or len(self.tracks[net]) + len(self.rails.get(net, [])) + len(self.reach.get(net, [])) < 2:
                continue
            xs = [x for _, x0, x1 in self.tracks[net] for x in (x0, x1)]
            centre = (min(xs) + max(xs)) / 2
            slots = [left + 1.5 + index * BUS_PITCH for index in range(int((right - left - 3.0) / BUS_PITCH))]
            free = [x for x in slots if all(abs(x - other) > BUS_PITCH * 1.5 for other in used)]
            self.bus_x[net] = min(free, key=lambda x: abs(x - centre))
            used.append(self.bus_x[net])

        # tracks, extended to their buses
        for net, tracks in self.tracks.items():
            bus = self.bus_x.get(net)
            for y, x0, x1 in tracks:
                if bus is not None:
                    x0, x1 = min(x0, bus), max(x1, bus)
                    via(cell, "Metal3", "Metal4", bus, y)
                if x1 - x0 < 1.0:
                    x1 = x0 + 1.0
                rect(cell, "Metal3", x0 - 0.145, y - 0.1, x1 + 0.145, y + 0.1)

        # buses
        for net, x in self.bus_x.items():
            ys = [y for y, _, _ in self.tracks.get(net, [])] + self.reach.get(net, [])
            width = 0.3
            for y, x0, x1 in self.rails.get(net, []):
                if not x0 + 0.5 < x < x1 - 0.5:
                    sys.exit(f"core.py: lna_bias {net} bus at x {x:.2f} misses its rail {x0:.2f} to {x1:.2f}")
                via(cell, "Metal1", "Metal4", x, y, columns=2, rows=2)
                ys.append(y)
                width = 0.6
            rect(cell, "Metal4", x - width / 2, min(ys) - 0.3, x + width / 2, max(ys) + 0.3)

        # port labels
        for net in ports:
            if net in self.rails:
                y, x0, _ = self.rails[net][0]
                label(cell, "Metal1", net, x0 + 0.5, y)
            elif net in self.bus_x:
                ys = [y for y, _, _ in self.tracks[net]]
                label(cell, "Metal4", net, self.bus_x[net], (min(ys) + max(ys)) / 2)
            elif net in self.tracks:
                y, x0, _ = self.tracks[net][0]
                label(cell, "Metal3", net, x0, y)
            else:
                sys.exit(f"core.py: lna_bias port {net} has no metal")


def mos(device, w, l, drain, gate, source, ng, well=None):
    """A plain MOS: stripes alternate source and drain from the left."""
    stripes = [source if index % 2 == 0 else drain for index in range(ng + 1)]
    return dict(device=device, w=w, l=l, stripes=stripes, gates=[gate] * ng, well=well)


def shared(device, finger_w, l, units, gate, rail, dummies=0):
    """Devices sharing one diffusion, two fingers on each drain stripe: units is a list of drain nets,
    one a pair of fingers, between rail stripes. Dummies at both ends, and units on the rail, are tied to it."""
    stripes = [rail] * (dummies + 1)
    gates = [rail] * dummies
    for drain in units:
        stripes += [drain, rail]
        gates += [rail, rail] if drain == rail else [gate, gate]
    stripes += [rail] * dummies
    gates += [rail] * dummies
    return dict(device=device, w=finger_w * len(gates), l=l, stripes=stripes, gates=gates, well=None)


def arrange(kind, items, left):
    """Place a row's devices from left, setting each item's cell and x. Returns the well groups
    [well, x0, x1] and the row's right end."""
    DEVICE_GAP = 1.2
    WELL_GAP = 3.2  # wells 2.1 um apart (NW.b1, 1.8 um between wells on different nets)
    rail = "vss" if kind == "n" else "vdd"
    groups = []
    x = left
    for item in items:
        well = item.get("well") or rail
        if groups and groups[-1][0] != well:
            x += WELL_GAP - DEVICE_GAP
        if not groups or groups[-1][0] != well:
            groups.append([well, x, x])
        params = dict(w=f"{item['w']:g}u", l=f"{item['l']:g}u", ng=str(len(item["gates"])))
        item["cell"] = pcell(item["device"], **params)
        item["x"] = x
        x += extent(item["cell"], "Activ")[2]
        groups[-1][2] = x
        x += DEVICE_GAP
    return groups, x - DEVICE_GAP


def draw_row(cell, router, kind, items, tap_y, left, anchor=None):
    """One row of MOS PCells over its tap, rail stripes down to the tap on Metal1, the rest up into
    the channel above. With anchor (item, x), the devices shift so that the item starts at x; an NMOS
    row's tap still starts at left. Returns the top of the gate straps and the row's right end."""
    TAP_GAP = 1.0  # tap to device
    tap_height = 0.78 if kind == "n" else 1.0
    y = tap_y + tap_height + TAP_GAP
    rail = "vss" if kind == "n" else "vdd"

    # placement and well groups
    groups, right = arrange(kind, items, left)
    if anchor:
        shift = anchor[1] - anchor[0]["x"]
        for item in items:
            item["x"] += shift
        for group in groups:
            group[1] += shift
            group[2] += shift
        right += shift

    # taps
    if kind == "n":
        groups = [["vss", left, right]]
    for well, x0, x1 in groups:
        x0, x1 = x0 - 0.3, x1 + 0.3
        tap = pcell("ptap1" if kind == "n" else "ntap1", w=f"{x1 - x0:.2f}u", l=f"{tap_height}u")
        place(cell, tap, x0, tap_y)
        rect(cell, "Metal1", x0, tap_y + 0.1, x1, tap_y + tap_height - 0.1)
        if well in ("vss", "vdd"):
            router.rail(well, tap_y + tap_height / 2, x0, x1)
        if kind == "p":
            top = y + max(extent(item["cell"], "Activ")[3] for item in items if item["x"] >= x0 and item["x"] <= x1)
            rect(cell, "NWell", x0 - 0.24, tap_y - 0.24, x1 + 0.24, top + 0.31)

    strap_top = y
    for item in items:
        strap_top = max(strap_top, draw_device(cell, router, item, item["x"], y, item.get("well") or rail,
                                               tap_y + tap_height))
    return strap_top, right


def draw_device(cell, router, item, x, y, rail, rail_top):
    device = item["cell"]
    activ = extent(device, "Activ")
    bottom, top = y + activ[1], y + activ[3]
    stripes = unique(shapes(device, "Metal1"))
    gates = unique(shapes(device, "GatPoly"))
    nets, gate_nets = item["stripes"], item["gates"]
    if len(stripes) != len(nets) or len(gates) != len(gate_nets):
        sys.exit(f"core.py: lna_bias {item} does not fit its PCell")
    place(cell, device, x, y)
    routed_rail = rail not in ("vss", "vdd")

    # stripes
    centres = []
    for net, ((sx0, sy0), (sx1, sy1)) in zip(nets, stripes):
        sx, sy = x + (sx0 + sx1) / 2, y + (sy0 + sy1) / 2
        centres.append(sx)
        if net == rail:
            rect(cell, "Metal1", x + sx0, rail_top - 0.3, x + sx1, y + sy1)
        if net != rail or routed_rail:
            via(cell, "Metal1", "Metal2", sx, sy)
            if sy1 - sy0 < 0.45:  # M1.d on a narrow finger's stripe
                rect(cell, "Metal1", sx - 0.145, sy - 0.18, sx + 0.145, sy + 0.18)
            router.stub(net, sx, sy)

    # dummies, gate tied to both stripes below the device
    ties = [index for index, net in enumerate(gate_nets) if net == nets[index] == nets[index + 1]]
    for index in ties:
        (gx0, _), (gx1, _) = gates[index]
        rect(cell, "GatPoly", x + gx0, bottom - 0.6, x + gx1, bottom)
        via(cell, "GatPoly", "Metal1", x + (gx0 + gx1) / 2, bottom - 0.45)
        rect(cell, "Metal1", x + stripes[index][0][0], bottom - 0.6, x + stripes[index + 1][1][0], bottom + 0.05)

    # gate straps: the main net above, a second net (item["below"]) below
    live = [index for index in range(len(gates)) if index not in ties]
    below = item.get("below")
    strap_top = top
    for side, net in (("above", None), ("below", below)):
        fingers = [index for index in live if (gate_nets[index] == below) == (side == "below")]
        if not fingers or (side == "below" and below is None):
            continue
        net = gate_nets[fingers[0]]
        if any(gate_nets[index] != net for index in fingers):
            sys.exit(f"core.py: lna_bias {item['stripes']} has more than two gate nets")
        bar = top + 0.18 if side == "above" else bottom - 0.48
        runs = []
        for index in fingers:
            if runs and runs[-1][-1] == index - 1:
                runs[-1].append(index)
            else:
                runs.append([index])
        for run in runs:
            rect(cell, "GatPoly", x + gates[run[0]][0][0], bar, x + gates[run[-1]][1][0], bar + 0.30)
        for index in fingers:
            (gx0, _), (gx1, _) = gates[index]
            via(cell, "GatPoly", "Metal1", x + (gx0 + gx1) / 2, bar + 0.15)
        strap = (bar + 0.05, bar + 0.55) if side == "above" else (bar - 0.25, bar + 0.25)
        strap_y = sum(strap) / 2
        strap_left, strap_right = x + gates[fingers[0]][0][0], x + gates[fingers[-1]][1][0]
        if side == "above":
            strap_top = strap[1]
            crossings = [sx for sx, stripe_net in zip(centres, nets) if stripe_net == net]
            if crossings:
                for sx in crossings:
                    via(cell, "Metal1", "Metal2", sx, strap_y)
                strap_left = min(strap_left, min(crossings) - 0.145)
                strap_right = max(strap_right, max(crossings) + 0.145)
            else:
                stub_x = x + activ[2] + 0.45
                strap_right = stub_x + 0.2
                via(cell, "Metal1", "Metal2", stub_x, strap_y)
                router.stub(net, stub_x, strap_y)
        else:
            (gx0, _), (gx1, _) = gates[fingers[0]]
            stub_x = x + (gx0 + gx1) / 2
            via(cell, "Metal1", "Metal2", stub_x, strap_y)
            router.stub(net, stub_x, strap_y)
        rect(cell, "Metal1", strap_left, strap[0], strap_right, strap[1])
    return strap_top


def centroid_rows(units, slots, middle, spare="vss"):
    """Drain net of each pair slot in three rows: slots in the outer rows, slots + 1 in the middle one,
    point-symmetric about the middle slot, which takes the one net with an odd count. Spare units (tied
    dummies) fill the places farthest from the middle."""
    odd = [net for net, count in units.items() if count % 2]
    if len(odd) != 1 or units[odd[0]] != 1 or middle != odd[0]:
        sys.exit("core.py: lna_bias DAC units do not fit the common centroid")
    rows = [[None] * slots, [None] * (slots + 1), [None] * slots]
    rows[1][slots // 2] = middle
    pairs = [((0, column), (2, slots - 1 - column)) for column in range(slots)]
    pairs += [((1, column), (1, slots - column)) for column in range(slots // 2)]

    def distance(pair):
        (row, column), _ = pair
        offset = column - (slots - 1) / 2 if row != 1 else column - slots / 2
        return math.hypot(offset, 4.0 * (row - 1))

    pairs.sort(key=distance)
    sequence = sorted(((index + 0.5) / (count // 2), net) for net, count in units.items()
                      if count > 1 and net != spare for index in range(count // 2))
    sequence += [(1.0, spare)] * (units.get(spare, 0) // 2)
    if len(sequence) != len(pairs):
        sys.exit(f"core.py: lna_bias DAC has {len(sequence)} pairs of units for {len(pairs)} places")
    for ((row_a, col_a), (row_b, col_b)), (_, net) in zip(pairs, sequence):
        rows[row_a][col_a] = net
        rows[row_b][col_b] = net
    return rows


def lna_bias():
    RESISTORS = {  # length, um
        "Xr1r": 134,
        "Xrr1": 62,
        "Xrr2": 62,
        "Xrcn": 39,
        "Xrcp": 78,
        "XR2cn": 39,
        "XR2cp": 50,
        "XR2tg": 1.1,
        "XR2sg": 2.8,
    }
    RESISTOR_NETS = {  # kind, left end, right end
        "Xr1r": ("rhigh", "senser", "midr"),
        "Xrr1": ("rhigh", "vdd", "vref"),
        "Xrr2": ("rhigh", "vref", "vss"),
        "Xrcn": ("rppd", "vss", "sn"),
        "Xrcp": ("rppd", "vdd", "sp"),
        "XR2cn": ("rppd", "yn_2", "vss"),
        "XR2cp": ("rppd", "vdd", "ypp_2"),
        "XR2tg": ("rhigh", "vdd", "vbg"),
        "XR2sg": ("rhigh", "yf_2", "vss"),
    }
    LINES = [["Xr1r"], ["XR2cp", "Xrcp"], ["Xrr1", "Xrr2"], ["Xrcn", "XR2cn", "XR2tg", "XR2sg"]]
    DAC_UNITS = {  # drain net: pairs of 0.5 um by 2 um fingers
        "iref": 16,  # XMdref
        "pf": 8,  # XMfix0
        "sum": 10,  # XMdfix
        "d1": 1,
        "d2": 2,
        "d3": 4,
        "tail": 8,  # XMet
        "pc": 8,  # XMfix1
        "vcp2": 16,  # XM2cpb
        "vss": 6,  # tied dummies that fill the outer corners
    }
    PORTS = ["vdd", "vss", "iref", "b0", "b1", "b2", "b3", "vbn", "vcn", "vcp", "vls", "vlsr", "vbp2", "vcn2",
             "vcp2", "vbg", "vbs", "outr", "senser"]
    LINE_PITCH = 2.0
    RESISTOR_GAP = 2.0
    ROW_GAP = 0.5  # channel top to the next tap

    cell = gdstk.Cell("lna_bias")
    router = Router(cell, quiet=["vcp", "vcn"])

    # RESISTORS
    # Straight, one line above another, each end up on Metal2 to the channel above.
    y = 0.0
    right = 0.0
    for index, line in enumerate(LINES):
        x = 1.5 * index
        for name in line:
            kind, left_net, right_net = RESISTOR_NETS[name]
            length = RESISTORS[name]
            device = pcell(kind, w="0.5u", l=f"{length:g}u", b="0")
            origin = x + length + 0.61
            place(cell, device, origin, y, rotation=math.pi / 2)
            for net, (ex, ey) in zip((left_net, right_net), resistor_ends(device, origin, y, rotated=True)):
                via(cell, "Metal1", "Metal2", ex, ey)
                router.stub(net, ex, ey)
            x = origin + 0.61 + RESISTOR_GAP
        right = max(right, x)
        y += LINE_PITCH
    y = router.channel(y - LINE_PITCH + 1.2) + ROW_GAP

    # TRIM DAC MIRRORS
    # All mirror iref at L = 2 um, in three rows about one centre, with tied dummies at the row ends.
    # XMd0 has one finger, which no shared drain stripe can hold, so it closes the middle row. XMcpb is
    # drawn apart in the NMOS row, to keep vcp out of the array's channels.
    rows = centroid_rows(DAC_UNITS, 26, "d1")
    for index, units in enumerate(rows):
        row = shared("nmos", 0.5, 2, units, "iref", "vss", dummies=1)
        if index == 1:
            row["stripes"] = row["stripes"][:-1] + ["d0"]
            row["gates"] = row["gates"][:-1] + ["iref"]
        strap_top, row_right = draw_row(cell, router, "n", [row], y, 0.0 if index != 1 else -2.38 / 2)
        right = max(right, row_right)
        y = router.channel(strap_top + 0.5) + ROW_GAP

    # NMOS ROW
    # The replica and reference copies close the row at the block's right edge, with XMcn and XMcpb just
    # inside them, so that vcp and vcn stay within the corner. The error amplifier pair is interdigitated
    # as e1 e2 e2 e1 on one diffusion with dummies tied to the tail, e1 gates strapped above and e2 gates
    # below.
    pair = dict(device="nmos", w=10.0, l=1,
                stripes=["tail", "tail", "ea", "tail", "vls", "tail", "vls", "tail", "ea", "tail", "tail"],
                gates=["tail", "vref", "vref", "outr", "outr", "outr", "outr", "vref", "vref", "tail"],
                below="outr")
    replica_n = mos("nmos", 3, 0.13, "outr", "vcn", "xq", 6)  # XMq2
    nmos_row = [
        mos("nmos", 0.5, 10, "midr", "vlsr", "vss", 1),
        mos("nmos", 0.5, 0.3, "vbs", "vbs", "vss", 1),
        mos("nmos", 0.6, 0.13, "vbg", "vbg", "yf_2", 1),
        mos("nmos", 0.5, 0.13, "vcn2", "vcn2", "yn_2", 1),
        mos("nmos", 1, 0.13, "d3", "b3", "sum", 1),
        mos("nmos", 1, 0.13, "d2", "b2", "sum", 1),
        mos("nmos", 1, 0.13, "d1", "b1", "sum", 1),
        mos("nmos", 1, 0.13, "d0", "b0", "sum", 1),
        dict(device="nmos", w=8.0, l=1, stripes=["vss", "vgref", "vss", "vbp2", "vss"], gates=["vgref"] * 4),
        pair,
        shared("nmos", 0.5, 2, ["vcp"] * 10, "iref", "vss", dummies=1),  # XMcpb, as the DAC units
        mos("nmos", 0.5, 0.13, "vcn", "vcn", "sn", 1),  # XMcn
        mos("nmos", 3, 0.13, "vbn", "vcn", "xr", 6),  # XMr2
        mos("nmos", 4, 0.13, "xr", "vbn", "vss", 8),  # XMr1
        mos("nmos", 4, 0.13, "xq", "vbn", "vss", 8),  # XMq1
        replica_n,
    ]

    # PMOS ROW
    # XMq3 in its own well above XMq2, and the own well of XMcp at the edge. XMq4, the vbn mirror and
    # XMcnb lie inside them, XMcnb beside the XMpc array that it copies. The own well of XM2cp opens the
    # row, because the vdd-well devices share one tap.
    mirror = ["vbn", "vbn", "vbn", "sum", "vbn", "vbn", "vbn"]  # XMpr1 to XMpr6 about XMpd
    feeds = ["vcn2", "pc", "vcn2"] * 4  # XM2cnb about XMpc
    replica_p = mos("pmos", 4.5, 0.13, "outr", "vcp", "xpq", 9, well="xpq")  # XMq3
    cascode_p = mos("pmos", 0.5, 0.13, "vcp", "vcp", "sp", 1, well="sp")  # XMcp
    pmos_row = [
        mos("pmos", 1, 0.13, "vcp2", "vcp2", "ypp_2", 1, well="ypp_2"),
        mos("pmos", 0.3, 10, "midr", "vss", "vdd", 1),
        mos("pmos", 0.67, 0.13, "vbs", "vbp2", "vdd", 1),
        mos("pmos", 0.67, 0.13, "vbp2", "vcp2", "xb_2", 1),
        mos("pmos", 0.67, 0.13, "xb_2", "vbp2", "vdd", 1),
        shared("pmos", 1, 1, ["ea", "vls"], "ea", "vdd"),  # XMel1, XMel2
        shared("pmos", 1, 1, ["pf", "vgref", "vgref"], "pf", "vdd"),  # XMpf, XMpg1, XMpg2
        shared("pmos", 1, 1, feeds, "pc", "vdd"),
        shared("pmos", 1, 1, ["vcn"] * 8, "pc", "vdd", dummies=1),  # XMcnb
        shared("pmos", 2, 1, mirror, "sum", "vdd", dummies=1),
        mos("pmos", 4, 0.13, "xpq", "midr", "vdd", 8),  # XMq4
        replica_p,
        cascode_p,
    ]

    # both rows start at 0 or later, with XMq3 over XMq2
    arrange("n", nmos_row, 0.0)
    arrange("p", pmos_row, 0.0)
    replica_x = max(replica_n["x"], replica_p["x"])

    strap_top, row_right = draw_row(cell, router, "n", nmos_row, y, 0.0, anchor=(replica_n, replica_x))
    right = max(right, row_right)
    y = router.channel(strap_top + 0.5, from_right=True) + ROW_GAP

    strap_top, row_right = draw_row(cell, router, "p", pmos_row, y, 0.0, anchor=(replica_p, replica_x))
    right = max(right, row_right)
    top = router.channel(strap_top + 0.5, from_right=True)

    # VCP AND VCN
    # Both buses stand in the corner and run up to the block's top edge, where the ports leave. The vcp
    # bus sits in the well gap between XMq3 and XMcp, the vcn bus between the ends of its two tracks.
    vcp_x = replica_p["x"] + extent(replica_p["cell"], "Activ")[2] + 1.6
    vcn_tracks = router.tracks["vcn"]
    vcn_x = (max(x0 for _, x0, _ in vcn_tracks) + min(x1 for _, _, x1 in vcn_tracks)) / 2
    if abs(vcn_x - vcp_x) < 1.5 * BUS_PITCH:
        sys.exit(f"core.py: lna_bias vcn bus at x {vcn_x:.2f} is too close to the vcp bus")
    router.bus_x["vcp"] = vcp_x
    router.bus_x["vcn"] = vcn_x
    router.reach["vcp"] = [top]
    router.reach["vcn"] = [top]

    # CAPACITORS
    # Both sit on Metal5 and TopMetal1 over the devices. Xcc covers the resistors and the DAC rows at
    # the left, and Xcmidr sits near the replica, its plate joined to that of Xcc on Metal5.
    cc_side, cmidr_side = 41, 2
    cc = pcell("cmim", w=f"{cc_side}u", l=f"{cc_side}u")
    place(cell, cc, 0.6, 0.0)
    cc_centre = (0.6 + cc_side / 2, cc_side / 2)
    vls_y = cc_side + 2.5  # TM1.b from the top plate
    vss_plate_y = cc_side / 2
    cmidr_y = cc_side / 2 + 8.0
    router.reach["vls"] = [vls_y]
    router.reach["vss"] = [vss_plate_y]
    router.reach["midr"] = [cmidr_y]

    router.bus_x["vss"] = 1.0
    router.bus_x["vdd"] = router.rails["vdd"][0][1] + 1.0
    router.finish(-2.0, right, PORTS)

    via(cell, "Metal4", "Metal5", router.bus_x["vss"], vss_plate_y, columns=2, rows=2)
    vls_x = router.bus_x["vls"]
    via(cell, "Metal4", "TopMetal1", vls_x, vls_y, columns=2, rows=2)
    wire(cell, "TopMetal1", [(vls_x, vls_y), (cc_centre[0], vls_y), cc_centre], 1.64)

    midr_x = router.bus_x["midr"]
    cmidr = pcell("cmim", w=f"{cmidr_side}u", l=f"{cmidr_side}u")
    cmidr_x = midr_x + 4.0
    place(cell, cmidr, cmidr_x - cmidr_side / 2, cmidr_y - cmidr_side / 2)
    via(cell, "Metal4", "TopMetal1", midr_x, cmidr_y, columns=2, rows=2)
    rect(cell, "TopMetal1", midr_x - 0.82, cmidr_y - 0.82, cmidr_x + 0.63, cmidr_y + 0.82)
    rect(cell, "Metal5", 0.0, cmidr_y - 1.4, cmidr_x, cmidr_y - 0.8)
    return cell


BLOCKS = {"lna_capbank": lna_capbank, "lna_stage1": lna_stage1, "lna_bias": lna_bias}


def main():
    global _folder
    parser = argparse.ArgumentParser(description="Draw the closematch_lna core blocks.")
    parser.add_argument("blocks", nargs="*", help=f"blocks to draw (default: {' '.join(BLOCKS)})")
    names = parser.parse_args().blocks or list(BLOCKS)
    for name in names:
        if name not in BLOCKS:
            parser.error(f"no block {name}")
    if not os.environ.get("PDK_ROOT"):
        sys.exit("core.py: PDK_ROOT (the folder that holds the ihp-sg13g2 kit) is not set")
    # Each block keeps its PCells in a folder of its own, so that blocks drawn at once by
    # make -j never read a file that another is writing.
    for name in names:
        _folder = PCELLS / name
        write(BLOCKS[name]())


if __name__ == "__main__":
    main()
