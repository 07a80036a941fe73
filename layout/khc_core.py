# khc_core layout
import os
import pya

OUT = globals().get("out", "build/layout/khc_sense.gds")

# ---------------------------------------------------------------- sizes
SENSE_FINGER = (4.65, 0.6)     # W, L of one finger of M3 and M4
SENSE_UNITS = 200              # M4 in two-finger units; M3 is one more unit
PASS_FINGER = (5.0, 0.13)      # M5
PASS_ROWS = (4, 90)            # M5: 4 rows of 90 fingers = 360

UNIT_PITCH = 3.4               # lets M3's TopMetal1 islands clear the neighbours' stripes

ly = pya.Layout()
ly.dbu = 0.001
sense = ly.create_cell("khc_sense")
DRAW = [sense]                 # the cell that rect() draws into

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "tv2": (133, 0), "tm2": (134, 0), "extblock": (111, 0),
}
LAYER = {k: ly.layer(*v) for k, v in LAYERS.items()}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
PIN_DATATYPE = {m: LAYERS[m][0] for m in METALS}

# via: (layer, size, space, enclosure below, enclosure above)
VIAS = {
    1: ("v1", 0.19, 0.22, 0.05, 0.05),
    2: ("v2", 0.19, 0.22, 0.05, 0.05),
    3: ("v3", 0.19, 0.22, 0.05, 0.05),
    4: ("v4", 0.19, 0.22, 0.05, 0.05),
    5: ("tv1", 0.42, 0.42, 0.10, 0.42),
    6: ("tv2", 0.90, 1.06, 0.50, 0.50),
}


def um(v):
    return int(round(v * 1000))


def rect(layer, x1, y1, x2, y2, cell=None):
    (cell or DRAW[0]).shapes(LAYER[layer]).insert(
        pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def via_array(level, x1, y1, x2, y2, enclosure=None, cell=None):
    name, size, space, below, above = VIAS[level]
    enc = max(below, above) if enclosure is None else enclosure
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * enc + space) / pitch + 1e-6))
    ny = max(1, int((y2 - y1 - 2 * enc + space) / pitch + 1e-6))
    x0 = (x1 + x2) / 2 - (nx * pitch - space) / 2
    y0 = (y1 + y2) / 2 - (ny * pitch - space) / 2
    for i in range(nx):
        for j in range(ny):
            rect(name, x0 + i * pitch, y0 + j * pitch,
                 x0 + i * pitch + size, y0 + j * pitch + size, cell)
    return nx * ny


def stack(x1, y1, x2, y2, low, high, cell=None, enclosure=None):
    """Metal on every level from low to high over one rectangle, with vias between."""
    for level in range(low, high + 1):
        rect(METALS[level - 1], x1, y1, x2, y2, cell)
    for level in range(low, high):
        via_array(level, x1, y1, x2, y2, enclosure, cell)


def pin(metal, name, x1, y1, x2, y2, cell=None):
    """Metal with a pin shape and its label."""
    cell = cell or DRAW[0]
    rect(metal, x1, y1, x2, y2, cell)
    layer = PIN_DATATYPE[metal]
    cell.shapes(ly.layer(layer, 2)).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))
    cell.shapes(ly.layer(layer, 25)).insert(
        pya.Text(name, pya.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))


PCELLS = {}


def pcell(kind, **params):
    """One PCell variant of SG13_dev, built once."""
    key = (kind, tuple(sorted(params.items())))
    if key not in PCELLS:
        text = {k: (v if k == "ng" else "%gu" % v) for k, v in params.items()}
        cell = ly.create_cell(kind, "SG13_dev", text)
        if cell is None:
            raise RuntimeError("no PCell %s %s" % (kind, text))
        PCELLS[key] = cell
    return PCELLS[key]


def place(cell, x, y, mirror=False, into=None):
    trans = pya.Trans(pya.Trans.M0 if mirror else pya.Trans.R0, um(x), um(y))
    (into or DRAW[0]).insert(pya.CellInstArray(cell.cell_index(), trans))



# ---------------------------------------------------------------- sense unit
# One unit is a two-finger nmos (S D S) on its own diffusion. Every M3 and M4
# unit carries the same tower from Metal1 to TopMetal1 on its drain and on its
# source, so the metal in series with each unit is identical and drops out of
# the ratio; only metal shared between units counts.
FINGER_W, FINGER_L = SENSE_FINGER
CONT_PITCH = 0.16 + 0.11 + FINGER_L + 0.11
UNIT_ACTIV_W = 2 * CONT_PITCH + 0.16 + 0.14
X_S1, X_D, X_S2 = 0.07, 0.07 + CONT_PITCH, 0.07 + 2 * CONT_PITCH
TOWER_X = (0.2, UNIT_ACTIV_W - 0.2)
UNIT_XC = UNIT_ACTIV_W / 2
D_TOWER_Y = (FINGER_W + 0.85, FINGER_W + 2.35)
S_TOWER_Y = (-2.2, -0.7)
GATE_Y = FINGER_W + 0.30       # gate contact, bottom edge


def sense_unit(name, active=True):
    """Drains up, sources down, gate bar above the diffusion."""
    cell = ly.create_cell(name)
    place(pcell("nmos", w=2 * FINGER_W, l=FINGER_L, ng=2), 0, 0, into=cell)

    # gate bar and its contact
    rect("gatpoly", 0.34, FINGER_W + 0.18, 0.34 + CONT_PITCH + FINGER_L, FINGER_W + 0.58, cell)
    rect("cont", 0.45, GATE_Y, 0.61, GATE_Y + 0.16, cell)
    rect("m1", 0.40, GATE_Y - 0.05, 0.66, GATE_Y + 0.35, cell)

    # drain column up to its tower, source columns down to theirs
    rect("m1", X_D, FINGER_W, X_D + 0.16, D_TOWER_Y[0], cell)
    rect("m1", X_S1, S_TOWER_Y[1], X_S1 + 0.16, 0, cell)
    rect("m1", X_S2, S_TOWER_Y[1], X_S2 + 0.16, 0, cell)
    rect("m1", 0.07, D_TOWER_Y[0], UNIT_ACTIV_W - 0.07, D_TOWER_Y[1], cell)
    rect("m1", 0.07, S_TOWER_Y[0], UNIT_ACTIV_W - 0.07, S_TOWER_Y[1], cell)
    if active:
        rect("v1", 0.435, GATE_Y, 0.625, GATE_Y + 0.19, cell)
        for y0, y1 in (D_TOWER_Y, S_TOWER_Y):
            stack(TOWER_X[0], y0, TOWER_X[1], y1, 1, 5, cell)
            # one column of two TopVia1, so that an island of M3 fits the pitch
            rect("tv1", UNIT_XC - 0.21, y0 + 0.1, UNIT_XC + 0.21, y0 + 0.52, cell)
            rect("tv1", UNIT_XC - 0.21, y1 - 0.52, UNIT_XC + 0.21, y1 - 0.1, cell)
    else:
        # dummy: drain, gate and sources joined on Metal1
        rect("m1", X_D, S_TOWER_Y[1], X_D + 0.16, 0, cell)
        rect("m1", 0.40, GATE_Y - 0.05, X_D + 0.16, GATE_Y + 0.21, cell)
    return cell


UNIT = sense_unit("khc_sense_unit")
DUMMY = sense_unit("khc_sense_dummy", active=False)
TAP = pcell("ptap1", w=1.0, l=FINGER_W)
TAP_X = (UNIT_ACTIV_W - 1.0) / 2          # tap offset inside its slot

# ---------------------------------------------------------------- sense array
# Seven rows of units; even rows are mirrored, so rows share drain bands
# (below 0, 1/2, 3/4, 5/6) and source bands (0/1, 2/3, 4/5, above 6). Slots
# are symmetric about slot 18, where M3 sits in row 3: the 200 units of M4
# have their centroid on M3. Slots 9, 27 and 18 (outside row 3) and the row
# ends are substrate taps, so that every unit is within 20 um of one.
SLOTS, CENTRE, ROWS = 37, 18, 7
M3_ROW = ROWS // 2


def row_kinds(row):
    kinds = [None] * SLOTS
    first, last = (1, 35) if row in (0, ROWS - 1) else (2, 34)
    kinds[first - 1] = kinds[last + 1] = "tap"
    kinds[first] = kinds[last] = "dummy"
    for s in range(first + 1, last):
        kinds[s] = "m4"
    kinds[9] = kinds[27] = "tap"
    kinds[CENTRE] = "m3" if row == M3_ROW else "tap"
    return kinds


KINDS = [row_kinds(r) for r in range(ROWS)]
assert sum(k.count("m4") for k in KINDS) == SENSE_UNITS
ROW_Y = [0.0]
for r in range(1, ROWS):
    ROW_Y.append(ROW_Y[-1] + (5.4 if r % 2 else 15.0))


def sx(s):
    return s * UNIT_PITCH


def sy(r, local):
    """Array y of a unit-local y in row r (even rows are mirrored)."""
    return ROW_Y[r] - local if r % 2 == 0 else ROW_Y[r] + local


def yspan(r, a, b):
    return min(sy(r, a), sy(r, b)), max(sy(r, a), sy(r, b))


for r in range(ROWS):
    for s, kind in enumerate(KINDS[r]):
        if kind in ("m4", "m3"):
            place(UNIT, sx(s), ROW_Y[r], r % 2 == 0)
        elif kind == "dummy":
            place(DUMMY, sx(s), ROW_Y[r], r % 2 == 0)
        elif kind == "tap":
            place(TAP, sx(s) + TAP_X, min(sy(r, 0), sy(r, FINGER_W)))

    # gate rail (VDD) on Metal2 over the gate contacts
    y1, y2 = yspan(r, GATE_Y - 0.07, GATE_Y + 0.27)
    rect("m2", sx(0) - 3.0, y1, sx(SLOTS) + 3.0, y2)

    # dummies: source strap over to the tap beside them
    for s, kind in enumerate(KINDS[r]):
        if kind != "dummy":
            continue
        side = -1 if KINDS[r][s - 1] == "tap" else 1
        tap_x = sx(s + side) + TAP_X
        y1, y2 = yspan(r, S_TOWER_Y[0], S_TOWER_Y[1])
        xa, xb = (sx(s) + 0.07, tap_x + 0.92) if side > 0 else (tap_x + 0.08, sx(s) + UNIT_ACTIV_W - 0.07)
        rect("m1", xa, y1, xb, y2)
        t1, t2 = yspan(r, 0.5, S_TOWER_Y[1])
        rect("m1", tap_x + 0.08, t1, tap_x + 0.92, t2)

# bands: the y centre of each band's towers, bottom to top
BANDS = []
for r in range(ROWS):
    for y0, y1 in (D_TOWER_Y, S_TOWER_Y):
        a, b = yspan(r, y0, y1)
        BANDS.append(((a + b) / 2, "d" if (y0, y1) == D_TOWER_Y else "s"))
BANDS.sort()
MERGED = []
for yc, kind in BANDS:
    if MERGED and abs(yc - MERGED[-1][0]) < 4.0:
        MERGED[-1] = ((MERGED[-1][0] + yc) / 2, kind)
    else:
        MERGED.append((yc, kind))
BANDS = MERGED                 # D S D S D S D S from the bottom
HALF_BAND = (10.2 - 1.64) / 2
ARRAY_X = (sx(0), sx(SLOTS))
XC = sx(CENTRE) + UNIT_XC      # centroid of M4 and centre of M3

# TopMetal1: one stripe per band. M3's source tower lands on its band's
# stripe, at the centroid of M4's sources, the source-side twin of the VS
# tap; its drain band stops 1.64 um short of M3's own drain island.
CORRIDOR = (XC - UNIT_PITCH + 0.21 + 0.42, XC + UNIT_PITCH - 0.21 - 0.42)
LINE = (CORRIDOR[0] + 1.64, CORRIDOR[1] - 1.64)
M3_S_BAND = [i for i, (y, k) in enumerate(BANDS) if k == "s" and abs(y - sy(M3_ROW, -1.45)) < 2][0]
M3_D_BAND = [i for i, (y, k) in enumerate(BANDS) if k == "d" and abs(y - sy(M3_ROW, 6.25)) < 2][0]
STRIPES = []
for i, (yc, kind) in enumerate(BANDS):
    lo = yc - HALF_BAND if i > 0 else yc - 4.0
    hi = yc + HALF_BAND if i < len(BANDS) - 1 else yc + 4.0
    if i == 0:
        hi = BANDS[1][0] - HALF_BAND - 1.64
    if i == len(BANDS) - 1:
        lo = BANDS[-2][0] + HALF_BAND + 1.64
    if i == M3_D_BAND:
        pieces = [(ARRAY_X[0], CORRIDOR[0]), (CORRIDOR[1], ARRAY_X[1])]
    else:
        pieces = [ARRAY_X]
    for x1, x2 in pieces:
        rect("tm1", x1, lo, x2, hi)
        STRIPES.append((x1, lo, x2, hi, kind))
BOTTOM = STRIPES[0][1]
TOP = STRIPES[-1][3]

# Join M3's source at the stripe, not by a line of its own to the star.
# A TopMetal1 line down the corridor (2.26 um x 44 um, about 0.35 ohm with
# the replica current in it) put M3's source below the average M4 source,
# and the ratio came out -1.43 % at ff_cold (ratio.sp, rc).
# M3's drain island drops through TopVia1 to the VR line (Metal5 4.3 um x
# 44 um, about 0.9 ohm, the DAC current) and, next to M3's tower, to the OTA
# input line (Metal4 1.7 um x 46 um, about 2.4 ohm, current-free). The VR
# pin sits on the island, where the OTA's input is taken. The OTA's
# reference leaves the star from a TopMetal1 pad under the SSTAR pin.
band_s = [b for b in STRIPES if abs((b[1] + b[3]) / 2 - BANDS[M3_S_BAND][0]) < 5][0]
band_d = [b for b in STRIPES if abs((b[1] + b[3]) / 2 - BANDS[M3_D_BAND][0]) < 5][0]
KGND_END = BOTTOM - 6.0
rect("tm1", LINE[0], KGND_END - 3.0, LINE[1], KGND_END + 2.0)
via_array(6, LINE[0], KGND_END - 3.0, LINE[1], KGND_END)
rect("tm1", LINE[0], band_d[1], LINE[1], band_d[3])
d_tower_top = max(yspan(M3_ROW, *D_TOWER_Y))
inp_pad = (d_tower_top + 0.4, d_tower_top + 1.2)
vr_pad = (inp_pad[1] + 0.5, band_d[3] - 0.3)
rect("m5", LINE[0], inp_pad[0], LINE[1], inp_pad[1])
rect("tv1", XC - 0.21, inp_pad[0] + 0.19, XC + 0.21, inp_pad[0] + 0.61)
rect("m5", LINE[0], vr_pad[0], LINE[1], vr_pad[1])
via_array(5, LINE[0], vr_pad[0], LINE[1], vr_pad[1], enclosure=0.1)
via_array(4, LINE[0], inp_pad[0], LINE[1], inp_pad[1])
LINE_TOP = TOP + 12.0
CORRIDOR_M45 = (sx(CENTRE - 1) + TOWER_X[1] + 0.3, sx(CENTRE + 1) + TOWER_X[0] - 0.3)
rect("m5", CORRIDOR_M45[0], vr_pad[0], CORRIDOR_M45[1], LINE_TOP)
rect("m4", XC - 0.85, inp_pad[0], XC + 0.85, LINE_TOP)
rect("m4", LINE[0], inp_pad[0], LINE[1], inp_pad[1])

# TopMetal2 combs across the stripes: drain columns (VSD) from a bar above
# the array, source columns (SSTAR) from a bar below; a column over M3 is
# VSD, so the drain tap sits at the centroid. Each comb is about 80 um of
# TopMetal2 over 41 to 45 um of column width, 19 to 21 mohm end to end at
# 11 mohm/sq, about 7 mohm from its bar to the average unit. The columns
# stand 5 um apart: they are wider than 5 um and run beside each other for
# more than 50 um (TM2.bR). The per-unit towers (4 x 12 vias of 9 ohm,
# 2 TopVia1 of 2.2 ohm: about 4 ohm a side) are identical on M3 and M4 and
# drop out of the ratio.
COLUMN_W, COLUMN_GAP = 10.3, 5.0
VSD_BAR = (TOP + 2.0, TOP + 22.0)
SSTAR_BAR = (BOTTOM - 22.0, BOTTOM - 2.0)
for k in range(-5, 6):
    c = XC + k * (COLUMN_W + COLUMN_GAP)
    x1, x2 = max(c - COLUMN_W / 2, ARRAY_X[0]), min(c + COLUMN_W / 2, ARRAY_X[1])
    if x2 - x1 < 4.0:
        continue
    net = "d" if k % 2 == 0 else "s"
    if net == "d":
        rect("tm2", x1, SSTAR_BAR[1] + 2.0, x2, VSD_BAR[0])
    else:
        rect("tm2", x1, SSTAR_BAR[1], x2, VSD_BAR[0] - 2.0)
    for sx1, lo, sx2, hi, kind in STRIPES:
        a, b = max(x1, sx1), min(x2, sx2)
        if kind == net and b - a > 2.0:
            via_array(6, a, lo, b, hi)
rect("tm2", ARRAY_X[0], VSD_BAR[0], ARRAY_X[1], VSD_BAR[1])
rect("tm2", ARRAY_X[0], SSTAR_BAR[0], ARRAY_X[1], SSTAR_BAR[1])

# substrate taps: Metal3 spines to VSS bars above and below; gate rails to
# VDD spines at both ends
VSS_BAR_LOW = (SSTAR_BAR[0] - 2.0, SSTAR_BAR[0] - 0.5)
VSS_BAR_HIGH = (LINE_TOP + 1.0, LINE_TOP + 2.5)
for s in range(SLOTS):
    rows = [r for r in range(ROWS) if KINDS[r][s] == "tap"]
    if not rows:
        continue
    x = sx(s) + TAP_X
    for r in rows:
        y1, y2 = yspan(r, 1.0, 3.6)
        stack(x + 0.2, y1, x + 0.8, y2, 1, 3)
    if s == CENTRE:
        below = [r for r in rows if r < M3_ROW]
        above = [r for r in rows if r > M3_ROW]
        rect("m3", x + 0.2, VSS_BAR_LOW[0], x + 0.8, max(yspan(max(below), 1.0, 3.6)))
        rect("m3", x + 0.2, min(yspan(min(above), 1.0, 3.6)), x + 0.8, VSS_BAR_HIGH[1])
    else:
        rect("m3", x + 0.2, VSS_BAR_LOW[0], x + 0.8, VSS_BAR_HIGH[1])
rect("m3", ARRAY_X[0], VSS_BAR_LOW[0], ARRAY_X[1], VSS_BAR_LOW[1])
rect("m3", ARRAY_X[0], VSS_BAR_HIGH[0], ARRAY_X[1], VSS_BAR_HIGH[1])

VDD_SPINES = [(ARRAY_X[0] - 2.8, ARRAY_X[0] - 1.8), (ARRAY_X[1] + 1.8, ARRAY_X[1] + 2.8)]
for x1, x2 in VDD_SPINES:
    rect("m3", x1, VSS_BAR_LOW[1] + 1.0, x2, VSS_BAR_HIGH[0] - 1.0)
    for r in range(ROWS):
        y1, y2 = yspan(r, GATE_Y - 0.07, GATE_Y + 0.27)
        rect("v2", (x1 + x2) / 2 - 0.095, (y1 + y2) / 2 - 0.095, (x1 + x2) / 2 + 0.095, (y1 + y2) / 2 + 0.095)

# sense pins: the drain tap over M3 (the centroid of M4's drains), the
# source star in the middle of the bar
VS_TAP = (XC - 2.0, sy(M3_ROW, 0.0), XC + 2.0, sy(M3_ROW, FINGER_W))
pin("tm2", "VSD", *VS_TAP)
pin("tm2", "SSTAR", XC - 2.0, SSTAR_BAR[0], XC + 2.0, SSTAR_BAR[1])
pin("tm1", "VR", LINE[0], d_tower_top - 1.0, LINE[1], d_tower_top)
pin("m3", "VDD", VDD_SPINES[0][0], VSS_BAR_HIGH[0] - 3.0, VDD_SPINES[0][1], VSS_BAR_HIGH[0] - 1.0)
pin("m3", "VSS", ARRAY_X[0], VSS_BAR_LOW[0], ARRAY_X[0] + 4.0, VSS_BAR_LOW[1])

# ---------------------------------------------------------------- pass device
# M5: four rows of two 45-finger halves, a substrate tap at both ends and in
# the middle of each row. Sources down, drains up, each column through its
# own via stack to a Metal5 strap and TopMetal1; drains (FOOT) leave to the
# left, sources to the right towards M4's drains.
PASS_W, PASS_L = PASS_FINGER
PASS_HALF = PASS_ROWS[1] // 2
PASS_PITCH = 0.16 + 0.11 + PASS_L + 0.11
PASS_HALF_W = PASS_HALF * PASS_PITCH + 0.3
PASS_ROW_PITCH = 13.2
PASS_GAP = 2.5                  # middle tap between the halves
PASS_X0 = ARRAY_X[0] - 12.0 - (2 * PASS_HALF_W + PASS_GAP)
PASS_Y0 = ROW_Y[1]
S_STRAP = (-2.6, -0.8)
D_STRAP = (PASS_W + 0.6, PASS_W + 2.6)
PASS_TAP = pcell("ptap1", w=1.0, l=PASS_W)


def pass_half(x0, y0, gate_left):
    place(pcell("nmos", w=PASS_HALF * PASS_W, l=PASS_L, ng=PASS_HALF), x0, y0)
    for k in range(PASS_HALF + 1):
        xc = x0 + 0.15 + k * PASS_PITCH
        lo, hi = (S_STRAP, (S_STRAP[1], 0.0)) if k % 2 == 0 else (D_STRAP, (PASS_W, D_STRAP[0]))
        rect("m1", xc - 0.08, y0 + hi[0], xc + 0.08, y0 + hi[1])
        stack(xc - 0.145, y0 + lo[0], xc + 0.145, y0 + lo[1], 1, 4)
        rect("v4", xc - 0.095, y0 + lo[0] + 0.3, xc + 0.095, y0 + lo[0] + 0.49)
        rect("v4", xc - 0.095, y0 + lo[1] - 0.49, xc + 0.095, y0 + lo[1] - 0.3)
    for lo, hi in (S_STRAP, D_STRAP):
        rect("m5", x0, y0 + lo, x0 + PASS_HALF_W, y0 + hi)
        via_array(5, x0, y0 + lo, x0 + PASS_HALF_W, y0 + hi, enclosure=0.1)
    # gate bar under the fingers, contact at the outer end
    poly_end = 0.34 + (PASS_HALF - 1) * PASS_PITCH + PASS_L
    gx = x0 - 1.2 if gate_left else x0 + poly_end + 1.2
    rect("gatpoly", min(gx, x0 + 0.34), y0 - 0.58, max(gx, x0 + poly_end), y0 - 0.18)
    cx = gx + 0.3 if gate_left else gx - 0.46
    rect("cont", cx, y0 - 0.46, cx + 0.16, y0 - 0.30)
    rect("m1", cx - 0.05, y0 - 0.60, cx + 0.21, y0 - 0.16)
    rect("v1", cx - 0.015, y0 - 0.55, cx + 0.175, y0 - 0.36)
    return cx + 0.08


PASS_GATES = []
PASS_TAPS = []
for row in range(PASS_ROWS[0]):
    y0 = PASS_Y0 + row * PASS_ROW_PITCH
    left = PASS_X0
    right = PASS_X0 + PASS_HALF_W + PASS_GAP
    PASS_GATES.append((pass_half(left, y0, True), y0))
    PASS_GATES.append((pass_half(right, y0, False), y0))
    for tx in (left - 2.2, left + PASS_HALF_W + (PASS_GAP - 1.0) / 2, right + PASS_HALF_W + 1.2):
        place(PASS_TAP, tx, y0)
        stack(tx + 0.2, y0 + 1.0, tx + 0.8, y0 + PASS_W - 1.0, 1, 3)
        PASS_TAPS.append(tx)
PASS_X1 = PASS_X0 + 2 * PASS_HALF_W + PASS_GAP
PASS_TOP = PASS_Y0 + (PASS_ROWS[0] - 1) * PASS_ROW_PITCH + D_STRAP[1]
PASS_BOTTOM = PASS_Y0 + S_STRAP[0]

# gate lines on Metal2 to VG spines at both ends
VG_SPINES = [(PASS_X0 - 4.2, PASS_X0 - 3.4), (PASS_X1 + 3.4, PASS_X1 + 4.2)]
for gx, y0 in PASS_GATES:
    spine = VG_SPINES[0] if gx < (PASS_X0 + PASS_X1) / 2 else VG_SPINES[1]
    rect("m2", min(gx - 0.2, spine[0]), y0 - 0.60, max(gx + 0.2, spine[1]), y0 - 0.31)
for x1, x2 in VG_SPINES:
    rect("m2", x1, PASS_BOTTOM - 1.8, x2, PASS_TOP + 1.0)
rect("m2", VG_SPINES[0][0], PASS_BOTTOM - 1.8, VG_SPINES[1][1], PASS_BOTTOM - 1.0)

# taps: Metal3 spines to the VSS bars
for tx in sorted(set(PASS_TAPS)):
    rect("m3", tx + 0.2, VSS_BAR_LOW[0], tx + 0.8, VSS_BAR_HIGH[1])
rect("m3", PASS_X0 - 3.0, VSS_BAR_LOW[0], ARRAY_X[0], VSS_BAR_LOW[1])
rect("m3", PASS_X0 - 3.0, VSS_BAR_HIGH[0], ARRAY_X[0], VSS_BAR_HIGH[1])

# TopMetal1: drain stripes to the FOOT bar on the left, source stripes to
# the source bar on the right, which rises to the drain comb's bar (VSD_BAR)
# and joins it through TopVia2, so the 20 mA never passes the VS tap's line.
# Each stripe is 2.8 um wide and about 64 um long (0.41 ohm); fed from one
# end and drained along the row, the four in parallel are about 36 mohm
# (0.7 mV at 20 mA) on each side, outside the sense loop.
FOOT_BAR = (PASS_X0 - 12.0, PASS_X0 - 6.0)
VSB_BAR = (PASS_X1 + 5.0, ARRAY_X[0] - 4.0)
for row in range(PASS_ROWS[0]):
    y0 = PASS_Y0 + row * PASS_ROW_PITCH
    rect("tm1", FOOT_BAR[0], y0 + D_STRAP[0] - 0.4, VSB_BAR[0] - 1.64, y0 + D_STRAP[1] + 0.4)
    rect("tm1", FOOT_BAR[1] + 1.64, y0 + S_STRAP[0] - 0.4, VSB_BAR[1], y0 + S_STRAP[1] + 0.4)
rect("tm1", FOOT_BAR[0], PASS_BOTTOM - 0.4, FOOT_BAR[1], PASS_TOP + 0.4)
rect("tm1", VSB_BAR[0], PASS_BOTTOM - 0.4, VSB_BAR[1], PASS_TOP + 0.4)
rect("tm1", VSB_BAR[0], PASS_TOP, VSB_BAR[1], VSD_BAR[1])
rect("tm2", VSB_BAR[0], VSD_BAR[0], ARRAY_X[0] + 1.0, VSD_BAR[1])
via_array(6, VSB_BAR[0], VSD_BAR[0], VSB_BAR[1], VSD_BAR[1])

pin("tm1", "FOOT", FOOT_BAR[0], PASS_TOP - 4.0, FOOT_BAR[1], PASS_TOP + 0.4)
pin("m2", "VG", VG_SPINES[0][0], PASS_TOP - 2.0, VG_SPINES[0][1], PASS_TOP + 1.0)

# ---------------------------------------------------------------- OTA
# One line per device, as in khc_ota: (name, kind, D, G, S, B, W, L, fingers)
# with W the total width; resistors (name, kind, A, B, W, L), capacitors
# (name, "cmim", top, bottom, W, L). Pairs that are matched are split into
# halves (suffix a, b) and placed A B B A.
INV = (0.6, 0.3, 0.13)         # the block's inverters: PMOS W, NMOS W, L
OTA = [
    ("XNA1", "p", "ENI", "CAL", "VDD", "VDD", 0.6, 0.13, 1),
    ("XNA2", "p", "ENI", "BALB", "VDD", "VDD", 0.6, 0.13, 1),
    ("XNA3", "n", "ENI", "CAL", "NA", "VSS", 0.6, 0.13, 1),
    ("XNA4", "n", "NA", "BALB", "VSS", "VSS", 0.6, 0.13, 1),
    ("XMB0", "p", "IB", "IB", "VDD", "VDD", 5, 1, 1),
    ("XMBN1", "p", "VBN", "IB", "VDD", "VDD", 0.9, 1, 1),
    ("XMBN2a", "n", "VBN", "VBN", "VSS", "VSS", 40, 16, 5),
    ("XMBN2b", "n", "VBN", "VBN", "VSS", "VSS", 40, 16, 5),
    ("XMBC1", "p", "VBPC", "VBPC", "VDD", "VDD", 0.15, 4, 1),
    ("XMBC2", "n", "VBPC", "VBN", "VSS", "VSS", 24, 16, 3),
    ("XSP", "n", "INP", "VDD", "INPG", "VSS", 2, 0.13, 1),
    ("XSN", "n", "INN", "CALB", "INNG", "VSS", 2, 0.13, 1),
    ("XSC", "n", "INP", "CAL", "INNG", "VSS", 2, 0.13, 1),
    ("XMT", "p", "CS", "IB", "VDD", "VDD", 0.8, 1, 1),
    ("XM1a", "p", "X1", "INPG", "CS", "VDD", 40, 8, 4),
    ("XM1b", "p", "X1", "INPG", "CS", "VDD", 40, 8, 4),
    ("XM2a", "p", "X2", "INNG", "CS", "VDD", 40, 8, 4),
    ("XM2b", "p", "X2", "INNG", "CS", "VDD", 40, 8, 4),
    # dummies at the ends of the pair, every terminal on VDD
    ("DUM1", "p", "VDD", "VDD", "VDD", "VDD", 10, 8, 1),
    ("DUM2", "p", "VDD", "VDD", "VDD", "VDD", 10, 8, 1),
    ("XMS1a", "n", "X1", "VBN", "VSS", "VSS", 32, 16, 4),
    ("XMS1b", "n", "X1", "VBN", "VSS", "VSS", 32, 16, 4),
    ("XMS2a", "n", "X2", "VBN", "VSS", "VSS", 32, 16, 4),
    ("XMS2b", "n", "X2", "VBN", "VSS", "VSS", 32, 16, 4),
    ("XMB1", "n", "G1", "X1", "VSS", "VSS", 4, 6, 1),
    ("XMB2", "n", "G2", "X2", "VSS", "VSS", 4, 6, 1),
    ("XMBL1", "p", "G1", "IB", "VDD", "VDD", 1, 6.7, 1),
    ("XMBL2", "p", "G2", "IB", "VDD", "VDD", 1, 6.7, 1),
    ("XMC1", "n", "Y1", "G1", "X1", "VSS", 16, 1, 2),
    ("XMC2", "n", "Y2", "G2", "X2", "VSS", 16, 1, 2),
    ("XMP1a", "p", "P1", "Y2", "VDD", "VDD", 2, 16, 1),
    ("XMP1b", "p", "P1", "Y2", "VDD", "VDD", 2, 16, 1),
    ("XMP2a", "p", "P2", "Y2", "VDD", "VDD", 2, 16, 1),
    ("XMP2b", "p", "P2", "Y2", "VDD", "VDD", 2, 16, 1),
    ("XMPC1", "p", "Y1", "VBPC", "P1", "VDD", 4, 1, 1),
    ("XMPC2", "p", "Y2", "VBPC", "P2", "VDD", 4, 1, 1),
    ("XMD", "n", "OUT", "Y1", "VSS", "VSS", 240, 0.13, 24),
    ("XML", "p", "OUT", "IB", "VDD", "VDD", 85, 1, 17),
] + [
    ("XRL%d" % k, "n", "RL%d" % (k - 1), "VDD", "KGND" if k == 7 else "RL%d" % k, "VSS", 4.65, 0.6, 1)
    for k in range(1, 8)
] + [("XRL8%s" % c, "n", "VRL", "VDD", "RL0", "VSS", 4.65, 0.6, 1) for c in "abc"] + [
    ("XRBL", "rhigh", "IB", "VBL", 0.5, 100),
    ("XCBL", "cmim", "VBL", "VDD", 20, 20),
] + [
    ("XLR%d" % k, "p", "VRL" if k == 5 else "LR%d" % k, "VBL", "VDD" if k == 1 else "LR%d" % (k - 1), "VDD", 20, 1, 4)
    for k in range(1, 6)
] + [
    ("XCRL", "cmim", "VRL", "KGND", 20, 20),
    # demand clamp
    ("XCT", "p", "CCS", "VBL", "VDD", "VDD", 4, 1, 1),
] + [("XCA%s" % c, "p", "CDA", "INP", "CCS", "VDD", 64, 2, 8) for c in "abcd"
] + [("XCB%s" % c, "p", "CDB", "VRL", "CCS", "VDD", 64, 2, 8) for c in "abcd"
] + [
    ("XCNA", "n", "CDA", "CDB", "VSS", "VSS", 16, 16, 1),
    ("XCNB", "n", "CDB", "CDB", "VSS", "VSS", 16, 16, 1),
    ("XCN2", "n", "CZ", "CDA", "VSS", "VSS", 10, 16, 1),
    ("XCL", "p", "CZ", "VBL", "VDD", "VDD", 1, 1, 1),
    ("XCM", "cmim", "CZ", "CDA", 20, 20),
    ("XCS", "n", "INP", "CZ", "VSS", "VSS", 1, 0.13, 1),
    # surge path: preamplifier, comparator, landing pair, VGL replica
    ("XRLF", "rppd", "INN", "LSF", 0.5, 6),
    ("XCLF", "cmim", "LSF", "KGND", 20, 20),
    ("XFT", "p", "FCS", "VBL", "VDD", "VDD", 8, 1, 1),
] + [("XFA%s" % c, "p", "FA", "LSF", "FCS", "VDD", 64, 2, 8) for c in "abcd"
] + [("XFB%s" % c, "p", "FB", "INP", "FCS", "VDD", 64, 2, 8) for c in "abcd"
] + [
    ("XRFA", "rppd", "FA", "VSS", 1, 96),
    ("XRFB", "rppd", "FB", "VSS", 1, 96),
    ("XFD", "p", "FA", "VBL", "VDD", "VDD", 2, 16, 1),
    ("XLT", "p", "LCS", "VBL", "VDD", "VDD", 4, 1, 1),
] + [("XLA%s" % c, "p", "LDA", "FB", "LCS", "VDD", 16, 4, 2) for c in "ab"
] + [("XLB%s" % c, "p", "LDB", "FA", "LCS", "VDD", 16, 4, 2) for c in "ab"
] + [
    ("XLNA", "n", "LDA", "LDA", "VSS", "VSS", 4, 8, 1),
    ("XLNB", "n", "LDB", "LDA", "VSS", "VSS", 4, 8, 1),
    ("XLN", "n", "LZ", "LDB", "VSS", "VSS", 4, 8, 1),
    ("XLP", "p", "LZ", "VBL", "VDD", "VDD", 2, 1, 1),
    ("XLIC", "p", "LI", "VBL", "VDD", "VDD", 5, 1, 1),
    ("XLIP", "p", "LT", "LZ", "LI", "VDD", 1.2, 0.13, 1),
    ("XLTN", "n", "LT", "LZ", "VSS", "VSS", 0.5, 0.13, 1),
    ("XPK", "n", "LT", "LT", "VSS", "VSS", 2, 0.5, 1),
    ("XPT", "n", "PCS", "LT", "VSS", "VSS", 5, 0.5, 1),
    ("XPA", "n", "PQ", "OUT", "PCS", "VSS", 10, 0.5, 1),
    ("XPB", "n", "PB", "VGL", "PCS", "VSS", 10, 0.5, 1),
    ("XPM1", "p", "PB", "PB", "VDD", "VDD", 5, 0.5, 1),
    ("XPM2", "p", "PQ", "PB", "VDD", "VDD", 5, 0.5, 1),
    ("XPD", "p", "PQ", "PQ", "VDD", "VDD", 5, 0.5, 1),
    ("XPO", "p", "LE", "PQ", "VDD", "VDD", 4, 0.5, 1),
    ("XLIN", "n", "LE", "LZ", "VSS", "VSS", 0.5, 0.13, 1),
    ("XLK1", "n", "LE", "LE", "LK", "VSS", 2, 0.13, 1),
    ("XLK2", "n", "LK", "LK", "VSS", "VSS", 7, 0.13, 1),
    ("XLOC", "p", "LO", "VSS", "VDD", "VDD", 10, 1, 1),
    ("XLO", "n", "LO", "LE", "CB", "VSS", 10, 0.13, 1),
    ("XGLP", "p", "VGL", "IB", "VDD", "VDD", 6.4, 1, 1),
    ("XGL", "n", "VGL", "VGL", "GLS", "VSS", 1, 0.13, 1),
    ("XGS", "n", "GLS", "VDD", "VSS", "VSS", 1.04, 0.6, 1),
    ("XSWON", "n", "OUT", "CALB", "CT", "VSS", 2, 0.13, 1),
    ("XSWOP", "p", "OUT", "CAL", "CT", "VDD", 4, 0.13, 1),
    ("XSWR", "n", "CT", "CAL", "VG0R", "VSS", 1, 0.13, 1),
    ("XCCa", "cmim", "CT", "CB", 81.6, 40.8),
    ("XCCb", "cmim", "CT", "CB", 81.6, 40.8),
    ("XRZ", "rppd", "CB", "CR", 1, 3.8),
    ("XSWI", "n", "CR", "ENI", "Y1", "VSS", 0.3, 0.13, 1),
    ("XDWI", "n", "Y1", "ENIB", "Y1", "VSS", 0.15, 0.13, 1),
    ("XMG0P", "p", "VG0R", "IB", "VDD", "VDD", 0.16, 1.02, 1),
    ("XMG0", "n", "VG0R", "VG0R", "VSS", "VSS", 18, 0.13, 2),
    ("XMAS", "p", "AS", "BALB", "VDD", "VDD", 2, 0.13, 1),
    ("XMAT", "p", "CSA", "IB", "AS", "VDD", 2, 1, 1),
    ("XMAA", "p", "DA", "OUT", "CSA", "CSA", 10, 1, 1),
    ("XMAB", "p", "DB", "VG0", "CSA", "CSA", 10, 1, 1),
    ("XMMA", "n", "DA", "DA", "VSS", "VSS", 1.4, 4, 1),
    ("XMMB", "n", "DB", "DA", "VSS", "VSS", 1.4, 4, 1),
    ("XSWA", "n", "DB", "BAL", "Y1", "VSS", 0.3, 0.13, 1),
    ("XDWA", "n", "Y1", "BALB", "Y1", "VSS", 0.15, 0.13, 1),
    # the trim reference's four 8/58 um fingers, a piece each, with a tap
    # between pieces and a tie along each (latch-up)
    ("XMTRa", "n", "TR", "VBN", "VSS", "VSS", 8, 58, 1),
    ("XMTRb", "n", "TR", "VBN", "VSS", "VSS", 8, 58, 1),
    ("XMTRc", "n", "TR", "VBN", "VSS", "VSS", 8, 58, 1),
    ("XMTRd", "n", "TR", "VBN", "VSS", "VSS", 8, 58, 1),
    ("XMDB", "p", "DM", "IB", "VDD", "VDD", 1, 6.7, 1),
    ("XMDM", "n", "DM", "DM", "VSS", "VSS", 4, 6, 1),
] + [
    # trim: every source is made of 0.6/36 um unit fingers, one to a piece,
    # and the diode of 0.6/18 um fingers, two to a piece, so that every
    # piece is about 37 um long; four pieces to a group (suffix a to d), and
    # a tap between pieces keeps every finger within the latch-up distance
    # of one
    ("XMTD%d%s" % (k, c), "p", "TR", "TR", "VDD", "VDD", 1.2, 18, 2) for k in range(32) for c in "abcd"
] + [("XMT5%d%s" % (k, c), "p", "D5", "TR", "VDD", "VDD", 0.6, 36, 1) for k in range(8) for c in "abcd"
] + [
    ("XMT4%d%s" % (k, c), "p", "D4", "TR", "VDD", "VDD", 0.6, 36, 1) for k in range(4) for c in "abcd"
] + [("XMT3%d%s" % (k, c), "p", "D3", "TR", "VDD", "VDD", 0.6, 36, 1) for k in range(2) for c in "abcd"
] + [
    ("DUMT%d%s" % (k, c), "p", "VDD", "VDD", "VDD", "VDD", 0.6, 36, 1) for k in range(2) for c in "abcd"
] + [("XMT2%s" % c, "p", "D2", "TR", "VDD", "VDD", 0.6, 36, 1) for c in "abcd"
] + [
    ("XMT1a", "p", "D1", "TR", "VDD", "VDD", 0.6, 36, 1),
    ("XMT1b", "p", "D1", "TR", "VDD", "VDD", 0.6, 36, 1),
    ("XMT0", "p", "D0", "TR", "VDD", "VDD", 0.6, 36, 1),
    ("XMTH", "p", "DHS", "TR", "VDD", "VDD", 0.6, 36, 1),
    ("XMTH2", "p", "DH", "TR", "DHS", "VDD", 0.6, 36, 1),
    ("XSTH", "n", "DH", "HALF", "QH", "VSS", 0.3, 0.13, 1),
    ("XSDH", "n", "DH", "HALFB", "DM", "VSS", 0.3, 0.13, 1),
    ("XSS1", "n", "PM", "T6", "X1", "VSS", 0.3, 0.13, 1),
    ("XSS2", "n", "PM", "T6B", "X2", "VSS", 0.3, 0.13, 1),
    ("XSH1", "n", "QH", "T6", "X2", "VSS", 0.3, 0.13, 1),
    ("XSH2", "n", "QH", "T6B", "X1", "VSS", 0.3, 0.13, 1),
] + [("XST%d" % k, "n", "D%d" % k, "T%d" % k, "PM", "VSS", 0.3, 0.13, 1) for k in range(6)] + [
    ("XSD%d" % k, "n", "D%d" % k, "T%dB" % k, "DM", "VSS", 0.3, 0.13, 1) for k in range(6)
]
for inv, y, a in [("XIC1", "CALB", "CAL"), ("XIB1", "BALB", "BAL"), ("XIH1", "HALFB", "HALF"),
                  ("XIE1", "ENIB", "ENI")] + [("XI%d1" % k, "T%dB" % k, "T%d" % k) for k in range(7)]:
    OTA.append((inv + "P", "p", y, a, "VDD", "VDD", INV[0], INV[2], 1))
    OTA.append((inv + "N", "n", y, a, "VSS", "VSS", INV[1], INV[2], 1))
DEVICES = {d[0]: d for d in OTA}

# rows, bottom to top: each row is one kind (NMOS, PMOS on one well, or
# passives); a routing channel with one Metal4 track per net lies under it


def groups(*names):
    return [n + c for n in names for c in "abcd"]


# the trim groups on a grid of 16 x 3 that is point-symmetric about its
# centre: bit 5 and bit 3 on the centroid with a dummy group at each end of
# bit 3, bit 4 above and below them, the reference all round
GRID_ROWS = 16
OTA_ROWS = [
    ("p", groups("XMTD0", "XMTD1", "XMTD2")),
    ("p", groups("XMTD3", "XMTD4", "XMTD5")),
    ("p", groups("XMTD6", "XMTD7", "XMTD8")),
    ("p", groups("XMTD9", "XMTD10", "XMTD11")),
    ("p", groups("XMTD12", "XMT40", "XMTD13")),
    ("p", groups("XMTD14", "XMT41", "XMTD15")),
    ("p", groups("XMT50", "DUMT0", "XMT51")),
    ("p", groups("XMT52", "XMT30", "XMT53")),
    ("p", groups("XMT54", "XMT31", "XMT55")),
    ("p", groups("XMT56", "DUMT1", "XMT57")),
    ("p", groups("XMTD16", "XMT42", "XMTD17")),
    ("p", groups("XMTD18", "XMT43", "XMTD19")),
    ("p", groups("XMTD20", "XMTD21", "XMTD22")),
    ("p", groups("XMTD23", "XMTD24", "XMTD25")),
    ("p", groups("XMTD26", "XMTD27", "XMTD28")),
    ("p", groups("XMTD29", "XMTD30", "XMTD31")),
    ("p", groups("XMT2") + ["XMT1a", "XMT1b", "XMT0", "XMTH", "XMTH2"]),
    ("n", ["XST%d" % k for k in range(6)] + ["XSD%d" % k for k in range(6)]
     + ["XSTH", "XSDH", "XSS1", "XSS2", "XSH1", "XSH2", "XMDM"]
     + ["XI%d1N" % k for k in range(7)] + ["XIC1N", "XIB1N", "XIH1N", "XIE1N", "XNA3", "XNA4"]),
    ("n", ["XMBN2a", "XMS1a", "XMS2a", "XMS2b", "XMS1b", "XMBN2b"]),
    ("n", ["XMB1", "XMC1", "XMC2", "XMB2", "XSP", "XSN", "XSC", "XMD", "XMG0", "XSWON", "XSWR",
           "XSWI", "XDWI", "XSWA", "XDWA", "XMMA", "XMMB", "XMBC2", "XMTRa", "XMTRb", "XMTRc", "XMTRd"]),
    ("n", ["XRL%d" % k for k in range(1, 8)] + ["XLN", "XLNA", "XLNB", "XLIN", "XLK1", "XLK2", "XLO"]),
    ("p", ["DUM1", "XM1a", "XM2a", "XM2b", "XM1b", "DUM2"]),
    ("p", ["XMAA", "XMAB"]),
    ("p", ["XLAa", "XLBa", "XLBb", "XLAb"]),
    ("p", ["XMB0", "XMBN1", "XMBC1", "XMT", "XMBL1", "XMBL2", "XMP1a", "XMP2a", "XMP2b", "XMP1b",
           "XMPC1", "XMPC2", "XML"]),
    ("p", ["XMG0P", "XMAS", "XMAT", "XLR1", "XLR2", "XLR3", "XLR4", "XLR5", "XLT", "XLP", "XGLP",
           "XLOC", "XSWOP", "XNA1", "XNA2", "XMDB"]
     + ["XI%d1P" % k for k in range(7)] + ["XIC1P", "XIB1P", "XIH1P", "XIE1P"]),
    ("r", ["XRBL", "XRLF", "XRZ"]),
    ("c", ["XCCa", "XCCb", "XCBL", "XCLF", "XCRL"]),
    # the limiter's later devices, above the rest, so that the rows and
    # spines of the OTA keep the places that its calibration was tuned in
    ("n", ["XRL8a", "XRL8b", "XRL8c", "XLTN", "XPK", "XPT", "XPA", "XPB", "XCS", "XGL", "XGS",
           "XCNA", "XCNB", "XCN2"]),
    ("p", ["XCAa", "XCBa", "XCBb", "XCAb", "XCAc", "XCBc", "XCBd", "XCAd",
           "XFAa", "XFBa", "XFBb", "XFAb", "XFAc", "XFBc", "XFBd", "XFAd"]),
    ("p", ["XCT", "XCL", "XFT", "XFD", "XLIC", "XLIP", "XPM1", "XPM2", "XPD", "XPO"]),
    ("r", ["XRFA", "XRFB"]),
    ("c", ["XCM"]),
]
placed = [n for _, names in OTA_ROWS for n in names]
assert sorted(placed) == sorted(DEVICES), set(DEVICES) ^ set(placed)

ota = ly.create_cell("khc_ota")
DRAW[0] = ota


def boxes(cell, layer, datatype=0):
    found = set()
    for shape in cell.shapes(ly.layer(layer, datatype)).each():
        b = shape.bbox()
        found.add((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
    return sorted(found)


def terminal(x, y, low=1):
    """Via stack from Metal<low> up to Metal3 at (x, y); the Metal3 line starts here."""
    if low == 1:
        rect("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        rect("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("m3", x - 0.15, y - 0.2, x + 0.15, y + 0.2)


def mos(d, x0, y0):
    """A multi-finger PCell with its fingers joined: gate bar below, source
    bar above, drain strap across the middle. Returns terminals and extent."""
    name, kind, dnet, gnet, snet, bnet, w, l, ng = d
    cell = pcell("nmos" if kind == "n" else "pmos", w=w, l=l, ng=ng)
    cols = [b for b in boxes(cell, 8) if b[3] - b[1] > 0.2]
    polys = boxes(cell, 5)
    activ_top = max(b[3] for b in boxes(cell, 1))
    centre = [(b[0] + b[2]) / 2 for b in cols]
    gx = min(polys[0][0] - 0.45, centre[0] - 0.53)
    dx = x0 - gx + 0.45                       # device origin, gate pad clear of x0
    place(cell, dx, y0)
    xs = [dx + c for c in centre]
    poly_bot = y0 + min(p[1] for p in polys)
    top = y0 + activ_top

    # gate bar and its contact
    bar = (poly_bot - 0.40, poly_bot)
    gxa = dx + gx
    rect("gatpoly", gxa - 0.2, bar[0], dx + polys[-1][2], bar[1])
    gy = (bar[0] + bar[1]) / 2
    rect("cont", gxa - 0.08, gy - 0.08, gxa + 0.08, gy + 0.08)
    terms = [(gnet, gxa, gy)]

    # sources: columns up to a bar above the diffusion
    s_cols = xs[0::2]
    sb = (top + 0.30, top + 0.62)
    for c, b in zip(xs[0::2], cols[0::2]):
        rect("m1", c - 0.08, y0 + b[3] - 0.05, c + 0.08, sb[1])
    rect("m1", s_cols[0] - 0.08, sb[0], s_cols[-1] + 0.08, sb[1])
    terms.append((snet, s_cols[-1], (sb[0] + sb[1]) / 2))

    # drains: a pad on each column, a Metal2 strap when there are several
    d_cols = xs[1::2]
    dy = y0 + (cols[1][1] + cols[1][3]) / 2
    for c in d_cols:
        rect("m1", c - 0.16, dy - 0.16, c + 0.16, dy + 0.16)
        rect("v1", c - 0.095, dy - 0.095, c + 0.095, dy + 0.095)
    if len(d_cols) > 1:
        rect("m2", d_cols[0] - 0.2, dy - 0.2, d_cols[-1] + 0.2, dy + 0.2)
    mid = d_cols[len(d_cols) // 2]
    rect("m2", mid - 0.2, dy - 0.2, mid + 0.2, dy + 0.2)
    rect("v2", mid - 0.095, dy - 0.095, mid + 0.095, dy + 0.095)
    rect("m3", mid - 0.15, dy - 0.2, mid + 0.15, dy + 0.2)
    terms.append((dnet, mid, dy))
    for net, x, y in terms[:2]:
        terminal(x, y)
    right = max(xs[-1] + 0.5, dx + max(b[2] for b in boxes(cell, 1)) + 0.3)
    hi = sb[1]

    # An NMOS wider than 20 um with its source on VSS gets a substrate tie
    # along its top edge, joined to the source bar: the row's taps stand
    # only at the device's ends, and every part of N+Activ is to lie within
    # 20 um of a tie (LU.b). The tie is one row of contacts high, and its
    # pSD keeps 0.33 um from the gates.
    left = dx + min(b[0] for b in boxes(cell, 1))
    width = dx + max(b[2] for b in boxes(cell, 1)) - left
    if kind == "n" and snet == bnet == "VSS" and width > 20.0:
        tie_y = top + 0.33 + 0.03
        place(pcell("ptap1", w=width, l=0.36), left, tie_y)
        rect("m1", min(left + 0.17, s_cols[0] - 0.08), sb[0], left + width - 0.17, tie_y + 0.31)
        hi = tie_y + 0.36 + 0.03
    return terms, right, hi


def resistor(d, x0, y0):
    name, kind, anet, bnet, w, l = d
    cell = pcell(kind, w=w, l=l)
    trans = pya.Trans(pya.Trans.R270, 0, 0)
    bb = cell.bbox().transformed(trans)
    ox, oy = x0 - bb.left / 1000, y0 - bb.bottom / 1000
    (DRAW[0]).insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Trans.R270, um(ox), um(oy))))
    pads = []
    for b in boxes(cell, 8):
        tb = pya.Box(um(b[0]), um(b[1]), um(b[2]), um(b[3])).transformed(trans)
        pads.append(((tb.left + tb.right) / 2000 + ox, (tb.bottom + tb.top) / 2000 + oy))
    pads.sort()
    terms = [(anet, pads[0][0], pads[0][1]), (bnet, pads[-1][0], pads[-1][1])]
    for net, x, y in terms:
        rect("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        rect("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        rect("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        rect("m3", x - 0.15, y - 0.2, x + 0.15, y + 0.2)
    return terms, x0 + (bb.right - bb.left) / 1000, y0 + (bb.top - bb.bottom) / 1000


def capacitor(d, x0, y0):
    """cmim with its top plate brought out to the left through TopVia1 and
    its bottom plate through a Metal5 tab below."""
    name, kind, top_net, bottom_net, w, l = d
    cx = x0 + 4.6
    place(pcell("cmim", w=w, l=l), cx, y0)
    rect("tm1", cx - 4.0, y0 + 2.0, cx + 1.6, y0 + 3.64)
    rect("m5", cx - 3.6, y0 + 2.2, cx - 2.4, y0 + 3.44)
    rect("tv1", cx - 3.21, y0 + 2.61, cx - 2.79, y0 + 3.03)
    tx, ty = cx - 3.0, y0 + 2.82
    bx, by = cx + 1.0, y0 - 1.2
    rect("m5", bx - 0.3, by - 0.3, cx + 2.0, y0)
    for x, y in ((tx, ty), (bx, by)):
        rect("v4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        rect("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        rect("v3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        rect("m3", x - 0.15, y - 0.2, x + 0.15, y + 0.2)
    return [(top_net, tx, ty), (bottom_net, bx, by)], cx + w + 0.6, y0 + l + 0.6


def tap(kind, net, x0, y0):
    cell = pcell("ptap1" if kind == "n" else "ntap1", w=1.0, l=1.0)
    place(cell, x0 + 0.3, y0)
    x, y = x0 + 0.8, y0 + 0.5
    rect("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("m3", x - 0.15, y - 0.2, x + 0.15, y + 0.2)
    return [(net, x, y)], x0 + 1.9


def row_nets(kind, names):
    nets = set()
    for n in names:
        d = DEVICES[n]
        nets.update(d[2:5] if d[1] in "np" else d[2:4])
        if d[1] in "np":
            nets.add(d[5])
    if kind == "n":
        nets.add("VSS")
    return sorted(nets)


ROW_NET_LIST = [row_nets(k, names) for k, names in OTA_ROWS]
SPINE_NETS = sorted({n for nets in ROW_NET_LIST for n in nets
                     if sum(n in other for other in ROW_NET_LIST) > 1}
                    | {"INP", "INN", "OUT", "IB", "CAL", "BAL", "HALF", "KGND", "VG0", "VDD", "VSS"}
                    | {"T%d" % k for k in range(7)})
TRACK = 0.6
SPINE_PITCH = 0.9
# Keep the lines that switch in calibration (logic, and the balance
# transconductor's mirror, which moves when BAL falls) on the outer spines,
# a gap away from the analog ones. In alphabetical order DA ran beside D5,
# DB beside DH, ENIB beside G1 and ENI beside DM (22-60 fF each), and BAL's
# release moved VG by -47 mV at zero residual (khc_comp_decision.sp on the
# c extraction, tt), several trim LSBs. The supply spines stand between the
# groups: Y2's spine, last of the quiet ones, ran beside BAL's across the
# whole block (2.6 fF) and alone moved VG by -26 mV.
SWITCHING = ({"BAL", "BALB", "CAL", "CALB", "ENI", "ENIB", "HALF", "HALFB", "NA", "DA", "DB",
              "AS", "CSA"} | {"T%d" % k for k in range(7)} | {"T%dB" % k for k in range(7)})
# 4 um was chosen, not swept: with the shields, BAL to Y2 is 0.09 fF
SPINE_GAP = 4.0
SHIELDS = ["VDD", "VSS"]
# The limiter's later nets follow the others, so that every spine of the
# OTA keeps its place and its neighbours
LATER = {"CCS", "CDA", "CDB", "CZ", "FA", "FB", "FCS", "LI", "LT", "PB", "PQ", "RL0", "VGL"}
SPINE_NETS = ([n for n in SPINE_NETS if n not in SWITCHING | LATER and n not in SHIELDS]
              + [n for n in SPINE_NETS if n in LATER] + SHIELDS
              + [n for n in SPINE_NETS if n in SWITCHING])
N_QUIET = sum(n not in SWITCHING for n in SPINE_NETS)
SPINE_X = {n: -12.0 - SPINE_PITCH * i - (SPINE_GAP if i >= N_QUIET else 0.0)
           for i, n in enumerate(SPINE_NETS)}
# Bring the supplies down TopMetal1 spines between the rows and the signal
# spines, and reach under them with the rows' Metal5 straps. On 0.4 um
# Metal5 spines the OTA's VSS sat 8 mV above its pin (ratio.sp, ff_cold, rc),
# and moving XMBC2 out of its diode's row shifted the ratio by 0.27 %.
SUPPLY_SPINES = {"VSS": (-5.2, -1.2), "VDD": (-10.9, -6.9)}
ROW_X0 = 2.0
SPINE_SPAN = {}

y_cursor = 0.0
# give the trim grid's rows one pitch, so that the grid stays symmetric
GRID_TRACKS = max(len(nets) for nets in ROW_NET_LIST[:GRID_ROWS])
for row, ((kind, names), nets) in enumerate(zip(OTA_ROWS, ROW_NET_LIST)):
    # channel: one track per net, then the devices above it. The switching
    # nets take the last tracks, behind the row's supply track drawn the
    # whole length as a shield: BAL's track beside X2 and Y2 over the
    # channel coupled 6 fF into each, which alone moves VG by tens of mV
    # when BAL falls.
    supply = "VSS" if kind == "n" else "VDD"
    shield = (kind in "np" and supply in nets and any(n in SWITCHING for n in nets)
              and any(n not in SWITCHING and n != supply for n in nets))
    order = ([n for n in nets if n not in SWITCHING and not (shield and n == supply)]
             + ([supply] if shield else []) + [n for n in nets if n in SWITCHING])
    track_y = {n: y_cursor + 0.3 + TRACK * i for i, n in enumerate(order)}
    base = y_cursor + TRACK * (GRID_TRACKS if row < GRID_ROWS else len(nets)) + 1.6
    below = 2.0 if kind == "c" else 0.2
    base += below
    terms, x, top, last_tap = [], ROW_X0, base, None
    well = kind == "p" and DEVICES[names[0]][5]
    for n in names:
        reach = DEVICES[n][8] * (DEVICES[n][7] + 0.5) if kind in "np" else 0.0
        if kind in "np" and (last_tap is None or x - last_tap > 15.0 or x - last_tap + reach > 36.0):
            t, x = tap(kind, "VSS" if kind == "n" else well, x, base)
            terms += t
            last_tap = x
        d = DEVICES[n]
        if kind in "np":
            t, x, hi = mos(d, x, base)
        elif kind == "r":
            t, x, hi = resistor(d, x, base)
        else:
            t, x, hi = capacitor(d, x, base)
        terms += t
        top = max(top, hi)
        x += 0.8
    if kind in "np":
        t, x = tap(kind, "VSS" if kind == "n" else well, x, base)
        terms += t
    if kind == "p":
        rect("nwell", ROW_X0 - 0.2, base - 1.0, x, top + 0.5)

    # Metal3 down to the tracks, tracks out to the spines
    span = {}
    for net, tx, ty in terms:
        yt = track_y[net]
        rect("m3", tx - 0.15, yt - 0.2, tx + 0.15, ty)
        rect("v3", tx - 0.095, yt - 0.095, tx + 0.095, yt + 0.095)
        lo, hi = span.get(net, (tx, tx))
        span[net] = (min(lo, tx), max(hi, tx))
    for net, (lo, hi) in span.items():
        yt = track_y[net]
        if net in SPINE_X:
            lo = SPINE_X[net]
            rect("v4", lo - 0.095, yt - 0.095, lo + 0.095, yt + 0.095)
            a, b = SPINE_SPAN.get(net, (yt, yt))
            SPINE_SPAN[net] = (min(a, yt), max(b, yt))
        if shield and net == supply:
            lo = min([lo, ROW_X0 - 1.0] + [SPINE_X[n] - 0.6 for n in nets
                                           if n in SWITCHING and n in SPINE_X])
            hi = max(hi, x)
        rect("m4", lo - 0.25, yt - 0.15, hi + 0.25, yt + 0.15)

    # Strap the row's supply (in the pair's row, the common source) with
    # Metal5 over the channel. On the bare 0.3 um track the supply drop
    # differed between the halves of the ABBA pieces (ratio +0.20 % at
    # ff_cold against -0.07 % with the straps, ratio.sp, rc).
    strap = "CS" if "CS" in nets and "XM1a" in names else "VSS" if kind == "n" else "VDD"
    if kind in "np" and strap in span:
        yt = track_y[strap]
        y1 = min(track_y.values()) - 0.15
        y2 = max(max(track_y.values()) + 0.15, y1 + 1.5)
        x1 = SUPPLY_SPINES[strap][0] + 0.2 if strap in SUPPLY_SPINES else 0.0
        rect("m5", x1, y1, span[strap][1] + 0.25, y2)
        if strap in SUPPLY_SPINES:
            via_array(5, SUPPLY_SPINES[strap][0], y1, SUPPLY_SPINES[strap][1], y2)
        xs = sorted({tx for net, tx, ty in terms if net == strap} | {0.3, span[strap][1]})
        for x0 in xs:
            for xv in (x0 - 0.5, x0 + 0.5):
                if 0.2 < xv < span[strap][1]:
                    rect("v4", xv - 0.095, yt - 0.095, xv + 0.095, yt + 0.095)
    y_cursor = top + 1.5
OTA_TOP = y_cursor

# spines and the block's pins on Metal5, the supplies' on TopMetal1
for net, x in SPINE_X.items():
    a, b = SPINE_SPAN.get(net, (0.0, 0.0))
    rect("m5", x - 0.2, a - 0.2, x + 0.2, OTA_TOP + 2.0)
    if net not in SUPPLY_SPINES:
        pin("m5", net, x - 0.2, OTA_TOP + 1.0, x + 0.2, OTA_TOP + 2.0)
for net, (x1, x2) in SUPPLY_SPINES.items():
    rect("tm1", x1, 0.0, x2, OTA_TOP + 2.0)
    pin("tm1", net, x1, OTA_TOP, x2, OTA_TOP + 2.0)
ota.write(OUT.replace("khc_sense", "khc_ota"))
print("wrote", OUT.replace("khc_sense", "khc_ota"), "nets on spines", len(SPINE_NETS))
DRAW[0] = sense

# ---------------------------------------------------------------- core
# The standalone cells keep their pins; inside the core they lose them and
# the core's own pins are labelled in the top cell.
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
sense.write(OUT)
print("wrote", OUT)
for cell in (sense, ota):
    for metal in METALS:
        for datatype in (2, 25):
            cell.shapes(ly.layer(LAYERS[metal][0], datatype)).clear()

top = ly.create_cell("khc_core")
DRAW[0] = top
OTA_X = -60.0
OTA_Y = VSD_BAR[1] + 12.0
place(sense, 0, 0)
place(ota, OTA_X, OTA_Y)

# links under the OTA: one Metal4 track each, Metal5 down from the spines.
# The OTA sits above the sense array, left-aligned with the pass device.
LINK_Y = {net: VSD_BAR[1] + 2.0 + 0.8 * i for i, net in enumerate(["INP", "OUT", "KGND", "VDD", "VSS", "VR"])}


def link(net, x, low):
    """Track of net from x to its OTA spine, entered from Metal<low> at x."""
    y = LINK_Y[net]
    sx_ = OTA_X + SPINE_X[net]
    rect("m4", min(x, sx_) - 0.25, y - 0.15, max(x, sx_) + 0.25, y + 0.15)
    rect("v4", sx_ - 0.095, y - 0.095, sx_ + 0.095, y + 0.095)
    rect("m5", sx_ - 0.2, y - 0.2, sx_ + 0.2, OTA_Y + SPINE_SPAN[net][0])
    if low == 3:
        rect("v3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# OTA input from M3's drain island: the Metal4 line out of the array and a
# track to the INP spine, current-free
rect("m4", XC - 0.85, LINE_TOP - 0.5, XC + 0.85, LINK_Y["INP"] + 0.15)
link("INP", XC, 4)

# pass gate: the Metal2 spine of M5 up to Metal4
gx = (VG_SPINES[0][0] + VG_SPINES[0][1]) / 2
rect("m2", VG_SPINES[0][0], PASS_TOP, VG_SPINES[0][1], LINK_Y["OUT"] + 0.2)
rect("v2", gx - 0.095, LINK_Y["OUT"] - 0.095, gx + 0.095, LINK_Y["OUT"] + 0.095)
rect("m3", gx - 0.2, LINK_Y["OUT"] - 0.2, gx + 0.2, LINK_Y["OUT"] + 0.2)
link("OUT", gx, 3)

# KGND: from the pad under the SSTAR pin round the left of the pass device
# (Metal4 1 um x 140 um, Metal3 0.8 um x 110 um: about 25 ohm, carrying the
# limiter's 2 uA, so its reference moves by 50 uV)
kx = (LINE[0] + LINE[1]) / 2
ky = KGND_END + 1.0
rect("tv1", kx - 0.21, ky - 0.21, kx + 0.21, ky + 0.21)
rect("m5", kx - 0.5, ky - 0.5, kx + 0.5, ky + 0.5)
rect("v4", kx - 0.095, ky - 0.095, kx + 0.095, ky + 0.095)
west = FOOT_BAR[0] - 4.0
rect("m4", west - 0.4, ky - 0.5, kx + 0.5, ky + 0.5)
rect("v3", west - 0.095, ky - 0.095, west + 0.095, ky + 0.095)
rect("m3", west - 0.4, ky - 0.5, west + 0.4, LINK_Y["KGND"] + 0.2)
link("KGND", west, 3)

# supplies: the left VDD spine and the upper VSS bar of the arrays
vx = (VDD_SPINES[0][0] + VDD_SPINES[0][1]) / 2
vy = VSS_BAR_HIGH[0] - 2.0
rect("v2", vx - 0.095, vy - 0.095, vx + 0.095, vy + 0.095)
rect("m2", vx - 0.3, vy - 0.3, vx + 0.3, LINK_Y["VDD"] + 0.2)
rect("v2", vx - 0.095, LINK_Y["VDD"] - 0.095, vx + 0.095, LINK_Y["VDD"] + 0.095)
rect("m3", vx - 0.2, LINK_Y["VDD"] - 0.2, vx + 0.2, LINK_Y["VDD"] + 0.2)
link("VDD", vx, 3)
sxv = ARRAY_X[0] + 6.0
rect("m3", sxv - 0.3, VSS_BAR_HIGH[0], sxv + 0.3, LINK_Y["VSS"] + 0.2)
link("VSS", sxv, 3)

# the DAC's VR line: Metal5 up and out to the right edge, about 3 ohm in
# all, outside the sense loop
vrx = (CORRIDOR_M45[0] + CORRIDOR_M45[1]) / 2
rect("m5", CORRIDOR_M45[0], LINE_TOP - 1.0, CORRIDOR_M45[1], LINK_Y["VR"] + 0.3)
rect("v4", vrx - 0.095, LINK_Y["VR"] - 0.095, vrx + 0.095, LINK_Y["VR"] + 0.095)
EAST = ARRAY_X[1] + 8.0
rect("m4", vrx - 0.3, LINK_Y["VR"] - 0.3, EAST, LINK_Y["VR"] + 0.3)
rect("m5", vrx - 0.3, LINK_Y["VR"] - 0.3, EAST, LINK_Y["VR"] + 3.0)
via_array(4, EAST - 3.0, LINK_Y["VR"] - 0.3, EAST, LINK_Y["VR"] + 0.3)

# core pins
pin("m5", "VR", EAST - 3.0, LINK_Y["VR"] - 0.3, EAST, LINK_Y["VR"] + 3.0)
pin("tm1", "FOOT", FOOT_BAR[0], PASS_TOP - 4.0, FOOT_BAR[1], PASS_TOP + 0.4)
pin("m2", "VG", VG_SPINES[0][0], PASS_TOP - 2.0, VG_SPINES[0][1], PASS_TOP + 1.0)
pin("tm2", "VSD", *VS_TAP)
pin("tm2", "SSTAR", XC - 2.0, SSTAR_BAR[0], XC + 2.0, SSTAR_BAR[1])
for net in ["INN", "IB", "CAL", "BAL", "HALF", "VG0"] + ["T%d" % k for k in range(7)]:
    x = OTA_X + SPINE_X[net]
    pin("m5", net, x - 0.2, OTA_Y + OTA_TOP + 1.0, x + 0.2, OTA_Y + OTA_TOP + 2.0)
for net, (x1, x2) in SUPPLY_SPINES.items():
    pin("tm1", net, OTA_X + x1, OTA_Y + OTA_TOP, OTA_X + x2, OTA_Y + OTA_TOP + 2.0)
top.write(OUT.replace("khc_sense", "khc_core"))
print("wrote", OUT.replace("khc_sense", "khc_core"))
