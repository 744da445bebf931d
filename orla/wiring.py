"""Wiring inductance in an extracted view: a model of the drawn wires of
the supply, ground and RF nets, added beside kpex's resistors.

kpex (2.5D) extracts wiring R and C only.  Its resistor network joins nodes
(via arrays, pins, device terminals) by resistors, each the resistance of
the conductor between its two nodes on one layer; its report (the .rdb
beside the netlist) gives every node's box and layer and every resistor's
two nodes.  For every same-layer resistor of the chosen nets this model:

* finds the drawn route between the two node boxes: the layer's merged
  shapes split into rectangles (KLayout's decomposition), the shortest chain
  of touching rectangles between the node boxes (Dijkstra, centre to centre
  through the shared edges' midpoints), drawn as straight runs with
  Manhattan corners; each run's width is the drawn width across it, its
  thickness and height the kit's stack (orla/process.py);
* takes the route's partial inductance by the Greenhouse sum of its runs
  (orla/partial_l.py: Grover's bar self-inductance, Grover's parallel
  filaments with the geometric mean distance where they are close, Neumann's
  integral at an angle; Ruehli's partial inductance, so that each element's
  return path is whatever the circuit gives it), and the route's resistance
  from the sheet resistance (rho_s sum l/w): its time constant
  tau = L / R_drawn;
* puts L = tau R_kpex in series with the resistor.  A net's resistors on
  one polygon are, in kpex's network, a star-mesh (Y-Delta) transform of the
  polygon's conduction paths; impedances R (1 + j w tau) with one tau per
  wire transform the same way, so the wire's self-inductance survives the
  transform where a route-by-route inductance would count shared stretches
  twice;
* couples resistors on different polygons (other nets, or the same net on
  another layer or piece) by their routes' mutual partial inductance
  (parallel and inclined runs), as K elements where |k| >= K_MIN; the
  inductance matrix must stay positive definite (passive) or the model is
  refused.

Accuracy: Grover's and Greenhouse's closed forms are exact for straight
filaments and within about 1 % for bars whose length exceeds their section
(orla/spiral.py holds the same sums against the spirals' own extraction);
the routes are the drawn conductors' centre lines, which at corners and
T-junctions differ from the current's true path by about a width, so a
route's L is good to about w / l (5-10 % on the 4 um wide, 50-600 um long
trunks here).  Left out: resistors shorter than MIN_LEN_UM (below ~10 pH
each), vias (their few pH), and the spirals (modelled in orla/spiral.py).
The model's resistance of each route against kpex's is reported
(r_drawn_ohm beside r_kpex_ohm): the two agree on a single route and kpex's
is higher on a branch of a transformed star."""
from __future__ import annotations

import gzip
import heapq
import math
import re
from pathlib import Path

import numpy as np

from orla import partial_l, process, reduce
from orla.signoff import SignoffError

MIN_LEN_UM = 10.0          # routes shorter than this carry no inductance in the model
# A route is a wire when kpex's resistance and the drawn route's agree within
# this ratio (kpex / drawn); across a plate (a MIM plate, a wide strap) kpex's
# mesh resistors are many times the straight route's and carry no wire's
# inductance: they are left out and counted
WIRE_RATIO = (0.5, 2.0)
K_MIN = 0.01               # couplings below this are left out
GDS_LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
              "TopMetal1": (126, 0), "TopMetal2": (134, 0)}


def node_name(net: str, node: str) -> str:
    """A kpex node as it reads in the sanitized netlist (orla/pex.py
    sanitize: '$' becomes '_')."""
    return node if node == net else f"{net}.{node}".replace("$", "_")


def read_report(path) -> tuple[dict, list]:
    """kpex's extraction report (.rdb, gzip or plain): nodes {(net, node):
    {"kind", "layer", "box": (x1, y1, x2, y2) um}} and the resistors
    [(net, node_a, layer_a, node_b, layer_b, ohm)]."""
    p = Path(path)
    if not p.is_file():
        raise SignoffError(f"wiring model: kpex's report {p} is missing")
    raw = p.read_bytes()
    text = (gzip.decompress(raw) if raw[:2] == b"\x1f\x8b" else raw).decode("utf-8", "replace")
    nodes, elems = {}, []
    for cat, vals in re.findall(r"<item>.*?<category>(.*?)</category>.*?<values>(.*?)</values>", text, re.S):
        m = re.match(r"'\[R\] Extraction Result'\.Networks\.'Net (\S+)'\.Nodes\.'\[(.*?)\] (\S+), port net (\S+), "
                     r"layer (\S+)'", cat)
        if m:
            pts = re.search(r"polygon: \((.*?)\)", vals)
            if pts:
                xy = [tuple(map(float, q.split(","))) for q in pts.group(1).split(";")]
            else:
                q = re.search(r"point: ([-\d.e]+),([-\d.e]+)", vals)
                if not q:
                    raise SignoffError(f"wiring model: node {m.group(3)} of net {m.group(1)} has no location")
                xy = [(float(q.group(1)), float(q.group(2)))]
            xs, ys = [a for a, _ in xy], [b for _, b in xy]
            node = m.group(1) if m.group(2) == "Pin" else m.group(3)
            nodes[(m.group(1), node)] = {"kind": m.group(2), "layer": m.group(5),
                                         "box": (min(xs), min(ys), max(xs), max(ys))}
            continue
        m = re.match(r"'\[R\] Extraction Result'\.Networks\.'Net (\S+)'\.Elements\.'(\S+) \((\S+)\) .*? (\S+) "
                     r"\((\S+)\): ([-+\d.eE]+) (\S*?)(?:\\316\\251|\u03a9)", cat)
        if m:
            scale = {"": 1.0, "m": 1e-3, "k": 1e3}.get(m.group(7))
            if scale is None:
                raise SignoffError(f"wiring model: resistor value unit {m.group(7)!r} in {cat[:120]} not read")
            elems.append((m.group(1), m.group(2), m.group(3), m.group(4), m.group(5), float(m.group(6)) * scale))
    if not nodes or not elems:
        raise SignoffError(f"wiring model: kpex's report {p} holds no resistor network")
    return nodes, elems


class Layer:
    """One metal layer of the layout: its merged shapes as rectangles and
    which of them touch (the route graph)."""

    def __init__(self, db, cell, gds_layer, layout):
        reg = db.Region(cell.begin_shapes_rec(layout.layer(*gds_layer))).merged()
        rects = []
        for poly in reg.each():
            # horizontal slabs: rectangles on a Manhattan layout (a sloped
            # piece counts as its box)
            for piece in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                rects.append(piece.bbox())
        dbu = layout.dbu
        self.r = np.array([[b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu] for b in rects], float)
        self._adj = None

    def adjacency(self):
        if self._adj is None:
            r = self.r
            adj = [[] for _ in range(len(r))]
            order = np.argsort(r[:, 0])
            xs = r[order, 0]
            for i in range(len(r)):
                hi = np.searchsorted(xs, r[i, 2], side="right")
                for j in order[:hi]:
                    if j == i:
                        continue
                    x1, x2 = max(r[i, 0], r[j, 0]), min(r[i, 2], r[j, 2])
                    y1, y2 = max(r[i, 1], r[j, 1]), min(r[i, 3], r[j, 3])
                    if x1 <= x2 and y1 <= y2 and (x2 - x1 > 1e-6 or y2 - y1 > 1e-6):
                        adj[i].append((int(j), ((x1 + x2) / 2, (y1 + y2) / 2)))
            self._adj = adj
        return self._adj

    def containing(self, pt) -> list[int]:
        x, y = pt
        tol = 1e-3
        return [int(i) for i in np.nonzero((self.r[:, 0] - tol <= x) & (x <= self.r[:, 2] + tol) &
                                           (self.r[:, 1] - tol <= y) & (y <= self.r[:, 3] + tol))[0]]

    def route(self, a, b) -> list[tuple[float, float]] | None:
        """Shortest chain of touching rectangles from point a to point b:
        the polyline a -> shared-edge midpoints -> b with Manhattan corners
        (None when they are not on one polygon)."""
        sa, sb = self.containing(a), set(self.containing(b))
        if not sa or not sb:
            return None
        adj = self.adjacency()
        dist = {i: 0.0 for i in sa}
        prev = {i: (None, a) for i in sa}
        heap = [(0.0, i, a) for i in sa]
        done = set()
        end = None
        while heap:
            d, i, p = heapq.heappop(heap)
            if i in done:
                continue
            done.add(i)
            if i in sb:
                end = i
                break
            for j, q in adj[i]:
                nd = d + abs(q[0] - p[0]) + abs(q[1] - p[1])
                if nd < dist.get(j, math.inf):
                    dist[j] = nd
                    prev[j] = (i, q)
                    heapq.heappush(heap, (nd, j, q))
        if end is None:
            return None
        pts = [b]
        i = end
        while i is not None:
            pi, q = prev[i]
            pts.append(q)
            i = pi
        pts.reverse()                                     # a ... b
        out = [pts[0]]
        for q in pts[1:]:
            p = out[-1]
            if abs(q[0] - p[0]) > 1e-6 and abs(q[1] - p[1]) > 1e-6:
                out.append((q[0], p[1]))                  # Manhattan corner
            if math.dist(out[-1], q) > 1e-6:
                out.append(q)
        return merge_runs(out)

    def width(self, p, q) -> float:
        """Drawn width across the run p -> q: the median of the extents
        perpendicular to the run at 10, 30, 50, 70 and 90 % of its length
        (a T-junction or a pad along the run widens one of them)."""
        return float(np.median([self._width_at(p, q, s) for s in (0.1, 0.3, 0.5, 0.7, 0.9)]))

    def _width_at(self, p, q, s) -> float:
        mx, my = p[0] + s * (q[0] - p[0]), p[1] + s * (q[1] - p[1])
        horiz = abs(q[0] - p[0]) >= abs(q[1] - p[1])
        ids = self.containing((mx, my))
        if not ids:
            raise SignoffError(f"wiring model: a route's middle ({mx:.2f}, {my:.2f}) is off its layer")
        r = self.r[ids]
        if horiz:                                         # extent in y, following touching rectangles
            lo, hi = r[:, 1].min(), r[:, 3].max()
            lo, hi = self._extend(mx, lo, hi, axis=1)
        else:
            lo, hi = r[:, 0].min(), r[:, 2].max()
            lo, hi = self._extend(my, lo, hi, axis=0)
        return hi - lo

    def _extend(self, c, lo, hi, axis):
        """Grow [lo, hi] across the line at c through rectangles that cover c
        and touch the span (a wide conductor split into slabs)."""
        r = self.r
        other = 0 if axis == 1 else 1
        cov = (r[:, other] <= c + 1e-6) & (c - 1e-6 <= r[:, other + 2])
        grown = True
        while grown:
            grown = False
            m = cov & (r[:, axis] <= hi + 1e-6) & (r[:, axis + 2] >= lo - 1e-6)
            nlo, nhi = min(lo, r[m, axis].min()), max(hi, r[m, axis + 2].max())
            if nlo < lo - 1e-9 or nhi > hi + 1e-9:
                lo, hi, grown = nlo, nhi, True
        return lo, hi


def merge_runs(pts: list) -> list:
    """Collinear consecutive points merged: the route as straight runs."""
    out = [pts[0]]
    for q in pts[1:]:
        if len(out) >= 2:
            p0, p1 = out[-2], out[-1]
            d1 = (p1[0] - p0[0], p1[1] - p0[1])
            d2 = (q[0] - p1[0], q[1] - p1[1])
            if abs(d1[0] * d2[1] - d1[1] * d2[0]) < 1e-9 and d1[0] * d2[0] + d1[1] * d2[1] > 0:
                out[-1] = q
                continue
        out.append(q)
    return out


def centre(box) -> tuple[float, float]:
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def model(text: str, report, gds, cell: str, nets, min_len_um: float = MIN_LEN_UM, k_min: float = K_MIN,
          db=None, parsed: tuple | None = None) -> tuple[str, dict]:
    """The extracted subcircuit `cell` (sanitized text) with the wiring
    inductance of the resistors of `nets` (see the module text).  report:
    kpex's .rdb (parsed: read_report's result, when already read); gds:
    the layout kpex extracted.  Returns the text and the
    model's record: {"elements": [{net, layer, r_kpex_ohm, r_drawn_ohm,
    length_um, width_um, l_ph, name}], "couplings", "k_min", "min_len_um",
    "left_out": {count, length_um}, "total_l_ph": {net: pH}}."""
    from orla.pcells import klayout_db, read_stored
    db = db or klayout_db()
    nodes, elems = parsed or read_report(report)
    try:
        ly = read_stored(gds)          # the geometry kpex extracted, never the PCell library's rebuild of it
    except (OSError, ValueError, RuntimeError) as e:
        raise SignoffError(f"wiring model: layout {gds} not readable ({e})") from None
    top = ly.cell(cell) or ly.top_cell()
    stack = process.stack()["conductors"]
    layers = {}
    chosen, short, plates = [], [], []
    lines = text.splitlines()
    index = {}
    for i, l in enumerate(lines):
        tok = l.split()
        if len(tok) >= 4 and tok[0][:1] in "Rr":
            index.setdefault(frozenset((tok[1], tok[2])), []).append(i)
    name_of = netlist_names(text, elems)
    used = set()
    for net, na, la, nb, lb, ohm in elems:
        if net not in nets or la != lb or la not in GDS_LAYERS or ohm <= 0:
            continue
        a, b = nodes.get((net, na)), nodes.get((net, nb))
        if a is None or b is None:
            raise SignoffError(f"wiring model: resistor {na} - {nb} of net {net} has a node the report does not place")
        if math.dist(centre(a["box"]), centre(b["box"])) < min_len_um / 2:
            short.append(ohm)
            continue
        # the netlist's resistor between the two nodes: the report rounds its
        # values, so the one nearest the report's value (within its rounding);
        # the route runs from the line's first node to its second (the
        # inductor's sense, which the couplings' signs follow), whichever way
        # the report lists the two
        key = frozenset((name_of(net, na), name_of(net, nb)))
        hits = sorted((i for i in index.get(key, []) if i not in used),
                      key=lambda i: abs(reduce.value(lines[i].split()[3]) - ohm))
        if not hits or abs(reduce.value(lines[hits[0]].split()[3]) - ohm) > 0.01 * ohm + 1e-3:
            raise SignoffError(f"wiring model: no resistor of {ohm} ohm between {sorted(key)} in the netlist")
        line = hits[0]
        if lines[line].split()[1] != name_of(net, na):
            na, nb, a, b = nb, na, b, a
        if la not in layers:
            layers[la] = Layer(db, top, GDS_LAYERS[la], ly)
        path = layers[la].route(centre(a["box"]), centre(b["box"]))
        if path is None:
            raise SignoffError(f"wiring model: no drawn route on {la} between {na} and {nb} of net {net}")
        runs = [(p, q) for p, q in zip(path[:-1], path[1:]) if math.dist(p, q) > 1e-6]
        length = sum(math.dist(p, q) for p, q in runs)
        if length < min_len_um:
            short.append(ohm)
            continue
        st = stack[la]
        widths = [layers[la].width(p, q) for p, q in runs]
        r_drawn = sum(st["rsh_ohm"] * math.dist(p, q) / w for (p, q), w in zip(runs, widths))
        if not WIRE_RATIO[0] <= ohm / r_drawn <= WIRE_RATIO[1] \
                or not any(math.dist(p, q) >= w for (p, q), w in zip(runs, widths)):
            plates.append(length)
            continue
        used.add(line)
        r_net = reduce.value(lines[line].split()[3])
        chosen.append({"net": net, "a": na, "b": nb, "layer": la, "r_kpex_ohm": r_net, "runs": runs, "widths": widths,
                       "t_um": st["t_um"], "z_um": st["z_bottom_um"] + st["t_um"] / 2, "rsh": st["rsh_ohm"],
                       "length_um": length, "line": line})
    # every run of every chosen route: one partial inductance matrix
    seg_a, seg_b, seg_w, seg_t, owner = [], [], [], [], []
    for k, e in enumerate(chosen):
        for (p, q), w in zip(e["runs"], e["widths"]):
            if math.dist(p, q) < w:                      # a corner or a pad crossed: its resistance only
                continue
            seg_a.append((p[0] * 1e-6, p[1] * 1e-6, e["z_um"] * 1e-6))
            seg_b.append((q[0] * 1e-6, q[1] * 1e-6, e["z_um"] * 1e-6))
            seg_w.append(w * 1e-6)
            seg_t.append(e["t_um"] * 1e-6)
            owner.append(k)
    n = len(chosen)
    if n == 0:
        raise SignoffError(f"wiring model: no resistor of the nets {sorted(nets)} is {min_len_um} um long or more")
    mseg = partial_l.mutual_matrix(np.array(seg_a), np.array(seg_b), np.array(seg_w), np.array(seg_t))
    own = np.zeros((len(owner), n))
    own[np.arange(len(owner)), owner] = 1.0
    m = own.T @ mseg @ own                               # route-by-route partial inductance (H)
    lself = np.zeros(n)
    for k, e in enumerate(chosen):
        e["r_drawn_ohm"] = sum(e["rsh"] * math.dist(p, q) / w for (p, q), w in zip(e["runs"], e["widths"]))
        tau = m[k, k] / e["r_drawn_ohm"]
        lself[k] = tau * e["r_kpex_ohm"]
    # couplings only between routes on different polygons (see the module text)
    poly = [(e["net"], e["layer"], polygon_id(layers[e["layer"]], e["runs"][0][0])) for e in chosen]
    lm = np.diag(lself)
    couplings = []
    for i in range(n):
        for j in range(i + 1, n):
            if poly[i] == poly[j]:
                continue
            k = m[i, j] / math.sqrt(lself[i] * lself[j])
            if abs(k) >= k_min:
                lm[i, j] = lm[j, i] = k * math.sqrt(lself[i] * lself[j])
                couplings.append((i, j, float(k)))
    ev = np.linalg.eigvalsh(lm)
    if ev.min() <= 0:
        raise SignoffError(f"wiring model: the inductance matrix is not positive definite (least eigenvalue "
                           f"{ev.min():.3g} H): not passive")
    # the netlist: each chosen resistor's line split, the inductor in series
    # (from the line's second node's side: R a mid, L mid b)
    extra = {}
    for k, e in enumerate(chosen):
        tok = lines[e["line"]].split()
        mid = f"{tok[2]}__lw{k}"
        e["name"] = f"LW{k}"
        lines[e["line"]] = f"{tok[0]} {tok[1]} {mid} {' '.join(tok[3:])}"
        extra[e["line"]] = f"LW{k} {mid} {tok[2]} {lself[k]:.6g}"
    lines = [x for i, l in enumerate(lines) for x in ((l, extra[i]) if i in extra else (l,))]
    kl = [f"KW{i}_{j} LW{i} LW{j} {k:.6g}" for i, j, k in couplings]
    end = next((i for i in range(len(lines) - 1, -1, -1) if lines[i].upper().startswith(".ENDS")), None)
    if end is None:
        raise SignoffError("wiring model: the extracted netlist has no .ENDS")
    lines[end:end] = [f"* wiring inductance (orla/wiring.py): {n} routes, {len(couplings)} couplings"] + kl
    tot = {}
    for k, e in enumerate(chosen):
        tot[e["net"]] = tot.get(e["net"], 0.0) + lself[k] * 1e12
    rec = {"elements": [{"name": e["name"], "net": e["net"], "layer": e["layer"], "nodes": [e["a"], e["b"]],
                         "r_kpex_ohm": e["r_kpex_ohm"], "r_drawn_ohm": round(e["r_drawn_ohm"], 5),
                         "length_um": round(e["length_um"], 2), "width_um": [round(w, 3) for w in e["widths"]],
                         "l_ph": round(lself[k] * 1e12, 3)} for k, e in enumerate(chosen)],
           "couplings": [{"a": f"LW{i}", "b": f"LW{j}", "k": round(k, 5)} for i, j, k in couplings],
           "k_min": k_min, "min_len_um": min_len_um, "wire_ratio": list(WIRE_RATIO),
           "left_out": {"short": len(short), "plates": len(plates), "plates_length_um": round(sum(plates), 1)},
           "total_l_ph": {k: round(v, 2) for k, v in sorted(tot.items())},
           "least_eigenvalue_h": float(ev.min())}
    return "\n".join(lines) + "\n", rec


def netlist_names(text: str, elems: list):
    """A function (net, report node) -> the node's name in the netlist.
    kpex's netlist joins the nodes its report links by zero-ohm resistors
    (one name for the group): the name is the one member of the group that
    the netlist holds."""
    present = set()
    for l in text.splitlines():
        tok = l.split()
        if tok and tok[0][:1] in "RCXrcx":
            present.update(x for x in tok[1:] if "=" not in x)
    parent = {}

    def find(x):
        while parent.get(x, x) != x:
            parent[x] = parent.get(parent[x], parent[x])
            x = parent[x]
        return x
    for net, na, _, nb, _, ohm in elems:
        if ohm == 0:
            ra, rb = find((net, na)), find((net, nb))
            if ra != rb:
                parent[ra] = rb
    groups = {}
    for key in list(parent):
        groups.setdefault(find(key), set()).add(key)
    for r in list(groups):
        groups[r].add(r)

    def name(net, node):
        g = groups.get(find((net, node)), {(net, node)})
        hit = sorted({node_name(n, x) for n, x in g} & present)
        if len(hit) != 1:
            raise SignoffError(f"wiring model: node {node} of net {net} is {len(hit)} nodes of the netlist "
                               f"({hit[:4]}): the report and the netlist disagree")
        return hit[0]
    return name


def polygon_id(layer: Layer, pt) -> int:
    """The connected piece of the layer under pt (flood over touching rectangles)."""
    start = layer.containing(pt)
    if not start:
        return -1
    adj = layer.adjacency()
    seen, todo = set(start), list(start)
    while todo:
        i = todo.pop()
        for j, _ in adj[i]:
            if j not in seen:
                seen.add(j)
                todo.append(j)
    return min(seen)
