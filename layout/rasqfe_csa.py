#!/usr/bin/env python3
"""rasqfe_csa, the drawn core: the charge amplifier, its feedback and the pole-zero pair.

    $PYTHON_EXE layout/rasqfe_csa.py build/gds/rasqfe_csa.gds

Drawn on the kit's layers as Magic's extraction reads them (its tech file's GDS input section).
Floor plan, left to right:
  - the amplifier column: one device above the other, each in its own tap ring (n-tap in the
    device's n-well for a pfet, p-tap to vss for an nfet), every terminal brought out on a
    horizontal met2 strap to the right;
  - the channel: one vertical met3 trunk a net; a strap ends on its net's trunk with a via2;
  - the matched pair: 13 pfet_01v8_lvt units (Mf at the centre, 6 Mpz on each side) in one
    column and 13 MIM units (Cf at the centre, 6 Cpz on each side) in the column beside it, one
    unit of each in a row, and a dummy row (pfet and MIM, every terminal on csa_out) at each end.
    Every row is wired alike: the MOS unit's source strap runs under the csa_out, vgf, pz, vss and
    vgr buses (in that order, so that pz's bus has vgf's beside it, not csa_out's) to the MIM's
    bottom plate; the MIM top plates share one narrow met4 column (csa_out). Only the vias
    differ: the Mf row's strap has none on the pz bus and runs on to the input device's gate (the
    net `in`, kept apart from csa_out's wiring).
  - the recovery pair, one unit in the gap below each row's pfet unit: the sink (three 20 um
    gates in series along the row, from under the channel to the buses, under met1 at vss; its
    gate's pad at the left end on the vbr line) and, beside the sink's top stripe, its own
    steering pair standing upright: xra, whose drain rises on met1 to the row's source strap (pz,
    or in on the Mf row), and xrb in an n-well strip at vdd shared down the column. Each unit's
    top node is one short li strip; the gates share one pad on the vgr bus. The dummy rows'
    units sit on vss.
Units are um; every coordinate is snapped to the 5 nm grid.
"""
import sys

import klayout.db as db

# ----------------------------------------------------------------------------- layers (GDS)
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "met1_label": (68, 5), "met3_label": (70, 5), "met4_label": (71, 5), "met2_label": (69, 5),
}

ly = db.Layout()
ly.dbu = 0.001
TOP = ly.create_cell("rasqfe_csa")
LI = {k: ly.layer(*v) for k, v in L.items()}


def g(v):
    """um to dbu on the 5 nm grid"""
    return int(round(v * 200)) * 5


def box(layer, x0, y0, x1, y1, cell=None):
    (cell or TOP).shapes(LI[layer]).insert(
        db.Box(g(min(x0, x1)), g(min(y0, y1)), g(max(x0, x1)), g(max(y0, y1))))


def label(text, layer, x, y):
    TOP.shapes(LI[layer]).insert(db.Text(text, db.Trans(g(x), g(y))))


def cuts(layer, x0, y0, x1, y1, size, space, enc_x=0.0, enc_y=0.0):
    """an array of square cuts, centred in the rectangle less the enclosures"""
    ax0, ax1, ay0, ay1 = x0 + enc_x, x1 - enc_x, y0 + enc_y, y1 - enc_y
    nx = max(1, int((ax1 - ax0 + space) // (size + space)))
    ny = max(1, int((ay1 - ay0 + space) // (size + space)))
    if ax1 - ax0 < size - 1e-9 or ay1 - ay0 < size - 1e-9:
        raise ValueError(f"{layer}: no room for a cut in {x0, y0, x1, y1}")
    sx = (ax1 - ax0 - nx * size - (nx - 1) * space) / 2
    sy = (ay1 - ay0 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            cx = ax0 + sx + i * (size + space)
            cy = ay0 + sy + j * (size + space)
            (TOP).shapes(LI[layer]).insert(db.Box(g(cx), g(cy), g(cx) + g(size), g(cy) + g(size)))


def via1(x0, y0, x1, y1, ex=0.085, ey=0.085):
    """via1 cuts (0.15, space 0.17) in a rectangle covered by met1 and met2; met1 encloses a cut
    by 0.055, and by 0.085 on one pair of sides"""
    cuts("via1", x0, y0, x1, y1, 0.15, 0.17, ex, ey)


def via2(x0, y0, x1, y1, ex=0.085, ey=0.06):
    """via2 cuts (0.2, space 0.2) in a rectangle covered by met2 and met3 (met2 encloses a cut by
    0.04, and by 0.085 on one pair of sides)"""
    cuts("via2", x0, y0, x1, y1, 0.2, 0.2, ex, ey)


def via3(x0, y0, x1, y1):
    cuts("via3", x0, y0, x1, y1, 0.2, 0.2, 0.09, 0.09)


# ----------------------------------------------------------------------------- a MOS device
SD = 0.29          # source/drain stripe: licon 0.17 with 0.06 to the gate on each side
GBAR = 0.40        # gate bar (poly) height above the diffusion's top, 0.155 from it


def mos(x0, y0, kind, w, l, nf_row, rows, lvt=False, tie=False):
    """A MOS device of rows x nf_row fingers (w each, length l) in a tap ring, lower left (x0, y0)
    at the ring's outer corner. Each row: a gate bar (poly, li, met1) over its fingers' top ends;
    sources on the even stripes, drains on the odd ones. Returns the pins: for each row 's', 'd'
    (met2 straps over the diffusion, (y0, y1) each) and 'g' (met2 over the gate bar), 'b' (met2
    over the ring's bottom side), the ring's right edge 'xr' and the block's top 'top'.
    tie: the sources are strapped to the ring (the well at the source)."""
    ring_w = 0.34
    gap_x, gap_b, gap_t = 0.40, 0.50, 0.90
    row_pitch = w + 0.155 + GBAR + 0.13 + 0.55
    pitch = l + SD
    dx = nf_row * l + (nf_row + 1) * SD
    xi = x0 + ring_w + gap_x                      # diffusion's left edge
    yb = y0 + ring_w + gap_b                      # first row's diffusion bottom
    ytop_diff = yb + (rows - 1) * row_pitch + w
    xr_in = xi + dx + gap_x                       # ring's inner right edge
    yt_in = ytop_diff + gap_t
    xr = xr_in + ring_w
    yt = yt_in + ring_w
    sd_imp, tap_imp = ("psdm", "nsdm") if kind == "p" else ("nsdm", "psdm")
    pins = {"rows": [], "xr": xr, "top": yt, "x0": x0, "y0": y0}
    for r in range(rows):
        yd = yb + r * row_pitch
        box("diff", xi, yd, xi + dx, yd + w)
        box(sd_imp, xi - 0.125, yd - 0.125, xi + dx + 0.125, yd + w + 0.125)
        if lvt:
            box("lvtn", xi - 0.18, yd - 0.18, xi + dx + 0.18, yd + w + GBAR + 0.155 + 0.1)
        # fingers and the gate bar
        for j in range(nf_row):
            px = xi + SD + j * pitch
            box("poly", px, yd - 0.13, px + l, yd + w + 0.155)
        gy0, gy1 = yd + w + 0.155, yd + w + 0.155 + GBAR
        gx0, gx1 = xi + SD, xi + dx - SD
        box("poly", gx0, gy0, gx1, gy1)
        box("npc", gx0 - 0.1, gy0 - 0.0, gx1 + 0.1, gy1 + 0.1)
        cy0 = gy0 + (GBAR - 0.17) / 2
        cuts("licon", gx0, cy0, gx1, cy0 + 0.17, 0.17, 0.33, 0.1, 0)
        box("li", gx0, cy0, gx1, cy0 + 0.17)
        cuts("mcon", gx0, cy0, gx1, cy0 + 0.17, 0.17, 0.33, 0.1, 0)
        m1y0, m1y1 = cy0 - 0.075, cy0 + 0.17 + 0.075
        box("met1", gx0, m1y0, gx1, m1y1)
        # source/drain stripes
        ys0, ys1 = yd + 0.25 * w - 0.3, yd + 0.25 * w + 0.3
        yd0, yd1 = yd + 0.75 * w - 0.3, yd + 0.75 * w + 0.3
        if w < 2.0:
            raise ValueError("fingers under 2 um leave no room for two straps")
        for k in range(nf_row + 1):
            sx = xi + k * pitch
            cx = sx + (SD - 0.17) / 2
            cuts("licon", cx, yd + 0.06, cx + 0.17, yd + w - 0.06, 0.17, 0.17, 0, 0)
            box("li", cx, yd - 0.03, cx + 0.17, yd + w + 0.03)
            cuts("mcon", cx, yd + 0.08, cx + 0.17, yd + w - 0.08, 0.17, 0.19, 0, 0)
            box("met1", cx - 0.045, yd + 0.02, cx + 0.215, yd + w - 0.02)
            if k % 2 == 0:
                via1(cx - 0.045, ys0, cx + 0.215, ys1, 0.055)
            else:
                via1(cx - 0.045, yd0, cx + 0.215, yd1, 0.055)
        pins["rows"].append({"s": (ys0, ys1), "d": (yd0, yd1), "g": (m1y0, m1y1),
                             "gx": (gx0, gx1), "xl": xi})
    # the tap ring (tap, licon, li, mcon, met1), its implant and, for a pfet, the n-well
    xo0, yo0, xo1, yo1 = x0, y0, xr, yt
    tap_ring(xo0, yo0, xo1, yo1, tap_imp, ring_w)
    if kind == "p":
        box("nwell", xo0 - 0.18, yo0 - 0.18, xo1 + 0.18, yo1 + 0.18)
    pins["b"] = (yo0 + 0.04, yo0 + ring_w - 0.04)
    if tie:
        for row in pins["rows"]:
            via1(xo1 - ring_w + 0.04, row["s"][0], xo1 - 0.04, row["s"][1], 0.055)
    return pins


def strap(y, x0, x1, via_at=()):
    """a met2 strap (y0, y1) from x0 to x1, with via2 onto the met3 trunks at via_at"""
    y0, y1 = y
    box("met2", x0, y0, x1, y1)
    for xt in via_at:
        via2(xt - TRUNK_W / 2, y0, xt + TRUNK_W / 2, y1)


def gate_strap(row, x1, via_at=()):
    """the gate bar's met1 up to met2 over its length, then a met2 strap to x1"""
    y0, y1 = row["g"]
    gx0, gx1 = row["gx"]
    via1(gx0, y0, gx1, y1)
    strap((y0, y1), gx0, x1, via_at)


TRUNK_W = 0.6
TOP_STRIP = 1.0           # width of the met4 column over the matched MIM units' top plates
XCC_SIDE = 14.6           # the compensation MIM xcc (cells/rasqfe_csa.spice: w = l = 14.6)


# ----------------------------------------------------------------------------- poly resistors
def res_high_po(x, y, length, w=0.35):
    """res_high_po of body length `length` (POLYRES), lower contact's bottom at y, centred at x.
    Returns the met1 contact columns (bottom, top) as (x0, y0, x1, y1)."""
    cl = 2.0                                     # contact slot length, as the kit draws it
    py0, py1 = y - 0.08, y + cl + length + cl + 0.08
    box("poly", x - w / 2, py0, x + w / 2, py1)
    box("rpm", x - 0.635, py0 - 0.2, x + 0.635, py1 + 0.2)
    box("npc", x - w / 2 - 0.095, py0 - 0.095, x + w / 2 + 0.095, py1 + 0.095)
    box("polyres", x - w / 2, y + cl, x + w / 2, y + cl + length)
    ends = []
    for c0 in (y, y + cl + length):
        box("licon", x - 0.095, c0, x + 0.095, c0 + cl)
        box("li", x - w / 2, c0 - 0.08, x + w / 2, c0 + cl + 0.08)
        cuts("mcon", x - 0.085, c0, x + 0.085, c0 + cl, 0.17, 0.19, 0, 0.1)
        box("met1", x - 0.16, c0 + 0.0, x + 0.16, c0 + cl)
        ends.append((x - 0.16, c0, x + 0.16, c0 + cl))
    return ends


def tap_side(a0, b0, a1, b1, imp, horiz, ring_w=0.34):
    """one straight tap (tap, licon, li, mcon, met1) and its implant imp"""
    box("tap", a0, b0, a1, b1)
    box("li", a0 + 0.085, b0 + 0.085, a1 - 0.085, b1 - 0.085)
    box("met1", a0 + 0.04, b0 + 0.04, a1 - 0.04, b1 - 0.04)
    box(imp, a0 - 0.125, b0 - 0.125, a1 + 0.125, b1 + 0.125)
    if horiz:
        cuts("licon", a0 + ring_w, b0 + 0.085, a1 - ring_w, b1 - 0.085, 0.17, 0.17, 0.12, 0)
        cuts("mcon", a0 + ring_w, b0 + 0.085, a1 - ring_w, b1 - 0.085, 0.17, 0.19, 0.12, 0)
    else:
        cuts("licon", a0 + 0.085, b0 + ring_w, a1 - 0.085, b1 - ring_w, 0.17, 0.17, 0, 0.12)
        cuts("mcon", a0 + 0.085, b0 + ring_w, a1 - 0.085, b1 - ring_w, 0.17, 0.19, 0, 0.12)


def tap_ring(x0, y0, x1, y1, imp, ring_w=0.34):
    """A tap ring's four sides and their implant imp."""
    for (a0, b0, a1, b1, horiz) in ((x0, y0, x1, y0 + ring_w, 1), (x0, y1 - ring_w, x1, y1, 1),
                                    (x0, y0, x0 + ring_w, y1, 0), (x1 - ring_w, y0, x1, y1, 0)):
        tap_side(a0, b0, a1, b1, imp, horiz, ring_w)


# ----------------------------------------------------------------------------- gates in a row
def fingers(x0, y0, w, l, nf, contacts):
    """nf gates of length l in a row across one diffusion w high, lower left (x0, y0), with SD
    stripes at the ends and between them; short poly bridges above the diffusion join each gate to
    the next (a bar along the row would face the pfet unit's well above it). contacts {stripe:
    (ya, yb)}: an li column over ya..yb with licons where it crosses the diffusion. Returns the
    stripes' centres and the bridges' (y0, y1)."""
    dx = nf * l + (nf + 1) * SD
    box("diff", x0, y0, x0 + dx, y0 + w)
    by = (y0 + w + 0.13, y0 + w + 0.455)
    for j in range(nf):
        px = x0 + SD + j * (l + SD)
        box("poly", px, y0 - 0.13, px + l, y0 + w + 0.13)
        if j:
            box("poly", px - SD - 0.3, by[0], px + 0.3, by[1])
    xs = [x0 + SD / 2 + k * (l + SD) for k in range(nf + 1)]
    for k, (ya, yb) in contacts.items():
        cx = xs[k] - 0.085
        cuts("licon", cx, max(ya + 0.08, y0 + 0.06), cx + 0.17, min(yb - 0.08, y0 + w - 0.06),
             0.17, 0.17)
        box("li", cx, ya, cx + 0.17, yb)
    return xs, by


def vfet(x0, y0, w, l, imp):
    """one upright gate of length l across a diffusion w wide, lower left (x0, y0), with a licon
    in the SD stripe at each end; its implant imp"""
    box("diff", x0, y0, x0 + w, y0 + l + 2 * SD)
    box("poly", x0 - 0.13, y0 + SD, x0 + w + 0.13, y0 + SD + l)
    for yc in (y0 + SD / 2, y0 + SD + l + SD / 2):
        box("licon", x0 + w / 2 - 0.085, yc - 0.085, x0 + w / 2 + 0.085, yc + 0.085)
    box(imp, x0 - 0.125, y0 - 0.125, x0 + w + 0.125, y0 + l + 2 * SD + 0.125)


def up(xc, yc, top, base=0):
    """at (xc, yc), from li (base 0), met1 (1) or met2 (2) up to met1, met2 or met3 (top): mcon
    and met1, via1 and met2, via2"""
    if base <= 0:
        box("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        box("met1", xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16)
    if base <= 1 and top >= 2:
        box("via1", xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)
        box("met2", xc - 0.185, yc - 0.16, xc + 0.185, yc + 0.16)
    if top >= 3:
        box("via2", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)


def to4(xc, yc):
    """from met3 at (xc, yc): via3 to met4"""
    box("met3", xc - 0.3, yc - 0.3, xc + 0.3, yc + 0.3)
    box("via3", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)


def gate_pad(xc, yc, top):
    """a poly pad with its licon at (xc, yc), li, and up() to the layer top"""
    box("poly", xc - 0.165, yc - 0.135, xc + 0.165, yc + 0.135)
    box("npc", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
    box("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    box("li", xc - 0.175, yc - 0.085, xc + 0.175, yc + 0.085)
    up(xc, yc, top)


# ----------------------------------------------------------------------------- MIM capacitors
def mim(x0, y0, side, strip=None):
    """cap_mim_m3_1 of side x side (CAPM) with its lower left at (x0, y0): met3 bottom plate 0.2
    around it, via3 array on the top plate (over all of it, or only in a central column `strip`
    wide). Returns the met3 plate (x0, y0, x1, y1)."""
    box("capm", x0, y0, x0 + side, y0 + side)
    box("met3", x0 - 0.2, y0 - 0.2, x0 + side + 0.2, y0 + side + 0.2)
    if strip is None:
        via3(x0 + 0.3, y0 + 0.3, x0 + side - 0.3, y0 + side - 0.3)
    else:
        xc = x0 + side / 2
        via3(xc - strip / 2, y0 + 0.3, xc + strip / 2, y0 + side - 0.3)
    return (x0 - 0.2, y0 - 0.2, x0 + side + 0.2, y0 + side + 0.2)


# ----------------------------------------------------------------------------- the floor plan
GAP = 2.0                 # between blocks of the amplifier column (n-wells 1.64 apart)
TRUNKS = ["vss", "sms", "nbf", "f", "vcnf", "hz", "vcp", "pl", "vbpf", "vdd", "ssf", "csa_out"]
TRUNK_PITCH = 1.4


def build():
    straps = []           # (net, (y0, y1), x0) for the channel: each ends on its net's trunk
    right = []            # the blocks' right edges
    y = 0.0
    # --- the fold sink's degeneration R_s (xrs_1..5) and the follower sink's xrsf, one p-tap ring
    ring_w = 0.34
    rx0 = 0.0
    pitch_r = 2.2
    rlen = {"xrs_1": 4, "xrs_2": 4, "xrs_3": 4, "xrs_4": 4, "xrsf": 4, "xrs_5": 16}
    ybot = y + ring_w + 0.6
    xs = {}
    for k, name in enumerate(rlen):
        xs[name] = rx0 + ring_w + 0.9 + k * pitch_r
    ends = {name: res_high_po(xs[name], ybot, rlen[name]) for name in rlen}
    rtop = ybot + 2 + 16 + 2 + 0.6
    rright = xs["xrs_5"] + 0.9 + ring_w
    tap_ring(rx0, y, rright, rtop + ring_w, "psdm")
    right.append(rright + 0.125)
    box("psdm", rx0, y, rright, rtop + ring_w)            # res_high_po is p+ poly
    for name, (b, t) in ends.items():
        via1(b[0], ybot + 0.2, b[2], ybot + 0.8, 0.055)
    straps.append(("vss", (ybot + 0.2, ybot + 0.8), xs["xrs_1"] - 0.2))
    for name in ("xrs_1", "xrs_2", "xrs_3", "xrs_4"):
        t = ends[name][1]
        via1(t[0], t[1] + 1.2, t[2], t[1] + 1.8, 0.055)
    straps.append(("sms", (ends["xrs_1"][1][1] + 1.2, ends["xrs_1"][1][1] + 1.8), xs["xrs_1"] - 0.2))
    t = ends["xrsf"][1]
    via1(t[0], t[1] + 0.2, t[2], t[1] + 0.8, 0.055)
    straps.append(("ssf", (t[1] + 0.2, t[1] + 0.8), t[0]))
    t = ends["xrs_5"][1]
    via1(t[0], t[1] + 0.7, t[2], t[1] + 1.3, 0.055)
    straps.append(("sms", (t[1] + 0.7, t[1] + 1.3), t[0]))
    # the ring to vss: via1 on its bottom side, a met2 strap below it
    via1(rx0 + 0.5, y + 0.04, rright - 0.5, y + ring_w - 0.04, 0.085, 0.055)
    straps.append(("vss", (y - 0.16, y + ring_w - 0.04), rx0 + 0.5))
    y = rtop + ring_w + GAP

    def device(kind, w, l, nf_row, rows, s, d, gnet, bnet, lvt=False, tie=False):
        nonlocal y
        p = mos(0.0, y, kind, w, l, nf_row, rows, lvt=lvt, tie=tie)
        for row in p["rows"]:
            straps.append((s, row["s"], row["xl"] - 0.1))
            straps.append((d, row["d"], row["xl"] - 0.1))
            gy0, gy1 = row["g"]
            via1(row["gx"][0], gy0, row["gx"][1], gy1)
            straps.append((gnet, row["g"], row["gx"][0]))
        if not tie:
            yb0, yb1 = p["b"]
            via1(0.5, yb0, p["xr"] - 0.5, yb1, 0.085, 0.055)
            straps.append((bnet, (yb0 - 0.2, yb1), 0.5))
        y = p["top"] + GAP
        right.append(p["xr"] + 0.18)
        return p

    # name: kind, w, l, fingers a row, rows, source, drain, gate, body
    for _ in range(3):    # xms: three rows of 5 fingers, each in its own ring (p-tap within 15 um)
        device("n", 21.25, 8, 5, 1, "sms", "f", "nbf", "vss")
    device("n", 10, 2, 12, 1, "f", "hz", "vcnf", "vss")                        # xmc
    pin = device("p", 12.4, 0.35, 50, 1, "vdd", "f", "in", "vdd", tie=True)    # xin
    device("p", 4, 1, 18, 2, "pl", "hz", "vcp", "vdd")                         # xpc
    device("p", 2, 4, 8, 6, "vdd", "pl", "vbpf", "vdd", tie=True)              # xpl
    # xcc: the compensation MIM, top plate hz (met4), bottom plate vdd (met3); its side is the
    # schematic's. Its top plate is reached by a narrow met4 column, as for the matched units (a
    # full met4 plate put 25 fF of extracted wiring from hz to vdd on top of the MIM)
    side = XCC_SIDE
    cx, cy = 1.0, y + 0.2
    plate = mim(cx, cy, side, strip=TOP_STRIP)
    xm = cx + side / 2
    box("met4", xm - TOP_STRIP / 2, cy + 0.2, xm + TOP_STRIP / 2, cy + side - 0.2)
    box("met3", plate[2], cy + 1.5, plate[2] + 1.6, cy + 2.3)
    via2(plate[2] + 0.6, cy + 1.5, plate[2] + 1.6, cy + 2.3)
    straps.append(("vdd", (cy + 1.5, cy + 2.3), plate[2] + 0.6))
    yh = cy + side - 4.0                         # the hz tab, clear of the vdd tab
    xi = plate[2] + 1.4                          # the met3 island for the hz via stack
    box("met4", xm - TOP_STRIP / 2, yh, xi + 1.2, yh + 1.0)
    box("met3", xi, yh, xi + 1.2, yh + 1.0)
    via3(xi, yh, xi + 1.2, yh + 1.0)
    right.append(xi + 1.2)
    via2(xi, yh + 0.2, xi + 1.2, yh + 0.8)
    straps.append(("hz", (yh + 0.2, yh + 0.8), xi))
    y = plate[3] + GAP
    device("n", 8, 8, 4, 2, "ssf", "csa_out", "nbf", "vss")                    # xsfs
    device("n", 5, 0.15, 32, 1, "csa_out", "vdd", "hz", "vss", lvt=True)       # xsf
    ytop = y

    # --- the channel
    xch = max(right) + 1.5                       # the first trunk, 1.2 um clear of every block
    tx = {net: xch + k * TRUNK_PITCH for k, net in enumerate(TRUNKS)}
    span = {}

    def reach(net, y):
        lo, hi = span.get(net, (1e9, -1e9))
        span[net] = (min(lo, y - 0.3), max(hi, y + 0.3))

    for net, (y0, y1), x0 in straps:
        if net == "in":
            continue
        xt = tx[net]
        strap((y0, y1), x0, xt + TRUNK_W / 2 + 0.1, [xt])
        reach(net, y0)
        reach(net, y1)
    yin = None
    for net, (y0, y1), x0 in straps:
        if net == "in":
            yin = (y0, y1, x0)
    csa_top = ytop + 1.0

    # --- the matched pair
    row_pitch = 11.0
    nrow = 15
    centre = 7
    # align the Mf row's source strap with the input device's gate strap
    probe = 0.34 + 0.5 + 0.25 * 5 + 1.5          # source strap's centre above the row's origin
    y_in = (yin[0] + yin[1]) / 2
    ym0 = y_in - probe - centre * row_pitch
    unit_w = 0.68 + 0.8 + 8 * 4 + 9 * SD
    x_k = max(right) + 1.4                       # the sink units' vss stripes
    x_e = x_k + 3 * 20 + 4 * SD                  # their top stripes' right edge
    xm0 = x_e - 6.6 - unit_w
    if xm0 < tx["csa_out"] + 2.9:
        raise ValueError("the pfet units overlap the channel")
    x_d = xm0 + unit_w + 1.5
    x_g = x_d + 1.5
    x_pz = x_g + 1.5
    x_vss = x_pz + 1.5
    x_a = x_e + 0.3                              # xra's diffusion
    x_b = x_e + 1.24                             # xrb's diffusion, in the n-well strip
    x_gr = x_e + 2.0                             # the vgr bus and each row's gate pad
    x_tab = x_gr + 0.9
    x_cap = x_tab + 1.5                          # CAPM's left edge
    x_vbr = x_k - 0.5                            # the vbr line and each sink's gate pad
    # each row's straps and the buses that they land on: the same straps in every row; only these
    # vias differ (g, d, s: the pfet unit)
    vias = {
        "dummy": {"g": [x_d], "d": [x_d], "s": [x_d, x_tab]},      # pfet shorted to csa_out
        "mpz": {"g": [x_g], "d": [x_d], "s": [x_pz, x_tab]},
        "mf": {"g": [x_g], "d": [x_d], "s": [x_tab]},              # in: on to the input device
    }
    pads = []
    for r in range(nrow):
        ry = ym0 + r * row_pitch
        role = "dummy" if r in (0, nrow - 1) else ("mf" if r == centre else "mpz")
        dummy = role == "dummy"
        p = mos(xm0, ry + 1.5, "p", 5, 4, 8, 1, lvt=True, tie=True)
        row = p["rows"][0]
        gy0, gy1 = row["g"]
        via1(row["gx"][0], gy0, row["gx"][1], gy1)
        v = vias[role]
        strap(row["g"], row["gx"][0], max(v["g"]) + 0.4, v["g"])
        strap(row["d"], row["xl"] - 0.1, max(v["d"]) + 0.4, v["d"])
        s_x0 = row["xl"] - 0.1 if role != "mf" else yin[2]
        strap(row["s"], s_x0, x_tab + 0.5, v["s"])
        # the MIM unit: CAPM 9.34 square, its bottom plate's tab to the source strap
        capy = ry + 0.63
        plate = mim(x_cap, capy, 9.34, strip=TOP_STRIP)
        box("met3", x_tab - TRUNK_W / 2, row["s"][0] - 0.1, plate[0], row["s"][1] + 0.1)
        # the sink unit, in the gap below the pfet unit: 3 gates of 20 um in series along the row,
        # vss stripe at the left, top stripe (t) at the right, the gate's pad beyond the vss stripe;
        # a p-tap rail below, met1 over it at vss
        wk = 2.025 if role == "mf" else 2.0
        yk = ry - 1.48
        top = yk + wk + 0.03
        xs, bar = fingers(x_k, yk, wk, 20, 3, {k: (yk - 0.03, top) for k in range(4)})
        box("poly", x_vbr - 0.165, bar[0], x_k + SD + 0.3, bar[1])
        box("nsdm", x_k - 0.125, yk - 0.125, x_e + 0.125, yk + wk + 0.125)
        yg = (bar[0] + bar[1]) / 2
        gate_pad(x_vbr, yg, 1)
        tap_side(x_k + 0.45, ry - 2.10, x_vss + 0.3, ry - 1.76, "psdm", 1)
        box("met1", x_k - 0.03, ry - 2.06, (x_e + 0.3 + 0.37) if dummy else xs[3] - 0.5, ry + 0.9)
        up(x_vss, ry - 1.93, 3, base=1)
        for k in ([0, 1, 2, 3] if dummy else [0]):        # stripes on the met1 above
            box("mcon", xs[k] - 0.085, ry - 0.8, xs[k] + 0.085, ry - 0.63)
        if dummy:                                          # sink's gate on the met1 (vss)
            box("met1", x_vbr - 0.16, yg - 0.16, x_k, yg + 0.16)
        else:
            pads.append(yg)
        # the steering pair beside the stack's top: xra (nfet) and xrb (pfet, in the n-well strip)
        # stand upright, sources and drains at their ends; t is one li strip across the three
        ya = ry - 0.2
        vfet(x_a, ya, 0.42, 0.5, "nsdm")
        vfet(x_b, ya, 0.42, 8, "psdm")
        box("nsdm", x_e, ya - 0.125, x_a, ya + 1.205)
        box("poly", x_a + 0.55, ya + SD, x_b - 0.13, ya + SD + 0.5)
        box("li", xs[3] - 0.085, ya + 0.06, x_b + 0.375, ya + 0.23)
        # xra's drain: met1 up to the source strap (pz, or in on the Mf row)
        yd = ya + 0.5 + 1.5 * SD
        box("li", x_a + 0.045, yd - 0.085, x_a + 0.375, yd + 0.085)
        box("mcon", x_a + 0.125, yd - 0.085, x_a + 0.295, yd + 0.085)
        box("met1", x_a + 0.05, yd - 0.145, x_a + 0.37, row["s"][1])
        if not dummy:
            via1(x_a + 0.05, row["s"][0], x_a + 0.37, row["s"][1])
        # xrb's source and the n-tap above it (vdd line: met1 over the strip); the gates' pad
        ysrc = ya + 8.58 - SD / 2
        ytap = ya + 8.58 + 0.27
        box("tap", x_b, ytap, x_b + 0.42, ytap + 0.41)
        box("nsdm", x_b - 0.125, ya + 8.705, x_b + 0.545, ytap + 0.535)
        box("licon", x_b + 0.125, ytap + 0.12, x_b + 0.295, ytap + 0.29)
        box("mcon", x_b + 0.125, ytap + 0.12, x_b + 0.295, ytap + 0.29)
        box("li", x_b + 0.045, ytap + 0.12, x_b + 0.375, ytap + 0.29)
        ygp = ry + 2.0
        box("poly", x_b + 0.4, ygp - 0.135, x_gr, ygp + 0.135)
        gate_pad(x_gr, ygp, 2)
        if dummy:                                          # xrb's source on its gate, all on vss
            box("li", x_b + 0.045, ysrc - 0.085, x_gr + 0.085, ysrc + 0.085)
            box("li", x_gr - 0.085, ygp, x_gr + 0.085, ysrc + 0.085)
            strap((ygp - 0.16, ygp + 0.16), x_vss - 0.4, x_gr + 0.185, [x_vss])
        else:
            box("li", x_b + 0.045, ysrc - 0.085, x_b + 0.375, ytap + 0.29)
            up(x_gr, ygp, 3, base=2)
    ylo = ym0 + 0.63 + 0.3
    ytop_a = ym0 + (nrow - 1) * row_pitch
    # the top plates' met4 column: a narrow strip down the units' centres. Magic's extraction
    # counts met4 over a MIM's bottom plate as wiring capacitance even where CAPM lies between
    # them, so a full-width column added about 13 fF a unit (in to csa_out, pz to csa_out)
    box("met4", x_cap + 4.67 - TOP_STRIP / 2, ylo, x_cap + 4.67 + TOP_STRIP / 2, csa_top + 1.0)

    # vss and vdd from their trunks: met2 straps below the array, where no other met2 runs
    met2 = db.Region(TOP.begin_shapes_rec(LI["met2"]))

    def free_y(x0, x1, y):
        while not met2.interacting(db.Region(db.Box(g(x0), g(y - 0.5), g(x1), g(y + 0.5)))).is_empty():
            y -= 0.1
        return y

    y_vs = free_y(tx["vss"] - 0.4, x_vss + 0.4, ym0 - 3.0)
    strap((y_vs - 0.16, y_vs + 0.16), tx["vss"] - 0.4, x_vss + 0.4, [tx["vss"], x_vss])
    reach("vss", y_vs)
    y_vd = free_y(tx["vdd"] - 0.4, x_b + 0.6, y_vs - 1.0)
    strap((y_vd - 0.16, y_vd + 0.16), tx["vdd"] - 0.4, x_b + 0.6, [tx["vdd"]])
    via1(x_b + 0.05, y_vd - 0.16, x_b + 0.37, y_vd + 0.16, 0.085, 0.055)
    reach("vdd", y_vd)
    box("met1", x_b + 0.05, y_vd - 0.16, x_b + 0.37, ytop_a + 9.26)
    box("nwell", x_e + 1.06, ym0 - 0.5, x_e + 1.96, ytop_a + 9.44)

    # buses (met3): vgf, pz and vgr past every row, dummies too (each active row sees them on both
    # sides; the dummies' pads have no via to vgr); csa_out up to the top; vss from its strap up
    # to the last dummy; vbr a met1 line over the sinks' gate pads at the left end
    r1 = ym0 + 1.5
    r13 = ytop_a + 1.5 + 7.0
    box("met3", x_g - 0.3, r1, x_g + 0.3, r13)
    box("met3", x_pz - 0.3, r1, x_pz + 0.3, r13)
    box("met3", x_d - 0.3, ym0 + 1.5, x_d + 0.3, csa_top + 1.0)
    box("met3", x_vss - 0.3, y_vs - 0.3, x_vss + 0.3, ytop_a + 2.3)
    box("met3", x_gr - 0.3, r1, x_gr + 0.3, r13)
    box("met1", x_vbr - 0.16, pads[0] - 0.16, x_vbr + 0.16, pads[-1] + 0.16)
    label("vgf", "met3_label", x_g, (r1 + r13) / 2)
    label("pz", "met3_label", x_pz, (r1 + r13) / 2)
    label("vgr", "met3_label", x_gr, (r1 + r13) / 2)
    label("vbr", "met1_label", x_vbr, (pads[0] + pads[1]) / 2)
    # csa_out: the channel's trunk, the met3 bus and the MIM column joined by met4 at the top
    span["csa_out"] = (span["csa_out"][0], csa_top + 1.0)
    box("met4", tx["csa_out"] - 0.3, csa_top, x_cap + 4.67 + TOP_STRIP / 2, csa_top + 1.0)
    via3(tx["csa_out"] - 0.3, csa_top, tx["csa_out"] + 0.3, csa_top + 1.0)
    via3(x_d - 0.3, csa_top, x_d + 0.3, csa_top + 1.0)
    label("csa_out", "met4_label", x_cap + 4.67, csa_top + 0.5)
    # in: the input device's gate strap runs straight to Mf's source strap
    label("in", "met2_label", xm0 - 1.0, y_in)
    box("met2", yin[2], yin[0], xm0 + 1.0, yin[1])
    # the trunks
    for net, (lo, hi) in span.items():
        box("met3", tx[net] - TRUNK_W / 2, lo, tx[net] + TRUNK_W / 2, hi)
    for net in ("nbf", "vbpf", "vcp", "vcnf", "vdd", "vss"):
        label(net, "met3_label", tx[net], (span[net][0] + span[net][1]) / 2)


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/rasqfe_csa.gds"
    build()
    ly.write(out)
