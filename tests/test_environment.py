"""The LNA in its chip environment (orla/conditions.yaml environment,
lna/environment.py): the environment as the conditions file states it, the
embedding against closed forms and against ngspice's own S-parameters of the
harness with the environment in it, the stability gate (mu and mu' > 1 at
every condition and point) on both sides of its limit, the schematic view's
sweep in CI and the extracted view's from the sign-off, every failing point
a listed miss, and the planted fault the gate must catch."""
import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from lna import environment as E
from orla import conditions, twoport, unmet
from orla.env import SetupError
from orla.ngspice import SimulationError
from orla.signoff import SignoffError
from timing import TIMES

ROOT = Path(__file__).resolve().parents[1]
SZ = json.loads((ROOT / "lna/sizes.json").read_text())
COMMITTED = ROOT / "lna" / "environment_results.json"


# ------------------------------------------------------------------ the environment as stated
def test_environment_is_the_conditions_files():
    e = conditions.environment()
    assert e["supply"]["bondwire_nh"][0] == 0 and e["supply"]["bondwire_nh"][-1] >= 2.0    # 0 to at least 2 nH
    assert e["supply"]["pad_ff"] > 0 and e["ground"]["common_nh"][0] == 0
    assert e["supply"]["nominal_nh"] in e["supply"]["bondwire_nh"]
    assert e["ground"]["nominal_nh"] in e["ground"]["common_nh"]
    f1, f2, ppd = E.sweep_f_hz()
    assert f1 == pytest.approx(0.1e9) and 40e9 <= f2 < 40e9 * 10 ** (1 / ppd)
    names = [c["name"] for c in conditions.environment_conditions()]
    # the nominal condition, then every MOS corner at the temperature and supply extremes
    assert names[0] == "tt" and len(names) == 1 + 5 * 2 * 2
    t, v = conditions.temperatures(), conditions.supplies()
    for c in conditions.environment_conditions()[1:]:
        assert c["temp_c"] in (min(t), max(t)) and c["vdd"] in (v[0], v[-1])
    assert {c["corner"].split("_")[0] for c in conditions.environment_conditions()} == {"tt", "ff", "ss", "sf", "fs"}
    assert len(E.grid()) == len(e["supply"]["bondwire_nh"]) * len(e["ground"]["common_nh"])


@pytest.mark.parametrize("path,value,why", [
    (("supply", "bondwire_nh"), [0.5, 1.0], "rise from 0"),
    (("supply", "bondwire_nh"), [0.0, 2.0, 1.0], "rise from 0"),
    (("supply", "bondwire_nh"), [0.0, float("nan")], "non-negative number"),
    (("supply", "nominal_nh"), 0.7, "not one of"),
    (("ground", "common_nh"), [0.0, -0.1], "non-negative number"),
    (("supply", "pad_ff"), "80 fF", "non-negative number"),
    (("rf_port_ohm",), 0, "positive number"),
    (("stability_sweep", "f_max_ghz"), 0.05, "f_min_ghz is not below"),
    (("bias",), None, "bias is missing"),
])
def test_a_garbled_environment_is_refused(path, value, why):
    doc = copy.deepcopy(conditions.load())
    d = doc["environment"]
    for k in path[:-1]:
        d = d[k]
    if value is None:
        del d[path[-1]]
    else:
        d[path[-1]] = value
    with pytest.raises(SetupError, match=why):
        conditions.environment(doc)
    del doc["environment"]
    with pytest.raises(SetupError, match="environment .* is missing"):
        conditions.environment(doc)


# ------------------------------------------------------------------ the embedding against closed forms
F = np.array([1e9, 5e9, 20e9])
W = 2 * np.pi * F


def s_of_z(z, z0=50.0):
    return (z - z0) / (z + z0)


def block(y_in_vss=0.0, y_in_vdd=0.0, y_out_vss=0.0, n=len(F)):
    """A linear block's admittance matrix (RFIN, RFOUT, VDD to VSS) from
    three branch admittances, at n frequencies."""
    y = np.zeros((n, 3, 3), complex)
    y[:, 0, 0] += y_in_vss + y_in_vdd
    y[:, 0, 2] -= y_in_vdd
    y[:, 2, 0] -= y_in_vdd
    y[:, 2, 2] += y_in_vdd
    y[:, 1, 1] += y_out_vss
    return y


def test_embedding_ideal_environment_is_the_block():
    """No inductance and no pad: VDD and VSS are the RF ground."""
    g = 1 / 30.0
    s = E.embed(F, block(y_in_vss=g, y_in_vdd=1 / 70.0, y_out_vss=1 / 120.0), conditions.environment_point(0, 0) |
                {"pad_ff": 0.0})
    assert s[:, 0, 0] == pytest.approx(s_of_z(1 / (g + 1 / 70.0)) * np.ones(3))
    assert s[:, 1, 1] == pytest.approx(s_of_z(120.0) * np.ones(3))
    assert abs(s[:, 0, 1]).max() < 1e-12 and abs(s[:, 1, 0]).max() < 1e-12


def test_embedding_ground_inductance_is_in_series_with_the_ground_branch():
    """A branch RFIN-VSS of 30 ohm with L_gnd in its return: Z_in = 30 + jwL."""
    lg = 0.2e-9
    p = conditions.environment_point(0.0, lg * 1e9) | {"pad_ff": 0.0}
    s = E.embed(F, block(y_in_vss=1 / 30.0), p)
    assert s[:, 0, 0] == pytest.approx(s_of_z(30 + 1j * W * lg), rel=1e-9)
    # the same branch to VDD instead sees the bondwire, not the ground inductance
    s2 = E.embed(F, block(y_in_vdd=1 / 30.0), p)
    assert s2[:, 0, 0] == pytest.approx(s_of_z(30.0 * np.ones(3)), rel=1e-9)


def test_embedding_supply_bondwire_and_pad():
    """A branch RFIN-VDD of 30 ohm: Z_in = 30 + (R + jwL) || 1/(jwC_pad)
    (the pad from VDD to VSS, VSS the RF ground)."""
    p = conditions.environment_point(1.0, 0.0)
    zb = p["r_supply_ohm"] + 1j * W * p["supply_nh"] * 1e-9
    zc = 1 / (1j * W * p["pad_ff"] * 1e-15)
    s = E.embed(F, block(y_in_vdd=1 / 30.0), p)
    assert s[:, 0, 0] == pytest.approx(s_of_z(30 + zb * zc / (zb + zc)), rel=1e-9)
    # supply and ground inductance exchanged: a different answer (the two are not confused)
    q = conditions.environment_point(0.0, 1.0)
    assert not np.allclose(E.embed(F, block(y_in_vdd=1 / 30.0), q)[:, 0, 0], s[:, 0, 0])


def test_mu_prime_is_mu_of_the_two_port_turned_round():
    rng = np.random.default_rng(7)
    s = 0.6 * (rng.normal(size=(5, 2, 2)) + 1j * rng.normal(size=(5, 2, 2)))
    flipped = s[:, ::-1, ::-1]
    assert twoport.mu_prime(s) == pytest.approx(twoport.mu(flipped))
    assert not np.allclose(twoport.mu_prime(s), twoport.mu(s))


# ------------------------------------------------------------------ the gate
def fake(points_by_condition):
    """Sweep results: {condition: [(supply, ground, mu, mu2)]}."""
    return [{"name": c, "points": [{"supply_nh": s, "ground_nh": g, "mu_min": m, "f_mu_ghz": 1.0 + i,
                                    "mu2_min": m2, "f_mu2_ghz": 2.0 + i}
                                   for i, (s, g, m, m2) in enumerate(pts)]}
            for c, pts in points_by_condition.items()]


def swept(points_by_condition):
    """The points a synthetic sweep holds (the gate's `expected`)."""
    return [(c, s, g) for c, pts in points_by_condition.items() for s, g, *_ in pts]


def test_the_gate_on_both_sides_of_its_limit_and_for_each_term():
    """mu > 1 strictly: 1.001 everywhere passes; 1.000 at one point of one
    condition, for mu alone or for mu' alone, fails; a NaN is an error
    naming the point."""
    ok = {"tt": [(0, 0, 1.001, 1.002), (1, 0, 1.5, 1.2)], "ff": [(0, 0, 1.3, 1.001), (1, 0, 1.01, 1.4)]}
    assert E.verdict(fake(ok), swept(ok))["pass"]
    for cond, i, which in (("tt", 0, 2), ("ff", 1, 2), ("ff", 0, 3), ("tt", 1, 3)):
        bad = copy.deepcopy(ok)
        pt = list(bad[cond][i])
        pt[which] = 1.0
        bad[cond][i] = tuple(pt)
        v = E.verdict(fake(bad), swept(bad))
        assert not v["pass"] and len(v["failing"]) == 1 and v["failing"][0][0] == cond, (cond, i, which)
    bad = copy.deepcopy(ok)
    bad["tt"][1] = (1, 0, float("nan"), 1.2)
    with pytest.raises(SimulationError, match=r"\('tt', 1, 0, 'mu_min'\)"):
        E.verdict(fake(bad), swept(bad))
    with pytest.raises(SimulationError):
        E.verdict([])


def test_worst_point_is_the_least_in_either_order():
    """Unequal values in both orders: the least of mu and mu' over
    conditions and points, never the greatest."""
    a = {"tt": [(0, 0, 0.9, 1.2), (1, 0.1, -0.3, 0.8)], "ss": [(0, 0, 1.4, -0.7), (2, 0.2, 1.1, 1.3)]}
    for order in (list(a.items()), list(reversed(list(a.items())))):
        w = E.worst_point(fake(dict(order)))
        assert (w["value"], w["which"], w["condition"], w["supply_nh"]) == (-0.7, "mu'", "ss", 0)
    assert E.least([1e9, 2e9, 3e9], [0.5, -0.2, 0.9]) == (-0.2, 2.0)
    assert E.least([1e9, 2e9, 3e9], [0.9, 1.5, 0.5]) == (0.5, 3.0)
    with pytest.raises(SimulationError, match="not a number"):
        E.least([1e9, 2e9], [0.5, float("nan")])


def test_report_cells_show_the_least_in_either_order():
    """The report's cells (a point's, a condition's in the before/after
    table) and its worst condition: unequal values in both orders give the
    least of mu and mu', never the greatest."""
    for m, m2, want in ((0.8, 1.3, "0.800 @ 1.00"), (1.3, 0.8, "0.800' @ 2.00")):
        assert E.cell(fake({"tt": [(0, 0, m, m2)]})[0]["points"][0]) == want
    pts = [(0.5, 0.1, 1.2, 0.95), (2, 0.2, 0.7, 1.4)]
    for order in (pts, pts[::-1]):
        c = fake({"ss": order})[0]
        i = order.index(pts[1])
        assert E.least_cell(c) == f"0.700 @ {1.0 + i:.2f} (2 / 0.2)"
    conds = {"tt": [(0, 0, 0.9, 1.2)], "ff": [(0, 0, 1.3, 1.1)], "ss": [(0, 0, 1.2, 0.6)]}
    for order in (list(conds.items()), [list(conds.items())[0]] + list(conds.items())[:0:-1]):
        assert E.worst_condition({"conditions": fake(dict(order))})["name"] == "ss"


# ------------------------------------------------------------------ the spec's rows over the grid
def band_res(rows_by_condition: dict) -> list[dict]:
    """Sweep results with in-band figures: {condition: [(supply_nh,
    ground_nh, gain, s11, s12)]}."""
    return [{"name": c, "points": [{"supply_nh": s, "ground_nh": g, "mu_min": 1.1, "mu2_min": 1.1,
                                    "band": {"gain": gain, "s11": s11, "s12": s12, "s22": -15.0}}
                                   for s, g, gain, s11, s12 in pts]}
            for c, pts in rows_by_condition.items()]


def test_grid_rows_on_both_sides_of_each_limit_and_each_row_alone():
    """The rows the embedding gives at every point (gain at least 12 dB,
    S11 below -10 dB, S12 below -30 dB, lna/spec.yaml): just inside
    everywhere passes; one point of one condition just past, for each row
    alone, fails that row alone; a NaN fails; no point is an error."""
    ok = {"tt": [(0, 0, 12.0, -10.01, -30.01), (1, 0.05, 13.5, -15.0, -35.0)],
          "ff": [(0, 0, 14.0, -12.0, -33.0), (2, 0.2, 12.3, -10.5, -30.5)]}
    g = E.grid_rows(band_res(ok), swept(ok))
    assert g["pass"] and set(g["rows"]) == {"gain", "s11", "s12"}
    for row, k, val in (("gain", 2, 11.99), ("s11", 3, -10.0), ("s12", 4, -30.0)):
        for cond, i in (("tt", 1), ("ff", 0)):
            bad = copy.deepcopy(ok)
            pt = list(bad[cond][i])
            pt[k] = val
            bad[cond][i] = tuple(pt)
            r = E.grid_rows(band_res(bad), swept(bad))
            assert not r["pass"] and r["rows"][row]["failing"] == 1, (row, cond)
            assert (r["rows"][row]["condition"], r["rows"][row]["worst"]) == (cond, val)
            assert all(r["rows"][x]["failing"] == 0 for x in r["rows"] if x != row)
    bad = copy.deepcopy(ok)
    bad["ff"][1] = (2, 0.2, float("nan"), -10.5, -30.5)
    with pytest.raises(SimulationError, match=r"gain .*\('ff', 2, 0.2\)"):
        E.grid_rows(band_res(bad), swept(bad))
    with pytest.raises(SimulationError):
        E.grid_rows([])


def test_grid_rows_worst_is_the_spec_sense_in_either_order():
    """Unequal values in both orders: the least gain, the greatest S11 and
    S12, and where each is, never the other end."""
    a = {"tt": [(0, 0, 13.0, -14.0, -36.0), (1, 0.1, 12.4, -11.0, -31.0)],
         "ss": [(0, 0, 15.0, -20.0, -40.0), (2, 0.2, 12.6, -10.5, -30.4)]}
    for order in (list(a.items()), list(reversed(list(a.items())))):
        r = E.grid_rows(band_res(dict(order)), swept(a))["rows"]
        assert (r["gain"]["worst"], r["gain"]["condition"], r["gain"]["supply_nh"]) == (12.4, "tt", 1)
        assert (r["s11"]["worst"], r["s11"]["condition"], r["s11"]["ground_nh"]) == (-10.5, "ss", 0.2)
        assert (r["s12"]["worst"], r["s12"]["condition"]) == (-30.4, "ss")


def test_band_figures_read_each_parameter_in_band_only():
    """Distinct S11, S21, S12, S22 (gain is S21, not S12; input is port 1),
    values outside the band ignored; a NaN in band or no point of the band
    is an error."""
    f = np.array([4.0e9, 5.15e9, 5.25e9, 5.35e9, 6.0e9])
    s = np.zeros((5, 2, 2), complex)
    s[:, 0, 0] = [0.9, 0.1, 0.2, 0.3, 0.9]       # S11 greatest in band 0.3
    s[:, 1, 0] = [9.0, 5.0, 4.0, 4.5, 0.1]       # S21 least in band 4.0
    s[:, 0, 1] = [0.5, 0.01, 0.02, 0.015, 0.5]   # S12 greatest in band 0.02
    s[:, 1, 1] = [0.9, 0.05, 0.06, 0.07, 0.9]
    b = E.band_figures(f, s)
    assert b["gain"] == pytest.approx(20 * math.log10(4.0))
    assert b["s11"] == pytest.approx(20 * math.log10(0.3))
    assert b["s12"] == pytest.approx(20 * math.log10(0.02))
    assert b["s22"] == pytest.approx(20 * math.log10(0.07))
    s[2, 1, 0] = np.nan
    with pytest.raises(SimulationError, match="not a number"):
        E.band_figures(f, s)
    with pytest.raises(SimulationError, match="no point of the band"):
        E.band_figures(f[[0, 4]], s[[0, 4]])


def test_curve_points_are_the_ends_of_the_ranges():
    e = conditions.environment()
    pts = {(p["supply_nh"], p["ground_nh"]) for p in E.curve_points()}
    sup, gnd = e["supply"]["bondwire_nh"], e["ground"]["common_nh"]
    assert pts == {(sup[0], gnd[0]), (sup[0], gnd[-1]), (sup[-1], gnd[0]), (sup[-1], gnd[-1])}


def test_embedding_gate_tolerances():
    from orla.spec import gate
    for name in ("environment_embedding_mu", "environment_reduced_mu"):
        g = gate(name)
        assert g.passes(0.52, 0.5) and g.passes(-0.48, -0.5) and not g.passes(0.521, 0.5) and not g.passes(-0.479, -0.5)
    g = gate("environment_embedding_db")
    assert g.passes(12.05, 12.0) and g.passes(11.95, 12.0) and not g.passes(12.051, 12.0) and not g.passes(11.949, 12.0)


def test_the_extracted_views_admittance_deck_runs_klu_and_no_noise(tmp_path):
    """The admittance deck of an extracted view selects ngspice's KLU
    solver (lna/netlist.py KLU_OPTION: AC alone, where it gives the default
    solver's results) and runs no noise analysis; the schematic view's deck
    keeps the default solver.  The conformance check reads both."""
    from lna import bench, netlist
    from orla import conformance
    net = tmp_path / "lna_postlayout_wl.spice"
    net.write_text(".subckt lna RFIN RFOUT VDD VSS IBIAS\nR1 RFIN VSS 50\n.ends lna\n")
    tt = conditions.named("tt")
    deck = E.y_deck(SZ, tmp_path / "x", tt, net, ("xdut.xcore.x_1", "xdut.xcore.x_2"))
    p = conformance.parse_deck(deck)
    assert p["errors"] == [] and p["klu"] and deck.count(netlist.KLU_OPTION) == 1
    assert {a["type"] for a in p["analyses"]} == {"op", "ac"}
    assert not any(a.get("noise") for a in p["analyses"])
    assert conformance.check_deck(deck, "ymat", tt) == []
    sch = conformance.parse_deck(E.y_deck(SZ, tmp_path / "s", tt))
    assert sch["errors"] == [] and not sch["klu"]
    # the two-tone of an extracted view: a transient under KLU, no noise
    tone = conformance.parse_deck(bench.two_tone_deck("* h\n", -40.0, klu=True))
    assert tone["klu"] and [a["type"] for a in tone["analyses"]] == ["op", "tran"]
    assert not conformance.parse_deck(bench.two_tone_deck("* h\n", -40.0))["klu"]


def test_a_direct_bench_that_disagrees_fails_the_comparison():
    """The comparison on synthetic data: the embedding of a block and a
    'direct' result equal to it passes; the direct result of another
    environment (the supply inductance doubled) fails."""
    f = np.logspace(8, 10.6, 262)
    g = 1 / (30 + 1j * 2 * np.pi * f * 1e-9)
    y = {"f_hz": f, "y": block(y_in_vss=1 / 45.0, y_in_vdd=g, y_out_vss=1 / 80.0, n=len(f))}
    y["y"][:, 1, 0] += 0.02                       # a forward transconductance: an active two-port
    p = conditions.environment_point(1.0, 0.05)
    ok = E.compare(y, {"f_hz": f, "s": E.embed(f, y["y"], p)}, p)
    assert ok["pass"] and len(ok["rows"]) == 4
    other = E.compare(y, {"f_hz": f, "s": E.embed(f, y["y"], conditions.environment_point(2.0, 0.05))}, p)
    assert not other["pass"]
    with pytest.raises(SimulationError, match="different frequencies"):
        E.compare(y, {"f_hz": f * 1.01, "s": E.embed(f, y["y"], p)}, p)


# ------------------------------------------------------------------ the schematic view in CI
@pytest.fixture(scope="module")
def sch_env(tmp_path_factory):
    import time
    t0 = time.time()
    d = tmp_path_factory.mktemp("env")
    r = E.run(SZ, d, view="schematic")
    r["out_dir"] = d
    TIMES.append(("chip environment: schematic view (21 conditions, direct bench, spec rows)", time.time() - t0))
    return r


def committed(view: str) -> dict:
    return json.loads(COMMITTED.read_text())["results"][view]


def test_schematic_sweep_ran_what_the_conditions_file_says(sch_env):
    assert [c["name"] for c in sch_env["conditions"]] == [c["name"] for c in conditions.environment_conditions()]
    e = conditions.environment()
    for c in sch_env["conditions"]:
        assert {(p["supply_nh"], p["ground_nh"]) for p in c["points"]} == \
            {(s, g) for s in e["supply"]["bondwire_nh"] for g in e["ground"]["common_nh"]}
        f1, f2, _ = E.sweep_f_hz()
        assert c["f_ghz"] == pytest.approx([f1 / 1e9, f2 / 1e9]) and c["n_f"] > 250
    assert sch_env["environment"] == e


def test_the_environment_decks_run_what_the_conditions_file_says(sch_env):
    """Every deck the schematic view's environment benches wrote (admittance
    runs, direct benches, spec rows) against orla/conditions.yaml: corners,
    temperature, supply, band sweeps (orla/conformance.py)."""
    from orla import conformance
    r = conformance.check_tree(sch_env["out_dir"])
    assert r["decks"] > len(conditions.environment_conditions()) and r["errors"] == [], r["errors"][:20]


def test_direct_bench_agrees_with_the_embedding(sch_env):
    """ngspice's S-parameters of the harness with the environment in it,
    at the nominal point at tt and at the sweep's worst point, against the
    embedding: least mu and mu' within the gate, at the same frequency."""
    assert len(sch_env["direct"]) == 2
    for d in sch_env["direct"]:
        assert d["pass"], d
        for r in d["rows"]:
            assert r["f_embedded_ghz"] == pytest.approx(r["f_direct_ghz"], rel=0.03)


@pytest.mark.covers("fault:decap_ground_cut")
def test_planted_decoupling_ground_cut_is_caught(sch_env, tmp_path):
    """The supply decoupling capacitor's ground cut in a copy of the
    netlist: at the nominal condition, at the points where the design is
    stable, the copy is not stable somewhere: the gate fails."""
    import planted
    from lna import netlist, schematic
    sim = schematic.netlist(ROOT / "lna/xschem/lna.sch", tmp_path / "lna_sim.spice")
    est = netlist.with_estimate(sim, tmp_path / "lna_sim_est.spice")
    bad = planted.decap_ground_cut(est, tmp_path / "cut" / "lna_cut.spice")
    assert bad.read_text().splitlines()[0].lower().startswith("* deliberate test bug")
    tt = sch_env["conditions"][0]
    stable = [(p["supply_nh"], p["ground_nh"]) for p in tt["points"] if p["mu_min"] > 1 and p["mu2_min"] > 1]
    assert any(s > 0 for s, _ in stable), stable             # the intact design is stable with a bondwire somewhere
    pts = [conditions.environment_point(s, g) for s, g in stable]
    intact = E.sweep_condition(SZ, tmp_path / "intact", conditions.named("tt"), est, points=pts)
    assert E.verdict([intact], [("tt", s, g) for s, g in stable])["pass"]
    cut = E.sweep_condition(SZ, tmp_path / "faulty", conditions.named("tt"), bad, points=pts)
    v = E.verdict([cut], [("tt", s, g) for s, g in stable])
    assert not v["pass"] and v["worst"]["value"] < 0.9, v["worst"]


def listed(entry_id: str) -> dict | None:
    return {e["id"]: e for e in unmet.load()}.get(entry_id)


def assert_listed_or_stable(r: dict, view: str):
    """Every point where mu or mu' is not above 1 is a listed miss: the
    UNMET entry quotes the view's count of failing points and its least
    mu; with no failing point the entry must be gone."""
    v = r["verdict"]
    n = sum(len(c["points"]) for c in r["conditions"])
    e = listed("figure:lna:stability_in_chip_environment")
    if v["pass"]:
        assert e is None or view not in e["why"], "stable everywhere: the listed miss goes"
        return
    assert e is not None, "unstable points and no UNMET entry"
    w = v["worst"]
    bad_conditions = {c["name"] for c in r["conditions"] for p in c["points"]
                      if not (p["mu_min"] > 1 and p["mu2_min"] > 1)}
    quote = (f"{view}: {len(v['failing'])} of {n} points not stable, at {len(bad_conditions)} of "
             f"{len(r['conditions'])} conditions, least {w['which']} {w['value']:.2f} "
             f"at {w['f_ghz']:.1f} GHz ({w['condition']}, {w['supply_nh']:g} nH supply, {w['ground_nh']:g} nH ground)")
    assert quote in " ".join(e["why"].split()), quote


def assert_rows_listed(r: dict, view: str, tag: str = "environment", entry: str = "rows_in_chip_environment"):
    """Every spec row that fails at the nominal point of the environment
    (tag "environment"), or in the ideal environment on the view with
    wiring inductance (tag "ideal"), is a listed miss quoting its worst
    value there; with none failing, the view leaves the entry."""
    rows = r["rows"]["check"][tag]
    e = listed(f"figure:lna:{entry}")
    if rows["pass"]:
        assert e is None or f"{view} " not in e["why"], (view, tag)
        return
    assert e is not None, (view, tag)
    why = " ".join(e["why"].split())
    for row, by_c in rows["failing"].items():
        corner, worst = E.spec_limits()[row].worst(by_c)
        assert f"{view} {row} {worst:.2f} at {corner}" in why, (view, tag, row, worst)


def assert_grid_rows_listed(r: dict, view: str):
    """Every spec row the embedding gives that fails at some point of the
    grid is a listed miss quoting its worst value and where; with none
    failing, the view leaves the entry."""
    e = listed("figure:lna:rows_over_chip_environment")
    g = r["grid_rows"]
    if g["pass"]:
        assert e is None or f"{view} " not in e["why"], view
        return
    assert e is not None, (view, g)
    why = " ".join(e["why"].split())
    for row, x in g["rows"].items():
        if x["failing"]:
            quote = (f"{view} {row} {x['worst']:.2f} at {x['condition']}, {x['supply_nh']:g} nH supply, "
                     f"{x['ground_nh']:g} nH ground ({x['failing']} of {x['points']} points)")
            assert quote in why, quote


def test_schematic_view_is_stable_everywhere(sch_env):
    """The gate: mu and mu' above 1 at every condition and point of the
    environment (lna/spec.yaml environment.mu_min).  Where they are not,
    the test holds only while UNMET lists the miss
    (figure:lna:stability_in_chip_environment) quoting this run's count of
    points and least value; a pass with the entry listed fails
    (assert_listed_or_stable)."""
    v = sch_env["verdict"]
    if not v["pass"]:
        assert listed("figure:lna:stability_in_chip_environment") is not None, (len(v["failing"]), v["worst"])
        assert_listed_or_stable(sch_env, "schematic")


def test_schematic_view_unstable_points_are_listed_misses(sch_env):
    assert_grid_rows_listed(sch_env, "schematic")
    assert_listed_or_stable(sch_env, "schematic")
    assert_rows_listed(sch_env, "schematic")
    assert_rows_listed(sch_env, "schematic", "ideal", "rows_with_wiring_inductance")


def test_committed_environment_report_is_this_run_schematic(sch_env):
    """The committed report's schematic figures (lna/environment_results.json)
    against this run: the same failing points, least mu within 0.02."""
    c = committed("schematic")
    assert c["verdict"]["pass"] == sch_env["verdict"]["pass"]
    assert len(c["verdict"]["failing"]) == len(sch_env["verdict"]["failing"])
    assert c["verdict"]["worst"]["value"] == pytest.approx(sch_env["verdict"]["worst"]["value"], abs=0.02)
    if not c["verdict"]["pass"]:
        # where it is unstable, the same worst condition (stable everywhere,
        # the least is mu a few ppm above 1 at 0.1 GHz at every condition alike)
        assert c["verdict"]["worst"]["condition"] == sch_env["verdict"]["worst"]["condition"]
    for row, g in c["grid_rows"]["rows"].items():
        assert g["worst"] == pytest.approx(sch_env["grid_rows"]["rows"][row]["worst"], abs=0.05), row
        assert g["failing"] == sch_env["grid_rows"]["rows"][row]["failing"], row


def test_reduced_against_full_fails_when_they_differ():
    """The reduced view's comparison on synthetic data: the same admittance
    matrix passes; a full netlist whose input branch differs enough to move
    mu past the gate fails."""
    f = np.logspace(8, 10.6, 262)
    y = block(y_in_vss=1 / 45.0, y_in_vdd=1 / (30 + 1j * 2 * np.pi * f * 1e-9), y_out_vss=1 / 80.0, n=len(f))
    y[:, 1, 0] += 0.05
    red = {"f_hz": f, "y": y}
    assert E.reduced_vs_full(red, {"f_hz": f, "y": y.copy()})["pass"]
    other = y.copy()
    other[:, 0, 0] *= 0.5
    r = E.reduced_vs_full(red, {"f_hz": f, "y": other})
    assert not r["pass"] and any(not x["pass"] for x in r["rows"])


@pytest.mark.parametrize("path,key", [("lna/environment_before.json", "before"),
                                      ("lna/environment_results.json", "after")])
def test_curves_agree_with_the_grid_they_come_from(path, key):
    """The mu curves at the ends of the ranges (the datasheet's before/after
    plot) against the grid's least mu and mu' of the same condition and
    point: the same run, read two ways (least of the curve = least of the
    point, within the curve's 5 digits)."""
    doc = json.loads((ROOT / path).read_text())
    views = doc["results"]
    curves = doc["curves"] if key == "before" else {v: r["curves"] for v, r in views.items() if r.get("curves")}
    assert set(curves) == set(views), (key, set(curves))
    for view, cv in curves.items():
        cond = next(c for c in views[view]["conditions"] if c["name"] == cv["condition"])
        assert cv["condition"] == views[view]["verdict"]["worst"]["condition"]
        at = {(p["supply_nh"], p["ground_nh"]): p for p in cond["points"]}
        assert len(cv["points"]) == 4
        for p in cv["points"].values():
            g = at[(p["supply_nh"], p["ground_nh"])]
            assert len(p["mu_least"]) == len(cv["f_ghz"]) > 250
            assert min(p["mu_least"]) == pytest.approx(min(g["mu_min"], g["mu2_min"]), abs=2e-4), (key, view, p)


def test_admittance_from_run_folder_refuses_a_missing_or_short_result(sch_env, tmp_path):
    """load_y (the sweep's and the curves' reader): the band's three results
    of a real run read back; a folder without them, or with one result cut
    short, is an error, never a matrix."""
    import shutil
    import planted
    run = Path(sch_env["out_dir"]) / "schematic" / "sweep" / "tt"
    f, y = E.load_y(run, "yb")
    assert len(f) == E.BAND_N and y.shape == (E.BAND_N, 3, 3)
    bad = tmp_path / "bad"
    bad.mkdir()
    with pytest.raises((SimulationError, OSError)):
        E.load_y(bad, "yb")
    for k in (1, 2, 3):
        shutil.copy(run / f"yb{k}.raw", bad / f"yb{k}.raw")
    planted.write_copy(bad / "yb2.raw", (run / "yb2.raw").read_bytes()[:-200], "cut 200 bytes short")
    with pytest.raises((SimulationError, ValueError, OSError)):
        E.load_y(bad, "yb")
