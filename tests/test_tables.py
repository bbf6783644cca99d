import math

import numpy as np
import pytest

from closematch import spice, tables

# SQUARE-LAW TABLE
# Above vgs 0.2 the drain current is k (vgs - 0.1)^2, so gm/ID = 2 / (vgs - 0.1). Below it a leakage
# floor makes gm/ID rise with vgs, and the lookup must never land there.

V0 = 0.1


def square_law(folder, device="sg13_lv_nmos", process="tt", temp=27):
    columns = {name: [] for name in tables.COLUMNS}
    for length in (0.13, 0.5):
        for vds in (0.3, 0.6):
            for vgs in np.round(np.arange(0.15, 1.2001, 0.01), 4):
                overdrive = vgs - V0
                if vgs < 0.2:
                    gm_id = 2 / 0.1 * (vgs - 0.1) / 0.1
                else:
                    gm_id = 2 / overdrive
                row = {
                    "l": length,
                    "vds": vds,
                    "vgs": vgs,
                    "id_w": 1e-4 / length * (1 + vds) * overdrive**2,
                    "gm_id": gm_id,
                    "gm_ro": (30 - 10 * vgs) * (1 + vds),
                    "ft": 50e9 * overdrive / length,
                    "fug": 50e9 * overdrive / length,
                    "cgs_w": 1e-15 * length * (1 + vgs),
                    "cgd_w": 0.3e-15 * (1 + 0.1 * vgs),
                    "cgg_w": 1e-15 * length * (1 + vgs) + 0.3e-15 * (1 + 0.1 * vgs),
                    "vdsat": 0.8 * overdrive,
                    "vth": 0.45 - 0.05 * vds + 0.1 * length,
                    "gamma": 0.7 + 0.1 * vgs,
                }
                for name in tables.COLUMNS:
                    columns[name].append(row[name])
    table = tables.Table(device, process, temp, "square law", {name: np.array(values) for name, values in columns.items()})
    path = tables.table_path(device, process, temp, folder)
    tables.write(table, path)
    return path


def test_lookup_follows_square_law(tmp_path):
    square_law(tmp_path)
    table = tables.load("sg13_lv_nmos", folder=tmp_path)
    for length, vds, gm_id in ((0.13, 0.3, 8.0), (0.5, 0.6, 9.0), (0.13, 0.6, 3.3), (0.5, 0.3, 15.0)):
        overdrive = 2 / gm_id
        vgs = V0 + overdrive
        figures = tables.at_gm_id(table, length, gm_id, vds)
        expected = {
            "vgs": vgs,
            "id_w": 1e-4 / length * (1 + vds) * overdrive**2,
            "ft": 50e9 * overdrive / length,
            "cgs_w": 1e-15 * length * (1 + vgs),
            "cgd_w": 0.3e-15 * (1 + 0.1 * vgs),
            "gm_ro": (30 - 10 * vgs) * (1 + vds),
            "vdsat": 0.8 * overdrive,
            "vth": 0.45 - 0.05 * vds + 0.1 * length,
            "gamma": 0.7 + 0.1 * vgs,
        }
        for name, value in expected.items():
            assert figures[name] == pytest.approx(value, rel=0.01), (length, vds, gm_id, name)


def test_lookup_default_vds_is_0v3(tmp_path):
    square_law(tmp_path)
    table = tables.load("sg13_lv_nmos", folder=tmp_path)
    assert tables.at_gm_id(table, 0.13, 10) == tables.at_gm_id(table, 0.13, 10, vds=0.3)
    assert tables.at_gm_id(table, 0.13, 10)["id_w"] != pytest.approx(tables.at_gm_id(table, 0.13, 10, vds=0.6)["id_w"], rel=0.1)


@pytest.mark.parametrize("gm_id", [25.0, 1.0, -3.0])
def test_gm_id_out_of_range_raises(tmp_path, gm_id):
    square_law(tmp_path)
    table = tables.load("sg13_lv_nmos", folder=tmp_path)
    with pytest.raises(tables.TableError, match="outside"):
        tables.at_gm_id(table, 0.13, gm_id)


def test_length_or_vds_not_in_table_raises(tmp_path):
    square_law(tmp_path)
    table = tables.load("sg13_lv_nmos", folder=tmp_path)
    with pytest.raises(tables.TableError, match="L = 0.3"):
        tables.at_gm_id(table, 0.3, 8)
    with pytest.raises(tables.TableError, match="Vds = 0.45"):
        tables.at_gm_id(table, 0.13, 8, vds=0.45)


def test_missing_table_raises(tmp_path):
    with pytest.raises(tables.TableError, match="no table"):
        tables.load("sg13_lv_pmos", "ss", 85, folder=tmp_path)


@pytest.mark.parametrize("damage", ["number", "column", "short row", "empty", "header only", "swapped"])
def test_garbled_table_raises(tmp_path, damage):
    path = square_law(tmp_path)
    lines = path.read_text().splitlines()
    if damage == "number":
        lines[5] = lines[5].replace(",", ",x", 1)
    elif damage == "column":
        lines[1] = lines[1].replace("gm_id", "gmid")
    elif damage == "short row":
        lines[7] = lines[7].rsplit(",", 1)[0]
    elif damage == "empty":
        lines = []
    elif damage == "header only":
        lines = lines[:2]
    elif damage == "swapped":
        lines[1] = lines[1].replace("cgs_w,cgd_w", "cgd_w,cgs_w")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TableError):
        tables.load("sg13_lv_nmos", folder=tmp_path)


def test_show_prints_figures(tmp_path, capsys):
    square_law(tmp_path)
    assert tables.main(["show", "sg13_lv_nmos", "0.5", "8", "--vds", "0.6", "--tables", str(tmp_path)]) == 0
    printed = spice.values(capsys.readouterr().out)
    assert printed["ft"] == pytest.approx(50e9 * 0.25 / 0.5, rel=0.01)
    assert set(printed) == set(tables.LOOKUP)


def test_show_out_of_range_fails(tmp_path, capsys):
    square_law(tmp_path)
    assert tables.main(["show", "sg13_lv_nmos", "0.13", "40", "--tables", str(tmp_path)]) == 1
    assert "outside" in capsys.readouterr().err


# KIT

def test_kit_nmos_point(tmp_path):
    table = tables.sweep("sg13_lv_nmos", "tt", 27, tmp_path / "run", lengths=(0.13,), vds=(0.6,), vgs=(0.4, 0.8, 0.05))
    assert np.all(np.abs(table["ft"] / table["fug"] - 1) < 0.02)
    assert np.all(table["id_w"] > 0)

    # The 10 um device at 0.65 V gate drew 296 uA, 32 GHz fug when these tables were first made.
    point = int(np.argmin(np.abs(table["vgs"] - 0.65)))
    assert 5e-6 < table["id_w"][point] < 100e-6
    assert 10e9 < table["ft"][point] < 80e9
    assert 0.3 < table["gamma"][point] < 2
    assert table["cgg_w"][point] > table["cgs_w"][point] > table["cgd_w"][point] > 0

    tables.write(table, tables.table_path("sg13_lv_nmos", "tt", 27, tmp_path))
    figures = tables.at_gm_id(tables.load("sg13_lv_nmos", folder=tmp_path), 0.13, 8, vds=0.6)
    assert 0.3 < figures["vgs"] < 0.8
    assert figures["ft"] == pytest.approx(
        np.interp(figures["vgs"], table["vgs"], table["fug"]), rel=0.02
    )
    assert math.isfinite(figures["vdsat"]) and 0 < figures["vdsat"] < figures["vgs"]


def test_no_kit_stops_the_tables(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.kit()
    assert tables.main(["--out", str(tmp_path / "tables")]) == 1
    assert capsys.readouterr().err.strip().count("\n") == 0
    assert not (tmp_path / "tables").exists()
