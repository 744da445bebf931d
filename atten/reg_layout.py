"""Layout of the serial control register: the kit's sg13g2 standard cells
(read from the kit's GDS and placed by reference, never edited) in one row,
wired with klayout.db.  The netlist is atten/reg_cells.py (`instances`).

    y
    ^   Metal3 tracks, one per net (pitch 0.8 um) --> outputs leave to the right
    |   Metal2 stubs, one per pin, straight up from a Via1 on the cell's
    |   Metal1 pin to a Via2 on its net's track
    |   [SR0][SR1][MX0][OUT0][MX1][OUT1]  one row, abutted, R0 (VDD rail on top)
    +------------------------------------------------------------> x
  inputs (clk, rst_n, sdata, load) leave to the left on their tracks.

The cells carry their own substrate and n-well ties.  VSS: the row's bottom
Metal1 rail, laddered up to TopMetal1 left of the row; VDDD: the top rail,
laddered up to TopMetal1 right of the row.

Run: python -m atten.reg_layout [--out build/atten/reg/layout/atten_reg.gds]"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from lna.layout import ladder
from orla import env
from atten import reg_cells

CELL = "atten_reg"
ROW_H = 3.78                     # sg13g2 CoreSite height
TRACK_W, TRACK_PITCH = 0.3, 0.8  # Metal3 tracks
TRACK_Y0 = 5.0                   # first track above the row origin
STUB_W = 0.2                     # Metal2 stub width
EDGE = 3.0                       # track run-out beyond the row at either end
# Via1 access point of every pin used, in cell coordinates: the centre of a
# Metal1 pin rectangle (kit LEF) that encloses a Via1 with >= 0.05 um end
# cap in one direction and >= 0.01 um on the sides, on the 5 nm grid (the via
# edges at +-0.095 um then stay on it too)
ACCESS = {
    "sg13g2_dfrbp_1": {"D": (0.43, 1.48), "CLK": (6.72, 1.68), "RESET_B": (2.445, 1.735),
                       "Q": (13.35, 2.6), "Q_N": (11.53, 2.2)},
    "sg13g2_mux2_1": {"A0": (2.33, 1.66), "A1": (2.865, 1.6), "S": (0.87, 1.685), "X": (4.36, 2.6)},
}
WIDTH = {"sg13g2_dfrbp_1": 13.92, "sg13g2_mux2_1": 4.8}

_KIT_CELLS = {}


def stdcell(b, name: str):
    """The kit's cell `name` in b's layout (its content copied from the kit's
    GDS unchanged, once per layout)."""
    c = b.ly.cell(name)
    if c is not None:
        return c
    if "ly" not in _KIT_CELLS:
        gds = env.kit() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
        if not gds.is_file():
            raise env.SetupError(f"kit standard-cell GDS not found: {gds}")
        src = b.db.Layout()
        src.read(str(gds))
        _KIT_CELLS["ly"] = src
    src = _KIT_CELLS["ly"].cell(name)
    if src is None:
        raise env.SetupError(f"no cell {name} in the kit's standard-cell GDS")
    c = b.ly.create_cell(name)
    c.copy_tree(src)
    return c


def draw(b, x0: float, y0: float, out_x: dict | None = None) -> dict:
    """Place and wire the register with its row origin at (x0, y0) in b's top
    cell; output tracks end at `out_x[net]` (default: EDGE past the row).  Returns the track of every net {net: (y, x_left, x_right)}, the
    supply pads and the bounding box."""
    insts = reg_cells.instances()
    x = x0
    pins = {}                                     # net -> [(x, y)] access points
    for name, cell, p in insts:
        c = stdcell(b, cell)
        b.top.insert(b.db.DCellInstArray(c.cell_index(), b.db.DTrans(b.db.DVector(x, y0))))
        for pin, net in p.items():
            if net in reg_cells.UNUSED:
                continue
            ax, ay = ACCESS[cell][pin]
            pins.setdefault(net, []).append((round(x + ax, 4), round(y0 + ay, 4)))
        x += WIDTH[cell]
    x_end = x
    # one Metal3 track per net: inputs first (they leave left), outputs last
    order = [n for n in reg_cells.INPUTS] + sorted(n for n in pins if n not in reg_cells.INPUTS
                                                   and n not in reg_cells.OUTPUTS) + reg_cells.OUTPUTS
    tracks = {}
    for k, net in enumerate(order):
        ty = y0 + TRACK_Y0 + k * TRACK_PITCH
        xs = [px for px, _ in pins[net]]
        xl = x0 - EDGE if net in reg_cells.INPUTS else min(xs) - 0.3
        xr = ((out_x or {}).get(net, x_end + EDGE) if net in reg_cells.OUTPUTS else max(xs) + 0.3)
        b.box("Metal3", xl, ty - TRACK_W / 2, xr, ty + TRACK_W / 2)
        for px, py in pins[net]:
            b.box("Via1", px - 0.095, py - 0.095, px + 0.095, py + 0.095)
            b.box("Metal2", px - STUB_W / 2, py - 0.145, px + STUB_W / 2, ty + 0.145)
            b.box("Via2", px - 0.095, ty - 0.095, px + 0.095, ty + 0.095)
        tracks[net] = (ty, xl, xr)
    # supplies: rails run out beyond the row, laddered to TopMetal1
    vss = (x0 - EDGE - 4.0, y0 - 0.22 - 2.0, x0 - EDGE - 0.5, y0 + 0.22)
    b.box("Metal1", vss[0], y0 - 0.22, x0, y0 + 0.22)
    ladder(b, vss, "Metal1", "TopMetal1")
    vdd = (x_end + 0.5, y0 + 4.0 - 2.44, x_end + 4.0, y0 + 4.0)
    b.box("Metal1", x_end, y0 + 3.56, vdd[2], y0 + 4.0)
    ladder(b, vdd, "Metal1", "TopMetal1")
    y_top = max(t[0] for t in tracks.values()) + TRACK_W / 2
    return {"tracks": tracks, "vss": vss, "vddd": vdd, "row": (x0, y0, x_end, y0 + ROW_H),
            "bbox": (vss[0], vss[1], max(vdd[2], x_end + EDGE), y_top)}


def track_pin(b, net: str, x: float, ty: float):
    """Pin on a Metal3 track: the pin shape inside the track, the label on it."""
    b.box("Metal3.pin", x - 0.5, ty - TRACK_W / 2, x + 0.5, ty + TRACK_W / 2)
    b.top.shapes(b.li("Metal3.text")).insert(b.db.DText(net, b.db.DTrans(x, ty)))


def build(db=None):
    """The register alone as top cell `atten_reg`, with pins: signals on
    Metal3 at the track ends, VSS/VDDD on TopMetal1."""
    from atten.layout import AttBuilder, LAYERS
    from orla.pcells import klayout_db
    LAYERS.setdefault("Metal3.pin", (30, 2))
    db = db or klayout_db()
    b = AttBuilder(db, CELL)
    info = draw(b, 10.0, 10.0)
    for net, (ty, xl, xr) in info["tracks"].items():
        if net in reg_cells.INPUTS + reg_cells.OUTPUTS:
            x = xl + 0.5 if net in reg_cells.INPUTS else xr - 0.5
            track_pin(b, net, x, ty)
    for net, pad in (("VSS", info["vss"]), ("VDDD", info["vddd"])):
        b.label(net, (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2)
    return b, info


def write(out: Path) -> Path:
    b, _ = build()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    b.ly.write(str(out))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/atten/reg/layout/atten_reg.gds")
    a = ap.parse_args(argv)
    print(write(Path(a.out)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
