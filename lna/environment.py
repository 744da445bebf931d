"""The LNA in the chip environment of orla/conditions.yaml (environment):
stability of both ports over the stated supply and ground inductance, and
the spec rows at the environment's nominal point.

Two benches measure the same thing two ways:

* the embedding (the sweep): one ngspice run per condition measures the
  block's admittance matrix between RFIN, RFOUT and VDD, referred to its VSS
  (three AC analyses 0.1-40 GHz, each with a unit AC voltage on one of the
  three terminals and the others held at AC ground; the block's bias, its
  IBIAS pad capacitance and its reference current as in every bench).  The
  environment is then connected in closed form: the indefinite admittance
  matrix of the four terminals (RFIN, RFOUT, VDD, VSS), the bondwire (R +
  jwL) from VDD to the RF ground, the pad capacitance from VDD to VSS, the
  common ground inductance from VSS to the RF ground; VDD and VSS are
  eliminated (Kron reduction) and the two-port between RFIN and RFOUT, both
  referred to the RF ground, is converted to S at 50 ohm.  Exact for the
  linear (small-signal) model at the bias point, so every point of the
  environment's grid costs one matrix solve per frequency;
* the direct bench (the check): ngspice's own S-parameter analysis of the
  harness with the environment's elements in it (lna/netlist.harness env=),
  at chosen points; its mu curve is held against the embedding's (gate
  environment_embedding_mu, orla/gates.yaml), and it gives the spec rows
  (gain, S11, S22, S12, NF, current) at the nominal point.

The bondwire's resistance moves the bias by I_DD R (0.25 mV at 1 nH): the
embedding keeps the ideal supply's bias, the direct bench has it.

mu (Edwards and Sinsky) of the input port and mu' of the output port, both
above 1 at every frequency of the sweep: unconditional stability of the
two-port (either one suffices; both are reported)."""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from orla import conditions as cond_mod
from orla import env as env_mod
from orla import ngspice, twoport
from orla import spec as spec_mod
from orla.spec import gate
from orla.ngspice import SimulationError
from lna import bench, benches, netlist

HERE = Path(__file__).parent
SOURCES = ("vp1", "vp2", "vdd")               # the AC sources on RFIN, RFOUT, VDD (VSS: node 0)
BAND_N = cond_mod.band_points("lna")          # points of the in-band AC analyses (the benches' sweep)
GRID_ROWS = ("gain", "s11", "s12")            # the spec's rows the embedding gives at every point


def limits() -> dict:
    """The environment's limits (lna/spec.yaml, section environment)."""
    from lna.spec import SPEC_PATH
    return spec_mod.load(SPEC_PATH, "environment", ("mu_min",))


def spec_limits(with_iip3: bool = True) -> dict:
    """The rows and checks of lna/spec.yaml the environment's spec rows are
    held to (area is a layout figure: not here)."""
    from lna.spec import load_checks, load_spec
    return {**{k: v for k, v in load_spec().items() if k != "area" and (with_iip3 or k != "iip3")},
            **load_checks()}


def sweep_f_hz() -> tuple[float, float, int]:
    """The stability sweep (orla/conditions.yaml environment.stability_sweep):
    f_min, the first point of the log grid at or above f_max, points per
    decade.  Ending on a grid point gives ngspice's AC and S-parameter
    analyses the same frequencies (each steps by 10^(1/ppd) from f_min)."""
    s = cond_mod.environment()["stability_sweep"]
    f1, ppd = s["f_min_ghz"] * 1e9, int(s["points_per_decade"])
    n = math.ceil(ppd * math.log10(s["f_max_ghz"] * 1e9 / f1) - 1e-9)
    return f1, f1 * 10 ** (n / ppd), ppd


def grid() -> list[dict]:
    """Every point of the environment's ranges (supply x ground)."""
    e = cond_mod.environment()
    return [cond_mod.environment_point(ls, lg) for ls in e["supply"]["bondwire_nh"]
            for lg in e["ground"]["common_nh"]]


def expected_sweep() -> list[tuple]:
    """(condition, supply_nh, ground_nh) of every point a sweep holds: every
    condition of orla/conditions.py environment_conditions at every point
    of grid()."""
    pts = grid()
    return [(c["name"], p["supply_nh"], p["ground_nh"]) for c in cond_mod.environment_conditions() for p in pts]


def _extreme(values, what: str, sense: str) -> tuple:
    """orla/spec.py extreme, broken input (no value, a value that is not a
    finite number) a SimulationError naming `what` and the key."""
    try:
        return spec_mod.extreme(values, what, sense)
    except spec_mod.InputError as e:
        raise SimulationError(str(e)) from e


def _points(res: list[dict], keys: tuple, what: str) -> dict:
    """{(condition, supply_nh, ground_nh, key): value} of every point of a
    sweep; no condition, a condition without points, or a point without
    one of `keys` is a SimulationError naming it."""
    if not res:
        raise SimulationError(f"{what}: no result")
    out = {}
    for c in res:
        if not c.get("points"):
            raise SimulationError(f"{what}: {c.get('name')}: no point")
        for p in c["points"]:
            for k in keys:
                v = p.get(k) if "." not in k else (p.get(k.split(".")[0]) or {}).get(k.split(".")[1])
                key = (c["name"], p.get("supply_nh"), p.get("ground_nh"), k)
                if key in out:
                    raise SimulationError(f"{what}: {key[0]}, {key[1]} nH supply / {key[2]} nH ground there twice")
                out[key] = v
    return out


def check_sweep(res: list[dict], expected=None, what: str = "environment sweep") -> None:
    """A sweep holds every point it should: expected, [(condition,
    supply_nh, ground_nh)] (default expected_sweep()).  No result, a
    condition or grid point missing, or one there twice, is a
    SimulationError naming it (the gate never judges fewer points than the
    environment states)."""
    if not res:
        raise SimulationError(f"{what}: no result")
    want = expected_sweep() if expected is None else [tuple(k) for k in expected]
    got = [(c.get("name"), p.get("supply_nh"), p.get("ground_nh")) for c in res for p in c.get("points") or []]
    twice = sorted((k for k, n in Counter(got).items() if n > 1), key=str)
    if twice:
        raise SimulationError(f"{what}: points there twice: " + ", ".join(f"{c} {s:g} nH / {g:g} nH" for c, s, g in twice[:4]))
    have = set(got)
    names = {k[0] for k in have}
    gone = [k for k in want if k not in have]
    if gone:
        conds = list(dict.fromkeys(c for c, _, _ in gone if c not in names))
        pts = [k for k in gone if k[0] in names]
        raise SimulationError(f"{what}: " + "; ".join(
            ([f"condition {', '.join(conds)} missing"] if conds else []) +
            ([f"grid points missing: " + ", ".join(f"{c} {s:g} nH supply / {g:g} nH ground" for c, s, g in pts[:6])]
             if pts else [])))


# ---------------------------------------------------------------- the embedding
def y_deck(sz, wd: Path, cond: dict, netlist_file=None, op_devices=None) -> str:
    """ngspice deck: op, then the three AC analyses (orla/ngspice: each run
    writes y<k>.raw with the branch currents of the three sources); an
    extracted view's deck runs the KLU solver (lna/netlist.py KLU_OPTION:
    AC alone, no noise)."""
    f1, f2, ppd = sweep_f_hz()
    vdd = cond["vdd"]
    e = cond_mod.environment()
    h = netlist.harness(sz, wd, cond["corner"], vdd, cond["temp_c"], ports=False, netlist=netlist_file,
                        supply_ac=True)
    vecs = bench.op_vecs(*op_devices) if op_devices else bench.OP_VECS
    ctl = [bench._op_lines(vecs)]
    b1, b2 = bench.BAND_HZ
    for k, src in enumerate(SOURCES):
        ctl += [f"alter @{s}[acmag] = {1 if s == src else 0}\n" for s in SOURCES]
        ctl += [f"ac dec {ppd} {f1!r} {f2!r}\n",
                f"write y{k + 1}.raw {' '.join(f'{s}#branch' for s in SOURCES)}\n",
                f"ac lin {BAND_N} {b1!r} {b2!r}\n",
                f"write yb{k + 1}.raw {' '.join(f'{s}#branch' for s in SOURCES)}\n"]
    klu = netlist.KLU_OPTION if netlist_file is not None else ""
    return (h + "VP1 rfin 0 dc 0 ac 0\nVP2 rfout 0 dc 0 ac 0\n" + netlist.bias_pad_line(e["bias"]["pad_ff"], "0") +
            klu + ".control\n" + "".join(ctl) + "quit\n.endc\n.end\n")


def y_params(sz, wd: Path, cond: dict, netlist_file=None, op_devices=None) -> dict:
    """The block's 3 x 3 admittance matrix (RFIN, RFOUT, VDD; VSS the
    reference) over the sweep, after the op check: {"f_hz", "y" (N, 3, 3),
    "op", "op_check"}."""
    wd = Path(wd)
    deck = y_deck(sz, wd, cond, netlist_file, op_devices)
    ngspice.run(deck, wd, "ymat")
    chk = bench.op_check(wd / "op.raw", sz, wd, cond["corner"], cond["vdd"], cond["temp_c"],
                         post_layout=netlist_file is not None)
    raw = ngspice.load(wd / "op.raw")
    vecs = bench.op_vecs(*op_devices) if op_devices else bench.OP_VECS
    op = {k: float(np.real(raw[k][0])) for k in vecs}
    f, y = load_y(wd)
    fb, yb = load_y(wd, "yb")
    return {"f_hz": f, "y": y, "band": {"f_hz": fb, "y": yb}, "op": op, "op_check": chk}


def load_y(wd: Path, prefix: str = "y") -> tuple:
    """The admittance matrix from a run folder's three AC results
    (<prefix>1..3.raw): (f_hz, y[n, i, j]), the current into terminal i per
    volt on terminal j."""
    cols, f = [], None
    for k in range(len(SOURCES)):
        v = ngspice.load(Path(wd) / f"{prefix}{k + 1}.raw")
        fk = np.real(v["frequency"])
        if f is not None and (len(fk) != len(f) or np.any(fk != f)):
            raise SimulationError(f"{wd}: the three AC analyses ran at different frequencies")
        f = fk
        # ngspice's branch current flows into the source's + node: the current
        # into the block's terminal is its negative
        cols.append(np.stack([-np.asarray(v[f"{s}#branch"]) for s in SOURCES], -1))
    y = np.stack(cols, -1)
    if not np.all(np.isfinite(y)):
        raise SimulationError(f"{wd}: admittance matrix holds NaN/inf")
    return f, y


def embed(f_hz, y3, point: dict, z0: float | None = None) -> np.ndarray:
    """S-parameters (N, 2, 2) between RFIN and RFOUT, referred to the RF
    ground, of the block (y3: admittance matrix of RFIN, RFOUT, VDD referred
    to its VSS) in the environment `point` (orla/conditions.py
    environment_point; its bias pad is in y3 already)."""
    z0 = cond_mod.environment()["rf_port_ohm"] if z0 is None else z0
    f_hz = np.asarray(f_hz, float)
    n = len(f_hz)
    w = 2 * np.pi * f_hz
    y4 = np.zeros((n, 4, 4), complex)
    y4[:, :3, :3] = y3
    y4[:, :3, 3] = -y3.sum(axis=2)             # rows of the indefinite matrix sum to zero
    y4[:, 3, :3] = -y3.sum(axis=1)             # and its columns
    y4[:, 3, 3] = y3.sum(axis=(1, 2))
    yc = 1j * w * point["pad_ff"] * 1e-15      # supply pad: VDD to VSS
    y4[:, 2, 2] += yc
    y4[:, 3, 3] += yc
    y4[:, 2, 3] -= yc
    y4[:, 3, 2] -= yc
    keep = [0, 1]
    inner = []
    # VDD to the RF ground through the bondwire; a zero inductance ties it there
    if point["supply_nh"] > 0 or point["r_supply_ohm"] > 0:
        y4[:, 2, 2] += 1.0 / (point["r_supply_ohm"] + 1j * w * point["supply_nh"] * 1e-9)
        inner.append(2)
    if point["ground_nh"] > 0:
        y4[:, 3, 3] += 1.0 / (1j * w * point["ground_nh"] * 1e-9)
        inner.append(3)
    a = y4[:, keep][:, :, keep]
    if inner:
        b = y4[:, keep][:, :, inner]
        c = y4[:, inner][:, :, keep]
        d = y4[:, inner][:, :, inner]
        a = a - b @ np.linalg.solve(d, c)
    yn = a * z0
    i2 = np.eye(2)
    return np.linalg.solve(i2 + yn, i2 - yn)  # S = (I + Y z0)^-1 (I - Y z0): the same as (I - y)(I + y)^-1


def mu_both(s: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Edwards-Sinsky mu of the input port and mu' of the output port; S
    that is not (N >= 1, 2, 2) or holds a value that is not a number is a
    SimulationError."""
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[0] < 1 or s.shape[1:] != (2, 2):
        raise SimulationError(f"mu: S-parameters of shape {s.shape}, not (points, 2, 2)")
    if not np.all(np.isfinite(s)):
        raise SimulationError(f"mu: S-parameters not a number at {int((~np.isfinite(s)).any(axis=(1, 2)).sum())} "
                              "frequencies")
    return twoport.mu(s), twoport.mu_prime(s)


def least(f_hz, x, what: str = "mu") -> tuple[float, float]:
    """The least value of x and the frequency (GHz) where it is (ties: the
    lowest frequency); no value, a count other than the frequencies', or a
    value that is not a number is a SimulationError naming `what`."""
    x, f = np.asarray(x, float), np.asarray(f_hz, float)
    if x.ndim != 1 or x.size == 0 or x.shape != f.shape:
        raise SimulationError(f"{what}: {x.size} values at {f.size} frequencies")
    bad = ~np.isfinite(x) | ~np.isfinite(f)
    if bad.any():
        raise SimulationError(f"{what} is not a number at {', '.join(f'{v / 1e9:g}' for v in f[bad][:4])} GHz")
    i = int(np.argmin(x))
    return float(x[i]), float(f[i] / 1e9)


def point_figures(f_hz, s: np.ndarray) -> dict:
    """mu, mu' least values and their frequencies, |S11| and |S22| greatest."""
    m1, m2 = mu_both(s)
    mu_min, f_mu = least(f_hz, m1, "mu")
    mu2_min, f_mu2 = least(f_hz, m2, "mu'")
    return {"mu_min": mu_min, "f_mu_ghz": f_mu, "mu2_min": mu2_min, "f_mu2_ghz": f_mu2,
            "s11_max_db": -least(f_hz, -twoport.db20(s[:, 0, 0]), "|S11|")[0],
            "s22_max_db": -least(f_hz, -twoport.db20(s[:, 1, 1]), "|S22|")[0]}


def band_figures(f_hz, s: np.ndarray) -> dict:
    """The spec's S-parameter rows in band from an embedded two-port
    (lna/bench.py band_s_rows: least |S21|, greatest |S11|, |S12|, |S22|);
    no point of the band, or a point that is not a number, is a
    SimulationError naming it."""
    bench.band_mask(f_hz)                       # no point of the band: a SimulationError
    try:
        out = bench.band_s_rows(f_hz, s)
    except SimulationError as e:
        raise SimulationError(f"an in-band S-parameter of the embedding is not a number ({e})") from e
    if not all(math.isfinite(v) for v in out.values()):
        raise SimulationError("an in-band S-parameter of the embedding is not a number")
    return out


def sweep_condition(sz, root: Path, cond: dict, netlist_file=None, op_devices=None, points=None) -> dict:
    """One condition: the admittance matrix, then every point of the grid
    embedded: {"name", "op", "points": [{supply_nh, ground_nh, mu_min,
    f_mu_ghz, mu2_min, f_mu2_ghz, ..., "band": the in-band rows}], "seconds"}."""
    t0 = time.time()
    y = y_params(sz, Path(root) / cond["name"], cond, netlist_file, op_devices)
    pts = []
    for p in points or grid():
        s = embed(y["f_hz"], y["y"], p)
        sb = embed(y["band"]["f_hz"], y["band"]["y"], p)
        pts.append({"supply_nh": p["supply_nh"], "ground_nh": p["ground_nh"], **point_figures(y["f_hz"], s),
                    "band": band_figures(y["band"]["f_hz"], sb)})
    return {"name": cond["name"], "op": y["op"], "f_ghz": [float(y["f_hz"][0] / 1e9), float(y["f_hz"][-1] / 1e9)],
            "n_f": len(y["f_hz"]), "points": pts, "seconds": time.time() - t0}


def curve_points() -> list[dict]:
    """The ends of the environment's ranges: no bondwire and the longest,
    each with no common ground and with the most."""
    e = cond_mod.environment()
    sup, gnd = e["supply"]["bondwire_nh"], e["ground"]["common_nh"]
    return [cond_mod.environment_point(a, b) for a in (sup[0], sup[-1]) for b in (gnd[0], gnd[-1])]


def curves(wd: Path, condition: str) -> dict:
    """The least of mu and mu' against frequency at the ends of the ranges
    (curve_points), from a condition's run folder of the sweep (5
    significant digits): {"condition", "f_ghz", "points": {name:
    {"supply_nh", "ground_nh", "mu_least"}}}."""
    f, y = load_y(wd)
    pts = {}
    for p in curve_points():
        m1, m2 = mu_both(embed(f, y, p))
        pts[p["name"]] = {"supply_nh": p["supply_nh"], "ground_nh": p["ground_nh"],
                          "mu_least": [float(f"{x:.5g}") for x in np.minimum(m1, m2)]}
    return {"condition": condition, "f_ghz": [float(f"{x / 1e9:.5g}") for x in f], "points": pts}


def worst_point(res: list[dict]) -> dict:
    """The least of mu and mu' over every condition and point of a sweep:
    {"value", "which" (mu or mu'), "condition", "supply_nh", "ground_nh", "f_ghz"}
    (ties: the first in the sweep's order, mu before mu').  No result, or a
    mu that is missing or not a number, is a SimulationError naming the point."""
    vals = _points(res, ("mu_min", "mu2_min"), "environment sweep")
    (c, s, g, key), value = _extreme(vals, "environment sweep: mu, mu' at (condition, supply nH, ground nH)", "least")
    p = next(p for x in res if x["name"] == c for p in x["points"] if (p["supply_nh"], p["ground_nh"]) == (s, g))
    which, fk = ("mu", "f_mu_ghz") if key == "mu_min" else ("mu'", "f_mu2_ghz")
    return {"value": value, "which": which, "condition": c, "supply_nh": s, "ground_nh": g, "f_ghz": p[fk]}


def worst_by_margin(lim, values: dict, what: str) -> tuple:
    """(key, value) of the value with the least margin to a spec row's limit
    (its own sense: the least gain, the greatest S11; ties: the first);
    no value or one that is not a number is a SimulationError naming `what`."""
    items = dict(_extreme_items(values, what))
    k, _ = _extreme({k: lim.margin(v) for k, v in items.items()}, what, "least")
    return k, items[k]


def _extreme_items(values, what: str) -> list:
    try:
        return spec_mod.finite_items(values, what)
    except spec_mod.InputError as e:
        raise SimulationError(str(e)) from e


def grid_rows(res: list[dict], expected=None) -> dict:
    """The spec's S-parameter rows (GRID_ROWS, lna/spec.yaml) at every
    condition and point of the grid, from the embedding: per row its worst
    value (the spec's own sense) and where, and how many points fail.
    {"pass", "rows": {row: {"worst", "condition", "supply_nh", "ground_nh",
    "failing", "points"}}}.  expected: the points the sweep must hold
    (check_sweep; default the conditions file's); a point missing or twice,
    or a row's value missing or not a number, is a SimulationError naming it."""
    check_sweep(res, expected, "environment sweep (the grid's rows)")
    lims = spec_limits(with_iip3=False)
    out = {}
    for row in GRID_ROWS:
        vals = {(c, s, g): v for (c, s, g, _), v in _points(res, (f"band.{row}",), "environment sweep").items()}
        key, worst = worst_by_margin(lims[row], vals, f"environment sweep: {row} at (condition, supply nH, ground nH)")
        out[row] = {"worst": worst, "condition": key[0], "supply_nh": key[1], "ground_nh": key[2],
                    "failing": sum(not lims[row].passes(v) for v in vals.values()), "points": len(vals),
                    "rule": lims[row].text()}
    return {"pass": all(r["failing"] == 0 for r in out.values()), "rows": out}


def verdict(res: list[dict], expected=None) -> dict:
    """The environment gate: mu and mu' above their limit (lna/spec.yaml
    environment.mu_min) at every condition and point.  {"pass", "failing":
    [(condition, supply_nh, ground_nh, mu_min, mu2_min)], "worst", "rule"}.
    expected: the points the sweep must hold (check_sweep; default every
    condition of the conditions file at every grid point); a point missing
    or twice, or a mu missing or not a number, is a SimulationError naming it."""
    check_sweep(res, expected)
    worst = worst_point(res)
    lim = limits()["mu_min"]
    bad = [(c["name"], p["supply_nh"], p["ground_nh"], p["mu_min"], p["mu2_min"])
           for c in res for p in c["points"] if not (lim.passes(p["mu_min"]) and lim.passes(p["mu2_min"]))]
    return {"pass": not bad, "failing": bad, "worst": worst, "rule": lim.text()}


# ---------------------------------------------------------------- the direct bench
def direct(sz, root: Path, cond: dict, point: dict, netlist_file=None, op_devices=None) -> dict:
    """ngspice's S-parameters of the harness with the environment's elements
    in it, over the sweep: {"f_hz", "s", "op"} (bench.sp)."""
    f1, f2, ppd = sweep_f_hz()
    r = bench.sp(sz, Path(root) / f"{cond['name']}_{point['name']}", cond["corner"], n=BAND_N, vdd=cond["vdd"],
                 temp_c=cond["temp_c"], extra_sp=(f1, f2, ppd), netlist_file=netlist_file, op_devices=op_devices,
                 env=point)
    return {"f_hz": r["wide"]["f_hz"], "s": r["wide"]["s"], "op": r["op"]}


def _same_f(a: dict, b: dict, what: str) -> np.ndarray:
    """The frequencies of two results (f_hz), which must be the same points;
    a result without them, a missing point or a frequency that is not a
    number is a SimulationError naming `what`."""
    fa, fb = (np.asarray(x.get("f_hz") if isinstance(x, dict) else None, float) for x in (a, b))
    if fa.ndim != 1 or fb.ndim != 1 or fa.size == 0 or fb.size == 0:
        raise SimulationError(f"{what}: a result without frequencies")
    if not (np.all(np.isfinite(fa)) and np.all(np.isfinite(fb))):
        raise SimulationError(f"{what}: a frequency is not a number")
    if len(fa) != len(fb) or np.max(np.abs(fa / fb - 1)) > 1e-9:
        raise SimulationError(f"{what}: at different frequencies ({len(fa)} and {len(fb)} points)")
    return fa


def _matrix(x: dict, key: str, f: np.ndarray, size: int, what: str) -> np.ndarray:
    """x[key] as an (len(f), size, size) complex array; missing, of another
    shape, or not a number at some frequency: a SimulationError naming
    `what` and the frequencies."""
    try:
        a = np.asarray(x[key], complex)
    except (KeyError, TypeError, ValueError) as e:
        raise SimulationError(f"{what}: no {key} ({e!r})") from e
    if a.shape != (len(f), size, size):
        raise SimulationError(f"{what}: {key} of shape {a.shape} at {len(f)} frequencies")
    bad = ~np.isfinite(a).all(axis=(1, 2))
    if bad.any():
        raise SimulationError(f"{what}: {key} not a number at {', '.join(f'{v / 1e9:g}' for v in f[bad][:4])} GHz")
    return a


def compare(y: dict, d: dict, point: dict) -> dict:
    """The embedding against the direct bench at one point: the least mu
    and mu' of each and their frequencies (gate environment_embedding_mu),
    |S21| and |S11| at the sweep's point nearest the band centre (gate
    environment_embedding_db).  The two at other frequencies, a point
    missing, or a value that is not a number: a SimulationError naming the
    point and the figure."""
    f = _same_f(y, d, f"{point['name']}: embedding and direct bench")
    se = embed(f, _matrix(y, "y", f, 3, f"{point['name']}: the embedding"), point)
    sd = _matrix(d, "s", f, 2, f"{point['name']}: the direct bench")
    a, b = mu_both(se), mu_both(sd)
    g = gate("environment_embedding_mu")
    rows = []
    for k, name in ((0, "mu"), (1, "mu'")):
        ea, fa = least(f, a[k], f"{point['name']}: embedded {name}")
        eb, fb = least(d["f_hz"], b[k], f"{point['name']}: direct {name}")
        rows.append({"figure": name, "embedded": ea, "direct": eb, "f_embedded_ghz": fa, "f_direct_ghz": fb,
                     "pass": bool(g.passes(ea, eb))})
    # |S21| and |S11| at the sweep's point nearest the band centre (the same
    # frequency in both): the gain and match the spec rows take from the direct bench
    gd = gate("environment_embedding_db")
    i = int(np.argmin(np.abs(f - bench.F0_HZ)))
    for (m, n), name in (((1, 0), "|S21| dB"), ((0, 0), "|S11| dB")):
        ea, eb = float(twoport.db20(se[i, m, n])), float(twoport.db20(sd[i, m, n]))
        fi = float(f[i] / 1e9)
        if not (math.isfinite(ea) and math.isfinite(eb)):
            raise SimulationError(f"{point['name']}: {name} at {fi:g} GHz is not a number "
                                  f"(embedded {ea}, direct {eb})")
        rows.append({"figure": name, "embedded": ea, "direct": eb, "f_embedded_ghz": fi, "f_direct_ghz": fi,
                     "pass": bool(gd.passes(ea, eb))})
    return {"point": point["name"], "rows": rows, "rule": f"mu: {g.text()}; dB: {gd.text()}",
            "pass": all(r["pass"] for r in rows)}


# ---------------------------------------------------------------- the run
ENV_MC_NOT_RUN = ("the environment's spec rows are the specification's corners without mismatch (the Monte Carlo is "
                  "lna/benches.py's and the sign-off's, in the ideal environment)")


def spec_rows(sz, root: Path, netlist_file=None, op_devices=None, with_iip3: bool = False, jobs=None) -> dict:
    """The spec rows at the specification's corners, in the ideal environment and at
    the environment's nominal point (lna/benches.py run_condition, the
    direct bench): {"nominal": point, "ideal": {corner: figures},
    "environment": {corner: figures}, "check": the spec check per
    environment: {"pass", "failing": {row: {corner: value}}, "missing":
    what lna/check.py evaluate found missing, "rows"}}."""
    from lna import check
    from lna.spec import load_checks
    from lna.signoff_flow import POST_IIP3_LEVELS
    nom = cond_mod.environment_nominal()
    conds = cond_mod.spec_corners()
    jobs_ = [(tag, c) for tag in ("ideal", "environment") for c in conds]
    # the two-tone levels of the view's own benches: the schematic's, or the
    # sign-off's on an extracted view
    levels = POST_IIP3_LEVELS if netlist_file is not None else (-50.0, -40.0)
    with ThreadPoolExecutor(min(jobs or env_mod.jobs(), len(jobs_))) as ex:
        got = list(ex.map(lambda j: benches.run_condition(
            sz, Path(root) / j[0], j[1], with_iip3=with_iip3, netlist_file=netlist_file, op_devices=op_devices,
            env=None if j[0] == "ideal" else nom, iip3_levels=levels), jobs_))
    out = {"nominal": nom, "ideal": {}, "environment": {}, "check": {}}
    for (tag, c), r in zip(jobs_, got):
        out[tag][c["name"]] = r["figures"]
    lims, checks = spec_limits(with_iip3), load_checks()
    for tag in ("ideal", "environment"):
        rs = [r for (t, _), r in zip(jobs_, got) if t == tag]
        # every corner of the specification and every row there (lna/check.py evaluate: a
        # corner or figure missing fails); no mismatch here, and it says so
        ev = check.evaluate({"conditions": rs, "mc": None, "mc_not_run": ENV_MC_NOT_RUN},
                            {k: v for k, v in lims.items() if k not in checks}, checks,
                            expected=[c["name"] for c in conds])
        failing = {k: {c: out[tag][c].get(k) for c in out[tag] if not lim.passes(out[tag][c].get(k))}
                   for k, lim in lims.items()}
        out["check"][tag] = {"pass": ev["pass"], "failing": {k: v for k, v in failing.items() if v},
                             "missing": ev["missing"], "rows": sorted(lims)}
    return out


def reduced_vs_full(y_red: dict, y_full: dict) -> dict:
    """A reduced view (orla/reduce.py) against its unreduced netlist: the
    least mu and mu' of both embedded in the ideal and the nominal
    environment (gate environment_reduced_mu).  The two at other
    frequencies, a point missing, or a mu that is not a number: a
    SimulationError naming it."""
    g = gate("environment_reduced_mu")
    f = _same_f(y_red, y_full, "reduced and unreduced view")
    rows = []
    for p in (cond_mod.environment_point(0.0, 0.0), cond_mod.environment_nominal()):
        a = point_figures(f, embed(f, _matrix(y_red, "y", f, 3, "the reduced view"), p))
        b = point_figures(f, embed(f, _matrix(y_full, "y", f, 3, "the unreduced view"), p))
        for k, name in (("mu_min", "mu"), ("mu2_min", "mu'")):
            rows.append({"point": p["name"], "figure": name, "reduced": a[k], "full": b[k],
                         "pass": bool(g.passes(a[k], b[k]))})
    return {"rows": rows, "rule": g.text(), "pass": all(r["pass"] for r in rows)}


def run(sz, out: Path, netlist_file=None, op_devices=None, view: str = "schematic", jobs=None,
        with_rows: bool = True, with_iip3: bool = False, netlist_full=None) -> dict:
    """The environment benches on one view: the sweep at every condition of
    orla/conditions.py environment_conditions over every point of the grid,
    the direct bench held against the embedding at the nominal condition at
    the nominal point and at the sweep's worst point, (with_rows) the spec
    rows ideal vs nominal, and (netlist_full: the unreduced netlist of a
    reduced view) the reduced view against the unreduced one at the nominal
    condition.  Writes out/environment_<view>.json."""
    t0 = time.time()
    out = Path(out)
    conds = cond_mod.environment_conditions()
    with ThreadPoolExecutor(min(jobs or env_mod.jobs(), len(conds))) as ex:
        res = list(ex.map(lambda c: sweep_condition(sz, out / view / "sweep", c, netlist_file, op_devices), conds))
    ver = verdict(res)
    w = ver["worst"]
    gr = grid_rows(res)
    cv = curves(out / view / "sweep" / w["condition"], w["condition"])
    nom = cond_mod.environment_nominal()
    worst_pt = cond_mod.environment_point(w["supply_nh"], w["ground_nh"])
    worst_c = next(c for c in conds if c["name"] == w["condition"])
    checks = []
    for c, p in ((conds[0], nom), (worst_c, worst_pt)):
        y = y_params(sz, out / view / "direct_y" / f"{c['name']}", c, netlist_file, op_devices)
        d = direct(sz, out / view / "direct", c, p, netlist_file, op_devices)
        checks.append({"condition": c["name"], **compare(y, d, p)})
    red = None
    if netlist_full is not None:
        yr = y_params(sz, out / view / "reduced_y", conds[0], netlist_file, op_devices)
        yf = y_params(sz, out / view / "full_y", conds[0], netlist_full, op_devices)
        red = {"condition": conds[0]["name"], **reduced_vs_full(yr, yf)}
    rows = spec_rows(sz, out / view / "rows", netlist_file, op_devices, with_iip3, jobs) if with_rows else None
    r = {"view": view, "limits": {"mu_min": limits()["mu_min"].text()}, "environment": cond_mod.environment(),
         "conditions": res, "verdict": ver, "grid_rows": gr, "curves": cv, "direct": checks,
         "reduced_vs_full": red, "rows": rows, "seconds": time.time() - t0}
    (out / f"environment_{view}.json").write_text(json.dumps(r, indent=1, default=float))
    return r


def cell(p: dict) -> str:
    """A grid cell: the least of mu and mu' and where it is."""
    if p["mu_min"] <= p["mu2_min"]:
        return f"{p['mu_min']:.3f} @ {p['f_mu_ghz']:.2f}"
    return f"{p['mu2_min']:.3f}' @ {p['f_mu2_ghz']:.2f}"


def grid_md(c: dict) -> str:
    """One condition's grid as a Markdown table: rows the supply bondwire,
    columns the common ground inductance."""
    sup = sorted({p["supply_nh"] for p in c["points"]})
    gnd = sorted({p["ground_nh"] for p in c["points"]})
    at = {(p["supply_nh"], p["ground_nh"]): p for p in c["points"]}
    out = ["| L_VDD \\ L_gnd (nH) | " + " | ".join(f"{g:g}" for g in gnd) + " |",
           "|---|" + "---|" * len(gnd)]
    for s in sup:
        out.append(f"| {s:g} | " + " | ".join(cell(at[(s, g)]) for g in gnd) + " |")
    return "\n".join(out)


def least_cell(c: dict) -> str:
    """A condition's least mu or mu' over its grid (worst_point) as a
    table cell: value (a prime marks mu'), frequency, and the point
    (supply / ground nH)."""
    w = worst_point([c])
    prime = "'" if w["which"] == "mu'" else ""
    return f"{w['value']:.3f}{prime} @ {w['f_ghz']:.2f} ({w['supply_nh']:g} / {w['ground_nh']:g})"


def worst_condition(r: dict) -> dict:
    """The condition (other than the nominal one) with the least mu or mu'
    over the grid (worst_point; ties: the first); none is a SimulationError."""
    i, _ = _extreme({i: worst_point([c])["value"] for i, c in enumerate(r["conditions"][1:])},
                    "environment: the conditions other than the nominal one", "least")
    return r["conditions"][1 + i]


def markdown(results: dict, record: dict, intro: bool = True) -> str:
    """The environment's report: the environment (intro; the datasheet
    states it in its own words), the grid at the nominal condition and at
    the worst one per view, where the block is stable, the direct bench
    against the embedding, the spec rows ideal vs nominal."""
    e = next(iter(results.values()))["environment"]
    lim = next(iter(results.values()))["limits"]["mu_min"]
    a = []
    a.append(("The chip environment (orla/conditions.yaml `environment`): VDD through a bondwire of "
              f"{'/'.join(f'{x:g}' for x in e['supply']['bondwire_nh'])} nH ({e['supply']['r_ohm_per_nh']:g} ohm per "
              f"nH) onto a pad of {e['supply']['pad_ff']:g} fF to VSS; VSS through a common inductance of "
              f"{'/'.join(f'{x:g}' for x in e['ground']['common_nh'])} nH to the RF ports' ground; IBIAS with "
              f"{e['bias']['pad_ff']:g} fF to VSS; RF ports {e['rf_port_ohm']:g} ohm.  Nominal point: "
              f"{e['supply']['nominal_nh']:g} nH supply, {e['ground']['nominal_nh']:g} nH ground.  " if intro else
              f"Grid: supply {'/'.join(f'{x:g}' for x in e['supply']['bondwire_nh'])} nH x ground "
              f"{'/'.join(f'{x:g}' for x in e['ground']['common_nh'])} nH.  ") +
             f"Stability: mu (input) and mu' (output) over {e['stability_sweep']['f_min_ghz']:g}-"
             f"{e['stability_sweep']['f_max_ghz']:g} GHz ({e['stability_sweep']['points_per_decade']:g} points per "
             f"decade), limit {lim}.  Each cell: the least of mu and mu' (a prime marks mu') @ its frequency in GHz.")
    a.append(f"\nRun: `{record['command']}` at {record['commit']}, {record['cores']} cores, {record['date']}.")
    a.append("\n![least mu and mu' per point of the environment](figures/environment_mu.png)")
    for view, r in results.items():
        v = r["verdict"]
        n_pts = sum(len(c["points"]) for c in r["conditions"])
        a.append(f"\n### {view} view\n")
        verdict_txt = "every point stable" if v["pass"] else f"{len(v['failing'])} of {n_pts} points NOT stable"
        a.append(f"{len(r['conditions'])} conditions x {len(r['conditions'][0]['points'])} environment points: "
                 f"{verdict_txt}; "
                 f"least {v['worst']['which']} = {v['worst']['value']:.3f} at {v['worst']['f_ghz']:.2f} GHz "
                 f"({v['worst']['condition']}, {v['worst']['supply_nh']:g} nH supply, "
                 f"{v['worst']['ground_nh']:g} nH ground).")
        a.append("\n| condition | points not stable | least mu or mu' (f GHz) | where (supply / ground nH) |\n"
                 "|---|---|---|---|")
        for c in r["conditions"]:
            bad = [p for p in c["points"] if not (p["mu_min"] > 1 and p["mu2_min"] > 1)]
            wc = worst_point([c])
            w = next(p for p in c["points"] if (p["supply_nh"], p["ground_nh"]) == (wc["supply_nh"], wc["ground_nh"]))
            a.append(f"| {c['name']} | {len(bad)} of {len(c['points'])} | {cell(w)} | {w['supply_nh']:g} / "
                     f"{w['ground_nh']:g} |")
        c0 = r["conditions"][0]
        a.append(f"\nAt {c0['name']}:\n\n" + grid_md(c0))
        cw = worst_condition(r)
        a.append(f"\nAt {cw['name']} (the least mu or mu' over the grid of the other conditions):\n\n" + grid_md(cw))
        stable = [(p["supply_nh"], p["ground_nh"]) for p in c0["points"]
                  if all(min(q["mu_min"], q["mu2_min"]) > 1 for c in r["conditions"] for q in c["points"]
                         if (q["supply_nh"], q["ground_nh"]) == (p["supply_nh"], p["ground_nh"]))]
        a.append("\nStable at every condition: " + (", ".join(f"{s:g} nH supply / {g:g} nH ground"
                                                          for s, g in stable) or "no point of the grid") + ".")
        if r.get("grid_rows"):
            a.append(f"\nThe spec's S-parameter rows at every condition and point of the grid (the embedding, "
                     f"{BAND_N} points in band):\n\n| row | limit | worst | where (condition, supply / ground nH) | "
                     "points failing |\n|---|---|---|---|---|")
            for row, g in r["grid_rows"]["rows"].items():
                a.append(f"| {row} | {g['rule']} | {g['worst']:.2f} | {g['condition']}, {g['supply_nh']:g} / "
                         f"{g['ground_nh']:g} | {g['failing']} of {g['points']} |")
        a.append("\n| direct bench vs embedding | condition | figure | embedded | direct | f (GHz) | gate | pass |\n"
                 "|---|---|---|---|---|---|---|---|")
        for d in r["direct"]:
            for row in d["rows"]:
                a.append(f"| {d['point']} | {d['condition']} | {row['figure']} | {row['embedded']:.4f} | "
                         f"{row['direct']:.4f} | {row['f_embedded_ghz']:.2f} / {row['f_direct_ghz']:.2f} | "
                         f"{d['rule']} | {'yes' if row['pass'] else 'NO'} |")
        if r["rows"]:
            rw = r["rows"]
            keys = [k for k in ("s11", "gain", "nf", "s12", "s22", "supply_current", "stability_mu", "iip3")
                    if k in next(iter(rw["ideal"].values()))]
            a.append(f"\nSpec rows, ideal supply and ground vs the nominal point ({rw['nominal']['name']}):\n")
            a.append("| corner | " + " | ".join(f"{k} ideal | {k} env." for k in keys) + " |")
            a.append("|---|" + "---|---|" * len(keys))
            for c in rw["ideal"]:
                a.append(f"| {c} | " + " | ".join(f"{rw['ideal'][c][k]:.3f} | {rw['environment'][c][k]:.3f}"
                                                  for k in keys) + " |")
            def fails(tag):
                f = rw["check"][tag]["failing"]
                return "PASS" if rw["check"][tag]["pass"] else "FAIL (" + "; ".join(
                    f"{k} " + ", ".join(f"{v:.3f} at {c}" for c, v in cs.items()) for k, cs in f.items()) + ")"
            a.append(f"\nSpec check of these conditions ({', '.join(rw['check']['ideal']['rows'])}): ideal "
                     f"{fails('ideal')}; nominal environment {fails('environment')}.")
        if r.get("reduced_vs_full"):
            rv = r["reduced_vs_full"]
            a.append(f"\nReduced view against its unreduced netlist at {rv['condition']} ({rv['rule']}): " +
                     "; ".join(f"{x['point']} {x['figure']} {x['reduced']:.4f} / {x['full']:.4f}"
                               for x in rv["rows"]) + (" - agree." if rv["pass"] else " - DISAGREE."))
    return "\n".join(a) + "\n"


BEFORE_FILE = HERE / "environment_before.json"


def before_after_md(results: dict, before: dict) -> str:
    """The design before the supply and ground redesign (BEFORE_FILE: its
    committed results) against this run: least mu or mu' per condition,
    the spec rows with their margins ideal and at the nominal point."""
    lims = spec_limits(with_iip3=False)
    a = [f"\n### Before and after\n\nBefore: the design at {before['commit']} ({before['design']}; "
         f"`{before['run']['command']}`, {before['run']['cores']} cores, {before['run']['date']}).  After: this run.  "
         "Least mu or mu' over the grid (a prime marks mu'), its frequency in GHz and its point "
         "(supply / ground nH):\n"]
    views = [v for v in results if v in before["results"]]
    a.append("| condition | " + " | ".join(f"{v} before | {v} after" for v in views) + " |")
    a.append("|---|" + "---|---|" * len(views))

    for i, c in enumerate(results[views[0]]["conditions"]):
        cells = []
        for v in views:
            b = {x["name"]: x for x in before["results"][v]["conditions"]}
            cells += [least_cell(b[c["name"]]) if c["name"] in b else "-", least_cell(results[v]["conditions"][i])]
        a.append(f"| {c['name']} | " + " | ".join(cells) + " |")
    for v in views:
        # the grid at the nominal condition and at the worst condition before, each point before / after
        b = {x["name"]: x for x in before["results"][v]["conditions"]}
        after = {x["name"]: x for x in results[v]["conditions"]}
        for name in dict.fromkeys([results[v]["conditions"][0]["name"], before["results"][v]["verdict"]["worst"]["condition"]]):
            if name not in b or name not in after:
                continue
            at_b = {(p["supply_nh"], p["ground_nh"]): p for p in b[name]["points"]}
            at_a = {(p["supply_nh"], p["ground_nh"]): p for p in after[name]["points"]}
            sup = sorted({k[0] for k in at_a})
            gnd = sorted({k[1] for k in at_a})
            a.append(f"\n{v} view at {name}, each point before / after:\n")
            a.append("| L_VDD \\ L_gnd (nH) | " + " | ".join(f"{g:g}" for g in gnd) + " |")
            a.append("|---|" + "---|" * len(gnd))
            for x in sup:
                a.append(f"| {x:g} | " + " | ".join(
                    (f"{cell(at_b[(x, g)])} / " if (x, g) in at_b else "- / ") + cell(at_a[(x, g)]) for g in gnd) + " |")
    for v in views:
        rb, ra = before["results"][v].get("rows"), results[v].get("rows")
        if not (rb and ra):
            continue
        keys = [k for k in ("gain", "s11", "nf", "s12") if k in lims]
        a.append(f"\n{v} view: spec rows before / after (margin to the limit in brackets), ideal supply and ground "
                 f"and at the nominal point ({ra['nominal']['name']}):\n")
        a.append("| corner | environment | " + " | ".join(f"{k} ({lims[k].text()})" for k in keys) + " |")
        a.append("|---|---|" + "---|" * len(keys))
        for tag in ("ideal", "environment"):
            for c in ra[tag]:
                if c not in rb[tag]:
                    continue
                a.append(f"| {c} | {'ideal' if tag == 'ideal' else 'nominal'} | " + " | ".join(
                    f"{rb[tag][c][k]:.2f} ({lims[k].margin(rb[tag][c][k]):+.2f}) / "
                    f"{ra[tag][c][k]:.2f} ({lims[k].margin(ra[tag][c][k]):+.2f})" for k in keys) + " |")
    a.append("\n![mu and mu' against frequency at the ends of the ranges, before and after]"
             "(figures/environment_mu_f.png)")
    return "\n".join(a) + "\n"


def record_before(path: Path, results_file: Path, sweeps: dict, commit: str, design: str) -> dict:
    """Write BEFORE_FILE: a design's committed environment results
    (results_file, its environment_results.json) trimmed to what the
    before/after report reads, with its mu curves at each view's worst
    condition from the run folders of its sweep (sweeps: {view: folder},
    and "area": its sign-off's area.json)."""
    old = json.loads(Path(results_file).read_text())
    keep = ("supply_nh", "ground_nh", "mu_min", "f_mu_ghz", "mu2_min", "f_mu2_ghz")
    sweeps = dict(sweeps)
    area = json.loads(Path(sweeps.pop("area")).read_text())["mm2"] if "area" in sweeps else None
    rec = {"commit": commit, "design": design, "area_mm2": area, "run": old["run"], "results": {}, "curves": {}}
    for view, r in old["results"].items():
        rec["results"][view] = {"verdict": {k: r["verdict"][k] for k in ("pass", "worst")},
                                "conditions": [{"name": c["name"], "points": [{k: p[k] for k in keep}
                                                                            for p in c["points"]]}
                                               for c in r["conditions"]],
                                "rows": {k: r["rows"][k] for k in ("nominal", "ideal", "environment")}
                                if r.get("rows") else None}
        if view in sweeps:
            w = r["verdict"]["worst"]["condition"]
            rec["curves"][view] = curves(Path(sweeps[view]) / w, w)
    Path(path).write_text(spec_mod.results_json(rec, max_depth=4, digits=6))
    return rec


def plot_curves(results: dict, before: dict | None, png: Path):
    """The least of mu and mu' against frequency at the ends of the
    environment's ranges, at each view's worst condition, after (solid)
    and before (dashed, BEFORE_FILE), one panel per view."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, len(results), figsize=(6.2 * len(results), 4.4), squeeze=False)
    colours = ["tab:blue", "tab:orange", "tab:green", "tab:red"]
    for ax, (view, r) in zip(axs[0], results.items()):
        sets = [("after", r["curves"], "-")]
        if before and view in before.get("curves", {}):
            sets.append(("before", before["curves"][view], "--"))
        for tag, cv, ls in sets:
            for k, (name, p) in enumerate(cv["points"].items()):
                m = np.asarray(p["mu_least"])
                ax.semilogx(cv["f_ghz"], np.clip(m, -1.5, 3.0), ls, color=colours[k % 4],
                            lw=1.3 if tag == "after" else 1.0,
                            label=f"{tag} ({cv['condition']}): {p['supply_nh']:g} nH supply / "
                                  f"{p['ground_nh']:g} nH ground")
        ax.axhline(1.0, color="k", lw=0.8)
        ax.set_ylim(-1.6, 3.1)
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel("least of mu, mu' (clipped to -1.5..3)")
        ax.set_title(f"{view} view")
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=6, loc="lower left")
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    plt.close(fig)


def misses(results: dict) -> dict:
    """What the UNMET list quotes for each view (tests/test_environment.py
    holds the list to it): {"stability": [text], "rows": [text]}.  The
    stability and the grid's rows are judged again from each view's sweep
    (verdict, grid_rows: every condition at every grid point; a point
    missing or a mu that is not a number is a SimulationError naming it);
    no view is a SimulationError too."""
    if not results:
        raise SimulationError("environment: no view's results")
    out = {"stability": [], "rows": [], "ideal_rows": [], "grid_rows": []}
    for view, r in results.items():
        if not r.get("conditions"):
            raise SimulationError(f"environment, {view} view: no sweep")
        v = verdict(r["conditions"])
        for row, g in grid_rows(r["conditions"])["rows"].items():
            if g["failing"]:
                out["grid_rows"].append(
                    f"{view} {row} {g['worst']:.2f} at {g['condition']}, {g['supply_nh']:g} nH supply, "
                    f"{g['ground_nh']:g} nH ground ({g['failing']} of {g['points']} points)")
        if not v["pass"]:
            n = sum(len(c["points"]) for c in r["conditions"])
            nc = len({f[0] for f in v["failing"]})
            w = v["worst"]
            out["stability"].append(
                f"{view}: {len(v['failing'])} of {n} points not stable, at {nc} of {len(r['conditions'])} "
                f"conditions, least {w['which']} {w['value']:.2f} at "
                f"{w['f_ghz']:.1f} GHz ({w['condition']}, {w['supply_nh']:g} nH supply, {w['ground_nh']:g} nH ground)")
        for tag, key in (("environment", "rows"), ("ideal", "ideal_rows")):
            if r.get("rows") and not r["rows"]["check"][tag]["pass"]:
                if r["rows"]["check"][tag].get("missing"):
                    raise SimulationError(f"environment, {view} view, spec rows ({tag}): missing "
                                          + ", ".join(r["rows"]["check"][tag]["missing"]))
                lims = spec_limits()
                for row, by_c in r["rows"]["check"][tag]["failing"].items():
                    c, val = worst_by_margin(lims[row], by_c, f"environment, {view} view: {row} ({tag})")
                    out[key].append(f"{view} {row} {val:.2f} at {c}")
    return out


def plot(results: dict, png: Path):
    """The least of mu and mu' over every condition, per point of the
    environment's grid, one panel per view (red: not stable)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, len(results), figsize=(5.5 * len(results), 4.2), squeeze=False)
    for ax, (view, r) in zip(axs[0], results.items()):
        sup = sorted({p["supply_nh"] for p in r["conditions"][0]["points"]})
        gnd = sorted({p["ground_nh"] for p in r["conditions"][0]["points"]})
        m = np.full((len(sup), len(gnd)), np.inf)
        for c in r["conditions"]:
            for p in c["points"]:
                i, j = sup.index(p["supply_nh"]), gnd.index(p["ground_nh"])
                m[i, j] = min(m[i, j], p["mu_min"], p["mu2_min"])
        from matplotlib.colors import TwoSlopeNorm
        im = ax.imshow(m, origin="lower", cmap="RdYlGn", aspect="auto",
                       norm=TwoSlopeNorm(vcenter=1.0, vmin=min(-1.5, float(m.min())), vmax=1.5))
        for i in range(len(sup)):
            for j in range(len(gnd)):
                ax.text(j, i, f"{m[i, j]:.2f}", ha="center", va="center", fontsize=8,
                        color="black" if m[i, j] > 1 else "darkred")
        ax.set_xticks(range(len(gnd)), [f"{g:g}" for g in gnd])
        ax.set_yticks(range(len(sup)), [f"{s:g}" for s in sup])
        ax.set_xlabel("common ground inductance (nH)")
        ax.set_ylabel("supply bondwire (nH)")
        ax.set_title(f"{view}: least mu, mu' over {len(r['conditions'])} conditions")
        fig.colorbar(im, ax=ax)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    plt.close(fig)


def report(res: dict, rec: dict) -> str:
    """lna/environment.md: the report (markdown) and the listed misses it leads to."""
    md = "# The LNA in its chip environment\n\n" + markdown(res, rec)
    if BEFORE_FILE.exists():
        md += before_after_md(res, json.loads(BEFORE_FILE.read_text()))
    m = misses(res)
    for key, entry in (("stability", "stability_in_chip_environment"), ("rows", "rows_in_chip_environment"),
                       ("ideal_rows", "rows_with_wiring_inductance"), ("grid_rows", "rows_over_chip_environment")):
        if m[key]:
            md += f"\nListed misses (UNMET figure:lna:{entry}): " + "; ".join(m[key]) + ".\n"
    return md


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--sizes", default=str(HERE / "sizes.json"))
    ap.add_argument("--signoff", default=None, help="a sign-off folder (lna/signoff_flow.py): its extracted view too")
    ap.add_argument("--out", default="build/lna/environment")
    ap.add_argument("--iip3", action="store_true", help="the two-tone IIP3 in the spec rows too")
    ap.add_argument("--record-before", nargs=4, metavar=("RESULTS", "COMMIT", "DESIGN", "VIEW=SWEEP"),
                    help="write lna/environment_before.json from a design's environment_results.json and the "
                         "run folders of its sweep (VIEW=SWEEP[,VIEW=SWEEP][,area=AREA_JSON]), then stop")
    a = ap.parse_args(argv)
    if a.record_before:
        res_file, commit, design, sw = a.record_before
        record_before(BEFORE_FILE, Path(res_file), dict(x.split("=", 1) for x in sw.split(",")), commit, design)
        return 0
    sz = json.loads(Path(a.sizes).read_text())
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        rec = env_mod.run_record(" ".join(["python -m lna.environment", *(sys.argv[1:] if argv is None else argv)]))
        res = {"schematic": run(sz, out, view="schematic", with_iip3=a.iip3)}
        if a.signoff:
            so = json.loads((Path(a.signoff) / "signoff.json").read_text())
            res["post-layout"] = run(sz, out, so["pex"]["netlist_wl"], (so["pex"]["m1_finger"], so["pex"]["m2_finger"]),
                                     view="post-layout", with_iip3=a.iip3, netlist_full=so["pex"]["netlist_wl_full"])
    except (env_mod.SetupError, SimulationError, spec_mod.InputError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    wiring = None
    if a.signoff:
        w = so["pex"]["wiring"]
        routes = json.loads(Path(w["file"]).read_text())["elements"]
        wiring = {k: w[k] for k in ("total_l_ph", "left_out", "leads", "routes", "couplings")} | {
            "long_routes": [{k: r[k] for k in ("net", "layer", "length_um", "r_kpex_ohm", "r_drawn_ohm", "l_ph")}
                            for r in sorted(routes, key=lambda r: -r["length_um"]) if r["length_um"] >= 100]}
    plot(res, out / "environment_mu.png")
    plot_curves(res, json.loads(BEFORE_FILE.read_text()) if BEFORE_FILE.exists() else None,
                out / "environment_mu_f.png")
    md = report(res, rec)
    (out / "environment.md").write_text(md)
    # 9 significant digits: mu sits a few parts per million above 1 where the
    # DC-blocked ports reflect fully (0.1 GHz), and must stay there
    (out / "environment_results.json").write_text(spec_mod.results_json({"run": rec, "wiring": wiring, "results": {
        v: {k: r[k] for k in ("view", "limits", "environment", "conditions", "verdict", "grid_rows", "curves",
                              "direct", "reduced_vs_full", "rows")}
        for v, r in res.items()}}, max_depth=4, digits=9))
    print(md)
    return 0 if all(r["verdict"]["pass"] for r in res.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
