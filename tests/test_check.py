"""The specification checker fails when it should: a synthetic results file
with one row out of limit, a missing figure, a NaN."""
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from lna import check
from lna.spec import load_checks, load_spec

ROOT = Path(__file__).resolve().parents[1]
GOOD = {"s11": -20.0, "gain": 14.0, "nf": 1.8, "s12": -35.0, "iip3": 0.0, "supply_current": 4.2,
        "rollett_k_min": 3.0, "delta_max": 0.9, "vds_margin": 0.3}


def results(**over):
    """A results file of the job "primary" (the specification's corners), without
    Monte Carlo (stated: mc_not_run)."""
    conds = []
    for n in ("tt", "ff", "ss"):
        f = dict(GOOD)
        f.update(over.get(n, {}))
        f = {k: v for k, v in f.items() if v is not None}
        conds.append({"name": n, "figures": f})
    return {"mode": "primary", "conditions": conds, "mc": None, "mc_not_run": "synthetic: the conditions alone"}


def ev(res):
    return check.evaluate(res, load_spec(), load_checks(), {"mm2": 0.02})


def test_all_good_passes():
    e = ev(results())
    assert e["pass"] and not e["missing"]


@pytest.mark.parametrize("row,bad", [("s11", -9.0), ("gain", 11.9), ("nf", 2.6), ("s12", -29.0),
                                     ("iip3", -10.5), ("supply_current", 5.1), ("vds_margin", 0.01)])
def test_each_row_can_fail(row, bad):
    e = ev(results(ss={row: bad}))
    failed = [r["row"] for r in e["rows"] if not r["pass"]]
    assert failed == [row]
    r = next(r for r in e["rows"] if r["row"] == row)
    assert r["worst_at"] == "ss" and r["margin"] < 0


def test_area_over_limit_fails():
    e = check.evaluate(results(), load_spec(), load_checks(), {"mm2": 0.2})
    assert [r["row"] for r in e["rows"] if not r["pass"]] == ["area"]


@pytest.mark.parametrize("area", [{"mm2": 0.0}, {"mm2": -1.0}, {}, None, {"mm2": math.nan}, {"mm2": "0.02"}])
def test_area_not_a_positive_number_is_missing(area):
    """An empty layout (0 mm2), a negative area, no figure at all: never a
    pass, listed by name."""
    e = check.evaluate(results(), load_spec(), load_checks(), area)
    assert not e["pass"] and any(m.startswith("area:") for m in e["missing"]), e["missing"]
    assert not next(r for r in e["rows"] if r["row"] == "area")["pass"]


def test_missing_and_nan_are_errors(tmp_path):
    res = results(ff={"nf": None}, tt={"gain": math.nan})
    e = ev(res)
    assert "nf@ff" in e["missing"] and "gain@tt" in e["missing"] and not e["pass"]
    f = tmp_path / "r.json"
    f.write_text(json.dumps(res).replace("NaN", "NaN"))
    a = tmp_path / "a.json"
    a.write_text(json.dumps({"mm2": 0.02}))
    p = subprocess.run([sys.executable, "-m", "lna.check", "--results", str(f), "--area", str(a)],
                       env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    assert p.returncode == 2 and "MISSING" in p.stdout


def test_cli_exit_codes(tmp_path):
    a = tmp_path / "a.json"
    a.write_text(json.dumps({"mm2": 0.02}))
    for res, code in ((results(), 0), (results(tt={"s11": -5.0}), 1)):
        f = tmp_path / "r.json"
        f.write_text(json.dumps(res))
        p = subprocess.run([sys.executable, "-m", "lna.check", "--results", str(f), "--area", str(a)],
                           env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
        assert p.returncode == code, p.stdout
