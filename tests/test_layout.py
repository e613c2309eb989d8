"""Tests of the layout fingerprint and of the drawn blocks against their committed fingerprints"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("fingerprint", ROOT / "layout" / "fingerprint.py")
fingerprint = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fingerprint)
FingerprintError = fingerprint.FingerprintError


def write_cell(path, shapes, labels=()):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("top")
    for points, layer, datatype in shapes:
        cell.add(gdstk.Polygon(points, layer=layer, datatype=datatype))
    for text, origin in labels:
        cell.add(gdstk.Label(text, origin, layer=68, texttype=16))
    library.write_gds(str(path))
    return path


SQUARE = [(0, 0), (1, 0), (1, 1), (0, 1)]
BAR = [(0, 2), (3, 2), (3, 2.5), (0, 2.5)]


# the fingerprint itself

def test_counts_polygons_per_layer(tmp_path):
    gds = write_cell(tmp_path / "a.gds", [(SQUARE, 68, 20), (BAR, 68, 20), (SQUARE, 69, 20)], [("vdd", (0.5, 0.5))])
    lines = fingerprint.fingerprint(*fingerprint.flat_shapes(gds, "top"))
    assert [line.rsplit(" ", 1)[0] for line in lines] == ["68/20 2", "69/20 1", "labels 1"]


def test_ignores_drawing_order_and_start_point(tmp_path):
    first = write_cell(tmp_path / "a.gds", [(SQUARE, 68, 20), (BAR, 68, 20)])
    turned = SQUARE[2:] + SQUARE[:2]
    second = write_cell(tmp_path / "b.gds", [(BAR, 68, 20), (turned, 68, 20)])
    assert fingerprint.fingerprint(*fingerprint.flat_shapes(first, "top")) == \
        fingerprint.fingerprint(*fingerprint.flat_shapes(second, "top"))


def test_sees_one_nanometre(tmp_path):
    first = write_cell(tmp_path / "a.gds", [(SQUARE, 68, 20)])
    moved = [(x + 0.001, y) for x, y in SQUARE]
    second = write_cell(tmp_path / "b.gds", [(moved, 68, 20)])
    assert fingerprint.fingerprint(*fingerprint.flat_shapes(first, "top")) != \
        fingerprint.fingerprint(*fingerprint.flat_shapes(second, "top"))


def test_sees_a_moved_label(tmp_path):
    first = write_cell(tmp_path / "a.gds", [(SQUARE, 68, 20)], [("vdd", (0.5, 0.5))])
    second = write_cell(tmp_path / "b.gds", [(SQUARE, 68, 20)], [("vdd", (0.5, 0.6))])
    assert fingerprint.fingerprint(*fingerprint.flat_shapes(first, "top")) != \
        fingerprint.fingerprint(*fingerprint.flat_shapes(second, "top"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FingerprintError):
        fingerprint.flat_shapes(tmp_path / "absent.gds", "top")


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(FingerprintError):
        fingerprint.flat_shapes(garbled, "top")


def test_missing_cell_fails(tmp_path):
    gds = write_cell(tmp_path / "a.gds", [(SQUARE, 68, 20)])
    with pytest.raises(FingerprintError):
        fingerprint.flat_shapes(gds, "strix_int1_core")


def test_empty_cell_fails(tmp_path):
    gds = write_cell(tmp_path / "a.gds", [])
    with pytest.raises(FingerprintError):
        fingerprint.flat_shapes(gds, "top")


# drawn blocks against their committed fingerprints

@pytest.mark.parametrize("script, cell", [("layout/strix_int1.py", "strix_int1_core"),
                                          ("layout/strix_dac1.py", "strix_dac1")])
def test_block_matches_its_fingerprint(tmp_path, script, cell):
    committed = (CASES / f"{cell}.fingerprint").read_text().splitlines()
    assert committed[0].startswith("# written by layout/fingerprint.py")
    assert script in committed[0]
    print(f"drawing {cell} with {script}")
    subprocess.run([sys.executable, str(ROOT / script), "--out", str(tmp_path)], cwd=ROOT, check=True,
                   capture_output=True)
    drawn = fingerprint.fingerprint(*fingerprint.flat_shapes(tmp_path / f"{cell}.gds", cell))
    expected = [line for line in committed if not line.startswith("#")]
    changed = sorted(set(drawn) ^ set(expected))
    assert drawn == expected, f"{cell} differs from its fingerprint on: {changed}"
