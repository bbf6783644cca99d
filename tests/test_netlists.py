import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# The loop bench opens each loop by a 0 V source, so its own copy of the parent's wiring names
# the port side of each source apart. Mapped back, the copy must be the parent.
OPENED = {"sense1": "o1", "sense2": "o2", "vlsr": "vls", "senser": "outr"}


def elements(text, end=None):
    """Instance and wire-load lines as (name, nodes and values), with $ comments dropped."""
    found = {}
    for line in text.splitlines():
        line = line.split("$", 1)[0].strip()
        if end and line.startswith(end):
            break
        if re.match(r"^[XCR]\w+ ", line) or line.startswith(".param"):
            name, *rest = line.split()
            found[name] = tuple(OPENED.get(word, word) for word in rest)
    return found


def parent():
    text = (ROOT / "circuits" / "lna_analog.spice").read_text()
    return elements(text)


def loop_bench():
    text = (ROOT / "benches" / "loop.sp").read_text()
    return elements(text.split("* AMPLIFIER", 1)[1], end="* PORTS")


def test_loop_bench_wires_the_amplifier_as_the_parent_does():
    assert loop_bench() == parent()


def test_a_changed_wire_load_is_seen():
    wiring = parent()
    wiring["Cw_o1"] = ("o1", "vss", "31f")
    assert loop_bench() != wiring


def test_both_sides_hold_every_block():
    # an empty parse on both sides would compare equal, so the blocks are named here
    blocks = {"Xlg", "Xs1", "Xcb", "Xs2", "Xbuf", "Xbias", "Xdecap"}
    assert blocks <= set(parent())
    assert blocks <= set(loop_bench())
