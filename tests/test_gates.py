"""Every gate has a synthetic case just inside its limit that passes and one
just past it that fails, on each side it has and for each kind (min, max,
abs_max, window, match), through the one checker (orla/spec.py) and through
the function that applies it in the flows.  The layout gates (DRC, LVS,
guard ring) are in tests/test_gates_layout.py, the operating-point gates in
tests/test_opcheck.py."""
import copy
import math

import numpy as np
import pytest

from orla import spec as spec_mod
from orla.env import SetupError
from orla.ngspice import SimulationError
from lna import check
from lna.spec import load_checks, load_spec
from atten import bench as att_bench

LNA_ROWS = {**load_spec(), **load_checks()}
ATT_ROWS = att_bench.load_spec()
GATES = spec_mod.gates()
ALL_ROWS = [(f"lna:{k}", v) for k, v in LNA_ROWS.items()] + [(f"atten:{k}", v) for k, v in ATT_ROWS.items()] + \
           [(f"gate:{k}", v) for k, v in GATES.items()]
SIDED = [(n, r) for n, r in ALL_ROWS if r.kind != "match"]
MATCH = [(n, r) for n, r in ALL_ROWS if r.kind == "match"]


# ------------------------------------------------------------------ the checker itself
@pytest.mark.parametrize("name,row", SIDED, ids=[n for n, _ in SIDED])
def test_every_row_and_gate_just_inside_passes_just_past_fails(name, row):
    ins, past = row.just_inside(), row.just_past()
    assert len(ins) == (1 if row.kind in ("min", "max") else 2)        # every side the row has
    for v in ins:
        assert row.passes(v), (name, v, row.text())
        assert row.margin(v) >= 0
    for v in past:
        assert not row.passes(v), (name, v, row.text())
    # "just": every case lies within eps of the limit (of the nearer end of a window)
    ends = row.limit if row.kind == "window" else (row.limit, -row.limit) if row.kind == "abs_max" else (row.limit,)
    assert all(min(abs(v - e) for e in ends) <= row.eps() * (1 + 1e-9) for v in ins + past), (ins, past)


@pytest.mark.parametrize("name,row", MATCH, ids=[n for n, _ in MATCH])
def test_every_match_gate_just_inside_passes_just_past_fails(name, row):
    cases = row.match_cases()
    assert len(cases["inside"]) == len(cases["past"]) == 2 * bool(row.limit["rel"]) + 2 * bool(row.limit["abs"])
    for a, b in cases["inside"]:
        assert row.passes(a, b), (name, a, b, row.text())
    for a, b in cases["past"]:
        assert not row.passes(a, b), (name, a, b, row.text())


@pytest.mark.parametrize("row,inside,past", [
    ("s11", [-10.01], [-9.99, -10.0]),           # "below -10 dB": the limit itself fails
    ("gain", [12.0, 12.01], [11.99]),             # "at least 12 dB": the limit itself passes
    ("nf", [2.5, 2.49], [2.51]),
    ("s12", [-30.01], [-30.0, -29.99]),
    ("iip3", [-10.0], [-10.01]),
    ("supply_current", [5.0], [5.01]),
    ("area", [0.1499], [0.15, 0.1501]),         # "below 0.15 mm2": the limit itself fails
    ("rollett_k_min", [1.001], [1.0, 0.999]),     # K > 1
    ("delta_max", [0.999], [1.0, 1.001]),         # |delta| < 1
    ("vds_margin", [0.05], [0.049]),
])
def test_lna_rows_just_inside_and_just_past(row, inside, past):
    """Each LNA row through lna/check.py's evaluation of a results file: one
    condition carries the figure, the others are comfortably inside."""
    good = {"s11": -20.0, "gain": 14.0, "nf": 1.8, "s12": -35.0, "iip3": 0.0, "supply_current": 4.2,
            "rollett_k_min": 3.0, "delta_max": 0.5, "vds_margin": 0.3}

    def ev(v, at):
        conds = [{"name": n, "figures": dict(good)} for n in ("tt", "ff", "ss")]
        area = {"mm2": 0.02}
        if row == "area":
            area = {"mm2": v}
        else:
            conds[at]["figures"][row] = v
        return check.evaluate({"mode": "primary", "conditions": conds, "mc": None,
                               "mc_not_run": "synthetic: the conditions alone"}, load_spec(), load_checks(), area)
    for at in (0, 2):                     # the item first and last
        for v in inside:
            e = ev(v, at)
            assert e["pass"], (row, v)
        for v in past:
            e = ev(v, at)
            r = next(r for r in e["rows"] if r["row"] == row)
            assert not e["pass"] and not r["pass"] and [x["row"] for x in e["rows"] if not x["pass"]] == [row], (row, v)
            if row != "area":
                assert r["worst_at"] == ("tt", "ff", "ss")[at]


@pytest.mark.parametrize("row,field,inside,past", [
    ("step_error", "step_error_db", [1.0, -1.0, 0.99], [1.01, -1.01]),
    ("s11", "s11_max_db", [-10.01], [-10.0, -9.99]),
])
def test_attenuator_rows_just_inside_and_just_past(row, field, inside, past):
    """Each attenuator row through atten/bench.py's check() of a results dict,
    at one setting of one Monte Carlo sample."""
    def res(v):
        fig = {k: {"step_error_db": 0.1, "s11_max_db": -18.0} for k in range(4)}
        conds = [{"name": n, "figures": copy.deepcopy(fig)} for n in ("tt", "ff", "ss")]
        samples = [{"seed": 2000 + i, "figures": copy.deepcopy(fig)} for i in range(3)]
        samples[1]["figures"][2][field] = v
        return {"mode": "primary", "conditions": conds, "worst": {r: "tt" for r in ATT_ROWS},
                "mc": {"n": 3, "seed0": 2000, "samples": samples}}
    for v in inside:
        assert att_bench.check(res(v))["pass"], (row, v)
    for v in past:
        c = att_bench.check(res(v))
        assert not c["pass"] and not c["rows"][row]["pass"], (row, v)
        assert c["rows"][row]["worst_at"] == "mc2001, setting 2"


def test_missing_or_nan_is_never_a_pass():
    lim = LNA_ROWS["gain"]
    for bad in (None, math.nan, math.inf, "12", True):
        assert not lim.passes(bad)
    r = spec_mod.evaluate_row(lim, {"tt": 14.0, "ff": math.nan})
    assert not r["pass"] and r["missing"] == ["ff"]
    assert not spec_mod.evaluate_row(lim, {})["pass"]


def test_kinds_and_bounds_are_stated(tmp_path):
    with pytest.raises(SetupError, match="bound must be strict or inclusive"):
        spec_mod.Limit.from_row("x", {"kind": "max", "limit": 1})
    with pytest.raises(SetupError, match="lo < hi"):
        spec_mod.Limit.from_row("x", {"kind": "window", "bound": "inclusive", "limit": [3.5, 2.5]})
    with pytest.raises(SetupError, match="rel"):
        spec_mod.Limit.from_row("x", {"kind": "match", "bound": "inclusive", "limit": 0.1})
    with pytest.raises(SetupError, match="relative_to must be larger or second"):
        spec_mod.Limit.from_row("x", {"kind": "match", "bound": "inclusive", "limit": {"rel": 0.1}})
    w = spec_mod.Limit.from_row("x", {"kind": "window", "bound": "strict", "limit": [2.5, 3.5]})
    assert not w.passes(2.5) and w.passes(2.51) and not w.passes(3.5)
    assert w.text() == "2.5 < x < 3.5"
    assert LNA_ROWS["s11"].text() == "< -10 dB" and LNA_ROWS["gain"].text() == ">= 12 dB"


def test_cpk_and_yield():
    """Cpk = distance of the mean to the nearer limit / 3 sigma, per kind."""
    g = LNA_ROWS["gain"]                                 # min 12
    st = spec_mod.mc_stats(g, [13.0, 13.2, 12.8])
    assert st["cpk"] == pytest.approx((13.0 - 12.0) / (3 * 0.2)) and st["yield_pct"] == 100.0
    s11 = LNA_ROWS["s11"]                                # max -10, strict
    st = spec_mod.mc_stats(s11, [-20.0, -10.0, -15.0])
    assert st["n_fail"] == 1 and st["yield_pct"] == pytest.approx(100 * 2 / 3) and st["worst"] == -10.0
    assert st["worst_at"] == 1
    assert st["cpk"] == pytest.approx((-10 - -15.0) / (3 * 5.0))
    se = ATT_ROWS["step_error"]                          # |x| <= 1
    assert se.cpk(0.4, 0.1) == pytest.approx(0.6 / 0.3) and se.cpk(-0.4, 0.1) == pytest.approx(0.6 / 0.3)
    assert GATES["im3_slope"].cpk(3.1, 0.1) == pytest.approx(0.4 / 0.3)


def test_monte_carlo_sample_outside_a_limit_fails_the_evaluation():
    good = {"s11": -20.0, "gain": 14.0, "nf": 1.8, "s12": -35.0, "iip3": 0.0, "supply_current": 4.2,
            "rollett_k_min": 3.0, "delta_max": 0.5, "vds_margin": 0.3}
    conds = [{"name": n, "figures": dict(good)} for n in ("tt", "ff", "ss")]
    samples = [{"seed": 1000 + i, "figures": dict(good, gain=13.0 + 0.1 * i)} for i in range(5)]
    rows = [r for r in LNA_ROWS if r != "area"]
    res = {"mode": "primary", "conditions": conds, "worst": {r: "tt" for r in rows},
           "mc": {"n": 5, "seed0": 1000, "judged": rows, "not_judged": {"area": "a layout figure"},
                  "samples": samples}}
    assert check.evaluate(res, load_spec(), load_checks(), {"mm2": 0.02})["pass"]
    samples[4]["figures"]["gain"] = 11.99
    e = check.evaluate(res, load_spec(), load_checks(), {"mm2": 0.02})
    assert not e["pass"] and e["mc_fail"] == ["gain"] and e["mc"]["gain"]["n_fail"] == 1
    assert e["mc"]["gain"]["worst_at"] == 1004 and not e["missing"]


# ------------------------------------------------------------------ gates at their call sites
@pytest.mark.parametrize("im3,fund,ok", [(2.5, 1.0, True), (3.5, 1.0, True), (2.49, 1.0, False), (3.51, 1.0, False),
                                         (3.0, 0.8, True), (3.0, 1.2, True), (3.0, 0.79, False), (3.0, 1.21, False)])
def test_two_tone_slope_windows(im3, fund, ok):
    from lna import bench
    if ok:
        bench.slopes_ok(im3, fund, "case")
    else:
        with pytest.raises(SimulationError, match="not in the weakly nonlinear region"):
            bench.slopes_ok(im3, fund, "case")


@pytest.mark.parametrize("extracted,committed,ok", [
    (100.0, 85.1, True), (100.0, 84.9, False),          # 15 % of the larger value (14.9 % / 15.1 %)
    (85.1, 100.0, True), (84.9, 100.0, False),
    (2.0, 1.01, True), (2.0, 0.99, False),              # 1 fF where 15 % is less (0.99 / 1.01 fF)
    (1.01, 2.0, True), (0.99, 2.0, False),
])
def test_lna_layout_estimate_tolerance(extracted, committed, ok):
    from lna import postlayout
    bad = postlayout.compare_estimate({"VSS-g1": extracted}, {"VSS-g1": committed})
    assert (bad == []) == ok, bad


@pytest.mark.parametrize("corner,diff,ok", [("tt", 0.10, True), ("tt", -0.10, True), ("tt", 0.101, False),
                                            ("tt", -0.101, False), ("ff", 0.25, True), ("ff", 0.251, False),
                                            ("ss", -0.25, True), ("ss", -0.251, False)])
def test_attenuator_layout_estimate_tolerance(corner, diff, ok):
    from rx import estimate
    assert estimate._tol_gate(corner).passes(diff) is ok


@pytest.mark.parametrize("committed,refit,ok", [(10.0, 11.0, True), (10.0, 11.01, False), (10.0, 9.0, True),
                                                (10.0, 8.99, False), (2.0, 2.5, True), (2.0, 2.51, False),
                                                (2.0, 1.5, True), (2.0, 1.49, False)])
def test_attenuator_estimate_refit_tolerance(committed, refit, ok):
    """10 % of the committed value, or 0.5 ohm where that is more."""
    from rx import estimate
    assert (estimate.stale({"vss_sh6": committed}, {"vss_sh6": refit}) == []) is ok


def _casc(diff):
    return [{"figures": {k: {"cascade_diff_db": {"s21": 0.01, "s11": diff if k == 2 else 0.0}} for k in range(4)}}]


@pytest.mark.parametrize("diff,ok", [(0.05, True), (0.049, True), (0.051, False)])
def test_rx_noise_cascade_s21_s11_tolerance(diff, ok):
    from rx import bench as rx_bench
    v = rx_bench.cascade_verdict(_casc(diff))
    assert v["pass"] is ok and v["worst_db"] == pytest.approx(max(diff, 0.01))


@pytest.mark.parametrize("diff,ok", [(0.05, True), (0.049, True), (0.051, False)])
def test_schematic_noise_cascade_tolerance(diff, ok):
    per = {k: {"max_abs_diff_db": 0.01, "atten_max_abs_diff_db": diff if k == 3 else 0.0} for k in range(4)}
    assert att_bench.noise_cascade_verdict(per)["pass"] is ok


@pytest.mark.parametrize("off,ok", [(0.05, True), (-0.05, True), (0.051, False), (-0.051, False)])
def test_register_written_levels(off, ok):
    """A control net 0.05 V off its level after a serial write passes,
    0.051 V fails (extracted register and co-simulated register alike)."""
    from rx import bench as rx_bench
    from atten import cosim_bench, cosim
    for k in range(4):
        want = cosim.expected_levels(k)
        for net in rx_bench.CONTROL_NETS:
            got = dict(want)
            got[net] = want[net] + off
            bad = att_bench.level_errors(got, k)
            assert (bad == []) is ok, (k, net, bad)
            assert cosim_bench.levels_pass(got, k) is ok


@pytest.mark.parametrize("field,value,ok", [
    ("gain_diff_db", 0.3, True), ("gain_diff_db", -0.3, True), ("gain_diff_db", 0.301, False),
    ("gain_diff_db", -0.301, False), ("step_diff_db", 0.3, True), ("step_diff_db", 0.301, False),
    ("step_diff_db", -0.301, False), ("half_window_diff_db", 0.0199, True), ("half_window_diff_db", 0.02, False),
    ("half_window_diff_db", -0.02, False), ("step_error_db", 1.0, True), ("step_error_db", -1.01, False)])
def test_cosimulation_gain_and_step_tolerances(field, value, ok):
    from atten import cosim_bench
    r = {"gain_diff_db": 0.01, "step_diff_db": -0.01, "half_window_diff_db": 0.001, "step_error_db": 0.05}
    r[field] = value
    assert cosim_bench.row_pass(r) is ok


def test_touchstone_round_trip_of_non_reciprocal_data(tmp_path):
    """Written and read back, every S-parameter of a non-reciprocal two-port
    (S21 = 4, S12 = 0.01) lands where it was written: an S12/S21 (or
    S11/S22) swap in the writer or the reader fails the round-trip gate."""
    from orla import twoport
    g = GATES["touchstone_roundtrip"]
    f = np.array([5.15e9, 5.25e9, 5.35e9])
    s = np.zeros((3, 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = 0.1 + 0.05j, 4.0 - 1.0j, 0.01 + 0.002j, -0.3 + 0.2j
    nz = {"nfmin_db": [1.8, 1.9, 2.0], "rn_ohm": [10.0, 11.0, 12.0], "gamma_opt": [0.2 + 0.1j] * 3}
    back = twoport.read_touchstone(twoport.write_touchstone(tmp_path / "x.s2p", f, s, "case", nz))
    assert np.allclose(back["f_hz"], f)
    for i in range(2):
        for j in range(2):
            for a, b in zip(back["s"][:, i, j], s[:, i, j]):
                assert g.passes(a.real, b.real) and g.passes(a.imag, b.imag), (i, j)
    assert not g.passes(back["s"][0, 0, 1].real, s[0, 1, 0].real)        # a swap would be seen
    assert np.allclose(back["noise"]["rn_ohm"], nz["rn_ohm"])
    # the Touchstone v1 two-port order is S11 S21 S12 S22: check the line itself
    line = next(l for l in (tmp_path / "x.s2p").read_text().splitlines() if l and l[0] not in "!#")
    assert [float(x) for x in line.split()[3:5]] == [4.0, -1.0]


def test_mim_extracted_once_tolerance():
    g = GATES["mim_extracted_once"]
    assert g.passes(210.0, 200.0) and g.passes(190.0, 200.0)
    assert not g.passes(210.1, 200.0) and not g.passes(189.9, 200.0)


def _view(f=(5.15, 5.25, 5.35)):
    """A bench result (lna.benches.run_condition's shape) of one view."""
    s = {"s11": 0.2 - 0.1j, "s21": 3.0 + 2.0j, "s12": 0.01 + 0.01j, "s22": -0.3 + 0.1j}
    return {"band": {"f_ghz": list(f), **{k: [[v.real, v.imag]] * len(f) for k, v in s.items()},
                     "nf_db": [1.9, 1.8, 1.85]},
            "figures": {"s11": -13.0, "gain": 11.1, "s12": -37.0, "s22": -10.0, "nf": 1.9, "supply_current": 4.5,
                        "vds_margin": 0.2, "rollett_k_min": 3.0, "stability_mu": 1.5}}


@pytest.mark.parametrize("figure", [f for f, _ in __import__("lna.postlayout", fromlist=["x"]).PEX_COMPARE])
def test_merged_vs_rc_tolerances(figure):
    """lna/postlayout.py compare_views: each figure of the merged view just
    inside its gate (pex_merged_*) against the full-RC view passes, just
    past fails, on both sides; the others are equal."""
    from lna import postlayout
    gname = dict(postlayout.PEX_COMPARE)[figure]
    g = GATES[gname]
    rc = _view()
    if figure in postlayout.BAND_FIGURE:          # one band point moved by d dB
        cases = [(d, True) for d in (g.limit, -g.limit)] + [(d, False) for d in (g.limit + g.eps(), -g.limit - g.eps())]
    else:                                         # the figure itself, held against RC's
        b = rc["figures"][figure]
        tol = max(g.limit["abs"], g.limit["rel"] * abs(b))
        cases = [(b + tol * (1 - 1e-3), True), (b - tol * (1 - 1e-3), True),
                 (b + tol * (1 + 1e-3), False), (b - tol * (1 + 1e-3), False)]
    for v, ok in cases:
        m = copy.deepcopy(rc)
        if figure == "nf":
            m["band"]["nf_db"][1] += v
        elif figure in postlayout.BAND_FIGURE:
            re_, im = m["band"][figure][1]
            m["band"][figure][1] = [re_ * 10 ** (v / 20), im * 10 ** (v / 20)]
        else:
            m["figures"][figure] = v
        c = postlayout.compare_views(m, rc)
        row = next(r for r in c["rows"] if r["figure"] == figure)
        assert row["pass"] is ok and c["pass"] is ok, (figure, v, row)
        assert all(r["pass"] for r in c["rows"] if r["figure"] != figure)
        if figure in postlayout.BAND_FIGURE:
            assert row["diff"] == pytest.approx(abs(v), rel=1e-9)
    with pytest.raises(Exception, match="different frequencies"):
        postlayout.compare_views(_view((5.15, 5.2, 5.35)), rc)


def test_merged_vs_rc_enters_the_signoff_verdict():
    from lna import signoff_flow as sf
    ok = {"drc": {"pass": True}, "lvs": {"match": True}, "guard_ring": {"pass": True}, "devices": {"pass": True},
          "estimate_check": {"pass": True}, "mim_check": {"pass": True}, "post_check": {"pass": True},
          "reduction_compare": {"pass": True}, "area": {"mm2": 0.02}}
    merged, rc = {"pex": {"mode": "merged"}}, {"pex": {"mode": "RC"}}
    assert sf.verdict({**ok, **merged}) and sf.verdict({**ok, **rc})  # not run: not part of the verdict
    assert sf.verdict({**ok, **merged, "pex_compare": {"pass": True}})
    assert not sf.verdict({**ok, **merged, "pex_compare": {"pass": False}})   # the signed-off view disagrees
    assert sf.verdict({**ok, **rc, "pex_compare": {"pass": False}})           # RC signed off: a measurement
    assert not sf.verdict({**ok, **rc, "post_check": {"pass": False}, "pex_compare": {"pass": True}})
    names = [c["name"] for c in sf.compare_conditions()]
    assert names == ["tt", "ss_wcs_wcs_+85C_1.14V"]


def test_reference_extraction_enters_the_signoff_verdict():
    """Where the main job extracted the view again from kpex's own entry
    point, a different netlist fails the sign-off, whatever else passes."""
    from lna import signoff_flow as sf
    ok = {"drc": {"pass": True}, "lvs": {"match": True}, "guard_ring": {"pass": True}, "devices": {"pass": True},
          "estimate_check": {"pass": True}, "mim_check": {"pass": True}, "post_check": {"pass": True},
          "pex": {"mode": "RC"}, "reduction_compare": {"pass": True}, "area": {"mm2": 0.02}}
    assert sf.verdict({**ok, "pex_reference": {"same": True, "diff": []}})
    assert not sf.verdict({**ok, "pex_reference": {"same": False, "diff": ["line 9: 'C1 a b 1f' / 'C1 a b 2f'"]}})
    assert not sf.verdict({**ok, "post_check": {"pass": False}, "pex_reference": {"same": True, "diff": []}})


def test_reduction_check_enters_the_signoff_verdict():
    """The benches run on the reduced view: a sign-off whose reduced view
    disagrees with the unreduced one, or that has no such comparison, fails
    whatever else passes."""
    from lna import signoff_flow as sf
    ok = {"drc": {"pass": True}, "lvs": {"match": True}, "guard_ring": {"pass": True}, "devices": {"pass": True},
          "estimate_check": {"pass": True}, "mim_check": {"pass": True}, "post_check": {"pass": True},
          "pex": {"mode": "RC"}, "area": {"mm2": 0.02}}
    assert sf.verdict({**ok, "reduction_compare": {"pass": True}})
    assert not sf.verdict({**ok, "reduction_compare": {"pass": False}})
    assert not sf.verdict(ok)                                               # not run: fails
    assert not sf.verdict({**ok, "post_check": {"pass": False}, "reduction_compare": {"pass": True}})


def _wide(db_s21, f=(0.1, 5.0, 44.7)):
    """A bench result's wide sweep: |S21| in dB per point, the rest 0.1."""
    amp = lambda d: [[10 ** (x / 20), 0.0] for x in d]
    return {"wide": {"f_ghz": list(f), "s11": amp([-20.0] * len(f)), "s21": amp(db_s21),
                     "s12": amp([-30.0] * len(f)), "s22": amp([-15.0] * len(f))}}


def test_wide_difference_is_the_worst_point_in_either_order():
    """lna/postlayout.py wide_difference_db (the reduced view's reported
    error to 40 GHz): the greatest |difference| over the sweep, whichever
    view comes first and wherever it sits; different sweeps or a NaN are
    errors."""
    from lna import postlayout
    a, b = _wide([13.0, 13.0, 2.0]), _wide([13.1, 12.7, 2.0])
    for x, y in ((a, b), (b, a)):
        d = postlayout.wide_difference_db(x, y)
        assert d["s21"] == pytest.approx(0.3, abs=1e-9) and d["s11"] == pytest.approx(0.0, abs=1e-12)
        assert d["f_max_ghz"] == pytest.approx(44.7)
    with pytest.raises(Exception, match="different frequencies"):
        postlayout.wide_difference_db(a, _wide([13.0, 13.0, 2.0], f=(0.1, 5.0, 40.0)))
    with pytest.raises(Exception, match="not a number"):
        postlayout.wide_difference_db(a, _wide([13.0, float("nan"), 2.0]))
