"""LNA layout as code: kit SG13_dev PCells placed and wired with klayout.db.
Sizes come from lna/sizes.json (the sizing code); nothing is typed twice.

Floorplan (um): L_g (top left) and L_D (top right) with ports facing down;
L_s (bottom, rotated 180 deg) right under M1 so the degeneration path is a
few um; M1 and M2 side by side in the band between, each in a closed p+
guard ring tied to VSS; passives around them.  RF routing on TopMetal1/2.
VSS: a TopMetal2 bar between L_s and the devices, the VSS pin at L_s's
return; supply decoupling: C_dec above M2 (its top plate the VDD trunk),
the damped C_dmp row right of L_s with R_dmp at its end, grounded both to
the bar and to an east strap below the row.

Run: python -m lna.layout [--out build/lna/layout/lna.gds]"""
from __future__ import annotations

import argparse
import json
from pathlib import Path

from orla.pcells import klayout_db

HERE = Path(__file__).parent


L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "Metal1": (8, 0), "Via1": (19, 0),
     "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
     "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
     "Metal3.text": (30, 25), "TopMetal1.pin": (126, 2), "TopMetal1.text": (126, 25), "TopMetal2.pin": (134, 2),
     "TopMetal2.text": (134, 25)}

GRID = 0.005                          # the kit's manufacturing grid (um)
# finger pitch of the nmos PCell with L = 0.13 um
PITCH, SD_W, SD_X0, POLY_X0, POLY_L = 0.51, 0.16, 0.07, 0.34, 0.13


class Builder:
    def __init__(self, db, name="lna"):
        self.db = db
        self.ly = db.Layout()
        self.ly.technology_name = "sg13g2"
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.cache = {}

    def li(self, name):
        return self.ly.layer(*L[name])

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.li(layer)).insert(self.db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, params, x, y, rot=0, mirror=False):
        from orla.pcells import PCELL_LOCK
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            with PCELL_LOCK:
                self.cache[key] = self.ly.create_cell(name, "SG13_dev", params)
        c = self.cache[key]
        t = self.db.DCplxTrans(1.0, rot, mirror, x, y)
        self.top.insert(self.db.DCellInstArray(c.cell_index(), t))
        return c, t

    def stack(self, x, y, bottom, top, n=1):
        p = {"b_layer": bottom, "t_layer": top, "vn_columns": n, "vn_rows": n,
             "vt1_columns": 1, "vt1_rows": 1, "vt2_columns": 1, "vt2_rows": 1}
        r = self.pcell("via_stack", p, x, y)
        # the stack's intermediate landing pads are below the minimum metal area
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
        for m in order[order.index(bottom):order.index(top) + 1]:
            if m in ("Metal2", "Metal3", "Metal4", "Metal5") or (m == "Metal1" and m == bottom):
                self.box(m, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        return r

    def vias(self, via, x1, y1, x2, y2, size, space, enc):
        """Array of square vias inside the box shrunk by enc."""
        x1, y1, x2, y2 = x1 + enc, y1 + enc, x2 - enc, y2 - enc
        nx = max(1, int((x2 - x1 + space) // (size + space)))
        ny = max(1, int((y2 - y1 + space) // (size + space)))
        ox = x1 + (x2 - x1 - (nx * size + (nx - 1) * space)) / 2
        oy = y1 + (y2 - y1 - (ny * size + (ny - 1) * space)) / 2
        ox, oy = round(ox / GRID) * GRID, round(oy / GRID) * GRID       # on the kit's 5 nm grid
        for i in range(nx):
            for j in range(ny):
                self.box(via, ox + i * (size + space), oy + j * (size + space),
                         ox + i * (size + space) + size, oy + j * (size + space) + size)

    def label(self, text, x, y, layer="TopMetal1"):
        self.top.shapes(self.li(f"{layer}.text")).insert(self.db.DText(text, self.db.DTrans(x, y)))
        self.box(f"{layer}.pin", x - 0.5, y - 0.5, x + 0.5, y + 0.5)


VIA_RULES = {  # via: (size, space in arrays, enclosure by the metals)
    "Via1": (0.19, 0.29, 0.06), "Via2": (0.19, 0.29, 0.06), "Via3": (0.19, 0.29, 0.06),
    "Via4": (0.19, 0.29, 0.06), "TopVia1": (0.42, 0.42, 0.45), "TopVia2": (0.9, 1.06, 0.5)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def ladder(b: Builder, box, bottom: str, top: str, top_box=None):
    """Full-width via arrays on every level from `bottom` to `top` metal over
    `box` (one plate per metal): milliohms where a single via stack is tens of
    ohms.  `top_box` may restrict the last via level and the top plate."""
    i0, i1 = METALS.index(bottom), METALS.index(top)
    for k in range(i0, i1 + 1):
        bx = top_box if (k == i1 and top_box) else box
        b.box(METALS[k], *bx)
    for k in range(i0, i1):
        bx = top_box if (k == i1 - 1 and top_box) else box
        size, space, enc = VIA_RULES[VIAS[k]]
        b.vias(VIAS[k], *bx, size, space, enc)


def guard_ring(b: Builder, x1, y1, x2, y2, w=0.6):
    """Closed p+ substrate ring (Activ + pSD + Cont + Metal1), inner edge at
    the given box; returns the outer box."""
    for (a1, b1, a2, b2) in ((x1 - w, y1 - w, x2 + w, y1), (x1 - w, y2, x2 + w, y2 + w),
                             (x1 - w, y1, x1, y2), (x2, y1, x2 + w, y2)):
        b.box("Activ", a1, b1, a2, b2)
        b.box("Metal1", a1, b1, a2, b2)
        b.vias("Cont", a1, b1, a2, b2, 0.16, 0.2, 0.07 + 0.15)
    b.box("pSD", x1 - w - 0.1, y1 - w - 0.1, x2 + w + 0.1, y1 + 0.1)
    b.box("pSD", x1 - w - 0.1, y2 - 0.1, x2 + w + 0.1, y2 + w + 0.1)
    b.box("pSD", x1 - w - 0.1, y1 - w - 0.1, x1 + 0.1, y2 + w + 0.1)
    b.box("pSD", x2 - 0.1, y1 - w - 0.1, x2 + w + 0.1, y2 + w + 0.1)
    return (x1 - w, y1 - w, x2 + w, y2 + w)


def mos(b: Builder, m: dict, x0, y0, n_tabs=None):
    """nmos PCell with gate bar (top, Metal1), source bar (bottom, Metal1)
    and drain bar (Metal2 over the fingers).  Returns anchor boxes."""
    ng, wf = m["ng"], m["w_um"] / m["ng"]
    b.pcell("nmos", {"w": f"{m['w_um']}u", "l": "0.13u", "ng": str(ng)}, x0, y0)
    xs = [x0 + SD_X0 + k * PITCH for k in range(ng + 1)]          # S/D strip left edges
    xp = [x0 + POLY_X0 + k * PITCH for k in range(ng)]             # poly finger left edges
    top_poly = y0 + wf + 0.18
    # gate: poly bar over the finger ends, contacts, Metal1 bar
    b.box("GatPoly", xp[0] - 0.1, top_poly, xp[-1] + POLY_L + 0.1, top_poly + 0.44)
    for x in xp:
        cx = x + POLY_L / 2
        b.box("Cont", cx - 0.08, top_poly + 0.14, cx + 0.08, top_poly + 0.30)
    g = (xp[0] - 0.02, top_poly + 0.06, xp[-1] + POLY_L + 0.02, top_poly + 0.38)
    b.box("Metal1", *g)
    # source: even strips extended down to a Metal1 bar
    sb = (xs[0], y0 - 0.75, xs[-1] + SD_W, y0 - 0.45)
    for k in range(0, ng + 1, 2):
        b.box("Metal1", xs[k], sb[1], xs[k] + SD_W, y0 + 0.1)
    b.box("Metal1", *sb)
    # drain: odd strips widened locally, Via1 column, Metal2 bar
    for k in range(1, ng + 1, 2):
        cx = xs[k] + SD_W / 2
        b.box("Metal1", cx - 0.145, y0 + 0.2, cx + 0.145, y0 + wf - 0.2)
        b.vias("Via1", cx - 0.145, y0 + 0.2, cx + 0.145, y0 + wf - 0.2, 0.19, 0.22, 0.05)
    d = (xs[1] - 0.07, y0 + 0.15, xs[-2] + SD_W + 0.07, y0 + wf - 0.15)
    b.box("Metal2", *d)
    return {"gate": g, "source": sb, "drain": d, "x1": x0, "x2": xs[-1] + SD_W + SD_X0, "y1": y0 - 0.75,
            "y2": top_poly + 0.44, "xs": xs}


def tabs(b: Builder, bar, direction, y_stack, bottom, top, pitch=4.0):
    """Metal1 tabs from a bar up/down to a row of via stacks; returns the
    x positions of the stacks."""
    x1, y1, x2, y2 = bar
    n = max(1, int((x2 - x1 - 1.0) // pitch) + 1)
    span = (n - 1) * pitch
    xs = [x1 + (x2 - x1 - span) / 2 + i * pitch for i in range(n)]
    for x in xs:
        ya = y2 if direction > 0 else y1
        b.box("Metal1", x - 0.35, min(ya, y_stack) - (0 if direction > 0 else 0.35),
              x + 0.35, max(ya, y_stack) + (0.35 if direction > 0 else 0))
        b.stack(x, y_stack, bottom, top)
    return xs


def mim(b: Builder, c: dict, x, y):
    """cmim PCell with its lower-left MIM corner at (x, y).  Returns the top
    plate box (TopMetal1, inside the MIM) and the bottom plate (Metal5) box."""
    w, l = c["w_um"], c["l_um"]
    b.pcell("cmim", {"w": f"{w}u", "l": f"{l}u"}, x, y)
    return {"top": (x + 0.345, y + 0.345, x + w - 0.345, y + l - 0.345),
            "bot": (x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)}


def mim_bottom_tab(b: Builder, cap, side, length=6.0):
    """Bring the Metal5 bottom plate out on one side to a TopMetal1 pad
    (TopVia1 array) 3 um clear of the top plate; returns the TopMetal1 pad."""
    x1, y1, x2, y2 = cap["bot"]
    cy = (y1 + y2) / 2
    if side == "left":
        tab = (x1 - length, cy - 2.5, x1 + 0.6, cy + 2.5)
        pad = (x1 - length, cy - 2.5, x1 - 1.4, cy + 2.5)
    elif side == "right":
        tab = (x2 - 0.6, cy - 2.5, x2 + length, cy + 2.5)
        pad = (x2 + 1.4, cy - 2.5, x2 + length, cy + 2.5)
    else:  # bottom
        cx = (x1 + x2) / 2
        tab = (cx - 2.5, y1 - length, cx + 2.5, y1 + 0.6)
        pad = (cx - 2.5, y1 - length, cx + 2.5, y1 - 1.4)
    b.box("Metal5", *tab)
    b.box("TopMetal1", *pad)
    b.vias("TopVia1", *pad, 0.42, 0.42, 0.45)
    return pad


def rppd(b: Builder, r: dict, x, y):
    """rppd PCell (vertical body from y to y + l); returns its two Metal1
    contact pads (bottom, top)."""
    w, l = r["w_um"], r["l_um"]
    b.pcell("rppd", {"w": f"{w}u", "l": f"{l}u", "b": "0"}, x, y)
    return {"bot": (x + 0.02, y - 0.43, x + w - 0.02, y - 0.07), "top": (x + 0.02, y + l + 0.07, x + w - 0.02, y + l + 0.43)}


def tm2_to_tm1(b: Builder, x1, y1, x2, y2):
    """Overlap of a TopMetal2 and a TopMetal1 shape: TopVia2 array there."""
    b.box("TopMetal1", x1, y1, x2, y2)
    b.box("TopMetal2", x1, y1, x2, y2)
    b.vias("TopVia2", x1, y1, x2, y2, 0.9, 1.06, 0.5)


CORE_PORTS = {("lg", "LA"): "nlg", ("lg", "LB"): "g1", ("ls", "LA"): "ns", ("ld", "LB"): "nd"}
LEAD_PORTS = {("ls", "LB"): "VSS", ("ld", "LA"): "VDD"}     # spiral leads ending on supply/ground wiring
X1, Y0 = 200.0, 270.0                 # M1's lower left corner; the rest of the floorplan follows from it
VSS_TOP = 264.4                       # top of the VSS bar (TM2.bR: 5 um from the nd route's TopMetal2)
VSS_BRIDGE_Y = 257.7                  # its TopMetal1 part: clear of L_s's lead patches (core copy)
VSS_PIN_DX = 12.0                     # the VSS pin west of L_s's LB lead
VSS_EAST_GAP = 5.0                    # the VSS bar's east end to the nd route (TM2.bR, wide TopMetal2)
CDEC_Y = 279.0                        # C_dec's lower edge (above M2's ring, its top plate on the VDD trunk)
CDMP_GAP_UM = 11.0                    # between L_s's outline and the first C_dmp
LG_Y, LS_Y, LD_Y = 330.0, 255.0, 330.0
LD_GAP_UM = 20.0                      # between the PCell outlines of L_g and L_D


def mos_x2(m: dict, x0: float) -> float:
    """Right edge of a transistor drawn by mos() at x0 (its strips' pitch)."""
    return x0 + SD_X0 + m["ng"] * PITCH + SD_W + SD_X0


def spiral_places(sz: dict, ld_gap_um: float = LD_GAP_UM) -> dict:
    """Where the three spirals sit: {key: (x_um, y_um, rot_deg, mirror)},
    KLayout's DCplxTrans of each inductor2 instance.  The generator draws
    them here and the model's coupling between them (orla/spiral.coupling)
    is computed here: both from the spirals' drawn geometry
    (orla/spiral.drawn: its ports and outline) and M1's size.
      L_g: port LB over M1's gate plate (11 um in from M1's left edge);
      L_s: rotated 180 deg under M1, port LA 4 um right of M1's centre;
      L_D: right of L_g, ld_gap_um between their outlines, mirrored about
           its vertical axis (ports LA and LB trade sides; LA stays on VDD):
           the winding sense that makes the magnetic coupling from L_D back
           to L_g oppose the feedback through M1's C_gd instead of adding to
           it (schematic view at tt, unmirrored: S12 -27.2 dB; without the
           coupling -34.0 dB; mirrored -39.9 dB, before the trims)."""
    from orla.spiral import drawn
    sp = sz["spirals"]
    g = {k: drawn(v["w_um"], v["s_um"], v["d_um"], v["nr_r"]) for k, v in sp.items()}
    m1_x2 = mos_x2(sz["m1"], X1)
    lg_x = X1 + 11.0 - g["lg"].ports["LB"][0]
    ls_x = (X1 + m1_x2) / 2 + 4.0 + g["ls"].ports["LA"][0]       # rotated: x -> -x
    lg_right = lg_x + g["lg"].bbox[2]
    ld_x = lg_right + ld_gap_um - g["ld"].bbox[0]
    return {"lg": (lg_x, LG_Y, 0.0, False), "ls": (ls_x, LS_Y, 180.0, False), "ld": (ld_x, LD_Y, 180.0, True)}


def build(sz: dict, db=None, spirals: bool = True, places: dict | None = None):
    """The whole block.  spirals=False leaves the three spirals out and labels
    their terminals (nlg, g1, ns, nd) as extra pins: the copy used for
    parasitic extraction, whose spirals are then re-attached as lumped models
    at exactly those terminals.  places: where the spirals go (default
    spiral_places(sz), which the model's coupling reads too)."""
    db = db or klayout_db()
    b = Builder(db)
    sp = sz["spirals"]
    places = places or spiral_places(sz)
    info = {"places": places}

    def ind(key):
        g = sp[key]
        x, y, rot, mirror = places[key]
        c, t = b.pcell("inductor2", {"w": f"{g['w_um']}u", "s": f"{g['s_um']}u", "d": f"{g['d_um']}u",
                                     "nr_r": g["nr_r"]}, x, y, rot, mirror)
        ports = {}
        for text in c.each_shape(b.ly.layer(27, 25)):
            for s in c.each_shape(b.ly.layer(27, 2)):
                if s.box.contains(text.text_pos):
                    bx = s.dbox.transformed(t)
                    ports[text.text_string] = (bx.left, bx.bottom, bx.right, bx.top)
        layer = "TopMetal1" if g["nr_r"] > 1 else "TopMetal2"
        return ports, layer, c.dbbox().transformed(t)

    # ---------------- transistors and their guard rings ---------------------
    m1 = mos(b, sz["m1"], X1, Y0)
    X2 = m1["x2"] + 6.0
    m2 = mos(b, sz["m2"], X2, Y0)
    ring1 = guard_ring(b, m1["x1"] - 1.2, Y0 - 3.4, m1["x2"] + 1.2, Y0 + 6.4)
    ring2 = guard_ring(b, m2["x1"] - 1.2, Y0 - 3.4, m2["x2"] + 1.2, Y0 + 6.4)
    info["ring_m1"] = ring1
    # join the two rings in Metal1 along their bottoms
    b.box("Metal1", ring1[2] - 0.6, ring1[1], ring2[0] + 0.6, ring1[1] + 0.6)

    # gate ladders: Metal1 plate over the gate bar up to Y0+5.5, via arrays to
    # Metal5, TopVia1 + TopMetal1 plate only in the upper part (clear of M2's
    # drain TopMetal1 plate over the fingers)
    # gate ladders: a Metal1 plate from the gate bar up to Y0+5.5; the via
    # arrays and the Metal2..TopMetal1 plates only in its upper part
    # (Y0+3.5..5.5), 1.65 um clear of the drain's Metal2 bar: stacked plates
    # right beside the drain put ~30 fF on the output node
    def gate_ladder(m):
        b.box("Metal1", m["gate"][0], m["gate"][1], m["gate"][2], Y0 + 5.5)
        top = (m["gate"][0], Y0 + 3.5, m["gate"][2], Y0 + 5.5)
        ladder(b, top, "Metal1", "TopMetal1")
        return top
    g1_plate = gate_ladder(m1)
    vdd_plate = gate_ladder(m2)
    # M1 source (ns): Metal1 plate under the source bar, ladder to TopMetal2
    ns_plate = (m1["source"][0], Y0 - 2.95, m1["source"][2], m1["source"][3])
    ladder(b, ns_plate, "Metal1", "TopMetal2")
    # M1 drain (Metal2 bar) -> Metal3 bar -> down the gap -> under M2 (nc)
    d = m1["drain"]
    b.box("Metal3", *d)
    b.vias("Via2", *d, 0.19, 0.29, 0.06)
    gap_x = (ring1[2] + ring2[0]) / 2
    b.box("Metal3", d[2] - 0.5, d[1], gap_x + 0.6, d[3])
    b.box("Metal3", gap_x - 0.6, Y0 - 2.95, gap_x + 0.6, d[3])
    # M2 source (nc): plate under its source bar, ladder to Metal3, joined to the gap strip
    nc_plate = (m2["source"][0], Y0 - 2.95, m2["source"][2], m2["source"][3])
    ladder(b, nc_plate, "Metal1", "Metal3")
    b.box("Metal3", gap_x - 0.6, Y0 - 2.95, nc_plate[2], Y0 - 1.6)
    # name the cascode node (text only, no pin) so the extraction reports it as nc
    b.top.shapes(b.li("Metal3.text")).insert(db.DText("nc", db.DTrans(gap_x, Y0 - 2.3)))
    # M2 drain (nd): the Metal2 bar alone (a few ohms against R_D = 732 ohm),
    # run out to the right of the ring, laddered up to TopMetal2 there: no
    # plates stacked over the fingers, where they coupled to nc and VDD
    dd = m2["drain"]
    xt = ring2[2] + 3.0
    b.box("Metal2", dd[0], dd[1], xt + 4.0, dd[3])
    nd_plate = (xt, Y0 - 0.5, xt + 4.0, Y0 + 2.5)
    ladder(b, nd_plate, "Metal2", "TopMetal2")

    # ---------------- spirals (at spiral_places) ------------------------------
    lg, lg_layer, lg_bb = ind("lg")
    ls, ls_layer, ls_bb = ind("ls")
    ld, ld_layer, ld_bb = ind("ld")
    info.update(lg=lg, ls=ls, ld=ld)
    # anchors of the wiring (placement of the tests' layout patches)
    info.update(g1_plate=g1_plate, vdd_plate=vdd_plate, nd_plate=nd_plate)

    # g1: L_g LB (TopMetal1) straight down onto the gate plate
    x1, y1, x2, y2 = lg["LB"]
    b.box("TopMetal1", x1, g1_plate[1], x2, y2)
    # ns: L_s LA (TopMetal2) straight up onto the source plate
    x1, y1, x2, y2 = ls["LA"]
    b.box("TopMetal2", x1, y1, x2, ns_plate[3])
    # VSS: the block's ground pin is L_s's return.  A TopMetal2 bar (west
    # part) runs from L_s LB to the block's left edge beside RFIN and IBIAS,
    # where the input's ground is; the east part runs under M2 to the
    # supply decoupling.  The two join in TopMetal1 under L_s's LA lead (ns,
    # TopMetal2).  The bar's height is the room between L_s and the guard
    # rings.  Before, L_s returned to a pin 150 um down the left edge and the
    # decoupling through an 830 um trunk round L_s (0.25 nH in L_s's return,
    # 1.1 nH of VSS wiring in all: orla/wiring.py on that extraction)
    x1, y1, x2, y2 = ls["LB"]
    vss_y = (y1, VSS_TOP)
    b.box("TopMetal2", 0.0, vss_y[0], x2, vss_y[1])                     # west part, to the left edge
    xe_ls = ls["LA"][2] + 2.1                                            # east of the ns lead
    vss_east_x = ld["LB"][0] - VSS_EAST_GAP                              # west of the nd route's TopMetal2
    b.box("TopMetal2", xe_ls, vss_y[0], vss_east_x, vss_y[1])            # east part
    tm2_to_tm1(b, x2 - 7.9, VSS_BRIDGE_Y, x2, vss_y[1])
    tm2_to_tm1(b, xe_ls, VSS_BRIDGE_Y, xe_ls + 8.0, vss_y[1])
    b.box("TopMetal1", x2 - 7.9, VSS_BRIDGE_Y, xe_ls + 8.0, vss_y[1])       # under the ns lead
    # the pin a little west of the lead (the extraction then keeps the lead's
    # end and the pin apart, with the bar's few pH between them)
    b.label("VSS", x1 - VSS_PIN_DX, (VSS_BRIDGE_Y + vss_y[1]) / 2, "TopMetal2")
    info["vss_pin"] = (x1 - VSS_PIN_DX, (VSS_BRIDGE_Y + vss_y[1]) / 2)
    # M2's guard ring -> the east part: Metal1 from the ring down, laddered up
    gx1, gx2 = ring2[0] + 18.0, ring2[2] - 18.0
    b.box("Metal1", gx1, VSS_BRIDGE_Y, gx2, ring2[1] + 0.6)
    ladder(b, (gx1, VSS_BRIDGE_Y, gx2, vss_y[1] - 0.4), "Metal1", "TopMetal2")
    # guard rings -> VSS: a stack on the left edge of M1's ring, TopMetal1
    # strap down to the TopMetal2 trunk
    xr = ring1[0] - 1.6
    b.box("Metal1", xr - 0.4, Y0 - 1.4, ring1[0] + 0.3, Y0 - 0.6)
    b.stack(xr, Y0 - 1.0, "Metal1", "TopMetal1", n=2)
    b.box("TopMetal1", xr - 2.5, VSS_BRIDGE_Y, xr + 0.95, Y0 - 0.05)
    tm2_to_tm1(b, xr - 2.5, VSS_BRIDGE_Y, xr + 0.95, vss_y[1])

    # nd: plate -> right -> up to L_D LB (TopMetal1 port)
    x1, y1, x2, y2 = ld["LB"]
    b.box("TopMetal2", nd_plate[0], nd_plate[1], x2, nd_plate[3])
    b.box("TopMetal2", x1, nd_plate[1], x2, y2 - 4.0)
    tm2_to_tm1(b, x1, y2 - 10.0, x2, y2)
    # VDD: L_D LA (TopMetal1) down to a trunk, trunk left to the M2 gate plate
    x1, y1, x2, y2 = ld["LA"]
    vdd_y = (300.0, 304.0)
    b.box("TopMetal1", x1, vdd_y[0], x2, y2)
    b.box("TopMetal1", vdd_plate[0], vdd_y[0], x2 + 60.0, vdd_y[1])
    b.box("TopMetal1", vdd_plate[0], vdd_plate[1], vdd_plate[0] + 4.0, vdd_y[1])

    # ---------------- input: C_in, RFIN ------------------------------------
    x1, y1, x2, y2 = lg["LA"]
    cin_c = sz["cin"]
    cin = mim(b, cin_c, (x1 + x2) / 2 - cin_c["w_um"] / 2, 283.0)
    b.box("TopMetal1", x1, cin["top"][3] - 3.0, x2, y2)           # L_g LA onto the top plate
    pad = mim_bottom_tab(b, cin, "left")
    rfin_y = ((pad[1] + pad[3]) / 2 - 2.0, (pad[1] + pad[3]) / 2 + 2.0)
    b.box("TopMetal1", 0.0, rfin_y[0], pad[2], rfin_y[1])
    b.label("RFIN", 1.0, (rfin_y[0] + rfin_y[1]) / 2)

    # ---------------- bias: R_B, M3, C_b, IBIAS -----------------------------
    rb = rppd(b, sz["rb"], 190.0, 262.0)
    cx = 190.0 + sz["rb"]["w_um"] / 2
    yt = (rb["top"][1] + rb["top"][3]) / 2
    # R_B's top (g1) in Metal2: down beside the ring and across into the
    # Metal2 plate of M1's gate ladder; TopMetal1 here would crowd C_in,
    # whose position follows L_g's ports
    b.stack(cx, yt, "Metal1", "Metal2")
    b.box("Metal2", cx - 0.3, g1_plate[1] + 0.5, cx + 0.3, yt + 0.3)
    b.box("Metal2", cx - 0.3, g1_plate[1] + 0.5, g1_plate[0] + 2.0, g1_plate[1] + 1.1)
    yb = (rb["bot"][1] + rb["bot"][3]) / 2
    b.stack(cx, yb, "Metal1", "Metal4")
    m3 = mos(b, sz["m3"], 150.0, 264.0)
    ring3 = guard_ring(b, m3["x1"] - 1.2, 264.0 - 3.4, m3["x2"] + 1.2, 264.0 + 6.4)
    info["ring_m3"] = ring3
    # M3 gate and drain -> Metal4 (IBIAS)
    gx = tabs(b, m3["gate"], +1, 264.0 + 4.8, "Metal1", "Metal4")
    dx = (m3["drain"][0] + m3["drain"][2]) / 2
    b.stack(dx, 265.0, "Metal2", "Metal4")
    b.box("Metal4", min(gx) - 0.3, 264.7, max(gx[-1], dx) + 0.3, 264.0 + 5.1)
    # IBIAS Metal4 bus: from M3 (left of its ring) to R_B's bottom stack, and left to the pin
    xb = ring3[0] - 1.5
    b.box("Metal4", xb - 0.3, 264.0 + 4.5, min(gx) + 0.3, 264.0 + 5.1)
    b.box("Metal4", xb - 0.3, yb - 0.3, xb + 0.3, 264.0 + 5.1)
    b.box("Metal4", xb - 0.3, yb - 0.3, 137.4, yb + 0.3)
    b.box("Metal4", ring3[2] + 1.5, yb - 0.3, cx + 0.3, yb + 0.3)
    b.box("Metal4", ring3[2] + 1.2, 264.0 + 4.5, ring3[2] + 1.8, 264.0 + 5.1)
    b.box("Metal4", max(gx[-1], dx) - 0.3, 264.0 + 4.5, ring3[2] + 1.8, 264.0 + 5.1)
    b.box("Metal4", ring3[2] + 1.2, yb - 0.3, ring3[2] + 1.8, 264.0 + 5.1)
    # M3 source: plate under its source bar, laddered to TopMetal2, down to
    # the VSS trunk.  A single via stack here put ~40 ohm in M3's source:
    # 10 mV of degeneration at 240 uA, +8 % on M1's mirrored current
    s3_plate = (m3["source"][0], 264.0 - 2.95, m3["source"][2], m3["source"][3])
    ladder(b, s3_plate, "Metal1", "TopMetal2")
    b.box("TopMetal2", s3_plate[0], vss_y[0], s3_plate[2], s3_plate[3])
    # M3's ring joins its source bar in Metal1 (both VSS)
    b.box("Metal1", m3["source"][0], ring3[1], m3["source"][2], m3["source"][3])
    # C_b: top plate (IBIAS) out to the right, stack down to Metal4; bottom plate to VSS
    cb_c = sz["cb"]
    cb = mim(b, cb_c, 100.0, 268.0)
    ty = (cb["top"][1] + cb["top"][3]) / 2
    b.box("TopMetal1", cb["top"][2] - 1.0, ty - 1.0, 138.0, ty + 1.0)
    b.stack(137.0, ty, "Metal4", "TopMetal1")
    b.box("Metal4", 136.6, min(ty, yb) - 0.3, 137.4, max(ty, yb) + 0.3)
    bpad = mim_bottom_tab(b, cb, "bottom", length=10.0)
    b.box("TopMetal1", bpad[0], vss_y[0], bpad[2], bpad[3])
    tm2_to_tm1(b, bpad[0], vss_y[0], bpad[2], vss_y[1])
    # IBIAS pin: Metal4 -> TopMetal1 at the left edge
    b.box("Metal4", 60.0, yb - 0.3, 136.6, yb + 0.3)
    b.stack(60.0, yb, "Metal4", "TopMetal1")
    b.box("TopMetal1", 0.0, yb - 0.95, 60.9, yb + 0.95)
    b.label("IBIAS", 1.0, yb)

    # ---------------- output: R_D, C_out, RFOUT ------------------------------
    rdx = 470.0
    rd = rppd(b, sz["rd"], rdx, 285.0)
    cx = rdx + sz["rd"]["w_um"] / 2
    yt = (rd["top"][1] + rd["top"][3]) / 2
    b.stack(cx, yt, "Metal1", "TopMetal1", n=2)
    b.box("TopMetal1", cx - 0.95, yt - 0.95, cx + 0.95, vdd_y[1])
    yb2 = (rd["bot"][1] + rd["bot"][3]) / 2
    b.stack(cx, yb2, "Metal1", "TopMetal2", n=2)
    b.box("TopMetal2", cx - 1.0, yb2 - 1.0, ld["LB"][2], yb2 + 1.0)
    cout_c = sz["cout"]
    cout = mim(b, cout_c, ld["LB"][2] + 10.0, 262.0)
    ov = (cout["top"][0] + 0.5, cout["top"][1] + 0.5, cout["top"][2] - 0.5, cout["top"][3] - 0.5)
    b.box("TopMetal2", ld["LB"][0], ov[1], ov[2], nd_plate[3])
    b.box("TopMetal2", *ov)
    b.vias("TopVia2", *ov, 0.9, 1.06, 0.5)
    opad = mim_bottom_tab(b, cout, "right")
    xe = 620.0
    tm2_to_tm1(b, opad[0], opad[1], opad[2], opad[3])
    oy = (opad[1] + opad[3]) / 2
    b.box("TopMetal2", opad[0], oy - 2.0, xe, oy + 2.0)
    tm2_to_tm1(b, xe - 5.0, oy - 2.0, xe, oy + 2.0)
    b.label("RFOUT", xe - 1.0, oy)

    # ---------------- supply: C_dec, C_dmp + R_dmp, VDD ---------------------
    # C_dec (the cascode gate's own ground) right above M2: its top plate is
    # the VDD trunk, its bottom plate a TopMetal2 strap straight down to the
    # VSS bar under M2 (the M2 gate -> C_dec -> VSS loop some 40 um)
    cd_c = sz["cdec"]
    cdec = mim(b, cd_c, ring2[0] + 10.0, CDEC_Y)
    b.box("TopMetal1", cdec["top"][0], cdec["top"][1], cdec["top"][2], vdd_y[1])
    dpad = mim_bottom_tab(b, cdec, "right", length=7.0)
    tm2_to_tm1(b, *dpad)
    b.box("TopMetal2", dpad[0], vss_y[0], dpad[2], dpad[3])
    info["cdec"] = cdec
    # C_dmp: n equal MIMs (the kit's MIM.g: at most 5625 um2 each) in a row
    # right of L_s, under the nd route; bottom plates up to the VSS bar's
    # east part, top plates (ndmp) joined in TopMetal1; R_dmp (one wide
    # rppd) at the row's right end, its other end to the VDD trunk
    cm = sz["cdmp"]
    n, side = cm["n"], cm["w_um"]
    x0 = ls_bb.right + CDMP_GAP_UM
    y0 = vss_y[0] - 2.0 - 6.0 - 0.6 - side
    caps = []
    for i in range(n):
        c = mim(b, cm, x0 + i * (side + 4.0), y0)
        caps.append(c)
        tx = c["bot"][0] + 8.0                                            # tab near the left edge
        b.box("Metal5", tx, c["bot"][3] - 0.6, tx + 5.0, vss_y[0] + 0.6)
        pad = (tx, c["bot"][3] + 1.4, tx + 5.0, vss_y[1])
        b.box("TopMetal1", *pad)
        b.vias("TopVia1", tx, c["bot"][3] + 1.4, tx + 5.0, vss_y[0] + 0.6, 0.42, 0.42, 0.45)
        tm2_to_tm1(b, tx, vss_y[0], tx + 5.0, vss_y[1])
    # bottom plates also down to an east VSS strap (TopMetal2) under the
    # row, to the block's right edge: the caps' ground from both sides, and
    # where a neighbour to the east (rx_in's attenuator) joins VSS
    pads = [mim_bottom_tab(b, c, "bottom", length=9.0) for c in caps]
    ys = (pads[0][1], pads[0][1] + 4.0)
    for pd in pads:
        tm2_to_tm1(b, pd[0], ys[0], pd[2], ys[1])
    b.box("TopMetal2", pads[0][0], ys[0], xe, ys[1])
    info["vss_east"] = (pads[0][0], ys[0], xe, ys[1])
    # top plates joined (TopMetal1 across the gaps, low in the row)
    yj = (caps[0]["top"][1] + 4.0, caps[0]["top"][1] + 14.0)
    b.box("TopMetal1", caps[0]["top"][0], yj[0], caps[-1]["top"][2], yj[1])
    info["cdmp"] = caps
    rm = sz["rdmp"]
    rx, ry = caps[-1]["bot"][2] + 3.0, yj[1] + 6.0
    r = rppd(b, rm, rx, ry)
    # bottom contact (ndmp): Metal1 down, laddered to TopMetal1, left onto the last cap
    xm = rx + rm["w_um"] / 2
    b.box("Metal1", rx + 0.02, yj[0], xm - 2.0, r["bot"][3])
    ladder(b, (rx + 0.02, yj[0], xm - 2.0, yj[1]), "Metal1", "TopMetal1")
    b.box("TopMetal1", caps[-1]["top"][2] - 2.0, yj[0], xm - 2.0, yj[1])
    # top contact (VDD): Metal1 up, laddered to TopMetal1, strap up to the trunk
    vx = (xm + 2.0, min(rx + rm["w_um"] - 0.02, xe - 8.0))               # clear of RFOUT's TopMetal1 end
    b.box("Metal1", vx[0], r["top"][1], vx[1], r["top"][3] + 7.0)
    ladder(b, (vx[0], r["top"][3] + 1.0, vx[1], r["top"][3] + 7.0), "Metal1", "TopMetal1")
    b.box("TopMetal1", vx[0], r["top"][3] + 1.0, vx[1], vdd_y[1])
    info["rdmp"] = r
    b.box("TopMetal1", vdd_plate[0], vdd_y[0], xe, vdd_y[1])
    b.label("VDD", xe - 1.0, (vdd_y[0] + vdd_y[1]) / 2)
    clip_inductor_areas(b)
    if not spirals:
        for inst in list(b.top.each_inst()):
            if inst.cell.basic_name() == "inductor2" or inst.cell.name.startswith("inductor2"):
                inst.delete()
        for (key, port), net in CORE_PORTS.items():
            x1, y1, x2, y2 = info[key][port]
            layer = "TopMetal1" if sp[key]["nr_r"] > 1 else "TopMetal2"
            b.label(net, (x1 + x2) / 2, (y1 + y2) / 2, layer)
        # the supply and ground leads of L_D and L_s end on VDD and VSS
        # wiring: a TopVia2 (and a patch of the other top metal) at each
        # lead's end makes the extraction put a node there, where the
        # spiral's model is attached (lna/postlayout.py): its current then
        # flows through the extracted wiring to the block's pins
        info["lead_ends"] = {}
        for (key, port), net in LEAD_PORTS.items():
            x1, y1, x2, y2 = info[key][port]
            cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
            layer = "TopMetal1" if sp[key]["nr_r"] > 1 else "TopMetal2"
            other = "TopMetal2" if layer == "TopMetal1" else "TopMetal1"
            b.box("TopVia2", cx - 0.45, cy - 0.45, cx + 0.45, cy + 0.45)
            b.box(other, cx - 0.95, cy - 0.95, cx + 0.95, cy + 0.95)
            info["lead_ends"][f"{key}_{port}"] = {"net": net, "layer": layer, "xy": [cx, cy]}
    return b, info


def clip_inductor_areas(b: Builder):
    """Routing drawn in the top cell stops at the IND marker: the kit's LVS
    measures the spiral from the TopMetal inside the marker."""
    ind = b.db.Region(b.top.begin_shapes_rec(b.ly.layer(27, 0)))
    for name in ("TopMetal1", "TopMetal2", "TopVia2"):
        sh = b.top.shapes(b.li(name))
        r = b.db.Region(sh)
        sh.clear()
        sh.insert((r - ind).merged() if name != "TopVia2" else r.not_interacting(ind))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--sizes", default=str(HERE / "sizes.json"))
    ap.add_argument("--out", default="build/lna/layout/lna.gds")
    ap.add_argument("--core", action="store_true", help="without spirals, for extraction")
    a = ap.parse_args(argv)
    sz = json.loads(Path(a.sizes).read_text())
    b, info = build(sz, spirals=not a.core)
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    b.ly.write(a.out)
    print(info)


if __name__ == "__main__":
    main()
