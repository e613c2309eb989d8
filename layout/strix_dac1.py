#!/usr/bin/env python3
# Strix first DAC layout

import gdstk

from kit import (start, MET1, MET2, MET3, VIA1, VIA2, BOUNDARY, RES_PAD, SPINE, SPINE_PITCH, TRACK,
                 band, label, path, rect, resistor, resistor_array, snap, via, via_stack, write, picture)

# Units 0 to 3 form the first half and 4 to 7 the second. Across the sink and cascode rows
# the halves alternate and the reference's two copies take the middle, so both halves and
# the reference share the row's centre, and dummies close both ends.
COLUMNS = "d 0 4 1 5 r r 6 2 7 3 d".split()
HALF = {k: ("q_a", "qb_a") if k < 4 else ("q_b", "qb_b") for k in range(8)}
SEGMENTS = 4                # 110 um each, the same cut for every unit and the reference
RESISTOR_LENGTH = 440.0
# Each resistor's segments lie in two neighbouring pairs mirrored about the array's middle,
# so that every resistor, the reference's two among them, has its centroid there.
RESISTOR_PAIRS = ["u0", "u4", "u1", "u5", "rr1", "rr2", "u6", "u2", "u7", "u3"]
RESISTOR_ORDER = (["dummy"] + [name for name in RESISTOR_PAIRS for _ in range(2)]
                  + [name for name in reversed(RESISTOR_PAIRS) for _ in range(2)] + ["dummy"])
SPINE_NETS = ("vss vdd iref nbias_ref ncas q_a qb_a q_b qb_b outp outn").split()
PORTS = ("vdd vss iref ncas q_a qb_a q_b qb_b outp outn").split()
# Inner nets of one unit in each half are labelled, so that a bench can probe them on the extraction.
PROBED = {f"{kind}{k}": f"x_unit_{k}_{kind}" for k in (0, 4) for kind in ("tail", "source", "common")}
ROW_GAP = 1.0
VERTICAL_PITCH = 1.1
VSS_RISE = 1.6              # vss line past the resistors' free ends
STACK_RISE = 0.6            # via stack past a free end, clear of the outermost jump track


def unit_nets(k):
    return {"tail": f"tail{k}", "source": f"source{k}", "common": f"common{k}",
            "gate_p": f"gate_p{k}", "gate_n": f"gate_n{k}"}


def rows():
    """The four device rows from the bottom, as band groups with their nets above and below."""
    sinks, cascodes, switches, pull_ups, pull_downs = [], [], [], [], []
    for column in COLUMNS:
        if column == "d":
            sinks.append((12, 4, "vss", "vss", "vss"))
            cascodes.append((4, 1, "vss", "vss", "vss"))
            continue
        if column == "r":
            sinks.append((12, 4, "reference_drain", "iref", "reference_foot"))
            cascodes.append((4, 1, "iref", "ncas", "reference_drain"))
            continue
        k = int(column)
        n = unit_nets(k)
        q, qb = HALF[k]
        sinks.append((12, 4, n["tail"], "nbias_ref", n["source"]))
        cascodes.append((4, 1, n["common"], "ncas", n["tail"]))
        switches += [(0.42, 0.15, "outp", n["gate_p"], n["common"]), (0.42, 0.15, "outn", n["gate_n"], n["common"])]
        pull_ups += [(0.84, 0.15, n["gate_p"], qb, "vdd"), (0.84, 0.15, n["gate_n"], q, "vdd")]
        pull_downs += [(0.42, 1, n["gate_p"], qb, "vss"), (0.42, 1, n["gate_n"], q, "vss")]
    units = [int(c) for c in COLUMNS if c not in "dr"]
    tails = [unit_nets(k)["tail"] for k in units]
    sources = [unit_nets(k)["source"] for k in units]
    commons = [unit_nets(k)["common"] for k in units]
    gates = [unit_nets(k)[side] for k in units for side in ("gate_p", "gate_n")]
    return [
        ("sinks", [("nfet_01v8", "vss", sinks)],
         ["nbias_ref", "iref", "vss", "reference_drain"] + tails, ["vss", "reference_foot"] + sources),
        ("cascodes", [("nfet_01v8_lvt", "vss", cascodes)],
         ["ncas", "vss", "iref"] + commons, ["vss", "reference_drain"] + tails),
        ("switches", [("nfet_01v8", "vss", switches)], gates, ["outp", "outn", "vss"] + commons),
        ("drivers", [("pfet_01v8", "vdd", pull_ups), ("nfet_01v8", "vss", pull_downs)],
         ["q_a", "qb_a", "q_b", "qb_b"], ["vdd", "vss"] + gates),
    ]


def centre_y(box):
    return (box[1] + box[3]) / 2


def lengthen(cell, box, x):
    """Stretch a track so that a via2 at x lands on it; a track's level holds only its own net."""
    rect(cell, MET2, min(box[0], x - 0.25), box[1], max(box[2], x + 0.25), box[3])


def free_x(x, taken):
    """The nearest place right of x for a met3 vertical, clear of those already taken."""
    x = snap(x)
    while any(abs(x - t) < VERTICAL_PITCH - 1e-6 for t in taken):
        x = snap(x + VERTICAL_PITCH)
    taken.append(x)
    return x


def dac1(lib):
    """The whole DAC: resistors at the bottom, then the sink, cascode, switch and driver rows over met3 spines."""
    cell = lib.new_cell("strix_dac1")
    spine_x = {net: 0.5 + i * SPINE_PITCH for i, net in enumerate(SPINE_NETS)}
    rows_x = spine_x[SPINE_NETS[-1]] + SPINE + 1.5
    scratch = gdstk.Cell("scratch")
    taps = {net: [] for net in SPINE_NETS}
    table = rows()

    # trial rows, to learn their extents
    extents = []
    for name, groups, above, below in table:
        private = [net for net in above + below if net not in SPINE_NETS]
        extents.append(band(scratch, groups, 0, 0, above, below, trim=private)["box"])
    row_width = max(box[2] - box[0] for box in extents)

    # resistors, mirrored upside down so that their free ends face the sink row
    array_cell, array_ends = resistor_array(lib, "strix_dac1_resistors", 0.35, RESISTOR_LENGTH / SEGMENTS,
                                            RESISTOR_ORDER)
    (ax0, ay0), (ax1, ay1) = array_cell.bounding_box()
    array_x = snap(rows_x + (row_width - (ax1 - ax0)) / 2 - ax0)
    array_y = snap(2.0 + ay1)
    cell.add(gdstk.Reference(array_cell, (array_x, array_y), x_reflection=True))
    ends = {key: (snap(px + array_x), snap(array_y - py)) for key, (px, py) in array_ends.items()}

    # dummies' ends joined by a met1 strap on their outer side, so each is shorted on itself
    for i in (0, len(RESISTOR_ORDER) - 1):
        (ta, ya), (tb, yb) = ends[(i, "a")], ends[(i, "b")]
        side = ta - 0.8 if i == 0 else ta + 0.8
        for y in (ya, yb):
            rect(cell, MET1, min(ta, side) - 0.13, y - 0.13, max(ta, side) + 0.13, y + 0.13)
        rect(cell, MET1, side - 0.13, min(ya, yb) - 0.13, side + 0.13, max(ya, yb) + 0.13)

    # free ends: to the vss line above the array, or to the node of their sink
    resistor_nets = {f"u{k}": unit_nets(k)["source"] for k in range(8)}
    resistor_nets.update({"rr1": "reference_foot", "rr2": "reference_foot"})
    top_end = max(y for _, y in ends.values())
    vss_line = top_end + VSS_RISE
    to_sink = {}
    vss_points = []
    for key, (x, y) in ends.items():
        if isinstance(key[0], int):
            if key[1] == "a":
                vss_points.append((x, y))
            continue
        name, end = key
        if end == 0:
            vss_points.append((x, y))
        else:
            to_sink.setdefault(resistor_nets[name], []).append((x, y))
    for x, y in vss_points:
        rect(cell, MET1, x - RES_PAD / 2, y - 0.13, x + RES_PAD / 2, vss_line + 0.16)
        rect(cell, MET1, x - 0.16, vss_line - 0.16, x + 0.16, vss_line + 0.16)
        via(cell, VIA1, x, vss_line)
    right_end = max(x for x, _ in vss_points) + 0.25
    rect(cell, MET2, spine_x["vss"], vss_line - TRACK / 2, right_end, vss_line + TRACK / 2)
    taps["vss"].append(vss_line)

    # gate line resistor left of the array, its ends on met2 to the iref and nbias_ref spines
    gate_x = rows_x + 1.0
    gate = resistor(cell, gate_x, 4.0, 1, 10)
    for net, end in (("iref", gate["a"][1]), ("nbias_ref", gate["b"][1])):
        cx, cy = (end[0] + end[2]) / 2, (end[1] + end[3]) / 2
        via_stack(cell, cx, cy, MET1, MET2)
        rect(cell, MET2, spine_x[net], cy - TRACK / 2, cx, cy + TRACK / 2)
        taps[net].append(cy)
    if gate["box"][2] + 0.5 > array_x + ax0:
        raise ValueError("the gate line resistor runs into the resistor array")

    # device rows stacked above the array, global nets starting on their spines
    base = vss_line + TRACK / 2 + 1.5
    drawn = []
    for (name, groups, above, below), box in zip(table, extents):
        private = [net for net in above + below if net not in SPINE_NETS]
        left = {net: spine_x[net] for net in SPINE_NETS if net in above or net in below}
        for net in set(above) & set(below) & set(left):
            left[("above", net)] = left.pop(net)
        y = base - box[1]
        row = band(cell, groups, rows_x, y, above, below, left, private)
        for (side, net), track in row["tracks"].items():
            if (side, net) in left or net in left:
                taps[net].append(centre_y(track))
        drawn.append(row)
        base = row["box"][3] + ROW_GAP
        print(f"layout: {name} row {row['box'][2] - row['box'][0]:.1f} x {row['box'][3] - row['box'][1]:.1f} um")

    # resistor ends rise on met3 to their sink's source tracks
    taken = []
    sink_tracks = drawn[0]["tracks"]
    for net, points in to_sink.items():
        track = sink_tracks[("below", net)]
        for x, end in points:
            y = end + STACK_RISE
            rect(cell, MET1, x - RES_PAD / 2, end - 0.13, x + RES_PAD / 2, y)
            via_stack(cell, x, y, MET1, MET3)
            path(cell, MET3, [(x, y), (x, centre_y(track))], SPINE)
            lengthen(cell, track, x)
            via(cell, VIA2, x, centre_y(track))

    # private nets of neighbouring rows joined by met3 verticals between their tracks
    for lower, upper in zip(drawn, drawn[1:]):
        taken = []
        shared = sorted({net for side, net in lower["tracks"] if side == "above"}
                        & {net for side, net in upper["tracks"] if side == "below"} - set(SPINE_NETS))
        for net in shared:
            low, high = lower["tracks"][("above", net)], upper["tracks"][("below", net)]
            x = free_x(max(low[0], high[0]) + 0.25, taken)
            lengthen(cell, low, x)
            lengthen(cell, high, x)
            path(cell, MET3, [(x, centre_y(low)), (x, centre_y(high))], SPINE)
            via(cell, VIA2, x, centre_y(low))
            via(cell, VIA2, x, centre_y(high))

    # probed inner nets, labelled on their tracks
    for row in drawn:
        for (side, net), track in row["tracks"].items():
            if net in PROBED:
                label(cell, MET2, (track[0], track[1], min(track[2], track[0] + 0.5), track[3]), PROBED[net])

    # spines over the block's height
    block_bottom = 0.0
    block_top = drawn[-1]["box"][3] + 1.0
    pins = {}
    for net, x in spine_x.items():
        if not taps[net]:
            raise ValueError(f"the {net} spine reaches no track")
        pins[net] = rect(cell, MET3, x, block_bottom, x + SPINE, block_top)
        for y in taps[net]:
            via(cell, VIA2, x + SPINE / 2, y)
    for net in PORTS:
        layer, box = pins[net]
        label(cell, MET3, (box[0], box[3] - 1.0, box[2], box[3]), net)
    width = max(row["box"][2] for row in drawn) + 1.0
    rect(cell, BOUNDARY, 0, block_bottom, width, block_top)
    print(f"layout: DAC1 {width:.1f} x {block_top - block_bottom:.1f} um")
    return cell


def main():
    args, folder, lib = start()

    print("layout: DAC1")
    gds = write(dac1(lib), folder)
    if args.png:
        print(f"layout: picture {args.png}")
        picture(gds, args.png, width=400)


if __name__ == "__main__":
    main()
