"""Draw the front-end core (spice/frontend.spice) as build/gds/frontend.gds.

Mirror row on top: 14 vertical strips of two stacked pfets (W=1.5, L=20) under
one gate band, in an n-well tap ring, with the enable clamp inside the ring.
The 5x5 pnp array below: the kit's cell by reference, a 3x3 common-centroid
core in a ring of dummies. Emitters are fed by trees rooted at the array
centre, so every branch of a group has the same length and vias.
Units are um; layer numbers are the kit's (layers_def.py).
"""
import contextlib
import os
import sys

import gdstk

L_ = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
      "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
      "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
      "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
      "m4": (71, 20)}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PNP = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

top = gdstk.Cell("frontend")


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                            layer=L_[layer][0], datatype=L_[layer][1]))


def cuts(layer, x0, y0, x1, y1, size=0.17, space=0.17):
    """As many cuts as fit in the box (which already holds the enclosure), centred."""
    nx = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
    ny = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
    ox = (x0 + x1 - nx * size - (nx - 1) * space) / 2
    oy = (y0 + y1 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * (size + space), oy + j * (size + space)
            box(layer, x, y, x + size, y + size)


# via cut size and the pad drawn around it on the layers below and above
# (pads meet the 0.085 two-side enclosures; m3/m4 pads the 0.24 um2 minimum area)
VIA = {"via1": (0.15, "m1", 0.32, "m2", 0.32), "via2": (0.2, "m2", 0.37, "m3", 0.5),
       "via3": (0.2, "m3", 0.5, "m4", 0.5)}


def via(kind, x, y):
    size, lo, plo, hi, phi = VIA[kind]
    box(kind, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    box(lo, x - plo / 2, y - plo / 2, x + plo / 2, y + plo / 2)
    box(hi, x - phi / 2, y - phi / 2, x + phi / 2, y + phi / 2)


def hwire(layer, x0, x1, y, w=0.4):
    box(layer, x0 - w / 2, y - w / 2, x1 + w / 2, y + w / 2)


def vwire(layer, x, y0, y1, w=0.4):
    box(layer, x - w / 2, y0 - w / 2, x + w / 2, y1 + w / 2)


def label(layer, text, x, y):
    top.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# ---------------------------------------------------------------- mirror row
ORDER = "DHHRHHLBHHRHHD"   # D dummy, H to VEH, R diode (IREF), L to VEL, B to VBE
W, L = 1.5, 20.0
SP = 2.45       # strip pitch: the 0.95 gap holds a 0.41 tap 0.27 from both strips
E = 0.29        # end and middle diffusion: licon 0.17 + 0.06 each side (ad = 1.5 * 0.29)
Y_MID, Y_TOP = E + L, 3 * E + 2 * L          # middle diffusion starts; diffusion ends
GATES = ((E, E + L), (2 * E + L, 2 * E + 2 * L))   # lower (drain side) and upper device
Y_VEH, Y_IREF, Y_OUT = -1.0, -1.9, -2.8      # m2 buses under the row
xs = [(k - (len(ORDER) - 1) / 2) * SP for k in range(len(ORDER))]
left, right = xs[0] - W / 2, xs[-1] + W / 2

for x in xs:
    box("diff", x - W / 2, 0, x + W / 2, Y_TOP)
    for y0 in (0, Y_TOP - E):                            # drain and source contacts
        cuts("licon", x - 0.7, y0 + 0.06, x + 0.7, y0 + E - 0.06)
    box("li", x - 0.675, 0.06, x + 0.675, E - 0.06)
    box("li", x - 0.675, Y_TOP - E + 0.06, x + 0.675, Y_TOP - 0.06)
    cuts("mcon", x - 0.265, Y_TOP - E + 0.06, x + 0.265, Y_TOP - 0.06, space=0.19)
for sx in (-1, 1):                                    # each half of the row
    box("psdm", sx * (SP / 2 - W / 2 - 0.125), -0.125, sx * (right + 0.125), Y_TOP + 0.125)

# a gate band per device level over each half's active strips, split by the middle tap;
# the dummies have their own poly
for g0, g1 in GATES:
    box("poly", left + W + 0.34, g0, -SP / 2 + W / 2 + 0.13, g1)
    box("poly", SP / 2 - W / 2 - 0.13, g0, right - W - 0.34, g1)
    box("poly", left - 0.49, g0, left + W + 0.13, g1)
    box("poly", right - W - 0.13, g0, right + 0.49, g1)

# gate contacts in the gaps beside the dummies, joined by m1 and taken to the IREF bus
x_gate = (left + W + 0.475, right - W - 0.475)
for x in x_gate:
    for g0, g1 in GATES:
        yc = (g0 + g1) / 2
        box("licon", x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
        box("npc", x - 0.185, yc - 0.185, x + 0.185, yc + 0.185)
        box("li", x - 0.165, yc - 0.165, x + 0.165, yc + 0.165)
        box("mcon", x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
    box("m1", x - 0.145, Y_IREF, x + 0.145, (GATES[1][0] + GATES[1][1]) / 2 + 0.145)
    via("via1", x, Y_IREF)

# drains: each unit's m1 drops to its own bus with one via
BUS = {"H": Y_VEH, "R": Y_IREF, "L": Y_OUT, "B": Y_OUT}
for x, kind in zip(xs, ORDER):
    if kind in BUS:
        cuts("mcon", x - 0.265, 0.06, x + 0.265, E - 0.06, space=0.19)
        box("m1", x - 0.325, BUS[kind] - 0.16, x + 0.325, E - 0.03)
        via("via1", x, BUS[kind])
hwire("m2", xs[1], xs[-2], Y_VEH)
hwire("m2", x_gate[0], x_gate[1], Y_IREF)

# n-well tap ring (VDDA); the clamp sits inside it, under the left end of the row
TW = 0.41       # tap width: licon 0.17 + 0.12 enclosure each side
ring = (left - 1.2, -5.0, right + 1.2, Y_TOP + 0.9)    # inner edges
rx0, ry0, rx1, ry1 = ring
for b in ((rx0 - TW, ry0 - TW, rx1 + TW, ry0), (rx0 - TW, ry1, rx1 + TW, ry1 + TW),
          (rx0 - TW, ry0, rx0, ry1), (rx1, ry0, rx1 + TW, ry1)):
    box("tap", *b)
    box("li", *b)
    cuts("licon", b[0] + 0.12, b[1] + 0.12, b[2] - 0.12, b[3] - 0.12, space=0.33)
    box("nsdm", b[0] - 0.125, b[1] - 0.125, b[2] + 0.125, b[3] + 0.125)
box("nwell", rx0 - TW - 0.3, ry0 - TW - 0.3, rx1 + TW + 0.3, ry1 + TW + 0.3)
# a tap column down the middle keeps the middle diffusions within 15 um of a tap (LU.3)
box("tap", -TW / 2, ry0, TW / 2, ry1)
box("li", -TW / 2, ry0, TW / 2, ry1)
cuts("licon", -0.085, ry0 + 0.12, 0.085, ry1 - 0.12, space=0.33)
box("nsdm", -TW / 2 - 0.125, ry0, TW / 2 + 0.125, ry1)

# VDDA: one m1 bar over all sources and the top of the ring
box("m1", rx0 - TW, Y_TOP - E + 0.03, rx1 + TW, ry1 + TW)
cuts("mcon", rx0 - TW + 0.12, ry1 + 0.12, rx1 + TW - 0.12, ry1 + TW - 0.12, space=0.19)
label("m1", "VDDA", 0, ry1 + TW / 2)

# dummies: drain, middle and both gates strapped outwards on li to the ring
for x, sgn in ((xs[0], -1), (xs[-1], 1)):
    edge = x + sgn * W / 2
    ring_edge = rx0 if sgn < 0 else rx1
    cuts("licon", x - 0.7, Y_MID + 0.06, x + 0.7, Y_MID + E - 0.06)
    box("li", ring_edge, 0.06, x - sgn * 0.675, E - 0.06)
    box("li", ring_edge, Y_MID + 0.06, x - sgn * 0.675, Y_MID + E - 0.06)
    for g0, g1 in GATES:
        yc = (g0 + g1) / 2
        xc = edge + sgn * 0.32       # licon 0.235 from the diffusion (licon.9)
        box("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        box("npc", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
        box("li", ring_edge, yc - 0.165, xc - sgn * 0.165, yc + 0.165)

# enable clamp xmoff (W=0.42, L=0.5): source VDDA, drain IREF under the left gate line
x0 = x_gate[0] - 0.935
yc = -4.0
box("diff", x0, yc, x0 + 1.08, yc + 0.42)
box("psdm", x0 - 0.125, yc - 0.125, x0 + 1.205, yc + 0.545)
box("poly", x0 + 0.29, yc - 0.485, x0 + 0.79, yc + 0.55)
for xl in (x0 + 0.06, x0 + 0.85):
    box("licon", xl, yc + 0.125, xl + 0.17, yc + 0.295)
box("li", rx0, yc + 0.045, x0 + 0.26, yc + 0.375)                 # source to the ring
box("li", x0 + 0.82, yc + 0.045, x0 + 1.08, yc + 0.375)           # drain
box("mcon", x0 + 0.85, yc + 0.125, x0 + 1.02, yc + 0.295)
box("m1", x0 + 0.79, yc + 0.065, x0 + 1.08, Y_IREF)
box("licon", x0 + 0.455, yc - 0.405, x0 + 0.625, yc - 0.235)       # gate, 0.235 below the diffusion
box("npc", x0 + 0.355, yc - 0.505, x0 + 0.725, yc - 0.135)
box("li", x0 + 0.375, yc - 0.435, x0 + 0.705, yc - 0.205)
box("mcon", x0 + 0.455, yc - 0.405, x0 + 0.625, yc - 0.235)
box("m1", rx0 - TW - 1.0, yc - 0.465, x0 + 0.685, yc - 0.175)
label("m1", "EN", rx0 - TW - 0.8, yc - 0.32)
label("m2", "IREF", 0, Y_IREF)

# ---------------------------------------------------------------- pnp array
P = 7.1         # cell 6.7 + 0.4: keeps the cells' p+ rings (0.27) and psdm (0.38) apart
YA = -26.3      # array centre: 3 um between the array and the mirror's n-well
CORE = ["LHL", "HBH", "LHL"]  # rows top to bottom
with open(os.devnull, "w") as null, contextlib.redirect_stderr(null):
    fd = os.dup(2)
    os.dup2(null.fileno(), 2)   # the reader reports each NODE record it skips
    try:
        kit = gdstk.read_gds(os.path.join(os.environ["PDK_ROOT"],
                                          "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"))
    finally:
        os.dup2(fd, 2)
        os.close(fd)
pnp = kit[PNP]
G = (P - 6.7) / 2
for i in range(-2, 3):
    for j in range(-2, 3):
        cx, cy = i * P, YA + j * P
        top.add(gdstk.Reference(pnp, (cx - 3.35, cy - 3.35)))
        o0, o1 = -3.35 - G, 3.35 + G                       # li reaches the neighbours
        if max(abs(i), abs(j)) == 2:                        # dummy: emitter, base, collector
            box("li", cx + o0, cy + o0, cx + o1, cy + o1)
        else:                                               # base to collector, emitter free
            for b in ((o0, o0, o1, -2.045), (o0, 2.045, o1, o1),
                      (o0, o0, -2.045, o1), (2.045, o0, o1, o1)):
                box("li", cx + b[0], cy + b[1], cx + b[2], cy + b[3])
box("m1", -2 * P - 1.525, YA - 2 * P - 0.5, 2 * P + 1.525, YA - 2 * P + 0.5)   # dummy emitters
label("m1", "VSS", 0, YA - 2 * P)

# VEH: plus on m2 from the centre to the four edge emitters, fed on m3 from the bus
hwire("m2", -P, P, YA)
vwire("m2", 0, YA - P, YA + P)
for x, y in ((-P, YA), (P, YA), (0, YA - P), (0, YA + P)):
    via("via1", x, y)
via("via2", 0, YA)
via("via2", 0, Y_VEH)
vwire("m3", 0, YA, Y_VEH)
label("m2", "VEH", xs[1], Y_VEH)

# VEL: H on m3 (sides) and m4 (middle), fed on m4 from the L unit
for sx in (-P, P):
    vwire("m3", sx, YA - P, YA + P)
    via("via3", sx, YA)
    for sy in (-P, P):
        via("via1", sx, YA + sy)
        via("via2", sx, YA + sy)
hwire("m4", -P, P, YA)
x_l = xs[ORDER.index("L")]
for kind in ("via1", "via2", "via3"):
    via(kind, x_l, Y_OUT)
hwire("m4", x_l, 0, Y_OUT)
vwire("m4", 0, YA, Y_OUT)
label("m4", "VEL", 0, (YA + Y_OUT) / 2 + 3)

# VBE: straight down on m3 to a corner of the centre emitter (the VEH plus holds its middle)
x_b = xs[ORDER.index("B")]
via("via1", x_b, Y_OUT)
via("via2", x_b, Y_OUT)
vwire("m3", x_b, YA + x_b, Y_OUT)
via("via2", x_b, YA + x_b)
via("via1", x_b, YA + x_b)
label("m3", "VBE", x_b, (YA + Y_OUT) / 2 - 3)

lib = gdstk.Library("frontend")
lib.add(top, pnp)
out = os.path.join(os.path.dirname(__file__), "..", "build", "gds", "frontend.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
lib.write_gds(out)
print(f"wrote {os.path.normpath(out)}", file=sys.stderr)
