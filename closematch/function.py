import argparse
import os
import sys
from pathlib import Path

from . import netlist, spice, tone

ROOT = Path(__file__).resolve().parents[1]
CONTROL = ROOT / "build" / "lna_ctrl" / "lna_ctrl.spice"
CONTROL_PORTS = "clk rst_n sdi load sdo bias_code_3 bias_code_2 bias_code_1 bias_code_0 cap_code_2 cap_code_1 cap_code_0 vdd vss"
CODE_PINS = ("b0", "b1", "b2", "b3", "c0", "c1", "c2")  # the top's nets from lna_ctrl to lna_analog

# SEQUENCE
# Supplies ramp over TRAMP with the register held in reset, which is released at RELEASE.
# Seven bits are shifted in at a 20 ns clock, MSB first, and an eighth edge with load high
# copies them to the outputs. The tone starts at TONE, once the bias loops have settled.
TRAMP = 1e-6
RELEASE = 1.2e-6
FIRST_EDGE = 1.31e-6
PERIOD = 20e-9
EDGE = 0.2e-9
TONE = 8e-6
STOP = 8.00429e-6
AMPLITUDE = 6.3246e-3  # -40 dBm available
FREQUENCY = 7e9
CYCLES = 25


class FunctionError(RuntimeError):
    pass


def bits(bias_code, cap_code):
    """The seven bits in shift order: bias_code[3] first, cap_code[0] last."""
    return [(bias_code >> bit) & 1 for bit in (3, 2, 1, 0)] + [(cap_code >> bit) & 1 for bit in (2, 1, 0)]


def _pwl(points, vdd):
    """A tester waveform of (time, level 0 or 1) steps with EDGE-long edges."""
    words = ["0", f"{points[0][1] * vdd:g}"]
    level = points[0][1]
    for time, new in points[1:]:
        if new == level:
            continue
        words += [f"{time:.6g}", f"{level * vdd:g}", f"{time + EDGE:.6g}", f"{new * vdd:g}"]
        level = new
    return "pwl(" + " ".join(words) + ")"


def drivers(bias_code, cap_code, vdd):
    """clk, rst_n, sdi and load as a tester drives them, through 1 kohm."""
    edges = [FIRST_EDGE + index * PERIOD for index in range(8)]
    clock = [(0.0, 0)]
    for edge in edges:
        clock += [(edge, 1), (edge + PERIOD / 2, 0)]
    data = [(0.0, 0)]
    for edge, bit in zip(edges, bits(bias_code, cap_code)):
        data.append((edge - PERIOD / 2, bit))
    data.append((edges[6] + PERIOD / 2, 0))
    load = [(0.0, 0), (edges[7] - PERIOD / 2, 1), (edges[7] + PERIOD / 2, 0)]
    reset = [(0.0, 0), (RELEASE, 1)]
    lines = []
    for pin, points in (("clk", clock), ("rst_n", reset), ("sdi", data), ("load", load)):
        lines.append(f"vtester_{pin} {pin}_tester 0 {_pwl(points, vdd)}")
        lines.append(f"Rtester_{pin} {pin}_tester {pin} 1k")
    return lines


def trim_deck(header, cells):
    return "\n".join([
        "closematch_lna production trim ahead of the function bench",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT / 'benches' / 'amplifier.spice'}",
        "vsrc src 0 dc 0 ac 1",
        "Rsource src rfin 50",
        "Rload rfout 0 50",
        f".include {ROOT / 'benches' / 'production_trim.spice'}",
        ".end",
    ])


def function_deck(header, cells, control, bias_code, cap_code, vdd):
    probes = " ".join(f"v(xtop.{pin})" for pin in CODE_PINS)
    measures = [f"meas tran {pin}_end avg v(xtop.{pin}) from=7.5u to=8u" for pin in CODE_PINS]
    return "\n".join([
        "closematch_lna from power-up, trimmed codes shifted into lna_ctrl, 7 GHz tone gain",
        f".include {header}",
        f".include {cells}",
        f".include {netlist.kit_library()}",
        f".include {control}",
        f".include {ROOT / 'circuits' / 'lna_gate_inductor.spice'}",
        f".include {ROOT / 'circuits' / 'lna_analog.spice'}",
        f".include {ROOT / 'circuits' / 'closematch_lna.spice'}",
        f".param preset=0 tramp={TRAMP:g} cblock=20p",
        f".include {ROOT / 'benches' / 'supply.spice'}",
        "",
        "* MACRO",
        "Xtop vdd vdd1 vss vss1 in out iref clk rst_n sdi load sdo closematch_lna",
        "Cblock_in rfin in {cblock}",
        "Cblock_out out rfout {cblock}",
        "Rsdo sdo 0 1meg  $ tester input",
        "",
        "* TRIM REGISTER PINS",
        *drivers(bias_code, cap_code, vdd),
        "",
        "* TONE",
        "* vgrid puts a breakpoint every 2 ps from the tone's start, so the measured cycles are",
        "* taken at a 2 ps step while the settling before runs at 1 ns.",
        f"vsrc src 0 dc 0 sin(0 {AMPLITUDE:g} {FREQUENCY:g} {TONE:g})",
        "Rsource src rfin 50",
        "Rload rfout 0 50",
        f"vgrid grid 0 pwl(0 0 2p 1 4p 0 td={TONE:g} r=0)",
        "Rgrid grid 0 1k",
        "",
        ".control",
        f"save v(src) v(rfout) i(vdd1) v(xtop.xanalog.o1) v(xtop.xanalog.o2) {probes}",
        f"tran 1n {STOP:g} 0 1n",
        "meas tran istage1_avg avg i(vdd1) from=7.5u to=8u",
        "let istage1_ma = -istage1_avg * 1e3",
        "meas tran vo1 avg v(xtop.xanalog.o1) from=7.5u to=8u",
        "meas tran vo2 avg v(xtop.xanalog.o2) from=7.5u to=8u",
        *measures,
        "print istage1_ma vo1 vo2 " + " ".join(f"{pin}_end" for pin in CODE_PINS),
        "wrdata tone.txt v(src) v(rfout)",
        ".endc",
        ".end",
    ])


def _code(found, pins, vdd):
    code = 0
    for pin in pins:
        name = f"{pin}_end"
        if name not in found:
            raise FunctionError(f"the run printed no {name}")
        code = 2 * code + (found[name] > vdd / 2)
    return code


def run(folder, header, cells, control, vdd):
    folder = Path(folder)
    if not Path(control).is_file():
        raise FunctionError(f"{control}: no lna_ctrl netlist; make top writes it")
    try:
        ports = netlist.cell_ports(control).get("lna_ctrl")
    except netlist.NetlistError as error:
        raise FunctionError(str(error)) from error
    if ports != CONTROL_PORTS.split():
        raise FunctionError(f"{control}: lna_ctrl's ports are not {CONTROL_PORTS}")

    found = spice.values(spice.run(trim_deck(header, cells), folder, "trim"))
    for name in ("bias_code", "cap_code"):
        if name not in found:
            raise FunctionError(f"the trim printed no {name}")
    bias_code, cap_code = int(found["bias_code"]), int(found["cap_code"])

    found = spice.values(spice.run(function_deck(header, cells, control, bias_code, cap_code, vdd), folder, "function"))
    loaded_bias = _code(found, ("b3", "b2", "b1", "b0"), vdd)
    loaded_cap = _code(found, ("c2", "c1", "c0"), vdd)
    time, (source, output) = tone.read_waveforms(folder / "tone.txt", 2)
    figures = {
        "bias_code": bias_code,
        "cap_code": cap_code,
        "loaded_bias_code": loaded_bias,
        "loaded_cap_code": loaded_cap,
        "istage1_ma": found["istage1_ma"],
        "vo1": found["vo1"],
        "vo2": found["vo2"],
        "gain_7g_db": tone.transducer_gain_db(source, output, time, FREQUENCY, CYCLES),
    }
    if (loaded_bias, loaded_cap) != (bias_code, cap_code):
        for name, value in figures.items():
            print(f"{name} = {value:g}")
        raise FunctionError(f"lna_ctrl holds codes {loaded_bias} and {loaded_cap}, not the trimmed {bias_code} and {cap_code}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m closematch.function")
    parser.add_argument("--control", default=str(CONTROL), help="lna_ctrl in kit cells, as SPICE")
    arguments = parser.parse_args(argv)
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise FunctionError(f"{missing[0]} is not set; signoff runs this bench")
        figures = run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      arguments.control, float(os.environ["SIGNOFF_VDD"]))
    except (FunctionError, netlist.NetlistError, spice.SpiceError, tone.ToneError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
