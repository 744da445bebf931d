"""The kit's `inductor2` spiral extracted as plain wiring, to hold the
closed forms of orla/spiral.py against extraction.

What is extracted.  The PCell is instantiated with the exact w, s, d and
turns; its TopMetal2 (134/0), TopMetal1 (126/0) and TopVia2 (133/0) shapes
are copied flat into a cell of their own, and nothing else: the IND marker
(27/0), whose device class kpex has no mapping for, NoRCX (148/0), the nofill
and PWell-block layers and the PCell's own pin boxes are left out.  Each port
is labelled where the model puts it (orla.spiral.drawn: where the lead
crosses the IND marker's edge) on the lead's own metal, as the block's
layouts label TopMetal pins (text on <metal>/25, a 1 um pin box on
<metal>/2).  The schematic kpex's LVS reads holds the two pins and nothing
else.

Two terminals on one net.  Both labels sit on one net, which KLayout's LVS
names "LA,LB" (kpex writes "LA|LB"; its LVS of this cell reports the
netlists matching).  kpex 0.6.12 keeps a net of several labels as several
ports: every label inside a pin box becomes a vertex port of the net's
resistor network, named after its label (kpex rcx25/extraction_results.py,
NetworkNodeNames), so the R run's subcircuit has the ports LA and LB with
the network between them.  When every node of the network is a label's,
kpex ties a node carrying the net's own name to the first label through
1 mohm (LABEL_TIE_RESISTANCE): a dangling node that carries no current.
No gap is cut and no second tool is needed for the two terminals.

R_dc.  KLayout's R extractor (klayout.pex RNetExtractor, Algorithm.Tesselation:
a finite-volume solution on a triangulation, triangles of at most
TESS_MAX_AREA_UM2) on the drawn metal, with the sheet resistances and
TopVia2's resistance per cut from the kit's stack file (the values kpex's
tech file holds too: 11 and 18 mohm/sq, 1.1 ohm per cut) and each port as
the stub of lead metal beyond the IND edge (an equipotential contact whose
edge is the port line; a point contact would add its spreading resistance);
the network is reduced between LA and LB by nodal analysis (numpy).  On the
three spirals it converges from below: +0.02 to +0.06 % from triangles of
0.5 um2 to 0.25 um2, +0.15 to +0.26 % from 2 um2 to 0.5 um2.  kpex's own R
mode is not used for it: kpex 0.6.12 decomposes every wire with KLayout's
square-counting algorithm, which counts squares along x and y only (a
straight TopMetal2 bar 15 um x 302 um, 0.2200 ohm by its squares, read
0.2200 ohm along x, 0.1660 ohm turned by 30 or 60 degrees and 0.1115 ohm
turned by 45 degrees, measured here), so it counts the octagon's diagonal
sides short (0.80-0.84 of the tesselation's R_dc on the LNA's spirals).  On
a bar turned by 45 degrees KLayout 0.30.12's triangulation itself stops
with an internal error (dbPLCTriangulation.cc:244), raised here as
SignoffError; on the spirals it runs.

C to the substrate.  kpex's `--mode CC` (2.5D engine) on the same cell: the
sum of the capacitors between the spiral's net and the substrate net sub!;
a capacitor between any other pair of nodes is an error (there is no other
net).

Coupling.  `coupling_per_m` draws two parallel TopMetal2 lines (net A and
net B) of width w, spacing gap and length L, and takes kpex CC's capacitance
between A and B over L.  The kit states TopMetal2's sidewall coupling in its
Magic extraction file (libs.tech/magic/ihp-sg13g2-extract.tech,
`defaultsidewall allm7 metal7 227.323 1.893`: 227.323 aF/um over
s + 1.893 um, `kit_sidewall_f_per_m`); kpex 0.6.12 writes that coefficient
halved (rcx25/c/sidewall_and_fringe_extractor.py emit_sidewall divides by
two for the one-sided count and once more, "the coefficient is the value
for both edges") and nothing else: 28.47 aF/um at s = 2.1 um, 14.40 aF/um at
6.0 um, where the kit's coefficient gives 56.93 and 28.80 aF/um.  The gap's
parallel plate alone, eps t / s with the kit's stack file (4.1, 3 um), is
51.9 aF/um at 2.1 um.  The spiral model's turn-to-turn coupling is held
against the kit's coefficient at the drawn spacing (gate
spiral_turn_coupling).

Every kpex run is single-threaded in its own folder and machine slot
(orla/signoff.py run_pex); the two runs of one spiral are started side by
side.  A run that writes no netlist, a netlist without the expected ports
or nets, or a network that does not join LA to LB raises SignoffError.

Measured here (python -m pytest tests/test_spiral_pex.py -s on the spirals
of lna/sizes.json as the main job at f4c4295 sized them, 2026-12-18;
ratio = extraction / model):

  spiral (w, s, d, nr) um    R_dc: model   tesselation (ratio)   C_sub: model   kpex CC (ratio)
  6, 2.1, 189.84, 3 (L_g)    4.903 ohm     4.844 (0.988)         107.5 fF       124.9 (1.162)
  15, 2.1, 143.72, 1 (L_s)   0.426 ohm     0.410 (0.963)          74.8 fF        63.8 (0.853)
  6, 2.1, 215.45, 2 (L_D)    3.546 ohm     3.508 (0.989)          95.7 fF       100.5 (1.050)

  two TopMetal2 lines, w 6 um, L 300 um   model      kit's coefficient   kpex CC
  gap 2.1 um                              63.95      56.93               28.47 aF/um
The model takes t = 3 um, h = 11.63 um (TopMetal2's bottom in the kit's
stack file, from the bottom of its lowest layer) and er = 4.1; the pair lies
outside the two-line formula's stated range (s/h = 0.18 at 2.1 um, below
0.5; t/h = 0.26, below 0.3).  kpex's own stack puts TopMetal2's bottom at
11.23 um.  Each kpex run took 8 to 13 s on one core (KLayout's LVS inside
it 6 to 11 s), the tesselation about 2 s per spiral, on a machine shared
with other runs."""
from __future__ import annotations

import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from orla import env, pex, process, signoff
from orla.reduce import value
from orla.signoff import SignoffError
from orla.spiral import GeometryError

CELL = "spiral"
PAIR_CELL = "lines"
SUBSTRATE = "sub!"                  # kpex's substrate net for ihp-sg13g2 (its tech file)
LAYERS = {"TopMetal2": (134, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0)}
TEXT_DT, PIN_DT = 25, 2             # <metal>/25 label text, <metal>/2 pin box
PIN_HALF_UM = 0.5                   # the pin box: 1 um square at the label (lna/layout.py Builder.label)
TESS_MAX_AREA_UM2 = 0.5             # largest triangle of the tesselation cross-check
TESS_MIN_B = 0.3                    # KLayout's triangle quality bound (its default)
STUB_REACH_UM = 5.0                 # how far beyond the port line the port's stub is looked for



def _pin_box(db, x, y):
    return db.DBox(x - PIN_HALF_UM, y - PIN_HALF_UM, x + PIN_HALF_UM, y + PIN_HALF_UM)


def _label(db, ly, top, layer, text, x, y):
    g = LAYERS[layer][0]
    top.shapes(ly.layer(g, TEXT_DT)).insert(db.DText(text, db.DTrans(x, y)))
    top.shapes(ly.layer(g, PIN_DT)).insert(_pin_box(db, x, y))


def spiral_layout(w_um: float, s_um: float, d_um: float, nr: int, gds: Path) -> dict:
    """Write `gds` (cell CELL): the PCell's TopMetal2, TopMetal1 and TopVia2
    shapes, flat, and the labels LA and LB at the model's ports on the
    leads' metal.  Returns {"ports": {name: (x, y, layer)}, "area_um2": drawn
    area per layer, "lead_dir": {name: unit vector from the port into the
    winding}}."""
    from orla.spiral import drawn, pcell
    from orla.pcells import PCELL_LOCK
    d = drawn(w_um, s_um, d_um, nr)
    with PCELL_LOCK:                    # the kit's PCell code: one at a time in a process
        db, src, pc = pcell(w_um, s_um, d_um, nr)
    ly = db.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(CELL)
    area = {}
    for name, (g, dt) in LAYERS.items():
        reg = db.Region(pc.begin_shapes_rec(src.layer(g, dt)))
        top.shapes(ly.layer(g, dt)).insert(reg)
        area[name] = reg.merged().area() * ly.dbu ** 2
    if not area["TopMetal2"]:
        raise GeometryError(f"the PCell drew no TopMetal2 for w={w_um} s={s_um} d={d_um} nr={nr}")
    lead = {"LA": d.segments[0].layer, "LB": d.segments[-1].layer}
    ports = {}
    for name, (x, y) in d.ports.items():
        x, y = round(float(x) / ly.dbu) * ly.dbu, round(float(y) / ly.dbu) * ly.dbu
        metal = db.Region(top.begin_shapes_rec(ly.layer(*LAYERS[lead[name]])))
        probe = db.Region(_pin_box(db, x, y).to_itype(ly.dbu))
        if (probe - metal).area():
            raise GeometryError(f"port {name}'s pin box at ({x:.3f}, {y:.3f}) um is not all on the "
                                f"{lead[name]} lead")
        _label(db, ly, top, lead[name], name, x, y)
        ports[name] = (x, y, lead[name])
    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds))
    return {"ports": ports, "area_um2": area, "lead_dir": {
        "LA": tuple(np.subtract(d.segments[0].b, d.segments[0].a) / d.segments[0].length_um),
        "LB": tuple(np.subtract(d.segments[-1].a, d.segments[-1].b) / d.segments[-1].length_um)}}


def pair_layout(w_um: float, gap_um: float, length_um: float, gds: Path) -> dict:
    """Write `gds` (cell PAIR_CELL): two TopMetal2 lines along x, width w,
    edge-to-edge spacing gap, length L; labels A and B at their middles."""
    from orla.pcells import klayout_db
    db = klayout_db()
    if not (w_um > 0 and gap_um > 0 and length_um > 4 * PIN_HALF_UM):
        raise GeometryError(f"line pair w={w_um} gap={gap_um} L={length_um} um")
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(PAIR_CELL)
    li = ly.layer(*LAYERS["TopMetal2"])
    ya, yb = -(gap_um + w_um) / 2, (gap_um + w_um) / 2
    for name, y in (("A", ya), ("B", yb)):
        top.shapes(li).insert(db.DBox(0, y - w_um / 2, length_um, y + w_um / 2))
        _label(db, ly, top, "TopMetal2", name, length_um / 2, y)
    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds))
    return {"w_um": w_um, "gap_um": gap_um, "length_um": length_um}


# --------------------------------------------------------------------------- netlists
def _elements(text: str, cell: str, kind: str) -> tuple[list, list]:
    """The two-node elements of `kind` ("R" or "C") in kpex's `.SUBCKT cell`
    text: [(node, node, value)], and the subcircuit's ports.  Any other
    element line is an error (the cell holds wiring only)."""
    text, ports = pex.sanitize(text, cell)
    out, inside = [], False
    for l in text.splitlines():
        tok = l.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            inside = tok[1] == cell
            continue
        if tok[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if tok[0][:1].upper() != kind or len(tok) != 4:
            raise SignoffError(f"kpex netlist of {cell}: unexpected line {l!r} (only {kind} elements)")
        v = value(tok[3])
        if not (math.isfinite(v) and v > 0):
            raise SignoffError(f"kpex netlist of {cell}: {l!r} is not a positive value")
        out.append((tok[1], tok[2], v))
    if not out:
        raise SignoffError(f"kpex netlist of {cell} holds no {kind} element")
    return out, ports


def resistance_between(elements: list, a: str, b: str) -> float:
    """Resistance between nodes a and b of a resistor network [(n1, n2, ohm)]
    (nodal analysis: the piece connected to a, b grounded, 1 A into a).
    Elements may be negative (a reduced network's); the result must be a
    positive finite number.  Raises SignoffError when a or b is missing or
    the two are not connected."""
    nodes = sorted({n for e in elements for n in e[:2]})
    for n in (a, b):
        if n not in nodes:
            raise SignoffError(f"node {n!r} is not in the resistor network ({len(nodes)} nodes)")
    if a == b:
        raise SignoffError(f"resistance between a node and itself ({a!r})")
    idx = {n: i for i, n in enumerate(nodes)}
    parent = list(range(len(nodes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for n1, n2, _ in elements:
        parent[find(idx[n1])] = find(idx[n2])
    if find(idx[a]) != find(idx[b]):
        raise SignoffError(f"nodes {a!r} and {b!r} are not connected by the resistor network")
    piece = [i for i in range(len(nodes)) if find(i) == find(idx[a])]
    pos = {i: k for k, i in enumerate(piece)}
    G = np.zeros((len(piece), len(piece)))
    for n1, n2, r in elements:
        i, j = idx[n1], idx[n2]
        if i == j or i not in pos:
            continue
        g = 1.0 / r
        i, j = pos[i], pos[j]
        G[i, i] += g
        G[j, j] += g
        G[i, j] -= g
        G[j, i] -= g
    keep = [k for k in range(len(piece)) if k != pos[idx[b]]]
    rhs = np.zeros(len(keep))
    ka = keep.index(pos[idx[a]])
    rhs[ka] = 1.0
    try:
        v = np.linalg.solve(G[np.ix_(keep, keep)], rhs)
    except np.linalg.LinAlgError as e:
        raise SignoffError(f"resistor network between {a!r} and {b!r} is singular: {e}") from None
    r = float(v[ka])
    if not (math.isfinite(r) and r > 0):
        raise SignoffError(f"resistance between {a!r} and {b!r} came out {r!r}")
    return r


def capacitances(text: str, cell: str) -> dict:
    """{(node, node) sorted: farads} of kpex's C text of `.SUBCKT cell`
    (parallel capacitors summed)."""
    els, _ = _elements(text, cell, "C")
    caps = {}
    for n1, n2, c in els:
        k = tuple(sorted((n1, n2)))
        caps[k] = caps.get(k, 0.0) + c
    return caps


# --------------------------------------------------------------------------- tesselation
def tesselation_r(gds: Path, cell: str, ports: dict, lead_dir: dict,
                  max_area_um2: float = TESS_MAX_AREA_UM2) -> dict:
    """R_dc between the ports of a flat spiral cell by KLayout's R extractor
    (klayout.pex RNetExtractor) with Algorithm.Tesselation on TopMetal2 and
    TopMetal1 and TopVia2 between them, sheet resistances and resistance per
    cut from the kit's stack file.  Each port is the lead metal beyond its
    port line (within STUB_REACH_UM), a polygon port: the resistance is
    counted from port line to port line, as the model counts it.  Returns
    {"r_ohm", "nodes", "max_area_um2", "stub_area_um2"}."""
    import klayout.db as kdb
    import klayout.pex as klp
    st = process.stack()
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise SignoffError(f"{gds} has no cell {cell}")
    dbu = ly.dbu
    key = {"TopMetal2": 1, "TopMetal1": 2, "TopVia2": 3}
    regions = {key[n]: kdb.Region(top.begin_shapes_rec(ly.layer(*g))).merged() for n, g in LAYERS.items()}
    tech = klp.RExtractorTech()
    for name in ("TopMetal2", "TopMetal1"):
        c = klp.RExtractorTechConductor()
        c.layer = key[name]
        c.resistance = st["conductors"][name]["rsh_ohm"]
        c.algorithm = klp.Algorithm.Tesselation
        c.triangulation_max_area = max_area_um2
        c.triangulation_min_b = TESS_MIN_B
        tech.add_conductor(c)
    cuts = regions[3]
    if cuts.count():
        areas = {round(p.area() * dbu * dbu, 6) for p in cuts.each()}
        if len(areas) != 1:
            raise GeometryError(f"TopVia2 cuts of {len(areas)} sizes: {sorted(areas)} um2")
        v = klp.RExtractorTechVia()
        v.cut_layer, v.bottom_conductor, v.top_conductor = key["TopVia2"], key["TopMetal1"], key["TopMetal2"]
        v.resistance = st["vias"]["TopVia2"]["rpv_ohm"] * areas.pop()       # ohm um2, per cut area
        tech.add_via(v)
    polygon_ports, which, stub_area = {}, {}, {}
    for name, (x, y, layer) in ports.items():
        u = np.array(lead_dir[name], float)             # from the port into the winding
        n = np.array([-u[1], u[0]])
        p0, wide, reach = np.array([x, y]), STUB_REACH_UM * 10, STUB_REACH_UM
        pts = [p0 + n * wide, p0 + n * wide - u * reach, p0 - n * wide - u * reach, p0 - n * wide]
        box = kdb.Region(kdb.DPolygon([kdb.DPoint(*p) for p in pts]).to_itype(dbu))
        stub = regions[key[layer]] & box
        # the stub of this lead only: the piece under the port's own pin box
        probe = kdb.Region(_pin_box(kdb, x, y).to_itype(dbu))
        stub = stub.interacting(probe)
        if stub.count() != 1 or not stub.area():
            raise GeometryError(f"port {name}: {stub.count()} pieces of lead metal beyond the port line")
        stub_area[name] = stub.area() * dbu * dbu
        lst = polygon_ports.setdefault(key[layer], [])
        which[(key[layer], len(lst))] = name
        lst.append(next(stub.each()))
    try:
        nw = klp.RNetExtractor(dbu).extract(tech, regions, {}, polygon_ports)
    except RuntimeError as e:
        raise SignoffError(f"KLayout's tesselation of {gds} stopped: {e}") from None
    node_of = {}
    els = []
    for e in nw.each_element():
        r = e.resistance()
        if r == math.inf:
            continue            # an element of zero conductance (KLayout gives it an infinite resistance): open
        els.append((str(e.a().object_id()), str(e.b().object_id()), r))
    for nd in nw.each_node():
        if nd.type() == klp.RNodeType.PolygonPort:
            node_of[which[(nd.layer(), nd.port_index())]] = str(nd.object_id())
    if set(node_of) != set(ports):
        raise SignoffError(f"tesselation network has ports {sorted(node_of)}, not {sorted(ports)}")
    if any(not math.isfinite(r) or r == 0 for _, _, r in els):
        raise SignoffError("tesselation network holds a zero, NaN or negative infinite resistance")
    a, b = sorted(ports)
    return {"r_ohm": resistance_between(els, node_of[a], node_of[b]),
            "nodes": sum(1 for _ in nw.each_node()), "max_area_um2": max_area_um2, "stub_area_um2": stub_area}


# --------------------------------------------------------------------------- extraction
def _kpex(kpex):
    return Path(kpex) if kpex else signoff.setup_kpex_venv()


def _timed_pex(gds, cdl, cell, run_dir, kpex, mode):
    t0 = time.time()
    p = signoff.run_pex(gds, cdl, cell, run_dir, kpex, mode=mode)
    return p.read_text(), time.time() - t0


def extract(w_um: float, s_um: float, d_um: float, nr: int, out_dir: Path, kpex: Path | None = None) -> dict:
    """The inductor2 spiral (w, s, d, nr) extracted as wiring, into out_dir:
    layout/ (GDS and schematic), kpex_cc/ (kpex --mode CC), the tesselation
    and spiral_pex.json.  Returns

        {"r_dc_ohm": KLayout tesselation, LA to LB,
         "c_sub_f":  kpex CC, the spiral net to sub!,
         "ports", "area_um2", "tess", "seconds": {"kpex_cc", "tess"}, "files"}

    (seconds: wall time of each run, its wait for a machine slot included)."""
    out = Path(out_dir).resolve()
    kp = _kpex(kpex)
    gds, cdl = out / "layout" / f"{CELL}.gds", out / "layout" / f"{CELL}.cdl"
    lay = spiral_layout(w_um, s_um, d_um, nr, gds)
    cdl.write_text(f"* inductor2 w={w_um}u s={s_um}u d={d_um}u nr_r={nr} as wiring: two labels on one net\n"
                   f".SUBCKT {CELL} LA LB\n.ENDS {CELL}\n")
    text, t_cc = _timed_pex(gds, cdl, CELL, out / "kpex_cc", kp, "CC")
    caps = capacitances(text, CELL)
    nets = sorted({n for k in caps for n in k})
    if SUBSTRATE not in nets or len(nets) != 2:
        raise SignoffError(f"kpex's CC run of the spiral has nets {nets}: one spiral net and {SUBSTRATE} expected")
    c_sub = sum(caps.values())
    t0 = time.time()
    with env.slot():
        tess = tesselation_r(gds, CELL, lay["ports"], lay["lead_dir"])
    t_tess = time.time() - t0
    r = {"w_um": w_um, "s_um": s_um, "d_um": d_um, "nr": int(nr),
         "r_dc_ohm": tess["r_ohm"], "c_sub_f": c_sub,
         "ports": {k: list(v) for k, v in lay["ports"].items()}, "area_um2": lay["area_um2"], "tess": tess,
         "seconds": {"kpex_cc": round(t_cc, 1), "tess": round(t_tess, 1)},
         "files": {"gds": str(gds), "cdl": str(cdl), "kpex_cc": str(out / "kpex_cc" / f"{CELL}.pex.spice")}}
    (out / "spiral_pex.json").write_text(json.dumps(r, indent=1))
    return r


MAGIC_EXTRACT_REL = "libs.tech/magic/ihp-sg13g2-extract.tech"


def kit_sidewall_f_per_m(gap_um: float, layer: str = "metal7") -> float:
    """The kit's sidewall coupling per length of two lines of `layer` (Magic's
    name; metal7 is TopMetal2) at edge spacing gap: its Magic extraction
    file's `defaultsidewall <types> <layer> <cap> <offset>` in the typical
    section (`variants ()`; the others are its high- and low-capacitance
    corners), cap / (gap + offset) aF/um.  A missing file, section or line,
    or more than one line, is an error."""
    import re
    p = env.kit() / MAGIC_EXTRACT_REL
    if not p.is_file():
        raise SignoffError(f"the kit's Magic extraction file {MAGIC_EXTRACT_REL} is missing")
    section, hits, seen = None, [], False
    for line in p.read_text().splitlines():
        m = re.match(r"^\s*variants\s+(.*?)\s*$", line)
        if m:
            section = m.group(1)
            seen |= section == "()"
            continue
        m = re.match(rf"^\s*defaultsidewall\s+\S+\s+{re.escape(layer)}\s+(\S+)\s+(\S+)\s*$", line)
        if m and section == "()":
            hits.append(m.groups())
    if not seen:
        raise SignoffError(f"{MAGIC_EXTRACT_REL}: no typical section (variants ())")
    if len(hits) != 1:
        raise SignoffError(f"{MAGIC_EXTRACT_REL}: {len(hits)} typical defaultsidewall lines for {layer} (one expected)")
    try:
        cap, off = float(hits[0][0]), float(hits[0][1])
    except ValueError:
        raise SignoffError(f"{MAGIC_EXTRACT_REL}: defaultsidewall {layer} {hits[0]} is not two numbers") from None
    if not (math.isfinite(cap) and cap > 0 and math.isfinite(off) and gap_um + off > 0):
        raise SignoffError(f"{MAGIC_EXTRACT_REL}: defaultsidewall {layer} {hits[0]} is not a coefficient")
    return cap / (gap_um + off) * 1e-18 / 1e-6


def coupling_per_m(w_um: float, gap_um: float, length_um: float, out_dir: Path, kpex: Path | None = None) -> dict:
    """Two parallel TopMetal2 lines (pair_layout) extracted by kpex --mode CC
    in out_dir/kpex_cc.  Returns {"f_per_m": C(A, B) / L, "c_ab_f", "c_sub_f":
    {"A", "B"}, "seconds", ...} (writes out_dir/coupling.json)."""
    out = Path(out_dir).resolve()
    kp = _kpex(kpex)
    gds, cdl = out / "layout" / f"{PAIR_CELL}.gds", out / "layout" / f"{PAIR_CELL}.cdl"
    geo = pair_layout(w_um, gap_um, length_um, gds)
    cdl.write_text(f"* two TopMetal2 lines w={w_um}u gap={gap_um}u L={length_um}u\n"
                   f".SUBCKT {PAIR_CELL} A B\n.ENDS {PAIR_CELL}\n")
    text, sec = _timed_pex(gds, cdl, PAIR_CELL, out / "kpex_cc", kp, "CC")
    caps = capacitances(text, PAIR_CELL)
    want = {("A", "B"), ("A", SUBSTRATE), ("B", SUBSTRATE)}
    if set(caps) != want:
        raise SignoffError(f"kpex's CC run of the line pair: capacitors between {sorted(caps)}, "
                           f"not {sorted(want)}")
    r = {**geo, "f_per_m": caps[("A", "B")] / (length_um * 1e-6), "c_ab_f": caps[("A", "B")],
         "c_sub_f": {n: caps[(n, SUBSTRATE)] for n in ("A", "B")},
         "seconds": round(sec, 1),
         "files": {"gds": str(gds), "kpex_cc": str(out / "kpex_cc" / f"{PAIR_CELL}.pex.spice")}}
    (out / "coupling.json").write_text(json.dumps(r, indent=1))
    return r
