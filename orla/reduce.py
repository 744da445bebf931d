"""Reduced post-layout netlists: TICER on an extracted RC subcircuit.

kpex's full RC view of the LNA core holds about 6k nodes, 10k resistors and
23k capacitors, most of them a few attofarads on milliohm via and strap
segments; a two-tone transient of it takes minutes.  TICER (time-constant
equilibration reduction, Sheehan's method) eliminates the quick nodes:

* a node n is quick when its time constant tau_n = C_n / G_n (the sum of
  its capacitances over the sum of its conductances) is at most `tau_s`;
* its resistors are replaced by the star-mesh transform between its
  resistive neighbours k, l: g_kl += g_nk g_nl / G_n.  Exact at DC: every
  resistance between the remaining nodes is the same;
* each of its capacitors c_nj (to any node j) is shared among its resistive
  neighbours k in proportion to their conductance: c_kj += c_nj g_nk / G_n.
  The capacitance between any two nets is conserved; where on the net's
  resistor network it sits moves by at most one quick node.  The error per
  node in the admittance seen from its neighbours is of order 2 pi f tau_n
  (below 2.5 % at 40 GHz for tau = 0.1 ps); the sign-off measures the whole
  view's error against the unreduced one (lna/signoff_flow.py).

With tau_s = 0 only the nodes without capacitance go: the star-mesh
transform of a node that carries resistors alone is Gaussian elimination of
a frequency-independent row, exact at every frequency.

Nodes are eliminated in order of their time constant, re-evaluated after
each elimination (a neighbour's tau changes); a node with more resistors
than `max_degree` is kept, which bounds the fill-in (each elimination adds
up to d(d-1)/2 resistors and d capacitors per capacitor of the node).
Parallel resistors and capacitors between the same two nodes are merged
(exact).  Never eliminated: the subcircuit's ports, every terminal of a line
that is not a plain two-node R or C with a number as value (devices,
subcircuit calls), and ground.

Names are compared as ngspice compares them: without regard to case (a
port `RFIN` and a resistor to `rfin` are one node, which stays); a node is
written with the first spelling the subcircuit gives it (its port's, if it
is one).  A line continued on `+` lines is read as one line.

The parameters are the conditions file's (orla/conditions.yaml
extraction.reduction); the reduced text states them in its first line, so a
check can read what ran."""
from __future__ import annotations

import heapq
import math
import re
from collections import defaultdict

from orla.signoff import SignoffError

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
HEADER = "* reduced by orla/reduce.py: TICER tau={tau:g} s, max degree {deg}"


def value(text: str) -> float:
    """A SPICE number (1.5, 2e-3, 0.004f, 10meg) in SI units; anything else
    (a parameter, a unit word, NaN) is an error."""
    m = _NUM.match(text.strip())
    if not m:
        raise SignoffError(f"not a SPICE number: {text!r}")
    v = float(m.group(1)) * (_SCALE[m.group(2).lower()] if m.group(2) else 1.0)
    if not math.isfinite(v):
        raise SignoffError(f"not a finite value: {text!r}")
    return v


def ticer(text: str, cell: str, tau_s: float, max_degree: int) -> tuple[str, dict]:
    """The netlist `text` with `.SUBCKT cell` reduced (the rest unchanged).
    Returns the reduced text, its first line HEADER, and the statistics
    {"nodes", "r", "c"} before and after, "eliminated", "tau_s",
    "max_degree" (nodes: those carrying a resistor or a capacitor)."""
    if not (isinstance(tau_s, (int, float)) and not isinstance(tau_s, bool) and math.isfinite(tau_s)
            and tau_s >= 0):
        raise SignoffError(f"TICER tau must be a finite time >= 0 s, not {tau_s!r}")
    if not (isinstance(max_degree, int) and max_degree >= 1):
        raise SignoffError(f"TICER max degree must be an integer >= 1, not {max_degree!r}")
    lines = text.splitlines()
    head = [i for i, l in enumerate(lines) if re.match(rf"^\.subckt\s+{re.escape(cell)}\s", l, re.I)]
    if len(head) != 1:
        raise SignoffError(f"{len(head)} '.SUBCKT {cell}' lines in the netlist (one needed)")
    i0 = head[0]
    ends = [i for i in range(i0 + 1, len(lines)) if re.match(r"^\.ends\b", lines[i], re.I)]
    if not ends:
        raise SignoffError(f".SUBCKT {cell} has no .ENDS")
    i1 = ends[0]
    ports = [x for x in lines[i0].split()[2:] if "=" not in x]
    spelling: dict = {}             # node name as ngspice reads it (lower case) -> first spelling seen

    def node(x: str) -> str:
        return spelling.setdefault(x.lower(), x)

    keep = {node(x) for x in ports} | {node("0"), node("gnd")}
    g = defaultdict(dict)           # g[a][b]: conductance between a and b (S), both directions
    c = defaultdict(dict)           # c[a][b]: capacitance between a and b (F), both directions
    other = []
    n_r = n_c = 0

    def add(d, a, b, v):
        d[a][b] = d[a].get(b, 0.0) + v
        d[b][a] = d[b].get(a, 0.0) + v

    body_in = []                    # the subcircuit's lines, each continuation joined to its line
    for l in lines[i0 + 1:i1]:
        if l.startswith("+") and body_in:
            body_in[-1] += " " + l[1:].strip()
        else:
            body_in.append(l)
    for l in body_in:
        t = l.split()
        if not t or t[0].startswith("*"):
            continue
        kind = t[0][0].upper()
        if kind in "RC" and len(t) == 4 and "=" not in l:
            a, b, v = node(t[1]), node(t[2]), value(t[3])
            if kind == "R":
                n_r += 1
                if v <= 0:
                    raise SignoffError(f"resistor of {v} ohm: {l}")
                if a != b:
                    add(g, a, b, 1.0 / v)
            else:
                n_c += 1
                if v < 0:
                    raise SignoffError(f"negative capacitor: {l}")
                if a != b and v > 0:
                    add(c, a, b, v)
            continue
        other.append(l)
        keep.update(node(x) for x in t[1:] if "=" not in x)  # every terminal (and model name) of the line
    nodes_before = len(set(g) | set(c))

    def tau(n):
        gs = sum(g[n].values())
        return sum(c[n].values()) / gs if gs > 0 else math.inf

    heap = [(tau(n), n) for n in g if n not in keep]
    heapq.heapify(heap)
    gone = set()
    while heap:
        t_n, n = heapq.heappop(heap)
        if n in gone:
            continue
        now = tau(n)
        if now != t_n:                  # stale entry: its neighbours changed
            heapq.heappush(heap, (now, n))
            continue
        if now > tau_s:
            break
        if len(g[n]) > max_degree:
            continue
        gn, cn = g.pop(n), c.pop(n, {})
        total = sum(gn.values())
        for k in gn:
            del g[k][n]
        for j in cn:
            del c[j][n]
        nb = list(gn.items())
        for i, (k, gk) in enumerate(nb):
            for l2, gl in nb[i + 1:]:
                add(g, k, l2, gk * gl / total)
        for j, cj in cn.items():
            for k, gk in nb:
                if k != j:
                    add(c, k, j, cj * gk / total)
        gone.add(n)
        for k, _ in nb:
            if k not in keep:
                heapq.heappush(heap, (tau(k), k))
    body = list(other)
    r_out = c_out = 0
    for a in sorted(g):
        for b in sorted(g[a]):
            if a < b:
                r_out += 1
                body.append(f"Rred{r_out} {a} {b} {1.0 / g[a][b]:.9g}")
    for a in sorted(c):
        for b in sorted(c[a]):
            if a < b:
                c_out += 1
                body.append(f"Cred{c_out} {a} {b} {c[a][b]:.9g}")
    stats = {"tau_s": tau_s, "max_degree": max_degree, "eliminated": len(gone),
             "before": {"nodes": nodes_before, "r": n_r, "c": n_c},
             "after": {"nodes": nodes_before - len(gone), "r": r_out, "c": c_out}}
    out = [HEADER.format(tau=tau_s, deg=max_degree) +
           f"; {stats['before']['nodes']} -> {stats['after']['nodes']} nodes of {cell}"]
    out += lines[:i0 + 1] + body + lines[i1:]
    return "\n".join(out) + "\n", stats


def stated(text: str) -> dict | None:
    """The TICER parameters a reduced text states in its first line
    ({"tau_s", "max_degree"}), None for a text that was not reduced."""
    m = re.match(r"^\* reduced by orla/reduce\.py: TICER tau=(\S+) s, max degree (\d+)", text)
    return {"tau_s": float(m.group(1)), "max_degree": int(m.group(2))} if m else None
