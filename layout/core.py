import argparse
import json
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


def pcell(device, **params):
    """One kit PCell, drawn by KLayout in its own process and read back as a gdstk cell."""
    if device in ("nmos", "pmos") and int(params.get("ng", 1)) > MAX_FINGERS:
        sys.exit(f"core.py: {device} with ng={params['ng']} is over the PCell's {MAX_FINGERS} fingers")
    params = {key: value if isinstance(value, int) else str(value) for key, value in params.items()}
    name = re.sub(r"[^A-Za-z0-9_]", "p", "_".join([device, *(f"{key}{params[key]}" for key in sorted(params))]))
    if name not in _made:
        PCELLS.mkdir(parents=True, exist_ok=True)
        path = PCELLS / f"{name}.gds"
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
    print(f"{cell.name}: {x1 - x0:.2f} um x {y1 - y0:.2f} um")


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


# LNA_CAPBANK

def lna_capbank():
    UNIT_W = 2.0  # cap_cmim unit, um
    UNIT_L = 2.0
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
    label(cell, "Metal1", "vss", left + 0.5, ptap_top - ptap_height / 2)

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


BLOCKS = {"lna_capbank": lna_capbank}


def main():
    parser = argparse.ArgumentParser(description="Draw the closematch_lna core blocks.")
    parser.add_argument("blocks", nargs="*", help=f"blocks to draw (default: {' '.join(BLOCKS)})")
    names = parser.parse_args().blocks or list(BLOCKS)
    for name in names:
        if name not in BLOCKS:
            parser.error(f"no block {name}")
        write(BLOCKS[name]())


if __name__ == "__main__":
    main()
