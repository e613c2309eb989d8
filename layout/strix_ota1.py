#!/usr/bin/env python3
# Strix first OTA layout: its devices in three rows and its passives, the two blocks that
# layout/strix_int1.py places in the first integrator's core

import gdstk

from kit import (MIM_SPACE, MET1, MET2, VIA2, MET3, MET4, BOUNDARY, VIA2_SIZE, VIA2_PITCH, RES_PAD,
                 PLATE_OVER_CAPM, TOP_INSET, FINGER, VIA2_OVER, snap, rect, cuts, resistor, mim, SPINE,
                 SPINE_PITCH, via_stack, path, via, band, resistor_array, place_turned, substrate_tie)


# OTA1 devices
OTA1_LEFT = ("vdd vss inp inn vmid nbias ncas pbias pcas cmfb1_top cmfb1_gate target target_gate").split()
OTA1_RIGHT = ("outp outn output_cm top_p bottom_p top_n bottom_n").split()
ROW_GAP = 0.5
JUMPER_PITCH = 1.0
RIGHT_SPINE_PITCH = 1.6     # the passives' nets couple less a little further apart
# Units by schematic device; a dummy "d" in an order takes the size of its neighbour.
OTA1_UNITS = {
    "m1": (6.4, 2, "top_p", "inp", "tail"), "m2": (6.4, 2, "top_n", "inn", "tail"),
    "m3": (1, 2, "tail", "nbias", "vss"),
    "m4": (2, 2, "top_p", "cmfb1_gate", "vdd"), "m5": (2, 2, "top_n", "cmfb1_gate", "vdd"),
    "m8": (1.2, 0.5, "top_p", "float_n", "bottom_p"), "m10": (1.2, 0.5, "top_n", "float_n", "bottom_n"),
    "m9": (2.1, 0.5, "bottom_p", "float_p", "top_p"), "m11": (2.1, 0.5, "bottom_n", "float_p", "top_n"),
    "m12": (1, 1, "bottom_p", "ncas", "sink_p"), "m13": (1, 1, "bottom_n", "ncas", "sink_n"),
    "m14": (1, 2, "sink_p", "nbias", "vss"), "m15": (1, 2, "sink_n", "nbias", "vss"),
    "m16": (1, 2, "cmfb1_top", "cmfb1_sense", "vss"), "m17": (2, 2, "cmfb1_top", "cmfb1_top", "vdd"),
    "m18": (0.72, 0.5, "outp", "top_p", "vdd"), "m20": (0.72, 0.5, "outn", "top_n", "vdd"),
    "m19": (0.72, 0.5, "outp", "bottom_p", "vss"), "m21": (0.72, 0.5, "outn", "bottom_n", "vss"),
    "m22": (0.72, 0.5, "replica_top", "replica_top", "vdd"), "m23": (2.1, 0.5, "float_p", "float_p", "replica_top"),
    "m24": (1, 2, "float_p", "nbias", "vss"), "m25": (0.72, 0.5, "replica_bottom", "replica_bottom", "vss"),
    "m26": (1.2, 0.5, "float_n", "float_n", "replica_bottom"), "m27": (2, 2, "float_n", "pbias", "vdd"),
    "m28": (2, 2, "cmfb1_tail_p", "pbias", "vdd"), "m31": (2, 2, "cmfb1_tail_n", "pbias", "vdd"),
    "m29": (1, 2, "cmfb1_sense", "bottom_p", "cmfb1_tail_p"),
    "m30": (1, 2, "cmfb1_dump", "target_gate", "cmfb1_tail_p"),
    "m32": (1, 2, "cmfb1_sense", "bottom_n", "cmfb1_tail_n"),
    "m33": (1, 2, "cmfb1_dump", "target_gate", "cmfb1_tail_n"),
    "m34": (1, 2, "cmfb1_sense", "cmfb1_sense", "vss"), "m35": (1, 2, "cmfb1_dump", "cmfb1_dump", "vss"),
    "m36": (2, 2, "cmfb2_tail", "pbias", "vdd"), "m46": (2, 2, "target_diode", "pbias", "vdd"),
    "m37": (2.7, 1, "cmfb2_dump", "output_cm", "cmfb2_tail"), "m38": (2.7, 1, "target", "vmid", "cmfb2_tail"),
    "m42": (0.72, 0.5, "target_diode", "target_diode", "vss"), "m43": (2, 4, "cmfb2_dump", "cmfb2_dump", "vss"),
    "m44": (1, 5, "target", "nbias", "vss"), "m45": (0.5, 7, "target", "vdd", "target_diode"),
}
# Rows from the bottom: the input pair between the halves of its tail, and the output nmos; the
# folding sources and the output pmos, with the class-AB control nearest the passives' spines; the
# common-mode loops with the branch sinks and cascodes, flush with the right end. Each row is its
# groups, its nets above and below, and whether it sits at the right. Power tracks run the whole row
# between the halves' long tracks, and short tracks leave gaps between the others where they end, so
# that the halves couple less.
OTA1_ROWS = (
    ((("nfet_01v8", "vss", "d m3 m3 m3 m3 m3 m3"),
      ("nfet_01v8_lvt", "vss", "d m1 m2 m2 m1 m1 m2 m2 m1 d"),
      ("nfet_01v8", "vss", "m3 m3 m3 m3 m3 m3 d"),
      ("nfet_01v8", "vss", "d " + "m19 m21 m21 m19 " * 9 + "d")),
     ("bottom_p nbias vss inp bottom_n inn").split(),
     ("outp top_p vss top_n outn tail").split(), False),
    ((("pfet_01v8", "vdd", "d " + "m4 m5 m5 m4 " * 4 + "d"),
      ("pfet_01v8_lvt", "vdd", "d " + "m18 m20 m20 m18 " * 4 + "m18 m20 d"),
      ("pfet_01v8", "vdd", "m27"),
      ("nfet_01v8_lvt", "vss", "d m8 m10 m26 d"),
      ("nfet_01v8", "vss", "m25 m25 m24"),
      ("pfet_01v8_lvt", "vdd", "d m9 m11 m23 m22 d")),
     ("top_p vdd top_n cmfb1_gate pbias nbias vss float_p float_n replica_top replica_bottom").split(),
     ("top_p float_n vdd replica_top top_n replica_bottom bottom_p vss bottom_n float_p outp outn").split(), False),
    ((("nfet_01v8", "vss", "m43 m42 m42 m44 m45"),
      ("pfet_01v8", "vdd", "m36 m46 m28 m31 m17"),
      ("pfet_01v8_lvt", "vdd", "d m37 m38 d"),
      ("nfet_01v8", "vss", "d m14 m15 m15 m14 d"),
      ("nfet_01v8", "vss", "d m12 m13 m13 m12 d"),
      ("nfet_01v8", "vss", "m35 m16 m34 m34 m16 m35"),
      ("pfet_01v8_lvt", "vdd", "d m29 m30 m33 m32 d")),
     ("bottom_p cmfb2_dump vdd vmid bottom_n vss output_cm target_gate cmfb1_sense cmfb1_dump pbias "
      "cmfb1_top nbias ncas target_diode").split(),
     ("vss sink_p sink_n cmfb2_dump target cmfb2_tail cmfb1_tail_p cmfb1_tail_n target_diode").split(), True),
)
OTA1_POWER = ("vdd", "vss")
# nets joined between the two lower rows: the side in the lower row and in the upper one
OTA1_JUMPERS = (("top_p", "below", "below"), ("top_n", "below", "below"))


def unit_groups(groups):
    """Turn each group's order of device names into units, a dummy taking its neighbour's size."""
    result = []
    for kind, body, order in groups:
        names = order.split()
        units = []
        for i, name in enumerate(names):
            if name == "d":
                w, l = OTA1_UNITS[names[i + 1] if i == 0 else names[i - 1]][:2]
                units.append((w, l, body, body, body))
            else:
                units.append(OTA1_UNITS[name])
        result.append((kind, body, units))
    return result


def signal_nets(above, below):
    return [net for net in above + below if net not in OTA1_POWER]


def lengthen(cell, box, x):
    """Lengthen a track so that a via2 at x lands on it."""
    rect(cell, MET2, min(box[0], x - 0.25), box[1], max(box[2], x + 0.25), box[3])


def ota1_devices_block(lib):
    """Every MOS of the first OTA in three rows, outer nets on spines at the left edge, the passives' at the right."""
    cell = lib.new_cell("strix_int1_ota1_devices")
    spine_x = {net: 0.5 + i * SPINE_PITCH for i, net in enumerate(OTA1_LEFT)}
    rows_x = spine_x[OTA1_LEFT[-1]] + SPINE + 1.5
    scratch = gdstk.Cell("scratch")

    # rows, each net of a left spine starting there
    rows = []
    for groups, above, below, at_right in OTA1_ROWS:
        nets = set(above) | set(below)
        left = {net: spine_x[net] for net in OTA1_LEFT if net in nets}

        # start only the upper track of a joined signal net on its spine
        for net in set(above) & set(below) & set(left) - set(OTA1_POWER):
            left[("above", net)] = left.pop(net)
        rows.append((unit_groups(groups), above, below, at_right, left))

    # trial rows, to learn their extents
    extents = [band(scratch, units, 0, 0, above, below, trim=signal_nets(above, below))["box"]
               for units, above, below, _, _ in rows]
    band_right = max(rows_x + box[2] - box[0] for box, row in zip(extents, rows) if not row[3])

    # rows stacked from the bottom, the common-mode row flush with the right end
    drawn = []
    base = 0.0
    for (units, above, below, at_right, left), box in zip(rows, extents):
        x = band_right - box[2] if at_right else rows_x - box[0]
        y = base - box[1]
        drawn.append(band(cell, units, x, y, above, below, left, signal_nets(above, below)))
        base = drawn[-1]["box"][3] + ROW_GAP
    block_bottom = drawn[0]["box"][1] - 1.0
    block_top = drawn[-1]["box"][3] + 1.0

    # jumpers between rows on met3, at the middle of the tracks' overlap or of the gap between them
    taken = []
    for net, lower_side, upper_side in OTA1_JUMPERS:
        lower = drawn[0]["tracks"][(lower_side, net)]
        upper = drawn[1]["tracks"][(upper_side, net)]
        lo, hi = max(lower[0], upper[0]), min(lower[2], upper[2])
        x = snap((lo + hi) / 2)
        while any(abs(x - t) < JUMPER_PITCH for t in taken):
            x += JUMPER_PITCH
        taken.append(x)
        y0, y1 = (lower[1] + lower[3]) / 2, (upper[1] + upper[3]) / 2
        lengthen(cell, lower, x)
        lengthen(cell, upper, x)
        rect(cell, MET3, x - SPINE / 2, y0 - SPINE / 2, x + SPINE / 2, y1 + SPINE / 2)
        via(cell, VIA2, x, y0)
        via(cell, VIA2, x, y1)

    # spines, the left ones fed by tracks that start on them, the right ones by tracks led to them
    right_x = max(d["box"][2] for d in drawn) + 0.5
    spine_x.update({net: right_x + i * RIGHT_SPINE_PITCH for i, net in enumerate(OTA1_RIGHT)})
    pins = {}
    for net, x in spine_x.items():
        pins[net] = rect(cell, MET3, x, block_bottom, x + SPINE, block_top)
    for d, (units, above, below, at_right, left) in zip(drawn, rows):
        for (side, net), box in d["tracks"].items():
            if (side, net) in left or net in left:
                via(cell, VIA2, spine_x[net] + SPINE / 2, (box[1] + box[3]) / 2)
        for net in OTA1_RIGHT:
            ends = [d["tracks"][(side, net)] for side in ("above", "below") if (side, net) in d["tracks"]]
            if not ends:
                continue
            box = max(ends, key=lambda end: end[2])
            rect(cell, MET2, box[2] - 0.5, box[1], spine_x[net] + SPINE, box[3])
            via(cell, VIA2, spine_x[net] + SPINE / 2, (box[1] + box[3]) / 2)
    width = spine_x[OTA1_RIGHT[-1]] + SPINE + 0.5
    rect(cell, BOUNDARY, 0, block_bottom, width, block_top)
    print(f"layout: OTA1 devices block {width:.1f} x {block_top - block_bottom:.1f} um")
    return cell, pins


# OTA1 passives

OUTPUT_SENSE_SEGMENTS = 10  # XR9 and XR10, 215 um each
MILLER_SEGMENTS = 4         # XR1 to XR4, 75 um each
# Each sense resistor's segments are interleaved in pairs, so both share one centroid.
OUTPUT_SENSE_ORDER = ["dummy"] + ["r9", "r10", "r10", "r9"] * (OUTPUT_SENSE_SEGMENTS // 2) + ["dummy"]
# The four Miller resistors are mirrored twice about their own middle, so all four share one
# centroid; their first segments end on the outer nets and their last on the capacitors.
MILLER_ORDER = ["dummy"] + "r1 r2 r3 r4 r4 r3 r2 r1".split() * (MILLER_SEGMENTS // 2) + ["dummy"]
PASSIVE_ENDS = {("r9", 0): "outp", ("r9", 1): "output_cm", ("r10", 0): "outn", ("r10", 1): "output_cm",
                ("r1", 0): "top_p", ("r1", 1): "miller_top_p", ("r2", 0): "bottom_p", ("r2", 1): "miller_bottom_p",
                ("r3", 0): "top_n", ("r3", 1): "miller_top_n", ("r4", 0): "bottom_n", ("r4", 1): "miller_bottom_n"}
# Capacitors in one row from the left, as (top plate, bottom plate, side): the sense pair, then
# the Miller four mirrored between the halves.
PASSIVE_CAPACITORS = [("outp", "output_cm", 16.0), ("outn", "output_cm", 16.0),
                      ("miller_top_p", "outp", 15.0), ("miller_bottom_p", "outp", 15.0),
                      ("miller_bottom_n", "outn", 15.0), ("miller_top_n", "outn", 15.0)]
# met2 lines above the Miller resistors, from the bottom up. Each Miller net runs beside its own
# half's output, so that its coupling adds to its own capacitor, and beside no net of the other half.
PASSIVE_LINES = ("miller_top_p", "outp", "miller_bottom_p", "output_cm", "miller_bottom_n", "outn", "miller_top_n")
PASSIVE_NETS = ("outp", "outn", "output_cm", "top_p", "bottom_p", "top_n", "bottom_n")
MILLER_NETS = ("miller_top_p", "miller_bottom_p", "miller_top_n", "miller_bottom_n")
VSS_CLEAR = 0.6             # vss line to a resistor array's implants
PASSIVE_LINE = 0.5          # met2 line to a spine
PASSIVE_LINE_PITCH = 0.9
STUB_RISE = 2.0             # top plate's via stack above its capm, met3 clear of the capm by 1.75


def ota1_passives_block(lib):
    """OTA1's Miller and output sense passives: sense resistors along the floor, MIMs and Miller resistors above."""
    cell = lib.new_cell("strix_int1_ota1_passives")
    inner_x = 1.0
    scratch = gdstk.Cell("scratch")

    # sense resistors along the floor, turned so that their ends face the spines
    sense_cell, sense_points = resistor_array(lib, "strix_int1_ota1_pas_sense_resistors", 0.35,
                                              2150 / OUTPUT_SENSE_SEGMENTS, OUTPUT_SENSE_ORDER)
    vss_lines = [0.5]
    sense, sense_box = place_turned(cell, sense_cell, sense_points, inner_x, vss_lines[0] + VSS_CLEAR)
    vss_lines.append(sense_box[3] + VSS_CLEAR)
    sense_face = max(x for x, _ in sense.values())
    spine_x = {net: snap(sense_face + 1.5) + i * SPINE_PITCH for i, net in enumerate(("vss",) + PASSIVE_NETS)}
    vss_centre = spine_x["vss"] + SPINE / 2

    # Miller resistors above the sense resistors' right end, with a met3 column for each Miller net
    # between them and the vss spine, which parts the columns from the outputs' spines
    column_x = {net: spine_x["vss"] - (len(MILLER_NETS) - i) * SPINE_PITCH + SPINE / 2
                for i, net in enumerate(MILLER_NETS)}
    miller_cell, miller_points = resistor_array(lib, "strix_int1_ota1_pas_miller_resistors", 0.5,
                                                300 / MILLER_SEGMENTS, MILLER_ORDER)
    trial, _ = place_turned(scratch, miller_cell, miller_points, 0, 0)
    offset = max(x for x, _ in trial.values())
    row_y = vss_lines[1] + VSS_CLEAR
    miller, miller_box = place_turned(cell, miller_cell, miller_points,
                                      min(column_x.values()) - SPINE / 2 - 1.0 - offset, row_y)

    # Dummies' ends drop to the vss line below their array, except the sense array's upper dummy,
    # which rises to the line between the arrays, and the Miller array's upper right end, which
    # goes straight to the vss spine so that no vss line runs under the met2 lines above.
    taps = {net: [] for net in spine_x}
    vias = {net: [] for net in spine_x}
    upper_right = (len(MILLER_ORDER) - 1, "a")
    for points, box, lower, upper in ((sense, sense_box, 0, 1), (miller, miller_box, 1, 1)):
        middle = (box[1] + box[3]) / 2
        for key, (x, y) in points.items():
            if key in PASSIVE_ENDS:
                continue
            if points is miller and key == upper_right:
                rect(cell, MET1, x - RES_PAD / 2, y - RES_PAD / 2, vss_centre, y + RES_PAD / 2)
                taps["vss"].append(y)
                continue
            line = lower if y < middle else upper
            rect(cell, MET1, x - RES_PAD / 2, min(y, vss_lines[line]) - 0.13, x + RES_PAD / 2,
                 max(y, vss_lines[line]) + 0.13)
    for y in vss_lines:
        rect(cell, MET1, inner_x, y - 0.13, vss_centre, y + 0.13)
        taps["vss"].append(y)
    substrate_tie(cell, inner_x, vss_lines[0])

    # resistor ends on met1, to a spine or to a Miller net's column
    line_y = {net: miller_box[3] + 0.55 + i * PASSIVE_LINE_PITCH for i, net in enumerate(PASSIVE_LINES)}
    for points in (sense, miller):
        for key, (x, y) in points.items():
            if key not in PASSIVE_ENDS:
                continue
            net = PASSIVE_ENDS[key]
            target = column_x[net] if net in column_x else spine_x[net] + SPINE / 2
            rect(cell, MET1, x - RES_PAD / 2, y - RES_PAD / 2, target, y + RES_PAD / 2)
            if net in column_x:
                via_stack(cell, target, y, MET1, MET3)
                path(cell, MET3, [(target, y), (target, line_y[net])], SPINE)
                via(cell, VIA2, target, line_y[net])
            else:
                taps[net].append(y)

    # capacitors in a row left of the Miller resistors, each plate led up on met3 to its net's line
    line_start = {}
    x = inner_x + PLATE_OVER_CAPM + 0.2
    capm_y = row_y + PLATE_OVER_CAPM + 0.3
    for top, bottom, side in PASSIVE_CAPACITORS:
        capm = mim(cell, x, capm_y, side, side)
        spine = capm[0] + TOP_INSET
        riser = spine + FINGER / 2
        pad = capm[3] + STUB_RISE
        rect(cell, MET4, spine, capm[3] - TOP_INSET, spine + FINGER, pad + 0.25)
        via_stack(cell, riser, pad, MET3, MET4)
        path(cell, MET3, [(riser, pad), (riser, line_y[top])], SPINE)
        via(cell, VIA2, riser, line_y[top])
        tab = rect(cell, MET3, capm[2] - 2.5, capm[3], capm[2] - 1.0, line_y[bottom] + PASSIVE_LINE / 2)[1]
        cuts(cell, VIA2, (tab[0], line_y[bottom] - PASSIVE_LINE / 2, tab[2], line_y[bottom] + PASSIVE_LINE / 2),
             VIA2_SIZE, VIA2_PITCH, VIA2_OVER)
        line_start.setdefault(top, riser - SPINE / 2)
        line_start.setdefault(bottom, tab[0])
        x = capm[2] + MIM_SPACE + 2 * PLATE_OVER_CAPM
    if x > miller_box[0]:
        raise ValueError("the capacitor row runs into the Miller resistors")

    # lines from the capacitors to the columns and spines
    for net, y in line_y.items():
        end = column_x[net] + SPINE / 2 if net in column_x else spine_x[net] + SPINE
        rect(cell, MET2, line_start[net], y - PASSIVE_LINE / 2, end, y + PASSIVE_LINE / 2)
        if net in spine_x:
            vias[net].append(y)

    # spines over the block's height, with a via stack at each met1 end and a via2 on each met2 line
    block_bottom = 0.0
    block_top = max(line_y.values()) + PASSIVE_LINE / 2 + 1.0
    pins = {}
    for net, x in spine_x.items():
        pins[net] = rect(cell, MET3, x, block_bottom, x + SPINE, block_top)
        for y in taps[net]:
            via_stack(cell, x + SPINE / 2, y, MET1, MET3)
        for y in vias[net]:
            via(cell, VIA2, x + SPINE / 2, y)
    width = spine_x[PASSIVE_NETS[-1]] + SPINE + 0.5
    rect(cell, BOUNDARY, 0, block_bottom, width, block_top)
    print(f"layout: OTA1 passives block {width:.1f} x {block_top - block_bottom:.1f} um")
    return cell, pins
