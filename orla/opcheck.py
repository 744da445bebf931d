"""Operating-point sanity of every bench: before any figure is taken, every
node of the DC operating point lies within the rails, and the supply
current is plausible, or the run is an error naming the condition.

On a large extracted netlist ngspice's `op` can end, after dynamic gmin
stepping, at a non-physical point (node voltages of 1e11 V, tens of mA)
without an error or a warning (shared TOOLCHAIN.md); the small-signal
analyses linearise about that point and give figures that look like
figures.  The limits are gates of orla/gates.yaml, checked by orla/spec.py:

  op_rail_excursion_v  how far the farthest node lies outside
                       [VSS, highest supply]  (<= 0.1 V)
  op_supply_ratio      supply current / reference current at the same
                       condition  (0.6667 .. 1.5)

The reference current is the caller's: for the LNA's schematic view its
sized design current, for an extracted view the schematic view's own op at
the same corner, supply and temperature (lna/bench.py op_check).  A
bench without a supply current (a passive block driven by control-level
sources only) checks the rails alone and says so where it calls check().
A supply current is never left unjudged by default: a caller that has no
reference for it (a planted fault's copy of a schematic, a bench whose
current is the measurand) passes `Unreferenced(reason)` as ref_ma, and the
result records `supply_not_compared: <reason>`; a supply current with
ref_ma None is an error naming the condition.

`node_voltages()` reads the node voltages of one point of a raw file by the
raw file's own variable types (orla/rawfile.py): type "voltage", without
the OSDI models' internal branch unknowns (`...#flow(...)`, currents that
ngspice types as voltages); branch currents ("current") and the `let`
vectors of device parameters ("notype") are not nodes."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from orla import rawfile
from orla.ngspice import SimulationError
from orla.spec import gate

RAIL_GATE = "op_rail_excursion_v"
RATIO_GATE = "op_supply_ratio"


@dataclass(frozen=True)
class Unreferenced:
    """The caller's statement that a supply current has no reference to be
    held against, and why (e.g. "a schematic other than the sized one").
    Passed as ref_ma, it is recorded as `supply_not_compared: <reason>`; the
    reason must be said (an empty one is a ValueError)."""
    reason: str

    def __post_init__(self):
        if not isinstance(self.reason, str) or not self.reason.strip():
            raise ValueError(f"Unreferenced needs the reason there is no reference, not {self.reason!r}")


def _is_node(name: str, vtype: str) -> bool:
    return vtype == "voltage" and "#flow(" not in name


def plot_voltages(plot: dict, point: int = 0) -> dict:
    """{node: V} at one point (index into the plot's scale) of a plot of
    orla.rawfile.read()."""
    types = plot.get("types")
    if types is None:
        raise SimulationError(f"plot '{plot.get('title', '')}' carries no variable types")
    return {k: float(np.real(v[point])) for k, v in plot["vectors"].items() if _is_node(k, types.get(k, ""))}


def node_voltages(path, point: int = 0, plot: int = -1) -> dict:
    """{node: V} of every node voltage in a raw file (the last plot unless
    `plot` says otherwise) at one point: 0 is the op itself, or a
    transient's t = 0 (its DC operating point)."""
    return plot_voltages(_plot(path, plot), point)


def _plot(path, plot: int) -> dict:
    plots = rawfile.read(path)
    if not plots:
        raise SimulationError(f"{path}: empty raw file")
    return plots[plot]


def plot_currents(plot: dict, point: int = 0) -> dict:
    """{source#branch: A} of a plot's branch currents at one point
    (ngspice's sign: into the source's + terminal)."""
    return {k: float(np.real(v[point])) for k, v in plot["vectors"].items()
            if plot.get("types", {}).get(k) == "current" and k.endswith("#branch")}


def branch_currents(path, point: int = 0, plot: int = -1) -> dict:
    """plot_currents() of a raw file (the last plot unless `plot` says otherwise)."""
    return plot_currents(_plot(path, plot), point)


def supply_ma(currents: dict, sources) -> float:
    """Current delivered by the named supply sources (mA): minus ngspice's
    branch current of each (a source delivering current reads negative)."""
    missing = [s for s in sources if f"{s.lower()}#branch" not in currents]
    if missing:
        raise SimulationError(f"operating point: no branch current of {missing}")
    return -1e3 * sum(currents[f"{s.lower()}#branch"] for s in sources)


def excursion(node_v: dict, rails: tuple) -> tuple:
    """(node, voltage, excursion) of the node farthest outside the rails
    (excursion <= 0: inside, by that much); a non-finite voltage is
    infinitely far out."""
    lo, hi = float(min(rails)), float(max(rails))
    worst = (None, None, -math.inf)
    for n, v in node_v.items():
        x = float(v)
        e = math.inf if not math.isfinite(x) else max(lo - x, x - hi)
        if e > worst[2]:
            worst = (n, x, e)
    return worst


def check(node_v: dict, rails: tuple, where: str, supply_ma=None, ref_ma=None) -> dict:
    """Operating-point sanity of one condition `where` (e.g. "LNA
    post-layout ss 27 C 1.2 V"): every node of `node_v` within `rails`
    (VSS, highest supply) by the op_rail_excursion_v gate (a NaN or
    infinite node voltage is infinitely far out) and the supply current
    supply_ma within the op_supply_ratio gate of ref_ma.  ref_ma is a
    number > 0, or Unreferenced(reason) (the current is recorded with
    `supply_not_compared: reason`); a supply current with ref_ma None, a
    reference without a supply current, and a non-finite current or
    reference are errors.  With neither (a block without supply current)
    the rails alone are checked.  Returns a summary; raises SimulationError
    naming the condition, the worst node and its voltage, or the supply
    current and its reference."""
    if not node_v:
        raise SimulationError(f"{where}: operating point holds no node voltage (nothing to check)")
    g_rail = gate(RAIL_GATE)
    lo, hi = float(min(rails)), float(max(rails))
    node, v, exc = excursion(node_v, rails)
    out = {"where": where, "rails_v": [lo, hi], "n_nodes": len(node_v), "worst_node": node, "worst_v": v,
           "excursion_v": exc}
    if not g_rail.passes(exc):
        raise SimulationError(
            f"{where}: non-physical operating point: node {node} = {v:.6g} V lies {exc:.4g} V outside the "
            f"rails [{lo:g}, {hi:g}] V ({RAIL_GATE} {g_rail.text()}); no figure taken")
    if supply_ma is not None and not _finite(supply_ma):
        raise SimulationError(f"{where}: non-physical operating point: supply current {supply_ma!r} mA is not a "
                              "finite number; no figure taken")
    out.update(supply_ma=None if supply_ma is None else float(supply_ma), ref_ma=None, supply_ratio=None)
    if isinstance(ref_ma, Unreferenced):
        out["supply_not_compared"] = ref_ma.reason
    elif ref_ma is None:
        if supply_ma is not None:
            raise SimulationError(
                f"{where}: supply current {float(supply_ma):.6g} mA without a reference: give the reference "
                "current or say why there is none (orla.opcheck.Unreferenced)")
    else:
        g_ratio = gate(RATIO_GATE)
        if supply_ma is None or not _finite(ref_ma) or not float(ref_ma) > 0:
            raise SimulationError(f"{where}: supply current {supply_ma} mA against reference {ref_ma} mA: "
                                  "both are needed (the reference a finite number > 0)")
        ratio = float(supply_ma) / float(ref_ma)
        out.update(ref_ma=float(ref_ma), supply_ratio=ratio)
        if not g_ratio.passes(ratio):
            raise SimulationError(
                f"{where}: non-physical operating point: supply current {float(supply_ma):.6g} mA is "
                f"{ratio:.4g} x the reference {float(ref_ma):.6g} mA ({RATIO_GATE} {g_ratio.text()}); "
                "no figure taken")
    out["pass"] = True
    return out


def _finite(x) -> bool:
    try:
        return math.isfinite(float(x))
    except (TypeError, ValueError):
        return False


def check_raw(path, rails: tuple, where: str, supplies=(), ref_ma=None, point: int = 0, plot: int = -1) -> dict:
    """check() on one point of a raw file: its node voltages and, with
    `supplies` (source names), the current they deliver against ref_ma (a
    number, or Unreferenced(reason); None with supplies is an error)."""
    p = _plot(Path(path), plot)
    node_v = plot_voltages(p, point)
    try:
        sup = supply_ma(plot_currents(p, point), supplies) if supplies else None
    except SimulationError as e:
        raise SimulationError(f"{where}: {e}") from e
    return check(node_v, rails, where, sup, ref_ma)
