"""Specification check: reads lna/spec.yaml and a bench results file, prints
per row the requested figure, the limit, every condition, the worst case, the
margin and pass/fail; exits 1 on any failure and 2 on anything a bench did
not produce (a missing or non-numeric figure, a condition of the job missing,
an area that is not a positive number, a Monte Carlo block without samples or
with a sample that lacks a judged figure: never a pass)."""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

from lna.spec import load_checks, load_spec
from orla import conditions
from orla import spec as spec_mod

PRIMARY = tuple(conditions.named_spec_corners())      # the specification's corners, shown one column each
POST_LAYOUT = "post-layout"          # the sign-off's results (lna/signoff_flow.py): the specification's corners
# The extracted view's Monte Carlo runs at tt alone: a post-layout results
# file has no Monte Carlo at the rows' worst conditions, and says so here.
POST_MC_WORST_NOT_RUN = ("the extracted view's Monte Carlo runs at tt only (lna/signoff_flow.py); the rows' worst "
                         "conditions are re-checked without mismatch (post_worst)")


def expected_conditions(results: dict) -> list:
    """The condition names a results file must hold: those of the job its
    "mode" states (orla/conditions.py for_job), the specification's corners for a
    post-layout results file; another mode is an InputError (the caller
    then says which conditions it expects: evaluate's `expected`)."""
    mode = results.get("mode")
    if mode == POST_LAYOUT:
        return list(conditions.named_spec_corners())
    if mode not in conditions.JOBS:
        raise spec_mod.InputError(f"the results file states no job in 'mode' ({mode!r}; one of "
                                  f"{', '.join(conditions.JOBS)}, {POST_LAYOUT}), so the conditions it must hold "
                                  "are unknown")
    return [c["name"] for c in conditions.for_job("lna", mode)]


def area_figure(area) -> tuple:
    """(mm2, None) of an area record, or (None, what is wrong): the area
    must be a finite number > 0 (an empty layout gives 0)."""
    v = area.get("mm2") if isinstance(area, dict) else None
    if area is None:
        return None, "area: no area figure"
    if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
        return None, f"area: mm2 is {v!r}, not a finite number"
    if v <= 0:
        return None, f"area: mm2 is {v!r}, not a positive area (an empty layout?)"
    return float(v), None


def _stated(reason) -> bool:
    return isinstance(reason, str) and bool(reason.strip())


def evaluate(results: dict, spec: dict, checks: dict, area: dict | None = None, expected=None,
             mc_not_run: str | None = None, mc_worst_not_run: str | None = None) -> dict:
    """Every row of the spec and its checks over every condition of a
    results file (orla.spec: the one checker; a missing or non-finite figure
    is never a pass), and the Monte Carlo samples' yield and Cpk per row: a
    sample outside a limit fails the evaluation too.

    What must be there, or it is listed by name in `missing` (and the
    evaluation fails): every condition of `expected` (condition names;
    default the job the file's "mode" states), every row at each; the area
    (a finite number > 0) when the spec has an area row; the Monte Carlo at
    tt ("mc") and at every row's worst condition other than tt ("worst" ->
    "mc_worst"), each judged by orla/spec.py mc_verdict (the rows it judges
    present and finite in every sample, n equal to the number of samples),
    unless the file ("mc_not_run", "mc_worst_not_run") or the caller (the
    keywords of the same names) says why there is no Monte Carlo there."""
    rows, missing = [], []
    if not isinstance(results, dict):
        missing.append(f"results: not a mapping ({type(results).__name__})")
        results = {}
    conds = results.get("conditions")
    if not isinstance(conds, list) or not conds:
        missing.append("conditions: none in the results file")
        conds = []
    bad = [i for i, c in enumerate(conds) if not (isinstance(c, dict) and isinstance(c.get("name"), str)
                                                 and isinstance(c.get("figures"), dict))]
    missing += [f"conditions: entry {i} has no name or no figures" for i in bad]
    conds = [c for i, c in enumerate(conds) if i not in bad]
    names = [c.get("name") for c in conds]
    missing += [f"condition {n}: twice in the results file" for n in sorted({n for n in names if names.count(n) > 1})]
    if expected is None:
        try:
            expected = expected_conditions(results)
        except spec_mod.InputError as e:
            missing.append(f"conditions: {e}")
            expected = []
    missing += [f"condition {n}: not in the results file (the job runs it)" for n in expected if n not in names]
    mm2, area_bad = area_figure(area)
    for name, lim in {**spec, **checks}.items():
        if name == "area":
            vals = {c["name"]: mm2 for c in conds}
            if area_bad:
                missing.append(area_bad)
            r = spec_mod.evaluate_row(lim, vals)
        else:
            vals = {c["name"]: c.get("figures", {}).get(name) for c in conds}
            r = spec_mod.evaluate_row(lim, vals)
            missing += [f"{name}@{c}" for c in r["missing"]]
        rows.append(r)
    rows_mc = {**spec, **checks}
    mc = results.get("mc")
    not_run = mc_not_run or results.get("mc_not_run")
    worst_not_run = mc_worst_not_run or results.get("mc_worst_not_run") or \
        (POST_MC_WORST_NOT_RUN if results.get("mode") == POST_LAYOUT else None)
    mc_stats, mc_fail, mc_worst, mc_not_judged = {}, [], {}, {}
    if mc is None and not _stated(not_run):
        missing.append("Monte Carlo at tt: no block ('mc'), and no reason it was not run ('mc_not_run')")
    if mc is not None:
        v = spec_mod.mc_verdict(rows_mc, mc, "Monte Carlo at tt")
        missing += v["missing"]
        mc_stats, mc_fail, mc_not_judged = v["stats"], list(v["fail"]), v["not_judged"]
    # Monte Carlo at each row's worst condition: every sample inside every limit too
    blocks = results.get("mc_worst") or {}
    if mc is not None and not _stated(worst_not_run):
        worst = results.get("worst")
        if not isinstance(worst, dict) or not worst:
            missing.append("Monte Carlo at the worst conditions: the results file names no row's worst condition "
                           "('worst')")
            worst = {}
        for cn in dict.fromkeys(w for w in worst.values() if w != "tt"):
            if cn not in blocks:
                missing.append(f"Monte Carlo at {cn}: no block (worst for "
                               f"{', '.join(r for r, w in worst.items() if w == cn)})")
    for name, blk in blocks.items():
        what = f"Monte Carlo at {name}"
        v = spec_mod.mc_verdict(rows_mc, blk, what)
        missing += v["missing"]
        rows_there = blk.get("rows", []) if isinstance(blk, dict) else []
        if isinstance(results.get("worst"), dict):
            want = sorted(r for r, w in results["worst"].items() if w == name)
            if sorted(rows_there) != want:
                missing.append(f"{what}: the block is for rows {sorted(rows_there)}, the file's worst "
                               f"conditions say {want}")
        mc_worst[name] = {"n": blk.get("n") if isinstance(blk, dict) else None, "rows": rows_there,
                          "stats": v["stats"], "not_judged": v["not_judged"]}
        mc_fail += [f"{k}@{name}" for k in v["fail"]]
    return {"rows": rows, "missing": missing, "mc": mc_stats or None,
            "mc_n": mc.get("n", 0) if isinstance(mc, dict) else 0, "mc_not_judged": mc_not_judged,
            "mc_not_run": None if mc is not None else not_run,
            "mc_worst_not_run": worst_not_run if not blocks else None,
            "mc_worst": mc_worst, "mc_fail": mc_fail,
            "pass": not missing and all(r["pass"] for r in rows) and not mc_fail}


def others_worst(r: dict, others) -> float | None:
    """The value of an evaluated row (orla.spec.evaluate_row) with the least
    margin among the conditions `others` (the table's "other conditions
    (worst)" cell; ties: the first), None where the row has none there."""
    m = {c: r["margins"][c] for c in others if c in r["values"]}
    return r["values"][spec_mod.extreme(m, f"row '{r['row']}' other conditions", "least")[0]] if m else None


def table(ev: dict, area_note: str = "") -> str:
    rows = ev["rows"]
    conds = []
    for r in rows:
        for c in r["values"]:
            if c not in conds:
                conds.append(c)
    shown = [c for c in PRIMARY if c in conds]
    others = [c for c in conds if c not in PRIMARY]
    head = ["row", "unit", "requested", "pass rule"] + shown + (["other conditions (worst)"] if others else []) + \
           ["worst", "margin", "pass"]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    f = lambda v: "–" if v is None else f"{v:.3g}" if abs(v) < 0.1 else f"{v:.2f}"
    for r in rows:
        cells = [r["row"], r["unit"], "–" if r["requested"] is None else str(r["requested"]), r.get("rule", str(r["limit"]))]
        cells += [f(r["values"].get(c)) for c in shown]
        if others:
            cells.append(f(others_worst(r, others)))
        cells += [f(r["worst"]) + (f" ({r['worst_at']})" if r.get("worst_at") else ""), f(r["margin"]),
                  "PASS" if r["pass"] else "FAIL"]
        out.append("| " + " | ".join(cells) + " |")
    if ev["missing"]:
        out.append(f"\nMISSING (not produced by a bench, or not in the results file): {', '.join(ev['missing'])}")
    if ev.get("mc_not_run"):
        out.append(f"\nMonte Carlo not run: {ev['mc_not_run']}")
    elif ev.get("mc_worst_not_run"):
        out.append(f"\nMonte Carlo at the rows' worst conditions not run: {ev['mc_worst_not_run']}")
    if ev["mc"]:
        out.append(f"\nMonte Carlo (mismatch, tt, n = {ev['mc_n']}): yield and Cpk per row "
                   "(Cpk = distance from the mean to the limit / 3σ):\n")
        out.append("| row | pass rule | mean | σ | worst | yield | Cpk |\n|---|---|---|---|---|---|---|")
        for k, s in ev["mc"].items():
            cpk = "–" if s.get("cpk") is None else f"{s['cpk']:.2f}"
            out.append(f"| {k} | {s.get('rule', '')} | {s['mean']:.3f} | {s['sigma']:.3f} | {s['worst']:.3f} | "
                       f"{s['yield_pct']:.1f} % | {cpk} |")
        for k, why in (ev.get("mc_not_judged") or {}).items():
            out.append(f"| {k} | not judged by the Monte Carlo: {why} | – | – | – | – | – |")
    if ev.get("mc_worst"):
        out.append("\nMonte Carlo (mismatch) at each row's worst condition: yield and Cpk of the rows that "
                   "are worst there:\n")
        out.append("| condition | worst for | n | row | mean | σ | worst | yield | Cpk |\n|---|---|---|---|---|---|---|---|---|")
        for name, blk in ev["mc_worst"].items():
            for k in blk["rows"]:
                s = blk["stats"].get(k)
                if s:
                    cpk = "–" if s.get("cpk") is None else f"{s['cpk']:.2f}"
                    out.append(f"| {name} | {', '.join(blk['rows'])} | {blk['n']} | {k} | {s['mean']:.3f} | "
                               f"{s['sigma']:.3f} | {s['worst']:.3f} | {s['yield_pct']:.1f} % | {cpk} |")
                else:
                    why = (blk.get("not_judged") or {}).get(k, "MISSING (see above)")
                    out.append(f"| {name} | {', '.join(blk['rows'])} | {blk['n']} | {k} | not judged: {why} "
                               "| – | – | – | – |")
    if ev.get("mc_fail"):
        out.append(f"\nMonte Carlo samples outside a limit: {', '.join(ev['mc_fail'])}")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--results", default="build/lna/benches/results.json")
    ap.add_argument("--area", default="build/lna/area.json",
                    help="area figure (layout measurement, else the milestone-1 hand estimate)")
    ap.add_argument("--spec", default=None)
    ap.add_argument("--out", default=None, help="write the evaluation as JSON here")
    a = ap.parse_args(argv)
    try:
        spec = load_spec(a.spec) if a.spec else load_spec()
        checks = load_checks(a.spec) if a.spec else load_checks()
        results = json.loads(Path(a.results).read_text())
    except Exception as e:      # malformed spec or results: a clear error, exit 2
        print(f"error: {e}", file=sys.stderr)
        return 2
    try:
        area = json.loads(Path(a.area).read_text()) if Path(a.area).exists() else None
    except (OSError, ValueError) as e:
        print(f"error: area file {a.area}: {e}", file=sys.stderr)
        return 2
    ev = evaluate(results, spec, checks, area)
    print(table(ev))
    if a.out:
        Path(a.out).write_text(json.dumps(ev, indent=1))
    if ev["missing"]:
        print(f"\nRESULT: ERROR (missing: {', '.join(ev['missing'][:10])}{' ...' if len(ev['missing']) > 10 else ''})")
        return 2
    failed = [r["row"] for r in ev["rows"] if not r["pass"]] + [f"{k} (Monte Carlo)" for k in ev["mc_fail"]]
    note = f" (Monte Carlo not run: {ev['mc_not_run']})" if ev.get("mc_not_run") else ""
    print(f"\nRESULT: {'PASS' + note if not failed else 'FAIL: ' + ', '.join(failed)}")
    return 0 if not failed else 1


if __name__ == "__main__":
    sys.exit(main())
