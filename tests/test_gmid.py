"""Tests of the gm/ID table reader"""

import math

import pytest

from strixlib import gmid


def sweep_text(rows):
    """wrdata layout: (vgs, id), (vgs, gm), (vgs, gds), (vgs, vdsat), (vgs, cgg)."""
    return "\n".join(" ".join(f"{v:.6e} {x:.6e}" for x in row[1:]) for row in rows for v in [row[0]])


def test_parse_sweep_known_point():
    text = sweep_text([(0.5, 1e-6, 2e-5, 1e-7, 0.1, 1e-14)])
    (row,) = gmid.parse_sweep(text, 2.0)
    assert row["id_per_um"] == pytest.approx(1e-6 / gmid.WIDTH_UM)
    assert row["gm_id"] == pytest.approx(20.0)
    assert row["gm_gds"] == pytest.approx(200.0)
    assert row["ft_hz"] == pytest.approx(2e-5 / (2 * math.pi * 1e-14))


def test_parse_sweep_takes_magnitudes_of_pfets():
    text = sweep_text([(-0.8, -3e-6, 3e-5, 1e-7, -0.12, 1e-14)])
    (row,) = gmid.parse_sweep(text, 1.0)
    assert row["vgs"] == pytest.approx(0.8)
    assert row["gm_id"] == pytest.approx(10.0)
    assert row["vdsat"] == pytest.approx(0.12)


def test_parse_sweep_refuses_garbled_lines():
    with pytest.raises(ValueError):
        gmid.parse_sweep("0.1 2e-6 0.1\n", 1.0)
    with pytest.raises(ValueError):
        gmid.parse_sweep("", 1.0)


def test_size_interpolates_width(tmp_path):
    rows = [
        {"l_um": 1.0, "vgs": 0.3, "id_per_um": 1e-8, "gm_id": 25.0, "gm_gds": 50, "vdsat": 0.05, "ft_hz": 1e6},
        {"l_um": 1.0, "vgs": 0.5, "id_per_um": 1e-7, "gm_id": 15.0, "gm_gds": 40, "vdsat": 0.08, "ft_hz": 1e7},
        {"l_um": 1.0, "vgs": 0.7, "id_per_um": 1e-6, "gm_id": 5.0, "gm_gds": 20, "vdsat": 0.2, "ft_hz": 1e8},
    ]
    path = tmp_path / "nfet_01v8.csv"
    path.write_text("# test table\n" + ",".join(gmid.COLUMNS) + "\n"
                    + "\n".join(",".join(str(row[c]) for c in gmid.COLUMNS) for row in rows) + "\n")
    point = gmid.size("nfet_01v8", 1.0, 15.0, 1e-6, tables=tmp_path)
    assert point["w_um"] == pytest.approx(10.0)
    assert point["vgs"] == pytest.approx(0.5)
    between = gmid.size("nfet_01v8", 1.0, 10.0, 1e-6, tables=tmp_path)
    assert 0.5 < between["vgs"] < 0.7
    with pytest.raises(ValueError):
        gmid.size("nfet_01v8", 1.0, 30.0, 1e-6, tables=tmp_path)
    with pytest.raises(ValueError):
        gmid.size("nfet_01v8", 2.0, 15.0, 1e-6, tables=tmp_path)
    with pytest.raises(FileNotFoundError):
        gmid.size("pfet_01v8", 1.0, 15.0, 1e-6, tables=tmp_path)
