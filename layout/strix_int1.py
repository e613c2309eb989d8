#!/usr/bin/env python3
# Strix first integrator layout

import gdstk

from kit import (MIM_SPACE, start, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, BOUNDARY, VIA2_SIZE, VIA2_PITCH, VIA3_SIZE,
                 VIA3_PITCH, PLATE_OVER_CAPM, TOP_INSET, FINGER, VIA2_OVER, VIA3_OVER, rect,
                 grow, bounds, ring, cuts, label, resistor, resistor_chain, mim, TRACK, TRACK_PITCH, SPINE,
                 SPINE_PITCH, via_stack, path, via, band, resistor_array, place_turned, write,
                 picture)
from strix_ota1 import ota1_devices_block, ota1_passives_block

# capacitor array
UNIT = 30.0                 # cap_mim_m3_1 unit, 1.8 pF
ROWS = 8
COLUMNS = 6
CAPM_TO_METAL3 = 1.4        # unrelated metal3 keeps 1.34 from capm in Magic's rules
COLUMN_CHANNEL = 5.4
ROW_CHANNEL = 7.5
BUS = 1.0
BUS_PITCH = 1.5
TIE_TO_CAPM = 0.4           # dummy tie vias stay clear of the capm
GAP = 1.0
DUMMY = 5.0
DUMMY_TIE = 1.6
COLLECTOR = 1.5
TAB = 2.0

# core frame
RAIL = 4.0
PIN_LENGTH = 2.0
PIN_WIDTH = 1.0
PIN_PITCH = 4.0
EDGE = 6.0
COLUMN_WIDTH = 250.0
COLUMN_GAP = 8.0
REGION_GAP = 5.0
ROUTE_GAP = 8.0             # between rows of regions, room for the jogs of OTA1's nets
# device regions from the top of the column: the input common-mode block and the reset switches,
# then OTA1's devices and passives, then the clamp
RESET_WIDTH = 24.0
CLAMP_HEIGHT = 70.0
# OTA1's nets that rise through the channel right of the input common-mode block
CHANNEL_NETS = ("inp", "inn", "vdd")
# OTA1's loop-break ports, labelled where they leave the devices, since a route to the core's
# edge would load both common-mode loops with some 50 fF a net
BREAK_PORTS = ("cmfb1_top", "cmfb1_gate", "target", "target_gate")
# bias nets that rise from the bottom pins in the strip right of the passives, with their met2 levels
STRIP_NETS = {"vmid": 10.5, "nbias": 3.0, "ncas": 8.6, "pbias": 11.3, "vss": None}
PORTS = ("vdd vss vgp vgn v1p v1n rst vmid nbias ncas pbias pcas c1_outp c1_outn clamp_p clamp_n "
         "icmfb_p icmfb_n cmfb1_top cmfb1_gate target target_gate knee_error knee_gate knee_ref").split()


# capacitor array

def unit_pattern():
    """Place XC1P (p), XC1N (n) and XCD's halves (a, b) on the grid, row by row from the bottom.

    Every pair of sites mirrored through the centre holds one kind of C1, except the pair next to
    the centre, which is split between p and n, so both centroids sit 1/30 of a pitch off it. Each
    of XCD's mirrored pairs holds one unit of each half, whose plates are swapped so that the two
    virtual grounds carry equal plate parasitics.
    """
    pattern = [[None] * COLUMNS for _ in range(ROWS)]
    across = [(0, c) for c in range(COLUMNS)] + [(2, 0), (5, 0), (3, 0)]
    for r, c in across:
        pattern[r][c] = "a"
        pattern[ROWS - 1 - r][COLUMNS - 1 - c] = "b"
    for r in range(ROWS):
        for c in range(COLUMNS):
            if pattern[r][c] is None:
                pattern[r][c] = "p" if (r + c) % 2 == 0 else "n"
    pattern[3][3] = "n"
    return pattern


def capacitor_array(lib):
    """C1 (15 + 15 units) and XCD (9 + 9 units) on one grid inside a ring of narrow dummies."""
    unit = lib.new_cell("strix_mim_unit")
    mim(unit, 0, 0, UNIT, UNIT)
    cell = lib.new_cell("strix_int1_capacitors")
    pattern = unit_pattern()
    top_net = {"p": "vgp", "n": "vgn", "a": "vgp", "b": "vgn"}
    bottom_net = {"p": "c1_outn", "n": "c1_outp", "a": "vgn", "b": "vgp"}
    column_pitch = UNIT + COLUMN_CHANNEL
    row_pitch = UNIT + ROW_CHANNEL
    width = COLUMNS * UNIT + (COLUMNS - 1) * COLUMN_CHANNEL
    height = ROWS * UNIT + (ROWS - 1) * ROW_CHANNEL

    # buses, top plates on met3 between the columns and bottom plates on met2 between the rows
    column_bus = {}
    for c in range(COLUMNS):
        left = c * column_pitch - COLUMN_CHANNEL
        column_bus[c] = {"vgp": left + CAPM_TO_METAL3, "vgn": left + COLUMN_CHANNEL - CAPM_TO_METAL3 - BUS}
    row_bus = {}
    for r in range(ROWS):
        bottom = r * row_pitch - ROW_CHANNEL
        row_bus[r] = {net: bottom + CAPM_TO_METAL3 + i * BUS_PITCH
                      for i, net in enumerate(("c1_outp", "c1_outn", "vgp", "vgn"))}

    # units and their tabs
    for r in range(ROWS):
        for c in range(COLUMNS):
            kind = pattern[r][c]
            x, y = c * column_pitch, r * row_pitch
            cell.add(gdstk.Reference(unit, (x, y)))
            bus_x = column_bus[c][top_net[kind]]
            ty = y + UNIT / 2 - TAB / 2
            rect(cell, MET4, bus_x, ty, x + TOP_INSET + FINGER, ty + TAB)
            cuts(cell, VIA3, (bus_x, ty, bus_x + BUS, ty + TAB), VIA3_SIZE, VIA3_PITCH, VIA3_OVER)
            bus_y = row_bus[r][bottom_net[kind]]
            tx = x + UNIT / 2 - TAB / 2
            rect(cell, MET3, tx, bus_y, tx + TAB, y)
            cuts(cell, VIA2, (tx, bus_y, tx + TAB, bus_y + BUS), VIA2_SIZE, VIA2_PITCH, VIA2_OVER)

    # dummy ring, both plates tied to vss through a met4 frame
    dummy_low = -COLUMN_CHANNEL - DUMMY, -ROW_CHANNEL - DUMMY
    spans_x = [(dummy_low[0], DUMMY)] + [(c * column_pitch, UNIT) for c in range(COLUMNS)] + [(width + COLUMN_CHANNEL, DUMMY)]
    spans_y = [(dummy_low[1], DUMMY)] + [(r * row_pitch, UNIT) for r in range(ROWS)] + [(height + ROW_CHANNEL, DUMMY)]
    for i, (x, w) in enumerate(spans_x):
        for j, (y, l) in enumerate(spans_y):
            if 0 < i <= COLUMNS and 0 < j <= ROWS:
                continue
            capm = mim(cell, x, y, w, l)
            axis = 0 if i in (0, COLUMNS + 1) else 1
            low = (i if axis == 0 else j) == 0
            edge, sign = (capm[axis], -1) if low else (capm[axis + 2], 1)
            strip = list(capm)
            strip[axis], strip[axis + 2] = sorted((edge + sign * TIE_TO_CAPM,
                                                   edge + sign * (PLATE_OVER_CAPM + DUMMY_TIE - TOP_INSET)))
            rect(cell, MET3, *bounds(grow(capm, PLATE_OVER_CAPM), grow(strip, TOP_INSET)))
            cuts(cell, VIA3, strip, VIA3_SIZE, VIA3_PITCH, 0)
    outer = (dummy_low[0] - PLATE_OVER_CAPM - DUMMY_TIE, dummy_low[1] - PLATE_OVER_CAPM - DUMMY_TIE,
             width + COLUMN_CHANNEL + DUMMY + PLATE_OVER_CAPM + DUMMY_TIE,
             height + ROW_CHANNEL + DUMMY + PLATE_OVER_CAPM + DUMMY_TIE)
    inner = (-COLUMN_CHANNEL - TOP_INSET, -ROW_CHANNEL - TOP_INSET,
             width + COLUMN_CHANNEL + TOP_INSET, height + ROW_CHANNEL + TOP_INSET)
    frame = [rect(cell, MET4, outer[0], outer[1], outer[2], inner[1])[1],
             rect(cell, MET4, outer[0], inner[3], outer[2], outer[3])[1],
             rect(cell, MET4, outer[0], inner[1], inner[0], inner[3])[1],
             rect(cell, MET4, inner[2], inner[1], outer[2], inner[3])[1]]

    # collectors above and to the right
    top_collector = {}
    for i, net in enumerate(("vgp", "vgn")):
        y0 = outer[3] + GAP + i * (COLLECTOR + GAP)
        top_collector[net] = (y0, y0 + COLLECTOR)
    right_collector = {}
    for i, net in enumerate(("c1_outp", "c1_outn", "vgp", "vgn")):
        x0 = outer[2] + GAP + i * (COLLECTOR + GAP)
        right_collector[net] = (x0, x0 + COLLECTOR)
    for c in range(COLUMNS):
        for net, x0 in column_bus[c].items():
            y0, y1 = top_collector[net]
            rect(cell, MET3, x0, 0, x0 + BUS, y1)
            cuts(cell, VIA2, (x0, y0, x0 + BUS, y1), VIA2_SIZE, VIA2_PITCH, VIA2_OVER)
    for r in range(ROWS):
        for net, y0 in row_bus[r].items():
            x0, x1 = right_collector[net]
            rect(cell, MET2, -COLUMN_CHANNEL + GAP, y0, x1, y0 + BUS)
            cuts(cell, VIA2, (x0, y0, x1, y0 + BUS), VIA2_SIZE, VIA2_PITCH, VIA2_OVER)
    pins = {}
    for net, (y0, y1) in top_collector.items():
        pins[net] = rect(cell, MET2, outer[0], y0, right_collector[net][1], y1)
    for net, (x0, x1) in right_collector.items():
        y1 = top_collector[net][1] if net in top_collector else row_bus[ROWS - 1][net] + BUS
        pins[net + "_m3"] = rect(cell, MET3, x0, outer[1], x0 + COLLECTOR, y1)
    for net, (y0, y1) in top_collector.items():
        x0, x1 = right_collector[net]
        cuts(cell, VIA2, (x0, y0, x1, y1), VIA2_SIZE, VIA2_PITCH, VIA2_OVER)
    pins["vss"] = (MET4, frame[0])
    pins["vss_side"] = (MET4, frame[3])
    return cell, pins


# clamp block

KNEE_SEGMENTS = 4           # 183.5 um each, two more heads than the schematic's, +0.3%
ZERO_SEGMENTS = 5
LANDING = 0.6               # met1 past a resistor's end, holding the via to met2
STRAP = 0.6                 # met4 from a MIM plate to its spine
SPINE_NETS = ("vdd vgp vgn knee_error knee_gate clamp_gate knee top knee_ref vss pbias v1n v1p").split()
CLAMP_UP = ("vdd", "vgp", "vgn", "knee_error", "knee_gate")
CLAMP_DOWN = ("knee_ref", "vss", "pbias", "v1n", "v1p")


def resistor_cell(lib, name, w, l, segments):
    """A res_high_po chain with a met2 landing at each end, drawn upright."""
    cell = lib.new_cell(name)
    chain = resistor_chain(cell, 0, 0, w, l, segments)
    ends = {}
    for key in ("a", "b"):
        pad = chain[key][1]
        cx = (pad[0] + pad[2]) / 2
        if pad[1] < 0:
            y0, y1 = pad[1] - LANDING, pad[1] + 0.1
            cy = y0 + 0.16
        else:
            y0, y1 = pad[3] - 0.1, pad[3] + LANDING
            cy = y1 - 0.16
        rect(cell, MET1, cx - 0.16, y0, cx + 0.16, y1)
        via(cell, VIA1, cx, cy)
        rect(cell, MET2, cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)
        ends[key] = (cx, cy)
    return cell, ends


def clamp_block(lib):
    """The saturation clamp: matched rows over met2 tracks, met3 spines on the left, MIMs on the right."""
    cell = lib.new_cell("strix_int1_clamp_block")
    spine_x = {net: 0.5 + i * SPINE_PITCH for i, net in enumerate(SPINE_NETS)}
    rows_x = spine_x[SPINE_NETS[-1]] + SPINE + 1.5
    taps = {net: [] for net in SPINE_NETS}

    # knee and zero resistors, turned to run along the block
    knee_cell, knee_ends = resistor_cell(lib, "strix_int1_knee_resistor", 0.35, 2 * 367, KNEE_SEGMENTS)
    zero_cell, zero_ends = resistor_cell(lib, "strix_int1_zero_resistor", 0.35, 860, ZERO_SEGMENTS)
    knee, knee_box = place_turned(cell, knee_cell, knee_ends, rows_x, 0, clockwise=True)
    zero, zero_box = place_turned(cell, zero_cell, zero_ends, rows_x, knee_box[3] + 1.0, clockwise=True)
    for (ex, ey), net in ((knee["a"], "top"), (knee["b"], "knee"), (zero["a"], "knee_error")):
        rect(cell, MET2, spine_x[net], ey - 0.2, ex, ey + 0.2)
        taps[net].append(ey)

    # clamp units, matched about the middle replica unit
    units = {"bn": (16, 2, "vgp", "clamp_gate", "v1n"), "an": (16, 2, "drain_n", "clamp_gate", "v1n"),
             "bp": (16, 2, "vgn", "clamp_gate", "v1p"), "ap": (16, 2, "drain_p", "clamp_gate", "v1p"),
             "r": (16, 2, "clamp_gate", "clamp_gate", "knee"),
             "on": (4, 1, "vgn", "drain_n", "vdd"), "op": (4, 1, "vgp", "drain_p", "vdd"),
             "dn": (4, 1, "drain_n", "drain_n", "vdd"), "dp": (4, 1, "drain_p", "drain_p", "vdd")}
    half = "bn r bp r bn r bp r bn r bp r bn r bp an".split()
    clamp_order = half + ["r"] + [{"an": "ap"}.get(k, k) for k in reversed(half)]
    mirror_order = "on op on op on op on op dn dp op on op on op on op on".split()
    core_groups = [("nfet_01v8", "vss", [units[k] for k in clamp_order]),
                   ("pfet_01v8", "vdd", [units[k] for k in mirror_order])]
    core_above = ["drain_n", "drain_p", "clamp_gate", "vgp", "vgn"]
    core_below = ["v1n", "v1p", "knee", "vss", "vdd"]

    # knee reference and its error amplifier
    reference_groups = [
        ("pfet_01v8", "vdd", [(0.42, 16, "tail", "pbias", "vdd"), (0.42, 16, "clamp_gate", "pbias", "vdd"),
                              (2, 2, "top", "pbias", "stack1"), (2, 2, "stack1", "pbias", "stack2"),
                              (2, 2, "stack2", "pbias", "stack3"), (2, 2, "stack3", "pbias", "vdd")]),
        ("pfet_01v8_lvt", "tail", [(4, 4, "sense", "top", "tail"), (4, 4, "knee_error", "knee_ref", "tail")]),
        ("nfet_01v8", "vss", [(2, 4, "sense", "sense", "vss"), (2, 4, "knee_error", "sense", "vss"),
                              (1, 2, "knee", "knee_gate", "vss")])]
    reference_above = ["pbias", "top", "stack1", "stack2", "stack3", "clamp_gate", "sense", "knee_ref",
                       "knee_error", "knee_gate", "knee"]
    reference_below = ["vdd", "tail", "vss"]

    # rows stacked above the resistors
    scratch = gdstk.Cell("scratch")
    base = zero_box[3] + 1.0
    placed = []
    for groups, above, below in ((reference_groups, reference_above, reference_below),
                                 (core_groups, core_above, core_below)):
        extent = band(scratch, groups, 0, 0, above, below)["box"]
        y = base - extent[1]
        drawn = band(cell, groups, rows_x, y, above, below, spine_x)
        for (side, net), box in drawn["tracks"].items():
            if net in taps:
                taps[net].append((box[1] + box[3]) / 2)
        placed.append(drawn)
        base = drawn["box"][3] + 1.0
    top = base - 1.0

    # gate capacitor beside the clamp row, zero capacitor beside it over the zero resistor's end
    zero_end = zero["b"]
    gate_x = placed[1]["box"][2] + MIM_SPACE + PLATE_OVER_CAPM
    gate_capm = mim(cell, gate_x, top - 20 - PLATE_OVER_CAPM - 3.0, 20, 20)
    zero_x = gate_capm[2] + MIM_SPACE + 2 * PLATE_OVER_CAPM
    zero_capm = mim(cell, zero_x, zero_box[3] + 2.0, 30, 30)
    zero_spine = zero_capm[0] + TOP_INSET
    rect(cell, MET2, min(zero_end[0], zero_spine + FINGER / 2) - 0.2, zero_end[1] - 0.2,
         max(zero_end[0], zero_spine + FINGER / 2) + 0.2, zero_end[1] + 0.2)
    via_stack(cell, zero_spine + FINGER / 2, zero_end[1], MET2, MET4)
    rect(cell, MET4, zero_spine, zero_end[1] - 0.25, zero_spine + FINGER, zero_capm[1] + TOP_INSET)

    # gate plate and both bottom plates strapped on met4 over the rows to their spines
    gate_line = top + 1.0
    ground_line = gate_line + STRAP + 1.0
    gate_spine = gate_capm[0] + TOP_INSET
    rect(cell, MET4, gate_spine, gate_capm[3] - TOP_INSET, gate_spine + FINGER, gate_line + STRAP)
    rect(cell, MET4, spine_x["clamp_gate"], gate_line, gate_spine + FINGER, gate_line + STRAP)
    via_stack(cell, spine_x["clamp_gate"] + SPINE / 2, gate_line + STRAP / 2, MET3, MET4)
    straps = {"clamp_gate": gate_line + STRAP / 2}
    for capm in (gate_capm, zero_capm):
        tab = (capm[2] - 2.5, capm[3], capm[2] - 1.0, capm[3] + PLATE_OVER_CAPM + 2.0)
        rect(cell, MET3, *tab)
        cut_box = (tab[0], tab[3] - 1.2, tab[2], tab[3])
        cuts(cell, VIA3, cut_box, VIA3_SIZE, VIA3_PITCH, VIA3_OVER)
        rect(cell, MET4, tab[0], cut_box[1], tab[2], ground_line + STRAP)
    rect(cell, MET4, spine_x["vss"], ground_line, zero_capm[2] - 1.0, ground_line + STRAP)
    via_stack(cell, spine_x["vss"] + SPINE / 2, ground_line + STRAP / 2, MET3, MET4)
    straps["vss"] = ground_line + STRAP / 2

    # spines, with via2 on each track or landing they cross
    block_top = ground_line + STRAP + 1.0
    block_bottom = -1.0
    pins = {}
    for net, x in spine_x.items():
        ys = taps[net]
        reach = ys + ([straps[net]] if net in straps else [])
        y0 = block_bottom if net in CLAMP_DOWN else min(reach) - 0.3
        y1 = block_top if net in CLAMP_UP else max(reach) + 0.3
        pins[net] = rect(cell, MET3, x, y0, x + SPINE, y1)
        for y in ys:
            via(cell, VIA2, x + SPINE / 2, y)
    width = max(zero_capm[2], gate_capm[2]) + PLATE_OVER_CAPM + 1.0
    rect(cell, BOUNDARY, 0, block_bottom, width, block_top)
    print(f"layout: clamp block {width:.1f} x {block_top - block_bottom:.1f} um")
    return cell, pins


def clamp_test_cell(lib, block, pins):
    cell = lib.new_cell("strix_int1_clamp_test")
    cell.add(gdstk.Reference(block))
    for net in CLAMP_UP + CLAMP_DOWN:
        layer, box = pins[net]
        end = box[3] - 1.0 if net in CLAMP_UP else box[1]
        label(cell, MET3, (box[0], end, box[2], end + 1.0), net)
    return cell


# reset switches

RESET_ABOVE = ("rst", "rst_b")
RESET_BELOW = ("rst_b", "vgp", "v1n", "vgn", "v1p", "vss", "vdd")


def reset_block(lib):
    """The reset inverter and the four switches that short each C1 across its OTA output."""
    cell = lib.new_cell("strix_int1_reset_block")
    groups = [("nfet_01v8", "vss", [(0.42, 0.15, "rst_b", "rst", "vss")]),
              ("nfet_01v8_lvt", "vss", [(2, 0.5, "vgp", "rst", "v1n"), (2, 0.5, "vgn", "rst", "v1p")]),
              ("pfet_01v8", "vdd", [(0.84, 0.15, "rst_b", "rst", "vdd"), (2, 0.5, "vgp", "rst_b", "v1n"),
                                    (2, 0.5, "vgn", "rst_b", "v1p")])]
    scratch = gdstk.Cell("scratch")
    extent = band(scratch, groups, 0, 0, list(RESET_ABOVE), list(RESET_BELOW))["box"]
    drawn = band(cell, groups, -extent[0], -extent[1], list(RESET_ABOVE), list(RESET_BELOW))
    box = drawn["box"]
    rect(cell, BOUNDARY, *box)
    print(f"layout: reset block {box[2] - box[0]:.1f} x {box[3] - box[1]:.1f} um")
    tracks = {net: box_ for (side, net), box_ in drawn["tracks"].items() if net != "rst_b"}
    return cell, tracks


def reset_test_cell(lib, block, tracks):
    cell = lib.new_cell("strix_int1_reset_test")
    cell.add(gdstk.Reference(block))
    for net, box in tracks.items():
        label(cell, MET2, (box[2] - 0.6, box[1], box[2], box[3]), net)
    return cell


# input common-mode loop

SINK_SEGMENT = 100.0        # the diode's resistor is eight segments, each sink's two
# Dummies at both ends, and each sink's two segments mirrored about the middle among the diode's eight.
RESISTOR_ORDER = "dummy rnd rnd rkp rkn rnd rnd rnd rnd rkn rkp rnd rnd dummy".split()
RESISTOR_ENDS = {"rnd": ("control_source", "vss"), "rkp": ("sink_p", "vss"), "rkn": ("sink_n", "vss")}
# The sink row's dummies are short, since only their edge faces the end units.
ICMFB_UNITS = {"kp": (10, 8, "vgp", "control", "sink_p"), "kn": (10, 8, "vgn", "control", "sink_n"),
               "nd": (10, 8, "control", "control", "control_source"), "kd": (10, 1, "vss", "vss", "vss"),
               "sr": (2, 4, "vdd", "vmid", "common"), "sp": (2, 4, "sense", "vgp", "common"),
               "sn": (2, 4, "sense", "vgn", "common"), "st": (1, 2, "common", "nbias", "vss"),
               "pd": (0.5, 1, "sense", "sense", "vdd"), "pm": (0.5, 1, "control", "sense", "vdd"),
               "px": (0.5, 1, "vdd", "vdd", "vdd")}
SINK_ORDER = "kd kp kn kp kn nd kn kp kn kp kd".split()
SENSE_ORDER = "sr sr sr sr sp sn sr sr sr sr".split()
MIRROR_ORDER = ["px"] + ["pm"] * 6 + ["pd"] + ["pm"] * 12 + ["pd"] + ["pm"] * 12 + ["pd"] + ["pm"] * 6 + ["px"]
ICMFB_LEFT = ("vss", "vmid", "nbias", "vdd")
ICMFB_RIGHT = ("vgp", "control", "vgn")


def icmfb_block(lib):
    """The input common-mode loop: matched resistors beside the sink row, sense pair and mirror above them."""
    cell = lib.new_cell("strix_int1_icmfb_block")
    spine_x = {net: 0.5 + i * SPINE_PITCH for i, net in enumerate(ICMFB_LEFT)}
    inner_x = spine_x[ICMFB_LEFT[-1]] + SPINE + 1.5
    taps = {net: [] for net in ICMFB_LEFT + ICMFB_RIGHT}
    scratch = gdstk.Cell("scratch")

    # sink row, with its lowest track at the block's floor
    sink_groups = [("nfet_01v8", "vss", [ICMFB_UNITS[k] for k in SINK_ORDER])]
    sink_above = ["control", "vss", "vgp", "vgn"]
    sink_below = ["sink_n", "sink_p", "control_source", "vss"]
    trial = band(scratch, sink_groups, 0, 0, sink_above, sink_below)
    sink_y = -trial["box"][1]
    track_y = {net: trial["tracks"][("below", net)][1] + sink_y + TRACK / 2 for net in sink_below}

    # matched resistors, turned so that their resistors' ends face the sink row
    array_cell, array_ends = resistor_array(lib, "strix_int1_icmfb_resistors", 1, SINK_SEGMENT, RESISTOR_ORDER)
    ends, array_box = place_turned(cell, array_cell, array_ends, inner_x + 0.6, 0)
    nets = {key: RESISTOR_ENDS[key[0]][key[1]] if key[0] in RESISTOR_ENDS else "vss" for key in ends}
    facing = max(x for x, _ in ends.values())

    # The sink row's tracks reach left to a comb of met2 lines, the lowest track to the line nearest
    # the resistors, so that no track crosses another net's line.
    comb = {net: facing + 0.5 + i * TRACK_PITCH for i, net in enumerate(reversed(sink_below))}
    reach = {net: [track_y[net]] for net in comb}
    for key, (x, y) in ends.items():
        net = nets[key]
        if x < facing - 1e-6:
            continue
        line = comb[net]
        rect(cell, MET1, x - 0.125, y - 0.13, line + TRACK, y + 0.13)
        rect(cell, MET1, line, y - 0.16, line + TRACK, y + 0.16)
        via(cell, VIA1, line + TRACK / 2, y)
        reach[net].append(y)
    for net, line in comb.items():
        rect(cell, MET2, line, min(reach[net]) - TRACK / 2, line + TRACK, max(reach[net]) + 0.16)
    sink_x = comb[sink_below[0]] + TRACK + 1.0
    left = {("below", net): comb[net] for net in sink_below}
    left[("below", "vss")] = spine_x["vss"]
    left[("above", "vss")] = sink_x - 0.5
    sink = band(cell, sink_groups, sink_x, sink_y, sink_above, sink_below, left)
    row_top = max(array_box[3], sink["box"][3])

    # sense pair with its reference units and tail, then the mirror, in one row above
    # The mirror's gates share a poly bar and most tracks end at their last connection, because
    # every 10 fF on the sense node costs the loop about a degree of phase margin.
    top_groups = [("nfet_01v8", "vss", [ICMFB_UNITS["st"]]),
                  ("nfet_01v8_lvt", "vss", [ICMFB_UNITS[k] for k in SENSE_ORDER]),
                  ("pfet_01v8_lvt", "vdd", [ICMFB_UNITS[k] for k in MIRROR_ORDER], "sense")]
    top_above = ["sense", "vmid", "control", "nbias", "vgp", "vdd", "vgn"]
    top_below = ["common", "vss", "vdd"]
    trimmed = ("sense", "vmid", "control", "nbias", "vgp", "vgn", "common", "vss")
    trial = band(scratch, top_groups, 0, 0, top_above, top_below, trim=trimmed)
    top_y = row_top + 1.0 - trial["box"][1]
    left = {("below", "vss"): spine_x["vss"], ("below", "vdd"): spine_x["vdd"],
            ("above", "vmid"): spine_x["vmid"], ("above", "nbias"): spine_x["nbias"]}
    top = band(cell, top_groups, inner_x, top_y, top_above, top_below, left, trimmed)

    # dummy resistors' far ends, the lower to the vss track beneath and the upper to the vss spine
    for key, (x, y) in ends.items():
        if x > facing - 1e-6:
            continue
        if y < row_top / 2:
            target = sink["tracks"][("below", "vss")]
            ty = (target[1] + target[3]) / 2
            rect(cell, MET1, x - 0.13, ty - 0.16, x + 0.13, y + 0.16)
            rect(cell, MET1, x - 0.16, ty - 0.16, x + 0.16, ty + 0.16)
            via(cell, VIA1, x, ty)
        else:
            spine = spine_x["vss"] + SPINE / 2
            rect(cell, MET1, spine, y - 0.13, x + 0.13, y + 0.13)
            via_stack(cell, spine, y, MET1, MET3)

    # spines: the outer nets on the left, the nets shared by both rows on the right
    right_x = max(sink["box"][2], top["box"][2]) + 0.5
    spine_x.update({net: right_x + i * SPINE_PITCH for i, net in enumerate(ICMFB_RIGHT)})
    for drawn in (sink, top):
        for (side, net), box in drawn["tracks"].items():
            if net in ICMFB_RIGHT:
                rect(cell, MET2, box[2] - 0.5, box[1], spine_x[net] + SPINE, box[3])
            if net in ICMFB_RIGHT or (net in ICMFB_LEFT and box[0] <= spine_x[net] + 1e-6):
                taps[net].append((box[1] + box[3]) / 2)
    block_top = top["box"][3] + 1.0
    block_bottom = -1.0
    pins = {}
    for net, x in spine_x.items():
        pins[net] = rect(cell, MET3, x, block_bottom, x + SPINE, block_top)
        for y in taps[net]:
            via(cell, VIA2, x + SPINE / 2, y)
    width = spine_x[ICMFB_RIGHT[-1]] + SPINE + 0.5
    rect(cell, BOUNDARY, 0, block_bottom, width, block_top)
    print(f"layout: input common-mode block {width:.1f} x {block_top - block_bottom:.1f} um")
    del pins["control"]
    return cell, pins


def spine_test_cell(lib, block, pins):
    """Place a block whose pins are met3 spines and label each spine at its top."""
    cell = lib.new_cell(block.name.removesuffix("_block") + "_test")
    cell.add(gdstk.Reference(block))
    for net, (layer, box) in pins.items():
        label(cell, MET3, (box[0], box[3] - 1.0, box[2], box[3]), net)
    return cell


# placement

def core(lib, array, array_pins, clamp, reset, icmfb, devices, passives):
    """The first integrator's core: C1 array, device blocks in their regions and every port on its edges."""
    cell = lib.new_cell("strix_int1_core")
    ax0, ay0 = array.bounding_box()[0]
    ax1, ay1 = array.bounding_box()[1]
    origin = (EDGE - ax0, RAIL - 0.5 - ay0)
    cell.add(gdstk.Reference(array, origin))

    def moved(box):
        return (box[0] + origin[0], box[1] + origin[1], box[2] + origin[0], box[3] + origin[1])

    column_left = ax1 + origin[0] + COLUMN_GAP
    frame_side = moved(array_pins["vss_side"][1])
    width = column_left + COLUMN_WIDTH + EDGE
    height = ay1 + origin[1] + 2.0 + RAIL
    pins = {}

    # rails
    pins["vss"] = rect(cell, MET4, 0, 0, width, RAIL)
    pins["vdd"] = rect(cell, MET4, 0, height - RAIL, width, height)

    # virtual grounds across the top, from the left edge to the far side of the column
    for net in ("vgp", "vgn"):
        box = moved(array_pins[net][1])
        rect(cell, MET2, 0, box[1], width - EDGE, box[3])
        pins[net] = (MET2, (0, box[1], PIN_LENGTH, box[3]))
    below = moved(array_pins["vgp"][1])[1] - 2.0
    for i, net in enumerate(("icmfb_p", "icmfb_n")):
        y1 = below - i * PIN_PITCH
        pins[net] = rect(cell, MET2, 0, y1 - PIN_WIDTH, PIN_LENGTH, y1)

    # C1's driven plates to the right edge, under the column
    for i, net in enumerate(("c1_outn", "c1_outp")):
        collector = moved(array_pins[net + "_m3"][1])
        y0 = RAIL + GAP + i * (PIN_WIDTH + GAP)
        rect(cell, MET2, collector[0], y0, width, y0 + PIN_WIDTH)
        cuts(cell, VIA2, (collector[0], y0, collector[2], y0 + PIN_WIDTH), VIA2_SIZE, VIA2_PITCH, VIA2_OVER)
        pins[net] = (MET2, (width - PIN_LENGTH, y0, width, y0 + PIN_WIDTH))

    # device regions, to be filled block by block
    column_bottom = RAIL + 2 * (PIN_WIDTH + GAP) + PIN_PITCH
    top = below - 2 * PIN_PITCH
    (ix0, iy0), (ix1, iy1) = icmfb[0].bounding_box()
    row = iy1 - iy0 + 2.0
    (dx0, dy0), (dx1, dy1) = devices[0].bounding_box()
    (qx0, qy0), (qx1, qy1) = passives[0].bounding_box()
    regions = (("icmfb", COLUMN_WIDTH - RESET_WIDTH - REGION_GAP, row), ("reset", RESET_WIDTH, row),
               ("ota1", COLUMN_WIDTH, dy1 - dy0 + 2.0), ("passives", COLUMN_WIDTH, qy1 - qy0 + 2.0),
               ("clamp", COLUMN_WIDTH, CLAMP_HEIGHT))
    if ix1 - ix0 > regions[0][1]:
        raise ValueError("the input common-mode block is wider than its region")
    x, y, row_height = column_left, top, 0.0
    region = {}
    for name, w, h in regions:
        if x + w > column_left + COLUMN_WIDTH + 1e-6:
            x, y, row_height = column_left, y - row_height - ROUTE_GAP, 0.0
        area = lib.new_cell(f"strix_int1_{name}_region")
        rect(area, BOUNDARY, 0, 0, w, h)
        cell.add(gdstk.Reference(area, (x, y - h)))
        region[name] = (x, y - h, x + w, y)
        x, row_height = x + w + REGION_GAP, max(row_height, h)
    if y - row_height < column_bottom:
        raise ValueError("device regions do not fit beside the capacitor array")

    # ports on the edges facing the blocks that drive or load them
    right = [("v1p", "ota1"), ("v1n", "ota1"), ("clamp_p", "clamp"), ("clamp_n", "clamp")]
    for i, (net, block) in enumerate(right):
        y1 = (region[block][1] + region[block][3]) / 2 + PIN_PITCH * (1 - 2 * (i % 2)) / 2
        pins[net] = rect(cell, MET2, width - PIN_LENGTH, y1, width, y1 + PIN_WIDTH)
    for i, net in enumerate(("knee_ref", "vmid", "nbias", "ncas", "pbias", "pcas", "rst")):
        x0 = column_left + PIN_PITCH * (i + 1)
        pins[net] = rect(cell, MET2, x0, 0, x0 + PIN_WIDTH, PIN_LENGTH)
    for i, net in ((4, "knee_error"), (5, "knee_gate")):
        x0 = column_left + PIN_PITCH * (i + 2)
        pins[net] = rect(cell, MET2, x0, height - PIN_LENGTH, x0 + PIN_WIDTH, height)
    # routes beside the column, on met3 in the gap left of it and in the strip right of it
    gap = [column_left - COLUMN_GAP + 1.1 + i * SPINE_PITCH + SPINE / 2 for i in range(6)]
    edge = {"strap": column_left + COLUMN_WIDTH + 0.4, "via": column_left + COLUMN_WIDTH + 0.9,
            "inner": column_left + COLUMN_WIDTH + 1.9, "outer": column_left + COLUMN_WIDTH + 2.9}
    rail_vss, rail_vdd = (0.5, RAIL - 0.5), (height - RAIL + 0.5, height - 0.5)

    def centre(box):
        return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    def to_rail(x, span):
        cuts(cell, VIA3, (x - SPINE / 2, span[0], x + SPINE / 2, span[1]), VIA3_SIZE, VIA3_PITCH, (0.15, 0))

    def to_pin(net, x, y):
        """Bring a met3 wire end at (x, y) onto a met2 pin of the right edge."""
        pin = pins[net][1]
        rect(cell, MET2, x - 0.25, pin[1], pin[0], pin[3])
        via(cell, VIA2, x, y)

    def jog(x0, y0, level, x1, y1):
        """Drop on met3 to a met2 run and leave it on met3 at x1."""
        path(cell, MET3, [(x0, y0), (x0, level)], SPINE)
        path(cell, MET2, [(x0, level), (x1, level)], SPINE)
        path(cell, MET3, [(x1, level), (x1, y1)], SPINE)
        via(cell, VIA2, x0, level)
        via(cell, VIA2, x1, level)

    # clamp block, its spines led up the gap and down to the bottom pins, the rails and the right edge
    block, spines = clamp
    (bx0, by0), (bx1, by1) = block.bounding_box()
    origin = (region["clamp"][0] - bx0, region["clamp"][1] + 2.0 - by0)
    cell.add(gdstk.Reference(block, origin))
    spine = {net: (box[0] + origin[0] + SPINE / 2, box[1] + origin[1], box[3] + origin[1])
             for net, (layer, box) in spines.items()}
    block_top, block_bottom = by1 + origin[1], by0 + origin[1]
    targets = {"vdd": rail_vdd[1], "vgp": centre(pins["vgp"][1])[1], "vgn": centre(pins["vgn"][1])[1]}
    levels = {"knee_error": top + 4.5, "knee_gate": top + 3.3}

    # The gap holds rst leftmost, then the up nets in spine order, each turning higher than the
    # one left of it, so that no two met3 wires cross.
    for i, net in enumerate(CLAMP_UP):
        x, _, y1 = spine[net]
        turn = block_top + 0.6 + i * 0.9
        if net in targets:
            path(cell, MET3, [(x, y1 - 0.3), (x, turn), (gap[i + 1], turn), (gap[i + 1], targets[net])], SPINE)
        else:
            px, py = centre(pins[net][1])
            path(cell, MET3, [(x, y1 - 0.3), (x, turn), (gap[i + 1], turn), (gap[i + 1], levels[net]),
                              (px, levels[net]), (px, py)], SPINE)
            via(cell, VIA2, px, py)
    to_rail(gap[1], rail_vdd)
    for net in ("vgp", "vgn"):
        via(cell, VIA2, gap[CLAMP_UP.index(net) + 1], targets[net])

    # The runs below the block are on met2, so bias wires from the bottom pins can rise on met3.
    x, y0, _ = spine["vss"]
    path(cell, MET3, [(x, y0 + 0.3), (x, rail_vss[0])], SPINE)
    to_rail(x, rail_vss)
    for net, level in (("knee_ref", 12.0), ("pbias", 13.5)):
        x, y0, _ = spine[net]
        px, py = centre(pins[net][1])
        jog(x, y0 + 0.3, level, px, py)
        via(cell, VIA2, px, py)
    for net, pin, level, column in (("v1n", "clamp_n", 15.0, "outer"), ("v1p", "clamp_p", 16.5, "inner")):
        x, y0, _ = spine[net]
        py = centre(pins[pin][1])[1]
        jog(x, y0 + 0.3, level, edge[column], py)
        to_pin(pin, edge[column], py)

    # reset block, with rst brought from its bottom pin up the gap
    block, tracks = reset
    (bx0, by0), (bx1, by1) = block.bounding_box()
    origin = (region["reset"][0] + 2.0 - bx0, region["reset"][1] + 2.0 - by0)
    cell.add(gdstk.Reference(block, origin))
    track = {net: (box[2] + origin[0], (box[1] + box[3]) / 2 + origin[1]) for net, box in tracks.items()}
    rst_line = top + 1.3
    px, py = centre(pins["rst"][1])
    path(cell, MET3, [(px, py), (px, 9.5)], SPINE)
    via(cell, VIA2, px, py)
    via(cell, VIA2, px, 9.5)
    path(cell, MET2, [(px, 9.5), (gap[0], 9.5)], SPINE)
    via(cell, VIA2, gap[0], 9.5)
    path(cell, MET3, [(gap[0], 9.5), (gap[0], rst_line)], SPINE)
    via(cell, VIA2, gap[0], rst_line)
    reset_targets = {"rst": rst_line, "vgp": targets["vgp"], "vgn": targets["vgn"], "vdd": rail_vdd[1]}
    for i, net in enumerate(("rst", "vgp", "vgn", "vdd")):
        x = bx1 + origin[0] + 1.5 + i * SPINE_PITCH
        end, y = track[net]
        rect(cell, MET2, end - 0.5, y - TRACK / 2, x + 0.25, y + TRACK / 2)
        via(cell, VIA2, x, y)
        path(cell, MET3, [(x, y), (x, reset_targets[net])], SPINE)
        if net == "vdd":
            to_rail(x, rail_vdd)
        else:
            via(cell, VIA2, x, reset_targets[net])
    path(cell, MET2, [(gap[0], rst_line), (bx1 + origin[0] + 1.5, rst_line)], SPINE)
    for net, column in (("v1n", "inner"), ("v1p", "outer")):
        end, y = track[net]
        x = edge[column]
        rect(cell, MET2, end - 0.5, y - TRACK / 2, x + 0.25, y + TRACK / 2)
        via(cell, VIA2, x, y)
        py = centre(pins[net][1])[1]
        path(cell, MET3, [(x, y), (x, py)], SPINE)
        to_pin(net, x, py)

    # The reset block sits under the vdd rail, so its vss comes up the right edge on a met4 strap.
    end, y = track["vss"]
    rect(cell, MET2, end - 0.5, y - TRACK / 2, edge["via"] + 0.25, y + TRACK / 2)
    via_stack(cell, edge["via"], y, MET2, MET4)
    rect(cell, MET4, edge["strap"], 0, edge["strap"] + 1.0, y + 0.5)

    # input common-mode block at the top of its region, its inputs on met2 lines to the left edge
    block, spines = icmfb
    origin = (region["icmfb"][0] - ix0, region["icmfb"][3] - iy1)
    cell.add(gdstk.Reference(block, origin))
    spine = {net: (box[0] + origin[0] + SPINE / 2, box[1] + origin[1], box[3] + origin[1])
             for net, (layer, box) in spines.items()}
    for net, pin in (("vgp", "icmfb_p"), ("vgn", "icmfb_n")):
        x, _, y1 = spine[net]
        py = centre(pins[pin][1])[1]
        path(cell, MET3, [(x, y1 - 0.3), (x, py)], SPINE)
        path(cell, MET2, [(PIN_LENGTH / 2, py), (x, py)], SPINE)
        via(cell, VIA2, x, py)

    # vdd drops from the rail on met4
    x, _, y1 = spine["vdd"]
    path(cell, MET4, [(x, y1 - 0.5), (x, rail_vdd[0])], 1.0)
    via(cell, VIA3, x, y1 - 0.5)

    # Bias lines rise from the bottom pins in the gap left of the column on met4, over the rst and
    # vdd spines there rather than the virtual grounds', and vss comes from the array's met4 frame.
    # vmid rises from its pin on met3 and leaves on met2 below the clamp's jogs.
    foot = spine["vss"][1]
    x, _, _ = spine["vmid"]
    px, py = centre(pins["vmid"][1])
    riser = column_left - 4.9
    path(cell, MET3, [(px, py), (px, 10.5)], SPINE)
    via(cell, VIA2, px, py)
    via(cell, VIA2, px, 10.5)
    path(cell, MET2, [(px, 10.5), (riser, 10.5)], SPINE)
    via(cell, VIA2, riser, 10.5)
    path(cell, MET3, [(riser, 10.5), (riser, 19.0)], SPINE)
    via(cell, VIA3, riser, 19.0)
    path(cell, MET4, [(riser, 19.0), (gap[0], 19.0), (gap[0], foot + 5.0), (x, foot + 5.0)], SPINE)
    via(cell, VIA3, x, foot + 5.0)
    x, _, _ = spine["nbias"]
    px, py = centre(pins["nbias"][1])
    riser = column_left - 3.4
    path(cell, MET2, [(px, py), (px, 3.0), (riser, 3.0)], SPINE)
    via(cell, VIA2, riser, 3.0)
    path(cell, MET3, [(riser, 3.0), (riser, 20.5)], SPINE)
    via(cell, VIA3, riser, 20.5)
    path(cell, MET4, [(riser, 20.5), (gap[1], 20.5), (gap[1], foot + 3.0), (x, foot + 3.0)], SPINE)
    via(cell, VIA3, x, foot + 3.0)
    x, _, _ = spine["vss"]
    path(cell, MET4, [(frame_side[2] - 1.0, foot + 7.5), (x, foot + 7.5)], 1.0)
    cuts(cell, VIA3, (x - SPINE / 2, foot + 7.0, x + SPINE / 2, foot + 8.0), VIA3_SIZE, VIA3_PITCH, (0.15, 0.15))

    # OTA1's devices at the top of their region, the passives at the top of theirs
    block, spines = devices
    origin = (region["ota1"][0] - dx0, region["ota1"][3] - 1.0 - dy1)
    cell.add(gdstk.Reference(block, origin))
    device = {net: (box[0] + origin[0] + SPINE / 2, box[1] + origin[1], box[3] + origin[1])
              for net, (layer, box) in spines.items()}
    block, spines = passives
    origin = (region["passives"][0] - qx0, region["passives"][3] - 1.0 - qy1)
    cell.add(gdstk.Reference(block, origin))
    passive = {net: (box[0] + origin[0] + SPINE / 2, box[1] + origin[1], box[3] + origin[1])
               for net, (layer, box) in spines.items()}

    # Nets shared by the two blocks drop from the devices' spines to a met2 level each in the
    # gap between them and cross to the passives' spines; outp and outn go on to the right edge.
    floor = min(spine[1] for spine in device.values())
    ceiling = max(spine[2] for spine in passive.values())
    shared = ("outp", "outn", "output_cm", "top_p", "bottom_p", "top_n", "bottom_n")
    for i, net in enumerate(shared):
        level = floor - 1.5 - i * 0.8
        x0, x1 = device[net][0], passive[net][0]
        path(cell, MET3, [(x0, floor + 0.3), (x0, level)], SPINE)
        path(cell, MET2, [(x0, level), (x1, level)], SPINE)
        path(cell, MET3, [(x1, level), (x1, ceiling - 0.3)], SPINE)
        via(cell, VIA2, x0, level)
        via(cell, VIA2, x1, level)
        if net in ("outp", "outn"):
            column = edge["outer" if net == "outp" else "inner"]
            pin = "v1p" if net == "outp" else "v1n"
            py = centre(pins[pin][1])[1]
            path(cell, MET2, [(x1, level), (column, level)], SPINE)
            path(cell, MET3, [(column, level), (column, py)], SPINE)
            via(cell, VIA2, column, level)
    if ceiling > floor - 1.5 - len(shared) * 0.8:
        raise ValueError("the gap under OTA1's devices holds too few levels")

    # The devices' outer nets rise from their spines to a met2 level each above the block and
    # cross to the channel right of the input common-mode block.
    top_of_devices = max(spine[2] for spine in device.values())
    channel = {net: region["icmfb"][0] + ix1 - ix0 + 2.0 + i * SPINE_PITCH for i, net in enumerate(CHANNEL_NETS)}
    if max(channel.values()) + SPINE > region["reset"][0]:
        raise ValueError("the channel beside the input common-mode block is too narrow")
    for i, net in enumerate(CHANNEL_NETS):
        level = top_of_devices + 1.0 + i * 0.8
        x0, x1 = device[net][0], channel[net]
        path(cell, MET3, [(x0, top_of_devices - 0.3), (x0, level)], SPINE)
        path(cell, MET2, [(x0, level), (x1, level)], SPINE)
        via(cell, VIA2, x0, level)
        via(cell, VIA2, x1, level)
        channel[net] = (x1, level)
    for net in BREAK_PORTS:
        x = device[net][0]
        pins[net] = rect(cell, MET3, x - SPINE / 2, top_of_devices - PIN_LENGTH, x + SPINE / 2, top_of_devices)
    if top_of_devices + 1.0 + len(CHANNEL_NETS) * 0.8 > region["icmfb"][1]:
        raise ValueError("the gap above OTA1's devices holds too few levels")

    # In the channel the inputs rise to the virtual grounds and vdd to its rail.
    for net, line in (("inp", "vgp"), ("inn", "vgn")):
        x, level = channel[net]
        y = centre(pins[line][1])[1]
        path(cell, MET3, [(x, level), (x, y)], SPINE)
        via(cell, VIA2, x, y)
    x, level = channel["vdd"]
    path(cell, MET3, [(x, level), (x, rail_vdd[1])], SPINE)
    to_rail(x, rail_vdd)

    # Bias nets rise in the strip right of the passives and reach the devices' spines on met4
    # over the block; vss comes down the same strip to its rail.
    strip = {net: region["passives"][0] + qx1 - qx0 + 2.0 + i * SPINE_PITCH for i, net in enumerate(STRIP_NETS)}
    if max(strip.values()) + SPINE > region["passives"][2]:
        raise ValueError("the strip beside OTA1's passives is too narrow")
    for i, (net, level) in enumerate(STRIP_NETS.items()):
        x = strip[net]
        y = floor + 2.0 + i * 2.0
        if level is None:
            path(cell, MET3, [(x, y), (x, rail_vss[0])], SPINE)
            to_rail(x, rail_vss)
        else:
            px, py = centre(pins[net][1])
            # ncas has no route yet, nbias already runs on met2 there, vmid and pbias on met3
            if net == "ncas":
                path(cell, MET3, [(px, py), (px, level)], SPINE)
                via(cell, VIA2, px, py)
            if net != "nbias":
                via(cell, VIA2, px, level)
            path(cell, MET2, [(px, level), (x, level)], SPINE)
            via(cell, VIA2, x, level)
            path(cell, MET3, [(x, level), (x, y)], SPINE)
        via(cell, VIA3, x, y)
        target = device[net][0]
        path(cell, MET4, [(x, y), (target, y)], SPINE)
        via(cell, VIA3, target, y)
    x = passive["vss"][0]
    y = passive["vss"][1] - 1.5
    path(cell, MET3, [(x, passive["vss"][1] + 0.3), (x, y)], SPINE)
    path(cell, MET2, [(x, y), (strip["vss"], y)], SPINE)
    via(cell, VIA2, x, y)
    via(cell, VIA2, strip["vss"], y)

    for net in PORTS:
        label(cell, *pins[net], net)
    rect(cell, BOUNDARY, 0, 0, width, height)
    print(f"layout: core {width:.1f} x {height:.1f} um")
    return cell


def main():
    args, folder, lib = start()

    print("layout: capacitor array")
    array, array_pins = capacitor_array(lib)
    for net in ("vgp", "vgn"):
        label(array, *array_pins[net], net)
    for net in ("c1_outp", "c1_outn"):
        label(array, *array_pins[net + "_m3"], net)
    label(array, *array_pins["vss"], "vss")
    write(array, folder)

    # blocks, each written with a test cell that labels its pins
    blocks = []
    for title, draw, test_cell in (("clamp", clamp_block, clamp_test_cell),
                                   ("reset", reset_block, reset_test_cell),
                                   ("input common-mode", icmfb_block, spine_test_cell),
                                   ("OTA1 devices", ota1_devices_block, spine_test_cell),
                                   ("OTA1 passives", ota1_passives_block, spine_test_cell)):
        print(f"layout: {title} block")
        block = draw(lib)
        write(test_cell(lib, *block), folder)
        blocks.append(block)

    print("layout: core")
    core_gds = write(core(lib, array, array_pins, *blocks), folder)

    if args.png:
        print(f"layout: picture {args.png}")
        picture(core_gds, args.png)


if __name__ == "__main__":
    main()
