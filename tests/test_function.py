import pytest

from closematch import function
from closematch.function import FunctionError


def levels(pwl, times, vdd):
    """Value of a pwl(...) text at each time, by straight lines between its points."""
    words = [float(word) for word in pwl[4:-1].split()]
    points = list(zip(words[::2], words[1::2]))
    found = []
    for time in times:
        before = [point for point in points if point[0] <= time][-1]
        after = ([point for point in points if point[0] >= time] or [points[-1]])[0]
        if after[0] == before[0]:
            found.append(before[1] / vdd)
        else:
            share = (time - before[0]) / (after[0] - before[0])
            found.append((before[1] + share * (after[1] - before[1])) / vdd)
    return found


def waveforms(bias_code, cap_code, vdd=1.2):
    lines = function.drivers(bias_code, cap_code, vdd)
    return {line.split()[0][len("vtester_"):]: line.split(None, 3)[3] for line in lines if line.startswith("vtester_")}


def test_bits_go_msb_first():
    assert function.bits(5, 1) == [0, 1, 0, 1, 0, 0, 1]
    assert function.bits(8, 4) == [1, 0, 0, 0, 1, 0, 0]


def test_data_is_steady_at_each_shift_edge():
    vdd = 1.2
    pins = waveforms(9, 6, vdd)
    edges = [function.FIRST_EDGE + index * function.PERIOD for index in range(8)]
    sampled = levels(pins["sdi"], edges[:7], vdd)
    assert sampled == function.bits(9, 6)
    # half a period either side of each edge the data has not moved
    assert levels(pins["sdi"], [edge - 0.3 * function.PERIOD for edge in edges[:7]], vdd) == sampled
    assert levels(pins["sdi"], [edge + 0.3 * function.PERIOD for edge in edges[:7]], vdd) == sampled


def test_load_is_high_at_the_eighth_edge_alone():
    vdd = 1.08
    pins = waveforms(3, 7, vdd)
    edges = [function.FIRST_EDGE + index * function.PERIOD for index in range(8)]
    assert levels(pins["load"], edges, vdd) == [0] * 7 + [1]
    assert levels(pins["clk"], [edge + 1e-9 for edge in edges], vdd) == [1] * 8
    assert levels(pins["clk"], [edge - 1e-9 for edge in edges], vdd) == [0] * 8


def test_reset_is_released_after_the_ramp_and_before_the_first_edge():
    pins = waveforms(0, 0)
    assert levels(pins["rst_n"], [function.TRAMP, function.RELEASE - 1e-9, function.FIRST_EDGE], 1.2) == [0, 0, 1]


def test_code_read_from_levels():
    found = {"b3_end": 1.2, "b2_end": 0.0, "b1_end": 0.7, "b0_end": 0.5}
    assert function._code(found, ("b3", "b2", "b1", "b0"), 1.2) == 0b1010
    assert function._code(found, ("b0", "b1", "b2", "b3"), 1.2) == 0b0101


def test_missing_level_fails():
    with pytest.raises(FunctionError, match="b0_end"):
        function._code({"b3_end": 1.2}, ("b3", "b0"), 1.2)


def test_missing_register_netlist_fails(tmp_path):
    with pytest.raises(FunctionError, match="make top"):
        function.run(tmp_path, "header.spice", "cells.spice", tmp_path / "none.spice", 1.2)


def test_register_with_other_ports_fails(tmp_path):
    control = tmp_path / "lna_ctrl.spice"
    control.write_text(".subckt lna_ctrl clk rst_n sdi load sdo bias_code_0 bias_code_1 bias_code_2 bias_code_3 cap_code_2 cap_code_1 cap_code_0 vdd vss\n.ends\n")
    with pytest.raises(FunctionError, match="ports"):
        function.run(tmp_path, "header.spice", "cells.spice", control, 1.2)
