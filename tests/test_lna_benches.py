"""Benches on the committed design (lna/sizes.json + lna/xschem/lna.sch):
all 45 corner conditions and Monte Carlo 50, the specification check, and
that the committed datasheet's figures are what this run measures."""
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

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
            "--mc", "50", "--out", str(wd / "b")], wd)
    print(p.stdout, p.stderr[-2000:])
    assert p.returncode == 0, p.stderr
    res = json.loads((wd / "b" / "results.json").read_text())
    for k, v in res["timing_s"].items():
        TIMES.append((f"benches: {k}", v))
    TIMES.append(("benches: total (incl. netlisting)", time.time() - t0))
    return {"wd": wd, "res": res}


@pytest.mark.covers(*[f"spec:lna:{r}:schematic" for r in ("s11", "gain", "nf", "s12", "iip3", "supply_current",
                                                          "rollett_k_min", "delta_max", "vds_margin")],
                    "mc:lna:schematic")
def test_spec_check_passes_every_condition(run):
    wd = run["wd"]
    # the area figure: the committed milestone-1 hand estimate until the layout measures it
    m1 = json.loads((ROOT / "lna/milestone1_results.json").read_text())
    (wd / "area.json").write_text(json.dumps({"mm2": m1["hand"]["area"]["estimate_mm2"]}))
    p = py(["lna.check", "--results", str(wd / "b/results.json"), "--area", str(wd / "area.json")], wd)
    print(p.stdout)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "RESULT: PASS" in p.stdout
    assert len(run["res"]["conditions"]) == 45


def test_iip3_slopes_and_p1db(run):
    for c in run["res"]["conditions"]:
        assert gate("im3_slope").passes(c["figures"]["im3_slope"]), c["name"]
    prim = {c["name"]: c["figures"] for c in run["res"]["conditions"] if c["name"] in ("tt", "ff", "ss")}
    for n, f in prim.items():
        assert -30 < f["p1db_in"] < f["iip3"], n


def test_touchstone_written(run):
    s2p = run["wd"] / "b" / "s2p" / "lna_tt.s2p"
    lines = [l for l in s2p.read_text().splitlines() if l and l[0] not in "!#"]
    assert len(lines) > 40 and len(lines[0].split()) == 9


def test_committed_datasheet_is_this_run(run):
    """Every corner figure of lna/datasheet.md, and the Monte Carlo samples CI
    repeats (the first 50 seeds of the main job's 500), match this run."""
    ds = json.loads((ROOT / "lna/datasheet_results.json").read_text())
    fresh = {c["name"]: c["figures"] for c in run["res"]["conditions"]}
    assert set(ds["conditions"]) == set(fresh)
    g = gate("mc_repro")
    for n, figs in ds["conditions"].items():
        for k, v in figs.items():
            if k in fresh[n]:
                assert g.passes(fresh[n][k], v), f"{k}@{n}: {fresh[n][k]} vs {v} ({g.text()})"
    assert mc_mismatches(run["res"]["mc"]["samples"], ds["mc"]["samples"]) == []


def mc_mismatches(samples, ref_samples, shift=0) -> list:
    """Figures of CI's Monte Carlo samples that differ from the main job's
    sample of the same seed (+ shift) beyond the mc_repro gate."""
    g = gate("mc_repro")
    return [f"{k}@seed{s['seed']}" for s in samples for k, v in s["figures"].items()
            if not g.passes(v, ref_samples[str(s["seed"] + shift)][k])]


def test_mc_reproduction_sees_a_shifted_seed(run):
    """The reproduction check is not blind: CI's samples compared with the
    main job's samples one seed further on differ (mismatch draws of other
    seeds), in most samples."""
    ds = json.loads((ROOT / "lna/datasheet_results.json").read_text())
    s = run["res"]["mc"]["samples"]
    bad = mc_mismatches(s[:-1], ds["mc"]["samples"], shift=1)
    assert len({b.split("@")[1] for b in bad}) >= 0.8 * (len(s) - 1), bad


def test_mc_is_reproducible_and_varies(run):
    s = run["res"]["mc"]["samples"]
    i = [x["figures"]["supply_current"] for x in s]
    assert len(set(round(v, 6) for v in i)) > 40          # samples differ
    st = run["res"]["mc"]["stats"]
    assert st["supply_current"]["sigma"] > 0.01 and st["supply_current"]["yield_pct"] == 100.0
