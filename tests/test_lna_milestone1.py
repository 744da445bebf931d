"""The milestone-1 flow from nothing: sweep, Pucel fit, sizing, first cut.
Runs the real flow in a scratch folder and checks its figures, and that the
committed report (lna/milestone1_results.json) is what this run gives."""
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from lna.spec import load_spec
from timing import TIMES

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def flow(tmp_path_factory):
    wd = tmp_path_factory.mktemp("m1")
    t0 = time.time()
    p = subprocess.run([sys.executable, "-m", "lna.flow", "--no-publish", "--until", "schematic"], cwd=wd,
                       env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    print(p.stdout[-1500:], p.stderr[-1500:])
    assert p.returncode == 0, p.stderr
    b = wd / "build" / "lna"
    TIMES.append(("milestone-1 flow: sweep, fit, size, first cut, schematic", time.time() - t0))
    return {"b": b, "seconds": time.time() - t0,
            "fit": json.loads((b / "char" / "fit.json").read_text()),
            "sizes": json.loads((b / "sizes.json").read_text()),
            "res": json.loads((b / "first_cut.json").read_text())}


def test_fit_quality(flow):
    f = flow["fit"]
    assert f["fit"]["K_g"] > 0 and f["fit"]["r2"] > 0.99
    assert f["max_abs_err_pct"] < 10 and f["rms_err_pct"] < 5      # held-out widths
    assert f["rsum_cold_vs_geom_pct"] < 5                          # R_g+R_s cross-check
    assert (flow["b"] / "char" / "pucel_fit.png").stat().st_size > 10_000


def test_m1_sized_for_50_ohm(flow):
    m1 = flow["sizes"]["m1"]
    assert m1["ropt_eq1_ohm"] == pytest.approx(50, abs=2.5)
    assert m1["w_um"] == pytest.approx(m1["ng"] * m1["wf_um"])
    assert flow["sizes"]["i_total_ma"] <= load_spec()["supply_current"]["limit"]


def test_input_resonates_and_ls_rule(flow):
    s = flow["sizes"]
    assert abs(s["trimmed_zin_ohm"][1]) < 1.0
    assert s["ls_hand_nh"] == pytest.approx(50 / (2 * 3.141592653589793 * s["ft_eff_ghz"] * 1e9) * 1e9, rel=1e-6)


def test_input_resistance_window_is_a_listed_miss(flow):
    """The trimmed input resistance at tt was held to 40-65 ohm at milestone
    1; with the spirals' capacitance modelled it lies below (UNMET
    figure:lna:input_resistance, which quotes it).  The day it is inside
    again this fails, and the entry goes."""
    import yaml
    re_zin = flow["sizes"]["trimmed_zin_ohm"][0]
    assert not 40 < re_zin < 65
    entry = {e["id"]: e for e in yaml.safe_load((ROOT / "UNMET").read_text())["unmet"]}["figure:lna:input_resistance"]
    assert f"{re_zin:.1f} ohm" in entry["why"]


def test_first_cut_meets_spec_at_tt_ff_ss(flow):
    spec = load_spec()
    res = flow["res"]["corners"]
    assert set(res) == {"tt", "ff", "ss"}
    for c, v in res.items():
        for row in ("s11", "gain", "nf", "s12", "iip3", "supply_current"):
            assert spec[row].passes(v[row]), f"{row} at {c}: {v[row]}"
        assert 2.5 <= v["im3_slope"] <= 3.5
    assert spec["area"].passes(flow["res"]["hand"]["area"]["estimate_mm2"])


def test_q_sweep_is_monotonic(flow):
    q = flow["res"]["q_sweep"]
    assert [x["q"] for x in q] == [8, 10, 15]
    assert q[0]["nf"] > q[1]["nf"] > q[2]["nf"]
    assert q[0]["gain"] < q[1]["gain"] < q[2]["gain"]


def test_committed_report_is_this_run(flow):
    """Every figure in lna/milestone1_report.md comes from this flow."""
    committed = json.loads((ROOT / "lna" / "milestone1_results.json").read_text())
    fresh = flow["res"]
    for c in ("tt", "ff", "ss"):
        for k, v in committed["corners"][c].items():
            assert fresh["corners"][c][k] == pytest.approx(v, rel=0.01, abs=0.05), f"{k}@{c}"
    assert fresh["fit"]["K_g"] == pytest.approx(committed["fit"]["K_g"], rel=1e-3)
    for k in ("lg", "ls", "ld"):
        assert fresh["spirals"][k]["l_nh"] == pytest.approx(committed["spirals"][k]["l_nh"], rel=1e-3)


def test_committed_sizes_and_schematic_are_this_run(flow):
    """lna/sizes.json and lna/xschem/lna.sch (the design CI simulates) are what
    the sizing code gives: compare every number with a small tolerance."""
    import re
    committed = json.loads((ROOT / "lna" / "sizes.json").read_text())
    for k in ("ibias_ua", "id1_ma"):
        assert flow["sizes"][k] == pytest.approx(committed[k], rel=1e-3)
    num = re.compile(r"-?\d+\.?\d*(?:e[-+]?\d+)?")
    fresh = (flow["b"] / "xschem" / "lna.sch").read_text().splitlines()
    comm = (ROOT / "lna" / "xschem" / "lna.sch").read_text().splitlines()
    assert len(fresh) == len(comm)
    for a, b in zip(fresh, comm):
        assert num.sub("#", a) == num.sub("#", b)
        for x, y in zip(num.findall(a), num.findall(b)):
            assert float(x) == pytest.approx(float(y), rel=2e-3, abs=1e-9), (a, b)
