"""Sign-off of the committed LNA design: full-deck DRC, LVS, guard ring,
area, RC extraction and the spec check on the extracted view (the planted
layout faults are in tests/test_planted_layout.py)."""
import json
from pathlib import Path

import pytest

from lna import signoff_flow as sf
from lna.spec import load_spec
from orla.spec import gate

ROOT = Path(__file__).resolve().parents[1]
SZ = json.loads((ROOT / "lna/sizes.json").read_text())


@pytest.fixture(scope="module")
def signoff(lna_signoff):
    return lna_signoff


@pytest.mark.covers("signoff:lna:drc")
def test_drc_full_deck_clean(signoff):
    d = signoff["r"]["drc"]
    assert d["main"] == {} and d["slit"] == {}, d
    assert d["errors_total"] == 0


@pytest.mark.covers("signoff:lna:lvs")
def test_lvs_matches(signoff):
    """The top cell's LVS and the block's placed by position in its port order."""
    from lna import schematic
    lv = signoff["r"]["lvs"]
    assert lv["match"] and lv["top_match"] and lv["instance"]["match"], lv["details"][:20]
    assert lv["instance"]["ports"] == [p for _, p in schematic.PINS_ORDER] and lv["instance"]["top"] == "lna_inst"
    assert not sf.verdict(dict(signoff["r"], lvs=dict(lv, match=False)))


def test_guard_ring_and_area(signoff):
    assert signoff["r"]["guard_ring"]["pass"] and signoff["r"]["guard_ring"]["net"] == "VSS"
    assert load_spec()["area"].passes(signoff["r"]["area"]["mm2"])


def test_transistors_as_sized(signoff):
    """Every transistor at its sized ng, W and L in the layout as stored and
    in the LVS netlist (lna/layout_checks devices, netlist_devices: the
    kit's LVS compares W and L only); a failing device check fails the
    verdict.  Its cases: tests/test_layout_stored.py."""
    d = signoff["r"]["devices"]
    assert d["pass"] and d["layout"]["pass"] and d["netlist"]["pass"], d["reason"]
    assert [(x["name"], x["measured"]["ng"]) for x in d["layout"]["devices"]] == \
        [(k.upper(), SZ[k]["ng"]) for k in ("m1", "m2", "m3")]
    assert d["layout"]["unexpected"] == [] and d["netlist"]["unexpected"] == []
    assert "devices: pass is False" in sf.failures(dict(signoff["r"], devices=dict(d, **{"pass": False})))


POST_ROWS = ("s11", "gain", "nf", "s12", "iip3", "supply_current", "area", "rollett_k_min", "delta_max", "vds_margin")


def assert_post_layout_meets_spec(post: dict, area: dict) -> dict:
    """The gate: every row of lna/spec.yaml and its checks at tt/ff/ss on the
    extracted view, and every Monte Carlo sample CI runs inside every limit."""
    ev = sf.post_gate(post, area)
    assert not ev["missing"], ev["missing"]
    assert {r["row"] for r in ev["rows"]} == set(POST_ROWS)
    assert {c for r in ev["rows"] for c in r["values"]} == {"tt", "ff", "ss"}
    failed = {r["row"]: (r["worst"], r["worst_at"], r["rule"]) for r in ev["rows"] if not r["pass"]}
    assert not failed, f"post-layout rows missing their limits: {failed}"
    assert post["mc"]["n"] == len(post["mc"]["samples"]) >= 8
    assert not ev["mc_fail"], f"Monte Carlo samples outside a limit: {ev['mc_fail']}"
    assert ev["pass"]
    return ev


def _post(signoff):
    return json.loads((signoff["dir"] / "post_results.json").read_text())


@pytest.mark.covers(*[f"spec:lna:{r}:post_layout" for r in POST_ROWS], "signoff:lna:post_layout")
def test_post_layout_meets_the_spec(signoff):
    """Post-layout is a gate: the extracted LNA meets every row at every
    condition and in every Monte Carlo sample, and the sign-off flow's own
    verdict (and exit code) agrees."""
    ev = assert_post_layout_meets_spec(_post(signoff), signoff["r"]["area"])
    assert signoff["r"]["post_check"]["pass"] == ev["pass"]
    assert signoff["r"]["pex"]["n_r"] > 100 and signoff["r"]["pex"]["n_c"] > 100   # parasitics are there
    assert signoff["r"]["mim_check"]["pass"], signoff["r"]["mim_check"]           # MIM plate extracted once
    # the verdict fails on nothing but the reduced view's listed misses
    miss = assert_reduction_agrees_or_listed(signoff["r"]["reduction_compare"])
    expected = ["reduction_compare: pass is False"] if miss else []
    assert sf.failures(signoff["r"]) == expected
    assert signoff["r"]["pass"] is sf.verdict(signoff["r"]) is (not miss)
    assert signoff["rc"] == (1 if miss else 0)


REDUCTION_MISS = "check:pex:reduced_view_at_every_corner"


def reduction_misses(rc: dict) -> list[tuple]:
    """[(where, figure, |difference|)] of every row of a reduction
    comparison (lna/signoff_flow.py reduction_compare) that misses its
    gate: at each condition and on each Monte Carlo sample."""
    out = [(n, x["figure"], x["diff"]) for n, c in rc["conditions"].items() for x in c["rows"] if not x["pass"]]
    out += [(f"Monte Carlo seed {k}", x["figure"], x["diff"]) for k, c in (rc.get("mc") or {}).get("samples", {}).items()
            for x in c["rows"] if not x["pass"]]
    return out


def assert_reduction_agrees_or_listed(rc: dict) -> list[tuple]:
    """The reduced view agrees with the unreduced one, or every row that
    misses is a listed miss: UNMET's entry quotes each (figure, where,
    difference to the third decimal); with no miss the entry must be gone
    (an unexpected pass fails).  Returns the misses."""
    from orla import unmet
    miss = reduction_misses(rc)
    e = {x["id"]: x for x in unmet.load()}.get(REDUCTION_MISS)
    assert bool(rc["pass"]) is (not miss), (rc["pass"], miss)
    if not miss:
        assert e is None, f"the reduced view agrees: {REDUCTION_MISS} leaves UNMET"
        return miss
    assert e is not None, f"the reduced view misses {miss} and UNMET does not list it"
    why = " ".join(e["why"].split())
    for where, fig, d in miss:
        assert f"{fig} at {where}: {abs(d):.3f} dB" in why, (where, fig, d)
    return miss


def _forced(post, row, value, where="ss"):
    """A copy of the post-layout results with one figure forced (its in-band
    worst value at one condition)."""
    import copy
    p = copy.deepcopy(post)
    next(c for c in p["conditions"] if c["name"] == where)["figures"][row] = value
    return p


def test_post_layout_gate_fails_a_gain_0p01_db_under_its_limit(signoff):
    """The extracted LNA's gain forced 0.01 dB under its limit makes the CI
    gate fail; forced exactly to the limit ("at least 12 dB") it passes."""
    post, area = _post(signoff), signoff["r"]["area"]
    lim = load_spec()["gain"].limit
    assert_post_layout_meets_spec(_forced(post, "gain", lim), area)
    with pytest.raises(AssertionError, match="gain"):
        assert_post_layout_meets_spec(_forced(post, "gain", lim - 0.01), area)
    bad = dict(signoff["r"], post_check=sf.post_gate(_forced(post, "gain", lim - 0.01), area))
    assert sf.verdict(bad) is False


def test_post_layout_gate_fails_a_monte_carlo_sample_outside(signoff):
    """One CI Monte Carlo sample with S11 at the limit (strict: "below
    -10 dB") fails the gate; 0.01 dB inside it passes."""
    import copy
    post, area = _post(signoff), signoff["r"]["area"]
    lim = load_spec()["s11"].limit
    p = copy.deepcopy(post)
    p["mc"]["samples"][3]["figures"]["s11"] = lim - 0.01
    assert_post_layout_meets_spec(p, area)
    p["mc"]["samples"][3]["figures"]["s11"] = lim
    with pytest.raises(AssertionError, match="Monte Carlo"):
        assert_post_layout_meets_spec(p, area)


@pytest.mark.covers("signoff:lna:extraction")
def test_extraction_matches_the_schematic_views_assumptions(signoff):
    """Every extracted finger was rewritten as 1/ng of its drawn device, and
    the committed layout-capacitance estimate (carried by the schematic view
    and the sizing trims) still describes this layout."""
    assert signoff["r"]["pex"]["fingers"] == sum(SZ[k]["ng"] for k in ("m1", "m2", "m3"))
    ec = signoff["r"]["estimate_check"]
    assert ec["pass"], ec["mismatches"]


def test_sign_off_ran_what_the_conditions_file_says(signoff):
    """The extraction's kpex command lines (engine, one thread, the kit, the
    mode of the conditions file's CI job) and every post-layout deck
    (corners, temperature, supply, band, seeds) agree with
    orla/conditions.yaml (orla/conformance.py)."""
    from orla import conditions, conformance
    r = conformance.check_tree(signoff["dir"])
    assert r["errors"] == []
    mode = conditions.pex_modes("lna", "ci")[0]
    assert r["kinds"]["kpex"] == (2 if mode == "merged" else 1)     # merged: an R and a C run; RC: one
    # the sign-off's samples, and the reduction comparison's on both views
    n_red = len(conditions.reduction_check("ci")["mc"]["seeds"])
    assert r["kinds"]["monte_carlo"] == conditions.mc("lna", "signoff_ci")[1] + 2 * n_red
    assert r["kinds"]["reduced_view"] == 2          # the benches' view and the view with wiring inductance
    assert r["kinds"]["condition"] >= len(conditions.spec_corners())
    assert signoff["r"]["pex"]["mode"] == mode
    assert signoff["r"]["pex"]["runner"] == conditions.pex_runner()
    assert "pex_reference" not in signoff["r"]          # the reference extraction is the main job's


def test_committed_post_layout_figures_are_this_run(signoff):
    ds = json.loads((ROOT / "lna/datasheet_results.json").read_text())["post_layout"]
    post = json.loads((signoff["wd"] / "s" / "post_results.json").read_text())
    for c in post["conditions"]:
        for k, v in ds["conditions"][c["name"]].items():
            assert gate("mc_repro").passes(c["figures"][k], v), f"{k}@{c['name']}"


def test_post_layout_touchstone_is_this_run(signoff):
    """lna_post_<corner>.s2p: the extracted view's S-parameters 0.1-20 GHz and
    its in-band noise parameters, whose NF at 50 ohm is the bench's NF; the
    committed files are this run's."""
    import numpy as np
    from orla import noise, twoport
    post = json.loads((signoff["wd"] / "s" / "post_results.json").read_text())
    assert sorted(Path(f).name for f in signoff["r"]["s2p"]) == [f"lna_post_{c}.s2p" for c in ("ff", "ss", "tt")]
    for c in post["conditions"]:
        name = f"lna_post_{c['name']}.s2p"
        ts = twoport.read_touchstone(signoff["wd"] / "s" / "s2p" / name)
        assert ts["f_hz"][0] == pytest.approx(1e8) and ts["f_hz"][-1] == pytest.approx(2e10, rel=0.01)
        n = ts["noise"]
        assert np.allclose(n["f_hz"] / 1e9, c["band"]["f_ghz"])
        nf = 10 * np.log10(noise.noise_factor(noise.ca_from_params(10 ** (n["nfmin_db"] / 10), n["rn_ohm"],
                                                                   n["gamma_opt"])))
        assert all(gate("touchstone_nf_db").passes(d) for d in nf - np.asarray(c["band"]["nf_db"])), (name, nf)
        committed = twoport.read_touchstone(ROOT / "lna" / "s2p" / name)
        assert np.allclose(committed["s"], ts["s"], atol=2e-3), name
        assert np.allclose(committed["noise"]["nfmin_db"], n["nfmin_db"], atol=0.02), name


def test_benches_ran_on_the_reduced_view_and_it_agrees(signoff):
    """Every post-layout deck of the sign-off includes the reduced view
    (orla/reduce.py), which states the conditions file's reduction; the
    reduced view agrees with the unreduced one within the gates where the
    conditions file says for CI (extraction.reduction_check: the specification's
    corners, with the stability sweep past 40 GHz, and a Monte Carlo sample with the same
    seed on both views; orla/conformance.py check_reduction_compare holds
    the record against the file) or misses only where UNMET lists it, and
    that comparison is in the verdict."""
    from orla import conditions, conformance, reduce
    from lna import postlayout
    d, r = signoff["dir"], signoff["r"]
    view = Path(r["pex"]["netlist"])
    assert reduce.stated(view.read_text()) == conditions.pex_reduction()
    assert reduce.stated(Path(r["pex"]["netlist_full"]).read_text()) is None
    decks = [p for p in [*(d / "post").rglob("*.cir"), *(d / "post_mc").rglob("*.cir")]
             if "schematic_op" not in p.parts]                  # the schematic's reference ops
    assert len(decks) >= 3 * 3 + 8
    for p in decks:
        inc = [l for l in p.read_text().splitlines() if "lna_postlayout" in l]
        assert inc == [f".include {view}"], (p, inc)
    rc = r["reduction_compare"]
    assert conformance.check_reduction_compare(rc, "ci") == []
    assert_reduction_agrees_or_listed(rc)
    assert list(rc["conditions"]) == [c["name"] for c in conditions.reduction_check("ci")["conditions"]]
    assert all(c["wide_db"]["f_max_ghz"] >= 40 for c in rc["conditions"].values())
    # the Monte Carlo sample: judged on both views; a miss there is listed (above) like any other
    assert len(rc["mc"]["samples"]) == len(rc["ran_at"]["mc"]["seeds"]) >= 1
    assert rc["mc"]["pass"] is all(s["pass"] for s in rc["mc"]["samples"].values())
    assert {x["figure"] for s in rc["mc"]["samples"].values() for x in s["rows"]} == \
        {f for f, _ in postlayout.PEX_COMPARE}
    assert rc["reduction"]["after"]["nodes"] < rc["reduction"]["before"]["nodes"]
    assert not sf.verdict(dict(r, reduction_compare=dict(rc, **{"pass": False})))


def test_committed_post_layout_figures_at_the_worst_conditions_are_this_run(signoff, tmp_path):
    """The datasheet's post-layout figures at each row's worst condition (the
    main job's extracted view there) against this run's extracted view at
    the same conditions: every figure but the two-tone's (main job only)
    within mc_repro.  The committed verdict is the spec's on those figures,
    and every row that fails there is a listed miss quoting its figure."""
    from lna.spec import load_checks
    from orla import unmet
    ds = json.loads((ROOT / "lna/datasheet_results.json").read_text())["post_worst"]
    r = sf.post_worst(SZ, signoff["wd"] / "s", ds["worst"], tmp_path, with_iip3=False)
    assert {c["name"] for c in r["conditions"]} == set(ds["conditions"]) == set(ds["worst"].values())
    for c in r["conditions"]:
        for k, v in ds["conditions"][c["name"]].items():
            if k in c["figures"]:
                assert gate("mc_repro").passes(c["figures"][k], v), f"{k}@{c['name']}"
    lims = {**load_spec(), **load_checks()}
    fails = [(row, v) for f in ds["conditions"].values() for row, v in f.items()
             if row in lims and not lims[row].passes(v)]
    assert ds["pass"] == (not fails)
    listed = {e["id"]: e for e in unmet.load()}
    for row, v in fails:
        e = listed.get(f"figure:lna:{row}:post_layout_worst_condition")
        assert e and f"{v:.3f}" in e["why"], (row, v)


def _rc(s22_ss: float, mc_s22: float = 0.3) -> dict:
    """A made-up reduction record: S22 at ss and on one sample, against the 0.5 dB gate."""
    row = lambda d: {"figure": "s22", "diff": d, "pass": d <= 0.5}
    conds = {"tt": {"rows": [row(0.347)], "pass": True}, "ss": {"rows": [row(s22_ss)], "pass": s22_ss <= 0.5}}
    mc = {"samples": {"1000": {"rows": [row(mc_s22)], "pass": mc_s22 <= 0.5}}, "pass": mc_s22 <= 0.5}
    return {"conditions": conds, "mc": mc, "pass": s22_ss <= 0.5 and mc_s22 <= 0.5}


@pytest.mark.parametrize("listed,s22,ok", [
    (True, 1.071, True),            # the listed miss, quoted
    (True, 0.499, False),           # an unexpected pass: the entry must go
    (False, 0.499, True),
    (False, 0.501, False),          # a miss just past the gate, not listed
    (True, 1.072, False),           # a miss other than the one quoted
])
def test_a_reduction_miss_passes_only_as_the_listed_one(monkeypatch, listed, s22, ok):
    from orla import unmet
    entry = {"id": REDUCTION_MISS, "why": "reduced vs unreduced: s22 at ss: 1.071 dB against 0.5 dB"}
    monkeypatch.setattr(unmet, "load", lambda *a, **k: [entry] if listed else [])
    if ok:
        assert assert_reduction_agrees_or_listed(_rc(s22)) == ([("ss", "s22", s22)] if s22 > 0.5 else [])
    else:
        with pytest.raises(AssertionError):
            assert_reduction_agrees_or_listed(_rc(s22))


def test_a_sample_that_misses_is_named_as_the_sample():
    assert reduction_misses(_rc(0.3, 0.7)) == [("Monte Carlo seed 1000", "s22", 0.7)]
    assert reduction_misses(_rc(0.7, 0.7)) == [("ss", "s22", 0.7), ("Monte Carlo seed 1000", "s22", 0.7)]
