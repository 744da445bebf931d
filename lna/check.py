"""Specification check: reads lna/spec.yaml and a bench results file, prints
per row the brief's figure, the limit, every condition, the worst case, the
margin and pass/fail; exits 1 on any failure and 2 on any figure a bench did
not produce (a missing or non-numeric figure is never a pass)."""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from lna.spec import load_checks, load_spec
from orla import conditions
from orla import spec as spec_mod

PRIMARY = tuple(conditions.named_brief())      # the brief's corners, shown one column each


def evaluate(results: dict, spec: dict, checks: dict, area: dict | None = None) -> dict:
    """Every row of the spec and its checks over every condition of a
    results file (orla.spec: the one checker; a missing or non-finite figure
    is never a pass), and the Monte Carlo samples' yield and Cpk per row: a
    sample outside a limit fails the evaluation too."""
    conds = results["conditions"]
    rows, missing = [], []
    mc = results.get("mc")
    for name, lim in {**spec, **checks}.items():
        if name == "area":
            vals = {c["name"]: (area or {}).get("mm2") for c in conds}
        else:
            vals = {c["name"]: c.get("figures", {}).get(name) for c in conds}
        r = spec_mod.evaluate_row(lim, vals)
        missing += [f"{name}@{c}" for c in r["missing"]]
        rows.append(r)
    rows_mc = {k: v for k, v in {**spec, **checks}.items() if k != "area"}
    mc_stats = spec_mod.mc_table(rows_mc, mc["samples"]) if mc else {}
    mc_fail = [k for k, st in mc_stats.items() if st["n_fail"]]
    # Monte Carlo at each row's worst condition: every sample inside every limit too
    mc_worst = {}
    for name, blk in (results.get("mc_worst") or {}).items():
        st = spec_mod.mc_table(rows_mc, blk["samples"]) if blk.get("samples") else {}
        mc_worst[name] = {"n": blk["n"], "rows": blk.get("rows", []), "stats": st}
        mc_fail += [f"{k}@{name}" for k, v in st.items() if v["n_fail"]]
    return {"rows": rows, "missing": missing, "mc": mc_stats or None, "mc_n": mc["n"] if mc else 0,
            "mc_worst": mc_worst, "mc_fail": mc_fail,
            "pass": not missing and all(r["pass"] for r in rows) and not mc_fail}


def table(ev: dict, area_note: str = "") -> str:
    rows = ev["rows"]
    conds = []
    for r in rows:
        for c in r["values"]:
            if c not in conds:
                conds.append(c)
    shown = [c for c in PRIMARY if c in conds]
    others = [c for c in conds if c not in PRIMARY]
    head = ["row", "unit", "brief", "pass rule"] + shown + (["other conditions (worst)"] if others else []) + \
           ["worst", "margin", "pass"]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    f = lambda v: "–" if v is None else f"{v:.3g}" if abs(v) < 0.1 else f"{v:.2f}"
    for r in rows:
        cells = [r["row"], r["unit"], "–" if r["brief"] is None else str(r["brief"]), r.get("rule", str(r["limit"]))]
        cells += [f(r["values"].get(c)) for c in shown]
        if others:
            ov = [c for c in others if c in r["values"]]
            if ov:
                cells.append(f(r["values"][min(ov, key=r["margins"].get)]))
            else:
                cells.append("–")
        cells += [f(r["worst"]) + (f" ({r['worst_at']})" if r.get("worst_at") else ""), f(r["margin"]),
                  "PASS" if r["pass"] else "FAIL"]
        out.append("| " + " | ".join(cells) + " |")
    if ev["missing"]:
        out.append(f"\nMISSING figures (not produced by a bench): {', '.join(ev['missing'])}")
    if ev["mc"]:
        out.append(f"\nMonte Carlo (mismatch, tt, n = {ev['mc_n']}): yield and Cpk per row "
                   "(Cpk = distance from the mean to the limit / 3σ):\n")
        out.append("| row | pass rule | mean | σ | worst | yield | Cpk |\n|---|---|---|---|---|---|---|")
        for k, s in ev["mc"].items():
            cpk = "–" if s.get("cpk") is None else f"{s['cpk']:.2f}"
            out.append(f"| {k} | {s.get('rule', '')} | {s['mean']:.3f} | {s['sigma']:.3f} | {s['worst']:.3f} | "
                       f"{s['yield_pct']:.1f} % | {cpk} |")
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
    area = json.loads(Path(a.area).read_text()) if Path(a.area).exists() else None
    ev = evaluate(results, spec, checks, area)
    print(table(ev))
    if a.out:
        Path(a.out).write_text(json.dumps(ev, indent=1))
    if ev["missing"]:
        print("\nRESULT: ERROR (missing figures)")
        return 2
    failed = [r["row"] for r in ev["rows"] if not r["pass"]] + [f"{k} (Monte Carlo)" for k in ev["mc_fail"]]
    print(f"\nRESULT: {'PASS' if not failed else 'FAIL: ' + ', '.join(failed)}")
    return 0 if not failed else 1


if __name__ == "__main__":
    sys.exit(main())
