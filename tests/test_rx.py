"""The whole receive input rx_in: the register as kit standard
cells (gate-level bench, layout, DRC, LVS), the block LNA + attenuator +
register (full-deck DRC, LVS), and the post-layout step and S11 checks at
tt/ff/ss with each setting written serially into the extracted register.
Planted faults: a register wiring error (bench and LVS), a mis-sized
attenuator switch in the whole block (LVS), a different LNA layout (the
post-layout view refuses it)."""
import json
import time
from pathlib import Path

import pytest

from atten import reg_cells, reg_layout
from orla import signoff
from rx import flow, layout, postlayout, schematic
from orla.spec import gate
import planted
from timing import TIMES

ROOT = Path(__file__).resolve().parents[1]
LNA_SZ = json.loads((ROOT / "lna/sizes.json").read_text())
ATT_SZ = json.loads((ROOT / "atten/sizes.json").read_text())


@pytest.fixture(scope="module")
def rx(request, tmp_path_factory):
    """The whole block's flow; the register, the block and the rest's
    extraction run before it waits for the LNA's sign-off (started in the
    background at session start), whose extraction its benches use."""
    out = tmp_path_factory.mktemp("rx")
    t0 = time.time()
    res = flow.run(LNA_SZ, ATT_SZ, lambda: request.getfixturevalue("lna_signoff")["dir"], out)
    for part in ("register", "block", "post"):
        for k, v in res[part]["timing_s"].items():
            TIMES.append((f"rx_in {part}: {k}", v))
    TIMES.append(("rx_in: total", time.time() - t0))
    print(flow.summary(res))
    return {"res": res, "out": out}


# ------------------------------------------------------------------ register
def test_register_cells_pass_the_rtl_bench(rx):
    tb = rx["res"]["register"]["tb"]
    assert tb["pass"] and tb["checks"] == 15 and tb["failures"] == 0


def test_register_wiring_fault_fails_the_bench(tmp_path):
    src = planted.patched("reg_mx0_swapped", tmp_path / "src")
    out = planted.run(src, ["-c", "import json, sys; from pathlib import Path; from atten import reg_cells; "
                                  "r = reg_cells.simulate(Path(sys.argv[1])); "
                                  "print(json.dumps({k: r[k] for k in ('pass', 'failures')}))", str(tmp_path / "sim")])
    r = json.loads(out.splitlines()[-1])
    # the gate-level Verilog the patched generator wrote is a planted copy too
    planted.mark_file(tmp_path / "sim" / "atten_reg_cells.v", "atten/reg_cells.py with planted fault reg_mx0_swapped")
    assert r["pass"] is False and r["failures"] > 0


@pytest.mark.covers("signoff:atten_reg:drc", "signoff:atten_reg:lvs")
def test_register_layout_drc_and_lvs(rx):
    rg = rx["res"]["register"]
    assert rg["drc"]["main"] == {} and rg["drc"]["slit"] == {}
    assert rg["lvs"]["match"] and rg["lvs"]["instance"]["match"], rg["lvs"]["details"][:10]
    assert rg["lvs"]["instance"]["ports"] == reg_cells.PORTS
    text = Path(rg["lvs"]["extracted"]).read_text()
    assert text.count("sg13g2_dfrbp_1") >= 4 and text.count("sg13g2_mux2_1") >= 2


def test_register_layout_fault_caught_by_lvs(tmp_path):
    gds = planted.layout("reg_layout_mux_swapped", tmp_path, "atten.reg_layout")
    cdl = reg_cells.netlist(reg_cells.SCH, tmp_path / "reg_lvs.spice", lvs=True)
    r = signoff.run_lvs(gds, cdl, reg_layout.CELL, tmp_path / "lvs")
    assert r["match"] is False


# ------------------------------------------------------------------ whole block
@pytest.mark.covers("signoff:rx_in:drc")
def test_block_drc_full_deck_clean(rx):
    d = rx["res"]["block"]["drc"]
    assert d["main"] == {} and d["slit"] == {}, (d["main"], d["slit"])
    assert d["errors"] == 0


@pytest.mark.covers("signoff:rx_in:lvs")
def test_block_lvs_matches(rx):
    lv = rx["res"]["block"]["lvs"]
    assert lv["match"] and lv["instance"]["match"], lv["details"][:20]
    assert lv["instance"]["ports"] == schematic.SUBCKT_PINS
    text = Path(lv["extracted"]).read_text()
    # the register's six kit cells are matched as subcircuits
    assert text.count("sg13g2_dfrbp_1") >= 4 and text.count("sg13g2_mux2_1") >= 2


def test_block_transistors_as_sized(rx):
    """The placed LNA's transistors and the attenuator's switches at their
    sized ng, W and L in rx_in's layout as stored and in its LVS netlist
    (rx/flow.py devices; the kit's LVS compares W and L only)."""
    d = rx["res"]["block"]["devices"]
    assert d["pass"], d["reason"]
    assert len(d["layout"]["devices"]) == 7 and d["layout"]["unexpected"] == []
    assert all(v["pass"] for v in d["netlist"].values()) and set(d["netlist"]) == {"lna", "atten"}


def test_block_lvs_catches_missized_switch(tmp_path):
    gds = planted.layout("atten_mser12_missized", tmp_path, "rx.layout", "--lna-sizes", str(ROOT / "lna/sizes.json"),
                         "--atten-sizes", str(ROOT / "atten/sizes.json"))
    cdl = schematic.netlist(schematic.SCH, tmp_path / "n" / "rx_in_lvs.spice", lvs=True)
    r = signoff.run_lvs(gds, cdl, layout.CELL, tmp_path / "lvs")
    assert r["match"] is False
    m = ATT_SZ["sections"]["a12"]["m_ser"]
    assert any(f"W={m['w_um'] - 2 * m['w_um'] / m['ng']:g}" in d for d in r["details"]), r["details"][:10]


def test_committed_schematics_are_generated(tmp_path):
    assert schematic.write(tmp_path / "rx_in.sch").read_text() == schematic.SCH.read_text()
    for name in schematic.BLOCKS:
        assert (tmp_path / f"{name}.sym").read_text() == (schematic.SCH.parent / f"{name}.sym").read_text()
    assert reg_cells.write_sch(tmp_path / "atten_reg.sch").read_text() == reg_cells.SCH.read_text()


# ------------------------------------------------------------------ post-layout
def assert_block_meets_spec(b: dict) -> dict:
    """The gate: every row of atten/spec.yaml (step error, S11) at every
    corner and setting of the extracted rx_in (orla/spec.py)."""
    from atten import bench as att_bench
    assert [c["name"] for c in b["conditions"]] == ["tt", "ff", "ss"]
    for c in b["conditions"]:
        assert sorted(int(k) for k in c["figures"]) == [0, 1, 2, 3]
    chk = att_bench.check(b)
    rows = chk["rows"]
    assert set(rows) == {"step_error", "s11"}
    assert not rows["step_error"]["missing"] and not rows["s11"]["missing"]
    failed = {n: (r["worst"], r["worst_at"], r["rule"]) for n, r in rows.items() if not r["pass"]}
    assert not failed, f"post-layout rows missing their limits: {failed}"
    assert chk["pass"]
    return chk


@pytest.mark.covers("spec:atten:step_error:post_layout", "spec:atten:s11:post_layout",
                    *[f"setting:atten:{k}:post_layout" for k in range(4)],
                    "signoff:atten:post_layout", "signoff:rx_in:post_layout")
def test_post_layout_step_and_s11_checks_pass(rx):
    """Post-layout is a gate: every corner and setting has its figures; the
    step error and S11 meet atten/spec.yaml on the extracted block at
    tt/ff/ss; the block's verdict follows its checks."""
    b = rx["res"]["post"]["bench"]
    chk = assert_block_meets_spec(b)
    assert chk == b["check"]
    assert rx["res"]["pass"] == (rx["res"]["register"]["pass"] and rx["res"]["block"]["pass"]
                                 and b["check"]["pass"] and b["cascade"]["pass"]
                                 and rx["res"]["post"]["estimate"]["pass"])


def test_post_layout_noise_figure_per_setting(rx, lna_signoff):
    """NF of the extracted block per setting and corner (the extracted LNA's
    noise parameters cascaded with the extracted rest): setting 0 sits just
    above the extracted LNA's own NF (the rest's loss after 13 dB of gain),
    every 6 dB step raises it, and the cascade's S-parameters are the
    simulated chain's."""
    import numpy as np
    b = rx["res"]["post"]["bench"]
    lna_post = json.loads((lna_signoff["dir"] / "post_results.json").read_text())
    lna_nf = {c["name"]: max(c["band"]["nf_db"]) for c in lna_post["conditions"]}
    for c in b["conditions"]:
        nf = [c["figures"][k]["nf_max_db"] for k in range(4)]
        assert all(np.isfinite(nf)), (c["name"], nf)
        assert 0.0 < nf[0] - lna_nf[c["name"]] < 0.3, (c["name"], nf[0], lna_nf[c["name"]])
        assert nf == sorted(nf) and nf[3] - nf[0] > 3.0, (c["name"], nf)
        for k in range(4):
            assert len(c["band"][k]["nf_db"]) == len(c["band"][k]["s21_db"])
            assert max(c["figures"][k]["cascade_diff_db"].values()) <= b["cascade"]["tol_db"] == 0.05, (c["name"], k)
    assert b["cascade"]["pass"]


def test_touchstone_views_are_this_run(rx):
    """rx_in_<corner>_set<k>.s2p per corner and setting: S-parameters of the
    extracted block and the cascade's noise parameters, whose NF at 50 ohm is
    the datasheet's NF; the committed files are this run's."""
    import numpy as np
    from orla import noise, twoport
    b = rx["res"]["post"]["bench"]
    files = {Path(f).name: Path(f) for f in rx["res"]["post"]["s2p"]}
    assert len(files) == 12
    for c in b["conditions"]:
        for k in range(4):
            name = f"rx_in_{c['name']}_set{k}.s2p"
            ts = twoport.read_touchstone(files[name])
            s21 = twoport.db20(ts["s"][:, 1, 0])
            assert np.allclose(s21, c["band"][k]["s21_db"], atol=1e-4), name
            n = ts["noise"]
            ca = noise.ca_from_params(10 ** (n["nfmin_db"] / 10), n["rn_ohm"], n["gamma_opt"])
            nf = 10 * np.log10(noise.noise_factor(ca))
            assert all(gate("touchstone_nf_db").passes(d) for d in nf - np.asarray(c["band"][k]["nf_db"])), \
                (name, nf, c["band"][k]["nf_db"])
            assert all(n["nfmin_db"] <= nf + 1e-3)
            committed = twoport.read_touchstone(ROOT / "rx" / "s2p" / name)
            assert np.allclose(twoport.db20(committed["s"][:, 1, 0]), s21, atol=0.02), name
            assert np.allclose(committed["noise"]["nfmin_db"], n["nfmin_db"], atol=0.02), name


def test_cascade_check_sees_a_wrong_rest():
    """The cascade's S21 is compared with the simulated chain's: a rest that is
    not the one in the chain (a 7 dB pad where the chain holds a 6 dB pad)
    fails the comparison."""
    import numpy as np
    from orla import noise
    from rx import bench as rx_bench

    def pad(db):
        k = 10 ** (db / 20)
        r_sh, r_se = 50 * (k + 1) / (k - 1), 50 * (k * k - 1) / (2 * k)
        m = np.array([[1, 0], [1 / r_sh, 1]]) @ np.array([[1, r_se], [0, 1]]) @ np.array([[1, 0], [1 / r_sh, 1]])
        return noise.abcd2s(np.repeat(m[None].astype(complex), 3, 0))

    f = np.array([5.15e9, 5.25e9, 5.35e9])
    s_amp = np.repeat(np.array([[[0.1, 0.02], [4.0, 0.1]]], complex), 3, 0)
    lna = {"f_hz": f, "s": s_amp, "nfmin_db": np.full(3, 1.8), "rn_ohm": np.full(3, 10.0),
           "sopt": np.full(3, 0.2 + 0.1j), "temp_c": 27.0}
    chain = lambda s_rest: noise.abcd2s(noise.s2abcd(s_amp) @ noise.s2abcd(s_rest))
    per = {0: {"f_hz": f, "s": chain(pad(0.5)), "s_rest": pad(0.5), "levels": {}, "seconds": {}},
           1: {"f_hz": f, "s": chain(pad(6.0)), "s_rest": pad(6.0), "levels": {}, "seconds": {}}}
    good = rx_bench._condition("tt", per, lna)["figures"]
    assert max(good[1]["cascade_diff_db"].values()) < 1e-9
    per[1]["s_rest"] = pad(7.0)
    bad = rx_bench._condition("tt", per, lna)["figures"]
    assert bad[1]["cascade_diff_db"]["s21"] > 0.9


ESTIMATE_MISS = "figure:rx_in:layout_estimate_corners"


def estimate_misses_listed(es: dict) -> None:
    """Every (corner, setting) where the schematic view with the committed
    estimate misses the post-layout step is quoted in the UNMET entry
    ESTIMATE_MISS ("<diff> dB at <corner> setting <k>"); with none, the
    entry must be gone."""
    from test_environment import listed
    e = listed(ESTIMATE_MISS)
    bad = [r for r in es["rows"] if not r["pass"]]
    if not bad:
        assert e is None, "every step within its gate: the listed miss goes"
        return
    assert e is not None, f"estimate misses not listed: {bad}"
    for r in bad:
        q = f"{r['diff_db']:+.3f} dB at {r['corner']} setting {r['setting']}"
        assert q in e["why"], (q, e["why"])


def test_layout_estimate_matches_post_layout(rx):
    """The schematic view with the committed layout estimate (what the
    attenuator is trimmed with) predicts every post-layout step within
    0.10 dB at tt and 0.25 dB at ff/ss (each row a gate; a row past it a
    listed miss quoted in UNMET), and a refit lands on the committed
    values (a gate: a stale estimate is never listed)."""
    es = rx["res"]["post"]["estimate"]
    assert {(r["corner"], r["setting"]) for r in es["rows"]} == {(c, k) for c in ("tt", "ff", "ss") for k in (1, 2, 3)}
    assert es["tol_db"] == {"tt": 0.10, "ff": 0.25, "ss": 0.25}
    for r in es["rows"]:
        assert r["pass"] == (abs(r["diff_db"]) <= es["tol_db"][r["corner"]]), r
    estimate_misses_listed(es)
    assert es["stale"] == []
    assert es["pass"] == all(r["pass"] for r in es["rows"])
    for k, v in es["fitted"]["r_ohm"].items():
        assert gate("atten_estimate_refit").passes(v, es["estimate"][k]), (k, v)


def test_estimate_misses_must_be_listed(monkeypatch):
    """The listing check on made-up rows: a row just past its gate and
    unquoted fails, quoted passes; no row past and an entry left fails."""
    from orla import unmet
    rows = [{"corner": "ss", "setting": 3, "diff_db": 0.251, "pass": False},
            {"corner": "tt", "setting": 1, "diff_db": -0.099, "pass": True}]
    entry = {"id": ESTIMATE_MISS, "why": "+0.251 dB at ss setting 3"}
    monkeypatch.setattr(unmet, "load", lambda *a, **k: [entry])
    estimate_misses_listed({"rows": rows})
    with pytest.raises(AssertionError):
        estimate_misses_listed({"rows": [rows[0], {**rows[1], "diff_db": -0.101, "pass": False}]})
    with pytest.raises(AssertionError):
        estimate_misses_listed({"rows": [{**rows[0], "diff_db": 0.249, "pass": True}, rows[1]]})
    monkeypatch.setattr(unmet, "load", lambda *a, **k: [])
    with pytest.raises(AssertionError):
        estimate_misses_listed({"rows": rows})


def test_estimate_verdict_each_way():
    """The word the flow and the datasheet print: PASS, STALE (the refit
    moved; whatever the rows), FAIL (the refit current, a row past)."""
    from rx import estimate
    row = {"corner": "ss", "setting": 3, "diff_db": 0.259, "pass": False}
    assert estimate.verdict({"pass": True, "stale": [], "rows": []}) == "PASS"
    assert estimate.verdict({"pass": False, "stale": ["vss_sh6: moved"], "rows": [row]}) == "STALE"
    assert estimate.verdict({"pass": False, "stale": [], "rows": [row]}) == "FAIL"
    assert estimate.failing_rows({"rows": [row, {**row, "setting": 1, "pass": True}]}) == "ss setting 3 (+0.259 dB)"


def test_stale_estimate_is_named():
    from rx import estimate
    assert estimate.stale({"vss_sh6": 9.6, "vss_sh12": 4.4}, {"vss_sh6": 9.2, "vss_sh12": 4.5}) == []
    bad = estimate.stale({"vss_sh6": 9.6, "vss_sh12": 4.4}, {"vss_sh6": 9.6, "vss_sh12": 1.0})
    assert len(bad) == 1 and bad[0].startswith("vss_sh12")


@pytest.mark.covers("signoff:atten_reg:post_layout")
def test_post_layout_register_held_each_setting(rx):
    from atten import bench as att_bench
    for c in rx["res"]["post"]["bench"]["conditions"]:
        assert sorted(int(k) for k in c["levels"]) == [0, 1, 2, 3]
        for k, lv in c["levels"].items():
            assert att_bench.level_errors(lv, int(k)) == [], (c["name"], k)


@pytest.mark.covers("signoff:atten:extraction", "signoff:atten_reg:extraction", "signoff:rx_in:extraction")
def test_post_layout_view_is_extracted(rx):
    po = rx["res"]["post"]
    assert po["same_lna_layout"] is True
    assert po["pex"]["n_c"] > 100 and po["pex"]["n_r"] > 1000
    assert po["pex"]["register_mos_removed"] == 160        # 4 x dfrbp_1 (34) + 2 x mux2_1 (12)
    assert po["pex"]["fingers"] == sum(sec[m]["ng"] for sec in ATT_SZ["sections"].values()
                                       for m in ("m_ser", "m_sh"))
    assert po["pex"]["n_mos"] >= po["pex"]["fingers"] + 100          # switches + register transistors


def test_committed_datasheet_is_this_run(rx):
    ds = json.loads((ROOT / "rx/datasheet_results.json").read_text())["post"]["figures"]
    for c in rx["res"]["post"]["bench"]["conditions"]:
        for k, fig in c["figures"].items():
            want = ds[c["name"]][str(k)]
            assert gate("repro_db").passes(fig["step_error_db"], want["step_error_db"]), (c["name"], k)
            assert gate("repro_return_loss_db").passes(fig["s11_max_db"], want["s11_max_db"]), (c["name"], k)
            assert gate("repro_db").passes(fig["gain_db"]["5.25"], want["gain_db"]["5.25"]), (c["name"], k)
            assert gate("repro_db").passes(fig["nf_max_db"], want["nf_max_db"]), (c["name"], k)


def test_post_layout_gate_fails_a_step_error_0p01_db_over_its_limit(rx):
    """One post-layout step error forced 0.01 dB over its limit (+-1 dB)
    makes the CI gate fail, on either side; forced exactly to the limit
    ("each step +-1 dB") it passes."""
    import copy
    b = rx["res"]["post"]["bench"]
    for value, ok in ((1.0, True), (-1.0, True), (1.01, False), (-1.01, False)):
        p = copy.deepcopy(b)
        figs = next(c for c in p["conditions"] if c["name"] == "ff")["figures"]
        figs[3 if 3 in figs else "3"]["step_error_db"] = value
        if ok:
            assert_block_meets_spec(p)
        else:
            with pytest.raises(AssertionError, match="step_error"):
                assert_block_meets_spec(p)


# ------------------------------------------------------------------ the checks can fail
def test_other_lna_layout_is_refused(tmp_path):
    gds = planted.layout("lna_m1_missized", tmp_path, "lna.layout", "--sizes", str(ROOT / "lna/sizes.json"), "--core")
    assert postlayout.same_lna_layout(gds, LNA_SZ) is False


def test_switch_finger_rewrite_refuses_an_unknown_switch():
    text = ".SUBCKT rx_rest a b VSS\n" + "".join(
        f"X_{i} d g s VSS sg13_lv_nmos w=2e-06 l=1.3e-07\n" for i in range(7)) + ".ENDS rx_rest\n"
    with pytest.raises(signoff.SignoffError, match="no drawn switch"):
        postlayout.switches_as_drawn(text, ATT_SZ)
    drawn = ATT_SZ["sections"]["a6"]["m_sh"]
    good = ".SUBCKT rx_rest a b VSS\n" + "".join(
        f"X_{i} d g.{i} s VSS sg13_lv_nmos w=2e-06 l=1.3e-07\n+ as=1e-13\n" for i in range(drawn["ng"])) + ".ENDS\n"
    out, n = postlayout.switches_as_drawn(good, ATT_SZ)
    assert n == drawn["ng"] and f"ng={drawn['ng']} m={1 / drawn['ng']:.9g}" in out and "as=" not in out


# ------------------------------------------------------------------ conformance
def test_the_rx_decks_run_what_the_conditions_file_says(rx):
    """Every deck rx_in's flow ran here (the post-layout write, chain and rest
    decks at each corner and setting, the schematic's reference ops, the
    layout estimate's chain decks), the register's gate-level bench log, the
    rest's kpex command lines and the LVS netlists against
    orla/conditions.yaml (orla/conformance.py): model sections, temperature,
    VDD, VREF and VDDD, the register inputs' levels, band points, the
    serial timing of every write deck and of the bench."""
    from orla import conditions, conformance
    r = conformance.check_tree(rx["out"])
    assert r["errors"] == []
    k = r["kinds"]
    writes = len(conditions.named_spec_corners()) * 4
    assert k["serial"] == writes and k["condition"] >= 3 * writes
    assert k["register_bench"] == 1 and k["kpex"] >= 1 and k["netlist"] >= 2 and k["monte_carlo"] == 0
