"""The attenuator's and rx_in's checks on made-up inputs (no simulation):
broken input fails by name, one item alone past its limit fails and names
it (the same item just inside passes), and every worst-value helper picks
the extreme whether it comes first or last.

atten/bench.py: check (every setting, condition of the job and Monte Carlo
sample), figures, step_errors, worst_rows, worst_conditions,
iip3_conditions, mc_yield, table, the noise-cascade verdict; rx/bench.py:
the cascade verdict, table, the serial write; rx/estimate.py: the
layout-estimate check and refit; atten/cosim_bench.py: each window's gates
and the register levels in the verdict; atten/cosim.py: the serial PWL
timing from orla/conditions.yaml."""
import copy
import math
import re

import numpy as np
import pytest

from atten import bench, cosim, cosim_bench
from orla import conditions
from orla.spec import InputError, gate
from rx import bench as rx_bench
from rx import estimate

SETTINGS = list(bench.SETTINGS)
NAN = math.nan


# ------------------------------------------------------------------ made-up results
def fig(k: int, **kw) -> dict:
    """Setting k's figures, every one inside its limit."""
    f = {"nominal_db": 6.0 * k, "gain_db": {p: 20.0 - 6 * k for p in bench.POINTS},
         "step_db": {p: 6.0 * k for p in bench.POINTS}, "step_error_db": 0.1, "s11_max_db": -18.0,
         "s22_max_db": -15.0, "nf_max_db": 2.0 + k}
    f.update(kw)
    return f


def cond(name: str) -> dict:
    return {"name": name, "figures": {k: fig(k) for k in SETTINGS}}


def sample(seed: int, at: str) -> dict:
    return {**cond(f"mc{seed}@{at}"), "condition": at, "seed": seed}


WORST_AT = "ss_bcs_wcs_-40C_1.26V"       # a CI condition of the chain (orla/conditions.yaml)


def results(mode: str = "primary", mc: bool = False) -> dict:
    """A complete results dict of a job; with mc, three samples at tt and two
    at one row's worst condition."""
    names = [c["name"] for c in bench.conditions(mode)] if mode != "post-layout" else conditions.named_spec_corners()
    res = {"mode": mode, "conditions": [cond(n) for n in names], "mc": None, "mc_worst": {}}
    if mc:
        res["worst"] = {"step_error": WORST_AT, "s11": "tt"}
        res["mc"] = {"n": 3, "seed0": 1000, "condition": "tt", "samples": [sample(1000 + i, "tt") for i in range(3)]}
        res["mc_worst"] = {WORST_AT: {"n": 2, "seed0": 1000, "condition": WORST_AT, "rows": ["step_error"],
                                      "samples": [sample(1000 + i, WORST_AT) for i in range(2)]}}
    return res


def figs_of(res: dict, name: str) -> dict:
    return next(c for c in res["conditions"] + bench.mc_samples(res) if c["name"] == name)["figures"]


def test_made_up_results_pass():
    for mode, mc in (("primary", False), ("ci", True), ("main", True), ("post-layout", False)):
        c = bench.check(results(mode, mc))
        assert c["pass"] and c["missing"] == [], (mode, c["missing"])


# ------------------------------------------------------------------ check: broken input
@pytest.mark.parametrize("k", SETTINGS)
def test_a_missing_setting_fails_the_check(k):
    """A results file without one setting at one condition (and, in another
    case, at one Monte Carlo sample) fails every row, naming it."""
    for where in ("ff", "mc1001@tt", f"mc1000@{WORST_AT}"):
        res = results("ci", mc=True)
        del figs_of(res, where)[k]
        c = bench.check(res)
        assert not c["pass"] and f"{where}: setting {k} missing" in c["missing"], c["missing"]
        assert all(f"{where}: setting {k} missing" in r["missing"] for r in c["rows"].values())


def test_a_setting_missing_everywhere_fails_the_check():
    res = results("primary")
    for c in res["conditions"]:
        del c["figures"][2]
    c = bench.check(res)
    assert not c["pass"] and {f"{n}: setting 2 missing" for n in ("tt", "ff", "ss")} <= set(c["missing"])


@pytest.mark.parametrize("mode", ["primary", "ci", "main", "post-layout"])
def test_a_missing_condition_of_the_job_fails_the_check(mode):
    res = results(mode, mc=mode in ("ci", "main"))
    gone = res["conditions"].pop(len(res["conditions"]) // 2)["name"]
    c = bench.check(res)
    assert not c["pass"] and f"condition {gone}" in c["missing"], c["missing"]


@pytest.mark.parametrize("mode", [None, "chain", ""])
def test_results_without_their_job_fail_the_check(mode):
    res = results("primary")
    if mode is None:
        del res["mode"]
    else:
        res["mode"] = mode
    c = bench.check(res)
    assert not c["pass"] and any("no known job" in m for m in c["missing"]), c["missing"]


def test_no_condition_fails_the_check():
    for conds in ([], None):
        res = results("primary")
        res["conditions"] = conds
        c = bench.check(res)
        assert not c["pass"] and "conditions: none" in c["missing"]
        assert all(r["worst"] is None and not r["pass"] for r in c["rows"].values())


def test_a_condition_twice_fails_the_check():
    """A second entry of one name must not hide the first (here the first
    is past its limit)."""
    res = results("primary")
    bad = copy.deepcopy(res["conditions"][0])
    bad["figures"][1]["step_error_db"] = 1.5
    res["conditions"].insert(0, bad)
    c = bench.check(res)
    assert not c["pass"] and "condition tt appears 2 times" in c["missing"]
    assert c["rows"]["step_error"]["worst_at"] == "tt, setting 1"


@pytest.mark.parametrize("field", ["step_error_db", "s11_max_db"])
@pytest.mark.parametrize("bad", [NAN, math.inf, None, "0.1"])
def test_a_figure_not_a_number_fails_the_check(field, bad):
    res = results("ci", mc=True)
    figs_of(res, "mc1002@tt")[3][field] = bad
    c = bench.check(res)
    row = {"step_error_db": "step_error", "s11_max_db": "s11"}[field]
    assert not c["pass"] and "mc1002@tt, setting 3" in c["rows"][row]["missing"]


def test_a_missing_figure_fails_the_check():
    res = results("primary")
    del figs_of(res, "ss")[0]["s11_max_db"]
    c = bench.check(res)
    assert not c["pass"] and c["rows"]["s11"]["missing"] == ["ss, setting 0"] and c["rows"]["step_error"]["pass"]


@pytest.mark.parametrize("case,named", [
    ("samples empty", "Monte Carlo at tt: 0 of n = 3 samples"),
    ("n 50 with 3 samples", "Monte Carlo at tt: 3 of n = 50 samples"),
    ("no count", "Monte Carlo at tt: sample count n = None"),
    ("a seed twice", "Monte Carlo at tt: a seed appears twice"),
    ("no Monte Carlo in a ci job", "Monte Carlo at tt (the ci job runs it): none"),
    ("worst block missing", f"Monte Carlo at {WORST_AT} (worst for step_error): none"),
    ("worst block empty", f"Monte Carlo at {WORST_AT}: 0 of n = 2 samples"),
    ("no worst conditions", "the worst condition of each row (where the Monte Carlo repeats): none"),
])
def test_an_incomplete_monte_carlo_fails_the_check(case, named):
    res = results("ci", mc=True)
    m = res["mc"]
    if case == "samples empty":
        m["samples"] = []
    elif case == "n 50 with 3 samples":
        m["n"] = 50
    elif case == "no count":
        del m["n"]
    elif case == "a seed twice":
        m["samples"][2]["seed"] = 1000
    elif case == "no Monte Carlo in a ci job":
        res["mc"], res["mc_worst"] = None, {}
    elif case == "worst block missing":
        res["mc_worst"] = {}
    elif case == "worst block empty":
        res["mc_worst"][WORST_AT]["samples"] = []
    elif case == "no worst conditions":
        del res["worst"]
    c = bench.check(res)
    assert not c["pass"] and any(x.startswith(named) for x in c["missing"]), c["missing"]


# ------------------------------------------------------------------ check: one item alone
@pytest.mark.parametrize("k", SETTINGS)
@pytest.mark.parametrize("sign", [1, -1])
def test_one_setting_alone_past_the_step_limit_fails(k, sign):
    """Setting k alone at one condition just past +-1 dB fails the step row
    and names it; at +-1.00 dB (inclusive) it passes; the other rows pass."""
    for v, ok in ((1.0, True), (1.01, False)):
        res = results("primary")
        figs_of(res, "ff")[k]["step_error_db"] = sign * v
        c = bench.check(res)
        r = c["rows"]["step_error"]
        assert c["pass"] is ok and r["pass"] is ok and c["rows"]["s11"]["pass"], (k, sign, v)
        assert r["worst_at"] == f"ff, setting {k}" and r["worst"] == sign * v


@pytest.mark.parametrize("name", [c["name"] for c in conditions.for_job("chain", "ci")])
def test_one_condition_alone_past_the_step_limit_fails(name):
    for v, ok in ((-1.0, True), (-1.01, False)):
        res = results("ci", mc=True)
        figs_of(res, name)[3]["step_error_db"] = v
        c = bench.check(res)
        assert c["pass"] is ok and c["rows"]["step_error"]["worst_at"] == f"{name}, setting 3"


@pytest.mark.parametrize("where", ["mc1000@tt", "mc1002@tt", f"mc1001@{WORST_AT}"])
def test_one_monte_carlo_sample_alone_past_a_limit_fails(where):
    """One sample at tt, or in the worst-condition block, past a row fails
    it; just inside passes."""
    for field, row, inside, past in (("step_error_db", "step_error", 1.0, 1.01),
                                     ("s11_max_db", "s11", -10.01, -10.0)):
        for v, ok in ((inside, True), (past, False)):
            res = results("ci", mc=True)
            figs_of(res, where)[1][field] = v
            c = bench.check(res)
            assert c["pass"] is ok and c["rows"][row]["pass"] is ok, (where, row, v)
            assert c["rows"][row]["worst_at"] == f"{where}, setting 1"


@pytest.mark.parametrize("corner", conditions.named_spec_corners())
@pytest.mark.parametrize("k", SETTINGS)
def test_rx_in_s11_one_corner_one_setting_alone_at_the_limit_fails(corner, k):
    """rx_in's S11 (post-layout results): -10.00 dB is not below -10 dB
    (strict) and fails, naming the corner and setting; -10.01 passes."""
    for v, ok in ((-10.01, True), (-10.0, False)):
        res = results("post-layout")
        figs_of(res, corner)[k]["s11_max_db"] = v
        c = bench.check(res)
        assert c["pass"] is ok and c["rows"]["s11"]["worst_at"] == f"{corner}, setting {k}", (corner, k, v)


# ------------------------------------------------------------------ figures
F_HZ = np.linspace(*bench.BAND_HZ, bench.N_F)


def per_setting(err=None, s11=None, s22=None, nf=None, at=1):
    """Made-up sp results: setting 0 at 20 dB, setting k 6k dB below, with
    the step error trace `err` (dB) and S11/S22/NF traces at setting `at`."""
    n = F_HZ.size
    out = {}
    for k in SETTINGS:
        e = np.asarray(err, float) if (err is not None and k == at) else np.zeros(n)
        s = np.zeros((n, 2, 2), complex)
        s[:, 1, 0] = 10 ** ((20.0 - 6 * k - e) / 20)
        s[:, 0, 0] = 10 ** ((np.asarray(s11, float) if (s11 is not None and k == at) else np.full(n, -18.0)) / 20)
        s[:, 1, 1] = 10 ** ((np.asarray(s22, float) if (s22 is not None and k == at) else np.full(n, -15.0)) / 20)
        s[:, 0, 1] = 0.01
        out[k] = {"f_hz": F_HZ.copy(), "s": s,
                  "nf_db": np.asarray(nf, float) if (nf is not None and k == at) else np.full(n, 2.0 + k)}
    return out


@pytest.mark.parametrize("point", [0, bench.N_F // 2, bench.N_F - 1])
@pytest.mark.parametrize("sign", [1, -1])
def test_one_in_band_point_alone_past_the_step_limit_fails(point, sign):
    """figures() takes the step error over the band: one frequency point
    alone at +-1.01 dB fails the check, naming the setting; at +-1.00 it passes."""
    for v, ok in ((1.0, True), (1.01, False)):
        err = np.full(bench.N_F, 0.2)
        err[point] = sign * v
        f = bench.figures(per_setting(err, at=2))
        assert f[2]["step_error_db"] == pytest.approx(sign * v, abs=1e-9)
        res = results("primary")
        figs_of(res, "tt")[2]["step_error_db"] = f[2]["step_error_db"]
        assert bench.check(res)["pass"] is ok


def _ends(values, extreme):
    """The same values with the extreme first and with it last."""
    rest = [v for v in values if v != extreme]
    return [extreme] + rest, rest + [extreme]


def test_figures_pick_the_extreme_in_both_orders():
    """step_error_db: the signed error of largest magnitude (a negative one
    beside a larger positive value); S11/S22/NF: the greatest."""
    n = bench.N_F
    base = list(np.linspace(0.1, 0.6, n - 1))
    for order in _ends(base + [-0.9], -0.9):
        assert bench.figures(per_setting(order, at=3))[3]["step_error_db"] == pytest.approx(-0.9, abs=1e-9)
    for order in _ends(base + [0.95], 0.95):
        assert bench.figures(per_setting(order, at=3))[3]["step_error_db"] == pytest.approx(0.95, abs=1e-9)
    low = list(np.linspace(-25.0, -20.0, n - 1))
    for order in _ends(low + [-11.0], -11.0):
        f = bench.figures(per_setting(s11=order, s22=order, at=1))[1]
        assert f["s11_max_db"] == pytest.approx(-11.0) and f["s22_max_db"] == pytest.approx(-11.0)
    for order in _ends(list(np.linspace(2.0, 2.5, n - 1)) + [3.1], 3.1):
        assert bench.figures(per_setting(nf=order, at=0))[0]["nf_max_db"] == pytest.approx(3.1)


def test_figures_refuse_broken_input():
    p = per_setting()
    del p[0]
    with pytest.raises(InputError, match="setting 0 missing"):
        bench.figures(p)
    p = per_setting()
    p[1]["nf_db"][4] = NAN
    with pytest.raises(InputError, match=r"setting 1 NF: not a finite number at .*GHz"):
        bench.figures(p)
    p = per_setting()
    p[2]["s"][7, 1, 0] = NAN
    with pytest.raises(InputError, match="setting 2"):
        bench.figures(p)
    p = per_setting()
    p[3]["f_hz"] = p[3]["f_hz"][:-1]
    with pytest.raises(InputError, match="setting 3 is not on setting 0's"):
        bench.figures(p)
    p = {k: {"f_hz": np.array([]), "s": np.zeros((0, 2, 2), complex)} for k in SETTINGS}
    with pytest.raises(InputError, match="no frequency point"):
        bench.figures(p)
    p = per_setting()
    p[4] = p[3]
    with pytest.raises(InputError, match="unknown settings"):
        bench.figures(p)


# ------------------------------------------------------------------ step_errors, worst rows, worst conditions
def test_step_errors_in_both_orders():
    for first in (True, False):
        res = results("ci", mc=True)
        names = [c["name"] for c in res["conditions"]]
        at = names[0] if first else names[-1]
        for n in names:
            figs_of(res, n)[1]["step_error_db"] = 0.5
            figs_of(res, n)[2]["step_error_db"] = -0.5
        figs_of(res, at)[1]["step_error_db"] = -0.8          # negative, largest magnitude
        figs_of(res, at)[2]["step_error_db"] = 0.9
        last = bench.mc_samples(res)[0 if first else -1]["name"]
        figs_of(res, last)[3]["step_error_db"] = -0.7
        e = bench.step_errors(res)
        assert e == {0: 0.1, 1: -0.8, 2: 0.9, 3: -0.7}, (first, e)


def test_step_errors_refuse_broken_input():
    res = results("ci", mc=True)
    del figs_of(res, f"mc1001@{WORST_AT}")[0]
    with pytest.raises(InputError, match=f"mc1001@{re.escape(WORST_AT)}: setting 0 missing"):
        bench.step_errors(res)
    res = results("primary")
    figs_of(res, "ss")[2]["step_error_db"] = NAN
    with pytest.raises(InputError, match="step error of setting 2: not a finite number at ss"):
        bench.step_errors(res)
    with pytest.raises(InputError, match="no condition"):
        bench.step_errors({"mode": "primary", "conditions": []})


def _rows(res):
    return {r["row"]: r for r in bench.worst_rows(res)}


def test_worst_rows_in_both_orders():
    for at in ("tt", "ss"):
        res = results("primary")
        for n in ("tt", "ff", "ss"):
            figs_of(res, n)[2]["step_error_db"] = 0.3
            figs_of(res, n)[2]["s11_max_db"] = -16.0
        figs_of(res, at)[2]["step_error_db"] = -0.6
        figs_of(res, at)[2]["s11_max_db"] = -12.0
        r = _rows(res)
        assert r["step_error"]["worst_at"] == (at, "setting 2") and r["step_error"]["worst"] == -0.6
        assert r["s11"]["worst_at"] == (at, "setting 2") and r["s11"]["worst"] == -12.0
        assert r["step_error"]["pass"] and r["s11"]["pass"]


def test_worst_rows_fail_on_a_missing_setting_or_condition():
    res = results("primary")
    del figs_of(res, "ff")[0]
    r = _rows(res)
    assert not r["step_error"]["pass"] and "ff: setting 0 missing" in r["step_error"]["missing"]
    res = results("main")
    res["conditions"] = res["conditions"][:5]
    r = _rows(res)
    assert not r["s11"]["pass"] and f"condition {conditions.space()[5]['name']}" in r["s11"]["missing"]
    res["conditions"] = []
    assert not any(x["pass"] for x in bench.worst_rows(res))


def test_worst_conditions_in_both_orders():
    """Over the conditions in the order of the condition space: the
    extreme at the first (tt) and at the last one."""
    names = [c["name"] for c in conditions.for_job("chain", "ci")]
    for at in (names[0], names[-1]):
        conds = [cond(n) for n in names]
        for c in conds:
            c["figures"][3]["step_error_db"] = -0.4
            c["figures"][0]["s11_max_db"] = -17.0
        next(c for c in conds if c["name"] == at)["figures"][3]["step_error_db"] = -0.95
        next(c for c in conds if c["name"] == at)["figures"][0]["s11_max_db"] = -11.0
        for order in (conds, conds[::-1]):
            assert bench.worst_conditions(order) == {"step_error": at, "s11": at}


def test_worst_conditions_refuse_broken_input():
    conds = [cond(n) for n in ("tt", "ff", "ss")]
    del conds[1]["figures"][3]
    with pytest.raises(InputError, match="ff: setting 3 missing"):
        bench.worst_conditions(conds)
    conds = [cond(n) for n in ("tt", "ff", "ss")]
    conds[2]["figures"][1]["s11_max_db"] = NAN
    with pytest.raises(InputError, match="worst condition of s11: not a finite number at ss, setting 1"):
        bench.worst_conditions(conds)
    with pytest.raises(InputError, match="no condition"):
        bench.worst_conditions([])


def test_iip3_conditions_take_the_greatest_setting_0_gain():
    """The condition whose setting-0 gain (its least over the band's points)
    is greatest, first or last; a condition whose best point is higher but
    whose least is lower is not it."""
    extra = ["ss_wcs_wcs_-40C_1.26V", "ff_bcs_wcs_-40C_1.26V", "ss_typ_wcs_-40C_1.14V"]
    for top in (extra[0], extra[-1]):
        conds = [cond(n) for n in ["tt", "ff", "ss"] + extra]
        for c in conds:
            c["figures"][0]["gain_db"] = {"5.15": 19.0, "5.25": 19.5, "5.35": 19.2}
        other = next(c for c in conds if c["name"] == (extra[1]))
        other["figures"][0]["gain_db"] = {"5.15": 25.0, "5.25": 18.0, "5.35": 25.0}
        next(c for c in conds if c["name"] == top)["figures"][0]["gain_db"] = {"5.15": 20.5, "5.25": 21.0,
                                                                              "5.35": 20.6}
        for order in (conds, conds[::-1]):
            assert bench.iip3_conditions(order) == ["tt", "ff", "ss", top]


def test_iip3_conditions_refuse_broken_input():
    conds = [cond(n) for n in ("tt", "ff", "ss")]
    del conds[2]["figures"][0]
    with pytest.raises(InputError, match="ss: setting 0 missing"):
        bench.iip3_conditions(conds)
    conds = [cond(n) for n in ("tt", "ff", "ss")]
    conds[1]["figures"][0]["gain_db"]["5.35"] = NAN
    with pytest.raises(InputError, match="ff setting-0 gain: not a finite number at 5.35"):
        bench.iip3_conditions(conds)
    with pytest.raises(InputError, match="no condition"):
        bench.iip3_conditions([])


# ------------------------------------------------------------------ Monte Carlo yield, table
def test_mc_yield_worst_in_both_orders():
    for first in (True, False):
        samples = [sample(1000 + i, "tt") for i in range(4)]
        at = samples[0 if first else -1]["figures"]
        at[2]["step_error_db"] = -0.7
        at[1]["s11_max_db"] = -12.5
        y = bench.mc_yield({}, samples=samples)
        assert y["step_error, setting 2"]["worst"] == -0.7 and y["s11, setting 1"]["worst"] == -12.5
        assert y["step_error, setting 2"]["n"] == 4 and y["step_error, setting 2"]["yield_pct"] == 100.0


def test_mc_yield_refuses_broken_input():
    samples = [sample(1000 + i, "tt") for i in range(3)]
    del samples[1]["figures"][0]
    with pytest.raises(InputError, match="mc1001@tt: setting 0 missing"):
        bench.mc_yield({}, samples=samples)
    samples = [sample(1000 + i, "tt") for i in range(3)]
    samples[2]["figures"][3]["s11_max_db"] = NAN
    with pytest.raises(InputError, match="Monte Carlo s11, setting 3: not a finite number at mc1002@tt"):
        bench.mc_yield({}, samples=samples)
    with pytest.raises(InputError, match="no samples"):
        bench.mc_yield({}, samples=[])
    with pytest.raises(InputError, match="no Monte Carlo at tt"):
        bench.mc_yield({"mc": None})


def _table_row(text: str, k: int) -> list[str]:
    line = next(l for l in text.splitlines() if l.startswith(f"| {k} |"))
    return [x.strip() for x in line.strip("|").split("|")]


def test_atten_table_in_both_orders():
    """The worst error columns (signed, largest magnitude) and S11/S22 max."""
    for first in (True, False):
        res = results("primary", mc=True)
        res["mc_worst"], res["worst"] = {}, {"step_error": "tt", "s11": "tt"}
        conds, samples = res["conditions"], res["mc"]["samples"]
        c, s = conds[0 if first else -1], samples[0 if first else -1]
        c["figures"][2].update(step_error_db=-0.66, s11_max_db=-12.3, s22_max_db=-11.7)
        s["figures"][2].update(step_error_db=0.77, s22_max_db=-10.4)
        row = _table_row(bench.table(res), 2)
        head = [x.strip() for x in bench.table(res).splitlines()[0].strip("|").split("|")]
        got = dict(zip(head, row))
        assert got["worst err (corners)"] == "-0.66" and got["worst err (MC)"] == "+0.77"
        assert got["S11 max"] == "-12.3" and got["S22 max"] == "-10.4"


def test_rx_table_in_both_orders():
    for first in (True, False):
        res = results("post-layout")
        c = res["conditions"][0 if first else -1]
        c["figures"][1].update(step_error_db=-0.55, s11_max_db=-13.1, s22_max_db=-12.2)
        head = [x.strip() for x in rx_bench.table(res).splitlines()[0].strip("|").split("|")]
        got = dict(zip(head, _table_row(rx_bench.table(res), 1)))
        assert got["worst err"] == "-0.55" and got["S11 max"] == "-13.1" and got["S22 max"] == "-12.2"


def test_tables_refuse_a_missing_setting():
    res = results("post-layout")
    del res["conditions"][1]["figures"][3]
    with pytest.raises(InputError, match="ff: setting 3 missing"):
        rx_bench.table(res)
    with pytest.raises(InputError, match="ff: setting 3 missing"):
        bench.table(res)


# ------------------------------------------------------------------ noise cascade (schematic): two terms
def nc_per():
    return {k: {"max_abs_diff_db": 0.01, "atten_max_abs_diff_db": 0.02} for k in SETTINGS}


def _nc(k, term, v):
    """The noise-cascade terms with one (setting k, term) at v."""
    per = nc_per()
    per[k][term] = v
    return per


@pytest.mark.parametrize("term", list(bench.CASCADE_TERMS))
@pytest.mark.parametrize("k", SETTINGS)
def test_noise_cascade_one_term_alone_past_its_gate_fails(term, k):
    lim = gate("noise_cascade_db").limit
    for v, ok in ((lim, True), (lim + 0.001, False)):
        r = bench.noise_cascade_verdict(_nc(k, term, v))
        assert r["pass"] is ok and r["worst_at"] == f"setting {k}, {bench.CASCADE_TERMS[term]}" and r["worst_db"] == v



@pytest.mark.parametrize("where", [(0, "max_abs_diff_db"), (3, "atten_max_abs_diff_db"), (2, "max_abs_diff_db")])
def test_noise_cascade_nan_anywhere_is_named(where):
    per = _nc(*where, NAN)
    with pytest.raises(InputError, match=f"setting {where[0]}, {bench.CASCADE_TERMS[where[1]]}"):
        bench.noise_cascade_verdict(per)


def test_noise_cascade_missing_setting_or_term_is_named():
    per = nc_per()
    del per[2]
    with pytest.raises(InputError, match="setting 2 missing"):
        bench.noise_cascade_verdict(per)
    per = nc_per()
    del per[1]["atten_max_abs_diff_db"]
    with pytest.raises(InputError, match="setting 1, Twiss"):
        bench.noise_cascade_verdict(per)
    with pytest.raises(InputError, match="setting 0 missing"):
        bench.noise_cascade_verdict({})


def test_noise_cascade_verdict_in_both_orders():
    for k in (0, 3):
        r = bench.noise_cascade_verdict(_nc(k, "atten_max_abs_diff_db", 0.04))
        assert r["worst_db"] == 0.04 and r["worst_at"] == f"setting {k}, Twiss vs simulated attenuator NF"


def test_max_abs_diff_over_the_band():
    """Both orders; a NaN at any point, traces of unequal length, an empty
    trace: an InputError naming the trace."""
    for a in ([0.3, 0.0, 0.1, 0.05], [0.05, 0.1, 0.0, -0.3]):
        assert bench.max_abs_diff(a, np.zeros(4), "x") == pytest.approx(0.3)
    with pytest.raises(InputError, match="setting 1, cascaded: not a finite number at 2"):
        bench.max_abs_diff([1.0, 1.0, NAN, 1.0], np.ones(4), "setting 1, cascaded")
    with pytest.raises(InputError, match="3 against 4 points"):
        bench.max_abs_diff([1.0, 1.0, 1.0], np.ones(4), "y")
    with pytest.raises(InputError, match="no values"):
        bench.max_abs_diff([], [], "z")


# ------------------------------------------------------------------ noise cascade (rx_in): S21 and S11 terms
def rx_conds(over=None):
    conds = [{"name": n, "figures": {k: {"cascade_diff_db": {"s21": 0.01, "s11": 0.02}} for k in SETTINGS}}
             for n in conditions.named_spec_corners()]
    for (n, k, term), v in (over or {}).items():
        next(c for c in conds if c["name"] == n)["figures"][k]["cascade_diff_db"][term] = v
    return conds


@pytest.mark.parametrize("term", list(rx_bench.CASCADE_TERMS))
@pytest.mark.parametrize("corner", conditions.named_spec_corners())
@pytest.mark.parametrize("k", SETTINGS)
def test_rx_cascade_one_term_alone_past_its_gate_fails(term, corner, k):
    lim = gate("rx_cascade_db").limit
    for v, ok in ((lim, True), (lim + 0.001, False)):
        r = rx_bench.cascade_verdict(rx_conds({(corner, k, term): v}))
        assert r["pass"] is ok and r["worst_at"] == f"{corner}, setting {k}, {term}" and r["worst_db"] == v


def test_rx_cascade_in_both_orders_and_broken_input():
    for corner in ("tt", "ss"):
        r = rx_bench.cascade_verdict(rx_conds({(corner, 2, "s11"): 0.03}))
        assert r["worst_at"] == f"{corner}, setting 2, s11" and r["worst_db"] == 0.03
    with pytest.raises(InputError, match="ff, setting 1, s21: nan"):
        rx_bench.cascade_verdict(rx_conds({("ff", 1, "s21"): NAN}))
    conds = rx_conds()
    del conds[2]["figures"][3]["cascade_diff_db"]["s11"]
    with pytest.raises(InputError, match="ss, setting 3, s11: None"):
        rx_bench.cascade_verdict(conds)
    conds = rx_conds()
    del conds[1]["figures"][0]
    with pytest.raises(InputError, match="ff: setting 0 missing"):
        rx_bench.cascade_verdict(conds)
    with pytest.raises(InputError, match="no condition"):
        rx_bench.cascade_verdict([])


# ------------------------------------------------------------------ layout estimate
def steps(over=None):
    d = {c: {k: 6.0 * k - 0.2 for k in (1, 2, 3)} for c in conditions.named_spec_corners()}
    for (c, k), v in (over or {}).items():
        d[c][k] = v
    return d


@pytest.mark.parametrize("corner", conditions.named_spec_corners())
@pytest.mark.parametrize("k", [1, 2, 3])
@pytest.mark.parametrize("sign", [1, -1])
def test_layout_estimate_one_row_alone_past_its_gate_fails(corner, k, sign):
    """atten_estimate_tt_db (0.10 dB) at tt, atten_estimate_corner_db (0.25
    dB) at ff/ss, each side: one row alone just past fails and is the worst;
    at the limit it passes."""
    lim = gate("atten_estimate_tt_db" if corner == "tt" else "atten_estimate_corner_db").limit
    post = steps()
    for d, ok in ((lim, True), (lim + 0.001, False)):
        sch = steps({(corner, k): post[corner][k] + sign * d})
        r = estimate.judge(post, sch)
        bad = [(x["corner"], x["setting"]) for x in r["rows"] if not x["pass"]]
        assert r["pass"] is ok and bad == ([] if ok else [(corner, k)]), (corner, k, sign, d)
        assert r["worst_at"] == f"{corner} setting {k}" and r["worst_diff_db"] == pytest.approx(d)
        assert len(r["rows"]) == 9 and r["tol_db"] == {"tt": 0.10, "ff": 0.25, "ss": 0.25}


def test_layout_estimate_worst_in_both_orders():
    post = steps()
    for corner, k in (("tt", 1), ("ss", 3)):
        r = estimate.judge(post, steps({(corner, k): post[corner][k] - 0.09}))
        assert r["worst_at"] == f"{corner} setting {k}" and r["worst_diff_db"] == pytest.approx(0.09)


def test_layout_estimate_refuses_broken_input():
    post = steps()
    del post["ff"]
    with pytest.raises(InputError, match="post-layout step at ff setting 1"):
        estimate.judge(post, steps())
    sch = steps()
    del sch["ss"][2]
    with pytest.raises(InputError, match="schematic \\+ estimate step at ss setting 2"):
        estimate.judge(steps(), sch)
    with pytest.raises(InputError, match="post-layout step at tt setting 3"):
        estimate.judge(steps({("tt", 3): NAN}), steps())
    band = {k: {"s21_db": [20.0 - 6 * k] * 3} for k in SETTINGS}
    assert estimate._band_mean_steps(band) == {1: 6.0, 2: 12.0, 3: 18.0}
    del band[0]
    with pytest.raises(InputError, match="setting 0 missing"):
        estimate._band_mean_steps(band)
    with pytest.raises(InputError, match="'ff' has no band traces"):
        estimate.post_steps({"conditions": [{"name": "ff"}]})


@pytest.mark.parametrize("key", list(bench.ESTIMATE_KEYS))
@pytest.mark.parametrize("sign", [1, -1])
def test_layout_estimate_refit_one_element_alone_past_fails(key, sign):
    """atten_estimate_refit (10 % or 0.5 ohm): one element alone moved just
    past is the one named; just inside nothing is."""
    committed = {"vss_sh6": 9.6, "vss_sh12": 4.4}         # 10 % of 9.6 ohm; 0.5 ohm at 4.4 ohm
    lim = gate("atten_estimate_refit").limit
    tol = max(lim["abs"], lim["rel"] * committed[key])
    for f, ok in ((0.999, True), (1.001, False)):
        fitted = dict(committed)
        fitted[key] = committed[key] + sign * tol * f
        st = estimate.stale(committed, fitted)
        assert (st == []) is ok and all(s.startswith(key) for s in st), (key, sign, f, st)
    fitted = dict(committed)
    del fitted[key]
    assert estimate.stale(committed, fitted)[0].startswith(f"{key}: committed")
    with pytest.raises(InputError, match="no element"):
        estimate.stale({}, {})


# ------------------------------------------------------------------ co-simulation
def cosim_row(i=1, code=1, **kw):
    r = {"index": i, "code": code, "gain_diff_db": 0.01, "step_diff_db": -0.01, "half_window_diff_db": 0.001,
         "step_error_db": 0.05}
    r.update(kw)
    return r


@pytest.mark.parametrize("field,inside,past", [
    ("gain_diff_db", [0.3, -0.3], [0.301, -0.301]),
    ("step_diff_db", [0.3, -0.3], [0.301, -0.301]),
    ("half_window_diff_db", [0.0199, -0.0199], [0.02, -0.02]),          # cosim_settled_db: strict
    ("step_error_db", [1.0, -1.0], [1.01, -1.01]),
])
def test_cosim_window_one_gate_alone_past_fails(field, inside, past):
    for v in inside:
        assert cosim_bench.row_pass(cosim_row(**{field: v})), (field, v)
    for v in past + [NAN, None]:
        f = cosim_bench.row_failures(cosim_row(**{field: v}))
        assert len(f) == 1 and f[0].startswith(f"window 1 (code 1): {field} = "), (field, v, f)


def _writes(codes):
    return [{"code": c, "after": cosim.expected_levels(c)} for c in codes]


def _windows(codes):
    return [cosim_row(i, c) for i, c in enumerate([0] + list(codes))]


def test_cosim_verdict_holds_every_window_and_the_register_levels():
    codes = (1, 2, 3, 0)
    assert cosim_bench.verdict(_windows(codes), _writes(codes), codes)["pass"]
    for i in range(5):                                            # one window alone past
        rows = _windows(codes)
        rows[i]["step_diff_db"] = 0.31
        v = cosim_bench.verdict(rows, _writes(codes), codes)
        assert not v["pass"] and len(v["failures"]) == 1 and v["failures"][0].startswith(f"window {i} ")
    for i, c in enumerate(codes):                                 # one write's level alone off
        for net in cosim.CONTROLS:
            for off, ok in ((0.05, True), (-0.05, True), (0.051, False), (-0.051, False)):
                w = _writes(codes)
                w[i]["after"][net] += off
                v = cosim_bench.verdict(_windows(codes), w, codes)
                assert v["pass"] is ok and v["control_levels_ok"] is ok, (i, net, off)
                if not ok:
                    assert len(v["failures"]) == 1 and v["failures"][0].startswith(f"write {i + 1} (code {c}): {net}")


def test_cosim_verdict_fails_on_a_missing_window_write_or_level():
    codes = (1, 2)
    v = cosim_bench.verdict(_windows(codes)[:-1], _writes(codes), codes)
    assert not v["pass"] and v["failures"][0].startswith("windows of codes [0, 1], expected [0, 1, 2]")
    v = cosim_bench.verdict(_windows(codes), _writes(codes)[:1], codes)
    assert not v["pass"] and v["failures"][0].startswith("writes of codes [1], expected [1, 2]")
    w = _writes(codes)
    del w[1]["after"]["sw12_off"]
    v = cosim_bench.verdict(_windows(codes), w, codes)
    assert not v["pass"] and "sw12_off = None V" in v["failures"][0]
    w = _writes(codes)
    w[0]["after"]["sw6_on"] = NAN
    assert not cosim_bench.verdict(_windows(codes), w, codes)["pass"]
    assert not cosim_bench.verdict([], [], ())["pass"]


# ------------------------------------------------------------------ serial timing of the PWL writers
SER = conditions.serial()


def _edges(pts, rising=True):
    """Start times of the rising (or falling) edges of a PWL point list."""
    out = []
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t1 > t0 and ((v1 > v0) if rising else (v1 < v0)):
            out.append(t0)
    return out


def _changes(pts):
    return [t0 for (t0, v0), (t1, v1) in zip(pts, pts[1:]) if t1 > t0 and v1 != v0]


def _parse_rx(text):
    body = text[text.index("(") + 1:text.rindex(")")].split()
    return [(float(t.rstrip("n")), float(v)) for t, v in zip(body[::2], body[1::2])]


def _parse_cosim(line):
    body = line[line.index("(") + 1:line.rindex(")")].split()
    return [(float(t) * 1e9, float(v)) for t, v in zip(body[::2], body[1::2])]


def _timing(w: dict) -> dict:
    """Serial timing measured on PWL points (ns) of clk, rst_n, sdata, load."""
    rise = _edges(w["clk"])
    data = sorted(set(_changes(w["sdata"]) + _changes(w["load"])))
    edge = {round(t1 - t0, 9) for p in w.values() for (t0, v0), (t1, v1) in zip(p, p[1:]) if v0 != v1 and t1 > t0}
    return {"period": set(np.round(np.diff(rise), 9)), "setup": {round(min(r - d for r in rise if r > d), 9)
                                                                  for d in data},
            "hold": {round(d - max(r for r in rise if r < d), 9) for d in data if any(r < d for r in rise)},
            "edge": edge, "reset_release": _edges(w["rst_n"]), "t_load": [r for r in rise if any(
                t0 <= r < t1 or (t0 <= r and v0 > 0) for (t0, v0), (t1, v1) in zip(w["load"], w["load"][1:])
                if v0 > 0)]}


def test_both_pwl_writers_follow_the_conditions_file():
    """The rx_in write bench and the co-simulation drive the serial timing
    of orla/conditions.yaml: clock period, setup, hold, edges, reset cycles
    (rst_n released at reset_cycles periods) and settle cycles (the run
    ends settle_cycles periods after the load cycle); the source names are
    clk, rst_n, sdata, load."""
    T, su, ho, e = SER["clock_period_ns"], SER["data_setup_ns"], SER["data_hold_ns"], SER["edge_ns"]
    assert cosim.PERIOD_S == T * 1e-9 and cosim.SETUP_S == su * 1e-9 and cosim.HOLD_S == ho * 1e-9
    assert cosim.EDGE_S == e * 1e-9 and cosim.SETTLE_CYCLES == SER["settle_cycles"]
    assert cosim.RESET_CYCLES == SER["reset_cycles"]
    for k in SETTINGS:
        src, t_end = rx_bench.write_sequence(k)
        assert set(src) == {"clk", "rst_n", "sdata", "load"}
        w = {n: _parse_rx(v) for n, v in src.items()}
        seq = cosim.write_sequence([k])
        lines = {l.split()[1]: l for l in seq.text.splitlines() if l.startswith("V_")}
        assert set(lines) == set(src)
        wc = {n: _parse_cosim(l) for n, l in lines.items()}
        for name, ws in (("rx", w), ("cosim", wc)):
            tm = _timing(ws)
            assert tm["period"] == {T} and tm["setup"] == {su} and tm["hold"] == {T - su}, (name, tm)
            assert min(tm["hold"]) >= ho and tm["edge"] == {e}, (name, tm)
            assert tm["reset_release"] == [SER["reset_cycles"] * T], (name, tm)
        load_edge = (SER["reset_cycles"] + 2) * T + su
        assert seq.t_load == [pytest.approx(load_edge * 1e-9)]
        assert t_end == pytest.approx((SER["reset_cycles"] + 3 + SER["settle_cycles"]) * T)
        assert seq.t_stop == pytest.approx(t_end * 1e-9)
        # the same waveforms apart from rst_n's start (rx: in reset from t = 0)
        for n in ("clk", "sdata", "load"):
            a, b = (np.array([p for p in x[n] if p[0] < t_end]) for x in (w, wc))
            assert a.shape == b.shape and np.allclose(a, b, atol=1e-6), n
        assert w["rst_n"][0] == (0.0, 0.0)
        assert np.allclose(wc["rst_n"][:2], [(0.0, bench.VDD_V), (cosim.RESET_ASSERT_FRACTION * T, bench.VDD_V)])


def test_serial_steps_scale_with_the_timing_given():
    """Another period, setup and hold move every edge with them; a setup
    and hold that do not fit in the period are refused."""
    st = cosim.serial_steps([2], 40.0, 12.0, 20.0, settle=3, reset_cycles=2)
    w = st["waves"]
    rise = [t for t, b in w["clk"] if b == 1]
    assert rise[:3] == [12.0, 52.0, 92.0] and st["t_load"] == [4 * 40.0 + 12.0]
    assert st["t_stop"] == (2 + 3 + 3) * 40.0 and w["rst_n"][-1] == (80.0, 1)
    assert [t for t, b in w["sdata"]][1:] == [80.0, 120.0, 160.0]
    with pytest.raises(ValueError, match="do not fit in the clock period"):
        cosim.serial_steps([1], 10.0, 6.0, 5.0)
    with pytest.raises(ValueError, match="codes"):
        cosim.serial_steps([4], 10.0, 5.0, 5.0)
