import re

import pytest

from closematch import netlist, spice
from closematch.netlist import NetlistError

CASES = netlist.Path(__file__).parent / "cases"


def shift2():
    return (CASES / "netlist_shift2.v").read_text()


def test_shift_register_maps_pins_by_name():
    text = netlist.to_spice(shift2())
    lines = text.splitlines()
    assert lines[0] == ".subckt shift2 clk rst_n d q_1 q_0 vdd vss"
    # the library orders the flip-flop's pins Q Q_N CLK D RESET_B VDD VSS
    assert "X_3_ q_1 open__3__Q_N clk q_0 rst_n vdd vss sg13g2_dfrbp_1" in lines
    assert lines[-1] == ".ends shift2"


def test_assign_joins_the_nets():
    nodes = [line.split()[1:-1] for line in netlist.to_spice(shift2()).splitlines() if line.startswith("X")]
    assert all("_0_" not in words for words in nodes)
    assert sum(words.count("q_0") for words in nodes) == 2


def test_unknown_cell_fails():
    with pytest.raises(NetlistError, match="not in the library"):
        netlist.to_spice(shift2().replace("_3_ (", "_3_ (").replace("sg13g2_dfrbp_1 _3_", "nokit_dff _3_"))


def test_missing_pin_fails():
    with pytest.raises(NetlistError, match="RESET_B"):
        netlist.to_spice(shift2().replace(", .RESET_B(rst_n));", ");"))


def test_garbled_statement_fails():
    with pytest.raises(NetlistError):
        netlist.to_spice(shift2().replace("assign q[0] = _0_;", "assign q[0] _0_;"))


def test_missing_library_fails(tmp_path):
    with pytest.raises(NetlistError, match="no such cell library"):
        netlist.to_spice(shift2(), tmp_path / "none.spice")


def test_missing_netlist_fails(tmp_path):
    assert netlist.main([str(tmp_path / "none.v"), "--out", str(tmp_path / "out.spice")]) == 1


def test_shift_register_shifts_at_transistor_level(tmp_path):
    # two rising edges after reset carry d = 1 through both stages, so q reads 1 1
    deck = "\n".join([
        "shift2 at transistor level",
        *spice.model_lines(),
        f".include {netlist.kit_library()}",
        netlist.to_spice(shift2()),
        "Xdut clk rst_n d q1 q0 vdd 0 shift2",
        "vdd vdd 0 1.2",
        "vclk clk 0 pulse(0 1.2 5n 0.2n 0.2n 4.8n 10n)",
        "vrst rst_n 0 pwl(0 0 2n 0 2.2n 1.2)",
        "vd d 0 1.2",
        ".control",
        "tran 0.05n 30n",
        "meas tran q1_end find v(q1) at=29n",
        "meas tran q0_end find v(q0) at=29n",
        "meas tran q1_reset find v(q1) at=1.5n",
        ".endc",
        ".end",
    ])
    log = spice.run(deck, tmp_path, "shift2")
    found = spice.values(log)
    assert found["q1_reset"] < 0.1
    assert found["q0_end"] > 1.1
    assert found["q1_end"] > 1.1
