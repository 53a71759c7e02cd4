"""layout/draw.py: the drawn read-out, one klayout.db script (use case 3).

`python3 layout/draw.py [OUTDIR]` (make gds) writes OUTDIR/CELL.gds (default build/gds)
for the five leaves and the top cell tobresonread. The GDS is never committed.

A few device functions for this core (MOS with fingers, res_high_po, MOS capacitor, taps
and rings, contacts and vias), then one function a block and the top. Routes are straight
metal drawn by hand in each block's function. Dimensions are in um; the rules are the
kit's (KLayout deck and Magic's full rules judge them through signoff).

Conventions inside a block: devices have their gates vertical (poly stripes), fingers
side by side in x; source and drain columns carry li1 and met1; met2 runs in x, met3 in y.
"""
import os
import sys

import klayout.db as kdb

# --- layers (sky130A.map: GDS layer, datatype) ---
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13),
    "met1pin": (68, 16), "met1lbl": (68, 5), "met2pin": (69, 16), "met2lbl": (69, 5),
    "met3pin": (70, 16), "met3lbl": (70, 5), "via3": (70, 44), "met4": (71, 20),
    "met4pin": (71, 16), "met4lbl": (71, 5), "dnwell": (64, 18),
}

# --- a few rule values used below (um) ---
CT = 0.17        # licon and mcon square
CT_SP = 0.17     # licon spacing
MC_SP = 0.19     # mcon spacing
SD = 0.29        # source/drain length between gates: 0.06 + licon + 0.06
PO_EXT = 0.13    # poly past the diffusion
GATE_PAD = 0.30  # gate contact bar this far from the diffusion
V1 = 0.15        # via (met1-met2) square
V2 = 0.20        # via2 (met2-met3) square
M1W = 0.26       # met1 column width: a via with 0.055 either side
M2W = 0.30       # met2 strap width
TAPW = 0.41      # tap strip width (licon 0.17 with 0.12 either side)


def snap(v):
    """Onto the 5 nm grid."""
    return round(v * 200) / 200


class Cell:
    """A klayout cell with box drawing in um and a list of named pins."""

    def __init__(self, layout, name):
        self.ly = layout
        self.c = layout.create_cell(name)
        self.name = name
        self.ports = {}            # port name -> [(x, y), ...] of its met3 pads

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        li = self.ly.layer(*L[layer])
        self.c.shapes(li).insert(kdb.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def label(self, metal, text, x, y, w=0.4):
        """A port: pin shape and text on `metal` (met1/met2/met3), at (x, y)."""
        self.box(metal + "pin", x - w / 2, y - w / 2, x + w / 2, y + w / 2)
        li = self.ly.layer(*L[metal + "lbl"])
        self.c.shapes(li).insert(kdb.DText(text, kdb.DTrans(kdb.DVector(snap(x), snap(y)))))

    def place(self, child, x, y, rot=0, mirror_x=False):
        """An instance of child turned by rot degrees (then moved to x, y); returns the
        transformation."""
        t = kdb.DCplxTrans(1, rot, mirror_x, kdb.DVector(snap(x), snap(y)))
        self.c.insert(kdb.DCellInstArray(child.c.cell_index(), t))
        return t


def ncontacts(length, size, space, margin):
    """How many squares of `size` at `space` fit in `length` with `margin` at both ends,
    and the offset of the first from the start."""
    n = max(1, int((length - 2 * margin - size) // (size + space)) + 1)
    used = n * size + (n - 1) * space
    return n, (length - used) / 2


def _contact_row(c, layer, space, margin, x1, y1, x2, y2, horizontal):
    """Squares of CT on `layer` at `space`, along the centre line of a box, `margin` clear
    of its ends; the first one's corner snapped once, the rest a whole pitch on."""
    lo, hi = (x1, x2) if horizontal else (y1, y2)
    n, off = ncontacts(hi - lo, CT, space, margin)
    mid = snap(((y1 + y2) if horizontal else (x1 + x2)) / 2 - CT / 2)
    for k in range(n):
        along = snap(snap(lo + off) + k * (CT + space))
        x, y = (along, mid) if horizontal else (mid, along)
        c.box(layer, x, y, x + CT, y + CT)


def licon_row(c, x1, y1, x2, y2, horizontal):
    """Licon squares along the centre line of a box (li1 not included)."""
    _contact_row(c, "licon", CT_SP, 0.0, x1, y1, x2, y2, horizontal)


def mcon_row(c, x1, y1, x2, y2, horizontal):
    """Mcon squares along the centre line of a box (0.06 clear of its ends)."""
    _contact_row(c, "mcon", MC_SP, 0.06, x1, y1, x2, y2, horizontal)


def via1(c, x, y):
    """met1-met2 via centred at (x, y), with 0.055/0.085 of metal around it."""
    c.box("via", x - V1 / 2, y - V1 / 2, x + V1 / 2, y + V1 / 2)
    c.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    c.box("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def via2(c, x, y):
    """met2-met3 via centred at (x, y)."""
    c.box("via2", x - V2 / 2, y - V2 / 2, x + V2 / 2, y + V2 / 2)
    c.box("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
    c.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(c, x, y):
    """met3-met4 via centred at (x, y)."""
    c.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    c.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    c.box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def pad(c, name, x, y, pins):
    """A port of a leaf: a via2 from the met2 under (x, y) to a 0.6 x 0.6 met3 pad, which
    the top wires to; labelled on met3 when the leaf is drawn as its own top."""
    via2(c, x, y)
    c.box("met2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    c.box("met3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    c.ports.setdefault(name, []).append((snap(x), snap(y)))
    if pins:
        c.label("met3", name, x, y, 0.4)


def mcon_li_m1(c, x, y):
    """li1-met1 contact centred at (x, y)."""
    c.box("mcon", x - CT / 2, y - CT / 2, x + CT / 2, y + CT / 2)
    c.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    c.box("met1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)


class Mos:
    """Where a drawn MOS put its terminals: columns (x centre) of sources and drains,
    the diffusion's y span and the gate bar's met1 box."""

    def __init__(self, sd_x, y1, y2, gate, box):
        self.sd_x = sd_x           # x centres of the nf + 1 source/drain columns
        self.y1, self.y2 = y1, y2  # diffusion edges
        self.gate = gate           # (x1, y1, x2, y2) of the gate bar's met1
        self.box = box             # outline of the device's implant

    def src(self):
        return self.sd_x[0::2]

    def drn(self):
        return self.sd_x[1::2]


def mos(c, kind, w, l, nf, x0, y0, gate_top=True, sd_m1=True, drain_contact=None):
    """A MOS of nf fingers of width w and length l, its diffusion's lower left corner at
    (x0, y0). Columns alternate source, drain, source, ... from the left; the first is a
    source. The gates join in a poly bar GATE_PAD above (or below) the diffusion,
    contacted on li1 and met1 along its length. nsdm or psdm 0.125 around the diffusion;
    a pfet's n-well is the caller's (one well for a group of devices). drain_contact, if
    given, is the length of the drains' contacts and li1, at the end away from the gate
    bar."""
    pitch = l + SD
    width = nf * l + (nf + 1) * SD
    c.box("diff", x0, y0, x0 + width, y0 + w)
    imp = "nsdm" if kind == "n" else "psdm"
    # gates and their bar
    if gate_top:
        by1, by2 = y0 + w + GATE_PAD, y0 + w + GATE_PAD + 0.35
        py1, py2 = y0 - PO_EXT, by1
    else:
        by1, by2 = y0 - GATE_PAD - 0.35, y0 - GATE_PAD
        py1, py2 = by2, y0 + w + PO_EXT
    for k in range(nf):
        gx = x0 + SD + k * pitch
        c.box("poly", gx, py1, gx + l, py2)
    gx1, gx2 = x0 + SD, x0 + SD + (nf - 1) * pitch + l
    c.box("poly", gx1, by1, gx2, by2)
    c.box("npc", gx1 - 0.1 + 0.0, by1 - 0.1 + 0.09, gx2 + 0.1, by2 + 0.1 - 0.09)
    licon_row(c, gx1 + 0.08, by1, gx2 - 0.08, by2, True)
    c.box("li", gx1, by1 + 0.09, gx2, by2 - 0.09)
    gate = c.box("met1", gx1, (by1 + by2) / 2 - 0.15, gx2, (by1 + by2) / 2 + 0.15)
    mcon_row(c, gx1, by1, gx2, by2, True)
    # source/drain columns
    sd_x = []
    for k in range(nf + 1):
        xc = x0 + SD / 2 + k * pitch
        sd_x.append(snap(xc))
        cy1, cy2, ly1, ly2 = y0, y0 + w, y0, y0 + w
        if drain_contact and k % 2 == 1:      # li1 0.05 past the contacts' inner end (li.5)
            if gate_top:
                cy2 = y0 + drain_contact
                ly2 = cy2 + 0.05
            else:
                cy1 = y0 + w - drain_contact
                ly1 = cy1 - 0.05
        licon_row(c, xc - CT / 2, cy1 + 0.06, xc + CT / 2, cy2 - 0.06, False)
        c.box("li", xc - CT / 2, ly1, xc + CT / 2, ly2)
        if sd_m1:
            mcon_row(c, xc - CT / 2, y0, xc + CT / 2, y0 + w, False)
            c.box("met1", xc - M1W / 2, y0, xc + M1W / 2, y0 + w)
    box = c.box(imp, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + w + 0.125)
    return Mos(sd_x, y0, y0 + w, gate, box)


def res_hpo(c, w, l, x0, y0):
    """A res_high_po of body w x l, vertical, its lower left at (x0, y0): a head of 2.16
    at each end with a 0.19 x 2.0 licon slot, li1 and met1 over it; 66/13 over the body
    only; rpm 0.2, psdm 0.11 and npc 0.095 around the whole. Returns the two heads' met1
    boxes (bottom, top)."""
    head = 2.16
    y1, y2 = y0, y0 + l + 2 * head
    c.box("poly", x0, y1, x0 + w, y2)
    c.box("polyres", x0, y1 + head, x0 + w, y2 - head)
    c.box("rpm", x0 - 0.2, y1 - 0.2, x0 + w + 0.2, y2 + 0.2)
    c.box("psdm", x0 - 0.11, y1 - 0.11, x0 + w + 0.11, y2 + 0.11)
    c.box("npc", x0 - 0.095, y1 - 0.095, x0 + w + 0.095, y2 + 0.095)
    xc = x0 + w / 2
    heads = []
    for hy in (y1 + 0.08, y2 - 0.08 - 2.0):
        c.box("licon", xc - 0.095, hy, xc + 0.095, hy + 2.0)
        c.box("li", xc - 0.17, hy - 0.08, xc + 0.17, hy + 2.08)
        mcon_row(c, xc - 0.085, hy - 0.08, xc + 0.085, hy + 2.08, False)
        heads.append(c.box("met1", xc - 0.17, hy - 0.02, xc + 0.17, hy + 2.02))
    return heads


def mos_width(l, nf):
    return nf * l + (nf + 1) * SD


def tap_strip(c, kind, x1, y1, x2, y2, m1=True):
    """A substrate (kind 'p', psdm) or well (kind 'n', nsdm) tap strip, licons on li1,
    and met1 over mcons along it."""
    c.box("tap", x1, y1, x2, y2)
    imp = "psdm" if kind == "p" else "nsdm"
    c.box(imp, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    horiz = (x2 - x1) >= (y2 - y1)
    if horiz:
        licon_row(c, x1 + 0.06, y1, x2 - 0.06, y2, True)
        c.box("li", x1, (y1 + y2) / 2 - 0.085, x2, (y1 + y2) / 2 + 0.085)
        if m1:
            mcon_row(c, x1, (y1 + y2) / 2 - 0.085, x2, (y1 + y2) / 2 + 0.085, True)
            c.box("met1", x1, (y1 + y2) / 2 - 0.15, x2, (y1 + y2) / 2 + 0.15)
    else:
        licon_row(c, x1, y1 + 0.06, x2, y2 - 0.06, False)
        c.box("li", (x1 + x2) / 2 - 0.085, y1, (x1 + x2) / 2 + 0.085, y2)
        if m1:
            mcon_row(c, (x1 + x2) / 2 - 0.085, y1, (x1 + x2) / 2 + 0.085, y2, False)
            c.box("met1", (x1 + x2) / 2 - 0.15, y1, (x1 + x2) / 2 + 0.15, y2)


def ring(c, kind, x1, y1, x2, y2):
    """A tap ring whose inner edge is the box (x1, y1, x2, y2), with li1 and met1 all
    round; contacts on the four sides, none in the corners."""
    t, h = TAPW, TAPW / 2
    c.box("tap", x1 - t, y1 - t, x2 + t, y1)
    c.box("tap", x1 - t, y2, x2 + t, y2 + t)
    c.box("tap", x1 - t, y1, x1, y2)
    c.box("tap", x2, y1, x2 + t, y2)
    imp = "psdm" if kind == "p" else "nsdm"
    c.box(imp, x1 - t - 0.125, y1 - t - 0.125, x2 + t + 0.125, y1 + 0.125)
    c.box(imp, x1 - t - 0.125, y2 - 0.125, x2 + t + 0.125, y2 + t + 0.125)
    c.box(imp, x1 - t - 0.125, y1, x1 + 0.125, y2)
    c.box(imp, x2 - 0.125, y1, x2 + t + 0.125, y2)
    for y in (y1 - h, y2 + h):
        licon_row(c, x1 + 0.06, y - CT / 2, x2 - 0.06, y + CT / 2, True)
        mcon_row(c, x1, y - CT / 2, x2, y + CT / 2, True)
        c.box("li", x1 - h - 0.085, y - 0.085, x2 + h + 0.085, y + 0.085)
        c.box("met1", x1 - h - 0.15, y - 0.15, x2 + h + 0.15, y + 0.15)
    for x in (x1 - h, x2 + h):
        licon_row(c, x - CT / 2, y1 + 0.06, x + CT / 2, y2 - 0.06, False)
        mcon_row(c, x - CT / 2, y1, x + CT / 2, y2, False)
        c.box("li", x - 0.085, y1 - h, x + 0.085, y2 + h)
        c.box("met1", x - 0.15, y1 - h, x + 0.15, y2 + h)
    return (x1 - t, y1 - t, x2 + t, y2 + t)


def hstrap(c, xs, y, width=M2W):
    """A met2 strap at height y across columns xs, a via on each column's met1."""
    c.box("met2", min(xs) - 0.16, y - width / 2, max(xs) + 0.16, y + width / 2)
    for x in xs:
        via1(c, x, y)


def hwire(c, y, x1, x2, layer="met2", width=M2W):
    c.box(layer, x1, y - width / 2, x2, y + width / 2)


def diode_bar(c, m):
    """Tie a one-finger NMOS's drain column (the right one) to its gate bar: the bar's met1
    runs right over the drain column, and the column's met1 runs up to it."""
    xd = m.drn()[-1]
    g = m.gate
    c.box("met1", g[0], g[1], xd + M1W / 2, g[3])
    c.box("met1", xd - M1W / 2, m.y2 - 0.01, xd + M1W / 2, g[1] + 0.01)


def col_up(c, m, x):
    """A source/drain column's met1 run up to the device's gate bar (diode or dummy)."""
    c.box("met1", x - M1W / 2, m.y2 - 0.01, x + M1W / 2, m.gate[1] + 0.01)


def col_down(c, x, ytop, ybot):
    """A column's met1 run down from ytop to ybot (to a strap or a resistor head)."""
    c.box("met1", x - M1W / 2, ybot, x + M1W / 2, ytop)


def vstub(c, x, y1, y2, vias=True):
    """A met2 stub in y from a via1 at (x, y1) to a via1 at (x, y2)."""
    c.box("met2", x - M2W / 2, min(y1, y2), x + M2W / 2, max(y1, y2))
    if vias:
        via1(c, x, y1)
        via1(c, x, y2)


def hline(c, y, x1, x2):
    """A met1 line in x, 0.34 tall so that via1 pads (0.32 tall) sit inside it."""
    c.box("met1", x1, y - 0.17, x2, y + 0.17)


def res_hpo_h(c, w, l, x0, y0):
    """res_hpo turned horizontal: a res_high_po of body l x w, its lower left at (x0, y0),
    heads of 2.16 at both ends with a 2.0 x 0.19 licon slot, li1 and met1 over each; 66/13
    over the body only; rpm 0.2, psdm 0.11 and npc 0.095 around the whole. Returns the two
    heads' met1 boxes (left, right)."""
    head = 2.16
    x1, x2 = x0, x0 + l + 2 * head
    c.box("poly", x1, y0, x2, y0 + w)
    c.box("polyres", x1 + head, y0, x2 - head, y0 + w)
    c.box("rpm", x1 - 0.2, y0 - 0.2, x2 + 0.2, y0 + w + 0.2)
    c.box("psdm", x1 - 0.11, y0 - 0.11, x2 + 0.11, y0 + w + 0.11)
    c.box("npc", x1 - 0.095, y0 - 0.095, x2 + 0.095, y0 + w + 0.095)
    yc = y0 + w / 2
    heads = []
    for hx in (x1 + 0.08, x2 - 0.08 - 2.0):
        c.box("licon", hx, yc - 0.095, hx + 2.0, yc + 0.095)
        c.box("li", hx - 0.08, yc - 0.17, hx + 2.08, yc + 0.17)
        mcon_row(c, hx - 0.08, yc - 0.085, hx + 2.08, yc + 0.085, True)
        heads.append(c.box("met1", hx - 0.02, yc - 0.17, hx + 2.02, yc + 0.17))
    return heads


def box_with_holes(c, layer, outers, holes):
    """Boxes on `layer`, merged, with rectangular holes cut out of them (a well with
    isolated wells)."""
    dbu = c.ly.dbu

    def ibox(b):
        return kdb.Box(*[int(round(snap(v) / dbu)) for v in b])

    region = kdb.Region()
    for b in outers:
        region += kdb.Region(ibox(b))
    region.merge()
    for h in holes:
        region -= kdb.Region(ibox(h))
    c.c.shapes(c.ly.layer(*L[layer])).insert(region)


def vbox(c, layer, x, y1, y2, w=0.3):
    c.box(layer, x - w / 2, y1, x + w / 2, y2)


def hbox(c, layer, y, x1, x2, w=0.3):
    c.box(layer, x1, y - w / 2, x2, y + w / 2)


# --- ccii_pmirror's geometry ---
P = 4.2            # unit pitch: 2.78 of unit and 1.42 of gap (d runs down the gap beside XM5)
WU, LU = 22.0, 2.2
RU = 22.0          # each unit's source resistor, w = 1
WC, LC = 10.0, 0.5    # cascode finger width: two fingers of 10 um make its 20 um
YC0 = WU + 4.0     # cascode row's diffusion bottom, over the vdd well's tap strip, 1.3 of
                   # substrate and the cascode wells' own taps
YCT = YC0 + WC     # its top
ORDER = ["D", "O1", "O2", "O3", "O4", "O5", "I", "O6", "O7", "O8", "O9", "O10", "D"]


def tie_gate_li(c, m, x0, gate_top):
    """A dummy's gate bar tied on li1 to its first (source) column."""
    b = m.gate  # met1 box of the bar; its li is 0.06 inside in y
    ly1, ly2 = b[1] + 0.065, b[3] - 0.065
    if gate_top:
        c.box("li", x0 + 0.06, m.y2, x0 + 0.23, ly2)
    else:
        c.box("li", x0 + 0.06, ly1, x0 + 0.23, m.y1)
    c.box("li", x0 + 0.06, ly1, x0 + 0.4, ly2)


def via1_end(c, x, y):
    """via1 at the end of a horizontal met1 line: met1 0.09 past the via in x (via.5a)."""
    via1(c, x, y)
    c.box("met1", x - 0.165, y - 0.15, x + 0.165, y + 0.15)


def mos_li(c, kind, w, l, nf, x0, y0, **options):
    """mos() with the gate bar's li1 carried 0.05 past the bar's ends, so the end licons
    are enclosed by 0.08 (li.5) at every finger count."""
    m = mos(c, kind, w, l, nf, x0, y0, **options)
    g = m.gate
    c.box("li", g[0] - 0.05, g[1] + 0.065, g[2] + 0.05, g[3] - 0.065)
    return m


def m1(c, x1, y1, x2, y2):
    return c.box("met1", x1, y1, x2, y2)


def m2(c, x1, y1, x2, y2):
    return c.box("met2", x1, y1, x2, y2)


# ---------------------------------------------------------------- blocks

def ccii_input(ly, pins=True):
    """M4: nfet 80/0.5 in 8 fingers of 10 um (ports vss x g d), the gate bar at the bottom.
    d, the node that follows vdd, takes the four inner columns on li1 alone, carried past the
    diffusion's top onto a met1 bar, so that little of d runs beside the gates; x takes the
    five others, with met1, on a met2 strap across the fingers. A p-tap ring (vss); ports
    on the right, g at the bottom (towards the error amplifier in the top) and d at the
    top (towards the pmirror)."""
    c = Cell(ly, "ccii_input")
    w, l, nf = 10.0, 0.5, 8
    # d contacted over the top 2 um of each column only: its li1 beside the gates gave 2.1
    # fF to g; at 2.5 uA a column the diffusion below drops under 5 mV
    m = mos(c, "n", w, l, nf, 0.0, 0.0, gate_top=False, sd_m1=False, drain_contact=2.0)
    width = mos_width(l, nf)
    for x in m.src():
        mcon_row(c, x - CT / 2, 0.0, x + CT / 2, w, False)
        c.box("met1", x - M1W / 2, 0.0, x + M1W / 2, w)
    hstrap(c, m.src(), 5.0)                      # x
    yd = w + 0.4
    for x in m.drn():
        c.box("li", x - CT / 2, w - 0.01, x + CT / 2, yd + 0.165)
        mcon_li_m1(c, x, yd)
    hbox(c, "met1", yd, m.drn()[0] - 0.13, m.drn()[-1] + 0.13)
    gy = (m.gate[1] + m.gate[3]) / 2
    r = ring(c, "p", -0.6, m.gate[1] - 0.6, width + 0.6, yd + 0.9)
    px = r[2] + 0.8
    for net, y, x1 in (("x", 5.0, max(m.src())), ("d", yd, m.drn()[-1]),
                       ("g", gy, m.gate[2] - 0.2), ("vss", 2.5, r[2] - TAPW / 2)):
        if net != "x":
            via1(c, x1, y)
        hwire(c, y, x1, px)
        pad(c, net, px, y, pins)
    return c


def _column_to(c, x, y_from, y_to):
    """Extend a source/drain column's met1 from the diffusion edge to a track."""
    lo, hi = sorted((y_from, y_to))
    c.box("met1", x - M1W / 2, lo - 0.01, x + M1W / 2, hi + 0.01)


def ccii_ea(ly, pins=True):
    """The x loop's error amplifier (ports vdd vss inp inn out pb nb ncas). NMOS row at the
    bottom (gates below), PMOS row on top (gates above); between them a channel of met2
    tracks, the lower half for the NMOS row's nets, the upper half for the PMOS row's;
    nets of both rows (fl, fr, ol, out, fb) join at the left end. The folding sinks XM3 and
    XM4 stand side by side with their diode XMFD on the left, all in one orientation; left of
    them XR3, XRFD and XR4 lie in one row between two dummies, each top head carried down
    its body to a met2 line into its sink's source. XMFP, the pb unit that feeds fb, stands
    between the loads and the tail source in the vdd well. The pair XM1/XM2 is drawn in
    four halves, A B B A, in its own n-well tied to the tail, a dummy at each end; the
    loads likewise between two dummies. Each well reaches 2 um past every active
    diffusion. XRC, the compensation's zero, lies under the folding cascodes between XCC's
    gate (cz) and the out track. A p-tap ring (vss) round the whole; ports on the right
    edge, nb among them though nothing inside uses it."""
    c = Cell(ly, "ccii_ea")
    # each half's tracks mirrored about its middle one (fl against fr, ol against out,
    # inp against inn); ports' tracks alternate with inner ones, so the pads stand 1.4
    # apart in one column
    lower = ["vss", "ol", "fl", "fb", "fr", "out", "ncas"]
    upper = ["out", "ol", "inp", "fl", "pb", "fr", "inn", "tail", "vdd"]
    pitch = 0.7
    ylo = {n: 1.0 + k * pitch for k, n in enumerate(lower)}
    y0u = 1.0 + len(lower) * pitch + 0.7
    yup = {n: y0u + k * pitch for k, n in enumerate(upper)}
    yup["fb"] = yup["inp"]                       # fb left of the pair, inp over the pair
    yp = y0u + len(upper) * pitch + 0.6          # PMOS diffusions' lower edge
    ybot = -13.25                                # ring's inner bottom edge
    # --- NMOS row: (name, w per finger, l, nf, [column nets], gate net)
    nrow = [("XMFD", 5.0, 2.0, 1, ["sd", "fb"], "fb"),
            ("XM3", 7.5, 2.0, 1, ["s3", "fl"], "fb"),
            ("XM4", 7.5, 2.0, 1, ["s4", "fr"], "fb"),
            ("XCC", 10.0, 12.0, 2, ["vss", "vss", "vss"], "cz"),
            ("XM5", 5.0, 0.5, 2, ["fl", "ol", "fl"], "ncas"),
            ("XM6", 5.0, 0.5, 2, ["fr", "out", "fr"], "ncas")]
    # dummies: every terminal on their well's net
    prow = [("XMLD1", 5.0, 2.0, 1, ["vdd", "vdd"], "vdd"),
            ("XM7", 5.0, 2.0, 2, ["vdd", "ol", "vdd"], "ol"),
            ("XM8", 5.0, 2.0, 2, ["vdd", "out", "vdd"], "ol"),
            ("XMLD2", 5.0, 2.0, 1, ["vdd", "vdd"], "vdd"),
            ("XMFP", 10.0, 1.0, 2, ["vdd", "fb", "vdd"], "pb"),
            ("XMT", 10.0, 1.0, 4, ["vdd", "tail", "vdd", "tail", "vdd"], "pb"),
            None,                                  # the well boundary
            ("XMPD1", 5.0, 0.35, 2, ["tail"] * 3, "tail"),
            ("XM1a", 5.0, 0.35, 7, ["tail", "fl"] * 4, "inp"),
            ("XM2a", 5.0, 0.35, 7, ["tail", "fr"] * 4, "inn"),
            ("XM2b", 5.0, 0.35, 7, ["tail", "fr"] * 4, "inn"),
            ("XM1b", 5.0, 0.35, 7, ["tail", "fl"] * 4, "inp"),
            ("XMPD2", 5.0, 0.35, 2, ["tail"] * 3, "tail")]
    gap = 1.2
    lo_x, up_x = {n: [] for n in ylo}, {n: [] for n in yup}
    sources = {}
    x = 0.0
    for name, wf, l, nf, nets, gnet in nrow:
        m = mos(c, "n", wf, l, nf, x, -wf, gate_top=False)
        for xc, net in zip(m.sd_x, nets):
            if net not in ylo:                     # a degenerated source, to its resistor
                sources[net] = xc
                continue
            _column_to(c, xc, 0.0, ylo[net] + 0.15)
            via1(c, xc, ylo[net])
            lo_x[net].append(xc)
        if gnet == "cz":
            mcc = m
            x += mos_width(l, nf) + gap
            continue
        xr = x - 0.6                               # gate riser in the gap on the left
        gy = (m.gate[1] + m.gate[3]) / 2
        c.box("met1", xr - 0.15, gy - 0.15, m.gate[0] + 0.1, gy + 0.15)
        c.box("met1", xr - 0.15, gy - 0.15, xr + 0.15, ylo[gnet] + 0.15)
        via1(c, xr, ylo[gnet])
        lo_x[gnet].append(xr)
        x += mos_width(l, nf) + gap
    nright = x - gap
    # XRC under the folding cascodes: cz onto XCC's gate bar at its left end, out up to the
    # lower out track at its right end
    hl, hr = res_hpo_h(c, 1.0, 15.0, mcc.box[2] + 1.075, -12.3)
    yh = (hl[1] + hl[3]) / 2
    xcz = mcc.gate[2] - 0.3
    c.box("met1", xcz - 0.15, yh - 0.17, xcz + 0.15, mcc.gate[3])
    hbox(c, "met1", yh, xcz - 0.15, hl[0] + 0.1, 0.34)
    xo = (hr[0] + hr[2]) / 2
    vbox(c, "met1", xo, yh, ylo["out"] + 0.15)
    via1(c, xo, ylo["out"])
    lo_x["out"].append(xo)
    # source resistors, bottom heads on the ring
    # a dummy's top head runs down to its bottom one, the others' to a met2 line into
    # their sink's source
    rrow = [("vss", 12.0, None), ("s3", 12.0, -1.0), ("sd", 18.0, -1.7), ("s4", 12.0, -2.4),
            ("vss", 12.0, None)]
    rpitch = 1.5                                 # 0.5 of poly between bodies (poly.9)
    xa = -6.9 - (len(rrow) - 1) * rpitch
    yres = ybot + 0.7                            # its psdm 0.4 from the ring's (psdm.1)
    for k, (net, length, yline) in enumerate(rrow):
        xc = xa + k * rpitch + 0.5
        bottom, head = res_hpo(c, 1.0, length, xc - 0.5, yres)
        c.box("met1", xc - 0.17, ybot - TAPW / 2, xc + 0.17, bottom[3])
        if net == "vss":
            c.box("met1", xc - 0.17, bottom[1], xc + 0.17, head[3])
            continue
        c.box("met1", xc - 0.17, yline - 0.16, xc + 0.17, head[1] + 0.1)
        via1(c, xc, yline)
        via1(c, sources[net], yline)
        hwire(c, yline, xc - 0.16, sources[net] + 0.16)
    # one rpm, psdm and npc over the row (apart they would stand closer than their spacing)
    xb = xa + (len(rrow) - 1) * rpitch + 1.0
    yt = yres + 12.0 + 2 * 2.16
    for layer, e in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
        c.box(layer, xa - e, yres - e, xb + e, yt + e)
    # PMOS row; each well's extent: 2 um past an active diffusion, 1 um past a dummy's
    x, well, wells = 2.4, [], []
    for dev in prow:
        if dev is None:
            wells.append(well)
            well, x = [], x + 3.2                  # the two wells 1.4 apart
            continue
        name, wf, l, nf, nets, gnet = dev
        m = mos(c, "p", wf, l, nf, x, yp, gate_top=True)
        for xc, net in zip(m.sd_x, nets):
            _column_to(c, xc, yup[net] - 0.15, yp)
            via1(c, xc, yup[net])
            up_x[net].append(xc)
        xr = x - 0.6
        gy = (m.gate[1] + m.gate[3]) / 2
        c.box("met1", xr - 0.15, gy - 0.15, m.gate[0] + 0.1, gy + 0.15)
        c.box("met1", xr - 0.15, yup[gnet] - 0.15, xr + 0.15, gy + 0.15)
        via1(c, xr, yup[gnet])
        up_x[gnet].append(xr)
        e = 1.0 if set(nets) == {gnet} else 2.0
        well.append((x - e, x + mos_width(l, nf) + e, yp + wf, m.gate[3]))
        x += mos_width(l, nf) + gap
    wells.append(well)
    # n-wells with an n-tap strip along their top, tied down to vdd or tail on the left
    top = 0.0
    for well, net in zip(wells, ("vdd", "tail")):
        wx1, wx2 = min(d[0] for d in well), max(d[1] for d in well)
        ty1 = max(d[3] for d in well) + 0.55
        ttop = ty1 + TAPW + 0.4
        tap_strip(c, "n", wx1 + 1.0, ty1, wx2 - 1.0, ty1 + TAPW)
        hbox(c, "li", ty1 + TAPW / 2, wx1 + 0.95, wx2 - 0.95, 0.17)     # li.5 at its ends
        c.box("nwell", wx1, yp - 2.0, wx2, max(ttop, max(d[2] for d in well) + 2.0))
        xr = wx1 - 0.5
        c.box("met1", xr - 0.15, yup[net] - 0.15, xr + 0.15, ty1 + TAPW / 2 + 0.15)
        c.box("met1", xr - 0.15, ty1 + TAPW / 2 - 0.15, wx1 + 1.3, ty1 + TAPW / 2 + 0.15)
        via1(c, xr, yup[net])
        up_x[net].append(xr)
        top = max(top, ttop)
    pright = wells[-1][-1][1] + 0.4
    # nets of both rows joined at the left end
    xl = -2.0
    for k, net in enumerate(["fl", "fr", "ol", "out", "fb"]):
        xr = xl - k * 0.7
        c.box("met1", xr - 0.15, ylo[net] - 0.15, xr + 0.15, yup[net] + 0.15)
        via1(c, xr, ylo[net])
        via1(c, xr, yup[net])
        lo_x[net].append(xr)
        up_x[net].append(xr)
    left = xa - 0.8
    right = max(nright + 0.8, pright)
    # the ring, and the ports in one column on the right edge
    r = ring(c, "p", left, ybot, right, top + 0.6)
    px = r[2] + 0.8
    for half, ys, xs in (("lo", ylo, lo_x), ("up", yup, up_x)):
        # fl and fr tracks over the same length
        xs["fl"] = xs["fr"] = xs["fl"] + xs["fr"]
        for net, y in ys.items():
            port = net in ("vss", "ncas", "vdd", "pb", "inp", "inn") or (net == "out" and half == "up")
            x2 = px if port else max(xs[net])
            hwire(c, y, min(xs[net]) - 0.16, x2 + 0.16)
            if port:
                pad(c, net, x2, y, pins)
    # nb, unused inside
    pad(c, "nb", px, ylo["fb"], pins)
    # vss track to the ring's right side
    via1(c, r[2] - TAPW / 2, ylo["vss"])
    return c


def ccii_bias(ly, pins=True):
    """ccii_bias: the matched array, its resistors, the cascodes, the line generators and
    the amplifier that holds kd at V(x).

    Row of the matched array (nfet 14/4, one finger a unit, source left, drain right):
        D K1 K2 K3 K4 K5 B I1 R A K6 K7 K8 K9 K10 D        (pitch 5.2 um)
    I1 and the reference at the centre, on the K units' centroid; each unit's 16 kOhm
    res_high_po (w=1 l=48) straight below its source, dummies at both ends.
    A channel above the row's gate line (ibias, met1) carries kcas, pb, kd, rd on met1; drains
    reach it on met2 stubs. XMRC and XMKC sit above the channel, right of A; i1 and ik go
    straight up to pads on the top edge. Above the channel, left of i1, the amplifier: its
    loads XMKN and XMKO, then its pair XMKP (kd) and XMKX (i1) side by side in their own
    n-well (kt). The line generators stand on the left over the chains XRKR (5 x 61.66) and
    XRRB (2 x 59): NMOS diodes in a band level with the row's top, and above them in one
    n-well the PMOS sources, the amplifier's tail XMKT and XMRBP (gate ko, drain rb). ko and
    kt reach the amplifier on two met1 lanes over that n-well. XCK, the Miller capacitor,
    lies in its own n-well (ko) beside XRRB, its gate bar on the rb line. The clamp XMCL
    stands in the PMOS n-well, its drain on met3 to the gate line left of K1.
    One p-tap ring (vss) round all; the n-well has an n-tap strip (vdd)."""
    c = Cell(ly, "ccii_bias")
    P = 5.2                     # unit pitch
    W, LU = 14.0, 4.0           # unit finger
    RL, HEAD = 48.0, 2.16       # unit resistor body, head
    WC = 10.0                   # cascode and PMOS finger
    YB = 73.5                   # top of the row and of the NMOS diodes: over XRKR (65.98)
    YM = YB - W                 # bottom of the row
    # ring inner box
    RX1, RY1, RX2, RY2 = -33.5, -1.0, 84.0, YB + 15.2
    yr_ring = RY1 - TAPW / 2    # bottom ring's met1 centre line
    ytop = RY2 + TAPW / 2       # top ring's centre line: the pads sit on it

    # channel lines (met1) above the row's gate line
    Y_KCAS, Y_PB, Y_KD, Y_RD = YB + 1.1, YB + 1.7, YB + 2.3, YB + 2.9
    Y_DV = YB - 0.3             # drain via height in the row

    names = ["D", "K1", "K2", "K3", "K4", "K5", "B", "I1", "R", "A",
             "K6", "K7", "K8", "K9", "K10", "D"]
    units = []
    yres = YM - 2.68 - (RL + 2 * HEAD)
    for k, nm in enumerate(names):
        x0 = k * P
        m = mos(c, "n", W, LU, 1, x0, YM)
        units.append((nm, m))
        xs = m.src()[0]
        # its resistor, straight below the source column
        bot, top = res_hpo(c, 1.0, RL, xs - 0.5, yres)
        col_down(c, xs, YM + 0.01, top[1] + 0.2)             # source to the top head
        c.box("met1", xs - 0.17, yr_ring, xs + 0.17, bot[3])  # bottom head to the vss ring
        if nm == "D":
            xd = m.drn()[0]
            diode_bar(c, m)                          # gate to drain
            c.box("met1", xs - M1W / 2, YM - 0.9, xd + M1W / 2, YM - 0.6)
            col_down(c, xd, YM + 0.01, yr_ring)              # drain (and all) to the ring
    # a p-tap strip (li1 only) under the row for latch-up (LU.2), tied at both dummies; its
    # contacts reach the 14 um units' tops with 0.3 um to spare
    YS1 = YM - 0.95
    tap_strip(c, "p", -0.3, YS1, 15 * P + mos_width(LU, 1) + 0.3, YS1 + TAPW, m1=False)
    for k in (0, 15):
        mcon_li_m1(c, units[k][1].drn()[0], YS1 + TAPW / 2)
    # one nsdm over the whole row (the per-unit boxes sit 0.37 apart)
    c.box("nsdm", -0.125, YM - 0.125, 15 * P + mos_width(LU, 1) + 0.125, YB + 0.125)
    # the gate line ibias: one met1 bar across K1..K10
    g1 = units[1][1].gate
    g2 = units[14][1].gate
    hline(c, (g1[1] + g1[3]) / 2, g1[0], g2[2])
    Y_G = (g1[1] + g1[3]) / 2
    xdr = {nm: m.drn()[0] for nm, m in units}
    kdx = [units[k][1].drn()[0] for k in list(range(1, 6)) + list(range(10, 15))]
    for x in kdx:
        vstub(c, x, Y_DV, Y_KD)
    hline(c, Y_KD, min(kdx) - 0.16, max(kdx) + 0.16)   # kd

    # cascodes above the channel: XMRC (10/0.5) and XMKC (10 x 10/0.5)
    YC = YB + 3.5
    mrc = mos(c, "n", WC, 0.5, 1, 53.0, YC)
    # XMKC's columns on li1 only (met1 over them would add about 10 fF of side coupling
    # between ik and kd): met1 only where a column meets its strap
    mkc = mos(c, "n", WC, 0.5, 10, 55.5, YC, sd_m1=False)
    # kd: XMKC's six sources contacted at their foot, straight down to the kd line
    Y_KS = YC + 0.25
    for x in mkc.src():
        mcon_li_m1(c, x, Y_KS)
        col_down(c, x, Y_KS + 0.145, Y_KD - 0.17)
    # ik: drains on a met2 strap, one stub up to the pad
    Y_IK = YC + 8.0
    for x in mkc.drn():
        mcon_li_m1(c, x, Y_IK)
    hstrap(c, mkc.drn(), Y_IK)
    x_ik = mkc.drn()[2]
    c.box("met2", x_ik - M2W / 2, Y_IK, x_ik + M2W / 2, ytop)
    # kcas: the two gate bars joined, dropped to the kcas line between the two devices
    hline(c, (mrc.gate[1] + mrc.gate[3]) / 2, mrc.gate[0], mkc.gate[2])
    x_kc = 54.8
    Y_CG = (mrc.gate[1] + mrc.gate[3]) / 2
    vstub(c, x_kc, Y_KCAS, Y_CG)
    # rd: R's drain up to the rd line, XMRC's source down to it
    vstub(c, xdr["R"], Y_DV, Y_RD)
    xs_rc = mrc.src()[0]
    col_down(c, xs_rc, YC + 0.01, Y_RD - 0.17)
    hline(c, Y_RD, xdr["R"] - 0.16, xs_rc + M1W / 2)
    # ibias: XMRC's drain, down to the row's gate line and up to its pad
    xd_rc = mrc.drn()[0]
    via1(c, xd_rc, YC + 5.0)
    via1(c, xd_rc, Y_G)
    c.box("met2", xd_rc - M2W / 2, Y_G, xd_rc + M2W / 2, ytop)
    # i1 and ia: straight up from the drain to the top edge
    for nm in ("I1", "A"):
        via1(c, xdr[nm], Y_DV)
        c.box("met2", xdr[nm] - M2W / 2, Y_DV, xdr[nm] + M2W / 2, ytop)
    # pb: B's drain up to the pb line
    vstub(c, xdr["B"], Y_DV, Y_PB)

    # line generators, NMOS diodes in the band left of the row (tops at the row's top)
    def nmos_at(w, l, nf, x0):
        return mos(c, "n", w, l, nf, x0, YB - w)

    mnb = nmos_at(5.0, 2.0, 1, -31.6)      # nb
    mnc = nmos_at(0.75, 4.0, 1, -28.3)     # ncas
    mkr = nmos_at(5.0, 0.5, 1, -22.645)    # kcas replica, source kr
    for m in (mnb, mnc, mkr):
        diode_bar(c, m)
    # vss for XMNB, XMNC sources: down to a met1 line into the left ring
    Y_VS = YB - 6.0
    for m in (mnb, mnc):
        col_down(c, m.src()[0], m.y1 + 0.01, Y_VS - 0.15)
    c.box("met1", RX1 - TAPW / 2 - 0.15, Y_VS - 0.15, mnc.src()[0] + M1W / 2, Y_VS + 0.15)

    # series chains, w=1 segments at pitch 2.0, joined at alternate ends on met1
    def chain(xstart, n, l, to_vss=True):
        xs = [xstart - 2.0 * i for i in range(n)]
        hs = [res_hpo(c, 1.0, l, x - 0.5, 0.0) for x in xs]
        # one implant and rpm box over the whole chain
        h = l + 2 * HEAD
        for lay, e in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
            c.box(lay, min(xs) - 0.5 - e, -e, max(xs) + 0.5 + e, h + e)
        for i in range(n - 1):
            end = 0 if i % 2 == 0 else 1          # 0: bottom heads, 1: top heads
            a, b = hs[i][end], hs[i + 1][end]
            yc = (a[1] + a[3]) / 2
            c.box("met1", xs[i + 1] - 0.17, yc - 0.3, xs[i] + 0.17, yc + 0.3)
        if to_vss:                                 # the last segment's bottom head
            bl = hs[-1][0]
            c.box("met1", xs[-1] - 0.17, yr_ring, xs[-1] + 0.17, bl[3])
        return xs, hs

    xk, hk = chain(-22.5, 5, 61.66)                  # XRKR: kr atop the first segment
    xr, hr = chain(-16.5, 2, 59.0, to_vss=False)     # XRRB: rb atop the first, kcas the second
    # kr: XMKR's source down to the chain's first top head
    col_down(c, mkr.src()[0], mkr.y1 + 0.01, hk[0][1][1] + 0.2)

    # PMOS from vdd in one n-well, gates on top: the pb bar across XMNBP..XMKT, XMRBP's on ko
    YP = YB + 3.5
    mnbp = mos(c, "p", WC, 1.0, 2, -31.6, YP)                  # nb
    mncp = mos(c, "p", 10.39, 1.0, 1, -27.6, YP + WC - 10.39)  # ncas (top-aligned)
    mpb = mos(c, "p", WC, 1.0, 2, -12.0, YP)                   # pb diode
    mkt = mos(c, "p", 4.0, 1.0, 1, -7.9, YP + WC - 4.0)        # the amplifier's tail
    mrbp = mos(c, "p", WC, 1.0, 1, -3.145, YP)                 # rb
    pm = (mnbp, mncp, mpb, mkt, mrbp)
    Y_BAR = (mrbp.gate[1] + mrbp.gate[3]) / 2
    hline(c, Y_BAR, mnbp.gate[0], mkt.gate[2])                 # pb bar
    col_up(c, mpb, mpb.drn()[0])                               # pb diode
    # n-tap strip under them (vdd), sources down to it
    YT1, YT2 = YP - 1.4, YP - 1.4 + TAPW
    tap_strip(c, "n", -32.3, YT1, -0.8, YT2)
    Y_T = (YT1 + YT2) / 2
    for m in pm:
        for x in m.src():
            col_down(c, x, m.y1 + 0.01, Y_T)
    c.box("nwell", -32.8, YP - 1.8, -0.3, YP + WC + 1.2)
    # drains: on met2 down to the NMOS diode's gate bar, and up to a pad
    Y_PV = YP + 5.0
    pads = {}
    for m, nd, name in ((mnbp, mnb, "nb"), (mncp, mnc, "ncas")):
        x = m.drn()[0]
        via1(c, x, Y_PV)
        yg = (nd.gate[1] + nd.gate[3]) / 2
        via1(c, x, yg)
        c.box("met2", x - M2W / 2, yg, x + M2W / 2, ytop)
        pads[name] = x
    # kcas: XMKR's gate bar and XRRB's second top head up to the kcas line
    vstub(c, -21.765, (mkr.gate[1] + mkr.gate[3]) / 2, Y_KCAS)
    head = hr[1][1]
    vstub(c, xr[1], (head[1] + head[3]) / 2, Y_KCAS)
    hline(c, Y_KCAS, -21.765 - 0.16, x_kc + 0.16)
    # pb: XMPB's drain down to the pb line, up to its pad
    x = mpb.drn()[0]
    via1(c, x, Y_PV)
    via1(c, x, Y_PB)
    c.box("met2", x - M2W / 2, Y_PB, x + M2W / 2, ytop)
    hline(c, Y_PB, x - 0.16, xdr["B"] + 0.16)
    pads["pb"] = x
    # vdd: from the n-tap strip up to its pad
    x_vdd = -20.0
    via1(c, x_vdd, Y_T)
    c.box("met2", x_vdd - M2W / 2, Y_T, x_vdd + M2W / 2, ytop)

    # ibias clamp XMCL: gate bar on its source, source on the n-tap, drain on met3 to the
    # gate line
    mcl = mos(c, "p", 5.0, 1.0, 1, -17.0, YP)
    xs_cl, xd_cl = mcl.src()[0], mcl.drn()[0]
    col_down(c, xs_cl, mcl.y1 + 0.01, Y_T)
    m1(c, xs_cl - M1W / 2, mcl.gate[1], mcl.gate[2], mcl.gate[3])
    col_up(c, mcl, xs_cl)
    Y_CL, x_cl = YP + 2.5, 7.5
    via1(c, xd_cl, Y_CL)
    via2(c, xd_cl, Y_CL)
    hwire(c, Y_CL, xd_cl - 0.2, x_cl + 0.2, "met3")
    via2(c, x_cl, Y_CL)
    m2(c, x_cl - M2W / 2, Y_G, x_cl + M2W / 2, Y_CL)
    via1(c, x_cl, Y_G)

    # rb: XMRBP's drain down to a met1 line over XCK's gate bar into XRRB's first top head,
    # and up to its pad
    Y_RB = 64.0
    x_rb = mrbp.drn()[0]
    via1(c, x_rb, Y_PV)
    via1(c, x_rb, Y_RB)
    c.box("met2", x_rb - M2W / 2, Y_RB, x_rb + M2W / 2, ytop)
    hline(c, Y_RB, xr[0] - 0.17, x_rb + 0.16)
    c.box("met1", xr[0] - 0.17, hr[0][1][3] - 0.1, xr[0] + 0.17, Y_RB)
    pads["rb"] = x_rb
    # XCK: pfet 12/12, its gate bar on the rb line, its columns and n-tap below on ko
    xck = -15.1
    ck = mos(c, "p", 12.0, 12.0, 1, xck, Y_RB - 12.475)
    cty2 = ck.y1 - 0.4
    tap_strip(c, "n", xck, cty2 - TAPW, xck + mos_width(12.0, 1), cty2)
    for x in ck.sd_x:
        c.box("met1", x - M1W / 2, cty2 - TAPW / 2, x + M1W / 2, ck.y1 + 0.01)
    c.box("nwell", xck - 0.3, cty2 - TAPW - 0.3, xck + mos_width(12.0, 1) + 0.3, ck.y2 + 0.3)

    # the amplifier above the channel: XMKO, XMKN (gates on top, kn), then the pair XMKP,
    # XMKX (gates below on kd and i1) in their n-well with its n-tap (kt) on top
    YA = YB + 3.5
    wp = mos_width(0.35, 2)
    wn = mos_width(4.0, 1)
    xkx = xdr["I1"] - 3.3 - wp
    xkp = xkx - 0.8 - wp
    mkx = mos(c, "p", 5.0, 0.35, 2, xkx, YA, gate_top=False)
    mkp = mos(c, "p", 5.0, 0.35, 2, xkp, YA, gate_top=False)
    xkn = xkp - 2.45 - wn
    mkn = mos_li(c, "n", 2.0, 4.0, 1, xkn, YA)
    mko = mos_li(c, "n", 2.0, 4.0, 1, xkn - 0.8 - wn, YA)
    for x in mkn.sd_x + mko.sd_x:                # li 0.08 past the end licons at w = 2
        c.box("li", x - 0.085, YA - 0.03, x + 0.085, YA + 2.03)
    c.box("nwell", xkp - 2.0, YA - 2.0, xkx + wp + 2.0, YA + 7.0)
    kty1 = YA + 5.5
    tap_strip(c, "n", xkp - 0.3, kty1, xkx + wp + 0.3, kty1 + TAPW)
    for m in (mkp, mkx):
        for x in m.src():
            c.box("met1", x - M1W / 2, YA + 4.99, x + M1W / 2, kty1 + TAPW / 2)
    # kd and i1 onto the pair's gate bars
    yg = (mkp.gate[1] + mkp.gate[3]) / 2
    vstub(c, mkp.drn()[0], Y_KD, yg)
    c.box("met1", mkx.gate[0], mkx.gate[1], xdr["I1"] + 0.13, mkx.gate[3])
    via1(c, xdr["I1"], yg)
    # kn: XMKP's drain to XMKN's (the diode) on met2, and the loads' gate bars joined
    diode_bar(c, mkn)
    m1(c, mko.gate[0], mko.gate[1], mkn.gate[2], mko.gate[3])
    Y_KN, Y_KOS = YA + 1.5, YA + 0.5
    hstrap(c, [mkn.drn()[0], mkp.drn()[0]], Y_KN)
    # ko: XMKX's drain to XMKO's on met2, on up to the ko lane over the n-well on the left
    x_kov = mko.box[0] - 0.5
    hstrap(c, [mko.drn()[0], mkx.drn()[0]], Y_KOS)
    m2(c, x_kov - M2W / 2, Y_KOS - M2W / 2, mko.drn()[0], Y_KOS + M2W / 2)
    m2(c, x_kov - M2W / 2, Y_KOS - M2W / 2, x_kov + M2W / 2, Y_BAR)
    via1(c, x_kov, Y_BAR)
    hline(c, Y_BAR, mrbp.gate[0], x_kov + 0.16)
    # ko also down beside XMRBP to XCK's right column
    x_ck = -1.0
    y_ck = ck.y1 + 6.0
    vstub(c, x_ck, y_ck, Y_BAR)
    hbox(c, "met1", y_ck, ck.sd_x[-1] - 0.13, x_ck + 0.13)
    # the loads' sources up to the ring (vss)
    for m in (mko, mkn):
        x = m.src()[0]
        via1(c, x, Y_KN)
        via1(c, x, ytop)
        vbox(c, "met2", x, Y_KN, ytop)
    # kt: XMKT's drain up to a lane over the n-well, into the pair's n-tap
    Y_KT = YP + WC + 1.0
    x_kt = mkt.drn()[0]
    vstub(c, x_kt, YP + WC - 2.0, Y_KT)
    hline(c, Y_KT, x_kt - 0.16, mkp.src()[0] + 0.13)
    c.box("met1", mkp.src()[0] - 0.13, kty1 + TAPW / 2, mkp.src()[0] + 0.13, Y_KT)

    # guard ring (vss) and pads on its top side
    ring(c, "p", RX1, RY1, RX2, RY2)
    x_vss = 20.0
    via1(c, x_vss, ytop)
    pad(c, "vss", x_vss, ytop, pins)
    pad(c, "vdd", x_vdd, ytop, pins)
    for name in ("nb", "ncas", "pb", "rb"):
        pad(c, name, pads[name], ytop, pins)
    pad(c, "i1", xdr["I1"], ytop, pins)
    pad(c, "ia", xdr["A"], ytop, pins)
    pad(c, "ibias", xd_rc, ytop, pins)
    pad(c, "ik", x_ik, ytop, pins)
    return c


def ccii_pmirror(ly, pins=True):
    """ccii_pmirror drawn (ports vdd vss d r nb).

    Four parts, stacked in y:
    - The vdd n-well, in an n-tap ring round its lower half and n-tap strips beside and
      over the units. Row 1: the eleven 22/2.2 units, one finger each, D O O O O O I O O O
      O O D (input XM5 at the centre), gate bars at the bottom joined on met1 (pg). Under
      each unit, straight below its source column, its res_high_po 1/22 in the same well,
      its top head on the source (s) by a met2 stub across pg, its bottom head on the
      ring (vdd). The dummies' resistors have both ends on vdd.
    - Row 2, 1.3 um above the vdd well: the eleven cascodes 20/0.5 and two dummies, two
      fingers of 10 um each (sources outside, the drain on the middle column), each in its
      own n-well, all thirteen wells alike, with an n-tap strip under the diffusion tied to
      the sources on li1. Each unit's drain column runs straight up into its cascode's
      first source column; gate bars on top on the pc strap. r runs on met2 under the
      cascodes' poly ends, from a short met1 stub on each drain. pg comes up on met1 over
      the middle of XM5's gate; d goes down on met1 from XM6's drain through the gap beside
      XM5, over a vdd li1 patch where it crosses the substrate, then on met2 between the
      resistors.
    - Below, one deep n-well (64/18) whose n-well ring is the vdd well: two isolated
      p-wells side by side, split by an n-well bar under d's route. The left one holds the
      follower XMF (12 fingers of 10 um, vdd on the seven even columns, pg on the six odd
      ones, gate bar d at the bottom) and its p-tap (pg); the right one holds XCD (8.5/8.5,
      gate vdd at the top, both columns and the p-tap below on d). d leaves on met1 along
      XCD's tap, over the n-well, to its pad: every wire of d lies over the n-well, XCD's
      own well or vdd metal. Right of the deep n-well, in the same vdd well, the pc
      capacitor XCPC (5/5 pfet, columns up onto the ring, gate bar at the bottom); pc comes
      down to it on met2 inside the ring's right side, hopping r on met1.
    - Above, in a p-tap ring (vss): XMFS (6 fingers of 5 um, pg on the three odd columns),
      XRPC as three horizontal res_high_po segments of 20 um joined at alternate ends
      (res_hpo_h), and XMPCS.
    Pads on the right edge (d, vdd, r, nb), vss on the p-ring's top side."""
    c = Cell(ly, "ccii_pmirror")
    n = len(ORDER)
    cw = mos_width(LC, 2)
    x0 = [k * P for k in range(n)]
    xc = [x + LU + 0.29 for x in x0]          # cascode k: its first source column on unit k's drain
    active = [k for k in range(n) if ORDER[k] != "D"]
    kin = ORDER.index("I")
    units = [mos(c, "p", WU, LU, 1, x0[k], 0.0, gate_top=False) for k in range(n)]

    # vdd n-tap ring round the resistors, its top side under the units' gate bars
    head = 2.16
    rtop = -1.71 - 0.69                          # resistors' poly top
    ry0 = rtop - RU - 2 * head
    rin = (-1.0, ry0 - 0.68, xc[-1] + cw + 0.9, -1.71)
    nr = ring(c, "n", *rin)
    ring_l, ring_r = rin[0] - TAPW / 2, rin[2] + TAPW / 2      # met1 centre lines of the sides
    ring_b = rin[1] - TAPW / 2
    xr_pad = nr[2] + 0.85                        # the pads' column

    # n-tap strips up both sides of the unit row and across its top (li1 only there, the
    # unit-cascode links cross it): the units' middle is then within 15 um of a tap (LU.3)
    yts1 = WU + 0.595
    yts2 = yts1 + TAPW
    ytsc = (yts1 + yts2) / 2
    for x1 in (rin[0] - TAPW, rin[2]):
        tap_strip(c, "n", x1, rin[3] + 0.1, x1 + TAPW, yts2)
    tap_strip(c, "n", rin[0], yts1, rin[2], yts2, m1=False)
    hbox(c, "li", ytsc, ring_l, ring_r, 0.17)

    # unit resistors under the source columns: top head s, bottom head onto the ring
    for k in range(n):
        xs = units[k].src()[0]
        bot, top = res_hpo(c, 1.0, RU, xs - 0.5, ry0)
        yh = (top[1] + top[3]) / 2
        via1(c, xs, 0.2)
        vbox(c, "met2", xs, yh, 0.2)
        via1(c, xs, yh)
        c.box("met1", xs - 0.17, ring_b, xs + 0.17, bot[3])

    # pg line: the active units' gate bars joined on met1
    ypg = (units[0].gate[1] + units[0].gate[3]) / 2
    g1, g2 = units[active[0]].gate, units[active[-1]].gate
    c.box("met1", g1[0], g1[1], g2[2], g1[3])

    # dummies: gate, source and drain on a met1 plate onto the ring's side (vdd)
    for k, side in ((0, ring_l - 0.15), (n - 1, ring_r + 0.15)):
        u = units[k]
        c.box("met1", min(side, u.sd_x[0] - 0.13), u.gate[1], max(side, u.sd_x[-1] + 0.13), 0.2)

    # cascodes, each in its own n-well with an n-tap strip under it (a5, a7_k)
    ywell = yts2 + 0.25 + 1.3
    yct1 = ywell + 0.25
    yct2 = yct1 + TAPW
    cascs = []
    for k in range(n):
        m = mos(c, "p", WC, LC, 2, xc[k], YC0, gate_top=True, sd_m1=False)
        # met1 over the sources' whole length; over the drain (r) only a 0.6 stub at the
        # bottom, where r is strapped: the drain's li1 alone runs beside the gates
        for j, x in enumerate(m.sd_x):
            top = YC0 + WC if (j % 2 == 0 or ORDER[k] in ("I", "D")) else YC0 + 0.6
            mcon_row(c, x - 0.085, YC0, x + 0.085, top, False)
            c.box("met1", x - 0.13, YC0, x + 0.13, top)
        tap_strip(c, "n", xc[k], yct1, xc[k] + cw, yct2, m1=False)
        for x in m.src():
            c.box("li", x - 0.085, (yct1 + yct2) / 2, x + 0.085, YC0 + 0.01)
        c.box("nwell", xc[k] - 0.25, ywell, xc[k] + cw + 0.25, YCT + 0.25)
        cascs.append(m)

    # unit drain -> cascode source (straight up in met1); cascode sources joined on met2
    for k in range(n):
        xd = units[k].drn()[0]
        c.box("met1", xd - 0.13, WU - 0.1, xd + 0.13, YC0 + 0.1)
        hstrap(c, cascs[k].src(), YC0 + 0.8)

    # dummy cascodes: gate and columns on one plate (their source is the dummy unit's drain)
    for k in (0, n - 1):
        m = cascs[k]
        c.box("met1", m.sd_x[0] - 0.13, YCT - 0.2, m.sd_x[-1] + 0.13, m.gate[3])

    # pc strap over the cascodes' gate bars; pg channel: met1 straight up the middle of
    # XM5's gate, over its own poly, so the outputs on either side stand equally far from it
    ypc = YCT + 0.475
    ycross = ypc + 0.575
    xpg = x0[kin] + SD + LU / 2
    vbox(c, "met1", xpg, ypg - 0.145, ycross)
    via1(c, xpg, ycross)

    # r strap over the cascodes' drains
    # r runs in the row gap, under the cascodes' poly ends: it crosses only the unit-cascode
    # links, no gate (in the cascode row it took 5 fF from pc and 13 fF from the links)
    yr = snap((yct2 + YC0) / 2)
    c.box("met2", cascs[active[0]].drn()[0] - 0.16, yr - 0.15, xr_pad, yr + 0.15)
    for k in active:
        if k != kin:
            xd = cascs[k].drn()[0]
            c.box("met1", xd - 0.13, yr - 0.145, xd + 0.13, YC0 + 0.1)
            via1(c, xd, yr)

    # d: XM6's drain column straight down the gap between XM5 and the next unit, over a vdd
    # li1 patch where it crosses the substrate between the wells, onto met2 over the pg line
    xd = cascs[kin].drn()[0]
    vbox(c, "met1", xd, 0.2, YC0 + 0.1, M1W)
    via1(c, xd, 0.2)
    c.box("li", xd - 0.2, ytsc, xd + 0.2, yct1 + 0.12 - 0.2)

    # deep n-well: two holes in the n-well, XMF's (pg) left of d's route and XCD's (d) right
    hy2 = rin[1] - TAPW - 0.45                   # holes' top: 0.45 under the ring's n-tap
    cdw, cdl = 8.5, 8.5
    ydt = hy2 - 0.85                             # both devices' diffusion top
    ty2 = ydt - cdw - 0.4                        # XCD's tap strip under it
    ty1 = ty2 - TAPW
    hy1 = min(ty1 - 0.2, ydt - 10.0 - GATE_PAD - 0.35 - 0.6)
    sep = (xd - 0.625, xd + 0.625)               # the n-well bar between the holes
    mfw = mos_width(0.5, 12)
    hole_f = (sep[0] - mfw - 1.33, hy1, sep[0], hy2)
    hole_c = (sep[1], hy1, sep[1] + mos_width(cdl, 1) + 0.92, hy2)
    dnw = (hole_f[0] - 1.05, hy1 - 1.05, hole_c[2] + 1.05, hy2 + 1.05)
    c.box("dnwell", *dnw)
    box_with_holes(c, "nwell", [(nr[0] - 0.25, dnw[1] - 0.5, nr[2] + 0.25, yts2 + 0.25)],
                   [hole_f, hole_c])

    # XMF: gate bar (d) at the bottom; vdd columns up to a met1 plate on the ring's bottom
    # side, pg columns on a met2 strap with the well's tap strip on the left
    mf = mos(c, "n", 10.0, 0.5, 12, sep[0] - 0.37 - mfw, ydt - 10.0, gate_top=False)
    for x in mf.src():
        c.box("met1", x - 0.13, ydt - 0.01, x + 0.13, ydt + 0.3)
    c.box("met1", mf.src()[0] - 0.13, ydt + 0.25, mf.src()[-1] + 0.13, ring_b + 0.15)
    xtf = hole_f[0] + 0.15 + TAPW / 2
    tap_strip(c, "p", hole_f[0] + 0.15, mf.y1 + 0.1, hole_f[0] + 0.15 + TAPW, mf.y2 - 0.1)
    vbox(c, "li", xtf, mf.y1 + 0.05, mf.y2 - 0.05, 0.17)
    ypga = (mf.y1 + mf.y2) / 2
    hstrap(c, mf.drn() + [xtf], ypga)
    xpgl = mf.drn()[3]                           # up between two resistors to the pg line
    vbox(c, "met2", xpgl, ypga, ypg)
    via1(c, xpgl, ypg)

    # XCD: gate bar (vdd) at the top, a met1 plate onto the ring; columns down to the tap
    cd = mos(c, "n", cdw, cdl, 1, sep[1] + 0.45, ydt - cdw, gate_top=True)
    c.box("met1", cd.gate[0], cd.gate[1], cd.gate[2], ring_b + 0.15)
    tap_strip(c, "p", hole_c[0] + 0.15, ty1, hole_c[2] - 0.15, ty2)
    ytd = (ty1 + ty2) / 2
    hbox(c, "li", ytd, hole_c[0] + 0.1, hole_c[2] - 0.1, 0.17)
    for x in cd.sd_x:
        c.box("met1", x - 0.13, ytd, x + 0.13, cd.y1 + 0.01)

    # d: down between the resistors and the n-well bar to XMF's gate bar, across to XCD's
    # left column, out along XCD's tap
    yfg = (mf.gate[1] + mf.gate[3]) / 2
    vbox(c, "met2", xd, yfg, 0.2)
    via1(c, xd, yfg)
    hbox(c, "met1", yfg, mf.gate[2] - 0.1, cd.sd_x[0] + 0.13)
    c.box("met1", cd.sd_x[0] - 0.13, yfg - 0.15, cd.sd_x[0] + 0.13, ytd)
    hbox(c, "met1", ytd, hole_c[2] - 0.2, xr_pad - 0.4)
    via1_end(c, xr_pad - 0.55, ytd)
    hbox(c, "met2", ytd, xr_pad - 0.55, xr_pad)

    # NMOS part above, in a p-tap ring (vss)
    pin1 = ycross + 0.86
    YA0 = pin1 + 1.4                             # bottom of the NMOS devices' diffusion
    pin = (rin[0], pin1, rin[2], YA0 + 5.8)
    ring(c, "p", *pin)
    pring_l, pring_r = pin[0] - TAPW / 2, pin[2] + TAPW / 2
    pring_t = pin[3] + TAPW / 2

    # XMFS: 6 fingers of 5 um, l = 2 (total 30 um); pg on the 3 odd columns
    fs = mos(c, "n", 5.0, 2.0, 6, 4.0, YA0, gate_top=False)
    # XRPC: three horizontal segments of 20, 2.0 apart, pg at the first one's left end
    # over the pg channel
    lseg = 20.0
    xr0 = xpg - 1.08
    segs = [res_hpo_h(c, 1.0, lseg, xr0, YA0 + 2.0 * j) for j in range(3)]
    c.box("rpm", xr0 - 0.2, YA0 - 0.2, xr0 + lseg + 2 * head + 0.2, YA0 + 5.2)
    for (a, b, side) in ((0, 1, 1), (1, 2, 0)):
        ha, hb = segs[a][side], segs[b][side]
        c.box("met1", ha[0], ha[1], ha[2], hb[3])
    # XMPCS: 2/2, left column vss, right column pc
    ps = mos(c, "n", 2.0, 2.0, 1, xr0 + lseg + 2 * head + 0.8, YA0, gate_top=False)
    for x in ps.sd_x:                            # li 0.08 past the end licons at w = 2
        c.box("li", x - 0.085, YA0 - 0.03, x + 0.085, YA0 + 2.03)

    # pg: XMFS's odd columns on a met2 strap to XRPC's pg end, where the channel comes up
    ypgn = YA0 + 0.5
    c.box("met2", fs.drn()[0] - 0.16, ypgn - 0.15, xpg + 0.15, ypgn + 0.15)
    for x in fs.drn():
        via1(c, x, ypgn)
    vbox(c, "met2", xpg, ycross, ypgn)
    via1(c, xpg, ypgn)

    # pc: from segment 2's right end on met1 past XMPCS's drain, met2 across the ring onto
    # the pc strap
    xpc = ps.drn()[0] + 0.745
    hr = segs[2][1]
    yh = (hr[1] + hr[3]) / 2
    hbox(c, "met1", yh, hr[0], xpc + 0.15, 0.34)
    vbox(c, "met1", xpc, YA0 + 0.05, yh)
    hbox(c, "met1", YA0 + 1.73, ps.drn()[0] - 0.13, xpc + 0.15)
    via1(c, xpc, YA0 + 0.2)
    vbox(c, "met2", xpc, ypc - 0.15, YA0 + 0.2)
    c.box("met2", cascs[active[0]].drn()[0] - 0.16, ypc - 0.15, xpc + 0.15, ypc + 0.15)
    for k in active:
        via1(c, cascs[k].drn()[0], ypc)

    # vss: XMFS's sources on a met2 strap to the ring's left side, XMPCS's to its right side
    yvs = YA0 + 2.5
    c.box("met2", pring_l - 0.16, yvs - 0.15, fs.src()[-1] + 0.16, yvs + 0.15)
    for x in fs.src() + [pring_l]:
        via1(c, x, yvs)
    yvp = YA0 + 1.2
    c.box("met2", ps.src()[0] - 0.16, yvp - 0.15, pring_r + 0.16, yvp + 0.15)
    for x in ps.src() + [pring_r]:
        via1(c, x, yvp)

    # nb: XMFS's and XMPCS's gate bars on met1, out over the ring's right side on met2
    ynb = (fs.gate[1] + fs.gate[3]) / 2
    xnb = pin[2] - 1.0
    hbox(c, "met1", ynb, fs.gate[0], xnb + 0.13)
    via1(c, xnb, ynb)
    hbox(c, "met2", ynb, xnb - 0.16, xr_pad)

    # vdd: the right tap strip out to its pad
    yvdd = 5.5
    via1(c, ring_r, yvdd)
    hbox(c, "met2", yvdd, ring_r, xr_pad, 0.6)

    # XCPC: in the vdd well under the ring's bottom right corner, gate bar (pc) at the
    # bottom, 4 um clear of d; both columns straight up onto the ring
    cp = mos(c, "p", 5.0, 5.0, 1, 48.0, rin[1] - TAPW - 0.59 - 5.0, gate_top=False)
    for x in cp.sd_x:
        c.box("met1", x - 0.13, cp.y2 - 0.01, x + 0.13, ring_b)

    # pc down to it on met2 inside the ring's right side, over the n-well; r hopped on met1
    xpr = rin[2] - 0.36
    ycp = (cp.gate[1] + cp.gate[3]) / 2
    c.box("met1", cp.gate[0], cp.gate[1], xpr + 0.13, cp.gate[3])
    via1(c, xpr, ycp)
    hbox(c, "met2", ypc, xpc, xpr + 0.15)
    vbox(c, "met2", xpr, yr + 0.6, ypc + 0.15)
    vbox(c, "met2", xpr, ycp, yr - 0.6)
    vbox(c, "met1", xpr, yr - 0.6, yr + 0.6, M1W)
    via1(c, xpr, yr + 0.6)
    via1(c, xpr, yr - 0.6)

    # pads
    pad(c, "vdd", xr_pad, yvdd, pins)
    pad(c, "vss", 40.0, pring_t, pins)
    via1(c, 40.0, pring_t)
    pad(c, "r", xr_pad, yr, pins)
    pad(c, "nb", xr_pad, ynb, pins)
    pad(c, "d", xr_pad, ytd, pins)
    return c


def ccii_nmirror(ly, pins=True):
    """ccii_nmirror drawn (ports vdd vss r z zret ncas nb ia rb).
    
    Floor plan, bottom to top, all in one p-tap ring (vss):
    - row 1: the eleven 6/1.5 units and two dummies, D O O O O O I O O O O O D, one finger
      each, gates on top joined by the ng line; sources straight down onto the ring;
    - row 2: their eleven 20/0.5 cascodes (two fingers, drain the inner column) in the same
      order and pitch, gates below on the ncas line; each unit's drain rises in met2 to its
      cascode's two sources; z drains join on a met1 strap above the row, r (the centre
      cascode) rises in met2 straight into MA, which sits above it;
    - band 3: XCB, MA (r on its inner columns), XMG (gate b; ng on its inner columns) in an
      isolated p-well over deep n-well, XMGS; b is MA's outer columns, XMG's gate bar and a
      stub to XRZ; XRL beside row 2 at z;
    - XRZ lying along the top of band 3 (a horizontal res_high_po), b at its right end;
    - the n-well on top: MAD (8 fingers) and MAS (12) side by side in an n-tap ring (vdd),
      the same n-well running down round XMG's p-well.
    Ports: left ncas, r, rb, nb (nb's route runs under row 1, clear of b, bz and ng); right
    zret, z; top vdd, ia; bottom vss."""
    c = Cell(ly, "ccii_nmirror")
    P = 3.4                        # unit pitch in both rows
    N = 13                         # D + 11 + D
    RX1, RY1, RX2, RY2 = -0.6, -0.6, 50.0, 47.9   # p-ring inner box
    RL, RR, RB, RT = RX1 - TAPW / 2, RX2 + TAPW / 2, RY1 - TAPW / 2, RY2 + TAPW / 2
    PL, PR, PB, PT = RX1 - TAPW - 0.6, RX2 + TAPW + 0.6, RY1 - TAPW - 0.6, RY2 + TAPW + 0.6

    # ---- row 1: units (6/1.5, one finger), gates on top, each drain under its cascode's
    # right source
    UY = 0.0
    LU = 1.5
    units = []
    for k in range(N):
        u = k * P + 0.71 + mos_width(0.5, 2) - mos_width(LU, 1)
        m = mos_li(c, "n", 6.0, LU, 1, u, UY, gate_top=True)
        units.append(m)
        s, d = m.sd_x
        m1(c, s - 0.13, RB, s + 0.13, UY + 0.1)          # source onto the ring (vss)
        if k in (0, N - 1):                               # dummy: drain and gate on vss too
            m1(c, d - 0.13, RB, d + 0.13, UY + 0.1)
            tie_gate_li(c, m, u, True)
    ng_y = (units[1].gate[1] + units[1].gate[3]) / 2
    m1(c, units[1].gate[0], units[1].gate[1], units[N - 2].gate[2], units[1].gate[3])   # ng line

    # ---- row 2: cascodes (20/0.5, two fingers), gates below
    CY = 8.6
    casc = []
    for k in range(N):
        x0 = k * P + 0.71         # right source column over the unit's drain
        m = mos_li(c, "n", 10.0, 0.5, 2, x0, CY, gate_top=False)
        casc.append(m)
        s1, d, s2 = m.sd_x
        if k in (0, N - 1):                 # dummy: columns onto its gate bar, the bar onto
            g = m.gate                        # the p-tap strip below
            m1(c, s1 - 0.13, g[1], s2 + 0.13, CY + 0.1)
            m1(c, d - 0.13, 7.2, d + 0.13, g[1] + 0.05)
            continue
        ud = units[k].sd_x[1]
        via1(c, ud, 5.75)
        m2(c, ud - 0.15, 5.75, ud + 0.15, 8.9)
        hstrap(c, [s1, s2], 8.9)  # the unit's drain to both sources
    ncas_y = (casc[1].gate[1] + casc[1].gate[3]) / 2
    m1(c, 3.47, casc[1].gate[1], casc[N - 2].gate[2], casc[1].gate[3])     # ncas line
    via1_end(c, 3.6, ncas_y)
    m2(c, PL, ncas_y - 0.15, 3.76, ncas_y + 0.15)
    pad(c, "ncas", PL, ncas_y, pins)

    # z: the output cascodes' drains up to a met1 strap; r from the centre cascode in met2
    ZY = 19.2
    xr = casc[6].sd_x[1]
    for k in range(1, N - 1):
        if k == 6:
            continue
        d = casc[k].sd_x[1]
        m1(c, d - 0.13, CY + 9.9, d + 0.13, ZY + 0.15)
    zx2 = 46.33
    m1(c, casc[1].sd_x[1] - 0.13, ZY - 0.15, zx2, ZY + 0.15)
    via1_end(c, 46.2, ZY)
    m2(c, 46.2, ZY - 0.15, PR, ZY + 0.15)
    pad(c, "z", PR, ZY, pins)

    # load XRL (700 Ohm) beside row 2: top head on z, bottom head zret
    hb, ht = res_hpo(c, 1.41, 1.84, 44.5, 12.1)
    xl = (ht[0] + ht[2]) / 2
    m1(c, ht[0], ht[3] - 0.1, ht[2], ZY + 0.15)
    via1(c, xl, 13.8)
    m2(c, xl, 13.65, PR, 13.95)
    pad(c, "zret", PR, 13.8, pins)

    # ---- band 3: MA above the r cascode
    BY = 21.1
    ma = mos_li(c, "n", 10.0, 0.5, 4, xr - 0.935, BY, gate_top=False)
    mb = ma.src()      # b: outer columns
    mr = ma.drn()      # r: inner columns
    assert abs(mr[0] - xr) < 1e-6
    via1(c, xr, 18.3)
    m2(c, xr - 0.15, 18.3, xr + 0.15, 21.4)
    hstrap(c, mr, 21.4)
    RY = 20.0
    m2(c, PL, RY - 0.15, xr + 0.15, RY + 0.15)
    pad(c, "r", PL, RY, pins)
    # rb: MA's gate bar (below) out to the left edge at y = 22
    g = ma.gate
    gy = (g[1] + g[3]) / 2
    m1(c, 20.35, g[1], g[0] + 0.1, g[3])
    m1(c, 20.35, g[1], 20.65, 22.75)
    m1(c, 0.17, 22.45, 20.65, 22.75)
    via1_end(c, 0.3, 22.6)
    m2(c, PL, 22.45, 0.46, 22.75)
    pad(c, "rb", PL, 22.6, pins)

    # XMG: 12 fingers of 10, gate b on top, ng on the inner columns, vdd on the outer, in an
    # isolated p-well (a hole in the n-well over deep n-well) with its p-tap on ng; the n-well
    # round it runs up into MAD's and MAS's, so the deep n-well's ring is on vdd
    mgw = mos_width(0.5, 12)
    xg = ma.box[2] + 3.125                       # MA 0.74 um from the n-well round it
    mg = mos_li(c, "n", 10.0, 0.5, 12, xg, BY, gate_top=True)
    hole = (xg - 0.96, BY - 0.4, xg + mgw + 0.37, BY + 10.85)
    dnw = (hole[0] - 1.05, hole[1] - 1.05, hole[2] + 1.05, hole[3] + 1.05)
    c.box("dnwell", *dnw)
    xtg = hole[0] + 0.15 + TAPW / 2
    tap_strip(c, "p", hole[0] + 0.15, BY + 0.1, hole[0] + 0.15 + TAPW, BY + 9.9)
    vbox(c, "li", xtg, BY + 0.05, BY + 9.95, 0.17)
    # XMGS: 2 fingers of 5/2, gate nb below, ng inner, vss outer
    ms = mos_li(c, "n", 5.0, 2.0, 2, dnw[2] + 0.5 + 0.45, BY, gate_top=False)
    hstrap(c, [xtg] + mg.drn() + ms.drn(), 21.4)         # ng
    NGX = 30.55
    m2(c, NGX - 0.15, ng_y, NGX + 0.15, 21.4)           # ng down a gap of row 2
    via1(c, NGX, ng_y)
    hstrap(c, mg.src(), 30.4)                            # vdd, up to the n-ring below
    hstrap(c, ms.src() + [RR], 25.8)                     # vss onto the ring
    # nb: from XMGS's gate bar down past the right dummies, then under row 1 (level with
    # every unit alike) to the left edge, the side that faces the top's channel
    sg = ms.gate
    nbx, nby, nbl = N * P - 0.35, (sg[1] + sg[3]) / 2, -0.3
    via1(c, nbx, nby)
    m2(c, nbx - 0.15, nbl - 0.15, nbx + 0.15, nby)
    m2(c, PL, nbl - 0.15, nbx + 0.15, nbl + 0.15)
    pad(c, "nb", PL, nbl, pins)

    # b: MA's outer columns up to a met1 line into XMG's gate bar
    bg = mg.gate
    for x in mb:
        m1(c, x - 0.13, BY + 9.9, x + 0.13, bg[3])
    m1(c, mb[0] - 0.13, bg[1], bg[0] + 0.1, bg[3])

    # XCB (nfet 7.5/7.5 at bz), sources and drain on vss, left of band 3
    mc = mos_li(c, "n", 7.5, 7.5, 1, 0.5, 23.6, gate_top=True)
    hstrap(c, mc.sd_x + [RL], 26.1)

    # XRZ lying above band 3: bz at its left end over XCB, b at its right end over MA
    hl, hr = res_hpo_h(c, 1.0, 18.0, 0.7, 32.6)
    xzb = (hr[0] + hr[2]) / 2
    m1(c, xzb - 0.15, bg[1], xzb + 0.15, hr[3])          # b stub from the line to XMG
    cg = mc.gate
    m1(c, 1.5, cg[1], 1.8, hl[3])                        # bz down to XCB's gate

    # ---- n-well: MAD (8 fingers) and MAS (12) of 9/2 side by side, gates (ia) on top
    PY = 36.6
    NX1, NY1, NY2 = 0.5, 36.1, 46.75
    mad = mos_li(c, "p", 9.0, 2.0, 8, NX1 + 0.5, PY, gate_top=True)
    mas = mos_li(c, "p", 9.0, 2.0, 12, mad.box[2] + 0.735, PY, sd_m1=False, drain_contact=4.5)
    # MAS's drains (b) carry met1 over their foot only, where the b strap meets them, and
    # contacts and li1 over their lower half (under 1 mV across the diffusion above at 2.5 uA
    # a column), so that little of b runs beside the gates and up towards the ia bar
    for j, x in enumerate(mas.sd_x):
        top = PY + 9.0 if j % 2 == 0 else PY + 0.6
        mcon_row(c, x - 0.085, PY, x + 0.085, top, False)
        c.box("met1", x - 0.13, PY, x + 0.13, top)
    c.box("psdm", mad.box[2], mad.box[1], mas.box[0], mad.box[3])   # one implant (psdm.1)
    NX2 = mas.box[2] - 0.125 + 0.79
    nr = ring(c, "n", NX1, NY1, NX2, NY2)
    well = (nr[0] - 0.2, nr[1] - 0.2, nr[2] + 0.2, nr[3] + 0.2)
    column = (dnw[0] - 0.5, dnw[1] - 0.5, dnw[2] + 0.5, well[1])
    box_with_holes(c, "nwell", [well, column], [hole])
    for m in (mad, mas):
        for x in m.src():                                # sources onto the ring (vdd)
            m1(c, x - 0.13, NY1 - TAPW / 2, x + 0.13, PY + 0.1)
    for x in mad.drn():                                  # MAD's drains to its gate (diode)
        m1(c, x - 0.13, PY + 8.9, x + 0.13, mad.gate[3])
    m1(c, mad.gate[2] - 0.1, mad.gate[1], mas.gate[0] + 0.1, mad.gate[3])   # ia bar
    iax = snap((mad.gate[2] + mas.gate[0]) / 2)
    iay = (mad.gate[1] + mad.gate[3]) / 2
    via1(c, iax, iay)
    m2(c, iax - 0.15, iay, iax + 0.15, PT)
    pad(c, "ia", iax, PT, pins)
    # MAS's drains (b) on a strap inside the n-well, down onto XMG's gate bar from the one
    # over its middle
    hstrap(c, mas.drn(), PY + 0.3)
    bx = min(mas.drn(), key=lambda x: abs(x - (bg[0] + bg[2]) / 2))
    m2(c, bx - 0.15, (bg[1] + bg[3]) / 2, bx + 0.15, PY + 0.3)
    via1(c, bx, (bg[1] + bg[3]) / 2)
    # XMG's drains (vdd) up to the n-ring
    vx = mg.src()[5]
    m2(c, vx - 0.15, 30.4, vx + 0.15, NY1 - TAPW / 2)
    via1(c, vx, NY1 - TAPW / 2)
    # vdd pad from the n-ring's top
    via1(c, 12.0, NY2 + TAPW / 2)
    m2(c, 11.85, NY2 + TAPW / 2, 12.15, PT)
    pad(c, "vdd", 12.0, PT, pins)

    # ---- the p-ring (vss) round the block, and the vss pad below it
    ring(c, "p", RX1, RY1, RX2, RY2)
    # p-tap strips across the block, joined to the ring's sides, so that every n-diffusion is
    # within 15 um of a tap (LU.2): one between the two rows, one under the n-well, cut where
    # the n-well comes down round XMG
    for ty1, spans in ((6.9, [(RX1, RX2)]),
                       (34.35, [(RX1, column[0] - 0.3), (column[2] + 0.3, RX2)])):
        ty2 = ty1 + TAPW
        for x1, x2 in spans:
            tap_strip(c, "p", x1, ty1, x2, ty2, m1=False)
        tyc = (ty1 + ty2) / 2
        for x1, x2 in spans:
            mcon_row(c, x1, tyc - 0.085, x2, tyc + 0.085, True)
        c.box("li", RL - 0.085, tyc - 0.085, RR + 0.085, tyc + 0.085)
        c.box("met1", RL - 0.15, tyc - 0.15, RR + 0.15, tyc + 0.15)
    via1(c, 22.0, RB)
    m2(c, 21.85, PB, 22.15, RB)
    pad(c, "vss", 22.0, PB, pins)
    return c


# the top cell's wiring, as cells/tobresonread.spice: leaf -> {leaf port: top net}
CONN = {
    "ccii_bias": dict(vdd="vdd", vss="vss", ibias="ibias", i1="x", ik="r", nb="nb",
                      ncas="ncas", pb="pb", rb="rb", ia="ia"),
    "ccii_ea": dict(vdd="vdd", vss="vss", inp="y", inn="x", out="g", pb="pb", nb="nb",
                    ncas="ncas"),
    "ccii_input": dict(vss="vss", x="x", g="g", d="d"),
    "ccii_pmirror": dict(vdd="vdd", vss="vss", d="d", r="r", nb="nb"),
    "ccii_nmirror": dict(vdd="vdd", vss="vss", r="r", z="z", zret="zret", ncas="ncas",
                         nb="nb", ia="ia", rb="rb"),
}
# the channel's met4 trunks from the bottom up: the lines the bias sends up sit low, the
# nets among the upper blocks high; x, g, d and r are short trunks over their own blocks.
# ia runs between d and vdd, two nets that follow the supply as ia must
TRUNKS = ["vss", "nb", "ncas", "pb", "rb", "r", "x", "g", "d", "ia", "vdd"]


def tobresonread(ly, pins=True):
    """The read-out: ccii_bias at the bottom, its ports on its top edge; the error
    amplifier, M4 and the two mirrors in a row above, each turned so that its ports face
    down; between them a channel of met4 trunks, one a net, each port reaching its trunk on
    a straight met3 stub. x, g, d and r are kept short (M4 over I1's pad, the pmirror
    beside it); z and zret leave the nmirror on the far right, away from x. Ports of the
    top are labelled on the trunks (x, vdd, vss) or over the leaf's pad (y, ibias, z, zret)."""
    c = Cell(ly, "tobresonread")
    leaf = {name: BLOCKS[name](ly, pins=False) for name in CONN}
    bb = {n: leaf[n].c.dbbox() for n in leaf}
    gap = 3.0
    t = {"ccii_bias": c.place(leaf["ccii_bias"], 0, 0)}
    ytop = bb["ccii_bias"].top + gap
    chan = 1.0 + len(TRUNKS) * 1.4 + 1.0
    yrow = ytop + chan
    # upper row, each turned so that its ports face down, its left edge at x
    for name, rot, x in UPPER:
        r = kdb.DCplxTrans(1, rot, False, kdb.DVector(0, 0)) * bb[name]
        t[name] = c.place(leaf[name], x - r.left, yrow - r.bottom, rot)
    # ports in top coordinates
    pads = {}
    for name, tr in t.items():
        for port, pts in leaf[name].ports.items():
            net = CONN[name][port]
            for (px, py) in pts:
                p = tr * kdb.DPoint(px, py)
                pads.setdefault(net, []).append((name, snap(p.x), snap(p.y)))
    ytr = {n: ytop + 1.0 + 0.7 + k * 1.4 for k, n in enumerate(TRUNKS)}
    stubs = []
    for net, y in ytr.items():
        pts = pads.get(net, [])
        if len(pts) < 2:
            raise RuntimeError(f"top: net {net} has {len(pts)} ports to join")
        w = 1.2 if net in ("vdd", "vss") else 0.6
        xs = [p[1] + JOG.get((p[0], net), 0.0) for p in pts]
        c.box("met4", min(xs) - 0.3, y - w / 2, max(xs) + 0.3, y + w / 2)
        for name, px, py in pts:
            dx = JOG.get((name, net), 0.0)
            if dx:                   # a step over the block on met4, clear of a pad below
                via3(c, px, py)
                c.box("met4", min(px, px + dx) - 0.3, py - 0.3, max(px, px + dx) + 0.3, py + 0.3)
                px = snap(px + dx)
                via3(c, px, py)
            y1, y2 = sorted((py, y))
            c.box("met3", px - 0.3, y1 - 0.3, px + 0.3, y2 + 0.3)
            if all(abs(px - q) > 0.5 for q, _, _ in [s[1:] for s in stubs if s[0] == net]):
                via3(c, px, y)       # one via where two stubs of a net meet the trunk as one
            stubs.append((net, px, y1, y2))
        if net in ("x", "vdd", "vss") and pins:
            c.label("met4", net, (min(xs) + max(xs)) / 2, y, 0.5)
    # stubs run over the blocks, where met3 is only the ports' pads: no stub may touch a
    # stub or a pad of another net (met3 spacing 0.3 beside 0.6 wires)
    obstacles = stubs + [(net, px, py, py) for net, pts in pads.items() for _, px, py in pts]
    for i, (n1, x1, a1, b1) in enumerate(stubs):
        for n2, x2, a2, b2 in obstacles:
            if n1 != n2 and abs(x1 - x2) < 0.9 and a1 < b2 + 0.9 and a2 < b1 + 0.9:
                raise RuntimeError(f"top: the stub of {n1} at x = {x1} touches {n2} at x = {x2}")
    if pins:
        for net in ("y", "ibias", "z", "zret"):
            (_, px, py), = pads[net]
            c.box("met3", px - 0.3, py - 0.3, px + 0.3, py + 0.3)
            c.label("met3", net, px, py, 0.4)
    return c


# the upper row, left to right: (leaf, rotation in degrees so that its ports face down,
# left edge); M4 stands over I1's pad (x), the pmirror's d pad at its near end, beside M4's
UPPER = [("ccii_ea", 270, -10.5), ("ccii_input", 270, 32.5), ("ccii_pmirror", 270, 46.6),
         ("ccii_nmirror", 90, 138.8)]
# stubs that step aside on met4 before they go down: (leaf, net) -> step in x
JOG = {("ccii_nmirror", "ia"): 2.0}


BLOCKS = {"ccii_bias": ccii_bias, "ccii_input": ccii_input, "ccii_ea": ccii_ea,
          "ccii_pmirror": ccii_pmirror, "ccii_nmirror": ccii_nmirror,
          "tobresonread": tobresonread}


def write(outdir, names=None):
    os.makedirs(outdir, exist_ok=True)
    for name in names or BLOCKS:
        ly = kdb.Layout()
        ly.dbu = 0.001
        BLOCKS[name](ly)
        ly.write(os.path.join(outdir, f"{name}.gds"))


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
