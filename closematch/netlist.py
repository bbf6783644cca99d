import argparse
import re
import sys
from pathlib import Path

from . import spice

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


class NetlistError(ValueError):
    pass


# KIT CELLS

def kit_library():
    try:
        return spice.kit() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    except spice.SpiceError as error:
        raise NetlistError(str(error)) from error


def cell_ports(path=None):
    """Port order of every .subckt in a SPICE library, the kit's cells by default."""
    path = Path(path) if path else kit_library()
    if not path.is_file():
        raise NetlistError(f"{path}: no such cell library")
    ports = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    if not ports:
        raise NetlistError(f"{path}: no .subckt in it")
    return ports


# STRUCTURAL VERILOG

def _statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return [part.strip() for part in text.split(";") if part.strip()]


def _name(word):
    """A Verilog net or bit name as a SPICE node: escapes dropped, bus bits as name_bit."""
    word = word.strip()
    if word.startswith("\\"):
        return re.sub(r"\W", "_", word[1:])
    bit = re.fullmatch(r"(.+?)\s*\[\s*(\d+)\s*\]", word)
    if bit:
        word = f"{bit[1]}_{bit[2]}"
    if not re.fullmatch(r"[A-Za-z_][\w$.]*", word):
        raise NetlistError(f"net {word!r} is not a plain name")
    return word.replace("$", "_").replace(".", "_")


def _bits(declaration):
    """Names of a port or wire declaration, each bus expanded from its left index to its right."""
    match = re.fullmatch(r"(?:input|output|inout|wire)\s+(?:wire\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(.+)", declaration, flags=re.S)
    if not match:
        raise NetlistError(f"cannot read the declaration {declaration!r}")
    names = [name.strip() for name in match[3].split(",")]
    if match[1] is None:
        return [_name(name) for name in names]
    left, right = int(match[1]), int(match[2])
    step = -1 if left >= right else 1
    return [f"{_name(name)}_{bit}" for name in names for bit in range(left, right + step, step)]


def read_verilog(text, module=None):
    """The one module of a synthesised netlist: its name, ports in order, and cell instances as
    (cell, instance, {pin: net}); assigns come back as (net, net) pairs."""
    statements = _statements(text)
    heads = [index for index, statement in enumerate(statements) if re.match(r"module\s", statement)]
    if not heads:
        raise NetlistError("no module in the netlist")
    if module is None and len(heads) > 1:
        raise NetlistError("more than one module; name the one to convert")
    found = None
    for index in heads:
        head = re.match(r"module\s+(\S+)\s*\((.*)\)\s*$", statements[index], flags=re.S)
        if not head:
            raise NetlistError(f"cannot read the module header {statements[index][:60]!r}")
        if module is None or head[1] == module:
            found = (index, head)
            break
    if found is None:
        raise NetlistError(f"no module {module}")
    index, head = found
    header = [word.strip() for word in head[2].split(",") if word.strip()]
    directions = {}
    wires = set()
    instances = []
    assigns = []
    for statement in statements[index + 1:]:
        if statement.startswith("endmodule"):
            break
        keyword = statement.split(None, 1)[0]
        if keyword in ("input", "output", "inout"):
            for bit in _bits(statement):
                directions[bit] = keyword
            continue
        if keyword == "wire":
            wires.update(_bits(statement))
            continue
        if keyword == "assign":
            match = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement, flags=re.S)
            if not match:
                raise NetlistError(f"cannot read {statement!r}")
            assigns.append((_name(match[1]), _net(match[2])))
            continue
        match = re.fullmatch(r"(\S+)\s+(\S+)\s*\((.*)\)", statement, flags=re.S)
        if not match:
            raise NetlistError(f"cannot read {statement[:60]!r}")
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", match[3]):
            # an output left open still needs a node of its own
            pins[pin] = _net(net) if net else f"open_{_name(match[2])}_{pin}"
        leftover = re.sub(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", "", match[3]).replace(",", "").strip()
        if leftover:
            raise NetlistError(f"{match[2]}: connections by order are not read ({leftover[:40]!r})")
        instances.append((match[1], _name(match[2]), pins))
    else:
        raise NetlistError(f"module {head[1]} has no endmodule")
    ports = []
    for word in header:
        base = _name(word)
        bits = [bit for bit in directions if bit == base or re.fullmatch(re.escape(base) + r"_\d+", bit)]
        if not bits:
            raise NetlistError(f"port {word} has no direction")
        ports += bits
    return head[1], ports, instances, assigns


def _net(word):
    word = word.strip()
    constant = re.fullmatch(r"1'b([01])", word)
    if constant:
        return "vdd" if constant[1] == "1" else "vss"
    if "'" in word or "{" in word:
        raise NetlistError(f"the connection {word!r} is not a net")
    return _name(word)


# SPICE

def to_spice(text, library=None, module=None):
    """The netlist as a .subckt of kit cells, with vdd and vss added as its last ports."""
    name, ports, instances, assigns = read_verilog(text, module)
    library_ports = cell_ports(library) if not isinstance(library, dict) else library
    alias = {}

    def resolve(net):
        while net in alias:
            net = alias[net]
        return net

    kept = set(ports) | {"vdd", "vss"}
    extra = []
    for left, right in assigns:
        left, right = resolve(left), resolve(right)
        if left == right:
            continue
        if right not in kept:
            alias[right] = left
        elif left not in kept:
            alias[left] = right
        else:
            # two ports joined by a wire: a resistor of a short wire keeps both names
            extra.append(f"Rassign{len(extra)} {left} {right} 0.1")
    lines = [f".subckt {name} {' '.join(ports)} vdd vss"]
    for cell, instance, pins in instances:
        if cell not in library_ports:
            raise NetlistError(f"{instance}: cell {cell} is not in the library")
        nodes = []
        for pin in library_ports[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in pins:
                nodes.append(resolve(pins[pin]))
            else:
                raise NetlistError(f"{instance}: pin {pin} of {cell} is not connected")
        unknown = set(pins) - set(library_ports[cell])
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {sorted(unknown)[0]}")
        lines.append(f"X{instance} {' '.join(nodes)} {cell}")
    lines += extra
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m closematch.netlist")
    parser.add_argument("verilog", help="synthesised netlist in kit cells")
    parser.add_argument("--out", required=True)
    parser.add_argument("--module")
    parser.add_argument("--cells", help="the kit's cell SPICE (default: the kit's under PDK_ROOT)")
    arguments = parser.parse_args(argv)
    try:
        source = Path(arguments.verilog)
        if not source.is_file():
            raise NetlistError(f"{source}: no such netlist")
        converted = to_spice(source.read_text(), arguments.cells, arguments.module)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* Generated by python3 -m closematch.netlist from {source}, do not edit\n" + converted)
    return 0


if __name__ == "__main__":
    sys.exit(main())
