#!/usr/bin/env python3
# Layout fingerprint

import argparse
import hashlib
import sys

import gdstk

GRID_NM = 1


class FingerprintError(Exception):
    pass


def flat_shapes(gds, cell_name):
    """Read one cell of a GDS file and flatten it into polygons and labels."""
    try:
        library = gdstk.read_gds(str(gds))
    except Exception as error:
        raise FingerprintError(f"cannot read {gds}: {error}") from error
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise FingerprintError(f"{gds} holds no cell {cell_name}")
    flat = cells[cell_name].copy(cell_name + "_flat").flatten()
    if not flat.polygons:
        raise FingerprintError(f"{cell_name} in {gds} holds no polygons")
    return flat.polygons, flat.labels


def nm(value):
    return round(value * 1000 / GRID_NM)


def fingerprint(polygons, labels):
    """Return lines of layer, datatype, polygon count and a hash of the sorted polygons, then the labels'.

    Each polygon is its points in nm, rotated to start at the least point, so that the hash does
    not depend on where the writer began a polygon or in which order it drew them.
    """
    layers = {}
    for polygon in polygons:
        points = [(nm(x), nm(y)) for x, y in polygon.points]
        start = points.index(min(points))
        points = points[start:] + points[:start]
        layers.setdefault((polygon.layer, polygon.datatype), []).append(tuple(points))
    lines = []
    for (layer, datatype), shapes in sorted(layers.items()):
        digest = hashlib.sha256(repr(sorted(shapes)).encode()).hexdigest()[:16]
        lines.append(f"{layer}/{datatype} {len(shapes)} {digest}")
    texts = sorted((label.text, label.layer, label.texttype, nm(label.origin[0]), nm(label.origin[1]))
                   for label in labels)
    digest = hashlib.sha256(repr(texts).encode()).hexdigest()[:16]
    lines.append(f"labels {len(texts)} {digest}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--script", required=True, help="the layout script named on the first line")
    args = parser.parse_args()
    try:
        lines = fingerprint(*flat_shapes(args.gds, args.cell))
    except FingerprintError as error:
        sys.exit(f"fingerprint: {error}")
    print(f"# written by layout/fingerprint.py (make fingerprint), cell {args.cell} as drawn by {args.script}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
