import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from tools import gmid

ROOT = Path(__file__).resolve().parents[1]
THERMAL_VOLTAGE = 0.025852  # kT/q at 27 C


def square_law_curve(k=1e-4, vt=0.4):
    vgs = np.linspace(0.45, 1.5, 106)
    overdrive = vgs - vt
    return {
        "vgs": vgs,
        "id_per_w": k * overdrive**2,
        "gm_id": 2 / overdrive,
        "gm_gds": 50 * np.ones_like(vgs),
        "ft_hz": 1e9 * overdrive,
    }


# ARITHMETIC

def test_gm_over_id_of_exponential_is_one_over_n_vt():
    slope = 1.4
    vgs = np.linspace(0.1, 0.3, 201)
    current = 1e-12 * np.exp(vgs / (slope * THERMAL_VOLTAGE))
    ratio = gmid.gm_over_id(gmid.numeric_gm(vgs, current), current)
    assert ratio[1:-1] == pytest.approx(1 / (slope * THERMAL_VOLTAGE), rel=1e-3)


def test_pmos_sign_gives_the_same_gm_over_id():
    vgs = -np.linspace(0.1, 0.3, 201)
    current = -1e-12 * np.exp(-vgs / (1.4 * THERMAL_VOLTAGE))
    ratio = gmid.gm_over_id(gmid.numeric_gm(vgs, current), current)
    assert np.all(ratio > 0)
    assert ratio[100] == pytest.approx(1 / (1.4 * THERMAL_VOLTAGE), rel=1e-3)


def test_gm_over_id_of_square_law_is_two_over_overdrive():
    vgs = np.linspace(0.6, 1.2, 61)
    current = 2e-4 * (vgs - 0.4) ** 2
    ratio = gmid.gm_over_id(gmid.numeric_gm(vgs, current), current)
    assert ratio[1:-1] == pytest.approx(2 / (vgs[1:-1] - 0.4), rel=1e-3)


def test_intrinsic_gain_and_transit_frequency():
    assert gmid.intrinsic_gain([1e-4], [2e-6])[0] == pytest.approx(50)
    assert gmid.transit_frequency([1e-4], [1e-14])[0] == pytest.approx(1.5915494e9)


@pytest.mark.parametrize("call", [
    lambda: gmid.gm_over_id([1e-6, 1e-6], [1e-7, 0.0]),
    lambda: gmid.gm_over_id([], []),
    lambda: gmid.gm_over_id([1e-6], [1e-7, 1e-7]),
    lambda: gmid.intrinsic_gain([1e-4], [0.0]),
    lambda: gmid.transit_frequency([1e-4], [-1e-15]),
    lambda: gmid.numeric_gm([0.1, 0.2], [1e-9, 2e-9]),
])
def test_degenerate_inputs_raise(call):
    with pytest.raises(gmid.GmidError):
        call()


# LOOKUPS

def test_lookup_at_gm_id_on_square_law():
    curve = square_law_curve()
    assert gmid.at_gm_id(curve, 10, "id_per_w") == pytest.approx(4e-6, rel=1e-3)
    assert gmid.at_gm_id(curve, 10, "vgs") == pytest.approx(0.6, rel=1e-3)
    assert gmid.at_gm_id(curve, 5, "ft_hz") == pytest.approx(4e8, rel=1e-2)


def test_width_for_current():
    curve = square_law_curve()
    assert gmid.width_for_current(curve, 10, 4e-6) == pytest.approx(1.0, rel=1e-3)
    assert gmid.width_for_current(curve, 4, 1e-6) == pytest.approx(1e-6 / (1e-4 * 0.25), rel=1e-3)


def test_lookup_ignores_leakage_tail_below_peak():
    curve = square_law_curve()
    tail = {"vgs": np.array([0.0, 0.1]), "id_per_w": np.array([1e-12, 2e-12]),
            "gm_id": np.array([5.0, 8.0]), "gm_gds": np.array([1.0, 1.0]),
            "ft_hz": np.array([1.0, 1.0])}
    joined = {name: np.concatenate([tail[name], curve[name]]) for name in curve}
    assert gmid.at_gm_id(joined, 5, "id_per_w") == pytest.approx(1e-4 * 0.16, rel=1e-3)


@pytest.mark.parametrize("target", [100.0, 0.5])
def test_lookup_outside_range_raises(target):
    with pytest.raises(gmid.GmidError):
        gmid.at_gm_id(square_law_curve(), target, "id_per_w")


def test_width_for_zero_current_raises():
    with pytest.raises(gmid.GmidError):
        gmid.width_for_current(square_law_curve(), 10, 0.0)


def test_corner_extremes_in_both_orders():
    forward = {"tt": 0.90, "fs_hot": 0.93, "sf_cold": 0.86}
    backward = dict(reversed(list(forward.items())))
    for values in (forward, backward):
        low, high = gmid.corner_extremes(values)
        assert low == ("sf_cold", 0.86)
        assert high == ("fs_hot", 0.93)


def test_corner_extremes_of_nothing_raises():
    with pytest.raises(gmid.GmidError):
        gmid.corner_extremes({})


# NGSPICE OUTPUT

def wrdata_text(names, rows):
    lines = [" ".join(["v-sweep", *names])]
    lines += [" ".join(str(value) for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def test_parse_wrdata():
    text = wrdata_text(["@a[gm]", "@a[id]"], [[0.0, 1e-6, 2e-8], [0.1, 2e-6, 5e-8]])
    vgs, vectors = gmid.parse_wrdata(text, ["@a[gm]", "@a[id]"])
    assert list(vgs) == [0.0, 0.1]
    assert list(vectors["@a[id]"]) == [2e-8, 5e-8]


@pytest.mark.parametrize("text", [
    "",
    wrdata_text(["@a[gm]"], [[0.0, 1e-6]]),
    wrdata_text(["@a[gm]", "@a[id]"], []),
    wrdata_text(["@a[gm]", "@a[id]"], [[0.0, "nan?", 1e-8]]),
    wrdata_text(["@a[gm]", "@a[id]"], [[0.0, 1e-6]]),
])
def test_garbled_wrdata_raises(text):
    with pytest.raises(gmid.GmidError):
        gmid.parse_wrdata(text, ["@a[gm]", "@a[id]"])


def test_check_gm_catches_wrong_vector():
    vgs = np.linspace(0, 1.8, 181)
    current = 1e-4 * np.maximum(vgs - 0.4, 0) ** 2 + 1e-12 * np.exp(vgs / 0.036)
    good = {"id": current, "gm": gmid.numeric_gm(vgs, current)}
    gmid.check_gm(vgs, good, 1.0)
    with pytest.raises(gmid.GmidError):
        gmid.check_gm(vgs, {"id": current, "gm": 2 * good["gm"]}, 1.0)


def test_build_rows_scales_by_width_and_drops_zero_current():
    quantities = {"id": np.array([0.0, -1e-6, -2e-6]), "gm": np.array([0.0, 2e-5, 3e-5]),
                  "gds": np.array([1e-9, 1e-7, 2e-7]), "cgg": np.array([1e-14, 1e-14, 1e-14])}
    rows = gmid.build_rows(1.0, 0.9, np.array([0.0, -0.5, -0.6]), quantities)
    assert len(rows) == 2
    length, vds, vgs, current, per_width, gm_id, gain, ft = rows[1]
    assert (vgs, current) == (0.6, 2e-6)
    assert per_width == pytest.approx(2e-6 / gmid.WIDTH_UM)
    assert gm_id == pytest.approx(15.0)
    assert gain == pytest.approx(150.0)


def test_build_rows_of_empty_sweep_raises():
    empty = {name: np.array([]) for name in gmid.QUANTITIES}
    with pytest.raises(gmid.GmidError):
        gmid.build_rows(1.0, 0.9, np.array([]), empty)


def test_pfet_deck_sweeps_negative():
    deck = gmid.make_deck("pfet_01v8_lvt", "fs_hot", "/kit", "out.txt")
    assert ".lib /kit/sky130A/libs.tech/combined/sky130.lib.spice fs" in deck
    assert "dc vg 0 -1.8 -0.01" in deck
    assert "vd0 d0 0 -0.9" in deck
    assert ".temp 85" in deck
    assert "@m.xm05.msky130_fd_pr__pfet_01v8_lvt[cgg]" in deck


# TABLE FILES

def test_table_round_trip(tmp_path):
    rows = [(1.0, 0.9, 0.5, 1e-7, 2e-8, 20.0, 80.0, 1e7),
            (1.0, 0.9, 0.6, 1e-6, 2e-7, 15.0, 70.0, 5e7)]
    path = tmp_path / "nfet_01v8_tt.csv"
    gmid.write_table(path, "nfet_01v8", "tt", rows)
    assert path.read_text().startswith("# generated by tools/gmid.py")
    table = gmid.read_table(path)
    assert list(table["gm_id"]) == [20.0, 15.0]
    curve = gmid.select_curve(table, 1.0, 0.9)
    assert list(curve["vgs"]) == [0.5, 0.6]
    with pytest.raises(gmid.GmidError):
        gmid.select_curve(table, 2.0, 0.9)


@pytest.mark.parametrize("body", [
    "",
    "# only a comment\n",
    ",".join(gmid.COLUMNS) + "\n",
    ",".join(gmid.COLUMNS) + "\n1,0.9,0.5,1e-7,2e-8,twenty,80,1e7\n",
    ",".join(gmid.COLUMNS) + "\n1,0.9,0.5\n",
    "L_um,vgs,id_a\n1,0.5,1e-7\n",
])
def test_garbled_table_raises(tmp_path, body):
    path = tmp_path / "bad.csv"
    path.write_text(body)
    with pytest.raises(gmid.GmidError):
        gmid.read_table(path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(gmid.GmidError):
        gmid.read_table(tmp_path / "absent.csv")


# COMMITTED TABLES

def test_committed_nfet_table_has_weak_inversion_plateau():
    table = gmid.read_table(ROOT / "doc/gmid/nfet_01v8_tt.csv")
    curve = gmid.select_curve(table, 1)
    assert 22 < curve["gm_id"].max() < 32
    assert gmid.at_gm_id(curve, 10, "id_per_w") == pytest.approx(4.5e-6, rel=0.25)


def test_sweep_matches_committed_table():
    # fails, never skips, where ngspice or the kit is missing
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    rows = gmid.run_sweep("nfet_01v8", "tt", os.environ["PDK_ROOT"])
    fresh = np.array(rows)
    committed = gmid.read_table(ROOT / "doc/gmid/nfet_01v8_tt.csv")
    assert fresh[:, 5] == pytest.approx(committed["gm_id"], rel=1e-4)
