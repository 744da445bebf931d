"""Stepped attenuator layout as code: kit SG13_dev PCells (nmos, rppd, rhigh,
via_stack) placed and wired with klayout.db.  Sizes come from
atten/sizes.json, devices and nets from atten/schematic.py (`instances`):
nothing is typed twice.

Floorplan (x to the right, y up), the two bridged-T sections side by side,
6 dB (IN -> X) then 12 dB (X -> OUT):

    sw6_off                     sw12_off              <- top edge (Metal2)
      RGS6                        RGS12
  |  [ MSER6  ring ]        |  [ MSER12 ring ]    |
  A    drain(A)  source(B)  X    ...              OUT  <- RF buses: TopMetal1
  |       R1_6 (bridge)     |       R1_12         |
  |  R0a6 ---- m6 ---- R0b6 |  R0a12 -- m12 -- R0b12
  |          R2_6           |       R2_12    RBL (X-VSS)
  |       [ MSH6  ring ]    |    [ MSH12 ring ]   |
  |           RGH6          |       RGH12         |
  VSS trunk (Metal3..5)  sw6_on   VSS   sw12_on     <- bottom edge

Each section is symmetric about its centre line: the bridge R1 and the
shunt leg R2 + MSH sit on it, R0a/R0b next to the input/output buses.
RF nodes run on TopMetal1 (the buses, straps, midpoint m and shunt node s);
every resistor terminal is laddered Metal1..TopMetal1 with full via arrays.
Each switch sits in a closed p+ guard ring (Activ + pSD + Cont + Metal1)
tied to VSS in metal (the shunt switches through their source plates, the
bypass switches through Metal1 straps to VSS rails on both block edges).
Gates are fed through the rhigh resistors on Metal2.

Run: python -m atten.layout [--out build/atten/layout/atten.gds]"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from lna.layout import L, PITCH, POLY_L, POLY_X0, SD_W, SD_X0, VIA_RULES, Builder, guard_ring, ladder
from orla.pcells import klayout_db

HERE = Path(__file__).parent
CELL = "atten"
LAYERS = {**L, "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "PolyRes": (128, 0)}

WB = 4.0            # RF bus width (TopMetal1)
RING_IN = 1.0       # device box to guard ring inner edge
RING_W = 0.6
TERM = 2.4          # resistor terminal ladder: length beyond the PCell's Metal1 strip
CTRL_W = 0.5        # control lines (Metal2)
VSS_COL_W = 2.8     # shunt-switch VSS columns beside the ring (Metal3..Metal5)


GRID = 0.005


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 4)


class AttBuilder(Builder):
    """lna's Builder with the Metal2 pin/text layers, and every shape and
    PCell origin on the 5 nm manufacturing grid (a box keeps its size)."""

    def li(self, name):
        return self.ly.layer(*LAYERS[name])

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        w, h = snap(x2 - x1), snap(y2 - y1)
        x1, y1 = snap(x1), snap(y1)
        super().box(layer, x1, y1, x1 + w, y1 + h)

    def pcell(self, name, params, x, y, rot=0, mirror=False):
        return super().pcell(name, params, snap(x), snap(y), rot, mirror)

    def label(self, text, x, y, layer="TopMetal1"):
        super().label(text, snap(x), snap(y), layer)


# --------------------------------------------------------------------------- devices
def switch(b: AttBuilder, m: dict, x0: float, y0: float, flip: bool, drain_top: str, source_top: str):
    """nmos PCell (fingers from y0 over W/ng, downwards when `flip`), with
    gate contacts along a poly bar beyond the finger ends and a Metal1 gate
    plate, a source plate (even strips) on the other side laddered
    Metal1..`source_top`, and a drain plate over the fingers (odd strips,
    Via1 columns) laddered Metal2..`drain_top`.  Returns boxes and extents."""
    ng, wf = m["ng"], m["w_um"] / m["ng"]
    s = -1.0 if flip else 1.0

    def Y(v):
        return y0 + s * v

    def box(layer, x1, v1, x2, v2):
        b.box(layer, x1, Y(v1), x2, Y(v2))

    def norm(x1, v1, x2, v2):
        return (min(x1, x2), min(Y(v1), Y(v2)), max(x1, x2), max(Y(v1), Y(v2)))

    b.pcell("nmos", {"w": f"{m['w_um']}u", "l": f"{m['l_um']}u", "ng": str(ng)}, x0, y0, 0, flip)
    xs = [x0 + SD_X0 + k * PITCH for k in range(ng + 1)]          # S/D strip left edges
    xp = [x0 + POLY_X0 + k * PITCH for k in range(ng)]             # poly finger left edges
    tp = wf + 0.18                                                 # poly finger end
    # gate: poly bar, one contact per finger, Metal1 bar and plate
    box("GatPoly", xp[0] - 0.1, tp, xp[-1] + POLY_L + 0.1, tp + 0.44)
    for x in xp:
        cx = x + POLY_L / 2
        box("Cont", cx - 0.08, tp + 0.14, cx + 0.08, tp + 0.30)
    gate = norm(xp[0] - 0.02, tp + 0.06, xp[-1] + POLY_L + 0.02, wf + 1.2)
    b.box("Metal1", *gate)
    # source: even strips down to a Metal1 plate
    for k in range(0, ng + 1, 2):
        box("Metal1", xs[k], -0.75, xs[k] + SD_W, 0.1)
    src = norm(xs[0], -2.4, xs[-1] + SD_W, -0.45)
    ladder(b, src, "Metal1", source_top)
    # drain: odd strips widened, Via1 columns, Metal2 plate over the fingers
    odd = list(range(1, ng + 1, 2))
    for k in odd:
        cx = xs[k] + SD_W / 2
        box("Metal1", cx - 0.145, 0.2, cx + 0.145, wf - 0.2)
        bx = norm(cx - 0.145, 0.2, cx + 0.145, wf - 0.2)
        b.vias("Via1", *bx, 0.19, 0.22, 0.05)
    drn = norm(xs[odd[0]] - 0.07, 0.15, xs[odd[-1]] + SD_W + 0.07, wf - 0.15)
    ladder(b, drn, "Metal2", drain_top)
    x2 = xs[-1] + SD_W + SD_X0
    inner = norm(x0 - RING_IN, -2.9, x2 + RING_IN, wf + 1.6)
    return {"gate": gate, "source": src, "drain": drn, "x1": x0, "x2": x2, "inner": inner, "wf": wf, "s": s}


def resistor(b: AttBuilder, kind: str, r: dict, x: float, y: float, rot: int = 0):
    """rppd/rhigh PCell (b = 0) at (x, y) rotated by `rot` degrees; returns
    the body box and its two Metal1 terminal strips, each with the unit
    vector pointing away from the body."""
    c, t = b.pcell(kind, {"w": f"{r['w_um']}u", "l": f"{r['l_um']}u", "b": "0"}, x, y, rot)
    body = b.db.DBox()
    for sh in c.each_shape(b.li("PolyRes")):
        body += sh.dbbox().transformed(t)
    pads = []
    for sh in c.each_shape(b.li("Metal1")):
        bx = sh.dbbox().transformed(t)
        d = bx.center() - body.center()
        if abs(d.x) > abs(d.y):
            out = (1 if d.x > 0 else -1, 0)
        else:
            out = (0, 1 if d.y > 0 else -1)
        pads.append(((bx.left, bx.bottom, bx.right, bx.top), out))
    return {"body": (body.left, body.bottom, body.right, body.top), "pads": pads}


def pad(res: dict, out: tuple):
    return next(p for p, o in res["pads"] if o == out)


def term_up(b: AttBuilder, p: tuple, out: tuple, top: str = "TopMetal1", length: float = TERM):
    """Ladder a resistor terminal strip up to `top`: the strip is extended
    away from the body by `length`, every level gets a full via array; the
    top via level and the top plate keep 0.45 um clear of the body edge
    (TopMetal1 plates of a short resistor's two ends then stay 1.64 um
    apart).  Returns the top plate box."""
    x1, y1, x2, y2 = p
    dx, dy = out
    if dx:
        reg = (x1 - length, y1, x2, y2) if dx < 0 else (x1, y1, x2 + length, y2)
        tb = (reg[0], y1, x2 - 0.32, y2) if dx < 0 else (x1 + 0.32, y1, reg[2], y2)
    else:
        reg = (x1, y1 - length, x2, y2) if dy < 0 else (x1, y1, x2, y2 + length)
        tb = (x1, reg[1], x2, y2 - 0.32) if dy < 0 else (x1, y1 + 0.32, x2, reg[3])
    ladder(b, reg, "Metal1", top, top_box=tb)
    return tb


def via1_pad(b: AttBuilder, p: tuple, out: tuple, ext: float = 0.5):
    """Small rhigh terminal to Metal2: Metal1 strip extended away from the
    body, one Via1, a Metal2 landing; returns the Metal2 landing box."""
    x1, y1, x2, y2 = p
    dx, dy = out
    assert dx == 0, "rhigh resistors are placed upright"
    reg = (x1, y1 - ext, x2, y2) if dy < 0 else (x1, y1, x2, y2 + ext)
    b.box("Metal1", *reg)
    cx = (x1 + x2) / 2
    cy = reg[1] + 0.3 if dy < 0 else reg[3] - 0.3
    b.box("Via1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
    m2 = (cx - CTRL_W / 2, cy - 0.25, cx + CTRL_W / 2, cy + 0.25)
    b.box("Metal2", *m2)
    return m2


def gate_via(b: AttBuilder, gate: tuple, cx: float, toward: int):
    """Via1 array on the gate plate around cx (toward = +1: its upper part);
    returns the Metal2 landing box."""
    x1, y1, x2, y2 = gate
    yb = (y2 - 0.6, y2) if toward > 0 else (y1, y1 + 0.6)
    m2 = (cx - 1.5, yb[0], cx + 1.5, yb[1])
    b.box("Metal2", *m2)
    b.vias("Via1", *m2, 0.19, 0.22, 0.05)
    return m2


# --------------------------------------------------------------------------- block
def section(b: AttBuilder, sec: dict, sz: dict, xa: float, y_ser: float):
    """One bridged-T section between the input bus at x = xa .. xa + WB and
    its output bus (returned).  y_ser: finger bottom of the bypass switch."""
    info = {}
    m_ser = sec["m_ser"]
    # ---- bypass switch: drain = input node A (left), source = output B (right)
    x1 = xa + WB + 2.0 + RING_W + RING_IN
    ser = switch(b, m_ser, x1, y_ser, False, "Metal5", "TopMetal1")
    ring_s = guard_ring(b, *ser["inner"], w=RING_W)
    # output bus left edge: 2 um beyond the switch's ring, and far enough
    # that R2's TopMetal1 terminal plates (as wide as R2) keep 2.5 um to
    # both buses (TM1.b 1.64 um; the 12 dB section's R2 is 42 um wide)
    xb = max(ring_s[2] + 2.0, xa + WB + sec["r2"]["w_um"] + 2 * 2.5)
    xc = (xa + WB + xb) / 2                        # section centre line
    info.update(ser=ser, ring_ser=ring_s, xb=xb, xc=xc)
    wf = ser["wf"]
    # A: drain plate (Metal5) out to the left bus, TopVia1 array there
    d = ser["drain"]
    b.box("Metal5", xa, d[1], d[2], d[3])
    land = (xa, y_ser - 0.6, xa + WB, y_ser + wf + 0.6)
    b.box("Metal5", *land)
    b.vias("TopVia1", *land, 0.42, 0.42, 0.45)
    # B: source plate (TopMetal1) out to the right bus
    s = ser["source"]
    b.box("TopMetal1", s[0], s[1], xb, s[3])
    # gate -> RGS (above the ring) -> control pin at the top edge
    g2 = gate_via(b, ser["gate"], xc, +1)
    r_gs = resistor(b, "rhigh", sz["r_gate"], xc - sz["r_gate"]["w_um"] / 2, ring_s[3] + 2.0)
    lo = via1_pad(b, pad(r_gs, (0, -1)), (0, -1))
    b.box("Metal2", xc - CTRL_W / 2, g2[1], xc + CTRL_W / 2, lo[3])
    hi = via1_pad(b, pad(r_gs, (0, 1)), (0, 1))
    info["ctrl_off"] = (xc, hi)

    # ---- bridge R1 (A-B), rotated: terminals left/right, centred
    r1 = sec["r1"]
    y_r1 = ring_s[1] - 2.5 - r1["w_um"]
    res1 = resistor(b, "rppd", r1, xc + r1["l_um"] / 2, y_r1, 90)
    ta = term_up(b, *next((p, o) for p, o in res1["pads"] if o == (-1, 0)))
    tb = term_up(b, *next((p, o) for p, o in res1["pads"] if o == (1, 0)))
    b.box("TopMetal1", xa, ta[1], ta[2], ta[3])
    b.box("TopMetal1", tb[0], tb[1], xb + WB, tb[3])

    # ---- R0a (A-m) next to the input bus, R0b (m-B) next to the output bus
    r0a, r0b = sec["r0a"], sec["r0b"]
    y_r0 = y_r1 - 3.0 - max(r0a["w_um"], r0b["w_um"])
    ra = resistor(b, "rppd", r0a, xa + WB + 1.0 + r0a["l_um"], y_r0, 90)
    rb = resistor(b, "rppd", r0b, xb - 1.0, y_r0, 90)
    a_in = term_up(b, pad(ra, (-1, 0)), (-1, 0))
    m_a = term_up(b, pad(ra, (1, 0)), (1, 0))
    m_b = term_up(b, pad(rb, (-1, 0)), (-1, 0))
    b_out = term_up(b, pad(rb, (1, 0)), (1, 0))
    b.box("TopMetal1", xa, a_in[1], a_in[2], a_in[3])
    b.box("TopMetal1", b_out[0], b_out[1], xb + WB, b_out[3])
    mb = (m_a[0], min(m_a[1], m_b[1]), m_b[2], max(m_a[3], m_b[3]))          # midpoint m strap
    b.box("TopMetal1", *mb)
    # buses (TopMetal1) from the bypass switch down to the R0 row
    b.box("TopMetal1", xa, min(a_in[1], mb[1]), xa + WB, land[3])
    b.box("TopMetal1", xb, min(b_out[1], mb[1]), xb + WB, s[3])

    # ---- shunt leg: R2 (m-s) upright under the centre, MSH (s-VSS) below
    r2 = sec["r2"]
    y_r2 = mb[1] - 2.5 - TERM - 0.43 - r2["l_um"]
    res2 = resistor(b, "rppd", r2, xc - r2["w_um"] / 2, y_r2)
    t_m = term_up(b, pad(res2, (0, 1)), (0, 1))
    b.box("TopMetal1", t_m[0], t_m[1], t_m[2], mb[1] + 1.0)
    t_s = term_up(b, pad(res2, (0, -1)), (0, -1))
    m_sh = sec["m_sh"]
    n_sh = m_sh["ng"] * PITCH + 2 * SD_X0 + SD_W                  # PCell width
    x_sh = xc - n_sh / 2
    y_sh = t_s[1] - 1.0 - 2.9 - RING_W             # ring 1 um below R2's terminal; fingers downwards
    sh = switch(b, m_sh, x_sh, y_sh, True, "TopMetal1", "Metal5")
    ring_h = guard_ring(b, *sh["inner"], w=RING_W)
    # s: R2's lower terminal straight down onto the drain plate (TopMetal1)
    dd = sh["drain"]
    sx1, sx2 = max(t_s[0], dd[0]), min(t_s[2], dd[2])
    b.box("TopMetal1", sx1, dd[1], sx2, t_s[3])
    # VSS: source plate joined to the ring in Metal1, and (the low-ohm path)
    # run out on both sides beyond the ring as a Metal1..Metal5 ladder to two
    # Metal3..Metal5 columns down to the trunk (drawn in build()).  Through
    # the Metal1 ring alone the shunt leg saw 3.2 ohm to the VSS pin
    # (extracted), against a 9.9 ohm R2 in the 12 dB section.
    ss = sh["source"]
    b.box("Metal1", ss[0], ss[1], ss[2], ring_h[3])
    cols = [(ring_h[0] - VSS_COL_W, ring_h[0]), (ring_h[2], ring_h[2] + VSS_COL_W)]
    for x1, x2, xv1, xv2 in ((cols[0][0], ss[0] + 0.5, cols[0][0], ss[0] - 0.4),
                             (ss[2] - 0.5, cols[1][1], ss[2] + 0.4, cols[1][1])):
        # plates overlap the source ladder; via arrays stay clear of its own
        for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
            b.box(m, x1, ss[1], x2, ss[3])
        for v in ("Via1", "Via2", "Via3", "Via4"):
            b.vias(v, xv1, ss[1], xv2, ss[3], *VIA_RULES[v])
    info["vss_cols"] = [(x1, x2, ss[3]) for x1, x2 in cols]
    # gate -> RGH (below the ring) -> control pin at the bottom edge
    g2 = gate_via(b, sh["gate"], xc, -1)
    r_gh = resistor(b, "rhigh", sz["r_gate"], xc - sz["r_gate"]["w_um"] / 2,
                    ring_h[1] - 2.0 - sz["r_gate"]["l_um"])
    hi = via1_pad(b, pad(r_gh, (0, 1)), (0, 1))
    b.box("Metal2", xc - CTRL_W / 2, hi[1], xc + CTRL_W / 2, g2[3])
    lo = via1_pad(b, pad(r_gh, (0, -1)), (0, -1))
    info.update(ctrl_on=(xc, lo), ring_sh=ring_h, sh=sh, y_r0=y_r0, a_in=a_in, b_out=b_out,
                res1=res1, ra=ra, rb=rb, res2=res2, r_gh=r_gh, r_gs=r_gs)
    return info


def build(sz: dict, db=None):
    """The whole block: the 6 dB and the 12 dB section between the IN and OUT
    buses, with VSS rails and control pins."""
    db = db or klayout_db()
    b = AttBuilder(db, CELL)
    secs = sz["sections"]
    X0 = 4.0                                       # left VSS rail 0..2, IN bus from X0
    Y_SER = 60.0
    s6 = section(b, secs["a6"], sz, X0, Y_SER)
    s12 = section(b, secs["a12"], sz, s6["xb"], Y_SER)
    x_out = s12["xb"]
    x_end = x_out + WB + 2.0 + 2.0                 # right VSS rail
    # ---- extents
    y_top = max(s["ctrl_off"][1][3] for s in (s6, s12)) + 2.0
    y_ctrl_bot = min(s["ctrl_on"][1][1] for s in (s6, s12))
    y_trunk = (y_ctrl_bot - 5.0, y_ctrl_bot - 2.0)  # VSS trunk (Metal3..Metal5)
    y_bot = y_trunk[0] - 2.0
    # ---- control pins (Metal2) at the top and bottom edges
    for s, on, off in ((s6, "sw6_on", "sw6_off"), (s12, "sw12_on", "sw12_off")):
        xc, hi = s["ctrl_off"]
        b.box("Metal2", xc - CTRL_W / 2, hi[1], xc + CTRL_W / 2, y_top)
        b.box("Metal2", xc - 0.5, y_top - 1.0, xc + 0.5, y_top)
        b.label(off, xc, y_top - 0.5, "Metal2")
        xc, lo = s["ctrl_on"]
        b.box("Metal2", xc - CTRL_W / 2, y_bot, xc + CTRL_W / 2, lo[3])
        b.box("Metal2", xc - 0.5, y_bot, xc + 0.5, y_bot + 1.0)
        b.label(on, xc, y_bot + 0.5, "Metal2")
    # ---- VSS: rails on both edges and the bottom trunk (Metal1 + Metal3..Metal5)
    rails = [(0.0, 2.0), (x_end - 2.0, x_end)]
    for rx in rails:
        b.box("Metal1", rx[0], y_trunk[0], rx[1], Y_SER + 10.0)
        for m in ("Metal3", "Metal4", "Metal5"):
            b.box(m, rx[0], y_trunk[0], rx[1], Y_SER + 10.0)
        ladder(b, (rx[0], y_trunk[1] + 0.2, rx[1], Y_SER + 10.0), "Metal3", "Metal5")
        b.vias("Via1", rx[0], y_trunk[0], rx[1], Y_SER + 10.0, 0.19, 0.29, 0.06)
        b.box("Metal2", rx[0], y_trunk[0], rx[1], Y_SER + 10.0)
        b.vias("Via2", rx[0], y_trunk[0], rx[1], Y_SER + 10.0, 0.19, 0.29, 0.06)
    ladder(b, (0.0, y_trunk[0], x_end, y_trunk[1]), "Metal3", "Metal5")
    # bypass-switch rings -> rails: Metal1 straps along the ring's top side
    r = s6["ring_ser"]
    b.box("Metal1", rails[0][0], r[3] - RING_W, r[0] + RING_W, r[3])
    r = s12["ring_ser"]
    b.box("Metal1", r[2] - RING_W, r[3] - RING_W, rails[1][1], r[3])
    # shunt-switch rings + source plates -> trunk: Metal1 ring sides down to
    # ladders onto the trunk, either side of the gate control line
    for s in (s6, s12):
        rh = s["ring_sh"]
        for cx1, cx2 in ((rh[0], rh[0] + 2.0), (rh[2] - 2.0, rh[2])):
            b.box("Metal1", cx1, y_trunk[0], cx2, rh[1] + RING_W)
            b.box("Metal2", cx1, y_trunk[0], cx2, y_trunk[1])
            b.vias("Via1", cx1, y_trunk[0], cx2, y_trunk[1], 0.19, 0.29, 0.06)
            b.vias("Via2", cx1, y_trunk[0], cx2, y_trunk[1], 0.19, 0.29, 0.06)
    # shunt-switch source plates -> trunk: Metal3..Metal5 columns beside the rings
    for s in (s6, s12):
        for x1, x2, y_col in s["vss_cols"]:
            # plates from the trunk up into the source run-out; vias only in
            # between (the trunk and the run-out have arrays of their own)
            for m in ("Metal3", "Metal4", "Metal5"):
                b.box(m, x1, y_trunk[0], x2, y_col)
            for v in ("Via3", "Via4"):
                b.vias(v, x1, y_trunk[1] + 0.4, x2, s["sh"]["source"][1] - 0.4, *VIA_RULES[v])
    # ---- bleed resistor RBL (X-VSS) under the X bus
    xx = s6["xb"] + WB / 2
    y_rbl_top = s6["y_r0"] - 3.0
    rbl = resistor(b, "rhigh", sz["r_bleed"], xx - sz["r_bleed"]["w_um"] / 2, y_rbl_top - sz["r_bleed"]["l_um"])
    hi = pad(rbl, (0, 1))
    b.box("Metal1", hi[0], hi[1], hi[2], hi[3] + 0.6)
    b.stack(xx, hi[3] + 0.3, "Metal1", "TopMetal1")
    b.box("TopMetal1", s6["xb"], hi[3] + 0.3 - 0.82, s6["xb"] + WB, s6["y_r0"] + 1.0)
    lo = pad(rbl, (0, -1))
    b.box("Metal1", lo[0], lo[1] - 0.6, lo[2], lo[3])
    b.stack(xx, lo[1] - 0.3, "Metal1", "Metal3")
    b.box("Metal3", xx - 0.3, y_trunk[0], xx + 0.3, lo[1])
    # ---- RF pins IN / OUT (TopMetal1) on the left / right edges, VSS on the bottom
    yi = s6["a_in"]
    b.box("TopMetal1", 0.0, yi[1], X0 + WB, yi[3])
    b.label("IN", 1.0, (yi[1] + yi[3]) / 2)
    yo = s12["b_out"]
    b.box("TopMetal1", x_out, yo[1], x_end, yo[3])
    b.label("OUT", x_end - 1.0, (yo[1] + yo[3]) / 2)
    xv = (s6["xc"] + s6["xb"]) / 2 + 6.0
    b.box("TopMetal1", xv - 2.0, y_bot, xv + 2.0, y_trunk[1])
    b.vias("TopVia1", xv - 2.0, y_trunk[0], xv + 2.0, y_trunk[1], 0.42, 0.42, 0.45)
    b.label("VSS", xv, y_bot + 1.0)
    return b, {"a6": s6, "a12": s12, "bbox": (0.0, y_bot, x_end, y_top)}


def write(sz: dict, out: Path) -> Path:
    b, _ = build(sz)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    b.ly.write(str(out))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--sizes", default=str(HERE / "sizes.json"))
    ap.add_argument("--out", default="build/atten/layout/atten.gds")
    a = ap.parse_args(argv)
    print(write(json.loads(Path(a.sizes).read_text()), Path(a.out)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
