import os
import sys

import gdstk

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
          "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
          "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
          "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
          "m4": (71, 20), "capm": (89, 44)}
TEXT = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
VIAS = {"via1": (0.15, "m1", 0.32, "m2", 0.32), "via2": (0.2, "m2", 0.37, "m3", 0.5),
        "via3": (0.2, "m3", 0.5, "m4", 0.5)}
GROUPS = {"DV5": 16, "DV4": 8, "DV3": 8, "DV2": 4, "DV1": 2, "DV0": 1, "VB1": 2, "VB0": 1}


def snap(value):
    return round(value * 200) / 200


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


def via(cell, kind, x, y):
    size, lower, lower_pad, upper, upper_pad = VIAS[kind]
    box(cell, kind, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    box(cell, lower, x - lower_pad / 2, y - lower_pad / 2, x + lower_pad / 2, y + lower_pad / 2)
    box(cell, upper, x - upper_pad / 2, y - upper_pad / 2, x + upper_pad / 2, y + upper_pad / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# SWITCH CELL
# Each transistor is drawn on its own, and each terminal climbs on met1 to its net's met2 track in
# the channel above the row, so the wiring follows the netlist line by line.
SIDE = 0.5                 # diffusion beyond the gate on each side
DEVICE_GAP = 0.6
Y_DIFF = 0.9
TRACK_PITCH = 0.46
TRACK_WIDTH = 0.26
STUB = 0.26

# name, type, w, l, drain, gate, source; pfet bodies on VDDA, nfet bodies on VSS
SWITCH = [
    ("s1na", "n", 0.42, 0.5, "FIRST", "P1N", "FIRST_STACK"),
    ("s1nb", "n", 0.42, 0.5, "FIRST_STACK", "BIT", "VSS"),
    ("s1in", "n", 0.42, 0.5, "FIRSTB", "FIRST", "VSS"),
    ("t1n", "n", 0.42, 0.15, "BOT", "FIRST", "NODE1"),
    ("t2n", "n", 0.42, 0.15, "BOT", "SECOND", "NODE2"),
    ("s2in", "n", 0.42, 0.5, "SECOND", "SECONDB", "VSS"),
    ("s2nb", "n", 0.42, 0.5, "SECONDB_STACK", "BIT", "VSS"),
    ("s2na", "n", 0.42, 0.5, "SECONDB", "P2", "SECONDB_STACK"),
    ("s1pa", "p", 0.84, 0.5, "FIRST", "P1N", "VDDA"),
    ("s1pb", "p", 0.84, 0.5, "FIRST", "BIT", "VDDA"),
    ("s1ip", "p", 0.84, 0.5, "FIRSTB", "FIRST", "VDDA"),
    ("t1p", "p", 0.42, 0.15, "BOT", "FIRSTB", "NODE1"),
    ("t2p", "p", 0.42, 0.15, "BOT", "SECONDB", "NODE2"),
    ("s2ip", "p", 0.84, 0.5, "SECOND", "SECONDB", "VDDA"),
    ("s2pb", "p", 0.84, 0.5, "SECONDB", "BIT", "VDDA"),
    ("s2pa", "p", 0.84, 0.5, "SECONDB", "P2", "VDDA"),
]
SWITCH_LEFT = ["BIT", "P2", "P1N", "VDDA", "VSS"]
SWITCH_RIGHT = ["NODE1", "NODE2", "BOT"]
COMPLEMENT = [("invn", "n", 0.42, 0.5, "P1N", "P1", "VSS"), ("invp", "p", 0.84, 0.5, "P1N", "P1", "VDDA")]
COMPLEMENT_LEFT = ["P1", "P1N", "VDDA", "VSS"]


def contact_stack(cell, x, y, poly=False):
    box(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    if poly:
        box(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def tap_strip(cell, kind, x0, x1):
    box(cell, "tap", x0, 0, x1, 0.41)
    box(cell, "nsdm" if kind == "n" else "psdm", x0 - 0.125, -0.125, x1 + 0.125, 0.535)
    box(cell, "li", x0, 0.04, x1, 0.37)
    box(cell, "m1", x0, 0.06, x1, 0.35)
    count = int((x1 - x0 - 0.24) / 0.4)
    start = (x0 + x1) / 2 - (count - 1) * 0.2
    for k in range(count):
        x = start + k * 0.4
        box(cell, "licon", x - 0.085, 0.12, x + 0.085, 0.29)
        box(cell, "mcon", x - 0.085, 0.12, x + 0.085, 0.29)


def device_row(name, devices, left_nets, right_nets):
    """One row of transistors with its routing channel; returns the cell and each net's track."""
    cell = gdstk.Cell(name)
    terminals = []           # (net, x, y)
    x = 1.2
    spans = {}
    for index, (_, kind, width, length, drain, gate, source) in enumerate(devices):
        if index and kind != devices[index - 1][1]:
            x += 1.0
        x0, x1 = x, x + 2 * SIDE + length
        spans.setdefault(kind, [x0, x1])[1] = x1
        box(cell, "diff", x0, Y_DIFF, x1, Y_DIFF + width)
        gate_x, pad_y = x0 + SIDE + length / 2, Y_DIFF + width + 0.4
        box(cell, "poly", x0 + SIDE, Y_DIFF - 0.13, x0 + SIDE + length, pad_y)
        box(cell, "poly", gate_x - 0.165, pad_y - 0.135, gate_x + 0.165, pad_y + 0.135)
        contact_stack(cell, gate_x, pad_y, poly=True)
        terminals.append((gate, gate_x, pad_y))
        for net, contact_x in ((source, x0 + 0.145), (drain, x1 - 0.145)):
            contact_stack(cell, contact_x, Y_DIFF + width / 2)
            terminals.append((net, contact_x, Y_DIFF + width / 2))
        x = x1 + DEVICE_GAP
    right = x + 0.6

    # implants, taps and wells
    for kind, (low, high) in spans.items():
        box(cell, "nsdm" if kind == "n" else "psdm", low - 0.125, Y_DIFF - 0.125, high + 0.125, Y_DIFF + 0.84 + 0.125)
    n_left, n_right = spans["n"]
    tap_strip(cell, "p", 0.3, n_right + 0.2)
    terminals.append(("VSS", 0.55, 0.2))
    if "p" in spans:
        p_left, p_right = spans["p"]
        tap_strip(cell, "n", p_left - 0.1, right - 0.3)
        terminals.append(("VDDA", right - 0.55, 0.2))
        box(cell, "nwell", p_left - 0.4, -0.3, right, Y_DIFF + 0.84 + 0.3)

    # channel
    nets = sorted({net for net, _, _ in terminals}, key=lambda net: (net not in left_nets, net))
    base = Y_DIFF + 0.84 + 0.4 + 0.6
    tracks = {net: base + k * TRACK_PITCH for k, net in enumerate(nets)}
    reach = {}
    for net, stub_x, stub_y in terminals:
        track_y = tracks[net]
        box(cell, "m1", stub_x - STUB / 2, stub_y - 0.145, stub_x + STUB / 2, track_y + 0.16)
        box(cell, "via1", stub_x - 0.075, track_y - 0.075, stub_x + 0.075, track_y + 0.075)
        box(cell, "m2", stub_x - 0.16, track_y - 0.13, stub_x + 0.16, track_y + 0.13)
        low, high = reach.get(net, (stub_x, stub_x))
        reach[net] = (min(low, stub_x), max(high, stub_x))
    for net, (low, high) in reach.items():
        if net in left_nets:
            low = 0.0
        if net in right_nets:
            high = right
        box(cell, "m2", low - 0.16, tracks[net] - TRACK_WIDTH / 2, high + 0.16, tracks[net] + TRACK_WIDTH / 2)
    height = base + len(nets) * TRACK_PITCH
    return cell, tracks, right, height


switch, switch_tracks, SWITCH_WIDTH, SWITCH_HEIGHT = device_row("switch", SWITCH, SWITCH_LEFT, SWITCH_RIGHT)
complement, complement_tracks, COMPLEMENT_WIDTH, COMPLEMENT_HEIGHT = device_row(
    "complement", COMPLEMENT, COMPLEMENT_LEFT, [])

# CAPACITOR ARRAY
# The core is 7 by 6 units in a ring of dummies. Every even group takes pairs of units mirrored
# through the core's centre, and DV0 and VB0 share the pair next to it.
CORE_COLUMNS, CORE_ROWS = 7, 6
CAPM = 3.5
PLATE = 0.14               # met3 beyond capm
COLUMN_GAP = 1.7           # met3 of another plate stays 1.34 um from capm
CAPM_TO_METAL3 = 1.4
TAB = 0.5
CHANNEL_PITCH = 0.6
TOP_INSET = 0.195          # met4 plate inside capm, as the kit's cell draws it
STRAP = 1.0                # met4 strap across the column gaps
STUB_REACH = 0.3           # met4 stub beyond capm on both sides of every unit and dummy

centre = ((CORE_COLUMNS - 1) / 2, (CORE_ROWS - 1) / 2)
places = [(i, j) for j in range(CORE_ROWS) for i in range(CORE_COLUMNS)]
pairs = []
for i, j in places:
    mirror = (CORE_COLUMNS - 1 - i, CORE_ROWS - 1 - j)
    if (i, j) < mirror:
        pairs.append(((i, j), mirror))
pairs.sort(key=lambda pair: ((pair[0][0] - centre[0]) ** 2 + (pair[0][1] - centre[1]) ** 2, pair))

owner = {}
owner[pairs[0][0]], owner[pairs[0][1]] = "DV0", "VB0"
left = {name: count // 2 for name, count in GROUPS.items() if count >= 2}
for pair in pairs[1:]:
    name = max(left, key=lambda group: (left[group] / (GROUPS[group] // 2), -GROUPS[group]))
    owner[pair[0]] = owner[pair[1]] = name
    left[name] -= 1
    if not left[name]:
        del left[name]

row_groups = [sorted({owner[(i, j)] for i in range(CORE_COLUMNS)}, key=list(GROUPS).index)
              for j in range(CORE_ROWS)]
tracks_per_row = max(len(groups) for groups in row_groups)
CHANNEL = PLATE + 0.45 + (tracks_per_row - 1) * CHANNEL_PITCH + 0.25 + CAPM_TO_METAL3

# unit centres, dummies included (ring index -1 and CORE)
column_pitch = CAPM + COLUMN_GAP
row_bottoms = [0.0]
for j in range(CORE_ROWS + 1):
    row_bottoms.append(row_bottoms[-1] + CAPM + (CHANNEL if j < CORE_ROWS else COLUMN_GAP))
ARRAY_X = 0.0


def unit_centre(i, j):
    return ARRAY_X + (i + 1) * column_pitch + CAPM / 2, row_bottoms[j + 1] + CAPM / 2


def track_y(j, group):
    bottom = row_bottoms[j + 1] - PLATE - 0.45
    return bottom - row_groups[j].index(group) * CHANNEL_PITCH


def draw_unit(cell, x, y):
    half = CAPM / 2
    box(cell, "capm", x - half, y - half, x + half, y + half)
    box(cell, "m3", x - half - PLATE, y - half - PLATE, x + half + PLATE, y + half + PLATE)
    box(cell, "m4", x - half + TOP_INSET, y - half + TOP_INSET, x + half - TOP_INSET, y + half - TOP_INSET)
    for side in (-1, 1):
        box(cell, "m4", x + side * (half - TOP_INSET), y - STRAP / 2, x + side * (half + STUB_REACH), y + STRAP / 2)
    for dx in (-0.4, 0.0, 0.4):
        for dy in (-0.4, 0.0, 0.4):
            box(cell, "via3", x + dx - 0.1, y + dy - 0.1, x + dx + 0.1, y + dy + 0.1)


print("map, top row first:")
for j in range(CORE_ROWS - 1, -1, -1):
    print("  " + " ".join(f"{owner[(i, j)]:>3}" for i in range(CORE_COLUMNS)))
print("centroid offsets from the core's centre (um):")
core = [unit_centre(i, j) for i, j in places]
middle = (sum(u[0] for u in core) / len(core), sum(u[1] for u in core) / len(core))
for name in GROUPS:
    units = [unit_centre(i, j) for (i, j), group in owner.items() if group == name]
    dx = sum(u[0] for u in units) / len(units) - middle[0]
    dy = sum(u[1] for u in units) / len(units) - middle[1]
    print(f"  {name}: {len(units):2d} units, dx {dx + 0.0:+.2f}, dy {dy + 0.0:+.2f}")

top = gdstk.Cell("sampler")
half = CAPM / 2
ring_left = unit_centre(-1, 0)[0] - half - CAPM_TO_METAL3 - 0.1
ring_right = unit_centre(CORE_COLUMNS, 0)[0] + half + CAPM_TO_METAL3 + 0.1
ring_bottom = unit_centre(0, -1)[1] - half - CAPM_TO_METAL3 - 0.1
ring_top = unit_centre(0, CORE_ROWS)[1] + half + CAPM_TO_METAL3 + 0.1
RING = 1.0
RING_RIGHT = 4.0           # wide on the right, under TOP's trunk

# units and dummies
for j in range(-1, CORE_ROWS + 1):
    for i in range(-1, CORE_COLUMNS + 1):
        x, y = unit_centre(i, j)
        draw_unit(top, x, y)
        dummy = not (0 <= i < CORE_COLUMNS and 0 <= j < CORE_ROWS)
        if dummy:
            # plate to the ring, and the top plate onto it through via3
            if i in (-1, CORE_COLUMNS):
                side = -1 if i < 0 else 1
                edge = ring_left if side < 0 else ring_right
                box(top, "m3", x + side * half, y - TAB / 2, edge + side * 0.5, y + TAB / 2)
                box(top, "m4", x + side * half, y - STRAP / 2, edge + side * 0.5, y + STRAP / 2)
                via(top, "via3", edge + side * 0.5, y)
            else:
                side = -1 if j < 0 else 1
                edge = ring_bottom if side < 0 else ring_top
                box(top, "m3", x - TAB / 2, y + side * half, x + TAB / 2, edge + side * 0.5)

# met4 bridges: dummy rows whole, unit rows between units
for j in range(-1, CORE_ROWS + 1):
    for i in range(-1, CORE_COLUMNS):
        both_dummy = j in (-1, CORE_ROWS)
        both_units = 0 <= j < CORE_ROWS and 0 <= i < CORE_COLUMNS - 1
        if both_dummy or both_units:
            x, y = unit_centre(i, j)
            box(top, "m4", x + half, y - STRAP / 2, x + half + COLUMN_GAP, y + STRAP / 2)

# VSS ring on met3
for x0, y0, x1, y1 in ((ring_left - RING, ring_bottom - RING, ring_right + RING_RIGHT, ring_bottom),
                       (ring_left - RING, ring_top, ring_right + RING_RIGHT, ring_top + RING),
                       (ring_left - RING, ring_bottom, ring_left, ring_top),
                       (ring_right, ring_bottom, ring_right + RING_RIGHT, ring_top)):
    box(top, "m3", x0, y0, x1, y1)

# BOTTOM PLATES
# Each unit drops a met3 tab from its plate's left part to its group's met2 track in the channel
# below its row. Tracks run left, under the ring, to the group's met3 collector.
COLLECTOR_PITCH = 1.1
collector_x = {name: ring_left - RING - 1.2 - k * COLLECTOR_PITCH for k, name in enumerate(reversed(GROUPS))}
collector_span = {}
for j in range(CORE_ROWS):
    for group in row_groups[j]:
        y_track = track_y(j, group)
        last = max(unit_centre(i, j)[0] for i in range(CORE_COLUMNS) if owner[(i, j)] == group)
        box(top, "m2", collector_x[group] - 0.2, y_track - 0.15, last - half + 0.45 + 0.185, y_track + 0.15)
        via(top, "via2", collector_x[group], y_track)
        low, high = collector_span.get(group, (y_track, y_track))
        collector_span[group] = (min(low, y_track), max(high, y_track))
    for i in range(CORE_COLUMNS):
        x, y = unit_centre(i, j)
        tab_x = x - half + 0.45
        y_track = track_y(j, owner[(i, j)])
        box(top, "m3", tab_x - TAB / 2, y_track, tab_x + TAB / 2, y - half)
        via(top, "via2", tab_x, y_track)

# TOP
# Each row's strap meets a met4 finger in the gap after its last unit, which runs down into the
# channel below the row and out over the wide ring to the trunk.
trunk_x = ring_right + RING_RIGHT / 2 + 0.3
finger_gap_x = unit_centre(CORE_COLUMNS - 1, 0)[0] + half + COLUMN_GAP / 2
for j in range(CORE_ROWS):
    x, y = unit_centre(CORE_COLUMNS - 1, j)
    finger_y = row_bottoms[j + 1] - PLATE - 0.45 - (tracks_per_row - 1) * CHANNEL_PITCH / 2
    box(top, "m4", x + half, y - STRAP / 2, finger_gap_x + 0.25, y + STRAP / 2)
    box(top, "m4", finger_gap_x - 0.25, finger_y - 0.25, finger_gap_x + 0.25, y)
    box(top, "m4", finger_gap_x - 0.25, finger_y - 0.25, trunk_x + 0.5, finger_y + 0.25)
first_finger = row_bottoms[1] - PLATE - 0.45 - (tracks_per_row - 1) * CHANNEL_PITCH / 2
last_finger = row_bottoms[CORE_ROWS] - PLATE - 0.45 - (tracks_per_row - 1) * CHANNEL_PITCH / 2
box(top, "m4", trunk_x - 0.5, first_finger - 0.25, trunk_x + 0.5, last_finger + 0.25)

# The trunk leaves on the right between two VSS met4 guards over a VSS met3 floor.
exit_y = (first_finger + last_finger) / 2
exit_x = ring_right + RING_RIGHT + 3.0
box(top, "m4", trunk_x, exit_y - 0.5, exit_x, exit_y + 0.5)
box(top, "m3", ring_right + RING_RIGHT, exit_y - 2.0, exit_x, exit_y + 2.0)
for side in (-1, 1):
    guard_y = exit_y + side * 1.3
    box(top, "m4", trunk_x + 0.9, guard_y - 0.25, exit_x, guard_y + 0.25)
    via(top, "via3", trunk_x + 1.2, guard_y)
    via(top, "via3", exit_x - 0.4, guard_y)
label(top, "m4", "TOP", exit_x - 0.5, exit_y)

# SWITCH CELLS
# One cell a group in a column left of the collectors, the P1 complement below them. Phases, bits
# and supplies enter from the left, the front end's nodes from the right.
SPINE_PITCH = 1.1
right_spines = ["VSS", "VBE", "VEL", "VEH"]
cell_right = min(collector_x.values()) - 1.5 - len(right_spines) * SPINE_PITCH
right_spine_x = {net: cell_right + 1.0 + k * SPINE_PITCH for k, net in enumerate(right_spines)}
cell_left = cell_right - SWITCH_WIDTH
left_spines = ["VSS", "VDDA", "P1N", "P2"]
left_spine_x = {net: cell_left - 0.8 - k * SPINE_PITCH for k, net in enumerate(left_spines)}
left_edge = left_spine_x["P2"] - 1.2

cell_pitch = SWITCH_HEIGHT + 0.8
stack = COMPLEMENT_HEIGHT + 0.8 + len(GROUPS) * cell_pitch
stack_bottom = (ring_bottom + ring_top) / 2 - stack / 2
channel_tracks = [track_y(j, group) for j in range(CORE_ROWS) for group in row_groups[j]]
spine_low, spine_high = {}, {}


def reach(spines, net, y):
    spine_low[net, spines] = min(spine_low.get((net, spines), y), y)
    spine_high[net, spines] = max(spine_high.get((net, spines), y), y)


top.add(gdstk.Reference(complement, (cell_left, stack_bottom)))
for net, y in complement_tracks.items():
    y += stack_bottom
    if net == "P1":
        box(top, "m2", left_edge, y - TRACK_WIDTH / 2, cell_left, y + TRACK_WIDTH / 2)
        label(top, "m2", "P1", left_edge + 0.2, y)
    else:
        box(top, "m2", left_spine_x[net] - 0.2, y - TRACK_WIDTH / 2, cell_left, y + TRACK_WIDTH / 2)
        via(top, "via2", left_spine_x[net], y)
        reach("left", net, y)

for k, group in enumerate(reversed(GROUPS)):
    origin_y = stack_bottom + COMPLEMENT_HEIGHT + 0.8 + k * cell_pitch
    top.add(gdstk.Reference(switch, (cell_left, origin_y)))
    nodes = {"NODE1": "VSS", "NODE2": "VBE"} if group.startswith("VB") else {"NODE1": "VEH", "NODE2": "VEL"}
    for net, y in switch_tracks.items():
        y += origin_y
        if net == "BIT":
            box(top, "m2", left_edge, y - TRACK_WIDTH / 2, cell_left, y + TRACK_WIDTH / 2)
            label(top, "m2", group, left_edge + 0.2, y)
        elif net in left_spines:
            box(top, "m2", left_spine_x[net] - 0.2, y - TRACK_WIDTH / 2, cell_left, y + TRACK_WIDTH / 2)
            via(top, "via2", left_spine_x[net], y)
            reach("left", net, y)
        elif net in nodes:
            spine = right_spine_x[nodes[net]]
            box(top, "m2", cell_right, y - TRACK_WIDTH / 2, spine + 0.2, y + TRACK_WIDTH / 2)
            via(top, "via2", spine, y)
            reach("right", nodes[net], y)
        elif net == "BOT":
            # down to met1 at the cell's edge, across at a height clear of the channels' tracks
            clear = [origin_y + 0.5 + 0.1 * step for step in range(int((SWITCH_HEIGHT - 1) * 10))]
            y_bot = max(clear, key=lambda c: min(abs(c - t) for t in channel_tracks))
            edge_x = cell_right + 0.3
            box(top, "m2", cell_right, y - TRACK_WIDTH / 2, edge_x + 0.16, y + TRACK_WIDTH / 2)
            box(top, "via1", edge_x - 0.075, y - 0.075, edge_x + 0.075, y + 0.075)
            box(top, "m1", edge_x - 0.16, min(y, y_bot) - 0.16, edge_x + 0.16, max(y, y_bot) + 0.16)
            box(top, "m1", edge_x - 0.16, y_bot - 0.16, collector_x[group] + 0.16, y_bot + 0.16)
            via(top, "via1", collector_x[group], y_bot)
            via(top, "via2", collector_x[group], y_bot)
            low, high = collector_span[group]
            collector_span[group] = (min(low, y_bot), max(high, y_bot))

for name, x in collector_x.items():
    low, high = collector_span[name]
    box(top, "m3", x - 0.25, low - 0.25, x + 0.25, high + 0.25)

for (net, side), low in spine_low.items():
    x = (left_spine_x if side == "left" else right_spine_x)[net]
    box(top, "m3", x - 0.25, low - 0.25, x + 0.25, spine_high[net, side] + 0.25)

# VSS bus under the stack: both VSS spines and the ring
bus_y = stack_bottom - 1.0
box(top, "m2", left_spine_x["VSS"] - 0.25, bus_y - 0.25, ring_left - RING / 2 + 0.25, bus_y + 0.25)
for x in (left_spine_x["VSS"], right_spine_x["VSS"], ring_left - RING / 2):
    via(top, "via2", x, bus_y)
for x, side in ((left_spine_x["VSS"], "left"), (right_spine_x["VSS"], "right")):
    box(top, "m3", x - 0.25, bus_y - 0.25, x + 0.25, spine_low["VSS", side])
box(top, "m3", ring_left - RING, bus_y - 0.25, ring_left, ring_bottom)

for net in ("VDDA", "P2"):
    label(top, "m3", net, left_spine_x[net], spine_high[net, "left"])
for net in ("VEH", "VEL", "VBE"):
    label(top, "m3", net, right_spine_x[net], spine_high[net, "right"])
label(top, "m2", "VSS", left_spine_x["VSS"] + 1.0, bus_y)

# OUTPUT
(x0, y0), (x1, y1) = top.bounding_box()
print(f"size {x1 - x0:.1f} x {y1 - y0:.1f} um")
library = gdstk.Library("sampler")
library.add(top, switch, complement)
out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "sampler.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
library.write_gds(out)
print(f"wrote {os.path.relpath(out)}", file=sys.stderr)
