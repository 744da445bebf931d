"""Stepped attenuator after the LNA (issue 5): the chain LNA + attenuator at
CI's conditions (orla/conditions.yaml: the specification's corners and each row's
worst condition of the main job) and a short mismatch Monte Carlo (at tt and
at each row's worst condition) meets atten/spec.yaml (every step
within +-1 dB of 6k dB over 5.15-5.35 GHz, S11 < -10 dB at every setting),
and planted faults (a shrunk switch) make the step check fail."""
import json
import time
from pathlib import Path

import pytest

from atten import bench, schematic
from orla import conditions
from orla.spec import gate
import planted
from timing import TIMES

ROOT = Path(__file__).resolve().parents[1]
N_MC = conditions.mc("chain", "ci")[1]


@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    t0 = time.time()
    out = tmp_path_factory.mktemp("atten_chain")
    res = bench.run(out, job="ci", iip3=True)
    res["out"] = out
    TIMES.append((f"atten chain: {len(res['conditions'])} CI conditions + MC {N_MC} at tt and at the worst "
                  f"conditions + IIP3 per setting at {len(res['iip3_at'])}", time.time() - t0))
    return res


def test_committed_schematic_is_what_the_sizes_give(tmp_path):
    sz = json.loads((ROOT / "atten/sizes.json").read_text())
    new = schematic.write(sz, tmp_path / "atten.sch")
    assert new.read_text() == (ROOT / "atten/xschem/atten.sch").read_text()


@pytest.mark.covers(*[f"setting:atten:{k}:schematic" for k in range(3)])
def test_steps_of_settings_0_to_2_within_tolerance(chain):
    """Settings 0-2 (0, 6, 12 dB) meet +-1 dB at every CI condition and
    mismatch sample (tt and each row's worst condition).  Setting 3 misses
    at the hot, slow, low-supply crossed corners and at the cold ones with
    the high supply (UNMET: the test below pins where)."""
    spec = bench.load_spec()
    tol = spec["step_error"]["limit"]
    assert tol == 1.0
    conds = chain["conditions"] + bench.mc_samples(chain)
    assert [c["name"] for c in chain["conditions"]] == [c["name"] for c in conditions.ci_subset("chain")]
    assert len(chain["mc"]["samples"]) == N_MC
    assert set(chain["mc_worst"]) == set(chain["worst"].values()) - {"tt"}
    assert all(len(b["samples"]) == conditions.mc("chain", "worst_ci")[1] for b in chain["mc_worst"].values())
    for c in conds:
        assert set(map(int, c["figures"])) == {0, 1, 2, 3}
        for k, fig in c["figures"].items():
            if int(k) == 3:
                continue
            steps = fig["step_db"].values()
            assert all(abs(s - 6 * int(k)) <= tol for s in steps), (c["name"], k, fig["step_db"])
            assert abs(fig["step_error_db"]) <= tol, (c["name"], k, fig["step_error_db"])
    errs = bench.step_errors(chain)
    assert set(errs) == {0, 1, 2, 3} and all(abs(errs[k]) <= tol for k in (0, 1, 2)), errs


# the conditions where the 18 dB step misses +-1 dB, as UNMET records them
MISSES_SETTING_3 = {"ss_bcs_bcs_+85C_1.14V", "sf_bcs_bcs_+85C_1.14V", "ss_typ_bcs_+85C_1.14V", "ff_wcs_wcs_-40C_1.26V",
                    "ss_wcs_wcs_-40C_1.26V"}


def test_setting_3_misses_only_where_unmet_says(chain):
    """The step-error row is in UNMET (not met over the whole space): CI
    measures the miss where UNMET records it and nowhere else.  When a
    redesign meets it, this fails and the UNMET entries must go."""
    from orla import unmet
    ids = {e["id"]: e for e in unmet.load()}
    assert {"spec:atten:step_error:schematic", "setting:atten:3:schematic", "mc:atten:schematic"} <= set(ids)
    tol = bench.load_spec()["step_error"].limit
    miss = {c["name"] for c in chain["conditions"] if abs(c["figures"][3]["step_error_db"]) > tol}
    assert miss == MISSES_SETTING_3 and not chain["check"]["rows"]["step_error"]["pass"]
    worst = min(c["figures"][3]["step_error_db"] for c in chain["conditions"])
    assert f"{worst:.2f} dB" in ids["setting:atten:3:schematic"]["why"]      # the figure UNMET records


@pytest.mark.covers("spec:atten:s11:schematic")
def test_s11_below_limit_at_every_setting(chain):
    lim = bench.load_spec()["s11"]["limit"]
    for c in chain["conditions"] + bench.mc_samples(chain):
        for k, fig in c["figures"].items():
            assert fig["s11_max_db"] < lim, (c["name"], k, fig["s11_max_db"])
    assert chain["check"]["rows"]["s11"]["pass"]


@pytest.mark.covers("fault:atten_switch_shrunk")
@pytest.mark.parametrize("section,switch,factor", [("a12", "m_ser", 8), ("a12", "m_sh", 4)])
def test_shrunk_switch_is_caught(tmp_path, section, switch, factor):
    t0 = time.time()
    sch = planted.shrunk_switch(section, switch, factor, dst=tmp_path / "design")
    committed = (ROOT / "atten/xschem/atten.sch").read_text()
    assert sch.read_text() != committed                                  # the copy carries the fault
    res = bench.run(tmp_path / "b", sch=sch, job="primary", n_mc=0)
    TIMES.append((f"atten planted fault: {section}.{switch} W/{factor}", time.time() - t0))
    assert not res["check"]["rows"]["step_error"]["pass"]
    assert not res["check"]["pass"]
    errs = bench.step_errors(res)
    assert abs(errs[2]) > 1.0 and abs(errs[3]) > 1.0, errs                # the 12 dB section's settings
    assert abs(errs[1]) <= 1.0, errs                                     # the 6 dB step is untouched


@pytest.mark.covers("fault:atten_switch_quarter_width")
def test_bypass_switch_quarter_width_is_caught(tmp_path):
    """The example fault as first planted (12 dB bypass switch at W/4) at
    tt/ff/ss: the step-error check catches it, the 18 dB step past -1 dB
    (it was a listed miss while the LNA's spirals had their closed-form
    model: the 18 dB step then erred by -0.98 dB at most)."""
    t0 = time.time()
    sch = planted.shrunk_switch("a12", "m_ser", 4, dst=tmp_path / "design")
    res = bench.run(tmp_path / "b", sch=sch, job="primary", n_mc=0)
    TIMES.append(("atten planted fault: a12.m_ser W/4", time.time() - t0))
    assert [c["name"] for c in res["conditions"]] == ["tt", "ff", "ss"]
    assert not res["check"]["rows"]["step_error"]["pass"]
    errs = bench.step_errors(res)
    assert errs[3] < -1.0, errs


def test_committed_datasheet_figures_are_this_run(chain):
    """The committed atten/datasheet.md rests on atten/datasheet_results.json;
    CI's run must reproduce its per-setting figures at each of its
    conditions (steps, gain, S11, S22, NF) and the two-tone IIP3 where both
    measured it; the main job ran the whole space, and CI's subset holds
    each row's worst condition of it."""
    ds = json.loads((ROOT / "atten/datasheet_results.json").read_text())
    assert ds["mode"] == "main" and set(ds["per_setting"]) == {c["name"] for c in conditions.space()}
    assert set(ds["iip3"]) == set(ds["iip3_at"]) and set(ds["iip3_at"]) <= set(chain["iip3_at"])
    assert set(ds["worst"].values()) <= {c["name"] for c in chain["conditions"]}
    for cond in chain["conditions"]:
        figs = cond["figures"]
        for k, ref in ds["per_setting"][cond["name"]].items():
            fig = figs[int(k)]
            where = (cond["name"], k)
            for f, v in ref["step_db"].items():
                assert gate("repro_db").passes(fig["step_db"][f], v), (where, f)
            for f, v in ref["gain_db"].items():
                assert gate("repro_db").passes(fig["gain_db"][f], v), (where, f)
            assert gate("repro_return_loss_db").passes(fig["s11_max_db"], ref["s11_max_db"]), where
            assert gate("repro_return_loss_db").passes(fig["s22_max_db"], ref["s22_max_db"]), where
            assert gate("repro_db").passes(fig["nf_max_db"], ref["nf_max_db"]), where
            if cond["name"] not in ds["iip3"]:
                continue
            ip, ip_ref = chain["iip3"][cond["name"]][int(k)], ds["iip3"][cond["name"]][k]
            assert gate("repro_iip3_db").passes(ip["iip3_dbm"], ip_ref["iip3_dbm"]), where
            assert gate("im3_slope_reported").passes(ip["im3_slope"]) and gate("fund_slope").passes(ip["fund_slope"]), where


def test_noise_cascade_reproduces_the_simulated_chain_nf(chain):
    """The method of the whole block's post-layout NF (rx/bench.py): the LNA's
    noise parameters cascaded with the attenuator's S-parameters (passive,
    Twiss) give the chain NF ngspice simulates, on the schematic view."""
    nc = chain["noise_cascade"]
    assert set(nc["settings"]) == {0, 1, 2, 3} and nc["tol_db"] == 0.05
    for k, v in nc["settings"].items():
        assert len(v["nf_cascade_db"]) == len(v["nf_direct_db"]) == bench.N_F
        assert v["max_abs_diff_db"] <= 0.05 and v["atten_max_abs_diff_db"] <= 0.05, (k, v)
    # NF grows with the attenuation after the LNA
    nf = [max(nc["settings"][k]["nf_cascade_db"]) for k in range(4)]
    assert nf == sorted(nf) and nf[3] - nf[0] > 3.0, nf
    assert nc["pass"]


def test_noise_cascade_check_can_fail(chain, tmp_path):
    """The same comparison with the LNA's R_n doubled (a wrong noise model of
    the first stage) fails: the check sees the LNA's share of the noise."""
    import numpy as np
    nl = bench.prepare(tmp_path, json.loads((ROOT / "atten/sizes.json").read_text()))
    nc = bench.noise_cascade_check(nl, tmp_path / "nc")
    tt = next(c for c in chain["conditions"] if c["name"] == "tt")
    assert bench.noise_cascade_compare(nc, tt)["pass"]
    nc["lna"] = {**nc["lna"], "rn_ohm": 2 * np.asarray(nc["lna"]["rn_ohm"])}
    bad = bench.noise_cascade_compare(nc, tt)
    assert not bad["pass"] and bad["worst_db"] > 0.1, bad["worst_db"]


def test_layout_estimate_sits_in_the_shunt_legs(tmp_path):
    """The simulation view carries the committed layout estimate as one
    resistor from each shunt switch's source to VSS, and nowhere else, each
    a metal resistance through the kit's model (orla/metals.py); a netlist
    without the shunt switch or a malformed estimate file is refused."""
    sch = schematic.write(json.loads((ROOT / "atten/sizes.json").read_text()), tmp_path / "atten.sch")
    plain = schematic.netlist(sch, tmp_path / "atten_sim.spice")
    est = bench.load_estimate()
    out = bench.with_estimate(plain, tmp_path / "est.spice", est).read_text().splitlines()
    assert [l for l in out if "Rest_" in l] == [f"XRest_{k} nest_{k} VSS Rparasitic R={v:.6g}" for k, v in est.items()]
    msh = {l.split()[0]: l.split() for l in out if l.startswith("XMSH")}
    assert msh["XMSH6"][3] == "nest_vss_sh6" and msh["XMSH12"][3] == "nest_vss_sh12"
    assert msh["XMSH6"][4] == "VSS"                                      # the body stays at VSS
    assert len(out) == len(plain.read_text().splitlines()) + 2
    broken = planted.write_copy(tmp_path / "no_msh12.spice", "\n".join(
        l for l in plain.read_text().splitlines() if not l.startswith("XMSH12")) + "\n", "XMSH12 removed")
    with pytest.raises(bench.SimulationError, match="vss_sh12"):
        bench.with_estimate(broken, tmp_path / "x.spice", est)
    bad = tmp_path / "bad.json"
    bad.write_text('{"r_ohm": {"vss_sh6": 1.0}}')
    with pytest.raises(bench.env.SetupError, match="vss_sh12"):
        bench.load_estimate(bad)


def test_the_chain_decks_run_what_the_conditions_file_says(chain):
    """Every deck of CI's chain run (conditions, Monte Carlo, two-tone, the
    noise cascade's) sets its condition's model sections, temperature,
    supply, band and seed (orla/conformance.py)."""
    from orla import conformance
    r = conformance.check_tree(chain["out"])
    n_mc = chain["mc"]["n"] + sum(b["n"] for b in chain["mc_worst"].values())
    assert r["errors"] == []
    assert r["kinds"]["monte_carlo"] == n_mc and r["kinds"]["condition"] >= len(chain["conditions"])

