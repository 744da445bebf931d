"""Layout checks the kit decks do not make: M1 inside a closed p+ guard ring
tied to VSS, and the active area excluding spirals."""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

from orla.pcells import klayout_db
from orla.signoff import SignoffError

CONDUCTORS = [("Cont", (6, 0)), ("Metal1", (8, 0)), ("Via1", (19, 0)), ("Metal2", (10, 0)),
              ("Via2", (29, 0)), ("Metal3", (30, 0)), ("Via3", (49, 0)), ("Metal4", (50, 0)), ("Via4", (66, 0)),
              ("Metal5", (67, 0)), ("TopVia1", (125, 0)), ("TopMetal1", (126, 0)), ("TopVia2", (133, 0)),
              ("TopMetal2", (134, 0))]
DEVICE_KINDS = ("nmos", "cmim", "rppd")          # what the active area spans (the spirals left out)


def _kind(cell) -> str:
    """PCell kind of a cell read back from GDS ('nmos', 'nmos$1' -> 'nmos')."""
    return cell.name.split("$")[0]


def read_cell(gds: Path, cell: str, required: bool = True):
    """(layout, cell) of `gds`; a file that cannot be read is a SignoffError
    naming it, and so is a file without `cell` when `required` (else the
    cell is None)."""
    db = klayout_db()
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:  # noqa: BLE001 - klayout raises RuntimeError with the reader's message
        raise SignoffError(f"layout {gds}: not readable ({e})") from None
    top = ly.cell(cell)
    if top is None and required:
        raise SignoffError(f"layout {gds}: no cell {cell}")
    return ly, top


def _m1_device(ly, top, w_um: float, ng: int):
    """The Activ region of the transistor that is M1, found by measuring every
    nmos cell: gate count = ng and total gate width = W."""
    db = klayout_db()
    for inst in top.each_inst():
        c = inst.cell
        if _kind(c) != "nmos":
            continue
        act = db.Region(c.begin_shapes_rec(ly.layer(1, 0)))
        gates = (db.Region(c.begin_shapes_rec(ly.layer(5, 0))) & act).merged()
        w = sum(g.bbox().height() for g in gates.each()) * ly.dbu
        if gates.count() == ng and abs(w - w_um) < 1e-3:
            return act.transformed(inst.trans)
    return None


def guard_ring(gds: Path, cell: str, m1: dict) -> dict:
    """M1's Activ must lie inside a hole of one closed ptap (Activ and pSD)
    polygon, and that ring's Metal1 must be on the net labelled VSS.  A
    file that cannot be read is a SignoffError; a file without the cell,
    without M1, without pSD or ptap shapes, or a ring on no labelled net is
    a FAIL whose reason names it."""
    db = klayout_db()
    ly, top = read_cell(gds, cell, required=False)
    if top is None:
        return {"pass": False, "reason": f"no cell {cell} in {Path(gds).name}"}
    dev = _m1_device(ly, top, m1["w_um"], m1["ng"])
    if dev is None or dev.is_empty():
        return {"pass": False, "reason": f"M1 (nmos PCell with W {m1['w_um']} um, ng {m1['ng']}) not found "
                                         f"in cell {cell}"}
    region = lambda l: db.Region(top.begin_shapes_rec(ly.layer(*l)))
    if region((14, 0)).is_empty():
        return {"pass": False, "reason": f"no pSD (14/0) in cell {cell}: no p+ ring"}
    ptap = (region((1, 0)) & region((14, 0))).merged()
    ring = None
    for poly in ptap.each():
        if poly.holes() == 0:
            continue
        for h in range(poly.holes()):
            hole = db.Region(db.Polygon(list(poly.each_point_hole(h))))
            if (dev - hole).is_empty():
                ring = poly
    if ring is None:
        return {"pass": False, "reason": "no closed p+ ring (Activ and pSD) encloses M1"}
    # connectivity: ring -> Cont -> Metal1 -> ... -> TopMetal2 labels
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    regs = {n: l2n.make_layer(ly.layer(*l), n) for n, l in CONDUCTORS}
    # only p+ substrate taps conduct from Activ (a transistor's Activ would
    # join its source and drain)
    ptap_l = l2n.make_layer(ly.layer(1, 0), "activ") & l2n.make_layer(ly.layer(14, 0), "psd")
    l2n.register(ptap_l, "ptap")
    labels = {}
    for name, (ln, dt) in (("TopMetal1", (126, 25)), ("TopMetal2", (134, 25)), ("Metal1", (8, 25))):
        labels[name] = l2n.make_text_layer(ly.layer(ln, dt), name + "_lbl")
    names = [n for n, _ in CONDUCTORS]
    l2n.connect(ptap_l)
    l2n.connect(ptap_l, regs["Cont"])
    for a, b_ in zip(names, names[1:]):
        l2n.connect(regs[a])
        l2n.connect(regs[a], regs[b_])
    l2n.connect(regs[names[-1]])
    for name, t in labels.items():
        l2n.connect(regs[name], t)
    l2n.extract_netlist()
    pt = next(ring.each_point_hull())                 # a corner of the ring
    net = l2n.probe_net(ptap_l, pt + db.Vector(1, 1)) or l2n.probe_net(ptap_l, pt - db.Vector(1, 1))
    name = net.expanded_name() if net else None
    labelled = bool(name) and not name.startswith("$")       # KLayout names an unlabelled net $<n>
    return {"pass": name == "VSS", "net": name, "ring_bbox_um": [v * ly.dbu for v in
            (ring.bbox().left, ring.bbox().bottom, ring.bbox().right, ring.bbox().top)],
            "reason": "" if name == "VSS" else f"ring is on net {name!r}, not VSS" if labelled else
            f"ring is on no labelled net ({name!r}): no contact and metal from the ring to a VSS label"}


def area(gds: Path, cell: str) -> dict:
    """Active area excluding spirals, defined as the bounding box of every
    device other than the spirals (transistors with their guard rings, MIM
    capacitors, resistors): the core a second block could not overlap.  The
    sum of the device footprints is reported beside it.  A file that cannot
    be read, a file without the cell, a cell without a device or an area
    that is not a positive number is a SignoffError naming the cell (never
    an area of 0 that passes)."""
    db = klayout_db()
    ly, top = read_cell(gds, cell)
    box = db.DBox()
    fsum = 0.0
    n = 0
    for inst in top.each_inst():
        if _kind(inst.cell) in DEVICE_KINDS:
            bb = inst.dbbox()
            box += bb
            fsum += bb.area()
            n += 1
    if not n:
        raise SignoffError(f"layout {gds}: cell {cell} holds no device ({', '.join(DEVICE_KINDS)} PCell): no area")
    ptap = db.Region(top.shapes(ly.layer(14, 0)))          # guard rings drawn in the top cell
    for p in ptap.each():
        box += p.bbox().to_dtype(ly.dbu)
    mm2 = box.area() * 1e-6
    if not (math.isfinite(mm2) and mm2 > 0):
        raise SignoffError(f"layout {gds}: cell {cell}'s devices span an area of {mm2!r} mm2 (not a positive number)")
    return {"mm2": mm2, "bbox_um": [box.left, box.bottom, box.right, box.top],
            "device_sum_mm2": fsum * 1e-6,
            "source": "layout: bounding box of all devices except the spirals (guard rings included)"}


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--sizes", default=str(Path(__file__).with_name("sizes.json")))
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    sz = json.loads(Path(a.sizes).read_text())
    try:
        r = {"guard_ring": guard_ring(Path(a.gds), "lna", sz["m1"]), "area": area(Path(a.gds), "lna")}
    except SignoffError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(json.dumps(r, indent=1))
    if a.out:
        Path(a.out).write_text(json.dumps(r, indent=1))
    return 0 if r["guard_ring"]["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
