"""The attenuator's layout-resistance estimate, fitted to the whole block's
post-layout steps and checked against them.

Why: the attenuator's bridged-T sections are trimmed (atten/sizing.py) on
the schematic view.  Measured on the extracted block (rx/datasheet.md), the
layout takes 0.4 / 0.8 / 1.3 dB off the 6 / 12 / 18 dB steps at tt, and
almost all of it is resistance in series with the shunt legs: the shunt
switches' source straps, guard rings, VSS columns and the riser to the
LNA's VSS trunk (the 12 dB section's shunt leg is only R2 = 9.9 ohm +
R_on = 5.5 ohm, so 1 ohm there moves its step by ~0.5 dB).  A lumped
resistor per section between the shunt switch's source and VSS
(atten/bench.py with_estimate) carries that into the schematic view, so
the trim centres the *post-layout* steps, in the way lna/layout_parasitics.json
carries the LNA's wiring capacitance.

fit():   two resistances (vss_sh6, vss_sh12), least squares on the band-mean
         steps of settings 1, 2, 3 at tt (post-layout view vs schematic
         view + estimate), Gauss-Newton with finite differences.
check(): the schematic view with the committed estimate against the
         post-layout steps at every corner and setting (band mean), within
         the atten_estimate_* gates: 0.10 dB at tt, where it was fitted (three steps, two
         resistances: the fit itself leaves up to 0.08 dB), 0.25 dB at ff/ss
         (a fixed resistor does not follow the corners exactly: measured up
         to 0.19 dB); and the refit within REFIT_REL (or REFIT_ABS_OHM) of the
         committed values.  Otherwise the estimate is stale: the flow fails
         and says to copy the fitted one into atten/ and re-run the main job."""
from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from orla import conditions, env, twoport
from orla.spec import InputError, extreme, finite_items, gate
from orla.ngspice import SimulationError
from atten import bench as att_bench

def _tol_gate(corner: str):
    """Schematic + estimate vs post-layout band-mean step (orla/gates.yaml):
    atten_estimate_tt_db at tt, where it was fitted; atten_estimate_corner_db
    at every other corner."""
    return gate("atten_estimate_tt_db" if corner == "tt" else "atten_estimate_corner_db")


REFIT = gate("atten_estimate_refit")                 # committed vs refitted estimate
REFIT_REL, REFIT_ABS_OHM = REFIT.limit["rel"], REFIT.limit["abs"]
STEP_OHM = 0.2         # finite-difference step of the fit
START_OHM = 0.5


def _band_mean_steps(per_setting: dict, where: str = "") -> dict:
    """Band-mean step (dB below setting 0) per setting from sp results or
    from a results dict's band traces.  A setting missing (0 included), an
    empty trace, traces of unequal length or a mean that is not a finite
    number: an InputError naming where and the setting."""
    def s21(k):
        p = att_bench.setting_figures(per_setting, k, f"layout estimate{where}")
        v = np.asarray(p["s21_db"] if "s21_db" in p else twoport.db20(p["s"][:, 1, 0]), float)
        if v.size == 0:
            raise InputError(f"layout estimate{where}: setting {k} has no band point")
        return v
    g0 = s21(0)
    out = {}
    for k in att_bench.SETTINGS:
        if k:
            g = s21(k)
            if g.shape != g0.shape:
                raise InputError(f"layout estimate{where}: setting {k} has {g.size} band points, setting 0 {g0.size}")
            out[k] = float(np.mean(g0 - g))
    finite_items({f"setting {k}": v for k, v in out.items()}, f"layout estimate{where}, band-mean steps")
    return out


def post_steps(post_res: dict) -> dict:
    """{corner: {setting: band-mean step}} of the post-layout bench results
    (a condition without its band traces: an InputError naming it)."""
    out = {}
    for c in post_res.get("conditions") or []:
        if not isinstance(c.get("band"), dict):
            raise InputError(f"layout estimate: post-layout condition {c.get('name')!r} has no band traces")
        out[c["name"]] = _band_mean_steps(c["band"], f", post-layout {c['name']}")
    return out


def schematic_steps(att_sz: dict, est: dict, workdir, corners=("tt",)) -> dict:
    nl = att_bench.prepare(workdir, att_sz, estimate=est)
    with ThreadPoolExecutor(len(corners)) as ex:
        f = {c: ex.submit(att_bench.run_chain, nl, Path(workdir) / c, c, noise=False) for c in corners}
        return {c: _band_mean_steps(v.result(), f", schematic {c}") for c, v in f.items()}


def fit(att_sz: dict, post: dict, workdir, iters: int = 3) -> dict:
    """Gauss-Newton on (vss_sh6, vss_sh12) to the tt post-layout steps."""
    wd = Path(workdir)
    keys = list(att_bench.ESTIMATE_KEYS)
    target = np.array([v for _, v in finite_items({k: (post.get("tt") or {}).get(k) for k in (1, 2, 3)},
                                                  "layout estimate fit: post-layout steps at tt")])
    x = np.array([START_OHM, START_OHM])
    hist = []
    for it in range(iters):
        trials = [x] + [x + STEP_OHM * np.eye(2)[j] for j in range(2)]
        with ThreadPoolExecutor(3) as ex:
            fs = [ex.submit(schematic_steps, att_sz, dict(zip(keys, t.tolist())), wd / f"it{it}" / f"p{j}")
                  for j, t in enumerate(trials)]
            st = [np.array([f.result()["tt"][k] for k in (1, 2, 3)]) for f in fs]
        resid = st[0] - target
        hist.append({"iter": it, **dict(zip(keys, x.tolist())), "residual_db": resid.tolist()})
        if np.max(abs(resid)) < 0.005:
            break
        jac = np.stack([(st[j + 1] - st[0]) / STEP_OHM for j in range(2)], axis=1)
        dx, *_ = np.linalg.lstsq(jac, -resid, rcond=None)
        x = np.clip(x + dx, 0.0, 20.0)
    if not all(_tol_gate("tt").passes(r) for r in resid):
        raise SimulationError(f"layout estimate fit left {resid.round(3).tolist()} dB at tt: "
                              "two shunt-leg resistances do not describe this layout")
    return {"r_ohm": {k: round(hist[-1][k], 4) for k in keys},
            "fitted_to": {"view": "rx_in post-layout (extracted LNA + extracted rest), tt, band-mean steps",
                          "steps_db": {str(k): round(post["tt"][k], 4) for k in (1, 2, 3)}},
            "history": hist}


def corners_of(post: dict) -> list[str]:
    """The corners the estimate is checked at: the specification's (tt, where it is
    fitted, ff, ss), and any other the post-layout results hold."""
    spec = conditions.named_spec_corners()
    return spec + [c for c in post if c not in spec]


def judge(post: dict, sch: dict) -> dict:
    """The rows of the estimate check: per corner (corners_of()) and setting
    1..3 the schematic view + estimate's band-mean step minus the
    post-layout one, against its gate (_tol_gate); the worst |difference|
    and where.  A corner or a setting missing on either side, or a step
    that is not a finite number: an InputError naming the corner and
    setting."""
    rows = []
    for c in corners_of(post):
        for k in (k for k in att_bench.SETTINGS if k):
            step = {}
            for view, d in (("post-layout", post), ("schematic + estimate", sch)):
                v = d.get(c, {}).get(k) if isinstance(d.get(c), dict) else None
                step[view] = finite_items([v], f"layout estimate: {view} step at {c} setting {k}")[0][1]
            diff = step["schematic + estimate"] - step["post-layout"]
            rows.append({"corner": c, "setting": k, "post_db": step["post-layout"],
                         "schematic_est_db": step["schematic + estimate"], "diff_db": diff,
                         "tol_db": _tol_gate(c).limit, "pass": _tol_gate(c).passes(diff)})
    at, worst = extreme({f"{r['corner']} setting {r['setting']}": r["diff_db"] for r in rows},
                        "layout estimate", "farthest")
    return {"rows": rows, "worst_diff_db": abs(worst), "worst_at": at,
            "tol_db": {c: _tol_gate(c).limit for c in corners_of(post)}, "pass": all(r["pass"] for r in rows)}


def check(att_sz: dict, post: dict, workdir, est: dict | None = None) -> dict:
    """The schematic view + estimate against the post-layout steps at every
    corner of corners_of(post) (judge())."""
    est = est or att_bench.load_estimate()
    sch = schematic_steps(att_sz, est, workdir, tuple(corners_of(post)))
    return {"estimate": est, **judge(post, sch)}


def _ohm(x) -> str:
    return f"{x:.3f}" if isinstance(x, (int, float)) else repr(x)


def stale(committed: dict, fitted: dict) -> list[str]:
    """Estimate entries whose refit moved beyond REFIT_REL / REFIT_ABS_OHM,
    or that one side lacks (named); no entry on either side: an InputError."""
    keys = list(dict.fromkeys(list(committed or {}) + list(fitted or {})))
    if not keys:
        raise InputError("layout estimate refit: no element on either side")
    out = []
    for k in keys:
        c, f = (committed or {}).get(k), (fitted or {}).get(k)
        if c is None or f is None:
            out.append(f"{k}: committed {c!r}, refit {f!r} ohm (one side lacks it)")
        elif not REFIT.passes(f, c):
            out.append(f"{k}: committed {_ohm(c)}, refit {_ohm(f)} ohm ({REFIT.text()})")
    return out


def verdict(es: dict) -> str:
    """run()'s result in a word: PASS; STALE (the refit moved past
    atten_estimate_refit: copy it and re-run the main job); FAIL (the refit
    lands on the committed estimate, and rows miss their gate all the same)."""
    return "PASS" if es["pass"] else "STALE" if es["stale"] else "FAIL"


def failing_rows(es: dict) -> str:
    """The rows past their gate, as "<corner> setting <k> (<diff> dB)"."""
    return ", ".join(f"{r['corner']} setting {r['setting']} ({r['diff_db']:+.3f} dB)" for r in es["rows"] if not r["pass"])


def run(att_sz: dict, post_res: dict, workdir) -> dict:
    """check() with the committed estimate; fit() a new one (written to
    workdir/layout_parasitics.json) whatever the outcome, for the designer."""
    wd = Path(workdir)
    post = post_steps(post_res)
    chk = check(att_sz, post, wd / "check")
    new = fit(att_sz, post, wd / "fit")
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "layout_parasitics.json").write_text(json.dumps(new, indent=1) + "\n")
    chk["fitted"] = new
    chk["fitted_file"] = str(wd / "layout_parasitics.json")
    chk["stale"] = stale(chk["estimate"], new["r_ohm"])
    chk["pass"] = chk["pass"] and not chk["stale"]
    return chk
