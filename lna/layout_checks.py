"""Layout checks the kit decks do not make: M1 inside a closed p+ guard ring
tied to VSS, every transistor at its sized finger count, width and length
(the kit's LVS compares a MOS's total W and L, never its fingers), and the
active area excluding spirals.  Every check reads the layout as the file
stores it (orla.pcells.read_stored): a PCell cell is the geometry the file
holds, never the PCell library's rebuild of it."""
from __future__ import annotations

import json
import math
import re
import sys
from pathlib import Path

from orla.pcells import klayout_db, read_stored
from orla.signoff import SignoffError

CONDUCTORS = [("Cont", (6, 0)), ("Metal1", (8, 0)), ("Via1", (19, 0)), ("Metal2", (10, 0)),
              ("Via2", (29, 0)), ("Metal3", (30, 0)), ("Via3", (49, 0)), ("Metal4", (50, 0)), ("Via4", (66, 0)),
              ("Metal5", (67, 0)), ("TopVia1", (125, 0)), ("TopMetal1", (126, 0)), ("TopVia2", (133, 0)),
              ("TopMetal2", (134, 0))]
DEVICE_KINDS = ("nmos", "cmim", "rppd")          # what the active area spans (the spirals left out)
ACTIV, GATPOLY = (1, 0), (5, 0)
# the kit's MOS PCells (SG13_dev): any of them in a block is a transistor the check accounts for
MOS_KINDS = ("nmos", "pmos", "nmosHV", "pmosHV", "rfnmos", "rfpmos", "rfnmosHV", "rfpmosHV")
MOS_MODEL = "sg13_lv_nmos"                       # every sized transistor of the LNA (lna/schematic.py)


def _kind(cell) -> str:
    """PCell kind of a cell read back from GDS ('nmos', 'nmos$1' -> 'nmos')."""
    return cell.name.split("$")[0]


def read_cell(gds: Path, cell: str, required: bool = True):
    """(layout, cell) of `gds` as the file stores it (orla.pcells.read_stored:
    PCell cells are the file's geometry, not the library's rebuild); a file
    that cannot be read (missing, not a GDS, cut off) is a SignoffError
    naming it, and so is a file without `cell` when `required` (else the
    cell is None)."""
    try:
        ly = read_stored(gds)
    except Exception as e:  # noqa: BLE001 - OSError, ValueError (a cut record), RuntimeError (klayout's reader)
        raise SignoffError(f"layout {gds}: not readable ({e})") from None
    top = ly.cell(cell)
    if top is None and required:
        raise SignoffError(f"layout {gds}: no cell {cell}")
    return ly, top


def _region(ly, cell, layer):
    """Shapes of `layer` in `cell` and below (flattened), empty when the layout has no such layer."""
    db = klayout_db()
    li = ly.find_layer(*layer)
    return db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()


def _placements(cell, trans, kinds, ignore):
    """(cell, transformation into `cell`'s top) of every placement of a cell
    whose kind is in `kinds`, at any depth (array members each); cells whose
    name starts with one of `ignore` are returned with kind None and not
    entered."""
    for inst in cell.each_inst():
        c = inst.cell
        for t in inst.cell_inst.each_cplx_trans():
            t = trans * t
            if _kind(c) in kinds:
                yield c, t, _kind(c)
            elif ignore and c.name.startswith(tuple(ignore)):
                yield c, t, None
            else:
                yield from _placements(c, t, kinds, ignore)


def mos_devices(ly, top, ignore=()) -> list[dict]:
    """Every MOS PCell placed in `top` (at any depth), measured from the
    stored geometry: its gates are the GatPoly of the whole block (the
    cell's own and any drawn over it elsewhere) on the cell's Activ, read in
    the cell's own frame (the kit's fingers run along y: a gate's width is
    its height, its length its width).  Each: {"cell", "kind", "at_um",
    "ng" (gate count), "w_um" (total gate width), "l_um" / "l_max_um" (least
    and largest gate length), "wf_um" (W/ng), "wf_min_um" / "wf_max_um"
    (narrowest and widest finger)}; "region" is the device's Activ in the
    top cell's frame.  GatPoly on Activ outside every MOS PCell (a
    transistor drawn by hand, or a PCell under another name) is one more
    entry of kind "gate" (cell None), measured in the top frame; cells named
    with a prefix in `ignore` (standard cells, whose transistors are their
    own) are left out of that search."""
    db = klayout_db()
    dbu = ly.dbu
    poly = _region(ly, top, GATPOLY)
    covered = db.Region()
    out = []

    def measure(gates_local):
        boxes = [p.bbox() for p in gates_local.each()]
        ng = len(boxes)
        if not ng:
            return {"ng": 0, "w_um": 0.0, "l_um": 0.0, "l_max_um": 0.0, "wf_um": 0.0, "wf_min_um": 0.0,
                    "wf_max_um": 0.0}
        w = sum(b.height() for b in boxes)
        return {"ng": ng, "w_um": round(w * dbu, 4),
                "l_um": round(min(b.width() for b in boxes) * dbu, 4),
                "l_max_um": round(max(b.width() for b in boxes) * dbu, 4),
                "wf_um": round(w * dbu / ng, 4),
                "wf_min_um": round(min(b.height() for b in boxes) * dbu, 4),
                "wf_max_um": round(max(b.height() for b in boxes) * dbu, 4)}
    skip = db.Region()
    for c, t, kind in _placements(top, db.ICplxTrans(), MOS_KINDS, ignore):
        if kind is None:
            skip.insert(c.bbox().transformed(t))
            continue
        act = _region(ly, c, ACTIV).transformed(t)
        gates = (poly & act).merged()
        covered += gates
        out.append({"cell": c.name, "kind": kind, "at_um": [round(t.disp.x * dbu, 3), round(t.disp.y * dbu, 3)],
                    **measure(gates.transformed(t.inverted())), "region": act})
    loose = ((poly & _region(ly, top, ACTIV)) - covered - skip).merged()
    if not loose.is_empty():
        bb = loose.bbox()
        out.append({"cell": None, "kind": "gate", "at_um": [round(bb.left * dbu, 3), round(bb.bottom * dbu, 3)],
                    **measure(loose), "region": loose})
    return out


def _m1_device(ly, top, w_um: float, ng: int):
    """The Activ region of the transistor that is M1, found by measuring every
    nmos cell: gate count = ng and total gate width = W."""
    for d in mos_devices(ly, top):
        if d["kind"] == "nmos" and d["ng"] == ng and abs(d["w_um"] - w_um) < 1e-3:
            return d["region"]
    return None


# ------------------------------------------------------------------ device sizes
def sized_mos(sz: dict) -> list[dict]:
    """The LNA's transistors as sized: every entry `m<k>` of the sizes
    (lna/sizes.json: m1 the input device, m2 the cascode, m3 the bias
    mirror; lna/layout.py draws each as one nmos PCell, lna/schematic.py
    as instance M<k>), [{"name": "M<k>", "ng", "w_um", "l_um", "wf_um"}].
    Sizes without a transistor, or a transistor without a whole finger
    count >= 1 and a positive finite W and L, are a SignoffError naming it."""
    if not isinstance(sz, dict):
        raise SignoffError(f"LNA sizes: not a mapping ({type(sz).__name__})")
    out = []
    for key in sorted((k for k in sz if re.fullmatch(r"m\d+", str(k))), key=lambda k: int(k[1:])):
        m = sz[key]
        ng = m.get("ng") if isinstance(m, dict) else None
        w, l = (m.get(x) if isinstance(m, dict) else None for x in ("w_um", "l_um"))
        if not (isinstance(ng, int) and not isinstance(ng, bool) and ng >= 1):
            raise SignoffError(f"LNA sizes: transistor {key} has no whole finger count ng >= 1 ({ng!r})")
        for name, v in (("w_um", w), ("l_um", l)):
            if not (isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0):
                raise SignoffError(f"LNA sizes: transistor {key} has no positive {name} ({v!r})")
        out.append({"name": key.upper(), "ng": ng, "w_um": float(w), "l_um": float(l), "wf_um": round(w / ng, 6)})
    if not out:
        raise SignoffError("LNA sizes: no transistor (no entry m1, m2, ...): nothing to find in the layout")
    return out


def _same(a: float, b: float, dbu: float) -> bool:
    """Equal to the database unit: less than half a unit apart."""
    return abs(a - b) < dbu / 2


def fits(f: dict, w: dict, dbu: float = 0.001) -> bool:
    """A measured nmos PCell `f` is the sized transistor `w`: the same gate
    count, total width and length, and every finger W/ng wide and L long."""
    return (f["kind"] == "nmos" and f["ng"] == w["ng"] and _same(f["w_um"], w["w_um"], dbu)
            and all(_same(f[k], w["l_um"], dbu) for k in ("l_um", "l_max_um"))
            and all(_same(f[k], w["wf_um"], dbu) for k in ("wf_min_um", "wf_max_um")))


def match_devices(found: list[dict], want: list[dict], dbu: float = 0.001) -> dict:
    """Measured MOS PCells matched one to one against sized transistors:
    {"pass", "devices": each sized one with "found" (and "measured", the
    device that matched), "unexpected": every measured one left over,
    "reason"}.  Passes only when every sized transistor is found and
    nothing is left over."""
    keys = ("cell", "kind", "at_um", "ng", "w_um", "l_um", "l_max_um", "wf_um", "wf_min_um", "wf_max_um")
    left = [{k: f[k] for k in keys} for f in found]
    rows = []
    for w in want:
        hit = next((f for f in left if fits(f, w, dbu)), None)
        if hit:
            left.remove(hit)
        rows.append({**w, "found": hit is not None, **({"measured": hit} if hit else {})})
    missing = [f"{r['name']} (ng {r['ng']}, W {r['w_um']:g} um, L {r['l_um']:g} um)" for r in rows if not r["found"]]
    extra = [f"{u['kind']} {u['cell'] or '(no MOS PCell)'} at {u['at_um']} (ng {u['ng']}, W {u['w_um']:g} um, "
             f"L {u['l_um']:g}" + (f"-{u['l_max_um']:g}" if u["l_max_um"] != u["l_um"] else "") + " um"
             + (f", fingers {u['wf_min_um']:g}-{u['wf_max_um']:g} um" if u["wf_min_um"] != u["wf_max_um"] else "")
             + ")" for u in left]
    ok = not missing and not extra
    return {"pass": ok, "devices": rows, "unexpected": left,
            "reason": "" if ok else "; ".join(([f"not found: {', '.join(missing)}"] if missing else [])
                                             + ([f"unexpected: {', '.join(extra)}"] if extra else []))}


def devices(gds: Path, cell: str, sz: dict) -> dict:
    """Every MOS PCell of the LNA's layout (as stored), measured (gate count
    ng, total gate width W, gate length L, finger width W/ng: mos_devices)
    and matched one to one against every transistor of the sizes
    (sized_mos): passes only when each is found at its ng, W and L with
    every finger W/ng wide, and no other MOS (nor a gate outside one)
    exists.  "devices" names each sized transistor with "found",
    "unexpected" the layout's others, "reason" what fails.  A file that
    cannot be read, a file without the cell, or sizes without a transistor
    is a SignoffError naming it."""
    return check_devices(gds, cell, sized_mos(sz))


def check_devices(gds: Path, cell: str, want: list[dict], ignore=()) -> dict:
    """Every MOS PCell of `cell` in `gds` as stored (mos_devices; cells named
    with a prefix in `ignore` left out of the search for gates outside a
    PCell) matched one to one against the transistors `want` ({"name",
    "ng", "w_um", "l_um", "wf_um"} each): match_devices's record.  A file
    that cannot be read or without the cell is a SignoffError naming it."""
    ly, top = read_cell(gds, cell)
    return match_devices(mos_devices(ly, top, ignore), want, ly.dbu)


# ------------------------------------------------------------------ the LVS netlist's transistors
_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _number(v: str) -> float:
    """A SPICE number (144e-6, 144u, 0.13U); ValueError when it is none."""
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", v.strip().lower())
    if not m:
        raise ValueError(f"not a number: {v!r}")
    return float(m.group(1)) * _SI.get(m.group(2) or "", 1.0)


def netlist_mos(cdl: Path, subckt: str) -> list[dict]:
    """The MOS lines (first letter M) of `.subckt <subckt>` in a SPICE/CDL
    netlist, continuation lines joined: [{"name", "model", "ng", "w_um",
    "l_um", "m"}], a parameter the line does not state None (m: 1).  A file
    that cannot be read, without the subcircuit, or a parameter that is not
    a number is a SignoffError naming it."""
    try:
        text = Path(cdl).read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise SignoffError(f"netlist {cdl}: not readable ({e})") from None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    out, inside, seen = [], False, False
    for line in lines:
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == subckt.lower()
            seen = seen or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head[0] != "m":
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        par = {k.lower(): v for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
        if len(pos) < 5:
            raise SignoffError(f"netlist {cdl}: MOS line {tok[0]} has no four terminals and a model: {line.strip()}")
        try:
            num = {k: _number(par[k]) if k in par else None for k in ("w", "l", "ng", "m")}
        except ValueError as e:
            raise SignoffError(f"netlist {cdl}: MOS line {tok[0]}: {e}") from None
        ng = num["ng"]
        out.append({"name": tok[0], "model": pos[4], "ng": int(ng) if ng is not None and ng == int(ng) else ng,
                    "w_um": None if num["w"] is None else round(num["w"] * 1e6, 6),
                    "l_um": None if num["l"] is None else round(num["l"] * 1e6, 6),
                    "m": 1.0 if num["m"] is None else num["m"]})
    if not seen:
        raise SignoffError(f"netlist {cdl}: no .subckt {subckt}")
    return out


def netlist_devices(cdl: Path, subckt: str, sz: dict) -> dict:
    """The schematic side of the device check: every MOS line of the LNA's
    LVS netlist (written by xschem from the schematic) against the sizes
    (sized_mos): check_netlist.  The kit's LVS compares W*m and L only, so
    a schematic with M1 at 71 fingers of the same total width would pass
    it.  Sizes without a transistor are a SignoffError."""
    return check_netlist(cdl, subckt, sized_mos(sz))


def check_netlist(cdl: Path, subckt: str, want: list[dict]) -> dict:
    """Every MOS line of `.subckt <subckt>` in an LVS netlist against the
    transistors `want`, by name (the schematic's instance <name> is
    netlisted as M<name>: sizes entry m1 is instance M1, line MM1): model
    sg13_lv_nmos, ng, total W and L as sized, and m = 1.  Passes only when
    every sized transistor's line is there as sized and no other MOS line
    is.  The same report as match_devices: "devices" (each with "found" and
    the line it read as "netlist"), "unexpected", "reason".  A netlist that
    cannot be read, lacks the subcircuit or holds a parameter that is no
    number is a SignoffError naming it."""
    lines = netlist_mos(cdl, subckt)
    left = list(lines)
    rows = []
    for w in want:
        line = next((x for x in left if x["name"][1:].upper() == w["name"]), None)
        if line is not None:
            left.remove(line)
        ok = (line is not None and line["model"].lower() == MOS_MODEL and line["ng"] == w["ng"] and line["m"] == 1
              and line["w_um"] is not None and abs(line["w_um"] - w["w_um"]) < 1e-6
              and line["l_um"] is not None and abs(line["l_um"] - w["l_um"]) < 1e-6)
        rows.append({**w, "found": ok, "netlist": line})
    bad = [f"{r['name']} (sized ng {r['ng']}, W {r['w_um']:g} um, L {r['l_um']:g} um; "
           + ("no line" if r["netlist"] is None else
              "line {name} {model} ng={ng} W={w_um} um L={l_um} um m={m:g}".format(**r["netlist"])) + ")"
           for r in rows if not r["found"]]
    extra = ["{name} {model} ng={ng} W={w_um} um L={l_um} um m={m:g}".format(**x) for x in left]
    ok = not bad and not extra
    return {"pass": ok, "devices": rows, "unexpected": left,
            "reason": "" if ok else "; ".join(([f"not as sized: {', '.join(bad)}"] if bad else [])
                                             + ([f"unexpected: {', '.join(extra)}"] if extra else []))}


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
        r = {"guard_ring": guard_ring(Path(a.gds), "lna", sz["m1"]), "devices": devices(Path(a.gds), "lna", sz),
             "area": area(Path(a.gds), "lna")}
    except SignoffError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(json.dumps(r, indent=1))
    if a.out:
        Path(a.out).write_text(json.dumps(r, indent=1))
    return 0 if r["guard_ring"]["pass"] and r["devices"]["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
