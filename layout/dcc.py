"""Athalf's drawn cells in gdstk: the corrector's (dcc_driver, dcc_comparator, dcc_pair,
dcc_detector) and the bias block (bias).

    python3 layout/dcc.py [CELL ...]      default: every cell; writes build/gds/CELL.gds

Each cell is placed and wired by hand from rectangles on sky130A's layers; the top cell of
each file is named CELL. Rule values are from the kit's decks:
$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc and
$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech (style drc, variant full); the rule names
in the comments are theirs. All coordinates are in um on the 5 nm grid.
"""
import math
import os
import sys

import gdstk

# ------------------------------------------------------------------------------------------
# 1. Layer table and rule constants (sky130A)
# ------------------------------------------------------------------------------------------
LAYER = {                       # name: (GDS layer, datatype)
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

GRID = 0.005
NW_W, NW_S = 0.84, 1.27          # nwell.1, nwell.2a
NW_ENC_PDIFF = 0.18              # diff/tap.8 (Magic): nwell enclosure of p+ diffusion
NW_ENC_NTAP = 0.18               # diff/tap.10 (Magic): nwell enclosure of n+ tap
NW_S_NDIFF = 0.34                # diff/tap.9 (Magic): n+ diffusion (and p+ tap here) to nwell
DIFF_W, DIFF_S = 0.15, 0.27      # difftap.1, difftap.3 (diff and tap)
FET_W_MIN = 0.42                 # difftap.2 for a transistor; nfet_01v8_lvt has no model below
POLY_W, POLY_S = 0.15, 0.21      # poly.1a, poly.2
POLY_DIFF_S = 0.075              # poly.4
POLY_EXT = 0.13                  # poly.8: poly past diffusion
SD_LEN = 0.29                    # source/drain strip length; >= poly.7 (0.25); ad = 0.29 W
LICON, LICON_S = 0.17, 0.17      # licon.1, licon.2
LICON_DIFF_ENC = 0.06            # licon.5c (0.06 in one direction; 0.04 licon.5a): 0.06 used
LICON_TAP_ENC = 0.12             # licon.7: tap enclosure in one direction (used all round)
LICON_GATE_S = 0.055             # licon.11: diffusion contact to gate
LICON_POLY_ENC = 0.05            # licon.8
LICON_POLY_ENC1 = 0.08           # licon.8a (one direction)
POLYCON_DIFF_S = 0.235           # licon.14 (0.19), and licon.9 + psdm.5a to p+ diff (0.235)
NPC_ENC = 0.10                   # npc around a poly contact (sky130A.tech grows NPC by 0.1 um)
NPC_W = 0.27                     # npc.1
NPC_LICON_S = 0.09               # licon.4: diffusion contact to npc
GATE_STRAP_GAP = 0.20            # diffusion edge to the gate strap's poly bar (>= 0.235 - 0.05)
IMP_ENC = 0.125                  # nsd/psd enclosure of diffusion (psd.5a, nsd.5a)
IMP_W = 0.38                     # nsdm.2, psdm.2
LVTN_ENC = 0.18                  # lvtn enclosure of the gate (SkyWater lvtn.4b; in neither deck)
LVTN_W = 0.38                    # lvtn.1a
LI_W, LI_S = 0.17, 0.17          # li.1, li.3
LI_ENC1 = 0.08                   # li.5: li past licon in one direction
LI_AREA = 0.0561                 # li.6
MCON, MCON_S = 0.17, 0.19        # ct.1, ct.2
M1_ENC, M1_ENC1 = 0.03, 0.06     # 791_m1.4, m1.5 (one of two adjacent edges)
M1_W, M1_S, M1_AREA = 0.14, 0.14, 0.083   # m1.1, m1.2, m1.6
VIA1, VIA1_S = 0.15, 0.17        # via.1a, via.2
VIA1_M1_ENC, VIA1_M1_ENC1 = 0.055, 0.085  # via.4a, via.5a
VIA1_M2_ENC, VIA1_M2_ENC1 = 0.055, 0.085  # m2.4, m2.5
M2_W, M2_S, M2_AREA = 0.14, 0.14, 0.0676  # m2.1, m2.2, m2.6
VIA2, VIA2_S = 0.20, 0.20        # via2.1a, via2.2
VIA2_M2_ENC, VIA2_M2_ENC1 = 0.04, 0.085   # via2.4, via2.5
VIA2_M3_ENC = 0.065              # m3.4
M3_W, M3_S, M3_AREA = 0.30, 0.30, 0.24    # m3.1, m3.2, m3.6
VIA3, VIA3_S = 0.20, 0.20        # via3.1, via3.2
VIA3_M3_ENC, VIA3_M3_ENC1 = 0.06, 0.09    # via3.4, via3.5
VIA3_M4_ENC = 0.065              # m4.3
M4_W, M4_S, M4_AREA = 0.30, 0.30, 0.24    # m4.1, m4.2, m4.4a
TAP_W = 0.41                     # a contacted tap strip: licon + 2 x licon.7

# conductor order and the cut between each pair: (cut, size, space, enc below, enc above);
# enclosures are the larger (one-direction) values, used on every side
STACK = ["poly", "li", "m1", "m2", "m3", "m4"]
CUT = {
    ("poly", "li"): ("licon", LICON, LICON_S, LICON_POLY_ENC1, LI_ENC1),
    ("li", "m1"): ("mcon", MCON, MCON_S, 0.0, M1_ENC1),
    ("m1", "m2"): ("via1", VIA1, VIA1_S, VIA1_M1_ENC1, VIA1_M2_ENC1),
    ("m2", "m3"): ("via2", VIA2, VIA2_S, VIA2_M2_ENC1, VIA2_M3_ENC),
    ("m3", "m4"): ("via3", VIA3, VIA3_S, VIA3_M3_ENC1, VIA3_M4_ENC),
}
MIN_W = {"poly": POLY_W, "li": LI_W, "m1": M1_W, "m2": M2_W, "m3": M3_W, "m4": M4_W}
MIN_AREA = {"poly": 0.0, "li": LI_AREA, "m1": M1_AREA, "m2": M2_AREA, "m3": M3_AREA,
            "m4": M4_AREA}


# ------------------------------------------------------------------------------------------
# 2. Primitives. A rectangle is a tuple (x0, y0, x1, y1) in um.
# ------------------------------------------------------------------------------------------
def snap(v):
    return round(round(v / GRID) * GRID, 4)


def snap_down(v):
    return round(math.floor(v / GRID + 1e-6) * GRID, 4)


def grow(r, d, dy=None):
    dy = d if dy is None else dy
    return (snap(r[0] - d), snap(r[1] - dy), snap(r[2] + d), snap(r[3] + dy))


def cx(r):
    return snap((r[0] + r[2]) / 2)


def cy(r):
    return snap((r[1] + r[3]) / 2)


def box(cell, layer, x0, y0, x1, y1):
    """Rectangle on a layer of LAYER; returns it as (x0, y0, x1, y1)."""
    r = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    ly, dt = LAYER[layer]
    cell.add(gdstk.rectangle(r[:2], r[2:], layer=ly, datatype=dt))
    return r


def rbox(cell, layer, r):
    return box(cell, layer, *r)


def label(cell, text, r, layer="m1"):
    """Port label: text at the centre of rectangle r (already drawn on `layer`), and the
    pin shape over r (the kit's text and pin purposes)."""
    ly, tt = TEXT[layer]
    cell.add(gdstk.Label(text, (cx(r), cy(r)), layer=ly, texttype=tt))
    ly, dt = PIN[layer]
    cell.add(gdstk.rectangle(r[:2], r[2:], layer=ly, datatype=dt))


def _fit(a0, a1, size, space, enc):
    """Positions (lower edges) of as many cuts as fit in [a0, a1] with `enc` at both ends,
    centred on the grid."""
    n = int(math.floor((a1 - a0 - 2 * enc + space) / (size + space) + 1e-6))
    if n < 1:
        return []
    span = n * size + (n - 1) * space
    start = snap(a0 + enc + snap_down((a1 - a0 - 2 * enc - span) / 2))
    return [snap(start + i * (size + space)) for i in range(n)]


def cuts(cell, layer, r, size, space, enc, ency=None):
    """Fill rectangle r with square cuts on `layer`; enc (x) and ency (y) from r's edges.
    Returns the cuts' bounding box, or None when none fits."""
    ency = enc if ency is None else ency
    xs = _fit(r[0], r[2], size, space, enc)
    ys = _fit(r[1], r[3], size, space, ency)
    for x in xs:
        for y in ys:
            box(cell, layer, x, y, x + size, y + size)
    if not xs or not ys:
        return None
    return (xs[0], ys[0], snap(xs[-1] + size), snap(ys[-1] + size))


def _min_area(layer, r):
    """Stretch r along its longer side until it meets the layer's minimum area and width."""
    w = max(r[2] - r[0], MIN_W[layer])
    h = max(r[3] - r[1], MIN_W[layer])
    r = (snap(cx(r) - w / 2), snap(cy(r) - h / 2), snap(cx(r) + w / 2), snap(cy(r) + h / 2))
    a = MIN_AREA[layer]
    if (r[2] - r[0]) * (r[3] - r[1]) < a + 1e-4:
        if r[2] - r[0] >= r[3] - r[1]:
            w = math.ceil(a / (r[3] - r[1]) / GRID / 2 + 1) * GRID * 2
            r = (snap(cx(r) - w / 2), r[1], snap(cx(r) + w / 2), r[3])
        else:
            h = math.ceil(a / (r[2] - r[0]) / GRID / 2 + 1) * GRID * 2
            r = (r[0], snap(cy(r) - h / 2), r[2], snap(cy(r) + h / 2))
    return r


def stack(cell, x, y, bot, top, nx=1, ny=1):
    """Contact/via stack centred at (x, y) from conductor `bot` to `top` (poly, li, m1, m2,
    m3, m4), nx by ny cuts at each level. Draws every pad (poly pad with its npc when bot is
    poly) with each rule's larger enclosure on all sides and minimum area. Returns a dict
    layer -> pad rectangle."""
    i0, i1 = STACK.index(bot), STACK.index(top)
    pads = {}
    arrays = {}
    for i in range(i0, i1):
        lo, hi = STACK[i], STACK[i + 1]
        name, size, space, enc_lo, enc_hi = CUT[(lo, hi)]
        w = nx * size + (nx - 1) * space
        h = ny * size + (ny - 1) * space
        x0, y0 = snap(x - w / 2), snap(y - h / 2)
        for a in range(nx):
            for b in range(ny):
                px, py = snap(x0 + a * (size + space)), snap(y0 + b * (size + space))
                box(cell, name, px, py, px + size, py + size)
        arr = (x0, y0, snap(x0 + w), snap(y0 + h))
        arrays[i] = arr
        for lay, enc in ((lo, enc_lo), (hi, enc_hi)):
            r = grow(arr, enc)
            if lay in pads:
                p = pads[lay]
                r = (min(p[0], r[0]), min(p[1], r[1]), max(p[2], r[2]), max(p[3], r[3]))
            pads[lay] = r
    for lay, r in pads.items():
        pads[lay] = rbox(cell, lay, _min_area(lay, r))
    if bot == "poly":
        n = grow(arrays[i0], NPC_ENC)
        rbox(cell, "npc", _widen(n, NPC_W))
    return pads


def _widen(r, wmin):
    w = max(r[2] - r[0], wmin)
    h = max(r[3] - r[1], wmin)
    return (snap(cx(r) - w / 2), snap(cy(r) - h / 2), snap(cx(r) + w / 2), snap(cy(r) + h / 2))


def vias(cell, r, bot, top):
    """Fill the overlap rectangle r (already drawn on every conductor from bot to top) with
    cuts at each level, each rule's larger enclosure from r's edges. Returns None."""
    i0, i1 = STACK.index(bot), STACK.index(top)
    for i in range(i0, i1):
        name, size, space, enc_lo, enc_hi = CUT[(STACK[i], STACK[i + 1])]
        if cuts(cell, name, r, size, space, max(enc_lo, enc_hi)) is None:
            raise ValueError(f"no {name} fits in {r}")


def wire(cell, layer, x0, y0, x1, y1, w):
    """Straight wire of width w from (x0, y0) to (x1, y1), horizontal or vertical; its
    ends extend w/2 past the points. Returns its rectangle."""
    if abs(y1 - y0) < 1e-9:
        return box(cell, layer, min(x0, x1) - w / 2, y0 - w / 2, max(x0, x1) + w / 2, y0 + w / 2)
    if abs(x1 - x0) < 1e-9:
        return box(cell, layer, x0 - w / 2, min(y0, y1) - w / 2, x0 + w / 2, max(y0, y1) + w / 2)
    raise ValueError("wire: horizontal or vertical only")


def tap(cell, r, kind="p"):
    """Substrate tap (kind 'p': p+ in psdm, for vss) or n-well tap (kind 'n': n+ in nsdm;
    the caller's nwell must enclose it by NW_ENC_NTAP) over rectangle r, both sides at least
    TAP_W; contacted on li and m1 over its whole area (licon.7, licon.16). Returns r."""
    if min(r[2] - r[0], r[3] - r[1]) < TAP_W - 1e-9:
        raise ValueError(f"tap narrower than {TAP_W}: {r}")
    rbox(cell, "tap", r)
    rbox(cell, "psdm" if kind == "p" else "nsdm", grow(r, IMP_ENC))
    rbox(cell, "li", r)
    rbox(cell, "m1", r)
    cuts(cell, "licon", r, LICON, LICON_S, LICON_TAP_ENC)
    cuts(cell, "mcon", r, MCON, MCON_S, M1_ENC1)
    return r


def guard_ring(cell, r, kind="p", w=TAP_W):
    """Closed tap ring whose outer edge is rectangle r, w wide (kind 'p': p+ substrate ring
    for vss; 'n': n+ ring, the caller draws the nwell). Tap, li and m1 cover the whole ring;
    contacts fill each side, the side columns kept clear of the rows' contacts.
    Returns (outer, inner) rectangles."""
    x0, y0, x1, y1 = r
    inner = (snap(x0 + w), snap(y0 + w), snap(x1 - w), snap(y1 - w))
    sides = [(x0, y0, x1, inner[1]), (x0, inner[3], x1, y1),
             (x0, inner[1], inner[0], inner[3]), (inner[2], inner[1], x1, inner[3])]
    for s in sides:
        rbox(cell, "tap", s)
        rbox(cell, "li", s)
        rbox(cell, "m1", s)
    imp = "psdm" if kind == "p" else "nsdm"
    for s in sides[:2]:
        rbox(cell, imp, grow(s, IMP_ENC))
        cuts(cell, "licon", s, LICON, LICON_S, LICON_TAP_ENC)
        cuts(cell, "mcon", s, MCON, MCON_S, M1_ENC1)
    for s in sides[2:]:
        rbox(cell, imp, grow(s, IMP_ENC))
        cuts(cell, "licon", grow(s, 0, -0.05), LICON, LICON_S, LICON_TAP_ENC)
        cuts(cell, "mcon", grow(s, 0, -0.13), MCON, MCON_S, M1_ENC1)
    return r, inner


class Mos:
    """What mos() drew: s and d (m1 strip rectangles of the sources and drains, left to
    right), g (m1 rectangles of the gate straps), diff, poly (fingers), bbox (with
    implants), wf (width of a finger), pitch (finger pitch)."""

    def __init__(self, **kw):
        self.__dict__.update(kw)


def mos(cell, x, y, kind, w, l, nf, gate="top", well=True, swap=False, gate_x=None):
    """MOSFET of nf fingers, the diffusion's lower-left corner at (x, y); kind is
    'nfet_01v8', 'nfet_01v8_lvt' or 'pfet_01v8'; w total width (w/nf >= 0.42 per finger),
    l 0.15 to 8. Vertical poly fingers; strip k (k = 0..nf, left to right, SD_LEN long)
    is a source for k even (a drain if swap), contacted on li and m1 over the finger's
    height. Gate strap over all fingers: poly bar on the 'top', 'bottom' or 'both' sides,
    contacted to li and an m1 bar (gate_strap); 'none' draws no strap, the fingers end
    POLY_EXT past the diffusion (straps and dummy ties are then drawn with gate_strap and
    dummy_tie). gate_x = (x0, x1) widens the bars. Implant nsdm/psdm by IMP_ENC; lvtn
    for the lvt; an nwell by NW_ENC_PDIFF for the pfet when well. Returns a Mos; its m1
    strips span the diffusion's height exactly, the caller extends them."""
    wf = snap(w / nf)
    if abs(wf * nf - w) > 0.01 * w:
        raise ValueError(f"w/nf off the grid: {w}/{nf}")
    if wf < FET_W_MIN - 1e-9 or not 0.15 - 1e-9 <= l <= 8 + 1e-9:
        raise ValueError(f"finger size out of range: wf {wf} l {l}")
    pitch = snap(l + SD_LEN)
    dx1 = snap(x + nf * l + (nf + 1) * SD_LEN)
    diff = box(cell, "diff", x, y, dx1, y + wf)
    pch = kind.startswith("pfet")
    rbox(cell, "psdm" if pch else "nsdm", grow(diff, IMP_ENC))
    if pch and well:
        rbox(cell, "nwell", grow(diff, NW_ENC_PDIFF))
    if kind.endswith("lvt"):
        rbox(cell, "lvtn", grow(diff, LVTN_ENC))
    poly = []
    for i in range(nf):
        fx = snap(x + SD_LEN + i * pitch)
        poly.append(box(cell, "poly", fx, y - POLY_EXT, fx + l, y + wf + POLY_EXT))
    s, d = [], []
    m1w = snap(VIA1 + 2 * VIA1_M1_ENC)            # 0.26: room for a via1 on the strip
    for k in range(nf + 1):
        sx = snap(x + k * pitch)
        lr = (snap(sx + (SD_LEN - LICON) / 2), y, snap(sx + (SD_LEN + LICON) / 2), snap(y + wf))
        la = cuts(cell, "licon", lr, LICON, LICON_S, 0.0, LICON_DIFF_ENC)
        box(cell, "li", la[0], la[1] - LI_ENC1, la[2], la[3] + LI_ENC1)
        cuts(cell, "mcon", (la[0], max(snap(y + M1_ENC1), snap(la[1] - LI_ENC1)), la[2],
                            min(snap(y + wf - M1_ENC1), snap(la[3] + LI_ENC1))), MCON, MCON_S, 0.0)
        m = box(cell, "m1", sx + SD_LEN / 2 - m1w / 2, y, sx + SD_LEN / 2 + m1w / 2, y + wf)
        (s if (k % 2 == 0) != swap else d).append(m)
    bb = grow(diff, max(IMP_ENC, NW_ENC_PDIFF if pch and well else 0))
    m = Mos(s=s, d=d, g=[], diff=diff, poly=poly, bbox=bb, wf=wf, pitch=pitch,
            kind=kind, nf=nf, w=w, l=l)
    sides = {"top": ["top"], "bottom": ["bottom"], "both": ["top", "bottom"], "none": []}[gate]
    for side in sides:
        m.g.append(gate_strap(cell, m, range(nf), side, gate_x=gate_x))
    return m


BAR_H = snap(LICON + 2 * LICON_POLY_ENC)        # 0.27: a gate strap's poly bar


def gate_strap(cell, m, fingers, side, offset=0.0, gate_x=None, m1_x=None):
    """Gate strap of a Mos m over the fingers listed (indices 0..nf-1): a poly bar BAR_H
    high, GATE_STRAP_GAP + offset past the diffusion on `side` ('top' or 'bottom'), from
    the first listed finger to the last (gate_x widens the poly, m1_x only the m1 bar),
    the listed fingers extended to it; licons, npc, li bar, mcons and an m1 bar over it.
    A second strap on the same side takes offset >= BAR_H + POLY_S and joins fingers that
    pass beside the first one's bar. Returns the m1 bar; extends m.bbox."""
    fingers = sorted(fingers)
    gx0, gx1 = m.poly[fingers[0]][0], m.poly[fingers[-1]][2]
    if gate_x is not None:
        gx0, gx1 = min(gx0, gate_x[0]), max(gx1, gate_x[1])
    wmin = LICON + 2 * LICON_POLY_ENC1
    if gx1 - gx0 < wmin:
        c = (gx0 + gx1) / 2
        gx0, gx1 = snap(c - wmin / 2), snap(c + wmin / 2)
    if side == "top":
        b0 = snap(m.diff[3] + GATE_STRAP_GAP + offset)
    else:
        b0 = snap(m.diff[1] - GATE_STRAP_GAP - offset - BAR_H)
    bar = box(cell, "poly", gx0, b0, gx1, b0 + BAR_H)
    for i in fingers:
        f = m.poly[i]
        if side == "top":
            box(cell, "poly", f[0], f[3], f[2], b0 + BAR_H)
            m.poly[i] = (f[0], f[1], f[2], snap(b0 + BAR_H))
        else:
            box(cell, "poly", f[0], b0, f[2], f[1])
            m.poly[i] = (f[0], b0, f[2], f[3])
    lr = (snap(gx0 + LICON_POLY_ENC1), snap(b0 + LICON_POLY_ENC),
          snap(gx1 - LICON_POLY_ENC1), snap(b0 + LICON_POLY_ENC + LICON))
    la = cuts(cell, "licon", lr, LICON, LICON_S, 0.0)
    rbox(cell, "npc", _widen(grow(la, NPC_ENC), NPC_W))
    li = rbox(cell, "li", _min_area("li", (la[0] - LI_ENC1, la[1], la[2] + LI_ENC1, la[3])))
    ma = cuts(cell, "mcon", li, MCON, MCON_S, 0.0)
    r = (ma[0] - M1_ENC1, bar[1], ma[2] + M1_ENC1, bar[3])
    if m1_x is not None:
        r = (min(r[0], m1_x[0]), r[1], max(r[2], m1_x[1]), r[3])
    g = rbox(cell, "m1", _min_area("m1", r))
    m.bbox = (m.bbox[0], min(m.bbox[1], b0), m.bbox[2], max(m.bbox[3], b0 + BAR_H))
    return g


def dummy_tie(cell, m, finger, side):
    """Ties the gate of an end finger (0 or nf-1) of Mos m to its outer strip (strip 0 or
    nf): a poly pad GATE_STRAP_GAP past the diffusion on `side`, over the outer strip, and
    an li jumper from the strip's li to the pad's licon. Returns None."""
    k = 0 if finger == 0 else m.nf
    if finger not in (0, m.nf - 1):
        raise ValueError("dummy_tie: an end finger only")
    f = m.poly[finger]
    sx = snap(m.diff[0] + k * m.pitch)
    lx0 = snap(sx + (SD_LEN - LICON) / 2)
    lx1 = snap(lx0 + LICON)
    if side == "top":
        b0 = snap(m.diff[3] + GATE_STRAP_GAP)
        box(cell, "poly", f[0], f[3], f[2], b0 + BAR_H)
        m.poly[finger] = (f[0], f[1], f[2], snap(b0 + BAR_H))
    else:
        b0 = snap(m.diff[1] - GATE_STRAP_GAP - BAR_H)
        box(cell, "poly", f[0], b0, f[2], f[1])
        m.poly[finger] = (f[0], b0, f[2], f[3])
    if finger == 0:
        box(cell, "poly", lx0 - LICON_POLY_ENC1, b0, f[2], b0 + BAR_H)
    else:
        box(cell, "poly", f[0], b0, lx1 + LICON_POLY_ENC1, b0 + BAR_H)
    ly0 = snap(b0 + LICON_POLY_ENC)
    lic = box(cell, "licon", lx0, ly0, lx1, ly0 + LICON)
    rbox(cell, "npc", _widen(grow(lic, NPC_ENC), NPC_W))
    if side == "top":
        box(cell, "li", lx0, m.diff[3] - 0.3, lx1, lic[3] + LI_ENC1)
    else:
        box(cell, "li", lx0, lic[1] - LI_ENC1, lx1, m.diff[1] + 0.3)
    m.bbox = (m.bbox[0], min(m.bbox[1], b0), m.bbox[2], max(m.bbox[3], b0 + BAR_H))


def extend(cell, strips, y0, y1, layer="m1"):
    """Extend each strip rectangle (in x, as drawn) to cover y0..y1; returns the new ones."""
    return [box(cell, layer, r[0], min(r[1], y0), r[2], max(r[3], y1)) for r in strips]


def bus_m1(cell, strips, y0, y1):
    """Join m1 strips with an m1 bar y0..y1 beside them: each strip is extended to the bar.
    Returns the bar."""
    extend(cell, strips, y0, y1)
    return box(cell, "m1", min(r[0] for r in strips), y0, max(r[2] for r in strips), y1)


def bus_m2(cell, strips, y0, y1, x0=None, x1=None):
    """Join m1 strips with an m2 bar y0..y1 across them (inside the strips' height), a via1
    column on each strip. Returns the bar."""
    bx0 = min(r[0] for r in strips) if x0 is None else x0
    bx1 = max(r[2] for r in strips) if x1 is None else x1
    bar = box(cell, "m2", bx0, y0, bx1, y1)
    for r in strips:
        if r[1] > y0 + 1e-9 or r[3] < y1 - 1e-9:
            raise ValueError(f"bus_m2: strip {r} does not span {y0}..{y1}")
        cuts(cell, "via1", (r[0], y0, r[2], y1), VIA1, VIA1_S, VIA1_M1_ENC, VIA1_M1_ENC1)
    return bar


def nwell_for(cell, r):
    """n-well over rectangle r, widened to nwell.1."""
    return rbox(cell, "nwell", _widen(r, NW_W))


# res_high_po as Magic reads it (sky130A.tech, cifinput): xhrpoly where poly, POLYRES, RPM,
# PSDM and NPC overlap; each head (poly in RPM outside POLYRES, grown 0.08 into the body) is
# its contact xpc. Extracted w is the poly's width and l the POLYRES length
# (xhrpoly + 0.16), so POLYRES is drawn exactly l long.
RES_HEAD = 2.1       # poly past POLYRES: xpc 2.18 >= 2.16 ("poly contact extends resistor", licon.1c + li.5)
RES_RPM = 0.2        # RPM (and PSDM) past the poly, and at least RPM_W across
RPM_W = 1.27         # rpm.1a: min. rpm width (a w 0.69 resistor's RPM is widened to it)
RES_NPC = 0.095      # NPC past the poly, as Magic writes it
RES_SLOT = (0.19, 2.0, 0.35)   # head licons: width, length, space (licon.1b, licon.1c, licon.2b)
RES_CLEAR = 0.6      # resistor poly to any diffusion or other poly >= 0.525 (rpm.3 + rpm.6 + nsd.5a), 0.48 (poly.9)


def res_high_po(cell, x, y, w, l, vertical=True):
    """sky130_fd_pr__res_high_po of width w and body length l centred at (x, y), its body
    along y (vertical) or x: poly, POLYRES over the body, RPM, PSDM, NPC, and at each head
    licon slots, li and m1 with mcons. Returns the heads' m1 rectangles, low end first."""
    h = l / 2 + RES_HEAD

    def rect(a0, b0, a1, b1):        # a along the body, b across it
        if vertical:
            return (x + b0, y + a0, x + b1, y + a1)
        return (x + a0, y + b0, x + a1, y + b1)

    rbox(cell, "poly", rect(-h, -w / 2, h, w / 2))
    rbox(cell, "polyres", rect(-l / 2, -w / 2, l / 2, w / 2))
    across = max(RPM_W / 2, w / 2 + RES_RPM)           # rpm.1a on a narrow resistor
    rbox(cell, "rpm", rect(-h - RES_RPM, -across, h + RES_RPM, across))
    rbox(cell, "psdm", rect(-h - RES_RPM, -across, h + RES_RPM, across))
    rbox(cell, "npc", rect(-h - RES_NPC, -w / 2 - RES_NPC, h + RES_NPC, w / 2 + RES_NPC))
    sw, sl, ss = RES_SLOT
    n = max(1, int((w - 2 * LICON_POLY_ENC1 + ss) / (sw + ss) + 1e-6))
    heads = []
    for sgn in (-1, 1):
        a0, a1 = sorted((sgn * (l / 2 + 0.05), sgn * (l / 2 + 0.05 + sl)))
        bs = [(i - (n - 1) / 2) * (sw + ss) for i in range(n)]
        for b in bs:
            rbox(cell, "licon", rect(a0, b - sw / 2, a1, b + sw / 2))
        bw = bs[-1] + sw / 2 + LI_ENC1
        li = rect(a0 - LI_ENC1, -bw, a1 + LI_ENC1, bw)
        rbox(cell, "li", li)
        m1 = rbox(cell, "m1", rect(a0, -bw, a1, bw))
        cuts(cell, "mcon", m1, MCON, MCON_S, M1_ENC1)
        heads.append(m1)
    return heads


def cap_mim_m3_1(cell, x, y, w, l):
    """sky130_fd_pr__cap_mim_m3_1 of w x l: the CAPM (89/44) rectangle x..x+w, y..y+l (Magic
    reads w and l from it). Bottom plate: met3 0.14 past CAPM (capm.3); top plate: via3 at
    the kit's 0.4 pitch, 0.14 inside CAPM (capm.4), under met4 equal to CAPM. Other met3
    keeps 1.34 from CAPM (Magic capm.11), a via2 0.1 (capm.8). Returns (met3, met4)."""
    box(cell, "capm", x, y, x + w, y + l)
    m3 = box(cell, "m3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    cuts(cell, "via3", (x, y, x + w, y + l), VIA3, VIA3_S, 0.14)
    m4 = box(cell, "m4", x, y, x + w, y + l)
    return m3, m4


# ------------------------------------------------------------------------------------------
# 3. Cells
# ------------------------------------------------------------------------------------------
RING_GAP = 0.40      # guard ring's inner edge to a diffusion (difftap.3 with both implants)
CHANNEL = 1.24       # nfet row's top to pfet row's bottom: two facing straps, 0.3 of poly.2
X0 = snap(TAP_W + RING_GAP + 0.3)   # first device's left edge


def _inverters(c, x, n_top, p_bot, stages, l=0.15, gap=0.9, out_w=1.0):
    """A chain of inverters left to right from x: nfets top-aligned at n_top (strap on top),
    pfets bottom-aligned at p_bot (strap at the bottom), the two straps of a stage joined by
    an m1 gate block across the channel; drains on m2 bars along the channel edges, joined
    by an m2 link in the gap after the stage (out_w wide for the last), which runs in the
    channel to the next stage's gate block. stages: [(wn, nfn, wp, nfp)]. Returns
    [(mn, mp, gate block, link)] and the x after the last link."""
    placed = []
    for wn, nfn, wp, nfp in stages:
        wn_w = nfn * l + (nfn + 1) * SD_LEN
        wp_w = nfp * l + (nfp + 1) * SD_LEN
        wmax = max(wn_w, wp_w)
        xn = snap(x + (wmax - wn_w) / 2)
        xp = snap(x + (wmax - wp_w) / 2)
        gx = (x, snap(x + wmax))
        mn = mos(c, xn, snap(n_top - wn / nfn), "nfet_01v8", wn, l, nfn, gate="top", gate_x=gx)
        mp = mos(c, xp, p_bot, "pfet_01v8", wp, l, nfp, gate="bottom", well=False, gate_x=gx)
        gblk = box(c, "m1", max(mn.g[0][0], mp.g[0][0]), mn.g[0][1],
                   min(mn.g[0][2], mp.g[0][2]), mp.g[0][3])
        box(c, "npc", x - 0.1, mn.g[0][1] - 0.1, x + wmax + 0.1, mp.g[0][3] + 0.1)  # npc.2
        placed.append([mn, mp, gblk, snap(x + wmax)])
        x = snap(x + wmax + gap)
    bar_h = 0.5
    out = []
    for i, (mn, mp, gblk, xr) in enumerate(placed):
        lw = out_w if i == len(placed) - 1 else 0.5
        bn = bus_m2(c, mn.d, n_top - bar_h, n_top, mn.diff[0], xr + 0.15 + lw)
        bp = bus_m2(c, mp.d, p_bot, p_bot + bar_h, mp.diff[0], xr + 0.15 + lw)
        link = box(c, "m2", xr + 0.15, bn[1], xr + 0.15 + lw, bp[3])
        out.append((mn, mp, gblk, link))
        if i + 1 < len(placed):
            gate_in(c, link[0], placed[i + 1][2])
    return out, snap(out[-1][3][2])


def gate_in(c, x_from, gblk, hw=0.35):
    """m2 from x_from in the channel into a gate block (m1), with a via1 field at its left
    end. Returns the m2 rectangle."""
    yc = cy(gblk)
    x1 = min(gblk[2], snap(gblk[0] + 1.0))
    r = box(c, "m2", x_from, yc - hw, x1, yc + hw)
    vias(c, (gblk[0], snap(yc - hw), x1, snap(yc + hw)), "m1", "m2")
    return r


def _frame(c, x_hi, p_bot, p_top, n_bot=None):
    """The n-well over the pfet row (p_bot..p_top) with its n+ tap strip on top (vdd), from
    the first device's left (X0) to x_hi, and the p+ guard ring (vss) around everything,
    its bottom side at y 0..TAP_W. Returns (ring outer, ring inner, ntap)."""
    ntap_y0 = snap(p_top + RING_GAP)
    ntap = tap(c, (X0 - 0.3, ntap_y0, x_hi, ntap_y0 + TAP_W), "n")
    nw = box(c, "nwell", ntap[0] - NW_ENC_NTAP, p_bot - GATE_STRAP_GAP - BAR_H - 0.1,
             ntap[2] + NW_ENC_NTAP, ntap[3] + NW_ENC_NTAP)
    ring = (snap(min(0.0, nw[0] - NW_S_NDIFF - TAP_W)), 0.0,
            snap(nw[2] + NW_S_NDIFF + TAP_W), snap(nw[3] + NW_S_NDIFF + TAP_W))
    outer, inner = guard_ring(c, ring, "p")
    return outer, inner, ntap


# ---- cell dcc_driver ----
# Three inverters, XMi1 -> XMi2 -> XMi3, left to right: nfets in one row on the p+ guard
# ring's bottom side (sources straight down to it, vss), pfets in one row in the n-well
# under its n+ tap strip (sources straight up to it, vdd). The rows' gate straps face each
# other across one channel, where an m1 block joins each stage's two straps. Drains join on
# an m2 bar along each diffusion's channel edge; an m2 link in the gap after each stage
# joins the two bars and runs in the channel to the next stage's gate block. No matching:
# the fingers are few and wide (simulation cost), out's m2 is 1 um wide and short.
DRV = [  # (wn, nfn, wp, nfp), L 0.15: XMi1, XMi2, XMi3
    (3.0, 1, 8.0, 2),
    (10.0, 2, 26.0, 4),
    (32.0, 4, 84.0, 10),
]


def dcc_driver(lib):
    c = lib.new_cell("dcc_driver")
    n_top = snap(TAP_W + RING_GAP + max(wn / nfn for wn, nfn, _, _ in DRV))
    p_bot = snap(n_top + CHANNEL)
    p_top = snap(p_bot + max(wp / nfp for _, _, wp, nfp in DRV))
    st, x_end = _inverters(c, X0, n_top, p_bot, DRV)
    outer, inner, ntap = _frame(c, snap(x_end + 0.05), p_bot, p_top)
    for mn, mp, gblk, link in st:        # sources to the rails
        extend(c, mn.s, inner[1] - 0.1, mn.diff[3])
        extend(c, mp.s, mp.diff[1], ntap[1] + 0.1)
    label(c, "vss", (outer[0], outer[1], outer[2], inner[1]), "m1")
    label(c, "vdd", ntap, "m1")
    label(c, "in", st[0][2], "m1")
    label(c, "out", st[-1][3], "m2")
    return c


# ---- cell dcc_comparator ----
# Rows: nfets on the p+ ring's bottom side (XMnb, tail XMt, the pair, the inverters'
# nfets), pfets in the n-well under its n+ tap strip (XMib/XMpb, the mirror, the
# inverters' pfets); straps face each other across one channel.
# Matching: the pair XM1 (A, inp) / XM2 (B, inn) is one diffusion of six fingers
# Dn A B B A Dn (common centroid on one axis), strips vss d1 t o1 t d1 vss; the mirror XM3
# (A, drain d1) / XM4 (B, drain o1) is the same six fingers Dp A B B A Dp, strips vdd d1
# vdd o1 vdd d1 vdd, drawn straight above the pair with the same strip positions. The end
# fingers are dummies (XMd1, XMd2: nfet d1 vss vss vss; XMd3, XMd4: pfet d1 vdd vdd vdd),
# their gates tied to their outer strips by li. d1 runs on m1 straight up from the pair's
# two d1 strips into the mirror's gate strap (the diode), which the mirror's two d1 strips
# reach from above; o1 is the middle strip of both rows, joined by one m2 link in the
# axis, from which one m2 run goes right to the first inverter. Both are a channel long,
# mirror-symmetric about the axis; o1 carries one drain strip in each row (d1 two).
# The inputs' straps lie below the pair: inn (B, the inner fingers) nearest, inp (A) 0.21
# beyond it; t joins the pair's two t strips and the tail's drains on one m2 bar.
# XMib (A, ib) / XMpb (B, nb) share one diffusion A B B A (strips ib vdd nb vdd ib), one
# gate strap (ib); XMnb's and the tail's straps (nb) are one m1 block in the channel.
CMP_L = 0.15


def dcc_comparator(lib):
    c = lib.new_cell("dcc_comparator")
    wf_n = 5.0                            # pair, tail, dummies: finger height
    y_ring_in = TAP_W
    d0 = snap(y_ring_in + 0.3 + GATE_STRAP_GAP + 0.48 + BAR_H)   # pair's bottom
    n_top = snap(d0 + wf_n)
    p_bot = snap(n_top + CHANNEL)
    p_top = snap(p_bot + 4.0)
    # nfet row
    xnb = X0
    mnb = mos(c, xnb, n_top - 2.0, "nfet_01v8", 2.0, 0.5, 1, gate="top",
              gate_x=(xnb, snap(xnb + 0.5 + 2 * SD_LEN)))
    xt = snap(mnb.diff[2] + 0.5)
    # tail XMt: 400 uA in 8 fingers of 5 um (blocks/dcc_comparator.spice, Sizes: why 400 uA)
    mt = mos(c, xt, d0, "nfet_01v8", 40.0, 0.5, 8, gate="top")
    box(c, "nsdm", mnb.diff[0] - IMP_ENC, d0 - IMP_ENC, xt, n_top + IMP_ENC)   # nsdm.1
    xp = snap(mt.diff[2] + 0.7)
    pr = mos(c, xp, d0, "nfet_01v8", 6 * wf_n, CMP_L, 6, gate="none")
    g_inp = gate_strap(c, pr, [1, 4], "bottom", offset=BAR_H + POLY_S)
    g_inn = gate_strap(c, pr, [2, 3], "bottom")
    box(c, "npc", pr.diff[0], g_inp[1] - 0.05, pr.diff[2], g_inn[3] + 0.05)   # npc.2
    dummy_tie(c, pr, 0, "top")
    dummy_tie(c, pr, 5, "top")
    # pfet row
    xb = snap(cx(mt.diff) - (4 * 0.25 + 5 * SD_LEN) / 2)
    mb = mos(c, xb, p_bot, "pfet_01v8", 16.0, 0.25, 4, gate="bottom", well=False, swap=True,
             gate_x=(xb, snap(xb + 4 * 0.25 + 5 * SD_LEN)))
    mr = mos(c, xp, p_bot, "pfet_01v8", 18.0, CMP_L, 6, gate="none", well=False)
    g_d1 = gate_strap(c, mr, [1, 2, 3, 4], "bottom", m1_x=(mr.d[0][0], mr.d[2][2]))
    dummy_tie(c, mr, 0, "top")
    dummy_tie(c, mr, 5, "top")
    # inverters XMi1 (o1 -> o2), XMi2 (o2 -> out)
    st, x_end = _inverters(c, snap(pr.diff[2] + 1.0), n_top, p_bot,
                           [(1.5, 1, 4.0, 1), (3.0, 1, 8.0, 2)], out_w=0.6)
    # one npc over every strap in the channel (npc.2)
    box(c, "npc", X0 - 0.1, n_top + GATE_STRAP_GAP - 0.05, pr.diff[2] + 0.1,
        p_bot - GATE_STRAP_GAP + 0.05)
    outer, inner, ntap = _frame(c, snap(x_end + 0.05), p_bot, p_top)
    # rails
    extend(c, mnb.s + mt.s + [pr.s[0], pr.s[3]], inner[1] - 0.1, n_top)
    extend(c, mb.s + mr.s, p_bot, ntap[1] + 0.1)
    for mn, mp, gblk, link in st:
        extend(c, mn.s, inner[1] - 0.1, mn.diff[3])
        extend(c, mp.s, mp.diff[1], ntap[1] + 0.1)
    # nb: XMnb's drain up to its strap; XMnb's and the tail's straps one block; XMpb's drain
    # (the middle strip of XMib/XMpb) down to it on m2
    nbb = box(c, "m1", mnb.g[0][0], mnb.g[0][1], mt.g[0][2], snap(n_top + 0.6))
    extend(c, mnb.d, n_top, nbb[1] + 0.1)
    sb = bus_m2(c, [mb.d[1]], p_bot + 0.1, p_bot + 0.6)
    xm = cx(mb.d[1])
    box(c, "m2", xm - 0.2, nbb[1], xm + 0.2, sb[3])
    box(c, "m2", sb[0], nbb[1], sb[2], sb[3])
    vias(c, (snap(xm - 0.2), nbb[1], snap(xm + 0.2), nbb[3]), "m1", "m2")
    # ib: XMib's drains (the outer strips) down to the shared strap
    extend(c, [mb.d[0], mb.d[2]], mb.g[0][1] + 0.05, p_bot)
    # t: tail drains and the pair's t strips, one m2 bar
    bus_m2(c, mt.d + [pr.s[1], pr.s[2]], d0 + 0.3, d0 + 1.1, mt.diff[0], pr.diff[2])
    # d1: the pair's and the mirror's d1 strips into the mirror's strap
    extend(c, [pr.d[0], pr.d[2]], n_top, g_d1[1] + 0.1)
    extend(c, [mr.d[0], mr.d[2]], g_d1[3] - 0.1, p_bot)
    # o1: the middle strips, an m2 link in the axis, then right to XMi1's gate block
    bo = bus_m2(c, [pr.d[1]], n_top - 0.6, n_top - 0.1)
    to = bus_m2(c, [mr.d[1]], p_bot + 0.1, p_bot + 0.6)
    o1 = box(c, "m2", bo[0], bo[1], bo[2], to[3])
    gate_in(c, o1[0], st[0][2], hw=0.2)
    # ports
    label(c, "vss", (outer[0], outer[1], outer[2], inner[1]), "m1")
    label(c, "vdd", ntap, "m1")
    label(c, "inp", g_inp, "m1")
    label(c, "inn", g_inn, "m1")
    label(c, "ib", mb.g[0], "m1")
    label(c, "out", st[-1][3], "m2")
    return c



# ---- cell dcc_pair ----
# Floorplan, x = 0 the axis of mirror symmetry, from the bottom up (p+ ring to vss around):
#   tail row   poly dummy | XMt3 | XMt1 | XMt2 | XMt3 | poly dummy   (nfet, L 0.5, fingers 10 um)
#              the nb strap (m2) on the gate bars below the row; the drains go up
#   Rs         one res_high_po across the axis: left head on s1, right head on s2
#   s1, s2     m2 straps of equal length; the tails' and the pair's s strips and Rs' heads
#   pair row   poly dummy | XM1 | XM2 | XM2 | XM1 | poly dummy   (lvt, ABBA common centroid)
#   inp, inn, outn, outp   m2 straps of equal length
#   trim row   poly dummy | XM3 | XM4 | XM4 | XM3 | poly dummy   (lvt, ABBA common centroid),
#              the loads XRLn (left) and XRLp (right) beside it, mirror images
#   errp, errn, st         m2 straps; st also on m3 up both sides from the two XMt3 halves
#   pfet row   poly dummy | XMib | XMpb | poly dummy in the n-well, n+ tap to vdd; XMnb right
# Every unit is one diffusion of 2 fingers with its middle strip shared: the pair's sources
# s1/s2, the trim pair's drains and the tails' drains are the middle strips, so each of them
# has one strip per unit. Dummies are poly fingers with no diffusion (tied to vss, or vdd in
# the pfet row) at the pitch of the unit next to them: each end unit sees the same poly as an
# inner one, and no dummy is a transistor to simulate. Where a strip leaves its unit upwards
# its m1 covers only the upper 55 % of the finger (the lower 55 % where it leaves downwards;
# li alone carries the rest, an estimated 20 Ohm in series for current spread along the
# finger): drain and source m1 face each other over 10 % of the finger only, which halved
# the extracted s1-outn and s2-outp coupling (6.7 to 3.5 fF each). Each differential strap runs
# the same length as its partner, each unit reaches its strap by one stub.
def mos_split(cell, x, y, kind, w, l, nf, half, **kw):
    """mos() whose strips keep their m1 and mcons only over the upper ("top") or lower
    ("bot") 55 % of the diffusion, or all of it ("all"), one entry of `half` per strip from
    the left; licons and li stay over the whole height. Returns the Mos with its s and d
    strips shortened so."""
    tmp = gdstk.Cell("mos_split")
    m = mos(tmp, x, y, kind, w, l, nf, **kw)
    strips = sorted(m.s + m.d)
    d = m.diff
    drop = set()
    for p in tmp.polygons:
        (bx0, by0), (bx1, by1) = p.bounding_box()
        if (p.layer, p.datatype) in (LAYER["m1"], LAYER["mcon"]) and by0 >= d[1] - 1e-6 and by1 <= d[3] + 1e-6:
            if any(r[0] - 1e-6 <= bx0 and bx1 <= r[2] + 1e-6 for r in strips):
                drop.add(id(p))
    cell.add(*[p for p in tmp.polygons if id(p) not in drop])
    cell.add(*tmp.labels)
    lis = [p.bounding_box() for p in tmp.polygons if (p.layer, p.datatype) == LAYER["li"]]
    new = {}
    for r, hf in zip(strips, half):
        (_, ly0), (_, ly1) = next(b for b in lis if b[0][0] <= cx(r) <= b[1][0] and b[0][1] < d[3] and b[1][1] > d[1])
        y0, y1 = d[1], d[3]
        if hf == "top":
            y0 = snap(d[3] - 0.55 * (d[3] - d[1]))
        elif hf == "bot":
            y1 = snap(d[1] + 0.55 * (d[3] - d[1]))
        q = box(cell, "m1", r[0], y0, r[2], y1)
        lx0 = snap(cx(r) - MCON / 2)
        cuts(cell, "mcon", (lx0, max(snap(y0 + M1_ENC1), snap(ly0)), snap(lx0 + MCON), min(snap(y1 - M1_ENC1), snap(ly1))),
             MCON, MCON_S, 0.0)
        new[r] = q
    m.s = [new[r] for r in m.s]
    m.d = [new[r] for r in m.d]
    return m


def dummy_poly(cell, x, y0, y1, l, side):
    """A dummy finger: poly x .. x + l from y0 to y1 with no diffusion under it, and a poly
    contact (to m1) at its `side` end ("top" or "bottom"). Returns the m1 pad."""
    rbox(cell, "poly", (x, y0, x + l, y1))
    yc = y1 if side == "top" else y0
    pads = stack(cell, x + l / 2, yc, "poly", "m1")
    return pads["m1"]


def dcc_pair(lib):
    c = lib.new_cell("dcc_pair")
    LP, LT, LM = 0.15, 0.5, 0.25
    W10 = 10.0
    m1w = 0.26

    def stub(x, y0, y1):
        return box(c, "m1", x - m1w / 2, min(y0, y1), x + m1w / 2, max(y0, y1))

    def v12(x, y):
        stack(c, x, y, "m1", "m2")

    def wire_row(units, y_row, mids, gates, outers):
        """A row's four units A B B A to their tracks: each pair (A's value, B's) gives the
        y of the track that the middle strip, the gate bar and the outer strips reach."""
        for k, u in enumerate(units):
            a = 0 if k in (0, 3) else 1
            stub(mid(u), mids[a], y_row + 1.0)
            v12(mid(u), mids[a])
            stub(cx(u.g[0]), cy(u.g[0]), gates[a])
            v12(cx(u.g[0]), gates[a])
            for x in outer(u):
                stub(x, y_row + W10 - 1.0, outers[a])
                v12(x, outers[a])

    def strap(y, x0, x1, layer="m2", hw=0.15):
        return box(c, layer, x0, y - hw, x1, y + hw)

    def row(y0, wf, kind, l, starts, ncol, gate, half, dummy_side, dcols=None):
        """Units of 2 fingers starting at the given columns (strip centres at
        (col - ncol / 2) * pitch), and a poly dummy finger at column d + 0.5 for d in dcols
        (default 0 and ncol - 1)."""
        p = snap(l + SD_LEN)
        units = []
        for c0 in starts:
            xs = snap((c0 - ncol / 2) * p - SD_LEN / 2)
            units.append(mos_split(c, xs, y0, kind, 2 * wf, l, 2, half, gate=gate, well=False))
        x0 = snap((0 - ncol / 2) * p - SD_LEN / 2)
        rbox(c, "psdm" if kind.startswith("pfet") else "nsdm", (x0 - IMP_ENC, y0 - IMP_ENC, -x0 + IMP_ENC, y0 + wf + IMP_ENC))
        if kind.endswith("lvt"):
            rbox(c, "lvtn", (x0 - LVTN_ENC, y0 - LVTN_ENC, -x0 + LVTN_ENC, y0 + wf + LVTN_ENC))
        dums = []
        for cd in dcols or (0, ncol - 1):
            xf = snap((cd - ncol / 2) * p + SD_LEN / 2)
            if dummy_side == "top":
                dums.append(dummy_poly(c, xf, y0 - POLY_EXT, snap(y0 + wf + GATE_STRAP_GAP + BAR_H / 2), l, "top"))
            else:
                dums.append(dummy_poly(c, xf, snap(y0 - GATE_STRAP_GAP - BAR_H / 2), y0 + wf + POLY_EXT, l, "bottom"))
        return units, dums

    mid = lambda u: cx(sorted(u.s + u.d)[1])          # the middle strip's x
    outer = lambda u: [cx(r) for r in sorted(u.s + u.d)[::2]]

    # ---- tail row (nfet_01v8, L 0.5): units XMt3, XMt1, XMt2, XMt3 ----
    yT = 2.0
    tails, tdum = row(yT, W10, "nfet_01v8", LT, [1, 4, 7, 10], 13, "bottom", ["bot", "top", "bot"], "bottom",
                      dcols=(-1, 13))
    y_nb = cy(tails[0].g[0])
    for u in tails:
        v12(cx(u.g[0]), y_nb)                          # nb: the gate bars on one m2 strap
        for x in outer(u):
            stub(x, TAP_W / 2, yT + 1.0)               # sources down to the ring
    for pad in tdum:
        stub(cx(pad), TAP_W / 2, pad[3])
    x_nbv = 6.9                                        # nb's m3 line up the right side
    strap(y_nb, mid(tails[0]) - 0.16, x_nbv + 0.2)
    stack(c, x_nbv, y_nb, "m2", "m3")
    xs_t3 = (mid(tails[0]), mid(tails[3]))
    x_t1, x_t2 = mid(tails[1]), mid(tails[2])
    y_ttop = yT + W10

    # ---- Rs and the source straps ----
    yR = 13.5
    hl, hr = res_high_po(c, 0.0, yR, 1.0, 3.76, vertical=False)
    xh = 3.3
    y_s1, y_s2 = 14.8, 15.4
    y_stv = 12.6
    x_stv = 4.6                                        # st's m3 lines, beside the pair and trim rows
    for x in xs_t3:                                    # st: XMt3's drains up, out on m2, up on m3
        stub(x, y_ttop - 1.0, y_stv)
        v12(x, y_stv)
        xo = math.copysign(x_stv, x)
        strap(y_stv, min(x, xo) - 0.16, max(x, xo) + 0.16)
        stack(c, xo, y_stv, "m2", "m3")
    stub(x_t1, y_ttop - 1.0, y_s1)
    v12(x_t1, y_s1)
    stub(x_t2, y_ttop - 1.0, y_s2 + 0.16)              # joins the inner XM2 unit's s2 stub and via
    box(c, "m1", x_t2 - 0.465, y_s2 - 0.16, x_t2 + m1w / 2, y_s2 + 0.16)
    stub(-xh, yR, y_s1)
    v12(-xh, y_s1)
    stub(xh, yR, y_s2)
    v12(xh, y_s2)
    for y in (y_s1, y_s2):
        strap(y, -xh - 0.2, xh + 0.2)

    # ---- input pair row (lvt): XM1 XM2 XM2 XM1 ----
    yP = 16.2
    pair, pdum = row(yP, W10, "nfet_01v8_lvt", LP, [3, 7, 11, 15], 20, "top", ["top", "bot", "top"], "top")
    y_inp, y_inn, y_outn, y_outp = 27.2, 27.8, 28.4, 29.0
    wire_row(pair, yP, (y_s1, y_s2), (y_inp, y_inn), (y_outn, y_outp))   # XM1 (A) at the ends
    xg = cx(pair[0].g[0])
    for y in (y_inp, y_inn):
        strap(y, xg - 0.16, -xg + 0.16)
    x_ring = 7.3                                       # ring's inner edge
    box(c, "m1", -x_ring - 0.1, pdum[0][1], pdum[0][2], pdum[0][3])   # dummies straight to the ring
    box(c, "m1", pdum[1][0], pdum[1][1], x_ring + 0.1, pdum[1][3])

    # ---- trim row (lvt): XM3 XM4 XM4 XM3, loads beside it ----
    yTr = 29.8
    yL = 27.6 + RES_HEAD + 2.68 / 2                    # centre of the loads
    trim, trdum = row(yTr, W10, "nfet_01v8_lvt", LP, [3, 7, 11, 15], 20, "top", ["top", "bot", "top"], "top")
    y_errp, y_errn, y_st = 40.9, 41.5, 42.1
    wire_row(trim, yTr, (y_outp, y_outn), (y_errp, y_errn), (y_st, y_st))  # XM3 (drain outp) at the ends
    for y in (y_errp, y_errn):
        strap(y, xg - 0.16, -xg + 0.16)
    strap(y_st, -x_stv - 0.2, x_stv + 0.2)
    for x in (-x_stv, x_stv):
        stack(c, x, y_st, "m2", "m3")
        box(c, "m3", x - 0.15, y_stv, x + 0.15, y_st)
    for pad in trdum:                                  # dummies down their finger to a bar to the ring
        stub(cx(pad), yL, pad[3])
    xl = 5.4
    lb, lt = res_high_po(c, -xl, yL, 1.0, 2.68)
    rb, rt = res_high_po(c, xl, yL, 1.0, 2.68)
    v12(-xl, y_outn)
    v12(xl, y_outp)
    for y in (y_outn, y_outp):
        strap(y, -xl - 0.16, xl + 0.16)
    box(c, "m1", -x_ring - 0.1, yL - 0.15, cx(trdum[0]) + 0.13, yL + 0.15)
    box(c, "m1", cx(trdum[1]) - 0.13, yL - 0.15, x_ring + 0.1, yL + 0.15)

    # ---- pfet row: XMib (diode, gate strap below), XMpb; XMnb ----
    yM = 44.0
    pm = snap(LM + SD_LEN)
    xib = snap((3 - 6) * pm - SD_LEN / 2)
    xpb = snap((7 - 6) * pm - SD_LEN / 2)
    mib = mos_split(c, xib, yM, "pfet_01v8", 8.0, LM, 2, ["all"] * 3, gate="bottom", well=False)
    mpb = mos_split(c, xpb, yM, "pfet_01v8", 8.0, LM, 2, ["all"] * 3, gate="none", well=False)
    gbar = mib.g[0]
    # XMpb's fingers join XMib's strap in poly (XMpb's middle strip, nb, passes over it)
    box(c, "poly", mib.poly[0][0], snap(yM - GATE_STRAP_GAP - BAR_H), mpb.poly[1][2], snap(yM - GATE_STRAP_GAP))
    for f in mpb.poly:
        box(c, "poly", f[0], snap(yM - GATE_STRAP_GAP - BAR_H), f[2], f[1])
    pdums = []
    for cd in (0, 11):
        xf = snap((cd - 6) * pm + SD_LEN / 2)
        pdums.append(dummy_poly(c, xf, snap(yM - GATE_STRAP_GAP - BAR_H / 2), yM + 4.0 + POLY_EXT, LM, "bottom"))
    y_ntap = 48.6
    x_nt = snap(6 * pm + 0.2)
    ntap = tap(c, (-x_nt, y_ntap, x_nt, snap(y_ntap + TAP_W)), "n")
    box(c, "nwell", -x_nt - 0.5, snap(yM - 0.8), x_nt + 0.5, snap(ntap[3] + 0.4))
    box(c, "psdm", snap(-6 * pm), yM - IMP_ENC, snap(6 * pm), yM + 4.0 + IMP_ENC)
    for u in (mib, mpb):
        for x in outer(u):
            stub(x, yM + 3.0, y_ntap + 0.1)            # sources up to the n-tap
    for pad in pdums:
        stub(cx(pad), pad[1], y_ntap + 0.1)
    x_ib = mid(mib)
    stub(x_ib, cy(gbar), yM + 1.0)                     # XMib's drain to its gate (diode)
    x_nbp = mid(mpb)
    y_nbt = 42.7
    stub(x_nbp, y_nbt, yM + 1.0)
    v12(x_nbp, y_nbt)
    # XMnb: diode, source strip left, drain (nb) right
    xnb = 5.75
    mnb = mos(c, xnb, yM, "nfet_01v8", 2.0, LT, 1, gate="bottom")
    xs_nb, xd_nb = cx(mnb.s[0]), cx(mnb.d[0])
    stub(xd_nb, y_nbt, yM + 0.5)
    box(c, "m1", mnb.g[0][0], mnb.g[0][1], xd_nb + m1w / 2, mnb.g[0][3])
    v12(xd_nb, y_nbt)
    strap(y_nbt, x_nbp - 0.16, xd_nb + 0.16)
    stack(c, x_nbv, y_nbt, "m2", "m3")
    box(c, "m3", x_nbv - 0.15, y_nb, x_nbv + 0.15, y_nbt)
    y_top = 49.8                                       # ring's top side, inner edge
    stub(xs_nb, yM + 1.0, y_top + 0.2)
    # vdd: n-tap, the loads' top heads, on one m2 strap
    y_vdd = cy(ntap)
    for x in (-x_nt + 0.4, 0.0, x_nt - 0.4):
        v12(x, y_vdd)
    for r in (lt, rt):
        stub(cx(r), cy(r), y_vdd)
        v12(cx(r), y_vdd)
    strap(y_vdd, -xl - 0.16, xl + 0.16)

    # ---- ring and ports ----
    outer_r, inner_r = guard_ring(c, (-x_ring - TAP_W, 0.0, x_ring + TAP_W, y_top + TAP_W), "p")
    def port(text, x, y, layer="m2"):
        label(c, text, (snap(x - 0.15), snap(y - 0.15), snap(x + 0.15), snap(y + 0.15)), layer)
    port("inp", xg, y_inp)
    port("inn", xg, y_inn)
    port("outn", -xl, y_outn)
    port("outp", xl, y_outp)
    port("errp", xg, y_errp)
    port("errn", xg, y_errn)
    port("vdd", 0.0, y_vdd)
    port("vss", 0.0, TAP_W / 2, "m1")
    port("ib", x_ib, yM + 2.0, "m1")
    return c


# ---- cell dcc_detector ----
# The corrector's duty detector (blocks/dcc_detector.spice). Floorplan, bottom to top, on
# one vertical axis of symmetry (x = 0): the a side on the left, the b side on the right.
#   band A (n-well, vdd tap strip at its foot): the phase generator's pfets, one column per
#     gate, and XMib/XMpb at the right end;
#   channel: m1 tracks (x, ga/gb, en, xa, a vss shield, xb, na/nb2 beside a second shield);
#     every terminal reaches its track on an m2 riser; xa and xb each lie between two quiet
#     tracks over their whole length, away from x (x's coupling to xb is Miller-multiplied
#     by the inverter, that to xa is not);
#   N1: the phase generator's nfets under the same columns, a p+ tap strip (vss) above them.
#   The sampler XMisn/XMisp (two fingers each, x on the middle strip) sits on the axis; the
#   transmission gate XMtgn/XMtgp (-> xa) and the inverter XMib1 (-> xb) are mirror images
#   about it, x reaching the gate's input strip and the inverter's gate at mirrored points;
#   the keepers, the NAND gates (ga left, gb right) and their tracks are mirror images too.
#   N2: XMnb and XMtail in one diffusion (nb | vss | tail, tail on the axis), XMnl beside;
#     nb (the tail's gate) keeps clear of ga and gb: a kick on it from one of them moves
#     the pump current at one phase's edge only (its bar is symmetric, 0.6 um below the
#     switch bars, and comes in low along N2 with a mirrored stub).
#   N3: the pump switches XMswa (a | ga | tail) and XMswb (tail | gb | b), the tail strips
#     joined on the axis; ga and gb reach the switch gates over mirrored paths.
#   band B (n-well): the L 4 group XMsa/XMsb/XMpl in two rows of one diffusion each,
#     row 1 [dummy A A P P B B dummy], row 2 [dummy B B P P A A dummy] (common centroid,
#     dummies tied to vdd), gates joined between the rows; above them on the axis the cross-
#     coupled group, two rows of one diffusion each, row 1 [XMda XMxa XMxb XMdb], row 2
#     [XMdb XMxb XMxa XMda] (two fingers each: common centroid, and the mirror image of a
#     row exchanges a and b); at the top the bypass gates XMtgp1/XMtgp2.
#   beside the cross-coupled group (p-substrate): XRfa/XCfa/XCd2 on the left, XRfb/XCfb/
#     XCd1 on the right (mirror images); XMtgn1/XMtgn2 above in the top strip.
#   a and b rise on met3 at x = -0.785 / +0.785 from the switches to the bypass gates; each
#   half of the floating capacitor has its bottom plate (met3) on the near side's net and its
#   top plate (met4) on the other's, so that a and b each carry one bottom plate.
#   A p+ guard ring (vss) surrounds the cell, and a p+ tap strip (vss) crosses it just over
#   XMtgn1/XMtgn2, under XCd; vdd taps are strips in each n-well.
def _v1(cell, x, y, horiz=False):
    """via1 on a 0.26 wide m1 strip or m2 line: pads 0.26 x 0.32 (0.055 / 0.085 enclosure),
    long in y (or in x with horiz) on both metals; m2 long in y always."""
    box(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    if horiz:
        box(cell, "m1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    else:
        box(cell, "m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, "m2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def _vw(cell, layer, x, y0, y1, w=0.26):
    return box(cell, layer, x - w / 2, y0, x + w / 2, y1)


def _hw(cell, layer, y, x0, x1, w=0.26):
    return box(cell, layer, x0, y - w / 2, x1, y + w / 2)


def _strips(m):
    return sorted(m.s + m.d, key=lambda r: r[0])


TG_WN = 1.08                 # XMtgn's width (XMtgp twice it): the phase generator's trim
# Each half of the floating capacitor, CAPM w x l: 10.6 wide (its outer edge 1.45 um from
# the en riser's top pad: capm.2b_a, capm.11) and 68.0 tall, six times the first drawn
# 10.96 x 10.96 area (twice it, 22.665 tall, halved the corrector loop's gain for stability
# with the drawn chain; three times that slows the drawn loop so that the ripple filter's
# pole stands ten times over its crossover, blocks/dcc_detector.spice, Loop); its top edge
# sets the guard ring's top.
CD_W, CD_L = 10.6, 68.0
# The ripple filter's resistors XRfa/XRfb, res_high_po W 0.69: body length L 2 (L 8 before;
# the filter's pole about 2.9 times as high on the extraction). Their upper heads (errn,
# errp), and so XCf and XCd above them, stay where an L 4 resistor's were (with the lower
# heads fixed instead, XCd's met3 link to the b riser came 2 um lower, 0.035 um from the
# riser's m2-m3 stack at the group's bus: m3.2).
RF_L = 2.0


def dcc_detector(lib):
    c = lib.new_cell("dcc_detector")
    L = 0.15
    # ---------------------------------------------------------------- geometry
    XI = 17.305                      # the L 4 rows' half width (34.61 um): the cell's core
    ring_x = snap(XI + NW_ENC_PDIFF + NW_S_NDIFF + TAP_W + 0.15)
    y_ntA = snap(TAP_W + NW_S_NDIFF + NW_ENC_NTAP + 0.02)        # band A's vdd tap strip
    ntA = tap(c, (-XI, y_ntA, XI, y_ntA + TAP_W), "n")
    yPt = snap(ntA[3] + RING_GAP + 4.0)                          # band A diffusion tops
    TR = [snap(yPt + GATE_STRAP_GAP + BAR_H + 0.29 + i * 0.45) for i in range(6)]
    yNb = snap(TR[-1] + 0.13 + 0.16 + BAR_H + GATE_STRAP_GAP)   # N1 diffusion bottoms
    # phase generator columns: x of each nfet/pfet pair's gate. R1 (XMib1) sits 0.5 um
    # further out than L1 (XMtgn/XMtgp) so that x meets the gate's input strip (L1 + 0.22)
    # and the inverter's gate riser (R1 - 0.72) at mirrored points.
    col = {"L5": -10.5, "L4": -8.5, "L3": -6.5, "L2": -4.5, "L1": -2.0, "C0": 0.0,
           "R1": 2.5, "R2": 4.5, "R3": 6.5, "R4": 8.5}
    dev = {}

    def pair(name_n, name_p, cname, wn, wp, nf=1):
        xc = col[cname]
        ld = nf * L + (nf + 1) * SD_LEN
        x0 = snap(xc - ld / 2)
        mn = mos(c, x0, yNb, "nfet_01v8", wn, L, nf, gate="bottom") if name_n else None
        mp = mos(c, x0, snap(yPt - wp / nf), "pfet_01v8", wp, L, nf, gate="top",
                 well=False) if name_p else None
        dev[name_n] = mn
        dev[name_p] = mp
        return mn, mp

    pair("XMien", "XMiep", "L5", 0.42, 0.84)
    pair("XMien2a", "XMienpa", "L4", 2.0, 3.0)
    pair("XMian", "XMiap", "L3", 2.0, 3.0)
    pair("XMkbn", "XMkbp", "L2", 0.42, 1.0)
    pair("XMtgn", "XMtgp", "L1", TG_WN, snap(2 * TG_WN))
    pair("XMisn", "XMisp", "C0", 2.0, 6.0, nf=2)
    pair("XMib1n", "XMib1p", "R1", 1.0, 3.0)
    pair("XMkan", "XMkap", "R2", 0.42, 1.0)
    pair("XMibbn", "XMibbp", "R3", 2.0, 3.0)
    pair("XMien2b", "XMienpb", "R4", 2.0, 3.0)

    # ------------------------------------------- band A and N1: strips, gates, tracks
    role = {  # nets of the strips, left to right, and of the gate
        "XMien": (["vss", "enb"], "en"), "XMiep": (["vdd", "enb"], "en"),
        "XMien2a": (["vss", "na"], "en"), "XMienpa": (["vdd", "ga"], "en"),
        "XMian": (["na", "ga"], "xa"), "XMiap": (["vdd", "ga"], "xa"),
        "XMkbn": (["vss", "xa"], "xb"), "XMkbp": (["vdd", "xa"], "xb"),
        "XMtgn": (["xa", "x"], "vdd"), "XMtgp": (["xa", "x"], "vss"),
        "XMisn": (["vss", "x", "vss"], "clk"), "XMisp": (["vdd", "x", "vdd"], "clk"),
        "XMib1n": (["vss", "xb"], "x"), "XMib1p": (["vdd", "xb"], "x"),
        "XMkan": (["xb", "vss"], "xa"), "XMkap": (["xb", "vdd"], "xa"),
        "XMibbn": (["gb", "nb2"], "xb"), "XMibbp": (["gb", "vdd"], "xb"),
        "XMien2b": (["nb2", "vss"], "en"), "XMienpb": (["gb", "vdd"], "en"),
    }
    # x of each gate's m2 riser (mirror images about x = 0, except the fixed-gate TG)
    gx = {"XMien": -11.22, "XMiep": -11.22, "XMien2a": -9.22, "XMienpa": -9.22,
          "XMian": -7.22, "XMiap": -7.22, "XMkbn": -5.22, "XMkbp": -5.22,
          "XMtgn": -1.28, "XMtgp": -2.72, "XMisn": -0.72, "XMisp": -0.72,
          "XMib1n": 1.78, "XMib1p": 1.78, "XMkan": 5.22, "XMkap": 5.22,
          "XMibbn": 7.22, "XMibbp": 7.22, "XMien2b": 9.22, "XMienpb": 9.22}
    # track levels from the pfets up: x (and ga, gb, enb beside it) lowest; xa and xb each
    # between two quiet nets over their whole length (en and a vss shield; the shield and
    # na/nb2 at the ends), away from x: x's coupling to xb is Miller-multiplied by the
    # inverter, that to xa is not, so neither may couple to it more than the other
    level = {"ga": 0, "gb": 0, "enb_t": 0, "x": 0, "en": 1, "xa": 2, "shield": 3, "xb": 4,
             "na": 5, "nb2": 5, "shield2": 5}
    yNt = snap(yNb + 2.0)                                        # N1 diffusion tops
    vssN = tap(c, (-ring_x + TAP_W, snap(yNt + RING_GAP), ring_x - TAP_W,
                   snap(yNt + RING_GAP + TAP_W)), "p")
    pins = {}                                                    # net -> [x on its track]
    XGA = 5.75                                                   # ga / gb risers

    def on_track(net, x):
        pins.setdefault(net, []).append(x)

    for name, (nets, gnet) in role.items():
        m = dev[name]
        pch = name in ("XMiep", "XMienpa", "XMiap", "XMkbp", "XMtgp", "XMisp", "XMib1p",
                       "XMkap", "XMibbp", "XMienpb")
        for r, net in zip(_strips(m), nets):
            xs = cx(r)
            if net in ("vdd", "vss"):
                if pch:
                    extend(c, [r], ntA[1] + 0.1, r[3])
                else:
                    extend(c, [r], r[1], vssN[1] + 0.1)
                continue
            yv = snap(r[3] - 0.2) if pch else snap(r[1] + 0.2)
            _v1(c, xs, yv)
            if net == "enb":
                ty = TR[0]
            else:
                ty = TR[level[net]]
            _vw(c, "m2", xs, min(yv, ty), max(yv, ty))
            on_track("enb_t" if net == "enb" else net, xs)
        # gate: widen the m1 bar to the riser and drop a via
        gb_ = m.g[0]
        xg = gx[name]
        box(c, "m1", min(gb_[0], xg - 0.16), gb_[1], max(gb_[2], xg + 0.16), gb_[3])
        yg = cy(gb_)
        _v1(c, xg, yg, horiz=True)
        if gnet == "vdd":                                        # XMtgn: down to band A's tap
            _vw(c, "m2", xg, ntA[1] + 0.05, yg)
            _v1(c, xg, cy(ntA))
        elif gnet == "vss":                                      # XMtgp: up to the N1 tap
            _vw(c, "m2", xg, yg, cy(vssN))
            _v1(c, xg, cy(vssN))
        elif gnet == "clk":
            _vw(c, "m2", xg, 0.0, yg)
        else:
            ty = TR[level[gnet]]
            _vw(c, "m2", xg, min(yg, ty), max(yg, ty))
            on_track(gnet, xg)
    # ga / gb risers to the switches, en and enb to the left edge
    on_track("ga", -XGA)
    on_track("gb", XGA)
    X_EN, X_ENB = -15.8, -16.9
    on_track("en", X_EN)
    on_track("enb_t", X_ENB)
    on_track("shield", -7.4)                                      # vss, over xa's and xb's length
    on_track("shield", 7.4)
    on_track("shield", gx["XMtgp"])
    on_track("shield2", -6.14)                                    # vss, beside na/nb2 over xb
    on_track("shield2", 6.14)
    on_track("shield2", gx["XMtgp"])
    for net, xs in pins.items():
        xs = sorted(set(xs))
        ty = TR[level[net]]
        _hw(c, "m1", ty, xs[0] - 0.16, xs[-1] + 0.16)
        for x in xs:
            if net in ("en",) and x == X_EN:
                continue
            if net == "enb_t" and x == X_ENB:
                continue
            if net in ("shield", "shield2") and x != gx["XMtgp"]:
                continue
            _v1(c, x, ty, horiz=True)

    box(c, "nwell", -XI - NW_ENC_PDIFF, ntA[1] - NW_ENC_NTAP, XI + NW_ENC_PDIFF,
        yPt + NW_ENC_PDIFF)
    # ------------------------------------------- XMib / XMpb at band A's right end (ib, nb)
    mib = mos(c, 10.6, snap(yPt - 4.0), "pfet_01v8", 8.0, 0.25, 2, gate="top", well=False)
    mpb = mos(c, 12.6, snap(yPt - 4.0), "pfet_01v8", 16.0, 0.25, 4, gate="top", well=False)
    extend(c, mib.s + mpb.s, ntA[1] + 0.1, yPt)
    gib = box(c, "m1", mib.g[0][0], mib.g[0][1], mpb.g[0][2], mib.g[0][3])
    ibd = mib.d[0]
    _v1(c, cx(ibd), snap(yPt - 0.2))
    _v1(c, cx(ibd), cy(gib), horiz=True)
    _vw(c, "m2", cx(ibd), snap(yPt - 0.2), cy(gib))
    X_NB = snap((cx(mpb.d[0]) + cx(mpb.d[1])) / 2)
    nbbus = bus_m2(c, mpb.d, snap(yPt - 0.9), snap(yPt - 0.5))
    # ------------------------------------------- N2: XMnb + XMtail (nb | vss | tail), XMnl
    yN2t = snap(vssN[3] + RING_GAP + 2.0)
    mnt = mos(c, -1.725, snap(yN2t - 2.0), "nfet_01v8", 4.0, 0.5, 2, gate="top")
    mnl = mos(c, 0.645, snap(yN2t - 0.9), "nfet_01v8", 0.9, 0.5, 1, gate="top")
    s_nb, s_v, s_tail = _strips(mnt)
    extend(c, [s_v], vssN[1] + 0.1, s_v[3])
    extend(c, mnl.s, vssN[1] + 0.1, mnl.s[0][3])
    # nb is the tail's gate: a kick from ga or gb (or x) on it moves the pump current at one
    # phase's edge only, so nb keeps clear of them. Its bar is symmetric about the axis,
    # 0.6 um under the switch gates' bars; from XMpb it comes low along N2 on m1, crossing
    # the gb riser only there, far from the switch bars.
    gN2 = box(c, "m1", -2.33, mnt.g[0][1], 2.33, mnt.g[0][3])
    y_nbh = snap(mnt.diff[1] + 0.25)
    _hw(c, "m1", y_nbh, 2.2 - 0.13, X_NB + 0.16)
    _hw(c, "m1", y_nbh, -XGA - 0.35, -2.2 + 0.13)                # its mirror image (a stub)
    for sgn in (-1, 1):
        box(c, "m1", sgn * 2.2 - 0.13, y_nbh, sgn * 2.2 + 0.13, gN2[3])
    _v1(c, cx(s_nb), snap(s_nb[3] - 0.2))
    _v1(c, cx(s_nb), cy(gN2), horiz=True)
    _vw(c, "m2", cx(s_nb), snap(s_nb[3] - 0.2), cy(gN2))
    _v1(c, X_NB, y_nbh, horiz=True)
    _vw(c, "m2", X_NB, nbbus[1], y_nbh)
    # ------------------------------------------- N3: the pump switches
    yS = snap(gN2[3] + 0.6 + GATE_STRAP_GAP + BAR_H)            # switch diffusion bottom
    msa = mos(c, -0.93, yS, "nfet_01v8", 0.84, L, 1, gate="bottom")
    msb = mos(c, 0.2, yS, "nfet_01v8", 0.84, L, 1, gate="bottom")
    box(c, "nsdm", msa.diff[0] - IMP_ENC, yS - IMP_ENC, msb.diff[2] + IMP_ENC,
        yS + 0.84 + IMP_ENC)
    box(c, "nsdm", mnt.diff[0] - IMP_ENC, mnt.diff[1] - IMP_ENC, mnl.diff[2] + IMP_ENC,
        yN2t + IMP_ENC)
    box(c, "npc", mnt.diff[0], gN2[1] - 0.1, mnl.diff[2], msa.g[0][3] + 0.1)   # npc.2
    sa_a, sa_t = _strips(msa)
    sb_t, sb_b = _strips(msb)
    ySm = snap(yS + 0.42)
    box(c, "m1", sa_t[0], yS, sb_t[2], snap(yS + 0.84))       # the tail strips joined
    _v1(c, 0.0, ySm)
    _v1(c, cx(s_tail), snap(s_tail[3] - 0.2))
    _vw(c, "m2", 0.0, snap(s_tail[3] - 0.2), ySm)
    for m, sgn, net in ((msa, -1, "ga"), (msb, 1, "gb")):
        g_ = m.g[0]
        box(c, "m1", min(g_[0], sgn * XGA - 0.16), g_[1], max(g_[2], sgn * XGA + 0.16), g_[3])
        _v1(c, sgn * XGA, cy(g_), horiz=True)
        _vw(c, "m2", sgn * XGA, TR[level[net]], cy(g_))
    XS = 0.785                                                   # the a / b risers (met3)
    stack(c, -XS, ySm, "m1", "m3")
    stack(c, XS, ySm, "m1", "m3")
    # pl from XMnl's drain: up beside the switches, then to the axis
    s_pl = mnl.d[0]
    y_plh = snap(yS + 0.84 + 0.45)
    _v1(c, cx(s_pl), snap(s_pl[3] - 0.2))
    _vw(c, "m2", cx(s_pl), snap(s_pl[3] - 0.2), y_plh + 0.13)
    _hw(c, "m2", y_plh, 0.0 - 0.13, cx(s_pl) + 0.13)

    # ------------------------------------------- band B: the L 4 group (two rows)
    yB0 = snap(yS + 0.84 + NW_S_NDIFF + 0.14)
    ntB1 = tap(c, (-XI, snap(yB0 + NW_ENC_NTAP), XI, snap(yB0 + NW_ENC_NTAP + TAP_W)), "n")
    yR1 = snap(ntB1[3] + RING_GAP)
    yR2 = snap(yR1 + 4.0 + 2 * (GATE_STRAP_GAP + BAR_H) + 0.3)
    rows = []
    for k, (yr, side) in enumerate(((yR1, "top"), (yR2, "bottom"))):
        m = mos(c, -XI, yr, "pfet_01v8", 32.0, 4.0, 8, gate="none", well=False)
        g = gate_strap(c, m, range(1, 7), side)
        dummy_tie(c, m, 0, side)
        dummy_tie(c, m, 7, side)
        rows.append((m, g))
    ntB2 = tap(c, (-XI, snap(yR2 + 4.0 + RING_GAP), XI, snap(yR2 + 4.0 + RING_GAP + TAP_W)), "n")
    (m1r, g1r), (m2r, g2r) = rows
    st1, st2 = _strips(m1r), _strips(m2r)
    for k in (0, 1, 3, 5, 7, 8):                                 # sources and dummies: vdd
        extend(c, [st1[k]], ntB1[1] + 0.1, st1[k][3])
        extend(c, [st2[k]], st2[k][1], ntB2[3] - 0.1)
    box(c, "m1", g1r[0], g1r[1], g1r[2], g2r[3])                 # both rows' gates: pl
    box(c, "npc", -XI - 0.1, g1r[1] - 0.1, XI + 0.1, g2r[3] + 0.1)            # npc.2: one box
    # drains: row 1 A (a) left, B (b) right; row 2 B left, A right; P (pl) on the axis
    ya1 = snap(yR1 + 2.0)
    for k, sgn in ((2, -1), (6, 1)):
        xk = cx(st1[k])
        _v1(c, xk, ya1)
        _hw(c, "m2", ya1, min(xk, sgn * XS) - 0.13, max(xk, sgn * XS) + 0.13)
        stack(c, sgn * XS, ya1, "m2", "m3")
    for k, sgn, yy in ((2, 1, snap(yR2 + 3.0)), (6, -1, snap(yR2 + 1.6))):
        xk = cx(st2[k])
        _v1(c, xk, yy)
        _hw(c, "m2", yy, min(xk, sgn * XS) - 0.13, max(xk, sgn * XS) + 0.13)
        stack(c, sgn * XS, yy, "m2", "m3")
    ypl1, ypl2 = snap(yR1 + 4.0 - 0.2), snap(yR2 + 0.2)
    _v1(c, 0.0, ypl1)
    _v1(c, 0.0, ypl2)
    _v1(c, 0.0, cy((0, g1r[1], 0, g2r[3])), horiz=True)
    _vw(c, "m2", 0.0, y_plh - 0.13, ypl2)
    # ------------------------------------------- the cross-coupled group (two rows, on the axis)
    XC = 2.305
    yc0 = ntB2[3]
    yC1 = snap(yc0 + RING_GAP)
    yC2 = snap(yC1 + 10.0 + 2 * (GATE_STRAP_GAP + BAR_H) + 2 * (BAR_H + POLY_S) - 0.0)
    cc1 = mos(c, -XC, yC1, "pfet_01v8", 80.0, 0.25, 8, gate="none", well=False)
    cc2 = mos(c, -XC, yC2, "pfet_01v8", 80.0, 0.25, 8, gate="none", well=False)
    off2 = snap(BAR_H + POLY_S)
    a1 = [gate_strap(c, cc1, f, "top") for f in ((0, 1), (4, 5))]
    b1 = [gate_strap(c, cc1, f, "top", offset=off2) for f in ((2, 3), (6, 7))]
    a2 = [gate_strap(c, cc2, f, "bottom") for f in ((2, 3), (6, 7))]
    b2 = [gate_strap(c, cc2, f, "bottom", offset=off2) for f in ((0, 1), (4, 5))]
    ga1 = box(c, "m1", a1[0][0], a1[0][1], a1[1][2], a1[0][3])
    ga2 = box(c, "m1", a2[0][0], a2[0][1], a2[1][2], a2[0][3])
    gbz = box(c, "m1", min(b1[0][0], b2[0][0]), b1[0][1], max(b1[1][2], b2[1][2]), b2[0][3])
    box(c, "npc", -XC, ga1[1] - 0.1, XC, ga2[3] + 0.1)            # npc.2: one box
    stack(c, -XS, cy(ga1), "m1", "m3")
    stack(c, -XS, cy(ga2), "m1", "m3")
    stack(c, XS, cy(gbz), "m1", "m3")
    sc1, sc2 = _strips(cc1), _strips(cc2)
    ntB3 = tap(c, (-XC, snap(yC2 + 10.0 + RING_GAP), XC, snap(yC2 + 10.0 + RING_GAP + TAP_W)), "n")
    for k in (0, 2, 4, 6, 8):
        extend(c, [sc1[k]], ntB2[1] + 0.1, sc1[k][3])
        extend(c, [sc2[k]], sc2[k][1], ntB3[3] - 0.1)
    for k in (0, 8):                                             # ntB2 to ntB3 over the group
        xk = cx(sc1[k])
        _v1(c, xk, snap(yC1 + 9.6))
        _v1(c, xk, snap(yC2 + 0.4))
        _vw(c, "m2", xk, snap(yC1 + 9.6), snap(yC2 + 0.4))
    yb = snap(yC1 + 5.0)
    bus_m2(c, [sc1[1], sc1[3]], yb, snap(yb + 0.4))
    bus_m2(c, [sc1[5], sc1[7]], yb, snap(yb + 0.4))
    stack(c, -XS, snap(yb + 0.2), "m2", "m3")
    stack(c, XS, snap(yb + 0.2), "m2", "m3")
    yb2, ya2 = snap(yC2 + 3.0), snap(yC2 + 6.0)
    bus_m2(c, [sc2[1], sc2[3]], yb2, snap(yb2 + 0.4), x1=snap(XS + 0.2))
    bus_m2(c, [sc2[5], sc2[7]], ya2, snap(ya2 + 0.4), x0=snap(-XS - 0.2))
    stack(c, XS, snap(yb2 + 0.2), "m2", "m3")
    stack(c, -XS, snap(ya2 + 0.2), "m2", "m3")
    # ------------------------------------------- bypass gates: XMtgp1 / XMtgp2 (n-well top)
    yT = snap(ntB3[3] + RING_GAP)
    tp1 = mos(c, -0.365, yT, "pfet_01v8", 4.0, L, 1, gate="top", well=False)
    tp2 = mos(c, 1.3, snap(yT + 2.0), "pfet_01v8", 2.0, L, 1, gate="top", well=False)
    gtp = box(c, "m1", tp1.g[0][0], tp1.g[0][1], tp2.g[0][2], tp1.g[0][3])
    box(c, "nwell", -XI - NW_ENC_PDIFF, yB0, XI + NW_ENC_PDIFF, ntB2[3] + NW_ENC_NTAP)
    box(c, "nwell", -XC - NW_ENC_PDIFF, yB0, XC + NW_ENC_PDIFF, snap(yT + 4.0 + NW_ENC_PDIFF))
    yTn = snap(gtp[3] + 0.25 + GATE_STRAP_GAP + BAR_H)
    tn1 = mos(c, -0.365, yTn, "nfet_01v8", 2.0, L, 1, gate="bottom")
    tn2 = mos(c, 1.3, yTn, "nfet_01v8", 1.0, L, 1, gate="bottom")
    gtn = box(c, "m1", tn1.g[0][0], tn1.g[0][1], tn2.g[0][2], tn1.g[0][3])
    box(c, "nsdm", tn1.diff[0] - IMP_ENC, yTn - IMP_ENC, tn2.diff[2] + IMP_ENC, yTn + 2.0 + IMP_ENC)
    box(c, "npc", -0.6, gtp[1] - 0.1, 2.3, gtn[3] + 0.1)          # npc.2: one box
    for m, ya, yb_ in ((tp1, yT + 1.2, yT + 2.8), (tn1, yTn + 0.45, yTn + 1.6)):
        sa_, sb_ = _strips(m)
        p3 = stack(c, cx(sa_), ya, "m1", "m3")["m3"]
        box(c, "m3", -XS - 0.2, p3[1], p3[2], p3[3])
        p3 = stack(c, cx(sb_), yb_, "m1", "m3")["m3"]
        box(c, "m3", p3[0], p3[1], XS + 0.2, p3[3])
    y_top_a = snap(yTn + 1.6 + 0.4)
    for sgn in (-1, 1):                                           # the a / b risers
        box(c, "m3", sgn * XS - 0.2, ySm, sgn * XS + 0.2, y_top_a)

    # ------------------------------------------- filters and the floating capacitor
    XR = 4.5
    for sgn in (-1, 1):                  # left: XRfa, XCfa, XCd2 (a); right: XRfb, XCfb, XCd1 (b)
        t_lo, t_hi = res_high_po(c, snap(sgn * XR), snap(yc0 + 7.0 - RF_L / 2), 0.69, RF_L)
        # a (b) into the resistor's lower head
        yl = cy(t_lo)
        stack(c, sgn * XR, yl, "m1", "m2")
        _hw(c, "m2", yl, min(sgn * XR, sgn * XS) - 0.13, max(sgn * XR, sgn * XS) + 0.13)
        stack(c, sgn * XS, yl, "m2", "m3")
        # the filter capacitor: top plate errn (errp), bottom plate vss
        yh = cy(t_hi)
        cfx0 = -10.8 if sgn < 0 else 6.5
        cf3, cf4 = cap_mim_m3_1(c, cfx0, snap(yh - 2.15), 4.3, 4.3)
        st = stack(c, sgn * XR, yh, "m1", "m4")
        edge = cf4[2] if sgn < 0 else cf4[0]
        box(c, "m4", min(st["m4"][0], edge), yh - 0.25, max(st["m4"][2], edge), yh + 0.25)
        # bottom plate (vss): a via2 0.5 um outside the plate (capm.8), met2 to the ring
        xo = sgn * (ring_x - TAP_W / 2)
        xv2 = snap(cf3[0] - 0.5) if sgn < 0 else snap(cf3[2] + 0.5)
        if sgn < 0:
            box(c, "m3", xv2 - 0.3, yh - 0.3, cf3[0] + 0.1, yh + 0.3)
        else:
            box(c, "m3", cf3[2] - 0.1, yh - 0.3, xv2 + 0.3, yh + 0.3)
        box(c, "via2", xv2 - 0.1, yh - 0.1, xv2 + 0.1, yh + 0.1)
        box(c, "m2", xv2 - 0.185, yh - 0.185, xv2 + 0.185, yh + 0.185)
        _hw(c, "m2", yh, min(xo, xv2) - 0.16, max(xo, xv2) + 0.16, 0.32)
        stack(c, xo, yh, "m1", "m2")
        # errn (errp) up beside the group to the bypass gates
        xe = sgn * 3.2
        _hw(c, "m2", yh, min(sgn * XR, xe) - 0.13, max(sgn * XR, xe) + 0.13)
        ye = snap(yT + 0.5)
        _vw(c, "m2", xe, yh, ye + 0.13)
        xt = cx(_strips(tp2)[0 if sgn < 0 else 1])
        _hw(c, "m2", ye, min(xe, xt) - 0.13, max(xe, xt) + 0.13)
        yv_p = snap(yT + 2.3)
        yv_n = snap(yTn + 0.3)
        _v1(c, xt, yv_p)
        _v1(c, xt, yv_n)
        _vw(c, "m2", xt, ye - 0.13, yv_n + 0.16)
        # half of the floating capacitor: bottom plate (met3) on this side's net
        cdx0 = snap(-3.24 - CD_W) if sgn < 0 else 3.24
        ycd = snap(yh + 2.15 + 0.14 + 1.41)
        cd3, cd4 = cap_mim_m3_1(c, cdx0, ycd, CD_W, CD_L)
        ym = snap(ycd + CD_W / 2)
        cd_top = cd3[3]
        box(c, "m3", sgn * XS, ym - 0.25, cd3[0] + 0.1 if sgn > 0 else cd3[2] - 0.1, ym + 0.25)
        # top plate (met4) across to the other side's riser
        yt4 = snap(ym + 2.0 * (-sgn))
        edge = cd4[0] if sgn > 0 else cd4[2]
        box(c, "m4", min(-sgn * XS, edge) - 0.2, yt4 - 0.25, max(-sgn * XS, edge) + 0.2, yt4 + 0.25)
        box(c, "via3", -sgn * XS - 0.1, yt4 - 0.1, -sgn * XS + 0.1, yt4 + 0.1)
        box(c, "m3", -sgn * XS - 0.2, yt4 - 0.2, -sgn * XS + 0.2, yt4 + 0.2)
    # ------------------------------------------- ring, supplies
    y_ring = snap(max(yTn + 2.0 + RING_GAP + TAP_W, cd_top + 1.0 + TAP_W))   # over XCd's tops
    outer, inner = guard_ring(c, (-ring_x, 0.0, ring_x, y_ring), "p")
    # a p+ tap strip (vss) across the cell just over XMtgn1/XMtgn2, side to side of the
    # ring and under the floating capacitor's halves: the tall XCd puts the ring's top too
    # far from those nfets (LU.2: n-diffusion within 15 um of a p-tap)
    y_tt = snap(yTn + 2.0 + RING_GAP)
    tap(c, (inner[0], y_tt, inner[2], snap(y_tt + TAP_W)), "p")
    XV = snap(XI + 0.32)                                          # vdd risers (m2) at the sides
    for sgn in (-1, 1):
        for t in (ntA, ntB1, ntB2):
            box(c, "m1", sgn * XI, t[1], sgn * (XV + 0.16), t[3])
            _v1(c, sgn * XV, cy(t))
        _vw(c, "m2", sgn * XV, cy(ntA) - 0.16, cy(ntB2) + 0.16)
    # ------------------------------------------- en and enb up the left side to the bypass gates
    stack(c, X_EN, TR[level["en"]], "m1", "m3")
    stack(c, X_ENB, TR[level["enb_t"]], "m1", "m3")
    yen, yenb = cy(gtp), cy(gtn)
    box(c, "m3", X_EN - 0.15, TR[level["en"]], X_EN + 0.15, yen)
    box(c, "m3", X_ENB - 0.15, TR[level["enb_t"]], X_ENB + 0.15, yenb)
    stack(c, X_EN, yen, "m2", "m3")
    stack(c, X_ENB, yenb, "m2", "m3")
    _hw(c, "m2", yen, X_EN, 0.13)
    _hw(c, "m2", yenb, X_ENB, 0.13)
    _v1(c, 0.0, yen, horiz=True)
    _v1(c, 0.0, yenb, horiz=True)
    # ------------------------------------------- ports
    label(c, "vss", (outer[0], outer[1], outer[2], inner[1]), "m1")
    label(c, "vdd", ntA, "m1")
    label(c, "clk", box(c, "m2", gx["XMisn"] - 0.13, 0.0, gx["XMisn"] + 0.13, 0.6), "m2")
    label(c, "ib", gib, "m1")
    label(c, "en", _hw(c, "m1", TR[level["en"]], -15.5, -12.0), "m1")
    xt_n, xt_p = cx(_strips(tn2)[0]), cx(_strips(tn2)[1])
    label(c, "errn", _vw(c, "m2", xt_n, snap(yTn + 0.2), snap(yTn + 0.9)), "m2")
    label(c, "errp", _vw(c, "m2", xt_p, snap(yTn + 0.2), snap(yTn + 0.9)), "m2")
    return c


# ---- cell bias ----
# The bias block (blocks/bias.spice). Floorplan, bottom to top, inside one p+ guard ring (vss):
#   sink row: one nfet diffusion of 24 fingers W 20 L 4 on the gate line ng (strap on top):
#     the end fingers are dummies (XMdn1, XMdn2: gate tied to the outer strip, every terminal
#     on vss); the 22 others are 11 entries of BIAS_UNITS, two fingers around one strip each:
#     a unit of a sink (its drain strip between its two fingers): xmcp, xmcml, xmdcc, xmcmp,
#     xmdet one each, xmvco five; and "mr" at the row's middle: the diode xmr (one finger, 10
#     uA) and the inner dummy XMdn3 (gate on vss, an off device) around xmr's drain strip ng,
#     so that xmr's finger sits inside the diffusion like every other. The 20 uA ports are the
#     five units nearest xmr (their drains 1.5 to 6.5 finger pitches from it), xmvco's units
#     outside. Sources (the odd strips) go down to the ring; each port's drains reach one m2
#     track over the diffusion, which runs to the right side, where the port is labelled; a
#     vss shield (m2, on the source strips) runs between each two tracks. The strap is two
#     poly bars (left of XMdn3 and right of it) joined on m1; XMdn3's finger passes up between
#     them to an li tie on the vss tap strip.
#   a p+ tap strip (vss) across the cell from one side of the ring to the other.
#   N band (nfets, tops aligned, straps on top): the enable and start-up devices (xmen2,
#     xmen1, xmin, xmse + xmsu, xmsd), the core xm2 | xm1 | xm2 (units of W 8 L 4: two xm2
#     fingers in each outer diffusion around a p1 drain strip, xm1 the diode alone in the
#     middle, one strap n1 over all five fingers: the group's centroid is xm1's) and xr1
#     (one straight res_high_po, w 1.41 l 36, body along x: ns at its left head, vss at its
#     right).
#   channel: six m1 tracks (ng, enb, en, n1, su, p1); every terminal reaches its track on an
#     m2 riser; ng also goes down on m2 at the left to the sink row's strap.
#   P band (pfets in one n-well, bottoms aligned, straps below): xmip, xmep, xmpu and the
#     mirror row: one diffusion of 8 fingers W 8 L 2, dummy A B C dummy (A xm3 -> n1, B xm4
#     -> p1, the diode, in the middle, C xm5 -> ng; two fingers around one drain strip each),
#     end dummies XMdp1/XMdp2 on vdd; an n+ tap strip (vdd) above.
BIAS_UNITS = ["vco", "vco", "vco", "cml", "cp", "mr", "dcc", "cmp", "det", "vco", "vco"]
BIAS_PORTS = ["cp", "vco", "cml", "dcc", "cmp", "det"]
BIAS_MIRROR = ["n1", "p1", "ng"]                  # the mirror row's units: xm3, xm4, xm5


def risers_apart(risers):
    """Raises ValueError when two m2 risers (net, x, y0, y1) of different nets, 0.26 wide
    with via pads 0.16 past their ends, come closer than m2.2 (0.14 um): x centres under
    0.40 um apart where their y ranges come within 0.47 um of each other."""
    for i, (na, xa, a0, a1) in enumerate(risers):
        for nb, xb, b0, b1 in risers[i + 1:]:
            if na != nb and abs(xa - xb) < 0.40 - 1e-6 and a0 < b1 + 0.47 and b0 < a1 + 0.47:
                raise ValueError(f"bias: risers {na} at x {xa} and {nb} at x {xb} collide")


def bias(lib):
    c = lib.new_cell("bias")
    risers = []                                   # (net, x, y0, y1): m2 risers, checked below

    def riser(net, x, y0, y1):
        risers.append((net, x, min(y0, y1), max(y0, y1)))
        return _vw(c, "m2", x, min(y0, y1), max(y0, y1))

    # ------------------------------------------------------------ sink row
    WS, LS = 20.0, 4.0
    nfs = 2 * len(BIAS_UNITS) + 2
    yS = snap(TAP_W + RING_GAP)
    ms = mos(c, X0, yS, "nfet_01v8", nfs * WS, LS, nfs, gate="none")
    k_dn3 = 2 + 2 * BIAS_UNITS.index("mr")        # XMdn3's finger (xmr's is the one before)
    gng = gate_strap(c, ms, range(1, k_dn3), "top",
                     m1_x=(ms.poly[1][0], ms.poly[k_dn3 + 1][2]))
    gate_strap(c, ms, range(k_dn3 + 1, nfs - 1), "top")
    dummy_tie(c, ms, 0, "top")
    dummy_tie(c, ms, nfs - 1, "top")
    sts = _strips(ms)
    x_right = ms.diff[2]
    for k in range(0, nfs + 1):                   # sources and the dummies' strips: vss
        if k % 2 == 1 or k in (0, nfs):
            extend(c, [sts[k]], TAP_W - 0.1, sts[k][3])
    drains = {}
    for u, dev in enumerate(BIAS_UNITS):
        drains.setdefault(dev, []).append(sts[2 + 2 * u])
    extend(c, drains["mr"], yS, cy(gng))          # the diode: xmr's drain up to the strap
    # XMdn3's gate: its finger goes up between the two strap bars to an li tie on the vss
    # tap strip above
    yT1 = snap(gng[3] + 0.55)
    f = ms.poly[k_dn3]
    ly0 = snap(ms.diff[3] + GATE_STRAP_GAP + BAR_H + 0.08)
    lx0 = snap(cx(f) - LICON / 2)
    box(c, "poly", f[0], f[3], f[2], ly0 + LICON + LICON_POLY_ENC1)
    lic = box(c, "licon", lx0, ly0, lx0 + LICON, ly0 + LICON)
    rbox(c, "npc", _widen(grow(lic, NPC_ENC), NPC_W))
    box(c, "li", lx0, ly0 - LI_ENC1, lx0 + LICON, snap(yT1 + 0.2))
    t1 = (TAP_W, yT1, None, snap(yT1 + TAP_W))   # its right end follows the widest band

    # ------------------------------------------------------------ N band
    yNb = snap(t1[3] + RING_GAP)                  # the core's bottom
    WC, LC = 8.0, 4.0
    yNt = snap(yNb + WC)
    x_ng = snap(X0 + 6.0)                         # ng's riser down to the sink strap
    x = snap(X0 + 7.0)
    small_n = [("xmen2", 0.42, 0.15, "enb", "ng"), ("xmen1", 0.42, 0.15, "enb", "n1"),
               ("xmin", 0.42, 0.15, "en", "enb"), ("xmse", 0.42, 0.15, "en", None),
               ("xmsu", 0.42, 1.0, "su", "p1"), ("xmsd", 1.0, 0.5, "n1", "su")]
    dev = {}
    pins = {}                                     # net -> x of its vias on its track

    def on_track(net, xx):
        pins.setdefault(net, []).append(xx)

    for name, w, l, gnet, dnet in small_n:
        gap = 0.3 if name == "xmsu" else 0.6
        m = mos(c, x, snap(yNt - w), "nfet_01v8", w, l, 1, gate="top")
        dev[name] = m
        s_, d_ = _strips(m)
        g_ = m.g[0]
        if name == "xmsu":                        # source sx: bridged to xmse's drain
            box(c, "m1", dev["xmse"].d[0][0], s_[1], s_[2], s_[3])
            xg = cx(g_)
        else:
            extend(c, [s_], t1[1] + 0.1, s_[3])   # source to the vss strip
            xg = cx(s_)
            box(c, "m1", min(g_[0], xg - 0.16), g_[1], max(g_[2], xg + 0.16), g_[3])
        _v1(c, xg, cy(g_), horiz=True)
        dev[name + ".g"] = (gnet, xg, cy(g_))
        if dnet:
            yv = snap(d_[3] - 0.2)
            _v1(c, cx(d_), yv)
            dev[name + ".d"] = (dnet, cx(d_), yv)
        x = snap(m.diff[2] + (0.3 if name == "xmse" else 0.6))
    # the core: xm2 (2 fingers) | xm1 | xm2 (2 fingers), one strap (n1)
    xc = snap(x + 0.4)
    m2a = mos(c, xc, yNb, "nfet_01v8", 2 * WC, LC, 2, gate="none")
    m1c = mos(c, snap(m2a.diff[2] + 0.3), yNb, "nfet_01v8", WC, LC, 1, gate="none")
    m2b = mos(c, snap(m1c.diff[2] + 0.3), yNb, "nfet_01v8", 2 * WC, LC, 2, gate="none")
    core = Mos(poly=m2a.poly + m1c.poly + m2b.poly, diff=(m2a.diff[0], yNb, m2b.diff[2], yNt),
               bbox=(m2a.bbox[0], m2a.bbox[1], m2b.bbox[2], m2a.bbox[3]), nf=5)
    gn1 = gate_strap(c, core, range(5), "top", gate_x=(m2a.diff[0], m2b.diff[2]))
    box(c, "nsdm", X0 + 6.8 - IMP_ENC, snap(yNb - IMP_ENC), snap(m2b.diff[2] + IMP_ENC),
        snap(yNt + IMP_ENC))
    sa, sb = _strips(m2a), _strips(m2b)
    s1, d1 = _strips(m1c)
    extend(c, [s1], t1[1] + 0.1, s1[3])           # xm1's source to vss
    extend(c, [d1], d1[1], cy(gn1))               # xm1's drain to the strap (the diode)
    dev["core.g"] = ("n1", cx(d1), cy(gn1))
    _v1(c, cx(d1), cy(gn1), horiz=True)
    y_p1 = snap(yNt - 1.0)
    bus_m2(c, [sa[1], sb[1]], snap(y_p1 - 0.16), snap(y_p1 + 0.16))
    dev["core.d"] = ("p1", cx(sb[1]), y_p1)
    # xr1, to the right of the core, its body along x
    RL, RW = 36.0, 1.41
    y_ns = snap((yNb + yNt) / 2)
    xr = snap(m2b.diff[2] + 2.0 + RL / 2 + RES_HEAD + RES_RPM)
    h_ns, h_vss = res_high_po(c, xr, y_ns, RW, RL, vertical=False)
    box(c, "m1", h_vss[0], t1[1] + 0.1, h_vss[2], h_vss[3])
    bus_m2(c, [sa[0], sa[2], sb[0], sb[2]], snap(y_ns - 0.16), snap(y_ns + 0.16),
           x1=cx(h_ns))
    _v1(c, cx(h_ns), y_ns, horiz=True)
    n_hi = snap(m2b.diff[2] + 0.1)
    r_hi = snap(xr + RL / 2 + RES_HEAD + RES_RPM + RES_CLEAR)   # the resistor's right end

    # ------------------------------------------------------------ channel tracks
    TRK = ["ng", "enb", "en", "n1", "su", "p1"]
    tr0 = snap(yNt + GATE_STRAP_GAP + BAR_H + 0.29)
    TR = {n: snap(tr0 + i * 0.45) for i, n in enumerate(TRK)}
    yPb = snap(TR[TRK[-1]] + 0.29 + BAR_H + GATE_STRAP_GAP)
    for key in list(dev):
        if key.endswith(".g") or key.endswith(".d"):
            net, xx, yy = dev[key]
            riser(net, xx, yy, TR[net])
            on_track(net, xx)
    # ng down to the sink row's strap
    _v1(c, x_ng, cy(gng), horiz=True)
    riser("ng", x_ng, cy(gng), TR["ng"])
    on_track("ng", x_ng)

    # ------------------------------------------------------------ P band
    WM, LM = 8.0, 2.0
    x = xc                                        # over the core, clear of the small nfets' risers
    small_p = [("xmip", 0.84, 0.15, "en", "enb"), ("xmep", 1.0, 0.15, "en", "p1"),
               ("xmpu", 0.42, 8.0, "n1", "su")]
    pdev = []
    for name, w, l, gnet, dnet in small_p:
        m = mos(c, x, yPb, "pfet_01v8", w, l, 1, gate="bottom", well=False)
        pdev.append(m)
        s_, d_ = _strips(m)
        g_ = m.g[0]
        if l > 1:
            xg = cx(g_)
        else:
            xg = cx(s_)
            box(c, "m1", min(g_[0], xg - 0.16), g_[1], max(g_[2], xg + 0.16), g_[3])
        _v1(c, xg, cy(g_), horiz=True)
        riser(gnet, xg, cy(g_), TR[gnet])
        on_track(gnet, xg)
        yv = snap(d_[1] + 0.2)
        _v1(c, cx(d_), yv)
        riser(dnet, cx(d_), yv, TR[dnet])
        on_track(dnet, cx(d_))
        x = snap(m.diff[2] + 0.6)
    # the mirror row: dummy A B C dummy, a unit of two fingers around its drain strip each
    nfm = 2 * len(BIAS_MIRROR) + 2
    mm = mos(c, snap(x + 0.4), yPb, "pfet_01v8", nfm * WM, LM, nfm, gate="none", well=False)
    gp1 = gate_strap(c, mm, range(1, nfm - 1), "bottom")
    dummy_tie(c, mm, 0, "bottom")
    dummy_tie(c, mm, nfm - 1, "bottom")
    stm = _strips(mm)
    p_hi = snap(mm.diff[2])
    box(c, "psdm", snap(xc - IMP_ENC), snap(yPb - IMP_ENC), snap(p_hi + IMP_ENC),
        snap(yPb + WM + IMP_ENC))
    y_nt = snap(yPb + WM + RING_GAP)
    ntap = tap(c, (snap(xc - 0.3), y_nt, snap(p_hi + 0.3), snap(y_nt + TAP_W)), "n")
    for k in range(0, nfm + 1):                   # sources and dummies: vdd
        if k % 2 == 1 or k in (0, nfm):
            extend(c, [stm[k]], stm[k][1], ntap[1] + 0.1)
    for m in pdev:
        s_ = _strips(m)[0]
        extend(c, [s_], s_[1], ntap[1] + 0.1)
    mdrain = {net: stm[2 + 2 * u] for u, net in enumerate(BIAS_MIRROR)}
    extend(c, [mdrain["p1"]], cy(gp1), mdrain["p1"][3])  # xm4, the diode: p1 to the strap
    _v1(c, cx(mdrain["p1"]), cy(gp1), horiz=True)
    riser("p1", cx(mdrain["p1"]), cy(gp1), TR["p1"])
    on_track("p1", cx(mdrain["p1"]))
    y_mn1 = snap(yPb + WM - 0.8)                  # xm3's drain: n1
    _v1(c, cx(mdrain["n1"]), y_mn1)
    riser("n1", cx(mdrain["n1"]), y_mn1, TR["n1"])
    on_track("n1", cx(mdrain["n1"]))
    y_mng = snap(yPb + 0.8)                       # xm5's drain: ng
    _v1(c, cx(mdrain["ng"]), y_mng)
    riser("ng", cx(mdrain["ng"]), y_mng, TR["ng"])
    on_track("ng", cx(mdrain["ng"]))
    # one npc band over each band's straps (npc.2)
    box(c, "npc", snap(X0 + 6.8), snap(yNt + GATE_STRAP_GAP - 0.1),
        n_hi, snap(yNt + GATE_STRAP_GAP + BAR_H + 0.1))
    box(c, "npc", snap(xc - 0.1), snap(yPb - GATE_STRAP_GAP - BAR_H - 0.1),
        snap(p_hi + 0.1), snap(yPb - GATE_STRAP_GAP + 0.1))
    nw = box(c, "nwell", snap(ntap[0] - NW_ENC_NTAP), snap(yPb - GATE_STRAP_GAP - BAR_H - 0.1),
             snap(ntap[2] + NW_ENC_NTAP), snap(ntap[3] + NW_ENC_NTAP))

    # ------------------------------------------------------------ the ring's right side
    x_hi = max(x_right + RING_GAP + 0.3, r_hi, p_hi + RING_GAP + 0.3)
    ring_x1 = snap(x_hi + TAP_W)
    ring_in1 = snap(ring_x1 - TAP_W)

    # port tracks (m2, 0.32) over the diffusion with a vss shield (m2, 0.26, a via1 on every
    # source strip) between each two: no port couples to the next one but through the shield
    y_tr = {p: snap(yS + 0.30 + i * 0.88) for i, p in enumerate(BIAS_PORTS)}
    for i in range(len(BIAS_PORTS) - 1):
        ysh = snap(yS + 0.74 + i * 0.88)
        src = [sts[k] for k in range(1, nfs, 2)]
        box(c, "m2", snap(src[0][0] - 0.1), snap(ysh - 0.13), snap(src[-1][2] + 0.1), snap(ysh + 0.13))
        for r in src:
            cuts(c, "via1", (r[0], snap(ysh - 0.13), r[2], snap(ysh + 0.13)), VIA1, VIA1_S,
                 VIA1_M1_ENC, VIA1_M1_ENC)
    port_r = {}
    for p in BIAS_PORTS:
        y = y_tr[p]
        for r in drains[p]:
            cuts(c, "via1", (r[0], snap(y - 0.16), r[2], snap(y + 0.16)), VIA1, VIA1_S,
                 VIA1_M1_ENC, VIA1_M1_ENC1)
        x0 = snap(min(r[0] for r in drains[p]) - 0.1)
        box(c, "m2", x0, y - 0.16, ring_in1, y + 0.16)
        port_r[p] = box(c, "m2", snap(ring_in1 - 1.0), y - 0.16, ring_in1, y + 0.16)

    # ------------------------------------------------------------ vss tap strip across
    t1 = (TAP_W, yT1, ring_in1, snap(yT1 + TAP_W))
    rbox(c, "tap", t1)
    rbox(c, "psdm", grow(t1, IMP_ENC))
    rbox(c, "li", t1)
    rbox(c, "m1", t1)
    inset = (snap(t1[0] + 0.4), t1[1], snap(t1[2] - 0.4), t1[3])
    cuts(c, "licon", inset, LICON, LICON_S, LICON_TAP_ENC)
    cuts(c, "mcon", inset, MCON, MCON_S, M1_ENC1)

    # ------------------------------------------------------------ tracks, checks, ring, ports
    track = {}
    for net, xs in pins.items():
        xs = sorted(set(xs))
        ty = TR[net]
        track[net] = _hw(c, "m1", ty, xs[0] - 0.16, xs[-1] + 0.16)
        for xx in xs:
            _v1(c, xx, ty, horiz=True)
    risers_apart(risers)
    y_ring = snap(nw[3] + NW_S_NDIFF + TAP_W)
    outer, inner = guard_ring(c, (0.0, 0.0, ring_x1, y_ring), "p")
    label(c, "vss", (outer[0], outer[1], outer[2], inner[1]), "m1")
    label(c, "vdd", ntap, "m1")
    label(c, "en", track["en"], "m1")
    for p in BIAS_PORTS:
        label(c, "ib_" + p, port_r[p], "m2")
    return c


CELLS = {"dcc_driver": dcc_driver, "dcc_comparator": dcc_comparator, "dcc_pair": dcc_pair,
         "dcc_detector": dcc_detector, "bias": bias}


# ------------------------------------------------------------------------------------------
# 4. main
# ------------------------------------------------------------------------------------------
def main(argv):
    names = argv or list(CELLS)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    out = os.path.join(root, "build", "gds")
    os.makedirs(out, exist_ok=True)
    for name in names:
        if name not in CELLS:
            sys.exit(f"Error: unknown cell {name}; cells: {' '.join(CELLS)}")
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        CELLS[name](lib)
        lib.write_gds(os.path.join(out, f"{name}.gds"))
        print(f"wrote build/gds/{name}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
