# SKY130 layout kit

import math
import os
import pathlib
import subprocess
import sys

import gdstk

# kit layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
BOUNDARY = (235, 4)
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# design rules, um
GRID = 0.005
CONTACT = 0.17              # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH = 0.36
DIFF_OVER_CONTACT = 0.06
SOURCE_DRAIN = 0.29         # contact with 0.06 to the diffusion edge and to the gate
CONTACT_END_GAP = 0.065     # contact column to the diffusion's ends
ENDCAP = 0.13               # poly past the diffusion
GATE_CONTACT_GAP = 0.235    # poly contact to diffusion, the p+ rule
POLY_OVER_CONTACT = 0.05
END_OVER_CONTACT = 0.08     # poly and li past a contact along one direction
LI_OVER_CONTACT = 0.085
NPC_OVER_CONTACT = 0.1
MET1_OVER_MCON = 0.03
MET1_END_OVER_MCON = 0.06
MET1_STRIP = 0.26           # holds a via1 with 0.055 each side
MET1_MIN_LENGTH = 0.4       # met1 area 0.083 um2 at that width
MET1_TO_GATE_BAR = 0.2
IMPLANT_OVER_DIFF = 0.125
TAP_GAP = 0.34              # diffusion to tap ring
TAP_WIDTH = 0.17
TAP_OVER_CONTACT = 0.12
RING_TO_GATE_BAR = 0.26
WELL_OVER_TAP = 0.18
LVTN_OVER_GATE = 0.18
VIA1_SIZE = 0.15
VIA2_SIZE = 0.2
VIA2_PITCH = 0.4
VIA3_SIZE = 0.2
VIA3_PITCH = 0.4

# precision poly resistor
RES_SLOT = 0.19
RES_SLOT_LENGTH = 2.0
RES_HEAD = RES_SLOT_LENGTH + END_OVER_CONTACT
RES_PAD = 0.25              # met1 over the slot's mcon column
RPM_OVER_POLY = 0.2
RPM_MIN_WIDTH = 1.27
PSDM_OVER_RES = 0.11
NPC_OVER_RES = 0.095
RES_SPACE = 0.5            # between the segments of a chain, clear of the 0.35 um slot spacing

# MIM capacitor
PLATE_OVER_CAPM = 0.2
MIM_SPACE = 2.0             # capm to capm between separate capacitors
TOP_INSET = 0.1
VIA3_INSET = 0.2
FINGER = 1.0
FINGER_PITCH = 14
VIA2_OVER = 0.085           # metal past via2 along a bus
VIA3_OVER = 0.09


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    box = gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                          layer=layer[0], datatype=layer[1])
    cell.add(box)
    return (layer, (snap(x0), snap(y0), snap(x1), snap(y1)))


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def bounds(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def ring(cell, layer, inner, width):
    x0, y0, x1, y1 = inner
    rect(cell, layer, x0 - width, y0 - width, x1 + width, y0)
    rect(cell, layer, x0 - width, y1, x1 + width, y1 + width)
    rect(cell, layer, x0 - width, y0, x0, y1)
    rect(cell, layer, x1, y0, x1 + width, y1)


def cuts(cell, layer, box, size, pitch, margin):
    """Fill a box with as many cuts as fit inside the margin (one value or x and y), centred."""
    x0, y0, x1, y1 = box
    mx, my = margin if isinstance(margin, tuple) else (margin, margin)
    columns = math.floor((x1 - x0 - 2 * mx - size) / pitch + 1e-6) + 1
    rows = math.floor((y1 - y0 - 2 * my - size) / pitch + 1e-6) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a cut of layer {layer} in {box}")
    left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    for i in range(columns):
        for j in range(rows):
            x = left + i * pitch
            y = bottom + j * pitch
            rect(cell, layer, x, y, x + size, y + size)


def label(cell, layer, box, name):
    """Put a port label on a pin shape over drawn metal."""
    x0, y0, x1, y1 = box
    pin = PIN[layer]
    rect(cell, pin, x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=pin[0], texttype=pin[1]))


# resistors and capacitors

def resistor(cell, x, y, w, l, implants=True):
    """Draw a res_high_po of body w by l, upright, its body starting at height y.

    Returns the two ends as met1 boxes.
    """
    body = (x, y, x + w, y + l)
    poly = (x, y - RES_HEAD, x + w, y + l + RES_HEAD)
    rect(cell, POLY, *poly)
    rect(cell, POLYRES, *body)
    if implants:
        resistor_implants(cell, poly)
    ends = []
    cx = x + w / 2
    for slot_bottom in (y - RES_SLOT_LENGTH, y + l):
        slot_top = slot_bottom + RES_SLOT_LENGTH
        rect(cell, LICON, cx - RES_SLOT / 2, slot_bottom, cx + RES_SLOT / 2, slot_top)
        rect(cell, LI, x, slot_bottom - END_OVER_CONTACT, x + w, slot_top + END_OVER_CONTACT)
        pad = (cx - RES_PAD / 2, slot_bottom - END_OVER_CONTACT, cx + RES_PAD / 2, slot_top + END_OVER_CONTACT)
        cuts(cell, MCON, pad, CONTACT, MCON_PITCH, (0.04, MET1_END_OVER_MCON))
        ends.append(rect(cell, MET1, *pad))
    return {"a": ends[0], "b": ends[1], "box": grow(poly, max(RPM_OVER_POLY, (RPM_MIN_WIDTH - w) / 2) + RPM_OVER_POLY)}


def resistor_implants(cell, poly):
    side = max(RPM_OVER_POLY, (RPM_MIN_WIDTH - (poly[2] - poly[0])) / 2)
    rect(cell, RPM, poly[0] - side, poly[1] - RPM_OVER_POLY, poly[2] + side, poly[3] + RPM_OVER_POLY)
    rect(cell, PSDM, *grow(poly, PSDM_OVER_RES))
    rect(cell, NPC, *grow(poly, NPC_OVER_RES))


def resistor_chain(cell, x, y, w, l, segments):
    """Draw a long res_high_po as equal segments side by side, joined in series on met1."""
    length = snap(l / segments)
    if abs(length * segments - l) > 1e-6:
        raise ValueError(f"{l} um does not split into {segments} segments on the grid")
    pitch = w + RES_SPACE
    parts = [resistor(cell, x + i * pitch, y, w, length, implants=False) for i in range(segments)]
    resistor_implants(cell, (x, y - RES_HEAD, x + (segments - 1) * pitch + w, y + length + RES_HEAD))
    for i in range(segments - 1):
        end = "b" if i % 2 == 0 else "a"
        left, right = parts[i][end][1], parts[i + 1][end][1]
        rect(cell, MET1, left[0], left[1], right[2], left[3])
    last = "a" if segments % 2 == 0 else "b"
    return {"a": parts[0]["a"], "b": parts[-1][last], "box": bounds(*(part["box"] for part in parts))}


def mim(cell, x, y, w, l):
    """Draw a cap_mim_m3_1 of capm w by l at (x, y): met3 bottom plate, met4 top plate.

    The top plate is a spine and fingers over an eighth of the capm, because Magic counts met4
    over met3 inside the capm as wiring (84 aF/um2 on top of the device) where capm shields it.
    """
    capm = rect(cell, CAPM, x, y, x + w, y + l)[1]
    rect(cell, MET3, *grow(capm, PLATE_OVER_CAPM))
    inside = grow(capm, -TOP_INSET)
    rect(cell, MET4, inside[0], inside[1], inside[0] + FINGER, inside[3])
    fingers = math.floor((inside[3] - inside[1] - FINGER) / FINGER_PITCH + 1e-6) + 1
    bottom = snap((inside[1] + inside[3] - (fingers - 1) * FINGER_PITCH - FINGER) / 2)
    for i in range(fingers):
        finger = rect(cell, MET4, inside[0], bottom + i * FINGER_PITCH, inside[2], bottom + i * FINGER_PITCH + FINGER)[1]
        cuts(cell, VIA3, finger, VIA3_SIZE, VIA3_PITCH, VIA3_INSET - TOP_INSET)
    return capm


# unit rows

UNIT_GAP = 0.5              # diffusion islands side by side
GROUP_GAP = 2.0             # rings side by side, clear of 1.27 um between wells
HEAD = 0.33                 # contacted poly head on a gate shorter than that
TRACK = 0.32                # met2 track, past via1 by 0.085 above and below
TRACK_PITCH = 0.62
TRACK_CLEAR = 0.5
SPINE = 0.5
SPINE_PITCH = 1.1
JOINER_OFFSET = 0.5         # first joiner past a ring, clear of its met1 side
JOINER_PITCH = 0.4
JOINERS_PER_GAP = 3         # the next ring's body riser leaves room for three


def via_stack(cell, x, y, low, high):
    """Join metal levels low to high at one point with one cut each."""
    levels = [MET1, MET2, MET3, MET4]
    cut = {MET1: (VIA1, VIA1_SIZE), MET2: (VIA2, VIA2_SIZE), MET3: (VIA3, VIA3_SIZE)}
    pad = {MET1: 0.32, MET2: 0.4, MET3: 0.5, MET4: 0.5}
    for layer in levels[levels.index(low):levels.index(high) + 1]:
        rect(cell, layer, x - pad[layer] / 2, y - pad[layer] / 2, x + pad[layer] / 2, y + pad[layer] / 2)
        if layer != high:
            layer_cut, size = cut[layer]
            rect(cell, layer_cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def path(cell, layer, points, width):
    """Draw a Manhattan wire through the points, square at its ends and corners."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def via(cell, layer, x, y):
    size = {VIA1: VIA1_SIZE, VIA2: VIA2_SIZE, VIA3: VIA3_SIZE}[layer]
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def band(cell, groups, x, y, above, below, left=None, trim=()):
    """Draw groups of MOS units side by side, each group in its own tap ring, over shared met2 tracks.

    A group is (kind, body, units) or (kind, body, units, shared) and a unit is (w, l, drain, gate,
    source), each unit on its own diffusion with y its lower edge. Gates rise on met1 to the tracks
    above the rings, and a source or drain column rises or drops to the track of its net. The gates
    on a group's shared net are joined by a poly bar instead, which is contacted only at the units
    whose drain is that net, and only the first of them rises to the track. A net on both sides is joined past the last ring, or, if its tracks are trimmed, in the gap after the ring where the shorter of them ends, three to a gap. left gives where a
    track starts, by net or by (side, net), and the tracks of nets in trim end at their last
    connection. Returns the tracks by net (above and below) and the extent.
    """
    tallest = max(u[0] for g in groups for u in g[2])
    ring_top = y + tallest + GATE_CONTACT_GAP + CONTACT + POLY_OVER_CONTACT + RING_TO_GATE_BAR + TAP_WIDTH
    ring_bottom = y - TAP_GAP - TAP_WIDTH
    well = WELL_OVER_TAP if any(g[0].startswith("pfet") for g in groups) else 0
    high = {net: ring_top + well + TRACK_CLEAR + i * TRACK_PITCH for i, net in enumerate(above)}
    low = {net: ring_bottom - well - TRACK_CLEAR - TRACK - i * TRACK_PITCH for i, net in enumerate(below)}
    reached = {}
    edges = []

    def riser(cx, y0, net, up):
        """Run a met1 column from y0 to its track and drop a via1 there."""
        if up:
            track = high[net]
            rect(cell, MET1, cx - MET1_STRIP / 2, y0, cx + MET1_STRIP / 2, track + TRACK)
        else:
            track = low[net]
            rect(cell, MET1, cx - MET1_STRIP / 2, track, cx + MET1_STRIP / 2, y0)
        via(cell, VIA1, cx, track + TRACK / 2)
        reached.setdefault(("above" if up else "below", net), []).append(cx)

    ux = x + TAP_GAP + TAP_WIDTH
    right = x
    for kind, body, units, *shared in groups:
        pmos = kind.startswith("pfet")
        first = ux
        bar = []
        tied = False
        for w, l, drain, gate, source in units:
            if w < 0.42 or l < 0.15:
                raise ValueError(f"{kind} w={w} l={l} is below the kit's smallest modelled size")
            diff = rect(cell, DIFF, ux, y, ux + 2 * SOURCE_DRAIN + l, y + w)[1]
            if kind.endswith("lvt"):
                rect(cell, LVTN, *grow((ux + SOURCE_DRAIN, y, ux + SOURCE_DRAIN + l, y + w), LVTN_OVER_GATE))

            # gate and its contacted head
            gx = ux + SOURCE_DRAIN
            cx = gx + l / 2
            gate_bottom = y + w + GATE_CONTACT_GAP
            gate_top = gate_bottom + CONTACT
            rect(cell, POLY, gx, y - ENDCAP, gx + l, gate_top + POLY_OVER_CONTACT)
            local = gate in shared and drain == gate and tied
            tied = tied or (gate in shared and drain == gate)
            if gate in shared:
                bar += [gx, gx + l]
            if gate not in shared or drain == gate:
                if l < HEAD:
                    rect(cell, POLY, cx - HEAD / 2, gate_bottom - POLY_OVER_CONTACT, cx + HEAD / 2, gate_top + POLY_OVER_CONTACT)
                contact = (cx - CONTACT / 2, gate_bottom, cx + CONTACT / 2, gate_top)
                rect(cell, LICON, *contact)
                rect(cell, MCON, *contact)
                rect(cell, NPC, *grow(contact, NPC_OVER_CONTACT))
                rect(cell, LI, cx - CONTACT / 2 - END_OVER_CONTACT, gate_bottom, cx + CONTACT / 2 + END_OVER_CONTACT, gate_top)
                if not local:
                    riser(cx, gate_bottom - MET1_END_OVER_MCON, gate, True)

            # source and drain columns
            licons = math.floor((w - 2 * CONTACT_END_GAP - CONTACT) / LICON_PITCH + 1e-6) + 1
            licon_span = licons * LICON_PITCH - (LICON_PITCH - CONTACT)
            li_span = licon_span + 2 * LI_OVER_CONTACT
            mcons = math.floor((min(li_span, w - MET1_TO_GATE_BAR) - CONTACT) / MCON_PITCH + 1e-6) + 1
            mcon_span = mcons * MCON_PITCH - (MCON_PITCH - CONTACT)
            metal_span = max(mcon_span + 2 * MET1_END_OVER_MCON, MET1_MIN_LENGTH)
            for k, net in enumerate((source, drain)):
                sx = ux + k * (l + SOURCE_DRAIN) + DIFF_OVER_CONTACT
                licon_y = snap(y + (w - licon_span) / 2)
                for i in range(licons):
                    rect(cell, LICON, sx, licon_y + i * LICON_PITCH, sx + CONTACT, licon_y + i * LICON_PITCH + CONTACT)
                rect(cell, LI, sx, licon_y - LI_OVER_CONTACT, sx + CONTACT, licon_y + licon_span + LI_OVER_CONTACT)
                mcon_y = snap(y + (w - mcon_span) / 2)
                for i in range(mcons):
                    rect(cell, MCON, sx, mcon_y + i * MCON_PITCH, sx + CONTACT, mcon_y + i * MCON_PITCH + CONTACT)
                up = net in high and net not in low
                if up and l < 1.0:
                    raise ValueError(f"a {l} um gate leaves no room for {net} to rise beside its contact")
                end = snap(y + (w - metal_span) / 2) if up else snap(y + (w + metal_span) / 2)
                if local and k == 1:
                    # a further diode of the shared gate closes on its own contact, off the track
                    rect(cell, MET1, sx - MET1_OVER_MCON, end, sx + CONTACT + MET1_OVER_MCON, gate_top + MET1_END_OVER_MCON)
                    rect(cell, MET1, cx - MET1_STRIP / 2, gate_bottom - MET1_END_OVER_MCON, sx + CONTACT + MET1_OVER_MCON,
                         gate_top + MET1_END_OVER_MCON)
                    continue
                riser(sx + CONTACT / 2, end, net, up)
            ux = diff[2] + UNIT_GAP
        last = ux - UNIT_GAP
        widest = max(u[0] for u in units)
        if bar:
            bar_bottom = y + widest + GATE_CONTACT_GAP - POLY_OVER_CONTACT
            rect(cell, POLY, min(bar), bar_bottom, max(bar), bar_bottom + CONTACT + 2 * POLY_OVER_CONTACT)
        rect(cell, PSDM if pmos else NSDM, *grow((first, y, last, y + widest), IMPLANT_OVER_DIFF))

        # tap ring, body taken to its track from the left side
        inner = (first - TAP_GAP, y - TAP_GAP, last + TAP_GAP, ring_top - TAP_WIDTH)
        outer = grow(inner, TAP_WIDTH)
        ring(cell, TAP, inner, TAP_WIDTH)
        ring(cell, LI, inner, TAP_WIDTH)
        ring(cell, NSDM if pmos else PSDM, grow(inner, -IMPLANT_OVER_DIFF), TAP_WIDTH + 2 * IMPLANT_OVER_DIFF)
        for side in (inner[0] - TAP_WIDTH, inner[2]):
            cuts(cell, LICON, (side, inner[1], side + TAP_WIDTH, inner[3]), CONTACT, LICON_PITCH, (0, TAP_OVER_CONTACT))
            cuts(cell, MCON, (side, inner[1], side + TAP_WIDTH, inner[3]), CONTACT, MCON_PITCH, (0, MET1_END_OVER_MCON))
            rect(cell, MET1, side - MET1_OVER_MCON, outer[1], side + TAP_WIDTH + MET1_OVER_MCON, outer[3])
        for side in (inner[1] - TAP_WIDTH, inner[3]):
            cuts(cell, LICON, (inner[0], side, inner[2], side + TAP_WIDTH), CONTACT, LICON_PITCH, (TAP_OVER_CONTACT, 0))
        body_x = inner[0] - TAP_WIDTH / 2
        if body in high:
            riser(body_x, outer[1], body, True)
        else:
            riser(body_x, outer[3], body, False)
        if pmos:
            rect(cell, NWELL, *grow(outer, WELL_OVER_TAP))
        right = outer[2] + well
        edges.append(outer[2])
        ux = right + GROUP_GAP + well + TAP_GAP + TAP_WIDTH

    # joiners past the last ring, or in the gap after the ring where a trimmed net's shorter track ends
    joiners = {}
    for net in [net for net in above if net in low]:
        last = min(max(reached[("above", net)]), max(reached[("below", net)])) if net in trim else edges[-1]
        edge = min(e for e in edges if e >= last - 1e-6)
        taken = sum(1 for j in joiners.values() if j[1] == edge)
        if taken >= JOINERS_PER_GAP and edge != edges[-1]:
            raise ValueError(f"no room to join {net} after the ring ending at {edge:.2f}")
        joiners[net] = (edge + JOINER_OFFSET + taken * JOINER_PITCH, edge)

    # tracks, trimmed ones reaching their joiner
    left = left or {}
    tracks = {}
    for side, table in (("above", high), ("below", low)):
        for net, ty in table.items():
            start = left.get((side, net), left.get(net, x - well))
            end = right + 1.0
            if net in trim:
                end = max(reached[(side, net)]) + 0.5
                if (side, net) not in left and net not in left:
                    start = min(reached[(side, net)]) - 0.5
            if net in joiners:
                start = min(start, joiners[net][0] - 0.3)
                end = max(end, joiners[net][0] + 0.3)
            tracks[(side, net)] = rect(cell, MET2, start, ty, end, ty + TRACK)[1]
    for net, (cx, _) in joiners.items():
        rect(cell, MET1, cx - MET1_STRIP / 2, low[net], cx + MET1_STRIP / 2, high[net] + TRACK)
        for ty in (low[net], high[net]):
            via(cell, VIA1, cx, ty + TRACK / 2)
    top = max([ring_top + well] + [ty + TRACK for ty in high.values()])
    bottom = min([ring_bottom - well] + list(low.values()))
    far = max([right + 1.0] + [cx + 0.5 for cx, _ in joiners.values()])
    return {"tracks": tracks, "box": (x - well, bottom, far, top)}



# resistor arrays

JUMP_CLEAR = 0.4            # met1 pad end to the first jump track


def resistor_array(lib, name, w, l, order):
    """Equal res_high_po segments side by side, upright, joined in series into the resistors that order names.

    A resistor's segments join from left to right, entering and leaving at the bottom, on met1 where
    they are neighbours and over met2 jump tracks where they are not. Each dummy keeps both ends.
    Returns the cell and the free ends by (resistor, 0 or 1) or (dummy position, side) as points
    where a met1 line of pad width ends.
    """
    cell = lib.new_cell(name)
    pitch = w + RES_SPACE
    parts = [resistor(cell, i * pitch, 0, w, l, implants=False) for i in range(len(order))]
    resistor_implants(cell, (0, -RES_HEAD, (len(order) - 1) * pitch + w, l + RES_HEAD))

    # series joins, alternately at the top and at the bottom
    joins = {"a": [], "b": []}
    free = {}
    for net in dict.fromkeys(order):
        segments = [i for i, n in enumerate(order) if n == net]
        if net == "dummy":
            for i in segments:
                free[(i, "a")] = (i, "a")
                free[(i, "b")] = (i, "b")
            continue
        for k, (i, j) in enumerate(zip(segments, segments[1:])):
            joins["b" if k % 2 == 0 else "a"].append((i, j))
        free[(net, 0)] = (segments[0], "a")
        free[(net, 1)] = (segments[-1], "b" if len(segments) % 2 else "a")

    def centre(i):
        return i * pitch + w / 2

    def outward(side, distance):
        """Height at a distance past the pads' outer ends."""
        return -RES_HEAD - distance if side == "a" else l + RES_HEAD + distance

    # neighbours on met1 at the pads, the rest on jump tracks, overlapping jumps on separate levels
    levels = {"a": [], "b": []}
    for side, pairs in joins.items():
        for i, j in sorted(pairs, key=lambda pair: pair[1] - pair[0]):
            if j == i + 1:
                left, right = parts[i][side][1], parts[j][side][1]
                rect(cell, MET1, left[0], left[1], right[2], left[3])
                continue
            level = 0
            while any(not (j < p or q < i) for p, q, used in levels[side] if used == level):
                level += 1
            levels[side].append((i, j, level))
            y = outward(side, JUMP_CLEAR + level * TRACK_PITCH + TRACK / 2)
            for k in (i, j):
                pad = parts[k][side][1]
                rect(cell, MET1, pad[0], min(pad[1], y), pad[2], max(pad[3], y))
                rect(cell, MET1, centre(k) - 0.16, y - 0.16, centre(k) + 0.16, y + 0.16)
                via(cell, VIA1, centre(k), y)
            rect(cell, MET2, centre(i) - 0.16, y - TRACK / 2, centre(j) + 0.16, y + TRACK / 2)

    # free ends drawn past every jump track
    depth = {side: JUMP_CLEAR + (1 + max([level for _, _, level in levels[side]], default=-1)) * TRACK_PITCH
             for side in "ab"}
    ends = {}
    for key, (i, side) in free.items():
        pad = parts[i][side][1]
        y = outward(side, depth[side])
        rect(cell, MET1, pad[0], min(pad[1], y), pad[2], max(pad[3], y))
        ends[key] = (centre(i), y)
    return cell, ends


def place_turned(cell, sub, points, x, y, clockwise=False):
    """Place an upright cell turned a quarter with its lower left at (x, y)."""
    reference = gdstk.Reference(sub, (0, 0), rotation=-math.pi / 2 if clockwise else math.pi / 2)
    (bx0, by0), _ = reference.bounding_box()
    dx, dy = snap(x - bx0), snap(y - by0)
    reference.origin = (dx, dy)
    cell.add(reference)
    if clockwise:
        moved = {key: (snap(py + dx), snap(-px + dy)) for key, (px, py) in points.items()}
    else:
        moved = {key: (snap(-py + dx), snap(px + dy)) for key, (px, py) in points.items()}
    (bx0, by0), (bx1, by1) = reference.bounding_box()
    return moved, (bx0, by0, bx1, by1)



# substrate ties

TIE_LENGTH = 1.2


def substrate_tie(cell, x, y):
    """Draw a p+ tap strip along a met1 line of height y, from x to the right."""
    tap = rect(cell, TAP, x, y - TAP_WIDTH / 2, x + TIE_LENGTH, y + TAP_WIDTH / 2)[1]
    rect(cell, LI, *tap)
    rect(cell, PSDM, *grow(tap, IMPLANT_OVER_DIFF))
    cuts(cell, LICON, tap, CONTACT, LICON_PITCH, (TAP_OVER_CONTACT, 0))
    cuts(cell, MCON, tap, CONTACT, MCON_PITCH, (MET1_END_OVER_MCON, 0))


# output


def start():
    """Command line, output folder and library of a block script."""
    import argparse

    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--png")
    args = parser.parse_args()
    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    return args, folder, gdstk.Library(unit=1e-6, precision=1e-9)


def write(cell, folder):
    path = folder / f"{cell.name}.gds"
    out = gdstk.Library(unit=1e-6, precision=1e-9)
    for c in [cell] + cell.dependencies(True):
        out.add(c)
    out.write_gds(path)
    print(f"layout: wrote {path}")
    return path


def picture(gds, png, width=900):
    """Render the layout with the kit's KLayout colours; cuts are left out to keep it legible."""
    lyp = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    shown = [NWELL, DIFF, TAP, POLY, LI, MET1, MET2, MET3, MET4, CAPM, BOUNDARY]
    script = f"""
import klayout.lay as lay
view = lay.LayoutView()
view.load_layout({str(gds)!r}, 0)
view.load_layer_props({str(lyp)!r})
view.max_hier()
view.set_config("text-visible", "false")
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in {shown!r}
view.zoom_fit()
box = view.active_cellview().cell.bbox()
view.save_image({str(png)!r}, {width}, round({width} * box.height() / box.width()))
"""
    python = os.environ.get("PYTHON_EXE", sys.executable)
    subprocess.run([python, "-c", script], check=True)
