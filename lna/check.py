"""Specification check: reads lna/spec.yaml and a bench results file, prints
per row the brief's figure, the limit, every condition, the worst case, the
margin and pass/fail; exits 1 on any failure and 2 on any figure a bench did
not produce (a missing or non-numeric figure is never a pass)."""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

from lna.spec import load_checks, load_spec

PRIMARY = ("tt", "ff", "ss")


def evaluate(results: dict, spec: dict, checks: dict, area: dict | None = None) -> dict:
    conds = results["conditions"]
    rows, missing = [], []
    for name, row in {**spec, **checks}.items():
        vals = {}
        for c in conds:
            if name == "area":
                v = (area or {}).get("mm2")
            else:
                v = c.get("figures", {}).get(name)
            if v is None or not isinstance(v, (int, float)) or not math.isfinite(v):
                missing.append(f"{name}@{c['name']}")
                continue
            vals[c["name"]] = float(v)
        if not vals:
            rows.append({"row": name, "unit": row.get("unit", ""), "brief": row.get("brief"),
                         "limit": row["limit"], "values": {}, "worst": None, "margin": None, "pass": False})
            continue
        worst = max(vals.values()) if row["kind"] == "max" else min(vals.values())
        margin = (row["limit"] - worst) if row["kind"] == "max" else (worst - row["limit"])
        rows.append({"row": name, "unit": row.get("unit", ""), "brief": row.get("brief"), "limit": row["limit"],
                     "kind": row["kind"], "values": vals, "worst": worst, "margin": margin,
                     "pass": margin >= 0, "worst_at": min(vals, key=lambda k: (row["limit"] - vals[k])
                                                         if row["kind"] == "max" else (vals[k] - row["limit"]))})
    mc = results.get("mc")
    return {"rows": rows, "missing": missing, "mc": mc["stats"] if mc else None,
            "mc_n": mc["n"] if mc else 0, "pass": not missing and all(r["pass"] for r in rows)}


def table(ev: dict, area_note: str = "") -> str:
    rows = ev["rows"]
    conds = []
    for r in rows:
        for c in r["values"]:
            if c not in conds:
                conds.append(c)
    shown = [c for c in PRIMARY if c in conds]
    others = [c for c in conds if c not in PRIMARY]
    head = ["row", "unit", "brief", "limit"] + shown + (["other corners (worst)"] if others else []) + \
           ["worst", "margin", "pass"]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    f = lambda v: "–" if v is None else f"{v:.3g}" if abs(v) < 0.1 else f"{v:.2f}"
    for r in rows:
        cells = [r["row"], r["unit"], "–" if r["brief"] is None else str(r["brief"]), str(r["limit"])]
        cells += [f(r["values"].get(c)) for c in shown]
        if others:
            ov = [r["values"][c] for c in others if c in r["values"]]
            if ov:
                w = max(ov) if r.get("kind") == "max" else min(ov)
                cells.append(f(w))
            else:
                cells.append("–")
        cells += [f(r["worst"]) + (f" ({r['worst_at']})" if r.get("worst_at") else ""), f(r["margin"]),
                  "PASS" if r["pass"] else "FAIL"]
        out.append("| " + " | ".join(cells) + " |")
    if ev["missing"]:
        out.append(f"\nMISSING figures (not produced by a bench): {', '.join(ev['missing'])}")
    if ev["mc"]:
        out.append(f"\nMonte Carlo (mismatch, tt, n = {ev['mc_n']}):\n")
        out.append("| row | mean | σ | worst | yield |\n|---|---|---|---|---|")
        for k, s in ev["mc"].items():
            out.append(f"| {k} | {s['mean']:.3f} | {s['sigma']:.3f} | {s['worst']:.3f} | {s['yield_pct']:.1f} % |")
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
    failed = [r["row"] for r in ev["rows"] if not r["pass"]]
    print(f"\nRESULT: {'PASS' if not failed else 'FAIL: ' + ', '.join(failed)}")
    return 0 if not failed else 1


if __name__ == "__main__":
    sys.exit(main())
