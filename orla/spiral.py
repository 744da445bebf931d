"""Model of the kit's `inductor2` spiral from its own drawn geometry, valid
0.1-40 GHz (a model of a drawn structure: its basis is stated here and it is
held against the closed forms and the drawn layout by tests/test_spiral.py).

1. The drawn path (`drawn`).  The kit's PCell is instantiated with the exact
   w, s, d and turns; every TopMetal2 and TopMetal1 shape it draws is a strip
   of constant width (a path, or a polygon whose two long sides pair vertex by
   vertex); its centre line is the mid-points of the paired vertices.  Strips
   are chained from port LA to port LB by their contact (same layer: touching;
   TopMetal1 to TopMetal2: a TopVia2 array in the overlap, its cuts counted);
   at each junction the two centre lines meet where they cross (a bend) or
   half-way through their overlap (a via landing).  The leads are clipped at
   the IND marker, where the block's wiring meets the spiral.
2. L: the Greenhouse sum over the segments of that path (orla/partial_l.py),
   each segment split into filaments across its width and through its
   thickness: at DC (uniform current) this is the partial-inductance sum of
   the path (the classic sum, one bar per segment, is within 5 % of it).
3. R(f) and L(f): the same filaments as a PEEC circuit (A. E. Ruehli,
   "Equivalent circuit models for three-dimensional multiconductor systems",
   IEEE Trans. MTT 22(3), 1974): each filament its DC resistance (the layer's
   sheet resistance from the kit's stack file) and its partial inductance to
   every other filament; the filaments of one segment share its end nodes.
   The skin effect (in width and thickness) and the current crowding that
   the other turns cause (the proximity effect of W. B. Kuhn and
   N. M. Ibrahim, "Analysis of current crowding effects in multiturn spiral
   inductors", IEEE Trans. MTT 49(1), 2001) follow from the solution; the
   filaments are Chebyshev-spaced, the edge one under a skin depth at 40 GHz
   (n_filaments).  The TopVia2 arrays add their cuts' resistance (the stack
   file's RPV) in series.  DC resistance: TopMetal2 turns, TopMetal1
   underpasses and leads, TopVia2 arrays.
4. The netlist: R(f) + j w L(f) as a Foster R-L ladder fitted to the PEEC
   solution at 0.1-40 GHz (R0 + j w L0 + sum_k R_k || L_k, R0 the DC
   resistance, every element >= 0 by non-negative least squares on fixed
   corner frequencies, so the ladder is passive at every frequency; the PEEC
   circuit is itself an R-L network, which such a ladder represents: the fit
   is within the gate spiral_ladder_fit, 1 %, in R and in L).
   L0, the inductance left at high frequency, is the one element coupled to
   the other spirals (mutual inductances from the same partial-inductance
   method over the spirals' drawn paths at their layout positions).
5. Capacitance: between adjacent turns (the side walls and fringes of two
   coplanar lines, T. Sakurai and K. Tamaru, "Simple formulas for two- and
   three-dimensional capacitances", IEEE Trans. ED 30(2), 1983) and where a
   TopMetal1 underpass or lead crosses TopMetal2 (parallel plates over the
   drawn overlap), each weighted by the square of the voltage between the two
   places along the path (a voltage linear in path length: the energy method
   of A. Zolfaghari, A. Chan and B. Razavi, "Stacked inductors and
   transformers in CMOS technology", IEEE JSSC 36(4), 2001) into one C_p
   across the ports; to the substrate, the drawn metal footprint as a plate
   plus the outline's fringe (Sakurai and Tamaru's single line) in the kit's
   dielectric stack, half at each port behind the substrate's R_si || C_si
   (C. P. Yue and S. S. Wong, "Physical modeling of spiral inductors on
   silicon", IEEE Trans. ED 47(3), 2000), under an effective substrate depth.
6. Three fitted constants (orla/spiral_calibration.yaml, fitted and held by
   orla/spiral_measured.py on IHP's measured SG13G2 2 nH octagon in
   ../shared/measured: fitted on one die's single-ended data, checked on the
   other die and on both dies' differential data): k_rsh scales the winding's
   DC resistance (the conductivity of the drawn TopMetal against the stack
   file's sheet resistance), k_crowd scales the part of the winding's
   impedance that the current's distribution over the cross-section makes,
   R(f) + j w L(f) - (R_dc + j w L0) (skin and proximity effect, and the
   internal inductance the crowding removes; L0 the inductance left at high
   frequency), and k_rho_sub scales the substrate's resistivity under the
   coil (R_si; the effective depth H_EFF_SUB_UM stays the stated
   assumption).  The netlist's ladder is the PEEC ladder transformed
   exactly by these constants: R0 times k_rsh, every section's R and L
   times k_crowd, L0 as it is.  The winding's
   resistors are written through the kit's Rparasitic, so that they follow
   the analysis temperature and the metal spread (orla/metals.py).
   Range: the measured coil is one geometry (w 12 um, two turns, 254 um
   across); the constants are applied to every inductor2 the designs use
   (w 4-15 um, one to five turns) at 27 C, 0.1-10 GHz: an extrapolation in
   geometry, stated.
   Left out: eddy currents in the substrate (50 ohm cm under the PCell's
   PWell block), the dielectric's loss, the substrate's own temperature
   coefficient, the distributed (transmission-line) nature of the winding
   above its first resonance.

Subcircuit pins LA LB SUB W: the winding inductance L0 is drawn outside the
subcircuit, between LA and W, so that coupling elements (K) between spirals
sit at the level of the block that holds them (ngspice couples inductors of
one subcircuit level only).
"""
from __future__ import annotations

import functools
import math
from pathlib import Path
from dataclasses import dataclass, replace

import numpy as np

from . import conditions, partial_l, process
from .spec import InputError, extreme, finite_items, gate

MU0 = 4e-7 * math.pi
EPS0 = 8.854e-12
H_EFF_SUB_UM = 20.0         # effective depth of substrate current under the coil (a stated assumption;
                            # the substrate's resistivity under it is the process's times k_rho_sub)
CALIBRATION_PATH = Path(__file__).with_name("spiral_calibration.yaml")
F_EVAL_HZ = conditions.f0_hz()      # the band centre (orla/conditions.yaml)
F_MIN_HZ, F_MAX_HZ = 0.1e9, 40e9    # where the model is fitted and held
F_REPORT_HZ = (1e9, F_EVAL_HZ, 10e9)     # where the datasheet states L and Q
FIL_PER_SKIN = math.pi / 2  # filaments across a width x: ceil(FIL_PER_SKIN sqrt(x / delta(F_MAX))),
                            # Chebyshev-spaced, so that the edge filament is under one skin depth
                            # at F_MAX (w = 6 um: 6 across, t = 3 um: 4 through; w = 15 um: 9)
N_FIT = 25                  # frequencies of the ladder fit, log-spaced F_MIN..F_MAX, and F_EVAL
LADDER_F_HZ = np.logspace(np.log10(0.03e9), np.log10(100e9), 11)  # corner frequencies of the sections
GDS = {"TopMetal2": (134, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "IND": (27, 0),
       "IND.pin": (27, 2), "IND.text": (27, 25)}


class GeometryError(ValueError):
    """The PCell drew something the path reader cannot read as one strip chain."""


# ===================================================================== drawn path
@dataclass(frozen=True)
class Segment:
    a: tuple            # (x, y) um, start
    b: tuple            # (x, y) um, end
    layer: str
    w_um: float

    @property
    def length_um(self) -> float:
        return math.dist(self.a, self.b)


@dataclass(frozen=True)
class Drawn:
    """The PCell's drawn current path, in the PCell's own frame (um)."""
    segments: tuple     # Segment, LA -> LB
    vias: tuple         # (index of the segment the via follows, number of cuts, (x, y))
    ports: dict         # "LA"/"LB" -> (x, y) where the path enters the IND marker
    bbox: tuple         # x1, y1, x2, y2 of the PCell
    area_um2: dict      # drawn area per metal layer
    plate_um2: float    # TopMetal2 area plus the TopMetal1 area not under it (faces the substrate)
    d_out_um: float     # width of the drawn TopMetal2 (the outer diameter across flats)
    band_outline_um: float   # outline of the metal with the gaps between turns closed (its fringe)

    @property
    def length_um(self) -> float:
        return sum(s.length_um for s in self.segments)


def pcell(w_um, s_um, d_um, nr):
    """The kit's PCell for (w, s, d, nr); call under orla.pcells.PCELL_LOCK."""
    from orla.pcells import klayout_db
    db = klayout_db()
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    cell = ly.create_cell("inductor2", "SG13_dev", {"w": f"{w_um}u", "s": f"{s_um}u", "d": f"{d_um}u",
                                                    "nr_r": int(nr)})
    if cell is None:
        raise GeometryError("the kit's SG13_dev library has no inductor2 PCell")
    return db, ly, cell


def _strip_centre(pts, w_um):
    """Centre line of a constant-width strip polygon: the split into two caps
    for which both long sides pair edge by edge (parallel, w apart); for a
    rectangle the short sides are the caps."""
    n = len(pts)
    if n < 4 or n % 2:
        raise GeometryError(f"a {n}-vertex shape is not a strip")
    p = np.array(pts, float)
    best = None
    for k in range(n // 2):
        A = np.array([p[(k + 1 + j) % n] for j in range(n // 2)])
        B = np.array([p[(k - j) % n] for j in range(n // 2)])
        ok = True
        for j in range(n // 2 - 1):
            ea, eb = A[j + 1] - A[j], B[j + 1] - B[j]
            la, lb = np.linalg.norm(ea), np.linalg.norm(eb)
            if la == 0 or lb == 0 or abs(ea[0] * eb[1] - ea[1] * eb[0]) > 1e-3 * la * lb or np.dot(ea, eb) < 0:
                ok = False
                break
            gap = abs(ea[0] * (B[j][1] - A[j][1]) - ea[1] * (B[j][0] - A[j][0])) / la
            if abs(gap - w_um) > 0.03 * w_um + 0.02:
                ok = False
                break
        if not ok:
            continue
        cap = np.linalg.norm(A[0] - B[0]) + np.linalg.norm(A[-1] - B[-1])
        if best is None or cap < best[0]:
            best = (cap, (A + B) / 2)
    if best is None:
        raise GeometryError(f"shape {pts} is not a strip of width {w_um} um")
    return [tuple(q) for q in best[1]]


def _line_cross(p0, p1, q0, q1):
    """Intersection of the lines p0p1 and q0q1 (None when parallel)."""
    d1, d2 = np.subtract(p1, p0), np.subtract(q1, q0)
    den = d1[0] * d2[1] - d1[1] * d2[0]
    if abs(den) < 1e-9 * np.linalg.norm(d1) * np.linalg.norm(d2):
        return None
    t = ((q0[0] - p0[0]) * d2[1] - (q0[1] - p0[1]) * d2[0]) / den
    return (p0[0] + t * d1[0], p0[1] + t * d1[1])


@functools.lru_cache(maxsize=256)
def drawn(w_um: float, s_um: float, d_um: float, nr: int) -> Drawn:
    """Read the current path of the inductor2 PCell drawn for (w, s, d, nr)."""
    from orla.pcells import PCELL_LOCK
    with PCELL_LOCK:
        return _drawn(w_um, s_um, d_um, nr)


def _cross(u, v) -> float:
    return float(u[0] * v[1] - u[1] * v[0])


def _drawn(w_um, s_um, d_um, nr) -> Drawn:
    db, ly, cell = pcell(w_um, s_um, d_um, nr)
    um = ly.dbu
    pieces = []                                    # (layer, centre line, region)
    area = {}
    for layer in ("TopMetal2", "TopMetal1"):
        li = ly.layer(*GDS[layer])
        reg_all = db.Region(cell.begin_shapes_rec(li)).merged()
        area[layer] = reg_all.area() * um * um
        for sh in cell.each_shape(li):
            if sh.is_path():
                pth = sh.dpath
                if abs(pth.width - w_um) > 0.02:
                    raise GeometryError(f"{layer} path of width {pth.width} um, drawn w = {w_um} um")
                centre = [(q.x, q.y) for q in pth.each_point()]
                poly = sh.polygon
            else:
                poly = sh.polygon
                centre = _strip_centre([(q.x * um, q.y * um) for q in poly.each_point_hull()], w_um)
            pieces.append({"layer": layer, "line": centre, "reg": db.Region(poly)})
    if not pieces:
        raise GeometryError(f"the PCell drew no TopMetal for w={w_um} s={s_um} d={d_um} nr={nr}")
    vias = db.Region(cell.begin_shapes_rec(ly.layer(*GDS["TopVia2"])))
    ind = db.Region(cell.begin_shapes_rec(ly.layer(*GDS["IND"]))).merged()
    pins = {}
    for t in cell.each_shape(ly.layer(*GDS["IND.text"])):
        if t.is_text():
            for b in cell.each_shape(ly.layer(*GDS["IND.pin"])):
                if b.box.contains(t.text_pos):
                    pins[t.text_string] = db.Region(b.box)
    if set(pins) != {"LA", "LB"}:
        raise GeometryError(f"the PCell's IND pins are {sorted(pins)}, not LA and LB")
    # contacts between pieces
    n = len(pieces)
    nbr = {i: {} for i in range(n)}
    for i in range(n):
        for j in range(i + 1, n):
            a, b = pieces[i], pieces[j]
            if a["layer"] == b["layer"]:
                touch = a["reg"].sized(1) & b["reg"].sized(1)
                if touch.is_empty():
                    continue
                cuts = 0
            else:
                ov = a["reg"] & b["reg"]
                if ov.is_empty():
                    continue
                cuts = vias.interacting(ov).inside(ov).count()
                if cuts == 0:
                    continue                       # a crossing, not a contact
                touch = ov
            c = touch.bbox().center()
            nbr[i][j] = nbr[j][i] = ((c.x * um, c.y * um), cuts)
    start = [i for i in range(n) if not pieces[i]["reg"].interacting(pins["LA"]).is_empty()]
    end = [i for i in range(n) if not pieces[i]["reg"].interacting(pins["LB"]).is_empty()]
    if len(start) != 1 or len(end) != 1:
        raise GeometryError("the ports LA and LB do not each touch one strip")
    order, seen = [start[0]], {start[0]}
    while order[-1] != end[0]:
        nxt = [j for j in nbr[order[-1]] if j not in seen]
        if len(nxt) != 1:
            raise GeometryError(f"the strips do not form one chain from LA to LB "
                                f"({len(nxt)} ways on from strip {order[-1]})")
        order.append(nxt[0])
        seen.add(nxt[0])
    if len(order) != n:
        raise GeometryError(f"{n - len(order)} drawn strips are not on the path from LA to LB")
    # orient the centre lines and join them
    lines = []
    for k, i in enumerate(order):
        ln = list(pieces[i]["line"])
        if k + 1 < len(order):
            c = nbr[i][order[k + 1]][0]
            if math.dist(ln[0], c) < math.dist(ln[-1], c):
                ln.reverse()
        else:
            c = nbr[i][order[k - 1]][0]
            if math.dist(ln[-1], c) < math.dist(ln[0], c):
                ln.reverse()
        lines.append(ln)
    via_at = []
    for k in range(len(order) - 1):
        A, B = lines[k], lines[k + 1]
        j = _line_cross(A[-2], A[-1], B[0], B[1])
        if j is None:                              # collinear: half-way through the overlap
            off = _cross(np.subtract(A[-1], A[-2]), np.subtract(B[0], A[-2])) / math.dist(A[-1], A[-2])
            if abs(off) > 0.05 * w_um:
                raise GeometryError(f"strips {order[k]} and {order[k + 1]} are parallel but offset by {off:.3f} um")
            j = ((A[-1][0] + B[0][0]) / 2, (A[-1][1] + B[0][1]) / 2)
        elif min(math.dist(j, A[-1]), math.dist(j, B[0])) > 2 * w_um + s_um:
            raise GeometryError(f"strips {order[k]} and {order[k + 1]} meet {math.dist(j, A[-1]):.2f} um "
                                "from their contact")
        A[-1] = B[0] = j
        cuts = nbr[order[k]][order[k + 1]][1]
        if cuts:
            via_at.append((k, cuts, j))
    # the ports: where the end strips enter the IND marker
    ports = {}
    for key, ln, first in (("LA", lines[0], True), ("LB", lines[-1], False)):
        p0, p1 = (ln[0], ln[1]) if first else (ln[-1], ln[-2])
        hit = None
        for poly in ind.each():
            pts = [(q.x * um, q.y * um) for q in poly.each_point_hull()]
            for e in range(len(pts)):
                q0, q1 = pts[e], pts[(e + 1) % len(pts)]
                x = _line_cross(p0, p1, q0, q1)
                if x is None:
                    continue
                tp = np.dot(np.subtract(x, p0), np.subtract(p1, p0)) / math.dist(p0, p1) ** 2
                tq = np.dot(np.subtract(x, q0), np.subtract(q1, q0)) / math.dist(q0, q1) ** 2
                if -1e-9 <= tp <= 1 and -1e-9 <= tq <= 1 + 1e-9:
                    hit = x
        if hit is None:
            raise GeometryError(f"port {key}'s lead does not cross the IND marker")
        if first:
            ln[0] = hit
        else:
            ln[-1] = hit
        ports[key] = hit
    # segments, collinear neighbours of one layer merged
    segs = []
    index_of_piece_end = []
    for k, ln in enumerate(lines):
        layer = pieces[order[k]]["layer"]
        for p, q in zip(ln[:-1], ln[1:]):
            if math.dist(p, q) < 1e-6:
                continue
            if segs and segs[-1].layer == layer and segs[-1].b == p:
                prev = segs[-1]
                if abs(_cross(np.subtract(prev.b, prev.a), np.subtract(q, p))) < 1e-9 * prev.length_um * math.dist(p, q) \
                        and np.dot(np.subtract(prev.b, prev.a), np.subtract(q, p)) > 0:
                    segs[-1] = Segment(prev.a, q, layer, w_um)
                    continue
            segs.append(Segment(tuple(p), tuple(q), layer, w_um))
        index_of_piece_end.append(len(segs) - 1)
    via_list = tuple((index_of_piece_end[k], cuts, xy) for k, cuts, xy in via_at)
    tm2 = db.Region(cell.begin_shapes_rec(ly.layer(*GDS["TopMetal2"]))).merged()
    tm1 = db.Region(cell.begin_shapes_rec(ly.layer(*GDS["TopMetal1"]))).merged()
    close = int(round((s_um / 2 + 0.05) / um))
    band = (tm2 + tm1).merged().sized(close).sized(-close)
    bb = cell.dbbox()
    return Drawn(segments=tuple(segs), vias=via_list, ports=ports, bbox=(bb.left, bb.bottom, bb.right, bb.top),
                 area_um2=area, plate_um2=(tm2.area() + (tm1 - tm2).area()) * um * um,
                 d_out_um=tm2.bbox().width() * um,
                 band_outline_um=band.perimeter() * um)


def transform(pts, x_um: float, y_um: float, rot_deg: float = 0.0, mirror: bool = False):
    """KLayout's DCplxTrans(1, rot, mirror, x, y) applied to (n, 2) points:
    mirror about the x axis first, then rotate, then displace."""
    p = np.array(pts, float).reshape(-1, 2).copy()
    if mirror:
        p[:, 1] = -p[:, 1]
    c, s = math.cos(math.radians(rot_deg)), math.sin(math.radians(rot_deg))
    return np.stack([c * p[:, 0] - s * p[:, 1] + x_um, s * p[:, 0] + c * p[:, 1] + y_um], axis=1)


# ===================================================================== stack
def _z_um(layer: str) -> float:
    c = process.stack()["conductors"][layer]
    return c["z_bottom_um"] + c["t_um"] / 2


def _t_um(layer: str) -> float:
    return process.stack()["conductors"][layer]["t_um"]


def _rsh(layer: str) -> float:
    return process.stack()["conductors"][layer]["rsh_ohm"]


# ===================================================================== PEEC
def _sub_strips(w_um: float, n: int):
    """Offsets from the centre line and widths of n strips across a width w,
    their edges Chebyshev-spaced (finer where current crowds, at the edges)."""
    e = -0.5 * w_um * np.cos(np.pi * np.arange(n + 1) / n)
    return (e[:-1] + e[1:]) / 2, np.diff(e)


def n_filaments(x_um: float, layer: str, refine: float = 1.0, f_top_hz: float = F_MAX_HZ) -> int:
    """Filaments across a width (or thickness) x of a layer: the edge
    filament of a Chebyshev split, x pi^2 / (4 n^2), under one skin depth at
    f_top_hz (times refine)."""
    rho = _rsh(layer) * _t_um(layer) * 1e-6
    delta_um = math.sqrt(rho / (math.pi * f_top_hz * MU0)) * 1e6
    return max(1, math.ceil(refine * FIL_PER_SKIN * math.sqrt(x_um / delta_um)))


def _filaments(segs, refine: float | None = 1.0, f_top_hz: float = F_MAX_HZ):
    """Every segment split across its width and through its thickness into
    filaments (n_filaments; refine None: one filament per segment, the
    classic Greenhouse bars); each strip's corners follow the path's bends
    (offset lines meeting on the bisector).  Returns arrays a, b (m, 3) in
    metres, w, t (m,) in metres, the segment index of each filament (m,),
    and the filament's sheet resistance (m,)."""
    pts = [np.array(segs[0].a)] + [np.array(s.b) for s in segs]
    nrm = []
    for s in segs:
        u = np.subtract(s.b, s.a) / s.length_um
        nrm.append(np.array([-u[1], u[0]]))
    A, B, W, T, SEG, RSH = [], [], [], [], [], []
    for i, s in enumerate(segs):
        def corner(k):                              # offset direction at path vertex k (between segs k-1 and k)
            if k == 0 or k == len(segs) or segs[k - 1].layer != segs[k].layer:
                return nrm[i]
            n1, n2 = nrm[k - 1], nrm[k]
            return (n1 + n2) / (1 + np.dot(n1, n2))
        ca, cb = corner(i), corner(i + 1)
        z0, t0 = _z_um(s.layer), _t_um(s.layer)
        if refine is None:
            (offs, widths), (zoffs, zt) = _sub_strips(1.0, 1), _sub_strips(1.0, 1)
        else:
            offs, widths = _sub_strips(1.0, n_filaments(s.w_um, s.layer, refine, f_top_hz))
            zoffs, zt = _sub_strips(1.0, n_filaments(t0, s.layer, refine, f_top_hz))
        for o, dw in zip(offs, widths):
            o, dw = o * s.w_um, dw * s.w_um
            pa, pb = pts[i] + o * ca, pts[i + 1] + o * cb
            for oz, dt in zip(zoffs, zt):
                A.append((pa[0], pa[1], z0 + oz * t0))
                B.append((pb[0], pb[1], z0 + oz * t0))
                W.append(dw)
                T.append(dt * t0)
                SEG.append(i)
                RSH.append(_rsh(s.layer) / dt)
    return (np.array(A) * 1e-6, np.array(B) * 1e-6, np.array(W) * 1e-6, np.array(T) * 1e-6,
            np.array(SEG), np.array(RSH))


NEAR_SEGMENTS = 3.0          # segments closer than this x (w + t): every filament pair exactly


def filament_inductance(segs, a, b, w, t, seg) -> np.ndarray:
    """Partial inductance matrix of the filaments of a path: exact for the
    filaments of one segment and of segments closer than NEAR_SEGMENTS x
    (w + t); between farther segments every filament pair takes the mutual
    inductance of the two segments' centre filaments (its error is of order
    (w / distance)^2 / 24, below 0.5 % there)."""
    n = len(segs)
    sa = np.array([(s.a[0], s.a[1], _z_um(s.layer)) for s in segs]) * 1e-6
    sb = np.array([(s.b[0], s.b[1], _z_um(s.layer)) for s in segs]) * 1e-6
    sw = np.array([s.w_um for s in segs]) * 1e-6
    st = np.array([_t_um(s.layer) for s in segs]) * 1e-6
    ls = partial_l.mutual_matrix(sa, sb, sw, st)
    ii, jj = np.meshgrid(np.arange(n), np.arange(n), indexing="ij")
    dist = partial_l.segment_distance(sa[ii.ravel()], sb[ii.ravel()], sa[jj.ravel()], sb[jj.ravel()]).reshape(n, n)
    near = dist < NEAR_SEGMENTS * np.maximum((sw + st)[:, None], (sw + st)[None, :])
    L = ls[seg[:, None], seg[None, :]]
    iu, ju = np.triu_indices(len(a), 1)
    k = near[seg[iu], seg[ju]]
    iu, ju = iu[k], ju[k]
    m = partial_l.pair_mutual_h(a, b, w, t, iu, ju)
    L[iu, ju] = m
    L[ju, iu] = m
    L[np.diag_indices(len(a))] = partial_l.bar_self_h(np.linalg.norm(b - a, axis=1), w, t)
    return L


@dataclass(frozen=True)
class Peec:
    l_dc_h: float
    r_dc_ohm: float
    f_hz: np.ndarray
    z_ohm: np.ndarray            # series impedance R(f) + j w L(f) of the path, vias included


def peec(d: Drawn, f_hz, refine: float | None = 1.0, f_top_hz: float = F_MAX_HZ) -> Peec:
    """Series impedance of the drawn path at the frequencies f_hz, up to
    f_top_hz (refine, f_top_hz: see _filaments)."""
    a, b, w, t, seg, rsh = _filaments(d.segments, refine, f_top_hz)
    L = filament_inductance(d.segments, a, b, w, t, seg)
    length = np.linalg.norm(b - a, axis=1)
    squares = length / w
    nseg = len(d.segments)
    inc = np.zeros((len(a), nseg))
    inc[np.arange(len(a)), seg] = 1.0
    st = process.stack()
    dz = (_z_um("TopMetal2") - _z_um("TopMetal1")) * 1e-6
    r_via = sum(st["vias"]["TopVia2"]["rpv_ohm"] / cuts for _, cuts, _ in d.vias)
    l_via = sum(float(partial_l.bar_self_h(dz, d.segments[0].w_um * 1e-6, d.segments[0].w_um * 1e-6))
                for _ in d.vias)
    # DC: strips of a segment in parallel by conductance; inductance at uniform current density
    g = 1.0 / (rsh * squares)
    share = g / (inc @ (inc.T @ g))                # each strip's share of its segment's current
    r_dc = float(np.sum(1.0 / (inc.T @ g))) + r_via
    l_dc = float(share @ L @ share) + l_via
    zs = []
    for f in np.atleast_1d(f_hz):
        zf = np.diag(rsh * squares) + 1j * 2 * math.pi * f * L
        y = inc.T @ np.linalg.solve(zf, inc)       # segment admittance matrix
        v = np.linalg.solve(y, np.ones(nseg))      # segment voltages for 1 A through every segment
        zs.append(complex(np.sum(v)) + r_via + 1j * 2 * math.pi * f * l_via)
    return Peec(l_dc_h=l_dc, r_dc_ohm=r_dc, f_hz=np.atleast_1d(np.asarray(f_hz, float)), z_ohm=np.array(zs))


def fit_ladder(p: Peec, corners_hz=LADDER_F_HZ) -> dict:
    """R0 + j w L0 + sum_k R_k j w tau_k / (1 + j w tau_k) fitted to the PEEC
    impedance (non-negative least squares on relative R and L errors); R0 is
    held at the DC resistance.  Returns R0, L0, R_k, L_k and the worst
    relative errors of R and L over the fitted frequencies."""
    from scipy.optimize import nnls
    w = 2 * math.pi * p.f_hz
    tau = 1 / (2 * math.pi * np.asarray(corners_hz))
    R, X = p.z_ohm.real - p.r_dc_ohm, p.z_ohm.imag
    h = 1j * w[:, None] * tau[None, :] / (1 + 1j * w[:, None] * tau[None, :])
    # unknowns: L0, R_k; rows: R (relative to R(f)) and X (relative to X(f))
    wr, wx = 1 / p.z_ohm.real, 1 / X
    A = np.vstack([np.hstack([np.zeros((len(w), 1)), h.real]) * wr[:, None],
                   np.hstack([w[:, None], h.imag]) * wx[:, None]])
    y = np.concatenate([R * wr, X * wx])
    x, _ = nnls(A, y, maxiter=50 * A.shape[1])
    l0, rk = x[0], x[1:]
    keep = rk > 1e-9 * max(1.0, rk.max())
    rk, tau = rk[keep], tau[keep]
    lad = {"r0_ohm": p.r_dc_ohm, "l0_h": float(l0), "r_ohm": rk.tolist(), "l_h": (rk * tau).tolist()}
    z = ladder_z(lad, p.f_hz)
    lad["err_r"] = worst_rel_error(z.real, p.z_ohm.real, p.f_hz, "spiral_ladder_fit: the ladder's R vs PEEC")
    lad["err_l"] = worst_rel_error(z.imag, p.z_ohm.imag, p.f_hz, "spiral_ladder_fit: the ladder's L vs PEEC")
    return lad


def worst_rel_error(model, ref, f_hz, what: str) -> float:
    """The greatest |model / ref - 1| over the frequencies f_hz (a ladder's
    worst relative error against the PEEC solution).  A NaN or infinity at
    any frequency, or no frequency at all, is an InputError naming `what`
    and the frequency."""
    with np.errstate(divide="ignore", invalid="ignore"):       # a zero or NaN is named below
        e = np.abs(np.asarray(model, float) / np.asarray(ref, float) - 1)
    bad = [f for f, x in zip(np.atleast_1d(f_hz), e) if not np.isfinite(x)]
    if bad:
        raise InputError(f"{what}: not a finite number at {bad[0] / 1e9:.4g} GHz"
                         + (f" and {len(bad) - 1} more" if len(bad) > 1 else ""))
    return float(extreme(list(e), what, "greatest")[1])


def ladder_holds(lad: dict) -> bool:
    """The ladder within the gate spiral_ladder_fit (orla/gates.yaml) in R and
    in L; an error that is missing or not a finite number is an InputError
    naming it."""
    g = gate("spiral_ladder_fit")
    err = dict(finite_items({"R": lad.get("err_r"), "L": lad.get("err_l")},
                            "spiral_ladder_fit: the ladder's worst relative error"))
    return g.passes(err["R"]) and g.passes(err["L"])


def ladder_z(lad: dict, f_hz) -> np.ndarray:
    w = 2 * math.pi * np.atleast_1d(np.asarray(f_hz, float))
    z = lad["r0_ohm"] + 1j * w * lad["l0_h"]
    for r, l in zip(lad["r_ohm"], lad["l_h"]):
        z = z + r * 1j * w * l / (r + 1j * w * l)
    return z


# ===================================================================== capacitance
def _st_coupling_f_per_m(w, t, s, h, er):
    """Coupling capacitance per length of two coplanar lines at spacing s,
    height h over the substrate (Sakurai and Tamaru's two-line formula)."""
    return er * EPS0 * (0.03 * w / h + 0.83 * t / h - 0.07 * (t / h) ** 0.222) * (s / h) ** -1.34


def _rect(seg: Segment):
    u = np.subtract(seg.b, seg.a) / seg.length_um
    n = np.array([-u[1], u[0]]) * seg.w_um / 2
    a, b = np.array(seg.a), np.array(seg.b)
    return [a + n, b + n, b - n, a - n]


def _clip_area(p, q):
    """Area and centroid of the intersection of two convex polygons
    (Sutherland-Hodgman)."""
    def inside(pt, e0, e1, sgn):
        return sgn * ((e1[0] - e0[0]) * (pt[1] - e0[1]) - (e1[1] - e0[1]) * (pt[0] - e0[0])) >= 0

    def area2(poly):
        return sum(poly[i][0] * poly[(i + 1) % len(poly)][1] - poly[(i + 1) % len(poly)][0] * poly[i][1]
                   for i in range(len(poly)))
    sgn = 1 if area2(q) > 0 else -1
    out = list(p)
    for k in range(len(q)):
        e0, e1 = q[k], q[(k + 1) % len(q)]
        inp, out = out, []
        for i in range(len(inp)):
            cur, prv = inp[i], inp[i - 1]
            ci, pi = inside(cur, e0, e1, sgn), inside(prv, e0, e1, sgn)
            if ci:
                if not pi:
                    out.append(_line_cross(prv, cur, e0, e1))
                out.append(cur)
            elif pi:
                out.append(_line_cross(prv, cur, e0, e1))
        out = [x for x in out if x is not None]
        if not out:
            return 0.0, None
    a = area2(out) / 2
    if abs(a) < 1e-12:
        return 0.0, None
    cx = sum((out[i][0] + out[(i + 1) % len(out)][0]) * (out[i][0] * out[(i + 1) % len(out)][1] -
             out[(i + 1) % len(out)][0] * out[i][1]) for i in range(len(out))) / (6 * a)
    cy = sum((out[i][1] + out[(i + 1) % len(out)][1]) * (out[i][0] * out[(i + 1) % len(out)][1] -
             out[(i + 1) % len(out)][0] * out[i][1]) for i in range(len(out))) / (6 * a)
    return abs(a), (cx, cy)


def capacitances(d: Drawn, s_um: float) -> dict:
    """Capacitance of the drawn path (farads): c_turn and c_cross, the
    turn-to-turn and crossing capacitances, each already weighted by the
    square of the voltage between the two places (fraction of the port
    voltage, linear along the path), c_p their sum (across the ports);
    c_ox, the path to the substrate (plate over the drawn metal + fringe of
    the winding's outline)."""
    st = process.stack()
    segs = d.segments
    cum = np.concatenate([[0.0], np.cumsum([s.length_um for s in segs])])
    total = cum[-1]

    def pos(k, pt):                    # fraction of the path at the point pt on segment k
        s = segs[k]
        u = np.subtract(s.b, s.a) / s.length_um
        return (cum[k] + np.clip(np.dot(np.subtract(pt, s.a), u), 0, s.length_um)) / total
    c2 = st["conductors"]["TopMetal2"]
    c1 = st["conductors"]["TopMetal1"]
    er2 = process.eps_between(st, c2["z_bottom_um"], c2["z_bottom_um"] + c2["t_um"])
    gap12 = c2["z_bottom_um"] - (c1["z_bottom_um"] + c1["t_um"])
    er12 = process.eps_between(st, c1["z_bottom_um"] + c1["t_um"], c2["z_bottom_um"])
    turn = cross = 0.0
    for i in range(len(segs)):
        for j in range(i + 2, len(segs)):
            p, q = segs[i], segs[j]
            up = np.subtract(p.b, p.a) / p.length_um
            uq = np.subtract(q.b, q.a) / q.length_um
            if p.layer == q.layer:
                if abs(up[0] * uq[1] - up[1] * uq[0]) > 1e-6:
                    continue
                off = np.subtract(q.a, p.a)
                gap = abs(up[0] * off[1] - up[1] * off[0]) - (p.w_um + q.w_um) / 2
                if gap <= 0 or gap > 1.5 * s_um:       # only neighbours at the drawn spacing face each other
                    continue
                ends = sorted([np.dot(np.subtract(q.a, p.a), up), np.dot(np.subtract(q.b, p.a), up)])
                lo, hi = max(0.0, ends[0]), min(p.length_um, ends[1])
                if hi <= lo:
                    continue
                cl = st["conductors"][p.layer]
                c = _st_coupling_f_per_m(p.w_um * 1e-6, cl["t_um"] * 1e-6, gap * 1e-6,
                                         cl["z_bottom_um"] * 1e-6, er2) * (hi - lo) * 1e-6
                # mean square of the voltage between facing points along the
                # overlap: a quadratic in the position, so Simpson's rule is exact
                pts_p = [np.array(p.a) + x * up for x in (lo, (lo + hi) / 2, hi)]
                perp = off - np.dot(off, up) * up      # from p's centre line across to q's
                dv = [(pos(i, pt) - pos(j, pt + perp)) ** 2 for pt in pts_p]
                dv2 = (dv[0] + 4 * dv[1] + dv[2]) / 6
                turn += c * dv2
            else:
                a, cen = _clip_area(_rect(p), _rect(q))
                if a <= 0:
                    continue
                c = er12 * EPS0 * a * 1e-12 / (gap12 * 1e-6)
                cross += c * (pos(i, cen) - pos(j, cen)) ** 2
    h2, t2 = c2["z_bottom_um"], c2["t_um"]
    er_sub = process.eps_between(st, 0.0, h2)
    # Sakurai and Tamaru's single line: 1.15 w/h per plate, 1.40 (t/h)^0.222 per edge
    c_ox = er_sub * EPS0 * (1.15 * d.plate_um2 * 1e-12 / (h2 * 1e-6) + 1.40 * (t2 / h2) ** 0.222 * d.band_outline_um * 1e-6)
    return {"c_turn": turn, "c_cross": cross, "c_p": turn + cross, "c_ox": c_ox}


# ===================================================================== the model
def first_down_zero(f, x) -> float:
    """The lowest frequency where x goes from positive to not positive
    (linear between samples); inf where it never does.  NaN is an error."""
    f, x = np.asarray(f, float), np.asarray(x, float)
    if not np.all(np.isfinite(x)):
        raise ValueError("a reactance that is not a number")
    k = np.nonzero((x[:-1] > 0) & (x[1:] <= 0))[0]
    if not len(k):
        return math.inf
    i = k[0]
    return float(f[i] + (f[i + 1] - f[i]) * x[i] / (x[i] - x[i + 1]))


FIT_F_HZ = np.unique(np.concatenate([np.logspace(np.log10(F_MIN_HZ), np.log10(F_MAX_HZ), N_FIT), [F_EVAL_HZ]]))


CAL_KEYS = ("k_rsh", "k_crowd", "k_rho_sub")


def calibration(path=None) -> dict:
    """The model's fitted constants {k_rsh, k_crowd, k_rho_sub}
    (orla/spiral_calibration.yaml).  A missing file, key or value, or a value
    that is not a positive finite number, is an InputError naming it."""
    if path is None:
        return dict(_calibration_file())
    return _read_calibration(Path(path))


@functools.lru_cache(maxsize=1)
def _calibration_file() -> tuple:
    return tuple(_read_calibration(CALIBRATION_PATH).items())


def _read_calibration(path: Path) -> dict:
    import yaml
    try:
        doc = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise InputError(f"spiral calibration {path.name}: cannot read ({e})") from None
    const = (doc or {}).get("constants") if isinstance(doc, dict) else None
    if not isinstance(const, dict):
        raise InputError(f"spiral calibration {path.name}: no section 'constants'")
    out = {}
    for k in CAL_KEYS:
        v = const.get(k, {}).get("value") if isinstance(const.get(k), dict) else None
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise InputError(f"spiral calibration {path.name}: constants.{k}.value is {v!r}, not a positive number")
        out[k] = float(v)
    return out


def substrate(area_m2: float, k_rho_sub: float = 1.0) -> tuple[float, float]:
    """C_si and R_si of one end (half the plate) over the effective depth
    H_EFF_SUB_UM, the substrate's resistivity the process's times k_rho_sub."""
    csi = area_m2 * process.EPS_SI * EPS0 / (H_EFF_SUB_UM * 1e-6) / 2
    rsi = 2.0 / (area_m2 / (k_rho_sub * process.RHO_SUB_OHM_CM * 1e-2 * H_EFF_SUB_UM * 1e-6))
    return csi, rsi


def calibrated_ladder(lad: dict, k_rsh: float, k_crowd: float) -> dict:
    """The PEEC ladder with the winding constants applied: the impedance
    k_rsh R_dc + j w L0 + k_crowd (Z(f) - R_dc - j w L0), exactly (R0 times
    k_rsh, each section's R and L times k_crowd)."""
    out = dict(lad)
    out.update(r0_ohm=k_rsh * lad["r0_ohm"], r_ohm=[k_crowd * r for r in lad["r_ohm"]],
               l_h=[k_crowd * x for x in lad["l_h"]])
    return out


@functools.lru_cache(maxsize=256)
def _elements_drawn(w_um: float, s_um: float, d_um: float, nr: int) -> dict:
    """The model's elements from the drawn path alone (SI units): the PEEC
    ladder at the stack file's sheet resistance, the capacitances, the
    plate area; no fitted constant."""
    d = drawn(w_um, s_um, d_um, nr)
    p = peec(d, FIT_F_HZ)
    bad = [f for f, z in zip(p.f_hz, p.z_ohm) if not np.isfinite(z)]
    if bad or not (math.isfinite(p.r_dc_ohm) and math.isfinite(p.l_dc_h)):
        raise GeometryError(f"spiral_ladder_fit: the PEEC solution of inductor2 w={w_um} s={s_um} d={d_um} nr={nr} "
                            "is not a finite number at " + (f"{bad[0] / 1e9:.4g} GHz" if bad else "DC"))
    lad = fit_ladder(p)
    if not ladder_holds(lad):
        raise GeometryError(f"ladder of inductor2 w={w_um} s={s_um} d={d_um} nr={nr} misses the PEEC solution "
                            f"by {100 * lad['err_r']:.2f} % in R, {100 * lad['err_l']:.2f} % in L "
                            f"({gate('spiral_ladder_fit').text()})")
    c = capacitances(d, s_um)
    st = process.stack()
    return {"drawn": d, "peec": p, "ladder_drawn": lad, "cap": c,
            "c_p": c["c_p"], "c_ox": c["c_ox"] / 2,                   # per end
            "area_m2": d.plate_um2 * 1e-12,
            "r_via": sum(st["vias"]["TopVia2"]["rpv_ohm"] / n for _, n, _ in d.vias)}


def elements_with(raw: dict, cal: dict) -> dict:
    """The model's elements: the drawn ones with the fitted constants."""
    c_si, r_si = substrate(raw["area_m2"], cal["k_rho_sub"])
    return {**raw, "ladder": calibrated_ladder(raw["ladder_drawn"], cal["k_rsh"], cal["k_crowd"]),
            "c_si": c_si, "r_si": r_si, "calibration": dict(cal)}


@functools.lru_cache(maxsize=256)
def _elements(w_um: float, s_um: float, d_um: float, nr: int) -> dict:
    """Every element of one spiral's model (SI units), from its drawn path
    and the fitted constants."""
    return elements_with(_elements_drawn(w_um, s_um, d_um, nr), calibration())


def y_matrix_of(e: dict, f_hz, r_scale: float = 1.0) -> np.ndarray:
    """Two-port admittance (LA, LB; SUB grounded) of a model's elements, (n, 2, 2)."""
    f = np.atleast_1d(np.asarray(f_hz, float))
    w = 2 * math.pi * f
    lad = dict(e["ladder"])
    k = r_scale
    lad.update(r0_ohm=k * lad["r0_ohm"], r_ohm=[k * r for r in lad["r_ohm"]], l_h=[k * x for x in lad["l_h"]])
    ys = 1 / ladder_z(lad, f) + 1j * w * e["c_p"]
    zsh = 1 / (1j * w * e["c_ox"]) + 1 / (1 / e["r_si"] + 1j * w * e["c_si"])
    y = np.empty((len(f), 2, 2), complex)
    y[:, 0, 0] = y[:, 1, 1] = ys + 1 / zsh
    y[:, 0, 1] = y[:, 1, 0] = -ys
    return y


@functools.lru_cache(maxsize=1024)
def _l_dc_h(w_um: float, s_um: float, d_um: float, nr: int, refine: float | None = 1.0) -> float:
    """The Greenhouse sum of the drawn path at DC (uniform current), each
    segment as filaments (refine None: one bar per segment, the classic sum)."""
    return peec(drawn(w_um, s_um, d_um, nr), [], refine).l_dc_h


@functools.lru_cache(maxsize=2048)
def _zin_direct(w_um: float, s_um: float, d_um: float, nr: int, f_hz: float) -> complex:
    """One-port impedance at LA (LB and SUB grounded) at one frequency from
    the PEEC solution itself (no ladder), with the fitted constants: the
    quick figure with which the design search picks and sizes candidate
    geometries."""
    d = drawn(w_um, s_um, d_um, nr)
    # filaments for f_hz alone; the inductance left at high frequency (the
    # ladder's L0) read at F_MAX_HZ on the same filaments
    p = peec(d, [f_hz, F_MAX_HZ], f_top_hz=f_hz)
    cal = calibration()
    w = 2 * math.pi * f_hz
    l_hf = p.z_ohm[1].imag / (2 * math.pi * F_MAX_HZ)
    z_base = complex(p.r_dc_ohm, w * l_hf)
    z = cal["k_rsh"] * p.r_dc_ohm + 1j * w * l_hf + cal["k_crowd"] * (p.z_ohm[0] - z_base)
    c = capacitances(d, s_um)
    csi, rsi = substrate(d.plate_um2 * 1e-12, cal["k_rho_sub"])
    zsh = 1 / (1j * w * c["c_ox"] / 2) + 1 / (1 / rsi + 1j * w * csi)
    return complex(1 / (1 / z + 1j * w * c["c_p"] + 1 / zsh))


@functools.lru_cache(maxsize=1024)
def _srf_direct(w_um, s_um, d_um, nr) -> float:
    """The self-resonance of the lumped estimate _zin_direct uses (the
    winding at its DC R and L with the capacitances): ranks ties only."""
    d = drawn(w_um, s_um, d_um, nr)
    c = capacitances(d, s_um)
    l_h = _l_dc_h(w_um, s_um, d_um, nr, None)
    return 1 / (2 * math.pi * math.sqrt(l_h * (c["c_p"] + c["c_ox"] / 2)))


def _q_direct(w_um, s_um, d_um, nr, f_hz) -> float:
    z = _zin_direct(w_um, s_um, d_um, nr, f_hz)
    return z.imag / z.real


@dataclass(frozen=True)
class Spiral:
    w_um: float
    s_um: float
    d_um: float
    nr: int
    r_scale: float = 1.0         # multiplies the series resistance (only to force a stated Q)

    # --- geometry -------------------------------------------------------
    @property
    def drawn(self) -> Drawn:
        return drawn(self.w_um, self.s_um, self.d_um, self.nr)

    @property
    def d_out_um(self) -> float:
        """Outer diameter across flats: the width of the PCell's TopMetal2."""
        return self.drawn.d_out_um

    @property
    def length_um(self) -> float:
        return self.drawn.length_um

    # --- elements ---------------------------------------------------------
    @property
    def e(self) -> dict:
        return _elements(self.w_um, self.s_um, self.d_um, self.nr)

    @property
    def l_nh(self) -> float:
        """Inductance at DC: the Greenhouse sum over the drawn path."""
        return _l_dc_h(self.w_um, self.s_um, self.d_um, self.nr) * 1e9

    @property
    def l0_nh(self) -> float:
        """The ladder's high-frequency inductance (the winding coupled to other spirals)."""
        return self.e["ladder"]["l0_h"] * 1e9

    @property
    def r_dc_ohm(self) -> float:
        return self.r_scale * self.e["ladder"]["r0_ohm"]

    @property
    def r_dc_drawn_ohm(self) -> float:
        """DC resistance of the drawn path at the stack file's sheet
        resistances (before the fitted k_rsh): what an extraction of the
        drawn metal gives."""
        return self.r_scale * self.e["ladder_drawn"]["r0_ohm"]

    def z_series(self, f_hz) -> np.ndarray:
        """R(f) + j w L(f) of the winding as the netlist's ladder gives it."""
        lad = dict(self.e["ladder"])
        k = self.r_scale
        lad.update(r0_ohm=k * lad["r0_ohm"], r_ohm=[k * r for r in lad["r_ohm"]], l_h=[k * l for l in lad["l_h"]])
        return ladder_z(lad, f_hz)

    def r_ohm(self, f_hz: float = F_EVAL_HZ) -> float:
        return float(self.z_series(f_hz).real[0])

    @property
    def cp_ff(self) -> float:
        return self.e["c_p"] * 1e15

    @property
    def cox_ff(self) -> float:      # each end
        return self.e["c_ox"] * 1e15

    @property
    def csi_ff(self) -> float:      # each end
        return self.e["c_si"] * 1e15

    @property
    def rsi_ohm(self) -> float:     # each end
        return self.e["r_si"]

    # --- figures ----------------------------------------------------------
    def y_matrix(self, f_hz) -> np.ndarray:
        """Two-port admittance (LA, LB; SUB grounded) of the model, (n, 2, 2)."""
        return y_matrix_of(self.e, f_hz, self.r_scale)

    def z_oneport(self, f_hz: float = F_EVAL_HZ) -> complex:
        """Impedance at LA with LB (and SUB) grounded."""
        return complex(1 / self.y_matrix(f_hz)[0, 0, 0])

    def q(self, f_hz: float = F_EVAL_HZ) -> float:
        z = self.z_oneport(f_hz)
        return z.imag / z.real

    def l_eff_nh(self, f_hz: float = F_EVAL_HZ) -> float:
        """Im(1/Y11) / w: the inductance a one-port measurement reads."""
        return self.z_oneport(f_hz).imag / (2 * math.pi * f_hz) * 1e9

    def q_series(self, f_hz: float = F_EVAL_HZ) -> float:
        z = complex(self.z_series(f_hz)[0])
        return z.imag / z.real

    @property
    def srf_hz(self) -> float:
        """Self-resonance: where Im(1/Y11) (one port, LB grounded) first
        crosses zero going down, going up in frequency; inf if not below 1 THz."""
        from scipy.optimize import brentq
        f = np.logspace(8, 12, 400)
        f0 = first_down_zero(f, (1 / self.y_matrix(f)[:, 0, 0]).imag)
        if math.isinf(f0):
            return f0
        k = int(np.searchsorted(f, f0))
        g = lambda ff: (1 / self.y_matrix(ff)[0, 0, 0]).imag
        return brentq(g, f[k - 1], f[k], xtol=1e3)

    def with_q(self, q_target: float, f_hz: float = F_EVAL_HZ) -> "Spiral":
        """Same spiral with its series resistance scaled so that q() equals q_target (bisection)."""
        lo, hi = 1e-3, 1e3
        for _ in range(100):
            mid = math.sqrt(lo * hi)
            if replace(self, r_scale=mid).q(f_hz) > q_target:
                lo = mid
            else:
                hi = mid
        return replace(self, r_scale=math.sqrt(lo * hi))

    def subckt(self, name: str) -> str:
        """ngspice subcircuit (pins LA LB SUB W) of this spiral's model
        without its winding inductance L0, which the block holds between LA
        and W (winding_line) so that it can be coupled to other spirals.
        The winding's series resistances (R0 and the ladder's Rk<i>) are
        the kit's metal resistance model (orla/metals.py: Rparasitic, its
        temperature coefficient and Monte Carlo spread); the ladder's
        inductors and the substrate network are plain elements.  A ladder
        without sections ends R0 on LB (no zero-ohm link)."""
        from orla import metals
        lad = self.e["ladder"]
        k = self.r_scale
        n_sec = len(lad["r_ohm"])
        lines = [f"* {name}: inductor2 w={self.w_um}u s={self.s_um}u d={self.d_um}u nr_r={self.nr} "
                 f"(orla/spiral.py: drawn path, PEEC, ladder)",
                 f"* L_dc={self.l_nh:.4f} nH L0={self.l0_nh:.4f} nH R_dc={self.r_dc_ohm:.4f} ohm "
                 f"Q(5.25GHz)={self.q():.2f} SRF={self.srf_hz / 1e9:.1f} GHz",
                 f".subckt {name} LA LB SUB W",
                 metals.element("R0", "W", "n0" if n_sec else "LB", float(f"{k * lad['r0_ohm']:.6g}"))]
        node = "n0"
        for i, (r, l) in enumerate(zip(lad["r_ohm"], lad["l_h"])):
            nxt = "LB" if i == n_sec - 1 else f"n{i + 1}"
            lines += [metals.element(f"Rk{i}", node, nxt, float(f"{k * r:.6g}")), f"Lk{i} {node} {nxt} {k * l:.6g}"]
            node = nxt
        e = self.e
        lines += [f"Cp LA LB {e['c_p']:.6g}",
                  f"Cox1 LA s1 {e['c_ox']:.6g}", f"Rsi1 s1 SUB {e['r_si']:.6g}", f"Csi1 s1 SUB {e['c_si']:.6g}",
                  f"Cox2 LB s2 {e['c_ox']:.6g}", f"Rsi2 s2 SUB {e['r_si']:.6g}", f"Csi2 s2 SUB {e['c_si']:.6g}",
                  f".ends {name}", ""]
        return "\n".join(lines)

    def summary(self) -> dict:
        return {"w_um": self.w_um, "s_um": self.s_um, "d_um": self.d_um, "nr_r": self.nr,
                "d_out_um": round(self.d_out_um, 3), "length_um": round(self.length_um, 2),
                "l_nh": self.l_nh, "l0_nh": self.l0_nh, "r_dc_ohm": self.r_dc_ohm, "r_ohm": self.r_ohm(),
                "cp_ff": self.cp_ff, "cox_ff": self.cox_ff, "csi_ff": self.csi_ff, "rsi_ohm": self.rsi_ohm,
                "l_f0_nh": self.l_eff_nh(), "q_series": self.q_series(), "q": self.q(),
                "srf_ghz": self.srf_hz / 1e9, "r_scale": self.r_scale}


# ===================================================================== coupling
def path_filaments(sp: "Spiral", place) -> tuple:
    """The spiral's drawn path at its place in a layout (x_um, y_um, rot_deg,
    mirror: KLayout's DCplxTrans), as centre filaments: starts, ends (m, 3)
    in metres, current from LA to LB."""
    segs = sp.drawn.segments
    x, y, rot, mirror = place
    a = transform([s.a for s in segs], x, y, rot, mirror)
    b = transform([s.b for s in segs], x, y, rot, mirror)
    z = np.array([_z_um(s.layer) for s in segs])
    return (np.column_stack([a, z]) * 1e-6, np.column_stack([b, z]) * 1e-6)


def mutual_h(sp_a: "Spiral", place_a, sp_b: "Spiral", place_b) -> float:
    """Mutual inductance of two spirals at their layout places (henries),
    positive where currents entering both at LA make flux in the same sense:
    the partial-inductance sum over every pair of their drawn segments."""
    a1, b1 = path_filaments(sp_a, place_a)
    a2, b2 = path_filaments(sp_b, place_b)
    return partial_l.mutual_between_h(a1, b1, a2, b2)


def coupling(spirals: dict, places: dict) -> dict:
    """{(key_a, key_b): {"m_h", "k"}} for every pair of the given spirals:
    the mutual inductance at their places and the coupling coefficient of
    the netlist's winding inductances (k = M / sqrt(L0_a L0_b), so that the
    coupled windings carry exactly M)."""
    keys = sorted(spirals)
    out = {}
    for i, ka in enumerate(keys):
        for kb in keys[i + 1:]:
            m = mutual_h(spirals[ka], places[ka], spirals[kb], places[kb])
            k = m / math.sqrt(spirals[ka].l0_nh * spirals[kb].l0_nh * 1e-18)
            if not abs(k) < 1:
                raise GeometryError(f"coupling of {ka} and {kb} is {k:.3f}: not a physical value")
            out[(ka, kb)] = {"m_h": m, "k": k}
    return out


def winding_lines(name: str, la: str, spiral: "Spiral") -> str:
    """The winding inductance of one spiral instance (between its LA net and
    the subcircuit's W node, named <name>_w): what a block that instantiates
    the subcircuit writes beside it."""
    return f"L{name} {la} {name}_w {spiral.l0_nh:.6g}n"


# ===================================================================== closed forms
def closed_forms_nh(d_in_um: float, d_out_um: float, w_um: float, s_um: float, nr: int) -> dict:
    """Inductance of an octagonal spiral from the three closed forms of
    S. S. Mohan, M. del Mar Hershenson, S. P. Boyd and T. H. Lee, "Simple
    accurate expressions for planar spiral inductances", IEEE JSSC 34(10),
    1999 (octagon coefficients): modified Wheeler, current sheet, monomial
    fit (dimensions in um, nH)."""
    d_avg = (d_in_um + d_out_um) / 2
    rho = (d_out_um - d_in_um) / (d_out_um + d_in_um)
    wheeler = 2.25 * MU0 * nr ** 2 * d_avg * 1e-6 / (1 + 3.55 * rho) * 1e9
    sheet = MU0 * nr ** 2 * d_avg * 1e-6 * 1.07 / 2 * (math.log(2.29 / rho) + 0.19 * rho ** 2) * 1e9
    monomial = 1.33e-3 * d_out_um ** -1.21 * w_um ** -0.163 * d_avg ** 2.43 * nr ** 1.75 * s_um ** -0.049
    return {"wheeler": wheeler, "current_sheet": sheet, "monomial": monomial}


def earlier_model(w_um: float, s_um: float, d_um: float, nr: int) -> dict:
    """The closed-form model this one replaces, for the comparison table:
    L from the modified Wheeler form, R from the TopMetal2 track with 30 um
    leads and a skin factor taken at 5.25 GHz for every frequency, C_p from
    the underpass overlap alone, C_ox the track as a plate (process figures
    of orla/process.py), one pi section.  Returns L, R, Q at F_REPORT_HZ and
    the SRF."""
    tan22 = math.tan(math.pi / 8)
    d_out = d_um + 2 * nr * w_um + 2 * (nr - 1) * s_um
    length = 2 * 30.0 + sum(8 * tan22 * (d_um + w_um + 2 * k * (w_um + s_um)) for k in range(nr))
    l_nh = closed_forms_nh(d_um, d_out, w_um, s_um, nr)["wheeler"]
    rho = process.RSH_TM2_OHM * process.T_TM2_UM * 1e-6
    t = process.T_TM2_UM * 1e-6
    delta = math.sqrt(rho / (math.pi * F_EVAL_HZ * MU0))
    r = process.RSH_TM2_OHM * length / w_um * t / (delta * (1 - math.exp(-t / delta)))
    cp = nr * w_um ** 2 * process.EPS_OX * EPS0 / (process.T_TM1_TM2_UM * 1e-6) * 1e-12
    area = length * w_um * 1e-12
    cox = 0.5 * area * process.EPS_OX * EPS0 / (process.H_TM2_UM * 1e-6)
    csi = 0.5 * area * process.EPS_SI * EPS0 / (H_EFF_SUB_UM * 1e-6)
    rsi = 2.0 / (area / (process.RHO_SUB_OHM_CM * 1e-2 * H_EFF_SUB_UM * 1e-6))

    def zin(f):
        w = 2 * math.pi * f
        ys = 1 / complex(r, w * l_nh * 1e-9) + 1j * w * cp
        zsh = 1 / (1j * w * cox) + 1 / (1 / rsi + 1j * w * csi)
        return 1 / (ys + 1 / zsh)
    fs = np.logspace(8, 12, 2000)
    srf = first_down_zero(fs, np.array([zin(f).imag for f in fs]))
    out = {"l_nh": l_nh, "r_ohm": r, "srf_ghz": srf / 1e9}
    for f in F_REPORT_HZ:
        z = zin(f)
        out[f"q_{f / 1e9:g}ghz"] = z.imag / z.real
        out[f"l_{f / 1e9:g}ghz_nh"] = z.imag / (2 * math.pi * f) * 1e9
    return out



# ===================================================================== design
def d_min_um_of(w_um: float, s_um: float, nr: int) -> float:
    """Smallest inner opening the inductor2 PCell draws for (w, s, nr); a
    smaller d is silently enlarged by the PCell, so the model must not use one.
    Closed form of the PCell's geometry (crossing and via room), +0.1 um."""
    r2 = math.sqrt(2)
    x_cross = w_um / r2 + s_um / 2
    if nr == 1:
        d = (s_um + 2 * w_um) * (1 + r2)
    elif nr == 2:
        d = (x_cross + s_um * 0.4143 + 0.02 + w_um) * 2 * (1 + r2)
    else:
        d = ((x_cross + s_um * 0.4143) * 2 + 2 * s_um + 4 * w_um) * (1 + r2)
    return d + 0.1


Q_TIE = 0.01                # candidates within 1 % of the best Q are a tie: the one with the highest
                            # self-resonance wins (the least capacitance on the nodes it joins; and a
                            # ranking that numerical noise cannot turn round)
MAX_L_RISE = 1.5            # a spiral whose L at the design frequency exceeds 1.5 x its DC L
                            # (the classic sum; its self-resonance under 2 f) is not a design candidate


def solve_d(l_target_nh: float, w_um: float, nr: int, s_um: float = 2.1,
            d_min_um: float = 30.0, d_max_um: float = 400.0, f_hz: float | None = None) -> Spiral | None:
    """Inner opening d (0.01 um grid) that gives the inductance l_target with
    w, nr: the DC inductance of the drawn path (f_hz None) or the one-port
    inductance Im(Z) / w at f_hz (the spiral's capacitance raises it towards
    the self-resonance).  None if no d in range reaches it, or (f_hz) if the
    inductance there is above MAX_L_RISE x the DC one.  The classic
    Greenhouse sum (one bar per segment, fast) is solved for the target
    scaled by the ratio of the wanted inductance to it, the ratio taken again
    at the answer until the answer stays."""
    lo, hi = max(d_min_um, d_min_um_of(w_um, s_um, nr)), d_max_um
    if lo >= hi:
        return None
    classic = lambda d: _l_dc_h(w_um, s_um, round(d, 2), nr, None) * 1e9
    if f_hz is None:
        wanted = lambda d: Spiral(w_um, s_um, d, nr).l_nh
    else:
        wanted = lambda d: _zin_direct(w_um, s_um, d, nr, f_hz).imag / (2 * math.pi * f_hz) * 1e9
    d, seen = None, []
    ratio = 1.0
    for _ in range(8):
        target = l_target_nh / ratio
        if classic(hi) < target or classic(lo) > target:
            return None
        a, b = lo, hi
        for _ in range(60):                       # bisection on the 0.01 um grid
            m = round((a + b) / 2, 2)
            if m in (round(a, 2), round(b, 2)):
                break
            if classic(m) < target:
                a = m
            else:
                b = m
        new = min((round(a, 2), round(b, 2)), key=lambda x: abs(classic(x) - target))
        if new == d or new in seen:
            break
        seen.append(new)
        d = new
        ratio = wanted(d) / classic(d)
        if f_hz is not None and not 0 < wanted(d) < MAX_L_RISE * classic(d):
            return None
    if f_hz is not None and seen:                  # a cycle between grid points: the closest
        d = min(seen, key=lambda x: abs(wanted(x) - l_target_nh))
    return Spiral(w_um, s_um, d, nr)


def design(l_target_nh: float, w_options_um=(4, 6, 8, 10, 12, 15), nr_options=(1, 2, 3, 4, 5),
           d_out_max_um: float = 250.0, s_um: float = 2.1, f_hz: float | None = F_EVAL_HZ) -> Spiral:
    """Highest-Q spiral (one port at f_hz, the whole model; within Q_TIE of
    the best Q, the highest self-resonance) whose inductance at f_hz (one
    port, Im(Z) / w; f_hz None: at DC, Q at F_EVAL_HZ) is l_target, within
    an outer diameter of d_out_max: a search over the PCell's own
    parameters."""
    cands = [sp for w in w_options_um for n in nr_options
             if (sp := solve_d(l_target_nh, w, n, s_um, f_hz=f_hz)) is not None and sp.d_out_um <= d_out_max_um]
    if not cands:
        raise ValueError(f"no inductor2 geometry reaches {l_target_nh} nH within d_out <= {d_out_max_um} um")
    q = {sp: _q_direct(sp.w_um, sp.s_um, sp.d_um, sp.nr, f_hz or F_EVAL_HZ) for sp in cands}
    return pick(q, {sp: _srf_direct(sp.w_um, sp.s_um, sp.d_um, sp.nr) for sp in cands})


def pick(q: dict, srf: dict):
    """The candidate of highest Q; within Q_TIE of it, the one of highest
    self-resonance (then the higher Q).  q, srf: {candidate: value}."""
    near = [k for k in q if q[k] >= (1 - Q_TIE) * max(q.values())]
    return max(near, key=lambda k: (srf[k], q[k]))
