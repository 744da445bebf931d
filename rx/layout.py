"""The whole receive input as one block, `rx_in`: the LNA (lna/layout.py),
the stepped attenuator (atten/layout.py) and its serial register
(atten/reg_layout.py, kit standard cells) in one top cell, wired with
klayout.db.  The LNA and attenuator layouts are the signed-off block
generators themselves, pasted flat (their PCells and the kit's standard
cells stay cells); nothing of them is redrawn here.

Floorplan (um, x to the right, y up):

    LNA (0..620 x 5..614)  RFOUT --TopMetal1-- IN [ attenuator ] OUT --> RFOUT pin
                                                    sw*_off lanes above it
                                               sw*_on lanes below it
                                          [ register row ] VDDD
    VSS: from the LNA's east VSS strap (its right edge) down a riser, along
    the bottom under the attenuator and up to its VSS pin, the register's
    VSS pad on the way.
    clk, rst_n, sdata, load, VDDD: pins on the bottom edge.

Register outputs leave on Metal3 tracks to Metal4 columns right of the row;
the `_on` lines reach the attenuator's bottom control pins on Metal3 lanes
and Metal2, the `_off` lines rise beside the attenuator (crossing under the
RFOUT strip) to lanes above it.

Run: python -m rx.layout [--out build/rx/layout/rx_in.gds] [--core]"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from atten import layout as att_layout, reg_cells, reg_layout
from atten.layout import LAYERS, AttBuilder
from lna import layout as lna_layout
from lna.layout import tm2_to_tm1
from orla.pcells import klayout_db

HERE = Path(__file__).parent
ROOT = HERE.parent
CELL = "rx_in"
REST_CELL = "rx_rest"
GAP = 10.0                 # LNA right edge -> attenuator left edge
VSS_W = 12.0               # VSS trunk extension and riser to the attenuator (TopMetal2): the
                           # attenuator's shunt legs return through it (R2 = 9.9 ohm in the 12 dB section)
REG_Y0 = 214.0             # register row origin (y)
LANE_W = 0.4               # control lanes (Metal3) and columns (Metal4)
DIGITAL_PINS = reg_cells.INPUTS
PINS = ["RFIN", "RFOUT", "VDD", "VSS", "IBIAS", "VDDD"] + DIGITAL_PINS
for _m in ("Metal3", "Metal4"):
    LAYERS.setdefault(f"{_m}.pin", {"Metal3": (30, 2), "Metal4": (50, 2)}[_m])
    LAYERS.setdefault(f"{_m}.text", {"Metal3": (30, 25), "Metal4": (50, 25)}[_m])
TEXT_LAYERS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25), (134, 25)]


def paste(b: AttBuilder, src, dx: float, dy: float, drop: set):
    """Copy the top cell of builder `src` into b's top cell, shifted by
    (dx, dy), one level flat (its PCells and standard cells stay cells);
    labels named in `drop` lose their text and pin shape."""
    db = b.db
    tmp = b.ly.create_cell(f"_paste_{src.top.name}")
    tmp.copy_tree(src.top)
    for lt in TEXT_LAYERS:
        li = b.ly.find_layer(*lt)
        if li is None:
            continue
        pin = b.ly.find_layer(lt[0], 2)
        for s in list(tmp.shapes(li).each()):
            if s.is_text() and s.text_string in drop:
                pos = s.text_pos
                if pin is not None:
                    for p in list(tmp.shapes(pin).each()):
                        if p.bbox().contains(pos):
                            tmp.shapes(pin).erase(p)
                tmp.shapes(li).erase(s)
    inst = b.top.insert(db.DCellInstArray(tmp.cell_index(), db.DTrans(db.DVector(dx, dy))))
    inst.flatten(1)
    tmp.delete()


def label(b: AttBuilder, text: str, box: tuple, layer: str):
    """Pin shape = `box` (on the pin layer), text at its centre."""
    b.box(f"{layer}.pin", *box)
    cx, cy = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
    b.top.shapes(b.li(f"{layer}.text")).insert(b.db.DText(text, b.db.DTrans(b.db.DVector(cx, cy))))


def build(lna_sz: dict, att_sz: dict, core: bool = False, rest: bool = False):
    """The whole block.  core=True: the copy for extraction (the LNA's spirals
    left out, their terminals labelled nlg, g1, ns, nd).  rest=True: the
    block without the LNA (cell `rx_rest`, for the extraction of everything
    but the LNA, which is extracted on its own): the RF strip starts at the
    LNA's edge with pin `lna_out`, the VSS strap there with pin `VSS`."""
    db = klayout_db()
    b = AttBuilder(db, REST_CELL if rest else CELL)
    # ---- LNA at the origin, its RFOUT pin becomes an internal node
    lb, linfo = lna_layout.build(lna_sz, db, spirals=not core)
    lbox = lb.top.dbbox()
    rfout = _text_pos(lb, "RFOUT")
    if not rest:
        paste(b, lb, 0.0, 0.0, {"RFOUT"})
    # ---- attenuator: its IN strip on the LNA's RFOUT level
    ab, ainfo = att_layout.build(att_sz, db)
    a_in = _text_pos(ab, "IN")
    dx = att_layout.snap(lbox.right + GAP)
    dy = att_layout.snap(rfout[1] - a_in[1])
    paste(b, ab, dx, dy, {"IN", "OUT", "VSS", "sw6_on", "sw6_off", "sw12_on", "sw12_off"})
    ax1, ay1, ax2, ay2 = ainfo["bbox"]
    ax1, ay1, ax2, ay2 = ax1 + dx, ay1 + dy, ax2 + dx, ay2 + dy
    # RF: LNA RFOUT stub -> attenuator IN strip (TopMetal1, 4 um)
    x_strip = lbox.right if rest else rfout[0] - 4.0
    b.box("TopMetal1", x_strip, rfout[1] - 2.0, dx + 4.0, rfout[1] + 2.0)
    if rest:
        label(b, "lna_out", (x_strip, rfout[1] - 0.5, x_strip + 1.0, rfout[1] + 0.5), "TopMetal1")
    # ---- VSS: from the LNA's east VSS strap (under its supply decoupling, to
    # its right edge) down a riser beside the LNA, a trunk along the bottom
    # and up a riser under the attenuator's VSS pin
    vss_pin = _text_pos(ab, "VSS")
    xv = vss_pin[0] + dx
    ve = linfo["vss_east"]
    hw = VSS_W / 2
    x_riser = ve[2]                                  # the LNA's edge
    b.box("TopMetal2", ve[2] - 2.0, ve[1], x_riser + VSS_W, ve[3])
    b.box("TopMetal2", x_riser, 5.0, x_riser + VSS_W, ve[3])
    b.box("TopMetal2", x_riser, 5.0, xv + hw, 5.0 + VSS_W)
    if rest:
        label(b, "VSS", (ve[2] - 2.0, ve[1] + 1.5, ve[2] - 1.0, ve[1] + 2.5), "TopMetal2")
    b.box("TopMetal2", xv - hw, 5.0, xv + hw, ay1 + 4.0)
    tm2_to_tm1(b, xv - 2.0, ay1, xv + 2.0, ay1 + 4.0)
    # ---- register: row right of the VSS riser, its VSS pad under the riser
    x0 = att_layout.snap(xv + 5.25)
    x_row_end = x0 + sum(reg_layout.WIDTH[c] for _, c, _ in reg_cells.instances())
    cols = {net: att_layout.snap(x_row_end + 0.8 + k * 1.0) for k, net in enumerate(reg_cells.OUTPUTS)}
    reg = reg_layout.draw(b, x0, REG_Y0, out_x={n: x + 0.4 for n, x in cols.items()})
    p = reg["vss"]
    b.box("TopMetal1", p[0], p[1], xv + 2.0, p[3])
    tm2_to_tm1(b, xv - 2.0, p[1], xv + 2.0, p[3])
    tracks = reg["tracks"]
    # ---- control lines
    pins_x = {"sw6": ainfo["a6"]["xc"] + dx, "sw12": ainfo["a12"]["xc"] + dx}
    lanes = {"sw6_on": reg["bbox"][3] + 1.2, "sw12_on": reg["bbox"][3] + 2.2,
             "sw6_off": ay2 + 2.0, "sw12_off": ay2 + 3.0}
    assert lanes["sw12_on"] + 1.0 < ay1, "register too close under the attenuator"
    for net in reg_cells.OUTPUTS:
        ty, xl, xr = tracks[net]
        xc = cols[net]                                   # Metal4 column of this net
        ly = lanes[net]
        b.box("Metal4", xc - LANE_W / 2, min(ty, ly) - 0.25, xc + LANE_W / 2, max(ty, ly) + 0.25)
        for y in (ty, ly):
            b.box("Via3", xc - 0.095, y - 0.095, xc + 0.095, y + 0.095)
        px = pins_x[net.split("_")[0]]
        b.box("Metal3", px - 0.25, ly - LANE_W / 2, xc + 0.25, ly + LANE_W / 2)
        b.box("Via2", px - 0.095, ly - 0.095, px + 0.095, ly + 0.095)
        if net.endswith("_on"):                          # up to the bottom pin
            b.box("Metal2", px - 0.25, ly - 0.25, px + 0.25, ay1 + 0.5)
        else:                                            # down to the top pin
            b.box("Metal2", px - 0.25, ay2 - 0.5, px + 0.25, ly + 0.25)
        b.top.shapes(b.li("Metal3.text")).insert(db.DText(net, db.DTrans(db.DVector(px + 1.0, ly))))
    # ---- RFOUT: the attenuator's OUT strip on to the block's right edge
    x_right = att_layout.snap(max(ax2, max(cols.values())) + 6.0)
    a_out = _text_pos(ab, "OUT")
    oy = a_out[1] + dy
    b.box("TopMetal1", ax2 - 2.0, oy - 2.0, x_right, oy + 2.0)
    label(b, "RFOUT", (x_right - 1.0, oy - 0.5, x_right, oy + 0.5), "TopMetal1")
    # ---- digital inputs: Metal4 columns from the tracks down to the bottom edge
    y_pin = 5.0
    for k, net in enumerate(DIGITAL_PINS):
        ty, xl, xr = tracks[net]
        xc = att_layout.snap(xl + 0.3 + k * 0.8)
        b.box("Via3", xc - 0.095, ty - 0.095, xc + 0.095, ty + 0.095)
        b.box("Metal4", xc - LANE_W / 2, y_pin, xc + LANE_W / 2, ty + 0.25)
        label(b, net, (xc - LANE_W / 2, y_pin, xc + LANE_W / 2, y_pin + 1.0), "Metal4")
    # ---- VDDD: the register's VDD pad down to the bottom edge (TopMetal1)
    p = reg["vddd"]
    b.box("TopMetal1", p[0], y_pin, p[2], p[3])
    label(b, "VDDD", (p[0], y_pin, p[2], y_pin + 1.0), "TopMetal1")
    info = {"lna_bbox": (lbox.left, lbox.bottom, lbox.right, lbox.top), "atten_bbox": (ax1, ay1, ax2, ay2),
            "atten_offset": (dx, dy), "reg": reg, "bbox": (0.0, y_pin, x_right, lbox.top),
            "lna": linfo}
    return b, info


def _text_pos(src, text: str) -> tuple:
    for lt in TEXT_LAYERS:
        li = src.ly.find_layer(*lt)
        if li is None:
            continue
        for s in src.top.shapes(li).each():
            if s.is_text() and s.text_string == text:
                t = s.dtext
                return (t.x, t.y)
    raise ValueError(f"label {text} not found in {src.top.name}")


def flatten_stdcells(b):
    """For extraction: the standard cells flattened into the top cell and
    their own labels (Metal1 text and pin shapes) removed; kpex does not
    connect a cell instance's pins to the extracted wiring of the level above
    (measured: the flops' clock pins came out on a node of their own)."""
    for inst in list(b.top.each_inst()):
        if inst.cell.name.startswith(reg_cells.PREFIX):
            inst.flatten()
    for lt in ((8, 25), (8, 2)):
        li = b.ly.find_layer(*lt)
        if li is not None:
            b.top.shapes(li).clear()
    b.ly.cleanup()


def write(lna_sz: dict, att_sz: dict, out: Path, core: bool = False, rest: bool = False,
          flat_cells: bool = False) -> Path:
    b, _ = build(lna_sz, att_sz, core=core, rest=rest)
    if flat_cells:
        flatten_stdcells(b)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    b.ly.write(str(out))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lna-sizes", default=str(ROOT / "lna" / "sizes.json"))
    ap.add_argument("--atten-sizes", default=str(ROOT / "atten" / "sizes.json"))
    ap.add_argument("--out", default="build/rx/layout/rx_in.gds")
    ap.add_argument("--core", action="store_true", help="without the LNA's spirals, for extraction")
    a = ap.parse_args(argv)
    print(write(json.loads(Path(a.lna_sizes).read_text()), json.loads(Path(a.atten_sizes).read_text()),
                Path(a.out), core=a.core))
    return 0


if __name__ == "__main__":
    sys.exit(main())
