"""Benches on the committed design (lna/sizes.json + lna/xschem/lna.sch):
CI's conditions (orla/conditions.yaml: the specification's corners and each row's
worst condition of the main job's whole space), Monte Carlo at tt and at
each row's worst condition, the specification check, and that the committed
datasheet's figures are what this run measures."""
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from orla import conditions
from orla.spec import gate
from timing import TIMES

ROOT = Path(__file__).resolve().parents[1]
ENV = dict(os.environ, PYTHONPATH=str(ROOT))


def py(args, cwd):
    return subprocess.run([sys.executable, "-m", *args], cwd=cwd, env=ENV, capture_output=True, text=True)


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    wd = tmp_path_factory.mktemp("benches")
    t0 = time.time()
    p = py(["lna.benches", "--sizes", str(ROOT / "lna/sizes.json"), "--sch", str(ROOT / "lna/xschem/lna.sch"),
            "--job", "ci", "--out", str(wd / "b")], wd)
    print(p.stdout, p.stderr[-2000:])
    assert p.returncode == 0, p.stderr
    res = json.loads((wd / "b" / "results.json").read_text())
    for k, v in res["timing_s"].items():
        TIMES.append((f"benches: {k}", v))
    TIMES.append(("benches: total (incl. netlisting)", time.time() - t0))
    return {"wd": wd, "res": res}


@pytest.mark.covers(*[f"spec:lna:{r}:schematic" for r in ("s11", "gain", "nf", "s12", "iip3", "supply_current",
                                                          "rollett_k_min", "delta_max", "vds_margin")])
def test_spec_check_passes_every_condition(run):
    """Every row at each of CI's conditions (which hold each row's worst
    condition of the whole space), and CI's Monte Carlo samples."""
    wd = run["wd"]
    # the area figure: the committed milestone-1 hand estimate until the layout measures it
    m1 = json.loads((ROOT / "lna/milestone1_results.json").read_text())
    (wd / "area.json").write_text(json.dumps({"mm2": m1["hand"]["area"]["estimate_mm2"]}))
    p = py(["lna.check", "--results", str(wd / "b/results.json"), "--area", str(wd / "area.json")], wd)
    print(p.stdout)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "RESULT: PASS" in p.stdout
    assert [c["name"] for c in run["res"]["conditions"]] == [c["name"] for c in conditions.ci_subset("lna")]
    assert run["res"]["mc"]["n"] == conditions.mc("lna", "ci")[1]
    assert set(run["res"]["mc_worst"]) == set(run["res"]["worst"].values()) - {"tt"}


def test_iip3_slopes_and_p1db(run):
    for c in run["res"]["conditions"]:
        assert gate("im3_slope").passes(c["figures"]["im3_slope"]), c["name"]
    at = run["res"]["p1db_at"]
    assert at[:3] == conditions.named_spec_corners() and len(at) >= 3
    p1 = {c["name"]: c["figures"] for c in run["res"]["conditions"] if c["name"] in at}
    assert set(p1) == set(at)
    for n, f in p1.items():
        assert -30 < f["p1db_in"] < f["iip3"], n


def test_touchstone_written(run):
    s2p = run["wd"] / "b" / "s2p" / "lna_tt.s2p"
    lines = [l for l in s2p.read_text().splitlines() if l and l[0] not in "!#"]
    assert len(lines) > 40 and len(lines[0].split()) == 9


def test_committed_datasheet_is_this_run(run):
    """The committed datasheet ran the whole space (main job); each of CI's
    conditions, which hold every row's worst condition of it, reproduces its
    figures, and the Monte Carlo samples CI repeats (the first seeds of the
    main job's, at tt and at each worst condition) match this run."""
    ds = json.loads((ROOT / "lna/datasheet_results.json").read_text())
    fresh = {c["name"]: c["figures"] for c in run["res"]["conditions"]}
    assert ds["mode"] == "main" and set(ds["conditions"]) == {c["name"] for c in conditions.space()}
    assert set(ds["worst"].values()) <= set(fresh) and ds["worst"] == run["res"]["worst"]
    assert ds["p1db_at"] == run["res"]["p1db_at"]
    g = gate("mc_repro")
    for n, figs in fresh.items():
        for k, v in ds["conditions"][n].items():
            if k in figs:
                assert g.passes(figs[k], v), f"{k}@{n}: {figs[k]} vs {v} ({g.text()})"
    assert mc_mismatches(run["res"]["mc"]["samples"], ds["mc"]["samples"]) == []
    assert set(run["res"]["mc_worst"]) == set(ds["mc_worst"])
    for n, blk in run["res"]["mc_worst"].items():
        assert mc_mismatches(blk["samples"], ds["mc_worst"][n]["samples"]) == [], n


def mc_mismatches(samples, ref_samples, shift=0) -> list:
    """Figures of CI's Monte Carlo samples that differ from the main job's
    sample of the same seed (+ shift) beyond the mc_repro gate; a seed or a
    figure one run has and the other lacks is a mismatch too (named)."""
    g = gate("mc_repro")
    out = []
    for s in samples:
        ref = ref_samples.get(str(s["seed"] + shift))
        if ref is None:
            out.append(f"seed{s['seed'] + shift}: not in the committed run")
            continue
        out += [f"{k}@seed{s['seed']}: not in the committed run" for k in s["figures"] if k not in ref]
        out += [f"{k}@seed{s['seed']}: not in this run" for k in ref if k not in s["figures"]]
        out += [f"{k}@seed{s['seed']}" for k, v in s["figures"].items() if k in ref and not g.passes(v, ref[k])]
    return out


def test_mc_reproduction_sees_a_shifted_seed(run):
    """The reproduction check is not blind: CI's samples compared with the
    main job's samples one seed further on differ (mismatch draws of other
    seeds), in most samples."""
    ds = json.loads((ROOT / "lna/datasheet_results.json").read_text())
    s = run["res"]["mc"]["samples"]
    bad = [b for b in mc_mismatches(s[:-1], ds["mc"]["samples"], shift=1) if ": not in" not in b]
    assert len({b.split("@")[1] for b in bad}) >= 0.8 * (len(s) - 1), bad


def test_mc_is_reproducible_and_varies(run):
    s = run["res"]["mc"]["samples"]
    i = [x["figures"]["supply_current"] for x in s]
    assert len(set(round(v, 6) for v in i)) > 40          # samples differ
    st = run["res"]["mc"]["stats"]
    assert st["supply_current"]["sigma"] > 0.01 and st["supply_current"]["yield_pct"] == 100.0


def test_the_decks_run_what_the_conditions_file_says(run):
    """Every deck CI's benches wrote (conditions, P1dB, two-tone, Monte Carlo)
    sets the model sections, temperature, supply, band and seed of its
    condition (orla/conformance.py), and the spec check ran with the spec
    file's limits."""
    from orla import conformance
    from lna.spec import load_checks, load_spec
    r = conformance.check_tree(run["wd"] / "b")
    n_mc = run["res"]["mc"]["n"] + sum(b["n"] for b in run["res"]["mc_worst"].values())
    assert r["errors"] == [] and r["kinds"]["unnamed"] == 0
    assert r["kinds"]["monte_carlo"] == 3 * n_mc                 # op/sp + two two-tone levels per sample
    assert r["kinds"]["condition"] >= 3 * len(run["res"]["conditions"])
    m1 = json.loads((ROOT / "lna/milestone1_results.json").read_text())
    (run["wd"] / "area_c.json").write_text(json.dumps({"mm2": m1["hand"]["area"]["estimate_mm2"]}))
    py(["lna.check", "--results", str(run["wd"] / "b/results.json"), "--area", str(run["wd"] / "area_c.json"),
        "--out", str(run["wd"] / "check.json")], run["wd"])
    ev = json.loads((run["wd"] / "check.json").read_text())
    assert conformance.check_limits(ev["rows"], {**load_spec(), **load_checks()}) == []


# Monte Carlo samples of the main job outside a limit, as UNMET (mc:lna:schematic) records them
MC_MISSES = {("ff_typ_bcs_+85C_1.26V", "supply_current"): 1, ("ss_bcs_wcs_-40C_1.14V", "s12"): 1,
             ("ss_bcs_wcs_-40C_1.26V", "s12"): 1, ("ss_typ_wcs_-40C_1.14V", "s12"): 1}


def test_monte_carlo_misses_only_where_unmet_says(run):
    """The main job's Monte Carlo (the committed results: 500 at tt, 50 at
    each row's worst condition) misses the supply-current limit in one
    sample at the hot fast corner and S12's in one sample at each cold slow
    condition, and nowhere else; UNMET holds the item with its worst
    figures.  CI's samples (the first of the same seeds) lie
    inside every limit.  When a re-bias meets it, this fails and the UNMET
    entry must go."""
    from orla import spec as spec_mod, unmet
    from lna.spec import load_checks, load_spec
    lim = {k: v for k, v in {**load_spec(), **load_checks()}.items() if k != "area"}
    ds = json.loads((ROOT / "lna/datasheet_results.json").read_text())
    misses, worst = {}, None
    for name, blk in [("tt", ds["mc"])] + list(ds["mc_worst"].items()):
        for s in blk["samples"].values():
            for k, v in s.items():
                if k in lim and not lim[k].passes(v):
                    misses[(name, k)] = misses.get((name, k), 0) + 1
                    worst = v if k == "supply_current" and (worst is None or v > worst) else worst
    assert misses == MC_MISSES
    entry = {e["id"]: e for e in unmet.load()}["mc:lna:schematic"]
    assert f"worst {worst:.2f} mA" in entry["why"]
    for (cond, row), n in MC_MISSES.items():
        if row == "s12":
            v = max(s[row] for s in ds["mc_worst"][cond]["samples"].values())
            assert f"{v:.2f} dB" in entry["why"], (cond, v)
    for blk in [run["res"]["mc"]] + list(run["res"]["mc_worst"].values()):
        assert all(spec_mod.mc_table(lim, blk["samples"])[k]["n_fail"] == 0 for k in lim if k in blk["samples"][0]["figures"])

