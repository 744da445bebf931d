"""LNA sign-off: layout -> DRC (full deck, and the density deck's Slt.i slit
rules) -> LVS against the xschem LVS netlist -> guard-ring, device-size and area checks ->
extraction (kpex, the mode of orla/conditions.yaml extraction.lna_mode:
full RC today, lna/postlayout.py) -> the benches and the spec check on the
extracted view; with --compare-rc the main job's two modes, full RC and R + C
merged, each extracted and their figures compared (gates pex_merged_*): the
measurement that decides whether the faster merged view may replace RC.

    python -m lna.signoff_flow [--out build/lna/signoff] [--mc 20] [--compare-rc]

Writes <out>/signoff.json and prints a timing table per stage; exits 1 when
any sign-off check fails, 2 when a tool did not produce its result."""
from __future__ import annotations

import argparse
import json
import math
import numbers
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from orla import conditions, env, signoff
from orla import pex as pex_mod
from orla import spec as spec_mod
from orla.spec import gate
from orla.ngspice import SimulationError
from lna import benches, check, environment, layout, layout_checks, postlayout, schematic
from lna.spec import load_checks, load_spec

HERE = Path(__file__).parent
POST_NOT_MEASURED = ()
# Two-tone levels on the extracted view: at -50 dBm its IM3 sat on the
# transient's numerical floor (slope 1.75, refused by the slope check); at
# -40/-30 dBm, still 30 dB below the intercept, the IM3 slope is 3.0.
POST_IIP3_LEVELS = (-40.0, -30.0)
# the rows' worst conditions on the extracted view are re-checked without mismatch
POST_WORST_MC_NOT_RUN = ("the rows' worst conditions are re-checked on the extracted view without mismatch; its "
                         "Monte Carlo runs at tt in the sign-off")


def write_layout(sz, out: Path) -> Path:
    b, info = layout.build(sz)
    gds = out / "lna.gds"
    out.mkdir(parents=True, exist_ok=True)
    b.ly.write(str(gds))
    return gds


def drc(gds: Path, out: Path) -> dict:
    r = signoff.run_drc(gds, "lna", out)
    r["errors_total"] = sum(r["main"].values()) + sum(r["slit"].values())
    r["pass"] = r["errors_total"] == 0
    return r


def lvs(gds: Path, sch: Path, out: Path) -> dict:
    if out.exists():
        shutil.rmtree(out)
    cdl = schematic.netlist(sch, out / "lna_lvs.spice", lvs=True)
    r = signoff.lvs_block(gds, cdl, "lna", [p for _, p in schematic.PINS_ORDER], out / "run")
    r["cdl"] = str(cdl)
    return r


png = signoff.layout_png                 # the layout picture for the datasheet


def _finite(x) -> bool:
    return isinstance(x, numbers.Real) and not isinstance(x, bool) and math.isfinite(x)


def post_gate(post: dict, area: dict, expected=None) -> dict:
    """The post-layout specification check (the gate CI applies): every row
    of lna/spec.yaml and its checks at every condition of the extracted view,
    and every Monte Carlo sample inside every limit (orla/spec.py).
    expected: the condition names the results must hold (default: the
    specification's corners).  Broken input fails the gate by name (lna/check.py
    evaluate, "missing"): an expected condition without a result or one
    there twice, a figure missing or not a number, an area that is not a
    positive number, no Monte Carlo block and no reason it was not run
    ("mc_not_run"), a block without samples or whose samples lack a row it
    judges.  "failing": every row@condition outside its limit, every
    Monte Carlo row with a sample outside, and everything missing."""
    names = [c["name"] for c in conditions.spec_corners()] if expected is None else list(expected)
    spec_post = {k: v for k, v in load_spec().items() if k not in POST_NOT_MEASURED}
    lims = {**spec_post, **load_checks()}
    ev = check.evaluate(post, spec_post, load_checks(), area, expected=names)
    ev["not_measured"] = list(POST_NOT_MEASURED)
    ev["failing"] = [f"{r['row']}@{c}" for r in ev["rows"] for c, v in r["values"].items()
                     if not lims[r["row"]].passes(v)] + \
                    [f"{k} (Monte Carlo)" for k in ev["mc_fail"]] + list(ev["missing"])
    return ev


def post_worst(sz: dict, signoff_dir: Path, worst: dict, out: Path, with_iip3: bool = True) -> dict:
    """Every row re-checked on the extracted view at the condition where the
    schematic view is worst (`worst`: {row: condition name}, the main job's
    benches over the whole space), each condition once, with the sign-off's
    two-tone levels (with_iip3): {"worst": worst, "conditions": [...],
    "check": the post-layout gate on them}."""
    lims = {k: v for k, v in {**load_spec(), **load_checks()}.items() if k != "area"}
    if not isinstance(worst, dict) or not worst:
        raise signoff.SignoffError("post_worst: no row's worst condition")
    lacking = [k for k in lims if k not in worst]
    if lacking:
        raise signoff.SignoffError(f"post_worst: no worst condition for {', '.join(lacking)}")
    bad = [k for k, v in worst.items() if not isinstance(v, str)]
    if bad:
        raise signoff.SignoffError(f"post_worst: the worst condition of {', '.join(bad)} is not a condition name")
    so = json.loads((Path(signoff_dir) / "signoff.json").read_text())
    pex = so.get("pex") or {}
    lack = [k for k in ("netlist", "m1_finger", "m2_finger") if k not in pex]
    if lack:
        raise signoff.SignoffError(f"{Path(signoff_dir) / 'signoff.json'}: pex section without {', '.join(lack)}")
    net, ops = pex["netlist"], (pex["m1_finger"], pex["m2_finger"])
    names = conditions.in_space_order(sorted(set(worst.values())))
    conds = [conditions.parse_name(n) for n in names]
    with ThreadPoolExecutor(min(env.jobs(), len(conds))) as ex:
        cr = list(ex.map(lambda c: benches.run_condition(sz, out, c, with_p1db=False, netlist_file=net,
                                                         op_devices=ops, iip3_levels=POST_IIP3_LEVELS,
                                                         with_iip3=with_iip3), conds))
    area = json.loads((Path(signoff_dir) / "area.json").read_text())
    res = {"worst": worst, "conditions": cr,
           "check": post_gate({"conditions": cr, "mc": None, "mc_not_run": POST_WORST_MC_NOT_RUN}, area,
                              expected=names) if with_iip3 else None}
    (out / "post_worst.json").write_text(json.dumps(res, default=str))
    return res


# the sign-off record's sections that every sign-off judges, and the key of each verdict
SECTIONS = (("drc", "pass"), ("lvs", "match"), ("guard_ring", "pass"), ("devices", "pass"),
            ("estimate_check", "pass"), ("mim_check", "pass"), ("post_check", "pass"), ("reduction_compare", "pass"))


def _yes(x) -> bool:
    """A verdict that is True itself (a bool), not merely truthy."""
    return isinstance(x, (bool, np.bool_)) and bool(x)


def failures(res: dict) -> list[str]:
    """What fails the sign-off (verdict), each by name; a section that is
    missing or has no verdict fails it, never passes."""
    out = []
    for sec, key in SECTIONS:
        x = res.get(sec)
        if not isinstance(x, dict) or key not in x:
            out.append(f"{sec}: missing")
        elif not _yes(x[key]):
            out.append(f"{sec}: {key} is {x[key]!r}")
    a = res.get("area")
    if not isinstance(a, dict) or not (_finite(a.get("mm2")) and a["mm2"] > 0):
        out.append(f"area: {'missing' if not isinstance(a, dict) else repr(a.get('mm2')) + ' mm2 is not a positive number'}")
    pex = res.get("pex")
    mode = pex.get("mode") if isinstance(pex, dict) else None
    if mode not in pex_mod.VIEW_RUNS:
        out.append(f"pex: {'missing' if not isinstance(pex, dict) else f'extraction mode {mode!r}'}")
    pc = res.get("pex_compare")
    if pc is None:
        if res.get("compare_rc"):
            out.append("pex_compare: missing (the run compared the merged view with full RC)")
    elif not isinstance(pc, dict) or "pass" not in pc:
        out.append("pex_compare: no verdict")
    elif mode == "merged" and not _yes(pc["pass"]):
        out.append("pex_compare: the signed-off merged view disagrees with full RC")
    ref = res.get("pex_reference")
    if ref is None:
        if res.get("compare_rc"):
            out.append("pex_reference: missing (the main job extracts the view again with the reference runner)")
    elif not isinstance(ref, dict) or not _yes(ref.get("same")):
        out.append("pex_reference: the reference runner's netlist differs (or no verdict)")
    return out


def verdict(res: dict) -> bool:
    """The LNA sign-off passes when DRC, LVS (the top cell, and the block
    placed by position in its port order), the guard ring, every
    transistor's fingers, W and L in the layout and the LVS netlist, the area, the
    layout estimate, the MIM extraction and the post-layout spec check all
    pass; the reduced view the benches ran on agrees with the unreduced one
    (a sign-off without that comparison fails); when the signed-off view is
    the merged one, it agrees with full RC; and
    where the view was extracted again by the reference runner (the main
    job), the two netlists are the same.  With full RC signed off, the
    merged comparison is a measurement of whether the merged view may
    replace it (recorded, not a sign-off check).  A section missing, or
    without its verdict, fails (failures() names it); a run that compared
    the views (res["compare_rc"]) without its comparison or its reference
    extraction fails.  The chip environment on
    the view with wiring inductance (res["environment"], lna/environment.py)
    is recorded beside the verdict, not in it: it is its own gate, and every
    point where it fails is a listed miss (UNMET) until the design is stable
    there (tests/test_signoff_environment.py holds the two together)."""
    return not failures(res)


def mim_check(net_caps_ff: dict, drawn_ff) -> dict:
    """The output MIM plate extracted once (gate mim_extracted_once): the
    extracted RFOUT-nd capacitance against the drawn C_out.  A pair not
    extracted, or a value that is not a number, fails naming it (never 0)."""
    g = gate("mim_extracted_once")
    c = net_caps_ff.get("RFOUT-nd") if isinstance(net_caps_ff, dict) else None
    if c is None:
        reason = "no extracted RFOUT-nd capacitance (the output MIM plate)"
    elif not _finite(c):
        reason = f"the extracted RFOUT-nd capacitance {c!r} fF is not a number"
    elif not _finite(drawn_ff):
        reason = f"the drawn C_out {drawn_ff!r} fF is not a number"
    elif not g.passes(c, drawn_ff):
        reason = f"RFOUT-nd {c:.1f} fF extracted, C_out {drawn_ff:.1f} fF drawn ({g.text()})"
    else:
        reason = ""
    return {"extracted_ff": c, "drawn_ff": drawn_ff, "rule": g.text(), "pass": not reason, "reason": reason}


def compare_conditions() -> list[dict]:
    """Where the merged view is held against full RC: tt, and the slow
    extreme (orla/conditions.py mos_extremes: MOS ss, caps and resistors
    wcs, the hottest temperature, the lowest supply), where gain and
    headroom are least and a parasitic difference shows most."""
    return [conditions.named("tt"), conditions.mos_extremes()[0]]


def _two_views(sz: dict, out: Path, views: dict, conds: list, **kw) -> dict:
    """benches.run_condition on each of two extracted views at each of
    `conds`, side by side: views {name: (netlist, (m1 finger, m2 finger))},
    each run under out/<name>, kw passed on (with_iip3 may be a function of
    the condition).  Returns {(name, condition name): result}."""
    jobs = [(v, c) for v in views for c in conds]
    iip3 = kw.pop("with_iip3", False)
    with ThreadPoolExecutor(min(env.jobs(), len(jobs))) as ex:
        got = list(ex.map(lambda j: benches.run_condition(
            sz, out / j[0], j[1], with_p1db=False, with_iip3=iip3(j[1]) if callable(iip3) else iip3,
            netlist_file=views[j[0]][0], op_devices=views[j[0]][1], **kw), jobs))
    return {(v, c["name"]): g for (v, c), g in zip(jobs, got)}


def _pairs(r: dict, names: tuple, conds: list) -> list:
    """[(condition name, result of names[0], result of names[1])] at every
    condition of `conds`; no condition at all, or a condition without a
    result in either view, is a SignoffError naming it (the comparison
    never shrinks to the conditions that ran)."""
    if not conds:
        raise signoff.SignoffError(f"{names[0]} vs {names[1]}: no condition to compare at")
    out = []
    for c in conds:
        n = c["name"] if isinstance(c, dict) else c
        lack = [v for v in names if (v, n) not in r]
        if lack:
            raise signoff.SignoffError(f"{names[0]} vs {names[1]} at {n}: no result of the {' and '.join(lack)} view")
        out.append((n, r[(names[0], n)], r[(names[1], n)]))
    return out


def judge_pex(r: dict, conds: list) -> dict:
    """merged vs RC per condition and figure (lna/postlayout.py
    compare_views) from {(view, condition name): bench result}."""
    per = {n: postlayout.compare_views(a, b) for n, a, b in _pairs(r, ("merged", "rc"), conds)}
    return {"conditions": per, "pass": all(v["pass"] for v in per.values())}


def pex_compare(sz: dict, out: Path, views: dict) -> dict:
    """Small-signal benches (op, band S-parameters and NF, stability sweep)
    on each extracted view (unreduced) at compare_conditions(), merged vs
    RC per figure (lna/postlayout.py compare_views).  views: {mode:
    extract()'s result}.  Returns {"conditions": {name: {"rows", "pass"}}, "pass"}."""
    conds = compare_conditions()
    r = _two_views(sz, out, {m.lower(): (views[m]["netlist_full"], (views[m]["m1_finger"], views[m]["m2_finger"]))
                             for m in ("merged", "RC")}, conds)
    return judge_pex(r, conds)


def mc_key(condition: str, seed: int) -> str:
    """The name a Monte Carlo sample's results go by in a comparison of two
    views ({(view, name): result})."""
    return f"{condition}, Monte Carlo seed {seed}"


def judge_reduction(r: dict, conds: list, with_iip3: bool, reduction: dict, mc: dict | None = None) -> dict:
    """The reduced view against the unreduced one from {(view, condition
    name): bench result}: compare_views per condition, the two-tone IIP3 at
    tt with with_iip3 (gate pex_reduced_iip3_db: an IIP3 expected and
    missing in either view, there where none was asked, or not a number is
    a SignoffError naming the view), the wide sweeps' worst difference.
    mc: {"condition": name, "seeds": [...]}: the Monte Carlo samples of
    both views at that condition with the same seeds (results under
    mc_key(condition, seed)), judged by the same gates (no two-tone); a
    sample missing in either view is a SignoffError (never left out).
    Returns {"conditions": {name: {"rows", "wide_db", "pass"}}, "mc":
    {"condition", "seeds", "samples": {seed: {"rows", "wide_db", "pass"}},
    "pass"} or None, "reduction", "pass"}."""
    per = {}
    for n, a, b in _pairs(r, ("reduced", "full"), conds):
        cmp = postlayout.compare_views(a, b, names=("reduced", "full"))
        want = with_iip3 and n == "tt"
        for view, x in (("reduced", a), ("full", b)):
            has = "iip3" in (x.get("figures") or {})
            if has != want:
                raise signoff.SignoffError(f"reduced vs full at {n}: the {view} view "
                                           f"{'has no two-tone IIP3' if want else 'has an IIP3 not asked for'}")
        if want:
            g = gate("pex_reduced_iip3_db")
            ia = postlayout.figure_of(a, "iip3", f"reduced vs full at {n}, the reduced view")
            ib = postlayout.figure_of(b, "iip3", f"reduced vs full at {n}, the full view")
            d = abs(ia - ib)
            cmp["rows"].append({"figure": "iip3", "reduced": ia, "full": ib, "diff": d, "unit": g.unit,
                                "gate": "pex_reduced_iip3_db", "rule": g.text(), "pass": bool(g.passes(d))})
        per[n] = {"rows": cmp["rows"], "wide_db": postlayout.wide_difference_db(a, b),
                  "pass": all(x["pass"] for x in cmp["rows"])}
    samples = None
    if mc is not None:
        if not mc.get("seeds"):
            raise signoff.SignoffError("reduced vs full: a Monte Carlo comparison without a seed")
        keys = {mc_key(mc["condition"], s): s for s in mc["seeds"]}
        samples = {}
        for n, a, b in _pairs(r, ("reduced", "full"), list(keys)):
            cmp = postlayout.compare_views(a, b, names=("reduced", "full"))
            samples[keys[n]] = {"rows": cmp["rows"], "wide_db": postlayout.wide_difference_db(a, b),
                                "pass": all(x["pass"] for x in cmp["rows"])}
        samples = {"condition": mc["condition"], "seeds": list(mc["seeds"]), "samples": samples,
                   "pass": all(v["pass"] for v in samples.values())}
    return {"conditions": per, "mc": samples, "reduction": reduction,
            "pass": all(v["pass"] for v in per.values()) and (samples is None or samples["pass"])}


def reduction_bench(sz: dict, out: Path, cond: dict, netlist_file, ops, with_iip3: bool) -> dict:
    """One view at one condition as reduction_compare runs it
    (benches.run_condition: no P1dB; the stability sweep past 40 GHz; the
    two-tone at the sign-off's levels with with_iip3)."""
    return benches.run_condition(sz, out, cond, with_p1db=False, with_iip3=with_iip3, netlist_file=netlist_file,
                                 op_devices=ops, iip3_levels=POST_IIP3_LEVELS, stab_f=benches.STAB_F_40)


def mc_view_result(sz: dict, root: Path, seed: int, netlist_file, ops, cond: dict) -> dict:
    """One Monte Carlo sample of a view (benches.mc_sample_sp: op, band
    S-parameters and NF, the stability sweep, mismatch drawn by `setseed
    seed`) as a bench result compare_views reads: the sample's figures and
    its band and wide sweeps, read back from the sample's sp.raw and
    spw.raw (NF referred to 290 K, as run_condition's band)."""
    from orla import ngspice, twoport
    from lna import bench
    s = benches.mc_sample_sp(sz, root, seed, netlist_file, ops, cond)
    d = Path(root) / f"s{seed}"
    v, w = ngspice.load(d / "sp.raw"), ngspice.load(d / "spw.raw")
    sb, sw = twoport.s_matrix(v), twoport.s_matrix(w)
    pairs = lambda s3, i, j: [[z.real, z.imag] for z in s3[:, i, j]]
    return {**cond, "seed": seed, "figures": s["figures"],
            "band": {"f_ghz": (np.real(v["frequency"]) / 1e9).tolist(),
                     **{f"s{i + 1}{j + 1}": pairs(sb, i, j) for i in range(2) for j in range(2)},
                     "nf_db": np.asarray(bench.nf_290(np.real(v["nf"]), cond["temp_c"])).tolist()},
            "wide": {"f_ghz": (np.real(w["frequency"]) / 1e9).tolist(),
                     **{f"s{i + 1}{j + 1}": pairs(sw, i, j) for i in range(2) for j in range(2)}}}


def reduction_compare(sz: dict, out: Path, pex: dict, job: str, with_iip3: bool) -> dict:
    """The reduced view the post-layout benches run on (orla/reduce.py)
    held against the unreduced one where the conditions file says for the
    job (orla/conditions.py reduction_check: CI's or the main job's
    conditions, and Monte Carlo samples with the same seeds on both views):
    op, band S-parameters and NF, and the stability sweep (past 40 GHz at
    the conditions, reduction_bench; the Monte Carlo sample's own sweep) by
    the gates pex_merged_* (the same as for the merged view:
    lna/postlayout.py compare_views), the worst |difference| of |S| in dB
    over that sweep (reported), and with with_iip3 the two-tone IIP3 at tt
    (gate pex_reduced_iip3_db).  Every bench result is kept in
    out/runs.json ({"runs": [{"view", "name", "result"}]}).  Returns
    judge_reduction's record with "ran_at": {"job", "conditions": [names],
    "mc": {"condition", "seeds"}} (what orla/conformance.py
    check_reduction_compare holds against the file)."""
    where = conditions.reduction_check(job)
    conds, mcw = where["conditions"], where["mc"]
    ops = (pex["m1_finger"], pex["m2_finger"])
    views = {"full": pex["netlist_full"], "reduced": pex["netlist"]}      # the slower view first

    def one(j):
        v, x = j
        if isinstance(x, int):
            return mc_view_result(sz, out / v / "mc" / mcw["condition"]["name"], x, views[v], ops,
                                  mcw["condition"])
        return reduction_bench(sz, out / v, x, views[v], ops, with_iip3 and x["name"] == "tt")
    jobs = [(v, c) for v in views for c in conds] + [(v, s) for v in views for s in mcw["seeds"]]
    with ThreadPoolExecutor(min(env.jobs(), len(jobs))) as ex:
        got = list(ex.map(one, jobs))
    keyed = {(v, mc_key(mcw["condition"]["name"], x) if isinstance(x, int) else x["name"]): g
             for (v, x), g in zip(jobs, got)}
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "runs.json").write_text(json.dumps({"runs": [{"view": v, "name": n, "result": g}
                                                              for (v, n), g in keyed.items()]}))
    mc = {"condition": mcw["condition"]["name"], "seeds": mcw["seeds"]}
    res = judge_reduction(keyed, conds, with_iip3, pex["reduction"], mc)
    res["ran_at"] = {"job": job, "conditions": [c["name"] for c in conds], "mc": mc}
    return res


def run(sz: dict, sch: Path, out: Path, n_mc: int | None = None, corners=None, compare_rc: bool = False,
        command: str = "python -m lna.signoff_flow") -> dict:
    """The sign-off; post-layout benches at the specification's corners (or `corners`,
    named corners of orla/conditions.yaml) and n_mc mismatch samples (default:
    the conditions file's main-job count for the sign-off).  The extraction
    modes are the conditions file's (extraction.lna_mode): CI's, or with
    compare_rc the main job's, RC and merged: the benches run on the first,
    the second is extracted in the background (one slot) beside them and
    the two are compared; the main job also extracts the signed-off view
    once more with the reference runner (orla/conditions.yaml
    extraction.reference: kpex's own entry point), from the same core GDS
    and CDL, in the background, and kpex's two netlists must be the same
    (orla/signoff.py same_netlist).  command: the command line that ran,
    for the run record."""
    modes = conditions.pex_modes("lna", "main" if compare_rc else "ci")
    ref = conditions.pex_reference()
    with_ref = compare_rc                  # the reference extraction is the main job's (extraction.reference.job)
    if compare_rc and sorted(modes) != ["RC", "merged"]:
        raise env.SetupError(f"--compare-rc needs the main job's extraction modes to be merged and RC, not {modes}")
    if with_ref and ref["runs"]["lna"] != list(pex_mod.VIEW_RUNS[modes[0]]):
        raise env.SetupError(f"extraction.reference.runs.lna {ref['runs']['lna']} are not the runs of the "
                             f"signed-off view {modes[0]} {list(pex_mod.VIEW_RUNS[modes[0]])}")
    n_mc = conditions.mc("lna", "signoff_main")[1] if n_mc is None else n_mc
    corners = corners or [c["name"] for c in conditions.spec_corners()]
    out.mkdir(parents=True, exist_ok=True)
    t = {}
    res = {"run": env.run_record(command), "compare_rc": compare_rc}
    t0 = time.time()
    gds = write_layout(sz, out / "layout")
    png(gds, out / "layout.png")
    t["layout"] = time.time() - t0
    t0 = time.time()
    res["drc"] = drc(gds, out / "drc")
    t["drc"] = time.time() - t0
    t0 = time.time()
    res["lvs"] = lvs(gds, sch, out / "lvs")
    t["lvs"] = time.time() - t0
    t0 = time.time()
    res["guard_ring"] = layout_checks.guard_ring(gds, "lna", sz["m1"])
    # every transistor at its sized fingers, W and L, in the layout and in the
    # LVS netlist (the kit's LVS compares W and L only)
    lay = layout_checks.devices(gds, "lna", sz)
    net = layout_checks.netlist_devices(Path(res["lvs"]["cdl"]), "lna", sz)
    res["devices"] = {"pass": bool(lay["pass"] and net["pass"]), "layout": lay, "netlist": net,
                      "reason": "; ".join(f"{k}: {r['reason']}" for k, r in (("layout", lay), ("netlist", net))
                                          if not r["pass"])}
    res["area"] = layout_checks.area(gds, "lna")
    (out / "area.json").write_text(json.dumps(res["area"]))
    t["layout checks"] = time.time() - t0
    t0 = time.time()
    kpex = signoff.setup_kpex_venv()
    bg = ThreadPoolExecutor(4)          # the second view's and the reference extraction, the reduction's check,
    #                                     the chip environment on the view with wiring inductance
    lvs_cdl = Path(res["lvs"]["cdl"])
    core = postlayout.core_files(sz, lvs_cdl, out / "pex")
    other = modes[1] if compare_rc else None
    other_job = bg.submit(postlayout.extract, sz, lvs_cdl, out / f"pex_{other.lower()}", kpex, other,
                          core=core) if compare_rc else None
    ref_job = bg.submit(pex_mod.extract_view, *core, "lna", out / "pex_reference", kpex, modes[0],
                        ref["runner"]) if with_ref else None
    pex = postlayout.extract(sz, lvs_cdl, out / "pex", kpex, modes[0], core=core)
    res["pex"] = {k: str(v) if isinstance(v, Path) else v for k, v in pex.items()}
    # the schematic view and the sizing trims carry the committed estimate of
    # the layout's wiring capacitance: it must still describe this layout
    committed = json.loads(postlayout.ESTIMATE_FILE.read_text())["caps_ff"]
    bad = postlayout.compare_estimate(pex["estimate_ff"], committed)
    res["estimate_check"] = {"pass": not bad, "mismatches": bad,
                             "hint": "" if not bad else
                             f"copy {out / 'pex/layout_parasitics.json'} to lna/ and re-run the main job"}
    t["extraction"] = time.time() - t0
    # the reduced view against the unreduced one, beside the benches, where
    # the conditions file says for the job (extraction.reduction_check), with
    # the two-tone at tt in the main job
    red_job = bg.submit(reduction_compare, sz, out / "reduction", pex, "main" if compare_rc else "ci", compare_rc)
    ops = (pex["m1_finger"], pex["m2_finger"])
    # the chip environment (orla/conditions.yaml environment) on the view
    # with wiring inductance, beside the benches (lna/environment.py)
    env_job = bg.submit(environment.run, sz, out / "environment", pex["netlist_wl"], ops, "post-layout",
                        netlist_full=pex["netlist_wl_full"])
    t0 = time.time()
    conds = [conditions.named(c) for c in corners]
    with ThreadPoolExecutor(min(env.jobs(), len(conds))) as ex:
        cr = list(ex.map(lambda c: benches.run_condition(sz, out / "post", c, with_p1db=False,
                                                         netlist_file=pex["netlist"], op_devices=ops,
                                                         iip3_levels=POST_IIP3_LEVELS), conds))
    t["post-layout corners"] = time.time() - t0
    t0 = time.time()
    mc = None
    if n_mc:
        seed0 = conditions.mc("lna", "signoff_main")[0]
        with ThreadPoolExecutor(env.jobs()) as ex:
            samples = list(ex.map(lambda s: benches.mc_sample_sp(sz, out / "post_mc", s, pex["netlist"], ops),
                                  range(seed0, seed0 + n_mc)))
        mc = benches.mc_block({**load_spec(), **load_checks()}, samples, seed0, "tt", benches.MC_SP_NOT_JUDGED,
                              n=n_mc)
    t["post-layout Monte Carlo"] = time.time() - t0
    post = {"mode": "post-layout", "conditions": cr, "mc": mc}
    (out / "post_results.json").write_text(json.dumps(post))
    (out / "s2p").mkdir(exist_ok=True)
    res["s2p"] = [str(benches.write_s2p(out / "s2p" / f"lna_post_{c['name']}.s2p", c,
                                        "post-layout (extracted core + spiral models)", with_noise=True)) for c in cr]
    res["post_check"] = post_gate(post, res["area"], expected=corners)
    res["mim_check"] = mim_check(res["pex"]["net_caps_ff"], sz["cout"]["c_ff"])
    t0 = time.time()
    res["reduction_compare"] = red_job.result()
    t["reduced vs unreduced view (waited for)"] = time.time() - t0
    t0 = time.time()
    e = env_job.result()
    res["environment"] = {"file": str(out / "environment" / "environment_post-layout.json"),
                          "verdict": e["verdict"], "direct": e["direct"], "reduced_vs_full": e["reduced_vs_full"],
                          "rows_check": e["rows"]["check"], "seconds": e["seconds"]}
    t["chip environment, view with wiring inductance (waited for)"] = time.time() - t0
    if other_job:
        t0 = time.time()
        views = {modes[0]: pex, other: other_job.result()}
        t[f"{other} extraction (waited for)"] = time.time() - t0
        t0 = time.time()
        res["pex_compare"] = {**pex_compare(sz, out / "pex_compare", views),
                              "kpex_s": {k: s for v in views.values() for k, s in v["kpex_s"].items()},
                              "views": {m: {k: str(v) if isinstance(v, Path) else v for k, v in x.items()}
                                        for m, x in views.items()}}
        t["merged vs RC comparison"] = time.time() - t0
    if ref_job:
        t0 = time.time()
        r_ref = ref_job.result()
        t[f"reference extraction, {ref['runner']} runner (waited for)"] = time.time() - t0
        diff = pex_mod.reference_diff(pex["raw"], r_ref["files"])
        res["pex_reference"] = {"runner": ref["runner"], "mode": modes[0], "kpex_s": r_ref["seconds"],
                                "view_runner": pex["runner"], "view_kpex_s": pex["kpex_s"],
                                "same": not diff, "diff": diff}
    bg.shutdown()
    res["timing_s"] = t
    res["failing"] = failures(res)
    res["pass"] = not res["failing"]
    (out / "signoff.json").write_text(json.dumps(res, indent=1, default=str))
    return res


def _rows_table(head: str, per: dict, names: tuple, labels: tuple, extra=None) -> str:
    """A comparison of two views as a Markdown table: `head`, then per
    condition and figure the two views' values (row keys `names`, column
    titles `labels`), the difference, the gate and the verdict; extra(name,
    condition entry) may add a line after each condition's rows."""
    out = [head, "", f"| condition | figure | {labels[0]} | {labels[1]} | difference | gate | pass |",
           "|---|---|---|---|---|---|---|"]
    for name, c in per.items():
        for r in c["rows"]:
            out.append(f"| {name} | {r['figure']} | {r[names[0]]:.4g} | {r[names[1]]:.4g} | {r['diff']:.3g} | "
                       f"{r['rule']} | {'yes' if r['pass'] else 'NO'} |")
        if extra:
            out.append(extra(name, c))
    return "\n".join(out)


def compare_table(pc: dict) -> str:
    """The merged-vs-RC comparison as a Markdown table."""
    return _rows_table(f"merged view vs full RC (kpex runs, s: {', '.join(f'{k} {v:.0f}' for k, v in pc['kpex_s'].items())}): "
                       f"{'agree' if pc['pass'] else 'DISAGREE'}", pc["conditions"], ("merged", "rc"), ("merged", "RC"))


def reduction_table(rc: dict) -> str:
    """The reduced-vs-unreduced comparison as a Markdown table."""
    st = rc["reduction"]

    def wide(name, c):
        w = c["wide_db"]
        return (f"| {name} | worst abs. difference of S11/S21/S12/S22 in dB, 0.1-{w['f_max_ghz']:g} GHz | | | "
                f"{w['s11']:.3g}/{w['s21']:.3g}/{w['s12']:.3g}/{w['s22']:.3g} | reported | |")
    per = dict(rc["conditions"])
    mc = rc.get("mc")
    if mc:
        per.update({mc_key(mc["condition"], s): x for s, x in mc["samples"].items()})
    return _rows_table(f"reduced view (TICER tau = {st['tau_s'] * 1e12:g} ps, at most {st['max_degree']} resistors per "
                       f"eliminated node: {st['before']['nodes']} -> {st['after']['nodes']} nodes, {st['before']['r']} -> "
                       f"{st['after']['r']} R, {st['before']['c']} -> {st['after']['c']} C) vs unreduced: "
                       f"{'agree' if rc['pass'] else 'DISAGREE'}", per, ("reduced", "full"),
                       ("reduced", "unreduced"), wide)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--sizes", default=str(HERE / "sizes.json"))
    ap.add_argument("--sch", default=str(HERE / "xschem/lna.sch"))
    ap.add_argument("--out", default="build/lna/signoff")
    ap.add_argument("--mc", type=int, default=None,
                    help="post-layout Monte Carlo samples (default: orla/conditions.yaml, main job)")
    ap.add_argument("--compare-rc", action="store_true",
                    help="extract the main job's two modes (full RC and R + C merged) and compare them")
    a = ap.parse_args(argv)
    try:
        r = run(json.loads(Path(a.sizes).read_text()), Path(a.sch), Path(a.out), a.mc, compare_rc=a.compare_rc,
                command=" ".join(["python -m lna.signoff_flow", *(sys.argv[1:] if argv is None else argv)]))
    except (env.SetupError, SimulationError, signoff.SignoffError, spec_mod.InputError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"DRC: {r['drc']['errors_total']} errors (main deck {sum(r['drc']['main'].values())}, "
          f"Slt.i {sum(r['drc']['slit'].values())}); density/fill (not applicable to a block): "
          f"{sum(r['drc']['density'].values())}")
    print(f"LVS: {'match' if r['lvs']['match'] else 'NO MATCH'}; guard ring: "
          f"{'closed, VSS' if r['guard_ring']['pass'] else r['guard_ring']['reason']}; "
          f"area {r['area']['mm2']:.4f} mm2")
    ec = r["estimate_check"]
    print("layout capacitance estimate: " + ("matches the extraction" if ec["pass"] else
          "DIFFERS from the extraction: " + "; ".join(ec["mismatches"]) + f" ({ec['hint']})"))
    print(check.table(r["post_check"]))
    if "pex_reference" in r:
        pr = r["pex_reference"]
        print(f"extraction: {pr['view_runner']} runner {pr['view_kpex_s']} s, {pr['runner']} runner "
              f"{pr['kpex_s']} s: " + ("the same netlist" if pr["same"] else
                                       "DIFFERENT netlists: " + "; ".join(pr["diff"])))
    print(reduction_table(r["reduction_compare"]))
    ev = r["environment"]["verdict"]
    where = "every point" if ev["pass"] else f"{len(ev['failing'])} points"
    print(f"chip environment (view with wiring inductance): {'stable' if ev['pass'] else 'NOT stable'} at {where}; "
          f"least {ev['worst']['which']} {ev['worst']['value']:.3f} at {ev['worst']['f_ghz']:.2f} GHz "
          f"({ev['worst']['condition']}, {ev['worst']['supply_nh']:g} nH / {ev['worst']['ground_nh']:g} nH)")
    if "pex_compare" in r:
        print(compare_table(r["pex_compare"]))
    if r["failing"]:
        print("sign-off FAILS: " + "; ".join(r["failing"]))
    print("\n| sign-off stage | seconds |\n|---|---|")
    for k, v in r["timing_s"].items():
        print(f"| {k} | {v:.1f} |")
    return 0 if r["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
