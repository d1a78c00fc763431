"""Draws kawmon's front end on SKY130 with gdstk: the divider and both detectors.

    python layout/kawmon_front.py build/gds

writes kawmon_divider.gds, kawmon_peak_pos.gds and kawmon_peak_neg.gds, one top cell each, with
every port labelled on metal. Every device is placed and every wire drawn here, by coordinates in
um. The drawing rules used are the kit's periphery rules; the sign-off's DRC decks judge them.
"""

import sys
from pathlib import Path

import gdstk

GRID = 0.005

# GDS layer, datatype
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44),
}
# label (text) datatypes on each metal
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Drawing:
    """One gdstk cell with the few drawing verbs this front end needs."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        lay, dt = L[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))

    def hwire(self, layer, x0, x1, y, w):
        """Horizontal wire of width w centred on y."""
        self.rect(layer, x0, y - w / 2, x1, y + w / 2)

    def vwire(self, layer, x, y0, y1, w):
        """Vertical wire of width w centred on x."""
        self.rect(layer, x - w / 2, y0, x + w / 2, y1)

    def label(self, text, layer, x, y, w=0.3):
        """Port: a pin shape and a text label on metal, at (x, y)."""
        lay, dt = PIN[layer]
        self.cell.add(gdstk.rectangle((snap(x - w / 2), snap(y - w / 2)),
                                      (snap(x + w / 2), snap(y + w / 2)), layer=lay, datatype=dt))
        lay, dt = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=dt))

    def place(self, other, x, y, rotation=0, x_reflection=False):
        self.cell.add(gdstk.Reference(other.cell, (snap(x), snap(y)), rotation=rotation,
                                      x_reflection=x_reflection))


# CONTACTS AND VIAS
# Each via is a square cut with its lower and upper metal drawn around it; the enclosures are
# the larger of each rule pair on all four sides, so that the cut may sit at any wire end.

def mcon(d, x, y):
    """li to met1 at (x, y)."""
    d.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    d.rect("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    d.rect("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via1(d, x, y):
    """met1 to met2 at (x, y)."""
    d.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    d.rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    d.rect("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(d, x, y):
    """met2 to met3 at (x, y)."""
    d.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    d.rect("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    d.rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(d, x, y):
    """met3 to met4 at (x, y), outside any MIM."""
    d.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    d.rect("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    d.rect("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def stack(d, x, y, lower, upper):
    """Vias from metal `lower` up to metal `upper` at one point (li, met1, ... met4)."""
    order = ["li", "met1", "met2", "met3", "met4"]
    verbs = {"li": mcon, "met1": via1, "met2": via2, "met3": via3}
    for layer in order[order.index(lower):order.index(upper)]:
        verbs[layer](d, x, y)


# DEVICES

SD = 0.29       # source/drain strip: 0.17 contact with 0.06 to the gate and to the diffusion edge
ENDCAP = 0.13   # gate poly past the diffusion
GATE_GAP = 0.2  # diffusion edge to the gate bar that joins the fingers


def mos(d, x, y, kind, w, l, nf=1, lvt=False, gate="top", gate_at="centre"):
    """A transistor of nf fingers of width w, gates vertical, lower-left diffusion corner at (x, y).

    The strips alternate source and drain, first strip first. Returns the met1 centre x of each
    strip (sd), the y span of those met1 strips (sd_y), and the gate's met1 contact (gate_xy).
    The gate bar joins every finger above (gate='top') or below (gate='bottom') the diffusion.
    Its contact sits over the middle of the bar, or past the diffusion's end (gate_at='left' or
    'right'), where its met1 clears the strips' met1 and a strip may run on past the bar.
    Implant, well and threshold layers are drawn around the device; the body tap is drawn apart.
    """
    pitch = SD + l
    width = nf * pitch + SD
    d.rect("diff", x, y, x + width, y + w)
    imp = "nsdm" if kind == "n" else "psdm"
    d.rect(imp, x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
    if kind == "p":
        d.rect("nwell", x - 0.18, y - 0.18, x + width + 0.18, y + w + 0.18)
    # contacts on each strip, 0.34 pitch, centred in y
    n_cut = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
    span = (n_cut - 1) * 0.34
    cy0 = y + w / 2 - span / 2
    sd = []
    for i in range(nf + 1):
        cx = x + i * pitch + SD / 2
        for k in range(n_cut):
            cy = cy0 + k * 0.34
            d.rect("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        d.rect("li", cx - 0.085, cy0 - 0.165, cx + 0.085, cy0 + span + 0.165)
        n_m = max(1, int((span + 0.33 - 0.17 - 0.06) / 0.36 + 1e-9) + 1)
        mspan = (n_m - 1) * 0.36
        my0 = y + w / 2 - mspan / 2
        for k in range(n_m):
            my = my0 + k * 0.36
            d.rect("mcon", cx - 0.085, my - 0.085, cx + 0.085, my + 0.085)
        d.rect("met1", cx - 0.115, min(my0 - 0.145, y + w / 2 - 0.2),
               cx + 0.115, max(my0 + mspan + 0.145, y + w / 2 + 0.2))
        sd.append(cx)
    # gate fingers and the bar that joins them, with a contact row on the bar
    bar_h = 0.35
    if gate == "top":
        by0 = y + w + GATE_GAP
    else:
        by0 = y - GATE_GAP - bar_h
    for i in range(nf):
        gx = x + SD + i * pitch
        if gate == "top":
            d.rect("poly", gx, y - ENDCAP, gx + l, by0 + 0.01)
        else:
            d.rect("poly", gx, by0 + bar_h - 0.01, gx + l, y + w + ENDCAP)
    bx0 = x + SD
    bx1 = x + SD + (nf - 1) * pitch + l
    bcx = (bx0 + bx1) / 2
    # the bar is at least one contact wide
    if bx1 - bx0 < 0.35:
        bx0, bx1 = bcx - 0.175, bcx + 0.175
    if gate_at == "right":
        bcx = x + width + 0.3
        bx1 = bcx + 0.175
    elif gate_at == "left":
        bcx = x - 0.3
        bx0 = bcx - 0.175
    d.rect("poly", bx0, by0, bx1, by0 + bar_h)
    bcy = by0 + bar_h / 2
    d.rect("licon", bcx - 0.085, bcy - 0.085, bcx + 0.085, bcy + 0.085)
    d.rect("npc", bcx - 0.185, bcy - 0.185, bcx + 0.185, bcy + 0.185)
    d.rect("li", bcx - 0.165, bcy - 0.085, bcx + 0.165, bcy + 0.085)
    mcon(d, bcx, bcy)
    if lvt:
        d.rect("lvtn", x + SD - 0.18, y - 0.18, x + width - SD + 0.18, y + w + 0.18)
    return {"sd": sd, "sd_y": (y + w / 2 - 0.2, y + w / 2 + 0.2), "gate_xy": (bcx, bcy),
            "width": width, "box": (x, min(y, by0), x + width, max(y + w, by0 + bar_h))}


def tap(d, x0, y0, x1, y1, kind):
    """A contacted tap strip: kind 'p' ties the substrate (in p+), 'n' an n-well (in n+, with well).

    Returns the met1 strip's box, which carries the contacts' net.
    """
    d.rect("tap", x0, y0, x1, y1)
    imp = "psdm" if kind == "p" else "nsdm"
    d.rect(imp, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind == "n":
        d.rect("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    horizontal = (x1 - x0) >= (y1 - y0)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    if horizontal:
        n = max(1, int((x1 - x0 - 0.24 - 0.17) / 0.34 + 1e-9) + 1)
        s = (n - 1) * 0.34
        for k in range(n):
            px = cx - s / 2 + k * 0.34
            d.rect("licon", px - 0.085, cy - 0.085, px + 0.085, cy + 0.085)
        d.rect("li", cx - s / 2 - 0.165, cy - 0.085, cx + s / 2 + 0.165, cy + 0.085)
        nm = max(1, int((s + 0.33 - 0.23) / 0.36 + 1e-9) + 1)
        ms = (nm - 1) * 0.36
        for k in range(nm):
            px = cx - ms / 2 + k * 0.36
            d.rect("mcon", px - 0.085, cy - 0.085, px + 0.085, cy + 0.085)
        box = (cx - ms / 2 - 0.145, cy - 0.145, cx + ms / 2 + 0.145, cy + 0.145)
    else:
        n = max(1, int((y1 - y0 - 0.24 - 0.17) / 0.34 + 1e-9) + 1)
        s = (n - 1) * 0.34
        for k in range(n):
            py = cy - s / 2 + k * 0.34
            d.rect("licon", cx - 0.085, py - 0.085, cx + 0.085, py + 0.085)
        d.rect("li", cx - 0.085, cy - s / 2 - 0.165, cx + 0.085, cy + s / 2 + 0.165)
        nm = max(1, int((s + 0.33 - 0.23) / 0.36 + 1e-9) + 1)
        ms = (nm - 1) * 0.36
        for k in range(nm):
            py = cy - ms / 2 + k * 0.36
            d.rect("mcon", cx - 0.085, py - 0.085, cx + 0.085, py + 0.085)
        box = (cx - 0.145, cy - ms / 2 - 0.145, cx + 0.145, cy + ms / 2 + 0.145)
    d.rect("met1", *box)
    return box


def mim(d, x, y, w, l):
    """A cap_mim_m3_1 of w by l with its lower-left capm corner at (x, y).

    The bottom plate is the met3 around it (0.2 past the capm on every side); the top plate is
    met4 over the capm (0.195 inside it) reached through a field of via3 cuts. Route the top
    plate in met4 and the bottom plate in met3, both from outside the capm's edge.
    """
    d.rect("capm", x, y, x + w, y + l)
    d.rect("met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    d.rect("met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    nx = int((w - 0.8 - 0.2) / 0.4 + 1e-9) + 1
    ny = int((l - 0.8 - 0.2) / 0.4 + 1e-9) + 1
    sx = (nx - 1) * 0.4
    sy = (ny - 1) * 0.4
    for i in range(nx):
        for k in range(ny):
            cx = x + w / 2 - sx / 2 + i * 0.4
            cy = y + l / 2 - sy / 2 + k * 0.4
            d.rect("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
    return {"top": (x + w / 2, y + l / 2), "box": (x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)}


def body_length(l, w, n):
    """Drawn length of each of n res_high_po bodies in series that give one body of length l.

    The kit's model adds a head resistor and 0.247 um of length to every body, so each extra
    body would add about 1 um of resistance at w = 0.35. The bodies are drawn that much shorter,
    which holds the schematic's resistance at the nominal corner.
    """
    weff = w - 0.001 - 0.0672 * max(0.69 - w, 0.0)
    head = 345.8312 / (weff + 0.1558) * weff / 325.0  # head resistor as body length
    extra = head + 0.247
    return (l + extra) / n - extra


def res_high_po(d, x, y, w, l, n_seg=1, seg_gap=None):
    """A res_high_po of width w and body length l, drawn as n_seg vertical bodies joined at
    alternate ends in met1, lower-left corner of the first body's poly at (x, y).

    Each body carries its own heads (a 2 um poly head with a 0.19 by 2 um contact), so the
    extraction sees n_seg resistors in series, which LVS merges. Magic reports a body as the
    length of its poly resistor marker. Returns the met1 contact points of the two ends ('a' at
    the first body's bottom, 'b' at the last one's free end).
    """
    seg = body_length(l, w, n_seg)
    head = 2.0
    gap = seg_gap if seg_gap is not None else 1.2
    pitch = w + gap
    ends = []
    for i in range(n_seg):
        px = x + i * pitch
        y0, y1 = y, y + 2 * head + seg + 0.16
        d.rect("poly", px, y0, px + w, y1)
        d.rect("polyres", px, y0 + head + 0.08, px + w, y1 - head - 0.08)
        d.rect("npc", px - 0.095, y0 - 0.095, px + w + 0.095, y1 + 0.095)
        cx = px + w / 2
        nslot = max(1, int((w - 0.16 - 0.19) / 0.51 + 1e-9) + 1)
        ss = (nslot - 1) * 0.51
        ends_i = []
        for ya in (y0 + 0.08, y1 - 0.08 - 2.0):
            for k in range(nslot):
                sx = cx - ss / 2 + k * 0.51
                d.rect("licon", sx - 0.095, ya, sx + 0.095, ya + 2.0)
            d.rect("li", cx - ss / 2 - max(0.175, 0.095) , ya - 0.08,
                   cx + ss / 2 + max(0.175, 0.095), ya + 2.08)
            my = ya + 1.0
            for k in range(-2, 3):
                d.rect("mcon", cx - 0.085, my + k * 0.36 - 0.085, cx + 0.085, my + k * 0.36 + 0.085)
            d.rect("met1", cx - 0.125, my - 0.9, cx + 0.125, my + 0.9)
            ends_i.append((cx, my))
        ends.append(ends_i)
    x1 = x + (n_seg - 1) * pitch + w
    ytop = y + 2 * head + seg + 0.16
    d.rect("rpm", x - 0.46, y - 0.2, x1 + 0.46, ytop + 0.2)
    d.rect("psdm", x - 0.46, y - 0.2, x1 + 0.46, ytop + 0.2)
    # join alternate ends in met1
    for i in range(n_seg - 1):
        k = 1 if i % 2 == 0 else 0
        (ax, ay), (bx, by) = ends[i][k], ends[i + 1][k]
        d.hwire("met1", ax - 0.125, bx + 0.125, ay, 0.5)
    a = ends[0][0]
    b = ends[-1][1 if (n_seg - 1) % 2 == 0 else 0]
    return {"a": a, "b": b, "box": (x - 0.46, y - 0.575, x1 + 0.46, ytop + 0.575)}


def write(drawing, folder):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(drawing.cell, *drawing.cell.dependencies(True))
    Path(folder).mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(Path(folder) / f"{drawing.cell.name}.gds"))


# DIVIDER


# ARRAY GEOMETRY
# Sites on a square grid of PITCH, indexed (i, j) from -5 to 5 with the centre at (0, 0).
# The capm gap of 2.5 um leaves room for a 0.6 um plate tab on either side while every met3
# stays 1.34 um from any capm it does not surround (Magic capm.11).
PITCH = 13.5
UNIT = 11.0
TRIM_4V = 5.35
TRIM_16V = 9.0
TAB = 0.6       # met3 tab past the capm edge
CUT = 0.4       # via2 or via3 centre past the capm edge


def assign():
    """Group of every site: 4v, 16v, t4v, t16v, cs1..cs4 or dummy."""
    group = {}
    for i in range(-5, 6):
        for j in range(-5, 6):
            group[(i, j)] = "dummy" if max(abs(i), abs(j)) == 5 else "16v"
    for j in range(-4, 5):
        group[(0, j)] = "4v"
    for si in (-1, 1):
        for sj in (-1, 1):
            group[(si, 3 * sj)] = "4v"
            group[(si, 4 * sj)] = "dummy"
            group[(2 * si, 2 * sj)] = "cs1"
            group[(2 * si, sj)] = "cs2"
            group[(si, sj)] = "cs3"
            group[(si, 2 * sj)] = "cs4"
    # each trim in two halves, point-symmetric about the centre
    group[(-1, 0)] = group[(1, 0)] = "t4v"
    group[(-1, 4)] = group[(1, -4)] = "t16v"
    return group


BOTTOM = {"4v": "vss", "t4v": "vss", "dummy": "vss", "16v": "far", "t16v": "far",
          "cs1": "pad", "cs2": "sense1", "cs3": "sense2", "cs4": "sense3"}
TOP = {"4v": "store", "t4v": "store", "16v": "store", "t16v": "store", "cs4": "store",
       "dummy": "vss", "cs1": "sense1", "cs2": "sense2", "cs3": "sense3"}


def half(group):
    return {"t4v": TRIM_4V, "t16v": TRIM_16V}.get(group, UNIT) / 2


# PLATE EDGE HELPERS
# side is the outward unit direction (dx, dy) of one capm edge of a site.

def edge(site, side, groups):
    h = half(groups[site])
    return site[0] * PITCH + side[0] * h, site[1] * PITCH + side[1] * h


def span(side, e, offset, d0, d1, width):
    """Box from depth d0 to d1 past edge point e (outward), width along the edge, shifted by offset."""
    ex, ey = e
    dx, dy = side
    if dx:
        x0, x1 = sorted((ex + dx * d0, ex + dx * d1))
        return x0, ey + offset - width / 2, x1, ey + offset + width / 2
    y0, y1 = sorted((ey + dy * d0, ey + dy * d1))
    return ex + offset - width / 2, y0, ex + offset + width / 2, y1


def point(side, e, offset, depth):
    ex, ey = e
    dx, dy = side
    if dx:
        return ex + dx * depth, ey + offset
    return ex + offset, ey + dy * depth


def cut(d, layer, x, y):
    d.rect(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def bottom_via2(d, site, side, offset, groups):
    """Bottom plate down to met2 through a tab; returns the via2 centre."""
    e = edge(site, side, groups)
    d.rect("met3", *span(side, e, offset, -0.1, TAB, 1.0))
    x, y = point(side, e, offset, CUT)
    cut(d, "via2", x, y)
    d.rect("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    return x, y


def top_to_bottom(d, top_site, bottom_site, side, offset, groups):
    """Top plate of top_site to the bottom plate of bottom_site, which faces it on side.

    The via3 sits on a tab of the bottom plate, outside both capms, and the met4 stops 0.43 short
    of the bottom site's own top plate (wide-metal spacing).
    """
    e = edge(bottom_site, side, groups)
    d.rect("met3", *span(side, e, offset, -0.1, TAB, 1.0))
    x, y = point(side, e, offset, CUT)
    cut(d, "via3", x, y)
    f = edge(top_site, (-side[0], -side[1]), groups)
    gap = abs(f[0] - e[0]) if side[0] else abs(f[1] - e[1])
    d.rect("met4", *span(side, e, offset, 0.235, gap + 0.5, 0.6))


def short_dummy(d, site, side, offset, groups):
    """Dummy's top plate to its own bottom plate, outside the capm."""
    e = edge(site, side, groups)
    d.rect("met3", *span(side, e, offset, -0.1, TAB, 1.0))
    x, y = point(side, e, offset, CUT)
    cut(d, "via3", x, y)
    d.rect("met4", *span(side, e, offset, -0.5, 0.565, 0.6))


def bridge(d, a, b, groups):
    """met3 between the bottom plates of two neighbouring sites."""
    side = (b[0] - a[0], b[1] - a[1])
    e0 = edge(a, side, groups)
    e1 = edge(b, (-side[0], -side[1]), groups)
    if side[0]:
        d.rect("met3", e0[0], a[1] * PITCH - 1.5, e1[0], a[1] * PITCH + 1.5)
    else:
        d.rect("met3", a[0] * PITCH - 1.5, e0[1], a[0] * PITCH + 1.5, e1[1])


def neighbours(groups, net_of):
    """Pairs of neighbouring sites whose bottom plates carry the same net."""
    pairs = []
    for (i, j) in groups:
        for b in ((i + 1, j), (i, j + 1)):
            if b in groups and net_of(b) == net_of((i, j)):
                pairs.append(((i, j), b))
    return pairs


# ARRAY

def unit_cell(name, size, store):
    """One MIM; a store unit carries its via4 cuts and a met5 piece of the row strap."""
    cell = Drawing(name)
    mim(cell, -size / 2, -size / 2, size, size)
    if store:
        for x in ((0.0,) if size < UNIT else (-3.0, 0.0, 3.0)):
            cell.rect("via4", x - 0.4, -0.4, x + 0.4, 0.4)
        cell.rect("met5", -size / 2, -1.5, size / 2, 1.5)
    return cell


def draw_array(d):
    groups = assign()
    cells = {"4v": unit_cell("kawmon_divider_unit_store", UNIT, True),
             "dummy": unit_cell("kawmon_divider_unit", UNIT, False),
             "t4v": unit_cell("kawmon_divider_trim4v", TRIM_4V, True),
             "t16v": unit_cell("kawmon_divider_trim16v", TRIM_16V, True)}
    for (i, j), g in groups.items():
        store = TOP[g] == "store"
        cell = cells.get(g, cells["4v"] if store else cells["dummy"])
        d.place(cell, i * PITCH, j * PITCH)

    # bottom plates of one net joined where they touch
    for a, b in neighbours(groups, lambda s: BOTTOM[groups[s]]):
        if BOTTOM[groups[a]] in ("vss", "far"):
            bridge(d, a, b, groups)

    # dummies shorted top to bottom, on their outer side
    for (i, j), g in groups.items():
        if g != "dummy":
            continue
        if abs(j) == 5:
            short_dummy(d, (i, j), (0, j // 5), -3.0, groups)
        elif abs(i) == 5:
            short_dummy(d, (i, j), (i // 5, 0), -3.0, groups)
        else:
            short_dummy(d, (i, j), (i, 0), 0.0, groups)

    # sense stack links inside each quadrant
    for si in (-1, 1):
        for sj in (-1, 1):
            top_to_bottom(d, (2 * si, 2 * sj), (2 * si, sj), (0, sj), 0.0, groups)
            top_to_bottom(d, (2 * si, sj), (si, sj), (si, 0), 0.0, groups)
            top_to_bottom(d, (si, sj), (si, 2 * sj), (0, -sj), 0.0, groups)

    # sense nets joined across the quadrants: met2 under each row, met1 under column 0
    joins = {"pad": ((2, 2), 2.0, -4.5), "sense1": ((2, 1), 2.0, -1.5),
             "sense2": ((1, 1), -2.0, 1.5), "sense3": ((1, 2), -2.0, 4.5)}
    ends = {}
    for net, ((i, j), offset, xt) in joins.items():
        for sj in (-1, 1):
            points = [bottom_via2(d, (si * i, sj * j), (-si, 0), sj * offset, groups)
                      for si in (-1, 1)]
            y = points[0][1]
            d.hwire("met2", points[0][0], points[1][0], y, 0.3)
            via1(d, xt, y)
            ends[(net, sj)] = (xt, y)
        d.vwire("met1", xt, ends[(net, -1)][1], ends[(net, 1)][1], 0.23)

    # store: met5 over each row's runs of store units (via4 in the units) and down columns -4,
    # 0 and 4. The straps skip the sense and dummy units to keep store off their top plates.
    for j in range(-4, 5):
        run = []
        for i in range(-4, 6):
            if i < 5 and TOP[groups[(i, j)]] == "store":
                run.append(i)
            elif run:
                d.hwire("met5", run[0] * PITCH - UNIT / 2, run[-1] * PITCH + UNIT / 2, j * PITCH, 3.0)
                run = []
    for i in (-4, 4):
        d.vwire("met5", i * PITCH, -4 * PITCH - 1.5, 4 * PITCH + 1.5, 3.0)
    return groups


def via4(d, x, y):
    d.rect("via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    d.rect("met4", x - 0.59, y - 0.59, x + 0.59, y + 0.59)
    d.rect("met5", x - 0.8, y - 0.8, x + 0.8, y + 0.8)


# DEVICES

def tgate(d, x, y, wn, wp, yp, ytap):
    """Transmission gate: lvt nfet below, lvt pfet above in its own n-well, joined strip by strip.
    Strip 0 leaves on met2 to the left at y_a, strip 1 to the right at y_b."""
    n = mos(d, x, y, "n", wn, 0.15, lvt=True, gate="bottom", gate_at="right")
    p = mos(d, x, yp, "p", wp, 0.35, lvt=True, gate="top", gate_at="right")
    y_a, y_b, y_jog = yp - 1.7, yp - 0.5, yp - 1.1
    d.vwire("met1", n["sd"][0], n["sd_y"][0], p["sd_y"][1], 0.23)
    d.vwire("met1", n["sd"][1], n["sd_y"][0], y_jog + 0.115, 0.23)
    d.hwire("met1", n["sd"][1] - 0.115, p["sd"][1] + 0.115, y_jog, 0.23)
    d.vwire("met1", p["sd"][1], y_jog - 0.115, p["sd_y"][1], 0.23)
    via1(d, n["sd"][0], y_a)
    via1(d, p["sd"][1], y_b)
    d.rect("nwell", x - 0.5, yp - 0.8, x + 1.8, ytap + 0.27 + 0.3)
    box = tap(d, x - 0.3, ytap, x + 1.6, ytap + 0.27, "n")
    return {"a": (n["sd"][0], y_a), "b": (p["sd"][1], y_b), "gn": n["gate_xy"],
            "gp": p["gate_xy"], "tap": ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)}


def inverter(d, x, y, wn, wp, gate_at, vss_y, vdd_y):
    """Input on a met2 line between the two gate contacts, output on strip 1's met1."""
    n = mos(d, x, y, "n", wn, 0.15, gate="bottom", gate_at=gate_at)
    p = mos(d, x, y + 3.0, "p", wp, 0.15, gate="top", gate_at=gate_at)
    d.vwire("met1", n["sd"][0], vss_y, n["sd_y"][1], 0.23)
    d.vwire("met1", p["sd"][0], p["sd_y"][0], vdd_y, 0.23)
    d.vwire("met1", n["sd"][1], n["sd_y"][0], p["sd_y"][1], 0.23)
    gx, gy = n["gate_xy"]
    hx, hy = p["gate_xy"]
    via1(d, gx, gy)
    via1(d, hx, hy)
    d.vwire("met2", gx, gy, hy, 0.2)
    return {"in": gx, "out": n["sd"][1]}


def draw_switches(d, xd, yn):
    """Range T-switch, reset gate and input inverters in one row above the nfets' diffusion
    bottom yn, with gate buses in met3 above and below."""
    yp, ytap = yn + 9.0, yn + 14.6
    up = {"mid": yn + 16.0, "vdd": yn + 17.0, "reset_off": yn + 18.0, "range_on": yn + 19.0,
          "preset_off": yn + 20.0}
    low = {"reset_on": yn - 3.0, "range_off": yn - 4.0, "preset_on": yn - 5.0,
           "range_on": yn - 6.0}
    up_x = {net: [] for net in up}
    low_x = {net: [] for net in low}

    def to_up(net, x, y):
        via1(d, x, y)
        d.vwire("met2", x, y, up[net], 0.2)
        via2(d, x, up[net])
        up_x[net].append(x)

    def to_low(net, x, y):
        via1(d, x, y)
        d.vwire("met2", x, low[net], y, 0.2)
        via2(d, x, low[net])
        low_x[net].append(x)

    # substrate tap under the whole row
    rail = tap(d, xd - 4.0, yn - 1.6, xd + 44.0, yn - 1.33, "p")
    rail_y = (rail[1] + rail[3]) / 2
    d.label("vss", "met1", xd + 30.0, rail_y, 0.2)

    # transmission gates: reset (store|vrest), range hold (vrest|mid), preset (mid|far)
    tn = tgate(d, xd, yn, 7.0, 4.0, yp, ytap)
    ts = tgate(d, xd + 4.0, yn, 2.0, 4.0, yp, ytap)
    tr = tgate(d, xd + 8.0, yn, 1.0, 1.0, yp, ytap)
    for t in (tn, ts, tr):
        to_up("vdd", *t["tap"])
    to_up("reset_off", *tn["gp"])
    to_up("range_on", *ts["gp"])
    to_up("preset_off", *tr["gp"])
    to_low("reset_on", *tn["gn"])
    to_low("range_off", *ts["gn"])
    to_low("preset_on", *tr["gn"])

    # vrest between the reset gate and the hold gate
    xv = ts["a"][0] - 1.2
    d.hwire("met2", tn["b"][0], xv + 0.15, tn["b"][1], 0.3)
    d.hwire("met2", xv - 0.15, ts["a"][0], ts["a"][1], 0.3)
    d.vwire("met2", xv, ts["a"][1] - 0.15, tn["b"][1] + 0.15, 0.3)
    d.label("vrest", "met2", xv, (ts["a"][1] + tn["b"][1]) / 2, 0.2)

    # mid between the hold gate and the preset gate, up to the mid bus
    xm = tr["a"][0] - 1.2
    d.hwire("met2", ts["b"][0], xm + 0.15, ts["b"][1], 0.3)
    d.hwire("met2", xm - 0.15, tr["a"][0], tr["a"][1], 0.3)
    d.vwire("met2", xm, tr["a"][1] - 0.15, up["mid"], 0.3)
    via2(d, xm, up["mid"])
    up_x["mid"].append(xm)

    # XMRA: odd strips on far, even strips on mid; XMRB: odd strips on mid, even strips on vss
    xa = xd + 12.0
    ra = mos(d, xa, yn, "n", 10.0, 0.15, nf=6, gate="bottom", gate_at="right")
    xb = xa + 6.0
    rb = mos(d, xb, yn, "n", 10.0, 0.15, nf=6, gate="bottom", gate_at="right")
    y_far = tr["b"][1]
    for k in (1, 3, 5):
        via1(d, ra["sd"][k], y_far)
    d.hwire("met2", tr["b"][0], ra["sd"][5], y_far, 0.3)
    x_mv = xa + ra["width"] + 1.2
    for k in (0, 2, 4, 6):
        d.vwire("met1", ra["sd"][k], yn + 5.0, yn + 10.65, 0.23)
    d.hwire("met1", ra["sd"][0] - 0.115, x_mv + 0.16, yn + 10.5, 0.3)
    via1(d, x_mv, yn + 10.5)
    for k in (1, 3, 5):
        via1(d, rb["sd"][k], yn + 5.0)
    d.hwire("met2", x_mv - 0.15, rb["sd"][5], yn + 5.0, 0.3)
    d.vwire("met2", x_mv, yn + 5.0, up["mid"], 0.3)
    via2(d, x_mv, up["mid"])
    up_x["mid"].append(x_mv)
    for k in (0, 2, 4, 6):
        d.vwire("met1", rb["sd"][k], rail[1], yn + 5.0, 0.23)
    to_low("range_on", *ra["gate_xy"])
    to_low("range_on", *rb["gate_xy"])
    x_far = xa - 1.3

    # input inverters in pairs: reset, range, preset
    xi = xd + 24.0
    nw_tap = tap(d, xi - 1.2, yn + 6.8, xi + 18.0, yn + 7.07, "n")
    d.rect("nwell", xi - 1.4, yn + 2.2, xi + 18.2, yn + 7.25)
    vdd_y = (nw_tap[1] + nw_tap[3]) / 2
    d.label("vdd", "met1", xi + 8.0, vdd_y, 0.2)
    to_up("vdd", xi - 0.8, vdd_y)
    y_mid = yn + 2.0
    for k, (port, first, second, wn2, wp2) in enumerate(
            (("reset", "reset_off", "reset_on", 0.42, 1.0),
             ("range", "range_off", "range_on", 1.0, 2.0),
             ("preset", "preset_off", "preset_on", 0.42, 1.0))):
        x0 = xi + 6.0 * k
        a = inverter(d, x0, yn, 0.42, 1.0, "right", rail_y, vdd_y)
        b = inverter(d, x0 + 3.0, yn, wn2, wp2, "left", rail_y, vdd_y)
        d.label(port, "met2", a["in"], yn + 1.2, 0.2)
        d.hwire("met1", a["out"], b["in"], y_mid, 0.23)
        via1(d, b["in"], y_mid)
        if first in up:
            to_up(first, a["out"], y_mid)
        else:
            to_low(first, a["out"], y_mid)
        if second in low:
            to_low(second, b["out"], y_mid)
        if second in up:
            # range_on also feeds the hold gate's pfet, on the same via1 as its lower run
            d.vwire("met2", b["out"], y_mid, up[second], 0.2)
            via2(d, b["out"], up[second])
            up_x[second].append(b["out"])

    # gate buses
    for rows, xs in ((up, up_x), (low, low_x)):
        for net, y in rows.items():
            d.hwire("met3", min(xs[net]) - 0.2, max(xs[net]) + 0.2, y, 0.5)

    return {"store": (tn["a"][0] - 1.5, tn["a"]), "vss": (rail, xd - 3.5), "far": (x_far, y_far)}


# TOP

def draw_divider():
    d = Drawing("kawmon_divider")
    groups = draw_array(d)

    xd, yn = -20.0, -102.0
    pins = draw_switches(d, xd, yn)
    ring_bottom = -5 * PITCH - UNIT / 2

    # store: column-0 met5 strap down past the ring, then met3 and met2 to the reset gate
    y_store = ring_bottom - 3.5
    d.vwire("met5", 0.0, y_store - 0.8, 4 * PITCH + 1.5, 3.0)
    via4(d, 0.0, y_store)
    d.rect("via3", -0.1, y_store - 0.1, 0.1, y_store + 0.1)
    d.rect("met3", -0.2, y_store - 0.2, 0.2, y_store + 0.2)
    xs, (x_gate, y_gate) = pins["store"]
    d.hwire("met3", xs - 0.2, 0.2, y_store, 0.4)
    via2(d, xs, y_store)
    d.vwire("met2", xs, y_gate - 0.15, y_store, 0.3)
    d.hwire("met2", xs - 0.15, x_gate, y_gate, 0.3)
    d.label("store", "met2", xs, y_store - 3.0, 0.2)

    # vss: ring to the substrate rail
    rail, xv = pins["vss"]
    x, y = bottom_via2(d, (-2, -5), (0, -1), xv + 2 * PITCH, groups)
    rail_y = (rail[1] + rail[3]) / 2
    d.vwire("met2", x, rail_y, y, 0.3)
    via1(d, x, rail_y)

    # far: both halves of the 16 V array down to one bus under the ring, then to the switch
    y_bus = ring_bottom - 5.0
    xs_far = []
    for si in (-1, 1):
        x, y = bottom_via2(d, (3 * si, -4), (0, -1), 0.0, groups)
        d.vwire("met2", x, y_bus, y, 0.3)
        via2(d, x, y_bus)
        xs_far.append(x)
    x_far, y_far = pins["far"]
    d.hwire("met3", xs_far[0] - 0.2, xs_far[1] + 0.2, y_bus, 0.5)
    via2(d, x_far, y_bus)
    d.vwire("met2", x_far, y_far - 0.15, y_bus, 0.3)

    # pad: the column-0 met1 line runs on to the lower edge of the ring
    d.vwire("met1", -4.5, ring_bottom - 2.5, -2 * PITCH - 2.0, 0.23)
    d.label("pad", "met1", -4.5, ring_bottom - 2.2, 0.2)
    return d


# POSITIVE DETECTOR

TAP_H = 0.27
GAP = 0.6              # gate contact of one device to the diffusion of the next
WIRE = 0.23            # met1 strap width
M2 = 0.2               # met2 riser width

# ROWS AND CHANNEL
Y_NFET = 0.8           # nfet diffusion bottom
TRACK_Y = {            # one track each, bottom up; the cluster's nets meet it at these heights
    "hold": 5.0, "tail": 5.5, "nbias": 6.0, "vrest": 6.5, "reset_b": 7.0,
    "kick_b": 7.5, "reset_on": 8.0, "kick": 8.5, "reset": 9.0,
    "cmp_tail": 9.05, "middle": 10.0,
}
Y_PFET = 14.35         # pfet diffusion bottom
P_TALL = 1.0           # tallest pfet in the row
Y_NTAP = Y_PFET + P_TALL + 0.5

# CLUSTER
# Wiring capacitance on drive moves the held step slope, so every device with a terminal on drive
# sits in one cluster at the left, joined by one short run of poly and li. The cluster's other nets
# leave it on the channel tracks of the rows to its right.
T0 = 11.15             # bottom side of the cluster's n-tap ring
Y_NBAR = T0 - 0.465    # gate bar of the nfets on drive, and the drive end of the gain resistor
Y_PDIFF = T0 + 0.94    # diffusion bottom of the pfets whose gates are on drive
Y_PBAR = Y_PDIFF - 0.335
Y_LOAD = T0 + 4.1      # mirror loads, clear of the pass pair's gates
Y_PAIR = 6.85          # input pair, its two gate bars above the hold and tail tracks
RES_PITCH = 1.55
DIODE_W = 0.77         # diode pair, M = 2.4 / 0.77 against the pass pair


def on_grid(v):
    """Tap strips centre their contacts, so their ends sit on a 0.01 um grid."""
    return round(v / 0.01) * 0.01


def track_y(net):
    return TRACK_Y[net]


def via1_narrow(d, x, y):
    """via1 with the narrower enclosure across x, for strips on a 0.44 um pitch."""
    d.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    d.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    d.rect("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def poly_contact(d, x, y, metal=True):
    """licon on a poly bar at (x, y), with li, and optionally mcon and met1."""
    d.rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    d.rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    d.rect("li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    if metal:
        mcon(d, x, y)
    else:
        d.rect("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)


def strips(d, x, y, kind, w, l, nf=1, lvt=False, metal=None):
    """The diffusion, implant, well and contacted strips of an nf-finger device, as in mos().

    Strips without met1 keep their li only, which is all a net joined in li needs.
    """
    pitch = SD + l
    width = nf * pitch + SD
    metal = metal or [True] * (nf + 1)
    d.rect("diff", x, y, x + width, y + w)
    imp = "nsdm" if kind == "n" else "psdm"
    d.rect(imp, x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
    if kind == "p":
        d.rect("nwell", x - 0.18, y - 0.18, x + width + 0.18, y + w + 0.18)
    if lvt:
        d.rect("lvtn", x + SD - 0.18, y - 0.18, x + width - SD + 0.18, y + w + 0.18)
    n_cut = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
    span = (n_cut - 1) * 0.34
    cy0 = y + w / 2 - span / 2
    sd = []
    for i in range(nf + 1):
        cx = x + i * pitch + SD / 2
        for k in range(n_cut):
            cy = cy0 + k * 0.34
            d.rect("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        d.rect("li", cx - 0.085, cy0 - 0.165, cx + 0.085, cy0 + span + 0.165)
        if metal[i]:
            n_m = max(1, int((span + 0.33 - 0.17 - 0.06) / 0.36 + 1e-9) + 1)
            mspan = (n_m - 1) * 0.36
            my0 = y + w / 2 - mspan / 2
            for k in range(n_m):
                my = my0 + k * 0.36
                d.rect("mcon", cx - 0.085, my - 0.085, cx + 0.085, my + 0.085)
            d.rect("met1", cx - 0.115, min(my0 - 0.145, y + w / 2 - 0.2),
                   cx + 0.115, max(my0 + mspan + 0.145, y + w / 2 + 0.2))
        sd.append(cx)
    return sd, width


def fet(d, x, y, kind, w, l, nf=1, lvt=False, gate="top", contact="centre", metal=None,
        bar_h=0.35, bar_span=(None, None), gate_metal=True, thin=False):
    """mos() with a choice of strips that get met1, a bar that may reach past the fingers, and a
    gate contact anywhere on the bar (contact = 'centre', 'left', 'right', an x, or None).
    A thin bar is 0.17 um wide on the fingers' side, and full width only at its contact.
    """
    pitch = SD + l
    sd, width = strips(d, x, y, kind, w, l, nf, lvt, metal)
    if gate == "top":
        by0 = y + w + 0.2
    else:
        by0 = y - 0.2 - bar_h
    for i in range(nf):
        gx = x + SD + i * pitch
        if gate == "top":
            d.rect("poly", gx, y - 0.13, gx + l, by0 + 0.01)
        else:
            d.rect("poly", gx, by0 + bar_h - 0.01, gx + l, y + w + 0.13)
    bx0 = x + SD
    bx1 = x + SD + (nf - 1) * pitch + l
    if contact == "centre":
        bcx = (bx0 + bx1) / 2
    elif contact == "left":
        bcx = x - 0.3
    elif contact == "right":
        bcx = x + width + 0.3
    else:
        bcx = contact
    if bcx is not None:
        bx0, bx1 = min(bx0, bcx - 0.175), max(bx1, bcx + 0.175)
    if bar_span[0] is not None:
        bx0 = min(bx0, bar_span[0])
    if bar_span[1] is not None:
        bx1 = max(bx1, bar_span[1])
    if thin:
        near = by0 + bar_h - 0.17 if gate == "bottom" else by0
        d.rect("poly", bx0, near, bx1, near + 0.17)
        if bcx is not None:
            d.rect("poly", bcx - 0.175, by0, bcx + 0.175, by0 + bar_h)
    else:
        d.rect("poly", bx0, by0, bx1, by0 + bar_h)
    bcy = by0 + bar_h / 2
    if bcx is not None:
        poly_contact(d, bcx, bcy, gate_metal)
    return {"sd": sd, "gate_xy": (bcx, bcy), "bar": (bx0, by0, bx1, by0 + bar_h),
            "width": width, "sd_y": (y + w / 2 - 0.2, y + w / 2 + 0.2)}


def ring(d, x0, y0, x1, y1, kind, bottom=True, top=True, gaps=()):
    """A contacted tap ring; either horizontal side may be left to a strip drawn elsewhere.

    gaps lists x positions where the bottom side keeps its diffusion but drops its li and met1,
    so that an li wire can cross it.
    """
    if bottom:
        edges = [x0] + [g for gx in sorted(gaps) for g in (gx - 0.45, gx + 0.45)] + [x1]
        imp = "psdm" if kind == "p" else "nsdm"
        d.rect("tap", x0, y0, x1, y0 + TAP_H)
        d.rect(imp, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + TAP_H + 0.125)
        if kind == "n":
            d.rect("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + TAP_H + 0.18)
        for a, b in zip(edges[::2], edges[1::2]):
            a, b = on_grid(a), on_grid(b)
            tap(d, a, y0, b, y0 + TAP_H, kind)
            d.hwire("met1", a, b, y0 + TAP_H / 2, 0.29)
    if top:
        tap(d, x0, y1 - TAP_H, x1, y1, kind)
        d.hwire("met1", x0, x1, y1 - TAP_H / 2, 0.29)
    for sx in (x0, x1 - TAP_H):
        tap(d, sx, y0 + TAP_H + 0.05, sx + TAP_H, y1 - TAP_H - 0.05, kind)
        d.rect("tap", sx, y0, sx + TAP_H, y1)
        d.vwire("li", sx + TAP_H / 2, y0 + 0.05, y1 - 0.05, 0.17)
        d.vwire("met1", sx + TAP_H / 2, y0, y1, 0.29)


def res_row(d, x0, yc, seg, w=0.35, heads=(True, True)):
    """One horizontal res_high_po body centred on yc from x0, with its 2 um heads.

    Returns the centres of the left and right heads. A head without metal keeps its li only.
    The caller draws the rpm and psdm around the whole resistor block.
    """
    x1 = x0 + 4 + seg + 0.16
    y0, y1 = yc - w / 2, yc + w / 2
    d.rect("poly", x0, y0, x1, y1)
    d.rect("polyres", x0 + 2.08, y0, x1 - 2.08, y1)
    d.rect("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
    nslot = max(1, int((w - 0.16 - 0.19) / 0.51 + 1e-9) + 1)
    ss = (nslot - 1) * 0.51
    centres = []
    for xa, metal in ((x0 + 0.08, heads[0]), (x1 - 2.08, heads[1])):
        for k in range(nslot):
            sy = yc - ss / 2 + k * 0.51
            d.rect("licon", xa, sy - 0.095, xa + 2.0, sy + 0.095)
        d.rect("li", xa - 0.08, yc - ss / 2 - 0.175, xa + 2.08, yc + ss / 2 + 0.175)
        mx = xa + 1.0
        if metal:
            for k in range(-2, 3):
                d.rect("mcon", mx + k * 0.36 - 0.085, yc - 0.085, mx + k * 0.36 + 0.085, yc + 0.085)
            d.rect("met1", mx - 0.9, yc - 0.125, mx + 0.9, yc + 0.125)
        centres.append((mx, yc))
    return centres, x1


class Floor:
    """Places devices along the two rows and records which point of which net goes where."""

    def __init__(self, d):
        self.d = d
        self.x = {"n": 0.0, "p": 0.0}
        self.pins = {}
        self.spans = {}
        self.devices = {}

    def pin(self, net, x, y):
        self.pins.setdefault(net, []).append((x, y))

    def reach(self, net, x):
        """A track that a wire drawn elsewhere meets end-on at x."""
        self.spans.setdefault(net, []).append(x)

    def add(self, name, kind, w, l, nets, nf=1, lvt=False):
        """nets lists the strips first to last, then the gate."""
        d = self.d
        x = self.x[kind]
        if kind == "n":
            m = mos(d, x, Y_NFET, "n", w, l, nf=nf, lvt=lvt, gate="top", gate_at="right")
            rail, rail_y = "vss", TAP_H
        else:
            m = mos(d, x, Y_PFET, "p", w, l, nf=nf, lvt=lvt, gate="bottom", gate_at="right")
            rail, rail_y = "vdd", Y_NTAP
        yc = (m["sd_y"][0] + m["sd_y"][1]) / 2
        strips, gate = nets[:-1], nets[-1]
        assert len(strips) == nf + 1
        for sx, net in zip(m["sd"], strips):
            if net == rail:
                far = m["sd_y"][1] if kind == "n" else m["sd_y"][0]
                d.vwire("met1", sx, rail_y, far, WIRE)
            else:
                self.pin(net, sx, yc)
        gx, gy = m["gate_xy"]
        if gate == rail:
            d.vwire("met1", gx, rail_y, gy, WIRE)
        else:
            self.pin(gate, gx, gy)
        self.devices[name] = m
        self.x[kind] = x + m["width"] + 0.475 + GAP
        return m

    def skip(self, kind, dx):
        self.x[kind] += dx

    def align(self, x=None):
        top = max(self.x.values()) if x is None else x
        self.x = {"n": top, "p": top}
        return top


def route(d, floor):
    """Each pin rises or drops on met2 to its net's track; the track joins them on met1."""
    for net in set(floor.pins) | set(floor.spans):
        points = floor.pins.get(net, [])
        ty = track_y(net)
        xs = [x for x, _ in points] + floor.spans.get(net, [])
        d.hwire("met1", min(xs) - 0.13, max(xs) + 0.13, ty, WIRE)
        cuts = []
        for x, y in points:
            via1_narrow(d, x, y)
            d.vwire("met2", x, min(y, ty), max(y, ty), M2)
            # two risers of one net that land side by side share one cut
            near = [c for c in cuts if abs(c - x) < 0.45]
            if near:
                d.hwire("met2", min(x, near[0]) - 0.13, max(x, near[0]) + 0.13, ty, 0.32)
            else:
                via1_narrow(d, x, ty)
                cuts.append(x)


def draw_peak_pos():
    return plan()[0]


def cluster(d, f, x_res):
    """Every device with a terminal on drive, with the resistors, the loads and the input pair.

    One li wire at x_drive runs straight up through the input pair's drive strip, the nfet gate
    bar, the ring's bottom side, the pfet gate bar, the diode pair's drive strip and the loads'
    drive strip. Returns the x where the rows may start.
    """
    seg = body_length(105, 0.35, 8)
    xb1 = x_res + 4 + 105 / 8 + 0.16     # right end of the gain resistor's bodies
    x_body = xb1 - 4 - seg - 0.16        # their left end
    ring_l = xb1 + 0.55                  # n-tap ring, left side
    d0 = ring_l + 3.3                    # diode pair
    x_drive = d0 + SD / 2
    c0 = d0 - 1.03                       # clamp
    p0 = d0 + 1.87                       # pass pair
    ring_r = on_grid(p0 + 1.57 + 0.45)   # inner edge of the ring's right side
    q0 = x_drive - 1.425                 # input pair and loads, drive strip in the middle
    cmp0 = x_drive - 0.315 - 1.57        # comparator's drive-side input
    s0 = x_drive + 0.315                 # shunt
    x_mirror = ring_r + TAP_H + 0.6
    x_hold = x_mirror + 0.5
    x_reset_b = x_hold + 0.5

    # GAIN AND SOURCE RESISTORS
    # Eight bodies stacked down from the drive end. The chain visits them 7 5 3 1 0 2 4 6, so
    # that both ends (source at body 7, drive at body 6) face the cluster.
    ys = [Y_NBAR + (k - 6) * RES_PITCH for k in range(8)]
    left, right = {}, {}
    for k in range(8):
        (left[k], right[k]), _ = res_row(d, x_body, ys[k], seg, heads=(True, k != 6))

    def jumper(a, b, side, offset):
        x = (left if side == "l" else right)[a][0] + offset
        for k in (a, b):
            via1(d, x, ys[k])
        d.vwire("met2", x, ys[a], ys[b], M2)

    jumper(7, 5, "l", -0.5)
    jumper(5, 3, "r", -0.5)
    jumper(3, 1, "l", -0.5)
    jumper(1, 0, "r", -0.5)
    jumper(0, 2, "l", 0.5)
    jumper(2, 4, "r", 0.5)
    jumper(4, 6, "l", 0.5)

    # source resistor, standing on the gain resistor's source end
    rs_x = xb1 - 3.0
    rs_y = ys[7] + 0.175 + 0.6 + 0.095
    rs_top = rs_y + 4.0 + 1 + 0.16
    d.rect("poly", rs_x, rs_y, rs_x + 2, rs_top)
    d.rect("polyres", rs_x, rs_y + 2.08, rs_x + 2, rs_top - 2.08)
    d.rect("npc", rs_x - 0.095, rs_y - 0.095, rs_x + 2.095, rs_top + 0.095)
    rs_heads = []
    for ya in (rs_y + 0.08, rs_top - 2.08):
        for k in range(4):
            sx = rs_x + 1 - 0.765 + k * 0.51
            d.rect("licon", sx - 0.095, ya, sx + 0.095, ya + 2.0)
        d.rect("li", rs_x + 1 - 0.94, ya - 0.08, rs_x + 1 + 0.94, ya + 2.08)
        my = ya + 1.0
        for k in range(-2, 3):
            d.rect("mcon", rs_x + 0.915, my + k * 0.36 - 0.085, rs_x + 1.085, my + k * 0.36 + 0.085)
        d.rect("met1", rs_x + 1 - 0.125, my - 0.9, rs_x + 1 + 0.125, my + 0.9)
        rs_heads.append((rs_x + 1, my))
    d.hwire("met1", rs_heads[1][0] - 0.125, ring_l + 0.135, rs_heads[1][1], 0.3)
    d.rect("rpm", x_body - 0.2, ys[0] - 0.635, xb1 + 0.2, rs_top + 0.2)
    d.rect("psdm", x_body - 0.2, ys[0] - 0.635, xb1 + 0.2, rs_top + 0.2)

    # source: both resistor ends, then one met2 run into the ring to the pass pair's source strip
    sx7, sy7 = right[7]
    d.vwire("met1", rs_x + 1, sy7 - 0.125, rs_heads[0][1], 0.25)
    d.hwire("met1", rs_x + 1 - 0.125, sx7 + 0.9, sy7, 0.25)
    y_source = Y_PDIFF + 0.85
    via1(d, sx7 + 0.6, sy7)
    d.vwire("met2", sx7 + 0.6, sy7, y_source + 0.1, M2)
    d.hwire("met2", sx7 + 0.5, p0 + SD / 2, y_source, M2)
    via1(d, p0 + SD / 2, y_source)

    # INPUT PAIR
    # A B B A on one diffusion: mirror, tail, drive, tail, mirror. The inner fingers (xpair_in)
    # join on a bar just under the diffusion, and the outer ones (xpair_hold) run past its ends to
    # a second bar below, so the drive strip leaves upwards with nothing else above the pair.
    pw, pl = 1.5, 0.35
    sd, _ = strips(d, q0, Y_PAIR, "n", pw, pl, nf=4, lvt=True, metal=[True, True, False, True, True])
    y_in = Y_PAIR - 0.375
    y_hold = Y_PAIR - 0.935
    for i in range(4):
        gx = q0 + SD + i * (SD + pl)
        bottom = y_in - 0.175 if i in (1, 2) else y_hold - 0.175
        d.rect("poly", gx, bottom, gx + pl, Y_PAIR + pw + 0.13)
    d.rect("poly", q0 + SD + (SD + pl), y_in - 0.175, q0 + SD + 2 * (SD + pl) + pl, y_in + 0.175)
    d.rect("poly", q0 - 0.475, y_hold - 0.175, q0 + SD + 3 * (SD + pl) + pl, y_hold + 0.175)
    poly_contact(d, x_drive, y_in)
    d.label("in", "met1", x_drive, y_in, 0.2)
    poly_contact(d, q0 - 0.3, y_hold)
    f.pin("hold", q0 - 0.3, y_hold)
    for x in (sd[1], sd[3]):
        f.pin("tail", x, Y_PAIR + 0.3)
    y_mirror = 4.5
    for x in (sd[0], sd[4]):
        via1(d, x, Y_PAIR + 0.3)
        d.vwire("met2", x, y_mirror, Y_PAIR + 0.3, M2)
        via1(d, x, y_mirror)
    d.hwire("met1", sd[0] - 0.16, x_mirror + 0.16, y_mirror, WIRE)
    via1(d, x_mirror, y_mirror)

    # dummies, every terminal on vss
    for dx in (q0 - 1.58, q0 + 2.85 + 0.35):
        mos(d, dx, Y_PAIR, "n", pw, pl, lvt=True, gate="bottom", gate_at="centre")
        d.rect("met1", dx + 0.03, Y_PAIR - 0.55, dx + 0.9, Y_PAIR + pw - 0.1)
    d.rect("nsdm", q0 + 2.85, Y_PAIR - 0.125, q0 + 3.2, Y_PAIR + pw + 0.125)
    dx = q0 - 1.58
    d.vwire("met1", dx + 0.465, TAP_H / 2, Y_PAIR, 0.5)
    dx = q0 + 3.2
    via1(d, dx + 0.465, Y_PAIR + 0.75)
    d.vwire("met2", dx + 0.465, TAP_H / 2, Y_PAIR + 0.75, 0.3)
    via1(d, dx + 0.465, TAP_H / 2)

    # COMPARATOR INPUT AND SHUNT
    # The comparator's gate bar is drive, which the gain resistor's drive end meets at its left
    # end. The shunt's gate is the filter's far end, which comes down on met4 to its own contact.
    cmp = fet(d, cmp0, T0 - 1.8, "n", 1.0, 0.35, nf=2, lvt=True, gate="top", contact="left",
              bar_h=0.27, bar_span=(None, x_drive + 0.2), gate_metal=False, thin=True)
    shunt = fet(d, s0, T0 - 1.3, "n", 0.5, 0.3, lvt=True, gate="top", contact="right",
                bar_h=0.27, thin=True)
    shunt_gate = shunt["gate_xy"]
    stack(d, *shunt_gate, "met1", "met4")
    d.rect("met3", shunt_gate[0] - 0.25, shunt_gate[1] - 0.25, shunt_gate[0] + 0.25, shunt_gate[1] + 0.25)
    d.rect("poly", x_drive - 0.175, Y_NBAR - 0.135, x_drive + 0.175, Y_NBAR + 0.135)
    poly_contact(d, x_drive, Y_NBAR, metal=False)
    d.hwire("li", right[6][0], cmp["gate_xy"][0], Y_NBAR, 0.17)
    for x in (cmp["sd"][0], cmp["sd"][2]):
        d.vwire("met1", x, track_y("cmp_tail"), T0 - 1.3, WIRE)
        f.reach("cmp_tail", x)
    # cmp_out leaves upwards, for the stop group's met4
    out_xy = (cmp["sd"][1], T0 - 1.3)
    via1_narrow(d, *out_xy)
    via2(d, *out_xy)
    # vrest steps right over the pair's dummy before it drops, clear of the tail risers and of
    # the dummy's vss metal
    vx, vy = shunt["sd"][0], T0 - 1.05
    jx, jy = vx + 2.55, Y_PAIR + 1.75
    via1_narrow(d, vx, vy)
    d.vwire("met2", vx, jy, vy, M2)
    via1_narrow(d, vx, jy)
    d.hwire("met1", vx - 0.13, jx + 0.13, jy, WIRE)
    f.pin("vrest", jx, jy)
    f.reach("middle", shunt["sd"][1])

    # N-TAP RING
    # Around every pfet of the cluster; its bottom side keeps its diffusion under the drive wire.
    y_top = Y_LOAD + 2.55 + 0.3 + TAP_H
    ring(d, ring_l, T0, ring_r + TAP_H, y_top, "n", gaps=(x_drive,))
    d.rect("nwell", ring_l - 0.18, T0 - 0.18, ring_r + TAP_H + 0.18, y_top + 0.18)
    y_vdd = y_top - TAP_H / 2

    # DIODE PAIR, PASS PAIR AND CLAMP
    # One gate bar under the diode and pass pairs, contacted under the diode pair's drive strip.
    fet(d, d0, Y_PDIFF, "p", DIODE_W, 0.35, nf=2, lvt=True, gate="bottom", contact=x_drive,
        metal=[False, False, False], bar_h=0.27, bar_span=(None, p0 + SD), gate_metal=False,
        thin=True)
    passes = fet(d, p0, Y_PDIFF, "p", 2.4, 0.35, nf=2, lvt=True, gate="bottom", contact=None,
                 bar_h=0.27, thin=True)
    d.rect("psdm", d0 + 1.57, Y_PDIFF - 0.125, p0, Y_PDIFF + DIODE_W + 0.125)
    d.hwire("li", d0 + 1.425 - 0.085, p0 + SD / 2 + 0.085, Y_PDIFF + 0.35, 0.17)
    f.pin("middle", passes["sd"][1], Y_PDIFF + 0.4)
    hx, hy = passes["sd"][2], Y_PDIFF + 0.6
    via1(d, hx, hy)
    via2(d, hx, hy)
    d.hwire("met3", hx, x_hold, hy, 0.3)
    via2(d, x_hold, hy)
    f.pin("hold", x_hold, hy)

    clamp = fet(d, c0, Y_PDIFF, "p", 1.0, 0.15, gate="top", metal=[True, False])
    d.rect("psdm", c0 + 0.73, Y_PDIFF - 0.125, d0, Y_PDIFF + DIODE_W + 0.125)
    d.hwire("met1", ring_l + 0.1, clamp["sd"][0], Y_PDIFF + 0.5, WIRE)
    gx, gy = clamp["gate_xy"]
    via1(d, gx, gy)
    via2(d, gx, gy)
    d.hwire("met3", gx, x_reset_b, gy, 0.3)
    via2(d, x_reset_b, gy)
    f.pin("reset_b", x_reset_b, gy)

    # drive: the clamp's drain, then the one vertical wire
    d.vwire("li", clamp["sd"][1], Y_PBAR - 0.085, Y_PDIFF + 0.2, 0.17)
    d.hwire("li", clamp["sd"][1] - 0.085, x_drive, Y_PBAR, 0.17)
    d.vwire("li", x_drive, Y_PAIR + 0.2, Y_LOAD + 0.3, 0.17)

    # MIRROR LOADS
    # A B B A like the pair, with vdd dummies; the bar on top is mirror.
    load = fet(d, q0, Y_LOAD, "p", 2.0, 0.35, nf=4, lvt=True, gate="top",
               metal=[True, True, False, True, True])
    gx, gy = load["gate_xy"]
    for x in (load["sd"][1], load["sd"][3]):
        d.vwire("met1", x, Y_LOAD + 1.0, y_vdd, WIRE)
    via1(d, gx, gy)
    for x in (load["sd"][0], load["sd"][4]):
        via1(d, x, Y_LOAD + 1.8)
        d.vwire("met2", x, Y_LOAD + 1.8, gy, M2)
    d.hwire("met2", load["sd"][0] - 0.1, x_mirror + 0.16, gy, M2)
    via1(d, x_mirror, gy)
    d.vwire("met2", x_mirror, y_mirror, gy, M2)
    for dx in (q0 - 1.28, q0 + 3.2):
        mos(d, dx, Y_LOAD, "p", 2.0, 0.35, lvt=True, gate="top", gate_at="centre")
        d.rect("met1", dx + 0.03, Y_LOAD + 0.3, dx + 0.9, y_vdd)
    d.rect("psdm", q0 - 0.35, Y_LOAD - 0.125, q0, Y_LOAD + 2.125)
    d.rect("psdm", q0 + 2.85, Y_LOAD - 0.125, q0 + 3.2, Y_LOAD + 2.125)

    # drive to the shunt filter above the ring, from the middle of the loads' drive strip
    tap_y = Y_LOAD + 1.0
    stack(d, x_drive, tap_y, "li", "met3")

    return {"core": x_reset_b + 1.0, "ring_r": ring_r, "y_vdd": y_vdd, "x_left": q0 - 1.9,
            "cmp_out": out_xy, "drive_tap": (x_drive, tap_y), "shunt_gate": shunt_gate,
            "top": y_top}


# SHUNT FILTER
# Twenty bodies stacked up from just over the cluster's ring, joined at alternate ends, and the
# filter capacitor above them with its bottom plate on a substrate strip. drive rises on met3 to
# the first body's left head; the last body's left head is shunt_gate, which runs down on met4.
FILTER_BODIES = 20
FILTER_SEG = round(body_length(500, 0.35, FILTER_BODIES), 2)
FILTER_CAP = 7.07


def shunt_filter(d, c):
    x_drive, tap_y = c["drive_tap"]
    gx, gy = c["shunt_gate"]
    y0 = c["top"] + 0.18 + 0.6 + 0.635
    x0 = x_drive - 1.08
    ys = [y0 + k * RES_PITCH for k in range(FILTER_BODIES)]
    heads = []
    for y in ys:
        (left, right), x1 = res_row(d, x0, y, FILTER_SEG)
        heads.append((left, right))
    d.rect("rpm", x0 - 0.2, ys[0] - 0.635, x1 + 0.2, ys[-1] + 0.635)
    d.rect("psdm", x0 - 0.2, ys[0] - 0.635, x1 + 0.2, ys[-1] + 0.635)
    for k in range(FILTER_BODIES - 1):
        side = 1 if k % 2 == 0 else 0
        hx = heads[k][side][0]
        d.vwire("met1", hx, ys[k], ys[k + 1], 0.25)

    # drive in at the first body
    d.vwire("met3", x_drive, tap_y, ys[0], 0.4)
    stack(d, x_drive, ys[0], "met1", "met3")

    # shunt_gate out at the last body, down to the shunt and over to the capacitor
    top_x, top_y = heads[-1][0]
    stack(d, top_x, top_y, "met1", "met4")
    d.rect("met3", top_x - 0.25, top_y - 0.25, top_x + 0.25, top_y + 0.25)
    d.hwire("met4", min(top_x, gx) - 0.165, max(top_x, gx) + 0.165, top_y, 0.33)
    d.vwire("met4", gx, gy, top_y, 0.33)
    cx, cy = x0, ys[-1] + 0.635 + 1.5
    cap = mim(d, cx, cy, FILTER_CAP, FILTER_CAP)
    d.vwire("met4", top_x, top_y, cy + 0.6, 0.33)

    # bottom plate to a substrate strip beside the capacitor
    bx = cx + FILTER_CAP + 0.2 + 0.8
    sy0, sy1 = cy, cy + FILTER_CAP
    tap(d, on_grid(bx), on_grid(sy0), on_grid(bx + TAP_H), on_grid(sy1), "p")
    via2(d, bx - 0.6, cy + FILTER_CAP / 2)
    d.hwire("met3", cx + FILTER_CAP, bx - 0.6, cy + FILTER_CAP / 2, 0.4)
    d.hwire("met2", bx - 0.6, bx + TAP_H / 2, cy + FILTER_CAP / 2, 0.37)
    via1(d, bx + TAP_H / 2, cy + FILTER_CAP / 2)
    return cap


# STOP GROUP
# The stop comparator and the stop switch sit in one block above the tail, right of the cluster,
# nfets in one row with their pfets over them. stop_on is one li link from the nfet's drain to
# the pfet's drain, with the switch's gate contact on it.
Y_GN = 8.9             # nfet diffusion bottom
Y_GP = 10.62           # pfet diffusion bottom
Y_GPTAP = 7.6          # substrate strip under the nbias bar
Y_GNTAP = 11.95        # n-tap strip over the pfet gates


def chain(d, x, y, kind, w, lengths, metal, lvt=False):
    """Fingers of several lengths on one diffusion, strips between them, gates drawn without a bar.

    metal[i] gives strip i its met1; every strip keeps its li. Returns the strip centres and the
    x span of each gate.
    """
    sd, gates = [], []
    cur = x
    for i in range(len(lengths) + 1):
        sd.append(cur + SD / 2)
        cur += SD
        if i < len(lengths):
            gates.append((cur, cur + lengths[i]))
            cur += lengths[i]
    d.rect("diff", x, y, cur, y + w)
    imp = "nsdm" if kind == "n" else "psdm"
    d.rect(imp, x - 0.125, y - 0.125, cur + 0.125, y + w + 0.125)
    if kind == "p":
        d.rect("nwell", x - 0.18, y - 0.18, cur + 0.18, y + w + 0.18)
    if lvt:
        d.rect("lvtn", x + SD - 0.18, y - 0.18, cur - SD + 0.18, y + w + 0.18)
    cy = y + w / 2
    for cx, m in zip(sd, metal):
        d.rect("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        d.rect("li", cx - 0.085, cy - 0.165, cx + 0.085, cy + 0.165)
        if m:
            d.rect("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            d.rect("met1", cx - 0.115, cy - 0.2, cx + 0.115, cy + 0.2)
    for g0, g1 in gates:
        d.rect("poly", g0, y - 0.13, g1, y + w + 0.13)
    return sd, gates


def stop_group(d, f, x0, out_xy):
    """Comparator, stop switch and the middle node's sinks from x0, with the comparator's mirror
    and the stop pfet over them. Returns the block's right edge and its substrate strip."""
    yn, yp, w = Y_GN, Y_GP, 0.42
    top_n, top_p = yn + w, yp + w
    bar_lo = (yn - 0.7, yn - 0.35)       # nbias and vrest bars, clear of the switch's end cap
    bar_hi_n = (top_n + 0.2, top_n + 0.55)
    bar_hi_p = (top_p + 0.2, top_p + 0.55)
    yc_lo = sum(bar_lo) / 2
    yc_hi_n = sum(bar_hi_n) / 2
    yc_hi_p = sum(bar_hi_p) / 2
    y_mid = track_y("middle")

    # NFET ROW
    # cmp tail | cmp middle | guard | sink, stop sink, switch | stop n
    tail_sd, tail_g = chain(d, x0, yn, "n", w, [2.0], [False, True])
    cm_x = x0 + SD + 2.0 + SD + 0.28
    cm_sd, cm_g = chain(d, cm_x, yn, "n", w, [0.35], [False, False], lvt=True)
    gd_x = cm_x + SD + 0.35 + SD + 0.27
    gd_sd, gd_g = chain(d, gd_x, yn, "n", w, [0.5], [False, True], lvt=True)
    sw_x = gd_x + SD + 0.5 + SD + 0.27
    sw_sd, sw_g = chain(d, sw_x, yn, "n", w, [1.0, 0.5, 0.15], [True, False, False, True])
    st_x = sw_x + 4 * SD + 1.65 + 0.27
    st_sd, st_g = chain(d, st_x, yn, "n", w, [4.0], [False, False])
    right = st_x + 2 * SD + 4.0
    d.rect("nsdm", x0 - 0.125, yn - 0.125, right + 0.125, yn + w + 0.125)

    # gate bars under the row: nbias on the tail and on the sinks, vrest on the guard
    for g0, g1 in tail_g:
        d.rect("poly", g0, bar_lo[0], g1, yn - 0.13)
    d.rect("poly", tail_g[0][0], bar_lo[0], tail_g[0][1], bar_lo[1])
    poly_contact(d, sum(tail_g[0]) / 2, yc_lo)
    f.pin("nbias", sum(tail_g[0]) / 2, yc_lo)
    d.rect("poly", gd_g[0][0], bar_lo[0], gd_g[0][1], yn - 0.13)
    d.rect("poly", gd_g[0][0], bar_lo[0], gd_g[0][1], bar_lo[1])
    poly_contact(d, sum(gd_g[0]) / 2, yc_lo)
    f.pin("vrest", sum(gd_g[0]) / 2, yc_lo)
    for g0, g1 in (sw_g[0], sw_g[1], st_g[0]):
        d.rect("poly", g0, bar_lo[0], g1, yn - 0.13)
    d.rect("poly", sw_g[0][0], bar_lo[0], st_g[0][1], bar_lo[1])
    x_nb = st_g[0][0] + 1.7
    poly_contact(d, x_nb, yc_lo)
    f.pin("nbias", x_nb, yc_lo)

    # substrate strip, with the sources of the nfets dropped to it in li
    tap_x0, tap_x1 = on_grid(x0 - 0.85), on_grid(right + 0.2)
    tap(d, tap_x0, Y_GPTAP, tap_x1, Y_GPTAP + TAP_H, "p")
    y_sub = Y_GPTAP + TAP_H / 2
    for x in (tail_sd[0], sw_sd[1], st_sd[1]):
        d.vwire("li", x, y_sub, yn + 0.2, 0.17)

    # comparator middle input: gate contact left of the mirror strip's li, up to the middle track
    d.rect("poly", cm_g[0][0], top_n, cm_g[0][1], bar_hi_n[0] + 0.01)
    gx = cm_sd[0] + 0.085
    d.rect("poly", gx - 0.175, bar_hi_n[0], cm_g[0][1], bar_hi_n[1])
    poly_contact(d, gx, yc_hi_n)
    d.vwire("met1", gx, yc_hi_n - 0.145, y_mid + 0.115, 0.29)
    # cmp_tail: the two strips in li; the channel track meets the tail's strip
    d.hwire("li", tail_sd[1], cm_sd[0], yn + w / 2, 0.17)
    f.reach("cmp_tail", tail_sd[1])
    # middle: guard and sink strips up to the track
    for x in (gd_sd[1], sw_sd[0]):
        d.vwire("met1", x, yn + w / 2, y_mid + 0.115, WIRE)
    f.reach("middle", sw_sd[0])
    # the switch's own middle strip joins the sink's under the row, away from stop_on
    y_low = yc_lo
    for x in (sw_sd[0], sw_sd[3]):
        d.vwire("met1", x, y_low - 0.115, yn + w / 2, WIRE)
    d.hwire("met1", sw_sd[0] - 0.115, sw_sd[3] + 0.115, y_low, WIRE)

    # switch gate: the contact sits on the finger, a little higher than a bar, clear of the end
    # caps on either side; little poly keeps stop_on small
    g0, g1 = sw_g[2]
    sx = (g0 + g1) / 2
    bar_sw = (top_n + 0.25, top_n + 0.6)
    d.rect("poly", g0, top_n, g1, bar_sw[0] + 0.01)
    d.rect("poly", sx - 0.175, bar_sw[0], sx + 0.175, bar_sw[1])
    poly_contact(d, sx, sum(bar_sw) / 2, metal=False)

    # PFET ROW
    # diode and load over the comparator, the stop pfet's drain over the stop nfet's drain
    dl_sd, dl_g = chain(d, cm_sd[1] - SD / 2, yp, "p", w, [1.0, 1.0], [False, True, True], lvt=True)
    sp_x = st_sd[0] - SD / 2 - 0.15 - SD
    sp_sd, sp_g = chain(d, sp_x, yp, "p", w, [0.15], [True, False])
    for g0, g1 in dl_g + sp_g:
        d.rect("poly", g0, yp - 0.13, g1, bar_hi_p[0] + 0.01)
    # mirror bar, contacted left of the diode and tied to its drain in li
    mx = dl_sd[0] - 0.45
    d.rect("poly", mx - 0.175, bar_hi_p[0], dl_g[1][1], bar_hi_p[1])
    poly_contact(d, mx, yc_hi_p, metal=False)
    d.hwire("li", mx, dl_sd[0] + 0.085, yc_hi_p, 0.17)
    d.vwire("li", dl_sd[0], yn + w / 2, yc_hi_p + 0.085, 0.17)
    # stop pfet gate: contact on the finger, tied in li to the load's drain
    ox = dl_sd[2]
    cx = sum(sp_g[0]) / 2
    d.rect("poly", cx - 0.175, bar_hi_p[0], cx + 0.175, bar_hi_p[1])
    poly_contact(d, cx, yc_hi_p, metal=False)
    d.vwire("li", ox, yp + w / 2, yc_hi_p + 0.085, 0.17)
    d.hwire("li", ox - 0.085, cx, yc_hi_p, 0.17)
    # stop_on: one li run from the nfet's drain to the pfet's drain, the switch gate beside it
    d.vwire("li", st_sd[0], yn + w / 2, yp + w / 2, 0.17)
    d.hwire("li", sx, st_sd[0] + 0.085, sum(bar_sw) / 2, 0.17)

    # guard's vdd strip to the diode and load's vdd strip in li, under the middle track
    jog = y_mid + 0.35
    d.vwire("li", gd_sd[0], yn + w / 2, jog + 0.085, 0.17)
    d.hwire("li", gd_sd[0] - 0.085, dl_sd[1] + 0.085, jog, 0.17)
    d.vwire("li", dl_sd[1], jog - 0.085, yp + w / 2, 0.17)

    # n-tap over the pfets; the vdd strips rise to it, and it rises to the row's strip
    nx0, nx1 = on_grid(mx - 0.5), on_grid(sp_sd[1] + 0.5)
    tap(d, nx0, Y_GNTAP, nx1, Y_GNTAP + TAP_H, "n")
    d.rect("nwell", nx0 - 0.3, yp - 0.18, nx1 + 0.3, Y_PFET - 1.3)
    y_ntap = Y_GNTAP + TAP_H / 2
    for x in (dl_sd[1], sp_sd[0]):
        d.vwire("met1", x, yp + w / 2, y_ntap, WIRE)
    d.vwire("met1", nx0 + 0.3, y_ntap, Y_NTAP + TAP_H / 2, 0.29)

    # cmp_out: met4 from the cluster's comparator drain to the load's drain, high over the rows
    # and the tracks, with met3 pads under the via stacks for the minimum area
    ax, ay = out_xy
    via3(d, ax, ay)
    d.hwire("met4", ax - 0.165, ox + 0.165, ay, 0.3)
    d.vwire("met4", ox, ay - 0.15, yp + w / 2, 0.3)
    stack(d, ox, yp + w / 2, "met1", "met4")
    for x, y in ((ax, ay), (ox, yp + w / 2)):
        d.rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    return {"right": right, "tap": (tap_x0, y_sub), "p_right": nx1 + 0.3}


def plan():
    """The drawing, and the floor that placed it (for the riser check)."""
    d = Drawing("kawmon_peak_pos")
    f = Floor(d)
    c = cluster(d, f, 0.505)
    shunt_filter(d, c)
    core = f.align(on_grid(c["core"]))

    # TAIL
    # The stop group stands over the tail, whose risers stay below it.
    for k in range(1, 6):
        f.add(f"xtail{k}", "n", 3.2, 1, ["vss", "tail", "vss", "nbias"], nf=2)
    g = stop_group(d, f, core - 0.4, c["cmp_out"])
    f.x["p"] = g["p_right"] + 0.9
    # the group's substrate strip drops to the first tail's source strip
    vx = f.devices["xtail1"]["sd"][0]
    tx, ty = g["tap"]
    d.hwire("met1", vx - 0.145, tx + 0.3, ty, 0.29)
    via1(d, vx, ty)
    d.vwire("met2", vx, Y_NFET + 2.4, ty, 0.3)
    via1(d, vx, Y_NFET + 2.4)

    # PRESET PAIR
    # each in a tap ring of its own, whose outer side is the row's strip
    ring_x0 = on_grid(f.x["n"] + 0.4)
    f.x["n"] = ring_x0 + TAP_H + 0.5
    f.add("xpreset", "n", 0.42, 0.15, ["hold", "vrest", "reset_on"], lvt=True)
    ring_x1 = on_grid(f.x["n"] - GAP + 0.5 + TAP_H)
    ring(d, ring_x0, 0, ring_x1, Y_NFET + 0.42 + 1.3, "p", bottom=False)
    f.x["n"] = ring_x1 + 0.9
    ring_x0 = on_grid(max(f.x["p"], f.x["n"]) + 0.4)
    f.x["p"] = ring_x0 + TAP_H + 0.9
    f.add("xpresetp", "p", 0.42, 0.35, ["hold", "vrest", "reset_b"], lvt=True)
    ring_x1 = on_grid(f.x["p"] - GAP + 0.5 + TAP_H)
    ring(d, ring_x0, Y_PFET - 1.35, ring_x1, Y_NTAP + TAP_H, "n", top=False)
    f.x["p"] = ring_x1 + 0.9

    # RESET INVERTERS
    f.align()
    for n, (out, inp, w, l) in enumerate([("reset_b", "reset", 1, 0.15),
                                          ("reset_on", "reset_b", 1, 0.15),
                                          ("kick_b", "reset_on", 0.42, 1),
                                          ("kick", "kick_b", 1, 0.15)], start=1):
        f.add(f"xinv{n}n", "n", 0.42, 1 if n == 3 else 0.15, ["vss", out, inp])
        f.add(f"xinv{n}p", "p", w, l, ["vdd", out, inp])
        f.align()
    right = on_grid(f.align() - GAP)

    # KICK AND HOLD CAPACITORS
    # Both top plates are hold on met4. The kick's bottom plate drops to its channel track; the
    # hold's bottom plate is vss and drops to the p-tap strip.
    kx = right + 1.0
    ky = track_y("kick") - 0.8
    kick = mim(d, kx, ky, 2, 1.6)
    stack_x = kx - 0.75
    d.rect("met3", stack_x - 0.25, track_y("kick") - 0.3, kx, track_y("kick") + 0.3)
    via2(d, stack_x, track_y("kick"))
    f.pin("kick", stack_x, track_y("kick"))
    hx = kx + 2 + 2.0
    hy = 1.4
    hold = mim(d, hx, hy, 11.2, 11.2)
    d.hwire("met4", kick["top"][0], hold["top"][0], kick["top"][1], 1.0)
    # hold plate down to the channel through a via3 clear of both bottom plates
    vx, vy = kx + 1.0, track_y("hold")
    d.vwire("met4", vx, vy, kick["top"][1], 0.6)
    via3(d, vx, vy)
    via2(d, vx, vy)
    d.rect("met3", vx - 0.3, vy - 0.3, vx + 0.3, vy + 0.3)
    f.pin("hold", vx, vy)
    # bottom plate to vss
    for k in range(4):
        bx = hx + 1.5 + k * 2.8
        d.vwire("met3", bx, hy - 0.2, hy - 1.0, 0.6)
        via2(d, bx, hy - 0.8)
        d.vwire("met2", bx, TAP_H / 2, hy - 0.8, 0.4)
        via1(d, bx, TAP_H / 2)
    x_end = on_grid(hx + 11.2 + 1.0)

    # RAILS
    tap(d, on_grid(c["x_left"]), 0, x_end, TAP_H, "p")
    tap(d, core - 0.5, Y_NTAP, right + 0.5, Y_NTAP + TAP_H, "n")
    d.rect("nwell", c["ring_r"], Y_PFET - 1.53, right + 0.68, Y_NTAP + TAP_H + 0.18)
    d.hwire("met1", c["ring_r"], core + 0.5, Y_NTAP + TAP_H / 2, 0.29)

    route(d, f)

    # PORTS
    d.label("vss", "met1", core, TAP_H / 2, 0.2)
    d.label("vdd", "met1", core, Y_NTAP + TAP_H / 2, 0.2)
    for net in ("nbias", "vrest", "reset", "hold"):
        x = min(x for x, _ in f.pins[net])
        d.label(net, "met1", x, track_y(net), 0.2)
    return d, f


# NEGATIVE DETECTOR

# ROW LEVELS
Y_N = 1.3           # nfet diffusion bottom
Y_P = 4.7           # pfet diffusion top
VSS_RAIL = (0.0, 0.27)
VDD_RAIL = (6.25, 6.52)
RAIL_Y = {"vss": sum(VSS_RAIL) / 2, "vdd": sum(VDD_RAIL) / 2}
RES_Y = 7.1         # resistor bodies start above the well
NWELL_TOP = 6.7

# Horizontal runs of the loop nodes and of the lines kept away from them
OTA_Y = 3.075       # ota strap, at the stage's gate contact
DRIVE_Y = 3.315     # drive strap, at the pass pair's gate contact
TAIL_Y = 1.7        # tail strap (met2) through the lower half of the strips
MIRROR_Y = 1.1      # mirror link (met1) under the pair
HOLD_Y = 0.4        # hold (met3) over the vss rail
NBIAS_Y = -0.45     # nbias (met2) under the vss rail
RESET_ON_Y = -0.5   # reset_on (met3) under the vss rail
RESET_B_Y = RAIL_Y["vdd"]   # reset_b (met3) over the vdd rail

# Columns
DRIVE_X = 19.435    # stage drain and diode stack drain
RISER_X = 20.585    # drive riser to the resistor heads, clear of the stage's vdd strips
HOLD_MIM_X = 30.4
OTA_X = 14.325      # pair and load centre strip


def rise(d, x, y0, y1, w=0.2):
    """met2 from a via1 at y0 to a via1 at y1."""
    via1(d, x, y0)
    via1(d, x, y1)
    d.vwire("met2", x, min(y0, y1), max(y0, y1), w)


def to_rail(d, x, y, rail, w=0.23):
    """A source strip down or up to its rail in met1."""
    d.vwire("met1", x, min(y, RAIL_Y[rail]), max(y, RAIL_Y[rail]), w)


def dummy_poly(d, x, y0, y1, l):
    """A floating poly stripe beside a diffusion edge, at the device's length."""
    d.rect("poly", x, y0, x + l, y1)


def gate_contact(d, x, y):
    """Poly pad with a licon, li and mcon, as mos() draws on its gate bar."""
    d.rect("poly", x - 0.175, y - 0.175, x + 0.175, y + 0.175)
    d.rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    d.rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    d.rect("li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    mcon(d, x, y)


def mos_split(d, x, y, kind, w, l, order, lvt=False, sides=None, land=None):
    """mos() with two gate nets: fingers marked 'a' join one bar, fingers marked 'b' the other.

    sides maps each group to (bar, contact): bar 'low' below the diffusion or 'high' above it,
    contact 'left' or 'right' past the diffusion's end. The bars clear the other group's end caps
    by the poly spacing. land maps a strip's index to the y span of its contacts, li and met1,
    for strips that take a short landing instead of running the strip's full length.
    """
    sides = sides or {"a": ("low", "left"), "b": ("high", "right")}
    land = land or {}
    pitch = SD + l
    nf = len(order)
    width = nf * pitch + SD
    d.rect("diff", x, y, x + width, y + w)
    imp = "nsdm" if kind == "n" else "psdm"
    d.rect(imp, x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
    if kind == "p":
        d.rect("nwell", x - 0.18, y - 0.18, x + width + 0.18, y + w + 0.18)
    sd = []
    for i in range(nf + 1):
        cx = x + i * pitch + SD / 2
        c0, c1 = land.get(i, (y + 0.06, y + w - 0.06))
        n_cut = max(1, int((c1 - c0 - 0.33) / 0.34 + 1e-9) + 1)
        span = (n_cut - 1) * 0.34
        cy0 = (c0 + c1) / 2 - span / 2
        for k in range(n_cut):
            cy = cy0 + k * 0.34
            d.rect("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        d.rect("li", cx - 0.085, cy0 - 0.165, cx + 0.085, cy0 + span + 0.165)
        n_m = max(1, int((span + 0.33 - 0.17 - 0.06) / 0.36 + 1e-9) + 1)
        mspan = (n_m - 1) * 0.36
        my0 = (c0 + c1) / 2 - mspan / 2
        for k in range(n_m):
            my = my0 + k * 0.36
            d.rect("mcon", cx - 0.085, my - 0.085, cx + 0.085, my + 0.085)
        d.rect("met1", cx - 0.115, min(my0 - 0.145, (c0 + c1) / 2 - 0.2),
               cx + 0.115, max(my0 + mspan + 0.145, (c0 + c1) / 2 + 0.2))
        sd.append(cx)

    bar_h = 0.35
    bars = {"low": (y - ENDCAP - 0.21 - bar_h, y - ENDCAP - 0.21),
            "high": (y + w + ENDCAP + 0.21, y + w + ENDCAP + 0.21 + bar_h)}
    gates = {}
    for group, (bar, side) in sides.items():
        by0, by1 = bars[bar]
        fingers = [x + SD + i * pitch for i, g in enumerate(order) if g == group]
        for gx in fingers:
            if bar == "low":
                d.rect("poly", gx, by1 - 0.01, gx + l, y + w + ENDCAP)
            else:
                d.rect("poly", gx, y - ENDCAP, gx + l, by0 + 0.01)
        bcx = x - 0.3 if side == "left" else x + width + 0.3
        bx0 = min(fingers[0], bcx - 0.175)
        bx1 = max(fingers[-1] + l, bcx + 0.175)
        d.rect("poly", bx0, by0, bx1, by1)
        bcy = (by0 + by1) / 2
        d.rect("licon", bcx - 0.085, bcy - 0.085, bcx + 0.085, bcy + 0.085)
        d.rect("npc", bcx - 0.185, bcy - 0.185, bcx + 0.185, bcy + 0.185)
        d.rect("li", bcx - 0.165, bcy - 0.085, bcx + 0.165, bcy + 0.085)
        mcon(d, bcx, bcy)
        gates[group] = (bcx, bcy)
    if lvt:
        d.rect("lvtn", x + SD - 0.18, y - 0.18, x + width - SD + 0.18, y + w + 0.18)
    return {"sd": sd, "gates": gates, "width": width, "mid": y + w / 2}


def nfet(d, x, w, l, nf=1, lvt=False, gate="bottom", gate_at="right"):
    return mos(d, x, Y_N, "n", w, l, nf=nf, lvt=lvt, gate=gate, gate_at=gate_at)


def pfet(d, x, w, l, nf=1, lvt=False, gate="top", gate_at="right", top=Y_P):
    return mos(d, x, top - w, "p", w, l, nf=nf, lvt=lvt, gate=gate, gate_at=gate_at)


def mid(dev):
    return sum(dev["sd_y"]) / 2


def draw_peak_neg():
    d = Drawing("kawmon_peak_neg")

    # RAILS AND WELLS
    tap(d, 0.3, VSS_RAIL[0], 42.7, VSS_RAIL[1], "p")
    tap(d, 12.65, VDD_RAIL[0], 39.0, VDD_RAIL[1], "n")
    d.rect("nwell", 12.45, 3.2, 21.85, NWELL_TOP)     # loads, ota diode and clamp, stage
    d.rect("nwell", 21.85, 4.32, 26.72, NWELL_TOP)   # p preset ring
    d.rect("nwell", 26.72, 3.2, 39.2, NWELL_TOP)     # reset inverters

    # TAILS
    # Both sit left of the pair, so the right of the pair is free for the ota devices.
    tails = []
    for x in (0.5, 6.65):
        n = nfet(d, x, 2.5, 1.0, nf=4)              # xtail1, xtail2
        for k in (0, 2, 4):
            to_rail(d, n["sd"][k], mid(n), "vss")
        for k in (1, 3):
            via1(d, n["sd"][k], TAIL_Y)
        gx, gy = n["gate_xy"]
        rise(d, gx, gy, NBIAS_Y)
        tails.append(n)

    # INPUT PAIR
    # ABBA: xpair_in outside, xpair_hold inside. The in bar is above with its contact on the
    # left, the hold bar below with its contact on the right, so hold leaves along the vss rail.
    px = 13.3
    # Each strip lands only where it is reached: ota and mirror at the top, tail at the bottom,
    # so the loop nodes' li and met1 do not run beside one another.
    pair = mos_split(d, px, Y_N, "n", 1.5, 0.15, "abba", lvt=True,
                     sides={"a": ("high", "left"), "b": ("low", "right")},
                     land={0: (Y_N + 0.9, Y_N + 1.44), 1: (Y_N + 0.1, Y_N + 0.65),
                           2: (Y_N + 0.9, Y_N + 1.44), 3: (Y_N + 0.1, Y_N + 0.65),
                           4: (Y_N + 0.9, Y_N + 1.44)})
    dummy_poly(d, px - 0.225, Y_N - ENDCAP, Y_N + 1.5 + ENDCAP, 0.15)
    dummy_poly(d, px + pair["width"] + 0.075, Y_N - ENDCAP, Y_N + 1.5 + ENDCAP, 0.15)
    ps = pair["sd"]                                  # mirror, tail, ota, tail, mirror
    for k in (1, 3):
        via1(d, ps[k], TAIL_Y)
    d.hwire("met2", tails[0]["sd"][1], ps[3], TAIL_Y, 0.2)
    for k in (0, 4):
        d.vwire("met1", ps[k], MIRROR_Y - 0.1, Y_N + 1.17, 0.23)
    d.hwire("met1", ps[0], ps[4], MIRROR_Y, 0.2)
    ix, iy = pair["gates"]["a"]
    via1(d, ix, iy)
    d.hwire("met2", 12.2, ix, iy, 0.2)
    d.label("in", "met2", 12.4, iy, 0.2)
    hx, hy = pair["gates"]["b"]
    stack(d, hx, hy, "met1", "met3")
    d.vwire("met3", hx, HOLD_Y, hy, 0.4)

    # MIRROR LOADS
    # ABBA on one gate bar with a contact at each end, so each end strip meets the gate
    # on its own side and no mirror line crosses the ota column.
    lx = OTA_X - 1.425
    load = pfet(d, lx, 0.5, 0.35, nf=4, lvt=True, gate_at="left")
    ls = load["sd"]                                  # mirror, vdd, ota, vdd, mirror
    lgx, lgy = load["gate_xy"]
    rgx = lx + load["width"] + 0.3
    d.rect("poly", lx + load["width"] - 0.5, lgy - 0.175, rgx + 0.175, lgy + 0.175)
    gate_contact(d, rgx, lgy)
    for x in (lx - 0.425, lx + load["width"] + 0.075):
        dummy_poly(d, x, Y_P - 0.5 - ENDCAP, lgy - 0.175 - 0.21, 0.35)
    to_rail(d, ls[1], mid(load), "vdd")
    to_rail(d, ls[3], mid(load), "vdd")
    for sx, gx in ((ls[0], lgx), (ls[4], rgx)):
        d.vwire("met1", sx, mid(load), lgy, 0.23)
        d.hwire("met1", min(sx, gx), max(sx, gx), lgy, 0.23)
    # left pair strip up to the left load strip
    via1(d, ps[0], 2.55)
    d.vwire("met2", ps[0], 2.55, 3.85, 0.2)
    d.hwire("met2", ls[0] - 0.1, ps[0] + 0.1, 3.85, 0.2)
    d.vwire("met2", ls[0], 3.85, mid(load), 0.2)
    via1(d, ls[0], mid(load))

    # OTA COLUMN
    rise(d, OTA_X, 2.4, mid(load))
    via1(d, OTA_X, OTA_Y)

    # SINK
    sink = nfet(d, 16.2, 1.0, 1.0)                   # xsink, ota strip on the left
    to_rail(d, sink["sd"][1], mid(sink), "vss")
    d.vwire("met1", sink["sd"][0], mid(sink), OTA_Y, 0.23)
    gx, gy = sink["gate_xy"]
    rise(d, gx, gy, NBIAS_Y)
    d.hwire("met2", tails[0]["gate_xy"][0], gx, NBIAS_Y, 0.2)
    d.label("nbias", "met2", 10.0, NBIAS_Y, 0.2)

    # OTA DIODE AND OTA CLAMP
    # One diffusion: vdd, xota_diode, ota, xclamp_ota, vdd. The diode's gate bar is below and
    # meets the ota strap, and the clamp's bar is above, towards reset_b over the rail.
    od = mos_split(d, 17.0, Y_P - 1.0, "p", 1.0, 0.15, "ab",
                   sides={"a": ("low", "left"), "b": ("high", "right")})
    to_rail(d, od["sd"][0], od["mid"], "vdd")
    to_rail(d, od["sd"][2], od["mid"], "vdd")
    d.vwire("met1", od["sd"][1], OTA_Y, od["mid"], 0.23)
    ax, ay = od["gates"]["a"]
    d.vwire("met1", ax, OTA_Y, ay, 0.23)
    bx, by = od["gates"]["b"]
    stack(d, bx, by, "met1", "met3")
    d.vwire("met3", bx, by, RESET_B_Y + 0.15, 0.4)

    # STAGE
    stage = pfet(d, 18.85, 1.25, 0.15, nf=2, gate="bottom", gate_at="left")   # xstage
    to_rail(d, stage["sd"][0], mid(stage), "vdd")
    to_rail(d, stage["sd"][2], mid(stage), "vdd")
    sgx, sgy = stage["gate_xy"]
    d.hwire("met1", OTA_X, sgx, OTA_Y, 0.2)
    d.vwire("met1", DRIVE_X, DRIVE_Y, mid(stage), 0.23)
    via1(d, DRIVE_X, DRIVE_Y)

    # DIODE STACK
    # drive, diode_mid and vss strips, with the drive strip under the stage drain
    dio = nfet(d, DRIVE_X - SD / 2, 0.75, 0.15, nf=2, lvt=True, gate="top", gate_at="left")
    to_rail(d, dio["sd"][2], mid(dio), "vss")
    gx, gy = dio["gate_xy"]
    d.vwire("met1", DRIVE_X, mid(dio), gy, 0.23)
    d.hwire("met1", gx, DRIVE_X, gy, 0.23)
    via1(d, DRIVE_X, gy)

    # DRIVE CLAMP
    cl = nfet(d, 20.85, 1.0, 0.15)                   # xclamp_drive, drive strip on the left
    d.rect("nsdm", 20.4, Y_N - 0.125, 21.0, Y_N + 0.875)     # one implant across the gap
    to_rail(d, cl["sd"][1], mid(cl), "vss")
    d.vwire("met1", cl["sd"][0], mid(cl), DRIVE_Y, 0.23)
    via1(d, cl["sd"][0], DRIVE_Y)
    gx, gy = cl["gate_xy"]
    rise(d, gx, gy, RESET_ON_Y)
    via2(d, gx, RESET_ON_Y)

    # HOLD ISLAND, NFETS
    # A p-tap ring on vss closes round the pass pair and the n preset, so that nothing but
    # their own junctions touches hold. Every net leaves the ring on met2 or above.
    rx0, rx1, ry1 = 22.2, 26.1, 3.7
    tap(d, rx0, VSS_RAIL[1], rx0 + 0.27, ry1, "p")
    tap(d, rx1, VSS_RAIL[1], rx1 + 0.27, ry1, "p")
    ring_top = tap(d, rx0, ry1, rx1 + 0.27, ry1 + 0.27, "p")
    for x in (rx0 + 0.135, rx1 + 0.135):
        d.vwire("met1", x, RAIL_Y["vss"], ring_top[3], 0.29)
    # middle lands at the bottom of its strip and hold at the top, which keeps them apart
    pas = mos_split(d, 23.1, Y_N, "n", 1.5, 0.15, "aa", lvt=True, sides={"a": ("high", "left")},
                    land={1: (Y_N + 0.06, Y_N + 0.6), 2: (Y_N + 0.9, Y_N + 1.44)})  # xpass_outer, xpass_inner
    pas["sd_y"] = (pas["mid"] - 0.2, pas["mid"] + 0.2)
    to_rail(d, pas["sd"][0], mid(pas), "vss")
    gx, gy = pas["gates"]["a"]
    via1(d, gx, gy)
    d.hwire("met2", DRIVE_X, gx, DRIVE_Y, 0.2)
    middle_x, hold_x = pas["sd"][1], pas["sd"][2]
    pre = nfet(d, 24.65, 0.42, 0.15, lvt=True)      # xpreset: hold, vrest
    d.rect("nsdm", 24.2, Y_N - 0.125, 24.8, Y_N + 0.545)
    hold_y = 2.4
    d.hwire("met1", hold_x, pre["sd"][0], hold_y, 0.23)
    d.vwire("met1", pre["sd"][0], mid(pre), hold_y, 0.23)
    gx, gy = pre["gate_xy"]
    rise(d, gx, gy, RESET_ON_Y)
    via2(d, gx, RESET_ON_Y)
    vrest_x = pre["sd"][1]
    # hold leaves from the jumper, away from the middle riser and the drive bar
    hold_exit = vrest_x - 0.64
    stack(d, hold_exit, hold_y, "met1", "met4")
    d.vwire("met3", hold_exit, HOLD_Y, hold_y, 0.4)
    d.hwire("met3", hx - 0.2, hold_exit + 0.2, HOLD_Y, 0.4)

    # HOLD ISLAND, PFET
    # The p preset sits in an n-tap ring on vdd, closed at the top by the vdd rail.
    nr0 = 4.5
    tap(d, rx0, nr0, rx1 + 0.27, nr0 + 0.27, "n")
    # side strips carry contacts clear of the rail's own row of contacts
    for x in (rx0, rx1):
        tap(d, x, nr0 + 0.57, x + 0.27, VDD_RAIL[0] - 0.3, "n")
        d.rect("tap", x, nr0, x + 0.27, VDD_RAIL[0])
        d.rect("nsdm", x - 0.125, nr0, x + 0.395, VDD_RAIL[0])
    for x in (rx0 + 0.135, rx1 + 0.135):
        d.vwire("met1", x, nr0 + 0.135, RAIL_Y["vdd"], 0.29)
    prp = pfet(d, hold_exit - SD / 2, 0.42, 0.35, lvt=True, gate_at="left", top=5.52)  # xpresetp
    rise(d, hold_exit, hold_y, mid(prp))
    gx, gy = prp["gate_xy"]
    stack(d, gx, gy, "met1", "met3")
    d.vwire("met3", gx, gy, RESET_B_Y + 0.15, 0.4)

    # SHUNT
    # Own n-well on vrest below the vss rail. Its drain meets the middle strip of the pass pair.
    sx = middle_x + 0.145 - 20.58
    sh = mos(d, sx, -2.2, "p", 1.0, 20.0, lvt=True, gate="top", gate_at="right")   # xshunt
    tap(d, sx - 0.3, -3.0, vrest_x + 0.405, -2.73, "n")
    d.rect("nwell", sx - 0.6, -3.18, vrest_x + 0.6, -1.02)
    d.vwire("met1", sh["sd"][0], -2.865, mid(sh), 0.23)
    gx, gy = sh["gate_xy"]
    d.vwire("met1", gx, gy, RAIL_Y["vss"], 0.29)
    rise(d, middle_x, mid(sh), Y_N + 0.33)

    # VREST
    # One met2 line joins both preset sources and the shunt's source and well tap.
    via1(d, vrest_x, -2.865)
    via1(d, vrest_x, mid(pre))
    rise(d, vrest_x, -2.865, mid(prp))
    d.label("vrest", "met2", vrest_x, -1.6, 0.2)

    # RESET INVERTERS
    # n and p devices share a column, so drains and gates join on one met2 line each
    inv = []
    for x, l, wn, wp in ((27.0, 0.15, 0.42, 1.0), (28.8, 0.15, 0.42, 1.0), (30.6, 6.0, 0.42, 0.42)):
        n = nfet(d, x, wn, l)
        p = pfet(d, x, wp, l)
        to_rail(d, n["sd"][0], mid(n), "vss")
        to_rail(d, p["sd"][0], mid(p), "vdd")
        rise(d, n["sd"][1], mid(n), mid(p))
        gx, gy = n["gate_xy"]
        rise(d, gx, gy, p["gate_xy"][1])
        inv.append({"out": n["sd"][1], "in": gx, "n": mid(n), "p": mid(p)})
    d.label("reset", "met2", inv[0]["in"], 2.0, 0.2)
    # reset_b: first output to the second input, and up to its line over the vdd rail
    via1(d, inv[0]["out"], 3.0)
    via1(d, inv[1]["in"], 3.0)
    d.hwire("met1", inv[0]["out"], inv[1]["in"], 3.0, 0.2)
    d.vwire("met2", inv[0]["out"], inv[0]["p"], RESET_B_Y, 0.2)
    via2(d, inv[0]["out"], RESET_B_Y)
    d.hwire("met3", od["gates"]["b"][0] - 0.2, inv[0]["out"], RESET_B_Y, 0.3)
    # reset_on: second output to the third input, and down to its line under the vss rail
    via1(d, inv[1]["out"], 2.6)
    via1(d, inv[2]["in"], 2.6)
    d.hwire("met1", inv[1]["out"], inv[2]["in"], 2.6, 0.2)
    d.vwire("met2", inv[1]["out"], RESET_ON_Y, inv[1]["n"], 0.2)
    via2(d, inv[1]["out"], RESET_ON_Y)
    d.hwire("met3", cl["gate_xy"][0], inv[1]["out"], RESET_ON_Y, 0.3)

    # KICK CAPACITOR
    mim(d, 33.0, 2.0, 2.0, 1.6)                               # xkick
    via2(d, inv[2]["out"], 3.3)
    d.hwire("met3", 35.0, inv[2]["out"], 3.3, 0.4)
    d.vwire("met4", 34.0, 3.2, 7.8, 0.6)

    # RESISTORS
    # Both drive ends meet over the drive riser, and the Miller end sits near the ota column.
    pitch = 0.35 + 1.2
    rmiller = res_high_po(d, RISER_X - 0.95 - 7 * pitch, RES_Y, 0.35, 200.0, n_seg=8)  # xrmiller
    rdrive = res_high_po(d, RISER_X + 0.6, RES_Y, 0.35, 72.0, n_seg=6)                 # xrdrive
    # one implant and marker across the gap between the two resistors
    for layer in ("rpm", "psdm"):
        d.rect(layer, RISER_X - 0.3, RES_Y - 0.2, RISER_X + 0.3, RES_Y + 16.36)
    head_y = RES_Y + 0.43
    d.hwire("met1", rmiller["b"][0], rdrive["a"][0], head_y, 0.5)
    via1(d, RISER_X, head_y)
    d.vwire("met2", RISER_X, DRIVE_Y, head_y, 0.2)
    d.vwire("met2", DRIVE_X, dio["gate_xy"][1], DRIVE_Y, 0.2)

    # MILLER CAPACITOR
    # Left of the loads, above the tails, with its top plate taken out on met4 to the ota column
    mim(d, 8.7, 3.95, 3.16, 3.16)                             # xcmiller
    stack(d, OTA_X, mid(load), "met1", "met4")
    d.rect("met3", OTA_X - 0.2, mid(load) - 0.35, OTA_X + 0.2, mid(load) + 0.35)
    d.hwire("met4", 11.0, OTA_X, mid(load), 0.4)
    mx = rmiller["a"][0]
    stack(d, mx, head_y, "met1", "met3")
    d.vwire("met3", mx, 7.1, head_y, 0.4)

    # HOLD CAPACITOR
    # Over the inverters, clear of every loop node. Its vss plate also takes the drive
    # resistor's far end, and drops to the vss rail at the right.
    hm = HOLD_MIM_X
    mim(d, hm, 7.4, 11.2, 11.2)                               # xhold
    vx, vy = rdrive["b"]
    stack(d, vx, vy, "met1", "met3")
    d.hwire("met3", vx, hm, vy, 0.4)
    d.vwire("met4", hold_exit, hold_y, 6.7, 0.4)
    d.hwire("met4", hold_exit - 0.2, hm + 0.6, 6.7, 0.4)
    d.vwire("met4", hm + 0.4, 6.5, 7.9, 0.4)
    d.hwire("met3", hm + 11.0, hm + 11.8, 7.6, 0.4)
    via2(d, hm + 11.8, 7.6)
    d.vwire("met2", hm + 11.8, RAIL_Y["vss"], 7.6, 0.2)
    via1(d, hm + 11.8, RAIL_Y["vss"])
    d.label("hold", "met2", hold_exit, 3.2, 0.2)

    # PORTS ON RAILS
    d.label("vss", "met1", 10.0, RAIL_Y["vss"], 0.2)
    d.label("vdd", "met1", 20.0, RAIL_Y["vdd"], 0.2)
    return d


# MAIN

CELLS = (draw_divider, draw_peak_pos, draw_peak_neg)


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: kawmon_front.py GDS_FOLDER")
    for draw in CELLS:
        drawing = draw()
        write(drawing, argv[0])
        print(f"wrote {Path(argv[0]) / (drawing.cell.name + '.gds')}")


if __name__ == "__main__":
    main(sys.argv[1:])
