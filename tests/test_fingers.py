import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import fingers  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell a b vss
X0 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.3p pd=3u as=0.6p ps=6u w=0.5u l=0.13u pre_layout=0
X2 a a a vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X4 a b vss cap_cmim l=2u w=2u
C0 a b 1.5e-15
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XF")]


def value(words, key):
    return next(word.split("=", 1)[1] for word in words if word.startswith(key + "="))


def test_fingers_in_either_order_merge_with_their_junctions_on_their_own_nets():
    text, count, groups = fingers.merge(NETLIST)
    assert (count, groups) == (4, 3)
    merged = devices(text)
    pair = next(words for words in merged if value(words, "w") == "0.5u" and words[1] != words[3])
    assert pair[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert value(pair, "m") == "2"
    # a carries X0's drain and X1's source, (0.1 + 0.6) / 2; b carries X0's source and X1's drain
    assert float(value(pair, "ad")[:-1]) == pytest.approx(0.35)
    assert float(value(pair, "as")[:-1]) == pytest.approx(0.25)
    assert float(value(pair, "pd")[:-1]) == pytest.approx(3.5)
    assert float(value(pair, "ps")[:-1]) == pytest.approx(2.5)
    # a wider finger is a device of its own
    assert any(value(words, "w") == "1u" and value(words, "m") == "1" for words in merged)


def test_other_lines_are_kept():
    text, _, _ = fingers.merge(NETLIST)
    assert "X4 a b vss cap_cmim l=2u w=2u" in text
    assert "C0 a b 1.5e-15" in text
    assert ".subckt cell a b vss" in text


@pytest.mark.parametrize("line", [
    "X0 a g b vss sg13_lv_nmos ad=0.1p pd=1u w=0.5u l=0.13u",
    "X0 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1q ps=1u w=0.5u l=0.13u",
    "X0 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u ng=2",
])
def test_garbled_finger_refused(line):
    with pytest.raises(fingers.FingerError):
        fingers.merge(".subckt cell a b vss\n" + line + "\n.ends\n")


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "fingers.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert not (tmp_path / "out.spice").exists()
