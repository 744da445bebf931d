"""The LNA's post-layout view comparisons (lna/postlayout.py: merged vs RC,
reduced vs unreduced, the layout estimate, the MIM plate extracted once),
its post-layout gate and sign-off verdict (lna/signoff_flow.py), and the
chip-environment gates (lna/environment.py) on synthetic inputs: broken
input fails by name, one item alone just past its limit fails (and just
inside passes), and every worst-value helper picks the right end whichever
order its values come in.  No sign-off run and no simulator."""
import copy
import json
import re

import numpy as np
import pytest

from lna import benches, environment as E, postlayout as PL, signoff_flow as SF
from lna.spec import load_checks, load_spec
from orla import conditions
from orla.ngspice import SimulationError
from orla.signoff import SignoffError
from orla.spec import gate

NAN, INF = float("nan"), float("inf")
BAND = (5.15, 5.25, 5.35)


# ------------------------------------------------------------------ merged vs RC, reduced vs unreduced
def wide(db_s21, f=(0.1, 5.0, 20.0, 44.7)):
    amp = lambda d: [[10 ** (x / 20), 0.0] for x in d]
    return {"wide": {"f_ghz": list(f), "s11": amp([-20.0] * len(f)), "s21": amp(db_s21),
                     "s12": amp([-30.0] * len(f)), "s22": amp([-15.0] * len(f))}}


def view(name="tt", f=BAND):
    """A bench result (lna.benches.run_condition's shape) of one view."""
    s = {"s11": 0.2 - 0.1j, "s21": 3.0 + 2.0j, "s12": 0.01 + 0.01j, "s22": -0.3 + 0.1j}
    return {"name": name,
            "band": {"f_ghz": list(f), **{k: [[v.real, v.imag]] * len(f) for k, v in s.items()},
                     "nf_db": [1.9, 1.8, 1.85][:len(f)]},
            "figures": {"s11": -13.0, "gain": 11.1, "s12": -37.0, "s22": -10.0, "nf": 1.9, "supply_current": 4.5,
                        "vds_margin": 0.2, "rollett_k_min": 3.0, "stability_mu": 1.5},
            **wide([13.0, 13.0, 8.0, 2.0])}


def moved(v: dict, fig: str, i: int, d: float) -> dict:
    """A copy of a view with one band point of one figure moved by d dB (NF: d added)."""
    v = copy.deepcopy(v)
    if fig == "nf":
        v["band"]["nf_db"][i] += d
    else:
        re_, im = v["band"][fig][i]
        v["band"][fig][i] = [re_ * 10 ** (d / 20), im * 10 ** (d / 20)]
    return v


BAND_FIGS = [f for f, _ in PL.PEX_COMPARE if f in PL.BAND_FIGURE]
OTHER_FIGS = [f for f, _ in PL.PEX_COMPARE if f not in PL.BAND_FIGURE]


@pytest.mark.parametrize("names", [("merged", "rc"), ("reduced", "full")])
@pytest.mark.parametrize("fig", BAND_FIGS)
def test_compare_views_one_band_point_alone(fig, names):
    """One band point of one figure (first, middle or last), in either view,
    just past its gate fails that row alone; just inside passes."""
    g = gate(dict(PL.PEX_COMPARE)[fig])
    ref = view()
    for i in range(len(BAND)):
        for side in (0, 1):                          # the point moved in the first view, or in the second
            for d, ok in ((g.limit, True), (-g.limit, True), (g.limit + g.eps(), False), (-g.limit - g.eps(), False)):
                a, b = (moved(ref, fig, i, d), ref) if side == 0 else (ref, moved(ref, fig, i, d))
                c = PL.compare_views(a, b, names)
                row = next(r for r in c["rows"] if r["figure"] == fig)
                assert row["pass"] is ok and c["pass"] is ok, (fig, i, side, d)
                assert row["diff"] == pytest.approx(abs(d), rel=1e-9)
                assert [r["figure"] for r in c["rows"] if not r["pass"]] == ([] if ok else [fig])


@pytest.mark.parametrize("fig", OTHER_FIGS)
def test_compare_views_one_figure_alone(fig):
    """A figure judged against the reference view's (current, vds margin,
    K, mu) just past its match gate, above or below, fails alone."""
    g = gate(dict(PL.PEX_COMPARE)[fig])
    ref = view()
    b = ref["figures"][fig]
    tol = max(g.limit["abs"], g.limit["rel"] * abs(b))
    for v, ok in ((b + tol * 0.999, True), (b - tol * 0.999, True), (b + tol * 1.001, False), (b - tol * 1.001, False)):
        m = copy.deepcopy(ref)
        m["figures"][fig] = v
        c = PL.compare_views(m, ref)
        assert [r["figure"] for r in c["rows"] if not r["pass"]] == ([] if ok else [fig]), (fig, v)


@pytest.mark.parametrize("fig", BAND_FIGS)
def test_compare_views_worst_difference_in_either_order(fig):
    """Unequal differences over the band, the greatest first and last (and
    of either sign): the row's difference is the greatest |difference|,
    never the least."""
    g = gate(dict(PL.PEX_COMPARE)[fig])
    big, small = 0.9 * g.limit, 0.1 * g.limit
    for ds in ((big, small, 0.0), (0.0, small, big), (-big, small, 0.0), (0.0, -small, -big)):
        m = view()
        for i, d in enumerate(ds):
            m = moved(m, fig, i, d)
        row = next(r for r in PL.compare_views(m, view())["rows"] if r["figure"] == fig)
        assert row["diff"] == pytest.approx(big, rel=1e-9), (fig, ds)


def _nan_point(v, fig, i, x):
    v = copy.deepcopy(v)
    if fig == "nf":
        v["band"]["nf_db"][i] = x
    else:
        v["band"][fig][i] = [x, 0.0]
    return v


@pytest.mark.parametrize("fig", BAND_FIGS)
def test_compare_views_a_band_point_not_a_number_is_an_error(fig):
    """NaN or infinity at any band point (first, middle, last) of either
    view: an error naming the condition, the figure and the frequency, never
    a difference that leaves the point out."""
    for i in range(len(BAND)):
        for x in (NAN, INF):
            for a, b, who in ((_nan_point(view(), fig, i, x), view(), "merged"),
                              (view(), _nan_point(view(), fig, i, x), "rc")):
                with pytest.raises(SignoffError, match=rf"at tt, the {who} view: {fig} not a number at {BAND[i]:g} GHz"):
                    PL.compare_views(a, b)


@pytest.mark.parametrize("fig", [f for f, _ in PL.PEX_COMPARE])
def test_compare_views_a_figure_missing_or_nan_in_one_view_is_an_error(fig):
    """A figure present in one view and missing, NaN or infinite in the
    other: an error naming the figure and the view (either way round)."""
    key = PL.BAND_FIGURE.get(fig, fig)
    for which in (0, 1):
        for mutate in ("del", NAN, INF, None):
            vs = [view(), view()]
            if mutate == "del":
                del vs[which]["figures"][key]
            else:
                vs[which]["figures"][key] = mutate
            who = ("merged", "rc")[which]
            with pytest.raises(SignoffError, match=rf"the {who} view: {key} (missing|is not a number)"):
                PL.compare_views(*vs)


def test_compare_views_band_missing_short_or_elsewhere_is_an_error():
    """A band figure missing from one view, a band with a point fewer, a band
    at other frequencies, no band point at all, results of two conditions."""
    for fig in BAND_FIGS:
        m = copy.deepcopy(view())
        del m["band"]["nf_db" if fig == "nf" else fig]
        with pytest.raises(SignoffError, match=f"{fig} missing"):
            PL.compare_views(m, view())
        m = copy.deepcopy(view())
        m["band"]["nf_db" if fig == "nf" else fig].pop()
        with pytest.raises(SignoffError, match=f"{fig} has 2 points, the band sweep 3"):
            PL.compare_views(view(), m)
    with pytest.raises(SignoffError, match="different frequencies"):
        PL.compare_views(view(f=(5.15, 5.2, 5.35)), view())
    with pytest.raises(SignoffError, match="different frequencies"):
        PL.compare_views(view(), view(f=(5.15, 5.25)))
    with pytest.raises(SignoffError, match="without its band sweep"):
        PL.compare_views(view(f=()), view(f=()))
    with pytest.raises(SignoffError, match=r"two conditions \(tt, ss"):
        PL.compare_views(view("tt"), view("ss"))


def test_wide_difference_is_the_greatest_in_either_order():
    """The greatest |difference| over the wide sweep, with it at the first
    point and at the last (and of either sign), never the least."""
    base = [13.0, 13.0, 8.0, 2.0]
    for i, d in ((0, 0.4), (3, 0.4), (0, -0.4), (3, -0.4)):
        other = list(base)
        other[i] += d
        other[3 - i] += 0.05                        # a small difference at the other end
        for x, y in ((wide(base), wide(other)), (wide(other), wide(base))):
            r = PL.wide_difference_db(x, y)
            assert r["s21"] == pytest.approx(0.4, rel=1e-9) and r["s11"] == pytest.approx(0.0, abs=1e-12)
    assert PL.wide_difference_db(wide(base), wide(base))["f_max_ghz"] == pytest.approx(44.7)
    # the top of the sweep whatever its order
    assert PL.wide_difference_db(wide(base, f=(44.7, 0.1, 5.0, 20.0)),
                                 wide(base, f=(44.7, 0.1, 5.0, 20.0)))["f_max_ghz"] == pytest.approx(44.7)


def test_wide_difference_broken_input_is_an_error():
    for i in range(4):
        bad = [13.0, 13.0, 8.0, 2.0]
        bad[i] = NAN
        for x, y in ((wide([13.0, 13.0, 8.0, 2.0]), wide(bad)), (wide(bad), wide([13.0, 13.0, 8.0, 2.0]))):
            with pytest.raises(SignoffError, match="wide sweep s21.*not a number"):
                PL.wide_difference_db(x, y)
    a = wide([13.0] * 4)
    b = copy.deepcopy(a)
    del b["wide"]["s12"]
    with pytest.raises(SignoffError, match="s12 missing"):
        PL.wide_difference_db(a, b)
    b = copy.deepcopy(a)
    b["wide"]["s22"].pop()
    with pytest.raises(SignoffError, match="s22 has 3 points"):
        PL.wide_difference_db(b, a)
    with pytest.raises(SignoffError, match="without its wide sweep"):
        PL.wide_difference_db(a, {"band": {}})
    with pytest.raises(SignoffError, match="different frequencies"):
        PL.wide_difference_db(a, wide([13.0] * 3, f=(0.1, 5.0, 20.0)))


# ------------------------------------------------------------------ the judgement over conditions
def runs(views=("merged", "rc"), conds=("tt", "ss"), change=None):
    """{(view, condition): result}; change(view, condition, result) may alter one."""
    r = {(v, c): view(c) for v in views for c in conds}
    if change:
        for k in r:
            change(*k, r[k])
    return r


def test_pex_comparison_over_conditions_names_the_condition():
    """merged vs RC at two conditions: one figure past its gate at one
    condition alone fails that condition alone; a condition without a
    result in either view, or no condition, is an error naming it."""
    conds = [conditions.named("tt"), {"name": "ss"}]
    assert SF.judge_pex(runs(), conds)["pass"]
    for at in ("tt", "ss"):
        def change(v, c, x):
            if v == "merged" and c == at:
                x["band"]["s21"][2] = [x["band"]["s21"][2][0] * 10 ** (0.101 / 20), x["band"]["s21"][2][1] * 10 ** (0.101 / 20)]
        j = SF.judge_pex(runs(change=change), conds)
        assert not j["pass"] and {n for n, v in j["conditions"].items() if not v["pass"]} == {at}
    for gone in (("merged", "ss"), ("rc", "tt")):
        r = runs()
        del r[gone]
        with pytest.raises(SignoffError, match=f"at {gone[1]}: no result of the {gone[0]} view"):
            SF.judge_pex(r, conds)
    with pytest.raises(SignoffError, match="no condition"):
        SF.judge_pex(runs(), [])


def with_iip3(v, c, x, values):
    if (v, c) in values:
        x["figures"]["iip3"] = values[(v, c)]


@pytest.mark.parametrize("d,ok", [(0.1, True), (-0.1, True), (0.1001, False), (-0.1001, False)])
def test_reduction_iip3_one_item_either_side(d, ok):
    """pex_reduced_iip3_db: the reduced view's IIP3 at tt 0.1 dB above or
    below the unreduced one's passes, 0.1001 dB fails (that row alone)."""
    vals = {("reduced", "tt"): -2.0 + d, ("full", "tt"): -2.0}
    r = runs(("reduced", "full"), ("tt",), lambda v, c, x: with_iip3(v, c, x, vals))
    j = SF.judge_reduction(r, [{"name": "tt"}], True, {"stats": 1})
    row = next(x for x in j["conditions"]["tt"]["rows"] if x["figure"] == "iip3")
    assert row["diff"] == pytest.approx(abs(d)) and row["pass"] is ok and j["pass"] is ok


def test_reduction_compare_broken_input_is_an_error():
    """The IIP3 asked for and missing in either view, NaN, or there where it
    was not asked; a condition without a result; the wide sweep's NaN."""
    conds = [{"name": "tt"}, {"name": "ss"}]
    for vals, msg in (({("reduced", "tt"): -2.0}, "the full view has no two-tone IIP3"),
                      ({("full", "tt"): -2.0}, "the reduced view has no two-tone IIP3"),
                      ({("reduced", "tt"): NAN, ("full", "tt"): -2.0}, "iip3 is not a number"),
                      ({("reduced", "tt"): -2.0, ("full", "tt"): INF}, "iip3 is not a number"),
                      ({("reduced", "tt"): -2.0, ("full", "tt"): -2.0, ("full", "ss"): -3.0},
                       "at ss: the full view has an IIP3 not asked for")):
        r = runs(("reduced", "full"), ("tt", "ss"), lambda v, c, x: with_iip3(v, c, x, vals))
        with pytest.raises(SignoffError, match=msg):
            SF.judge_reduction(r, conds, True, {})
    r = runs(("reduced", "full"), ("tt",))
    assert SF.judge_reduction(r, [{"name": "tt"}], False, {})["pass"]
    r[("full", "tt")]["wide"]["s11"][1] = [NAN, 0.0]
    with pytest.raises(SignoffError, match="wide sweep s11.*not a number at 5 GHz"):
        SF.judge_reduction(r, [{"name": "tt"}], False, {})
    del r[("full", "tt")]
    with pytest.raises(SignoffError, match="at tt: no result of the full view"):
        SF.judge_reduction(r, [{"name": "tt"}], False, {})


# ------------------------------------------------------------------ layout estimate, net capacitance, MIM
EST = {"VSS-g1": 24.8, "VSS-nd": 30.9, "nc-nd": 28.7, "RFOUT-VDD": 3.6}


@pytest.mark.parametrize("pair", sorted(EST))
def test_layout_estimate_one_pair_alone(pair):
    """One net pair of several just past lna_layout_estimate (15 % of the
    larger, or 1 fF) above or below fails naming that pair alone; just
    inside passes."""
    g = gate("lna_layout_estimate")
    b = EST[pair]
    for f, ok in ((0.999, True), (1.001, False)):
        tol = g.tolerance(b, b)
        for a in ((b + tol * f), (b - tol * f)) if tol == g.limit["abs"] else \
                (b / (1 - g.limit["rel"] * f), b * (1 - g.limit["rel"] * f)):
            ex = dict(EST, **{pair: a})
            bad = PL.compare_estimate(ex, EST)
            assert (bad == []) is ok, (pair, a, bad)
            if not ok:
                assert len(bad) == 1 and bad[0].startswith(f"{pair}:")


def test_layout_estimate_broken_input_fails_by_name():
    """A pair in one and not the other (either way), a NaN or infinite
    value, an empty side: a mismatch naming it, never compared as 0."""
    gone = {k: v for k, v in EST.items() if k != "nc-nd"}
    assert PL.compare_estimate(gone, EST) == ["nc-nd: in the committed estimate (28.7 fF), not in this extraction"]
    assert PL.compare_estimate(EST, gone) == ["nc-nd: in this extraction (28.7 fF), not in the committed estimate"]
    for x in (NAN, INF, None):
        for a, b in ((dict(EST, **{"VSS-nd": x}), EST), (EST, dict(EST, **{"VSS-nd": x}))):
            bad = PL.compare_estimate(a, b)
            assert len(bad) == 1 and bad[0].startswith("VSS-nd:") and "not a number" in bad[0]
    assert "no net pair in this extraction" in PL.compare_estimate({}, EST)
    assert "no net pair in the committed estimate" in PL.compare_estimate(EST, {})
    assert PL.compare_estimate({}, {}) != []


def test_net_caps_reads_every_capacitor_or_names_the_line():
    text = ".SUBCKT lna_core a b\nC1 g1.1 VSUBS 1.5e-15\nC2 VSUBS g1.2 2f\nC3 nd RFOUT 250f\nR1 a b 3\n.ENDS\n"
    assert PL.net_caps(text) == {"RFOUT-nd": pytest.approx(250.0), "VSUBS-g1": pytest.approx(3.5)}
    for line in ("C4 a b nan", "C4 a b inf", "C4 a b 1.2zz", "C4 a b"):
        with pytest.raises(SignoffError, match=f"not read.*{line}"):
            PL.net_caps(text + line + "\n")


def test_mim_extracted_once_fails_by_name():
    """The RFOUT-nd capacitance against the drawn C_out (5 %): just inside
    on either side passes, just past fails; missing, NaN, or a drawn value
    that is not a number fails naming it (never 0)."""
    for c, ok in ((210.0, True), (190.0, True), (210.1, False), (189.9, False)):
        r = SF.mim_check({"RFOUT-nd": c, "VSS-nd": 30.0}, 200.0)
        assert r["pass"] is ok and (r["reason"] == "") is ok, (c, r)
    r = SF.mim_check({"VSS-nd": 30.0}, 200.0)
    assert not r["pass"] and "no extracted RFOUT-nd" in r["reason"] and r["extracted_ff"] is None
    for c in (NAN, INF, "256"):
        r = SF.mim_check({"RFOUT-nd": c}, 200.0)
        assert not r["pass"] and "RFOUT-nd" in r["reason"] and "not a number" in r["reason"]
    r = SF.mim_check({"RFOUT-nd": 200.0}, None)
    assert not r["pass"] and "drawn C_out" in r["reason"]
    assert not SF.mim_check(None, 200.0)["pass"]


# ------------------------------------------------------------------ the sign-off verdict
OK = {"drc": {"pass": True}, "lvs": {"match": True}, "guard_ring": {"pass": True}, "devices": {"pass": True},
      "area": {"mm2": 0.05},
      "estimate_check": {"pass": True}, "mim_check": {"pass": True}, "post_check": {"pass": True},
      "reduction_compare": {"pass": True}, "pex": {"mode": "RC"}}


def test_verdict_passes_only_a_whole_record():
    assert SF.verdict(OK) and SF.failures(OK) == []
    assert SF.verdict({**OK, "compare_rc": True, "pex_compare": {"pass": False},
                       "pex_reference": {"same": True}})            # RC signed off: the comparison is a measurement


@pytest.mark.parametrize("section", ["drc", "lvs", "guard_ring", "devices", "area", "estimate_check", "mim_check",
                                     "post_check", "reduction_compare", "pex"])
def test_verdict_a_missing_or_garbled_section_fails_by_name(section):
    """Each section removed, emptied, or with a verdict that is not True
    (None, a string, a number): the verdict is False and failures() names it."""
    key = {"lvs": "match", "area": "mm2", "pex": "mode"}.get(section, "pass")
    cases = [{k: v for k, v in OK.items() if k != section}, {**OK, section: {}}, {**OK, section: None}]
    if section == "area":
        cases += [{**OK, "area": {"mm2": x}} for x in (0, -1.0, NAN, INF, None, "0.05")]
    elif section == "pex":
        cases += [{**OK, "pex": {"mode": x}} for x in ("rc", None)]
    else:
        cases += [{**OK, section: {key: x}} for x in (False, None, "yes", 1)]
    for res in cases:
        assert SF.verdict(res) is False, (section, res.get(section))
        assert any(f.startswith(f"{section}:") for f in SF.failures(res)), (section, SF.failures(res))


def test_verdict_the_main_jobs_comparisons_must_be_there():
    """A run that compared the views (compare_rc) without the merged-vs-RC
    comparison or the reference extraction fails naming it; a comparison
    without its verdict fails; the merged view signed off must agree."""
    main = {**OK, "compare_rc": True, "pex_compare": {"pass": True}, "pex_reference": {"same": True}}
    assert SF.verdict(main)
    for gone in ("pex_compare", "pex_reference"):
        res = {k: v for k, v in main.items() if k != gone}
        assert not SF.verdict(res) and any(f.startswith(gone) for f in SF.failures(res))
    assert not SF.verdict({**main, "pex_compare": {"conditions": {}}})
    assert not SF.verdict({**main, "pex_reference": {"same": None}})
    merged = {**OK, "pex": {"mode": "merged"}}
    assert SF.verdict({**merged, "pex_compare": {"pass": True}})
    assert not SF.verdict({**merged, "pex_compare": {"pass": False}})
    assert not SF.verdict({**merged, "pex_compare": {"pass": "yes"}})


# ------------------------------------------------------------------ the post-layout gate
GOOD = {"s11": -20.0, "gain": 14.0, "nf": 1.8, "s12": -35.0, "iip3": 0.0, "supply_current": 4.2,
        "rollett_k_min": 3.0, "delta_max": 0.5, "vds_margin": 0.3, "stability_mu": 1.5}
CONDS = ("tt", "ff", "ss")
ROWS = {**load_spec(), **load_checks()}


def post(change=None, mc=None):
    """A synthetic post-layout results file (lna/signoff_flow.py
    post_results.json): every figure comfortably inside at tt, ff, ss."""
    p = {"mode": "post-layout", "conditions": [{"name": n, "figures": dict(GOOD)} for n in CONDS], "mc": mc}
    if mc is None:
        p["mc_not_run"] = "synthetic: the conditions alone"
    if change:
        change(p)
    return p


def set_fig(row, at, v):
    def change(p):
        next(c for c in p["conditions"] if c["name"] == at)["figures"][row] = v
    return change


AREA = {"mm2": 0.02}


def test_post_gate_passes_the_synthetic_results():
    ev = SF.post_gate(post(), AREA)
    assert ev["pass"] and ev["failing"] == [] and not ev["missing"]


@pytest.mark.parametrize("row", [r for r in ROWS if r != "area"])
def test_post_gate_one_row_alone_at_one_condition(row):
    """Every row of lna/spec.yaml and its checks, at the first and at the
    last condition alone, just past its limit on each side it has (the
    limit itself where it is strict) fails the gate naming row@condition
    alone; just inside passes."""
    lim = ROWS[row]
    for at in ("tt", "ss"):
        for v in lim.just_inside():
            assert SF.post_gate(post(set_fig(row, at, v)), AREA)["pass"], (row, at, v)
        for v in lim.just_past():
            ev = SF.post_gate(post(set_fig(row, at, v)), AREA)
            r = next(x for x in ev["rows"] if x["row"] == row)
            assert not ev["pass"] and ev["failing"] == [f"{row}@{at}"], (row, at, v, ev["failing"])
            assert r["worst_at"] == at and [x["row"] for x in ev["rows"] if not x["pass"]] == [row]


def test_post_gate_area_alone_on_each_side():
    lim = ROWS["area"]
    for v in lim.just_inside():
        assert SF.post_gate(post(), {"mm2": v})["pass"]
    for v in lim.just_past():
        ev = SF.post_gate(post(), {"mm2": v})
        assert not ev["pass"] and [x["row"] for x in ev["rows"] if not x["pass"]] == ["area"]


@pytest.mark.parametrize("row", [r for r in ROWS if r not in benches.MC_SP_NOT_JUDGED])
def test_post_gate_one_monte_carlo_sample_alone(row):
    """One Monte Carlo sample (the first or the last) just past a row it
    judges fails the gate naming the row; just inside passes."""
    lim = ROWS[row]
    for i in (0, 7):
        for v, ok in [(x, True) for x in lim.just_inside()] + [(x, False) for x in lim.just_past()]:
            samples = [{"seed": 1000 + k, "figures": dict(GOOD)} for k in range(8)]
            samples[i]["figures"][row] = v
            mc = benches.mc_block(ROWS, samples, 1000, "tt", benches.MC_SP_NOT_JUDGED)
            ev = SF.post_gate(post(mc=mc), AREA)
            assert ev["pass"] is ok, (row, i, v, ev["failing"])
            if not ok:
                assert ev["mc_fail"] == [row] and ev["failing"] == [f"{row} (Monte Carlo)"]


@pytest.mark.parametrize("case", ["no conditions", "a condition missing", "a condition twice", "NaN figure",
                                  "inf figure", "figure missing", "no mc and no reason", "no area", "area 0",
                                  "area -1", "area NaN", "empty mc samples"])
def test_post_gate_broken_input_fails_by_name(case):
    area = AREA
    p = post()
    if case == "no conditions":
        p["conditions"] = []
    elif case == "a condition missing":
        p["conditions"] = p["conditions"][1:]
    elif case == "a condition twice":
        p["conditions"].append(copy.deepcopy(p["conditions"][0]))
    elif case == "NaN figure":
        p["conditions"][2]["figures"]["nf"] = NAN
    elif case == "inf figure":
        p["conditions"][1]["figures"]["gain"] = INF
    elif case == "figure missing":
        del p["conditions"][2]["figures"]["vds_margin"]
    elif case == "no mc and no reason":
        del p["mc_not_run"]
    elif case == "no area":
        area = None
    elif case.startswith("area"):
        area = {"mm2": {"area 0": 0.0, "area -1": -1.0, "area NaN": NAN}[case]}
    elif case == "empty mc samples":
        p = post(mc={"n": 8, "seed0": 1000, "judged": ["s11"], "not_judged": {}, "samples": []})
    ev = SF.post_gate(p, area)
    assert not ev["pass"] and ev["missing"], case
    want = {"no conditions": "conditions", "a condition missing": "tt", "a condition twice": "tt",
            "NaN figure": "nf@ss", "inf figure": "gain@ff", "figure missing": "vds_margin@ss",
            "no mc and no reason": "Monte Carlo", "no area": "area", "area 0": "area", "area -1": "area",
            "area NaN": "area", "empty mc samples": "no samples"}[case]
    assert any(want in m for m in ev["missing"]) and any(want in m for m in ev["failing"]), ev["missing"]


def test_post_gate_expects_the_conditions_it_is_given():
    """post_worst's conditions: every one given must be there."""
    p = post()
    assert SF.post_gate(p, AREA, expected=["ff", "ss"])["pass"]
    ev = SF.post_gate(p, AREA, expected=["ff", "ss_typ_wcs_-40C_1.14V"])
    assert not ev["pass"] and any("ss_typ_wcs_-40C_1.14V" in m for m in ev["missing"])


def test_post_worst_refuses_an_incomplete_worst_before_simulating(tmp_path):
    """No row's worst condition, a row without one, a worst condition that
    is not a name, or a sign-off record without its extracted view: an
    error naming it (before any bench runs)."""
    full = {r: "tt" for r in ROWS if r != "area"}
    for worst, msg in (({}, "no row's worst condition"), (None, "no row's worst condition"),
                       ({k: v for k, v in full.items() if k != "vds_margin"}, "no worst condition for vds_margin"),
                       (dict(full, nf=None), "worst condition of nf is not a condition name")):
        with pytest.raises(SignoffError, match=msg):
            SF.post_worst({}, tmp_path, worst, tmp_path)
    (tmp_path / "signoff.json").write_text(json.dumps({"pex": {"netlist": "x.spice"}}))
    with pytest.raises(SignoffError, match="pex section without m1_finger, m2_finger"):
        SF.post_worst({}, tmp_path, full, tmp_path)


# ------------------------------------------------------------------ the chip environment: the gate over the sweep
def sweep(mu=1.5, change=None):
    """A synthetic sweep over every condition and grid point the conditions
    file states, mu and mu' equal to `mu`, in-band rows inside."""
    res = [{"name": c["name"], "points": [{"supply_nh": p["supply_nh"], "ground_nh": p["ground_nh"],
                                           "mu_min": mu, "f_mu_ghz": 1.0, "mu2_min": mu, "f_mu2_ghz": 2.0,
                                           "band": {"gain": 13.0, "s11": -15.0, "s12": -35.0, "s22": -15.0}}
                                          for p in E.grid()]}
           for c in conditions.environment_conditions()]
    if change:
        change(res)
    return res


def at(res, ci, pi):
    return res[ci]["points"][pi]


@pytest.mark.parametrize("key", ["mu_min", "mu2_min"])
@pytest.mark.parametrize("ci,pi", [(0, 0), (0, 29), (20, 0), (20, 29), (7, 13)])
def test_environment_one_point_alone_at_mu_1(key, ci, pi):
    """One grid point of one condition alone at mu (or mu') = 1 beside
    points above fails (strict: "mu > 1"), naming that point; 1.001 passes."""
    lim = E.limits()["mu_min"]
    assert lim.kind == "min" and lim.bound == "strict" and lim.limit == 1.0
    for v, ok in ((1.0, False), (1.0 - lim.eps(), False), (1.0 + lim.eps(), True)):
        res = sweep(change=lambda r: at(r, ci, pi).__setitem__(key, v))
        ver = E.verdict(res)
        p = at(res, ci, pi)
        assert ver["pass"] is ok, (key, ci, pi, v)
        assert (ver["worst"]["condition"], ver["worst"]["supply_nh"], ver["worst"]["ground_nh"], ver["worst"]["value"]) \
            == (res[ci]["name"], p["supply_nh"], p["ground_nh"], v)
        assert ver["worst"]["which"] == ("mu" if key == "mu_min" else "mu'")
        if not ok:
            assert [f[:3] for f in ver["failing"]] == [(res[ci]["name"], p["supply_nh"], p["ground_nh"])]
            m = E.misses({"post-layout": {"conditions": res}})
            assert len(m["stability"]) == 1 and f"({res[ci]['name']}, {p['supply_nh']:g} nH supply" in m["stability"][0]
    assert E.verdict(sweep())["pass"] and E.misses({"schematic": {"conditions": sweep()}})["stability"] == []


@pytest.mark.parametrize("row,v", [("gain", 11.99), ("s11", -10.0), ("s12", -30.0)])
def test_environment_grid_row_one_point_alone(row, v):
    """The embedding's rows over the whole grid: one point of one condition
    alone past a row fails that row alone, named in the listed misses."""
    res = sweep(change=lambda r: at(r, 20, 29)["band"].__setitem__(row, v))
    g = E.grid_rows(res)
    assert not g["pass"] and g["rows"][row]["failing"] == 1 and g["rows"][row]["worst"] == v
    assert g["rows"][row]["condition"] == res[20]["name"]
    assert all(x["failing"] == 0 for k, x in g["rows"].items() if k != row)
    assert len(E.misses({"schematic": {"conditions": res}})["grid_rows"]) == 1


@pytest.mark.parametrize("case", ["empty", "condition missing", "grid point missing", "point twice",
                                  "mu NaN", "mu' inf", "mu missing", "band NaN"])
def test_environment_broken_sweep_is_an_error_naming_it(case):
    """worst_point, verdict, grid_rows and misses on a broken sweep: no
    result, a condition of the expected sweep missing, a grid point missing
    or there twice, a mu NaN, infinite or missing: an error naming it."""
    res = sweep()
    last = res[-1]["name"]
    fns = [E.verdict, E.grid_rows, lambda r: E.misses({"v": {"conditions": r}})]
    if case == "empty":
        res, want = [], "no result|no sweep"
        fns.append(E.worst_point)
    elif case == "condition missing":
        res, want = res[:-1], re.escape(f"condition {last} missing")
    elif case == "grid point missing":
        p = res[-1]["points"].pop()
        want = re.escape(f"{last} {p['supply_nh']:g} nH supply / {p['ground_nh']:g} nH ground")
    elif case == "point twice":
        res[3]["points"].append(copy.deepcopy(res[3]["points"][5]))
        want = "twice"
        fns.append(E.worst_point)
    elif case == "band NaN":
        res[-1]["points"][-1]["band"]["s12"] = NAN
        want, fns = "s12 .*" + re.escape(f"('{last}', 2.0, 0.2)"), [E.grid_rows]
    else:
        key = {"mu NaN": "mu_min", "mu' inf": "mu2_min", "mu missing": "mu_min"}[case]
        if case == "mu missing":
            del res[-1]["points"][-1][key]
        else:
            res[-1]["points"][-1][key] = NAN if case == "mu NaN" else INF
        want = re.escape(f"('{last}', 2.0, 0.2, '{key}')")
        fns = [E.verdict, E.worst_point, lambda r: E.misses({"v": {"conditions": r}})]
    for fn in fns:
        with pytest.raises(SimulationError, match=want):
            fn(res)
    with pytest.raises(SimulationError, match="no view"):
        E.misses({})


def test_environment_worst_point_and_least_in_either_order():
    """The least mu over the sweep with it first and last (a NaN never
    dropped, wherever it sits), and least() over frequency with the least
    first and last: the exact value and place, never the greatest."""
    for first in (True, False):
        res = sweep()
        ci, pi = (0, 0) if first else (20, 29)
        at(res, ci, pi)["mu2_min"] = 0.7
        at(res, 20 - ci, 29 - pi)["mu_min"] = 1.2           # a smaller dip at the other end
        w = E.worst_point(res)
        assert (w["value"], w["which"], w["condition"]) == (0.7, "mu'", res[ci]["name"])
        assert (w["supply_nh"], w["ground_nh"]) == (at(res, ci, pi)["supply_nh"], at(res, ci, pi)["ground_nh"])
    assert E.least([1e9, 2e9, 3e9], [0.2, 0.9, 0.5]) == (0.2, 1.0)
    assert E.least([1e9, 2e9, 3e9], [0.9, 0.5, 0.2]) == (0.2, 3.0)
    for bad in ([NAN, 0.5, 0.9], [0.5, 0.9, INF]):
        with pytest.raises(SimulationError, match="mu is not a number at"):
            E.least([1e9, 2e9, 3e9], bad)
    with pytest.raises(SimulationError, match="0 values"):
        E.least([], [])
    with pytest.raises(SimulationError, match="2 values at 3 frequencies"):
        E.least([1e9, 2e9, 3e9], [0.5, 0.6])


def test_worst_condition_and_worst_by_margin_in_either_order():
    lim = E.spec_limits()["gain"]                       # min: the least gain is the worst
    for vals in ({"a": 11.5, "b": 12.5, "c": 13.0}, {"c": 13.0, "b": 12.5, "a": 11.5}):
        assert E.worst_by_margin(lim, vals, "gain") == ("a", 11.5)
    lim = E.spec_limits()["s11"]                        # max: the greatest S11 is the worst
    for vals in ({"a": -9.0, "b": -12.0, "c": -15.0}, {"c": -15.0, "b": -12.0, "a": -9.0}):
        assert E.worst_by_margin(lim, vals, "s11") == ("a", -9.0)
    with pytest.raises(SimulationError, match="s11"):
        E.worst_by_margin(lim, {"a": -9.0, "b": NAN}, "s11")
    with pytest.raises(SimulationError, match="no values"):
        E.worst_by_margin(lim, {}, "s11")
    with pytest.raises(SimulationError, match="other than the nominal"):
        E.worst_condition({"conditions": sweep()[:1]})


def test_mu_both_refuses_a_broken_two_port():
    s = two_port()[:3]
    m1, m2 = E.mu_both(s)
    assert np.allclose(m1, [1.5, 1.4, 1.3]) and np.allclose(m2, [2.0, 1 / 0.3, 10.0])
    for bad, msg in ((np.zeros((0, 2, 2)), "shape"), (np.zeros((3, 3, 3)), "shape"), (np.zeros((2, 2)), "shape")):
        with pytest.raises(SimulationError, match=msg):
            E.mu_both(bad)
    s[2, 0, 0] = np.nan
    with pytest.raises(SimulationError, match="not a number at 1 frequencies"):
        E.mu_both(s)


# ------------------------------------------------------------------ the chip environment: embedding vs direct bench
F = np.array([1e9, 3e9, 5.25e9, 10e9, 20e9])
Z0 = 50.0
IDEAL = conditions.environment_point(0.0, 0.0)        # no inductance: the embedding is the block itself


def y_of_s(s):
    """The 3 x 3 admittance matrix (RFIN, RFOUT, VDD) of a block whose
    two-port between RFIN and RFOUT is s, VDD not connected."""
    i2 = np.eye(2)
    y2 = np.linalg.solve((i2 + s).transpose(0, 2, 1), (i2 - s).transpose(0, 2, 1)).transpose(0, 2, 1) / Z0
    y = np.zeros((len(s), 3, 3), complex)
    y[:, :2, :2] = y2
    return y


def two_port(s11=(0.5, 0.3, 0.1, 0.3, 0.6), s22=(1 / 1.5, 1 / 1.4, 1 / 1.3, 1 / 1.45, 1 / 1.6), s21=4.0):
    """Unilateral S (S12 = 0): mu = 1/|S22|, mu' = 1/|S11| at each frequency."""
    s = np.zeros((len(F), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 1], s[:, 1, 0] = s11, s22, s21
    return s


def test_embedding_of_the_synthetic_block_is_itself():
    s = two_port()
    assert np.allclose(E.embed(F, y_of_s(s), IDEAL), s, atol=1e-12)
    m1, m2 = E.mu_both(s)
    assert np.allclose(m1, [1.5, 1.4, 1.3, 1.45, 1.6]) and np.allclose(m2, 1 / np.array([0.5, 0.3, 0.1, 0.3, 0.6]))


@pytest.mark.parametrize("which,i", [("mu", 0), ("mu", 4), ("mu'", 0), ("mu'", 3)])
def test_embedding_comparison_one_mu_point_alone(which, i):
    """The direct bench's mu (or mu') at one frequency alone (the first or a
    later one) 0.02 under the embedding's least: passes at 0.0199, fails at
    0.0201 (environment_embedding_mu), that row alone."""
    s = two_port()
    y = {"f_hz": F, "y": y_of_s(s)}
    least_mu = 1.3 if which == "mu" else 1 / 0.6
    for d, ok in ((0.0199, True), (0.0201, False)):
        sd = s.copy()
        if which == "mu":
            sd[i, 1, 1] = 1 / (least_mu - d)
        else:
            sd[i, 0, 0] = 1 / (least_mu - d)
        c = E.compare(y, {"f_hz": F, "s": sd}, IDEAL)
        assert c["pass"] is ok and [r["figure"] for r in c["rows"] if not r["pass"]] == ([] if ok else [which])
        row = next(r for r in c["rows"] if r["figure"] == which)
        assert row["direct"] == pytest.approx(least_mu - d) and row["f_direct_ghz"] == pytest.approx(F[i] / 1e9)


@pytest.mark.parametrize("name,m,n", [("|S21| dB", 1, 0), ("|S11| dB", 0, 0)])
def test_embedding_comparison_one_db_point_alone(name, m, n):
    """|S21| or |S11| at the point nearest the band centre 0.05 dB above or
    below the embedding's passes, 0.0505 dB fails (environment_embedding_db)."""
    s = two_port()
    y = {"f_hz": F, "y": y_of_s(s)}
    for d, ok in ((0.0495, True), (-0.0495, True), (0.0505, False), (-0.0505, False)):
        sd = s.copy()
        sd[2, m, n] *= 10 ** (d / 20)
        c = E.compare(y, {"f_hz": F, "s": sd}, IDEAL)
        assert [r["figure"] for r in c["rows"] if not r["pass"]] == ([] if ok else [name]), d


def test_embedding_comparison_broken_input_is_an_error():
    s = two_port()
    y = {"f_hz": F, "y": y_of_s(s)}
    for k in (0, 4):
        sd = s.copy()
        sd[k, 1, 1] = np.nan
        with pytest.raises(SimulationError, match=rf"vdd0nH_gnd0nH: the direct bench: s not a number at {F[k] / 1e9:g} GHz"):
            E.compare(y, {"f_hz": F, "s": sd}, IDEAL)
        yb = y["y"].copy()
        yb[k, 0, 0] = np.inf
        with pytest.raises(SimulationError, match=rf"the embedding: y not a number at {F[k] / 1e9:g} GHz"):
            E.compare({"f_hz": F, "y": yb}, {"f_hz": F, "s": s}, IDEAL)
    with pytest.raises(SimulationError, match="different frequencies"):
        E.compare(y, {"f_hz": F[:-1], "s": s[:-1]}, IDEAL)
    with pytest.raises(SimulationError, match="a frequency is not a number"):
        E.compare(y, {"f_hz": np.array([1e9, 3e9, np.nan, 10e9, 20e9]), "s": s}, IDEAL)
    with pytest.raises(SimulationError, match="without frequencies"):
        E.compare(y, {"s": s}, IDEAL)
    with pytest.raises(SimulationError, match="the direct bench: s of shape"):
        E.compare(y, {"f_hz": F, "s": s[:, :1]}, IDEAL)
    with pytest.raises(SimulationError, match="the embedding: no y"):
        E.compare({"f_hz": F}, {"f_hz": F, "s": s}, IDEAL)


# ------------------------------------------------------------------ the chip environment: reduced vs unreduced
def test_reduced_vs_full_one_row_alone(monkeypatch):
    """environment_reduced_mu: each of its four rows (mu and mu', ideal and
    nominal environment) alone 0.02 off passes, 0.0201 off (either way)
    fails that row alone."""
    ideal, nom = IDEAL["name"], conditions.environment_nominal()["name"]
    keys = [(ideal, "mu"), (ideal, "mu'"), (nom, "mu"), (nom, "mu'")]
    for (pt, fig) in keys:
        for d, ok in ((0.0199, True), (-0.0199, True), (0.0201, False), (-0.0201, False)):
            figs = {(tag, p): {"mu_min": 1.2, "f_mu_ghz": 1.0, "mu2_min": 1.3, "f_mu2_ghz": 2.0}
                    for tag in (1, 2) for p in (ideal, nom)}
            figs[(1, pt)]["mu_min" if fig == "mu" else "mu2_min"] += d
            monkeypatch.setattr(E, "embed", lambda f, y, p: (int(y[0, 0, 0].real), p["name"]))
            monkeypatch.setattr(E, "point_figures", lambda f, s: figs[s])
            yr, yf = np.ones((len(F), 3, 3), complex), 2 * np.ones((len(F), 3, 3), complex)
            r = E.reduced_vs_full({"f_hz": F, "y": yr}, {"f_hz": F, "y": yf})
            bad = [(x["point"], x["figure"]) for x in r["rows"] if not x["pass"]]
            assert r["pass"] is ok and bad == ([] if ok else [(pt, fig)]), (pt, fig, d)


def test_reduced_vs_full_broken_input_is_an_error():
    s = two_port()
    y = y_of_s(s)
    assert E.reduced_vs_full({"f_hz": F, "y": y}, {"f_hz": F, "y": y.copy()})["pass"]
    for k in (0, 4):
        yb = y.copy()
        yb[k, 1, 0] = np.nan
        with pytest.raises(SimulationError, match=rf"the unreduced view: y not a number at {F[k] / 1e9:g} GHz"):
            E.reduced_vs_full({"f_hz": F, "y": y}, {"f_hz": F, "y": yb})
        with pytest.raises(SimulationError, match=rf"the reduced view: y not a number at {F[k] / 1e9:g} GHz"):
            E.reduced_vs_full({"f_hz": F, "y": yb}, {"f_hz": F, "y": y})
    with pytest.raises(SimulationError, match="different frequencies"):
        E.reduced_vs_full({"f_hz": F, "y": y}, {"f_hz": F[1:], "y": y[1:]})
    with pytest.raises(SimulationError, match="of shape"):
        E.reduced_vs_full({"f_hz": F, "y": y}, {"f_hz": F, "y": y[1:]})


# ------------------------------------------------------------------ the chip environment: the spec rows at its nominal point
def fake_rows(monkeypatch, change=None):
    """spec_rows with the benches replaced by synthetic figures (every row
    comfortably inside); change(tag, condition name, figures) may alter one."""
    def run_condition(sz, root, cond, env=None, **kw):
        figs = dict(GOOD)
        if change:
            change("ideal" if env is None else "environment", cond["name"], figs)
        return {**cond, "figures": figs}
    monkeypatch.setattr(E.benches, "run_condition", run_condition)
    return E.spec_rows({}, "unused", jobs=1)


@pytest.mark.parametrize("tag", ["ideal", "environment"])
@pytest.mark.parametrize("row", ["s11", "gain", "nf", "s12", "supply_current", "rollett_k_min", "delta_max",
                                 "vds_margin"])
def test_environment_spec_rows_one_row_alone(monkeypatch, row, tag):
    """The spec rows in the ideal and the nominal environment: one row at
    one corner alone (the first or the last) just past its limit fails that
    environment's check naming row and corner, the other passes; every row
    inside passes both; a figure missing fails by name."""
    lim = ROWS[row]
    ok = fake_rows(monkeypatch)
    assert ok["check"]["ideal"]["pass"] and ok["check"]["environment"]["pass"]
    for corner in ("tt", "ss"):
        for v in lim.just_inside():
            r = fake_rows(monkeypatch, lambda t, c, f: f.__setitem__(row, v) if (t, c) == (tag, corner) else None)
            assert r["check"][tag]["pass"], (row, v)
        for v in lim.just_past():
            r = fake_rows(monkeypatch, lambda t, c, f: f.__setitem__(row, v) if (t, c) == (tag, corner) else None)
            other = "ideal" if tag == "environment" else "environment"
            assert not r["check"][tag]["pass"] and r["check"][other]["pass"], (row, v)
            assert r["check"][tag]["failing"] == {row: {corner: v}}
            m = E.misses({"v": {"conditions": sweep(), "rows": r}})
            assert m["rows" if tag == "environment" else "ideal_rows"] == [f"v {row} {v:.2f} at {corner}"]
        r = fake_rows(monkeypatch, lambda t, c, f: f.pop(row) if (t, c) == (tag, corner) else None)
        assert not r["check"][tag]["pass"] and any(f"{row}@{corner}" in m for m in r["check"][tag]["missing"])
        with pytest.raises(SimulationError, match=f"missing .*{row}@{corner}"):
            E.misses({"v": {"conditions": sweep(), "rows": r}})
