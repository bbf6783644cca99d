import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


class FingerError(ValueError):
    pass


def number(text, where):
    match = VALUE.match(text)
    if not match:
        raise FingerError(f"{where}: cannot read the value {text!r}")
    return float(match[1]) * SCALE[match[2]]


def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text, source="netlist"):
    """Merge the fingers of a Magic extraction into one device each, for simulation speed.

    Magic writes every finger of a kit MOS as a device of its own, so the drawn core has about a
    thousand PSP instances and a transient runs some thirty times slower than on the schematic.
    Fingers in parallel (same model, width, length, gate and bulk, and the same two channel nets in
    either order) become one finger with m set to their count, carrying their mean junction areas
    and perimeters on the side each belongs to. Every other line is kept as written.

    The fingers are merged with m rather than ng, because the kit's PSP cards give a device of n
    fingers (ng) about a quarter less gate capacitance at 7 GHz than n separate fingers, while m
    copies simulate exactly as the separate fingers do. The kit's mismatch scales the threshold and
    mobility draws with m, but not the width and length draws, which m copies share, so a merged
    device carries more width and length mismatch than its fingers would.
    """
    out, groups = [], OrderedDict()
    slot = None
    for number_, line in enumerate(logical_lines(text), 1):
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and words[5] in MOS:
            where = f"{source}:{number_}"
            drain, gate, source_, bulk, model = words[1:6]
            params = {}
            for word in words[6:]:
                if "=" not in word:
                    raise FingerError(f"{where}: unexpected word {word!r} on a MOS line")
                key, value = word.split("=", 1)
                params[key.lower()] = value
            for key in ("w", "l", "ad", "as", "pd", "ps"):
                if key not in params:
                    raise FingerError(f"{where}: {key} is missing on a MOS line")
            if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
                raise FingerError(f"{where}: a finger with ng or m other than 1")
            # channel nets in a fixed order, with each side's junction kept on its own net
            side = {drain: ("ad", "pd"), source_: ("as", "ps")}
            first, second = sorted((drain, source_))
            key = (model, params["w"], params["l"], gate, bulk, first, second)
            if key not in groups:
                groups[key] = {"fingers": 0, "a1": 0.0, "p1": 0.0, "a2": 0.0, "p2": 0.0}
                if slot is None:
                    slot = len(out)
                    out.append(None)
            group = groups[key]
            group["fingers"] += 1
            if first == second:
                area = number(params["ad"], where) + number(params["as"], where)
                perimeter = number(params["pd"], where) + number(params["ps"], where)
                group["a1"] += area / 2
                group["a2"] += area / 2
                group["p1"] += perimeter / 2
                group["p2"] += perimeter / 2
            else:
                area_key, perimeter_key = side[first]
                group["a1"] += number(params[area_key], where)
                group["p1"] += number(params[perimeter_key], where)
                area_key, perimeter_key = side[second]
                group["a2"] += number(params[area_key], where)
                group["p2"] += number(params[perimeter_key], where)
            continue
        out.append(line)
    if not groups:
        raise FingerError(f"{source}: no MOS finger found")
    devices = []
    for index, ((model, width, length, gate, bulk, first, second), group) in enumerate(groups.items()):
        count = group["fingers"]
        devices.append(
            f"XF{index} {first} {gate} {second} {bulk} {model} w={width} l={length} m={count} "
            f"ad={group['a1'] / count * 1e12:.6g}p as={group['a2'] / count * 1e12:.6g}p "
            f"pd={group['p1'] / count * 1e6:.6g}u ps={group['p2'] / count * 1e6:.6g}u pre_layout=0")
    out[slot:slot + 1] = devices
    fingers = sum(group["fingers"] for group in groups.values())
    return "\n".join(out) + "\n", fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/fingers.py")
    parser.add_argument("extracted", help="a netlist written by signoff extract")
    parser.add_argument("merged", help="where to write the merged netlist")
    arguments = parser.parse_args(argv)
    path = Path(arguments.extracted)
    try:
        if not path.is_file():
            raise FingerError(f"{path}: no such file")
        text, fingers, devices = merge(path.read_text(), str(path))
    except FingerError as error:
        print(f"fingers.py: {error}", file=sys.stderr)
        return 1
    Path(arguments.merged).write_text(f"* Generated by layout/fingers.py from {path.name}: {fingers} fingers as {devices} devices\n" + text)
    print(f"{path.name}: {fingers} fingers as {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
