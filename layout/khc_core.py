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

# Kelvin variant (-rd kelvin=1): M5's source bar joins M4's drain bar and
# M3's source joins the source stripe beside it, for a khc_sense without the
# VSB and KGND ports; the default keeps the schematic's ports.
KELVIN = globals().get("kelvin", "0") == "1"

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
        text = {k: (v if isinstance(v, (str, int)) else "%gu" % v) for k, v in params.items()}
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

# TopMetal1: one stripe per band; the corridor over slot 18 carries M3's own
# lines, so the stripes stop 1.64 um from them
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
    if (i <= M3_S_BAND and not KELVIN) or i == M3_D_BAND:
        pieces = [(ARRAY_X[0], CORRIDOR[0]), (CORRIDOR[1], ARRAY_X[1])]
    else:
        pieces = [ARRAY_X]
    for x1, x2 in pieces:
        rect("tm1", x1, lo, x2, hi)
        STRIPES.append((x1, lo, x2, hi, kind))
BOTTOM = STRIPES[0][1]
TOP = STRIPES[-1][3]

# M3's own lines. Its source island runs down the corridor to the KGND pin:
# TopMetal1 2.26 um x 44 um, 19 squares, about 0.35 ohm at 18 mohm/sq, in
# series with R3 and carrying the replica current. Its drain island drops
# through TopVia1 to the VR line (Metal5 4.3 um x 44 um, about 0.9 ohm,
# the DAC current) and, next to M3's tower, to the OTA input line (Metal4
# 1.7 um x 46 um, about 2.4 ohm, current-free). The VR pin sits on the
# island, where the OTA's input is taken.
band_s = [b for b in STRIPES if abs((b[1] + b[3]) / 2 - BANDS[M3_S_BAND][0]) < 5][0]
band_d = [b for b in STRIPES if abs((b[1] + b[3]) / 2 - BANDS[M3_D_BAND][0]) < 5][0]
KGND_END = BOTTOM - 6.0
if not KELVIN:
    rect("tm1", LINE[0], KGND_END, LINE[1], band_s[3])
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
# TopMetal2 over 53 to 57 um of column width, 15 to 16 mohm end to end at
# 11 mohm/sq, about 5 mohm from its bar to the average unit. The per-unit
# towers (4 x 12 vias of 9 ohm, 2 TopVia1 of 2.2 ohm: about 4 ohm a side)
# are identical on M3 and M4 and drop out of the ratio.
COLUMN_W, COLUMN_GAP = 13.3, 2.0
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

# sense pins: the drain tap at M3, the source star in the middle of the bar
pin("tm2", "VSD", XC - 2.0, sy(M3_ROW, 0.0), XC + 2.0, sy(M3_ROW, FINGER_W))
pin("tm2", "SSTAR", XC - 2.0, SSTAR_BAR[0], XC + 2.0, SSTAR_BAR[1])
if not KELVIN:
    pin("tm1", "KGND", LINE[0], KGND_END, LINE[1], KGND_END + 2.0)
pin("tm1", "VR", LINE[0], d_tower_top - 1.0, LINE[1], d_tower_top)
pin("m3", "VDD", VDD_SPINES[0][0], VSS_BAR_HIGH[0] - 3.0, VDD_SPINES[0][1], VSS_BAR_HIGH[0] - 1.0)
pin("m3", "VSS", ARRAY_X[0], VSS_BAR_LOW[0], ARRAY_X[0] + 4.0, VSS_BAR_LOW[1])

# ---------------------------------------------------------------- pass device
# M5: four rows of two 45-finger halves, a substrate tap at both ends and in
# the middle of each row. Sources down, drains up, each column through its
# own via stack to a Metal5 strap and TopMetal1; drains (FOOT) leave to the
# left, sources (VSB) to the right towards M4's drains.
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
# the VSB bar on the right. Each stripe is 2.8 um wide and about 64 um long
# (0.41 ohm); fed from one end and drained along the row, the four in
# parallel are about 36 mohm (0.7 mV at 20 mA) on each side, outside the
# sense loop.
FOOT_BAR = (PASS_X0 - 12.0, PASS_X0 - 6.0)
VSB_BAR = (PASS_X1 + 5.0, ARRAY_X[0] - 4.0)
for row in range(PASS_ROWS[0]):
    y0 = PASS_Y0 + row * PASS_ROW_PITCH
    rect("tm1", FOOT_BAR[0], y0 + D_STRAP[0] - 0.4, VSB_BAR[0] - 1.64, y0 + D_STRAP[1] + 0.4)
    rect("tm1", FOOT_BAR[1] + 1.64, y0 + S_STRAP[0] - 0.4, VSB_BAR[1], y0 + S_STRAP[1] + 0.4)
rect("tm1", FOOT_BAR[0], PASS_BOTTOM - 0.4, FOOT_BAR[1], PASS_TOP + 0.4)
rect("tm1", VSB_BAR[0], PASS_BOTTOM - 0.4, VSB_BAR[1], PASS_TOP + 0.4)
if KELVIN:
    rect("tm1", VSB_BAR[0], PASS_TOP, VSB_BAR[1], VSD_BAR[1])
    rect("tm2", VSB_BAR[0], VSD_BAR[0], ARRAY_X[0] + 1.0, VSD_BAR[1])
    via_array(6, VSB_BAR[0], VSD_BAR[0], VSB_BAR[1], VSD_BAR[1])

pin("tm1", "FOOT", FOOT_BAR[0], PASS_TOP - 4.0, FOOT_BAR[1], PASS_TOP + 0.4)
if not KELVIN:
    pin("tm1", "VSB", VSB_BAR[0], PASS_TOP - 4.0, VSB_BAR[1], PASS_TOP + 0.4)
pin("m2", "VG", VG_SPINES[0][0], PASS_TOP - 2.0, VG_SPINES[0][1], PASS_TOP + 1.0)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
sense.write(OUT)
print("wrote", OUT)
