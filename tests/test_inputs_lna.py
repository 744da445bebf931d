"""The LNA's checks with broken input, one item alone past its limit, and
every worst-value helper in both orders (synthetic inputs, no simulator):

- orla/spec.py: Limit.worst, mc_stats, mc_table, mc_verdict (a Monte Carlo
  block states the rows it judges; every judged row is in every sample);
- lna/check.py evaluate: the job's conditions, the area, the Monte Carlo at
  tt and at each row's worst condition; the table's "other conditions
  (worst)" cell;
- lna/bench.py: band_s_rows and in_band (one in-band point alone), the
  two-tone result (the larger IM3 product) and slopes;
- lna/benches.py: the reductions of run_condition (vds_margin,
  stability_figures), worst_conditions, p1db_conditions, mc_block."""
import copy
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from orla import conditions, twoport
from orla import spec as spec_mod
from orla.ngspice import SimulationError
from orla.spec import InputError
from lna import bench, benches, check
from lna.spec import load_checks, load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC, CHECKS = load_spec(), load_checks()
LIMS = {**SPEC, **CHECKS}
MC_ROWS = [r for r in LIMS if r not in benches.MC_NOT_JUDGED]          # every row but the area
GOOD = {"s11": -20.0, "gain": 14.0, "nf": 1.8, "s12": -35.0, "iip3": 0.0, "supply_current": 4.2,
        "rollett_k_min": 3.0, "delta_max": 0.5, "vds_margin": 0.3, "im3_slope": 3.0, "stability_mu": 1.5}
AREA = {"mm2": 0.02}
SPEC_CORNERS = conditions.named_spec_corners()                          # tt, ff, ss: the job "primary"
SEED0 = 1000


def samples(n=6, seed0=SEED0, **over):
    return [{"seed": seed0 + i, "figures": dict(GOOD, **over)} for i in range(n)]


def results(n_tt=6, n_w=3):
    """A complete results file of the job "primary": the specification's corners,
    gain worst at ss (the other rows tie, worst at tt: the first in the
    space), Monte Carlo at tt and at ss (where gain is worst)."""
    conds = [{"name": n, "figures": dict(GOOD)} for n in SPEC_CORNERS]
    conds[2]["figures"]["gain"] = 13.5
    worst = benches.worst_conditions(conds, {k: v for k, v in LIMS.items() if k != "area"})
    assert worst["gain"] == "ss" and set(worst.values()) == {"tt", "ss"}
    mc = benches.mc_block(LIMS, samples(n_tt), SEED0, "tt", benches.MC_NOT_JUDGED,
                          rows=sorted(r for r, w in worst.items() if w == "tt"))
    mw = benches.mc_block(LIMS, samples(n_w), SEED0, "ss", benches.MC_NOT_JUDGED, rows=["gain"])
    return {"mode": "primary", "conditions": conds, "worst": worst, "mc": mc, "mc_worst": {"ss": mw}}


def ev(res, area=AREA, **kw):
    return check.evaluate(res, SPEC, CHECKS, area, **kw)


def failed_rows(e):
    return [r["row"] for r in e["rows"] if not r["pass"]]


def sides(lim):
    """(inside, past) values of a row: every side it has."""
    return lim.just_inside(), lim.just_past()


def test_the_complete_synthetic_file_passes():
    e = ev(results())
    assert e["pass"] and e["missing"] == [] and e["mc_fail"] == [], e["missing"]
    assert set(e["mc"]) == set(MC_ROWS) and set(e["mc_worst"]["ss"]["stats"]) == set(MC_ROWS)
    assert e["mc_not_judged"] == {"area": benches.MC_NOT_JUDGED["area"]}


# =========================================================== orla/spec.py
def _lim(kind, limit, bound="inclusive"):
    return spec_mod.Limit.from_row(f"x_{kind}", {"kind": kind, "bound": bound, "limit": limit})


# values with margins 3, 1, 2 (the worst, margin 1, in the middle) per kind
WORST_CASES = [(_lim("max", 10.0), [7.0, 9.0, 8.0]), (_lim("min", 10.0), [13.0, 11.0, 12.0]),
               (_lim("abs_max", 10.0), [7.0, -9.0, 8.0]), (_lim("window", [0.0, 10.0]), [3.0, 9.0, 2.0])]


@pytest.mark.parametrize("lim,vals", WORST_CASES, ids=[l.kind for l, _ in WORST_CASES])
@pytest.mark.parametrize("at", ["first", "last"])
def test_limit_worst_in_either_order(lim, vals, at):
    """Limit.worst: the value with the least margin, whether it comes first
    or last (the greatest margin would be picked if min and max were
    swapped)."""
    w = vals[1]
    order = [w, vals[0], vals[2]] if at == "first" else [vals[0], vals[2], w]
    keys = ["a", "b", "c"]
    assert lim.worst(dict(zip(keys, order))) == (keys[order.index(w)], w)
    assert lim.worst(order) == (order.index(w), w)                    # a sequence: keys are positions


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "1.0"])
@pytest.mark.parametrize("pos", [0, 1, 2])
def test_limit_worst_refuses_a_non_finite_value(bad, pos):
    vals = {"a": 1.0, "b": 2.0, "c": 3.0}
    vals[list(vals)[pos]] = bad
    with pytest.raises(InputError, match=rf"row 'gain': not a finite number at {list(vals)[pos]}"):
        LIMS["gain"].worst(vals)
    with pytest.raises(InputError, match="row 'gain': no values"):
        LIMS["gain"].worst({})


@pytest.mark.parametrize("at", ["first", "last"])
def test_mc_stats_worst_in_either_order(at):
    g = LIMS["gain"]                                             # min 12: the least is the worst
    vals = [12.5, 13.0, 14.0] if at == "first" else [13.0, 14.0, 12.5]
    st = spec_mod.mc_stats(g, {1000 + i: v for i, v in enumerate(vals)})
    assert st["worst"] == 12.5 and st["worst_at"] == 1000 + vals.index(12.5)
    s11 = LIMS["s11"]                                            # max -10: the greatest is the worst
    vals = [-11.0, -20.0, -15.0] if at == "first" else [-20.0, -15.0, -11.0]
    st = spec_mod.mc_stats(s11, vals)
    assert st["worst"] == -11.0 and st["worst_at"] == vals.index(-11.0) and st["n_fail"] == 0


@pytest.mark.parametrize("bad", [math.nan, math.inf, None])
@pytest.mark.parametrize("pos", [0, 2, 5])
def test_mc_stats_refuses_a_non_finite_sample(bad, pos):
    vals = [13.0 + 0.1 * i for i in range(6)]
    vals[pos] = bad
    with pytest.raises(InputError, match=rf"Monte Carlo of 'gain': not a finite number at {pos}"):
        spec_mod.mc_stats(LIMS["gain"], vals)
    with pytest.raises(InputError, match="Monte Carlo of 'gain': no values"):
        spec_mod.mc_stats(LIMS["gain"], [])


def test_mc_table_refuses_missing_figures():
    s = samples(6)
    assert set(spec_mod.mc_table(LIMS, s, MC_ROWS)) == set(MC_ROWS)
    with pytest.raises(InputError, match="no samples"):
        spec_mod.mc_table(LIMS, [], MC_ROWS)
    with pytest.raises(InputError, match=r"row 'area' absent from sample\(s\) 1000, 1001"):
        spec_mod.mc_table(LIMS, s)                                # default: every row of the limits
    one = copy.deepcopy(s)
    del one[3]["figures"]["iip3"]
    with pytest.raises(InputError, match=r"row 'iip3' absent from sample\(s\) 1003 \(1 of 6\)"):
        spec_mod.mc_table(LIMS, one, MC_ROWS)
    every = copy.deepcopy(s)
    for x in every:
        del x["figures"]["rollett_k_min"]
    with pytest.raises(InputError, match=r"row 'rollett_k_min' absent .* \(6 of 6\)"):
        spec_mod.mc_table(LIMS, every, MC_ROWS)
    nan = copy.deepcopy(s)
    nan[5]["figures"]["delta_max"] = math.nan
    with pytest.raises(InputError, match=r"Monte Carlo of 'delta_max': not a finite number at 1005"):
        spec_mod.mc_table(LIMS, nan, MC_ROWS)
    with pytest.raises(InputError, match="judged rows without a limit: stability_mu"):
        spec_mod.mc_table(LIMS, s, ["gain", "stability_mu"])


def _verdict(block):
    return spec_mod.mc_verdict(LIMS, block, "Monte Carlo at tt")


def _block(**kw):
    b = benches.mc_block(LIMS, samples(6), SEED0, "tt", benches.MC_NOT_JUDGED)
    b.update(kw)
    return b


@pytest.mark.parametrize("block,msg", [
    (None, "Monte Carlo at tt: no block"),
    ({}, "Monte Carlo at tt: no block"),
    ("samples", "Monte Carlo at tt: no block"),
    (_block(n=50), "Monte Carlo at tt: n = 50 but 6 samples"),
    (_block(n=None), "Monte Carlo at tt: n = None but 6 samples"),
    (_block(samples=[]), "Monte Carlo at tt: no samples"),
    (_block(samples=None), "Monte Carlo at tt: no samples"),
    (_block(judged=None), "Monte Carlo at tt: the block states no rows it judges"),
    (_block(judged=[]), "Monte Carlo at tt: the block states no rows it judges"),
    (_block(not_judged={}), "Monte Carlo at tt: row 'area' neither judged nor stated not judged"),
    (_block(not_judged={"area": ""}), "'not_judged' must give each row not judged with its reason"),
    (_block(judged=MC_ROWS + ["area"]), "Monte Carlo at tt: row 'area' judged and stated not judged"),
    (_block(judged=MC_ROWS + ["stability_mu"]), "judged row 'stability_mu' has no limit"),
    (_block(samples=samples(5) + samples(1)), "a seed appears twice"),
    (_block(samples=samples(6, seed0=1001)), "the seeds are not seed0 .. seed0 + n - 1 (1000 .. 1005)"),
])
def test_mc_verdict_broken_block_is_missing_by_name(block, msg):
    v = _verdict(block)
    assert any(msg in m for m in v["missing"]), v["missing"]


@pytest.mark.parametrize("row", MC_ROWS)
def test_mc_verdict_names_a_sample_without_a_judged_figure(row):
    """A judged row absent from one sample, from every sample, or NaN in
    one: named with the seed (never dropped)."""
    b = _block()
    del b["samples"][2]["figures"][row]
    assert f"Monte Carlo at tt: {row}@seed 1002 (absent)" in _verdict(b)["missing"]
    b = _block()
    for s in b["samples"]:
        del s["figures"][row]
    v = _verdict(b)
    assert [m for m in v["missing"] if row in m] == [f"Monte Carlo at tt: {row}@seed {1000 + i} (absent)"
                                                     for i in range(6)]
    assert row not in v["stats"]
    b = _block()
    b["samples"][5]["figures"][row] = math.nan
    assert f"Monte Carlo at tt: {row}@seed 1005" in _verdict(b)["missing"]


def test_mc_verdict_of_a_row_stated_not_judged():
    """A row the block does not judge (the extracted view's Monte Carlo has
    no two-tone) is stated with its reason, and listed so."""
    s = samples(4)
    for x in s:
        del x["figures"]["iip3"]
    b = benches.mc_block(LIMS, s, SEED0, "tt", benches.MC_SP_NOT_JUDGED)
    assert "iip3" not in b["judged"] and b["not_judged"]["iip3"].startswith("no two-tone")
    v = _verdict(b)
    assert v["missing"] == [] and "iip3" not in v["stats"] and set(v["not_judged"]) == {"iip3", "area"}


def test_mc_block_refuses_a_sample_without_a_judged_figure():
    s = samples(3)
    del s[1]["figures"]["rollett_k_min"]
    with pytest.raises(InputError, match=r"row 'rollett_k_min' absent from sample\(s\) 1001"):
        benches.mc_block(LIMS, s, SEED0, "tt", benches.MC_NOT_JUDGED)


def test_evaluate_row_refuses_values_that_are_not_a_mapping():
    with pytest.raises(InputError, match="row 'gain'"):
        spec_mod.evaluate_row(LIMS["gain"], None)
    r = spec_mod.evaluate_row(LIMS["gain"], {})
    assert not r["pass"] and r["worst"] is None


# =========================================================== lna/check.py evaluate
def test_only_tt_present_fails_naming_the_conditions():
    res = results()
    res["conditions"] = res["conditions"][:1]
    e = ev(res)
    assert not e["pass"]
    assert "condition ff: not in the results file (the job runs it)" in e["missing"]
    assert "condition ss: not in the results file (the job runs it)" in e["missing"]


def test_a_ci_file_with_the_spec_corners_alone_fails_naming_each_condition():
    res = results()
    res["mode"] = "ci"
    e = ev(res)
    want = [c["name"] for c in conditions.ci_subset("lna") if c["name"] not in SPEC_CORNERS]
    assert not e["pass"] and [m.split(":")[0] for m in e["missing"] if m.startswith("condition ")] == \
        [f"condition {n}" for n in want]


@pytest.mark.parametrize("mode", [None, "", "nightly"])
def test_a_file_without_its_job_fails(mode):
    res = results()
    res["mode"] = mode
    e = ev(res)
    assert not e["pass"] and any("states no job in 'mode'" in m for m in e["missing"])
    assert ev(res, expected=SPEC_CORNERS)["pass"]                   # the caller says what it expects


def test_conditions_broken():
    res = results()
    res["conditions"] = res["conditions"] + [copy.deepcopy(res["conditions"][1])]
    assert "condition ff: twice in the results file" in ev(res)["missing"]
    for bad in ([], None):
        res = results()
        res["conditions"] = bad
        assert "conditions: none in the results file" in ev(res)["missing"]
    res = results()
    del res["conditions"][1]["figures"]
    e = ev(res)
    assert "conditions: entry 1 has no name or no figures" in e["missing"] and not e["pass"]
    assert not ev({"mode": "primary"})["pass"] and not ev([])["pass"]


@pytest.mark.parametrize("area,msg", [({"mm2": 0.0}, "not a positive area"), ({"mm2": -1.0}, "not a positive area"),
                                      ({}, "not a finite number"), (None, "no area figure"),
                                      ({"mm2": math.nan}, "not a finite number"),
                                      ({"mm2": math.inf}, "not a finite number"),
                                      ({"mm2": "0.02"}, "not a finite number")])
def test_area_broken_fails_by_name(area, msg):
    e = ev(results(), area)
    assert not e["pass"] and "area" in failed_rows(e)
    assert any(m.startswith("area:") and msg in m for m in e["missing"]), e["missing"]


def test_area_just_inside_and_just_past():
    (ins,), past = sides(LIMS["area"])
    assert ev(results(), {"mm2": ins})["pass"]
    for v in past:
        e = ev(results(), {"mm2": v})
        assert failed_rows(e) == ["area"] and e["missing"] == []


def test_area_file_missing_or_broken_exits_2(tmp_path):
    f = tmp_path / "r.json"
    f.write_text(json.dumps(results()))
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    run = lambda area: subprocess.run([sys.executable, "-m", "lna.check", "--results", str(f), "--area", str(area)],
                                      env=env, capture_output=True, text=True)
    a = tmp_path / "a.json"
    a.write_text(json.dumps({"mm2": 0.02}))
    assert run(a).returncode == 0
    p = run(tmp_path / "absent.json")
    assert p.returncode == 2 and "area: no area figure" in p.stdout
    a.write_text(json.dumps({"mm2": 0}))
    p = run(a)
    assert p.returncode == 2 and "area: mm2 is 0" in p.stdout
    a.write_text("{")
    assert run(a).returncode == 2


def test_a_results_file_with_only_tt_exits_2(tmp_path):
    res = results()
    res["conditions"] = res["conditions"][:1]
    f, a = tmp_path / "r.json", tmp_path / "a.json"
    f.write_text(json.dumps(res))
    a.write_text(json.dumps(AREA))
    p = subprocess.run([sys.executable, "-m", "lna.check", "--results", str(f), "--area", str(a)],
                       env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    assert p.returncode == 2 and "condition ff: not in the results file" in p.stdout


# ---------------------------------------------------------- Monte Carlo through evaluate
def test_monte_carlo_at_tt_broken_fails_by_name():
    res = results()
    res["mc"]["n"] = 50                                          # 6 samples
    assert "Monte Carlo at tt: n = 50 but 6 samples" in ev(res)["missing"]
    res = results()
    res["mc"]["samples"] = []
    e = ev(res)
    assert "Monte Carlo at tt: no samples" in e["missing"] and not e["pass"]
    res = results()
    for s in res["mc"]["samples"]:
        del s["figures"]["nf"]
    e = ev(res)
    assert "Monte Carlo at tt: nf@seed 1000 (absent)" in e["missing"] and not e["pass"]
    res = results()
    res["mc"] = {}
    assert "Monte Carlo at tt: no block" in ev(res)["missing"]
    res = results()
    del res["mc"]["judged"]
    assert any("states no rows it judges" in m for m in ev(res)["missing"])


def test_no_monte_carlo_needs_a_stated_reason():
    res = results()
    res["mc"], res["mc_worst"] = None, {}
    e = ev(res)
    assert not e["pass"] and any(m.startswith("Monte Carlo at tt: no block ('mc')") for m in e["missing"])
    del res["mc"]
    assert not ev(res)["pass"]
    e = ev(res, mc_not_run="the conditions alone")
    assert e["pass"] and e["mc_not_run"] == "the conditions alone"
    assert "Monte Carlo not run: the conditions alone" in check.table(e)
    res["mc_not_run"] = "--no-mc"
    assert ev(res)["pass"]
    res["mc_not_run"] = "  "
    assert not ev(res)["pass"]


def test_monte_carlo_at_a_worst_condition_broken_fails_by_name():
    res = results()
    res["mc_worst"] = {}
    assert "Monte Carlo at ss: no block (worst for gain)" in ev(res)["missing"]
    res = results()
    res["mc_worst"]["ss"] = {}
    assert "Monte Carlo at ss: no block" in ev(res)["missing"]
    res = results()
    res["mc_worst"]["ss"]["samples"] = []
    assert "Monte Carlo at ss: no samples" in ev(res)["missing"]
    res = results()
    res["mc_worst"]["ss"]["n"] = 10
    assert "Monte Carlo at ss: n = 10 but 3 samples" in ev(res)["missing"]
    res = results()
    del res["mc_worst"]["ss"]["samples"][0]["figures"]["gain"]
    assert "Monte Carlo at ss: gain@seed 1000 (absent)" in ev(res)["missing"]
    res = results()
    res["mc_worst"]["ss"]["rows"] = ["s11"]
    assert any("Monte Carlo at ss: the block is for rows ['s11']" in m for m in ev(res)["missing"])
    res = results()
    del res["worst"]
    assert any("names no row's worst condition" in m for m in ev(res)["missing"])
    # stated: no Monte Carlo at the worst conditions (the post-layout file says so by its mode)
    res = results()
    res["mc_worst"] = {}
    assert ev(res, mc_worst_not_run="tt only")["pass"]


def test_post_layout_file_with_iip3_not_judged():
    """A post-layout results file (mode post-layout: the specification's corners;
    its Monte Carlo at tt alone) whose samples have no two-tone: iip3 is
    stated not judged, the check passes, and the table says so."""
    res = results()
    s = samples(4)
    for x in s:
        del x["figures"]["iip3"]
    res = {"mode": check.POST_LAYOUT, "conditions": res["conditions"],
           "mc": benches.mc_block(LIMS, s, SEED0, "tt", benches.MC_SP_NOT_JUDGED)}
    e = ev(res)
    assert e["pass"] and e["missing"] == [] and "iip3" in e["mc_not_judged"], e["missing"]
    t = check.table(e)
    assert "| iip3 | not judged by the Monte Carlo: no two-tone" in t
    assert "Monte Carlo at the rows' worst conditions not run" in t
    res["mc"]["not_judged"] = {"area": "a layout figure"}                 # iip3 neither judged nor stated
    assert "Monte Carlo at tt: row 'iip3' neither judged nor stated not judged" in ev(res)["missing"]


# ---------------------------------------------------------- one item alone
ROW_CASES = [(r, v, ok) for r in MC_ROWS for ok, vs in zip((True, False), sides(LIMS[r])) for v in vs]


@pytest.mark.parametrize("row,v,ok", ROW_CASES, ids=[f"{r}={v:g}" for r, v, _ in ROW_CASES])
@pytest.mark.parametrize("at", [0, 1, 2])
def test_one_row_at_one_condition(row, v, ok, at):
    """Each row (spec and checks), each side it has: one condition just
    inside passes, just past fails naming the row and the condition; every
    other item passes."""
    res = results()
    res["conditions"][at]["figures"][row] = v
    e = ev(res)
    if ok:
        assert e["pass"], (row, v, at)
    else:
        assert failed_rows(e) == [row] and not e["pass"] and e["mc_fail"] == [] and e["missing"] == []
        assert next(r for r in e["rows"] if r["row"] == row)["worst_at"] == SPEC_CORNERS[at]


@pytest.mark.parametrize("row,v,ok", ROW_CASES, ids=[f"{r}={v:g}" for r, v, _ in ROW_CASES])
@pytest.mark.parametrize("at", [0, 5])
def test_one_monte_carlo_sample_at_tt(row, v, ok, at):
    res = results()
    res["mc"]["samples"][at]["figures"][row] = v
    e = ev(res)
    if ok:
        assert e["pass"], (row, v, at)
    else:
        assert e["mc_fail"] == [row] and not e["pass"] and failed_rows(e) == [] and e["missing"] == []
        st = e["mc"][row]
        assert st["n_fail"] == 1 and st["worst_at"] == SEED0 + at and st["worst"] == v
        assert "Monte Carlo samples outside a limit: " + row in check.table(e)


@pytest.mark.parametrize("row,v,ok", ROW_CASES, ids=[f"{r}={v:g}" for r, v, _ in ROW_CASES])
@pytest.mark.parametrize("at", [0, 2])
def test_one_sample_of_a_worst_condition_block(row, v, ok, at):
    res = results()
    res["mc_worst"]["ss"]["samples"][at]["figures"][row] = v
    e = ev(res)
    if ok:
        assert e["pass"], (row, v, at)
    else:
        assert e["mc_fail"] == [f"{row}@ss"] and not e["pass"] and e["missing"] == []
        assert e["mc_worst"]["ss"]["stats"][row]["worst_at"] == SEED0 + at


# ---------------------------------------------------------- the table's other-conditions cell
OTHERS = ["ss_bcs_wcs_-40C_1.26V", "tt_wcs_bcs_+85C_1.14V", "ff_typ_bcs_+85C_1.26V"]


@pytest.mark.parametrize("row,vals,worst", [("s11", [-15.0, -12.0, -18.0], -12.0),      # max: the greatest
                                            ("gain", [13.0, 12.5, 14.0], 12.5)])         # min: the least
@pytest.mark.parametrize("at", ["first", "last"])
def test_table_other_conditions_cell_in_either_order(row, vals, worst, at):
    rest = [x for x in vals if x != worst]
    order = [worst] + rest if at == "first" else rest + [worst]
    conds = [{"name": n, "figures": dict(GOOD)} for n in SPEC_CORNERS + OTHERS]
    for c, x in zip(conds[3:], order):
        c["figures"][row] = x
    e = ev({"conditions": conds}, expected=SPEC_CORNERS + OTHERS, mc_not_run="synthetic")
    r = next(r for r in e["rows"] if r["row"] == row)
    assert check.others_worst(r, OTHERS) == worst
    line = next(l for l in check.table(e).splitlines() if l.startswith(f"| {row} |"))
    cells = [x.strip() for x in line.split("|")[1:-1]]
    assert cells[4 + len(SPEC_CORNERS)] == f"{worst:.2f}"
    assert check.others_worst(r, ["nowhere"]) is None


# =========================================================== lna/bench.py
F_BAND = np.array([5.0e9, 5.15e9, 5.25e9, 5.35e9, 5.5e9])            # first and last out of band
IN = [1, 2, 3]                                                           # the in-band points
DB = {"s11": -20.0, "gain": 14.0, "s12": -35.0, "s22": -15.0}
IJ = {"s11": (0, 0), "gain": (1, 0), "s12": (0, 1), "s22": (1, 1)}


def sp_result(db=None, nf=None):
    """An sp() result: |S| per figure and point in dB (phase 0), NF and NF_min."""
    s = np.zeros((len(F_BAND), 2, 2), complex)
    for k, (i, j) in IJ.items():
        s[:, i, j] = 10 ** (np.asarray((db or {}).get(k, [DB[k]] * len(F_BAND)), float) / 20)
    nf = np.asarray(nf if nf is not None else [1.8] * len(F_BAND), float)
    return {"f_hz": F_BAND, "s": s, "nf_db": nf, "nfmin_db": nf - 0.3, "op": {"ivdd": 4.0e-3, "iref": 0.2e-3}}


# the worst point first and last in band; an out-of-band point still worse
BAND_CASES = {"s11": ([-12.0, -14.0, -16.0], "greatest", -5.0), "gain": ([12.5, 13.0, 13.5], "least", 8.0),
              "s12": ([-31.0, -33.0, -36.0], "greatest", -20.0), "s22": ([-11.0, -13.0, -17.0], "greatest", -3.0),
              "nf": ([2.4, 2.0, 1.9], "greatest", 4.0)}


@pytest.mark.parametrize("fig", list(BAND_CASES))
@pytest.mark.parametrize("at", ["first", "last"])
def test_in_band_worst_point_in_either_order(fig, at):
    vals, sense, outside = BAND_CASES[fig]
    worst, rest = vals[0], vals[1:]
    band = [worst] + rest if at == "first" else rest[::-1] + [worst]
    col = [outside] + band + [outside]
    r = sp_result(nf=col) if fig == "nf" else sp_result({fig: col})
    got = bench.in_band(r)
    assert got[fig] == pytest.approx(worst, abs=1e-9)
    if fig == "nf":
        assert got["nfmin"] == pytest.approx(worst - 0.3, abs=1e-9)
    else:
        assert bench.band_s_rows(r["f_hz"], r["s"])[fig] == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("fig", ["s11", "gain", "s12", "nf"])
@pytest.mark.parametrize("pos", IN)
def test_one_in_band_point_alone(fig, pos):
    """One in-band frequency point just past the row's limit, every other
    point well inside: the figure is that point's and the row fails; just
    inside passes."""
    lim = LIMS[fig]
    ins, past = sides(lim)
    for v, ok in [(x, True) for x in ins] + [(x, False) for x in past]:
        base = {"s11": -20.0, "gain": 14.0, "s12": -35.0, "nf": 1.8}[fig]
        col = [base] * len(F_BAND)
        col[pos] = v
        r = sp_result(nf=col) if fig == "nf" else sp_result({fig: col})
        got = bench.in_band(r)[fig]
        assert got == pytest.approx(v, abs=1e-9)
        assert lim.passes(got) is ok, (fig, pos, v, got)


@pytest.mark.parametrize("fig", ["s11", "gain", "s12", "s22", "nf", "nfmin"])
@pytest.mark.parametrize("bad", [math.nan, math.inf])
@pytest.mark.parametrize("pos", [1, 3])
def test_in_band_non_finite_point_is_an_error_naming_the_figure(fig, bad, pos):
    r = sp_result()
    if fig in IJ:
        i, j = IJ[fig]
        r["s"][pos, i, j] = bad
    else:
        r[f"{fig}_db"] = np.array(r[f"{fig}_db"], float)
        r[f"{fig}_db"][pos] = bad
    with pytest.raises(SimulationError, match=rf"in-band {fig}: not a finite number at {F_BAND[pos] / 1e9:g} GHz"):
        bench.in_band(r)


def test_in_band_zero_transmission_and_broken_current_are_errors():
    r = sp_result()
    r["s"][2, 1, 0] = 0.0                                       # |S21| = 0: -inf dB
    with pytest.raises(SimulationError, match="in-band gain: not a finite number at 5.25 GHz"):
        bench.in_band(r)
    r = sp_result()
    r["op"]["ivdd"] = math.nan
    with pytest.raises(SimulationError, match="in-band supply_current is not a number"):
        bench.in_band(r)
    with pytest.raises(SimulationError, match="no point of the band"):
        bench.in_band({**sp_result(), "f_hz": np.array([1e9, 2e9, 3e9, 4e9, 6e9])})


# ---------------------------------------------------------- two-tone
def two_tone_wave(a_lo, a_hi, a_f=0.05, nan_at=None):
    """v(rfout) of two tones f0 -/+ 50 MHz (amplitude a_f) and IM3 products
    at 2f1 - f2 (a_lo) and 2f2 - f1 (a_hi), as ngspice's tt.raw holds it."""
    f1, f2 = bench.F0_HZ - bench.DF_HZ / 2, bench.F0_HZ + bench.DF_HZ / 2
    t = np.arange(0, (bench.T_SETTLE_NS + bench.T_WIN_NS) * 1e-9 + 1e-15, bench.T_STEP_PS * 1e-12)
    y = a_f * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t)) + \
        a_lo * np.cos(2 * np.pi * (2 * f1 - f2) * t) + a_hi * np.cos(2 * np.pi * (2 * f2 - f1) * t)
    if nan_at is not None:
        y[nan_at] = math.nan
    return {"time": t, "rfout": y}


dbm = lambda a: 10 * math.log10(a ** 2 / 100 / 1e-3)


@pytest.mark.parametrize("lo,hi,at", [(3e-5, 1e-5, "2f1-f2"), (1e-5, 3e-5, "2f2-f1")])
def test_two_tone_takes_the_larger_im3_product(lo, hi, at):
    r = bench.two_tone_result(two_tone_wave(lo, hi), -40.0)
    assert r["im3_at"] == at and r["pout_im3_dbm"] == pytest.approx(dbm(3e-5), abs=1e-6)
    assert r["pout_fund_dbm"] == pytest.approx(dbm(0.05), abs=1e-6)
    assert r["iip3_dbm"] == pytest.approx(-40.0 + (dbm(0.05) - dbm(3e-5)) / 2, abs=1e-6)


def test_two_tone_broken_waveform_is_an_error():
    with pytest.raises(SimulationError, match=r"two-tone -40 dBm: v\(rfout\) is not a finite number"):
        bench.two_tone_result(two_tone_wave(1e-5, 3e-5, nan_at=-7), -40.0)
    with pytest.raises(SimulationError, match="two-tone -40 dBm: no rfout vector"):
        bench.two_tone_result({"time": two_tone_wave(1e-5, 1e-5)["time"]}, -40.0)
    w = two_tone_wave(1e-5, 1e-5)
    with pytest.raises(SimulationError, match=r"two-tone -40 dBm: no power at f1"):
        bench.two_tone_result({"time": w["time"], "rfout": np.zeros(len(w["time"]))}, -40.0)


def _pt(pin, fund, im3):
    return {"pin_dbm": pin, "pout_fund_dbm": fund, "pout_im3_dbm": im3}


def test_two_tone_slopes_and_non_finite_points():
    im3, fund = bench.two_tone_slopes([_pt(-50, -36, -110), _pt(-40, -26, -80)], "case")
    assert (im3, fund) == (pytest.approx(3.0), pytest.approx(1.0))
    for k in ("pout_im3_dbm", "pout_fund_dbm", "pin_dbm"):
        for bad in (math.nan, math.inf, None):
            pts = [_pt(-50, -36, -110), _pt(-40, -26, -80)]
            pts[1][k] = bad
            with pytest.raises(SimulationError, match=rf"case: two-tone {k} .* not a finite number"):
                bench.two_tone_slopes(pts, "case")
    with pytest.raises(SimulationError, match="case: 1 two-tone levels"):
        bench.two_tone_slopes([_pt(-50, -36, -110)], "case")
    with pytest.raises(SimulationError, match="the second must be the higher"):
        bench.two_tone_slopes([_pt(-40, -26, -80), _pt(-50, -36, -110)], "case")


# =========================================================== lna/benches.py
@pytest.mark.parametrize("m1,m2,worst", [(0.10, 0.30, 0.10), (0.30, 0.10, 0.10)])
def test_vds_margin_is_the_least_of_m1_and_m2(m1, m2, worst):
    op = {"m1_vds": 0.5, "m1_vdss": 0.5 - m1, "m2_vds": 0.6, "m2_vdss": 0.6 - m2}
    assert benches.vds_margin(op) == pytest.approx(worst)
    with pytest.raises(SimulationError, match=r"vds_margin .*not a finite number at m2"):
        benches.vds_margin({**op, "m2_vdss": math.nan})


def _s(s11, s21, s12, s22):
    return np.array([[s11, s12], [s21, s22]], complex)


GOOD_PTS = [_s(0.2, 3.0, 0.01, 0.2), _s(0.25, 3.0, 0.01, 0.2)]
BAD_PT = _s(0.5, 3.0, 0.05, 0.4)              # least K, greatest |Delta|, least mu


@pytest.mark.parametrize("at", ["first", "last"])
def test_stability_figures_in_either_order(at):
    s = np.stack([BAD_PT] + GOOD_PTS if at == "first" else GOOD_PTS + [BAD_PT])
    f = np.array([0.1e9, 1e9, 10e9])
    k, d = twoport.rollett(BAD_PT[None])
    mu = twoport.mu(BAD_PT[None])
    got = benches.stability_figures(f, s)
    assert got["rollett_k_min"] == pytest.approx(float(k[0]), rel=1e-12)
    assert got["delta_max"] == pytest.approx(float(d[0]), rel=1e-12)
    assert got["stability_mu"] == pytest.approx(float(mu[0]), rel=1e-12)
    ka, da = twoport.rollett(s)                   # the points differ: a swapped min/max picks another
    assert ka.max() > got["rollett_k_min"] and da.min() < got["delta_max"]


@pytest.mark.parametrize("fig", ["rollett_k_min", "delta_max", "stability_mu"])
def test_stability_figures_refuse_a_non_finite_point(fig):
    s = np.stack(GOOD_PTS + [BAD_PT])
    s[1, 0, 1] = math.nan
    with pytest.raises(SimulationError, match=r"stability figures: .*point 1 "):
        benches.stability_figures(np.array([0.1e9, 1e9, 10e9]), s)
    s = np.stack(GOOD_PTS + [BAD_PT])
    s[2, 0, 1] = 0.0                              # no reverse transmission: K infinite
    with pytest.raises(SimulationError, match=r"rollett_k_min: not a finite number at 10 GHz|point 2 "):
        benches.stability_figures(np.array([0.1e9, 1e9, 10e9]), s)


SPACE = [c["name"] for c in conditions.space()]


@pytest.mark.parametrize("row,worse,better", [("gain", 12.5, 13.0), ("s11", -11.0, -15.0),
                                              ("rollett_k_min", 1.5, 3.0), ("delta_max", 0.9, 0.5)])
@pytest.mark.parametrize("at", ["first", "last"])
def test_worst_conditions_in_either_order(row, worse, better, at):
    names = [SPACE[0], SPACE[200], SPACE[-1]]
    conds = [{"name": n, "figures": dict(GOOD, **{row: better})} for n in names]
    i = 0 if at == "first" else 2
    conds[i]["figures"][row] = worse
    lims = {k: v for k, v in LIMS.items() if k != "area"}
    w = benches.worst_conditions(conds if at == "first" else conds[::-1], lims)
    assert w[row] == names[i]


def test_worst_conditions_refuse_a_missing_figure():
    conds = [{"name": n, "figures": dict(GOOD)} for n in SPEC_CORNERS]
    lims = {k: v for k, v in LIMS.items() if k != "area"}
    del conds[1]["figures"]["iip3"]
    with pytest.raises(InputError, match="row 'iip3' has no finite figure at ff"):
        benches.worst_conditions(conds, lims)
    conds[1]["figures"]["iip3"] = math.nan
    with pytest.raises(InputError, match="row 'iip3' has no finite figure at ff"):
        benches.worst_conditions(conds, lims)
    for c in conds:
        c["figures"].pop("vds_margin")
    with pytest.raises(InputError, match="row 'vds_margin' has no finite figure at tt, ff, ss"):
        benches.worst_conditions(conds, {"vds_margin": lims["vds_margin"]})


@pytest.mark.parametrize("at", ["first", "last"])
def test_p1db_conditions_in_either_order(at):
    """Where P1dB is measured beyond the specification's corners: the least IIP3 and
    the greatest gain (a swap of min and max picks the other condition)."""
    names = SPEC_CORNERS + OTHERS
    iip3 = [0.0, 0.0, 0.0, -5.0, -2.0, 1.0]
    gain = [14.0, 14.0, 14.0, 13.0, 15.0, 16.0]
    if at == "last":
        iip3 = iip3[:3] + [1.0, -2.0, -5.0]
        gain = gain[:3] + [16.0, 15.0, 13.0]
    conds = [{"name": n, "figures": dict(GOOD, iip3=i, gain=g)} for n, i, g in zip(names, iip3, gain)]
    lo, hi = names[iip3.index(-5.0)], names[gain.index(16.0)]
    assert benches.p1db_conditions(conds) == SPEC_CORNERS + [lo, hi]


def test_p1db_conditions_refuse_a_missing_figure():
    conds = [{"name": n, "figures": dict(GOOD)} for n in SPEC_CORNERS + OTHERS]
    conds[4]["figures"]["iip3"] = math.nan
    with pytest.raises(InputError, match=re.escape(f"P1dB conditions: IIP3: not a finite number at {OTHERS[1]}: nan")):
        benches.p1db_conditions(conds)
    conds[4]["figures"]["iip3"] = 0.0
    del conds[5]["figures"]["gain"]
    with pytest.raises(InputError, match=re.escape(f"P1dB conditions: gain: not a finite number at {OTHERS[2]}: None")):
        benches.p1db_conditions(conds)
