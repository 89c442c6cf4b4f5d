import contextlib
import os
import sys

import gdstk

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
          "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
          "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
          "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
          "m4": (71, 20)}
TEXT = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PNP = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
KIT_GDS = "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"

top = gdstk.Cell("frontend")


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                            layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


def cuts(layer, x0, y0, x1, y1, size=0.17, space=0.17):
    columns = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
    rows = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
    start_x = (x0 + x1 - columns * size - (columns - 1) * space) / 2
    start_y = (y0 + y1 - rows * size - (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = start_x + column * (size + space), start_y + row * (size + space)
            box(layer, x, y, x + size, y + size)


# Pads meet the 0.085 um enclosure on two sides, and the m3 and m4 pads the 0.24 um2 area.
VIAS = {"via1": (0.15, "m1", 0.32, "m2", 0.32), "via2": (0.2, "m2", 0.37, "m3", 0.5),
        "via3": (0.2, "m3", 0.5, "m4", 0.5)}


def via(kind, x, y):
    size, lower, lower_pad, upper, upper_pad = VIAS[kind]
    box(kind, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    box(lower, x - lower_pad / 2, y - lower_pad / 2, x + lower_pad / 2, y + lower_pad / 2)
    box(upper, x - upper_pad / 2, y - upper_pad / 2, x + upper_pad / 2, y + upper_pad / 2)


def horizontal(layer, x0, x1, y, width=0.4):
    box(layer, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)


def vertical(layer, x, y0, y1, width=0.4):
    box(layer, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)


def label(layer, text, x, y):
    top.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# MIRROR ROW
ORDER = "DHHRHHLBHHRHHD"   # D dummy, H VEH, R diode, L VEL, B VBE
W, L = 1.5, 20.0
PITCH = 2.45               # the middle gap holds a 0.41 um tap 0.27 um from both strips
END = 0.29                 # licon and 0.06 um each side, so ad = 1.5 * 0.29
Y_MIDDLE, Y_TOP = END + L, 3 * END + 2 * L
GATES = ((END, END + L), (2 * END + L, 2 * END + 2 * L))   # drain side, source side
Y_VEH, Y_IREF, Y_OUT = -1.0, -1.9, -2.8                    # m2 buses
strips = [(k - (len(ORDER) - 1) / 2) * PITCH for k in range(len(ORDER))]
left, right = strips[0] - W / 2, strips[-1] + W / 2

for x in strips:
    box("diff", x - W / 2, 0, x + W / 2, Y_TOP)
    for y0 in (0, Y_TOP - END):
        cuts("licon", x - 0.7, y0 + 0.06, x + 0.7, y0 + END - 0.06)
        box("li", x - 0.675, y0 + 0.06, x + 0.675, y0 + END - 0.06)
    cuts("mcon", x - 0.265, Y_TOP - END + 0.06, x + 0.265, Y_TOP - 0.06, space=0.19)
for side in (-1, 1):
    box("psdm", side * (PITCH / 2 - W / 2 - 0.125), -0.125, side * (right + 0.125), Y_TOP + 0.125)

# gate bands, split by the middle tap
for y0, y1 in GATES:
    box("poly", left + W + 0.34, y0, -PITCH / 2 + W / 2 + 0.13, y1)
    box("poly", PITCH / 2 - W / 2 - 0.13, y0, right - W - 0.34, y1)
    box("poly", left - 0.49, y0, left + W + 0.13, y1)
    box("poly", right - W - 0.13, y0, right + 0.49, y1)

# gate contacts beside the dummies
gate_lines = (left + W + 0.475, right - W - 0.475)
for x in gate_lines:
    for y0, y1 in GATES:
        y = (y0 + y1) / 2
        box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        box("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box("m1", x - 0.145, Y_IREF, x + 0.145, sum(GATES[1]) / 2 + 0.145)
    via("via1", x, Y_IREF)

# drains to their buses, one via each
BUSES = {"H": Y_VEH, "R": Y_IREF, "L": Y_OUT, "B": Y_OUT}
for x, unit in zip(strips, ORDER):
    if unit in BUSES:
        cuts("mcon", x - 0.265, 0.06, x + 0.265, END - 0.06, space=0.19)
        box("m1", x - 0.325, BUSES[unit] - 0.16, x + 0.325, END - 0.03)
        via("via1", x, BUSES[unit])
horizontal("m2", strips[1], strips[-2], Y_VEH)
horizontal("m2", gate_lines[0], gate_lines[1], Y_IREF)

# TAP RING
TAP = 0.41
ring_left, ring_bottom, ring_right, ring_top = left - 1.2, -5.0, right + 1.2, Y_TOP + 0.9
for x0, y0, x1, y1 in ((ring_left - TAP, ring_bottom - TAP, ring_right + TAP, ring_bottom),
                       (ring_left - TAP, ring_top, ring_right + TAP, ring_top + TAP),
                       (ring_left - TAP, ring_bottom, ring_left, ring_top),
                       (ring_right, ring_bottom, ring_right + TAP, ring_top)):
    box("tap", x0, y0, x1, y1)
    box("li", x0, y0, x1, y1)
    cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, space=0.33)
    box("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
box("nwell", ring_left - TAP - 0.3, ring_bottom - TAP - 0.3, ring_right + TAP + 0.3, ring_top + TAP + 0.3)

# The middle diffusions of the centre strips are over 15 um from the ring, so a tap
# column runs down the middle (LU.3).
box("tap", -TAP / 2, ring_bottom, TAP / 2, ring_top)
box("li", -TAP / 2, ring_bottom, TAP / 2, ring_top)
cuts("licon", -0.085, ring_bottom + 0.12, 0.085, ring_top - 0.12, space=0.33)
box("nsdm", -TAP / 2 - 0.125, ring_bottom, TAP / 2 + 0.125, ring_top)

# VDDA bar over the sources
box("m1", ring_left - TAP, Y_TOP - END + 0.03, ring_right + TAP, ring_top + TAP)
cuts("mcon", ring_left - TAP + 0.12, ring_top + 0.12, ring_right + TAP - 0.12, ring_top + TAP - 0.12,
     space=0.19)
label("m1", "VDDA", 0, ring_top + TAP / 2)

# dummy straps
for x, side in ((strips[0], -1), (strips[-1], 1)):
    ring_edge = ring_left if side < 0 else ring_right
    cuts("licon", x - 0.7, Y_MIDDLE + 0.06, x + 0.7, Y_MIDDLE + END - 0.06)
    box("li", ring_edge, 0.06, x - side * 0.675, END - 0.06)
    box("li", ring_edge, Y_MIDDLE + 0.06, x - side * 0.675, Y_MIDDLE + END - 0.06)
    for y0, y1 in GATES:
        y = (y0 + y1) / 2
        x_contact = x + side * (W / 2 + 0.32)   # licon.9
        box("licon", x_contact - 0.085, y - 0.085, x_contact + 0.085, y + 0.085)
        box("npc", x_contact - 0.185, y - 0.185, x_contact + 0.185, y + 0.185)
        box("li", ring_edge, y - 0.165, x_contact - side * 0.165, y + 0.165)

# ENABLE CLAMP
clamp_x, clamp_y = gate_lines[0] - 0.935, -4.0   # drain under the left gate line
box("diff", clamp_x, clamp_y, clamp_x + 1.08, clamp_y + 0.42)
box("psdm", clamp_x - 0.125, clamp_y - 0.125, clamp_x + 1.205, clamp_y + 0.545)
box("poly", clamp_x + 0.29, clamp_y - 0.485, clamp_x + 0.79, clamp_y + 0.55)
for x in (clamp_x + 0.06, clamp_x + 0.85):
    box("licon", x, clamp_y + 0.125, x + 0.17, clamp_y + 0.295)
box("li", ring_left, clamp_y + 0.045, clamp_x + 0.26, clamp_y + 0.375)          # source
box("li", clamp_x + 0.82, clamp_y + 0.045, clamp_x + 1.08, clamp_y + 0.375)     # drain
box("mcon", clamp_x + 0.85, clamp_y + 0.125, clamp_x + 1.02, clamp_y + 0.295)
box("m1", clamp_x + 0.79, clamp_y + 0.065, clamp_x + 1.08, Y_IREF)
box("licon", clamp_x + 0.455, clamp_y - 0.405, clamp_x + 0.625, clamp_y - 0.235)  # gate
box("npc", clamp_x + 0.355, clamp_y - 0.505, clamp_x + 0.725, clamp_y - 0.135)
box("li", clamp_x + 0.375, clamp_y - 0.435, clamp_x + 0.705, clamp_y - 0.205)
box("mcon", clamp_x + 0.455, clamp_y - 0.405, clamp_x + 0.625, clamp_y - 0.235)
box("m1", ring_left - TAP - 1.0, clamp_y - 0.465, clamp_x + 0.685, clamp_y - 0.175)
label("m1", "EN", ring_left - TAP - 0.8, clamp_y - 0.32)
label("m2", "IREF", 0, Y_IREF)

# PNP ARRAY
# core rows top to bottom: L H L, H B H, L H L
CELL_PITCH = 7.1   # 0.4 um gaps keep the cells' p+ rings and psdm far enough apart
ARRAY_Y = -26.3    # 3 um below the mirror's n-well

# The reader reports every NODE record that it skips, thousands of lines.
with open(os.devnull, "w") as null, contextlib.redirect_stderr(null):
    saved = os.dup(2)
    os.dup2(null.fileno(), 2)
    try:
        pnp = gdstk.read_gds(os.path.join(os.environ["PDK_ROOT"], KIT_GDS))[PNP]
    finally:
        os.dup2(saved, 2)
        os.close(saved)

reach = 3.35 + (CELL_PITCH - 6.7) / 2   # li meets the neighbours' li
for i in range(-2, 3):
    for j in range(-2, 3):
        x, y = i * CELL_PITCH, ARRAY_Y + j * CELL_PITCH
        top.add(gdstk.Reference(pnp, (x - 3.35, y - 3.35)))
        if max(abs(i), abs(j)) == 2:   # dummy, all on li
            box("li", x - reach, y - reach, x + reach, y + reach)
        else:                          # base to collector
            for x0, y0, x1, y1 in ((-reach, -reach, reach, -2.045), (-reach, 2.045, reach, reach),
                                   (-reach, -reach, -2.045, reach), (2.045, -reach, reach, reach)):
                box("li", x + x0, y + y0, x + x1, y + y1)
bottom_row = ARRAY_Y - 2 * CELL_PITCH
box("m1", -2 * CELL_PITCH - 1.525, bottom_row - 0.5, 2 * CELL_PITCH + 1.525, bottom_row + 0.5)
label("m1", "VSS", 0, bottom_row)

# VEH plus
horizontal("m2", -CELL_PITCH, CELL_PITCH, ARRAY_Y)
vertical("m2", 0, ARRAY_Y - CELL_PITCH, ARRAY_Y + CELL_PITCH)
for x, y in ((-CELL_PITCH, 0), (CELL_PITCH, 0), (0, -CELL_PITCH), (0, CELL_PITCH)):
    via("via1", x, ARRAY_Y + y)
via("via2", 0, ARRAY_Y)
via("via2", 0, Y_VEH)
vertical("m3", 0, ARRAY_Y, Y_VEH)
label("m2", "VEH", strips[1], Y_VEH)

# VEL H
for x in (-CELL_PITCH, CELL_PITCH):
    vertical("m3", x, ARRAY_Y - CELL_PITCH, ARRAY_Y + CELL_PITCH)
    via("via3", x, ARRAY_Y)
    for y in (-CELL_PITCH, CELL_PITCH):
        via("via1", x, ARRAY_Y + y)
        via("via2", x, ARRAY_Y + y)
horizontal("m4", -CELL_PITCH, CELL_PITCH, ARRAY_Y)
unit_vel = strips[ORDER.index("L")]
for kind in ("via1", "via2", "via3"):
    via(kind, unit_vel, Y_OUT)
horizontal("m4", unit_vel, 0, Y_OUT)
vertical("m4", 0, ARRAY_Y, Y_OUT)
label("m4", "VEL", 0, (ARRAY_Y + Y_OUT) / 2 + 3)

# The VEH plus holds the middle of the centre emitter, so VBE lands near its corner.
unit_vbe = strips[ORDER.index("B")]
via("via1", unit_vbe, Y_OUT)
via("via2", unit_vbe, Y_OUT)
vertical("m3", unit_vbe, ARRAY_Y + unit_vbe, Y_OUT)
via("via2", unit_vbe, ARRAY_Y + unit_vbe)
via("via1", unit_vbe, ARRAY_Y + unit_vbe)
label("m3", "VBE", unit_vbe, (ARRAY_Y + Y_OUT) / 2 - 3)

# OUTPUT
library = gdstk.Library("frontend")
library.add(top, pnp)
out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "frontend.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
library.write_gds(out)
print(f"wrote {os.path.relpath(out)}", file=sys.stderr)
